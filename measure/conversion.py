"""A chopped conversion read from the whole circuit: its decisions by half,
their incremental code, and the decimator's code bus."""

from measure import waveform
from measure.waveform import MeasureError


def decisions_by_half(strobe, bitstream, half, threshold, hold):
    """Bits read `hold` after each rising strobe edge, grouped into runs of
    equal `half` (chl) as read at the same moment."""
    groups = []
    for edge in waveform.rising_edges(*strobe, threshold):
        t = edge + hold
        if t > bitstream[0][-1] or t > half[0][-1]:
            break
        bit = 1 if waveform.value_at(*bitstream, t) > threshold else 0
        which = 1 if waveform.value_at(*half, t) > threshold else 0
        if not groups or groups[-1][0] != which:
            groups.append((which, []))
        groups[-1][1].append(bit)
    return groups


def code(groups, half_length):
    """The sum of (N - n) bs over the first conversion: a half with chl 0 then
    one with chl 1, each of exactly N decisions."""
    if len(groups) < 2:
        raise MeasureError(f"{len(groups)} halves recorded, a conversion needs two")
    first, second = groups[0], groups[1]
    if (first[0], second[0]) != (0, 1):
        raise MeasureError(f"halves in the order {first[0]}, {second[0]}, not 0, 1")
    total = 0
    for _, bits in (first, second):
        if len(bits) != half_length:
            raise MeasureError(f"a half of {len(bits)} decisions, not {half_length}")
        total += sum((half_length - n) * bit for n, bit in enumerate(bits))
    return total


def decoded(value, half_length):
    """A code as a mean, code / (N (N + 1))."""
    if half_length < 1 or not 0 <= value <= half_length * (half_length + 1):
        raise MeasureError(f"code {value} outside 0 to N(N + 1) for N = {half_length}")
    return value / (half_length * (half_length + 1))


def bus_value(bits, time, threshold):
    """The number on a bus of sampled signals, most significant first, at time."""
    if not bits:
        raise MeasureError("an empty bus")
    value = 0
    for signal in bits:
        value = 2 * value + (1 if waveform.value_at(*signal, time) > threshold else 0)
    return value


def patterns(bits):
    """Each decision period's dem pattern: the selection it rises on (the
    previous decision, the earlier reference after a reset) and the one it
    falls on (its own)."""
    return [(bits[k - 1] if k > 0 else 0, bit) for k, bit in enumerate(bits)]


def chopped_offset(periods, skip=1):
    """The part of the virtual grounds' mean that does not follow the drive.

    periods holds (half, pattern, value) for every decision period, value
    being its mean of the virtual grounds' difference less the state's share
    through the OTA's gain. The bridge's share of a period's mean is set by
    its dem pattern and changes sign with the drive, so each pattern's mean
    in half 1 added to its mean in half 0 leaves twice the offset. The first
    `skip` periods of each half, still settling from the reset, are left out.
    """
    groups = {}
    counts = {}
    for half, pattern, value in periods:
        if half not in (0, 1):
            raise MeasureError(f"half {half} is neither 0 nor 1")
        counts[half] = counts.get(half, 0) + 1
        if counts[half] <= skip:
            continue
        groups.setdefault((half, pattern), []).append(value)
    estimates, weights = [], []
    for pattern in {pattern for _, pattern in groups}:
        first, second = groups.get((0, pattern)), groups.get((1, pattern))
        if first and second:
            estimates.append((sum(first) / len(first) + sum(second) / len(second)) / 2)
            weights.append(min(len(first), len(second)))
    if not estimates:
        raise MeasureError("no dem pattern appears in both halves")
    return sum(e * w for e, w in zip(estimates, weights)) / sum(weights)
