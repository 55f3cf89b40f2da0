#!/usr/bin/env python3
"""The reading's sensitivity at one corner to the clock's frequency, from the
model at +-100 ppm, and to the supply, from the model with block runs at the
ends of the supply range; each as the shift of the balance point over the
slope, so in kelvin of reading."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import modulator  # noqa: E402
from measure import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CLOCK_PPM = 100.0
SUPPLIES = (1.62, 1.98)


def header_at(text, vdd):
    """The corner's header with its supply parameter set to vdd."""
    lines = re.findall(r"(?im)^\.param\s+vdd\s*=.*$", text)
    if len(lines) != 1:
        raise MeasureError(f"the header sets vdd {len(lines)} times, not once")
    return text.replace(lines[0], f".param vdd={vdd:g}")


def balance(work, parameters, tag):
    return modulator.model_run(work, dict(parameters, decisions=64, fast=1), tag)["mu_balance"]


def main():
    work = os.environ["SIGNOFF_DIR"]
    nominal = modulator.Setup(work)
    parameters = dict(nominal.unmeasured, pair=nominal.pair)
    slope = modulator.model_run(work, dict(parameters, decisions=64, fast=1), "model_nominal")["slope_per_k"]
    if slope <= 0:
        raise MeasureError("the model gives no slope")

    # a faster clock is a larger omega R C, as a warmer resistor is
    means = {}
    for sign in (1, -1):
        period = modulator.CLOCK / (1 + sign * CLOCK_PPM * 1e-6)
        means[sign] = balance(work, dict(parameters, clock_period=period), f"model_clock_{'plus' if sign > 0 else 'minus'}")
    clock_mk_per_ppm = (means[1] - means[-1]) / (2 * CLOCK_PPM) / slope * 1e3

    # block runs at the ends of the supply range, the rest of the corner kept
    header_text = open(os.environ["SIGNOFF_HEADER"]).read()
    supply_means, drives, inputs = {}, {}, {}
    for vdd in SUPPLIES:
        folder = os.path.join(work, f"vdd_{vdd:g}".replace(".", "p"))
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "header.spice")
        open(header, "w").write(header_at(header_text, vdd))
        os.environ["SIGNOFF_HEADER"] = header
        os.environ["SIGNOFF_VDD"] = f"{vdd:g}"
        setup = modulator.Setup(folder)
        supply_means[vdd] = balance(folder, dict(setup.unmeasured, pair=nominal.pair), "model_supply")
        drives[vdd], inputs[vdd] = setup.blocks["r_drive"], setup.blocks["r_input"]
    low, high = SUPPLIES
    supply_k_per_v = (supply_means[high] - supply_means[low]) / (high - low) / slope

    print(f"pair = {nominal.pair}")
    print(f"slope_per_k = {slope:.4e}")
    print(f"mean_clock_plus = {means[1]:.6f}")
    print(f"mean_clock_minus = {means[-1]:.6f}")
    print(f"clock_mk_per_ppm = {clock_mk_per_ppm:.4f}")
    print(f"mean_supply_low = {supply_means[low]:.6f}")
    print(f"mean_supply_high = {supply_means[high]:.6f}")
    print(f"supply_k_per_v = {supply_k_per_v:.4f}")
    for vdd, name in zip(SUPPLIES, ("low", "high")):
        print(f"r_drive_{name}_ohm = {drives[vdd]:.1f}")
        print(f"r_input_{name}_ohm = {inputs[vdd]:.1f}")
    print(f"r_drive_ohm = {nominal.blocks['r_drive']:.1f}")
    print(f"r_input_ohm = {nominal.blocks['r_input']:.1f}")


if __name__ == "__main__":
    figures.run(main, "sensitivity bench", (subprocess.CalledProcessError,))
