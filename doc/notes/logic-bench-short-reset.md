# Logic bench: a reset pulse shorter than a clock

One of the disturbance cases asserts rst_n for 20 ns between two clock edges. The bench's own count of
slots and periods advanced on clock edges only, so it missed the reset, kept its framing, and reported
133 338 failures against a control that had correctly restarted. The bench now restarts its framing from
rst_n itself, asynchronously, as the control's synchroniser does, and the case passes with every check
counted.
