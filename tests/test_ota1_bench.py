import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import ota1  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def test_spare_takes_the_swing_and_the_ripple_off_the_range():
    assert ota1.spare(250.0, 140.0, 6.0) == pytest.approx(104.0)
    assert ota1.spare(140.0, 250.0, 6.0) == pytest.approx(-116.0)


@pytest.mark.parametrize("range_mv, swing_mv, ripple_mv", [(0.0, 100.0, 1.0), (200.0, -1.0, 1.0),
                                                            (200.0, 100.0, -1.0)])
def test_a_range_swing_or_ripple_out_of_place_fails(range_mv, swing_mv, ripple_mv):
    with pytest.raises(MeasureError):
        ota1.spare(range_mv, swing_mv, ripple_mv)


def test_the_deck_takes_the_corner_s_header_and_cells(tmp_path):
    text = ota1.deck_text("/h/header.spice", "/c/cells.spice")
    lines = text.split("\n")
    assert lines[0] == "ota_telescopic in the first integrator"
    assert ".include /h/header.spice" in lines and ".include /c/cells.spice" in lines
    assert not any("$ROOT" in line for line in lines)
