#!/usr/bin/env python3
"""The first OTA in the first integrator at one corner: its operating point,
output range and loops from benches/ota1.sp, and the room left on each side
of the peak swing that the model gives in the product's chopped conversions."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import modulator  # noqa: E402
from measure import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

DECK = os.path.join(ROOT, "benches/ota1.sp")
PRINTED = ["tail_ua", "vcm_mv", "vocm_mv", "tail_margin_mv", "sat_margin_mv", "power_uw", "range_hi_mv",
           "range_lo_mv", "gain_db", "ugf_mhz", "pm_deg", "ugf_cm_mhz", "pm_cm_deg", "ocm_ripple_mv"]


def deck_text(header, cells):
    return modulator.deck_at_corner(DECK, modulator.includes(header, cells, schematic=True))


def spare(range_mv, swing_mv, ripple_mv):
    """Room between one side's end of range and its peak excursion: the
    differential swing's half plus the common mode's own ripple."""
    if range_mv <= 0 or swing_mv < 0 or ripple_mv < 0:
        raise MeasureError(f"range {range_mv} mV, swing {swing_mv} mV or ripple {ripple_mv} mV out of place")
    return range_mv - swing_mv - ripple_mv


def main():
    work = os.environ["SIGNOFF_DIR"]
    path = os.path.join(work, "ota1.sp")
    open(path, "w").write(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    text = modulator.ngspice(path, os.path.join(work, "ota1.log"))
    if "tail_window_fail" in text:
        raise MeasureError("the first OTA's tail current is outside its window")
    printed = {name: figures.read_figure(text, name) for name in PRINTED}

    model = modulator.Setup(work).product_model()
    swing = model["swing_model"] * 1e3
    for name in PRINTED:
        print(f"{name} = {printed[name]:.6g}")
    print(f"swing_model_mv = {swing:.1f}")
    print(f"spare_hi_mv = {spare(printed['range_hi_mv'], swing, printed['ocm_ripple_mv']):.1f}")
    print(f"spare_lo_mv = {spare(printed['range_lo_mv'], swing, printed['ocm_ripple_mv']):.1f}")


if __name__ == "__main__":
    figures.run(main, "ota1 bench", (subprocess.CalledProcessError,))
