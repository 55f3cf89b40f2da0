# Drawn core: matched groups

The core is drawn by layout/core.tcl with the PDK's Magic device generators. Every matched group below is one array whose members share a centroid, with dummies that repeat the members' own geometry. The figures are drawn dimensions.

## Bridge resistors

The four bridge resistors (series and output resistor of each half bridge) are 20 straight sections of n+ poly, W = 1 µm and L = 470 µm, in one row at a 2 µm pitch. Each section is one device between two named nodes, so the extracted netlist keeps the schematic's section nodes (dp, sp1 to sp4, ap and the other three chains), which the modulator testbench reads.

Five units per resistor in a row of 20 cannot share a centroid, because five half-integer offsets never sum to zero. The row therefore has 21 positions with a dummy in the centre, and the sections are placed so that every resistor's first moment is exactly on that centre:

| position | 0 to 9 | 10 | 11 to 20 |
| --- | --- | --- | --- |
| resistor | A C B D D B A C C D | dummy | B B A A D C A C D B |

A is dp to ap, B is xp to outp, C is dn to an and D is xn to outn. Among the placements with an exact first moment, this one has the smallest spread of the second moment (190 to 194 in squared pitches, about 2%), so a parabolic gradient is nearly cancelled as well. Two dummies at each end and the centre dummy have both heads on vss. A substrate tap ring in local interconnect surrounds the row and reaches vss on its own wire, and no clocked line crosses the row.

Each chain starts at one end of its first section and links section to section on alternating sides through its own m2 track (four tracks above and four below the row). The drive ends (dp, dn) and the bridge outputs leave at the bottom, and the capacitor nodes (ap, xp, an, xn) at the top, next to the capacitor array. The drive ends sit in the first two positions, left of every link below the row, so dp and dn cross no bridge node on their way out.

## Bridge capacitors

Each of C1 to C4 (2.41 pF) is four 17.2 µm MIM units, which keeps the total within 0.1% of the former single 34.6 µm device once the perimeter term of the model is counted. The 16 units form a 4 x 4 Latin square, so each capacitor has one unit in every row and column and its centroid in the middle:

| row | units |
| --- | --- |
| 1 | C1 C2 C3 C4 |
| 2 | C3 C4 C1 C2 |
| 3 | C2 C1 C4 C3 |
| 4 | C4 C3 C2 C1 |

A ring of 20 dummy units with both plates on vss surrounds the square. Every plate is taken up to an m5 track of its own net running across its row, and the tracks meet m4 verticals in a channel between the resistors and the array.

## Integrating capacitors

Each side of Cint is 16 units of 27.4 µm (24 pF). The core is 4 rows of 8 with the pattern P N N P P N N P, mirrored from row to row, so both sides share the array's centre, inside one ring of 28 dummies. The top plate is the virtual ground (vgn for the p side, vgp for the n side), so the bottom plate's substrate capacitance loads the zero resistor's node instead of the OTA input.

## Zero resistors and input common-mode resistors

Rz is two n+ poly strips (W = 2 µm, L = 170 µm) side by side between two dummies, from the same material as the bridge so that the zero tracks the bridge.

Each 2 Mohm input common-mode resistor is 20 segments of high-resistance poly (W = 0.35 µm, L = 100 µm) in series, joined in m1 and m2. The two resistors are interleaved ABBA along one row with two dummies at each end, and the row has its own tap ring.

## Transistors

Every transistor is drawn finger by finger as the schematic's unit (W/nf, or one copy of an m group), each finger a separate device with a substrate tap column beside it, so every finger sits within 2 µm of a tap. Fingers of one row share their tracks, with sources and drains on m2 below the row and gates on m2 above it. Every row ends in dummy fingers with all terminals on the bulk. Netgen merges the parallel fingers, so LVS compares the summed width.

| group | arrangement |
| --- | --- |
| bridge drivers | output stages split into the schematic's two fingers, one dummy at each row end |
| demodulator switches | nmos row 9 11 13 15 15 13 11 9 twice, pmos rows 10 12 14 16 16 14 12 10 twice and its mirror, so every switch shares the centre of its rows |
| OTA input pair | two rows of 12, ABBAABBAABBA over BAABBAABBAAB |
| OTA loads and cmfb nmos | six rows of 8: ABBAABBA, CDDCCDDC, BAABBAAB, ABBAABBA, DCCDDCCD and EABVXBAF (A and B the loads, C and D the cmfb trim devices, V the bias diode, E and F the cmfb diodes, X a dummy) |
| OTA cascodes | one row PQQPPQQPQPPQQPPQ |
| OTA current sources | four rows of 10 tail units, with the bias diode, the cascode bias and the cmfb tail in the middle of the two inner rows |
| OTA cmfb pmos | M12 M13 M14 M12 in one row |

The OTA's cmfb resistors R1, R2, R4 and R5 (2000 µm each) are 20 segments of 100 µm, interleaved ABCDDCBA on both sides of the single R3 segment. R6 (941 µm) is 10 segments of 94.1 µm in a row of its own, and C1 and C2 are one pair of 10 µm units inside a ring of ten dummies.

Clocked gate tracks (drive, dem and its driver outputs, reset) stay above their rows and run to channels on the right, and signal tracks run to channels on the left, so no clocked line crosses a signal net. Where the gate tracks of one row lie next to the signal tracks of the row above, a vss track is placed between them as a shield.
