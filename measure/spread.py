#!/usr/bin/env python3
"""Mean and standard deviation of a bench's figures over the mismatch samples
of one `signoff sim` run: python3 measure/spread.py FOLDER BENCH COUNT NAME...

A sample whose bench failed prints no figures. It is listed by number and
left out, and more than a tenth of them failed fails the whole."""

import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


# what a bench script prints when it stops on an error
FAILED = re.compile(r"^\S.* failed: ", re.MULTILINE)


def sample_logs(folder, bench, count):
    """The command log of every sample, in sample order; exactly count of them."""
    logs = glob.glob(os.path.join(folder, "spec", bench, "*_sample_*", "command.log"))
    numbered = sorted((int(re.search(r"_sample_(\d+)$", os.path.dirname(log)).group(1)), log) for log in logs)
    if [number for number, _ in numbered] != list(range(1, count + 1)):
        raise MeasureError(f"{folder} holds samples {[number for number, _ in numbered]}, not 1 to {count}")
    return [log for _, log in numbered]


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    if len(sys.argv) < 5:
        raise MeasureError("usage: spread.py FOLDER BENCH COUNT NAME...")
    folder, bench, count, names = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4:]
    texts = [open(log).read() for log in sample_logs(folder, bench, count)]
    failed = [number for number, text in enumerate(texts, 1) if FAILED.search(text)]
    if len(failed) * 10 > count:
        raise MeasureError(f"samples {failed} failed, more than a tenth of {count}")
    kept = [text for number, text in enumerate(texts, 1) if number not in failed]
    print(f"{bench}: {len(kept)} of {count} samples in {folder}")
    for number in failed:
        print(f"failed: sample {number}")
    for name in names:
        mean, deviation = spread([figures.read_figure(text, name) for text in kept])
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_std = {deviation:.6g}")


if __name__ == "__main__":
    figures.run(main, "spread")
