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

from measure import figures, netlist, waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CLOCK = 125e-9
PERIOD = 16 * CLOCK
RESET = 2e-6
WARMUP = 32
COUNTED = 128
DECISIONS = WARMUP + COUNTED + 1
MODEL_DECISIONS = 16384
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TAIL = "@m.xdut.xcore.xint1.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[id]"


def ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if result.returncode != 0 or "Fatal" in text or "simulation(s) aborted" in text or "Error" in text:
        raise MeasureError(f"ngspice failed, see {log_path}")
    return text


def includes(header, cells):
    return "\n".join([
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/core.spice",
        f".include {ROOT}/spice/integrator2.spice",
        f".include {ROOT}/spice/pastel_bridge.spice",
        f".include {os.path.join(os.environ['PDK_ROOT'], STDCELLS)}",
    ])


def bridge_values(cells_text):
    """Sections, section values and node capacitances of the bridge as netlisted."""
    lines = netlist.subcircuit(cells_text, "wien_bridge")
    resistors = [line for line in lines if "res_generic_po" in line.lower()]
    caps = [line for line in lines if "cap_mim_m3_1" in line.lower()]
    if len(resistors) % 4 or len(caps) != 4:
        raise MeasureError("wien_bridge is not four equal resistors and four capacitors")
    return {
        "sections": len(resistors) // 4,
        "resistor": resistors[0].split(None, 3)[3],
        "capacitor": caps[0].split(None, 3)[3],
        "c_section": netlist.node_capacitance(lines, "sp2"),
        "c_end": netlist.node_capacitance(lines, "ap"),
        "c_node_x": netlist.node_capacitance(lines, "xp"),
        "c_node_out": netlist.node_capacitance(lines, "outp"),
    }


def block_runs(work, header, cells, values, temp):
    """R, its temperature coefficient, C, and the core's virtual-ground impedance
    and drive resistance at signal level, at this corner."""
    sections = values["sections"]
    chain = "\n".join(f"xr{k} r{k} r{k + 1} {values['resistor']}" for k in range(sections))
    deck = f"""* block runs for the model
{includes(header, cells)}
vdd vdd 0 {{vdd}}
{chain}
ir 0 r0 1u
vground r{sections} 0 0
xc cp 0 {values['capacitor']}
vc cp 0 dc 0 ac 1

* the sensor at signal level: drive toggling, dem held high, eval and reset low
vdrive drive_src 0 pulse(0 {{vdd}} 0 0.2n 0.2n {PERIOD / 2 - 0.2e-9} {PERIOD})
xbd drive_src 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xdut drive vdd 0 0 compp compn vdd 0 pastel_bridge
.control
set wr_singlescale
op
let r_meas = v(r0) / 1u
echo "r_meas = $&r_meas"
option temp={temp + 1}
op
let r_plus = v(r0) / 1u
echo "r_plus = $&r_plus"
option temp={temp}
ac lin 1 500k 500k
let c_meas = imag(-i(vc)) / (2 * pi * 500k)
echo "c_meas = $&c_meas"
save v(xdut.xcore.xbridge.dp) v(xdut.xcore.xbridge.sp1) v(xdut.xcore.xbridge.op4) v(xdut.xcore.bp) v(xdut.xcore.xbridge.on4) v(xdut.xcore.bn) v(xdut.xcore.xint1.vgp) v(xdut.xcore.xint1.vgn) v(drive)
tran 1n {24 * PERIOD} 0 1n
wrdata {work}/core.txt v(xdut.xcore.xbridge.dp) v(xdut.xcore.xbridge.sp1) v(xdut.xcore.xbridge.op4) v(xdut.xcore.bp) v(xdut.xcore.xbridge.on4) v(xdut.xcore.bn) v(xdut.xcore.xint1.vgp) v(xdut.xcore.xint1.vgn) v(drive)
.endc
.end
"""
    path = os.path.join(work, "blocks.sp")
    open(path, "w").write(deck)
    text = ngspice(path, os.path.join(work, "blocks.log"))
    r_total = figures.read_figure(text, "r_meas")
    r_plus = figures.read_figure(text, "r_plus")
    c_meas = figures.read_figure(text, "c_meas")

    names = ["dp", "sp1", "op4", "outp", "on4", "outn", "vgp", "vgn", "drive"]
    data = waveform.read_wrdata(os.path.join(work, "core.txt"), names)
    r_section = r_total / sections
    times = data["op4"][0]
    current_p = (times, [(a - b) / r_section for a, b in zip(data["op4"][1], data["outp"][1])])
    current_n = (times, [(a - b) / r_section for a, b in zip(data["on4"][1], data["outn"][1])])
    difference = (times, [a - b for a, b in zip(current_p[1], current_n[1])])
    virtual = (times, [a - b for a, b in zip(data["vgp"][1], data["vgn"][1])])
    bridge_side = (times, [a - b for a, b in zip(data["outp"][1], data["outn"][1])])
    start = 16 * PERIOD
    f0 = 1 / PERIOD
    current = waveform.fundamental(difference, f0, start, 8)

    # the load that the bridge sees, switches included, at signal level
    impedance = waveform.fundamental(bridge_side, f0, start, 8) / current
    switch = impedance - waveform.fundamental(virtual, f0, start, 8) / current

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
        "r_total": r_total,
        "alpha": (r_plus - r_total) / r_total,
        "c": c_meas,
        "r_input": impedance.real,
        "x_input": impedance.imag,
        "r_switch": switch.real,
        "r_drive": r_drive,
        "current_peak": max(abs(v) for t, v in zip(*current_p) if t > start),
    }


def circuit_run(work, header, cells):
    stop = RESET + (DECISIONS + 1) * PERIOD
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    deck = f"""* whole circuit, conversion control through d_cosim
{includes(header, cells)}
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
save v(bs) v(strobe) v(xdut.out1p) v(xdut.out1n) v(xdut.vcm) v(clk) v(xdut.xcore.xbridge.dp) v(xdut.xcore.xint1.xdemod.dem_d) {TAIL}
tran 2n {stop} 0 5n
let tail = abs({TAIL})
meas tran tail_start find tail at=1.5u
meas tran tclk when v(clk)={half} rise=1 td=100u
meas tran tdrive when v(xdut.xcore.xbridge.dp)={half} rise=1 td=100u
meas tran tdem when v(xdut.xcore.xint1.xdemod.dem_d)={half} rise=1 td=100u
meas tran tdemf when v(xdut.xcore.xint1.xdemod.dem_d)={half} fall=1 td=100u
linearize v(bs) v(strobe) v(xdut.out1p) v(xdut.out1n) v(xdut.vcm)
wrdata {work}/circuit.txt v(bs) v(strobe) v(xdut.out1p) v(xdut.out1n) v(xdut.vcm)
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
    tail_ua = figures.read_figure(text, "tail_start") * 1e6
    figures.check_tail(tail_ua)
    tclk = figures.read_figure(text, "tclk")

    # delays from the control's clock edge to the bridge drive and the switch gates
    skew_drive = (figures.read_figure(text, "tdrive") - tclk) % CLOCK
    skew_dem = (figures.read_figure(text, "tdem") - tclk) % CLOCK
    skew_dem_fall = (figures.read_figure(text, "tdemf") - tclk) % CLOCK

    names = ["bs", "strobe", "out1p", "out1n", "vcm"]
    data = waveform.read_wrdata(os.path.join(work, "circuit.txt"), names)
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = waveform.decisions(data["strobe"], data["bs"], vdd / 2, CLOCK / 2)
    mean = waveform.window_mean(bits, WARMUP + 1, COUNTED)
    window_start = RESET + WARMUP * PERIOD
    vcm = waveform.value_at(data["vcm"][0], data["vcm"][1], window_start)
    swing, _ = waveform.largest_deviation({side: data[side] for side in ("out1p", "out1n")}, vcm, window_start, data["out1p"][0][-1])
    return {
        "tail_ua": tail_ua,
        "mean": mean,
        "swing": swing,
        "skew_drive": skew_drive,
        "skew_dem": (skew_dem + skew_dem_fall) / 2,
        "decisions": len(bits),
        "cpu_per_decision": cpu / DECISIONS,
    }


def model_run(work, parameters):
    executable = os.path.join(work, "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", executable, os.path.join(ROOT, "model/pastel_model.sv")], check=True)
    arguments = [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", executable] + arguments, capture_output=True, text=True)
    open(os.path.join(work, "model.log"), "w").write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("model run failed, see model.log")
    return {name: figures.read_figure(result.stdout, name) for name in ("mu_model", "mu_model_window", "current_peak", "swing_model")}


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = bridge_values(open(cells).read())
    blocks = block_runs(work, header, cells, values, temp)
    circuit = circuit_run(work, header, cells)
    parameters = {
        "vdd": vdd,
        "clock_period": CLOCK,
        "r_series": blocks["r_total"],
        "r_output": blocks["r_total"],
        "alpha": blocks["alpha"],
        "c_series": blocks["c"],
        "c_parallel": blocks["c"],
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
        "sections": values["sections"],
        "decisions": MODEL_DECISIONS,
    }
    model = model_run(work, parameters)

    # the same bridge without the poly's body capacitance; node x keeps the
    # series capacitor's bottom plate, which is what it carries beyond a body end
    bare = dict(parameters, c_section=0.0, c_end=0.0, c_node_out=0.0,
                c_node_x=values["c_node_x"] - values["c_end"])
    model_bare = model_run(work, bare)

    print(f"tail_ua = {circuit['tail_ua']:.3f}")
    print(f"r_kohm = {blocks['r_total'] / 1e3:.4f}")
    print(f"alpha_ppm = {blocks['alpha'] * 1e6:.1f}")
    print(f"c_pf = {blocks['c'] * 1e12:.4f}")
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
    print(f"mean_model_no_body = {model_bare['mu_model']:.6f}")
    print(f"body_shift = {model['mu_model'] - model_bare['mu_model']:.6f}")
    print(f"swing_peak_mv = {circuit['swing'] * 1e3:.1f}")
    print(f"swing_model_mv = {model['swing_model'] * 1e3:.1f}")
    print(f"cpu_per_decision_s = {circuit['cpu_per_decision']:.3f}")


if __name__ == "__main__":
    figures.run(main, "modulator bench", (subprocess.CalledProcessError,))
