import pytest

from measure import conversion
from measure.waveform import MeasureError


def square(times, high):
    return (times, [1.8 if high(t) else 0.0 for t in times])


TIMES = [k * 1e-9 for k in range(0, 400)]


def strobes(first, count, spacing):
    return square(TIMES, lambda t: any(first + k * spacing <= t < first + k * spacing + 5e-9 for k in range(count)))


def test_decisions_are_grouped_by_the_half_that_holds_them():
    strobe = strobes(10e-9, 6, 40e-9)
    bits = square(TIMES, lambda t: 50e-9 <= t < 90e-9 or t >= 210e-9)
    half = square(TIMES, lambda t: 120e-9 <= t < 300e-9)
    groups = conversion.decisions_by_half(strobe, bits, half, 0.9, 2e-9)
    assert groups == [(0, [0, 1, 0]), (1, [0, 0, 1])]


def test_code_weights_each_half_n_minus_n():
    # N = 3: weights 3, 2, 1 in each half
    assert conversion.code([(0, [1, 0, 0]), (1, [0, 0, 1])], 3) == 3 + 1
    assert conversion.code([(0, [0, 0, 1]), (1, [1, 1, 0])], 3) == 1 + 3 + 2
    assert conversion.code([(0, [1, 1, 1]), (1, [1, 1, 1])], 3) == 12


@pytest.mark.parametrize("groups", [
    [(0, [1, 0, 0])],
    [(1, [1, 0, 0]), (0, [1, 0, 0])],
    [(0, [1, 0]), (1, [1, 0, 0])],
    [(0, [1, 0, 0, 1]), (1, [1, 0, 0])],
])
def test_a_partial_or_disordered_conversion_has_no_code(groups):
    with pytest.raises(MeasureError):
        conversion.code(groups, 3)


def test_decoded_mean_and_its_range():
    assert conversion.decoded(6, 3) == pytest.approx(0.5)
    assert conversion.decoded(12, 3) == pytest.approx(1.0)
    for value in (-1, 13):
        with pytest.raises(MeasureError):
            conversion.decoded(value, 3)


def test_bus_is_read_most_significant_first():
    high = ([0.0, 1.0], [1.8, 1.8])
    low = ([0.0, 1.0], [0.0, 0.0])
    assert conversion.bus_value([high, low, low], 0.5, 0.9) == 4
    assert conversion.bus_value([low, low, high], 0.5, 0.9) == 1
    with pytest.raises(MeasureError):
        conversion.bus_value([], 0.5, 0.9)
    with pytest.raises(MeasureError):
        conversion.bus_value([high], 2.0, 0.9)
