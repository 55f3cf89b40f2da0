# Drawn bias cell

The bias cell is drawn by layout/bias.tcl with the PDK's Magic device generators and the shared drawing procedures. The cell is 424.0 µm wide and 186.9 µm high, and its area is 79 256 µm² (figure bias.area_um2 of `signoff run signoff/bias.toml -j 2`, which ends in SIGNOFF PASS with DRC clean in both decks and LVS matched). The wire-load estimates C1 to C4 are removed from the schematic, because the extraction now gives the wiring.

## Placement

The four rows of the ng mirror's stacks fill the bottom of the cell over its whole width, and Rb lies in one row of its own across the top of them. Above Rb, the cascodes and the 1:8 pair stand on the left, R3 stands right of the pair, the start-up circuit with the vcn generator and the vcm replica stands in a group of its own in the middle, and R2 stands on the right.

The mirror, the cascodes and the pair share one channel of m3 verticals on the left edge. The start-up and replica group has its own channel between R3 and its rows, and the two channels are joined above the pair by m4 links for pg, ng, vcn, vss, vdd and vcm. The group's supplies and vcm therefore reach the bottom edge through the left channel, and no wire of the group crosses the mirror array or Rb. Every resistor end reaches its channel on m4. vss and vdd run as buses under the cell, in m4 and m5, and the left channel's supply verticals drop to them.

| Port | Layer | Place |
|---|---|---|
| ib_ota1, ib_ota2, ib_comp, vcm | m3 | bottom edge, x = 4.4, 5.6, 6.8 and 8.0 µm |
| vss | m4 | bus along the bottom edge, y = -3 µm |
| vdd | m5 | bus along the bottom edge, y = -7 µm |

The internal net sense (the drain of M9 and the lower end of R3) carries a label on its m3 vertical in the top cell, so the extracted netlist keeps the name that every testbench probes. In build/bias/bias_extracted.spice, R3 lies between ib_ota1 and sense.

## Matched groups

| Group | Arrangement |
|---|---|
| ng mirror (M4, M6, M10, M12, M14) | 14 units, each four W = 2 µm, L = 20 µm fingers in series with one finger in each of four rows, a dummy at each row end |
| cascodes M3, M5, M9 | one row 9 3 5 9 5 3 9 3 5 9 between dummies, W = 2 µm, L = 4 µm |
| 1:8 pair M1, M2 | one row of W = 20 µm, L = 4.2 µm fingers, M1 in the middle with four M2 units on each side, a dummy at each end |
| Rb | four sections of n+ poly, W = 1 µm and L = 350 µm, two dummies below and two above, inside a substrate tap ring |
| R2 | 32 segments of high-resistance poly, W = 0.35 µm and L = 75 µm, two dummies at each end, inside a tap ring |
| R3 | one 50 µm segment of high-resistance poly between two dummies at each end, inside a tap ring |

The mirror rows hold, from the bottom, the series level at vss up to the level at the outputs. Each row has the same 16 positions:

| Rows | Order |
|---|---|
| 1 and 4 | X M12 M10 M4 M6 M14 M10 M4 M6 M10 M14 M6 M4 M10 M12 X |
| 2 and 3 | X M12 M10 M4 M6 M14 M10 M6 M4 M10 M14 M6 M4 M10 M12 X |

Every row is mirrored about the centre, except that M4 and M6 have three units each, so one unit of each sits next to the centre and the two change places in the middle rows. Over the four rows each device's centroid is then exactly on the array's centre, in both directions. The intermediate nodes of one device's units (m4_1 to m4_3 and the others) are joined on the row tracks, which is what the schematic's mult on each series device means. M10 and M6, which set the first OTA's reference against the diode side, are interleaved over the whole row.

Rb is made of the bridge's material at the bridge's width, so gm of the pair tracks the bridge. Its sections lie horizontally at a 2 µm pitch, each device generator cell turned by 90°, so the row spans the mirror array and adds only 22 µm to the height. The sections are chained at alternate ends, and both ends (sr and vdd) leave at the left towards the channel. The dummies tie the ring to vss. LVS merges the four sections into one 1400 µm resistor.

The cascodes cannot share one centroid with three, three and four units in a row of ten. Their centroids lie within 0.17 of a pitch of the row's centre, and a cascode's mismatch barely moves the mirror's ratio.

## Start-up and replica

M17 (the vcm sink) and M19 (the start-up sense) are drawn as their own stacks of four fingers in the start-up group, not in the mirror array, together with M8 and M21 in the same rows. M20, M18 and the pmos row with M7, M22, M15 and M16 stand above them. The group is about 50 µm right of the pair, with R3 between them.

## Start-up

The configuration signoff/bias.toml holds the bias alone at the five locked corners, with one row, startup. The testbench (benches/startup_bias.sp) ramps the supply from zero to vdd in 10 µs through 10 Ω and loads every output with the mirror input that it feeds:

| Output | Load |
|---|---|
| ib_ota1 | pfet_01v8_lvt W = 10 µm, L = 5 µm, a diode of two units and 38 units on its gate |
| ib_ota2 | pfet_01v8_lvt W = 4 µm, L = 2 µm, a diode of two units and ten units on its gate |
| ib_comp | pfet_01v8 W = 2 µm, L = 2 µm, a diode and two units on its gate |
| vcm | two res_high_po W = 0.35 µm, L = 2000 µm, to 6 pF each |

The gate-load units have their drains on the supply, so they add gate capacitance without current. The reference is read across R3 as in the whole-circuit start-up testbench, against a copy of R3 at 1 µA whose value is taken at the end of the run. A run whose final reference lies outside 1.1 to 3.4 µA counts as never settled.

| Corner | settle_us | ib_ota1_ua | settle_us, schematic |
|---|---|---|---|
| tt | 0 | 2.019 | 1.37 |
| ss_cold | 4.03 | 1.486 | 0 |
| ss_hot | 0.05 | 1.673 | 4.23 |
| ff_cold | 0 | 2.363 | 0 |
| ff_hot | 2.31 | 2.688 | 2.79 |

The first two columns come from `signoff run signoff/bias.toml -j 2` on the extracted layout, and the last from `signoff sim signoff/bias.toml startup --schematic` at the same corners. In the whole-circuit start-up testbench with the extracted core and the extracted bias (`signoff sim signoff/pastel_bridge.toml startup` at the five corners), the reference settles within 0, 4.15, 0, 0 and 2.17 µs at tt, ss_cold, ss_hot, ff_cold and ff_hot.

The same bias run reports 3788 fF of wiring capacitance (bias.wiring_fF), 1.04 pF of it on ng, whose m2 tracks cross every mirror row. This is small beside the gates of the 64 stacked fingers on ng.

## In the whole circuit

The bridge's configuration lists the bias with its layout, so every whole-circuit testbench simulates the extracted bias. With the extracted bias, the tracking testbench gives the first OTA's pair gm times one bridge resistor (gm_r) and times Rz (gm_rz) as follows (`signoff sim signoff/pastel_bridge.toml tracking` at the five corners):

| Corner | ib_ota1_ua | gm_r | gm_rz |
|---|---|---|---|
| tt | 2.019 | 28.61 | 1.005 |
| ss_cold | 1.486 | 28.35 | 0.984 |
| ss_hot | 1.673 | 28.20 | 0.979 |
| ff_cold | 2.363 | 28.99 | 1.030 |
| ff_hot | 2.688 | 28.47 | 1.012 |

The resolution at tt is 1.166 mK, of which the first OTA's tail current gives 0.572 mK (resolution_mk and tail_current_mk of `signoff sim signoff/pastel_bridge.toml resolution --corner tt`, extracted core and bias).

## Planted faults

Both bias faults patch the schematic and the layout script alike, so LVS still matches and the faulty extracted netlist is what the rows simulate. Their build remakes the netlists, the layout and the extraction.

| Fault | Effect | Row |
|---|---|---|
| startup_disconnected | M20's drain is on a net of its own. The reference stays near zero, and settle_us is 50 µs at every corner. | startup, caught in both configurations |
| bias_mirror_area | Every unit of the ng mirror (M4, M6, M10, M12, M14, M17, M19) is drawn with fingers of W = 0.5 µm, L = 0.5 µm. The ratios and ib_ota1 (2.037 µA at tt) are kept, tail_current_mk rises to 9.16 mK and resolution_mk to 9.21 mK. | resolution, caught |

The startup figures come from the faults check of `signoff run signoff/bias.toml -j 2` and the bias_mirror_area figures from `signoff sim signoff/pastel_bridge.toml resolution --corner tt` on a patched copy (extracted layout).

A slip in M10 alone does not reach the row. M10 keeps its ratio only if each series device keeps W/L = 0.4, so its smallest gate is W = 0.42 µm over 1.05 µm of length, and that copy read 4.13 mK at tt, with ib_ota1 at 1.48 µA. With W = 0.5 µm and L = 1.25 µm it read 3.56 mK (faults check of `signoff run signoff/pastel_bridge.toml --only spec,faults -j 3`). The stacks hold the mirror's flicker down so well that only a slip in the whole mirror moves the resolution past 5 mK.
