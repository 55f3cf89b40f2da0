# Drawn comparator

The comparator is drawn by layout/comparator.tcl with the PDK's Magic device generators and the shared drawing procedures. The cell is 56.4 µm wide and 91.9 µm high, and its area is 5183 µm² (figure comparator.area_um2 of `signoff run signoff/comparator.toml`, extracted layout). The preamplifiers take the five lower rows and the latch the three upper ones. inp, inn and ib enter at the bottom edge, eval enters and outp and outn leave at the top edge, so neither eval nor the latch's outputs pass near the preamplifiers' inputs. vss and vdd run as buses under the cell, in m4 and m5, and rise on m3 verticals at both edges.

The wire-load estimates C1 to C8 are removed from the schematic, because the extraction now gives the wiring.

## Preamplifiers

Every transistor is drawn finger by finger with a tap column beside each finger, as in the core, and every row ends in dummy fingers with all terminals on the bulk.

| row, from the bottom | devices | fingers | order |
| --- | --- | --- | --- |
| 1 | first pair XM4 (A), XM5 (B) | 4 µm x 1 µm, pfet_01v8_lvt | X A B B A X |
| 2 | second pair XM8 (A), XM9 (B) | 4 µm x 1 µm, pfet_01v8_lvt | X A B B A X |
| 3 | tail mirror | 2 µm x 2 µm, pfet_01v8 | X XM2 XM1 XM3 X |
| 4 | first loads XM6 (A), XM7 (B) | 0.5 µm x 2 µm, nfet_01v8 | X A B B A X |
| 5 | second loads XM10 (A), XM11 (B) | 0.5 µm x 2 µm, nfet_01v8 | X A B B A X |

Each pair device is two fingers of half its width and each load two fingers of 0.5 µm, so the two devices of a pair share the centre of their row. The diode XM1 sits between the two tails that copy it. The extracted netlist simulates the loads as drawn, two fingers of 0.5 µm, where the schematic has one device of 1 µm. LVS compares the summed width.

The inputs and the first stage's outputs run to a channel on the left, and ib and the tails to a channel on the right. The second stage's outputs a2p and a2m rise on two verticals placed at mirror positions about the latch's axis.

## Latch

The latch is drawn symmetric about one vertical axis. Each device left of the axis has its partner at the same distance to the right, drawn as its mirror image, with source, drain, gate contact and tap column mirrored, and one tap column on the axis serves both halves. The foot XM12 is split into two 1 µm fingers, one on each side.

| row, from the bottom | left of the axis, from the axis outward | right of the axis |
| --- | --- | --- |
| nfet_01v8_lvt | XM13, dummy | XM14, dummy |
| nfet_01v8 | XM12, XM15, XM28, XM30, dummy | XM12, XM16, XM24, XM26, dummy |
| pfet_01v8 | XM17, XM19, XM21, XM27, XM29, dummy | XM18, XM20, XM22, XM23, XM25, dummy |

A node's track runs only from its m3 vertical to the farthest finger on it. The vertical of each left node stands beside its fingers and that of its partner at the mirror position. latm and latp each cross to the other side through a short m4 jumper between the nmos and pmos rows, and these two jumpers are the only part of the latch that is not mirrored. In the extracted netlist every pair of latch nets carries the same capacitance (latm and latp 13.6 fF each, 2.1 fF of it between them).

eval comes down the axis on m3. It meets one track above the nmos row, for the two halves of the foot, and one above the pmos row, for the four precharge gates. Both tracks cross the axis and are mirror images of themselves, so each side's clocked gates see the same length of eval and the same neighbours (eval couples 1.00 fF to latm and 0.99 fF to latp).

## Decision testbench

The configuration signoff/comparator.toml holds the comparator alone, at the five corners of the core's configuration, with one row, decision_time. The testbench (benches/comparator_decision.sp) makes three decisions 2 µs apart on an input of +0.5 mV, -0.5 mV and +0.5 mV a side, each from a precharged start. The input changes sign 1 µs before the next decision, while eval is low. The figure is the time from eval's rise through vdd/2 until both outputs hold the right levels (one above 0.9 vdd, the other below 0.1 vdd) up to capture, the worst of the three. A decision that was not precharged before eval rose, or whose outputs are still wrong 250 ns after eval rose, counts as 250 ns.

The input level follows from the loop. The comparator sees the second integrator's state plus Rff/R2 = 1 times the first integrator's, and that second part alone steps by 105 mV or 121 mV per decision, because the bridge delivers 2.51 pC or -2.90 pC per period against the two references into Cint = 24 pF (the model at its default bridge values, `vvp build/model/pastel_model.vvp +decisions=2000`). A differential input of 1 mV is 1% of that step, and about four times the largest level (0.26 mV) at which the threshold fixture found the comparator answering both ways, because a decision depends on the one before (see Comparator threshold for the model).

The time limit comes from the control. eval rises at the clock edge into slot 1 (EvalRise) and bs is captured at the edge into slot 3 (CapturePhase), 250 ns later at the 8 MHz clock. The row asks for the decision within 240 ns, which leaves 10 ns for the gate between the outputs and bs and for the flip-flop's setup, and equals the read time of the model's threshold fixture.

| testbench element | value | reason |
| --- | --- | --- |
| input source | 100 kΩ in series with each input, common mode 0.48 vdd | more than the Miller OTA's output resistance at the kickback's frequencies, about 1/gm of its output device (some 35 kΩ at 1 µA). The OTA's output capacitance is left out, which lets the kickback move the inputs more. The common mode is the first OTA's output common mode, which the second integrator's cmfb copies. |
| eval | pulse through sky130_fd_sc_hd__buf_2 | the kit buffer that the whole-circuit testbenches put between the logic and the analog cells |
| output load | one sky130_fd_sc_hd__nor2b_1, compn on A and compp on B_N | the only gate on the outputs in the synthesised logic; 2.4 fF on A and 1.5 fF on B_N in the tt Liberty |
| bias | 1 µA drawn from ib | the bias cell's current for the comparator |
| tolerance | reltol = 1e-5 | the default 1e-3 of the node voltages is as large as the input |

## Results

From `signoff run signoff/comparator.toml -j 2` on the extracted layout. power_uw is the comparator's own supply current over one drive period with one decision, the 1 µA of the bias diode left out, and is printed without a row.

| corner | decision_ns | power_uw |
| --- | --- | --- |
| tt | 7.71 | 3.71 |
| ss_cold | 8.37 | 3.23 |
| ss_hot | 8.75 | 3.31 |
| ff_cold | 6.78 | 4.13 |
| ff_hot | 8.20 | 4.48 |

On the schematic the same testbench gives 3.2 ns and 3.61 µW at tt (`signoff sim signoff/comparator.toml comparator_decision --corner tt --schematic`). The extracted wiring adds 0.1 µW, the charge that each precharge puts back on the latch's wires.

The drawn comparator's threshold lies between +0.1 mV and +0.2 mV at tt, and the schematic's within 0.05 mV of zero (the testbench's deck at tt with the input level changed by hand). The largest uneven couplings of the extracted netlist are in the preamplifiers' stacked tracks, for example 2.5 fF from a1m to tail1 against 0.8 fF from a1p.

## First placement

The first placement put every latch vertical at the cell's edges, with its partner at the opposite edge. Each latch node then carried 34 fF of wiring, 6.2 fF of it to the other node, and at tt the decision took 13 ns and the power rose to 3.85 µW (`signoff sim` at tt, extracted layout). The verticals now stand beside their fingers, which brought the latch nodes to 13.6 fF and the power to 3.71 µW.
