"""Figures that the model takes from block runs: a resistor's temperature
coefficients, an amplifier's gain from two operating points, and a
comparator's threshold from decisions on a ramp."""

from measure.waveform import MeasureError


def temperature_coefficients(nominal, points):
    """First and second coefficients a and b of R(T0 + d) = R0 (1 + a d + b d^2),
    least squares through (d, R) points with d != 0."""
    if nominal <= 0:
        raise MeasureError(f"nominal resistance {nominal} is not positive")
    rows = [(d, resistance / nominal - 1.0) for d, resistance in points if d != 0]
    if len(rows) < 2:
        raise MeasureError("a resistor's coefficients need its value and two other temperatures")
    s11 = sum(d * d for d, _ in rows)
    s12 = sum(d ** 3 for d, _ in rows)
    s22 = sum(d ** 4 for d, _ in rows)
    t1 = sum(d * y for d, y in rows)
    t2 = sum(d * d * y for d, y in rows)
    determinant = s11 * s22 - s12 * s12
    if abs(determinant) < 1e-12 * s11 * s22:
        raise MeasureError("the temperatures do not fix two coefficients")
    return (t1 * s22 - t2 * s12) / determinant, (s11 * t2 - s12 * t1) / determinant


def gain(outputs, inputs):
    """Differential gain from two operating points, each (output, input) a
    differential voltage; positive where the amplifier feeds back negatively."""
    if len(outputs) != 2 or len(inputs) != 2:
        raise MeasureError("a gain needs exactly two operating points")
    change = inputs[1] - inputs[0]
    if change == 0:
        raise MeasureError("the input did not move between the operating points")
    value = (outputs[1] - outputs[0]) / change
    if value <= 0:
        raise MeasureError(f"gain {value:.3g} is not positive: the fixture feeds back the wrong way")
    return value


def ramp_threshold(levels, bits):
    """Input level at which decisions on a rising ramp change: the middle of the
    band from the first level answered as the top end is to the last level
    answered as the bottom end is, so that a comparator with memory, which
    answers both ways inside that band, is read at its centre."""
    if len(levels) != len(bits) or len(levels) < 2:
        raise MeasureError("a threshold needs a decision at each of two or more levels")
    if any(b > a for a, b in zip(levels[1:], levels[:-1])):
        raise MeasureError("the ramp does not rise")
    bottom, top = bits[0], bits[-1]
    if bottom == top:
        raise MeasureError("the decision does not change over the ramp")
    first_top = min(k for k in range(len(bits)) if bits[k] == top)
    last_bottom = max(k for k in range(len(bits)) if bits[k] == bottom)
    if first_top > last_bottom:
        return (levels[first_top - 1] + levels[first_top]) / 2
    return (levels[first_top] + levels[last_bottom]) / 2
