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

RESULTS_TABLE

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
| `spice/` | hand-written levels above them: core, integrator2, pastel_bridge |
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

RUN_TIME

Tools
-----

ngspice 45 with d_cosim and Icarus Verilog 13, xschem, Yosys with read_slang, the sky130A kit under
`$PDK_ROOT`, Python 3 with pytest.
