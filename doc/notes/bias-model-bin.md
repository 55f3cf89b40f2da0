# Bias: zero-current operating point at ss

The first cut used W = 0.42 µm at L = 20 µm for the cascode-bias diode and the start-up pull-up. At the ss corner that geometry falls in a model bin whose derived Pclm is negative, and BSIM4 reports a fatal parameter check. ngspice did not stop. It printed the operating point of a dead core (5.6 pA out of ib_ota1, vcm at 37 mV), and the run failed only later in the supply sweep. The same geometry passes at tt and ff.

Both devices were widened to W = 0.5 µm, which clears the check at every corner. Any bench log at ss should be searched for "Fatal" after a change of narrow long devices, because the figures printed before the failure look plausible.
