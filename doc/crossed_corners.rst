Crossed corners
===============

The locked corners pair slow transistors with high passives and fast transistors with low passives. The
crossings below pair each transistor corner with the other passive corner, at both temperature ends, and the
aligned pairs with the other supply. Each block's shortest bench was run once at every crossing with
``signoff sim signoff/crossed.toml BENCH``, outside CI, on the schematic with the poly bodies of the drawn core
(the ``mean_range`` bench on the extracted core's block runs). The cases that failed there are kept as rows in
``signoff/crossed.toml``, which ``signoff run`` judges in CI at the corners named in each row.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
   * - ss_low_cold_lv, ss_low_hot_lv
     - ss
     - low
     - 1.62
     - -20, 85
   * - ss_low_cold_hv, ss_low_hot_hv
     - ss
     - low
     - 1.98
     - -20, 85
   * - ss_high_cold_hv, ss_high_hot_hv
     - ss
     - high
     - 1.98
     - -20, 85
   * - ff_high_cold_lv, ff_high_hot_lv
     - ff
     - high
     - 1.62
     - -20, 85
   * - ff_high_cold_hv, ff_high_hot_hv
     - ff
     - high
     - 1.98
     - -20, 85
   * - ff_low_cold_lv, ff_low_hot_lv
     - ff
     - low
     - 1.62
     - -20, 85

Results
-------

Each figure is the worst over the twelve crossings. The ota1, demodulator and mean_range figures are the
rows' own, from the clean-clone CI run of 2026-12-21 (commit 1dce247). The tracking, ota2, comparator and bias
benches were run on the same commit after that run, with ``signoff sim signoff/crossed.toml BENCH`` at the
twelve crossings: the comparator and the second integrator on their extractions, the bias on its schematic,
which ``signoff/crossed.toml`` lists without a layout.

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 40

   * - Bench
     - Figure, worst crossing
     - Result
     - What was done
   * - ota1
     - every device 68 mV clear of vdsat (ss_low_hot_lv); 115 mV above and 128 mV below to spare over the model's peak swing in chopped conversions (ff_low_hot_lv)
     - met, 50 mV required
     - The first cut's stack had no room below vcm at the locked ss corners already. The OTA now holds its own output common mode and has wider loads, and reset shorts the outputs together and the virtual grounds together. Rows ``ota1_saturation``, ``ota1_spare_high`` and ``ota1_spare_low``. The swing is the model's, with the corner's block runs, in place of a replay of the loop with a fitted factor.
   * - demodulator
     - switch resistance 0.132 % of R (ss_low_hot_lv)
     - met, 0.2 % required
     - The first cut read 2.1 kohm (1.9 %) at ss_low_hot_lv on this bench. The switches are now lvt devices. Row ``demodulator_ron``.
   * - mean_range
     - model mean in chopped conversions 0.216 (ss_low_cold_hv) to 0.789 (ff_high_hot_lv) at the corners of the two ends, each on the pair that its mean at 27 C chooses (over every locked and crossed corner in ``make mean-range``, 2026-12-20); 0.5035 to 0.5070 in the three mismatch samples, from their own whole-circuit runs
     - inside 0.18 to 0.82
     - With the bridge capacitors at 2.41 pF the mean reached 0.898 at ss_high_hot_hv and ss_hot on the schematic with the poly bodies, and the extracted core adds 0.14 at tt. The capacitors were re-centred to 1.85 pF (the note on the bridge capacitors re-centred for the drawn core), which left 0.154 to 0.839, 0.004 from the end. The reference pair is now chosen for each die (pair 0 at the low passive corners' ff and pair 2 at the high passive corners' ss; ss with low passives and ff with high passives keep pair 1). Row ``bitstream_range`` at the four corners of the two ends, at 0.18 to 0.82; the mismatch samples' row ``bitstream_range_mismatch`` is in ``signoff/pastel_bridge.toml``, read from the samples' own whole-circuit runs, so that they are not run twice.
   * - tracking
     - gm x R 27.36 (ss_low_hot_lv) to 29.92 (ff_high_cold_hv), gm x Rz 0.949 to 1.063, with the bias's mirrors of stacked long devices
     - the technique holds
     - Nothing.
   * - ota2
     - phase margin 92.7 deg (ff_high_cold_lv), common-mode 98.2 deg (ss_low_hot_hv), 220 mV of centre margin (ss_low_cold_lv)
     - works
     - Nothing.
   * - comparator
     - decides +-1 mV at every crossing, 8.6 ns at most (ss_low_hot_hv), drawn and extracted
     - works
     - Nothing.
   * - bias
     - one operating point in the supply sweep everywhere. The vcm replica's tail margin is no longer read: the bench read it from a device inside the bias, which an extracted bias renumbers. On 2026-12-20, before the mirrors were changed, it sat 96 mV above its vdsat at ss_low_hot_lv, 4 mV short of its own 100 mV aim
     - works; the replica's margin not read since
     - The first OTA's own tail, which the replica stands for, keeps 116 mV at that crossing (ota1), and every device of the OTA keeps more than the 50 mV required.

The tightest crossings are those with low passives, hot and at 1.62 V, where the bias current is highest and the
supply lowest (ff_low_hot_lv for the first OTA's range, ss_low_hot_lv for its saturation margin and for the
switches).
