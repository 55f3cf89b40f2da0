import os
import re

from measure import rtl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_the_reset_bench_holds_the_reset_as_long_as_the_control_does():
    deck = open(os.path.join(ROOT, "benches/reset.sp")).read()
    found = re.findall(r"(?m)^\.param\s+reset_periods\s*=\s*(\d+)\s*$", deck)
    assert len(found) == 1
    assert int(found[0]) == rtl.parameter(os.path.join(ROOT, "rtl/pastel_logic.sv"), "ResetPeriods")
