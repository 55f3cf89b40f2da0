# ota_miller: slow settling with a large Miller capacitor

The first cut used Cc = 1.15 pF. The loop in the second integrator crossed over at 0.55 MHz with 99° of phase margin, but the virtual ground still held 8 mV of a 100 mV input step at the end of a 1 µs half period. The output moved 187 mV in that half period where the ideal integrator with its feedforward resistor moves 225 mV.

Cc was cut to 0.29 pF (12 µm by 12 µm). The crossover is now about 2 MHz with 72° to 76° of margin, and the half-period step at tt is 219 mV, within 3 % of the ideal. The rest of the shortfall is the input error that a finite bandwidth needs to drive the ramp.

The figures in this note come from the `ota2` bench on the schematic at tt.
