==========
Comparator
==========

Each fold of folder8 is decided at a node where a comparator copy of the
copier (copier_p, PMOS, half scale) sources its current and scaler leg k
(NMOS) sinks k x 0.5 uA plus the 1 uA that balances the copy's half of the
keep-alive. The copy matches the reference only with its drain at the set
point of node X, so the comparator decides when the node passes the set point
SP, at any supply, and not when it passes VDD/2. The first stage is a
differential pair referred to SP, its decision output is a second stage with a
full swing, and a clamp driven from the first stage holds the node just below
SP while the leg wins. An inverter chain gives Tk and its complement.

The schematic is xschem/comparator.sch, drawn by xschem/draw_comparator.py,
which takes the copy and leg sizes from the sizing table. `make netlists`
netlists it below xschem/comparator_top.sch, because xschem writes the fold
parameter k on the .subckt line only for a subcircuit below a top level, and
checks the result with tools/netlist_check.py. The cell has no layout yet.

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
   * - P1m, N3, P2o, N3o
     - PMOS 1 / 1 um, NMOS 0.6 / 0.5 um
     - mirrors of the two halves onto OUT: OUT rises when the node is below
       SP and sits near the diode voltage of N3 when the pair is balanced
   * - Mcl
     - NMOS 0.5 / 0.3 um
     - clamp, a follower from VDD with its gate on OUT and its source on the
       node
   * - P1x, Mx
     - PMOS 1 / 1 um, NMOS 0.6 / 0.5 um
     - second stage. Mx is a copy of N3 and P1x of P1, so Mx switches where
       OUT sits with the pair balanced, and OUT2 swings from rail to rail.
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
18 mV to 256 mV below SP (the deepest at VDD = 1.08 V with SP = 0.75 V, where
OUT cannot rise far enough above the node), so the leg stays saturated. Because N3o mirrors N3, OUT is near
N3's diode voltage, about 0.3 V, when the pair is balanced, and the clamp,
whose source sits at SP, is off there. As the copy current rises through the
leg current, the clamp current falls to zero, the node passes SP, OUT falls
through the threshold of Mx, and OUT2 rises. Above the fold the copy wins, and
the node rises to near VDD with the copy in triode.

OUT2 is driven to a rail in either decided state, so that no inverter of the
chain conducts (DR-20). The bench measures the stage current in both states,
0.21 uA to 0.68 uA over all cases (table below), which is the pair's tail, the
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
     - 0.513 uA
     - 2.42 uA
   * - ss_m25
     - 9 of 9
     - 0.30 nA
     - 0.379 uA
     - 0.90 uA
   * - ff_125
     - 8 of 9
     - 2.70 nA
     - 0.683 uA
     - 2.82 uA
   * - sf_125
     - 8 of 9
     - 1.40 nA
     - 0.494 uA
     - 1.80 uA
   * - fs_m25
     - 9 of 9
     - 0.80 nA
     - 0.570 uA
     - 1.36 uA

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
     - 77.8 ns
     - 59.5 ns
     - 0.193 V / 0.123 V
   * - ss_m25
     - 80.9 ns
     - 69.1 ns
     - 0.155 V / 0.095 V
   * - ff_125
     - 78.7 ns
     - 58.3 ns
     - 0.251 V / 0.172 V
   * - sf_125
     - 83.6 ns
     - 66.7 ns
     - 0.239 V / 0.163 V
   * - fs_m25
     - 73.9 ns
     - 54.3 ns
     - 0.180 V / 0.106 V

The Monte Carlo gave a sigma of 11.99 nA in input terms over 200 samples
(mean -1.5 nA). One sample (60) needed ngspice's transient fallback for the
first point of a sweep, and signoff notes it.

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
versions of xschem/draw_comparator.py and were not kept.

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
   * - kept design (bleeds, NMOS mirrors 0.6 / 0.5 um)
     - 11.0 nA (40 samples), 11.99 nA (200)
     - 73.9 to 83.6 ns
     - 54.3 to 69.1 ns

We kept the last sizing. Its rising recovery leaves the folder's 100 ns rising
step the room the plan gives it, while the half-width variant spends it, and
its Monte Carlo sigma moves fold 7 from 4.26 to 3.9 sigma.

What the comparator cannot do
=============================

- It does not meet the 68 ns recovery. In the falling case the node takes
  51 ns to 57 ns to come down from VDD to SP with 0.5 uA of overdrive against
  the channel charge of the triode copy and the node capacitance, and Tk
  follows 21 ns to 30 ns later, because OUT must rise by about 0.3 V on the
  150 nA tail (read from v(n1) and v(t1) in the recovery runs above). Listed
  as miss:comparator_recovery.
- Its stage supply is over 0.5 uA at ff_125 and at high supply, and the
  largest current over a sweep reaches 2.82 uA while the chain passes the
  middle. Listed as miss:comparator_supply and miss:comparator_supply_trip.
- Its offset sigma is 12 nA in input terms, against 10 nA. Listed as
  miss:comparator_offset_mc.
- At VDD = 1.08 V with SP = 0.75 V it cannot reach full scale at 125 C
  (miss:comparator_headroom).
- After the falling step the clamp catches the node late. The node dips to
  0.095 V to 0.25 V before it settles, so the leg leaves saturation until the
  clamp catches it (miss:comparator_node_dip). How long that lasts was not
  measured.
- The clamp loop was checked only in these transients. No loop-gain run was
  made on it.
