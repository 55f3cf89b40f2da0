# Test tolerances on femtofarads

pytest's approx keeps an absolute tolerance of 1e-12 when only a relative one is given, so every
comparison of capacitances in farads passed whatever the value: 0.0 compared equal to 101.94e-15. With
the absolute tolerance set to zero, two tests of the bridge's section capacitance failed by a factor of
two. The mean was taken over the inner nodes of five sections whatever the netlist held, so the
two-section cases in the tests were averaged over sixteen names where four exist. The drawn bridge has
five sections, so the modulator's figures were right. The mean is now taken over the inner nodes of the
sections that the netlist has, and every test of a value below a picounit gives its tolerances in full.
