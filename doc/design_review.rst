Design review
=============

The plan was reviewed before any design work, by working concrete cases through it at the worst corner.
Each finding below names its failing case, the fix that the design carries, and the run that covers it.
"Exists" means the run is in the project now and is part of ``signoff run``; "later" means it is listed in
``signoff/pending`` until it is built. Case 14 came from a second reading of the plan, and cases 15 to 19 from
a review of the first landing's clean-clone run and of the plan for the drawn core. Cases 20 to 29 came from a
review of the whole specification built and of the plan for chopped conversions; case 29 is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.62 V and -20 C a standard-threshold PMOS pair needs about 1.14 V of gate-source voltage, so with vcm at 0.6 V its source would sit above the supply and the tail would collapse.
     - serious
     - The first OTA's pair is pfet_01v8_lvt, and vcm comes from a replica of the pair and its tail in the bias cell, so the tail keeps 0.1 V of margin.
     - Exists: the ``ota1`` block bench prints the smallest saturation margin at each corner; the ss_cold corner in every row. The cascodes of the first cut sat inside triode at both ss corners, which case 15 mends.
   * - 2
     - A self-timed start-up leaves the zero-current state valid at DC, so a bench starting from its operating point can settle there and report a stale figure.
     - serious
     - The start-up senses the core current and stays connected at DC. Every bench checks the first OTA's tail current against 20 to 60 uA (the T/R bias moves it from 26 to 48 uA over the corners) and gives no figure outside it.
     - Exists: the ``startup`` row at five corners, the ``bias`` bench's upward vdd sweep (``dc_solutions_ok``), and the planted fault ``startup_disconnected``.
   * - 3
     - A model with R, C, alpha, gains and offsets alone, at the fundamental, misses the loading, the switch resistance, the skew and the square-wave harmonics by 0.06 or more in the mean, beyond the 0.025 of the typical row.
     - serious
     - The model integrates the bridge ladder in time under the square drive and takes R, C, the parasitics, the loading, the drive resistance and the skews from runs at the same corner. Its mean is taken over 16 384 decisions.
     - Exists: the ``decisions_tt`` and ``decisions`` rows, and the model's test against a bridge current computed by hand at one phase.
   * - 4
     - A standard-threshold pair of 1000 um2 gives 0.69 uV/sqrt(Hz) at 1 Hz, about 5 mK in 10 Hz on its own.
     - serious
     - pfet_01v8_lvt pair of 1008 um2 each, NMOS loads at L = 20 um. Since case 15 the loads are wider, with gm about 0.55 of the pair's, and the noise row holds at 0.58.
     - Exists: the ``resolution`` row, 1.16 mK at tt in chopped conversions; in the unchopped stream (3.80 mK) its largest lines are the loads' flicker (3.08 mK) and the pair's (2.06 mK), which chopping takes to 0.63 and 0.38 mK; the pair and loads together give 518 nV/sqrt(Hz) at 1 Hz against the plan's 0.4 uV/sqrt(Hz). The ``readout_noise`` row at 0.601.
   * - 5
     - Flicker of the first OTA's tail current moves the loading and with it the bridge phase, which a static .noise at the virtual ground cannot see.
     - serious
     - A separate .noise line with the tail current as output, referred to temperature. The OTA runs at 18 uA a branch.
     - Exists: the ``resolution`` row's tail-current lines, read as the tail device's own drain current in a .noise run (the note on the tail-current reading): 0.48 mK from the bias and 0.31 mK from the tail devices since the bias's mirrors are stacks of long devices (case 23, the note on the bias's tail-current flicker), against 1.34 mK from the bias before; the planted fault ``bias_mirror_area``, now a patch of the bias's schematic and layout.
   * - 6
     - The kit's poly resistor has no substrate capacitance and Magic extracts none, so schematic, extraction and silicon disagree by 0.04 to 0.06 in the mean.
     - serious
     - Bridge resistors at w = 1 um in five sections each, with the body and MIM bottom-plate capacitance as estimated wire loads. The model reads those capacitances from the simulated netlist.
     - Exists: the ``modulator`` bench, which prints the model's mean with and without the body capacitance at tt (``mean_model_no_body``, ``body_shift``). Exists: the decisions rows on the extracted core, whose poly bodies the project's extraction adds from the drawn sections.
   * - 7
     - Over the operating range the mean spans 0.14 to 0.74, and the corners that pair ss with cold and ff with hot never reach the extremes.
     - moderate
     - Five corners, with ss_hot and ff_cold for the two phase extremes.
     - Exists: the decisions row at five corners, with the model's mean printed at each.
   * - 8
     - With Cint open at DC and only the vcm resistors, the loop gain crosses 0 dB twice, and a reader that takes the first crossing reports the wrong one.
     - moderate
     - The phase margin is read at the last downward crossing, and the reader fails on any other number of crossings.
     - Exists: the stability rows and the tests of ``measure/loopgain.py`` with a two-crossing loop gain.
   * - 9
     - With no defined DC state, a few hundred microvolts of offset rail the integrators at the operating point while the model starts from zero.
     - moderate
     - Reset switches, closed while rst_n is low: across C2, and in the first integrator between the two outputs and between the two virtual grounds (case 15).
     - Exists: the modulator bench starts from reset. The ``decisions_mismatch`` row runs three fixed-seed samples.
   * - 10
     - A 3.6 uA peak bridge current against a 6 uA branch makes the loading nonlinear.
     - moderate
     - The first OTA runs at 18 uA a branch, and the bridge R was raised to 120 kohm (case 14).
     - Exists: the modulator bench prints the bridge's peak current; the power row.
   * - 11
     - At the fast corner the first integrator reaches vcm +-0.26 V on each side.
     - moderate
     - The swing is printed per corner, and Cint is 24 pF.
     - Exists: the modulator bench prints the peak swing about the outputs' own common mode, and the rows of case 15 hold the range with 50 mV to spare.
   * - 12
     - A power row that counts only the transistors would leave out the control logic running in d_cosim.
     - moderate
     - The power bench simulates the control logic as kit standard cells after Yosys synthesis.
     - Exists: the ``power`` row.
   * - 13
     - Eight whole-circuit runs a configuration leave no margin in CI's 30 minutes.
     - moderate
     - Three mismatch samples, runs side by side, and the CPU time per decision recorded.
     - Exists: the run-time table in the README.
   * - 14
     - The bias current follows T/R, so at ff, 1.98 V and -20 C the smaller RC and the colder tail raise the peak bridge current to about 35 % of a 15 uA branch, past the quarter that keeps the loading linear, and 21 uA a branch would cost the power row.
     - moderate
     - R was raised from 100 to 120 kohm and the branch current to 18 uA. The common-mode feedback current (2 uA) is counted in the OTA's power.
     - Exists: the modulator bench prints the bridge's peak current and the tail current at every corner. In the clean-clone CI run (schematic) the peak at ff_cold is 4.26 uA against 21.1 uA a branch (20 %), and the power row reads 105.2 uW at tt.
   * - 15
     - The first OTA held its output common mode at vcm, and its loads ran at 0.47 to 0.52 V of vdsat, so at ss the NMOS stack did not fit below vcm: the ``ota1`` bench put the cascodes 40 and 53 mV inside triode at ss_cold and ss_hot with no range below vcm, and at ff_hot the range above was 241 mV against a 248 mV peak swing. Reset tied each output to its own virtual ground, so no common mode left every device clear in reset either.
     - serious
     - The OTA holds its own output common mode at 0.48 vdd from a divider, the loads are seven times wider, and reset shorts the two outputs together and the two virtual grounds together, so the differential state starts at zero with both common modes defined. Every device keeps 68 mV over its vdsat and the peak swing leaves 69 mV or more on each side at the locked and crossed corners (schematic).
     - Exists: rows ``ota1_saturation``, ``ota1_spare_high`` and ``ota1_spare_low`` in ``signoff/crossed.toml``; the table in the note on the output range and first-integrator swing.
   * - 16
     - The demodulator's switches read 633 ohm at tt and 1287 ohm at ss_hot in the modulator bench (0.53 and 0.86 % of R), and up to 2.1 kohm at the crossing ss_low_hot_lv, against the plan's 0.2 %. They do not track the poly, so they add a loading term of their own.
     - moderate
     - lvt switches (nfet W = 32 um, pfet W = 64 um, L = 0.35 um) with equal drivers on both phases. The worst is 0.132 % of R (ss_low_hot_lv, the ``demodulator_ron`` row in the clean-clone run of 2026-12-21), 0.118 % at the locked corners, and the driver power is at most 1.1 uW. Both halves inject the same charge to within 1e-7 fC on the schematic, and the four gates are placed symmetrically in the layout.
     - Exists: the ``demodulator`` bench and the row ``demodulator_ron`` in ``signoff/crossed.toml`` at every locked and crossed corner.
   * - 17
     - The bitstream mean ran from 0.180 (ff_cold) to 0.820 (ss_hot) in the first cut. The poly bodies computed from the drawn sections (102 fF a section, not the 60 fF estimated) and the extracted core's node-x capacitance raised the mean by 0.31 at tt, to 0.713, so the hot, high-passive corners would have left the range.
     - serious
     - The bridge capacitors were re-centred from 2.41 to 1.85 pF in the schematic and the layout together. The model's mean with the extracted core's block runs then spans 0.156 (ff_cold, ff_low_cold_lv) to 0.841 (ss_hot, ss_high_hot_hv) in the ``mean_range`` bench, inside 0.15 to 0.85 with less than 0.01 to spare. Moving the references to 45 and 135 degrees would give more margin at a cost in slope, and has not been done.
     - Exists: the row ``bitstream_range`` in ``signoff/crossed.toml``; the modulator bench's model mean at the locked corners; the note on the bridge capacitors re-centred for the drawn core.
   * - 18
     - With the core listed with its layout, benches that probed the first OTA's tail device inside the core would find no such device in the extracted netlist, so the start-up row would fail by a crash, not by its figure.
     - serious
     - Every bench checks the first OTA's reference current in the bias (1.1 to 3.4 uA), which stays schematic, and names core nets for either netlist. The start-up row reads the same current, and a bias that never reaches its window reports the whole run as its settling time. The benches that must stay on the schematic (noise, ota1, tracking, demodulator) include the schematic with the drawn core's poly bodies themselves.
     - Exists: the ``startup`` row and its planted fault ``startup_disconnected``; the tests of ``measure/figures.py``.
   * - 19
     - With the core extracted and its poly bodies added, the first integrator's common-mode loop read 39.3 deg at ff_cold and 39.8 deg at ff_hot, below the 45 deg of pm_cm1. The sense resistors' body capacitance outweighed the 0.2 pF bypass capacitors across them.
     - serious
     - Each bypass capacitor is four 10 um MIM units (0.8 pF) in a common-centroid array. The extracted loop then reads 52.0 deg (ff_cold) to 60.5 deg in the clean-clone CI run of 2026-12-20.
     - Exists: the ``pm_cm1`` row on the extracted core; the note on the common-mode loop margin with the poly bodies.
   * - 20
     - The decimator's registers on the 8 MHz clock: each kit flip-flop costs about 0.37 uW there, and a decimator with its period counter adds about 50 of them, which would take the power row to about 126 uW.
     - serious
     - The period counter, the conversion settings and the decimator run from kit clock gates (sky130_fd_sc_hd__dlclkp_1) enabled once a drive period, and the decimator adds the control's own count once a decision instead of running two accumulators. Of the logic's 78 flip-flops, 14 stay on the 8 MHz clock.
     - Exists: the ``power`` row with control and decimator as kit cells, 109.9 uW at tt (109.3 uW before the bias's stacks), of which the logic draws 4.3 uW; the ``flow_slack`` row with the gated clocks timed at both corners.
   * - 21
     - rst_n or chop_en changed in the middle of a conversion: a decimator that watched chl alone would give a valid code from a partial half, and one without its own reset would leave unknown outputs.
     - serious
     - The decimator clears on rst_n and on the start of every conversion, raises valid only at the end of two whole halves in order, and gives no valid for a conversion in which chop_en or pair changed; chop_en and pair are taken only at a conversion's start.
     - Exists: the ``logic_bench`` row runs rst_n in each half, inside a reset and on the boundary, and chop_en and pair changed mid-conversion, each expecting no valid until a whole conversion has passed and the codes right again after it; the ``logic_reset`` row covers the decimator's outputs.
   * - 22
     - One drive period of reset through the first integrator's switches (nfet 1 um, pfet 2 um at L = 0.15 um) left 62 mV of a charged state at ss_cold and 14 mV at ss_hot, because at ss_cold the outputs sit where those switches barely conduct.
     - serious
     - lvt reset switches (nfet W = 4 um, pfet W = 8 um), which reach time constants of 0.08 to 0.21 us, so one reset of 12 slots and one period leaves at most 10.1 uV. The fixed injection of -25 to -39 uV is the same in every half and cancels between them.
     - Exists: the ``reset_residue`` row at the five corners on the extracted core; the note on the first integrator's reset. The resolution bench runs the reset bench's deck at tt and restarts the chopped model's every half from what it leaves (4.0e-6 of the last state and a fixed -31.6 uV). The modulator's model starts its one conversion from zero, because 20 uV moves a half of 64 periods by under 1e-5 in mean.
   * - 23
     - Drawing the bias would renumber its devices, and eight benches read the first OTA's reference current inside it, so the decisions, power, start-up, stability, noise and resolution rows would void, and the two faults that patch the bias's schematic would no longer reach what is simulated.
     - serious
     - A sense resistor in the bias (R3, 50 um of high-resistance poly) lies between the ib_ota1 port and the output cascode, on the net sense, which the layout labels. Every bench reads the reference across it against a copy of R3 at 1 uA in the bench itself. The two bias faults patch the schematic and the layout script alike, so that LVS still matches and the extracted bias that the rows simulate carries the slip.
     - Exists: every row of ``signoff/pastel_bridge.toml`` on the extracted bias, and its faults ``startup_disconnected`` and ``bias_mirror_area`` caught through the layout, in the clean-clone run of 2026-12-21; ``signoff/bias.toml`` with the startup row on the drawn bias alone and ``startup_disconnected`` caught there too; the note on the reference read across a sense resistor.
   * - 24
     - A noise budget with flat weights and a square-wave chopper misses the decimator's N - n weights, which raise white noise by 4/3 in power, and the folding of the first OTA's flicker near the chopping frequency.
     - moderate
     - The resolution bench passes every source that enters after the bridge through the response of a whole chopped conversion with the decimator's own weights, folded at the code rate of 122 Hz, then through the ideal sinc2 filter; the tail current's lines follow the signal and are not chopped.
     - Exists: the ``resolution`` row at 1.16 mK since the bias's mirrors were lengthened (1.71 mK before; unchopped 3.80 mK beside it); the tests of the conversion's response; the seeded run of the chopped model's codes.
   * - 25
     - A ninth whole-circuit run and the new benches would take CI past 30 minutes.
     - moderate
     - Each whole-circuit run is itself one chopped conversion at the test setting (2 x 65 periods) compared with the model's code for the same sequence; the unchopped stream and the mean over every crossed corner are make targets; the logic's kit cells run for their power apart from the analog blocks.
     - Exists: the README's run-time table. With all four blocks drawn the first clean-clone run took 46 minutes and 272 CPU-minutes; the note on CI run time gives where the time went and the runs that cut it, each checked against the deck of the same run.
   * - 26
     - The datasheet derived the phase slope as -0.662 alpha for a lumped bridge at u = 1, while the model gives -0.829 alpha, and put the difference down to the bodies' capacitance without a run.
     - moderate
     - The lumped multiple at the drawn bridge's own u = 0.706 and k = 0.038 is -0.666, and no u gives more than 0.668 at this k. Model runs with the parasitics removed one at a time show the capacitance along the resistor ladders (inner sections, node a and the output node) making 0.151 of the 0.164, and node x the rest.
     - Exists: the model test of the lumped multiple at two values of u; the note on the phase multiple.
   * - 27
     - The reading follows omega R C, so the clock's frequency enters as R does, and no requirement on the clock's accuracy, stability or jitter was stated.
     - serious
     - The datasheet states the clock's sensitivity, its required stability in the 10 Hz band and its jitter.
     - Exists: the ``sensitivity`` bench at tt, 1.12 mK per ppm of clock; the datasheet's operating conditions. Its -1.5 K per V of supply is the model's bridge-loading share alone; a transient run of the drawn front end, apart from the benches, peaks near 1.8 V, so no supply limit is stated.
   * - 28
     - The model's mean reached 0.156 at ff_cold and 0.154 at a crossed corner, 0.004 inside the 0.15 to 0.85 over which the loop stays linear.
     - moderate
     - A selectable reference pair (Luo, Section 4.2.8): 45 and 90, 67.5 and 112.5, or 90 and 135 degrees, chosen at test as the one whose mean at 27 C lies nearest 0.5. The spacing stays 45 degrees, so the slope and the resolution do not change. The mean then spans 0.216 to 0.789 over every locked and crossed corner.
     - Exists: the row ``bitstream_range`` in ``signoff/crossed.toml`` at 0.18 to 0.82, and ``bitstream_range_mismatch`` in ``signoff/pastel_bridge.toml``, read from each mismatch sample's own whole-circuit run; the make target ``mean-range``.
   * - 29
     - The first OTA's DC gain is about 170, set by its 2 Mohm resistive common-mode sense on the outputs, against the original's 87 dB with triode-device sensing.
     - moderate
     - Open, for a later redraw of the core. The model carries the leak and no row fails. The leak doubles the chopped code's fixed offset from its incremental weights, from 1.1e-4 to 2.2e-4 in mean at tt (the note on the incremental code's offset), which the trim removes.
     - The ``ota1`` bench's gain, printed at every corner; ``gain_first`` in the modulator bench.


Findings while drawing the bias, the second integrator and the comparator
--------------------------------------------------------------------------

These came from the runs of this work itself, not from a review of the plan, and are numbered apart
from it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The plan enlarged the bias's mirrors about five times in gate area to quiet the tail current. In this kit the NMOS flicker of these devices follows channel length and hardly area: four times the width at L = 20 um took the bias's share from 30.7 to 25.7 ppm/sqrt(Hz) at 1 Hz, short of the 0.6 mK that the two tail lines must meet.
     - serious
     - Every NMOS unit of the bias's mirror is a stack of four W = 2, L = 20 um devices (an 80 um channel, beyond the model's 20 um limit for one device), with L = 4 um cascodes, two cascodes removed for headroom at 1.62 V, Rb trimmed to 1400 um and a stronger start-up injector. The two lines are 0.48 and 0.31 mK.
     - Exists: the ``resolution`` row's tail lines, the ``startup`` rows, the ``tracking`` block bench (gm x R 28.20 to 28.99), the planted fault ``bias_mirror_area``; the note on the bias's tail-current flicker.
   * - D2
     - The project's extraction gave every drawn poly resistor a body capacitance, but the kit's model of the high-resistance poly carries its own, so those resistors' bodies were counted twice (1.93 pF of the core's 4.08 pF, about 1.3 pF in the second integrator).
     - moderate
     - Bodies are added to res_generic_po alone.
     - Exists: a test of ``layout/extraction.py`` that a high-resistance resistor gets none; the note on the high-resistance poly's body counted twice.
   * - D3
     - The model's gain fixtures, OTAs with 100 Mohm feedback, settled where the first OTA's pair is off in one mismatch sample and, under signoff's run settings, at ss_cold, where a DC sweep's every step restarted its operating point; the model would then have been given a gain near one.
     - serious
     - The first OTA starts from a nodeset at its common mode, each sweep moves out from zero in steps of 2.5 mV with 500 Newton iterations a step, and a fixture showing a gain under 20 stops the bench.
     - Exists: the check in the modulator bench, its run at every corner and sample in CI; ``make offsets`` lists and leaves out a failed sample; the note on the gain fixture's other solution.
   * - D4
     - With all four blocks drawn and extracted, the clean-clone CI took 46 minutes and 272 CPU-minutes.
     - moderate
     - The comparator's ramp in a deck of its own, block runs and the reset deck at a 5 ns largest step, KLU in the logic's power run and the reset deck, the mismatch samples' range read from their own whole-circuit runs, and the main configuration ahead in priority.
     - Exists: the README's run-time table; the note on CI run time.
