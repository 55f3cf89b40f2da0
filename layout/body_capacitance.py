#!/usr/bin/env python3
"""Adds the poly resistors' body capacitance to the core's netlists.

Magic's sky130A tech file extracts nothing from resistor bodies and the kit's
model carries none, so each poly resistor gets its area and perimeter
capacitance to the substrate, half at each end. The figures are the tech file's
own for plain poly. The extracted netlist takes them from each drawn device's w
and l; the schematic copy takes them from its own W and L, after checking that
the drawn poly of each resistor model has the same area and perimeter.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

MODELS = re.compile(r"sky130_fd_pr__res_\w*_po$", re.IGNORECASE)
AREA_TOLERANCE = 0.02
PERIMETER_TOLERANCE = 0.05


def poly_figures(tech_text):
    """Area (F/um2) and perimeter (F/um) capacitance of plain poly to substrate."""
    figures = {}
    for line in tech_text.split("\n"):
        words = line.split()
        if len(words) == 4 and words[1] == "*poly" and words[2] == "active" and words[0] in ("defaultareacap", "defaultperimeter"):
            figures.setdefault(words[0], float(words[3]) * 1e-18)
    if len(figures) != 2:
        raise MeasureError("no defaultareacap and defaultperimeter for *poly in the tech file")
    return figures["defaultareacap"], figures["defaultperimeter"]


def micrometres(text):
    value = netlist.number(text)
    # extracted netlists may give metres
    return value * 1e6 if value < 1e-3 else value


def poly_resistors(lines):
    """(name, end a, end b, model, w, l) of every poly resistor, sizes in um."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        models = [k for k, word in enumerate(words) if MODELS.match(word)]
        if not models:
            continue
        position = models[0]
        if position < 3:
            raise MeasureError(f"resistor with fewer than two ends: {line!r}")
        sizes = {}
        for word in words[position + 1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                sizes[key.lower()] = value
        if "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"resistor without w and l: {line!r}")
        found.append((words[0], words[1], words[2], words[position].lower(),
                      micrometres(sizes["w"]), micrometres(sizes["l"])))
    return found


def body(width, length, figures):
    area, perimeter = figures
    return area * width * length + perimeter * 2 * (width + length)


def capacitor_lines(resistors, figures, ground):
    lines = []
    for name, end_a, end_b, _, width, length in resistors:
        half = body(width, length, figures) / 2
        lines.append(f"cbody_{name}_a {end_a} {ground} {half:.6e}")
        lines.append(f"cbody_{name}_b {end_b} {ground} {half:.6e}")
    return lines


def poly_totals(resistors):
    totals = {}
    for _, _, _, model, width, length in resistors:
        area, perimeter = totals.get(model, (0.0, 0.0))
        totals[model] = (area + width * length, perimeter + 2 * (width + length))
    return totals


def check_drawn(schematic, drawn):
    drawn_totals = poly_totals(drawn)
    for model, (area, perimeter) in poly_totals(schematic).items():
        if model not in drawn_totals:
            raise MeasureError(f"no {model} in the layout")
        drawn_area, drawn_perimeter = drawn_totals[model]
        if abs(drawn_area - area) > AREA_TOLERANCE * area:
            raise MeasureError(f"{model}: drawn area {drawn_area:.1f} um2 against {area:.1f} in the schematic")
        if abs(drawn_perimeter - perimeter) > PERIMETER_TOLERANCE * perimeter:
            raise MeasureError(f"{model}: drawn perimeter {drawn_perimeter:.1f} um against {perimeter:.1f} in the schematic")


def with_bodies(text, figures, ground):
    """The netlist with body capacitors before each subcircuit's .ends."""
    joined = re.sub(r"\n\+", " ", text)
    output, body_lines, inside = [], [], False
    for line in joined.split("\n"):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside, body_lines = True, []
        elif inside and keyword.startswith(".ends"):
            output.extend(capacitor_lines(poly_resistors(body_lines), figures, ground))
            inside = False
        elif inside:
            body_lines.append(line)
        output.append(line)
    return "\n".join(output) + "\n"


def all_resistors(text):
    joined = re.sub(r"\n\+", " ", text)
    return poly_resistors(joined.split("\n"))


def main():
    if len(sys.argv) != 6:
        raise MeasureError("usage: body_capacitance.py TECH EXTRACTED SCHEMATIC OUT_EXTRACTED OUT_SCHEMATIC")
    tech, extracted, schematic, out_extracted, out_schematic = sys.argv[1:]
    figures = poly_figures(open(tech).read())
    extracted_text = open(extracted).read()
    schematic_text = open(schematic).read()
    drawn = all_resistors(extracted_text)
    if not drawn:
        raise MeasureError(f"no poly resistor in {extracted}")
    check_drawn(all_resistors(schematic_text), drawn)
    open(out_extracted, "w").write(with_bodies(extracted_text, figures, "vss"))
    open(out_schematic, "w").write(with_bodies(schematic_text, figures, "vss"))
    total = sum(body(width, length, figures) for *_, width, length in drawn)
    print(f"{len(drawn)} poly resistors, {total * 1e12:.3f} pF of body capacitance")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"body_capacitance: {error}", file=sys.stderr)
        sys.exit(1)
