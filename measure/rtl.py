"""Parameters of the conversion logic, read from its SystemVerilog."""

import re

from measure.waveform import MeasureError


def parameter(path, name):
    """The default of an integer parameter declared as `parameter int NAME = VALUE`."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*([^,;)]+)", text)
    if len(found) != 1:
        raise MeasureError(f"{path} declares {name} {len(found)} times, not once")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise MeasureError(f"{name} in {path} is not a plain number: {found[0]!r}")
    return int(value)
