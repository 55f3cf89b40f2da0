"""Readers for the reports of the stock OpenROAD flow and of the bench's own OpenSTA sessions."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree

from measure.waveform import MeasureError


def route_drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count, has_box = 0, True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not has_box:
                raise MeasureError("DRC report: a violation without its bbox")
            count, has_box = count + 1, False
        elif line[0] in " \t" and count:
            has_box = has_box or line.strip().startswith("bbox")
        else:
            raise MeasureError(f"DRC report: unexpected line {line!r}")
    if not has_box:
        raise MeasureError("DRC report: the last violation has no bbox")
    return count


def antenna_count(log_text):
    """Nets that the last antenna check of a log finds in violation."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log_text, re.MULTILINE)
    if not found:
        raise MeasureError("no antenna check in the log")
    return int(found[-1])


def klayout_drc_count(text):
    """Markers in a KLayout report database, which must hold the rule deck's categories."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"KLayout report: {error}")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise MeasureError("KLayout report: not a report database")
    if not categories.findall("category"):
        raise MeasureError("KLayout report: no rules were run")
    return len(items.findall("item"))


def metric(text, key):
    """One number from a stage's metrics JSON."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise MeasureError(f"metrics: {error}")
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"metrics: no number for {key}")
    return value


def count_metric(text, key):
    value = metric(text, key)
    if value < 0 or value != int(value):
        raise MeasureError(f"metrics: {key} = {value} is not a count")
    return int(value)


def sections(text):
    """{name: [lines]} of a log whose sections start with '== name'; text before the first is dropped."""
    parts, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in parts:
                raise MeasureError(f"section {name} appears twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    return parts


def unescape(name):
    return name.replace("\\", "")


def check_annotation(lines, floating):
    """Every driver must carry the SPEF's parasitics, except outputs that drive no net."""
    listed, counts, names = None, {}, {"unannotated": [], "partially unannotated": []}
    for line in lines:
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if match:
            listed = match.group(2)
            counts[listed] = int(match.group(1))
        elif line.strip() and listed:
            names[listed].append(unescape(line.strip()))
        elif line.strip():
            raise MeasureError(f"annotation: unexpected line {line!r}")
    for kind in names:
        if kind not in counts or counts[kind] != len(names[kind]):
            raise MeasureError(f"annotation: the {kind} drivers are not all listed")
    if names["partially unannotated"]:
        raise MeasureError(f"partially annotated drivers: {names['partially unannotated']}")
    missing = [name for name in names["unannotated"] if name not in floating]
    if missing:
        raise MeasureError(f"drivers without parasitics: {missing}")


def worst_slacks(lines):
    """(setup, hold) from OpenSTA's report_worst_slack -max and -min."""
    slacks = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match or match.group(1) in slacks:
            raise MeasureError(f"slack: unexpected line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"slack: {match.group(2)} is not a slack, so no path was timed")
        slacks[match.group(1)] = value
    if set(slacks) != {"max", "min"}:
        raise MeasureError("slack: setup or hold is missing")
    return slacks["max"], slacks["min"]


def sta_figures(text):
    """Setup and hold slack, cell count and area from one corner's session of the bench's script."""
    parts = sections(text)
    for name in ("annotation", "floating", "check_setup", "slack", "cells", "end"):
        if name not in parts:
            raise MeasureError(f"STA log: no section {name}")
    floating = {unescape(line.strip()) for line in parts["floating"] if line.strip()}
    check_annotation(parts["annotation"], floating)
    complaints = [line for line in parts["check_setup"] if line.strip()]
    if complaints:
        raise MeasureError(f"check_setup: {complaints[0]}")
    setup, hold = worst_slacks(parts["slack"])
    words = " ".join(parts["cells"]).split()
    try:
        cells, area = int(words[0]), float(words[1])
    except (IndexError, ValueError):
        raise MeasureError(f"STA log: cells {words!r}")
    if len(words) != 2 or cells <= 0 or not area > 0:
        raise MeasureError(f"STA log: cells {words!r}")
    return {"setup": setup, "hold": hold, "cells": cells, "area": area}


def worst(slacks):
    """The least of named slacks, with its name."""
    if not slacks:
        raise MeasureError("no slacks")
    name = min(slacks, key=lambda key: slacks[key])
    return name, slacks[name]
