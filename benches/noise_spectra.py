"""Noise spectra of the sensor's sources at one corner, from .noise runs of the
schematic, for the resolution estimate."""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import modulator  # noqa: E402
from measure import figures, netlist, waveform  # noqa: E402
from measure.rawfile import read_ascii_raw  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

F0 = 500e3
HARMONICS = list(range(1, 16, 2))
FREQUENCY = [10 ** (k / 10 - 2) for k in range(71)]
SWEEP = "dec 10 0.01 100k"
BRIDGE_SWEEP = f"lin {HARMONICS[-1]} {F0:g} {HARMONICS[-1] * F0:g}"

REFERENCE = figures.reference_current("ib_ota1", "xbias")
REFERENCE_NODES = figures.reference_nodes("ib_ota1", "xbias")
PAIR = "@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt"

# device groups of the first OTA and its bias, by instance path in the decks below
VOLTAGE_GROUPS = {
    "pair": ["xota.xm5", "xota.xm6"],
    "loads": ["xota.xm9", "xota.xm10", "xota.xm17", "xota.xm18"],
    "cascodes": ["xota.xm7", "xota.xm8", "xota.xm3", "xota.xm11", "xota.xr3"],
    "cmfb": ["xota.xm4", "xota.xm12", "xota.xm13", "xota.xm14", "xota.xm15", "xota.xm16",
             "xota.xr1", "xota.xr2", "xota.xr4", "xota.xr5", "xota.xr6"],
    "bias": ["xbias"],
    "tail": ["xota.xm1", "xota.xm2"],
}
TAIL_GROUPS = {"tail": ["xota.xm1", "xota.xm2"], "bias": ["xbias"]}
SOURCE_RESISTORS = ["xrsrcp", "xrsrcn"]
# the sense resistor's copy stands apart and reaches no output
COPIES = ["xsense_copy"]
VCM_RESISTORS = {"xrcmp": "vgp", "xrcmn": "vgn"}
EXCLUDED = "(excluded)"


def device_path(name):
    """Instance path of a device noise vector (onoise.m.xota.xm5.msky130_... is
    xota.xm5.msky130_..., onoise_r1 is r1)."""
    rest = name[len("onoise") + 1:]
    if len(rest) > 2 and rest[1] == ".":
        return rest[2:]
    return rest


def device_noise(data):
    """Output noise power of each device on every point, {path: [V^2/Hz]},
    checked against the run's total; the raw file holds V/sqrt(Hz)."""
    if "onoise_spectrum" not in data:
        raise MeasureError("no onoise_spectrum in the noise run")
    names = {name for name in data if name.startswith("onoise") and name != "onoise_spectrum"}

    # a device's parts (.id, .1overf, _thermal) extend the name of its total
    def part(name):
        return any(name[:k] in names for k, character in enumerate(name) if character in "._")

    powers = {}
    for name in sorted(names):
        if part(name):
            continue
        values = data[name]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name} is not a number at every point")
        path = device_path(name)
        if path in powers:
            raise MeasureError(f"two noise vectors for {path}")
        powers[path] = [value ** 2 for value in values]
    if not powers:
        raise MeasureError("no device noise in the noise run")

    for point, total in enumerate(data["onoise_spectrum"]):
        power = sum(values[point] for values in powers.values())
        if not math.isfinite(total) or abs(power - total ** 2) > 0.01 * total ** 2:
            raise MeasureError(f"device noise {power:.4g} V^2/Hz does not add up to the output's "
                               f"{total ** 2:.4g} at point {point}")
    return powers


def owner(path, groups):
    """The group whose instance paths hold this device, or None."""
    owners = [group for group, members in groups.items()
              if any(path == member or path.startswith(member + ".") for member in members)]
    if len(owners) > 1:
        raise MeasureError(f"{path} is claimed by {' and '.join(sorted(owners))}")
    return owners[0] if owners else None


def split(powers, groups, excluded=(), rest=None):
    """Noise power of each group; a device that neither a group nor the
    excluded list claims goes to rest, or fails where there is none."""
    claims = dict(groups)
    claims[EXCLUDED] = list(excluded)
    points = len(next(iter(powers.values())))
    result = {group: [0.0] * points for group in groups}
    if rest:
        result[rest] = [0.0] * points
    for path in sorted(powers):
        group = owner(path, claims)
        if group == EXCLUDED:
            continue
        if group is None:
            if not rest:
                raise MeasureError(f"no group claims {path}")
            group = rest
        result[group] = [total + value for total, value in zip(result[group], powers[path])]
    return result


def input_referred(data, power):
    """Output noise power referred to the input source by the run's own gain."""
    referred = []
    for value, output, source in zip(power, data["onoise_spectrum"], data["inoise_spectrum"]):
        if not (output > 0 and math.isfinite(source)):
            raise MeasureError("no gain from the input source to the output")
        referred.append(value * (source / output) ** 2)
    return referred


def check_frequency(data, expected):
    found = data.get("frequency", [])
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 * b for a, b in zip(found, expected)):
        raise MeasureError(f"noise run on {len(found)} frequencies, not the {len(expected)} expected")


def read_noise(path, expected):
    data = read_ascii_raw(path)
    check_frequency(data, expected)
    if "inoise_spectrum" not in data:
        raise MeasureError(f"{path}: no inoise_spectrum")
    return data


def current_probe(nodes, level):
    """Holds each node at a DC level through a 0 V sense source and gives the
    current that flows into the node as the voltage of i_NODE; the first hold
    carries the AC input."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"vhold_{node} hold_{node} 0 dc {level}" + (" ac 1" if index == 0 else ""),
                  f"vsense_{node} hold_{node} {node} 0",
                  f"hsense_{node} i_{node} 0 vsense_{node} 1"]
    return "\n".join(lines)


def noise_control(output, source, sweep, raw):
    """The deck's only .noise run, written as ASCII with every device's own
    vector. A save list or a run without the summary count drops those vectors."""
    return f"""save all
noise {output} {source} {sweep} 1
setplot noise1
set filetype=ascii
write {raw}"""


def run(work, tag, deck):
    path = os.path.join(work, f"noise_spectra_{tag}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    text = modulator.ngspice(path, os.path.join(work, f"noise_spectra_{tag}.log"))
    if "Using KLU" in text:
        raise MeasureError(f"the {tag} run used KLU, which gives wrong .noise results")
    return text


def check_reference(text):
    figures.check_bias(figures.read_figure(text, "reference") * 1e6)


def vcm_resistors(text):
    """The vcm resistors of the first integrator, {name: (ends, model)}, body to ground."""
    found = {}
    for line in netlist.subcircuit(text, "integrator1"):
        words = line.split()
        name = words[0].lower()
        if name not in VCM_RESISTORS or len(words) < 5:
            continue
        if {word.lower() for word in words[1:3]} == {"vcm", VCM_RESISTORS[name]}:
            found[name] = (words[1:3], " ".join(["0"] + words[4:]))
    if sorted(found) != sorted(VCM_RESISTORS):
        raise MeasureError("the first integrator has no vcm resistors from vcm to vgp and vgn")
    return found


def head(title, deck_includes, load=False):
    """The deck's start. The bias's reference flows only into a load, which an
    OTA of its own provides where the first OTA is not fed from ib_ota1."""
    text = f"""* {title}
{deck_includes}
* KLU gives wrong .noise results
.options sparse
vdd vdd 0 {{vdd}}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias
{figures.SENSE_COPY}
"""
    if load:
        text += "xload vcm vcm loadp loadn loadp loadn ib_ota1 vdd 0 ota_telescopic\n"
    return text


def tail_probe(text):
    """The first OTA with a 0 V source in XM2's drain and an H element that
    gives XM2's current as the voltage of an added port, itail."""
    ports = [line.split()[2:] for line in text.split("\n")
             if line.lower().startswith(".subckt ota_telescopic ")]
    lines = netlist.subcircuit(text, "ota_telescopic")
    drains = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == "xm2" and words[1].lower() == "tail":
            lines[index] = " ".join([words[0], "tail_drain"] + words[2:])
            drains.append(index)
    if len(ports) != 1 or len(drains) != 1:
        raise MeasureError("no single ota_telescopic with XM2 draining into tail")
    return "\n".join([f".subckt ota_telescopic_tail {' '.join(ports[0])} itail", *lines,
                      "vtail tail_drain tail 0", "htail itail 0 vtail 1", ".ends"])


def ota_bench(deck_includes, title, probe=False):
    """The first OTA fed from the bias, its inputs at vcm through the vcm
    resistors and through stand-ins of the bridge, with a test source in
    series with the p input."""
    schematic = open(modulator.CORE_BODY).read()
    vcm = "\n".join(f"{name} {' '.join(ends)} {model}" for name, (ends, model) in vcm_resistors(schematic).items())
    ota = "xota inp vgn outp outn outp outn ib_ota1 vdd 0"
    ota = f"{tail_probe(schematic)}\n{ota} itail ota_telescopic_tail" if probe else f"{ota} ota_telescopic"
    return head(title, deck_includes) + f"""
* bridge stand-ins, the real part of a half bridge's output impedance at f0
* with its drivers and the poly bodies (123 kohm at tt), as in the noise bench
xrsrcp vcm vgp sky130_fd_pr__res_generic_po W=1 L=2410 m=1
xrsrcn vcm vgn sky130_fd_pr__res_generic_po W=1 L=2410 m=1
{vcm}

* the test source sits between vgp and the OTA, so the run refers every
* device to a voltage between vgp and vgn whatever the source impedance
vtest vgp inp dc 0 ac 1
{ota}
"""


def voltage_run(work, deck_includes):
    raw = os.path.join(work, "noise_spectra_voltage.raw")
    deck = ota_bench(deck_includes, "first OTA input noise") + f""".control
save {REFERENCE_NODES}
op
let reference = {REFERENCE}
echo "reference = $&reference"
{noise_control("v(outp, outn)", "vtest", SWEEP, raw)}
.endc
.end
"""
    check_reference(run(work, "voltage", deck))
    data = read_noise(raw, FREQUENCY)
    powers = split(device_noise(data), VOLTAGE_GROUPS, excluded=SOURCE_RESISTORS + list(VCM_RESISTORS) + COPIES)
    return {group: input_referred(data, power) for group, power in powers.items()}


def tail_run(work, deck_includes):
    """dI/I of the current that XM2 delivers into the tail node.

    The current is sensed by a 0 V source in XM2's drain. The tail node's
    voltage noise times the node's admittance gives the same for XM1 and XM2,
    but not for the bias, which also drives the cascode bias and the CMFB tail.
    The output common mode that those move reaches the tail node through the
    pair's gds, so that reading puts the bias's share about six times too high.
    """
    raw = os.path.join(work, "noise_spectra_tail.raw")
    deck = ota_bench(deck_includes, "first OTA tail current noise", probe=True) + f""".control
save {REFERENCE_NODES} v(itail)
op
let reference = {REFERENCE}
let current = v(itail)
echo "reference = $&reference"
echo "current = $&current"
{noise_control("v(itail)", "vtest", SWEEP, raw)}
.endc
.end
"""
    text = run(work, "tail", deck)
    check_reference(text)
    current = figures.read_figure(text, "current")
    if current <= 0:
        raise MeasureError(f"tail current {current:.3g} A is not positive")
    data = read_noise(raw, FREQUENCY)
    powers = split(device_noise(data), TAIL_GROUPS, rest="other")
    return {group: [value / current ** 2 for value in power] for group, power in powers.items()}, current


def gm_exponent(work, deck_includes):
    """d ln gm / d ln I of XM5 between two operating points 2 % apart, the OTA
    fed by a bench current at the bias's ib_ota1."""
    table = os.path.join(work, "noise_spectra_gm.txt")
    deck = head("pair gm against current", deck_includes, load=True) + f"""
ibench ib 0 dc 2u
xota vcm vcm outp outn outp outn ib vdd 0 ota_telescopic
.control
save {REFERENCE_NODES} {PAIR}[gm] {PAIR}[id]
op
let reference = {REFERENCE}
echo "reference = $&reference"
* the stop lies half a step past the second point, so that the printed
* values' rounding can neither add a point nor drop one
let step = reference * 0.02
let stop = reference + 1.5 * step
dc ibench $&reference $&stop $&step
let gm = {PAIR}[gm]
let current = {PAIR}[id]
wrdata {table} gm current
.endc
.end
"""
    check_reference(run(work, "gm", deck))
    columns = waveform.read_wrdata(table, ["gm", "current"])
    return exponent(columns["gm"][1], columns["current"][1])


def exponent(gm, current):
    """d ln gm / d ln I between the first and the last operating point."""
    current = [abs(value) for value in current]
    if len(gm) < 2 or len(current) != len(gm) or min(gm + current) <= 0:
        raise MeasureError("no two operating points with a positive gm and current")
    if abs(math.log(current[-1] / current[0])) < 0.01:
        raise MeasureError("the two operating points are less than 1 % apart in current")
    return math.log(gm[-1] / gm[0]) / math.log(current[-1] / current[0])


def vcm_run(work, deck_includes):
    raw = os.path.join(work, "noise_spectra_vcm.raw")
    resistors = vcm_resistors(open(modulator.CORE_BODY).read())
    nodes = {"vgp": "sp", "vgn": "sn"}
    lines = "\n".join(f"{name} {' '.join(nodes.get(end.lower(), end) for end in ends)} {model}"
                      for name, (ends, model) in resistors.items())
    deck = head("vcm resistor current noise", deck_includes, load=True) + f"""
{lines}
{current_probe(["sp", "sn"], 0.9)}
.control
save {REFERENCE_NODES} v(vcm)
op
let reference = {REFERENCE}
echo "reference = $&reference"
* far ends at the bias's own vcm
let level = v(vcm)
alter vhold_sp dc = $&level
alter vhold_sn dc = $&level
{noise_control("v(i_sp, i_sn)", "vhold_sp", SWEEP, raw)}
.endc
.end
"""
    check_reference(run(work, "vcm", deck))
    data = read_noise(raw, FREQUENCY)
    powers = split(device_noise(data), {"resistors": list(VCM_RESISTORS), "bias": ["xbias", "xload"]},
                   excluded=COPIES)
    return powers["resistors"]


def bridge_run(work, deck_includes):
    raw = os.path.join(work, "noise_spectra_bridge.raw")
    table = os.path.join(work, "noise_spectra_admittance.txt")
    frequency = [n * F0 for n in range(1, HARMONICS[-1] + 1)]
    deck = head("half bridge current noise", deck_includes, load=True) + f"""
vdrive drive 0 dc 0
xbridge drive bp bn vdd 0 wien_bridge
{current_probe(["bp", "bn"], 0.9)}
.control
save {REFERENCE_NODES} v(vcm) i(vsense_bp)
op
let reference = {REFERENCE}
echo "reference = $&reference"
* far ends at the bias's own vcm
let level = v(vcm)
alter vhold_bp dc = $&level
alter vhold_bn dc = $&level
ac {BRIDGE_SWEEP}
let conductance = real(i(vsense_bp))
let susceptance = imag(i(vsense_bp))
wrdata {table} conductance susceptance
{noise_control("v(i_bp)", "vhold_bp", BRIDGE_SWEEP, raw)}
.endc
.end
"""
    check_reference(run(work, "bridge", deck))
    data = read_noise(raw, frequency)
    powers = split(device_noise(data), {"bridge": ["xbridge"], "bias": ["xbias", "xload"]}, excluded=COPIES)
    noise = [powers["bridge"][n - 1] for n in HARMONICS]
    columns = waveform.read_wrdata(table, ["conductance", "susceptance"])
    check_frequency({"frequency": columns["conductance"][0]}, frequency)
    admittance = [complex(columns["conductance"][1][n - 1], columns["susceptance"][1][n - 1]) for n in HARMONICS]
    if any(value.real <= 0 for value in admittance):
        raise MeasureError("the half bridge's output conductance is not positive at every harmonic")
    return noise, admittance


def spectra(work, deck_includes):
    """Every source's one-sided density on FREQUENCY, and the bridge's at the odd harmonics of f0."""
    voltage = voltage_run(work, deck_includes)
    tail, current = tail_run(work, deck_includes)
    bridge_current, bridge_admittance = bridge_run(work, deck_includes)
    return {
        "frequency": list(FREQUENCY),
        "voltage": voltage,
        "tail": tail,
        "tail_current_ua": current * 1e6,
        "gm_exponent": gm_exponent(work, deck_includes),
        "vcm_current": vcm_run(work, deck_includes),
        "harmonics": list(HARMONICS),
        "bridge_current": bridge_current,
        "bridge_admittance": bridge_admittance,
    }

