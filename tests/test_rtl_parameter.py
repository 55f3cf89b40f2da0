import pytest

from measure import rtl
from measure.waveform import MeasureError


def write(tmp_path, text):
    path = tmp_path / "top.sv"
    path.write_text(text)
    return str(path)


def test_reads_each_parameter_by_its_own_name(tmp_path):
    path = write(tmp_path, "module top #(\n  parameter int HalfPeriods = 2048,\n  parameter int ResetPeriods = 3\n) ();\n")
    assert rtl.parameter(path, "HalfPeriods") == 2048
    assert rtl.parameter(path, "ResetPeriods") == 3


def test_a_missing_doubled_or_computed_parameter_fails(tmp_path):
    for text in ("module top;\nendmodule\n",
                 "parameter int HalfPeriods = 64;\nparameter int HalfPeriods = 64;\n",
                 "parameter int HalfPeriods = 2 ** 11;\n"):
        with pytest.raises(MeasureError):
            rtl.parameter(write(tmp_path, text), "HalfPeriods")
    with pytest.raises(MeasureError):
        rtl.parameter(str(tmp_path / "none.sv"), "HalfPeriods")
