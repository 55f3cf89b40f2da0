# first integrator: reset residue

A chopped conversion starts each half with both integrators in reset. The control holds reset high from slot 4 of the half's last decision period through ResetPeriods whole drive periods, 12 + 16 ResetPeriods slots of 125 ns, while drive and dem keep running. Whatever the reset leaves of the first integrator's differential state moves that half's code, and because the state at the end of a half varies from half to half, the residue is noise. It must stay within 20 µV of zero from the peak swing at every corner.

## Time constant

While reset is high, the differential charge on the two Cints flows round a loop made of the two Cints in series (12 pF), the two Rz and the two reset switches. The OTA sees the drop across the virtual-ground switch at its input and drives its output current into the output switch, which adds a term in gm Ron² to the loop resistance:

τ = (Cint / 2) (2 Rz + Ron,out + Ron,vg + gm Ron,out Ron,vg)

With 2 Rz = 8.2 kΩ at tt the floor is about 0.1 µs. The reset lasts 3.5 µs with ResetPeriods = 1, and taking 0.45 V down to 20 µV needs ln(22 500) = 10 time constants, so τ must stay under about 0.35 µs at every corner.

The switches as found were an nfet_01v8 (W = 1 µm) and a pfet_01v8 (W = 2 µm) at L = 0.15 µm for each pair of nodes. At ss_cold the outputs sit at 0.77 V and the virtual grounds at 0.61 V (reset bench, extracted core), with 1.62 V on the gates, where neither device is far above threshold. The table gives the resistance of one pair with 1 mV across it at a given node voltage (the kit's model, operating point of the two devices alone).

| Node voltage | nfet 1 + pfet 2, ss_cold | nfet_lvt 4 + pfet_lvt 8, ss_cold | nfet 1 + pfet 2, ss_hot | nfet_lvt 4 + pfet_lvt 8, ss_hot |
|---|---|---|---|---|
| 0.6 V | 5.2 kΩ | 0.51 kΩ | 4.9 kΩ | 0.62 kΩ |
| 0.7 V | 19.8 kΩ | 0.88 kΩ | 10.4 kΩ | 0.84 kΩ |
| 0.8 V | 161 kΩ | 2.05 kΩ | 24.6 kΩ | 1.25 kΩ |
| 0.9 V | 303 kΩ | 2.56 kΩ | 18.7 kΩ | 1.66 kΩ |

The old output switch sits on the steep part of this curve at ss_cold, where 0.1 V more on the outputs costs a factor of eight. The time constants below are fitted to the difference between a charged and a zero start while reset is high, over about two decades below 3 mV.

| Corner | τ, switches as found | τ, lvt switches |
|---|---|---|
| tt | 0.37 to 0.41 µs (schematic) | 0.12 µs |
| ss_cold | 1.97 µs (schematic), 1.91 to 1.96 µs (extracted) | 0.17 to 0.21 µs |
| ss_hot | 0.99 µs (schematic), 0.84 to 0.88 µs (extracted) | 0.17 to 0.18 µs |
| ff_cold | 0.16 to 0.24 µs (schematic) | 0.08 to 0.09 µs |
| ff_hot | 0.12 to 0.13 µs (schematic) | 0.09 to 0.10 µs |

The schematic figures for the old switches come from a variant of the reset bench with a twelve-period reset that also read the voltage across the Cints, and the extracted ones from the attempt 1 runs below. The lvt figures come from the result run below (extracted core).

## Attempts

| Attempt | Switches | ResetPeriods | Residue | Run |
|---|---|---|---|---|
| 0, as found | nfet_01v8 1/0.15, pfet_01v8 2/0.15 | 1 | 62 mV at ss_cold, 14 mV at ss_hot, 19 µV at tt, 3.1 µV at ff_cold, 1.2 µV at ff_hot | twelve-period variant, voltage across the Cints at the release, schematic |
| 1 | as found | 10 | 8.0 µV at ss_cold, 0.7 µV at ss_hot; 0.3 µV or less at tt and ff at the tenth period in the schematic variant | reset bench with two charging periods, extracted core |
| 2 | nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 8/0.35 | 1 | 10.1 µV or less at all five corners | reset bench, extracted core (result below) |

Attempt 1 costs no area and no power, only 18 µs more reset in every half, 0.44 % of a conversion of 2 x 2048 periods. It meets the limit at ss_cold with ten periods but leaves the reset's time constant on the knee of the table above, so a small shift of the output common mode or of the threshold at ss_cold would need many more periods. Its runs also started from only 0.44 V (ss_cold) and 0.39 V (ss_hot) at the output, which is why the bench now charges for three periods. Attempt 2 was kept.

## Result

The switches are now nfet_01v8_lvt (W = 4 µm, L = 0.15 µm) and pfet_01v8_lvt (W = 8 µm, L = 0.35 µm) for each pair of nodes, with the local inverter unchanged, and ResetPeriods stays at 1. The lvt devices are drawn in two rows of their own above the inverter's, within the space the reset group already had, so the core keeps its 588 x 615 µm and passes DRC and LVS in `signoff/core.toml`. Gate area goes from 0.9 to 6.8 µm², the switches draw no static current, and off they measure 160 GΩ with 0.3 V across at ff_hot (model), against the 2 MΩ common-mode sense resistors. The first-integrator loop keeps 80.7 to 81.0° and its common-mode loop 51.9° (ff_cold) to 60.2° (stability_int1 at tt, ss_cold and ff_cold, extracted core). The power bench still reads 108.1 µW at tt (extracted core).

The figures come from `signoff sim signoff/pastel_bridge.toml reset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/sim/reset` on the extracted core.

| Corner | Start, positive | Start, negative | Residue, positive | Residue, negative | residue_uv | injection_uv |
|---|---|---|---|---|---|---|
| tt | 837 mV | -892 mV | -0.05 µV | +3.66 µV | 3.66 | -31.6 |
| ss_cold | 587 mV | -606 mV | -5.12 µV | -2.28 µV | 5.12 | -25.3 |
| ss_hot | 517 mV | -530 mV | -10.13 µV | +5.33 µV | 10.13 | -25.3 |
| ff_cold | 1188 mV | -1291 mV | +1.07 µV | +2.05 µV | 2.05 | -39.3 |
| ff_hot | 1081 mV | -1159 mV | +3.48 µV | +1.97 µV | 3.48 | -39.2 |

With τ under 0.21 µs the loop's own decay leaves less than 0.1 µV at the release. What is left appears at the release itself, with a sign that depends on the corner (opposite for the two starts at ss_hot, the same at the ff corners). It was under 1 µV with the old switches in attempt 1, so it is most likely the switches' injected charge changing with the common modes, which the charged start has moved and which the 2 MΩ vcm resistors restore over tens of microseconds. The fixed injection of -25 to -39 µV, against 0.3 µV for the old switches in attempt 1, is the same in every half and cancels between the halves of a chopped conversion.

## Bench

The `reset` bench runs four copies of the sensor side by side in one transient: one charged by the bridge with dem in phase with the drive for three periods, one against it, one held in reset from the start, and one held in reset with drive and dem still. The residue is each charged copy's output, out1p - out1n, less the held copy's, one drive period after the release. The fourth copy's output at that time is the injection. The starts are read at the output when reset rises and must exceed ±0.45 V, which three periods give at every corner. At the ff corners the start is about three times the corner's peak swing.

Three problems of the bench were met on the way:
- The voltage across the Cints cannot be probed under one name in both netlists (the extracted core flattens xint1.zp to xint1_zp), so the first extracted run at ss_cold stopped with "no such vector". The bench reads the output instead, which differs from the Cint voltage by the virtual grounds' difference.
- Read 2 slots after the release, the tt residue of attempt 0 was 6.0 µV where the settled value is 15.3 µV (schematic). For about 1 µs after the release the bridge and the virtual grounds hand part of the residue back and forth with Cint. One period after the release the reading is within 0.2 µV of the settled value.
- With two charging periods the output reached only 0.44 V (ss_cold) and 0.39 V (ss_hot) on the extracted core, and the bench refused the runs.

The first runs used a relative tolerance of 1e-5 and ngspice's default largest step, which is the 1 ns
print step here. Runs of the same deck at ss_hot, the worst
corner, with other settings (ngspice alone on the deck that signoff wrote in the clean-clone CI run of
2026-12-20, extracted core):

| reltol | largest step | residue_uv | run time |
|---|---|---|---|
| 1e-5 | 1 ns | 10.13 | 5.9 min in the CI run, beside other runs |
| 1e-5 | 5 ns | 11.97 | 116 s |
| 1e-4 | 5 ns | 11.97 | 88 s |
| 1e-4 | 2 ns | 12.03 | 126 s |
| 1e-4 | 1 ns | 12.03 | 220 s |

The residue moves by about 2 µV between settings and not in order of their precision, which is the
reading's numerical floor, a tenth of the limit. The deck now runs at 1e-4 with a largest step of 2 ns.

With every block drawn and extracted, the tt run at 1e-4 and 2 ns took 5.3 min of CPU in a clean-clone CI
run and 264 s alone with KLU, which gave the same residues to 0.001 uV as the default solver. Runs of the
tt deck of that CI run (2026-12-21), alone, with KLU:

| reltol | largest step | residue_uv | run time |
|---|---|---|---|
| 1e-4 | 2 ns | 3.664 | 264 s |
| 1e-4 | 5 ns | 3.699 | 121 s |
| 1e-3 | 2 ns | 0.989 | 177 s |

A relative tolerance of 1e-3 moves the residue by 2.7 uV, and a largest step of 5 ns by 0.04 uV. The deck
now runs at 1e-4 with a largest step of 5 ns, on KLU.

