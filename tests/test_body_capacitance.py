import os

import pytest

from layout import body_capacitance as body
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIGURES = (106.13e-18, 55.27e-18)


def test_tech_figures_are_the_first_poly_lines():
    text = open(os.path.join(CASES, "poly_tech.txt")).read()
    assert body.poly_figures(text) == pytest.approx(FIGURES)


def test_missing_tech_figure_fails():
    with pytest.raises(MeasureError):
        body.poly_figures(" defaultareacap *poly active 106.13\n")


def test_bridge_section_known_answer():
    # 470 um2 at 106.13 aF plus 942 um at 55.27 aF
    assert body.body(1.0, 470.0, FIGURES) == pytest.approx(101.94e-15, rel=1e-3)


def test_half_at_each_end_on_its_own_nodes():
    lines = ["xr1 sp1 dp sky130_fd_pr__res_generic_po W=1 L=470 m=1", "xm1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=0.15"]
    caps = body.capacitor_lines(body.poly_resistors(lines), FIGURES, "vss")
    assert [c.split()[1:3] for c in caps] == [["sp1", "vss"], ["dp", "vss"]]
    assert float(caps[0].split()[3]) == pytest.approx(50.97e-15, rel=1e-3)


def test_extracted_sizes_in_metres():
    lines = ["X3 xbridge_sp1 xbridge_dp sky130_fd_pr__res_generic_po w=1e-06 l=0.00047"]
    (_, _, _, _, width, length), = body.poly_resistors(lines)
    assert (width, length) == pytest.approx((1.0, 470.0))


def test_resistor_without_length_fails():
    with pytest.raises(MeasureError):
        body.poly_resistors(["xr1 a b sky130_fd_pr__res_generic_po W=1"])


def test_capacitors_land_inside_their_subcircuit():
    text = ".subckt a p q vss\nxr1 p q sky130_fd_pr__res_high_po W=0.35 L=100\n.ends\n.subckt b p vss\n.ends\n"
    lines = body.with_bodies(text, FIGURES, "vss").split("\n")
    assert lines.index("cbody_xr1_b q vss %.6e" % (body.body(0.35, 100, FIGURES) / 2)) < lines.index(".ends")
    assert sum(line.startswith("cbody") for line in lines) == 2


def test_drawn_area_must_match_the_schematic():
    schematic = [("xr1", "a", "b", "sky130_fd_pr__res_generic_po", 1.0, 470.0)]
    body.check_drawn(schematic, [("x1", "a", "b", "sky130_fd_pr__res_generic_po", 1.0, 470.0)])
    with pytest.raises(MeasureError):
        body.check_drawn(schematic, [("x1", "a", "b", "sky130_fd_pr__res_generic_po", 1.0, 235.0)])
    with pytest.raises(MeasureError):
        body.check_drawn(schematic, [("x1", "a", "b", "sky130_fd_pr__res_high_po", 1.0, 470.0)])
