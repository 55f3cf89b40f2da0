import pytest

from measure import netlist
from measure.rawfile import read_ascii_raw
from measure.waveform import MeasureError

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t2.5e-8
"""


def test_ascii_raw(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    assert read_ascii_raw(str(path))["onoise_spectrum"] == [2.5e-8]


@pytest.mark.parametrize("text", ["", RAW.replace("2.5e-8", "x"), RAW.replace("No. Points: 1", "No. Points: 2")])
def test_ascii_raw_rejects_garbled(tmp_path, text):
    path = tmp_path / "n.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_ascii_raw(str(path))


def test_spice_numbers():
    assert netlist.number("60f") == pytest.approx(60e-15, rel=1e-6, abs=0)
    assert netlist.number("2.5MEG") == pytest.approx(2.5e6)
    assert netlist.number("1e-12") == pytest.approx(1e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        netlist.number("abc")


def test_node_capacitance_sums_plain_capacitors_only():
    text = """.subckt cell a b vss
C1 a vss 30f m=1
C2 vss a 20f m=1
C3 b vss 10f m=1
XC4 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
"""
    lines = netlist.subcircuit(text, "cell")
    assert netlist.node_capacitance(lines, "a") == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert netlist.node_capacitance(lines, "b") == pytest.approx(10e-15, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        netlist.subcircuit(text, "other")
