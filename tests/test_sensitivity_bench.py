import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import sensitivity  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n"


def test_the_header_takes_the_new_supply_and_keeps_the_rest():
    text = sensitivity.header_at(HEADER, 1.62)
    assert ".param vdd=1.62" in text and "vdd=1.8" not in text
    assert text.replace(".param vdd=1.62", ".param vdd=1.8") == HEADER


@pytest.mark.parametrize("header", ["* tt\n.temp 27\n", HEADER + ".param vdd=1.9\n"])
def test_a_header_without_one_supply_parameter_fails(header):
    with pytest.raises(MeasureError):
        sensitivity.header_at(header, 1.98)
