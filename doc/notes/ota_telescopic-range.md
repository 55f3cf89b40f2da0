# ota_telescopic: output range and first-integrator swing

The output common mode of ota_telescopic is set by its own reference and no longer follows vcm. The upper end of the usable output range is set by the input pair, whose source sits a fixed tail margin below vdd because the bias cell's replica places vcm there. The lower end is set by the load and cascode, which need about 0.45 V together once the loads are wide (W = 4 µm, L = 20 µm units). Both ends therefore sit about equally far from the supplies, and the centre of the range stays within 20 mV of 0.48 vdd at every corner. The common-mode feedback compares two thirds of the sensed output with a divider at 0.32 vdd, so the output common mode is held at 0.48 vdd. The reset switches short the two outputs together and the two virtual grounds together, so Cint keeps the difference between the two common modes and the differential state still starts at zero.

## Table

Every figure below comes from the `ota1` bench on the schematic, with the bias cell supplying ib and vcm, run on 2026-12-20 before the poly bodies were added to the schematic runs and before the bridge capacitors were re-centred. The same bench afterwards (`signoff run signoff/crossed.toml`, schematic with the drawn core's poly bodies) reads the smallest saturation margin as 68 mV (ss_low_hot_lv) and the smallest spare as 69 mV above and 83 mV below (ff_low_hot_lv). The range is the output excursion from the output common mode at which the first device comes within 50 mV of its vdsat. The swing is the peak first-integrator excursion per side, from the loop run on the bridge's slot charges (see below). The spare is the range minus the swing. The first five rows are the locked corners, the others the crossed corners.

| Corner | vcm (mV) | Output CM (mV) | Sat. margin (mV) | Range above (mV) | Range below (mV) | Swing (mV) | Spare above (mV) | Spare below (mV) | Tail (µA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 854 | 852 | 103 | 466 | 444 | 207 | 259 | 237 | 35.9 |
| ss_cold | 675 | 756 | 98 | 527 | 414 | 141 | 386 | 273 | 25.8 |
| ss_hot | 748 | 764 | 79 | 407 | 353 | 128 | 279 | 225 | 29.6 |
| ff_cold | 981 | 940 | 121 | 524 | 540 | 302 | 223 | 238 | 42.0 |
| ff_hot | 1045 | 943 | 96 | 401 | 457 | 257 | 144 | 199 | 48.3 |
| ss_low_cold_lv | 660 | 752 | 79 | 524 | 390 | 226 | 299 | 164 | 35.4 |
| ss_low_hot_lv | 723 | 763 | 68 | 393 | 320 | 198 | 195 | 122 | 41.3 |
| ss_low_cold_hv | 936 | 932 | 98 | 635 | 566 | 272 | 363 | 294 | 36.6 |
| ss_low_hot_hv | 1007 | 939 | 71 | 515 | 493 | 257 | 258 | 236 | 42.2 |
| ss_high_cold_hv | 955 | 932 | 105 | 646 | 587 | 177 | 469 | 410 | 26.6 |
| ss_high_hot_hv | 1039 | 939 | 82 | 535 | 524 | 164 | 371 | 360 | 30.2 |
| ff_high_cold_lv | 718 | 767 | 124 | 412 | 396 | 142 | 270 | 253 | 29.4 |
| ff_high_hot_lv | 790 | 771 | 103 | 295 | 324 | 141 | 154 | 184 | 33.7 |
| ff_high_cold_hv | 1006 | 940 | 127 | 540 | 564 | 177 | 363 | 387 | 30.1 |
| ff_high_hot_hv | 1085 | 943 | 106 | 428 | 493 | 174 | 254 | 319 | 34.2 |
| ff_low_cold_lv | 698 | 766 | 118 | 402 | 370 | 237 | 165 | 133 | 41.2 |
| ff_low_hot_lv | 756 | 770 | 93 | 274 | 287 | 210 | 63 | 77 | 47.6 |

The tightest corner is ff_low_hot_lv, where the bias current is highest (low poly resistance, hot) and the supply lowest. Its range is 1.3 times the swing above the common mode and 1.37 times below it.

## Swing estimate

The bench drives the real wien_bridge into integrator1 with the demodulator held, samples the differential output at the 16 clock slots of one settled drive period, and runs the second-order loop slot by slot on those steps, with the references, selection and decision timing of the conversion control and the coefficients of integrator2 (R2 = Rff = 1 MΩ, C2 = 4 pF). The peak over 1200 decisions, including the excursion within each slot and the output common-mode ripple, is multiplied by 1.3. The factor covers what the loop leaves out, mainly the drop across Rz, which flips with dem. With it, the estimate bounds the whole-circuit peak swing of the first cut at every locked corner. The factor was fitted at the locked corners, not derived, and the loop in the bench repeats what the model does. On the drawn core the estimate still bounds the clean-clone run of 2026-12-20 (extracted core): 185 against 120 mV at tt, 129 against 93 at ss_cold, 129 against 81 at ss_hot, 268 against 224 at ff_cold and 245 against 165 at ff_hot.

| Corner | Loop estimate ×1.3 (mV) | Whole circuit, first cut (mV) |
|---|---|---|
| tt | 207 | 142 |
| ss_cold | 141 | 91 |
| ss_hot | 128 | 99 |
| ff_cold | 302 | 251 |
| ff_hot | 257 | 248 |

The whole-circuit figures were measured from vcm with Cint = 24 pF, and include the first cut's output common-mode error of up to 24 mV.
