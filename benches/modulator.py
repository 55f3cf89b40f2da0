#!/usr/bin/env python3
"""Whole-circuit conversion against the model at one corner.

Runs the block simulations that give the model its parameters, the whole
circuit with the conversion control through d_cosim, and the model; prints the
transistor and model means over the counted window and their difference.
"""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import blockfit, conversion, figures, netlist, rtl, waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CLOCK = 125e-9
PERIOD = 16 * CLOCK
RELEASE = 1e-6
TEST_HALF = 64
WARMUP = 8
COUNTED = 128
DECISIONS = WARMUP + COUNTED + 1
MODEL_DECISIONS = 16384
CONVERSIONS = 32
PAIRS = (0, 1, 2)
TRIM_TEMPERATURE = 27.0
MIN_FIXTURE_GAIN = 20.0
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LOGIC_TOP = os.path.join(ROOT, "rtl/pastel_logic.sv")
LOGIC_SOURCES = ["rtl/clock_gate.sv", "rtl/control.sv", "rtl/decimator.sv", "rtl/pastel_logic.sv"]

# the schematic core with the poly bodies that the layout gives it
CORE_BODY = os.path.join(ROOT, "build/core/core_body.spice")

# the first OTA's reference in the whole circuit
REFERENCE = figures.reference_current("xdut.ib_ota1", "xdut.xbias")
REFERENCE_NODES = figures.reference_nodes("xdut.ib_ota1", "xdut.xbias")


# The Icarus shim reports a time reversal where ngspice rejects a time step
# after the logic has run to its end; the logic then waits for the analog time
# to catch up, so an input can reach it that much late. A few nanoseconds are
# harmless to a control that reads the comparator 250 ns after eval rises.
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 5e-9


def reversals(text):
    """The log without the shim's time reversals, and their sizes in seconds;
    one past the limit fails."""
    kept, sizes = [], []
    for line in text.split("\n"):
        # the shim's stream can interleave with ngspice's on one line
        found = REVERSAL.search(line)
        while found:
            size = float(found.group(1)) - float(found.group(2))
            if not 0 < size <= REVERSAL_LIMIT:
                raise MeasureError(f"the logic ran {size * 1e9:.3g} ns ahead of the analog time")
            sizes.append(size)
            line = line[:found.start()] + line[found.end():]
            found = REVERSAL.search(line)
        kept.append(line)
    return "\n".join(kept), sizes


def ngspice(deck_path, log_path, cosimulated=False):
    """The run's log, and with a co-simulated logic the shim's time reversals."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    checked, sizes = reversals(text) if cosimulated else (text, [])
    if result.returncode != 0 or "Fatal" in checked or "simulation(s) aborted" in checked or "Error" in checked:
        raise MeasureError(f"ngspice failed, see {log_path}")
    return (text, sizes) if cosimulated else text


def includes(header, cells, schematic):
    """The deck's includes; a schematic core comes first with its poly bodies,
    because ngspice keeps the first of two equal subcircuits."""
    return "\n".join([
        f".include {header}",
        f".include {CORE_BODY}" if schematic else "",
        f".include {cells}",
        f".include {ROOT}/spice/integrator2.spice",
        f".include {ROOT}/build/xschem/ota_miller.spice",
        f".include {ROOT}/spice/pastel_bridge.spice",
        f".include {os.path.join(os.environ['PDK_ROOT'], STDCELLS)}",
    ])


def deck_at_corner(path, deck_includes):
    """A bench deck's text with this corner's includes in place of its own."""
    lines = open(path).read().split("\n")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], deck_includes] + body).replace("$ROOT", ROOT)


def is_sample(header):
    """True in a mismatch sample, where the kit's mismatch switch is on."""
    text = open(header).read().lower().replace(" ", "")
    if ".parammc_mm_switch=1" in text:
        return True
    if ".parammc_mm_switch=0" in text:
        return False
    raise MeasureError("the header sets no mismatch switch")


def is_flat(text):
    """True where the core in this netlist is the extracted one, with no subcircuits."""
    try:
        lines = netlist.subcircuit(text, "core")
    except MeasureError:
        return False
    return not any(line.split()[-1].lower() == "wien_bridge" for line in lines if line[0].lower() == "x")


def two_terminal(line):
    """A device line from its model on, its body terminal (if any) to ground."""
    words = line.split()
    models = [k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
    if not models:
        raise MeasureError(f"no kit device in {line!r}")
    model = models[0]
    body = ["0"] * (model - 3)
    return " ".join(body + words[model:])


def loop_elements(text, core):
    """Cint of one side, and R2, C2 and Rff of the second integrator, as element lines."""
    first = netlist.subcircuit(text, "core" if core.flat else "integrator1")
    ends = {core.first("vgn"), core.first("zp")}
    cint = [line.split(None, 3)[3] for line in first
            if line[0].lower() == "x" and "cap_mim_m3_1" in line.lower() and set(line.lower().split()[1:3]) == ends]
    second = netlist.subcircuit(open(os.path.join(ROOT, "spice/integrator2.spice")).read(), "integrator2")
    named = {line.split()[0].lower(): line for line in second}

    # the vcm resistor as the schematic gives it, because the layout draws it as
    # a serpentine of many pieces, which LVS matches to this one device
    schematic = netlist.subcircuit(open(CORE_BODY).read(), "integrator1")
    vcm = [line for line in schematic if line[0].lower() == "x" and "res_high_po" in line.lower()
           and set(line.lower().split()[1:3]) == {"vcm", "vgp"}]
    if not cint or not vcm or not {"xr2p", "xc2p", "xrffp"} <= set(named):
        raise MeasureError("no Cint, vcm resistor, R2, C2 or Rff in the netlists")
    return {"cint": cint, "r2": two_terminal(named["xr2p"]), "c2": two_terminal(named["xc2p"]),
            "rff": two_terminal(named["xrffp"]), "rvcm": two_terminal(vcm[0])}


class Core:
    """Net names of the bridge and the first integrator in either netlist."""

    def __init__(self, flat):
        self.flat = flat

    def net(self, path):
        return "xdut.xcore." + (path.replace(".", "_") if self.flat else path)

    def first(self, name):
        """An integrator1 node as the core's lines name it."""
        return "xint1_" + name if self.flat else name

    def bridge(self, name):
        """A wien_bridge node as the bridge's own lines name it."""
        outputs = {"outp": "bp", "outn": "bn"}
        if self.flat:
            return outputs.get(name, "xbridge_" + name)
        return name


def bridge_values(text, core):
    """Sections, section and unit values and node capacitances of the bridge as simulated."""
    lines = netlist.subcircuit(text, "core" if core.flat else "wien_bridge")
    nets = {core.bridge(n) for n in ["dp", "dn", "ap", "an", "xp", "xn", "outp", "outn"]
            + [f"{side}{half}{k}" for side in "so" for half in "pn" for k in range(1, 5)]}
    resistors, series, parallel = [], [], []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 4:
            continue
        ends = {words[1].lower(), words[2].lower()}
        model = " ".join(words[3:]).lower()
        if "res_generic_po" in model and len(ends) == 2 and ends <= nets:
            resistors.append(line)
        elif "cap_mim_m3_1" in model and ends == {core.bridge("ap"), core.bridge("xp")}:
            series.append(line)
        elif "cap_mim_m3_1" in model and ends == {core.bridge("xp"), "vss"}:
            parallel.append(line)
    if not resistors or len(resistors) % 4 or not series or not parallel:
        raise MeasureError("the bridge is not four equal resistors in sections and two capacitors a side")

    def mean_capacitance(names):
        return sum(netlist.node_capacitance(lines, core.bridge(n)) for n in names) / len(names)

    return {
        "sections": len(resistors) // 4,
        "resistor": resistors[0].split(None, 3)[3],
        "series": [line.split(None, 3)[3] for line in series],
        "parallel": [line.split(None, 3)[3] for line in parallel],
        "c_section": mean_capacitance([f"{side}{half}{k}" for side in "so" for half in "pn"
                                       for k in range(1, len(resistors) // 4)]),
        "c_end": mean_capacitance(["ap", "an"]),
        "c_node_x": mean_capacitance(["xp", "xn"]),
        "c_node_out": mean_capacitance(["outp", "outn"]),
    }


def block_runs(work, tag, deck_includes, values, loop, temp, core):
    """R, its temperature coefficient, the two bridge capacitors, the loop's
    coefficients, and the core's virtual-ground impedance and drive resistance
    at signal level, at this corner."""
    sections = values["sections"]
    chain = "\n".join(f"xr{k} r{k} r{k + 1} {values['resistor']}" for k in range(sections))
    series = "\n".join(f"xcs{k} cs 0 {unit}" for k, unit in enumerate(values["series"]))
    cint = "\n".join(f"xci{k} ci 0 {unit}" for k, unit in enumerate(loop["cint"]))
    parallel = "\n".join(f"xcp{k} cp 0 {unit}" for k, unit in enumerate(values["parallel"]))
    probes = [core.net(path) for path in ("xbridge.dp", "xbridge.sp1", "xbridge.op4")] + ["xdut.xcore.bp"]
    probes += [core.net("xbridge.on4"), "xdut.xcore.bn", core.net("xint1.vgp"), core.net("xint1.vgn"), "drive"]
    probes += ["xdut.out1p", "xdut.out1n"]
    saved = " ".join(f"v({probe})" for probe in probes)
    deck = f"""* block runs for the model
{deck_includes}
.options klu
vdd vdd 0 {{vdd}}
{chain}
ir 0 r0 1u
vground r{sections} 0 0
{series}
{parallel}
vcs cs 0 dc 0 ac 1
vcp cp 0 dc 0 ac 1
{cint}
vci ci 0 dc 0 ac 1
xloopc2 lc2 0 {loop['c2']}
vlc2 lc2 0 dc 0 ac 1
xloopr2 lr2 0 {loop['r2']}
ilr2 0 lr2 1u
xlooprff lrf 0 {loop['rff']}
ilrf 0 lrf 1u
xloopvcm lvcm 0 {loop['rvcm']}
ilvcm 0 lvcm 1u

* the sensor at signal level: drive toggling, dem held high, eval and reset low
vdrive drive_src 0 pulse(0 {{vdd}} 0 0.2n 0.2n {PERIOD / 2 - 0.2e-9} {PERIOD})
xbd drive_src 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xdut drive vdd 0 0 compp compn vdd 0 pastel_bridge
{figures.SENSE_COPY}
.control
set wr_singlescale
save all
op
let reference = {REFERENCE}
echo "reference = $&reference"
let r_meas = v(r0) / 1u
let r_2 = v(lr2) / 1u
let r_ff = v(lrf) / 1u
let r_vcm = v(lvcm) / 1u
echo "r_meas = $&r_meas"
echo "r_2 = $&r_2"
echo "r_ff = $&r_ff"
echo "r_vcm = $&r_vcm"
option temp={temp + 1}
op
let r_plus = v(r0) / 1u
echo "r_plus = $&r_plus"
option temp=-20
op
let r_cold = v(r0) / 1u
echo "r_cold = $&r_cold"
option temp=85
op
let r_hot = v(r0) / 1u
echo "r_hot = $&r_hot"
option temp={temp}
ac lin 1 500k 500k
let c_series = imag(-i(vcs)) / (2 * pi * 500k)
let c_parallel = imag(-i(vcp)) / (2 * pi * 500k)
let c_int = imag(-i(vci)) / (2 * pi * 500k)
let c_2 = imag(-i(vlc2)) / (2 * pi * 500k)
echo "c_series = $&c_series"
echo "c_parallel = $&c_parallel"
echo "c_int = $&c_int"
echo "c_2 = $&c_2"

save {saved}
tran 1n {16 * PERIOD} 0 5n
wrdata {work}/core_{tag}.txt {saved}
.endc
.end
"""
    path = os.path.join(work, f"blocks_{tag}.sp")
    open(path, "w").write(deck)
    text = ngspice(path, os.path.join(work, f"blocks_{tag}.log"))
    reference_ua = figures.read_figure(text, "reference") * 1e6
    figures.check_bias(reference_ua)
    r_total = figures.read_figure(text, "r_meas")
    alpha, alpha_square = blockfit.temperature_coefficients(r_total, [
        (1.0, figures.read_figure(text, "r_plus")),
        (-20.0 - temp, figures.read_figure(text, "r_cold")),
        (85.0 - temp, figures.read_figure(text, "r_hot"))])

    names = ["dp", "sp1", "op4", "outp", "on4", "outn", "vgp", "vgn", "drive", "out1p", "out1n"]
    data = waveform.read_wrdata(os.path.join(work, f"core_{tag}.txt"), names)
    r_section = r_total / sections
    times = data["op4"][0]
    current_p = (times, [(a - b) / r_section for a, b in zip(data["op4"][1], data["outp"][1])])
    current_n = (times, [(a - b) / r_section for a, b in zip(data["on4"][1], data["outn"][1])])
    difference = (times, [a - b for a, b in zip(current_p[1], current_n[1])])
    virtual = (times, [a - b for a, b in zip(data["vgp"][1], data["vgn"][1])])
    bridge_side = (times, [a - b for a, b in zip(data["outp"][1], data["outn"][1])])
    start = 8 * PERIOD
    f0 = 1 / PERIOD
    current = waveform.fundamental(difference, f0, start, 8)

    # the load that the bridge sees, switches included, at signal level
    impedance = waveform.fundamental(bridge_side, f0, start, 8) / current
    switch = impedance - waveform.fundamental(virtual, f0, start, 8) / current

    # for the first OTA's offset: the virtual grounds' and the integrator's
    # mean differences over whole periods, with dem held so that nothing is chopped
    virtual_mean = waveform.average(virtual, start, start + 8 * PERIOD)
    state = (times, [a - b for a, b in zip(data["out1p"][1], data["out1n"][1])])
    state_mean = waveform.average(state, start, start + 8 * PERIOD)

    # drive resistance: the driver's drop against the first section's current,
    # least squares over both halves of the period away from the edges
    vdd = float(os.environ["SIGNOFF_VDD"])
    drop_current = drop_square = 0.0
    for k, t in enumerate(times):
        if t < start or (t % PERIOD) < PERIOD / 16 or abs((t % PERIOD) - PERIOD / 2) < PERIOD / 16:
            continue
        level = vdd if data["drive"][1][k] > vdd / 2 else 0.0
        section_current = (data["sp1"][1][k] - data["dp"][1][k]) / r_section
        drop_current += (data["dp"][1][k] - level) * section_current
        drop_square += section_current * section_current
    if drop_square == 0.0:
        raise MeasureError("no drive current to read the driver resistance from")
    r_drive = drop_current / drop_square
    return {
        "reference_ua": reference_ua,
        "r_total": r_total,
        "alpha": alpha,
        "alpha_square": alpha_square,
        "virtual_mean": virtual_mean,
        "state_mean": state_mean,
        "r_vcm": figures.read_figure(text, "r_vcm"),
        "c_series": figures.read_figure(text, "c_series"),
        "c_parallel": figures.read_figure(text, "c_parallel"),
        "c_int": figures.read_figure(text, "c_int"),
        "c_2": figures.read_figure(text, "c_2"),
        "r_2": figures.read_figure(text, "r_2"),
        "r_ff": figures.read_figure(text, "r_ff"),
        "r_input": impedance.real,
        "x_input": impedance.imag,
        "r_switch": switch.real,
        "r_drive": r_drive,
        "current_peak": max(abs(v) for t, v in zip(*current_p) if t > start),
    }


def gain_runs(work, deck_includes):
    """DC gains of the two OTAs as inverting amplifiers of ten, and the
    comparator's threshold from its decisions on a slow ramp. The OTAs are the
    schematic ones: extraction adds only capacitance, which no DC gain sees.
    The feedback resistors are 100 Mohm, so that they load the outputs far less
    than the first OTA's 2 Mohm common-mode sense does; in the integrators no
    resistor loads either output at DC. The comparator's ramp runs in a deck of
    its own, about the second OTA's output common mode from the gains run,
    because a transient of the OTA fixtures beside it took twice as long and
    told nothing more: they sit at DC throughout."""
    cycles = 80
    deck = f"""* gains for the model
{deck_includes}
* a sweep step needs more Newton iterations than the default 50 from the
* step before; short of them, every step starts the operating point afresh and
* can land where the first OTA is off (seen at ss_cold under signoff's settings)
.options klu itl2=500
vdd vdd 0 {{vdd}}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias
{figures.SENSE_COPY}
vstep step 0 0

* the first OTA starts near its common mode, so that the operating point found
* is the one that the integrators run at
.nodeset v(a1p)={{0.48 * vdd}} v(a1n)={{0.48 * vdd}} v(o1p)={{0.48 * vdd}} v(o1n)={{0.48 * vdd}}

* first OTA about vcm
b1p s1p 0 v=v(vcm)+v(step)/2
b1n s1n 0 v=v(vcm)-v(step)/2
r1ip s1p a1p 10meg
r1in s1n a1n 10meg
r1fp o1n a1p 100meg
r1fn o1p a1n 100meg
xota1 a1p a1n o1p o1n o1p o1n ib_ota1 vdd 0 ota_telescopic

* second OTA about the first one's output common mode
b2p s2p 0 v=(v(o1p)+v(o1n))/2+v(step)/2
b2n s2n 0 v=(v(o1p)+v(o1n))/2-v(step)/2
r2ip s2p a2p 10meg
r2in s2n a2n 10meg
r2fp o2n a2p 100meg
r2fn o2p a2n 100meg
xota2 a2p a2n o2p o2n o2p o2n ib_ota2 vdd 0 ota_miller
.control
set wr_singlescale
save all
* each sweep moves out from zero in small steps, because a sweep that starts
* at its far end can settle on another solution of these fixtures
dc vstep 0 0.01 0.0025
let current = {figures.reference_current("ib_ota1", "xbias")}
let reference = current[0]
echo "reference = $&reference"
let common = (v(o2p)[0] + v(o2n)[0]) / 2
echo "common_second = $&common"
let out1 = v(o1p)[4] - v(o1n)[4]
let in1 = v(a1p)[4] - v(a1n)[4]
let out2 = v(o2p)[4] - v(o2n)[4]
let in2 = v(a2p)[4] - v(a2n)[4]
echo "out1_high = $&out1"
echo "in1_high = $&in1"
echo "out2_high = $&out2"
echo "in2_high = $&in2"
dc vstep 0 -0.01 -0.0025
let out1 = v(o1p)[4] - v(o1n)[4]
let in1 = v(a1p)[4] - v(a1n)[4]
let out2 = v(o2p)[4] - v(o2n)[4]
let in2 = v(a2p)[4] - v(a2n)[4]
echo "out1_low = $&out1"
echo "in1_low = $&in1"
echo "out2_low = $&out2"
echo "in2_low = $&in2"
.endc
.end
"""
    path = os.path.join(work, "gains.sp")
    open(path, "w").write(deck)
    text = ngspice(path, os.path.join(work, "gains.log"))

    def pair(name):
        return [figures.read_figure(text, f"{name}_low"), figures.read_figure(text, f"{name}_high")]

    figures.check_bias(figures.read_figure(text, "reference") * 1e6)
    gain_first = blockfit.gain(pair("out1"), pair("in1"))
    gain_second = blockfit.gain(pair("out2"), pair("in2"))

    # A fixture can settle where the first OTA's pair is off, its inputs held
    # high by gate current through the 100 Mohm resistors, and show a gain
    # near one. A working OTA shows well over a hundred.
    if min(gain_first, gain_second) < MIN_FIXTURE_GAIN:
        raise MeasureError(f"a gain fixture settled with no gain ({gain_first:.3g}, {gain_second:.3g})")

    common = figures.read_figure(text, "common_second")
    deck = f"""* comparator threshold for the model
{deck_includes}
.options klu
vdd vdd 0 {{vdd}}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias

* comparator about the second OTA's output common mode at zero input
* ({common:.6g} V from the gains run), -40 to 40 mV over {cycles} decisions, wide
* enough for a mismatch sample's own offset (one of the drawn comparator's three
* fixed-seed samples lies beyond 15 mV)
vramp ramp 0 pwl(0 -40m 1u -40m {cycles + 1}u 40m)
bcp cip 0 v={common:.9g}+v(ramp)/2
bcn cin 0 v={common:.9g}-v(ramp)/2
rcp cip cp 10k
rcn cin cn 10k
veval eval_src 0 pulse(0 {{vdd}} 1.1u 0.2n 0.2n 250n 1u)
reval eval_src eval 100
xcomp cp cn eval compp compn ib_comp vdd 0 comparator
.control
set wr_singlescale
save v(ramp) v(eval) v(compp) v(compn)
tran 2n {cycles + 2}u 0 5n
wrdata {work}/threshold.txt v(ramp) v(eval) v(compp) v(compn)
.endc
.end
"""
    path = os.path.join(work, "threshold.sp")
    open(path, "w").write(deck)
    ngspice(path, os.path.join(work, "threshold.log"))

    # one decision a cycle, read just before eval falls; a level so close to the
    # threshold that the latch has not decided by then tells nothing and is left out
    data = waveform.read_wrdata(os.path.join(work, "threshold.txt"), ["ramp", "eval", "compp", "compn"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels, bits = [], []
    for edge in waveform.rising_edges(*data["eval"], vdd / 2):
        sample = edge + 240e-9
        high = waveform.value_at(*data["compp"], sample) > vdd / 2
        low = waveform.value_at(*data["compn"], sample) > vdd / 2
        if high != low:
            levels.append(waveform.value_at(*data["ramp"], edge))
            bits.append(int(high))
    if len(levels) < cycles - 2:
        raise MeasureError(f"the comparator decided {len(levels)} of {cycles} times on the ramp")
    return {"gain_first": gain_first, "gain_second": gain_second,
            "offset_comparator": blockfit.ramp_threshold(levels, bits)}


class Conversion:
    """What the transistor run converts: one chopped conversion at the test
    setting of N (the product's mode, both halves and both resets seen), or
    the unchopped stream's first WARMUP + COUNTED decisions of a half at the
    product's N."""

    def __init__(self, chopped, pair):
        self.chopped = chopped
        self.pair = pair
        self.reset_periods = rtl.parameter(LOGIC_TOP, "ResetPeriods")
        self.half_length = TEST_HALF if chopped else rtl.parameter(LOGIC_TOP, "HalfPeriods")
        self.code_bits = (self.half_length * (self.half_length + 1)).bit_length()
        if chopped:
            self.periods = 2 * (self.reset_periods + self.half_length) + 2
        else:
            self.periods = self.reset_periods + DECISIONS + 1


def circuit_run(work, deck_includes, core, run):
    stop = RELEASE + (run.periods + 1) * PERIOD
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    drive_net, dem_net = core.net("xbridge.dp"), core.net("xint1.xdemod.dem_d")
    vgp_net, vgn_net = core.net("xint1.vgp"), core.net("xint1.vgn")
    code_nets = [f"code{k}" for k in reversed(range(run.code_bits))]
    digital_code = " ".join(f"d_{net}" for net in code_nets)
    pair_levels = [(run.pair >> 1) & 1, run.pair & 1]

    deck = f"""* whole circuit, conversion logic through d_cosim
{deck_includes}
.options klu
vdd vdd 0 {{vdd}}

* The clock reaches only the conversion logic, which runs as RTL, so it is a
* digital source rising at every whole clock period. As an analog source its
* edges would set the time step of the whole circuit, and the run would take
* twice as long. Reset is released after 1 us; chop_en and the reference pair
* are held.
vclock_control clock_control 0 1
aclock clock_control d_clk clock_model
.model clock_model d_osc cntl_array=[0 2] freq_array=[{1 / CLOCK:g} {1 / CLOCK:g}] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p
vrst rst_src 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 0.2e-9:g} {{vdd}})
vchop chop_src 0 {{{int(run.chopped)} * vdd}}
vpair1 pair1_src 0 {{{pair_levels[0]} * vdd}}
vpair0 pair0_src 0 {{{pair_levels[1]} * vdd}}

aadc [rst_src chop_src pair1_src pair0_src compp compn] [d_rst d_chop d_pair1 d_pair0 d_compp d_compn] adc_model
.model adc_model adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
actl [d_clk d_rst d_chop d_pair1 d_pair0 d_compp d_compn] [d_drive d_dem d_eval d_reset d_bs d_strobe d_chl d_start d_valid {digital_code}] logic_model
* clock to output of a kit flop, about 0.3 ns, in place of the 1 ns default
.model logic_model d_cosim simulation="ivlng" sim_args=["{work}/logic.vvp"] delay=0.3n
adac [d_drive d_dem d_eval d_reset d_bs d_strobe d_chl d_start d_valid {digital_code}] [drive_l dem_l eval_l reset_l bs strobe chl start valid {" ".join(code_nets)}] dac_model
.model dac_model dac_bridge out_low=0 out_high={{vdd}} t_rise=0.1n t_fall=0.1n

* kit buffers into the analog cells
xbd drive_l 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbm dem_l 0 0 vdd vdd dem sky130_fd_sc_hd__buf_2
xbe eval_l 0 0 vdd vdd eval sky130_fd_sc_hd__buf_2
xbr reset_l 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xdut drive dem eval reset compp compn vdd 0 pastel_bridge
{figures.SENSE_COPY}
.control
set wr_singlescale
save v(bs) v(strobe) v(chl) v(valid) v(reset) {" ".join(f"v({net})" for net in code_nets)} v(xdut.out1p) v(xdut.out1n) v(xdut.vcm) v({drive_net}) v({dem_net}) v({vgp_net}) v({vgn_net}) {REFERENCE_NODES}
tran 2n {stop:g} 0 5n
let reference_now = {REFERENCE}
meas tran reference_start find reference_now at=1.5u
meas tran tdrive when v({drive_net})={half} rise=1 td=100u
meas tran tdrivef when v({drive_net})={half} fall=1 td=100u
meas tran tdem when v({dem_net})={half} rise=1 td=100u
meas tran tdemf when v({dem_net})={half} fall=1 td=100u
linearize v(bs) v(strobe) v(chl) v(valid) v(reset) {" ".join(f"v({net})" for net in code_nets)} v(xdut.out1p) v(xdut.out1n) v(xdut.vcm) v({vgp_net}) v({vgn_net})
wrdata {work}/circuit.txt v(bs) v(strobe) v(chl) v(valid) v(reset) v(xdut.out1p) v(xdut.out1n) v(xdut.vcm) v({vgp_net}) v({vgn_net}) {" ".join(f"v({net})" for net in code_nets)}
.endc
.end
"""
    sources = [os.path.join(ROOT, source) for source in LOGIC_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(work, "logic.vvp"), "-s", "pastel_logic",
                    f"-Ppastel_logic.HalfPeriods={run.half_length}"] + sources, check=True)
    path = os.path.join(work, "circuit.sp")
    open(path, "w").write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text, reversed_steps = ngspice(path, os.path.join(work, "circuit.log"), cosimulated=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    reference_ua = figures.read_figure(text, "reference_start") * 1e6
    figures.check_bias(reference_ua)
    tclk = 0.0

    # delays from the control's clock edge to the bridge drive and the switch
    # gates; the drive's fundamental lags by the mean of its two edges' delays,
    # in either polarity
    skew_drive_rise = (figures.read_figure(text, "tdrive") - tclk) % CLOCK
    skew_drive_fall = skew_drive_rise + ((figures.read_figure(text, "tdrivef") - tclk - skew_drive_rise + CLOCK / 2)
                                         % CLOCK - CLOCK / 2)
    skew_dem = (figures.read_figure(text, "tdem") - tclk) % CLOCK
    skew_dem_fall = (figures.read_figure(text, "tdemf") - tclk) % CLOCK

    names = ["bs", "strobe", "chl", "valid", "reset", "out1p", "out1n", "vcm", "vgp", "vgn"] + code_nets
    data = waveform.read_wrdata(os.path.join(work, "circuit.txt"), names)
    vdd = float(os.environ["SIGNOFF_VDD"])
    groups = conversion.decisions_by_half(data["strobe"], data["bs"], data["chl"], vdd / 2, CLOCK / 2)

    # the decision periods, each half from the fall of its reset
    releases = waveform.rising_edges(data["reset"][0], [-v for v in data["reset"][1]], -vdd / 2)
    if len(releases) < (2 if run.chopped else 1):
        raise MeasureError(f"reset fell {len(releases)} times")
    if run.chopped:
        windows = [(release, release + run.half_length * PERIOD) for release in releases[:2]]
        code_read = conversion.code(groups, run.half_length)
        valids = waveform.rising_edges(*data["valid"], vdd / 2)
        if not valids:
            raise MeasureError("the decimator raised no valid")
        code_logic = conversion.bus_value([data[net] for net in code_nets], valids[0] + CLOCK / 2, vdd / 2)
        if code_logic != code_read:
            raise MeasureError(f"the decimator's code {code_logic} differs from its decisions' {code_read}")
        bits = groups[0][1] + groups[1][1]
        mean = conversion.decoded(code_logic, run.half_length)
        plain = sum(bits) / len(bits)
    else:
        start = releases[0] + WARMUP * PERIOD
        windows = [(start, start + COUNTED * PERIOD)]
        bits = groups[0][1]
        code_logic = None
        mean = plain = waveform.window_mean(bits, WARMUP + 1, COUNTED)

    # each side's swing about the outputs' own common mode, which the first OTA
    # holds apart from vcm, over the decision periods
    times, high, low = data["out1p"][0], data["out1p"][1], data["out1n"][1]
    difference = (times, [(p - n) / 2 for p, n in zip(high, low)])
    swing = max(waveform.peak_deviation(difference, 0.0, first, last) for first, last in windows)
    common = [(p + n) / 2 for p, n in zip(high, low)]
    output_cm = sum(common) / len(common)

    # the virtual grounds' and the first integrator's mean differences, over
    # the counted window and period by period with each period's dem pattern,
    # for the first OTA's offset
    state_signal = (times, [p - n for p, n in zip(high, low)])
    virtual_signal = (times, [p - n for p, n in zip(data["vgp"][1], data["vgn"][1])])
    first, last = windows[0]
    periods = []
    if run.chopped:
        for half, ((_, half_bits), (start, _)) in enumerate(zip(groups, windows)):
            for k, pattern in enumerate(conversion.patterns(half_bits)):
                begin = start + k * PERIOD
                periods.append((half, pattern, waveform.average(virtual_signal, begin, begin + PERIOD),
                                waveform.average(state_signal, begin, begin + PERIOD)))
    return {
        "state_mean": waveform.average(state_signal, first, last),
        "virtual_mean": waveform.average(virtual_signal, first, last),
        "periods": periods,
        "reference_ua": reference_ua,
        "mean": mean,
        "mean_plain": plain,
        "code": code_logic,
        "swing": swing,
        "output_cm": output_cm,
        "skew_drive": (skew_drive_rise + skew_drive_fall) / 2,
        "skew_dem": (skew_dem + skew_dem_fall) / 2,
        "decisions": len(bits),
        "cpu_per_decision": cpu / run.periods,
        "reversals": reversed_steps,
    }


def model_run(work, parameters, tag="model"):
    """One run of the model, compiled once a work folder, with its own log;
    its printed figures, every one that the run must print checked."""
    executable = os.path.join(work, "model.vvp")
    if not os.path.exists(executable):
        subprocess.run(["iverilog", "-g2012", "-o", executable, os.path.join(ROOT, "model/pastel_model.sv")], check=True)
    arguments = [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", executable] + arguments, capture_output=True, text=True)
    log = f"{tag}.log"
    open(os.path.join(work, log), "w").write(" ".join(["vvp", "-n", executable] + arguments) + "\n"
                                             + result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"model run failed, see {log}")
    printed = {}
    for line in result.stdout.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            printed[words[0]] = float(words[2])
    required = ["mu_model", "mu_balance", "mu_balance_pair0", "mu_balance_pair1", "mu_balance_pair2", "charge_ref1", "charge_ref2", "current_peak", "slope_per_k",
                "alpha_multiple", "offset_mu", "offset_k", "conductance_baseband"]
    if not parameters.get("fast"):
        required += ["mu_model_window", "swing_model"]
    if parameters.get("half_length"):
        required += ["code_first", "mu_code_first", "mu_plain_first", "conversions"]
    if parameters.get("half_length") and parameters.get("chop"):
        required += ["offset_mu_chopped", "offset_k_chopped"]
    for name in required:
        if name not in printed:
            raise MeasureError(f"the model printed no {name}, see {log}")
    return printed


def model_parameters(values, blocks, gains, circuit):
    return {
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "clock_period": CLOCK,
        "r_series": blocks["r_total"],
        "r_output": blocks["r_total"],
        "alpha": blocks["alpha"],
        "alpha_square": blocks["alpha_square"],
        "r_vcm": blocks["r_vcm"],
        "offset_first": blocks["offset_first"],
        "gain_first": gains["gain_first"],
        "gain_second": gains["gain_second"],
        "offset_comparator": gains["offset_comparator"],
        "c_series": blocks["c_series"],
        "c_parallel": blocks["c_parallel"],
        "c_section": values["c_section"],
        "c_end": values["c_end"],
        "c_node_x": values["c_node_x"],
        "c_node_out": values["c_node_out"],
        "r_drive": blocks["r_drive"],
        # r_input is read at the bridge side of the switches, so it holds them
        "r_switch": 0.0,
        "r_input": blocks["r_input"],
        "skew_drive": circuit["skew_drive"],
        "skew_dem": circuit["skew_dem"],
        "c_int": blocks["c_int"],
        "r_2": blocks["r_2"],
        "c_2": blocks["c_2"],
        "r_ff": blocks["r_ff"],
        "sections": values["sections"],
        "decisions": MODEL_DECISIONS,
        "warmup": WARMUP,
        "window_first": WARMUP + 1,
    }


def product_setting(pair):
    """The model in the product's mode: chopped conversions of the RTL's own N and R."""
    return {"half_length": rtl.parameter(LOGIC_TOP, "HalfPeriods"),
            "reset_periods": rtl.parameter(LOGIC_TOP, "ResetPeriods"), "chop": 1, "pair": pair}


def choose_pair(work, parameters):
    """The reference pair that a die is given at test: the one whose mean at
    the trim temperature, with this corner's block runs, lies nearest 0.5."""
    printed = model_run(work, dict(parameters, delta_temperature=TRIM_TEMPERATURE - parameters["temperature"],
                                   decisions=64, fast=1), "model_pairs")
    means = {pair: printed[f"mu_balance_pair{pair}"] for pair in PAIRS}
    return nearest_middle(means), means


def nearest_middle(means):
    """The pair whose mean lies nearest 0.5; of two as near, the lower number."""
    if not means:
        raise MeasureError("no reference pair to choose from")
    return min(sorted(means), key=lambda pair: abs(means[pair] - 0.5))


class Setup:
    """The block runs at this corner that give the model its parameters, and the reference pair."""

    def __init__(self, work):
        self.work = work
        self.header = os.environ["SIGNOFF_HEADER"]
        self.cells = os.environ["SIGNOFF_NETLIST"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])

        # the simulated core: extracted with its bodies, or the schematic with the same bodies
        cells_text = open(self.cells).read()
        self.core = Core(is_flat(cells_text))
        self.simulated = includes(self.header, self.cells, schematic=not self.core.flat)
        core_text = cells_text if self.core.flat else open(CORE_BODY).read()
        self.values = bridge_values(core_text, self.core)
        self.blocks = block_runs(work, "simulated", self.simulated, self.values, loop_elements(core_text, self.core),
                                 self.temp, self.core)
        self.gains = gain_runs(work, includes(self.header, self.cells, schematic=True))

        # the first OTA's offset: the virtual grounds' mean less what the
        # integrator's mean state puts there through the OTA's gain
        self.blocks["offset_first"] = self.blocks["virtual_mean"] - self.blocks["state_mean"] / self.gains["gain_first"]
        self.unmeasured = model_parameters(self.values, self.blocks, self.gains, {"skew_drive": 0.0, "skew_dem": 0.0})
        self.pair, self.pair_means = choose_pair(work, self.unmeasured)

    def product_model(self):
        """The model in the product's mode with no transistor run behind it, so
        no measured skew, and the offset from the block run."""
        return model_run(self.work, dict(self.unmeasured, **product_setting(self.pair)))


def main():
    work = os.environ["SIGNOFF_DIR"]
    setup = Setup(work)
    header, cells, temp, core = setup.header, setup.cells, setup.temp, setup.core
    values, blocks, gains, simulated, pair = setup.values, setup.blocks, setup.gains, setup.simulated, setup.pair
    if "--model-only" in sys.argv:
        # the crossed corners' range
        model = setup.product_model()
        print(f"ib_ota1_ua = {blocks['reference_ua']:.4f}")
        print(f"pair = {pair}")
        for number in PAIRS:
            print(f"mean_trim_pair{number} = {setup.pair_means[number]:.6f}")
        print(f"mean_model = {model['mu_model']:.6f}")
        print(f"swing_model_mv = {model['swing_model'] * 1e3:.1f}")
        print(f"bridge_peak_ua = {blocks['current_peak'] * 1e6:.3f}")
        return
    if "--offsets" in sys.argv:
        # offsets before trim from the block runs alone, for a spread of samples
        stream = model_run(work, dict(setup.unmeasured, pair=pair, sweep=0, fast=1), "model_stream")
        product = model_run(work, dict(setup.unmeasured, **product_setting(pair), fast=1), "model_product")
        print(f"ib_ota1_ua = {blocks['reference_ua']:.4f}")
        print(f"pair = {pair}")
        print(f"offset_first_uv = {blocks['offset_first'] * 1e6:.2f}")
        print(f"offset_comparator_mv = {gains['offset_comparator'] * 1e3:.3f}")
        print(f"offset_mu = {stream['offset_mu']:.6f}")
        print(f"offset_k = {stream['offset_k']:.4f}")
        print(f"offset_mu_chopped = {product['offset_mu_chopped']:.6f}")
        print(f"offset_k_chopped = {product['offset_k_chopped']:.4f}")
        return
    run = Conversion(chopped="--unchopped" not in sys.argv, pair=pair)
    circuit = circuit_run(work, simulated, core, run)

    # the offset again in the run itself, so that a mismatch sample's own draw
    # is the one that counts; in a chopped run, as the part of the virtual
    # grounds' mean that does not change sign with the drive
    if run.chopped:
        blocks["offset_first"] = conversion.chopped_offset(
            [(half, pattern, virtual - state / gains["gain_first"]) for half, pattern, virtual, state in circuit["periods"]])
    else:
        blocks["offset_first"] = circuit["virtual_mean"] - circuit["state_mean"] / gains["gain_first"]
    parameters = dict(model_parameters(values, blocks, gains, circuit), pair=pair)

    # a mismatch sample needs only its mean; the temperature sweep is a corner
    # figure, and the layout's and the bodies' shifts are read at tt
    sample = is_sample(header)
    stream = model_run(work, dict(parameters, sweep=0 if sample else 1, fast=int(sample and run.chopped)),
                       "model_stream")
    shifts = not sample and os.environ["SIGNOFF_CORNER"] == "tt"

    # the model on the transistors' own sequence: one chopped conversion from
    # reset at the test setting, then more of them for the long record; or the
    # stream's long record where the run is the unchopped stream
    if run.chopped:
        model = model_run(work, dict(parameters, half_length=run.half_length, reset_periods=run.reset_periods,
                                     chop=1, decisions=CONVERSIONS * 2 * run.half_length), "model")
        mean_model = model["mu_code_first"]
        product = model_run(work, dict(parameters, **product_setting(pair), fast=1), "model_product")
    else:
        model = stream
        mean_model = stream["mu_model"]

    # the schematic core's block runs, for the difference that the layout makes
    if core.flat and shifts:
        schematic_core = Core(False)
        schematic_text = open(CORE_BODY).read()
        schematic_values = bridge_values(schematic_text, schematic_core)
        schematic_blocks = block_runs(work, "schematic", includes(header, cells, schematic=True), schematic_values,
                                      loop_elements(schematic_text, schematic_core), temp, schematic_core)
        schematic_blocks["offset_first"] = blocks["offset_first"]
        model_schematic = model_run(work, dict(model_parameters(schematic_values, schematic_blocks, gains, circuit),
                                               pair=pair), "model_schematic")
    else:
        model_schematic = stream

    # the same bridge without the poly's body capacitance; node x keeps the
    # series capacitor's bottom plate, which is what it carries beyond a body end
    bare = dict(parameters, c_section=0.0, c_end=0.0, c_node_out=0.0,
                c_node_x=values["c_node_x"] - values["c_end"])
    model_bare = model_run(work, bare, "model_no_body") if shifts else stream

    print(f"core_extracted = {int(core.flat)}")
    print(f"chopped = {int(run.chopped)}")
    print(f"half_length = {run.half_length}")
    print(f"reset_periods = {run.reset_periods}")
    print(f"pair = {pair}")
    print(f"ib_ota1_ua = {circuit['reference_ua']:.4f}")
    print(f"r_kohm = {blocks['r_total'] / 1e3:.4f}")
    print(f"alpha_ppm = {blocks['alpha'] * 1e6:.1f}")
    print(f"c_series_pf = {blocks['c_series'] * 1e12:.4f}")
    print(f"c_parallel_pf = {blocks['c_parallel'] * 1e12:.4f}")
    print(f"c_section_ff = {values['c_section'] * 1e15:.2f}")
    print(f"c_node_x_ff = {values['c_node_x'] * 1e15:.2f}")
    print(f"c_int_pf = {blocks['c_int'] * 1e12:.3f}")
    print(f"r_input_ohm = {blocks['r_input']:.1f}")
    print(f"r_switch_ohm = {blocks['r_switch']:.1f}")
    print(f"x_input_ohm = {blocks['x_input']:.1f}")
    print(f"r_drive_ohm = {blocks['r_drive']:.1f}")
    print(f"skew_drive_ns = {circuit['skew_drive'] * 1e9:.3f}")
    print(f"skew_dem_ns = {circuit['skew_dem'] * 1e9:.3f}")
    print(f"bridge_peak_ua = {blocks['current_peak'] * 1e6:.3f}")
    print(f"model_peak_ua = {stream['current_peak'] * 1e6:.3f}")
    print(f"decisions = {circuit['decisions']}")
    if run.chopped:
        print(f"code_transistor = {circuit['code']}")
        print(f"code_model = {model['code_first']:.0f}")
        print(f"mean_plain_transistor = {circuit['mean_plain']:.6f}")
        print(f"mean_plain_model = {model['mu_plain_first']:.6f}")
        print(f"mean_model_conversions = {model['mu_model']:.6f}")
        print(f"mean_model_product = {product['mu_model']:.6f}")
    print(f"mean_transistor = {circuit['mean']:.6f}")
    print(f"mean_model = {mean_model:.6f}")
    print(f"mean_error = {circuit['mean'] - mean_model:.6f}")
    print(f"mean_model_stream = {stream['mu_model']:.6f}")
    if shifts:
        print(f"mean_model_schematic = {model_schematic['mu_model']:.6f}")
        print(f"layout_shift = {stream['mu_model'] - model_schematic['mu_model']:.6f}")
        print(f"mean_model_no_body = {model_bare['mu_model']:.6f}")
        print(f"body_shift = {stream['mu_model'] - model_bare['mu_model']:.6f}")
    print(f"swing_peak_mv = {circuit['swing'] * 1e3:.1f}")
    print(f"output_cm_v = {circuit['output_cm']:.4f}")
    print(f"swing_model_mv = {model['swing_model'] * 1e3:.1f}")
    print(f"cpu_per_decision_s = {circuit['cpu_per_decision']:.3f}")
    print(f"time_reversals = {len(circuit['reversals'])}")
    print(f"time_reversal_max_ns = {max(circuit['reversals'], default=0.0) * 1e9:.3f}")
    print(f"alpha_square_ppm = {blocks['alpha_square'] * 1e6:.4f}")
    print(f"gain_first = {gains['gain_first']:.1f}")
    print(f"gain_second = {gains['gain_second']:.1f}")
    print(f"offset_first_uv = {blocks['offset_first'] * 1e6:.2f}")
    print(f"offset_comparator_mv = {gains['offset_comparator'] * 1e3:.3f}")
    print(f"slope_per_k = {stream['slope_per_k']:.4e}")
    print(f"alpha_multiple = {stream['alpha_multiple']:.4f}")
    print(f"offset_mu = {stream['offset_mu']:.6f}")
    print(f"offset_k = {stream['offset_k']:.4f}")
    if run.chopped:
        print(f"offset_mu_chopped = {product['offset_mu_chopped']:.6f}")
        print(f"offset_k_chopped = {product['offset_k_chopped']:.4f}")
    print(f"conductance_baseband_us = {stream['conductance_baseband'] * 1e6:.4f}")
    for name in sorted(stream):
        if name.startswith(("mu_at_", "slope_at_", "multiple_at_")):
            print(f"{name} = {stream[name]:.6g}")


if __name__ == "__main__":
    figures.run(main, "modulator bench", (subprocess.CalledProcessError,))
