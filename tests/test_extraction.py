import os

import pytest

from layout import extraction as body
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
    assert body.body(1.0, 470.0, FIGURES) == pytest.approx(101.94e-15, rel=1e-3, abs=0)


def test_half_at_each_end_on_its_own_nodes():
    lines = ["xr1 sp1 dp sky130_fd_pr__res_generic_po W=1 L=470 m=1", "xm1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=0.15"]
    caps = body.capacitor_lines(body.poly_resistors(lines), FIGURES, "vss")
    assert [c.split()[1:3] for c in caps] == [["sp1", "vss"], ["dp", "vss"]]
    assert float(caps[0].split()[3]) == pytest.approx(50.97e-15, rel=1e-3, abs=0)


def test_extracted_sizes_in_metres():
    lines = ["X3 xbridge_sp1 xbridge_dp sky130_fd_pr__res_generic_po w=1e-06 l=0.00047"]
    (_, _, _, _, width, length), = body.poly_resistors(lines)
    assert (width, length) == pytest.approx((1.0, 470.0))


def test_resistor_without_length_fails():
    with pytest.raises(MeasureError):
        body.poly_resistors(["xr1 a b sky130_fd_pr__res_generic_po W=1"])


def test_capacitors_land_inside_their_subcircuit():
    text = ".subckt a p q vss\nxr1 p q sky130_fd_pr__res_generic_po W=1 L=100\n.ends\n.subckt b p vss\n.ends\n"
    lines = body.with_bodies(text, FIGURES, "vss").split("\n")
    assert lines.index("cbody_xr1_b q vss %.6e" % (body.body(1, 100, FIGURES) / 2)) < lines.index(".ends")
    assert sum(line.startswith("cbody") for line in lines) == 2


def test_high_resistance_poly_keeps_its_own_body():
    lines = ["xr1 p q vss sky130_fd_pr__res_high_po W=0.35 L=100", "xr2 q r sky130_fd_pr__res_generic_po W=1 L=470"]
    caps = body.capacitor_lines(body.poly_resistors(lines), FIGURES, "vss")
    assert [c.split()[0] for c in caps] == ["cbody_xr2_a", "cbody_xr2_b"]


def test_drawn_area_must_match_the_schematic():
    schematic = [("xr1", "a", "b", "sky130_fd_pr__res_generic_po", 1.0, 470.0)]
    body.check_drawn(schematic, [("x1", "a", "b", "sky130_fd_pr__res_generic_po", 1.0, 470.0)])
    with pytest.raises(MeasureError):
        body.check_drawn(schematic, [("x1", "a", "b", "sky130_fd_pr__res_generic_po", 1.0, 235.0)])
    with pytest.raises(MeasureError):
        body.check_drawn(schematic, [("x1", "a", "b", "sky130_fd_pr__res_high_po", 1.0, 470.0)])


def test_fixed_width_model_gives_its_width():
    lines = ["X5 a b vss sky130_fd_pr__res_high_po_0p35 l=100"]
    (_, end_a, end_b, model, width, length), = body.poly_resistors(lines)
    assert (end_a, end_b, model) == ("a", "b", "sky130_fd_pr__res_high_po")
    assert (width, length) == pytest.approx((0.35, 100.0))


def test_shorted_dummy_is_left_out():
    assert body.poly_resistors(["X8 vss vss sky130_fd_pr__res_generic_po w=1 l=470"]) == []


OVERLAP = (84.03e-18, 70.52e-18)


def test_overlap_figures_from_the_tech_file():
    text = " defaultoverlap     allm4 metal4 allm3 metal3 84.03\n defaultsideoverlap allm4 metal4 allm3 metal3 70.52\n"
    assert body.mim_overlap_figures(text) == pytest.approx(OVERLAP)
    with pytest.raises(MeasureError):
        body.mim_overlap_figures(" defaultoverlap allm4 metal4 allm3 metal3 84.03\n")


def test_mim_overlap_comes_off_the_plates_coupling():
    # four 17.2 um units: 1183.36 um2 at 84.03 aF plus 275.2 um at 70.52 aF
    lines = ["X1 ap xp sky130_fd_pr__cap_mim_m3_1 l=17.2 w=17.2"] * 4 + ["Cw1 xp ap 1.8819e-13", "Cw2 ap vss 2e-14"]
    out = body.without_mim_overlap(lines, OVERLAP)
    assert float(out[4].split()[3]) == pytest.approx(188.19e-15 - 118.85e-15, rel=1e-3, abs=0)
    assert out[5] == "Cw2 ap vss 2e-14"


def test_mim_without_its_coupling_fails():
    with pytest.raises(MeasureError):
        body.without_mim_overlap(["X1 ap xp sky130_fd_pr__cap_mim_m3_1 l=17.2 w=17.2", "Cw1 ap vss 1e-12"], OVERLAP)
    with pytest.raises(MeasureError):
        body.without_mim_overlap(["X1 ap xp sky130_fd_pr__cap_mim_m3_1 l=17.2 w=17.2", "Cw1 ap xp 1e-15"], OVERLAP)


def test_parallel_fingers_merge_with_their_count():
    lines = [
        "X4 outp g tail vdd sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=0 ps=0 w=20 l=4.2",
        "X9 tail g outp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=5.8 ps=1.912k w=20 l=4.2",
        "X5 outn g tail vdd sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4.2",
        "Cw1 outp vss 1e-15",
    ]
    merged = body.merged_fingers(lines)
    assert len(merged) == 3 and merged[2] == "Cw1 outp vss 1e-15"
    words = merged[0].split()
    assert words[1:6] == ["outp", "g", "tail", "vdd", "sky130_fd_pr__pfet_01v8_lvt"]
    assert "m=2" in words and "mult=2" in words and "ad=4.35" in words and "ps=956" in words
    assert "m=1" in merged[1].split()


def test_finger_without_sizes_fails():
    with pytest.raises(MeasureError):
        body.merged_fingers(["X4 d g s b sky130_fd_pr__nfet_01v8 ad=1 w=1"])
