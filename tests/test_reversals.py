import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import modulator  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

LOG = """No. of Data Rows : 10
Error: time reversal (1.5e-06->1.498572437e-06) in Icarus Shim VPI!
reference_start     =  2.019092e-06
Error: time reversal (8.1499999e-05->8.149739195e-05) in Icarus Shim VPI!
"""


def test_reversals_are_counted_and_sized():
    text, sizes = modulator.reversals(LOG)
    assert "time reversal" not in text and "reference_start" in text
    assert sizes == pytest.approx([1.427563e-9, 2.60805e-9], rel=1e-4)


def test_reversal_past_the_limit_fails():
    with pytest.raises(MeasureError):
        modulator.reversals("Error: time reversal (1.5e-06->1.49e-06) in Icarus Shim VPI!\n")


def test_reversal_forward_in_time_fails():
    with pytest.raises(MeasureError):
        modulator.reversals("Error: time reversal (1.4e-06->1.401e-06) in Icarus Shim VPI!\n")


def test_other_errors_are_left_in():
    text, sizes = modulator.reversals("Error: measure tdrive failed\n" + LOG)
    assert "Error: measure tdrive failed" in text and len(sizes) == 2


def test_garbled_reversal_is_an_error_line(tmp_path):
    text, sizes = modulator.reversals("Error: time reversal (abc->1e-6) in Icarus Shim VPI!\n")
    assert sizes == [] and "Error" in text


def test_reversal_inside_another_message_is_found():
    text, sizes = modulator.reversals("Instance: actl Error: time reversal (0.0002575->0.0002574987048) in Icarus Shim VPI!\n")
    assert sizes == pytest.approx([1.2952e-9], rel=1e-3) and "Error" not in text
