import pytest

from measure import figures
from measure.waveform import MeasureError


def test_read_figure_both_spacings():
    text = "noise\ntail_ua = 35.9\nr_meas=119989\n"
    assert figures.read_figure(text, "tail_ua") == pytest.approx(35.9)
    assert figures.read_figure(text, "r_meas") == pytest.approx(119989)


def test_read_figure_missing_or_garbled():
    with pytest.raises(MeasureError):
        figures.read_figure("tail = 1\n", "tail_ua")
    with pytest.raises(MeasureError):
        figures.read_figure("tail_ua = nan-ish\n", "tail_ua")


@pytest.mark.parametrize("current", [0.0, 1.09, 3.41, -2.0])
def test_reference_outside_window_fails(current):
    with pytest.raises(MeasureError):
        figures.check_bias(current)


@pytest.mark.parametrize("current", [1.1, 2.02, 3.4])
def test_reference_inside_window_passes(current):
    figures.check_bias(current)
