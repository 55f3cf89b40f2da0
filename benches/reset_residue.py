#!/usr/bin/env python3
"""Residue and injection of the first integrator's reset from the runs that
benches/reset.sp wrote, after its bias check."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import figures, reset  # noqa: E402


def main():
    work = os.environ["SIGNOFF_DIR"]
    figures.check_bias(figures.read_figure(open(os.path.join(work, "run.log")).read(), "ib_ota1_ua"))
    runs = {name: reset.read_run(os.path.join(work, f"{name}.txt")) for name in reset.RUNS}
    for name, value in reset.residue_figures(runs).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    figures.run(main, "reset residue")
