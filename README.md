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

RESULTS_TABLE

## Commands

On a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make response` | the main job: the whole filter on transistors at the typical corner, step response to gain, f3db and attenuation |
| `make test` | the tests: regenerates the capacitor arrays and compares them, runs pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages it needs and runs `make test`'s steps, then prints
signoff/pending.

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
