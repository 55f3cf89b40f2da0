#!/usr/bin/env python3
"""Readout noise at the first integrator input against the bridge's own thermal
noise, from the .noise run that benches/noise.sp wrote."""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.rawfile import read_ascii_raw  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
TAIL_WINDOW_UA = (20.0, 60.0)

# the bridge output impedance at f0 is 1.2 R per half for equal R and C
BRIDGE_REAL_PART = 1.2

DEVICE_TOTAL = re.compile(r"^onoise(\.m\.[^.]+(\.[^.]+)*\.m[a-z0-9_]+|_r\..*\.r[a-z0-9_]+)$")


def logged(text, name):
    for line in text.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise MeasureError(f"no {name} in the run log")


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


def readout_share(totals, output_density):
    """Share of the output noise power that is not the bridge's."""
    power = sum(totals.values())
    if abs(power - output_density ** 2) > 0.02 * output_density ** 2:
        raise MeasureError(f"device noise {power:.4g} V^2/Hz does not add up to the output's {output_density ** 2:.4g}")
    bridge = sum(value for name, value in totals.items() if ".xbridge." in name)
    if bridge <= 0:
        raise MeasureError("the bridge resistors make no noise")
    return (power - bridge) / power


def main():
    work = os.environ["SIGNOFF_DIR"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    log = open(os.path.join(work, "run.log")).read()
    tail = logged(log, "tail_ua")
    if not TAIL_WINDOW_UA[0] <= tail <= TAIL_WINDOW_UA[1]:
        raise MeasureError(f"first OTA tail {tail:.2f} uA outside {TAIL_WINDOW_UA} uA")
    r_bridge = logged(log, "r_bridge")
    data = read_ascii_raw(os.path.join(work, "noise.raw"))
    output_density = data["onoise_spectrum"][0]
    input_density = data["inoise_spectrum"][0]
    share = readout_share(device_totals(data), output_density)
    readout = input_density * math.sqrt(share)
    bridge = math.sqrt(2 * 4 * BOLTZMANN * kelvin * BRIDGE_REAL_PART * r_bridge)
    print(f"readout_nv = {readout * 1e9:.3f}")
    print(f"bridge_nv = {bridge * 1e9:.3f}")
    print(f"readout_to_bridge = {readout / bridge:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, IndexError) as error:
        print(f"readout noise failed: {error}", file=sys.stderr)
        sys.exit(1)
