"""Loop gain from Tian's probe and the phase margin at the last downward 0 dB crossing."""

import cmath
import math

from measure.waveform import MeasureError


def tian(driven, returned, probe_current):
    """Loop gain from the voltage run and the current run of Tian's probe.

    The probe source sits between the amplifier side and the load side of the
    break, positive at the amplifier side. driven and returned are the load-side
    and amplifier-side voltages of the voltage run; probe_current is the current
    through the source, amplifier side to load side, in the current run with a
    unit current into the load side. Middlebrook's combination of the voltage
    and current return ratios gives the loop gain.
    """
    if driven == 0 or probe_current == -1:
        raise MeasureError("probe run gave a degenerate result")
    voltage_ratio = -returned / driven
    current_ratio = -probe_current / (1.0 + probe_current)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def crossings(frequencies, gains):
    """Frequencies where |T| passes through 1, interpolated on log axes, with
    the sample index after each and +1 for upward, -1 for downward."""
    found = []
    for k in range(1, len(gains)):
        first, second = abs(gains[k - 1]), abs(gains[k])
        if (first >= 1.0 > second) or (first < 1.0 <= second):
            fraction = math.log(first) / (math.log(first) - math.log(second))
            log_f = math.log(frequencies[k - 1]) + fraction * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
            found.append((math.exp(log_f), k, -1 if first >= 1.0 else 1))
    return found


def phase_margin(frequencies, gains, expected_crossings):
    """Phase margin in degrees at the last downward crossing of 0 dB, and its frequency.

    Fails unless the loop gain crosses 0 dB exactly expected_crossings times.
    """
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("loop gain needs at least two points")
    if any(f <= 0 for f in frequencies) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must be positive and rising")
    if any(g == 0 for g in gains):
        raise MeasureError("a loop gain of zero has no phase")
    found = crossings(frequencies, gains)
    if len(found) != expected_crossings:
        raise MeasureError(f"{len(found)} crossings of 0 dB, expected {expected_crossings}")
    downward = [item for item in found if item[2] < 0]
    if not downward:
        raise MeasureError("no downward crossing of 0 dB")
    frequency, k, _ = downward[-1]
    before, after = gains[k - 1], gains[k]
    fraction = (math.log(frequency) - math.log(frequencies[k - 1])) / (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
    phase = math.degrees(cmath.phase(before) + fraction * cmath.phase(after / before))

    # tian() keeps the return ratio's sign, so a negative-feedback loop sits
    # near 0 degrees where it is strong and the margin is 180 less the lag
    margin = 180.0 + phase
    while margin > 180.0:
        margin -= 360.0
    while margin <= -180.0:
        margin += 360.0
    return margin, frequency
