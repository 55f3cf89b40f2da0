# Modulator bench: the first OTA's offset in a chopped run

The bench reads the first OTA's offset in the whole-circuit run itself, so that a mismatch sample counts
its own draw: the virtual grounds' mean difference less the integrator's mean state over the OTA's gain.
On the first chopped run at tt (N = 64, extracted core) this read -116 uV, against -27 uV from the
unchopped stream before, and over different windows of the same run it ranged from -233 to +240 uV.

Period by period the virtual grounds' mean swings by +-6 mV with the dem pattern of the period, the
demodulated bridge current through the front end's input impedance, and a window of 64 periods whose
patterns do not balance exactly keeps some of it. That share follows the drive, so it changes sign in the
chopped half, while the offset does not. The bench now groups the decision periods by their dem pattern
(the selection the period rises on and the one it falls on), adds each pattern's mean in the inverted half
to its mean in the other, and averages the patterns that occur in both, leaving out the first period after
each reset. On the same run this gives -26 uV. The unchopped stream keeps the old reading.
