pastel-bridge
=============

pastel-bridge is a temperature-sensor IP for SKY130. A Wien bridge of n+ poly resistors and MIM
capacitors is driven by square waves at f0 = 500 kHz, and its phase, which follows the resistors'
temperature coefficient, is read by a phase-domain second-order delta-sigma modulator. The bitstream
mean follows die temperature. The targets are 5 mK rms in a 10 Hz bandwidth at no more than 120 uW
from 1.8 V, over 1.62 to 1.98 V and -20 to 85 C. The design is a port of A High-Resolution,
Resistor-Based Smart Temperature Sensor (Luo, Delft University of Technology, 2015), Chapters 3 and 4.

```
 clk 8 MHz ──► control (SystemVerilog) ──drive──► wien_bridge ──bp/bn──► demodulator ──► vgp/vgn
   rst_n ──►      │  ▲                                                                     │
                  │  └── compp/compn ◄── comparator ◄── integrator2 (Miller, Rff) ◄── core OTA, Cint, Rz
                  ├──dem (ref 67.5° or 112.5°, by bs) ──► demodulator
                  ├──eval ──► comparator
                  ├──reset ──► core, integrator2
                  └──bs, strobe ──► output
 bias (beta multiplier on the bridge's poly, start-up, vcm replica) ──► ib_ota1, ib_ota2, ib_comp, vcm
```

The first OTA's input pair is biased from a beta multiplier whose resistor is the bridge's own
res_generic_po, so its transconductance tracks 1/R and the bridge is loaded by a fixed fraction of R
at every corner. The zero-cancelling resistor Rz in series with Cint is drawn from the same poly.

Results
-------

The figures below come from one clean-clone run of `.ci/run` on 2026-12-19 (its `signoff run`
report and the benches' logs). All of them are from the schematic with estimated wire loads. The
decisions rows compare the transistors with the model at the same corner.

| Row | Limit | Figure | Bench | From |
|---|---|---|---|---|
| decisions_tt: mean over 128 decisions, transistors minus model, tt | +-0.025 | +0.0005 | modulator | schematic vs model |
| decisions: the same at every corner | +-0.04 | -0.0063 (ff_cold) to +0.0005 (tt) | modulator | schematic vs model |
| decisions_mismatch: three fixed-seed samples at tt | +-0.04 | -0.0020 to +0.0017 | modulator | schematic vs model |
| readout_noise: readout over bridge thermal noise at 1 kHz | <= 1 | 0.81 | noise | schematic .noise |
| resolution in 10 Hz, sinc2 | <= 5 mK | not built | | model |
| power at tt, 1.8 V, logic as kit cells | <= 120 uW | 105.2 uW | power | schematic |
| pm_int1: first-integrator loop | >= 55 deg | 75.9 to 77.9 deg | stability_int1 | schematic |
| pm_cm1: its common-mode loop | >= 45 deg | 60.2 to 73.1 deg | stability_int1 | schematic |
| pm_int2: second-integrator loop | >= 45 deg | 65.9 to 71.5 deg | stability_int2 | schematic |
| pm_cm2: its common-mode loop | >= 45 deg | 88.3 to 92.9 deg | stability_int2 | schematic |
| startup: bias settled after a 10 us ramp | <= 20 us | 0 to 4.5 us | startup | schematic |
| logic_bench, logic_reset, flow_routing, flow_slack | | not built | | |

The stretch rows (2 mK, 60 uW) are printed and gate nothing. Power at tt is 105.2 uW against the
60 uW stretch row.

| Corner | Bitstream mean, transistors | Model | Peak bridge current | First OTA tail | Peak first-integrator swing |
|---|---|---|---|---|---|
| tt | 0.508 | 0.507 | 2.88 uA | 35.9 uA | 142 mV |
| ss_cold | 0.727 | 0.727 | 2.14 uA | 26.1 uA | 91 mV |
| ss_hot | 0.820 | 0.823 | 1.88 uA | 29.6 uA | 99 mV |
| ff_cold | 0.180 | 0.186 | 4.26 uA | 42.1 uA | 251 mV |
| ff_hot | 0.289 | 0.290 | 3.76 uA | 48.2 uA | 248 mV |

The technique holds: over the five corners the first OTA's pair gives gm x R = 28.0 to 29.1 and
gm x Rz = 0.98 to 1.02 (bench `tracking`, schematic), while its tail current moves from 26 to 48 uA.

Known shortfalls of this first cut, none of them a row of the specification:
- The first OTA's cascodes sit 40 to 53 mV inside triode at ss_cold and ss_hot, and its outputs have no
  downward range there (bench `ota1`). The conversion still agrees with the model at both corners.
- The demodulator switches reach 1.3 kohm at ss_hot (1.1 % of R), against the plan's 0.2 %. The model
  takes the measured value.
- The bitstream mean spans 0.18 (ff_cold) to 0.82 (ss_hot), inside the plan's 0.15 to 0.85 but close
  to both edges.
- The peak first-integrator swing reaches 251 mV at ff_cold, where the first OTA's upward range is
  about 440 mV and its downward range 470 mV (bench `ota1`).

The model puts the estimated body capacitance of the bridge poly at +0.11 to +0.12 in the mean
(`body_shift`, every corner), which is why the bridge capacitors were re-centred with it in place.

Every figure above comes from the schematic with estimated wire loads, or from the model where it
says so. Nothing is drawn or extracted yet. Rows that are not met are listed, with their reasons, in
`signoff/pending`, which CI prints.

Sign-off
--------

The project needs `signoff`, the sign-off command installed on the machine, and is judged by it.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. The locked specification is `signoff/pastel_bridge.limits.toml`, included by the
configuration `signoff/pastel_bridge.toml`, which lists the leaf cells, the benches and the planted
faults.

Use
---

On a fresh machine of this kind, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make run` | netlists the leaf cells, synthesises the control logic, compiles the model, then runs the whole circuit against the model at the typical corner |
| `make test` | the same build, then the tests of the measurement code, the model and the netlist converter (installs pytest if it is missing) |

CI runs `.ci/run`, which installs what it needs, runs `make test`, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

Files
-----

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: wien_bridge, demodulator, ota_telescopic, ota_miller, comparator, bias |
| `spice/` | hand-written levels above them: core (the bridge and integrator1, the first integrator from the bridge outputs on), integrator2, pastel_bridge |
| `rtl/control.sv` | conversion control |
| `logic/` | Yosys script and the converter that makes the control logic a transistor-level SPICE netlist of kit cells |
| `model/pastel_model.sv` | real-number model of the bridge and the loop |
| `benches/` | ngspice decks and the scripts that read them |
| `measure/` | readers and figure extraction used by the benches |
| `tests/` | tests of the measurement code, the model and the converter; planted faults in `tests/faults/` |
| `doc/design_review.rst` | the findings of the design review and what covers each |
| `doc/notes/` | design failures met on the way, with cause and fix |

Run time
--------

The whole-circuit run of the modulator bench (32 warm-up and 128 counted decisions after 2 us of reset)
takes about 3.1 s of CPU a decision at tt on one thread, about 8.5 minutes a run (the bench's
`cpu_per_decision_s` in the clean-clone CI run; 2.8 to 3.1 s over the corners). With the block runs
and two model runs it is about 10 minutes a corner. `signoff run` ran the five corners and three
mismatch samples side by side, and its spec check took 17 minutes on 8 cores. The whole of `.ci/run`
took 19 minutes there.

Tools
-----

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Yosys with read_slang, the sky130A kit under
`$PDK_ROOT`, Python 3 with pytest.
