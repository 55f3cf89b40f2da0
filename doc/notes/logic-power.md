# Conversion logic: power of the decimator

The first cut of the decimator ran two accumulators, each on its own gate, and the control's period
counter on one gate. In a transistor-level run of the logic alone at tt (6 to 14 us after release) it drew
1.65 uW more than the old control's 2.90 uW, over the budget of about 1.5 uW for the new logic. Two
changes brought it to 4.28 uW, 1.38 uW more: the count's upper bits and the conversion settings moved to
a second, slower gate, and the decimator adds the control's own count, which is N - n for the decision
in hand, into one accumulator on each decision of one, instead of two accumulators on every decision.
The code is the same sum, bit for bit.

The logic's four thousand kit transistors then made the whole-circuit power run take 37 minutes at tt
instead of about 5, because each kit transistor is a subcircuit with its own model bins. The power bench
now runs the circuit with the logic through d_cosim (38 s) and the logic's kit cells in a run of their
own, clocked alike, loaded by the same buffers and fed by a comparator stand-in of kit cells that turns
its decision over every period (about 17 minutes). The two supplies add to 109.3 uW at tt, against
109.37 uW from the single run.
