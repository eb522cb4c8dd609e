==============
Cascode mirror
==============

The cascode_mirror primitive (lib/cascode_mirror.tcl) is a regulated cascode
current mirror. Every branch, the reference as well as each output, has its
own mirror device, a cascode and a one-device amplifier. The amplifier senses
the mirror drain X and drives the cascode gate, so every mirror drain is held
at the gate-source voltage of an amplifier. All amplifiers are equal and carry
equal currents, which puts the reference and the output mirror devices at the
same drain voltage whatever the output voltage is.

The amplifier loads are current sources biased from a tap of the mirror. The
tap is a mirror device of the same length with a quarter of the reference
width, and it feeds a diode-connected bias device. The amplifier current
therefore follows the input current.

Circuit
=======

The table lists the devices of the NMOS mirror. Branch k is the reference for
k = 0, where the cascode drain is IN, and output k otherwise, where it is
OUTk. In the PMOS mirror every device changes type and every rail swaps, so
the mirror, cascode, amplifier and tap are PMOS devices on VDD and the loads
and the bias device are NMOS devices on VSS. The input current is then pulled
out of IN.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 10 12 10 28

   * - device
     - type
     - drain
     - gate
     - source
     - bulk
     - note
   * - mirror Mk
     - NMOS
     - Xk
     - IN
     - VSS
     - VSS
     - one per branch
   * - cascode Ck
     - NMOS
     - IN or OUTk
     - Ak
     - Xk
     - VSS
     - one per branch
   * - amplifier Ak
     - NMOS
     - Ak
     - Xk
     - VSS
     - VSS
     - one per branch
   * - load Pk
     - PMOS
     - Ak
     - VB
     - VDD
     - VDD
     - one per branch (named Nk in schematics/pmirror.spice)
   * - tap T
     - NMOS
     - VB
     - IN
     - VSS
     - VSS
     - shared, same length as the mirror
   * - bias device B
     - PMOS
     - VB
     - VB
     - VDD
     - VDD
     - shared, same size as a load

Channels longer than 10 um are drawn as equal series segments of at most
10 um, and the schematics and the study netlists hold the same segments.

Why a regulated cascode
=======================

The large NMOS test cell needs mirror devices of about 100 um2 with a channel
longer than 10 um. It must copy within 0.2 % (the locked row
mirror_copy_error) at input currents of 1 uA and 8 uA with the outputs held at
0.6 V, at tt 27 C, ss -25 C, ff 125 C, sf 125 C and fs -25 C with VDD at
1.2 V. Four simpler mirrors were swept at schematic level with
study/cascode_mirror/sweep.py, and none of them meets the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 22 34

   * - mirror
     - candidates
     - best worst-case error
     - command
   * - wide-swing cascode, fixed bias current
     - 450
     - 1.413 %
     - ``python3 study/cascode_mirror/sweep.py fixed``
   * - wide-swing cascode, bias current tracking the input
     - 450
     - 0.871 %
     - ``python3 study/cascode_mirror/sweep.py tracking``
   * - self-biased cascode
     - 80
     - 1.382 %
     - ``python3 study/cascode_mirror/sweep.py selfbiased``
   * - ideal cascode gate voltage per corner and current
     - 28
     - 0.828 %
     - ``python3 study/cascode_mirror/sweep.py ideal``

The findings are:

- **Fixed bias.** The cascode gate comes from a diode-connected bias device
  fed by 1 uA, 2 uA or 4 uA. The grid holds mirrors of 4/24, 5/20, 6/16, 8/12
  and 9/11, cascodes of 4/1 to 64/8 and bias devices of 1/8 to 4/32. The best
  candidate (4/24 mirror, 64/8 cascode, 4/32 bias device at 2 uA) reaches
  1.413 % at ff 125 C and 8 uA. The worst case of 420 of the 450 candidates
  is at ff 125 C.
- **Tracking bias.** The same grid with the bias current at 0.5, 1 or 2 times
  the input. The best candidate (5/20 mirror, 64/8 cascode, 4/32 bias device,
  half the input) reaches 0.871 % at ff 125 C and 1 uA, although it stays
  below 0.1 % at tt 27 C, ss -25 C and fs -25 C. The worst case of 438 of the
  450 candidates is at 125 C.
- **Self-biased.** With the cascode gates tied to IN and cascodes from 1/0.5
  to 8/4, the best candidate (4/24 mirror, 8/1 cascode) reaches 1.382 % at
  sf 125 C and 8 uA.
- **Ideal cascode gate.** The cascode gate voltage was swept from 0.2 V to
  1.1 V in 5 mV steps and the best value was taken separately at each corner
  and current, for mirrors from 4.5/11 to 2/24 and cascodes of 4/1, 4/2, 8/2
  and 16/4. None of the 28 sizes meets 0.2 %. Wide mirrors (4.5/11 and 6/16)
  copy within 0.06 % at 8 uA but reach 1.76 % to 2.34 % at ff 125 C and 1 uA.
  There their gate-source voltage is so low that a saturated reference
  cascode no longer fits above a mirror that needs its own saturation
  voltage. Narrow mirrors (2/24) stay within 0.065 % at 1 uA but reach 1.11 %
  to 1.60 % at tt 27 C and 5.00 % to 6.41 % at ff 125 C at 8 uA, because they
  need more than the 0.6 V the output leaves them. The sizes in between fail
  in both ways, and the best of them (3/12 with a 16/4 cascode) reaches
  0.828 %.

Since no cascode gate voltage serves every corner and current, the gate is
driven by a loop instead. The regulated cascode holds the mirror drains at an
amplifier's gate-source voltage. The amplifier current follows the input, so
this voltage moves with the mirror's own gate voltage over corners and
currents, and no fixed headroom has to be shared between a cascode and a
mirror.

Test cells
==========

Three test cells are built, each with a reference and two outputs at a ratio
of 1:1:1. Their schematics are schematics/nmirror_large.spice,
schematics/nmirror_small.spice and schematics/pmirror.spice. Sizes are W/L in
um.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - device
     - nmirror_large
     - nmirror_small
     - pmirror
   * - mirror
     - 6/16 (two 8 um segments)
     - 2/6
     - 10/10
   * - cascode
     - 8/1
     - 8/1
     - 16/1
   * - amplifier
     - 1/4
     - 1/4
     - 2/2 (PMOS)
   * - loads and bias device
     - 1/4 (PMOS)
     - 1/4 (PMOS)
     - 1/4 (NMOS)
   * - tap
     - 1.5/16 (two 8 um segments)
     - 0.5/6
     - 2.5/10

Results
=======

The schematic-level figures come from the project's mirror bench
(benches/mirror.sp) run on the three schematics with
``signoff sim signoff/prims.toml mirror --schematic``, which gives the worst
copy error of both outputs at 1 uA and 8 uA at each corner. The extracted
figure is from the project's sign-off run of the extracted cells,
``signoff run signoff/prims.toml``, with the same bench.

.. list-table:: Copy error in %, schematic level
   :header-rows: 1
   :widths: 20 12 12 12 12 12 12

   * - cell
     - tt_27
     - ss_m25
     - ff_125
     - sf_125
     - fs_m25
     - worst
   * - nmirror_large
     - 0.009
     - 0.005
     - 0.083
     - 0.029
     - 0.009
     - 0.083
   * - nmirror_small
     - 0.010
     - 0.006
     - 0.063
     - 0.021
     - 0.008
     - 0.063
   * - pmirror
     - 0.052
     - 0.036
     - 0.103
     - 0.087
     - 0.038
     - 0.103

The extracted cells measure worst 0.100 % at ff_125 from
``signoff run signoff/prims.toml`` against the limit of 0.2 %. The worst
extracted value belongs to pmirror, whose schematic figure at the same corner
is 0.103 %.

Step response
=============

The loop was looked at only with an input step at schematic level, from 1 uA
to 8 uA and back with 10 ns edges, at tt 27 C, ss -25 C and ff 125 C and
with the outputs held at 0.6 V. The run is
``python3 study/cascode_mirror/sweep.py step``. The table gives the time to
settle within 0.2 % of the value reached before the next edge and the
overshoot as a share of the 7 uA step, taking the worse of the two outputs.

.. list-table::
   :header-rows: 1
   :widths: 20 12 17 17 17 17

   * - cell
     - corner
     - settle up, ns
     - overshoot up, %
     - settle down, ns
     - overshoot down, %
   * - nmirror_large
     - tt_27
     - 355
     - 0.00
     - 965
     - 0.00
   * - nmirror_large
     - ss_m25
     - 300
     - 0.00
     - 810
     - 0.00
   * - nmirror_large
     - ff_125
     - 450
     - 0.00
     - 1210
     - 0.00
   * - nmirror_small
     - tt_27
     - 40
     - 0.10
     - 155
     - 0.25
   * - nmirror_small
     - ss_m25
     - 50
     - 0.07
     - 140
     - 0.38
   * - nmirror_small
     - ff_125
     - 100
     - 13.81
     - 245
     - 0.21
   * - pmirror
     - tt_27
     - 520
     - 0.00
     - 1395
     - 0.00
   * - pmirror
     - ss_m25
     - 455
     - 0.00
     - 1245
     - 0.00
   * - pmirror
     - ff_125
     - 625
     - 0.00
     - 1645
     - 0.00

Every output settled well before the next edge, and none rang. The large and
PMOS cells approach the final value without overshoot, and their falling step
takes about 2.7 times as long as the rising one. The small cell is the
fastest. It crosses its final value once on the falling step, and on the
rising step at ff 125 C it overshoots by about 1 uA before it settles within
100 ns.

Limits
======

- The amplifier bias follows the input, so at zero input the loop has no
  current and the cascodes are not held. The cell is meant for inputs of
  about 1 uA and more. Nothing below 1 uA was simulated.
- The loop's stability was looked at only with the step transient above, at
  three corners and at schematic level. No loop gain or phase margin was
  simulated, and no transient was run on the extracted cells.
- The copy error was simulated with the outputs at 0.6 V only, and without
  device mismatch.

Running the study
=================

Every mode runs ngspice at most twice at a time with one thread each, in
build/run/cascode_study/MODE/, and writes its table to
build/run/cascode_study/MODE.txt. A run that ngspice reports as failed, an
unexpected warning, or a missing or extra value makes the script exit with an
error. The mode ``check`` tests the error calculation on stand-in mirrors with
set gains of 1.003 and 0.998, and checks that a netlist with a syntax error
and a missing output both make the run fail. The wall times below are those the script printed in two full runs with two
ngspice runs at a time. Other work shared the machine, so they vary.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - mode
     - netlists
     - wall time
   * - fixed
     - 45 (450 circuits, five corners, 50 circuits a netlist)
     - 69 s to 70 s
   * - tracking
     - 45 (450 circuits)
     - 60 s to 63 s
   * - selfbiased
     - 10 (80 circuits)
     - 4 s to 6 s
   * - ideal
     - 5 (28 circuits, 181 gate voltages)
     - 4 s to 6 s
   * - step
     - 3
     - 4 s to 7 s
   * - check
     - up to 20 (four cases at five corners)
     - 1 s to 2 s
