====
Area
====

The core area row holds the whole bounding box of folder8 to 20,000 um2. The plan keeps
20 % of it for the final placement and budgets the parts as drawn cells, each measured on
its own test cell before the folder is placed.

.. list-table::
   :header-rows: 1

   * - part
     - budget (um2)
     - drawn (um2)
   * - scaler (reference, legs, keep-alive units, fold units, dummies, ring)
     - 8,000
     - 115,020 (152 units of 2/40 um)
   * - copier (copy line, amplifier and output stage, catch, set-point loop, Csp and Cvb)
     - 2,500
     - not laid out
   * - seven comparators
     - 2,000
     - not laid out
   * - seven steering pairs, dump replica, bias-good
     - 700
     - not laid out
   * - routing channels between the parts
     - 2,800
     -
   * - total
     - 16,000
     -

Scaler units
============

The scaler was built with the unit of the sizing table and with two candidate units, by
changing copier_p.unit.w in a copy of the tree and running ``make`` and ``signoff run`` with
drc and lvs on a configuration that held the scaler alone. Each build passed drc and lvs,
the schematic written by schematics/write.tcl from the changed table. These builds hold
the 144 units of the scaler before the 8 keep-alive units K were added. The area is
signoff's scaler.area_um2, and the gate is the units' W x L without dummies. With K the
cell of 2/40 um units covers 115,020 um2 with 12,160 um2 of gate (10.6 %), in 8 rows of 19.

.. list-table::
   :header-rows: 1

   * - unit (NMOS, w/l um)
     - drawn area (um2)
     - gate (um2)
     - gate share
   * - 2/40 (sizing table)
     - 104,440
     - 11,520
     - 11.0 %
   * - 0.75/40
     - 93,836
     - 4,320
     - 4.6 %
   * - 0.5/40
     - 91,714
     - 2,880
     - 3.1 %

A unit four times narrower takes only 12 % off the drawn area, because the row pitch is
W + 10.25 um, most of it drain tracks, tie strap and source band, and the dummy rows and row
ends take 56 of the 200 sites (58 of 210 with K). With the eight keep-alive units the
scaler holds 152 units, and 8,000 um2 then needs a gate share of 57 % with 0.75/40 um units or 38 % with 0.5/40 um
units (DR-26). The present array style reaches 3 % to 11 %, so the scaler row of the budget
waits for the dense array style, and the sizing does not take the drawn area as a
constraint yet.

Test cells
==========

The prims cells of a random draw of the generators, from the same drc and lvs run on this
tree (doc/primitives.rst):

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - drawn area (um2)
   * - draw_a02
     - p mirror array, 36 units of 1.325/23.595 um in 4 rows
     - 12,826
   * - draw_a06
     - n mirror array, 22 units of 13.035/1.93 um in 2 rows
     - 3,317
   * - draw_a07
     - p mirror array, 11 units of 19.025/10.125 um in 3 rows
     - 10,145
   * - draw_a13
     - n mirror array, 20 units of 21.405/0.765 um in 2 rows, cascoded
     - 47,505
   * - draw_c01
     - p cascode mirror 1:1:1:2:4
     - 19,706
   * - draw_c05
     - n cascode mirror 1:3:3:2
     - 39,419
