# Readout noise referral

The first noise bench kept the bridge itself at the integrator's inputs and referred the output noise to
a test source in series with the p input. At 1 kHz the bridge is a few picofarads, so the current noise
of the two 2 Mohm vcm resistors was referred through tens of megohms and dominated. The figure, 52 at tt,
described the bench and not the sensor, whose signal and readout noise meet at f0 after demodulation.

The bench now replaces each half bridge by a resistor of the same poly equal to the real part of the
half bridge's output impedance at f0. At 1 kHz, where the OTA's noise is white, the readout then sees
the source resistance that it sees at f0, and the ratio of the readout's output noise to that of the two
source resistors is the readout noise referred to the bridge.

That resistor was first 1.2 R, the real part for an ideal bridge, which gave a ratio of 0.578 at tt. The
resolution bench's AC run of the bridge with its drivers and the poly bodies reads 123 kohm (1.02 R) at
tt, because the bodies' distributed capacitance takes part of the output current. With the resistor at
123 kohm (2410 squares) the noise bench gives 63.9 nV/sqrt(Hz) for the bridge and a ratio of 0.601 at tt
(schematic .noise).
