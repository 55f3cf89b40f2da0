import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise_spectra  # noqa: E402
from measure import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FOUR_KT = 4 * 1.380649e-23 * 300.15
GRID = [10 ** (k / 10) for k in range(31)]
MOS = "xota.xm5.msky130_fd_pr__pfet_01v8_lvt"
SOURCE = "xrsrcp.rsky130_fd_pr__res_generic_po"


def case(name):
    return os.path.join(CASES, name)


def near(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance, which would pass any density."""
    return pytest.approx(expected, rel=rel, abs=0)


def noise_deck(tmp_path, circuit, probe, output, source):
    raw = str(tmp_path / "case.raw")
    deck = f"""* noise spectra case
.temp 27
.options sparse
{open(case(circuit)).read()}
{probe}
.control
{noise_spectra.noise_control(output, source, "dec 10 1 1k", raw)}
.endc
.end
"""
    noise_spectra.run(str(tmp_path), "case", deck)
    return noise_spectra.read_noise(raw, GRID)


# raw files

def test_device_totals_leave_out_their_parts():
    data = noise_spectra.read_noise(case("noise_spectra_devices.txt"), [1.0, 10.0])
    powers = noise_spectra.device_noise(data)
    assert sorted(powers) == sorted([MOS, SOURCE, "xota.xr1.rbody", "xota.xr1.rhead"])
    assert powers[MOS] == near([9e-16, 1e-16])
    assert powers[SOURCE] == near([16e-16, 16e-16])


def test_device_totals_must_add_up():
    data = noise_spectra.read_noise(case("noise_spectra_devices.txt"), [1.0, 10.0])
    data["onoise_spectrum"] = [value * 1.1 for value in data["onoise_spectrum"]]
    with pytest.raises(MeasureError):
        noise_spectra.device_noise(data)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_spectra.read_noise(str(tmp_path / "none.raw"), [1.0, 10.0])


def test_garbled_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_spectra.read_noise(case("noise_spectra_garbled.txt"), [1.0, 10.0])
    cut = tmp_path / "cut.raw"
    cut.write_text(open(case("noise_spectra_devices.txt")).read()[:-200])
    with pytest.raises(MeasureError):
        noise_spectra.read_noise(str(cut), [1.0, 10.0])


def test_raw_on_another_grid_fails():
    with pytest.raises(MeasureError):
        noise_spectra.read_noise(case("noise_spectra_devices.txt"), [1.0, 100.0])


# group split

GROUPS = {"pair": ["xota.xm5", "xota.xm6"], "loads": ["xota.xm9", "xota.xm10"], "bias": ["xbias"]}


@pytest.mark.parametrize("reverse", [False, True])
def test_split_sums_each_group(reverse):
    devices = [("xota.xm5.m", [4.0, 1.0]), ("xota.xm6.m", [2.0, 1.0]), ("xota.xm10.m", [1.0, 3.0]),
               ("xbias.xm9.m", [0.5, 0.0]), ("xrsrcp.r", [9.0, 9.0])]
    if reverse:
        devices.reverse()
    result = noise_spectra.split(dict(devices), GROUPS, excluded=["xrsrcp"])
    assert result == {"pair": [6.0, 2.0], "loads": [1.0, 3.0], "bias": [0.5, 0.0]}


def test_instance_names_match_whole():
    result = noise_spectra.split({"xota.xm1.m": [1.0], "xota.xm10.m": [2.0]},
                                 {"tail": ["xota.xm1"], "loads": ["xota.xm10"]})
    assert result == {"tail": [1.0], "loads": [2.0]}


def test_unclaimed_device_fails():
    with pytest.raises(MeasureError):
        noise_spectra.split({"xota.xm5.m": [1.0], "xota.xm99.m": [1.0]}, GROUPS)


def test_unclaimed_device_goes_to_rest():
    result = noise_spectra.split({"xota.xm5.m": [1.0], "xota.xm99.m": [2.0]}, GROUPS, rest="other")
    assert result["other"] == [2.0] and result["pair"] == [1.0]


def test_device_of_two_groups_fails():
    with pytest.raises(MeasureError):
        noise_spectra.split({"xota.xm5.m": [1.0]}, {"pair": ["xota.xm5"], "tail": ["xota"]})


def test_device_paths():
    assert noise_spectra.device_path("onoise.m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt") == MOS
    assert noise_spectra.device_path("onoise_r.xrcmp.rbody") == "xrcmp.rbody"
    assert noise_spectra.device_path("onoise_r1") == "r1"


# referral and current sensing in ngspice

def test_referral_gives_back_a_known_density():
    data = {"onoise_spectrum": [2e-6, 1e-6], "inoise_spectrum": [1e-8, 1e-8]}
    assert noise_spectra.input_referred(data, [4e-14, 4e-14]) == near([1e-18, 4e-18])


def test_referral_without_gain_fails():
    with pytest.raises(MeasureError):
        noise_spectra.input_referred({"onoise_spectrum": [0.0], "inoise_spectrum": [1e-8]}, [1e-16])


def test_referral_through_a_divider(tmp_path):
    data = noise_deck(tmp_path, "noise_spectra_divider.cir", "", "v(out)", "vtest")
    powers = noise_spectra.device_noise(data)
    first = noise_spectra.input_referred(data, powers["r1"])
    second = noise_spectra.input_referred(data, powers["r2"])
    assert first == near([FOUR_KT * 1e3] * len(GRID), rel=0.01)
    assert second == near([FOUR_KT * 1e3 ** 2 / 3e3] * len(GRID), rel=0.01)


def test_sensed_current_is_resistor_thermal_noise(tmp_path):
    probe = noise_spectra.current_probe(["a", "b"], 0.5)
    data = noise_deck(tmp_path, "noise_spectra_resistors.cir", probe, "v(i_a)", "vhold_a")
    density = [value ** 2 for value in data["onoise_spectrum"]]
    assert density == near([FOUR_KT / 1e6] * len(GRID), rel=0.01)


def test_sensed_difference_adds_both_resistors(tmp_path):
    probe = noise_spectra.current_probe(["a", "b"], 0.5)
    data = noise_deck(tmp_path, "noise_spectra_resistors.cir", probe, "v(i_a, i_b)", "vhold_a")
    powers = noise_spectra.split(noise_spectra.device_noise(data), {"a": ["r1"], "b": ["r2"]})
    assert powers["a"] == near([FOUR_KT / 1e6] * len(GRID), rel=0.01)
    assert powers["b"] == near([FOUR_KT / 3e6] * len(GRID), rel=0.01)


def test_failed_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_spectra.run(str(tmp_path), "broken",
                          "* broken\nr1 a 0 1k\n.control\nnoise v(a) vnone dec 1 1 10 1\n.endc\n.end\n")


# cells read from the schematic

def test_tail_probe_senses_the_current_into_tail(tmp_path):
    cells = open(case("noise_spectra_cells.spice")).read()
    probe = noise_spectra.tail_probe(cells)
    assert "XM2 tail_drain ib vdd vdd current_stub m=1" in probe
    deck = f"""* tail probe case
{cells}
{probe}
vdd vdd 0 1.8
xota 0 0 0 0 0 0 0 vdd 0 itail ota_telescopic_tail
.control
op
let current = v(itail)
echo "current = $&current"
.endc
.end
"""
    text = noise_spectra.run(str(tmp_path), "probe", deck)
    assert figures.read_figure(text, "current") == near(20e-6, rel=1e-3)


def test_tail_probe_needs_xm2_into_tail():
    cells = open(case("noise_spectra_cells.spice")).read().replace("XM2 tail", "XM2 other")
    with pytest.raises(MeasureError):
        noise_spectra.tail_probe(cells)


def test_vcm_resistors_read_from_the_integrator():
    resistors = noise_spectra.vcm_resistors(open(case("noise_spectra_cells.spice")).read())
    assert resistors["xrcmp"] == (["vcm", "vgp"], "0 sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1")
    assert resistors["xrcmn"][0] == ["vcm", "vgn"]


def test_missing_vcm_resistor_fails():
    cells = open(case("noise_spectra_cells.spice")).read().replace("xrcmn vcm vgn", "xrcmn vcm vgp")
    with pytest.raises(MeasureError):
        noise_spectra.vcm_resistors(cells)


# gm against current

@pytest.mark.parametrize("power", [0.5, 1.0])
@pytest.mark.parametrize("step", [1.02, 1 / 1.02])
def test_exponent_of_a_power_law(power, step):
    assert noise_spectra.exponent([1e-4, 1e-4 * step ** power], [2e-6, 2e-6 * step]) == near(power, rel=1e-6)


def test_exponent_needs_a_current_step():
    with pytest.raises(MeasureError):
        noise_spectra.exponent([1e-4, 1.01e-4], [2e-6, 2e-6])
    with pytest.raises(MeasureError):
        noise_spectra.exponent([1e-4], [2e-6])


def test_grid_has_both_ends():
    frequency = noise_spectra.FREQUENCY
    assert len(frequency) == 71 and frequency[0] == near(0.01) and frequency[-1] == near(1e5)
    assert frequency.index(1.0) == 20 and frequency.index(1e3) == 50
