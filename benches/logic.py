#!/usr/bin/env python3
"""Conversion control in Icarus: the closed loop against the model and the reset test."""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CONTROL = "rtl/control.sv"
LOOP_SOURCES = ["logic/control_tb.sv", CONTROL, "model/pastel_model.sv"]
RESET_SOURCES = ["logic/control_reset_tb.sv", CONTROL]

LOOP_COUNTS = ("failures", "decisions")
LOOP_REALS = ("mu_control", "mu_model", "mu_bound")
RESET_COUNTS = ("resets", "reset_checks", "reset_failures", "unknown_outputs")


def compile_bench(work, name, sources):
    executable = os.path.join(work, f"{name}.vvp")
    log = os.path.join(work, f"{name}_compile.log")
    if os.path.exists(executable):
        os.remove(executable)
    command = ["iverilog", "-g2012", "-o", executable] + [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    open(log, "w").write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(executable):
        raise MeasureError(f"{name} did not compile, see {log}")
    return executable


def run_bench(work, name, executable):
    log = os.path.join(work, f"{name}.log")
    result = subprocess.run(["vvp", "-n", executable], capture_output=True, text=True, cwd=work)
    open(log, "w").write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name} exited with {result.returncode}, see {log}")
    return result.stdout


def read_summary(text, counts, reals=()):
    """The summary lines `name = value`, each exactly once: counts as whole
    numbers of at least zero, the others as finite numbers."""
    values = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in counts + reals:
            continue
        name = words[0]
        if len(words) != 3 or words[1] != "=":
            raise MeasureError(f"garbled summary line {line!r}")
        if name in values:
            raise MeasureError(f"{name} printed twice")
        try:
            value = int(words[2]) if name in counts else float(words[2])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {words[2]!r}")
        if name in counts and value < 0:
            raise MeasureError(f"{name} is negative: {value}")
        if name in reals and not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {value}")
        values[name] = value
    missing = [name for name in counts + reals if name not in values]
    if missing:
        raise MeasureError(f"no summary line for {', '.join(missing)}")
    return values


def bench_figures(loop, reset):
    """The printed figures; the reset test's own failures count into failures."""
    return {
        "failures": loop["failures"] + reset["reset_failures"],
        "unknown_outputs": reset["unknown_outputs"],
        "failures_loop": loop["failures"],
        "failures_reset": reset["reset_failures"],
        "decisions": loop["decisions"],
        "mu_control": loop["mu_control"],
        "mu_model": loop["mu_model"],
        "mu_bound": loop["mu_bound"],
        "resets": reset["resets"],
    }


def main():
    work = os.environ["SIGNOFF_DIR"]
    loop_text = run_bench(work, "control_tb", compile_bench(work, "control_tb", LOOP_SOURCES))
    reset_text = run_bench(work, "control_reset_tb", compile_bench(work, "control_reset_tb", RESET_SOURCES))
    loop = read_summary(loop_text, LOOP_COUNTS, LOOP_REALS)
    reset = read_summary(reset_text, RESET_COUNTS)
    for name, value in bench_figures(loop, reset).items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    figures.run(main, "logic bench")
