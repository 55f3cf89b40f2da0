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
