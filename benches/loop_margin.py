#!/usr/bin/env python3
"""Phase margins of a differential and a common-mode loop from the probe runs
that a stability deck wrote, after its bias check."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import figures, loopgain, waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def complex_columns(path, count):
    names = [f"column{k}" for k in range(2 * count)]
    data = waveform.read_wrdata(path, names)
    frequencies = data["column0"][0]
    columns = [[complex(re, im) for re, im in zip(data[names[2 * k]][1], data[names[2 * k + 1]][1])] for k in range(count)]
    return frequencies, columns


def loop(work, mode):
    frequencies, (driven, returned) = complex_columns(os.path.join(work, f"{mode}_voltage.txt"), 2)
    other, (current,) = complex_columns(os.path.join(work, f"{mode}_current.txt"), 1)
    if other != frequencies:
        raise MeasureError(f"{mode}: the two probe runs have different frequencies")
    return frequencies, [loopgain.tian(d, r, c) for d, r, c in zip(driven, returned, current)]


def main():
    expected_dm, expected_cm = int(sys.argv[1]), int(sys.argv[2])
    work = os.environ["SIGNOFF_DIR"]
    figures.check_bias(figures.read_figure(open(os.path.join(work, "run.log")).read(), "ib_ota1_ua"))
    margin_dm, frequency_dm = loopgain.phase_margin(*loop(work, "dm"), expected_dm)
    margin_cm, frequency_cm = loopgain.phase_margin(*loop(work, "cm"), expected_cm)
    print(f"pm_dm_deg = {margin_dm:.2f}")
    print(f"ugf_dm_mhz = {frequency_dm / 1e6:.4f}")
    print(f"pm_cm_deg = {margin_cm:.2f}")
    print(f"ugf_cm_mhz = {frequency_cm / 1e6:.4f}")


if __name__ == "__main__":
    figures.run(main, "loop margin")
