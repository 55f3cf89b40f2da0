"""Figures printed by ngspice and the checks that every bench shares."""

import sys

from measure.waveform import MeasureError

# the first OTA's reference from the bias follows T/R, 1.45 to 2.7 uA over the
# locked and crossed corners; outside this window the bias has not started or a
# measure is stale. It is read in the bias, which stays schematic, because the
# extracted core renumbers its devices.
BIAS_WINDOW_UA = (1.1, 3.4)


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


def check_bias(current_ua):
    low, high = BIAS_WINDOW_UA
    if not low <= current_ua <= high:
        raise MeasureError(f"first OTA reference {current_ua:.3f} uA outside {low} to {high} uA")


def run(main, label, errors=()):
    """Run a bench script's main; any failure exits non-zero with no figure."""
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError, IndexError) + tuple(errors) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)
