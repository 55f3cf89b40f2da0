# Extraction: the high-resistance poly's body counted twice

The project's extraction added an area and perimeter capacitance to the substrate to every drawn poly resistor, because Magic's tech file extracts none. The kit's model of sky130_fd_pr__res_high_po already carries its own, the area term of plain poly over field oxide, half at each end (the subcircuit's two cap_p2ps instances). Only sky130_fd_pr__res_generic_po, the bridge's n+ poly, has none in its model. Every high-resistance resistor was therefore simulated with its body capacitance counted twice, the area term in full and the perimeter term on top: 1.93 pF of the core's 4.08 pF of added body capacitance, on the vcm resistors and the first OTA's common-mode sense and feedback resistors, and about 1.3 pF in the drawn second integrator's R2, Rff, zero and sense resistors.

The extraction now adds bodies to res_generic_po alone (22 resistors, 2.15 pF in the core), and a test checks that a high-resistance resistor gets none.

The second integrator's Miller capacitors, zero resistors and common-mode capacitors were enlarged while the count was still double (the note on the drawn second integrator). Those sizes are kept: its phase margins were rerun on the corrected extraction.
