pastel-bridge
=============

pastel-bridge is a temperature-sensor IP for SKY130. A Wien bridge of n+ poly resistors and MIM
capacitors is driven by square waves at f0 = 500 kHz, and its phase, which follows the resistors'
temperature coefficient, is read by a phase-domain second-order delta-sigma modulator. The bitstream
mean follows die temperature. The targets are 5 mK rms in a 10 Hz bandwidth at no more than 120 uW
from 1.8 V, over 1.62 to 1.98 V and -20 to 85 C. The design is a port of A High-Resolution,
Resistor-Based Smart Temperature Sensor (Luo, Delft University of Technology, 2015), Chapters 3 and 4.

```
 clk 8 MHz ──► control (SystemVerilog) ──drive──► wien_bridge ──bp/bn──► demodulator ──► vgp/vgn
   rst_n ──►      │  ▲                                                                     │
                  │  └── compp/compn ◄── comparator ◄── integrator2 (Miller, Rff) ◄── core OTA, Cint, Rz
                  ├──dem (ref 67.5° or 112.5°, by bs) ──► demodulator
                  ├──eval ──► comparator
                  ├──reset ──► core, integrator2
                  └──bs, strobe ──► output
 bias (beta multiplier on the bridge's poly, start-up, vcm replica) ──► ib_ota1, ib_ota2, ib_comp, vcm
```

The first OTA's input pair is biased from a beta multiplier whose resistor is the bridge's own
res_generic_po, so its transconductance tracks 1/R and the bridge is loaded by a fixed fraction of R
at every corner. The zero-cancelling resistor Rz in series with Cint is drawn from the same poly.

The drawn core
--------------

The core (both half bridges with their drivers, the demodulator, the first OTA, Cint, Rz, the vcm
resistors and the reset switches) is drawn by one Magic Tcl script, `layout/core.tcl`, with the kit's
device generators and wires of its own. It is 588 x 615 um, 0.361 mm2 (`core.area_um2`), and passes
KLayout's and Magic's DRC and netgen's LVS in `signoff/core.toml`.

![The drawn core](doc/figures/core_layout.png)

The picture is made by `make picture` (`layout/picture.py`, KLayout) from the GDS that `make` builds.
The bridge's twenty poly sections stand in one row at the left, interleaved so that every resistor's
first moment sits on the centre, with dummies at both ends and in the middle, over a tap ring of their
own and away from the drivers at the bottom. The bridge capacitors form a Latin square and Cint a
mirrored array, each inside a ring of dummies. The OTA's devices are drawn finger by finger in
common-centroid rows with dummies at every row end. The placements and their reasons are in the note
on the drawn core's matched groups.

Neither the kit's model nor Magic's extraction gives the poly resistors a body capacitance, and
Magic counts metal 4 over metal 3 under each MIM top plate, which the capm plate shields. The
project's own extraction (`layout/extraction.py`, run by `make`) therefore adds each drawn resistor's
area and perimeter capacitance to substrate from the tech file's figures for plain poly, half at each
end, takes the double-counted overlap off each MIM's plates, and merges parallel fingers into one
instance with m and mult. signoff simulates that netlist wherever the core is instantiated, and the
schematic runs of the core's parts include the schematic with the same bodies.

Results
-------

The figures below come from one clean-clone run of `.ci/run` on 2026-12-20 (its `signoff run`
reports and the benches' logs). The whole-circuit rows, the stability rows, the power and the
start-up row simulate the extracted core with its poly bodies (the modulator bench prints
`core_extracted = 1`); signoff's own table labels every row of this kind of configuration "on the
schematic". The noise row is stated on the schematic and is run there, and the resolution is the
model's estimate from the schematic's .noise spectra. All three configurations end in SIGNOFF PASS.

| Row | Limit | Figure | Bench | From |
|---|---|---|---|---|
| decisions_tt: mean over 128 decisions, transistors minus model, tt | +-0.025 | +0.0055 | modulator | extracted core vs model |
| decisions: the same at every corner | +-0.04 | -0.0034 (ss_hot) to +0.0082 (ff_cold) | modulator | extracted core vs model |
| decisions_mismatch: three fixed-seed samples at tt | +-0.04 | -0.0024 to +0.0145 | modulator | extracted core vs model |
| readout_noise: readout over bridge thermal noise at 1 kHz | <= 1 | 0.601 | noise | schematic .noise |
| resolution in 10 Hz, sinc2 | <= 5 mK | 4.00 mK | resolution | model, schematic .noise |
| power at tt, 1.8 V, logic as kit cells | <= 120 uW | 108.1 uW | power | extracted core |
| pm_int1: first-integrator loop | >= 55 deg | 80.3 to 81.0 deg | stability_int1 | extracted core |
| pm_cm1: its common-mode loop | >= 45 deg | 52.0 (ff_cold) to 60.5 deg | stability_int1 | extracted core |
| pm_int2: second-integrator loop | >= 45 deg | 65.7 to 71.9 deg | stability_int2 | extracted core |
| pm_cm2: its common-mode loop | >= 45 deg | 87.7 to 92.1 deg | stability_int2 | extracted core |
| startup: bias settled after a 10 us ramp | <= 20 us | 0 us at every corner | startup | extracted core |
| logic_bench: failures of the closed loop with the model | 0 | 0 | logic | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | logic | RTL in Icarus |
| flow_routing: violations after the stock flow | 0 | 0 | flow | routed control |
| flow_slack: worst slack, slow and fast, 5 % derate | >= 0 ns | +0.089 ns | flow | routed control |

`signoff/core.toml` passes on the same run: DRC, LVS, the extraction, pm_int1 at the five corners
(the same figures as above) and the planted layout fault. The three planted faults of
`signoff/pastel_bridge.toml` (the start-up disconnected, the control's selection moved to a slot
where the references differ, and the first OTA's reference mirror drawn at a tiny area) are each
caught by their rows.

The stretch rows (2 mK, 60 uW) are printed and gate nothing: the resolution is 4.00 mK and the power
108.1 uW. The datasheet, `doc/datasheet.rst`, gives every row at every corner, the resolution by
source, the offsets before trim and the derivation of the phase slope.

| Corner | Mean, transistors | Model, extracted core | Peak bridge current | Peak swing | Output common mode |
|---|---|---|---|---|---|
| tt | 0.508 | 0.502 | 2.63 uA | 123 mV | 0.852 V |
| ss_cold | 0.734 | 0.734 | 1.96 uA | 93 mV | 0.768 V |
| ss_hot | 0.836 | 0.839 | 1.73 uA | 95 mV | 0.766 V |
| ff_cold | 0.164 | 0.156 | 3.82 uA | 211 mV | 0.937 V |
| ff_hot | 0.281 | 0.275 | 3.37 uA | 165 mV | 0.936 V |

The model takes its block runs at the same corner and runs 16 384 decisions. Besides the bridge's
values, the parasitics, the loading, the switch resistance and the skews, it takes the first and
second OTAs' DC gains (169 and 1708 at tt, in fixtures of the schematic OTAs), the first OTA's offset
as read in the whole-circuit run itself, and the comparator's threshold. The peak swing is each
side's excursion about the outputs' own common mode, over the counted decisions. The first OTA's
reference current runs from 1.49 (ss_cold) to 2.69 uA (ff_hot).

The layout moves the model's long-record mean at tt by +0.153 (`layout_shift`, the extracted core's
block runs against the schematic's with the same poly bodies). Most of it comes from the node between
each half bridge's series and parallel capacitor, which carries 320 fF in the extraction at tt
(`c_node_x_ff`), mostly the series capacitor's bottom plate and the tracks across the capacitor array,
against about 51 fF in the schematic (the note on the bridge capacitors re-centred for the drawn core
names that run). The bridge capacitors were re-centred to 1.85 pF with the layout in place, as the note on the bridge capacitors
re-centred for the drawn core explains.

The technique holds: over the five corners the first OTA's pair gives gm x R = 28.2 to 29.0 and
gm x Rz = 0.98 to 1.03 (bench `tracking`, schematic, in the clean-clone run's block benches), and over
the twelve crossed corners 27.4 to 29.9 and 0.95 to 1.06 (the runs outside CI that
`doc/crossed_corners.rst` describes), while the reference current moves from 1.49 to 2.69 uA.

The first OTA holds its own output common mode at 0.48 vdd, and every device keeps at least 68 mV over
its vdsat, with 69 mV or more to spare between the peak swing and the end of its range on each side, at
the corners that the rows of `signoff/crossed.toml` name (bench `ota1`, schematic with the poly bodies,
clean-clone run). The demodulator's switches stay below 0.131 % of R at all seventeen corners (bench
`demodulator`, schematic, clean-clone run). The crossings of transistor and
passive corners are in `doc/crossed_corners.rst`.

Known shortfalls, none of them a row of the specification:
- The model's mean spans 0.154 (ff_cold) to 0.839 (ss_hot) over the locked and crossed corners
  (bench `mean_range`, which has no transistor run and so no measured skews; the modulator bench gives
  0.156 at ff_cold), inside 0.15 to 0.85 with 0.004 to spare at the low end. References at 45 and 135
  degrees would widen the margin and lower the slope.
- The first OTA's loads run at about 0.55 of the pair's gm, against the plan's quarter, and their
  flicker noise is the largest line of the resolution (3.08 of 4.00 mK). The OTA's input noise, loads
  and pair together, is 518 nV/sqrt(Hz) at 1 Hz against the plan's 0.4 uV/sqrt(Hz) (resolution bench,
  `ota_pair_loads_1hz_nv`, schematic .noise).
- The first OTA's DC gain is only about 170, set by its 2 Mohm common-mode sense resistors on the
  outputs, so the first integrator leaks; the model carries the leak.
- The vcm replica in the bias keeps its tail 96 mV above vdsat at ss_low_hot_lv, 4 mV short of its own
  aim; the first OTA's tail keeps 117 mV there.
- The poly resistors get no flicker noise from the kit, and ngspice's .noise cannot see a clocked
  circuit's noise, as the specification states.

Rows that are not met are listed, with their reasons, in `signoff/pending`, which CI prints.

Sign-off
--------

The project needs `signoff`, the sign-off command installed on the machine, and is judged by it.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. The locked specification is `signoff/pastel_bridge.limits.toml`, included by the
configuration `signoff/pastel_bridge.toml`, which lists the drawn core and the leaf cells outside it,
the benches and the planted faults. `signoff/core.toml` includes the locked `signoff/core.limits.toml`
and judges the drawn core alone: DRC, LVS, its extraction and the first-integrator phase margin at the
five corners, with the planted layout fault. `signoff/crossed.toml` is the project's own: it holds the
cases that failed at the crossed corners as rows on the blocks' short benches.

Use
---

On a fresh machine of this kind, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make run` | netlists the leaf cells, synthesises the control logic, compiles the model, draws and extracts the core, then runs the whole circuit on the extracted core against the model at the typical corner |
| `make run-schematic` | the same run with the schematic core and its poly bodies |
| `make test` | the same build, then the tests of the measurement code, the extraction, the model and the netlist converter (installs pytest if it is missing) |
| `make plots` | the datasheet's curves from the bench outputs of the last `signoff run` of `signoff/pastel_bridge.toml` (needs matplotlib) |

CI runs `.ci/run`, which installs what it needs, builds everything, runs `signoff run` on every
configuration in `signoff/` side by side with the block benches and `make test`, and prints
`signoff/pending`.

Files
-----

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: wien_bridge, demodulator, ota_telescopic, ota_miller, comparator, bias |
| `spice/` | hand-written levels above them: core (the bridge and integrator1, the first integrator from the bridge outputs on), integrator2, pastel_bridge |
| `layout/` | the core's Magic Tcl script, the project's extraction and the picture script |
| `rtl/control.sv` | conversion control |
| `logic/` | the control's closed-loop and reset testbenches, its stock OpenROAD flow script and constraints, the Yosys script and the converter that makes it a transistor-level SPICE netlist of kit cells |
| `model/pastel_model.sv` | real-number model of the bridge and the loop |
| `benches/` | ngspice decks and the scripts that read them |
| `measure/` | readers and figure extraction used by the benches |
| `tests/` | tests of the measurement code, the extraction, the model and the converter; planted faults in `tests/faults/` |
| `doc/datasheet.rst` | the datasheet, with its curves in `doc/figures/` made by `doc/plots.py` |
| `doc/design_review.rst` | the findings of the design review and what covers each |
| `doc/crossed_corners.rst` | the blocks at the crossed corners |
| `doc/notes/` | design failures met on the way, with cause and fix |

Run time
--------

The whole-circuit run of the modulator bench (8 warm-up and 128 counted decisions after 2 us of reset)
on the extracted core takes 4.7 s of CPU a decision at tt when it runs alone, and 5.2 to 5.5 s
(`cpu_per_decision_s`) in the clean-clone CI run, where all eight runs share the machine with the
other configurations. With its block runs and model runs each of the eight took 18.0 to 19.9 minutes
there. The main configuration has a ninth job slot, so its resolution (about 5 minutes), power (about
5 minutes), flow and shorter benches run beside the whole-circuit runs, and the planted faults follow
them (2.8 minutes). The whole of `.ci/run` took 23.6 minutes on 8 cores, within the 30 minutes that CI
aims at. The layout's and the bodies' shifts are read at tt only, and the mismatch samples skip the
temperature sweep, to keep the whole-circuit runs short.

Tools
-----

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Yosys with read_slang, Magic, netgen, KLayout,
OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and matplotlib for `make plots`.
