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
     - input current, 0 to 8 uA, into the copier
   * - IREF
     - 8 uA reference from the bench supply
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
turns their data into figures. Every deck holds IOUT at {vout} (0.6 V) and feeds
IIN and IREF from a bench supply.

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
     - each fold searched within 150 nA of k x 1 uA, both window edges and a
       bisection on Tk to 5 nA, IOUT interpolated through the middle of the drop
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
the initial guess. We found three restrictions.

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
- A transient with a maximum step of 0.2 us or more can end at a comparator switch
  with NaN node voltages and "timestep too small" (a 0.5 us step failed at tt_27,
  ss_m25 and ff_125, a 0.2 us step at two of them). With the step held to 50 ns
  or less, ramps and steps pass at those corners. The step deck runs
  with a 2 ns step.

Run times and figures
=====================

The decks were run with ngspice outside signoff, each in its own folder with
the header of ``signoff sim`` and the corner's model section, on the schematic
netlist of this commit. The runs predate the lines that stop a deck at a point
that did not converge.

.. list-table::
   :header-rows: 1

   * - run
     - time
     - result
   * - dc, tt_27
     - 102 s
     - transfer error 15.2 nA, fold error 89.5 nA (fold 7 at 7089.5 nA,
       fold 1 at 955.5 nA), supply 61.5 uA
   * - dc, ss_m25
     - 133 s
     - transfer error 6.8 nA, fold error 185.5 nA (fold 1 at 814.5 nA),
       supply 60.8 uA
   * - dc, ff_125
     - 58 s
     - transfer error 19.3 nA, fold error 147.5 nA (fold 7 at 7147.5 nA),
       supply 63.1 uA
   * - dc, fs_27
     - 226 s
     - an operating point of the second pass failed (ngspice's last resort,
       an operating point by transient, failed too), no figures
   * - folds, tt_27
     - 304 s
     - steps back across folds fell back to gmin stepping, and a failed point
       left the search without points of fold 3, no figures
   * - step, tt_27
     - 35 s
     - IOUT still drifts by 1.3 nA per 80 ns 2 us after the rising edge
       (908 nA at 3 us), and is 108 nA 2 us after the falling edge against
       -15 nA at DC, so neither edge settles within its segment

The transfer error is met at these corners, and the fold error is not. Fold 1
lies between -185.5 nA (ss_m25) and +19.5 nA (ff_125) of 1 uA, and the folds
are 1,021 nA to 1,022 nA apart at all three corners instead of 1,000 nA. At
tt_27 fold 7 lies 89.5 nA high, which is the copier's keep-alive offset that
the copier study found (a fold 7 mean of -89.6 nA in its Monte Carlo, counted
as copy minus leg, so negative when the fold point lies high). The copier keeps
that keep-alive in this step, and step 7 replaces it. The
dc runs are 6 to 23 times the 10 s budget of the plan, the folds sample 100
times its 3 s, and the step 3.5 times. A signoff configuration for folder8
would take several hours on two cores, so none is committed yet, and every
folder8 row stays on the pending list with these figures.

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

- signoff/folder8.toml, which waits for the run times above to come down.
- The triangle bench, the IY-sum figure of the step bench (DR-22) and the
  scaler-leg fault.
