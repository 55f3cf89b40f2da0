pastel-bridge datasheet
=======================

pastel-bridge is a temperature sensor for SKY130 at 1.8 V. A Wien bridge of n+ poly resistors and MIM
capacitors is driven by square waves at f0 = 500 kHz, and its phase, which follows the resistors'
temperature coefficient, is read by a phase-domain second-order delta-sigma modulator. The first
integrator is chopped at the system level, and a decimator turns each conversion of 2 x 2048 decisions
into one 23-bit code, 122 codes a second, whose mean follows die temperature at about 1e-3 per kelvin.
The trim is the system's.

The design is a port of A High-Resolution, Resistor-Based Smart Temperature Sensor (Luo, 2015),
Chapters 3 and 4, whose reasons for each block still hold. What changed, and why, has its own section below.

Operation
---------

Each half bridge is a series R and C from its driver to node x, a parallel C from node x to ground and
an output R from node x to a virtual ground of the first integrator. Complementary inverters drive the
two halves with square waves at f0 = 1/(2 pi R C), so the output currents are opposite and lag or lead
the drive by a phase that moves with R. A switch demodulator steers both currents into the first
integrator's virtual grounds with the polarity of dem, a square wave at f0 that rises 3 clock slots
(67.5 degrees) or 5 slots (112.5 degrees) after the drive with reference pair 1. The integrator therefore collects, each
period, the bridge charge demodulated against one of two reference phases, and the comparator's
decision on the second integrator's output chooses the reference for the next period. The loop keeps
the integrated charge bounded, so the fraction mu of periods on the later reference settles where the
two references' charges balance:

    mu = Q1 / (Q1 - Q2)

Q1 and Q2 are the charges that the bridge delivers in one period against each reference. Near
mu = 0.5 the two references sit 22.5 degrees either side of quadrature with the current, and
d mu / d phi = 1 / (2 tan 22.5 deg) = 1.21 per radian.

The first integrator is active-RC on a telescopic OTA with continuous common-mode feedback, with Rz in
series with each Cint near 1/gm of the pair's half circuit to cancel the right-half-plane zero. The
second integrator is a Miller OTA with input resistors R2 and a feedforward resistor Rff in series with
C2, so the comparator sees the second integrator's state plus Rff/R2 of the first's. The comparator has
two preamplifier stages and a dynamic latch.

A beta multiplier on the bridge's own poly biases every block. The first OTA's pair therefore has a
transconductance that follows 1/R over temperature and process, and its input impedance loads the
bridge as a fixed fraction k of R (about 0.04). This keeps the phase slope a fixed multiple of alpha.
The pair's gm times R is 28.2 to 29.0 over the five corners and gm times Rz is 0.98 to 1.03 (bench
`tracking`, schematic).

::

   clk 8 MHz --> control --drive (xor chl)--> wien_bridge --bp/bn--> demodulator --> vgp/vgn
   rst_n -->        |  ^                                                          |
   chop_en -->      |  +-- compp/compn <-- comparator <-- integrator2 <-- core OTA, Cint, Rz
   pair -->         +--dem (the pair's two references, by bs) --> demodulator
                    +--eval --> comparator
                    +--reset (rst_n, and at every half) --> core, integrator2
                    +--bs, strobe, chl, start --> decimator --> code, valid
   bias (beta multiplier on the bridge's poly, start-up, vcm replica) --> every block

Chopped conversions
-------------------

A conversion is two halves of N = 2048 decision periods (Luo, Sections 4.1.1.3 and 4.2.7). Each half
begins with both integrators in reset, and in the second half (chl high) the bridge drive and the
comparator's decision are both inverted. The bridge's demodulated charge then changes sign while
everything that enters after the bridge keeps its own, so the first OTA's offset and flicker, the vcm
resistors' noise and the switches' charge move the two halves' decisions in opposite directions and
cancel in their sum. The bits on bs are the selected reference in both halves. White noise is not
reduced, and the tail current's noise, which moves the bridge phase itself, is inverted with the
signal and stays.

Reset rises in slot 4 of a half's last decision period, right after its last decision is captured, and
falls after one more whole period, so the integrators are held for 28 slots (3.5 us) between halves.
chl and the drive's polarity change at slot 0 of that reset period, where the drive would have risen, so
drive holds its level for 16 slots across the change and neither drive nor dem glitches. chop_en and
pair are taken only at the start of a conversion.

The decimator weights decision n of each half (n = 0 to N - 1) by N - n, the response of two cascaded
accumulators that a half's restart from zero makes exact to within the integrators' state at its end
(second-order incremental decimation). The code is the sum over both halves, so

    mu = code / (N (N + 1))

is the conversion's mean, 0 to 1 in 4 196 352 steps of 2.4e-7. A conversion lasts 2 (N + 1) drive
periods, 8.196 ms. A half that began from zero leaves a fixed offset in the code, 1.1e-4 in mean with
ideal integrators and 2.2e-4 with the first OTA's finite gain at tt (model), which moves by 0.04 % of the
slope over 80 K and is removed by the trim with the rest of the offset.

With chop_en low the framing, the resets and the codes are unchanged and nothing is inverted, so each
code carries the first OTA's offset (about 2.9 K per mV) and its flicker. bs and strobe carry the
bitstream in either mode.

The pair of reference phases is a static input (Luo, Section 4.2.8), chosen once for a die at test, at
room temperature, as the pair whose mean lies nearest 0.5. The spacing stays 45 degrees, so the slope
and every noise figure in kelvin are those of pair 1. The pair that the resistor and capacitor corners
give keeps the mean between 0.216 and 0.789 over every locked and crossed corner (the ``mean_range``
runs of ``make mean-range``, model with the extracted core's block runs), 0.03 or more inside the 0.15
to 0.85 over which the loop stays linear.

+------+-----------------+-----------------+-------------------------------------------------------+
| pair | ref1 rises at   | ref2 rises at   | chosen where the mean at 27 C with pair 1 is          |
+======+=================+=================+=======================================================+
| 0    | slot 2 (45 deg) | slot 4 (90 deg) | below 0.25 (low resistor and capacitor corners)       |
+------+-----------------+-----------------+-------------------------------------------------------+
| 1    | slot 3 (67.5)   | slot 5 (112.5)  | 0.25 to 0.75                                          |
+------+-----------------+-----------------+-------------------------------------------------------+
| 2    | slot 4 (90)     | slot 6 (135)    | above 0.75 (high corners)                             |
+------+-----------------+-----------------+-------------------------------------------------------+
| 3    | slot 2 (45)     | slot 6 (135)    | not used; twice the range at 0.39 of the slope        |
+------+-----------------+-----------------+-------------------------------------------------------+

Ports
-----

The analog macro is the SPICE subcircuit pastel_bridge. Its inputs come from the conversion logic
(rtl/pastel_logic.sv) through sky130_fd_sc_hd__buf_2 buffers, and the clock reaches the logic through a
kit inverter.

+---------+--------+--------------------------------------------------------------------------+
| Port    | Dir    | Function                                                                 |
+=========+========+==========================================================================+
| drive   | in     | bridge drive, clk / 16 with a 50 % duty cycle, CMOS levels               |
+---------+--------+--------------------------------------------------------------------------+
| dem     | in     | demodulation phase, high for 8 slots from the pair's first reference's   |
|         |        | rise (bs = 0) or its second's (bs = 1)                                   |
+---------+--------+--------------------------------------------------------------------------+
| eval    | in     | comparator evaluate, high in slots 1 and 2                               |
+---------+--------+--------------------------------------------------------------------------+
| reset   | in     | high: both integrators' differential states are shorted to zero; high    |
|         |        | for 28 slots between halves                                              |
+---------+--------+--------------------------------------------------------------------------+
| compp,  | out    | comparator decision, both high while eval is low                         |
| compn   |        |                                                                          |
+---------+--------+--------------------------------------------------------------------------+
| vdd,    | supply | 1.62 to 1.98 V, one supply for the analog blocks and the bridge drivers  |
| vss     |        |                                                                          |
+---------+--------+--------------------------------------------------------------------------+

The conversion logic (rtl/pastel_logic.sv: the control and the decimator) has the ports that a user of
the IP connects:

+------------+--------+-----------------------------------------------------------------------+
| Port       | Dir    | Function                                                              |
+============+========+=======================================================================+
| clk        | in     | 8 MHz, 50 % duty cycle; 16 slots of 22.5 degrees make one drive period|
+------------+--------+-----------------------------------------------------------------------+
| rst_n      | in     | asserted low asynchronously, released through two flip-flops; a new   |
|            |        | conversion starts at its first half after release                     |
+------------+--------+-----------------------------------------------------------------------+
| chop_en    | in     | 1: chopped conversions, the product's mode; 0: nothing inverted       |
+------------+--------+-----------------------------------------------------------------------+
| pair[1:0]  | in     | reference pair, static                                                |
+------------+--------+-----------------------------------------------------------------------+
| bs         | out    | the reference selected for the last period, 1 the later one           |
+------------+--------+-----------------------------------------------------------------------+
| strobe     | out    | high for one clock a decision, in slot 3; bs changes at its rising    |
|            |        | edge                                                                  |
+------------+--------+-----------------------------------------------------------------------+
| chl        | out    | the half under way, 0 then 1                                          |
+------------+--------+-----------------------------------------------------------------------+
| start      | out    | high for the first clock of every conversion                          |
+------------+--------+-----------------------------------------------------------------------+
| code[22:0] | out    | the last whole conversion's code, held until the next valid           |
+------------+--------+-----------------------------------------------------------------------+
| valid      | out    | high for one clock, with start, when code has just taken a conversion |
|            |        | that ran whole with chop_en and pair unchanged                        |
+------------+--------+-----------------------------------------------------------------------+

Every output of the logic is registered. Slot 0 begins at the clock edge where drive rises in a
half with chl low. While rst_n is low, drive, eval, strobe, bs, valid and dem are low and reset is
high; the first conversion's reset period starts one clock after the second clock edge after rst_n
rises. The selection between the references changes only at slot 6, where both references of every
pair are high, so dem never glitches. A reset or a change of chop_en or pair in the middle of a
conversion gives no valid until a whole conversion has run after it.

The period counter, the conversion settings and the decimator run from kit clock gates
(sky130_fd_sc_hd__dlclkp_1) enabled once a drive period, so 14 of the logic's 78 flip-flops see the
8 MHz clock. Through the stock flow the logic is 405 cells and 4577 um2 of cell area, taps and timing
buffers included, on a 110 x 110 um die (flow bench, routed logic).

+------+-------+------------------+-------------------------------------------------+
| Slot | drive | eval             | Event                                           |
+======+=======+==================+=================================================+
| 0    | rises | low              |                                                 |
+------+-------+------------------+-------------------------------------------------+
| 1, 2 | high  | high             | comparator decides at eval's rising edge        |
+------+-------+------------------+-------------------------------------------------+
| 3    | high  | low              | bs captured, strobe high; dem rises if bs was 0 |
+------+-------+------------------+-------------------------------------------------+
| 5    | high  | low              | dem rises if bs was 1                           |
+------+-------+------------------+-------------------------------------------------+
| 6    | high  | low              | the new selection takes effect                  |
+------+-------+------------------+-------------------------------------------------+
| 8    | falls | low              |                                                 |
+------+-------+------------------+-------------------------------------------------+

The table is a decision period with chl low and pair 1; with chl high drive falls in slot 0 and rises
in slot 8, and the other pairs move dem's rises as the table of pairs gives. Over a conversion:

+------------------------------+-----------+-------+--------------------------------------------------+
| Periods from the conversion's| reset     | chl   | Events                                           |
| start                        |           |       |                                                  |
+==============================+===========+=======+==================================================+
| 0                            | high      | 0     | start and, after a whole conversion, valid, for  |
|                              |           |       | the first clock; chop_en and pair taken          |
+------------------------------+-----------+-------+--------------------------------------------------+
| 1 to 2048                    | low       | 0     | one decision a period, strobe in slot 3          |
+------------------------------+-----------+-------+--------------------------------------------------+
| 2048, from slot 4            | high      | 0     | the half's last decision captured                |
+------------------------------+-----------+-------+--------------------------------------------------+
| 2049                         | high      | 1     | drive's polarity changes at slot 0               |
+------------------------------+-----------+-------+--------------------------------------------------+
| 2050 to 4097                 | low       | 1     | decisions of the second half                     |
+------------------------------+-----------+-------+--------------------------------------------------+
| 4097, from slot 4            | high      | 1     | the next conversion starts at period 4098        |
+------------------------------+-----------+-------+--------------------------------------------------+

Operating conditions
--------------------

+-----------------------------+------------------------------------------+
| Parameter                   | Range                                    |
+=============================+==========================================+
| supply                      | 1.62 to 1.98 V                           |
+-----------------------------+------------------------------------------+
| die temperature             | -20 to 85 C, the bridge at the die's     |
+-----------------------------+------------------------------------------+
| clock                       | 8 MHz from outside, f0 = 500 kHz         |
+-----------------------------+------------------------------------------+
| clock frequency between     | within 9 ppm for 10 mK                   |
| trim and use                |                                          |
+-----------------------------+------------------------------------------+
| clock frequency noise in    | at most 0.45 ppm rms                     |
| the 10 Hz band              |                                          |
+-----------------------------+------------------------------------------+
| clock jitter                | at most 6 ps rms, white, at each edge    |
+-----------------------------+------------------------------------------+
| supply between trim and use | the one at trim; the supply's effect on  |
|                             | the reading is not bounded by this       |
|                             | datasheet                                |
+-----------------------------+------------------------------------------+
| process                     | SKY130 tt, ss and ff with resistor and   |
|                             | capacitor corners moving together        |
+-----------------------------+------------------------------------------+

The reading follows omega R C, so the clock's frequency enters exactly as the resistors do: 1.12 mK
per ppm at tt (bench ``sensitivity``, model with the corner's block runs at +-100 ppm), close to
1 / alpha. A fixed error of the clock is removed by the trim with the rest of the offset, as long as
the clock that runs in use is the one that ran at trim; a clock from an on-chip RC oscillator of
+-1 % would move the reading by +-11 K. The clock's noise limit above keeps the reading's noise in
10 Hz within 0.5 mK, which adds about 0.1 mK to the 1.16 mK of the readout in quadrature.

The same bench gives -1.49 K per volt of supply (the clean-clone run's block benches). That is only
the model's estimate of the bridge loading's share, from block runs at 1.62 and 1.98 V that read the
bridge's load with dem held high; it is not the supply's effect on the reading. A transient run of
the drawn front end at tt, chopped, over supplies from 1.62 to 1.98 V (made apart from the project's
benches; its deck is not in the project) does not bear it out: the reading is not monotonic in the
supply, peaks near 1.8 V and moves several times faster there. No bench of the project bounds the
supply's effect, so the supply in use should be the one that ran at trim.

The jitter limit follows Luo, Section 3.4 (Eq. 3.17 to 3.21), with this design's figures. The
fundamental's phase moves by 0.829 alpha = 7.39e-4 radian per kelvin, so 0.3 mK is 2.2e-7 radian.
White jitter of the drive's and dem's edges, sigma for each, moves each period's demodulated phase
by about 2 pi f0 sigma, and the chopped conversion followed by the sinc2 filter keeps a fraction
sqrt(2 B / f0) x 1.15 = 7.3e-3 of it, so sigma must stay under about 9.6 ps for the pair and 6.8 ps
for each edge. With the flip-flops' and inverters' share of Luo's model (30 % and 10 % of the
master's), the 8 MHz clock itself must hold about 6 ps rms.

Performance
-----------

Every figure below comes from the clean-clone run of `.ci/run` on 2026-12-21 (commit 1dce247, `signoff run`
on `signoff/pastel_bridge.toml`, its reports and the benches' logs), unless its line names another
run. "Extracted" means that the drawn core, bias, second integrator and comparator were simulated from
their extractions, the core with its poly bodies; signoff labels every row of this kind of
configuration "met" or "on the schematic". The curves in this datasheet are drawn by ``doc/plots.py``
(``make plots``) from that run's bench outputs, and the layout pictures by ``make picture`` from its GDS.

+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| Row                    | Limit      | tt      | ss_cold | ss_hot  | ff_cold | ff_hot  | From      |
+========================+============+=========+=========+=========+=========+=========+===========+
| decisions_tt: decoded  | +-0.025    | +0.0034 |         |         |         |         | extracted |
| mean of one chopped    |            |         |         |         |         |         | and model |
| conversion (2 x 64)    |            |         |         |         |         |         |           |
| minus the model's on   |            |         |         |         |         |         |           |
| the same sequence      |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| decisions: the same    | +-0.04     | +0.0034 | +0.0053 | +0.0019 | +0.0046 | +0.0034 | extracted |
|                        |            |         |         |         |         |         | and model |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| decisions_mismatch:    | +-0.04     | 0.0000, +0.0046, +0.0026 (three samples)        | extracted |
| the same, fixed seeds  |            |                                                 | and model |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| bitstream_range_       | 0.18 to    | 0.5070, 0.5035, 0.5038 (three samples)          | model,    |
| mismatch: the model's  | 0.82       |                                                 | each      |
| mean in the product's  |            |                                                 | sample's  |
| conversions (project's |            |                                                 | block     |
| row)                   |            |                                                 | runs      |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| readout_noise: readout | <= 1       | 0.601   |         |         |         |         | schematic |
| over the bridge's      |            |         |         |         |         |         | .noise    |
| thermal noise, 1 kHz   |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| resolution, 10 Hz      | <= 5 mK    | 1.16 mK |         |         |         |         | model and |
| sinc2, chopped         |            |         |         |         |         |         | schematic |
| (stretch 2 mK)         |            |         |         |         |         |         | .noise    |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| power at 1.8 V, logic  | <= 120 uW  | 109.9   |         |         |         |         | extracted |
| as kit cells (stretch  |            | uW      |         |         |         |         |           |
| 60 uW)                 |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| pm_int1, first         | >= 55 deg  | 80.3    | 80.6    | 80.3    | 80.3    | 79.9    | extracted |
| integrator             |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| pm_cm1, its common     | >= 45 deg  | 56.0    | 60.6    | 60.9    | 52.1    | 52.7    | extracted |
| mode                   |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| pm_int2, second        | >= 45 deg  | 74.2    | 82.1    | 78.3    | 70.0    | 67.5    | extracted |
| integrator             |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| pm_cm2, its common     | >= 45 deg  | 109.7   | 102.0   | 103.2   | 114.1   | 114.5   | extracted |
| mode                   |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| startup: bias within   | <= 20 us   | 0       | 4.11    | 0       | 0       | 2.19    | extracted |
| 5 % after a 10 us ramp |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| reset_residue, first   | <= 20 uV   | 3.7     | 4.9     | 7.3     | 3.4     | 6.5     | extracted |
| integrator after one   |            |         |         |         |         |         |           |
| reset (project's row)  |            |         |         |         |         |         |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| logic_bench: failures  | 0          | 0                                               | RTL and   |
| of the closed loop     |            |                                                 | model     |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| logic_reset: unknown   | 0          | 0                                               | RTL       |
| outputs after reset    |            |                                                 |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| flow_routing:          | 0          | 0                                               | routed    |
| violations             |            |                                                 | logic     |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+
| flow_slack: worst at   | >= 0 ns    | +0.148 ns (hold, fast corner)                   | routed    |
| slow and fast, 5 %     |            |                                                 | logic     |
| derate                 |            |                                                 |           |
+------------------------+------------+---------+---------+---------+---------+---------+-----------+

The stretch rows are printed and gate nothing: the resolution of 1.16 mK meets 2 mK, and the power of
109.9 uW misses 60 uW. The pair at each corner is the one that the model's mean at 27 C puts nearest
0.5 (pair 0 at ff_cold and ff_hot, 2 at ss_cold and ss_hot, 1 at tt), and the decoded means are 0.511
(tt), 0.246 (ss_cold), 0.354 (ss_hot), 0.681 (ff_cold) and 0.777 (ff_hot) on transistors. Each drawn
block's own configuration passes DRC, LVS and its extraction in the same run, with its row on that
block alone: pm_int1 79.8 to 80.5 deg (`signoff/core.toml`), startup 0 to 4.0 us (`signoff/bias.toml`),
pm_int2 67.9 to 82.3 deg (`signoff/integrator2.toml`) and the comparator's decision at 1 mV
differential in 6.8 to 8.7 ns against 240 ns (`signoff/comparator.toml`, the project's own row).

Transfer function
-----------------

With the output held at a virtual ground through the front end's input resistance kR, one half
bridge passes the current

    I / V = 1 / (Z1 + Z2 + s C Z1 Z2),   Z1 = R + 1/(s C),   Z2 = (1 + k) R

which at u = omega R C is

    I / V = 1 / (R [(3 + 2k) + j (u (1 + k) - 1/u)])

R follows the die temperature as R0 (1 + alpha dT), so du/dT = alpha u, while k stays fixed because
the first OTA's gm follows 1/R and C has no coefficient. The fundamental's phase therefore moves by
alpha times

    m(u, k) = -(u (1 + k) + 1/u) / (3 + 2k) / (1 + ((u (1 + k) - 1/u) / (3 + 2k))^2)

which is -(2/3) at u = 1 for the unloaded bridge (Luo, Eq. 3.13). The block runs at tt give R = 119.99
kohm, C = 1.873 pF and an input resistance of 4.586 kohm at f0 (modulator bench, extracted core), so the
bridge is driven at u = 0.706 with k = 0.038, where m = -0.666. At this k no drive frequency gives
more than 0.668.

The model (model/pastel_model.sv) integrates the drawn bridge in time, with every resistor as five RC
sections carrying the body capacitance that the layout gives it, node x's 320 fF of the extraction, and
the drivers, switches and skews of the block runs. Its fundamental phase moves by -0.829 alpha at tt.
Runs of the model with each parasitic removed in turn (the note on the phase multiple, tt block runs)
trace the difference to the capacitance to ground along the resistor ladders:

+---------------------------------------------------------------+------------+
| Model run                                                     | multiple   |
+===============================================================+============+
| lumped: no body, node or drive parasitics                     | -0.666     |
+---------------------------------------------------------------+------------+
| lumped plus the inner sections' bodies (106 fF each)          | -0.761     |
+---------------------------------------------------------------+------------+
| lumped plus node a (268 fF)                                   | -0.717     |
+---------------------------------------------------------------+------------+
| lumped plus the output node (176 fF)                          | -0.678     |
+---------------------------------------------------------------+------------+
| lumped plus node x (320 fF)                                   | -0.679     |
+---------------------------------------------------------------+------------+
| every parasitic but node x                                    | -0.819     |
+---------------------------------------------------------------+------------+
| full model                                                    | -0.829     |
+---------------------------------------------------------------+------------+

These capacitances do not follow temperature, and the time constants that they form with R grow as R
does, so each adds phase slope. The drive resistance, the skews and the loading each move the multiple
by less than 0.001, and the harmonics of the square drive do not enter it, because it is read from the
fundamental. They enter the bitstream's slope, 9.95e-4 per kelvin at tt with every harmonic
demodulated, against 1.21 x 0.829 x 891.6e-6 = 8.9e-4 from the fundamental alone.

Over -20 to 85 C the model's multiple, each 15 K step divided by the resistors' own coefficient at its
middle, stays between -0.817 and -0.836 at all five corners, a spread of 2.3 %, so the loading holds
it near fixed as the technique intends.

Bitstream mean against temperature
----------------------------------

.. image:: figures/mean_temperature.png

The model sweeps each corner's bridge over the whole range with the resistors' first and second
temperature coefficients from that corner's block runs and the input resistance following R, on the
reference pair that the corner is given. The mean and its slope, model with the extracted core's
block runs (modulator bench, clean-clone run):

+---------+------+-------------+-------------+-------------+--------------------+---------------------+
| Corner  | pair | mu at -20 C | mu at 25 C  | mu at 85 C  | slope, per K       | transistors at the  |
|         |      |             |             |             | (-20 to 85 C)      | corner's own temp.  |
+=========+======+=============+=============+=============+====================+=====================+
| tt      | 1    | 0.458       | 0.502       | 0.563       | 9.6e-4 to 1.03e-3  | 0.511 at 27 C       |
+---------+------+-------------+-------------+-------------+--------------------+---------------------+
| ss_cold | 2    | 0.241       | 0.287       | 0.351       | 1.03e-3 to 1.08e-3 | 0.246 at -20 C      |
+---------+------+-------------+-------------+-------------+--------------------+---------------------+
| ss_hot  | 2    | 0.240       | 0.286       | 0.350       | 1.02e-3 to 1.08e-3 | 0.354 at 85 C       |
+---------+------+-------------+-------------+-------------+--------------------+---------------------+
| ff_cold | 0    | 0.670       | 0.710       | 0.766       | 8.6e-4 to 9.6e-4   | 0.681 at -20 C      |
+---------+------+-------------+-------------+-------------+--------------------+---------------------+
| ff_hot  | 0    | 0.671       | 0.711       | 0.767       | 8.6e-4 to 9.6e-4   | 0.777 at 85 C       |
+---------+------+-------------+-------------+-------------+--------------------+---------------------+

ss_cold and ss_hot differ only in the temperature that the other blocks see, and their sweeps agree
within 0.002; so do ff_cold and ff_hot. The spread between process corners is the resistor and
capacitor corners moving RC by about 25 %, which would move the mean by 0.30 at 25 C on one pair; the
pairs take 0.5 of it back, and the trim removes the rest. Over every locked and crossed corner the mean
stays between 0.216 and 0.789 (``make mean-range``, model with the extracted core's block runs), 0.03 or
more inside the 0.15 to 0.85 where the loop is linear; before the pairs it reached 0.154.

The pairs keep the 45 degree spacing, so the resolution row at tt is unchanged by them. Away from a
pair's middle the slope falls, because the mean is a cosine ratio, not a linear function of phase:
with pair 0 the ff corners' slope is about 0.9 of tt's at the same temperature, where pair 1 gave them
1.11 to 1.16 of it but left the mean 0.006 from the end of the linear range. A die on pair 0 therefore
reads its noise about 25 % larger in kelvin than it would on pair 1, and about 10 % larger than a die
at tt. Pair 3 (45 and 135 degrees) would give twice the
range at 0.39 of the slope, 2.5 times the noise in kelvin, and is not used.

Resolution
----------

Each source's spectrum comes from a .noise run of the schematic at 27 C, from 0.01 Hz to 100 kHz
(benches/noise_spectra.py). The resolution bench refers each spectrum to the baseband current that the
demodulator hands to the first integrator, and that current to temperature through the model of the
extracted core at tt. A voltage between the virtual grounds counts 2.94 mK per uV at baseband, and
dI/I of the first OTA's tail current counts 18.1 K per unit through the loading.

Each conversion's code is then a weighted sum of that error over its two halves: the decimator's
weights N - n in each half, with the second half's sign reversed for every source that enters after
the bridge, because the signal changes sign there and they do not. The tail current moves the bridge
phase itself, so its lines keep their sign. The bench computes each source's code spectrum through
that response, folded at the code rate of 122.0 Hz from every band up to half the drive rate, and
integrates it through the ideal sinc2 filter of 10 Hz noise bandwidth (two cascaded averages of
33.3 ms) from 0.01 Hz. Chopping moves the OTA's flicker to the odd harmonics of 122 Hz, and what is
left at baseband is the part near them that folds down. The weights raise white noise by 4/3 in
power. The free-running stream's figure, the specification's definition before chopping, is given
beside it.

+-------------------------------------------------------------+-----------+-----------+
| Source                                                      | chopped,  | unchopped |
|                                                             | mK rms    | stream    |
+=============================================================+===========+===========+
| bridge thermal noise, folded down from the harmonics of f0  | 0.67      | 0.58      |
+-------------------------------------------------------------+-----------+-----------+
| first OTA loads (XM9, XM10 and the CMFB-driven XM17, XM18)  | 0.63      | 3.08      |
+-------------------------------------------------------------+-----------+-----------+
| first OTA input pair                                        | 0.38      | 2.06      |
+-------------------------------------------------------------+-----------+-----------+
| first OTA cascodes and their bias                           | 0.01      | 0.18      |
+-------------------------------------------------------------+-----------+-----------+
| first OTA common-mode feedback                              | 0.01      | 0.01      |
+-------------------------------------------------------------+-----------+-----------+
| vcm resistors                                               | 0.20      | 0.17      |
+-------------------------------------------------------------+-----------+-----------+
| tail current through the loading, from the bias cell        | 0.48      | 0.48      |
+-------------------------------------------------------------+-----------+-----------+
| tail current through the loading, from the tail devices     | 0.31      | 0.31      |
+-------------------------------------------------------------+-----------+-----------+
| total, root sum of squares (row 5 mK, stretch 2 mK)         | 1.16      | 3.80      |
+-------------------------------------------------------------+-----------+-----------+

.. image:: figures/resolution_spectrum.png

The curves are the sources' densities at the integrator, referred to temperature before the chopping's
transfer; the flicker that chopping leaves is what each density holds near the odd harmonics of
122 Hz.

The figures are those of the clean-clone run (bench ``resolution`` at tt). The tail current's two
lines, which chopping cannot reach, come to 0.57 mK together, against 1.38 mK before the bias's mirrors
were made of stacks of long devices (the note on the bias's tail-current flicker): its flicker, 10.9 ppm
per root hertz at 1 Hz in the tail current (``tail_bias_1hz_ppm``), falls with channel length. The
bridge's own thermal noise is now the largest line, and the first OTA's loads and pair, 518 nV/sqrt(Hz)
at 1 Hz together, drop from 3.67 to 0.74 mK through chopping.

A seeded time-domain run of the chopped model cross-checks the integral. The spectra, as one
equivalent current a drive period with the tail current's share turned over in every second half,
drive the model through 128 conversions at N = 2048 (1.05 s), each half restarting from what the
reset bench's runs at tt leave (4.0e-6 of the last state and a fixed -31.6 uV), and the codes pass
through the same sinc2 filter. Their rms is 1.18 mK against 1.04 mK for the integral above one over the
record's length (0.95 Hz). Without noise every conversion from reset gives the same code, so the incremental
decimation's quantization and residual are a fixed error, part of the code's offset given above, not
noise.

Offsets before trim
-------------------

The first OTA's offset is read in the whole-circuit run itself, so that a mismatch sample counts its
own draw. In a chopped run it is the part of the virtual grounds' mean that does not change sign with
the drive: the decision periods are grouped by their dem pattern, and each pattern's mean in the
inverted half is added to its mean in the other (the note on the chopped offset reading). The model
turns it into mean and temperature, unchopped (the free-running stream's balance) and chopped (its
long record at N = 2048 with and without the offset). The comparator's threshold comes from a
separate fixture whose mismatch draw is its own; its effect on the mean is shaped by both integrators
and stays below 2e-5.

+--------------+----------------+---------------+-------------+-----------------+---------------------+
| Run          | first OTA (uV) | unchopped,    | unchopped,  | chopped, in     | comparator (mV)     |
|              |                | in mean       | in kelvin   | kelvin          |                     |
+==============+================+===============+=============+=================+=====================+
| tt           | -1.4           | +0.000004     | +0.004      | under 0.001     | +1.10               |
+--------------+----------------+---------------+-------------+-----------------+---------------------+
| ss_cold      | -2.8           | +0.000010     | +0.010      | under 0.001     | -0.40               |
+--------------+----------------+---------------+-------------+-----------------+---------------------+
| ss_hot       | +2.0           | -0.000008     | -0.007      | under 0.001     | +0.10               |
+--------------+----------------+---------------+-------------+-----------------+---------------------+
| ff_cold      | +2.0           | -0.000004     | -0.005      | under 0.001     | +0.10               |
+--------------+----------------+---------------+-------------+-----------------+---------------------+
| ff_hot       | -3.3           | +0.000007     | +0.008      | under 0.001     | +0.10               |
+--------------+----------------+---------------+-------------+-----------------+---------------------+
| tt, sample 1 | -334.8         | +0.00098      | +0.98       | under 0.001     | +15.60              |
+--------------+----------------+---------------+-------------+-----------------+---------------------+
| tt, sample 2 | -238.5         | +0.00070      | +0.70       | under 0.001     | -13.40              |
+--------------+----------------+---------------+-------------+-----------------+---------------------+
| tt, sample 3 | -575.4         | +0.00168      | +1.69       | under 0.001     | +9.10               |
+--------------+----------------+---------------+-------------+-----------------+---------------------+

The figures above are those of the clean-clone run's whole-circuit runs (bench ``modulator``). The
comparator's threshold is read at the centre of the band of levels on the gains run's 1 mV a decision
ramp within which it answers both ways, so it falls on a 0.5 mV grid.

Over 30 fixed-seed mismatch samples at tt (``make offsets``: the modulator bench's block runs of each
sample, without its transistor run, turned into mean and kelvin by the model; run on commit 1dce247 after
the clean-clone CI run, with ``-j 6``), the offsets before trim are:

+---------------------------------------------+--------------+--------------------+
| Figure                                      | mean         | standard deviation |
+=============================================+==============+====================+
| first OTA's offset, block run (uV)          | +75          | 584                |
+---------------------------------------------+--------------+--------------------+
| comparator's threshold (mV)                 | +3.5         | 11.1               |
+---------------------------------------------+--------------+--------------------+
| unchopped, in mean                          | -0.00022     | 0.0017             |
+---------------------------------------------+--------------+--------------------+
| unchopped, in kelvin                        | -0.22        | 1.72               |
+---------------------------------------------+--------------+--------------------+
| chopped, in mean                            | -7e-8        | 2.5e-7             |
+---------------------------------------------+--------------+--------------------+
| chopped, in kelvin                          | -0.0001      | 0.0003             |
+---------------------------------------------+--------------+--------------------+

Every sample's gain fixtures settled with gain, and none was left out. The first OTA's offset here is the
block run's, with dem held, which also carries what the whole-circuit run's chopped reading leaves out;
the samples' extremes are -984 and +1181 uV. Chopped, every sample's offset moves the mean by at most
1e-6, four code steps of N = 2048, or 1 mK, at the resolution of the model's long record.

A baseband voltage at the virtual grounds reaches the integrator through the bridge's chopped
conductance (6.9 uS at tt) and the vcm resistors, so 1 mV of first-OTA offset moves the unchopped
reading by about 2.9 K. Chopped, the same 1 mV moves the mean by -2.4e-7, one code step, or 0.24 mK
(model at tt), because the offset's charge is the same under both references and the two halves cancel
it to within the difference of the drive's two edges. The chopped column is at that level for every
run, so the model's long record resolves it no further than a code step. The first OTA's DC gain,
155 to 181 over the corners with its 2 Mohm common-mode sense on the outputs, lets its output state
leak through the same path; the model carries it as a leak of the first integrator, and it doubles the
code's fixed offset from the incremental weights, to 2.2e-4 at tt. The second OTA's gain is 1450 to
1930.

The figures of the corners are smaller than before chopping was added (-31 to +30 uV then), because
the reading now leaves out the share of the virtual grounds' mean that follows the drive.

Power and area
--------------

The power row's figure adds two supply currents, each averaged at tt and 1.8 V: the running circuit
with the conversion logic co-simulated through d_cosim, over four drive periods, and the logic as kit
cells from Yosys in a run of its own, clocked alike, loaded by the same buffers and fed by a comparator
stand-in of kit cells, over two decision periods. The logic's four thousand kit transistors made a
single run of both take 37 minutes; it gave 109.37 uW against the two runs' 109.32 uW (the note on the
decimator's power). The blocks' own shares come from their block benches at tt in the same clean-clone
run, on the netlists that its configuration gives them (the drawn bias and comparator extracted, the
Miller OTA on its schematic inside the drawn second integrator), and the first OTA's from bench
``ota1`` at tt, run on the same commit after CI with
``signoff sim signoff/pastel_bridge.toml ota1 --corner tt``, on the schematic with the core's poly
bodies.

+------------------------------------------------------------+-----------+
| Block                                                      | uW at tt  |
+============================================================+===========+
| first OTA, 18 uA a branch, with its common-mode feedback   | 72.9      |
+------------------------------------------------------------+-----------+
| second integrator's Miller OTA                             | 9.1       |
+------------------------------------------------------------+-----------+
| bias, start-up and vcm replica                             | 7.4       |
+------------------------------------------------------------+-----------+
| comparator                                                 | 3.7       |
+------------------------------------------------------------+-----------+
| bridge and its drivers, switch drivers and buffers, the    | 12.5      |
| rest of the circuit's figure                               |           |
+------------------------------------------------------------+-----------+
| conversion logic, control and decimator, kit cells         | 4.3       |
+------------------------------------------------------------+-----------+
| total (power row)                                          | 109.9     |
+------------------------------------------------------------+-----------+

The routed logic's clock tree (16 clkbuf_4) is not in the row, because the bench simulates the
synthesised netlist; OpenSTA's estimate from the tt Liberty puts it at about 3.8 uW (the note on the
clock tree), which would make about 114 uW.

Every analog block is drawn. Their areas are signoff's ``area_um2`` figures of the clean-clone run:

+------------------------------------------------------------+---------------+--------------+
| Cell                                                       | Size (um)     | Area (um2)   |
+============================================================+===============+==============+
| core: both half bridges with their drivers, the            | 588 x 615     | 361 321      |
| demodulator, the first OTA, Cint, Rz, the vcm resistors    |               |              |
| and the reset switches                                     |               |              |
+------------------------------------------------------------+---------------+--------------+
| bias                                                       | 424 x 187     | 79 256       |
+------------------------------------------------------------+---------------+--------------+
| integrator2: the Miller OTA, R2, C2, Rff and its reset     | 316 x 251     | 79 198       |
| switches                                                   |               |              |
+------------------------------------------------------------+---------------+--------------+
| comparator                                                 | 56 x 92       | 5 183        |
+------------------------------------------------------------+---------------+--------------+
| sum, the analog blocks before the macro is assembled       |               | 524 958      |
+------------------------------------------------------------+---------------+--------------+

The conversion logic through the stock flow is 405 cells and 4577 um2 of cell area on a 110 x 110 um
die (bench ``flow``). The macro is not assembled yet, so its whole area, with its routing between the
blocks, is not stated.

Stability and start-up
----------------------

.. image:: figures/loop_gain_int1.png

Each feedback loop is opened at the OTA's output with Tian's probe, in the extracted core for the
first integrator, and loaded by its next stages. The phase margin is read at the last downward 0 dB
crossing, because the vcm resistors and the open integrator give a second, rising crossing at low
frequency (near 100 Hz here). The first integrator's loop gain peaks at about 35 dB near 10 kHz, where
the OTA's DC gain of about 170 and the feedback factor set it, and falls through 0 dB between 3.8 and
5.9 MHz over the corners. The second integrator's loop, in the drawn and extracted cell, keeps 67.5 to
82.1 deg and its common-mode loop 102.0 to 114.5 deg. After a 10 us supply ramp the drawn bias is within
5 % of its final value at most 4.1 us after the ramp's end (ss_cold), with its start-up sensing the
core current and staying connected at DC.

Between halves the first integrator's reset switches, nfet_01v8_lvt of W = 4 um and pfet_01v8_lvt of
W = 8 um across the outputs and across the virtual grounds, discharge the Cints with time constants of
0.08 to 0.21 us. From a start of 0.52 to 1.29 V differential, beyond every corner's peak swing, one
reset of 3.5 us leaves 3.4 to 7.3 uV of the state (bench ``reset``, extracted blocks, the difference
from a reset from zero), against 20 uV, and a fixed injection of -25 to -39 uV that is the same in
every half and cancels between them. The second integrator's reset is not measured by a bench.

Layout
------

Each analog block is drawn by a short Magic Tcl script under ``layout/`` with the kit's device
generators and wires of its own, sharing the drawing procedures of ``layout/common.tcl``, and each
passes KLayout's and Magic's DRC and netgen's LVS in a configuration of its own (the clean-clone run).

.. image:: figures/core_layout.png

The core's bridge has twenty poly sections in one row, interleaved so that every resistor's first
moment sits on the centre, with dummies. The bridge capacitors form a Latin square and Cint a mirrored
array, each inside a ring of dummies, and the OTA's devices are drawn in common-centroid rows with
dummies at every row end. The first integrator's lvt reset switches stand in two rows of their own
above their inverter. The project's extraction adds each drawn n+ poly resistor's body capacitance to
substrate, which Magic's tech file leaves out, and removes the metal-4 over metal-3 overlap that Magic
counts under each MIM top plate. The layout moves the model's mean at tt by +0.153 against the
schematic with the same bodies, mostly through node x's capacitance (320 fF extracted), and C was
re-centred with the layout in place.

.. image:: figures/bias_layout.png

The bias's NMOS mirror is fourteen stacks of four W = 2, L = 20 um devices, one device of each stack in
each of four rows about one centre, with dummies at every row end. The beta multiplier's 1:8 pair
stands in one row with M1 in the middle and four M2 units on each side, and Rb is four sections of the
bridge's n+ poly inside a tap ring, with dummies. The sense resistor R3 lies between ib_ota1 and the
labelled net sense, which every bench reads.

.. image:: figures/integrator2_layout.png

The second integrator's input pairs are common-centroid, R2 and Rff are interleaved segments of
high-resistance poly in matched rows, and C2 is a side-by-side pair of MIM arrays. Its loop nodes run
next to C2 in one channel, with no p net beside its n twin.

.. image:: figures/comparator_layout.png

The comparator's preamplifier pairs are drawn ABBA with dummies, and its latch is mirrored about
eval's axis, so that eval reaches both sides alike. The placements and their reasons are in the notes
on the drawn core's matched groups, the drawn bias, the drawn second integrator and the drawn
comparator.

Changes from the 180 nm original
--------------------------------

The original (A High-Resolution, Resistor-Based Smart Temperature Sensor, Luo, Sections 3.2.1 and
3.2.3, and the opening of Chapter 5) used silicided p+ poly with alpha of about 0.28 %/K, R = 32 kohm
and a 1.8 V supply, and drew about 9 uA in the bridge and 52 uA in the readout.

+----------------------+--------------------------+---------------------------------------------------+
| Item                 | Here                     | Reason                                            |
+======================+==========================+===================================================+
| resistor             | res_generic_po, n+ poly, | The original's silicided p+ poly has no model in  |
|                      | 48.2 ohm/sq,             | the kit. Of the kit's three poly resistors, n+    |
|                      | alpha = 891.6 ppm/K      | poly has about twice the coefficient of p+ poly,  |
|                      |                          | and p- poly loses its coefficient in ngspice. The |
|                      |                          | cost is area (2500 squares a resistor) and a      |
|                      |                          | coefficient three times lower than the            |
|                      |                          | original's, which                                 |
|                      |                          | lowers the slope and raises every noise source    |
|                      |                          | referred to temperature by the same factor.       |
+----------------------+--------------------------+---------------------------------------------------+
| bridge R             | 120 kohm a resistor      | Raised from 32 kohm so that the bridge and its    |
|                      |                          | drivers stay within the power row, and then so    |
|                      |                          | that its peak output current stays within a       |
|                      |                          | quarter of the first OTA's branch current at ff   |
|                      |                          | and -20 C, which keeps the loading linear. The    |
|                      |                          | bridge's thermal noise in temperature grows as    |
|                      |                          | the square root of R, so the raise costs a factor |
|                      |                          | of 1.9 on that line (0.58 mK here).               |
+----------------------+--------------------------+---------------------------------------------------+
| supply               | 1.8 V, held over 1.62 to | The original was designed at 1.8 V alone. At      |
|                      | 1.98 V                   | 1.62 V and -20 C a standard-threshold input pair  |
|                      |                          | leaves its tail no headroom, so the first OTA's   |
|                      |                          | pair is pfet_01v8_lvt and vcm comes from a        |
|                      |                          | replica of the pair and its tail.                 |
+----------------------+--------------------------+---------------------------------------------------+
| first OTA bias       | beta multiplier on the   | As in the original (Section 4.2.9), so the pair's |
|                      | bridge's own poly, with  | gm follows 1/R; the start-up stays connected and  |
|                      | a start-up that senses   | is cut off by the core current instead of an      |
|                      | the core current         | external switch.                                  |
+----------------------+--------------------------+---------------------------------------------------+
| capacitors           | cap_mim_m3_1, 1.87 pF    | C re-centred with the poly bodies and the drawn   |
|                      | each                     | node capacitance so that the mean at tt stays     |
|                      |                          | near 0.5.                                         |
+----------------------+--------------------------+---------------------------------------------------+

Limits of the estimates
-----------------------

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so every
noise figure here is an estimate from .noise runs of the schematic at the operating point, referred to
temperature through the model. The kit gives the poly resistors no flicker noise, so the bridge's
excess noise, which limited the original's measured resolution (Luo, Section 5.2.1), is not in the
estimate. The white noise of the virtual grounds that folds down from the drive's harmonics is counted
up to the fifteenth harmonic (7.5 MHz). The offsets' distribution comes from 30 fixed-seed mismatch
samples of the block runs at tt, not from whole-circuit runs, and only at tt.

The model takes the bridge as settled in every decision period, so the bridge's transient after the
drive's polarity changes, at the start of the reset period before each second half, is not in it;
from the lumped bridge's slowest time constant, 0.59 us, against the 2 us of that period, it would move
the mean by about 2e-5 at N = 2048. The whole-circuit runs see it on transistors, at N = 64.
The model's peak swing over its 32 conversions at N = 64 runs up to 30 % below the transistors' peak
over one conversion (tt: 96 against 136 mV; the clean-clone run of 2026-12-20 gave 127 against 137 mV,
and the change at tt has not been traced), which the ota1 rows' margins of 115 mV or more cover.
