# Measures in ngspice control blocks

Two bench failures came from ngspice's control language rather than from the circuit.

A comparison written with `<` or `>` inside `let` is read as a file redirection, so the expression is
cut short and the figure is never made. The benches use `lt` and `gt`.

A `meas` threshold written as `{vdd/2}` inside `.control` is not evaluated, because `vdd` is a netlist
parameter and not a vector there. Every measure in the whole-circuit run failed after eight minutes of
simulation. The bench script now writes the threshold as a number taken from the corner's supply, and
gives fixed numeric delays (`td`) instead of the time of another measure.

The comparator bench decides on +-1 mV. Once the configuration's tighter tolerance was dropped to bring
the whole-circuit run to about 3 s of CPU a decision, ngspice's default reltol of 1e-3 (about 1 mV on a
1 V node) left that decision to the solver, and the first decision came out wrong. The comparator deck now
sets its own reltol of 1e-5.
