# demodulator: switch resistance above 0.2 % of R

The first cut built each transmission gate from nfet_01v8 (W = 8, L = 0.15) and pfet_01v8 (W = 24, L = 0.15). The whole-circuit bench read 633 Ω at tt and 1287 Ω at ss_hot against a bridge arm of about 120 kΩ, and the `demodulator` bench, which also tries vcm ± 0.1 V, read up to 2.4 kΩ (1.6 % of R) at ss_hot and 2.1 kΩ at ss_low_hot_lv. Near vcm the NMOS has about 1 V of gate drive less a threshold raised by the body effect, and the regular PMOS, whose threshold is close to 1 V, hardly conducts at all. Both devices are slowest at ss and hot, where R is not low enough to hide them.

The switches are now nfet_01v8_lvt (W = 32, L = 0.15, four fingers) and pfet_01v8_lvt (W = 64, L = 0.35, eight fingers). The worst reading of the `demodulator` bench on the schematic is 148 Ω, or 0.131 % of R, at ss_low_hot_lv with the virtual grounds at vcm + 0.1 V. Among the locked corners the worst is 176 Ω (0.118 %) at ss_hot.

Tying each PMOS body to its output node would remove its body effect and take about 15 % off the worst reading, but it needs a well of its own for every output node, so it is kept in reserve.
