.. ------------------------------------------------------------------------------
.. datasheet.rst    tapir-ladder anti-alias filter datasheet
.. ------------------------------------------------------------------------------

=======================
tapir-ladder datasheet
=======================

1. Description
==============

tapir-ladder is a fully differential fourth-order switched-capacitor
Butterworth low-pass filter for the input of a microcontroller's ADC, on IHP
SG13G2 with sg13_hv MOS devices and cap_cmim capacitors. It is the leapfrog
(LDI) simulation of a doubly terminated LC ladder, synthesised in the
z-domain for a 20 kHz corner at a 1 MHz clock, with its capacitors sized by
noise-optimal capacitance assignment ("A Novel Capacitance Assignment
Procedure for the Design of Sensitivity- and Noise-Optimized SC-Filters",
Sections III to VI). A bootstrapped switch samples the input, every
integrator has its own folded-cascode OTA and switched-capacitor CMFB, and a
reference-charge branch in each integrator serves the production self-test,
which a synthesised sequencer runs.

.. code-block:: text

                   +---------+   +--------+   +--------+   +--------+   +--------+
    vinp, vinn --->| bootsw  |-->| integ1 |-->| integ2 |-->| integ3 |-->| integ4 |---> voutp, voutn
                   +---------+   +--------+<--+--------+<--+--------+<--+--------+
                                     |  leapfrog feedback by cross-coupled outputs |
                                     +------+-------+-------+-------+--------------+
                                            v       v       v       v
    test_en, test_sel, test_step --> +-------------------------------------+
                                     | testmux (transmission gates)        |---> vtestp, vtestn
                                     +-------------------------------------+
    clk  ---> clkgen ---> phi1, phi1a, phi2, phi2a and complements
    ibias ---> bias   ---> cascode bias voltages of the four OTAs
    sequencer (sg13g2_stdcell on vddd) ---> rst, test_en, test_sel, test_step

Every figure below names the run that made it and the view it was simulated
on. Three views exist: the schematic (every block with its estimated wire
and plate loads), the extracted view (integ1 extracted from its layout,
capacitance only, and the other blocks as schematics, which is how every
whole-filter transient runs in sign-off), and the real-number model. The
runs are:

- release run: ``signoff run signoff/tapir_ladder.toml --release`` of
  commit 3077680 on a clean clone, after ``make caps layout`` (the four
  corners, the locked mismatch samples at tt, and the planted faults).
- schematic: ``signoff sim signoff/tapir_ladder.toml response --schematic
  --corner tt,ss_hot,ss_cold,ff_hot --samples 0`` on the same sources.
- integ1: ``signoff run signoff/integ1.toml --release`` in the same clone.

2. Pins
=======

The filter's pins are listed below. Logic inputs are at vddd levels and are
shifted to vdd inside the blocks that use them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - in
     - vdd domain
     - differential input, 1.6 Vppd full scale, common mode vcm within 0.1 V
   * - voutp, voutn
     - out
     - vdd domain
     - output, settles in phi1 and is held in phi2, when the ADC samples it
   * - vcm
     - in
     - vdd/2
     - common-mode reference from the ADC, decoupled on chip
   * - ibias
     - in
     - 10 uA
     - reference current into two stacked NMOS diodes, so the pin sits two
       gate-source voltages above vss
   * - clk
     - in
     - vddd
     - 1 MHz clock, 50% duty, high in phi1
   * - rst
     - in
     - vddd
     - high shorts every integrating capacitor; the CMFB capacitors keep their charge
   * - test_en
     - in
     - vddd
     - test mode: input branch at vcm, test port enabled
   * - test_sel1, test_sel0
     - in
     - vddd
     - integrator on the test port (0 to 3 for integ1 to integ4)
   * - test_step
     - in
     - vddd
     - one reference charge into the selected integrator in its next sampling phase
   * - vtestp, vtestn
     - out
     - vdd domain
     - test port, loaded like the output
   * - vdd, vddd, vss
     - supply
     - 2.7 to 3.6 V, 1.08 to 1.32 V, 0 V
     - analog supply, core supply, ground; the two supplies are independent

The sequencer's pins are listed below. It runs on vddd from the same clk.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - the filter's 1 MHz clock
   * - rst_n
     - in
     - asynchronous reset, low active; holds the filter's rst high
   * - start
     - in
     - begins the test sequence at the first clock after it is seen high
   * - rst, test_en, test_sel[1:0], test_step
     - out
     - to the filter's pins of the same names
   * - strobe_base, strobe_step
     - out
     - the tester reads the test port 450 ns after each rise
   * - done
     - out
     - high after the fourth integrator, until rst_n

3. Operating conditions
=======================

The filter is specified under the conditions below. The corners of
section 4 are their extremes.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - vdd
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Clock
     -
     - 1 MHz, 50% duty
     -
   * - ibias
     -
     - 10 uA
     -
   * - Load on each output and test-port pin
     -
     - 2 pF
     -

The corners are tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V,
-40 C) and ff_hot (3.6 V, 125 C), each with vddd 1.2 V and the matching
resistor, capacitor and bipolar corners.

4. Electrical characteristics
=============================

4.1 At the corners
------------------

The table below gives every specified figure at the four corners, from the
release run, with the specification's limit; the SFDR row comes from the CI of
commit a7397ba, whose sfdr deck starts the tone with a settling preamble. The source column names the view.
Noise and loop stability come from .noise and .ac of each integrator on its
schematic, because ngspice has no periodic noise analysis; the noise figure
is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Mismatch at tt
   * - Passband gain at 1 kHz (dB)
     - -0.5 to 0.5
     - extracted
     - -0.053
     - -0.061
     - -0.059
     - -0.052
     - -0.075 to -0.050 (5 samples)
   * - -3 dB frequency (kHz)
     - 19.4 to 20.6
     - extracted
     - 20.086
     - 20.087
     - 20.088
     - 20.082
     - 20.079 to 20.099 (5 samples)
   * - Attenuation at 100 kHz (dB)
     - 45 or more
     - extracted
     - 53.99
     - 53.97
     - 53.98
     - 53.99
     - 53.94 to 53.99 (5 samples)
   * - SFDR, 10 kHz at 1.6 Vppd (dB), a lower bound
     - 64 or more
     - extracted
     - 95.16
     - 104.75
     - 88.79
     - 101.35
     - 80.53 to 81.43 (3 samples)
   * - Output noise, 20 Hz to 20 kHz (uVrms)
     - 300 or less
     - schematic, estimate
     - 172.8
     - 191.0
     - 144.6
     - 210.5
     -
   * - Supply current, vdd and vddd (uA)
     - 560 or less
     - extracted
     - 325.6
     -
     -
     -
     -
   * - Start-up to 50 mV of vcm from the start of a 10 us supply ramp (us)
     - 50 or less
     - extracted
     - 11.75
     - 11.75
     - 11.75
     - 12.75
     -
   * - OTA loop phase margin, worst of eight (deg)
     - 60 or more
     - schematic
     - 70.8
     - 72.2
     - 70.7
     - 71.3
     -
   * - CMFB loop phase margin, worst of eight (deg)
     - 45 or more
     - schematic
     - 69.8
     - 68.7
     - 68.9
     - 70.2
     -
   * - Self-test step against the model (%)
     - -5 to 5
     - extracted and model
     - -0.108 to -0.005
     - -0.097 to 0.003
     - -0.097 to -0.001
     - -0.117 to -0.001
     - -0.418 to 0.468 (3 samples)
   * - Self-test output common mode at the baseline strobe, integ4 (mV)
     - -50 to 50
     - extracted
     - 4.60
     - 0.25
     - 7.33
     - 0.55
     - 8.03 to 18.69 (3 samples)
   * - Model gain at 10 kHz less the transistors' (dB)
     - -0.2 to 0.2
     - model and extracted
     - -0.001
     - -0.013
     - -0.011
     - +0.003
     -
   * - Output offset, no trim (mV)
     - reported
     - extracted
     -
     -
     -
     -
     - sigma 6.57 (5 samples, -9.73 to 8.39)
   * - Noise advantage of the assigned set (dB)
     - 3 or more, stretch
     - schematic, estimate
     - 0.23
     - 0.23
     - 0.23
     - 0.23
     -
   * - Noise advantage of the assigned set (dB)
     - 3 or more, stretch
     - model
     - 0.26
     - 0.26
     - 0.26
     - 0.26
     -

The two stretch rows print unmet, because in a ladder of this low Q both
capacitor sets share the spread that integ2 sets, so assignment can win only
a few tenths of a decibel (doc/design_review.rst, R10). The offset is
reported without a limit.

The SFDR figures are lower bounds. The sfdr bench starts its tone with a
preamble that brings the rounded ladder's state onto the settled tone's, and
reads one tone period 60 periods after the start. Without mismatch that record
reads within 2.6 dB of the settled figure; under mismatch, what is left of the
settling from reset is the largest spur, at the second harmonic's bin. Read
from period 105 of 206 us runs at tt, ss_hot and ss_cold, with integ1
extracted, the SFDR is 97.3, 101.4 and 88.3 dBc, the third harmonic the largest
spur, and 97.0 to 103.0 dBc under the three samples at tt (doc/runtime.rst,
section 3).

4.2 Views side by side
----------------------

Where a figure exists in more than one view, the views are given below side
by side, as open IP datasheets on this kit list their per-view results. The
schematic column is the schematic run of section 1, the extracted column the
release run, and the model column the model bench of the release run, with its
parameters from block runs at the same corner (section 6).

.. list-table::
   :header-rows: 1

   * - Figure and corner
     - Schematic
     - Extracted integ1
     - Model
   * - Gain at 1 kHz (dB), tt
     - -0.044
     - -0.053
     - -0.061
   * - Gain at 10 kHz (dB), tt
     - -0.098
     - -0.123
     - -0.124
   * - Gain at 10 kHz (dB), ss_hot
     - -0.109
     - -0.113
     - -0.125
   * - Gain at 10 kHz (dB), ss_cold
     - -0.100
     - -0.114
     - -0.125
   * - Gain at 10 kHz (dB), ff_hot
     - -0.103
     - -0.127
     - -0.125
   * - -3 dB frequency (kHz), tt
     - 20.083
     - 20.086
     - 20.095
   * - -3 dB frequency (kHz), ss_hot
     - 20.077
     - 20.087
     - 20.092
   * - -3 dB frequency (kHz), ss_cold
     - 20.082
     - 20.088
     - 20.094
   * - -3 dB frequency (kHz), ff_hot
     - 20.081
     - 20.082
     - 20.096
   * - Attenuation at 100 kHz (dB), tt
     - 53.98
     - 53.99
     - 53.98
   * - Self-test step of integ1 to integ4 (mV), tt
     - not run
     - -405.5, -176.2, -209.9, -536.9
     - -405.9, -176.3, -209.9, -536.9
   * - Noise advantage of the assigned set (dB), tt
     - 0.23 (.noise, estimate)
     - not run
     - 0.26

The schematic and extracted views differ by 0.025 dB at 10 kHz, the cost of
integ1's drawn wiring. The extracted gains at 10 kHz and the model's are
those of the model bench, whose transistor run is the response bench's deck;
the model's gain at 1 kHz and attenuation come from the same model runs.

The response of the model at the four corners, with the transistors' response
identified from each corner's step (dashed), is plotted below. Both come from
the model bench of the release run; the transistor curves are the extracted view.
The plot is made by tools/plot_response.py (``make plots``).

.. image:: figures/response.png
   :width: 600

5. Production self-test
=======================

5.1 Sequence
------------

The sequencer (rtl/sequencer.sv) runs the test once start is seen after
reset. For each integrator it asserts test_en and rst, sets test_sel one
clock after rst rises, so that test_sel never changes while the filter
integrates, releases rst after three clocks and waits 15 clocks, longer than
the filter's start-up at the slowest corner (12.75 us). It then gives a
baseline strobe, one clock of test_step and a step strobe, and one idle
clock. For integ1 and integ3 these three are launched on clk's rising edge
and for integ2 and integ4 on its falling edge, so that the step covers the
whole sampling phase of the selected integrator. A block is 22 clocks, and
the whole test 88 clocks after start.

The clock counts within one integrator's block are listed below.

.. list-table::
   :header-rows: 1

   * - Clocks from the block's start
     - Event
   * - 0
     - test_en and rst rise
   * - 1
     - test_sel changes
   * - 3
     - rst falls
   * - 18
     - strobe_base (half a clock later for integ2 and integ4)
   * - 19
     - test_step
   * - 20
     - strobe_step
   * - 21
     - idle

The tester reads the differential test port 450 ns after each strobe rises.
The step is the step strobe's reading less the baseline's, and it must lie
within 5% of the model's prediction for that integrator at the same supply.
The reference charge is each integrator's smallest capacitor switched from
vcm to vss on the positive side and to vdd on the negative side, so the
step is -Cref vdd / Cint whatever vcm is.

5.2 Results
-----------

The self-test bench runs the sequencer itself, compiled by Icarus Verilog,
inside ngspice through d_cosim, each output driven at vddd levels through 1
kOhm as the tester's sources are, against the whole filter on transistors
(extracted view). The model, with the same sequencer driving it, gives the
prediction. The table below gives the steps and errors of the release run.

.. list-table::
   :header-rows: 1

   * - Integrator
     - Predicted at tt (mV)
     - Measured at tt (mV)
     - Error at tt (%)
     - Error at ss_hot (%)
     - Error at ss_cold (%)
     - Error at ff_hot (%)
     - Error under mismatch at tt (%)
   * - integ1
     - -405.9
     - -405.5
     - -0.108
     - -0.097
     - -0.097
     - -0.117
     - -0.139 to 0.018
   * - integ2
     - -176.3
     - -176.2
     - -0.018
     - -0.003
     - -0.004
     - -0.013
     - -0.123 to 0.141
   * - integ3
     - -209.9
     - -209.9
     - -0.016
     - -0.012
     - -0.012
     - -0.014
     - -0.418 to 0.468
   * - integ4
     - -536.9
     - -536.9
     - -0.005
     - 0.003
     - -0.001
     - -0.001
     - 0.096 to 0.235
   * - output common mode at the baseline strobe, against vcm (mV)
     -
     -
     - 3.48 to 8.32
     - -2.39 to 0.25
     - 6.68 to 14.30
     - -2.04 to 0.55
     -

At the step strobe, integ1's common mode falls further below vcm, because its
drawn common-mode sense node couples more to on than to op.

The predictions change with vdd, because the reference charge is Cref vdd;
at 2.7 V they are 2.7/3.3 of those at tt.

The test port during the four steps at tt is plotted below, with the two
strobes' readings and the model's predicted step (red). It is from the release
run's selftest bench at tt (extracted view and model), plotted by
tools/plot_selftest.py.

.. image:: figures/selftest.png
   :width: 600

6. Real-number model
====================

model/tapir_ladder.sv holds the four integrators as difference equations,
run under Verilator. Each integrator updates at the end of its transfer
phase as

.. code-block:: text

    vo[n] = alpha vo[n-1] + beta sum(k_j v_j)
    alpha = (A + 1) / (A + 1 + s),   beta = A / (A + 1 + s),   s = sum |k_j|

with k_j the signed charge ratio of each branch, A the OTA's open-loop gain
and v_j the branch's sample, taken at the end of the integrator's sampling
phase. The step still misses settle_transfer of itself at the end of the
transfer and settle_transfer times settle_hold at the end of the hold phase.
The reference branch samples -vdd when test_step is high in the selected
integrator's sampling phase.

The model bench (benches/model_agreement.py) sets the parameters at each
corner from block runs on transistors: the OTA's gain at 10 Hz in its
integrator network, and each integrator alone with bench phases that have
the clock generator's gaps and advanced edges, where one period of +0.2 V
and one of -0.2 V on each branch and one reference step are fitted to the
outputs at the end of each hold phase. The hold-phase residue is estimated
from the transfer's as its power 1 + s, because the hold phase settles with
the integrating capacitor alone in the loop. The parameters of the release run
are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - OTA gain at 10 Hz (dB)
     - 78.88
     - 77.50
     - 77.86
     - 79.18
   * - integ1 ratio from vin
     - +0.17521
     - +0.17519
     - +0.17520
     - +0.17521
   * - integ1 ratio from integ1
     - -0.15775
     - -0.15777
     - -0.15776
     - -0.15772
   * - integ1 ratio from integ2
     - -0.12316
     - -0.12313
     - -0.12313
     - -0.12320
   * - integ1 ratio from vref
     - +0.12303
     - +0.12300
     - +0.12300
     - +0.12305
   * - integ1 settle_transfer
     - -1.1e-04
     - -1.1e-04
     - -9.6e-05
     - -1.3e-04
   * - integ2 ratio from integ1
     - +0.09158
     - +0.09158
     - +0.09159
     - +0.09158
   * - integ2 ratio from integ3
     - -0.05342
     - -0.05342
     - -0.05343
     - -0.05342
   * - integ2 ratio from vref
     - +0.05342
     - +0.05342
     - +0.05342
     - +0.05342
   * - integ2 settle_transfer
     - 5.1e-07
     - 6.3e-07
     - 2.9e-07
     - 4.0e-07
   * - integ3 ratio from integ2
     - +0.08180
     - +0.08180
     - +0.08180
     - +0.08179
   * - integ3 ratio from integ4
     - -0.06362
     - -0.06362
     - -0.06362
     - -0.06362
   * - integ3 ratio from vref
     - +0.06362
     - +0.06362
     - +0.06362
     - +0.06362
   * - integ3 settle_transfer
     - 5.8e-07
     - 5.9e-07
     - 4.5e-07
     - 7.0e-07
   * - integ4 ratio from integ3
     - +0.18596
     - +0.18596
     - +0.18597
     - +0.18595
   * - integ4 ratio from integ4
     - -0.16272
     - -0.16271
     - -0.16273
     - -0.16270
   * - integ4 ratio from vref
     - +0.16272
     - +0.16271
     - +0.16272
     - +0.16271
   * - integ4 settle_transfer
     - 8.2e-07
     - 6.1e-07
     - 5.8e-07
     - 7.4e-07

The ratios of integ2 to integ4 agree with their capacitor unit counts within
0.05%, and those of the drawn integ1 within 0.3% (its own charge bench reads
0.15 to 0.20% for the largest branch error). The settling residues are under
1e-6 except integ1's. Its fit is
disturbed by about 0.4 mV at its output when the reference plates swing in
the hold phase before the step, a coupling of the drawn layout that the
schematic integrators do not show (fit residual 375 uV against 0.02 uV), so
its residue of about -1e-4 is an upper bound rather than a settling figure.

The model carries the full frequency response (section 4.2) and the noise
comparison of the two capacitor sets, which uses kT/C of every switched
branch at the corner's temperature through each branch's noise transfer,
taken from the model's own charge responses. The noise comparison is
below; it is an estimate of sampled noise only.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Model, assigned set (uVrms)
     - 163.2
     - 188.0
     - 143.9
     - 188.0
   * - Model, single-unit set (uVrms)
     - 168.2
     - 193.7
     - 148.2
     - 193.7
   * - Model, advantage (dB)
     - 0.26
     - 0.26
     - 0.26
     - 0.26
   * - Schematic .noise, advantage (dB)
     - 0.23
     - 0.23
     - 0.23
     - 0.23

The model's noise figures come from the parameter files of the release run's model
bench, run again through tools/model.py (``noise_uvrms``); the bench itself
prints the advantage. They hold sampled kT/C alone, so they sit under the
schematic estimate of section 4.1, which adds the OTAs' thermal and flicker
noise. The ladder equations of the design give 188 and 194 uVrms at 125 C,
a 0.26 dB advantage.

7. Sequencer implementation
===========================

The sequencer is synthesised to sg13g2_stdcell and taken through the kit's
stock OpenROAD flow by flow/config.mk (``make flow``, or the flow bench of
signoff). The block's figures from the release run are listed below. The slack is
the worse of setup and hold, each corner loaded alone in OpenSTA on the
routed design with its extracted parasitics and a 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations after detailed routing
     - 0
     - 0
   * - Worst slack at the slow corner, 1.08 V, 125 C (ns)
     - 0.468 (hold; setup 399.0)
     - 0 or more
   * - Worst slack at the fast corner, 1.32 V, -40 C (ns)
     - 0.195 (hold; setup 399.6)
     - 0 or more
   * - Standard cells, of them flip-flops
     - 128, 22 (fill cells not counted)
     -
   * - Die
     - 104.4 by 104.4 um, 10,900 um2
     -

The clock is 1 MHz, and the ports carry 100 ns of input and output delay
against it, with sg13g2_buf_4 driving the inputs and 10 fF on the outputs.
The flow repairs with both corners loaded and a hold margin of 0.1 ns. Both
corners read the parasitics that the flow extracts once at nominal RC, and
the flow's repairs use the platform's copy of the Liberty files while the
figures use the kit's; the hold slacks differ between the two by about
14 ps.

The logic bench (benches/logic.py) runs a self-checking testbench of the
sequencer around the model under Verilator, which checks every output
against the schedule of section 5.1 at every half clock, and a reset test
under Icarus Verilog, which counts every output bit that is unknown after
reset. The testbench makes 757 checks, among them each integrator's step
against the model within 1%, a start pulsed during a run and two runs cut by
rst_n; the reset test checks the eight output bits in three phases. The
release run gives failures = 0 and reset_unknowns = 0. The planted slip, the
late-launch select taken from test_sel[1] in place of test_sel[0], is caught
with 73 failures.

8. integ1 layout
================

integ1, with its bootstrapped switches, OTA, CMFB, switches and a
common-centroid cap_cmim array with dummies, is drawn by layout/integ1.tcl
from the kit's device generators (doc/layout.rst). The picture is the layout
of ``make layout`` (tools/layout_png.py), not an extraction.

.. image:: figures/integ1_layout.png
   :width: 300

Its checks in the integ1 run are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's deck
     - no violation (density and antenna rules are not run by signoff)
   * - LVS against build/drawn/integ1.spice
     - 311 devices and 26 ports match
   * - Extraction, capacitance only
     - 5,835 fF of wiring
   * - Charge gain of each branch against its unit count, extracted
     - 0.148 to 0.198% at the four corners (limit 0.5%)
   * - Planted fault, one letter of the capacitor map
     - caught by LVS
   * - Area, bounding box
     - 60,702 um2 (178 by 341 um), against a budget of about 20,000 um2
   * - ``signoff run signoff/integ1.toml --release``
     - SIGNOFF PASS, nothing open; it notes that mismatch is not simulated there

9. Open items
=============

The items below are not met or not built. Each stands in signoff/pending
with its reason, and CI prints that list.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - bootsw_stress
     - clock feedthrough in the first few hundred picoseconds of each edge
       takes one bootsw device 10.0 to 11.1 mV over vdd at the corners
       (doc/failures.rst, section 4)
   * - integ1_area
     - integ1 is drawn on 60,702 um2 against the budget's 20,000 um2;
       its straps and spines take more than half of it (doc/layout.rst)
   * - integ1_extracted_ac
     - the noise and stability benches open integ1's schematic with its
       estimated loads, because their decks probe and break nets inside the
       integrator that the flat extracted netlist renames
   * - kit_rule_script
     - the kit's own rules (latch-up and wide-metal spacing among them) are
       judged by the kit's deck through signoff's DRC; the project keeps no
       second copy
   * - runtime_budget
     - the whole-filter runs take more than the 200 core-minutes aimed at
       (doc/runtime.rst)
   * - noise advantage, stretch
     - 0.23 dB in schematic .noise and 0.26 dB in the model against 3 dB;
       printed unmet, gates nothing

``signoff run signoff/integ1.toml --release`` passes with nothing open
(SIGNOFF PASS). ``signoff run signoff/tapir_ladder.toml --release`` on
commit 3077680 ends in SIGNOFF FAIL: lock and the three planted faults pass,
and 34 of the 35 items of spec pass, the one left being bootsw_stress, which
is pending and which a release may not leave open. It took 90 minutes on 8
cores. The release cannot pass while signoff/pending holds rows; the row
release_tapir_ladder records this verdict there.
