"""Noise in temperature through the ideal sinc^2 decimation filter: the
integral of a spectrum, and a seeded record for the time-domain check."""

import math

import numpy

from measure.waveform import MeasureError

BANDWIDTH = 10.0
LOWEST = 0.01

# two cascaded averages of length 1 / (3 B) give a noise bandwidth of B
AVERAGE = 1.0 / (3.0 * BANDWIDTH)


def sinc2_power(frequency, average=AVERAGE):
    """|H(f)|^2 of two cascaded averages, 1 at DC."""
    x = numpy.pi * numpy.asarray(frequency, dtype=float) * average
    with numpy.errstate(invalid="ignore", divide="ignore"):
        ratio = numpy.where(x == 0, 1.0, numpy.sin(x) / x)
    return ratio ** 4


def check_spectrum(frequency, density):
    """A spectrum on a rising grid of positive frequencies with finite,
    non-negative densities."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("a spectrum needs a density at each of two or more frequencies")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(density)):
        raise MeasureError("a spectrum holds a value that is not a number")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("a spectrum's frequencies must be positive and rising")
    if numpy.any(density < 0):
        raise MeasureError("a spectrum holds a negative density")
    return frequency, density


def interpolate(frequency, density, points):
    """Density at points, log-log between the grid's points and flat beyond its ends."""
    frequency, density = check_spectrum(frequency, density)
    floor = numpy.maximum(density, 1e-300)
    logs = numpy.interp(numpy.log(points), numpy.log(frequency), numpy.log(floor))
    return numpy.where(numpy.interp(numpy.log(points), numpy.log(frequency), density) == 0, 0.0, numpy.exp(logs))


def filtered_power(frequency, density, low=LOWEST, high=10e3, response=sinc2_power):
    """Integral of a one-sided density times the response from low to high,
    on a log grid below the filter's first null and a fine linear grid above."""
    if not 0 < low < high:
        raise MeasureError("the integral needs 0 < low < high")
    knee = min(max(low * 10, 1.0 / AVERAGE), high)
    logs = numpy.geomspace(low, knee, 4000)
    linear = numpy.arange(knee, high, 0.05 / AVERAGE)[1:]
    points = numpy.concatenate([logs, linear, [high]])
    values = interpolate(frequency, density, points) * response(points)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points)))


def record(frequency, density, length, rate, seed):
    """A seeded record whose one-sided density follows the spectrum, white
    noise shaped in the frequency domain; no power at DC."""
    if length < 2 or length & (length - 1):
        raise MeasureError("a record's length must be a power of two")
    bins = numpy.fft.rfftfreq(length, 1.0 / rate)
    shape = numpy.zeros(len(bins))
    shape[1:] = numpy.sqrt(interpolate(frequency, density, bins[1:]) * rate / 2.0)
    white = numpy.random.default_rng(seed).standard_normal(length)
    return numpy.fft.irfft(numpy.fft.rfft(white) * shape, n=length)


def sinc2_output(samples, rate, average=AVERAGE):
    """Two cascaded moving averages of length average, only where both are full."""
    taps = int(round(average * rate))
    samples = numpy.asarray(samples, dtype=float)
    if taps < 1 or len(samples) < 2 * taps:
        raise MeasureError("the record is shorter than the filter")
    once = moving_average(samples, taps)
    return moving_average(once, taps)


def moving_average(samples, taps):
    sums = numpy.concatenate([[0.0], numpy.cumsum(samples)])
    return (sums[taps:] - sums[:-taps]) / taps


def rms(values):
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("an rms needs two or more values")
    return float(math.sqrt(numpy.mean((values - numpy.mean(values)) ** 2)))



class Conversion:
    """A chopped or unchopped conversion as a filter on an error current at the
    integrator: each half's decisions weighted N - n, the second half of a
    chopped conversion with the opposite sign, the code read as a mean, so 1
    at DC when unchopped. The codes come at the code rate, so the error's
    spectrum up to half the drive rate folds down below half the code rate."""

    def __init__(self, half_length, reset_periods, period, points=400):
        if half_length < 1 or reset_periods < 0 or period <= 0:
            raise MeasureError("a conversion needs N >= 1, R >= 0 and a positive period")
        self.half_length = half_length
        self.reset_periods = reset_periods
        self.period = period
        self.rate = 1.0 / (2 * (half_length + reset_periods) * period)
        self.count = points
        self.folded = {}

    def grid(self, low):
        if not 0 < low < self.rate / 20:
            raise MeasureError(f"the lowest frequency must lie between 0 and {self.rate / 20:g} Hz")
        return numpy.concatenate([numpy.geomspace(low, self.rate / 20, self.count)[:-1],
                                  numpy.linspace(self.rate / 20, self.rate / 2, self.count)])

    def response(self, frequency, chopped):
        n = self.half_length
        x = -2j * numpy.pi * numpy.asarray(frequency, dtype=float) * self.period
        zero = x == 0
        x = numpy.where(zero, 1.0, x)
        weights = (numpy.expm1((n + 1) * x) - (n + 1) * numpy.expm1(x)) / numpy.expm1(x) ** 2
        weights = numpy.where(zero, n * (n + 1) / 2.0, weights)
        x = numpy.where(zero, 0.0, x)
        second = -1.0 if chopped else 1.0
        halves = numpy.exp(self.reset_periods * x) * (1 + second * numpy.exp((self.reset_periods + n) * x))
        return weights * halves / (n * (n + 1))

    def fold(self, chopped, low):
        """The points from low to half the code rate, every frequency up to
        half the drive rate that lands on each, and |H|^2 there."""
        if (chopped, low) not in self.folded:
            points = self.grid(low)
            folds = numpy.arange(-int(0.5 / (self.period * self.rate)) - 1, int(0.5 / (self.period * self.rate)) + 2)
            shifted = numpy.abs(points[None, :] + folds[:, None] * self.rate)
            power = numpy.abs(self.response(shifted, chopped)) ** 2
            power[(shifted == 0) | (shifted > 0.5 / self.period)] = 0.0
            self.folded[chopped, low] = (points, numpy.where(shifted == 0, points[0], shifted), power)
        return self.folded[chopped, low]

    def spectrum(self, frequency, density, chopped, low=LOWEST):
        """The points, and the codes' one-sided density at each."""
        points, shifted, power = self.fold(chopped, low)
        values = interpolate(frequency, density, shifted.ravel()).reshape(shifted.shape)
        return points, numpy.sum(values * power, axis=0)

    def power(self, frequency, density, chopped, low=LOWEST, response=sinc2_power):
        """Variance of the codes after the filter, from low to half the code rate."""
        points, values = self.spectrum(frequency, density, chopped, low)
        values = values * response(points)
        return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points)))
