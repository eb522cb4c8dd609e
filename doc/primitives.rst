==========
Primitives
==========

Every primitive is a proc of the Tcl package ``kurfold`` (lib/), called inside Magic
with the ihp-sg13g2 technology loaded. It takes one dict of parameters in um, checks
all of them before it paints anything, and draws into the current edit cell. A value
that the kit cannot draw is rejected with an error that names the parameter and the
rule, and the cell is left untouched. An error in a size nested in another primitive's
parameters names its part as well (``unit l 0.1 um is below ...``). Coordinates are on
the 5 nm grid.

device
======

One row of fingers of one device type. The fingers share their diffusion, and a
contact column stands between every two fingers, alternating source and drain and
starting with a source at the left. The gates are tied by a poly strap above the row.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``type``
     - ``n`` for sg13_lv_nmos, ``p`` for sg13_lv_pmos
     -
   * - ``w``
     - finger width
     - at least 0.34 um, so that the contact column holds the drain via with its
       Metal1 endcap (Cnt.c, V1.c1)
   * - ``l``
     - channel length
     - at least 0.13 um (Gat.a1, Gat.a2), and it must split into at most 16 equal segments on the grid
   * - ``nf``
     - number of fingers
     - 1 or more
   * - ``x``, ``y``
     - lower left corner of the diffusion
     - on the grid

A channel longer than 10 um is drawn as equal series segments of at most 10 um, with
uncontacted diffusion between them. The count is the smallest one from ceil(l / 10 um)
up that puts every segment on the 5 nm grid (12.825 um takes 3, 23.87 um takes 7), and
a length that no count up to 16 splits is rejected (10.015 um, a prime number of grid
steps, or anything over 160 um). The kit's models are fitted
up to 10 um and are quasi-static, so the segments keep each device inside that range
and show the channel's delay in simulation. The schematic must hold the same segments.

The proc returns ``S`` (source bus on Metal1, below the row), ``D`` (drain bus on
Metal2, across the middle of the row), ``G`` (gate bar on Metal1, above the row) and
``bbox``. An NMOS needs a substrate ring around it and a PMOS an n-well ring, both
drawn by ``guard_ring``.

guard_ring
==========

A closed ring of tie diffusion with a row of single contact cuts at most 2 um apart and a
continuous Metal1 rail. The
``p`` ring is p+ substrate tie. The ``n`` ring is n+ tie, and its n-well covers the
whole box with 0.24 um beyond the ring (NW.e).

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``type``
     - ``p`` or ``n``
     -
   * - ``box``
     - the hole, ``{x1 y1 x2 y2}``, where the ring's diffusion starts
     - at least 0.62 um in each direction (NW.a)
   * - ``width``
     - width of the ring's diffusion, default 0.30 um
     - at least one contact row, 0.30 um (Cnt.a, Cnt.c)
   * - ``straps``
     - lower edges of tie straps across the hole, in increasing order, default none
     - every part of the hole between straps at least 0.62 um high (NW.a)

The cuts of each side are spread evenly from end to end, and a row too short for two
cuts a contact space apart has one in its middle. Continuous rows of cuts made Magic's
resistance extraction take minutes a cell (its time grew with the cube of the cuts in a
tie row), and single cuts every 2 um take it to seconds. The side contact rows stop one
contact space short of the corners, so that the cuts of two sides never meet. A strap is a contacted tie of the ring's width and kind
that runs from the left side to the right side with its own Metal1 bar, so the ring
becomes a ladder. The proc returns the four Metal1 ``rails``, the Metal1 bars of the
``straps`` and the ``outer`` and ``inner`` boxes.

cascode_mirror
==============

A regulated cascode mirror, drawn with every device in one column and the nets
brought out on Metal3 stubs to Metal4 trunks at the right. doc/cascode_mirror.rst
gives the circuit and the reason for the regulation.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``type``
     - ``n`` for an NMOS mirror (the amplifier loads are PMOS), ``p`` for a PMOS mirror
   * - ``outputs``
     - list of output ratios, each a whole number of reference fingers
   * - ``mirror``, ``cascode``, ``amp``
     - ``{w l nf}`` of the mirror devices, cascodes and regulation amplifiers
   * - ``load``
     - ``{w l nf}`` of the amplifier loads and of the diode-connected bias device
   * - ``tap``
     - ``{w l nf}`` of the bias tap, whose length must equal the mirror's

The mirror devices of the group sit in a guard ring of their own type, and the loads
and bias device in a second ring above. Every point of every active area must lie
within 20 um of a tie of its ring (LU.a for n-well ties, LU.b for substrate ties), so
the rows are placed from the bottom and a tie strap goes in below a row whenever that
row would leave some of the active farther from the ties below and above. A row is
then at most 38.02 um high, and a wider ``w`` is rejected with the rule's name. The proc returns the pins ``IN``, ``OUT1`` to
``OUTN`` (on Metal4), ``VSS`` and ``VDD`` (the Metal1 rails of the two rings), the
``rings`` and the ``bbox``.

mirror_array
============

A ratioed mirror of equal units, one finger each, with one gate line and one source
rail. Every device's units sit in point-symmetric pairs about the array centre, so the
centroid of every device is the centre. The pairs are taken in rows from the bottom,
and each goes to the device whose share of the pairs so far lags most behind its share
of the whole, which spreads every device over the array. A dummy ends every row, and
an array of more than one row has a dummy row above and below. Those dummies have
source, drain and gate tied. A spare site inside the grid (when the units do not fill
it) is a unit with its drain tied to its source and its gate on the gate line.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``type``
     - ``n`` or ``p``
     -
   * - ``unit``
     - ``{w l}`` of one unit, checked as a device of one finger
     - as ``device``, and the active must stay within 20 um of the ties between the
       rows with a drain track for every device (LU.a, LU.b)
   * - ``devices``
     - pairs of name and unit count, ``{REF 32 L1 6 ...}``; the names become pins
     - a letter and then letters and digits, each name once in any case, none of
       G, CAS, VDD, VSS or the keys of the returned dict (bbox, units, centre,
       layout, ring), counts of 1 or more.
       At most one device may have an odd count, and then the grid needs an odd
       number of rows, because only one device can own the centre site
   * - ``rows``
     - number of rows of units, default 1
     - 1 to the number of units
   * - ``cascode``
     - ``{w l}`` of a cascode finger, optional; each device then gets a cascode of one
       finger for each of its units
     - as ``device``, within 20 um of the ties with a track zone on either side
   * - ``x``, ``y``
     - lower left corner of the first dummy's diffusion
     - on the grid

The columns are the units over the rows, rounded up, and one more where an odd device
needs a centre site. An odd number of spares can only fall on a grid that has a centre
site, and the centre then stays a spare. Above each row
runs one Metal3 drain track for each device in the row, which the units reach on
Metal2, and every track runs right, out of the ring, to a Metal4 trunk of its device.
The gate lines are Metal1 along the rows, joined by a Metal2 trunk at the left. The
source rails are Metal1 and meet the ring's rails. A substrate ring (``n``) or n-well
ring (``p``) surrounds the array, with a tie strap between neighbouring rows. The proc
returns one Metal4 pin for each device, ``G`` (Metal2), ``VSS`` or ``VDD`` (the ring's
Metal1 rail), ``bbox``, ``ring``, ``layout`` (the grid with its dummies), ``units``
(the centre of every unit of every device) and ``centre`` (the mean of all sites).
``mirror_array_map`` turns ``layout`` into the text map that cells/scaler.map holds.

With ``cascode`` the cascodes stand in one row below the array, in the same ring, in the
order of the devices. The array's trunk of a device then carries the cascode's source,
reached by a Metal3 track below the cascode row, and the device's pin is a Metal4 trunk
of its own, reached from the cascode's drain by a track above the row. The cascode gates
form one Metal1 line with the pin ``CAS`` (Metal2) at the left. cells/nmirror_array.tcl
draws a small cascoded array (4 : 2 : 6 units of 1/2 um under cascodes of 1/0.5 um),
which is clean in drc and lvs in the prims sign-off. No bench measures it, because the
scaler is the array that the folder uses, and the folder's legs have no headroom for a
cascode at a 0.45 V set point.

tests/generators.test checks the centroid of every device of the scaler and of smaller
arrays (one odd device, spare sites, one row) against the centre within the 5 nm grid,
that a unit moved by one grid step is caught, that no scaler device keeps all its units
in one row, and each limit just inside and just past.

The scaler (cells/scaler.tcl) is the folder's NMOS scaler as a test cell: quarter units
of 2/40 um from the sizing table in four segments, the reference of 32 units, leg k of
2k + 4 units (the four that balance the copy's half of the keep-alive included),
seven fold units of 4 and K, the 8 units that will sink the copier's keep-alive, 152 units
in 8 rows of 19. Because the copier study chose the PMOS copier,
the scaler is NMOS and sits in a substrate ring, where the PMOS scaler of the NMOS copier
would have had an n-well ring. Its schematic, schematics/scaler.spice, is
written by schematics/write.tcl from the same entry of cells/primitives.tcl and the
sizing table, with every dummy as its own chain of segments. The array
bench (benches/array.sp) feeds 8 uA into REF, holds its drain at 0.6 V with an ideal
loop on G, holds every output at 0.6 V and prints the error of each output against its
multiple of the reference (prims row array_ratio_error, 0.2 %). tests/test_array_bench.sh
runs the bench on ideal stand-ins with known errors.

In an earlier `signoff run signoff/prims.toml`, with the wiring extracted as
capacitance only, the scaler was clean in drc and lvs, its unit map equalled the
committed one, and array_ratio_error was at most 0.000198 % at the five corners (ff_125
worst) against 0.2 %. The spacing fault
(tests/faults/mirror_array_spacing.patch, units 400 nm closer) fails drc as it must.
The cell covers 115,020 um2 (104,440 um2 before K was added), and its wiring is
extracted with resistance and capacitance. With tie cuts every 2 um its extraction took
32 s of one core (144 units), where with continuous cut rows it had not finished after
11 minutes. study/scaler/rails.py (outside
CI, tested in tests/test_scaler_rails.py against two small networks with closed-form
node voltages) puts the drop along the Metal1 source rails on every site of the
committed map, with the kit's 0.110 Ohm per square for Metal1 (RSH_RES_METAL1), one unit
pitch of rail beyond each row end, and the unit's loss of 1.215 % of its current per mV
of source rise from an ngspice operating point at tt_27. On the map of 144 units it gave
a largest source rise of 0.063 mV and a largest ratio error of 0.032 % at Y4, and the
array bench on the extracted cell (``signoff sim signoff/prims.toml array --corner
tt_27`` on a copy of the tree) gave 0.0329 % at Y4, the same output and within 0.001 %
of the calculation, against the row's 0.2 %. On the present map of 152 units the
calculation gives 0.070 mV and 0.0356 % at Y4 (K -0.0182 %), and the same bench run gave
0.0366 % at Y4 (K 0.0173 %).

Netlists
========

lib/netlist.tcl writes a SPICE subcircuit for each primitive from the same parameters, for
LVS: ``device_netlist`` (pins S, D, G and the bulk B), ``mirror_array_netlist`` (the device
names, G, CAS under cascodes, and the rail) and ``cascode_mirror_netlist`` (IN, OUT1 to
OUTn, VDD, VSS). The pins come in the order that the cells label them, and
``mirror_array_ports`` and ``cascode_mirror_ports`` give that order to the cell scripts. The
writer calls the parameter checks and, for an array, the placement of units on sites, but
none of the drawing code. A device of one segment is one instance of the fingers' whole
width, and a segmented device is a series stack for each finger. An array's spare sites are
units with drain and source on the rail and the gate on G, and its dummies (the ring of dummy
rows and the end of each row) have every terminal on the rail. tests/netlist.test checks
the pins, widths, stacks, spare and dummy counts and a refused parameter on small cases.

In a ``signoff run signoff/prims.toml --only lvs,drc`` and ``--only pex`` on a copy of this
tree, the fifteen laid-out cells passed lvs, drc and pex, six of them against the new
draw_ schematics.
