pastel-bridge
=============

pastel-bridge is a temperature-sensor IP for SKY130. A Wien bridge of n+ poly resistors and MIM
capacitors is driven by square waves at f0 = 500 kHz, and its phase, which follows the resistors'
temperature coefficient, is read by a phase-domain second-order delta-sigma modulator. The first
integrator is chopped at the system level, and a decimator turns each conversion into one 23-bit code,
122 codes a second, whose mean follows die temperature. The targets are 5 mK rms in a 10 Hz bandwidth
at no more than 120 uW from 1.8 V, over 1.62 to 1.98 V and -20 to 85 C. The design is a port of A
High-Resolution, Resistor-Based Smart Temperature Sensor (Luo, Delft University of Technology, 2015),
Chapters 3 and 4.

```
 clk 8 MHz ──► control ──drive (xor chl)──► wien_bridge ──bp/bn──► demodulator ──► vgp/vgn
   rst_n ──►     │  ▲                                                                 │
 chop_en ──►     │  └── compp/compn ◄── comparator ◄── integrator2 (Miller, Rff) ◄── core OTA, Cint, Rz
    pair ──►     ├──dem (the pair's two references, by bs) ──► demodulator
                 ├──eval ──► comparator
                 ├──reset (rst_n, and at every half) ──► core, integrator2
                 └──bs, strobe, chl, start ──► decimator ──► code, valid
 bias (beta multiplier on the bridge's poly, start-up, vcm replica) ──► ib_ota1, ib_ota2, ib_comp, vcm
```

The first OTA's input pair is biased from a beta multiplier whose resistor is the bridge's own
res_generic_po, so its transconductance tracks 1/R and the bridge is loaded by a fixed fraction of R
at every corner. The zero-cancelling resistor Rz in series with Cint is drawn from the same poly.

Conversions
-----------

A conversion is two halves of 2048 drive periods, each begun with both integrators in reset. In the
second half the bridge drive and the comparator's decision are inverted together (Luo, Section 4.2.7),
so the first OTA's offset and flicker, which enter after the bridge, cancel in the sum of the halves
while the signal does not. The polarity changes inside the reset, so drive and dem never glitch. The
decimator weights decision n of each half by 2048 - n and adds both halves, and code / (2048 x 2049)
is the conversion's mean. valid marks, for one clock, a code from a whole conversion with chop_en and
pair unchanged. chop_en low keeps the framing and inverts nothing. pair selects one of three pairs of
reference phases 45 degrees apart, chosen once for a die at room temperature, which keeps the mean
0.03 or more inside the range over which the loop stays linear at every process corner. The ports,
timing and code are in the datasheet, `doc/datasheet.rst`.

The conversion logic is `rtl/pastel_logic.sv` (control and decimator). Its period counter, settings
and decimator run from kit clock gates enabled once a drive period, so 14 of its 78 flip-flops see the
8 MHz clock.

The drawn core
--------------

The core (both half bridges with their drivers, the demodulator, the first OTA, Cint, Rz, the vcm
resistors and the reset switches) is drawn by one Magic Tcl script, `layout/core.tcl`, with the kit's
device generators and wires of its own. It is 588 x 615 um, 0.361 mm2 (`core.area_um2`), and passes
KLayout's and Magic's DRC and netgen's LVS in `signoff/core.toml`. The first integrator's reset
switches are lvt devices (nfet W = 4 um, pfet W = 8 um), which leave at most 10.1 uV of a charged state
after the 3.5 us reset between halves (the note on the first integrator's reset).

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
reports and the benches' logs). The whole-circuit rows, the stability rows, the power, the start-up
and the reset rows simulate the extracted core with its poly bodies (the modulator bench prints
`core_extracted = 1`); signoff's own table labels every row of this kind of configuration "on the
schematic". The noise row is stated on the schematic and is run there, and the resolution is the
model's estimate from the schematic's .noise spectra. All three configurations end in SIGNOFF PASS.

| Row | Limit | Figure | Bench | From |
|---|---|---|---|---|
| decisions_tt: mean of one chopped conversion (2 x 64 decisions), transistors minus the model's on the same sequence, tt | +-0.025 | +0.0048 | modulator | extracted core vs model |
| decisions: the same at every corner | +-0.04 | +0.0007 (ss_hot) to +0.0053 (ss_cold) | modulator | extracted core vs model |
| decisions_mismatch: three fixed-seed samples at tt | +-0.04 | +0.0007 to +0.0060 | modulator | extracted core vs model |
| readout_noise: readout over bridge thermal noise at 1 kHz | <= 1 | 0.601 | noise | schematic .noise |
| resolution in 10 Hz, sinc2, chopped conversions (unchopped stream 4.00 mK) | <= 5 mK | 1.71 mK | resolution | model, schematic .noise |
| power at tt, 1.8 V, logic as kit cells | <= 120 uW | 109.3 uW | power | extracted core, logic cells |
| pm_int1: first-integrator loop | >= 55 deg | 80.3 to 81.0 deg | stability_int1 | extracted core |
| pm_cm1: its common-mode loop | >= 45 deg | 51.9 (ff_cold) to 60.5 deg | stability_int1 | extracted core |
| pm_int2: second-integrator loop | >= 45 deg | 65.7 to 71.9 deg | stability_int2 | extracted core |
| pm_cm2: its common-mode loop | >= 45 deg | 87.7 to 92.1 deg | stability_int2 | extracted core |
| startup: bias settled after a 10 us ramp | <= 20 us | 0 us at every corner | startup | extracted core |
| reset_residue: first integrator after one reset from beyond its peak swing | <= 20 uV | 2.0 (ff_cold) to 10.1 uV (ss_hot) | reset | extracted core |
| logic_bench: failures of the closed loop with the model | 0 | 0 | logic | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | logic | RTL in Icarus |
| flow_routing: violations after the stock flow | 0 | 0 | flow | routed logic |
| flow_slack: worst slack, slow and fast, 5 % derate | >= 0 ns | +0.148 ns | flow | routed logic |

reset_residue is a row of the project's own configuration; the others are locked. `signoff/core.toml`
passes on the same run: DRC, LVS, the extraction, pm_int1 at the five corners (the same figures as
above) and the planted layout fault. The four planted faults of `signoff/pastel_bridge.toml` are each
caught by their rows: the start-up disconnected, the control's selection moved to a slot where the
references differ, the decision left uninverted in the chopped half, and the first OTA's reference
mirror drawn at a tiny area.

The stretch rows are printed and gate nothing: the resolution of 1.71 mK meets its 2 mK, and the power
of 109.3 uW misses its 60 uW. The datasheet gives every row at every corner, the resolution by source
chopped and unchopped, the offsets before trim and the derivation of the phase slope.

| Corner | Pair | Mean, transistors | Model, same sequence | Peak bridge current | Peak swing, transistors / model | Output common mode |
|---|---|---|---|---|---|---|
| tt | 1 | 0.5106 | 0.5058 | 2.63 uA | 137 / 127 mV | 0.852 V |
| ss_cold | 2 | 0.2457 | 0.2404 | 1.96 uA | 79 / 76 mV | 0.768 V |
| ss_hot | 2 | 0.3529 | 0.3522 | 1.73 uA | 74 / 73 mV | 0.766 V |
| ff_cold | 0 | 0.6815 | 0.6769 | 3.82 uA | 192 / 160 mV | 0.937 V |
| ff_hot | 0 | 0.7774 | 0.7743 | 3.37 uA | 193 / 195 mV | 0.936 V |

Each whole-circuit run is one chopped conversion at the test setting of 64 decision periods a half,
from rst_n, with the conversion logic co-simulated through d_cosim. The means are the decoded codes,
the transistors' read from the decimator's own code bus and checked against their decisions. The model
runs the same conversion from reset with the pair, skews, gains, offsets and the bridge's values of the
same corner, and its first code is compared. The model's swing is the peak over its own 32 conversions.
The pair at each corner is the one the model's mean at 27 C puts nearest 0.5.

The layout moves the model's long-record mean at tt by +0.153 (`layout_shift`, the extracted core's
block runs against the schematic's with the same poly bodies). Most of it comes from the node between
each half bridge's series and parallel capacitor, which carries 320 fF in the extraction at tt
(`c_node_x_ff`), mostly the series capacitor's bottom plate and the tracks across the capacitor array,
against about 51 fF in the schematic. The bridge capacitors were re-centred to 1.85 pF with the layout
in place, as the note on the bridge capacitors re-centred for the drawn core explains.

The technique holds: over the five corners the first OTA's pair gives gm x R = 28.2 to 29.0 and
gm x Rz = 0.98 to 1.03 (bench `tracking`, schematic, in the clean-clone run's block benches), and over
the twelve crossed corners 27.4 to 29.9 and 0.95 to 1.06 (the runs outside CI that
`doc/crossed_corners.rst` describes), while the reference current moves from 1.49 to 2.69 uA.

The first OTA holds its own output common mode at 0.48 vdd. At the corners that the rows of
`signoff/crossed.toml` name, every device keeps at least 68 mV over its vdsat (ss_low_hot_lv), and the
model's peak swing in chopped conversions leaves at least 112 mV of the output range on each side
(ff_low_hot_lv) (bench `ota1`, schematic with the poly bodies, clean-clone run). The demodulator's
switches stay below 0.131 % of R at all seventeen corners (bench `demodulator`, schematic). The model's
mean in chopped conversions, with the pair each corner is given, spans 0.216 (ss_low_cold_hv) to 0.789
(ff_high_hot_lv) over every locked and crossed corner (`make mean-range`, a run on 2026-12-20 of the
same configuration's `mean_range` bench), and 0.503 to 0.507 in the three mismatch samples. The
crossings of transistor and passive corners are in `doc/crossed_corners.rst`.

The reading moves by 1.12 mK per ppm of the clock's frequency and by -1.47 K per volt of supply
(bench `sensitivity` at tt, model with the corner's block runs, and block runs at 1.62 and 1.98 V),
mostly through the bridge drivers' resistance, 238 to 196 ohm over the supply range. The datasheet's
operating conditions give what the clock and the supply must hold.

Known shortfalls, none of them a row of the specification:
- The tail current's flicker through the loading is now the largest line of the resolution: 1.35 mK
  from the bias and 0.31 mK from the tail devices, which chopping cannot remove.
- The first OTA's loads run at about 0.55 of the pair's gm, against the plan's quarter. Their flicker,
  3.08 mK unchopped, is 0.63 mK after chopping.
- The first OTA's DC gain is only about 170, set by its 2 Mohm common-mode sense resistors on the
  outputs, so the first integrator leaks; the model carries the leak, which doubles the code's fixed
  offset from its incremental weights.
- The power row simulates the synthesised logic, so the routed block's clock tree (16 clkbuf_4, about
  3.8 uW by OpenSTA's estimate from the tt Liberty) is not in its 109.3 uW.
- The model takes the bridge as settled in every decision period, so the bridge's transient after
  the drive's polarity changes in the reset is not in it (about 2e-5 in mean at N = 2048, from the
  lumped bridge's slowest time constant).
- The second integrator's reset switches are not yet measured by a bench.
- The model's peak swing runs up to 17 % below the transistors' (ff_cold), so the `ota1` rows' spare
  is that much less certain; it is 112 mV or more against the 50 mV they require.
- The vcm replica in the bias keeps its tail 96 mV above vdsat at ss_low_hot_lv, 4 mV short of its own
  aim; the first OTA's tail keeps 117 mV there.
- The poly resistors get no flicker noise from the kit, and ngspice's .noise cannot see a clocked
  circuit's noise, as the specification states.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints. It holds two: the bias and the second integrator drawn, whose locked limits
(`signoff/bias.limits.toml`, `signoff/integrator2.limits.toml`) are copied but have no configuration
yet.

Sign-off
--------

The project needs `signoff`, the sign-off command installed on the machine, and is judged by it.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. The locked specification is `signoff/pastel_bridge.limits.toml`, included by the
configuration `signoff/pastel_bridge.toml`, which lists the drawn core and the leaf cells outside it,
the benches and the planted faults. `signoff/core.toml` includes the locked `signoff/core.limits.toml`
and judges the drawn core alone: DRC, LVS, its extraction and the first-integrator phase margin at the
five corners, with the planted layout fault. `signoff/crossed.toml` is the project's own: it holds the
cases that failed at the crossed corners as rows on the blocks' short benches, and the bitstream mean's
range with the reference pairs.

Use
---

On a fresh machine of this kind, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make run` | netlists the leaf cells, synthesises the conversion logic, compiles the model, draws and extracts the core, then runs one chopped conversion of the whole circuit on the extracted core against the model at the typical corner |
| `make run-unchopped` | the same build, then the unchopped stream: 137 decisions of a half at the product's N against the model's free-running mean, at tt |
| `make run-schematic` | the chopped run with the schematic core and its poly bodies |
| `make mean-range` | the model's mean in chopped conversions at every locked and crossed corner, with the pair each is given |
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
| `rtl/` | conversion logic: control, decimator, the clock gate and the top, pastel_logic |
| `logic/` | the logic's closed-loop and reset testbenches, its stock OpenROAD flow script and constraints, the Yosys script and the converter that makes it a transistor-level SPICE netlist of kit cells |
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

The whole-circuit run of the modulator bench (one chopped conversion, 2 x 65 periods after 1 us of
rst_n) on the extracted core takes 12 minutes of ngspice at tt when it runs alone (5.2 s of CPU a
decision period), and 5.6 to 6.2 s a period (`cpu_per_decision_s`) in the clean-clone CI run, where all
eight runs share the machine with the other configurations. The power bench runs the logic's kit cells
apart from the analog blocks, because together they took 37 minutes.

RUNTIME_TABLE

Tools
-----

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Yosys with read_slang, Magic, netgen, KLayout,
OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and matplotlib for `make plots`.
