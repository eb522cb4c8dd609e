==========
Comparator
==========

Each fold of folder8 is decided at a node where a comparator copy of the
copier (copier_p, PMOS, half scale) sources its current and scaler leg k
(NMOS) sinks k x 0.5 uA plus the 1 uA that balances the copy's half of the
keep-alive. The copy matches the reference only with its drain at the set
point of node X, so the comparator decides when the node passes the set point
SP, at any supply, and not when it passes VDD/2. The first stage is a
differential pair referred to SP with two mirror outputs. One drives a second
stage with a full swing, which decides. The other drives a clamp that holds the
node just below SP while the leg wins. An inverter chain gives Tk and its
complement.

The schematic is xschem/comparator.sch, drawn by xschem/draw_comparator.tcl,
which takes the copy and leg sizes from the sizing table. `make netlists`
netlists it below xschem/comparator_top.sch, because xschem writes the fold
parameter k on the .subckt line only for a subcircuit below a top level, and
checks the result with tools/netlist_check.py. The cell has no layout yet.

The same script draws xschem/comparator_stage.sch, the comparator without its
copy Mc and leg Ml, with the pins VDD VSS SP NB N T TB. Both schematics take
their stage devices from one list in the script, so they cannot differ. The
stage has no fold parameter and is netlisted on its own, and the netlist
check's tests compare its devices with those of the comparator.

Circuit
=======

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - devices
     - size (w / l)
     - function
   * - Mc
     - PMOS 3.5 / 7 um
     - comparator copy, one copy unit of the sizing table, on the copier's
       comparator line GC, fed from VDDC
   * - Ml (4 segments)
     - NMOS 2 / 40 um, m = 2k + 4
     - scaler leg k, quarter units of the sizing table, returned to VSSL
   * - M1, M2, Mt
     - NMOS 2 / 1 um, tail 1 / 4 um
     - pair comparing node N (M1) with SP (M2), 150 nA tail from NB
   * - P1, P2, Mb1, Mb2
     - PMOS 1 / 1 um, NMOS 0.15 / 10 um
     - diode loads of the pair, each with a bleed of about 9 nA so that
       neither diode starts from cut-off
   * - P1m, N3, P2d, N3d
     - PMOS 1 / 1 um, NMOS 0.6 / 0.5 um
     - mirrors of the two halves onto OUTD, the decision output: OUTD rises
       when the node is below SP and sits at the diode voltage of N3 when the
       pair is balanced
   * - P2o, N3o, Mco
     - PMOS 1 / 1 um, NMOS 0.9 / 0.5 um, gate 3 / 1.5 um
     - the clamp's output OUT. N3o sinks 1.5 times as hard as N3d, so OUT is
       low before OUTD switches, and OUTD is high wherever the clamp holds the
       node. The gate of Mco makes OUT the clamp loop's dominant pole.
   * - Mcl
     - NMOS 0.5 / 0.3 um
     - clamp, a follower from VDD with its gate on OUT and its source on the
       node
   * - P1x, Mx
     - PMOS 1 / 1 um, NMOS 0.6 / 0.5 um
     - second stage. Mx is a copy of N3 and P1x of P1, so Mx switches where
       OUTD sits with the pair balanced, and OUT2 swings from rail to rail.
   * - I1 to I3
     - 0.15 / 2 um, 0.15 / 1.5 um
     - inverter chain. I1 is long to hold its current down while OUT2 passes
       through the middle. T is I2's output and TB is I3's.

The ports are VDD (stages and clamp), VDDC (copy), VSS, VSSL (leg), GC, GL,
SP, NB, the node N, T and TB. In folder8 VDDC is VDD, VSSL is VSS, GL is the
scaler line and NB a bias from IREF. Separate pins let the bench read the copy,
the leg and the stages apart.

With the input below fold k the leg wins. The node falls, OUT rises and the
clamp sources the difference. In the DC state at zero input the node sits
37 mV to 261 mV below SP (the deepest at VDD = 1.08 V with SP = 0.75 V, where
OUT cannot rise far enough above the node), so the leg stays saturated. With the
pair balanced OUTD sits at N3's diode voltage, about 0.3 V, and OUT lower still,
so the clamp, whose source sits at SP, is off there. As the copy current rises through the
leg current, the clamp current falls to zero, the node passes SP, OUTD falls
through the threshold of Mx, and OUT2 rises. Above the fold the copy wins, and
the node rises to near VDD with the copy in triode.

OUT2 is driven to a rail in either decided state, so that no inverter of the
chain conducts (DR-20). The bench measures the stage current in both states,
0.25 uA to 0.83 uA over all cases (table below), which is the pair's tail, the
mirrors and the second stage.

Benches
=======

All three benches are plain ngspice decks under benches/ and run through
`signoff run signoff/prims.toml` (or `signoff sim ... --schematic`). Their
data files are read by benches/comparator_measure.py, which prints the
figures.

- comparator.sp, decision error and supply, folds 1 and 7, at VDD 1.08, 1.2
  and 1.32 V and SP 0.45, 0.6 and 0.75 V. The copy and leg lines come from
  diode-connected bench references. The node is first held at SP through a
  resistor altered to 1 Ohm, which gives the copy current minus the leg
  current at SP (D0). A bench current Itest into the node is then swept in
  0.1 nA steps over 60 nA around -D0, rising and falling. The decision error
  is D0 + Itest at the first step where Tk has passed VDD/2. The stage supply
  is the VDD pin current less the clamp current, which by KCL at the node is
  the leg current less the copy current and Itest. It is taken at zero input
  (copy 1 uA) and at full scale (copy 5 uA), and its largest value over the
  sweeps is the trip-point figure.
- comparator_recovery.sp, at 1.2 V and SP = 0.6 V. The copy line is driven
  through the copier's series resistor (rppd 0.5 / 6 um) with seven copies on
  it, between the gate voltages of 5 uA and 1 uA held at SP, with 1 ns edges.
  Fold 1 starts at full scale (its copy in triode) and the input falls at
  100 ns. Fold 7 starts at zero input and the input rises at 600 ns. The
  figure is the time from the edge midpoint until Tk passes VDD/2.
- comparator_mc.sp, fold 7 at SP = 0.6 V, 200 mismatch samples at tt_27. The
  figure is the sum of the rising and falling decision errors, which is the
  offset in input terms because the copy runs at half scale.

The limits are the project's own rows in signoff/prims.toml, each with its
reason in the row's about text.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - row
     - limit
     - from
   * - comparator_decision_error
     - 6.25 nA
     - half of the fold-point row's 25 nA systematic share in input terms,
       in node current
   * - comparator_supply
     - 0.5 uA
     - seven comparators at 0.5 uA and one at its trip point take 4.5 uA in
       place of the budget's 3.1 uA, which moves the copier study's worst
       total from 62.75 uA to 64.15 uA against 70 uA
   * - comparator_supply_trip
     - 1.5 uA
     - the budget's 1 uA of crowbar current on top of 0.5 uA
   * - comparator_recovery
     - 68 ns
     - 100 ns less the line's fall to fold 1 (21.2 ns at ss_125,
       fold1_fall_ns of the copier study) and 10 ns of steering
   * - comparator_offset_mc
     - 10 nA sigma
     - with the sizing's 28.2 nA for fold 7, fold 7 keeps 4 sigma of the
       120 nA fold-point row

Results
=======

All figures are from `signoff run signoff/prims.toml` on the schematic of
this commit (run folders under build/signoff/prims/spec), which ended in
SIGNOFF OPEN with the comparator rows open under prims:spec:comparator_*.

.. list-table:: decision error and supply, worst over folds 1 and 7, both
   directions and the nine supply and set-point cases
   :header-rows: 1

   * - corner
     - runs with figures
     - decision error
     - stage supply, decided
     - stage supply, largest in sweep
   * - tt_27
     - 9 of 9
     - 0.80 nA
     - 0.606 uA
     - 2.51 uA
   * - ss_m25
     - 9 of 9
     - 0.30 nA
     - 0.423 uA
     - 0.97 uA
   * - ff_125
     - 8 of 9
     - 2.70 nA
     - 0.834 uA
     - 2.95 uA
   * - sf_125
     - 8 of 9
     - 1.40 nA
     - 0.587 uA
     - 1.95 uA
   * - fs_m25
     - 9 of 9
     - 0.80 nA
     - 0.679 uA
     - 1.48 uA

The decision error stays within 2.7 nA of node current (5.4 nA in input
terms) at every supply and set point that ran, including VDD = 1.08 V, which
is the case of DR-16. The largest values are at 125 C. At ff_125 the node of
fold 7 loses 3.7 nA to junction leakage (leg less copy less Itest in the last,
decided row of the rising sweep at 1.2 V and SP = 0.6 V), which adds to the
leg. The two runs without
figures are VDD = 1.08 V with SP = 0.75 V at ff_125 and sf_125. There the copy
has 0.33 V across it and cannot source the full-scale 5 uA with its drain at
SP, so T7 stays low at full scale and the measurement stops. The reference
and IX of the copier run out of the same headroom in that case.

.. list-table:: recovery, time from the edge midpoint to Tk at VDD/2, and the
   lowest node voltage while the input is at zero
   :header-rows: 1

   * - corner
     - fold 1, falling
     - fold 7, rising
     - lowest node, fold 1 / fold 7
   * - tt_27
     - 78.4 ns
     - 62.6 ns
     - 0.133 V / 0.075 V
   * - ss_m25
     - 80.9 ns
     - 74.2 ns
     - 0.102 V / 0.050 V
   * - ff_125
     - 80.0 ns
     - 62.9 ns
     - 0.188 V / 0.117 V
   * - sf_125
     - 85.1 ns
     - 71.4 ns
     - 0.176 V / 0.105 V
   * - fs_m25
     - 74.2 ns
     - 56.2 ns
     - 0.115 V / 0.064 V

The Monte Carlo gave a sigma of 11.57 nA in input terms over 200 samples
(mean -1.3 nA). One sample (49) needed ngspice's transient fallback for the
first point of a sweep, and signoff notes it.

Clamp loop
==========

The clamp, the pair and OUT form a loop that holds the node below SP while the
leg wins. study/comparator/loop.py breaks it at the clamp's gate and measures
the loop gain by Tian's method (the copier study's tested measure.tian and
loop_figures), at 1.2 V and SP = 0.6 V, at zero input and with the copy 50 nA
below the leg, for folds 1 and 7 at the five corners, and with ``--all`` at
every supply and set point of the decision bench. It runs outside CI;
tests/test_comparator_loop.py checks how it breaks the netlist. On the kept
design (`python3 study/comparator/loop.py --jobs 3`, 20 runs, build/run/comparator_loop)
the phase margin is 48.3 to 71.2 degrees, the least just below the fold at
ss_m25, with unity gain at 3.8 to 6.8 MHz. With ``--all`` (180 runs, 35 s)
the loop closes in 161 runs and its least margin is 46.6 degrees (fold 7 just
below the fold, ss_m25, VDD 1.32 V, SP 0.6 V). In the other 19, all but one
at SP = 0.75 V with VDD 1.08 V or 1.2 V, OUT is at its top and the loop gain
stays below 1. There the clamp cannot lift the node to the set point, and the
node sits lower, as in the DC state at 1.08 V and 0.75 V above.

Without Mco the same run gave -4.5 to +6.1 degrees just below the fold, where
the clamp carries only 50 nA and the node's pole falls below the loop's unity
gain, and 8.9 to 20.2 degrees at zero input (68.5 at ss_m25 for fold 7). The
node would ring or oscillate just below every fold point, which the DC sweeps
cannot show. The gate on OUT that cures this also slows OUT, so OUT no longer
drives the decision. OUTD, a second mirror output without the capacitance,
drives Mx, and OUT sinks 1.5 times as hard as OUTD. A one-to-one OUT let OUTD
sit low at the clamped state in one of 40 Monte Carlo samples (sample 21), so
the comparator read high at zero input.

Against a hand calculation
==========================

The recovery figure is checked in tests/test_comparator_measure.py, case
recovery_against_charge_over_current. An ngspice deck with ideal elements
(tests/cases/comparator/recovery_hand.sp) discharges 50 fF from 1.2 V with
0.5 uA and charges another 50 fF from 0.3 V, each behind an ideal comparator
at 0.6 V. The measurement gives 60.000 ns and 30.000 ns against
C x dV / I = 60 ns and 30 ns. The decision error is D0 plus the swept
current, and its unit tests check the sign and the switching row with
hand-made sweeps.

Sizing attempts
===============

The first stage trades speed against current and matching. These trial sizings
were run with `signoff sim signoff/prims.toml BENCH --schematic` on scratch
versions of the comparator's generator and were not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - first stage
     - Monte Carlo sigma
     - falling recovery
     - rising recovery
   * - pair 1 / 0.5 um, PMOS mirrors 0.5 / 1 um, NMOS mirrors 0.3 / 0.5 um,
       no bleeds, second stage twice as wide
     - 14.9 nA (6 samples)
     - 71.3 to 79.7 ns
     - 46.3 to 56.6 ns
   * - pair 2 / 1 um, mirrors 1 / 1 um and 0.6 / 0.5 um, no bleeds, second
       stage twice as wide
     - 8.4 nA (12 samples)
     - 86.0 to 100.2 ns
     - from 61.6 ns
   * - as the kept design, with NMOS mirrors 1.2 / 1 um and a second stage of
       half width
     - 7.3 nA (40 samples)
     - 77.5 to 88.2 ns
     - 79.0 to 105.2 ns
   * - bleeds, NMOS mirrors 0.6 / 0.5 um, one output for clamp and decision, no
       gate on OUT (commit 78efe51)
     - 11.0 nA (40 samples), 11.99 nA (200)
     - 73.9 to 83.6 ns
     - 54.3 to 69.1 ns
   * - as that, with the decision on OUTD, OUT sinking 1.5 times harder and a
       4 / 2 um gate on OUT
     - 9.5 nA (40 samples)
     - 74.1 to 85.0 ns
     - 71.7 to 118.5 ns
   * - the same with a 2 / 1 um gate on OUT
     - not run
     - 74.4 to 85.2 ns
     - 56.9 to 72.0 ns
   * - kept design, with a 3 / 1.5 um gate on OUT
     - 11.57 nA (200 samples)
     - 74.2 to 85.1 ns
     - 56.2 to 74.2 ns

The clamp loop's least phase margin was 63.1 degrees with the 4 / 2 um gate,
25.3 degrees with 2 / 1 um and 48.3 degrees with the kept 3 / 1.5 um
(study/comparator/loop.py on each). We kept the last. Its rising recovery
leaves the folder's 100 ns rising step some room, which the larger gate spends,
and its Monte Carlo sigma moves fold 7 from 4.26 to 3.9 sigma.

What the comparator cannot do
=============================

- It does not meet the 68 ns recovery. In the falling case the node takes
  51 ns to 57 ns to come down from VDD to SP with 0.5 uA of overdrive against
  the channel charge of the triode copy and the node capacitance, and Tk
  follows 22 ns to 30 ns later, because OUTD must rise by about 0.3 V on the
  150 nA tail (read from v(n1) and v(t1) in the recovery runs above). Listed
  as miss:comparator_recovery.
- Its stage supply is over 0.5 uA at ff_125 and at high supply, and the
  largest current over a sweep reaches 2.95 uA while the chain passes the
  middle. Listed as miss:comparator_supply and miss:comparator_supply_trip.
- Its offset sigma is 11.6 nA in input terms, against 10 nA. Listed as
  miss:comparator_offset_mc.
- At VDD = 1.08 V with SP = 0.75 V it cannot reach full scale at 125 C
  (miss:comparator_headroom).
- After the falling step the clamp catches the node late. The node dips to
  0.050 V to 0.188 V before it settles, so the leg leaves saturation until the
  clamp catches it (miss:comparator_node_dip). How long that lasts was not
  measured.
- The clamp loop keeps at least 46.6 degrees of phase margin where it
  closes, and it runs out of headroom at SP = 0.75 V with VDD 1.08 V or 1.2 V.
