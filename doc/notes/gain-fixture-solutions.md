# Gain fixture: another solution in some mismatch samples

The model takes the two OTAs' DC gains and the first OTA's offset from inverting-amplifier fixtures with 100 Mohm feedback (the modulator bench's gain runs). A DC sweep went straight from -10 to +10 mV. In 30 fixed-seed mismatch samples at tt (`make offsets`), two gave nonsense: in sample 5 the first OTA's output reached only -2.3 mV at -10 mV of input, and in sample 6 it moved 2 mV either way, a gain of about 0.5. Their block-run offsets then read -6.3 and -5.5 mV against a spread of about 0.7 mV in the other 28.

## Cause

Each sweep's first point is solved without a starting solution, and the fixture, an OTA with its common-mode feedback inside a resistive loop, has more than one. At the operating point at zero input, every device of sample 6's first OTA sits in saturation with at least 0.1 V to spare, and the same sweep started from zero and moved out in steps of 2.5 mV gives -90 mV at -10 mV of input. The circuit is sound; the fixture found the wrong solution.

## Fix

The first OTA's inputs and outputs get a nodeset at 0.48 vdd, its common mode, and each sweep moves out from zero to +10 mV and to -10 mV in steps of 2.5 mV. Sample 5 then gives -95.5 and +92.3 mV at the two ends. Sample 6 still settles where the pair is off, at both ends and at zero, with its inputs at 1.32 V: gate current through the fixture's 10 and 100 Mohm holds them there. In the circuit the virtual grounds see the bridge and the vcm resistors, and no such state exists. A fixture that shows a gain under 20 now stops the bench, and `make offsets` lists such a sample and leaves it out of the spread.
