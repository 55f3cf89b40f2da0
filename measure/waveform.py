"""Readers for ngspice wrdata files and the figures taken from them."""

import math


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: (times, values)}.

    Takes both layouts: a time column per vector, or one shared time column
    (wr_singlescale).
    """
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) not in (2 * len(names), 1 + len(names)) or (len(names) == 1 and len(fields) != 2):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    single = width == 1 + len(names) and len(names) > 1
    data = {}
    for index, name in enumerate(names):
        if single:
            data[name] = ([row[0] for row in rows], [row[1 + index] for row in rows])
        else:
            data[name] = ([row[2 * index] for row in rows], [row[2 * index + 1] for row in rows])
    return data


def rising_edges(times, values, threshold):
    """Times where the signal crosses threshold upward, linearly interpolated."""
    edges = []
    for k in range(1, len(values)):
        if values[k - 1] < threshold <= values[k]:
            fraction = (threshold - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return edges


def value_at(times, values, t):
    """Linear interpolation of a sampled signal at time t."""
    if not times or t < times[0] or t > times[-1]:
        raise MeasureError(f"time {t} outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    fraction = (t - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def decisions(strobe, bitstream, threshold, hold):
    """Bits read `hold` seconds after each rising strobe edge."""
    times, values = strobe
    bits = []
    for edge in rising_edges(times, values, threshold):
        t = edge + hold
        if t > bitstream[0][-1]:
            break
        bits.append(1 if value_at(bitstream[0], bitstream[1], t) > threshold else 0)
    return bits


def window_mean(bits, first, length):
    """Mean of bits first..first+length-1, counted from 1."""
    if first < 1 or length < 1:
        raise MeasureError("window must start at decision 1 or later and hold one decision")
    if len(bits) < first + length - 1:
        raise MeasureError(f"{len(bits)} decisions recorded, the window needs {first + length - 1}")
    chosen = bits[first - 1:first - 1 + length]
    return sum(chosen) / length


def peak_deviation(signal, center, start, stop):
    """Largest |v - center| over start..stop."""
    times, values = signal
    peak = None
    for t, v in zip(times, values):
        if start <= t <= stop:
            deviation = abs(v - center)
            peak = deviation if peak is None else max(peak, deviation)
    if peak is None:
        raise MeasureError("no samples in the interval")
    return peak


def fundamental(signal, frequency, start, periods):
    """Complex amplitude of the component at frequency over whole periods from start."""
    times, values = signal
    stop = start + periods / frequency
    if times[0] > start or times[-1] < stop:
        raise MeasureError("record shorter than the periods asked for")
    samples = 64 * periods
    step = (stop - start) / samples
    real = imaginary = 0.0
    for k in range(samples):
        t = start + (k + 0.5) * step
        v = value_at(times, values, t)
        angle = 2 * math.pi * frequency * (t - start)
        real += v * math.cos(angle)
        imaginary -= v * math.sin(angle)
    return complex(2 * real / samples, 2 * imaginary / samples)


def average(signal, start, stop):
    """Time average over start..stop of a piecewise-linear signal."""
    times, values = signal
    if stop <= start or times[0] > start or times[-1] < stop:
        raise MeasureError("record does not hold the interval to average")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def largest_deviation(signals, center, start, stop):
    """Largest |v - center| over several signals, and the name of the one that has it."""
    if not signals:
        raise MeasureError("no signals")
    peaks = {name: peak_deviation(signal, center, start, stop) for name, signal in signals.items()}
    name = max(peaks, key=lambda key: peaks[key])
    return peaks[name], name
