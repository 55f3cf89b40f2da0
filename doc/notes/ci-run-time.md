# CI run time with every block drawn

With the bias, the second integrator and the comparator drawn and extracted, a clean-clone `.ci/run` took 46.0 minutes on 8 cores and 272 CPU-minutes (user and system, `/usr/bin/time -v`, 2026-12-21), against 30 minutes and 200 CPU-minutes allowed. It passed.

## Where the time went

A sampler read every process's CPU time from /proc every 3 s during that run and summed it by run folder and deck. The largest shares, in CPU-minutes:

| Part | CPU-min |
|---|---|
| modulator: eight whole-circuit runs (circuit.sp) | 81 |
| modulator: block runs, gain fixtures and model runs of those eight | 36 |
| reset decks: five corners, the resolution bench's own and the resolution under a planted fault | 35 |
| block runs for the model elsewhere (crossed ota1 and mean_range, resolution, sensitivity, faults) | 23 |
| gain fixtures elsewhere | 20 |
| power: the logic's kit cells alone (logic.sp) | 18 |
| model runs elsewhere | 11 |
| flow, tests, DRC, LVS, extraction, the blocks' own configurations | about 30 |

## Causes

- The gain fixtures ran the comparator's 80-decision ramp as a transient of the whole fixture deck, with both OTA fixtures and the bias in it: 45 s of the deck's 72 s at tt. The OTAs sit at DC throughout that transient.
- The block runs for the model took a largest step of 2 ns over 16 drive periods.
- The reset deck, four whole sensors side by side at a relative tolerance of 1e-4, took a largest step of 2 ns and ngspice's default sparse solver.
- The logic's power run, four thousand kit transistors over two decision periods, used the default sparse solver.
- With eight slots for the main configuration, its eight whole-circuit runs took every slot, and its power, resolution, reset and flow runs waited for them; the planted faults come after all of them.

## Fixes

Each was checked against the deck of the same run before it was taken (ngspice alone, with the `.spiceinit` that signoff writes):

| Change | Before | After | What moved |
|---|---|---|---|
| comparator ramp in a deck of its own (bias and comparator, at the second OTA's output common mode from the gains run) | 72 s | 43 s for both decks | gains equal to 5 digits; the threshold 0.60 to 1.10 mV, both inside the comparator's own 3 mV band where it answers both ways (tt) |
| block runs at a largest step of 5 ns | 68 s | 35 s | r_input by 0.001 %, x_input by 0.04 %, r_drive by 0.4 % (0.9 ohm against R = 120 kohm), peak current by 0.003 % (tt) |
| reset deck on KLU, largest step 5 ns | 264 s with KLU at 2 ns | 121 s | residue 3.664 to 3.699 uV (tt); the note on the first integrator's reset |
| logic's power run on KLU | 17.8 min | 8.3 min | supply current by 0.02 % (tt) |

A largest step of 10 or 20 ns in the whole-circuit run was tried and not taken: it saved 9 and 17 % of that run's 530 s alone at tt and gave the same code, but the logic then ran up to 7.96 ns ahead of the analog time, beyond the bench's 5 ns bound.

The row on the three mismatch samples' bitstream range moved from `signoff/crossed.toml`, where the `mean_range` bench ran the samples' block runs a second time, to `signoff/pastel_bridge.toml`, where it reads the product-mode model mean that each sample's whole-circuit run already prints (0.5070, 0.5035, 0.5038 there against 0.5070, 0.5034, 0.5031 from `mean_range`, which had no measured skews).

`.ci/run` now gives the main configuration twelve slots at normal priority, so that its long single runs start beside the whole-circuit runs, and runs every other configuration, the block benches and the tests at a lower priority on the cores that it leaves; crossed takes six slots.

## Result

A clean-clone `.ci/run` of commit 1dce247 took 26.6 minutes and 184.1 CPU-minutes (2026-12-21), with every configuration in SIGNOFF PASS. Against the 46-minute run, every row's figure is the same except reset_residue (at most 0.25 uV apart, at ff_cold); the comparator's threshold moved as above, and the block runs' step moved the model's means by at most 5e-6. A run with eight slots for the main configuration was stopped after its eight whole-circuit runs had taken every slot and left its other long runs waiting; one with twelve slots and crossed on three took 29.6 minutes and 199.0 CPU-minutes, crossed ending last.
