============
Copier study
============

The current copier of folder8 takes the input current into a reference device
and copies it once to the output (IX) and seven times, at half scale, to the
comparators. Its gate line carries every copy, so the copier decides whether
the folder can settle, stay within its supply and place its fold points within
the Monte Carlo window at the same time. We drew the copier in two forms with
the same driver and sized both from the same constraints:

- copier_p (xschem/copier_p.sch): PMOS copies on VDD. IIN is drawn out of its
  pin, the copies source current and the scaler is NMOS.
- copier_n (xschem/copier_n.sch): NMOS copies on VSS, the plan's earlier form.
  Every device changes type and every rail swaps.

Both forms are sized and compared below on the benches of
study/copier/study.py. We choose copier_p. Neither form meets the settling,
transfer-error or fold-point Monte Carlo rows of folder8 yet, and the reasons
and the proposed changes are given at the end.

Circuit
=======

The table lists copier_p. In copier_n the same devices have the other type and
the other rail. Both schematics are generated from one device list by
xschem/draw_copier.tcl.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - devices
     - type
     - function
   * - Mref, Mix
     - PMOS
     - reference (drain X, the IIN pin) and IX (drain IOUT), two copy units
       each, on gate line G
   * - Mc1 to Mc7
     - PMOS
     - comparator copies, one copy unit each (half scale), on line GC behind
       Rs (rppd, 0.5/6 um, about 3 kOhm). No DC current flows in Rs.
   * - Msense
     - PMOS
     - common-gate input on X, own n-well. Its current is the keep-alive of
       the reference (2.27 to 2.40 uA at IIN = 0), and it keeps X
       low-impedance.
   * - My, Myc, Mka, Mkc
     - NMOS
     - diode that takes the sense current, and its cascoded copy that removes
       the keep-alive from IOUT. Both copies sit below cascodes with one gate
       (VCAS), so they work at the same drain voltage.
   * - Mym, Mp1, Mpu
     - NMOS, PMOS
     - pull-up of G: the sense current mirrored three times (B = 3). It grows
       without bound when X rises.
   * - Mpd
     - NMOS
     - constant pull-down of G, 6 uA, which sets the quiescent sense current
       to Mpd / B.
   * - Mcatch, Mq, Mcd, Mcs, Mp2, Mp2x, Mn2, Mn2x, Mp2y
     - mixed
     - catch on X (DR-3). Mcatch sources current into X once X falls below
       its set point. Its gate is set by a replica (Mq, Mcd) of the sense
       device. The catch current is mirrored into an extra pull-down of G
       (Mn2x), which makes the pull-down class-AB, and its quiescent part is
       returned to IOUT (Mp2y).
   * - Ma1 to Ma4, Mat, Cvb
     - mixed
     - slow set-point loop. A PMOS-input amplifier with a 40 nA tail compares
       X with SP and sets the gate VB of Msense, so X equals SP at DC.
   * - Rsp, Csp
     - rhigh, cap_cmim
     - set point SP: the IOUT pin through an RC low-pass (DR-14)
   * - Mpbs, Mpb, Mnb, Mnd, Mcas
     - mixed
     - biases from the BIAS line, which is the gate of the scaler reference
       fed by IREF (two scaler units into the PMOS bias diode)

The loop is dominated by the gate line G. The pull-up current is B times the
sense current and the pull-down is constant, so the loop gain is
B x gm(Mref) / (s Cg) with the sense device's own pole at X far above it. The
output stage is class-AB in the sense that both directions can deliver far
more than their quiescent current: the pull-up follows the sense current, and
the pull-down is boosted through the catch. Every device is a kit device, and
the netlists are checked against the sizing table by tools/netlist_check.py
when `make netlists` builds them. Devices longer than 10 um are drawn as equal
series segments (DR-10), so the loop gain below is measured on segmented
netlists.

In copier_n the sense device is an NMOS device, which cannot have its own well,
and B = 6, because its gate line is five times heavier.

Sizing
======

sizing/size.tcl (`make sizes`) sizes the copy unit and the scaler quarter unit
of both forms from ngspice gate sweeps on the kit's models at the fifteen
corners, and writes sizing/sizes.tcl, which the schematics read through
lib/sizes.tcl. The copy unit must keep Vdsat at most 0.5 V and |Vgs| at most
1 V at 5 uA and every corner. Fold k must reach 4 sigma of the 120 nA window at
(k + 2) uA in input terms, with at most 45 % of that sigma taken by the scaler
leg. Among the candidates that pass, the copy with the least gate capacitance
and the scaler unit with the least area are chosen. The sigma of one device
comes from the kit's mismatch coefficients by linear sensitivity, segment by
segment, including the fixed 4 nm width and 2 nm length spread (DR-9).

.. list-table:: sizing/report.txt, run of `make sizes` on this commit
   :header-rows: 1

   * - figure
     - copier_p
     - copier_n
   * - copy unit (w / l, segments)
     - PMOS 3.5 / 7 um, 1
     - NMOS 5 / 22.5 um, 3
   * - scaler unit (w / l, segments)
     - NMOS 2 / 40 um, 4
     - PMOS 0.75 / 17.5 um, 2
   * - worst |Vgs| and Vdsat of the copy at 5 uA
     - 0.915 V, 0.474 V (ss_125)
     - 0.635 V, 0.464 V (ss_125)
   * - gate line (11 units at 5 uA, tt, 27 C)
     - 2.34 pF
     - 12.1 pF
   * - predicted sigma of fold 7, margin
     - 28.2 nA, 4.26 sigma
     - 29.9 nA, 4.01 sigma
   * - predicted margin of fold 1
     - 8.38 sigma
     - 7.86 sigma

The NMOS copy cannot be long and narrow. At 5 uA a 2/25 um copy needs a Vdsat
of 0.54 V at tt and 27 C, so the sizing picks a wide copy, and the NMOS line
is five times heavier than the PMOS line.

The sigma of the sensitivity method was compared with Monte Carlo runs of 200
pairs (tests/sizing.test, cases sigma_vs_mc_pmos and sigma_vs_mc_nmos, seed 1)
for a 1:1 copy at 4.5 uA, tt and 27 C. PMOS 2/6 um gave 0.422 % by
sensitivity and 0.413 % by Monte Carlo. NMOS 2/25 um in four segments gave
0.358 % and 0.327 %. The test passes within 15 %.

The leg share is a trade between the gate line and the scaler's area. The
scaler has about 144 quarter units (reference 32, legs 84, fold units 28), so
the unit area dominates. Two runs of the sizing script with the share changed
in a scratch copy (outside CI) gave:

.. list-table::
   :header-rows: 1

   * - leg share
     - copier_p copy, unit
     - copier_p line
     - copier_p gate area
     - copier_n copy, unit
     - copier_n line
   * - 45 % (committed)
     - 3.5/7, 2/40 (80 um2)
     - 2.34 pF
     - about 11,800 um2
     - 5/22.5, 0.75/17.5 (13 um2)
     - 12.1 pF
   * - 60 %
     - 4/7, 0.75/35 (26 um2)
     - 2.67 pF
     - about 4,100 um2
     - 6/25, 0.5/15 (7.5 um2)
     - 16.3 pF
   * - 75 %
     - 5/8, 0.5/32.5 (16 um2)
     - 3.80 pF
     - about 2,800 um2
     - 6/30, 0.5/11 (5.5 um2)
     - 19.6 pF

The gate areas count 11 copy units and 144 scaler units. With the layout
factor of 6 to 8 of the plan, the committed share gives a PMOS-form scaler
that cannot fit the 20,000 um2 area row, because the NMOS quarter units match
worse than the PMOS units the plan assumed.

Results
=======

All figures come from one run of `python3 study/copier/study.py run --jobs 7`
on the schematics and the sizing table of this commit (580 ngspice runs,
751 s on 7 cores; build/run/copier_study/summary.txt and results.json). Each
bench is a plain ngspice deck with one thread. The bench makes BIAS with a
scaler reference of 32 units fed by 8 uA, and holds IOUT and C1 to C7 at
0.6 V. A worst value names its corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - copier_p
     - copier_n
   * - 2 % settling (20 nA band) of IX, step 0 to 8 uA, 15 corners
     - 77.8 to 115.9 ns (worst ss_125)
     - 129.6 to 230.5 ns (worst ff_125)
   * - 2 % settling, step 8 to 0 uA, 15 corners
     - 129.4 to 166.9 ns (worst ss_125)
     - 129.8 to 244.6 ns (worst ff_125)
   * - V(X) on the falling step
     - rises to 0.994 to 1.056 V (sf_125), more than 0.1 V above its final
       value for 22 to 47 ns
     - falls to 0.523 V at least (ss_125), never more than 0.1 V below
   * - phase margin at IIN = 0, least
     - 58.4 deg (ss_125), unity gain 5.2 to 7.8 MHz
     - 80.5 deg (ff_27), unity gain 1.7 to 3.0 MHz
   * - phase margin at IIN = 8 uA, least
     - 53.9 deg (sf_125), unity gain 9.0 to 15.1 MHz
     - 66.0 deg (ff_m25), unity gain 4.9 to 9.9 MHz
   * - supply at IIN = 0, worst corner
     - 54.8 uA (sf_m25)
     - 63.2 uA (ss_m25)
   * - supply at IIN = 8 uA, worst corner
     - 62.8 uA (ss_m25)
     - 62.5 uA (ss_m25)
   * - IX copy error, 0.2 to 8 uA, IOUT 0.6 V, VDD 1.2 V
     - -26.0 to -5.4 nA (14 of 15 corners)
     - -12.0 to +15.7 nA (14 of 15 corners)
   * - the same, IOUT 0.45 V
     - -1.0 to +29.0 nA
     - -40.1 to -3.5 nA
   * - the same, IOUT 0.75 V
     - -52.6 to -26.2 nA
     - +11.0 to +41.9 nA
   * - the same, VDD 1.08 V, IOUT 0.6 V
     - -28.7 to -7.4 nA
     - +5.8 to +25.8 nA
   * - the same, VDD 1.32 V, IOUT 0.6 V
     - -24.3 to -3.7 nA
     - -15.6 to +13.0 nA
   * - fold 7 in input terms, 200 Monte Carlo samples at tt_27
     - mean -89.6 nA, sigma 98.7 nA, margin 0.31 sigma
     - mean -582 nA, sigma 119 nA (198 samples), margin below zero
   * - least fold margin over folds 1 to 7
     - 0.31 sigma (fold 7), the others 0.49 to 1.14
     - below zero at every fold

The step bench also gives the time from each edge's midpoint until IX passes
the outer fold points, which the comparator's budget needs. A later run of
`python3 study/copier/study.py run step --forms copier_p --jobs 3` (15 ngspice
runs, 124 s) gave the same settling figures as above, and IX fell through
1 uA 21.2 ns after the falling edge and rose through 7 uA 13.0 ns after the
rising edge, both at ss_125 (fold1_fall_ns and fold7_rise_ns). copier_n was
not run again, so its summary shows these two figures as not run.

Fold margins in sigma, (120 nA - |mean|) / sigma with the sample standard
deviation, from the same run's Monte
Carlo bench (200 samples of copier_p, 198 converged samples of copier_n) and
as predicted by sizing/report.txt from the copy and leg mismatch alone:

.. list-table::
   :header-rows: 1

   * - fold
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - copier_p, Monte Carlo
     - 0.85
     - 1.10
     - 1.14
     - 0.93
     - 0.71
     - 0.49
     - 0.31
   * - copier_p, predicted
     - 8.38
     - 7.05
     - 6.16
     - 5.51
     - 5.00
     - 4.59
     - 4.26
   * - copier_n, Monte Carlo
     - -2.36
     - -2.70
     - -3.02
     - -3.31
     - -3.51
     - -3.70
     - -3.89
   * - copier_n, predicted
     - 7.86
     - 6.58
     - 5.74
     - 5.14
     - 4.67
     - 4.31
     - 4.01

A negative margin means that the mean alone lies outside the window.

The supply is the copier's own VDD current, with the copies' current taken
out where VDD feeds them. The seven comparator branches are counted at 21 uA
(each leg's (k + 2)/2 uA, constant because of the clamp), and the parts that
are not built are added from the plan's budget: comparators, bias, catch and
bias-good 6 uA, the fold units 7 uA where they draw from VDD, and IREF 8 uA in
copier_n. The Monte Carlo bench holds the scaler reference drain at 0.6 V
with an ideal loop and compares copy k with leg k (2(k + 2) units) at
IIN = k uA. The fold error in input terms is the node current difference
divided by 0.5.

The passive diode-connected copier of the same device areas (the study's
passive_p and passive_n forms, no amplifier and no keep-alive) settled in
421 to 553 ns (rise) and 2,045 to 2,761 ns (fall) as PMOS, and 1,199 to
1,855 ns and 5,435 to 7,964 ns as NMOS. The regulated copier wins by a factor
of 5 to 30 on the falling step, so it stays.

Runs that did not give figures: the copy bench of copier_p at fs_m25 and of
copier_n at fs_125 stopped on singular-matrix warnings that no stepping run
resolved, and two Monte Carlo samples of copier_n (s133 and s154) did not
converge. They are failures of the run, not passes. The copier_n Monte Carlo
figures above come from the 198 samples that converged, read from
results.json of the same run.

Decision
========

We choose copier_p. It carries a gate line of 2.34 pF against 12.1 pF, settles
1.5 to 2 times faster on both edges at its worst corner, holds 54 to 59 degrees
of phase margin with B = 3, and meets the supply budget with 7.2 uA to spare.
copier_n needs B = 6 and still settles more slowly, and its keep-alive comes
out 0.4 to 0.6 uA off in the Monte Carlo bench (the fold means), which moves
every fold by more than the window.

Rows of folder8 that copier_p meets and misses on these benches:

- supply_current (70 uA): met with the counted and budgeted parts, 62.8 uA at
  ss_m25.
- settle_rise and settle_fall (100 ns): missed. The line alone needs 115.9 ns
  rising and 166.9 ns falling at ss_125, before the comparators and the fold
  steering add their share.
- transfer_error (30 nA, of which 8 nA for IX in the budget): missed as a
  budget. IX alone is off by up to 26 nA at 0.6 V and by 28.7 nA at
  VDD 1.08 V.
- fold_point_mc (every fold within 120 nA in 40 samples): missed. The copy
  and leg mismatch alone predicts 4.26 sigma at fold 7, but the bench gives
  95 to 100 nA of sigma at every fold, almost independent of k.
- transfer_error_vout (stretch, IOUT 0.45 V and 0.75 V): IX alone is off by up
  to 29 nA and 53 nA.

Why, and what we propose
========================

No limit is eased. The following changes are proposed for the next steps,
with the figure that shows each problem.

- The keep-alive is not made of scaler units. The reference carries IIN plus
  the sense current, which the loop sets to Mpd / B through small mirrors.
  The sense current is 2.27 to 2.40 uA in operating points at tt_27, ff_125,
  ff_m25 and ss_125 with IIN = 0, against the 2 uA that the leg's balance
  units expect. Its spread appears in every comparator copy at half scale,
  and the Monte Carlo sigma of about 96 nA at every fold corresponds to about
  5 % of it. The catch's quiescent current (about 0.28 uA in a nominal
  operating point at tt_27 and IIN = 7 uA) enters X as well. The removal from
  IOUT copies the sense current itself, so IX does not show the error. We
  propose a keep-alive of exact scaler units at X and a sense device whose
  bias current does not flow in the reference. A push-pull common-gate input
  (PMOS and NMOS sense devices in series through X, with the keep-alive as
  units) was tried at seven corners and not finished: its first sizing gave
  19 degrees of phase margin and -120 nA of IX error. Returning the sense
  current into X through a mirror was not simulated, because it would cancel
  the low impedance that the common-gate input gives X.
- The falling step overshoots. When IIN falls, X rises to 0.99 to 1.06 V,
  the pull-up grows with the sense current, and G passes its zero-input value
  by 0.20 to 0.43 V (step bench, all corners). The constant 6 uA pull-down
  then brings it back, which takes most of the 167 ns. A clamp of G (PMOS,
  gate at VCAS) was tried on this circuit in a separate study run with its own
  netlist: the falling step at ss_125 went from 166.9 to 158.9 ns and the
  rising step from 115.9 to 120.0 ns, with the phase margins unchanged, so it
  was not kept. A stronger catch boost did not help in an earlier version. We
  propose a pull-down that follows a falling X with the same gain as the
  pull-up follows a rising X.
- The PMOS scaler units of the plan become NMOS units in copier_p, and NMOS
  units match worse. At the committed leg share the scaler's gate area alone
  is about 11,500 um2. A leg share of 75 % brings it to about 2,300 um2 but
  raises the gate line to 3.8 pF, which slows the settling further. The area
  row will decide the share with the mirror array of step 4.
- The copy error of IX (up to 26 nA) comes mostly from the keep-alive copy
  Mka, which removes 1.3 % more than the sense current at ff_m25. The drain
  of My sits at 0.12 V there, at the edge of saturation, so 3 mV between the
  two cascoded drains moves the current by that much. At ss_125 the sense
  device itself has only 0.05 V across it. The sense node has too little
  headroom for a diode, a cascode and the sense device below 0.6 V.

DR-14 holds as fixed: with the set point taken from IOUT, the IX error of
copier_p at VDD 1.08 V (-28.7 nA worst) and 1.32 V (-24.3 nA worst) differs
from the error at 1.2 V at the same corner by 8 nA at most (ff_125), against
the 206 nA that a VDD/2 set point would cost.

Checks of the study's own measurements
======================================

tests/test_copier_measure.py holds the tests of the settling, loop-gain and
Monte Carlo code. The settling time of an NMOS diode with 2 pF, stepped from
1 uA to 1.1 uA and back at tt_27, was 168.7 ns rising against 169.3 ns from
tau ln(step / band) with gm from the same run, and 168.8 ns falling against
181.0 ns. Tian's combination is checked against an ngspice circuit with a
known return ratio to 1e-6.
