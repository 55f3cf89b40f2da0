import importlib.util
import os
import subprocess
import sys

import pytest

from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# loaded by path, because the folder logic/ would shadow the name
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return open(os.path.join(CASES, name)).read()


def loop_summary(text):
    return logic.read_summary(text, logic.LOOP_COUNTS, logic.LOOP_REALS)


def reset_summary(text):
    return logic.read_summary(text, logic.RESET_COUNTS)


def test_summaries_with_known_counts():
    loop = loop_summary(case("logic_loop_summary.log"))
    assert loop == {"failures": 3, "decisions": 16384, "mu_control": pytest.approx(0.463806),
                    "mu_model": pytest.approx(0.463867), "mu_bound": pytest.approx(0.000478)}
    reset = reset_summary(case("logic_reset_summary.log"))
    assert reset == {"resets": 48, "reset_checks": 1074, "reset_failures": 1, "unknown_outputs": 2}


@pytest.mark.parametrize("loop_failures, reset_failures", [(3, 0), (0, 2), (3, 2)])
def test_reset_failures_count_into_failures(loop_failures, reset_failures):
    loop = {"failures": loop_failures, "decisions": 16384, "mu_control": 0.4, "mu_model": 0.41, "mu_bound": 0.001}
    reset = {"resets": 48, "reset_checks": 1000, "reset_failures": reset_failures, "unknown_outputs": 7}
    printed = logic.bench_figures(loop, reset)
    assert printed["failures"] == loop_failures + reset_failures
    assert printed["failures_loop"] == loop_failures
    assert printed["failures_reset"] == reset_failures
    assert printed["unknown_outputs"] == 7


def test_log_without_summary_fails():
    with pytest.raises(MeasureError, match="no summary line"):
        loop_summary(case("logic_no_summary.log"))
    with pytest.raises(MeasureError):
        reset_summary(case("logic_loop_summary.log"))


@pytest.mark.parametrize("garbled", ["failures = three", "failures = -1", "failures = 2.5", "failures 3",
                                     "failures = 3 of 5", "failures = 3\nfailures = 0"])
def test_garbled_failures_line_fails(garbled):
    text = case("logic_loop_summary.log").replace("failures = 3", garbled)
    with pytest.raises(MeasureError):
        loop_summary(text)


@pytest.mark.parametrize("garbled", ["mu_control = nan", "mu_control = 0.46x", "mu_control ="])
def test_garbled_mean_fails(garbled):
    text = case("logic_loop_summary.log").replace("mu_control = 0.463806", garbled)
    with pytest.raises(MeasureError):
        loop_summary(text)


def test_compile_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="did not compile"):
        logic.compile_bench(str(tmp_path), "broken", [os.path.join(CASES, "logic_broken.sv")])


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="did not compile"):
        logic.compile_bench(str(tmp_path), "missing", [os.path.join(CASES, "missing_control.sv")])


def test_fatal_run_fails_after_a_summary_line(tmp_path):
    executable = logic.compile_bench(str(tmp_path), "fatal", [os.path.join(CASES, "logic_fatal_tb.sv")])
    with pytest.raises(MeasureError, match="exited with"):
        logic.run_bench(str(tmp_path), "fatal", executable)


def test_bench_without_its_folder_prints_nothing():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def reset_run(work, control):
    sources = [os.path.join(ROOT, "logic", "control_reset_tb.sv"), control]
    executable = logic.compile_bench(work, "control_reset_tb", sources)
    return reset_summary(logic.run_bench(work, "control_reset_tb", executable))


def test_reset_test_of_the_control(tmp_path):
    figures = reset_run(str(tmp_path), os.path.join(ROOT, logic.CONTROL))
    assert figures["resets"] == 48
    assert figures["reset_failures"] == 0
    assert figures["unknown_outputs"] == 0


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    text = open(os.path.join(ROOT, logic.CONTROL)).read()
    line = "      bs <= 1'b0;\n"
    assert text.count(line) == 1
    control = tmp_path / "control.sv"
    control.write_text(text.replace(line, ""))
    figures = reset_run(str(tmp_path), str(control))
    assert figures["unknown_outputs"] > 0


def test_reset_test_catches_a_one_stage_release(tmp_path):
    text = open(os.path.join(ROOT, logic.CONTROL)).read()
    assert text.count("reset_sync[1];") == 1
    control = tmp_path / "control.sv"
    control.write_text(text.replace("reset_sync[1];", "reset_sync[0];"))
    figures = reset_run(str(tmp_path), str(control))
    assert figures["reset_failures"] >= 48
    assert figures["unknown_outputs"] == 0
