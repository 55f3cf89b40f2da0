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
