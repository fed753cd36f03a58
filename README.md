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

The table below gives every figure measured so far. Source says whether it comes from the
schematic on transistors, from the ladder equations (tools/capassign.py) or from a model; no
layout is drawn yet. Run names the command that made it. Rows still open are in signoff/pending.

| figure | limit | corner | value | source | run |
|---|---|---|---|---|---|
| passband gain at 1 kHz, whole filter | -0.5 to 0.5 dB | tt | -0.048 dB (other corners not yet run to the end) | schematic | `make response` |
| -3 dB frequency, whole filter | 19.4 to 20.6 kHz | tt | 20.089 kHz | schematic | `make response` |
| attenuation at 100 kHz, whole filter | 45 dB min | tt | 53.78 dB | schematic | `make response` |
| SFDR, 10 kHz at 1.6 Vppd | 64 dB min | all | not yet measured (signoff/pending) | schematic | `make sfdr` |
| supply current while filtering, whole filter | 560 uA max | tt | 317.7 uA | schematic | `signoff run signoff/tapir_ladder.toml` (CI) |
| integrated noise, 20 Hz to 20 kHz (estimate from .noise) | 300 uVrms max | tt / ss_hot / ss_cold / ff_hot | 172.8 / 191.0 / 144.6 / 210.5 uVrms | schematic | `signoff sim signoff/tapir_ladder.toml noise` |
| noise advantage of the assigned set (stretch) | 3 dB min | all | 0.23 dB (unmet) | schematic | same run |
| noise advantage of the assigned set | reported | 125 C | 0.26 dB | ladder equations | `python3 tools/capassign.py assign design/ladder.toml` |
| differential phase margin, worst of 8 cases | 60 deg min | all four | 70.7 deg (ss_cold) | schematic | `signoff sim signoff/tapir_ladder.toml stability` |
| common-mode phase margin, worst of 8 cases | 45 deg min | all four | 68.7 deg (ss_hot) | schematic | same run |
| clock non-overlap | 10 ns min | tt | 18.1 ns | schematic | `signoff sim signoff/tapir_ladder.toml lvlshift --corner tt` |
| advance of phi1a/phi2a | 5 ns min | tt | 9.1 ns | schematic | same run |
| bootsw on-resistance | 2000 ohm max | tt | 420 ohm | schematic | `signoff sim signoff/tapir_ladder.toml bootsw_ron --corner tt` |
| bootsw on-resistance flatness | 5% max | tt | 2.6% | schematic | same run |
| bootsw terminal voltage margin to vdd | 0 V min | tt | -5.3 mV (missed) | schematic | `signoff sim signoff/tapir_ladder.toml stress --corner tt` |
| OTA open-loop gain | 66 dB min | tt | 78.9 dB | schematic | `signoff sim signoff/tapir_ladder.toml ota_ac --corner tt` |
| test mux off leakage | 1 nA max | tt | 6e-5 nA | schematic | `signoff sim signoff/tapir_ladder.toml testmux --corner tt` |
| f3db of the rounded capacitor set | 20 kHz +-0.5% | ideal | 20.09 kHz | ladder equations | `python3 tools/capassign.py assign design/ladder.toml` |
| sampled kT/C noise of the assigned set | 200 uVrms target | 125 C | 188 uVrms | ladder equations | same run |

## Commands

On a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make response` | the main job: the whole filter on transistors at the typical corner, step response to gain, f3db and attenuation (about an hour of one core) |
| `make test` | the tests: regenerates the capacitor arrays and compares them, runs pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages it needs, runs `make test`'s steps and prints
signoff/pending. `make sfdr` and `make offset` run the two benches that are too long for CI.

The whole-filter transients are the open problem of this release. A clock period costs 18 to 25 s
of one core, so CI bounds each run by its bench's minutes, and the rows that those runs feed stand in
signoff/pending; the typical corner's response, a 48-minute run, is met by `make response`. With
other solver settings ngspice stopped such runs with "timestep too small" where the phases switch
(doc/failures.rst, section 3.3, and doc/runtime.rst).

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
| doc/ | design review, design failures, run-time record |
