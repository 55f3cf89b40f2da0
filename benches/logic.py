#!/usr/bin/env python3
"""Conversion logic in Icarus: the closed loop against the model and the reset test."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

RTL = ["rtl/clock_gate.sv", "rtl/control.sv", "rtl/decimator.sv", "rtl/pastel_logic.sv"]
LOOP_SOURCES = ["logic/control_tb.sv"] + RTL + ["model/pastel_model.sv"]
RESET_SOURCES = ["logic/control_reset_tb.sv"] + RTL

# test length of a half, and the model's run on the same framing: 16 conversions
HALF_PERIODS = 64
RESET_PERIODS = 1
LOOP_PARAMETERS = {"control_tb.HalfPeriods": HALF_PERIODS, "control_tb.ResetPeriods": RESET_PERIODS}
LOOP_PLUSARGS = [f"+half_length={HALF_PERIODS}", f"+reset_periods={RESET_PERIODS}", "+chop=1", "+pair=1",
                 f"+decisions={16 * 2 * HALF_PERIODS}"]

LOOP_COUNTS = ("failures", "conversions", "codes", "disturbances")
LOOP_REALS = ("mu_control", "mu_model", "mu_bound")
RESET_COUNTS = ("resets", "resets_half0", "resets_half1", "resets_in_reset", "reset_checks", "reset_failures",
                "unknown_outputs")


def compile_bench(work, name, sources, parameters=None):
    executable = os.path.join(work, f"{name}.vvp")
    log = os.path.join(work, f"{name}_compile.log")
    if os.path.exists(executable):
        os.remove(executable)
    command = ["iverilog", "-g2012", "-o", executable]
    for parameter, value in (parameters or {}).items():
        command += ["-P", f"{parameter}={value}"]
    command += [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    open(log, "w").write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(executable):
        raise MeasureError(f"{name} did not compile, see {log}")
    return executable


def run_bench(work, name, executable, plusargs=()):
    log = os.path.join(work, f"{name}.log")
    command = ["vvp", "-n", executable] + list(plusargs)
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    open(log, "w").write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name} exited with {result.returncode}, see {log}")
    return result.stdout


def summary_value(name, words, line, whole):
    if len(words) != 3 or words[1] != "=":
        raise MeasureError(f"garbled summary line {line!r}")
    try:
        value = int(words[2]) if whole else float(words[2])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {words[2]!r}")
    if whole and value < 0:
        raise MeasureError(f"{name} is negative: {value}")
    if not whole and not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def read_summary(text, counts, reals=()):
    """The summary lines `name = value`, each exactly once: counts as whole
    numbers of at least zero, the others as finite numbers."""
    values = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in counts + reals:
            continue
        name = words[0]
        if name in values:
            raise MeasureError(f"{name} printed twice")
        values[name] = summary_value(name, words, line, name in counts)
    missing = [name for name in counts + reals if name not in values]
    if missing:
        raise MeasureError(f"no summary line for {', '.join(missing)}")
    return values


def read_checks(text):
    """{name: count} of the lines `checks_NAME = count`; a check that never ran is the bench's own failure."""
    counts = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].startswith("checks_"):
            continue
        name = words[0][len("checks_"):]
        if not re.fullmatch(r"[a-z0-9_]+", name):
            raise MeasureError(f"garbled check name in {line!r}")
        if name in counts:
            raise MeasureError(f"check {name} printed twice")
        counts[name] = summary_value(words[0], words, line, True)
    if not counts:
        raise MeasureError("no check counts printed")
    return counts


def bench_figures(loop, reset, checks):
    """The printed figures; the reset test's own failures count into failures."""
    printed = {
        "failures": loop["failures"] + reset["reset_failures"],
        "unknown_outputs": reset["unknown_outputs"],
        "failures_loop": loop["failures"],
        "failures_reset": reset["reset_failures"],
        "conversions": loop["conversions"],
        "codes": loop["codes"],
        "disturbances": loop["disturbances"],
        "mu_control": loop["mu_control"],
        "mu_model": loop["mu_model"],
        "mu_bound": loop["mu_bound"],
        "resets": reset["resets"],
        "resets_half0": reset["resets_half0"],
        "resets_half1": reset["resets_half1"],
        "resets_in_reset": reset["resets_in_reset"],
    }
    for name, count in checks.items():
        printed[f"checks_{name}"] = count
    return printed


def main():
    work = os.environ["SIGNOFF_DIR"]
    loop_text = run_bench(work, "control_tb", compile_bench(work, "control_tb", LOOP_SOURCES, LOOP_PARAMETERS),
                          LOOP_PLUSARGS)
    reset_text = run_bench(work, "control_reset_tb", compile_bench(work, "control_reset_tb", RESET_SOURCES))
    loop = read_summary(loop_text, LOOP_COUNTS, LOOP_REALS)
    checks = read_checks(loop_text)
    reset = read_summary(reset_text, RESET_COUNTS)
    for name, value in bench_figures(loop, reset, checks).items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    figures.run(main, "logic bench")
