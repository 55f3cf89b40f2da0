"""Values read from the netlist that signoff simulates."""

import re

from measure.waveform import MeasureError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.split("\n")
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and keyword.startswith(".ends"):
            return body
        if inside and not keyword.startswith("*"):
            body.append(line)
    raise MeasureError(f"no subcircuit {name}")


def node_capacitance(lines, node):
    """Sum of plain capacitors with one end on node, whatever the other end."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = [words[1].lower(), words[2].lower()]
        if ends.count(node.lower()) == 1:
            total += number(words[3])
    return total
