# ota_telescopic: no output range below vcm at ss

In the first cut the output common mode was held at the input common mode, and the loads (W = 0.56 µm, L = 20 µm units) ran at a vdsat of 0.47 to 0.52 V to keep their gm below a quarter of the pair's. At ss the NMOS stack did not fit below vcm. The `ota1` bench on the schematic put the cascodes 40 mV (ss_cold) and 53 mV (ss_hot) inside triode, with no range below vcm at either, and at ff_hot the range above vcm was 241 mV against a 248 mV peak swing. The reset switches tied each output to its own virtual ground, so no common mode left every device clear in reset either.

The fix has three parts:

- The output common mode has its own reference, 0.48 vdd, because the upper end of the range is set by the replica-placed vcm and the lower end by the load stack, which sit about equally far from the two supplies.
- The loads are seven times wider (W = 4 µm units), so load and cascode together need about 0.45 V. Their flicker noise referred to the input does not grow with width at a fixed length and current, and the noise row improved because the common-mode feedback now injects through long load units instead of short devices.
- Reset shorts the outputs together and the virtual grounds together.

The resulting ranges and swings are tabulated in "ota_telescopic: output range and first-integrator swing".
