import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import readout_noise  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def test_device_totals_square_the_densities():
    data = {
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": [3e-8],
        "onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt.id": [2e-8],
        "onoise_r.xrsrcp.rsky130_fd_pr__res_generic_po": [4e-8],
        "onoise_r.xrsrcp.rsky130_fd_pr__res_generic_po_thermal": [4e-8],
        "onoise_spectrum": [5e-8],
    }
    totals = readout_noise.device_totals(data)
    assert sorted(totals) == ["onoise.m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt",
                              "onoise_r.xrsrcp.rsky130_fd_pr__res_generic_po"]
    assert readout_noise.readout_to_bridge(totals, 5e-8) == pytest.approx(3 / 4)


def test_share_fails_when_devices_do_not_add_up():
    totals = {"onoise.m.xota.xm1.mx": 9e-16, "onoise_r.xrsrcn.rx": 16e-16}
    with pytest.raises(MeasureError):
        readout_noise.readout_to_bridge(totals, 6e-8)


def test_share_fails_without_bridge_noise():
    totals = {"onoise.m.xota.xm1.mx": 25e-16}
    with pytest.raises(MeasureError):
        readout_noise.readout_to_bridge(totals, 5e-8)


def test_no_device_noise_fails():
    with pytest.raises(MeasureError):
        readout_noise.device_totals({"onoise_spectrum": [1e-8]})
