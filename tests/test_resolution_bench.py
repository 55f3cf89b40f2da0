import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import resolution as bench  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def spectra(admittance, harmonics, voltage=1e-16, bridge=1e-26):
    frequency = [0.01, 1.0, 100.0]
    return {
        "frequency": frequency,
        "voltage": {"pair": [voltage * 100, voltage * 10, voltage]},
        "harmonics": harmonics,
        "bridge_admittance": admittance,
        "bridge_current": [bridge] * len(harmonics),
        "vcm_current": [4e-27] * 3,
    }


def test_square_wave_weights_add_up_to_one():
    weights = bench.harmonic_weights(list(range(1, 40001, 2)))
    assert weights[0] == pytest.approx(8 / math.pi ** 2)
    assert weights.sum() == pytest.approx(1.0, rel=1e-4)


def test_even_harmonics_are_refused():
    with pytest.raises(MeasureError):
        bench.harmonic_weights([1, 2, 3])
    with pytest.raises(MeasureError):
        bench.harmonic_weights([])


def test_a_real_admittance_at_one_harmonic():
    # one harmonic of real admittance G: the voltage's baseband part sees the
    # conductance given, its white floor folds by w G^2 (1 - w)
    g, w = 5e-6, 8 / math.pi ** 2
    currents = bench.baseband_currents(spectra([g], [1]), conductance=7e-6)
    expected_fold = w * g ** 2 - (w * g) ** 2
    assert currents["ota_pair"][0] == pytest.approx(7e-6 ** 2 * 1e-14 + expected_fold * 1e-16, rel=1e-9, abs=0)
    assert currents["ota_pair"][2] == pytest.approx(7e-6 ** 2 * 1e-16 + expected_fold * 1e-16, rel=1e-9, abs=0)
    assert currents["bridge"][1] == pytest.approx(2 * w * 1e-26, rel=1e-9, abs=0)
    assert currents["vcm"][0] == pytest.approx(4e-27, rel=1e-9, abs=0)


def test_a_reactive_admittance_folds_more_than_it_conducts():
    g = 5e-6
    real = bench.baseband_currents(spectra([g], [1]), conductance=0.0)["ota_pair"][2]
    reactive = bench.baseband_currents(spectra([complex(g, 3 * g)], [1]), conductance=0.0)["ota_pair"][2]
    assert reactive > 5 * real


def test_codes_file_must_hold_whole_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("4196352\n0\n2098176\n")
    assert list(bench.read_codes(str(path), 3)) == [4196352, 0, 2098176]
    with pytest.raises(MeasureError):
        bench.read_codes(str(path), 4)
    for text in ("12\n-3\n", "12\n1.5\n", "12\nx\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            bench.read_codes(str(path), 2)
    with pytest.raises(MeasureError):
        bench.read_codes(str(tmp_path / "none.txt"), 2)


def test_only_the_tail_current_follows_the_signal():
    assert bench.follows_signal("tail_current_bias") and bench.follows_signal("tail_current_tail")
    assert not any(bench.follows_signal(name) for name in ("ota_pair", "ota_loads", "bridge", "vcm", "ota_tail"))


def test_each_half_restarts_from_the_larger_share_left_and_the_injection():
    residues = {"residue_positive_uv": -10.0, "start_positive_mv": 500.0, "residue_negative_uv": 5.0,
                "start_negative_mv": -1000.0, "injection_uv": -25.0}
    restart = bench.restart(residues)
    assert restart["reset_fraction"] == pytest.approx(2e-5)
    assert restart["residue_first0"] == pytest.approx(-25e-6) and restart["residue_first1"] == pytest.approx(-25e-6)
    swapped = dict(residues, residue_positive_uv=5.0, start_positive_mv=1000.0, residue_negative_uv=-10.0,
                   start_negative_mv=-500.0)
    assert bench.restart(swapped)["reset_fraction"] == pytest.approx(2e-5)


def test_a_reset_that_leaves_its_whole_start_fails():
    residues = {"residue_positive_uv": 600e3, "start_positive_mv": 500.0, "residue_negative_uv": 5.0,
                "start_negative_mv": -1000.0, "injection_uv": -25.0}
    with pytest.raises(MeasureError):
        bench.restart(residues)
