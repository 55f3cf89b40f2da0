#!/usr/bin/env python3
"""Readout noise at the first integrator input against the bridge's own thermal
noise, from the .noise run that benches/noise.sp wrote.

Both are output noise of the same integrator, so their ratio is the ratio of
their densities referred to its input.
"""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import figures  # noqa: E402
from measure.rawfile import read_ascii_raw  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


BRIDGE = ".xrsrc"
DEVICE_TOTAL = re.compile(r"^onoise(\.m\.[^.]+(\.[^.]+)*\.m[a-z0-9_]+|_r\..*\.r[a-z0-9_]+)$")


def device_totals(data):
    """Output noise power of each device, in V^2/Hz (the raw file holds V/sqrt(Hz))."""
    totals = {}
    for name, values in data.items():
        if not DEVICE_TOTAL.match(name) or name.endswith(("_1overf", "_thermal")):
            continue
        totals[name] = values[0] ** 2
    if not totals:
        raise MeasureError("no device noise in the raw file")
    return totals


def readout_to_bridge(totals, output_density):
    """Readout noise over the bridge's, as densities."""
    power = sum(totals.values())
    if abs(power - output_density ** 2) > 0.02 * output_density ** 2:
        raise MeasureError(f"device noise {power:.4g} V^2/Hz does not add up to the output's {output_density ** 2:.4g}")
    bridge = sum(value for name, value in totals.items() if BRIDGE in name)
    if bridge <= 0:
        raise MeasureError("the bridge resistors make no noise")
    return math.sqrt((power - bridge) / bridge)


def main():
    work = os.environ["SIGNOFF_DIR"]
    log = open(os.path.join(work, "run.log")).read()
    figures.check_bias(figures.read_figure(log, "ib_ota1_ua"))
    data = read_ascii_raw(os.path.join(work, "noise.raw"))
    totals = device_totals(data)
    ratio = readout_to_bridge(totals, data["onoise_spectrum"][0])
    input_density = data["inoise_spectrum"][0]
    bridge_share = 1 / math.sqrt(1 + ratio ** 2)
    print(f"bridge_nv = {input_density * bridge_share * 1e9:.3f}")
    print(f"readout_nv = {input_density * bridge_share * ratio * 1e9:.3f}")
    print(f"readout_to_bridge = {ratio:.4f}")


if __name__ == "__main__":
    figures.run(main, "readout noise")
