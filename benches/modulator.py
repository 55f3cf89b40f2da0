#!/usr/bin/env python3
"""Whole-circuit conversion against the model at one corner.

Runs the block simulations that give the model its parameters, the whole
circuit with the conversion control through d_cosim, and the model; prints the
transistor and model means over the counted window and their difference.
"""

import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import blockfit, figures, netlist, waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CLOCK = 125e-9
PERIOD = 16 * CLOCK
RESET = 2e-6
WARMUP = 8
COUNTED = 128
DECISIONS = WARMUP + COUNTED + 1
MODEL_DECISIONS = 16384
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the schematic core with the poly bodies that the layout gives it
CORE_BODY = os.path.join(ROOT, "build/core/core_body.spice")

# the first OTA's reference, read in the bias because the extracted core renumbers its devices
REFERENCE = "@m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[id]"


def ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if result.returncode != 0 or "Fatal" in text or "simulation(s) aborted" in text or "Error" in text:
        raise MeasureError(f"ngspice failed, see {log_path}")
    return text


def includes(header, cells, schematic):
    """The deck's includes; a schematic core comes first with its poly bodies,
    because ngspice keeps the first of two equal subcircuits."""
    return "\n".join([
        f".include {header}",
        f".include {CORE_BODY}" if schematic else "",
        f".include {cells}",
        f".include {ROOT}/spice/integrator2.spice",
        f".include {ROOT}/spice/pastel_bridge.spice",
        f".include {os.path.join(os.environ['PDK_ROOT'], STDCELLS)}",
    ])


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
.control
set wr_singlescale
save all {REFERENCE}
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
tran 1n {16 * PERIOD} 0 2n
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
    resistor loads either output at DC."""
    cycles = 48
    deck = f"""* gains and threshold for the model
{deck_includes}
vdd vdd 0 {{vdd}}
xbias ib_ota1 ib_ota2 ib_comp vcm vdd 0 bias
vstep step 0 0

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

* comparator about the second OTA's output common mode, -15 to 15 mV over {cycles}
* decisions, wide enough for a mismatch sample's own offset
vramp ramp 0 pwl(0 -15m 1u -15m {cycles + 1}u 15m)
bcp cip 0 v=(v(o2p)+v(o2n))/2+v(ramp)/2
bcn cin 0 v=(v(o2p)+v(o2n))/2-v(ramp)/2
rcp cip cp 10k
rcn cin cn 10k
veval eval_src 0 pulse(0 {{vdd}} 1.1u 0.2n 0.2n 250n 1u)
reval eval_src eval 100
xcomp cp cn eval compp compn ib_comp vdd 0 comparator
.control
set wr_singlescale
save all @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
dc vstep -0.01 0.01 0.02
let reference = @m.xbias.xm9.msky130_fd_pr__nfet_01v8[id][0]
echo "reference = $&reference"
let out1 = v(o1p) - v(o1n)
let in1 = v(a1p) - v(a1n)
let out2 = v(o2p) - v(o2n)
let in2 = v(a2p) - v(a2n)
let out1_low = out1[0]
let out1_high = out1[1]
let in1_low = in1[0]
let in1_high = in1[1]
let out2_low = out2[0]
let out2_high = out2[1]
let in2_low = in2[0]
let in2_high = in2[1]
echo "out1 = $&out1_low $&out1_high"
echo "in1 = $&in1_low $&in1_high"
echo "out2 = $&out2_low $&out2_high"
echo "in2 = $&in2_low $&in2_high"
save v(ramp) v(eval) v(compp) v(compn)
tran 2n {cycles + 2}u 0 5n
wrdata {work}/threshold.txt v(ramp) v(eval) v(compp) v(compn)
.endc
.end
"""
    path = os.path.join(work, "gains.sp")
    open(path, "w").write(deck)
    text = ngspice(path, os.path.join(work, "gains.log"))

    def pair(name):
        for line in text.split("\n"):
            words = line.split()
            if len(words) == 4 and words[0] == name and words[1] == "=":
                return [float(words[2]), float(words[3])]
        raise MeasureError(f"no {name} printed")

    figures.check_bias(figures.read_figure(text, "reference") * 1e6)
    gain_first = blockfit.gain(pair("out1"), pair("in1"))
    gain_second = blockfit.gain(pair("out2"), pair("in2"))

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


def circuit_run(work, deck_includes, core):
    stop = RESET + (DECISIONS + 1) * PERIOD
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    drive_net, dem_net = core.net("xbridge.dp"), core.net("xint1.xdemod.dem_d")
    vgp_net, vgn_net = core.net("xint1.vgp"), core.net("xint1.vgn")
    deck = f"""* whole circuit, conversion control through d_cosim
{deck_includes}
vdd vdd 0 {{vdd}}

* bench clock through a kit inverter, reset released after 1 us
vclk clk_src 0 pulse(0 {{vdd}} 0 0.2n 0.2n {CLOCK / 2 - 0.2e-9} {CLOCK})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
vrst rst_src 0 pwl(0 0 1u 0 1.0002u {{vdd}})

aadc [clk rst_src compp compn] [d_clk d_rst d_compp d_compn] adc_model
.model adc_model adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
actl [d_clk d_rst d_compp d_compn] [d_drive d_dem d_eval d_reset d_bs d_strobe] control_model
* clock to output of a kit flop, about 0.3 ns, in place of the 1 ns default
.model control_model d_cosim simulation="ivlng" sim_args=["{work}/control.vvp"] delay=0.3n
adac [d_drive d_dem d_eval d_reset d_bs d_strobe] [drive_l dem_l eval_l reset_l bs strobe] dac_model
.model dac_model dac_bridge out_low=0 out_high={{vdd}} t_rise=0.1n t_fall=0.1n

* kit buffers into the analog cells
xbd drive_l 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbm dem_l 0 0 vdd vdd dem sky130_fd_sc_hd__buf_2
xbe eval_l 0 0 vdd vdd eval sky130_fd_sc_hd__buf_2
xbr reset_l 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
xdut drive dem eval reset compp compn vdd 0 pastel_bridge
.control
set wr_singlescale
save v(bs) v(strobe) v(xdut.out1p) v(xdut.out1n) v(xdut.vcm) v(clk) v({drive_net}) v({dem_net}) v({vgp_net}) v({vgn_net}) {REFERENCE}
tran 2n {stop} 0 5n
meas tran reference_start find {REFERENCE} at=1.5u
meas tran tclk when v(clk)={half} rise=1 td=100u
meas tran tdrive when v({drive_net})={half} rise=1 td=100u
meas tran tdem when v({dem_net})={half} rise=1 td=100u
meas tran tdemf when v({dem_net})={half} fall=1 td=100u
linearize v(bs) v(strobe) v(xdut.out1p) v(xdut.out1n) v(xdut.vcm) v({vgp_net}) v({vgn_net})
wrdata {work}/circuit.txt v(bs) v(strobe) v(xdut.out1p) v(xdut.out1n) v(xdut.vcm) v({vgp_net}) v({vgn_net})
.endc
.end
"""
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(work, "control.vvp"), os.path.join(ROOT, "rtl/control.sv")], check=True)
    path = os.path.join(work, "circuit.sp")
    open(path, "w").write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = ngspice(path, os.path.join(work, "circuit.log"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    reference_ua = figures.read_figure(text, "reference_start") * 1e6
    figures.check_bias(reference_ua)
    tclk = figures.read_figure(text, "tclk")

    # delays from the control's clock edge to the bridge drive and the switch gates
    skew_drive = (figures.read_figure(text, "tdrive") - tclk) % CLOCK
    skew_dem = (figures.read_figure(text, "tdem") - tclk) % CLOCK
    skew_dem_fall = (figures.read_figure(text, "tdemf") - tclk) % CLOCK

    names = ["bs", "strobe", "out1p", "out1n", "vcm", "vgp", "vgn"]
    data = waveform.read_wrdata(os.path.join(work, "circuit.txt"), names)
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = waveform.decisions(data["strobe"], data["bs"], vdd / 2, CLOCK / 2)
    mean = waveform.window_mean(bits, WARMUP + 1, COUNTED)
    window_start = RESET + WARMUP * PERIOD
    # each side's swing about the outputs' own common mode, which the first OTA
    # holds apart from vcm
    times, high, low = data["out1p"][0], data["out1p"][1], data["out1n"][1]
    half = (times, [(p - n) / 2 for p, n in zip(high, low)])
    swing = waveform.peak_deviation(half, 0.0, window_start, times[-1])
    common = [(p + n) / 2 for p, n in zip(high, low)]
    output_cm = sum(common) / len(common)

    # the virtual grounds' and the first integrator's mean differences over the
    # counted window, whole periods, for the first OTA's offset
    window_stop = window_start + COUNTED * PERIOD
    state = waveform.average((times, [p - n for p, n in zip(high, low)]), window_start, window_stop)
    virtual = waveform.average((times, [p - n for p, n in zip(data["vgp"][1], data["vgn"][1])]),
                               window_start, window_stop)
    return {
        "state_mean": state,
        "virtual_mean": virtual,
        "reference_ua": reference_ua,
        "mean": mean,
        "swing": swing,
        "output_cm": output_cm,
        "skew_drive": skew_drive,
        "skew_dem": (skew_dem + skew_dem_fall) / 2,
        "decisions": len(bits),
        "cpu_per_decision": cpu / DECISIONS,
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
    required = ["mu_model", "mu_balance", "charge_ref1", "charge_ref2", "current_peak", "slope_per_k",
                "alpha_multiple", "offset_mu", "offset_k", "conductance_baseband"]
    if not parameters.get("fast"):
        required += ["mu_model_window", "swing_model"]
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


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    # the simulated core: extracted with its bodies, or the schematic with the same bodies
    cells_text = open(cells).read()
    core = Core(is_flat(cells_text))
    simulated = includes(header, cells, schematic=not core.flat)
    core_text = cells_text if core.flat else open(CORE_BODY).read()
    values = bridge_values(core_text, core)
    blocks = block_runs(work, "simulated", simulated, values, loop_elements(core_text, core), temp, core)
    gains = gain_runs(work, includes(header, cells, schematic=True))

    # the first OTA's offset: the virtual grounds' mean less what the
    # integrator's mean state puts there through the OTA's gain
    blocks["offset_first"] = blocks["virtual_mean"] - blocks["state_mean"] / gains["gain_first"]
    if "--model-only" in sys.argv:
        # the crossed corners' range: no transistor run, so no measured skew,
        # and the offset from the block run
        parameters = model_parameters(values, blocks, gains, {"skew_drive": 0.0, "skew_dem": 0.0})
        model = model_run(work, parameters)
        print(f"ib_ota1_ua = {blocks['reference_ua']:.4f}")
        print(f"mean_model = {model['mu_model']:.6f}")
        print(f"swing_model_mv = {model['swing_model'] * 1e3:.1f}")
        print(f"bridge_peak_ua = {blocks['current_peak'] * 1e6:.3f}")
        return
    circuit = circuit_run(work, simulated, core)

    # the offset again in the run itself, so that a mismatch sample's own draw
    # is the one that counts
    blocks["offset_first"] = circuit["virtual_mean"] - circuit["state_mean"] / gains["gain_first"]
    parameters = model_parameters(values, blocks, gains, circuit)
    # a mismatch sample needs only its mean; the temperature sweep is a corner
    # figure, and the layout's and the bodies' shifts are read at tt
    sample = is_sample(header)
    model = model_run(work, dict(parameters, sweep=0 if sample else 1))
    shifts = not sample and os.environ["SIGNOFF_CORNER"] == "tt"

    # the schematic core's block runs, for the difference that the layout makes
    if core.flat and shifts:
        schematic_core = Core(False)
        schematic_text = open(CORE_BODY).read()
        schematic_values = bridge_values(schematic_text, schematic_core)
        schematic_blocks = block_runs(work, "schematic", includes(header, cells, schematic=True), schematic_values,
                                      loop_elements(schematic_text, schematic_core), temp, schematic_core)
        schematic_blocks["offset_first"] = blocks["offset_first"]
        model_schematic = model_run(work, model_parameters(schematic_values, schematic_blocks, gains, circuit),
                                    "model_schematic")
    else:
        model_schematic = model

    # the same bridge without the poly's body capacitance; node x keeps the
    # series capacitor's bottom plate, which is what it carries beyond a body end
    bare = dict(parameters, c_section=0.0, c_end=0.0, c_node_out=0.0,
                c_node_x=values["c_node_x"] - values["c_end"])
    model_bare = model_run(work, bare, "model_no_body") if shifts else model

    print(f"core_extracted = {int(core.flat)}")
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
    print(f"model_peak_ua = {model['current_peak'] * 1e6:.3f}")
    print(f"mean_transistor = {circuit['mean']:.6f}")
    print(f"mean_model = {model['mu_model']:.6f}")
    print(f"mean_error = {circuit['mean'] - model['mu_model']:.6f}")
    if shifts:
        print(f"mean_model_schematic = {model_schematic['mu_model']:.6f}")
        print(f"layout_shift = {model['mu_model'] - model_schematic['mu_model']:.6f}")
        print(f"mean_model_no_body = {model_bare['mu_model']:.6f}")
        print(f"body_shift = {model['mu_model'] - model_bare['mu_model']:.6f}")
    print(f"swing_peak_mv = {circuit['swing'] * 1e3:.1f}")
    print(f"output_cm_v = {circuit['output_cm']:.4f}")
    print(f"swing_model_mv = {model['swing_model'] * 1e3:.1f}")
    print(f"cpu_per_decision_s = {circuit['cpu_per_decision']:.3f}")
    print(f"alpha_square_ppm = {blocks['alpha_square'] * 1e6:.4f}")
    print(f"gain_first = {gains['gain_first']:.1f}")
    print(f"gain_second = {gains['gain_second']:.1f}")
    print(f"offset_first_uv = {blocks['offset_first'] * 1e6:.2f}")
    print(f"offset_comparator_mv = {gains['offset_comparator'] * 1e3:.3f}")
    print(f"slope_per_k = {model['slope_per_k']:.4e}")
    print(f"alpha_multiple = {model['alpha_multiple']:.4f}")
    print(f"offset_mu = {model['offset_mu']:.6f}")
    print(f"offset_k = {model['offset_k']:.4f}")
    print(f"conductance_baseband_us = {model['conductance_baseband'] * 1e6:.4f}")
    for name in sorted(model):
        if name.startswith(("mu_at_", "slope_at_", "multiple_at_")):
            print(f"{name} = {model[name]:.6g}")


if __name__ == "__main__":
    figures.run(main, "modulator bench", (subprocess.CalledProcessError,))
