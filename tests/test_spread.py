import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import spread  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/spread")


def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure/spread.py"), CASES, "offsets", *arguments],
                          capture_output=True, text=True)


def test_known_spread():
    result = run("3", "offset_first_uv")
    assert result.returncode == 0
    assert "offset_first_uv_mean = 200" in result.stdout
    # the sample deviation of 100, 300 and 200, not the population's 81.6
    assert "offset_first_uv_std = 100" in result.stdout


def test_order_does_not_matter():
    assert spread.spread([300.0, 100.0, 200.0]) == spread.spread([100.0, 200.0, 300.0])


def test_figure_missing_in_one_sample_fails():
    result = run("3", "offset_k")
    assert result.returncode != 0
    assert "no offset_k printed" in result.stderr


def test_sample_count_must_match():
    assert run("4", "offset_first_uv").returncode != 0
    assert run("2", "offset_first_uv").returncode != 0


def test_one_sample_is_no_spread():
    with pytest.raises(MeasureError):
        spread.spread([1.0])


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "spec" / "offsets" / "tt_sample_1" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("offset_first_uv = abc\n")
    second = tmp_path / "spec" / "offsets" / "tt_sample_2" / "command.log"
    second.parent.mkdir(parents=True)
    second.write_text("offset_first_uv = 1\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure/spread.py"), str(tmp_path), "offsets", "2",
                             "offset_first_uv"], capture_output=True, text=True)
    assert result.returncode != 0


def write_samples(folder, texts):
    for number, text in enumerate(texts, 1):
        log = folder / "spec" / "offsets" / f"tt_sample_{number}" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)


def run_on(folder, count):
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure/spread.py"), str(folder), "offsets", str(count),
                           "offset_first_uv"], capture_output=True, text=True)


def test_failed_sample_is_listed_and_left_out(tmp_path):
    texts = [f"offset_first_uv = {value}\n" for value in (100, 300, 200, 100, 300, 200, 100, 300, 200, 100, 300)]
    texts[4] = "modulator bench failed: a gain fixture settled with no gain\n"
    write_samples(tmp_path, texts)
    result = run_on(tmp_path, 11)
    assert result.returncode == 0
    assert "failed: sample 5" in result.stdout and "10 of 11 samples" in result.stdout
    assert "offset_first_uv_mean = 190" in result.stdout


def test_many_failed_samples_fail(tmp_path):
    write_samples(tmp_path, ["offset_first_uv = 1\n", "ota bench failed: x\n", "offset_first_uv = 2\n"])
    assert run_on(tmp_path, 3).returncode != 0
