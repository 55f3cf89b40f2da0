# ota_telescopic: output range with the output common mode at vcm

With the output common mode held at the input common mode, each pair device has |Vds| = |Vgs|, and the NMOS stack needs about Vdsat(load) + Vdsat(cascode) + 0.1 V below each output. The loads are kept at gm below a quarter of the pair's, so their Vdsat is 0.47 to 0.52 V. At the ss corners vcm is low (0.64 V at ss_cold) because the pair's Vsg is 0.77 V there, and the stack does not fit below vcm. The cascodes sit 40 to 53 mV inside triode at the operating point, and the outputs cannot swing down at all.

The range below is per side, with every device 50 mV clear of Vdsat, at the vcm that leaves the tail exactly 0.1 V above Vdsat. A negative value below vcm means that the lowest usable output is above vcm.

| Corner | vcm (V) | Above vcm (mV) | Below vcm (mV) | Usable outputs (V) | Centred range (mV) |
|---|---|---|---|---|---|
| ss_cold | 0.638 | 610 | −86 | 0.72 to 1.25 | ±262 |
| ss_hot | 0.769 | 452 | −112 | 0.88 to 1.22 | ±170 |
| tt | 0.947 | 443 | 182 | 0.77 to 1.39 | ±313 |
| ff_cold | 1.137 | 436 | 470 | 0.67 to 1.57 | ±453 |
| ff_hot | 1.268 | 241 | 455 | 0.81 to 1.51 | ±348 |

This is not fixed in the first cut. An output common mode set by an internal reference between 0.99 V (ss_cold) and 1.16 V (ff_hot) would give the centred range, which meets ±0.26 V everywhere except ss_hot. The cost is a difference between input and output common mode while the reset switches across Cint are closed.

The table comes from the `ota1` bench on the schematic at each corner.
