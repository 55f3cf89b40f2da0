# Drawn second integrator: placement and loop margin

The second integrator is drawn by layout/integrator2.tcl with the PDK's Magic device generators and the shared drawing procedures. It is 316.0 µm wide and 250.6 µm tall, 79 198 µm² (integrator2.area_um2 in `signoff run signoff/integrator2.toml -j 2`, which ends in SIGNOFF PASS with DRC clean in both decks and LVS matched).

## Placement

The transistors stand in nine rows at the bottom of the cell. Every net has an m3 vertical in one channel on the left of the rows, and the resistor ends and the capacitor channels reach that channel through m2 lanes that run above the rows. The three resistor rows stand above the lanes, each in its own substrate tap ring, and the ring bottoms share one edge. The OTA's Miller and common-mode capacitors stand right of the rows, and C2 stands left of the channel.

The loop nodes (vgp, vgn, cp and cn) take the first five places in the channel, next to C2, with vss between the p and n sides, and their lanes reach only as far as the left end of the resistor row that holds R2 and Rff. The channel, the lanes and each row's tracks are ordered so that no p net runs beside its n twin.

| Port | Layer | Place |
|---|---|---|
| inp, inn | m2 | east ends of their lanes, x = 115.8 and 113.8 µm |
| fbp, fbn | m2 | east ends of their lanes, x = 173.8 and 175.8 µm |
| outp, outn, ib | m3 | bottom edge, x = 9.5, 12.5 and 17.0 µm |
| reset | m3 | bottom edge, x = 48.0 µm |
| vss | m4 | bus along the bottom edge, y = -3 µm |
| vdd | m5 | bus along the bottom edge, y = -7 µm |

## Matched groups

| Group | Arrangement |
|---|---|
| input pair M1, M2 | two fingers of W = 5 µm each, ABBA in one row in an n-well of its own on tail, a dummy at each end |
| first-stage loads M3, M4 with M13, M14 | two fingers of W = 1 µm each, C A B D D B A C, so every device is centred on the row, a dummy at each end |
| common-mode pair | M10's two units on both sides of M11 and M12, in an n-well of its own on cmtail |
| current sources | twelve units, C I T P N P N N P T I C (cmtail, ib, tail, outp, outn), a dummy at each end |
| R2p, R2n, Rffp, Rffn | ten 100 µm segments each, ABCDDCBA five times in one row, two dummies at each end |
| R3, R4 | twenty 100 µm segments each, ABBA ten times, two dummies at each end |
| R1, R2 | four 75 µm segments each, ABBAABBA, two dummies at each end |
| C2p, C2n | one 44.7 µm unit each, C2n under C2p, between two dummy strips of the same width |
| C1, C2 and C3, C4 | each pair side by side inside a ring of ten dummies |

C2 is not interleaved. A first version drew each side as four 22.27 µm units in a common-centroid array inside a ring of dummies, which runs every net's m5 track across the whole row, over the other side's plates. With all lanes running to the far side of the cell, it put 265 fF on vgp and 212 fF on cp (totals in the extracted netlist), and the loop kept 14.6° of phase margin at tt (`signoff sim signoff/integrator2.toml stability_int2 --corner tt`, extracted layout). Two single units with short direct wires bring these totals to 51 fF and 69 fF. About 34 fF of the latter is the bottom plate's own area and fringe capacitance to the substrate, by the tech file's m3 figures.

## Clocked line

reset and reset_b reach only the four bottom rows (the reset inverter and the switches), and their gate tracks run to a channel of their own right of the switches. The reset port enters from the bottom edge into that channel. A supply track lies between every row's gate tracks and the signal tracks of the row above, so no clocked line runs beside a virtual ground or a C2 bottom node.

## Loop margin and the OTA's sizes

Above the 40 kHz zero of Rff and C2, cp follows the virtual ground, and the node sees R2 in parallel with Rff, 0.5 MΩ. The body capacitance of R2 and Rff, the C2 bottom plate, the wiring and the OTA's inputs put a pole near that node. The first layout was judged on an extraction that counted the high-resistance poly's body capacitance twice (the note on the high-resistance poly's body counted twice), 148 fF on each of R2 and Rff. With the OTA sized as before, that extraction gave 25.0° of differential phase margin at tt and 19.3° at ff_hot, and 28.2° to 39.4° of common-mode margin (`signoff sim signoff/integrator2.toml stability_int2` at the five corners), and 41° at tt even with every wiring capacitor taken out.

Three sizes in the OTA were changed then, and they are kept. No bias device moved, so the power does not change.

| Device | Before | Now | Reason |
|---|---|---|---|
| R1, R2 | L = 100 µm, 100 kΩ | L = 300 µm, 300 kΩ | the left-half-plane zero moves to about the crossover and returns the phase that the loop node takes |
| C1, C2 | 12 µm, 0.30 pF | 15 µm, 0.46 pF | the crossover moves lower, under the loop node's pole |
| C3, C4 | 10 µm, 0.21 pF | 13 µm, 0.35 pF | the bypass outweighs the body of each sense resistor, which had cut the common-mode loop's margin |

R1 alone raises the margin, but above about 300 µm it lifts the common-mode loop gain to near 0 dB between 1 and 5 MHz, where it crosses more than once at some corners, so C1 takes the rest. On the schematic in the ota2 testbench at tt, the half-period step is now 213.9 mV against 218.8 mV before (225 mV ideal) and power_uw stays at 9.05. This replaces the Miller capacitor given in the note on slow settling with a large Miller capacitor. Whether the earlier sizes would meet the row on the corrected extraction was not run.

## Results

From `signoff run signoff/integrator2.toml` in a run of `.ci/run` on 2026-12-20 (extracted integrator2, the corrected extraction; the testbench loads it with the schematic core with its poly bodies, the bias and the comparator):

| Corner | pm_dm (deg) | ugf_dm (MHz) | pm_cm (deg) | ugf_cm (MHz) |
|---|---|---|---|---|
| tt | 74.49 | 1.81 | 107.83 | 0.439 |
| ss_cold | 82.27 | 1.22 | 100.44 | 0.313 |
| ss_hot | 78.58 | 1.23 | 101.50 | 0.304 |
| ff_cold | 70.28 | 2.55 | 112.70 | 0.627 |
| ff_hot | 67.89 | 2.42 | 113.63 | 0.609 |

pm_int2 (pm_dm) and pm_cm2 (pm_cm) hold at least 45° at every corner.
