"""Figures printed by ngspice and the checks that every bench shares."""

import sys

from measure.waveform import MeasureError

# the first OTA's reference from the bias follows T/R, 1.45 to 2.7 uA over the
# locked and crossed corners; outside this window the bias has not started or a
# measure is stale
BIAS_WINDOW_UA = (1.1, 3.4)

# The reference is read across the bias's sense resistor, whose two nets keep
# their names in an extracted bias, where the devices are renumbered. A copy of
# the resistor at 1 uA gives its value at the corner and in the sample.
SENSE_COPY = ("xsense_copy sense_copy 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1\n"
              "isense_copy 0 sense_copy 1u")


def reference_current(supply_net, bias):
    """ngspice expression of the first OTA's reference in amperes, for the bias
    instance at the path bias whose ib_ota1 port is on supply_net."""
    return f"(v({supply_net}) - v({bias}.sense)) * 1e-6 / v(sense_copy)"


def reference_nodes(supply_net, bias):
    """The vectors that reference_current reads, for a save line."""
    return f"v({supply_net}) v({bias}.sense) v(sense_copy)"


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
