"""Residue of the first integrator's reset, from the runs of the reset bench."""

from measure.waveform import MeasureError, read_wrdata, value_at

SLOT = 125e-9

# read one drive period after the release, at the release's phase of drive and
# dem. For about a microsecond after the release the bridge and the virtual
# grounds hand their share of the charged start's residue back and forth with
# Cint, so that an earlier reading can miss most of it.
READ_DELAY = 16 * SLOT

# at every corner the start must exceed the largest peak swing of any corner,
# 211 mV a side at ff_cold in the modulator bench
LEAST_START = 0.45

# every run takes its edges from the same sources
EDGE_TOLERANCE = 1e-9

RUNS = ("positive", "negative", "zero", "injection")


def read_run(path):
    """Times, reset and differential state of one run's wrdata file."""
    data = read_wrdata(path, ["reset", "state"])
    times, reset = data["reset"]
    if data["state"][0] != times:
        raise MeasureError(f"{path}: reset and state on different time points")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return times, reset, data["state"][1]


def crossings(times, values):
    """Rising and falling crossings of a logic signal's midpoint."""
    low, high = min(values), max(values)
    if high - low < 1.0:
        raise MeasureError(f"reset swings {high - low:.3f} V, not between the rails")
    threshold = (low + high) / 2
    rising, falling = [], []
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if (before < threshold) == (after < threshold):
            continue
        t = times[k - 1] + (threshold - before) / (after - before) * (times[k] - times[k - 1])
        (rising if after > before else falling).append(t)
    return rising, falling, threshold


def reset_edges(times, reset):
    """The reset's last assertion (None where it is held from the start) and its release."""
    rising, falling, threshold = crossings(times, reset)
    if not falling or (rising and rising[-1] > falling[-1]):
        raise MeasureError("reset is not released")
    release = falling[-1]
    asserted = [t for t in rising if t < release]
    if asserted:
        return asserted[-1], release
    if reset[0] < threshold or len(falling) > 1:
        raise MeasureError("reset is released before it is asserted")
    return None, release


def residue_figures(runs):
    """Figures of the bench from its four runs, each (times, reset, state).

    The residue is each charged run's state less the zero run's at the read
    instant, so that what the bridge delivers after the release cancels.
    """
    missing = [name for name in RUNS if name not in runs]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} run")
    edges = {name: reset_edges(*runs[name][:2]) for name in RUNS}

    release = edges["zero"][1]
    for name, (_, other) in edges.items():
        if abs(other - release) > EDGE_TOLERANCE:
            raise MeasureError(f"the {name} run is released at {other:.4g} s, the zero run at {release:.4g} s")
    for name in ("zero", "injection"):
        if edges[name][0] is not None:
            raise MeasureError(f"the {name} run is released before its reset")

    start = edges["positive"][0]
    if start is None or edges["negative"][0] is None:
        raise MeasureError("a charged run is held in reset from the start")
    if abs(edges["negative"][0] - start) > EDGE_TOLERANCE:
        raise MeasureError("the two charged runs assert reset at different times")
    if start > release - 12 * SLOT + EDGE_TOLERANCE:
        raise MeasureError(f"reset lasts {(release - start) / SLOT:.1f} slots, under 12")

    def state(name, t):
        times, _, values = runs[name]
        return value_at(times, values, t)

    figures = {}
    for name, sign in (("positive", 1), ("negative", -1)):
        level = state(name, start)
        if sign * level < LEAST_START:
            raise MeasureError(f"the {name} run starts its reset at {level * 1e3:+.1f} mV, "
                               f"inside +-{LEAST_START * 1e3:.0f} mV")
        figures[f"start_{name}_mv"] = level * 1e3

    read = release + READ_DELAY
    zero = state("zero", read)
    residues = {name: (state(name, read) - zero) * 1e6 for name in ("positive", "negative")}
    figures["residue_positive_uv"] = residues["positive"]
    figures["residue_negative_uv"] = residues["negative"]
    figures["residue_uv"] = max(abs(value) for value in residues.values())
    figures["injection_uv"] = state("injection", read) * 1e6
    figures["reset_slots"] = (release - start) / SLOT
    return figures
