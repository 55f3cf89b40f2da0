import math

import numpy
import pytest

from measure import resolution
from measure.waveform import MeasureError

GRID = numpy.geomspace(0.01, 1e5, 71)


def test_noise_bandwidth_of_the_sinc2_filter_is_ten_hertz():
    white = numpy.full(len(GRID), 4e-18)
    power = resolution.filtered_power(GRID, white, low=1e-4, high=1e4)
    assert power == pytest.approx(4e-18 * 10.0, rel=0.005, abs=0)


def test_one_over_f_against_its_closed_form():
    # a brick wall at 30 Hz: the integral of K/f from 0.01 Hz is K ln(3000)
    def brick(points):
        return numpy.where(numpy.asarray(points) <= 30.0, 1.0, 0.0)

    constant = 2e-13
    power = resolution.filtered_power(GRID, constant / GRID, response=brick)
    assert power == pytest.approx(constant * math.log(3000.0), rel=0.005, abs=0)


def test_one_over_f_through_the_filter_grows_by_the_decades_below_it():
    constant = 1e-12
    high = resolution.filtered_power(GRID, constant / GRID, low=0.1)
    low = resolution.filtered_power(GRID, constant / GRID, low=0.01)
    assert low - high == pytest.approx(constant * math.log(10.0), rel=0.01, abs=0)


def test_a_seeded_record_repeats_exactly_and_has_its_density():
    rate, length = 500e3, 2 ** 16
    density = numpy.full(len(GRID), 1e-14)
    first = resolution.record(GRID, density, length, rate, seed=7)
    second = resolution.record(GRID, density, length, rate, seed=7)
    other = resolution.record(GRID, density, length, rate, seed=8)
    assert numpy.array_equal(first, second)
    assert not numpy.array_equal(first, other)
    # white of one-sided density S over rate / 2 has variance S rate / 2
    assert numpy.var(first) == pytest.approx(1e-14 * rate / 2, rel=0.03, abs=0)


def test_time_domain_filter_matches_the_integral_for_white_noise():
    rate, length = 500e3, 2 ** 20
    density = numpy.full(len(GRID), 1e-10)
    samples = resolution.record(GRID, density, length, rate, seed=3)
    output = resolution.sinc2_output(samples, rate)
    expected = math.sqrt(resolution.filtered_power(GRID, density, low=rate / length))
    assert resolution.rms(output) == pytest.approx(expected, rel=0.15, abs=0)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),
    ([1.0, 2.0, 3.0], [1.0, -1.0, 1.0]),
    ([1.0], [1.0]),
])
def test_a_garbled_spectrum_fails(frequency, density):
    with pytest.raises(MeasureError):
        resolution.filtered_power(frequency, density)


def test_record_length_and_filter_length_are_checked():
    with pytest.raises(MeasureError):
        resolution.record(GRID, numpy.ones(len(GRID)), 1000, 500e3, seed=1)
    with pytest.raises(MeasureError):
        resolution.sinc2_output(numpy.ones(1000), 500e3)


def direct_response(frequency, half_length, reset_periods, period, chopped):
    """The same response summed decision by decision."""
    total = 0j
    for half in range(2):
        sign = -1.0 if chopped and half else 1.0
        for n in range(half_length):
            time = (half * (reset_periods + half_length) + reset_periods + n) * period
            total += sign * (half_length - n) * numpy.exp(-2j * numpy.pi * frequency * time)
    return total / (half_length * (half_length + 1))


@pytest.mark.parametrize("chopped", [False, True])
def test_conversion_response_is_the_weighted_sum_of_its_decisions(chopped):
    conversion = resolution.Conversion(8, 2, 2e-6)
    for frequency in (0.0, 3.7, 61.0, 1.9e3, 2.1e5):
        assert conversion.response([frequency], chopped)[0] == pytest.approx(
            direct_response(frequency, 8, 2, 2e-6, chopped), abs=1e-8)


def test_chopping_removes_dc_and_passes_the_chopping_frequency():
    conversion = resolution.Conversion(64, 1, 2e-6)
    assert abs(conversion.response([0.0], False)[0]) == pytest.approx(1.0, abs=1e-12)
    assert abs(conversion.response([0.0], True)[0]) < 1e-12
    # at the code rate the two halves are half a cycle apart: unchopped they
    # cancel, chopped they add
    rate = conversion.rate
    assert abs(conversion.response([rate], False)[0]) < 1e-9
    assert abs(conversion.response([rate], True)[0]) > 0.5


def test_white_noise_through_the_weights_grows_by_four_thirds():
    # each half's N - n weights give sum(w^2) 2N / (sum w)^2 = 2(2N + 1) / (3(N + 1))
    half_length, reset_periods = 2048, 1
    conversion = resolution.Conversion(half_length, reset_periods, 2e-6)
    white = numpy.full(len(GRID), 1e-18)
    expected = 1e-18 * 10.0 * 2 * (half_length + reset_periods) * (2 * half_length + 1) / (
        3 * half_length * (half_length + 1))
    for chopped in (False, True):
        assert conversion.power(GRID, white, chopped) == pytest.approx(expected, rel=0.005, abs=0)


def test_chopping_leaves_a_fraction_of_the_flicker_and_none_of_it_unchopped():
    conversion = resolution.Conversion(2048, 1, 2e-6)
    flicker = 1e-12 / GRID
    unchopped = conversion.power(GRID, flicker, False)
    assert unchopped == pytest.approx(resolution.filtered_power(GRID, flicker), rel=0.01, abs=0)
    assert 0.005 < conversion.power(GRID, flicker, True) / unchopped < 0.05


def test_a_band_at_the_chopping_frequency_folds_to_dc_only_when_chopped():
    conversion = resolution.Conversion(64, 1, 2e-6)
    rate = conversion.rate
    grid = numpy.array([rate * 0.9, rate * 0.99, rate * 1.01, rate * 1.1])
    band = numpy.array([0.0, 1e-16, 1e-16, 0.0])
    points, chopped = conversion.spectrum(grid, band, True)
    _, unchopped = conversion.spectrum(grid, band, False)
    low = points < 0.005 * rate
    assert numpy.all(chopped[low] > 0.5 * 1e-16)
    assert numpy.all(unchopped[low] < 1e-4 * 1e-16)


def test_a_conversion_needs_a_half_and_a_period():
    for half_length, reset_periods, period in ((0, 1, 2e-6), (64, -1, 2e-6), (64, 1, 0.0)):
        with pytest.raises(MeasureError):
            resolution.Conversion(half_length, reset_periods, period)
