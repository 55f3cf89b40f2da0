# Gain fixture: another solution in some mismatch samples

The model takes the two OTAs' DC gains and the first OTA's offset from inverting-amplifier fixtures with 100 Mohm feedback (the modulator bench's gain runs). A DC sweep went straight from -10 to +10 mV. In 30 fixed-seed mismatch samples at tt (`make offsets`), two gave nonsense: in sample 5 the first OTA's output reached only -2.3 mV at -10 mV of input, and in sample 6 it moved 2 mV either way, a gain of about 0.5. Their block-run offsets then read -6.3 and -5.5 mV against a spread of about 0.7 mV in the other 28.

## Cause

Each sweep's first point is solved without a starting solution, and the fixture, an OTA with its common-mode feedback inside a resistive loop, has more than one. At the operating point at zero input, every device of sample 6's first OTA sits in saturation with at least 0.1 V to spare, and the same sweep started from zero and moved out in steps of 2.5 mV gives -90 mV at -10 mV of input. The circuit is sound; the fixture found the wrong solution.

## Fix

The first OTA's inputs and outputs get a nodeset at 0.48 vdd, its common mode, and each sweep moves out from zero to +10 mV and to -10 mV in steps of 2.5 mV. Sample 5 then gives -95.5 and +92.3 mV at the two ends. Sample 6 still settles where the pair is off, at both ends and at zero, with its inputs at 1.32 V: gate current through the fixture's 10 and 100 Mohm holds them there. In the circuit the virtual grounds see the bridge and the vcm resistors, and no such state exists. A fixture that shows a gain under 20 now stops the bench, and `make offsets` lists such a sample and leaves it out of the spread.

## Again at ss_cold, under signoff's settings

A clean-clone `.ci/run` then stopped at ss_cold: the sweep to +10 mV settled with the pair off (gains 20.7 and 11.2), and the sweep to -10 mV was sound. Run by hand with the same deck and ngspice's defaults it was sound too; with the `.spiceinit` that signoff writes for its runs it failed again, so the run settings decided it. Printing every step showed the cause: from each step, ngspice's Newton iteration ran out of its 50 iterations (itl2) before converging, so every step restarted the operating point with gmin and source stepping, and two of the five steps landed where the pair is off. The fixture's loop gain of about 160 and the 100 Mohm feedback make each step slow to converge from the step before.

The gains deck now allows 500 iterations a step (`.options itl2=500`). Each sweep then continues from the step before, and only each analysis's first point starts afresh, from the nodeset. Run with signoff's settings on the decks of all five corners and three mismatch samples of that CI run, each gave a first-OTA gain of 150 or more across the two ends (decks in build/signoff/pastel_bridge/spec/modulator/, 2026-12-21).

In `make offsets` on the same commit after that CI run (30 fixed-seed samples at tt, 2026-12-21), every sample gave a gain, sample 6 among them: 167, with its output at +97 and -90 mV at the two ends. None was left out.
