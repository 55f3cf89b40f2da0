import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import modulator  # noqa: E402
from measure import netlist  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
HIERARCHICAL = """.subckt core drive dem reset outp outn fbp fbn ib_ota1 vcm vdd vss
xbridge drive bp bn vdd vss wien_bridge
.ends
.subckt wien_bridge drive outp outn vdd vss
XR1 sp1 dp sky130_fd_pr__res_generic_po W=1 L=470 m=1
XR2 ap sp1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
XR3 op1 xp sky130_fd_pr__res_generic_po W=1 L=470 m=1
XR4 outp op1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
XR5 sn1 dn sky130_fd_pr__res_generic_po W=1 L=470 m=1
XR6 an sn1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
XR7 on1 xn sky130_fd_pr__res_generic_po W=1 L=470 m=1
XR8 outn on1 sky130_fd_pr__res_generic_po W=1 L=470 m=1
XC1 ap xp sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6 MF=1 m=1
XC2 xp vss sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6 MF=1 m=1
XC3 an xn sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6 MF=1 m=1
XC4 xn vss sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6 MF=1 m=1
cbody_xr1_a sp1 vss 50f
cbody_xr2_b sp1 vss 50f
.ends
"""


def flat_text():
    return open(os.path.join(CASES, "core_flat.spice")).read()


def test_flat_and_hierarchical_cores_are_told_apart():
    assert modulator.is_flat(flat_text())
    assert not modulator.is_flat(HIERARCHICAL)
    assert not modulator.is_flat(".subckt bias a b\n.ends\n")


def test_net_names_follow_the_netlist():
    assert modulator.Core(True).net("xint1.xdemod.dem_d") == "xdut.xcore.xint1_xdemod_dem_d"
    assert modulator.Core(False).net("xint1.xdemod.dem_d") == "xdut.xcore.xint1.xdemod.dem_d"
    assert modulator.Core(True).bridge("outn") == "bn"
    assert modulator.Core(False).bridge("outn") == "outn"


def test_flat_bridge_values():
    values = modulator.bridge_values(flat_text(), modulator.Core(True))
    # the shorted dummy is not a section
    assert values["sections"] == 2
    assert len(values["series"]) == 2 and len(values["parallel"]) == 1
    assert values["resistor"].startswith("sky130_fd_pr__res_generic_po")
    # sp1 holds 10 fF to ground and 2 fF to sn1, sn1 30 fF and the same 2 fF;
    # op1 and on1, the other inner nodes of two sections, hold nothing, so the
    # mean over four is 44 fF / 4
    assert values["c_section"] == pytest.approx(44e-15 / 4, rel=1e-6, abs=0)
    assert values["c_node_x"] == pytest.approx(50e-15, rel=1e-6, abs=0)


def test_hierarchical_bridge_values():
    values = modulator.bridge_values(HIERARCHICAL, modulator.Core(False))
    assert values["sections"] == 2
    assert values["series"] == ["sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6 MF=1 m=1"]
    assert values["c_section"] == pytest.approx(100e-15 / 4, rel=1e-6, abs=0)


def test_bridge_without_capacitors_fails():
    text = "\n".join(line for line in HIERARCHICAL.split("\n") if "cap_mim" not in line)
    with pytest.raises(MeasureError):
        modulator.bridge_values(text, modulator.Core(False))


def test_body_terminal_goes_to_ground():
    assert modulator.two_terminal("xr2p inp vgp vss sky130_fd_pr__res_high_po W=0.35 L=1000") == "0 sky130_fd_pr__res_high_po W=0.35 L=1000"
    assert modulator.two_terminal("xc2p vgn cp sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7") == "sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7"
    with pytest.raises(MeasureError):
        modulator.two_terminal("xota a b c ota_miller")


def test_node_capacitance_counts_each_capacitor_once():
    lines = ["c1 a vss 1f", "c2 b a 2f", "c3 a a 5f", "c4 b vss 7f"]
    assert netlist.node_capacitance(lines, "a") == pytest.approx(3e-15, rel=1e-6, abs=0)


def test_flat_loop_elements():
    loop = modulator.loop_elements(flat_text(), modulator.Core(True))
    assert loop["cint"] == ["sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4"] * 2
    assert loop["r2"].startswith("0 sky130_fd_pr__res_high_po")


def test_mismatch_sample_read_from_the_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* run\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert modulator.is_sample(str(path))
    path.write_text("* run\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n")
    assert not modulator.is_sample(str(path))
    path.write_text("* run\n.param MC_PR_SWITCH=1\n")
    with pytest.raises(MeasureError):
        modulator.is_sample(str(path))


def test_the_pair_nearest_the_middle_is_chosen_from_either_side():
    assert modulator.nearest_middle({0: 0.97, 1: 0.46, 2: -0.03}) == 1
    assert modulator.nearest_middle({0: 0.66, 1: 0.16, 2: -0.34}) == 0
    assert modulator.nearest_middle({0: 1.34, 1: 0.84, 2: 0.34}) == 2
    # a tie goes to the lower number
    assert modulator.nearest_middle({2: 0.25, 1: 0.75}) == 1
    with pytest.raises(MeasureError):
        modulator.nearest_middle({})
