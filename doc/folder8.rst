=======
folder8
=======

folder8 is the 8-fold current-mode folding amplifier in copier_p's polarity. The
schematic xschem/folder8.sch is drawn by xschem/draw_folder8.tcl from the sizing
table, so a new size or segment count redraws it (``make sizes``), and
tools/netlist_check.py holds its netlist to the table.

Ports
=====

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - 1.2 V supply
   * - IIN
     - input current, 0 to 8 uA, drawn out of the pin to VSS by the signal
       source (the copier sources it from VDD)
   * - IREF
     - 8 uA reference into the pin, fed from outside the block
   * - IOUT
     - folded output current, held at 0.6 V by the load
   * - T1 to T7
     - fold outputs, high above fold k

Circuit
=======

- The copier is copier_p's device list (xschem/draw_copier.tcl), with its
  present keep-alive.
- The scaler is built from quarter units: a 30-unit reference from IREF with a
  two-unit keep-alive balance, legs of 2k + 4 units on BIAS, one per fold
  (each leg has its own key copier_p.leg.k in the sizing table), and fold units
  of 4 units on the copier's gate line.
- A slow loop holds the scaler reference drain at the set point SP: a PMOS level
  shifter driven by a small OTA with a 20 x 20 um MIM capacitor on its output
  (DR-18).
- Seven comparator_stage cells (the comparator without its copy and leg) decide
  on the leg drains C1 to C7, biased at about 0.15 uA from the folder's bias
  branch.
- Each fold unit is steered by a transmission-gate pair into IOUT or into its
  own dump node Dk, held by an NMOS follower from VDD with a small bleed.
- A bias-good detector compares a PMOS copy of the bias line with a chain of
  long NMOS devices. Without IREF it forces every Tk low through the NOR gates
  and pulls the copier's gate line to VSS (DR-11).

The dump nodes sit at 0.7 V to 0.85 V rather than at the set point, which keeps
the fold units saturated in both states.

Benches
=======

The benches are plain ngspice decks in benches/, and benches/folder8_measure.py
turns their data into figures. Every deck holds IOUT at {vout} (0.6 V), draws
IIN out of its pin to VSS and feeds IREF from a bench supply, so supply_ua is
the VDD pin current with the input current included and IREF left out.

.. list-table::
   :header-rows: 1

   * - deck
     - stimulus
     - figures
   * - folder8_dc.sp
     - IIN 0 to 8 uA in 10 nA steps, then a second rising pass with 1 nA steps
       from 15 nA below to 5 nA above the step at which each Tk rose
     - transfer_error_na, fold_error_na, supply_ua
   * - folder8_folds.sp
     - each fold searched within 150 nA of k x 1 uA: moves of 50 nA to the
       lower window edge, a rising walk of 50 nA steps until Tk rises and a
       bisection of that bracket to 1 nA, at most 15 points a window, IOUT
       interpolated through the middle of the drop
     - fold_error_na
   * - folder8_step.sp
     - IIN 0 to 8 uA at 1 us and back at 3 us, 1 ns edges, to 5 us
     - settle_rise_ns, settle_fall_ns

A fold point is the input at which IOUT falls through the middle of its drop.
Each side of the drop is taken as the line through its two nearest points, and
the crossing of IOUT with the mean of the two lines is interpolated between the
two points around the drop.

Simulating the folder
=====================

The schematic holds 380 PSP instances through OSDI. Reading and setting up the
deck takes 1.7 s before the first iteration, and one Newton iteration costs
5.6 ms to 6.1 ms (a full 10 nA sweep at tt_27 with KLU and with the default
solver, 2,650 and 2,749 iterations).

The DC decks walk IIN between the points of one dc analysis of a dummy source
(``stop after``, ``alter``, ``resume``), because a new analysis starts again from
the initial guess. We found these restrictions.

- A .nodeset starts the first operating point in 8 iterations at tt_27, but ngspice
  applies it again on every ``resume``, and every point beyond the first fold
  then fails and falls back to gmin and source stepping. The same sweep without
  .nodeset crosses fold 1 in 15 iterations. The DC decks therefore bring VDD,
  the bench supply, IOUT and IREF up from zero in 17 points. This costs 82 to
  1,177 iterations over the fifteen corners (ss_m25 the most).
- Four rising steps of 50 nA across fold 1 cost 10 to 29 iterations in all at
  tt_27, ss_m25 and fs_27. A step back across a fold costs anywhere from 29 to
  5,219 iterations: at tt_27 a step from
  962 nA to 955 nA (fold 1 at 955.5 nA) took 5,219 and one from 963 nA to
  950 nA took 60. With the steering gates tied to fixed levels, the same steps
  took 29 to 41 iterations, and the large step back still took 946. The
  switching steering and dump path is therefore the main cause. The dc deck
  takes its 1 nA steps on a second rising pass after a fresh start, so it never
  steps back across a fold.
- On the two expensive steps back (962 nA to 955 nA and 965 nA to 900 nA),
  ``gminsteps=0`` gave 757 and 952 iterations (by source stepping), and an
  rshunt of 1e9 or 1e10 Ohm made the first cheap (10 and 6 iterations) but
  not the second (5,430 and 3,767). gmin 1e-10, itl2 400 and tighter pivoting
  did not help. A dump node tied
  to VDD, a bleed ten times larger, and a non-overlapping steering drive from
  two skewed inverters did not help either, and the last made the start-up
  ramp cost 5,017 iterations.
- The cost of a step back is that of the downward crossing alone. At tt_27 a
  1 nA step from 956 nA to 955 nA (T1 falls) took 975 iterations, because
  Newton fails from the upper state and ngspice falls back to source stepping;
  with itl2 at 1,000 it took 6,356. The steps from 1,000 nA down to 956 nA with
  T1 still high took 3 to 5 each. The state at 956 nA is the same within
  1.5 uV and IOUT within 0.01 pA whether it is reached on a rising walk or after
  a step back, so there is no second DC state. Just below the fold the
  comparator's inverter input (xc1.a) sits at 0.85 V, so the decision chain is
  still in its linear region there.
- Rising steps stay cheap. A walk from 0 to 7.6 uA took 568 iterations for 152
  points of 50 nA (6.3 s with the start) and 1,037 for 380 points of 20 nA
  (8.8 s) at tt_27, at most 28 iterations at a point. Moves of 100 nA or more
  just after a fold, and rising steps of 300 nA across one, took thousands.
- A .nodeset that holds only T1 near 0 V makes every resumed point above fold 1
  cost 10 iterations against 2 to 3 without it, which is the same effect as
  the first restriction.
- A transient with a maximum step of 0.2 us or more can end at a comparator switch
  with NaN node voltages and "timestep too small" (a 0.5 us step failed at tt_27,
  ss_m25 and ff_125, a 0.2 us step at two of them). With the step held to 50 ns
  or less, ramps and steps pass at those corners. The step deck runs
  with a 2 ns step.

Run times and figures
=====================

signoff/folder8.toml holds the dc and step benches. ``signoff run
signoff/folder8.toml`` on two cores (``taskset -c 0,1``) ran the 45 dc runs
(IOUT at 0.45 V, 0.6 V and 0.75 V) and the 15 step runs in 1,138 s. One dc run
took 22 s to 137 s and one step run 23 s to 36 s, two runs sharing the two
cores. The figures with IOUT at 0.6 V are these.

.. list-table::
   :header-rows: 1

   * - corner
     - transfer error (nA)
     - fold error (nA)
     - fold 1, fold 7 (nA)
     - supply (uA)
   * - tt_m25
     - 16.6
     - 66.5
     - 939.5, 7066.5
     - 61.8
   * - tt_27
     - 15.2
     - 89.5
     - 955.5, 7089.5
     - 61.5
   * - tt_125
     - 11.9
     - 90.5
     - 945.5, 7090.5
     - 61.6
   * - ss_m25
     - 6.8
     - 185.5
     - 814.5, 6941.5
     - 60.8
   * - ss_27
     - 6.4
     - 144.5
     - 855.5, 6990.5
     - 60.4
   * - ss_125
     - 5.2
     - 116.5
     - 883.5, 7032.5
     - 60.2
   * - ff_m25
     - 26.2
     - 201.5
     - 1081.5, 7201.5
     - 63.1
   * - ff_27
     - 24.1
     - 193.5
     - 1071.5, 7193.5
     - 66.5
   * - ff_125
     - 19.3
     - 147.5
     - 1019.5, 7147.5
     - 63.1
   * - sf_m25
     - 11.0
     - 78.5
     - 921.5, 7045.5
     - 61.5
   * - sf_27
     - 10.5
     - 72.5
     - 941.5, 7072.5
     - 61.2
   * - sf_125
     - 7.2
     - 82.5
     - 940.5, 7082.5
     - 61.2
   * - fs_m25
     - 22.1
     - 101.5
     - 972.5, 7101.5
     - 62.1
   * - fs_27
     - no value
     - no value
     - 
     - no value
   * - fs_125
     - 16.9
     - 106.5
     - 961.5, 7106.5
     - 61.9

- The transfer error and the supply are met at fourteen of the corners at
  1.2 V. The transfer error fails at ss, -25 C with VDD at 1.08 V, because
  each fold unit steered to IOUT carries less than a fold when the steering
  gate's drop grows at low supply. At fs_27 a point of the 1 nA pass failed
  gmin stepping, source stepping and ngspice's transient fallback, so that
  run gives no figures.
- The fold error is not met anywhere. At tt_27 fold 7 lies 89.5 nA high,
  which is the copier's keep-alive offset that the copier study found (a
  fold 7 mean of -89.6 nA in its Monte Carlo, counted as copy minus leg, so
  negative when the fold point lies high). The folds are 1,021 nA to
  1,022 nA apart at tt_27, ss_m25 and ff_125. The copier keeps that
  keep-alive in this step, and step 7 replaces it.
- With IOUT at 0.75 V the transfer error reaches 48.9 nA (ff_m25), and 17 of
  the 30 stretch cases are over 30 nA; at 0.45 V it is 9.9 nA to 37.4 nA.
- No step run gives a figure. IOUT has not settled 2 us after the rising
  edge at any corner: at tt_27 it still drifts by 1.3 nA per 80 ns (908 nA at
  3 us), and outside signoff it is 108 nA 2 us after the falling edge against
  -15 nA at DC.
- The scaler-leg fault (tests/faults/scaler_leg_half_width.patch) ran once
  in a trial configuration, in 591 s. signoff does not judge a fault on a
  row that fails without it, so the fault is not listed until the fold error
  is met.

The folds bench is not in the configuration. The search now walks up to each
fold and halves only the last 50 nA bracket. One run of benches/folder8_folds.sp
at tt_27 on one core (kit corner libraries, outside signoff) took 176 s and
found the folds at 955.50, 1,981.50, 3,005.50, 4,027.50, 5,049.49, 6,069.50 and
7,089.99 nA, a fold error of 90.0 nA. tests/test_folder8_folds.py runs the dc
and folds decks side by side at tt_27 and holds the two sets of fold points
within 2 nA. In its run the largest difference was 1.0 nA, at fold 4
(4,027.50 nA from the search against 4,028.50 nA from the dc sweep), and the
two decks took 207 s.

The earlier search, both window edges and a bisection of the whole window,
took 568 s at tt_27 at 1 nA (145,436 iterations). In the new one the walk and
the moves cost tens of iterations a fold, and the bisection steps down across
the fold one to three times a fold, each time through source stepping
(975 iterations or more). A sample therefore still costs about two to three
minutes, against the plan's 3 s, and the 600 samples of fold_point_mc would
take about 29 hours of one core. The schematic fails fold_point_mc, because the
copier's keep-alive gives fold 7 a sigma of 98.7 nA and a mean of -89.6 nA in
the copier study. Its bench waits until a step down across a fold is cheap,
which the comparator of step 7 has to give (its decision chain sits in its
linear region just below the fold today), or until the search can
do without it. The dc runs also stay two to fourteen times the plan's 10 s and
the step runs two to four times.

Cases in tests/cases
====================

tests/test_folder8_cases.py runs two decks of tests/cases/folder8 at tt_27 on
the schematic netlist.

- iref_zero.sp is the operating point with IREF absent and IIN at 8 uA
  (DR-11). Every Tk is low, every node of the comparators' decision chains
  lies within 10 % of VDD of a rail, and no junction of a MOS device is
  forward-biased by more than 0.1 V. In this operating point VDD still draws
  111.7 uA and 21.3 uA flows out of IOUT into the load (IIN sits at 1.067 V),
  which no case holds yet.
- iout_open.sp ramps IIN to 4 uA, opens the load from 4 us to 6 us and checks
  IOUT and every Tk 2 us after the load returns against their values just
  before it opened, with the 20 nA settling band. IOUT comes back within
  12.9 nA, but T4 switches high for about 1.5 us after the load returns
  (6.09 us to 7.58 us) and takes fold 4's unit out of IOUT meanwhile. The case
  runs with Gear integration, because the trapezoidal rule rings by 1 uA on
  IOUT through the closed bench switch.

Not built yet
=============

- The folds and triangle benches in signoff/folder8.toml, which wait for steps
  back across a fold to converge.
- The IY-sum figure of the step bench (DR-22), and the scaler-leg fault in the
  configuration.
