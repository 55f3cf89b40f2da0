# demodulator: injected charge read from the load current

The first version of the `demodulator` bench integrated the current into each 5 pF load over 30 ns around the dem edge. The result moved between -80 fC and +66 fC when the drivers were resized by a few percent, with no trend. The load current rang from step to step by ±70 µA for tens of nanoseconds after each edge. Trapezoidal integration rings like this when a capacitor is tied to a source through a small resistance, and the integral then depends on where the window ends.

The bench now takes the charge from the step of each load's voltage, averaged over 8 ns before the edge and 10 ns after it. It reads below 0.25 fC per half and per edge at every corner on the schematic, and the two halves agree to within 1e-7 fC. The on-going and off-going gates of each output node take and give back nearly the same channel and overlap charge, so only this small common-mode residue is left.
