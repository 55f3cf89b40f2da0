import pytest

from measure.blockfit import gain, ramp_threshold, temperature_coefficients
from measure.waveform import MeasureError


def test_coefficients_of_a_known_quadratic():
    a, b = 8.9e-4, 8.4e-7

    def resistance(d):
        return 120e3 * (1 + a * d + b * d * d)

    points = [(d, resistance(d)) for d in (1, -47, 58)]
    fitted = temperature_coefficients(120e3, points)
    assert fitted[0] == pytest.approx(a, rel=1e-6)
    assert fitted[1] == pytest.approx(b, rel=1e-6)


def test_coefficients_ignore_the_nominal_point():
    # a corner at -20 C: its cold point is the nominal one
    points = [(0, 120e3), (1, 120e3 * (1 + 1e-3 + 1e-7)), (105, 120e3 * (1 + 0.105 + 1e-7 * 105 ** 2))]
    a, b = temperature_coefficients(120e3, points)
    assert a == pytest.approx(1e-3, rel=1e-6)
    assert b == pytest.approx(1e-7, rel=1e-4)


def test_coefficients_need_two_temperatures():
    with pytest.raises(MeasureError):
        temperature_coefficients(120e3, [(0, 120e3), (1, 120.1e3)])
    with pytest.raises(MeasureError):
        temperature_coefficients(0, [(1, 1.0), (2, 2.0)])


def test_gain_from_two_points_in_either_order():
    assert gain([-0.1, 0.1], [-1e-4, 1e-4]) == pytest.approx(1000)
    assert gain([0.1, -0.1], [1e-4, -1e-4]) == pytest.approx(1000)


def test_gain_rejects_a_wrong_fixture():
    with pytest.raises(MeasureError):
        gain([0.1, -0.1], [-1e-4, 1e-4])
    with pytest.raises(MeasureError):
        gain([0.1, 0.2], [1e-4, 1e-4])
    with pytest.raises(MeasureError):
        gain([0.1], [1e-4])


def test_threshold_midway_between_answers():
    levels = [-2e-3 + k * 0.125e-3 for k in range(33)]
    bits = [1 if level > 0.3e-3 else 0 for level in levels]
    assert ramp_threshold(levels, bits) == pytest.approx(0.3125e-3)
    inverted = [1 - bit for bit in bits]
    assert ramp_threshold(levels, inverted) == pytest.approx(0.3125e-3)


def test_threshold_at_the_centre_of_a_mixed_band():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0]
    assert ramp_threshold(levels, [0, 0, 1, 0, 0, 1, 1]) == pytest.approx(1.0)
    assert ramp_threshold(levels, [1, 1, 0, 1, 0, 0, 0]) == pytest.approx(0.5)


def test_threshold_needs_a_change():
    levels = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        ramp_threshold(levels, [0, 0, 0, 0])
    with pytest.raises(MeasureError):
        ramp_threshold(levels, [0, 1, 1, 0])
    with pytest.raises(MeasureError):
        ramp_threshold([0.0, 2.0, 1.0, 3.0], [0, 0, 1, 1])
    with pytest.raises(MeasureError):
        ramp_threshold([0.0], [1])
