import math

import pytest

from measure import waveform
from measure.waveform import MeasureError


def square(period, duty, stop, step, high=1.8):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [high if (t % period) < duty * period else 0.0 for t in times]
    return times, values


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_rising_edges_of_a_square_wave():
    times, values = square(1e-6, 0.5, 5e-6, 1e-8)
    edges = waveform.rising_edges(times, values, 0.9)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(1e-6, abs=1e-8)
    assert edges[1] - edges[0] == pytest.approx(1e-6, rel=1e-6)


def test_decisions_read_after_each_strobe():
    step = 1e-9
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    times = [k * step for k in range(8000)]
    strobe = [1.8 if (t % 1e-6) >= 0.5e-6 and (t % 1e-6) < 0.6e-6 else 0.0 for t in times]
    bits = [1.8 * pattern[min(int((t - 0.5e-6) // 1e-6), 7)] if t >= 0.5e-6 else 0.0 for t in times]
    got = waveform.decisions((times, strobe), (times, bits), 0.9, 0.05e-6)
    assert got[:7] == pattern[:7]


def test_window_mean_counts_from_one():
    bits = [0] * 32 + [1, 0, 1, 1] + [0] * 10
    assert waveform.window_mean(bits, 33, 4) == pytest.approx(0.75)
    assert waveform.window_mean(bits, 1, 32) == 0.0


def test_window_mean_needs_enough_decisions():
    with pytest.raises(MeasureError):
        waveform.window_mean([1, 0, 1], 2, 3)


def test_largest_deviation_picks_the_larger_in_both_orders():
    times = [0.0, 1.0, 2.0]
    small = (times, [1.0, 1.1, 0.95])
    large = (times, [1.0, 0.7, 1.2])
    assert waveform.largest_deviation({"a": small, "b": large}, 1.0, 0.0, 2.0) == (pytest.approx(0.3), "b")
    assert waveform.largest_deviation({"a": large, "b": small}, 1.0, 0.0, 2.0) == (pytest.approx(0.3), "a")


def test_fundamental_of_a_known_sine():
    frequency = 500e3
    times = [k * 1e-9 for k in range(8001)]
    values = [0.3 * math.cos(2 * math.pi * frequency * t - 0.5) + 0.1 for t in times]
    phasor = waveform.fundamental((times, values), frequency, 0.0, 4)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert math.atan2(phasor.imag, phasor.real) == pytest.approx(-0.5, abs=1e-3)


def test_read_wrdata_both_layouts(tmp_path):
    single = tmp_path / "single.txt"
    write(single, [[0, 1, 2], [1, 3, 4]])
    data = waveform.read_wrdata(str(single), ["a", "b"])
    assert data["b"] == ([0.0, 1.0], [2.0, 4.0])
    paired = tmp_path / "paired.txt"
    write(paired, [[0, 1, 0, 2], [1, 3, 1, 4]])
    assert waveform.read_wrdata(str(paired), ["a", "b"])["a"] == ([0.0, 1.0], [1.0, 3.0])


@pytest.mark.parametrize("text", ["", "0 1 2\n1 x 4\n", "0 1\n", "0 1 2\n1 2\n"])
def test_read_wrdata_rejects_missing_or_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waveform.read_wrdata(str(path), ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_wrdata(str(tmp_path / "none.txt"), ["a"])


def test_average_of_a_square_wave_and_an_offset_sine():
    times, values = square(1e-6, 0.25, 5e-6, 1e-9)
    assert waveform.average((times, values), 1e-6, 4e-6) == pytest.approx(0.45, rel=1e-3)
    times = [k * 1e-8 for k in range(1001)]
    sine = [2e-4 + math.sin(2 * math.pi * t / 1e-6) for t in times]
    assert waveform.average((times, sine), 2e-6, 7e-6) == pytest.approx(2e-4, abs=1e-6)


def test_average_outside_the_record_fails():
    times, values = square(1e-6, 0.5, 2e-6, 1e-8)
    with pytest.raises(MeasureError):
        waveform.average((times, values), 1e-6, 3e-6)
    with pytest.raises(MeasureError):
        waveform.average((times, values), 1e-6, 1e-6)
