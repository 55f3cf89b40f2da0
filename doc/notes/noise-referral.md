# Readout noise referral

The first noise bench kept the bridge itself at the integrator's inputs and referred the output noise to
a test source in series with the p input. At 1 kHz the bridge is a few picofarads, so the current noise
of the two 2 Mohm vcm resistors was referred through tens of megohms and dominated. The figure, 52 at tt,
described the bench and not the sensor, whose signal and readout noise meet at f0 after demodulation.

The bench now replaces each half bridge by 1.2 R of the same poly, the real part of the half bridge's
output impedance at f0. At 1 kHz, where the OTA's noise is white, the readout then sees the source
resistance that it sees at f0, and the ratio of the readout's output noise to that of the two source
resistors is the readout noise referred to the bridge. The bridge part that the noise bench gives at tt (schematic .noise), 69.1 nV/sqrt(Hz), equals
sqrt(2 x 4kT x 1.2 R) for R = 120 kohm.
