#!/usr/bin/env python3
"""Total power at one corner: the running circuit with the conversion logic
through d_cosim, plus the logic's own supply current from its kit cells in a
run of their own, clocked alike and loaded by the same buffers.

The logic's four thousand kit transistors, each a subcircuit with its own
model bins, would make a run of the whole circuit seven times as long, and
the logic's current depends on the analog blocks only through the
comparator's decisions, which a stand-in of kit cells alternates here."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import modulator  # noqa: E402
from measure import figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

LOGIC_CELLS = os.path.join(ROOT, "build/logic/pastel_logic_cells.spice")
CLOCK = modulator.CLOCK
PERIOD = modulator.PERIOD
CODE_BITS = 23

# the analog blocks over four whole drive periods after the bridge has
# settled; the logic over two decision periods after its first reset period
ANALOG_WINDOW = (6e-6, 14e-6)
LOGIC_RELEASE = 0.2e-6
LOGIC_WINDOW = (LOGIC_RELEASE + 2.5e-6, LOGIC_RELEASE + 6.5e-6)

BUFFERS = """xbd drive_l 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbm dem_l 0 0 vdd vdd dem sky130_fd_sc_hd__buf_2
xbe eval_l 0 0 vdd vdd eval sky130_fd_sc_hd__buf_2
xbr reset_l 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2"""


def analog_deck(work, deck_includes):
    return f"""* running circuit, conversion logic through d_cosim
{deck_includes}
* KLU solves this circuit faster than the default sparse solver
.options klu
vdd vdd 0 {{vdd}}

* bench clock through a kit inverter, reset released after 1 us
vclk clk_src 0 pulse(0 {{vdd}} 0 0.2n 0.2n 62.3n 125n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
vrst rst_src 0 pwl(0 0 1u 0 1.0002u {{vdd}})

* chopped conversions on the default reference pair
vchop chop_src 0 {{vdd}}
vpair1 pair1_src 0 0
vpair0 pair0_src 0 {{vdd}}
aadc [clk rst_src chop_src pair1_src pair0_src compp compn] [d_clk d_rst d_chop d_pair1 d_pair0 d_compp d_compn] adc_model
.model adc_model adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
actl [d_clk d_rst d_chop d_pair1 d_pair0 d_compp d_compn] [d_drive d_dem d_eval d_reset d_bs d_strobe d_chl d_start d_valid {" ".join(f"d_code{k}" for k in reversed(range(CODE_BITS)))}] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["{work}/logic.vvp"] delay=0.3n
adac [d_drive d_dem d_eval d_reset] [drive_l dem_l eval_l reset_l] dac_model
.model dac_model dac_bridge out_low=0 out_high={{vdd}} t_rise=0.1n t_fall=0.1n
{BUFFERS}
xdut drive dem eval reset compp compn vdd 0 pastel_bridge
{figures.SENSE_COPY}
.control
save i(vdd) v(vdd) {modulator.REFERENCE_NODES}
tran 2n {ANALOG_WINDOW[1]:g} 0 5n
let reference_now = {modulator.REFERENCE}
meas tran reference find reference_now at=1.5u
meas tran supply find v(vdd) at=1.5u
meas tran current avg i(vdd) from={ANALOG_WINDOW[0]:g} to={ANALOG_WINDOW[1]:g}
.endc
.end
"""


def logic_deck(header, vdd):
    codes = " ".join(f"code{k}" for k in reversed(range(CODE_BITS)))
    return f"""* conversion logic as kit cells on a supply of its own
.include {header}
.include {LOGIC_CELLS}
.include {os.path.join(os.environ['PDK_ROOT'], modulator.STDCELLS)}
* KLU takes this run in half the time of the default sparse solver, for the
* same current within 0.02 % (tt, 2026-12-21)
.options klu
vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

vclk clk_src 0 pulse(0 {{vdd}} 0 0.2n 0.2n 62.3n 125n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
vrst rst_src 0 pwl(0 0 {LOGIC_RELEASE:g} 0 {LOGIC_RELEASE + 0.2e-9:g} {{vdd}})
xlogic clk rst_src vlogic 0 vlogic compp compn drive_l dem_l eval_l reset_l bs strobe chl start valid
+ {codes}
+ vlogic 0 pastel_logic_cells
{BUFFERS}

* comparator stand-in: both outputs high while eval is low, the decision
* turned over at every eval
xtoggle eval decided_b rst_src 0 0 vdd vdd decided decided_b sky130_fd_sc_hd__dfrbp_1
xcompp eval decided_b 0 0 vdd vdd compp sky130_fd_sc_hd__nand2_1
xcompn eval decided 0 0 vdd vdd compn sky130_fd_sc_hd__nand2_1
.control
save i(vlogic) v(vlogic) v(strobe) v(bs)
tran 2n {LOGIC_WINDOW[1]:g} 0 5n
meas tran current avg i(vlogic) from={LOGIC_WINDOW[0]:g} to={LOGIC_WINDOW[1]:g}
meas tran supply find v(vlogic) at={LOGIC_WINDOW[0]:g}
meas tran first when v(strobe)={vdd / 2:g} rise=1 td={LOGIC_WINDOW[0]:g}
meas tran second when v(strobe)={vdd / 2:g} rise=2 td={LOGIC_WINDOW[0]:g}
.endc
.end
"""


def total(analog_current, logic_current, supply):
    """Power in uW from the two supply currents, which ngspice reports as
    negative where a source delivers."""
    if analog_current >= 0 or logic_current >= 0 or supply <= 0:
        raise MeasureError(f"currents {analog_current}, {logic_current} A at {supply} V are not drawn from the supply")
    return -(analog_current + logic_current) * supply * 1e6


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    core = modulator.Core(modulator.is_flat(open(cells).read()))
    sources = [os.path.join(ROOT, source) for source in modulator.LOGIC_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(work, "logic.vvp"), "-s", "pastel_logic"] + sources,
                   check=True)

    analog_path = os.path.join(work, "analog.sp")
    open(analog_path, "w").write(analog_deck(work, modulator.includes(header, cells, schematic=not core.flat)))
    analog = modulator.ngspice(analog_path, os.path.join(work, "analog.log"))
    reference_ua = figures.read_figure(analog, "reference") * 1e6
    figures.check_bias(reference_ua)

    logic_path = os.path.join(work, "logic.sp")
    open(logic_path, "w").write(logic_deck(header, float(os.environ["SIGNOFF_VDD"])))
    logic = modulator.ngspice(logic_path, os.path.join(work, "logic.log"))
    first, second = figures.read_figure(logic, "first"), figures.read_figure(logic, "second")
    if not (first < LOGIC_WINDOW[0] + PERIOD and abs(second - first - PERIOD) < CLOCK and second < LOGIC_WINDOW[1]):
        raise MeasureError(f"the logic's strobes at {first:g} and {second:g} s are not one a period in its window")

    supply = figures.read_figure(analog, "supply")
    analog_current = figures.read_figure(analog, "current")
    logic_current = figures.read_figure(logic, "current")
    print(f"ib_ota1_ua = {reference_ua:.4f}")
    print(f"analog_uw = {-analog_current * supply * 1e6:.3f}")
    print(f"logic_uw = {-logic_current * supply * 1e6:.3f}")
    print(f"total_uw = {total(analog_current, logic_current, supply):.3f}")


if __name__ == "__main__":
    figures.run(main, "power bench", (subprocess.CalledProcessError,))
