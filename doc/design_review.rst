Design review
=============

The plan was reviewed before any design work, by working concrete cases through it at the worst corner.
Each finding below names its failing case, the fix that the design carries, and the run that covers it.
"Exists" means the run is in the project now and is part of ``signoff run``; "later" means it is listed in
``signoff/pending`` until it is built. Case 14 came from a second reading of the plan.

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
     - Exists: the ``ota1`` block bench prints the smallest saturation margin at each corner; the ss_cold corner in every row. The cascodes are still 40 to 53 mV inside triode at both ss corners (pending).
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
     - pfet_01v8_lvt pair of 1008 um2 each, NMOS loads at L = 20 um with gm near a quarter of the pair's.
     - Later: the resolution row with its flicker estimate. The ``readout_noise`` row exists but its first-cut referral is not yet the one the row means (pending).
   * - 5
     - Flicker of the first OTA's tail current moves the loading and with it the bridge phase, which a static .noise at the virtual ground cannot see.
     - serious
     - A separate .noise line with the tail current as output, referred to temperature. The OTA runs at 18 uA a branch.
     - Later: the resolution row.
   * - 6
     - The kit's poly resistor has no substrate capacitance and Magic extracts none, so schematic, extraction and silicon disagree by 0.04 to 0.06 in the mean.
     - serious
     - Bridge resistors at w = 1 um in five sections each, with the body and MIM bottom-plate capacitance as estimated wire loads. The model reads those capacitances from the simulated netlist.
     - Exists: the ``modulator`` bench, which prints the model's mean with and without the body capacitance (``mean_model_no_body``, ``body_shift``). Later: the extracted core's decisions rows.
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
     - Reset switches across Cint and C2, closed while rst_n is low.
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
     - Exists: the modulator bench prints the peak swing. The OTA gives less than that range at ss_hot (pending).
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
