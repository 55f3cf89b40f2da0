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

Results
-------

The figures below come from one clean-clone run of `.ci/run` on 2026-12-21 (commit 1dce247, its `signoff run`
reports and the benches' logs). Every analog block is drawn, and every row whose bench instantiates the
core, the bias, the second integrator or the comparator simulates their extractions (the modulator
bench prints `core_extracted = 1`); signoff's own table labels every row of this kind of configuration
"met" or "on the schematic". The noise row is stated on the schematic and is run there, and the
resolution is the model's estimate from the schematic's .noise spectra. All six configurations end in
SIGNOFF PASS, and `signoff/pending` is empty.

| Row | Limit | Figure | Bench | From |
|---|---|---|---|---|
| decisions_tt: mean of one chopped conversion (2 x 64 decisions), transistors minus the model's on the same sequence, tt | +-0.025 | +0.0034 | modulator | extracted blocks vs model |
| decisions: the same at every corner | +-0.04 | +0.0019 (ss_hot) to +0.0053 (ss_cold) | modulator | extracted blocks vs model |
| decisions_mismatch: three fixed-seed samples at tt | +-0.04 | 0.0000, +0.0046, +0.0026 | modulator | extracted blocks vs model |
| readout_noise: readout over bridge thermal noise at 1 kHz | <= 1 | 0.601 | noise | schematic .noise |
| resolution in 10 Hz, sinc2, chopped conversions (unchopped stream 3.80 mK) | <= 5 mK | 1.16 mK | resolution | model, schematic .noise |
| power at tt, 1.8 V, logic as kit cells | <= 120 uW | 109.9 uW | power | extracted blocks, logic cells |
| pm_int1: first-integrator loop | >= 55 deg | 79.9 to 80.6 deg | stability_int1 | extracted blocks |
| pm_cm1: its common-mode loop | >= 45 deg | 52.1 (ff_cold) to 60.9 deg | stability_int1 | extracted blocks |
| pm_int2: second-integrator loop | >= 45 deg | 67.5 (ff_hot) to 82.05 deg | stability_int2 | extracted blocks |
| pm_cm2: its common-mode loop | >= 45 deg | 102.0 to 114.5 deg | stability_int2 | extracted blocks |
| startup: bias within 5 % after a 10 us ramp | <= 20 us | 0 to 4.1 us (ss_cold) | startup | extracted bias |
| reset_residue: first integrator after one reset from beyond its peak swing | <= 20 uV | 3.4 (ff_cold) to 7.3 uV (ss_hot) | reset | extracted blocks |
| bitstream_range_mismatch: the model's mean in the product's conversions, three samples | 0.18 to 0.82 | 0.5035 to 0.5070 | modulator | model with each sample's block runs |
| logic_bench: failures of the closed loop with the model | 0 | 0 | logic | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | logic | RTL in Icarus |
| flow_routing: violations after the stock flow | 0 | 0 | flow | routed logic |
| flow_slack: worst slack, slow and fast, 5 % derate | >= 0 ns | +0.148 ns | flow | routed logic |

reset_residue and bitstream_range_mismatch are rows of the project's own; the others are locked. The
stretch rows are printed and gate nothing: the resolution of 1.16 mK meets its 2 mK, and the power of
109.9 uW misses its 60 uW. The datasheet gives every row at every corner, the resolution by source
chopped and unchopped, the offsets before trim and the derivation of the phase slope.

| Configuration | What it judges | Rows, worst figure | Verdict |
|---|---|---|---|
| `signoff/pastel_bridge.toml` | the whole IP: the rows above on the four extracted blocks, four planted faults | as above | SIGNOFF PASS |
| `signoff/core.toml` | the drawn core alone: DRC (KLayout and Magic), LVS, extraction, one planted layout fault | pm_int1 79.8 deg (locked, >= 55) | SIGNOFF PASS |
| `signoff/bias.toml` | the drawn bias alone with the mirrors that it feeds, one planted fault | startup 4.0 us (locked, <= 20) | SIGNOFF PASS |
| `signoff/integrator2.toml` | the drawn second integrator, loaded by its neighbours | pm_int2 67.9 deg (locked, >= 45) | SIGNOFF PASS |
| `signoff/comparator.toml` | the drawn comparator, one planted layout fault | decision_time 8.7 ns at 1 mV differential (project's row, <= 240) | SIGNOFF PASS |
| `signoff/crossed.toml` | the blocks at the crossings of transistor and passive corners, on their short benches | ota1_saturation 68 mV, ota1_spare_high 115 mV, ota1_spare_low 128 mV (each >= 50), demodulator_ron 0.132 % (<= 0.2), bitstream_range 0.216 to 0.789 (0.18 to 0.82) | SIGNOFF PASS |

The planted faults are each caught:

| Fault | Slip | Caught by | Configuration |
|---|---|---|---|
| startup_disconnected | the bias's start-up injector left on a net of its own, in the schematic and the layout | startup | pastel_bridge, bias |
| bias_mirror_area | every unit of the bias's NMOS mirror drawn with half-micron fingers, in the schematic and the layout | resolution | pastel_bridge |
| logic_select_phase | the control's reference selection loaded in a slot where the references differ | logic_bench | pastel_bridge |
| chop_decision | the decision left uninverted in the chopped half | logic_bench | pastel_bridge |
| bridge_cap_pattern | one unit of the bridge capacitors' Latin square typed as the wrong capacitor | LVS | core |
| comparator_uncrossed_latch | the latch's cross-coupling jumpers landed on the partner nets | LVS | comparator |

| Corner | Pair | Mean, transistors | Model, same sequence | Peak bridge current | Peak swing, transistors / model | Output common mode |
|---|---|---|---|---|---|---|
| tt | 1 | 0.5111 | 0.5077 | 2.63 uA | 136 / 96 mV | 0.852 V |
| ss_cold | 2 | 0.2457 | 0.2404 | 1.96 uA | 91 / 76 mV | 0.768 V |
| ss_hot | 2 | 0.3538 | 0.3519 | 1.73 uA | 73 / 72 mV | 0.766 V |
| ff_cold | 0 | 0.6815 | 0.6769 | 3.82 uA | 192 / 175 mV | 0.937 V |
| ff_hot | 0 | 0.7774 | 0.7740 | 3.37 uA | 192 / 195 mV | 0.936 V |

Each whole-circuit run is one chopped conversion at the test setting of 64 decision periods a half,
from rst_n, with the conversion logic co-simulated through d_cosim and clocked as a digital source (the
note on the whole-circuit run's digital clock). The means are the decoded codes, the transistors' read
from the decimator's own code bus and checked against their decisions. The model runs the same
conversion from reset with the pair, skews, gains, offsets and the bridge's values of the same corner,
and its first code is compared. The model's swing is the peak over its own 32 conversions. The pair at
each corner is the one the model's mean at 27 C puts nearest 0.5.

The bias
--------

Chopping left the first OTA's tail current as the largest line of the resolution: 1.35 mK from the
bias's mirrors and 0.31 mK from the tail devices in the clean-clone run of 2026-12-20, through the
loading that moves the bridge phase, where chopping cannot reach it. The bias's NMOS mirror, whose loop returns part of any current error in the
Rb leg, carried 90 % of that noise. Its flicker follows channel length far more than gate area in this
kit, and the model stops at L = 20 um, so every mirror unit is now a stack of four W = 2, L = 20 um
devices, an 80 um channel, with longer cascodes and Rb trimmed to 1400 um for the current that the
stacks take (the note on the bias's tail-current flicker). The two tail-current lines are now 0.48 and
0.31 mK, 0.57 mK together, and the chopped resolution 1.16 mK (bench `resolution` at tt). gm x R of the
first OTA's pair is 28.20 to 28.99 over the five corners and gm x Rz 0.979 to 1.030 (bench `tracking`,
in the run's block benches), against 28.2 to 29.0 and 0.98 to 1.03 before. The first OTA's own tail
mirror was not enlarged: the bias's mirrors alone brought the two lines under 0.6 mK.

Every bench reads the first OTA's reference across a 50 um sense resistor in the bias, on a net that
the layout labels, against a copy of the resistor at 1 uA in the bench, because an extracted bias
renumbers its devices (the note on the reference read across a sense resistor).

Offsets before trim, over 30 fixed-seed mismatch samples at tt (`make offsets`, the block runs of the
modulator bench turned into mean and kelvin by the model):

| Figure | Mean | Standard deviation |
|---|---|---|
| first OTA's offset, block run | +75 uV | 584 uV |
| comparator's threshold | +3.5 mV | 11.1 mV |
| unchopped reading, in mean / in kelvin | -0.00022 / -0.22 K | 0.0017 / 1.72 K |
| chopped reading, in mean / in kelvin | -7e-8 / -0.0001 K | 2.5e-7 / 0.0003 K |

The figures come from a run of `make offsets` on commit 1dce247 after the clean-clone CI run (its
`signoff sim` with `-j 6`); every sample's gain fixtures settled with gain and none was left out.
Chopping takes the offset's 1.7 K spread down to at most 1 mK in any sample, at the resolution of the
model's long record. No trim is built yet.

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

Layout
------

Each analog block is drawn by a short Magic Tcl script under `layout/` with the kit's device generators
and wires of its own, sharing the drawing procedures of `layout/common.tcl`. Each passes KLayout's and
Magic's DRC and netgen's LVS in a configuration of its own, which also holds one row on that block
alone. The areas are signoff's `area_um2` figures of the clean-clone run.

| Cell | Size | Area | Configuration and its row | Matching |
|---|---|---|---|---|
| core: both half bridges with their drivers, the demodulator, the first OTA, Cint, Rz, the vcm resistors and the reset switches | 588 x 615 um | 361 321 um2 | `signoff/core.toml`, pm_int1 | bridge resistors interleaved to a common first moment, bridge capacitors in a Latin square, Cint mirrored, the OTA in common-centroid rows |
| bias | 424 x 187 um | 79 256 um2 | `signoff/bias.toml`, startup | the 1:8 pair with M1 at the centre, the mirror stacks about one centre, Rb in four sections of the bridge's poly |
| integrator2 | 316 x 251 um | 79 198 um2 | `signoff/integrator2.toml`, pm_int2 | the pairs common-centroid, R2 and Rff interleaved, C2 a side-by-side pair |
| comparator | 56 x 92 um | 5 183 um2 | `signoff/comparator.toml`, decision_time (project's own) | the preamplifier pairs ABBA, the latch mirrored about eval's axis |
| sum, the analog blocks before the macro is assembled | | 524 958 um2 (0.525 mm2) | | |

![The drawn core](doc/figures/core_layout.png)

![The drawn bias](doc/figures/bias_layout.png)

![The drawn second integrator](doc/figures/integrator2_layout.png)

![The drawn comparator](doc/figures/comparator_layout.png)

The pictures are made by `make picture` (`layout/picture.py`, KLayout) from the GDS that `make` builds.
The placements and their reasons are in the notes on the drawn core's matched groups, the drawn bias,
the drawn second integrator and the drawn comparator. The conversion logic through the stock flow is
405 cells and 4577 um2 of cell area (bench `flow`); the macro is not assembled yet.

The kit's model of the n+ poly resistor carries no body capacitance, and Magic extracts none from
resistor bodies, while the model of the high-resistance poly carries its own. Magic also counts metal 4
over metal 3 under each MIM top plate, which the capm plate shields. The project's own extraction
(`layout/extraction.py`, run by `make`) therefore adds each drawn n+ poly resistor's area and perimeter
capacitance to substrate from the tech file's figures, half at each end, takes the double-counted
overlap off each MIM's plates, and merges parallel fingers into one instance with m and mult. Until
this work it added bodies to the high-resistance resistors too, which counted theirs twice (the note on
the high-resistance poly's body counted twice).

The layout moves the model's long-record mean at tt by +0.153 (`layout_shift`, the extracted core's
block runs against the schematic's with the same poly bodies). Most of it comes from the node between
each half bridge's series and parallel capacitor, which carries 320 fF in the extraction at tt
(`c_node_x_ff`), mostly the series capacitor's bottom plate and the tracks across the capacitor array,
against about 51 fF in the schematic. The bridge capacitors were re-centred to 1.85 pF with the layout
in place, as the note on the bridge capacitors re-centred for the drawn core explains.

Across corners
--------------

The first OTA holds its own output common mode at 0.48 vdd. At the corners that the rows of
`signoff/crossed.toml` name, every device keeps at least 68 mV over its vdsat (ss_low_hot_lv), and the
model's peak swing in chopped conversions leaves at least 115 mV of the output range on each side
(ff_low_hot_lv) (bench `ota1`, schematic with the poly bodies, clean-clone run). The demodulator's
switches stay below 0.133 % of R at all seventeen corners (bench `demodulator`, schematic). The model's
mean in chopped conversions, with the pair each corner is given, spans 0.216 (ss_low_cold_hv) to 0.789
(ff_high_hot_lv) at the corners of the two ends (clean-clone run), and 0.5035 to 0.5070 in the three
mismatch samples. Over the twelve crossings, gm x R of the first OTA's pair is 27.36 to 29.92 and gm x Rz
0.949 to 1.063, while the reference current moves from 1.49 to 2.69 uA over every corner (bench
`tracking`, run on the same commit after CI). The crossings of transistor and passive corners are in
`doc/crossed_corners.rst`.

The reading moves by 1.12 mK per ppm of the clock's frequency (bench `sensitivity` at tt, in the run's
block benches: the model with the corner's block runs). The same bench's -1.49 K per volt of supply is
only the model's estimate of the bridge loading's share, from block runs at 1.62 and 1.98 V with dem
held high. A transient run of the drawn front end at tt, chopped, made apart from the project's benches,
does not bear it out: the reading is not monotonic in the supply, peaks near 1.8 V and moves several
times faster there. The datasheet's operating conditions give what the clock must hold; they leave the
supply's effect on the reading unbounded and ask for the supply at trim in use.

Known shortfalls, none of them a row of the specification:
- The first OTA's loads run at about 0.55 of the pair's gm, against the plan's quarter. Their flicker,
  3.08 mK unchopped, is 0.63 mK after chopping, now the second line of the resolution after the bridge.
- The first OTA's DC gain is only about 170, set by its 2 Mohm common-mode sense resistors on the
  outputs, so the first integrator leaks; the model carries the leak, which doubles the code's fixed
  offset from its incremental weights.
- The power row simulates the synthesised logic, so the routed block's clock tree (16 clkbuf_4, about
  3.8 uW by OpenSTA's estimate from the tt Liberty) is not in its 109.9 uW.
- The model takes the bridge as settled in every decision period, so the bridge's transient after
  the drive's polarity changes in the reset is not in it (about 2e-5 in mean at N = 2048, from the
  lumped bridge's slowest time constant).
- The second integrator's reset switches are not yet measured by a bench.
- The model's peak swing over its 32 conversions at N = 64 runs up to 30 % below the transistors' in
  one conversion (tt: 96 against 136 mV; the clean-clone run of 2026-12-20 gave 127 against 137 mV,
  and the change at tt has not been traced), so the `ota1` rows' spare is that much less certain; it is
  115 mV or more against the 50 mV they require.
- On the gains run's slow ramp the comparator answers both ways within a band of about 2 mV at tt; its
  threshold is read at the band's centre, and its effect on the mean stays below 2e-5.
- The whole-circuit run's digital clock must start high (d_osc phase of 180 degrees); with a phase below
  180 the co-simulated control stayed in reset, for a reason not traced (the note on the whole-circuit
  run's digital clock).
- The poly resistors get no flicker noise from the kit, and ngspice's .noise cannot see a clocked
  circuit's noise, as the specification states.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints. It is empty.

Sign-off
--------

The project needs `signoff`, the sign-off command installed on the machine, and is judged by it.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. The locked specification is `signoff/pastel_bridge.limits.toml`, included by the
configuration `signoff/pastel_bridge.toml`, which lists the four drawn cells with their layouts, the
benches and the planted faults. `signoff/core.toml`, `signoff/bias.toml` and
`signoff/integrator2.toml` include the locked limits of their names and judge each drawn cell alone:
DRC, LVS, its extraction and its row at the five corners, with the planted faults that touch it.
`signoff/comparator.toml` does the same for the comparator with a row of the project's own.
`signoff/crossed.toml` is the project's own too: it holds the cases that failed at the crossed corners
as rows on the blocks' short benches, and the bitstream mean's range with the reference pairs.

Use
---

On a fresh machine of this kind, these commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make run` | netlists the leaf cells, synthesises the conversion logic, compiles the model, draws and extracts every block, then runs one chopped conversion of the whole circuit on the extracted blocks against the model at the typical corner |
| `make run-unchopped` | the same build, then the unchopped stream: 137 decisions of a half at the product's N against the model's free-running mean, at tt |
| `make run-schematic` | the chopped run with the schematic core and its poly bodies |
| `make mean-range` | the model's mean in chopped conversions at every locked and crossed corner, with the pair each is given |
| `make offsets` | offsets before trim over 30 fixed-seed mismatch samples at tt, their mean and deviation |
| `make picture` | the layout pictures in `doc/figures` |
| `make test` | the same build, then the tests of the measurement code, the extraction, the model and the netlist converter (installs pytest if it is missing) |
| `make plots` | the datasheet's curves from the bench outputs of the last `signoff run` of `signoff/pastel_bridge.toml` (needs matplotlib) |

CI runs `.ci/run`, which installs what it needs, builds everything, runs `signoff run` on every
configuration in `signoff/` side by side with the block benches and `make test`, and prints each one's
run time and `signoff/pending`.

Files
-----

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: wien_bridge, demodulator, ota_telescopic, ota_miller, comparator, bias |
| `spice/` | hand-written levels above them: core (the bridge and integrator1, the first integrator from the bridge outputs on), integrator2, pastel_bridge |
| `layout/` | the Magic Tcl scripts of the four drawn cells and their shared procedures, the project's extraction and the picture script |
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

The clean-clone run of `.ci/run` on 2026-12-21 (commit 1dce247, 8 cores, an empty HOME) took 26.6 minutes
and 184.1 CPU-minutes, user and system (`/usr/bin/time -v`), against 30 minutes and 200. The main
configuration runs at normal priority with twelve slots; everything else runs beside it at a lower
priority on the cores that it leaves, so their wall times below are mostly waiting. Each line is
`/usr/bin/time` of that part as `.ci/run` prints it:

| Part | Wall (min) | CPU (min) |
|---|---|---|
| `signoff run signoff/pastel_bridge.toml -j 12` | 24.9 | 141.8 |
| `signoff run signoff/crossed.toml -j 6` | 22.6 | 21.3 |
| `signoff run signoff/core.toml` | 21.5 | 3.5 |
| `signoff run signoff/comparator.toml` | 20.0 | 2.5 |
| `signoff run signoff/integrator2.toml` | 9.5 | 1.0 |
| `signoff run signoff/bias.toml` | 15.6 | 1.5 |
| block bench tracking, five corners | 0.3 | 0.2 |
| block bench ota2, five corners | 6.5 | 0.6 |
| block bench comparator, five corners | 4.2 | 0.3 |
| block bench bias, five corners | 7.9 | 0.7 |
| block bench sensitivity, tt | 6.2 | 5.1 |
| `make test` | 22.4 | 4.2 |
| the whole of `.ci/run`, with the build, apt and pip | 26.6 | 184.1 |

Of the main configuration's 142 CPU-minutes, the eight whole-circuit runs of the modulator bench take
about 80: each is one chopped conversion (2 x 65 periods after 1 us of rst_n) on the four extracted
blocks, at 4.1 to 4.4 s of CPU a decision period in that run (`cpu_per_decision_s`); ngspice took
530 s on the tt run's circuit deck alone. The planted faults follow the rows and take the run's last five minutes, most of it the
resolution bench under `bias_mirror_area`. The note on CI run time gives where the time went before
the cuts that brought the run from 46 to 27 minutes, and how each was checked.

Tools
-----

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Yosys with read_slang, Magic, netgen, KLayout,
OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and matplotlib for `make plots`.
