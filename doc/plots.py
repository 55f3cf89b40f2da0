#!/usr/bin/env python3
"""Writes the datasheet's curves as small PNGs in doc/figures from the bench
outputs of one signoff run of signoff/pastel_bridge.toml.

usage: python3 doc/plots.py [run folder, default build/signoff/pastel_bridge]
"""

import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop_margin  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURES = os.path.join(ROOT, "doc", "figures")
SIZE = (5.0, 3.2)


def printed(path):
    """The `name = number` lines of a bench log."""
    values = {}
    for line in open(path):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                continue
    return values


def temperature(name):
    text = name[len("mu_at_"):]
    return -float(text[1:]) if text.startswith("m") else float(text)


def mean_against_temperature(run):
    figure, axes = plot.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = printed(os.path.join(run, "spec", "modulator", corner, "command.log"))
        points = sorted((temperature(name), value) for name, value in values.items() if name.startswith("mu_at_"))
        if len(points) < 2:
            raise MeasureError(f"no temperature sweep in the modulator log at {corner}")
        axes.plot([t for t, _ in points], [m for _, m in points], marker="o", markersize=3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("bitstream mean")
    axes.set_title("model, extracted core's block runs, each corner's reference pair", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, "mean_temperature.png")


def noise_spectrum(run):
    path = os.path.join(run, "spec", "resolution", "tt", "resolution_spectra.csv")
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    frequency = [float(row["frequency_hz"]) for row in rows]
    densities = {name[:-len("_mk_rthz")]: [float(row[name]) for row in rows] for name in rows[0]
                 if name != "frequency_hz"}
    largest = max(max(values) for values in densities.values())

    # sources a thousand times below the largest would only stretch the axis
    shown = {name: values for name, values in densities.items() if max(values) > 1e-3 * largest}
    colours = plot.get_cmap("tab10")
    figure, axes = plot.subplots(figsize=SIZE)
    for index, (name, values) in enumerate(sorted(shown.items())):
        axes.loglog(frequency, values, label=name, linewidth=1, color=colours(index % 10))
    axes.set_xlim(0.01, 1e4)
    axes.set_ylim(1e-3 * largest, 2 * largest)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("mK/sqrt(Hz)")
    axes.set_title("sources referred to temperature before chopping, schematic .noise, 27 C", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, "resolution_spectrum.png")


def loop_gain(run):
    figure, (magnitude, phase) = plot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner in CORNERS:
        frequencies, gains = loop_margin.loop(os.path.join(run, "spec", "stability_int1", corner), "dm")
        magnitude.semilogx(frequencies, [20 * math.log10(abs(g)) for g in gains], label=corner, linewidth=1)
        phase.semilogx(frequencies, [math.degrees(math.atan2(g.imag, g.real)) for g in gains], linewidth=1)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("first-integrator loop gain, extracted core", fontsize=9)
    magnitude.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    phase.grid(True, which="both", linewidth=0.3)
    save(figure, "loop_gain_int1.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(FIGURES, name), dpi=110)
    plot.close(figure)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "pastel_bridge")
    os.makedirs(FIGURES, exist_ok=True)
    mean_against_temperature(run)
    noise_spectrum(run)
    loop_gain(run)


if __name__ == "__main__":
    main()
