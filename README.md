# tapir-ladder

tapir-ladder is the anti-alias filter in front of a microcontroller's ADC: a fully differential
fourth-order switched-capacitor Butterworth low-pass ladder with a 20 kHz corner, clocked at
1 MHz, on IHP SG13G2 (sg13_hv MOS devices and cap_cmim capacitors). It runs from 2.7 to 3.6 V
over -40 to 125 C. Its capacitors are sized by noise-optimal capacitance assignment, with each
integrator's own unit capacitor.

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
```

## Results

The table below gives every figure measured so far, from the last CI run (`signoff run
signoff/tapir_ladder.toml`, through `make test`). Every figure comes from the schematic on
transistors (spice/), the whole filter unless the row names a block; no layout is drawn and no
model is built yet. The corners are those of the specification (tt 3.3 V 27 C, ss_hot 2.7 V
125 C, ss_cold 2.7 V -40 C, ff_hot 3.6 V 125 C); mismatch is the locked samples at tt. Rows
still open are in signoff/pending.

| figure | limit | tt | ss_hot | ss_cold | ff_hot | mismatch at tt |
|---|---|---|---|---|---|---|
| passband gain at 1 kHz (dB) | -0.5 to 0.5 | -0.042 | -0.042 | -0.042 | -0.043 | |
| f3db (kHz) | 19.4 to 20.6 | 20.079 | 20.079 | 20.086 | 20.079 | 20.065 to 20.079 (5 samples) |
| attenuation at 100 kHz (dB) | 45 or more | 53.99 | 53.99 | 53.99 | 53.98 | |
| SFDR, 10 kHz at 1.6 Vppd (dB) | 64 or more | 81.90 | 81.96 | 81.88 | 81.88 | 81.52 to 82.20 (3 samples) |
| output noise 20 Hz to 20 kHz (uVrms) | 300 or less | 172.8 | 191.0 | 144.6 | 210.5 | |
| supply current, vdd and vddd (uA) | 560 or less | 315.6 | | | | |
| start-up to 50 mV of vcm (us) | 50 or less | 11.25 | 11.25 | 11.25 | 11.25 | |
| self-test step against the ladder equations (%) | -5 to 5 | -0.066 to -0.047 | -0.066 to -0.048 | -0.054 to -0.048 | -0.058 to -0.044 | -0.47 to 0.74 (3 samples) |
| OTA loop phase margin (deg) | 60 or more | 70.8 | 72.2 | 70.7 | 71.3 | |
| CMFB loop phase margin (deg) | 45 or more | 69.8 | 68.7 | 68.9 | 70.2 | |
| output offset, no trim (mV) | stretch | | | | | sigma 8.74 (5 samples) |
| noise advantage of the assigned set (dB) | 3 or more (stretch) | 0.23 | 0.23 | 0.23 | 0.23 | |
| self-test output common mode at injection (mV) | -50 to 50 | 4.2 | -1.2 | 7.2 | -0.8 | |
| clkgen non-overlap / advance (ns), block, both ends of vdd | 10 / 5 or more | 16.6 / 13.5 | 21.7 / 17.6 | 12.5 / 10.7 | 19.7 / 15.9 | |
| bootsw margin to vdd (mV), block | 0 or more | -10.0 (missed) | -10.4 (missed) | -10.8 (missed) | -11.1 (missed) | |
| bootsw on-resistance / flatness, block | 2000 ohm / 5 % | 422 / 3.2 | | | | |
| OTA open-loop gain (dB), block | 66 or more | 78.9 | | | | |
| test mux leakage (nA), block | 1 or less | 0.00006 | 0.027 | 0.000003 | 0.060 | |

The capacitor set itself is judged on the ladder's z-domain equations (`python3
tools/capassign.py assign design/ladder.toml`, run by `make test`): the rounded set puts f3db at
20.09 kHz (+0.45%), its sampled kT/C noise is 188 uVrms against 194 uVrms for a single-unit set of
the same total, a 0.26 dB advantage.

Two figures miss: the bootstrap's margin to vdd (clock feedthrough takes one device 10 mV over
vdd) and the noise advantage, a stretch row that this ladder's spread cannot reach
(doc/design_review.rst, R10). Every whole-filter run ends at every corner and sample with the
setting of benches/harness.inc, and again with its step limit doubled; the run-time record
(doc/runtime.rst) lists each run and its cost, which is still over the budget. Every block bench
also ran once at the crossings of supply, temperature and passive corners that the locked corners
leave out (`make crossings`, doc/crossings.rst), where only the bootstrap's margin misses.

## Commands

On a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make response` | the main job: the whole filter on transistors at the typical corner, a step response identified into gain, f3db and attenuation (about 7 minutes of one core) |
| `make test` | the tests: regenerates the capacitor arrays and compares them, runs pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages it needs, runs `make test`'s steps and prints
signoff/pending. `make response-long` and `make offset-long` run the long records that the short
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

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and
pytest, GNU make, and `signoff`, the project's sign-off tool. `signoff run` ends with one verdict
line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list, signoff/pending.

## Contents

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the generated capacitor arrays (integN_caps.spice; spice/single/ holds the single-unit set) |
| benches/ | ngspice decks, their shared surroundings and the post scripts that turn waveforms into figures |
| tools/ | ladder.py (the ladder's z-domain equations), capassign.py (capacitance assignment), capwrite.py (array writer), measure.py (measurement code) |
| design/ | ladder.toml (ratios) and capset.json (assignment), both written by tools/capassign.py |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest tests, their input cases, and planted faults |
| sweeps/ | the long-record configuration behind make response-long and make offset-long, and the crossings behind make crossings |
| doc/ | design review, design failures, run-time record, crossings record |
