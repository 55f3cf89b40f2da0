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
    assert loop == {"failures": 3, "conversions": 16, "codes": 36, "disturbances": 10,
                    "mu_control": pytest.approx(0.465865), "mu_model": pytest.approx(0.464355),
                    "mu_bound": pytest.approx(0.014962)}
    reset = reset_summary(case("logic_reset_summary.log"))
    assert reset == {"resets": 96, "resets_half0": 48, "resets_half1": 48, "resets_in_reset": 67,
                     "reset_checks": 3009, "reset_failures": 1, "unknown_outputs": 2}


def test_check_counts_with_known_names():
    checks = logic.read_checks(case("logic_loop_summary.log"))
    assert checks == {"settings": 1, "drive": 90342, "dem": 90342, "bs_capture": 5558, "code": 36, "mean": 1}


@pytest.mark.parametrize("loop_failures, reset_failures", [(3, 0), (0, 2), (3, 2)])
def test_reset_failures_count_into_failures(loop_failures, reset_failures):
    loop = {"failures": loop_failures, "conversions": 16, "codes": 36, "disturbances": 10, "mu_control": 0.4,
            "mu_model": 0.41, "mu_bound": 0.01}
    reset = {"resets": 96, "resets_half0": 48, "resets_half1": 48, "resets_in_reset": 67, "reset_checks": 3000,
             "reset_failures": reset_failures, "unknown_outputs": 7}
    printed = logic.bench_figures(loop, reset, {"drive": 90342, "code": 36})
    assert printed["failures"] == loop_failures + reset_failures
    assert printed["failures_loop"] == loop_failures
    assert printed["failures_reset"] == reset_failures
    assert printed["unknown_outputs"] == 7
    assert printed["checks_drive"] == 90342
    assert printed["checks_code"] == 36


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
    text = case("logic_loop_summary.log").replace("mu_control = 0.465865", garbled)
    with pytest.raises(MeasureError):
        loop_summary(text)


@pytest.mark.parametrize("garbled", ["checks_drive = x", "checks_drive = -4", "checks_drive 90342",
                                     "checks_drive = 1.5", "checks_Drive-2 = 90342",
                                     "checks_drive = 90342\nchecks_drive = 1"])
def test_garbled_check_count_fails(garbled):
    text = case("logic_loop_summary.log").replace("checks_drive = 90342", garbled)
    with pytest.raises(MeasureError):
        logic.read_checks(text)


def test_log_without_check_counts_fails():
    text = "\n".join(line for line in case("logic_loop_summary.log").split("\n") if not line.startswith("checks_"))
    with pytest.raises(MeasureError, match="no check counts"):
        logic.read_checks(text)


def test_parameters_and_plusargs_reach_the_run(tmp_path):
    executable = logic.compile_bench(str(tmp_path), "parameter", [os.path.join(CASES, "logic_parameter_tb.sv")],
                                     {"logic_parameter_tb.Length": 64})
    text = logic.run_bench(str(tmp_path), "parameter", executable, ["+value=7"])
    assert logic.read_summary(text, ("length", "value")) == {"length": 64, "value": 7}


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
    sources = [os.path.join(ROOT, source) for source in logic.RESET_SOURCES]
    sources[sources.index(os.path.join(ROOT, "rtl", "control.sv"))] = control
    executable = logic.compile_bench(work, "control_reset_tb", sources)
    return reset_summary(logic.run_bench(work, "control_reset_tb", executable))


def control_text():
    return open(os.path.join(ROOT, "rtl", "control.sv")).read()


def test_reset_test_of_the_logic(tmp_path):
    figures = reset_run(str(tmp_path), os.path.join(ROOT, "rtl", "control.sv"))
    assert figures["resets"] == 96
    assert figures["resets_half0"] == 48
    assert figures["resets_half1"] == 48
    assert figures["reset_failures"] == 0
    assert figures["unknown_outputs"] == 0


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    text = control_text()
    line = "      bs <= 1'b0;\n"
    assert text.count(line) == 1
    control = tmp_path / "control.sv"
    control.write_text(text.replace(line, ""))
    figures = reset_run(str(tmp_path), str(control))
    assert figures["unknown_outputs"] > 0


def test_reset_test_catches_a_one_stage_release(tmp_path):
    text = control_text()
    assert text.count("reset_sync[1];") == 1
    control = tmp_path / "control.sv"
    control.write_text(text.replace("reset_sync[1];", "reset_sync[0];"))
    figures = reset_run(str(tmp_path), str(control))
    assert figures["reset_failures"] >= 96
    assert figures["unknown_outputs"] == 0


def test_reset_test_catches_a_start_left_high(tmp_path):
    text = control_text()
    line = "      start <= 1'b0;\n"
    assert text.count(line) == 1
    control = tmp_path / "control.sv"
    control.write_text(text.replace(line, "      start <= 1'b1;\n"))
    figures = reset_run(str(tmp_path), str(control))
    assert figures["reset_failures"] >= 96
