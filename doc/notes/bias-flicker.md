# Bias: the tail current's flicker

With chopped conversions the tail current's noise became the largest line of the resolution, 1.35 mK from the bias and 0.31 mK from the first OTA's tail devices at tt (resolution bench). It moves gm of the input pair, hence the loading and the bridge phase itself, so chopping does not remove it.

## Cause

A device breakdown of the tail-current .noise run at 1 Hz put 90 % of the power in the bias's NMOS mirror on ng: the diode side M6 63 %, the reference output M10 16 % and M4 11 %. The OTA's own diode XM1 and the bias's PMOS diode M1 had about 4 % each. M6 outweighs M4 because the beta multiplier's loop returns part of any current error in the Rb leg, about 1.7 times in amplitude at these gm ratios.

These devices were W = 2, L = 20 um at gm/Id of 9, in moderate inversion. Runs with the same bias and other mirror sizes showed that their flicker follows channel length and hardly gate area:

| NMOS mirror units | dI/I from the bias at 1 Hz |
|---|---|
| W = 2, L = 20 (as built) | 30.7 ppm/rtHz |
| W = 8, L = 20 (four times the area) | 25.7 |
| two of W = 2, L = 20 in series | 16.6 |
| four of W = 2, L = 20 in series | 10.9 |

The kit's nfet_01v8 has no model beyond L = 20 um, so a longer channel is drawn as a stack of L = 20 um devices with a common gate.

## Fix

- Every NMOS unit on ng (M4, M6, M10, M12, M14, M17, M19) is a stack of four W = 2, L = 20 um devices, an 80 um channel. Their ratios are kept, so every output current is unchanged.
- The cascodes M3, M5 and M9 are L = 4 um instead of 1, because with the stacks' lower output resistance their own flicker began to reach ng.
- M11 and M13, the cascodes of the second OTA's and the comparator's references, are removed. Those currents need no cascode, and the stacks need the headroom at 1.62 V.
- M7 is 7.5 um wide instead of 2.5, so vcn rises and the stacks keep their drain voltage.
- The stacks lower the core current by about 1 % against the same Rb, so Rb is 1400 um instead of 1410. gm R of the first OTA's pair is then 28.20 to 28.98 over the locked corners and 27.35 to 29.92 over the crossed ones (tracking bench), against 28.23 to 29.00 and 27.41 to 29.93 before.
- The gate capacitance on ng grew about fourfold, and the start-up took up to 11.7 us to settle. M20, the injector, is now W = 4, L = 0.5 um, which brings the start-up back to a few microseconds.

The tail-current lines are now 0.48 mK from the bias and 0.31 mK from the tail devices, 0.57 mK together, and the chopped resolution is 1.17 mK (resolution bench at tt, schematic bias, extracted core). With the bias drawn and extracted as well, the clean-clone CI run of commit 1dce247 gives the same two lines and 1.16 mK. The bias draws 7.4 uW at tt against 6.8 before (bias bench), mostly M7.

The first OTA's tail mirror was left as drawn. Its line comes from the diode XM1, and halving it would take all forty units of the mirror to L = 10 um, a redraw of the core's tail rows and about 17 pF more on the OTA's reference node.
