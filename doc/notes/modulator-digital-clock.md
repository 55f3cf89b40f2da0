# Whole-circuit run: the logic's clock as a digital source

With the bias, the second integrator and the comparator drawn, a whole-circuit run of the modulator bench took 7.3 s of CPU a decision period alone at tt, and 7.8 to 8.5 s in a run of `.ci/run` where every configuration shared the machine, against 5.2 s with only the core drawn. The eight runs of the decisions rows then came to about 180 CPU-minutes, most of what CI may spend on a machine of two cores.

## Cause

The bench clock was a pulse source with 0.2 ns edges through a kit inverter into the co-simulated control. Every edge is a breakpoint, and ngspice restarts its time step small after each one. Over the first 40 us of the tt circuit the run took 24 712 time points and 81 864 iterations, and 133 s of CPU. With the clock as a digital source it took 15 234 time points, 43 279 iterations and 70 s. No analog block takes the 8 MHz clock: it drives only the conversion logic, which runs as RTL through d_cosim, and the logic's outputs still reach the analog cells through dac bridges and kit buffers with their own edges.

## Fix

The clock is an XSPICE digital oscillator (d_osc) rising at every whole clock period, fed straight into d_cosim. The delays from the clock edge to the bridge drive and to the switch gates are read against that edge (0.90 and 1.15 ns at tt, against 1.00 and 1.25 ns from the analog clock through the inverter), and the model takes them as before.

The Icarus shim reports a time reversal where ngspice rejects a time step after the logic has run to the end of it. The logic then waits until the analog time has caught up, so a comparator output can reach it at most that late. A tt run has 37 of them, none over 2.61 ns, against the 250 ns between eval's rise and the capture of the decision. The bench counts them (`time_reversals`, `time_reversal_max_ns`) and fails a run with one over 5 ns. Every other error in the log still fails the run.

With an oscillator that starts low (d_osc phases below 180 degrees) the co-simulated control stayed in reset for the whole run, and the same netlist ran normally with a phase of 180 degrees or more. The cause was not traced; the bench uses 180 degrees, at which the clock starts high.

The tt run on the drawn blocks then took 3.69 s of CPU a decision period and gave a decoded mean of 0.5111 against the model's 0.5077 on the same sequence, +0.0034, where the analog clock had given +0.0046 (bench `modulator` at tt, 2026-12-20).
