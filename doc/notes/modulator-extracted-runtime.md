# Whole-circuit run time on the extracted core

Magic writes every transistor finger as a device of its own, so the extracted core held 254 transistors against about 50 instances in the schematic. A 12 us slice of the modulator bench's circuit took 67 s of CPU on it, against 22 s with the schematic core, and the first whole run on the extracted core did not finish within the bench's 20 minutes.

The project's extraction (layout/extraction.py) now merges fingers that share their nets, model, width and length into one instance with m and mult, so the kit's mismatch is scaled to their number as in the schematic. The extracted core then has 60 transistor instances, the same slice takes 33 s, and the whole modulator run at tt takes about 17 minutes, 4.7 s of CPU a decision.
