# ota_miller: open-loop gain and swing in the ota2 bench

The open-loop gain was first read as the ratio of output to input in the integrator under Tian's voltage injection. Below about 20 Hz the input difference there is a few parts per million of the injected signal, because C2 is nearly open, and the ratio rose to 110 dB at 0.1 Hz. The true figure is about 65 dB. The bench now reads the gain and the unity-gain frequency from a separate copy of the cell whose inputs are driven directly and whose outputs carry Rff and C2 as a load.

The swing was first found with a DC sweep of a second copy at a closed-loop gain of -1. With the open integrator in the same deck and the kit's hsa compatibility mode, every DC point took the solver a long time, and the sweep alone ran for 74 s. The swing is now read from a slow differential ramp in the transient run, which adds under a second.
