#!/usr/bin/env python3
"""The project's own extraction of the core: Magic's netlist with the poly
resistors' body capacitance, less the MIM overlap, with parallel fingers merged.

Magic's sky130A tech file extracts nothing from resistor bodies, and the kit's
model of the n+ poly resistor carries none, so each such resistor gets its area
and perimeter capacitance to the substrate, half at each end. The figures are
the tech file's own for plain poly. The extracted netlist takes them from each
drawn device's w and l; the schematic copy takes them from its own W and L,
after checking that the drawn poly of each resistor model has the same area and
perimeter. The kit's model of the high-resistance poly gives it its own body
capacitance, so those resistors get nothing more.

The same tech file also counts metal4 over metal3 under every MIM top plate,
where the capm plate lies between them and belongs to metal4, so that overlap
is taken off the coupling between each MIM's two nets in the extracted netlist.

Magic writes every finger as a transistor of its own. Fingers with the same
nets, model, width and length are merged into one instance with m, which
halves the whole-circuit run time; their diffusion areas and perimeters are
averaged, the kit's mismatch is scaled to their number, and their wiring
capacitance stays on the nets.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import netlist  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
MODELS = re.compile(r"sky130_fd_pr__res_[a-z]+_po(_(\d+)p(\d+))?$", re.IGNORECASE)
# the one poly resistor whose model has no body capacitance
BODYLESS = {"sky130_fd_pr__res_generic_po"}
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


def mim_overlap_figures(tech_text):
    """Area (F/um2) and fringe (F/um) of metal4 over metal3, as the tech file counts them."""
    figures = {}
    for line in tech_text.split("\n"):
        words = line.split()
        if len(words) == 6 and words[1:5] == ["allm4", "metal4", "allm3", "metal3"] and words[0] in ("defaultoverlap", "defaultsideoverlap"):
            figures.setdefault(words[0], float(words[5]) * 1e-18)
    if len(figures) != 2:
        raise MeasureError("no metal4 over metal3 overlap figures in the tech file")
    return figures["defaultoverlap"], figures["defaultsideoverlap"]


def mim_overlap(lines, figures):
    """The double-counted overlap a pair of MIM nets, {(net, net): farads}."""
    area, fringe = figures
    pairs = {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[0][0].lower() != "x" or words[3].lower() != MIM:
            continue
        top, bottom = words[1].lower(), words[2].lower()
        if top == bottom:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"MIM without w and l: {line!r}")
        width, length = micrometres(sizes["w"]), micrometres(sizes["l"])
        key = tuple(sorted((top, bottom)))
        pairs[key] = pairs.get(key, 0.0) + area * width * length + fringe * 2 * (width + length)
    return pairs


def without_mim_overlap(lines, figures):
    """Lines with each MIM pair's coupling capacitor less the double-counted overlap."""
    pairs = mim_overlap(lines, figures)
    output, done = [], set()
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c":
            key = tuple(sorted((words[1].lower(), words[2].lower())))
            if key in pairs:
                value = netlist.number(words[3]) - pairs[key]
                if value < 0 or key in done:
                    raise MeasureError(f"coupling of {key[0]} and {key[1]} is below its MIM overlap")
                done.add(key)
                line = " ".join(words[:3] + [f"{value:.6e}"] + words[4:])
        output.append(line)
    missing = set(pairs) - done
    if missing:
        raise MeasureError(f"no coupling capacitor between the plates' nets {sorted(missing)[0]}")
    return output


def merged_fingers(lines):
    """Transistor lines with parallel fingers merged into one instance with m."""
    output, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or "fet" not in words[5].lower():
            output.append(line)
            continue
        drain, gate, source, bulk, model = [word.lower() for word in words[1:6]]
        sizes = {}
        for word in words[6:]:
            if "=" not in word:
                raise MeasureError(f"transistor parameter without a value: {line!r}")
            key, value = word.split("=", 1)
            sizes[key.lower()] = value
        if "m" in sizes or "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"transistor not as extraction writes it: {line!r}")
        key = (min(drain, source), gate, max(drain, source), bulk, model, sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append(sizes)
    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        end_a, gate, end_b, bulk, model, width, length = item
        junctions = " ".join(
            f"{name}={sum(netlist.number(f.get(name, '0')) for f in fingers) / len(fingers):.6g}"
            for name in ("ad", "pd", "as", "ps"))
        name = f"xf{len(merged)}"
        # mult scales the kit's mismatch as for that many fingers
        count = len(fingers)
        merged.append(f"{name} {end_a} {gate} {end_b} {bulk} {model} {junctions} w={width} l={length} mult={count} m={count}")
    return merged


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
        model = MODELS.match(words[position])
        if position < 3:
            raise MeasureError(f"resistor with fewer than two ends: {line!r}")
        if words[1].lower() == words[2].lower():
            # a shorted dummy, which LVS drops too
            continue
        sizes = {}
        for word in words[position + 1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                sizes[key.lower()] = value
        # the fixed-width models carry their width in the name, as 0p35 for 0.35 um
        if model.group(1) and "w" not in sizes:
            sizes["w"] = f"{model.group(2)}.{model.group(3)}"
        if "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"resistor without w and l: {line!r}")
        base = re.sub(r"_\d+p\d+$", "", words[position].lower())
        found.append((words[0], words[1], words[2], base, micrometres(sizes["w"]), micrometres(sizes["l"])))
    return found


def body(width, length, figures):
    area, perimeter = figures
    return area * width * length + perimeter * 2 * (width + length)


def capacitor_lines(resistors, figures, ground):
    lines = []
    for name, end_a, end_b, model, width, length in resistors:
        if model not in BODYLESS:
            continue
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


def with_bodies(text, figures, ground, overlap=None):
    """The netlist with body capacitors before each subcircuit's .ends, and with
    the MIM overlap taken off where its figures are given."""
    joined = re.sub(r"\n\+", " ", text)
    output, body_lines, inside = [], [], False
    for line in joined.split("\n"):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside, body_lines = True, []
            output.append(line)
        elif inside and keyword.startswith(".ends"):
            if overlap:
                body_lines = merged_fingers(without_mim_overlap(body_lines, overlap))
            output.extend(body_lines)
            output.extend(capacitor_lines(poly_resistors(body_lines), figures, ground))
            output.append(line)
            inside = False
        elif inside:
            body_lines.append(line)
        else:
            output.append(line)
    return "\n".join(output) + "\n"


def all_resistors(text):
    joined = re.sub(r"\n\+", " ", text)
    return poly_resistors(joined.split("\n"))


def main():
    if len(sys.argv) != 6:
        raise MeasureError("usage: extraction.py TECH EXTRACTED SCHEMATIC OUT_EXTRACTED OUT_SCHEMATIC")
    tech, extracted, schematic, out_extracted, out_schematic = sys.argv[1:]
    tech_text = open(tech).read()
    figures = poly_figures(tech_text)
    extracted_text = open(extracted).read()
    schematic_text = open(schematic).read()
    drawn = all_resistors(extracted_text)
    drawn_schematic = all_resistors(schematic_text)
    if drawn_schematic and not drawn:
        raise MeasureError(f"no poly resistor in {extracted}")
    check_drawn(drawn_schematic, drawn)
    open(out_extracted, "w").write(with_bodies(extracted_text, figures, "vss", mim_overlap_figures(tech_text)))
    open(out_schematic, "w").write(with_bodies(schematic_text, figures, "vss"))
    bodyless = [(width, length) for _, _, _, model, width, length in drawn if model in BODYLESS]
    total = sum(body(width, length, figures) for width, length in bodyless)
    print(f"{len(drawn)} poly resistors, {len(bodyless)} given {total * 1e12:.3f} pF of body capacitance")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        sys.exit(1)
