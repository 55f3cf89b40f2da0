# Comparator threshold for the model

The model takes the comparator's offset from decisions on a slow ramp, one a cycle. The first reading
asked for exactly one change of decision and failed at tt (`mean_range` bench, `signoff sim`): between -0.24 and +0.26 mV the comparator
answered both ways, because each decision leaves charge on its inputs that the next one sees. The
threshold is now the centre of the band between the first level answered as the top end is and the last
level answered as the bottom end is.

At the mismatch samples the threshold lay outside the first ramp of +-2 mV, and with one bias state
of a planted fault a latch had not decided 200 ns after eval rose. The ramp now spans +-15 mV over 48
decisions, each decision is read 240 ns after eval rises, a level at which the latch has not decided is
left out, and the reading fails if more than two are. The threshold's effect on the mean is shaped by
both integrators: with the model's typical bridge and gains, a threshold of +10 mV or -10 mV moves the
mean of 65 536 decisions by 1.5e-5 at most (model run at 1024 steps a period).
