# Logic bench: a bound on the mean that a stuck half would pass

The closed-loop bench compares the logic's decoded mean over 16 chopped conversions (N = 64) with the
model's own framed run. Its first bound was the first-order argument of the free-running bench, the first
integrator's range in reference steps over the decisions counted, which came to 0.28: wide enough that a
half whose decisions never changed would still have passed. The bound is now derived from both
integrators (the comment above the check gives the derivation), bounding the second integrator's peak
from the first's, and reads 0.0144 in the logic bench at tt, against a difference of 0.0005 in the same
run.
