#!/usr/bin/env python3
"""Phase margins of a differential and a common-mode loop from the probe runs
that a stability deck wrote, after its tail-current check."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import loopgain, waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TAIL_WINDOW_UA = (20.0, 60.0)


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


def tail_current(log_path):
    for line in open(log_path).read().split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0] == "tail_ua" and words[1] == "=":
            return float(words[2])
    raise MeasureError("no tail_ua in the run log")


def main():
    expected_dm, expected_cm = int(sys.argv[1]), int(sys.argv[2])
    work = os.environ["SIGNOFF_DIR"]
    tail = tail_current(os.path.join(work, "run.log"))
    if not TAIL_WINDOW_UA[0] <= tail <= TAIL_WINDOW_UA[1]:
        raise MeasureError(f"first OTA tail {tail:.2f} uA outside {TAIL_WINDOW_UA} uA")
    margin_dm, frequency_dm = loopgain.phase_margin(*loop(work, "dm"), expected_dm)
    margin_cm, frequency_cm = loopgain.phase_margin(*loop(work, "cm"), expected_cm)
    print(f"pm_dm_deg = {margin_dm:.2f}")
    print(f"ugf_dm_mhz = {frequency_dm / 1e6:.4f}")
    print(f"pm_cm_deg = {margin_cm:.2f}")
    print(f"ugf_cm_mhz = {frequency_cm / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, IndexError) as error:
        print(f"loop margin failed: {error}", file=sys.stderr)
        sys.exit(1)
