# Drawn core: extracted capacitance

Magic's extraction of the drawn core (capacitance only) adds the wiring and plate capacitance below. Resistor bodies carry none, as expected, and are added later by the project's own extraction. Values are totals on each net from Magic's netlist of core.

| net | extracted total |
| --- | --- |
| xbridge ap, an | 366 fF, 365 fF |
| xbridge xp, xn | 531 fF, 533 fF |
| bp, bn | 122 fF, 129 fF |
| xint1 vgp, vgn | 2198 fF, 2193 fF |
| xint1 zp, zn | 1754 fF, 1753 fF |
| outp, outn | 156 fF, 170 fF |
| xota tail | 382 fF |
| xota xn, xp | 275 fF, 242 fF |

The two half bridges agree within 0.5% on every node, because the track order in the capacitor array mirrors the p and n nets about the vss track.

## Double count under MIM plates

Magic's sky130A extraction rules count m4-to-m3 overlap capacitance (84.03 aF/µm² with 70.52 aF/µm of fringe) under every MIM top plate, in addition to the MIM device itself. In silicon the capm layer lies between the two and belongs to the top plate, so this extra capacitance does not exist. It adds about 30 fF to each 17.2 µm unit and 80 fF to each 27.4 µm unit, which is 4 to 5% of every MIM capacitor (1.26 pF across each Cint, about 120 fF across each series bridge capacitor). The project's extraction (layout/extraction.py) takes it off the coupling between each MIM's two nets, with the tech file's own figures.

## Loop stability

The stability_int1 testbench gave the following on the first extraction, before the poly bodies were added and before the common-mode bypass capacitors grew (see the note on the common-mode loop margin with the poly bodies).

| corner | pm_dm (deg), extracted | ugf_dm (MHz), extracted | pm_cm (deg), extracted | pm_dm, ugf_dm, pm_cm on the schematic |
| --- | --- | --- | --- | --- |
| tt | 81.6 | 5.65 | 58.8 | 76.9, 9.73, 62.2 |
| ss_cold | 82.3 | 5.56 | 63.8 | |
| ss_hot | 81.7 | 4.51 | 64.1 | |
| ff_cold | 81.5 | 6.85 | 54.4 | 76.8, 11.84, 58.1 |
| ff_hot | 80.9 | 5.76 | 55.0 | 76.0, 9.64, 59.0 |

The pm_int1 row (pm_dm of at least 55 degrees) is met at every corner. The extracted wiring lowers the differential unity-gain frequency by about 40% and the common-mode phase margin by 3 to 4 degrees.
