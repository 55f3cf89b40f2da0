import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import power  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def test_both_supplies_add_up():
    assert power.total(-60e-6, -1e-6, 1.8) == pytest.approx(109.8)
    assert power.total(-1e-6, -60e-6, 1.8) == pytest.approx(109.8)


@pytest.mark.parametrize("analog, logic, supply", [(60e-6, -1e-6, 1.8), (-60e-6, 1e-6, 1.8), (-60e-6, -1e-6, 0.0)])
def test_a_current_into_the_supply_or_no_supply_fails(analog, logic, supply):
    with pytest.raises(MeasureError):
        power.total(analog, logic, supply)


def test_the_logic_deck_counts_only_the_logic_supply(tmp_path):
    deck = power.logic_deck("/h/header.spice", 1.8)
    assert "v(strobe)=0.9 rise=1" in deck
    assert "avg i(vlogic)" in deck
    instance = deck.split("xlogic", 1)[1].split("pastel_logic_cells", 1)[0]
    assert "vlogic 0" in instance and " vdd " not in instance.replace("\n", " ")
