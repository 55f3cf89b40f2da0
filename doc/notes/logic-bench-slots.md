# Logic bench: unknown outputs and the first period after release

The first run of the closed-loop logic bench reported a failure at every clock, each naming outputs that
were all 0 or 1. In Icarus 13, `$isunknown` of a concatenation of one-bit signals returns 1 whatever the
bits hold, while it reads a declared vector correctly. The bench now tests the reduction XOR of the
outputs against x, and the reset test copies the outputs into a vector before it looks at each bit.

The next run failed once, on the second rising edge of drive, 15 clocks after the first. The release slot
is phase 0 with drive still held low by the registered reset, so drive first rises in slot 1, as the
model's own loop starts there. The bench counts slots from the release slot and expects the first rise in
slot 1 and every later one in slot 0.
