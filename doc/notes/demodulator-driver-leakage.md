# demodulator: driver leakage at ff and hot

With the drivers' PMOS at L = 0.15, the `demodulator` bench read 2.7 µW of driver power at ff_high_hot_hv, against 0.65 µW at tt. About 0.7 µA of it flowed with dem at rest. The off PMOS of whichever output inverter holds its node low leaks that much at ff, 85 °C and 1.98 V, because pfet_01v8 at L = 0.15 has a subthreshold current about 300 times that at L = 0.18 in the kit's ff model. The on current drops only 12 %.

Every PMOS in the drivers is now drawn at L = 0.18. The same bench then reads at most 1.1 µW at ff_high_hot_hv and 0.66 µW at tt, with 0.09 µW more in the kit buffer that drives dem.
