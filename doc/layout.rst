.. ------------------------------------------------------------------------------
.. layout.rst    drawn first integrator
.. ------------------------------------------------------------------------------

==========================
tapir-ladder integ1 layout
==========================

1. Layout
=========

integ1, the first integrator with its bootstrapped input switches, OTA, CMFB,
phase and reset switches and capacitor array, is drawn by one Magic Tcl
script, layout/integ1.tcl. Every device is a cell of the kit's own
generators (sg13_hv_nmos, sg13_hv_pmos and cap_cmim), and every wire is a
rectangle that the script paints. `make layout` first writes
build/drawn/integ1.spice, integ1's schematic without its estimated wire and
plate loads, and the flat device list that the script reads
(tools/drawnview.py), then runs the script in build/layout. signoff judges
build/layout/integ1.mag.

The picture below is build/layout/integ1.gds from `make layout` at the
commit that carries it, drawn by tools/layout_png.py (`make layout-png`).
It is the layout itself, not an extraction. The transistor rows fill the
lower half, the capacitor array the upper half, and the Metal4 spines run up
the left edge.

.. image:: figures/integ1_layout.png
   :width: 300

The regions of the cell are listed below, from the last `make layout`.

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
     - Size
   * - Transistor rows
     - 121 MOS devices and the 10 MIM capacitors of the CMFB and the bootstrap, in 11 rows
     - 127 um wide, about 250 um tall with their channels
   * - Capacitor array
     - 180 signal units and 84 dummies of 4.08 um cap_cmim, 22 columns by 12 rows at 5.78 um
     - 127 by 69 um
   * - Spines
     - 67 Metal4 verticals, one a net that enters more than one channel, and one for each port
     - 51 um wide
   * - Whole cell
     - bounding box, integ1.area_um2 of `signoff run signoff/integ1.toml`
     - 178 by 341 um, 60,702 um2

2. Straps
=========

Each row of devices has a channel below it for its gates and bulks and a
channel above it for its drains, sources and capacitor plates. Every pin
drops on Metal2 to its net's Metal3 track in that channel, and a net that
enters more than one channel meets itself on a Metal4 spine left of the
rows. The generators' fingers are not joined inside the cell, so each drain
and source strip has its own drop and the track joins them. The gates are
contacted at the bottom only, so the drain and source drops never cross a
gate pad.

The summing nodes take charge from anything beside them. Each track of gp,
gn, rp and rn lies between two vss shield tracks, their spines sit between
spines of quiet nets with a free slot on either side, the p and n halves of
the input pair and of the switches on each summing node are kept in one row,
and the two halves' tracks share one span. The extracted loads of the two
halves then agree within 3 fF, as the table below shows (build/extracted/integ1.spice
of the same run, capacitance only).

.. list-table::
   :header-rows: 1

   * - Net
     - To vss, vdd, vcm and the bias lines (fF)
     - To its own side's output (fF)
   * - gp
     - 192.4
     - 38.1
   * - gn
     - 192.1
     - 38.1
   * - rp
     - 98.6
     - 1.9
   * - rn
     - 95.6
     - 1.9

The guard ring of every device sits 0.85 um from its core, outside the
generator's default, and each bulk leaves on a Metal1 pad left of the ring.
The input pair is cut into six parts a side of five fingers each, placed
ABBA three times in one row (xinp_0, xinn_0, xinn_1, xinp_1 and so on).

3. Capacitor array
==================

Every unit of integ1's capacitors is one 4.08 um cap_cmim (25.6 fF at tt).
The columns share a top plate on a TopMetal1 strip: G columns hold cip (top
gp, bottom op), g columns cin, R columns the four branches into rp and r
columns those into rn. The column order is GRgrGgrgRGgRGrgGrGRg, with one
dummy column on each side. Each branch fills the lower half of one column
and the upper half of the mirror column, joined on Metal5, and leaves
through one short Metal4 line under the end row. A line under the strip
would gain charge from the top plate at every gap it crosses (section 5.3
of the failure record). The bottom row of dummies is shorted to its
column's strip, and the top row, the side columns and the unused upper
ends of short columns sit on vss, so LVS drops every dummy.

The column fills are given below from left to right, bottom row first
(o: cip or cin, i: input, a: damping, b: branch b, f: reference, d: dummy).

.. list-table::
   :header-rows: 1

   * - Kind
     - Columns
     - Fills
   * - G
     - 1, 5, 10, 13, 16, 18
     - 9, 10, 10, 9, 10, 9 units
   * - g
     - 3, 6, 8, 11, 15, 20
     - 9, 10, 9, 10, 10, 9 units
   * - R and r
     - R 2, 9, 12, 19 and r 4, 7, 14, 17
     - iiiiiaaaaa, bbbbfffddd, ffffbbbddd, aaaaiiiiid

The centroid of each group against the array's centre is given below, from
the map. The odd counts (57, 9 and 7) and the dummies at the top of short
columns keep them from meeting exactly.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - x (um)
     - y (um)
   * - cip, cin
     - 57
     - -0.05, +0.05
     - -1.37
   * - input
     - 10
     - 0.00
     - -2.89
   * - damping p, n
     - 9
     - -5.46, -4.17
     - +0.32
   * - branch b p, n
     - 7
     - -1.24, -2.89
     - -8.67
   * - reference p, n
     - 7
     - +1.24, +2.89
     - -8.67

Every group's units carry 0.63 to 0.70 fF each from their top plate's own
net in the extraction, so the stray scales with the unit count and the
ratios hold.

4. Verification
===============

`signoff run signoff/integ1.toml` judges the cell: the kit's KLayout deck
for DRC, Magic and netgen for LVS against build/drawn/integ1.spice, and a
capacitance-only extraction that the charge bench simulates. The results
below are from that run at the commit that adds this record (SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck, density and antenna rules aside
     - no marker
   * - LVS
     - match, every device and net
   * - Planted fault integ1_map_letter (one letter of the array map)
     - caught by LVS
   * - Area
     - 60,702 um2 against a budget of about 20,000 um2 (missed)

The charge bench (benches/charge.sp) runs integ1 alone with the project's
clock generator, shifters and bias, and integ2 as its load. One branch at a
time gets a one-period pulse after reset, and a least-squares fit of the
integrator's recursion gives each branch's charge gain against its unit
count over the 57 of cip. The table below gives each branch's error on the
extracted layout, from that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (%)
     - Damping (%)
     - Branch b (%)
     - Reference (%)
     - branch_gain (%), limit -0.5 to 0.5
   * - tt
     - -0.100
     - -0.004
     - +0.172
     - +0.062
     - +0.172
   * - ss_hot
     - -0.098
     - +0.009
     - +0.148
     - +0.050
     - +0.148
   * - ss_cold
     - -0.096
     - +0.003
     - +0.149
     - +0.051
     - +0.149
   * - ff_hot
     - -0.105
     - -0.015
     - +0.198
     - +0.073
     - +0.198

On the schematic without loads (`signoff sim signoff/integ1.toml charge
--schematic`) the same bench reads -0.05% at tt, the OTA's finite gain.

5. Open items
=============

- The area is three times its budget. The channels and spines, one Metal3
  track a net in every channel and one Metal4 spine a net, take more than
  half of it. It stands in signoff/pending as integ1_area.
- The noise and stability benches still open integ1's schematic with its
  estimated loads, because their decks probe and break nets inside the
  integrator that the flat extracted netlist renames. Every transient of
  the whole filter runs the extracted integ1 (pending as
  integ1_extracted_ac).
