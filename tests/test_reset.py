import math
import os
import subprocess
import sys

import pytest

from measure import reset
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = 1e-9
SETTLED, START, RELEASE, STOP = 2e-6, 6.5e-6, 10e-6, 12.5e-6
CROSSING = 0.5 * STEP
SLOT = 125e-9


def logic(times, intervals, high=1.8):
    """High inside each (rise, fall), with edges one step long."""
    values = []
    for t in times:
        level = 0.0
        for rise, fall in intervals:
            if rise is None or t >= rise + STEP:
                up = 1.0
            elif t <= rise:
                up = 0.0
            else:
                up = (t - rise) / STEP
            down = 1.0 if t <= fall else max(0.0, 1 - (t - fall) / STEP)
            level = max(level, high * min(up, down))
        values.append(level)
    return values


def bridge(t):
    return 0.03 * math.sin(2 * math.pi * t / 2e-6)


def after_release(t, value):
    """A value that grows linearly after the release, reaching `value` at the read instant."""
    return value * (t - RELEASE - CROSSING) / 2e-6


def charged_run(peak, residue, release=RELEASE):
    times = [k * STEP for k in range(int(STOP / STEP) + 1)]
    level = logic(times, [(None, SETTLED), (START, release)])
    state = []
    for t in times:
        if t < SETTLED:
            extra = 0.0
        elif t < START:
            extra = peak * (t - SETTLED) / (START - SETTLED)
        elif t <= release:
            extra = peak * math.exp(-(t - START) / 0.3e-6)
        else:
            extra = after_release(t, residue)
        state.append(bridge(t) + extra)
    return times, level, state


def zero_run(injection=None, release=RELEASE):
    times = [k * STEP for k in range(int(STOP / STEP) + 1)]
    level = logic(times, [(None, release)])
    if injection is None:
        state = [bridge(t) for t in times]
    else:
        state = [after_release(t, injection) if t > release else 0.0 for t in times]
    return times, level, state


def runs(positive=12e-6, negative=-30e-6, injection=7e-6):
    return {
        "positive": charged_run(0.6, positive),
        "negative": charged_run(-0.6, negative),
        "zero": zero_run(),
        "injection": zero_run(injection),
    }


def test_known_residues_and_injection():
    figures = reset.residue_figures(runs())
    assert figures["residue_positive_uv"] == pytest.approx(12, abs=0.05)
    assert figures["residue_negative_uv"] == pytest.approx(-30, abs=0.05)
    assert figures["residue_uv"] == pytest.approx(30, abs=0.05)
    assert figures["injection_uv"] == pytest.approx(7, abs=0.05)
    assert figures["reset_slots"] == pytest.approx(28, abs=1e-6)


def test_starts_are_read_at_the_assertion():
    figures = reset.residue_figures(runs())
    t = START + CROSSING
    decay = math.exp(-CROSSING / 0.3e-6)
    assert figures["start_positive_mv"] == pytest.approx((0.6 * decay + bridge(t)) * 1e3, abs=0.01)
    assert figures["start_negative_mv"] == pytest.approx((-0.6 * decay + bridge(t)) * 1e3, abs=0.01)


def test_worst_residue_in_both_orders():
    assert reset.residue_figures(runs(positive=30e-6, negative=-12e-6))["residue_uv"] == pytest.approx(30, abs=0.05)
    assert reset.residue_figures(runs(positive=-12e-6, negative=30e-6))["residue_uv"] == pytest.approx(30, abs=0.05)


def test_swapped_starts_fail():
    swapped = runs()
    swapped["positive"], swapped["negative"] = swapped["negative"], swapped["positive"]
    with pytest.raises(MeasureError):
        reset.residue_figures(swapped)


def test_start_inside_the_swing_fails():
    small = runs()
    small["negative"] = charged_run(-0.44, -30e-6)
    with pytest.raises(MeasureError):
        reset.residue_figures(small)


def test_zero_run_that_was_released_fails():
    released = runs()
    released["zero"] = charged_run(0.0, 0.0)
    with pytest.raises(MeasureError):
        reset.residue_figures(released)


def test_runs_released_at_different_times_fail():
    late = runs()
    late["injection"] = zero_run(7e-6, release=RELEASE + 10e-9)
    with pytest.raises(MeasureError):
        reset.residue_figures(late)


def test_short_reset_fails():
    times = [k * STEP for k in range(int(STOP / STEP) + 1)]
    short = runs()
    for name in ("positive", "negative"):
        _, _, state = short[name]
        short[name] = times, logic(times, [(None, SETTLED), (RELEASE - 11 * SLOT, RELEASE)]), state
    with pytest.raises(MeasureError):
        reset.residue_figures(short)


def test_reset_never_released_fails():
    times = [k * STEP for k in range(100)]
    with pytest.raises(MeasureError):
        reset.reset_edges(times, [1.8] * 100)
    with pytest.raises(MeasureError):
        reset.reset_edges(times, logic(times, [(None, 20e-9), (50e-9, 1.0)]))


def test_missing_run_fails():
    partial = runs()
    del partial["injection"]
    with pytest.raises(MeasureError):
        reset.residue_figures(partial)


def test_read_run(tmp_path):
    path = tmp_path / "zero.txt"
    path.write_text(" 0.0 1.8 1e-3\n 1e-9 1.8 2e-3\n 2e-9 0.0 3e-3\n")
    times, level, state = reset.read_run(str(path))
    assert times == [0.0, 1e-9, 2e-9]
    assert level == [1.8, 1.8, 0.0]
    assert state == [1e-3, 2e-3, 3e-3]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.8 1e-3\n 1e-9 1.8\n",
    " 0.0 1.8 1e-3\n 1e-9 1.8 x\n",
    " 0.0 1.8 1e-3\n 0.0 1.8 2e-3\n",
    " 0.0 1.8 0.0 1e-3\n 1e-9 1.8 2e-9 2e-3\n",
])
def test_garbled_run_fails(tmp_path, text):
    path = tmp_path / "positive.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        reset.read_run(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        reset.read_run(str(tmp_path / "negative.txt"))


def write_runs(folder, reference_ua):
    for name, (times, level, state) in runs().items():
        rows = [f" {t:.12e} {v:.12e} {s:.12e}" for t, v, s in zip(times, level, state)]
        (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"ib_ota1_ua = {reference_ua}\n")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "reset_residue.py")],
                          env=environment, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    write_runs(tmp_path, 2.1)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "residue_uv = 30.0" in result.stdout
    assert "injection_uv = 7.0" in result.stdout


def test_post_gives_no_figure_outside_the_bias_window(tmp_path):
    write_runs(tmp_path, 0.4)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "residue" not in result.stdout
