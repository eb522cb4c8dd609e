==========
Primitives
==========

Every primitive is a proc of the Tcl package ``kurfold`` (lib/), called inside Magic
with the ihp-sg13g2 technology loaded. It takes one dict of parameters in um, checks
all of them before it paints anything, and draws into the current edit cell. A value
that the kit cannot draw is rejected with an error that names the parameter and the
rule, and the cell is left untouched. Coordinates are on the 5 nm grid.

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

A closed ring of tie diffusion with a continuous contact row and a Metal1 rail. The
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

The side contact rows stop one contact space short of the corners, so that the cut
arrays of two sides never meet. A strap is a contacted tie of the ring's width and kind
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
