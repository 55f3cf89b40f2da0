"""Figures printed by ngspice and the checks that every bench shares."""

import sys

from measure.waveform import MeasureError

# the first OTA's tail follows T/R, 26 to 48 uA over the corners; outside this
# window the bias has not started or a measure is stale
TAIL_WINDOW_UA = (20.0, 60.0)


def read_figure(text, name):
    """The number printed as `name = number` (or `name=number`)."""
    for line in text.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise MeasureError(f"{name} is not a number: {words[2]!r}")
    raise MeasureError(f"no {name} printed")


def check_tail(tail_ua):
    low, high = TAIL_WINDOW_UA
    if not low <= tail_ua <= high:
        raise MeasureError(f"first OTA tail {tail_ua:.2f} uA outside {low} to {high} uA")


def run(main, label, errors=()):
    """Run a bench script's main; any failure exits non-zero with no figure."""
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError, IndexError) + tuple(errors) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)
