# tapir-ladder

tapir-ladder is the anti-alias filter in front of a microcontroller's ADC: a fully differential
fourth-order switched-capacitor Butterworth low-pass ladder with a 20 kHz corner, clocked at
1 MHz, on IHP SG13G2 (sg13_hv MOS devices and cap_cmim capacitors). It runs from 2.7 to 3.6 V
over -40 to 125 C. Its capacitors are sized by noise-optimal capacitance assignment, with each
integrator's own unit capacitor. The first integrator is drawn, with a common-centroid cap_cmim
array, and the whole filter is simulated with its extracted netlist (doc/layout.rst). A
real-number SystemVerilog model, set by block runs at each corner, carries the full response and
the noise comparison, and a synthesised sequencer runs the production self-test. The datasheet is
doc/datasheet.rst.

```
                +---------+   +--------+   +--------+   +--------+   +--------+
 vinp, vinn --->| bootsw  |-->| integ1 |-->| integ2 |-->| integ3 |-->| integ4 |---> voutp, voutn
                +---------+   +--------+<--+--------+<--+--------+<--+--------+     (to the ADC)
                                  |  leapfrog feedback by cross-coupled outputs |
                                  +------+-------+-------+-------+--------------+
                                         v       v       v       v
 test_en, test_sel, test_step --> +-------------------------------------+
                                  | testmux (transmission gates)        |---> vtestp, vtestn
                                  +-------------------------------------+
 clk  ---> clkgen ---> phi1, phi1a, phi2, phi2a and complements, to every switch
 ibias ---> bias   ---> cascode bias voltages, to the four OTAs
 sequencer (sg13g2_stdcell on vddd) ---> rst, test_en, test_sel, test_step in production test
```

## Results

The table below gives every figure measured so far, from the release run of commit 3077680
(`signoff run signoff/tapir_ladder.toml --release` on a clean clone, after `make caps
layout`), in which every transient ran with integ1 extracted from its layout and integ2 to integ4
as schematics. The SFDR row alone comes from the CI of commit a7397ba, whose sfdr deck starts
the tone with a settling preamble and reads one tone period 60 periods later; under mismatch that
period still holds the settling from reset, so the row's figures are lower bounds
(doc/runtime.rst, section 3). The datasheet (doc/datasheet.rst) gives the same figures with the schematic and
model views beside them. The source column says what each figure was simulated on: "whole,
integ1 extracted" is that mix, "whole, schematic" the noise and stability benches, which open each
integrator's schematic, "model" the real-number model with its parameters from block runs at the
same corner, "block" a block's schematic alone, and "integ1 extracted" the drawn integrator alone
(`signoff run signoff/integ1.toml`). The corners are those of the specification (tt 3.3 V 27 C,
ss_hot 2.7 V 125 C, ss_cold 2.7 V -40 C, ff_hot 3.6 V 125 C); mismatch is the locked samples at
tt. Rows still open are in signoff/pending.

| figure | limit | source | tt | ss_hot | ss_cold | ff_hot | mismatch at tt |
|---|---|---|---|---|---|---|---|
| passband gain at 1 kHz (dB) | -0.5 to 0.5 | whole, integ1 extracted | -0.053 | -0.061 | -0.059 | -0.052 | -0.075 to -0.050 (5 samples) |
| f3db (kHz) | 19.4 to 20.6 | whole, integ1 extracted | 20.086 | 20.087 | 20.088 | 20.082 | 20.079 to 20.099 (5 samples) |
| attenuation at 100 kHz (dB) | 45 or more | whole, integ1 extracted | 53.99 | 53.97 | 53.98 | 53.99 | |
| SFDR, 10 kHz at 1.6 Vppd (dB), a lower bound | 64 or more | whole, integ1 extracted (CI of a7397ba) | 95.16 | 104.75 | 88.79 | 101.35 | 80.53 to 81.43 (3 samples) |
| output noise 20 Hz to 20 kHz (uVrms) | 300 or less | whole, schematic | 172.8 | 191.0 | 144.6 | 210.5 | |
| supply current, vdd and vddd (uA) | 560 or less | whole, integ1 extracted | 325.6 | | | | |
| start-up to 50 mV of vcm from the start of a 10 us supply ramp (us) | 50 or less | whole, integ1 extracted | 11.75 | 11.75 | 11.75 | 12.75 | |
| self-test step against the model's prediction (%) | -5 to 5 | whole, integ1 extracted, and model | -0.108 to -0.005 | -0.097 to 0.003 | -0.097 to -0.001 | -0.117 to -0.001 | -0.418 to 0.468 (3 samples) |
| model gain at 10 kHz less the transistors' (dB) | -0.2 to 0.2 | model and whole, integ1 extracted | -0.001 | -0.013 | -0.011 | +0.003 | |
| model f3db (kHz) | 19.4 to 20.6 (project row) | model | 20.095 | 20.092 | 20.094 | 20.096 | |
| OTA loop phase margin (deg) | 60 or more | whole, schematic | 70.8 | 72.2 | 70.7 | 71.3 | |
| CMFB loop phase margin (deg) | 45 or more | whole, schematic | 69.8 | 68.7 | 68.9 | 70.2 | |
| output offset, no trim (mV) | stretch | whole, integ1 extracted | | | | | sigma 6.57 (5 samples) |
| noise advantage of the assigned set (dB) | 3 or more (stretch) | whole, schematic | 0.23 | 0.23 | 0.23 | 0.23 | |
| noise advantage of the assigned set (dB) | 3 or more (stretch) | model | 0.26 | 0.26 | 0.26 | 0.26 | |
| self-test output common mode of integ4 at the baseline strobe (mV) | -50 to 50 | whole, integ1 extracted | 4.60 | 0.25 | 7.33 | 0.55 | 8.03 to 18.69 (3 samples) |
| sequencer testbench failures / unknown outputs after reset | 0 / 0 | logic (Verilator, Icarus) | 0 / 0 | | | | |
| sequencer routing violations / slack slow / slack fast (ns) | 0 / 0 or more / 0 or more | flow (OpenROAD) | 0 / 0.468 / 0.195 | | | | |
| integ1 branch charge gain against its unit counts (%) | -0.5 to 0.5 | integ1 extracted | 0.172 | 0.148 | 0.149 | 0.198 | |
| integ1 area (um2) | about 20,000 (budget) | integ1 layout | 60,702 (missed) | | | | |
| clkgen non-overlap / advance (ns), both ends of vdd | 10 / 5 or more | block | 16.6 / 13.5 | 21.7 / 17.6 | 12.5 / 10.7 | 19.7 / 15.9 | |
| bootsw margin to vdd (mV) | 0 or more | block | -10.0 (missed) | -10.4 (missed) | -10.8 (missed) | -11.1 (missed) | |
| bootsw on-resistance / flatness | 2000 ohm / 5 % | block | 422 / 3.2 | | | | |
| OTA open-loop gain (dB) | 66 or more | block | 78.9 | | | | |
| test mux leakage (nA) | 1 or less | block | 0.00006 | 0.027 | 0.000003 | 0.060 | |

integ1's layout is clean in the kit's DRC deck and matches its schematic in LVS. The four planted
faults are each caught: a boot capacitor's width (bootsw_flat), integ3's coupling branch from
integ2 with 7 units a side in place of 9 (the model's f3db, model_f3db), one letter of integ1's
capacitor map (LVS) and the sequencer's late-launch select taken from the wrong bit (the logic
bench).

The capacitor set itself is judged on the ladder's z-domain equations (`python3
tools/capassign.py assign design/ladder.toml`, run by `make test`): the rounded set puts f3db at
20.09 kHz (+0.45%), its sampled kT/C noise is 188 uVrms against 194 uVrms for a single-unit set of
the same total, a 0.26 dB advantage.

Three figures miss: the bootstrap's margin to vdd (clock feedthrough takes one device 10 mV over
vdd), integ1's area (its straps take more than half of it, doc/layout.rst) and the noise advantage,
a stretch row that this ladder's spread cannot reach (doc/design_review.rst, R10). `signoff run
signoff/integ1.toml --release` passes (SIGNOFF PASS, nothing open). `signoff run
signoff/tapir_ladder.toml --release` on commit 3077680 ends in SIGNOFF FAIL: every check passes but
spec's bootsw_stress, which is pending and which a release may not leave open; it cannot pass while
signoff/pending holds rows, and the row release_tapir_ladder records the verdict there. The run-time
record (doc/runtime.rst) lists each run and its cost, which is still over the budget. Every block
bench also ran once at the crossings of supply, temperature and passive corners that the locked
corners leave out (`make crossings`, doc/crossings.rst), where only the bootstrap's margin misses.

## Commands

On a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make response` | the main job: the whole filter on transistors at the typical corner, a step response identified into gain, f3db and attenuation (about 7 minutes of one core) |
| `make test` | the tests: regenerates the capacitor arrays and compares them, draws integ1, runs pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages it needs, runs `make test`'s steps and prints
signoff/pending. `make layout` alone draws integ1 into build/layout (a few seconds), and
`make layout-png` redraws its picture in doc/figures. `make logic` runs the sequencer's testbench
and reset test, `make flow` takes the sequencer through the OpenROAD flow (about 2 minutes), and
`make plots` redraws the datasheet's response and self-test pictures from the last signoff run. `make response-long` and `make offset-long` run the long records that the short
CI records were checked against (doc/runtime.rst). `make crossings` runs every block bench at the
crossings (doc/crossings.rst).

Every whole-filter deck, and the integ1 charge bench, takes one solver setting from
benches/solver.inc (gear, reltol 2e-3, trtol 3, a 20 ns step limit), which benches/harness.inc
includes. It holds because the circuit has no transition that regenerates
faster than the solver can follow: the clock generator's delay line has no ramp into a squaring
stage, the bootstrapped switch charges its gate through a fixed boot voltage and its lift node
follows the bottom plate from the edge, and the shifters' assist is soft. The failure record
(doc/failures.rst) lists each stop met on the way, its cause and its fix.

## Tools

The project needs ngspice (45, with XSPICE's d_cosim and its Icarus bridge ivlng), the IHP
SG13G2 kit under `$PDK_ROOT`, Magic (8.3) with the kit's device generators, netgen and KLayout
(signoff runs them for DRC, LVS and extraction, and the layout picture uses KLayout's Python
module), Icarus Verilog (13) and Verilator (5.046) for the sequencer and the model, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer's flow, Python 3.11
with numpy and pytest (matplotlib only for `make plots`), GNU make, and `signoff`, the project's
sign-off tool. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

## Contents

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated capacitor arrays (integN_caps.spice; spice/single/ holds the single-unit set) |
| rtl/ | sequencer.sv, the production-test sequencer |
| model/ | tapir_ladder.sv, the real-number model, and harness.sv, the Verilator testbench that drives it |
| flow/ | the sequencer's settings and constraints for the stock OpenROAD flow |
| layout/ | integ1.tcl, the Magic script that draws integ1 from the kit's generators |
| benches/ | ngspice decks, their shared surroundings, the post scripts and command benches that turn waveforms into figures, the block runs of the model (blocks.py), and the sequencer's testbench and reset test (benches/logic/) |
| tools/ | ladder.py (the ladder's z-domain equations), capassign.py (capacitance assignment), capwrite.py (array writer), measure.py (measurement code), model.py (the model's parameters and runs), drawnview.py (a drawn block's schematic without estimated loads, and its flat device list), layout_png.py, plot_response.py and plot_selftest.py (the datasheet's pictures) |
| design/ | ladder.toml (ratios) and capset.json (assignment), both written by tools/capassign.py |
| signoff/ | the locked limits, the project's two configurations (the whole filter, and the drawn integ1 alone) and the pending list |
| tests/ | pytest tests, their input cases, and planted faults |
| sweeps/ | the long-record configuration behind make response-long and make offset-long, and the crossings behind make crossings |
| doc/ | datasheet, design review, design failures, run-time record, crossings record, integ1 layout record and the pictures |
