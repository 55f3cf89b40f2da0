# Bias: the reference read across a sense resistor

Eight benches read the first OTA's reference current as the drain current of the bias's output cascode, a device probe that exists only in the schematic. An extracted bias renumbers its devices, so those runs would have voided, and with them the decisions, power, start-up, stability, noise and resolution rows.

The bias now carries a sense resistor, R3 (res_high_po, W = 0.35 um, L = 50 um, about 50 kohm), between its ib_ota1 port and the output cascode's drain, the net sense. The cascode keeps the current independent of the drop, which is 75 to 135 mV over the locked corners. Each bench reads the current as the voltage across R3 divided by the voltage of a copy of R3 at 1 uA in the bench itself, so the corner's and the sample's sheet resistance cancel. The reading equals the current of the schematic's load ammeter to four digits at every locked corner (tracking and bias benches).

The start-up bench runs from zero volts, so it takes the copy's value at the end of the run. The window of 1.1 to 3.4 uA still holds the reference with room at every locked and crossed corner (1.49 to 2.69 uA).

A noise-bench bug came to light with the change. The pair's gm exponent was read over a two-point DC sweep whose stop and step were printed to six digits, and the rounding dropped the second point. The sweep now stops half a step past the second point.
