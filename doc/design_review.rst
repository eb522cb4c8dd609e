=============
Design review
=============

The plan of the folder8 folding amplifier went through the three reviews that
its design review records, the first of them before design work started. Each
finding names a failing case, its severity, the fix (or the
reason why none is made) and the test or run that covers it. The "covered by"
column names the bench or run once it exists and the planned bench until then.

Review of the plan
==================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - DR-1
     - A single gate line loaded by nine 60 um2 copies carries 4.5 pF.
       Settling to 0.5 mV (20 nA of IX) takes t >= 4.3 * 2 * Cg / gm_out,
       which is 115 ns at 27 C and 154 ns at 125 C with a 6 uA amplifier. To
       reach 40 ns the output stage would need 23 uA to 30 uA, and the supply
       would rise to 74 uA to 80 uA.
     - high
     - The gate line is split. The main line holds only the reference and IX
       (about 2 pF), and the comparator copies are placed on a second line
       behind an isolation resistor with an RC of about 10 ns. The output
       stage idles at 11 uA and the comparator legs run at half scale.
     - Copier study (doc/copier_study.rst), step bench at fifteen corners
       with both gate lines: copier_p settles in 115.9 ns rising and
       166.9 ns falling at ss_125, copier_n in 230.5 ns and 244.6 ns at
       ff_125. Neither meets 100 ns yet.

       planned: folder8 step bench, settle_rise and settle_fall.
   * - DR-2
     - A keep-alive of 0.2 uA leaves the reference gm at zero input ten times
       below its full-scale value. The falling step then ends on a loop that
       is ten times slower (at least 370 ns with 6 uA at 125 C).
     - high
     - The keep-alive is raised to 1 uA (gm ratio 3.3). Its removal from IX
       and its balance in the scaler legs are included in the budgets.
     - Copier study: the keep-alive of copier_p is the sense current, 2.27
       to 2.40 uA at IIN = 0. The falling step at 125 C takes 166.9 ns
       (ss_125). The loop gain of copier_p has at least 58.4 degrees of
       phase margin at IIN = 0 and 53.9 degrees at 8 uA over the fifteen
       corners.

       planned: folder8 step bench, settle_fall at 125 C.
   * - DR-3
     - During a falling step the reference still sinks 8 uA. Node X drops to
       0 V within 1 ns and the amplifier pulls the gate line towards 0 V.
       Only the keep-alive recharges X, and 89 ns to 95 ns pass before
       small-signal settling begins.
     - high
     - A catch device sources current into X when X is more than 0.1 V below
       its set point.
     - Copier study, V(X) on the falling step at fifteen corners. In
       copier_n, where X falls, the catch holds X at 0.523 V or above and
       never more than 0.1 V below its final value. In copier_p the same
       case drives X up instead, to 0.99 to 1.06 V for 22 to 47 ns, and the
       common-gate sense device carries the excess.

       planned: folder8 step bench, settle_fall.
   * - DR-4
     - When the comparator nodes rise to VDD, all 28 scaler units enter
       triode. After a full-scale step the IY sum is still 2.1 uA off at
       50 ns and takes 440 ns to 515 ns to return within 20 nA, whatever
       unit size is tried.
     - high
     - A PMOS clamp keeps each comparator node below VDD - 0.35 V, and the
       scaler legs stay in saturation. The fold units are steered and are not
       switched off.
     - In the PMOS form the legs are NMOS and the clamp is an NMOS follower
       driven from the comparator's first stage, which holds the node just
       below the set point while the leg wins. The comparator bench
       (doc/comparator.rst) holds the node 37 mV to 261 mV below the set
       point at zero input in every case that ran. On the falling step the
       node dips to 0.050 V to 0.188 V before the clamp catches it, so the
       leg leaves saturation for a time. Open, listed as
       miss:comparator_node_dip.

       planned: folder8 step bench, settle_rise and settle_fall, and a run of
       the IY sum after a full-scale step.
   * - DR-5
     - Six benches at 15 corners, 40 Monte Carlo samples, the stretch output
       voltages, the prims and tia benches and the fault re-runs add up to
       160 to 235 runs. At 30 s a run this takes 55 to 59 minutes on 2 cores
       before any layout check starts.
     - high
     - The CI budget counts runs instead of seconds. The Monte Carlo uses a
       windowed folds bench, the ramp is merged into the triangle, prims and
       tia run at five corners, and a run takes at most 20 s (60 s for the
       triangle). A whole CI run is timed on 2 cores before the benches are
       frozen.
     - Measured in step 5 (doc/folder8.rst): ``signoff run
       signoff/folder8.toml`` with the dc and step benches takes 1,138 s on
       two cores, one dc run 22 s to 137 s and one step run 23 s to 36 s. A
       nominal folds sample (rising walk and bisection to 1 nA) takes 176 s
       at tt_27, so the folds bench is not in the configuration.

       planned: the CI run of the folder layout issue, with its time given
       in the closing note.
   * - DR-6
     - The fold point of a ramp lags by sqrt(2 * C * dV * S). With 20 fF and
       0.3 V, an 8 uA ramp over 100 us lags by 31 nA, and the 10 nA
       agreement with the DC sweep is lost.
     - medium
     - Within 150 nA of each nominal k * IF the triangle runs at 2 nA/us or
       slower.
     - planned: triangle bench, fold_agreement at all corners, and a test
       that compares one ramp rate with the formula.
   * - DR-7
     - At 8 uA and 125 C the 60 um2 copy needs about 0.5 V and its cascode
       another 0.15 V. With IOUT at 0.45 V, IX drops by 2 % (164 nA) at 27 C
       and by 7.9 % (630 nA) at 125 C. At 0.6 V a plain cascode left the
       binding transfer error without margin at ss and 125 C.
     - medium
     - IX has no cascode. Its drain is the IOUT pin, which the regulated
       node X matches within 5 mV. The 0.45 V stretch row is expected to
       remain a recorded miss unless a regulated cascode fits the budget.
     - planned: dc bench, transfer_error and the stretch row
       transfer_error_vout.
   * - DR-8
     - Eleven scaler devices (ISC1, ISC3, ISC5, ISC7 and IY1 to IY7) have an
       odd number of units. Only one odd device can hold the centre site, and
       the scaler then has no common centroid.
     - medium
     - The scaler is built from quarter units of IF/4. The reference has 32,
       leg k has 2k and each IY has 4.
     - tests/generators.test, mirror_array.centroid_scaler: every device of
       the scaler (reference 32, legs of 2k + 4, fold units of 4) has its
       centroid at the array centre within the 5 nm grid, and an odd count
       for two devices is rejected (mirror_array.odd_two_past). The prims row
       array_ratio_error on the extracted scaler cell.
   * - DR-9
     - The kit spreads width by 4 nm and length by 2 nm per instance, and
       this spread does not shrink with area. A 4/15 um copy shows 0.42 %
       (300 samples) instead of the 0.33 % that area scaling predicted, and
       sigma(fold 7) grows to 35 nA.
     - medium
     - Sizes are taken from the full coefficient set. The reference and IX
       are about 100 um2, the comparator copies half of that at half current,
       and the PMOS quarter units about 7 um2. The margin of 3.4 sigma is
       stated.
     - sizing/size.tcl sizes the copies and scaler units from the full
       coefficient set, segment by segment, and predicts 4.26 sigma at fold 7
       for copier_p. Its sigma agrees with 200-sample Monte Carlo runs within
       2.2 % (PMOS 2/6 um) and 9.5 % (NMOS 2/25 um), tests/sizing.test. The
       copier study's 200-sample Monte Carlo of the fold comparisons gives
       only 0.31 sigma at fold 7, because the keep-alive is not made of
       scaler units (doc/copier_study.rst). Open.

       planned: folds bench, fold_point_mc with 40 samples.
   * - DR-10
     - A copy with L = 15 um lies beyond the fitted range of the models
       (L up to 10 um). The quasi-static model hides a channel delay of about
       4.8 ns at 8 uA, which costs 25 to 45 degrees at the crossover of the
       loop.
     - medium
     - Channels longer than 10 um are drawn as series segments of at most
       10 um, and the phase margin is checked on that netlist.
     - Covered now by the device generator, which splits a channel longer
       than 10 um into equal series segments of at most 10 um. The generator
       test ``generators.segmented_length`` (tests/generators.test) extracts
       a 16 um device with Magic and checks for two 8 um devices in series.
       The large NMOS cascode mirror test cell nmirror_large (6/16 um mirror
       devices as two 8 um segments) passes lvs against a schematic that
       holds the segments.

       The copier study measures the loop gain on segmented netlists
       (copier_n copies in three 7.5 um segments): at least 66.0 degrees of
       phase margin at IIN = 8 uA and 80.5 degrees at IIN = 0.
   * - DR-11
     - With IREF = 0 the cascodes cut off the copies and the comparator nodes
       float, which leaves seven inverters near their trip point (about
       21 uA). IIN also forward-biases the drain of the keep-alive PMOS into
       the n-well.
     - low
     - A bias-good detector on the reference diode forces all Tk low and
       clamps X to VSS.
     - The detector is drawn in xschem/folder8.sch. The case
       tests/cases/folder8/iref_zero.sp (folder8_cases.iref_zero) holds the
       operating point with IREF = 0 and IIN = 8 uA at tt_27: every Tk low,
       the comparators' decision chains at the rails and no forward-biased
       junction. VDD still draws 111.7 uA there (doc/folder8.rst).
   * - DR-12
     - When a guard ring is deleted inside a block-level ring, a plain
       containment test still passes and the planted fault is not caught.
     - low
     - A ring counts only if its enclosed area holds no device of the other
       type.
     - Covered now by tools/guard_check.py, which applies this rule, and by
       its tests in tests/test_guard_check.py (guard_check.nmos_ring_deleted,
       guard_check.shared_outer_ring, guard_check.n_ring_holds_nmos and
       guard_check.pmos_ring_deleted). The [[fault]] guard_ring_deleted in
       signoff/prims.toml removes the substrate ring of the NMOS group of the
       nmirror_small test cell and must make ``make check-guard`` fail.
   * - DR-13
     - The static transfer-error budget (16 + 10 + 4 nA) met the 30 nA limit
       with nothing to spare, and a root sum square is not valid for
       systematic errors.
     - low
     - With the regulated drain match the IX error is 8 nA or less (a scan
       gave 4.4 nA over all corners), which brings the budget to 25 nA.
     - Copier study, IX copy error over 0.2 to 8 uA at fifteen corners:
       copier_p -26.0 to -5.4 nA at 0.6 V (14 of 15 corners ran), more than
       the 8 nA of the budget. Open.

       folder8 dc bench on the schematic in ``signoff run
       signoff/folder8.toml``: transfer error 5.2 nA to 26.2 nA at the
       fourteen corners at 1.2 V that give a value (doc/folder8.rst).

       planned: transfer_error on the extracted folder.

Second review of the plan
=========================

A second review read the plan without simulation and found three more cases,
and the plan was changed for each. The changed plan was then read once more
with ngspice runs (third review, below).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - DR-14
     - Node X has no 0.6 V reference that holds over the supply range. A
       VDD/2 divider gives 0.54 V at VDD = 1.08 V while the load holds IOUT
       at 0.6 V, and the 60 mV cost about 206 nA of copy error at 8 uA and
       125 C. A divider resistor 10 % off fails in the same way, and a fixed
       0.6 V fails beside the transimpedance stage, which holds IOUT at
       mid-supply.
     - high
     - The set point of X is the IOUT pin's voltage through an RC low-pass,
       so X follows the real drain voltage of IX at any supply or load.
     - Built in both copier forms (Rsp and Csp, and a slow loop that holds X
       at the set point). Copier study: the IX error of copier_p at
       VDD 1.08 V and 1.32 V is within 8 nA of its error at 1.2 V at every
       corner that ran (worst -28.7 nA at 1.08 V, ff_125).

       planned: crossing runs, and the dc bench at IOUT 0.45 V and 0.75 V.
   * - DR-15
     - The isolation resistor of the comparator line does not isolate. The
       line adds about 2.8 pF behind an RC shorter than the loop's slow time
       constant, so the output stage moves it as well, and the falling step
       needs about 165 ns against the 100 ns limit.
     - high
     - The output stage and the keep-alive are sized for the whole gate
       load. The series resistor only keeps kick-back off the reference. The
       third review showed the NMOS budget too tight, so the PMOS copier,
       with a lighter line, became the first candidate.
     - Copier study, both lines in the netlist (Rs, 3 kOhm, to the
       comparator line): copier_p, 2.34 pF in all, falls in 166.9 ns at
       ss_125, and copier_n, 12.1 pF, in 244.6 ns at ff_125. Open, listed
       as miss:dr15_comparator_line_charge.
   * - DR-16
     - At VDD = 1.08 V no trip voltage of a plain inverter keeps fold 7
       within 50 nA. The copy matches only with its drain at the set point,
       and an inverter trips near VDD/2. Moving the trip point up runs into
       the clamp, whose subthreshold current shifts fold 7 by at least
       158 nA in input terms.
     - medium
     - The first inverter trips at the set point (a replica-set local supply
       or a differential first stage referred to the set point), and the
       clamp is driven from the comparator so that it is off at the trip
       point.
     - Comparator bench (comparator_decision_error, doc/comparator.rst):
       a pair referred to the set point, folds 1 and 7, at VDD 1.08, 1.2 and
       1.32 V and set points 0.45, 0.6 and 0.75 V at five corners. The node
       current at which Tk switches stays within 2.7 nA (5.4 nA in input
       terms), and the clamp is off at the trip point by construction. At
       VDD 1.08 V with a 0.75 V set point the copy has no headroom at full
       scale at ff_125 and sf_125, listed as miss:comparator_headroom.

       planned: folder8 dc bench in the crossing runs.

Third review of the plan
========================

One more reading of the changed plan, with short ngspice runs on the kit's
models, found five cases. The fixes are in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - DR-17
     - On the falling step comparator 1 leaves deep triode (its copy
       demands 5 uA against a 1.5 uA leg) with only 0.5 uA of overdrive. An
       NMOS copy of 50 um2 with 30 fF on its node needed 96 ns to 132 ns to
       reach the set point after an ideal gate step. The line's fall to
       fold 1 comes first, so the falling step cannot meet 100 ns.
     - high
     - The comparator path is counted in series with the line, with the
       copy's own channel charge. The recovery scales with copy area per
       unit of current, which favours the PMOS copier.
     - Comparator recovery bench with the copy's own channel charge, the
       comparator line driven through the copier's series resistor: fold 1
       decides 74.2 ns to 85.1 ns after the falling edge, of which 51 ns to
       57 ns is the node's fall to the set point. The copier study's step
       bench puts the line's fall to fold 1 at 21.2 ns (ss_125). The budget
       of 68 ns is missed, listed as miss:comparator_recovery.

       planned: folder8 step bench, settle_fall, with V(node 1).
   * - DR-18
     - The scaler's diode sits at VDD - Vsg while the legs and the fold units
       work at 0.6 V. With units of 1/7 um this moves fold 7 by 28 nA at
       ff, 125 C and 1.2 V, and 44 nA at 1.32 V.
     - high
     - A slow loop holds the scaler reference drain at the set point of X.
     - The array bench (prims row array_ratio_error) holds the scaler
       reference drain and every output at 0.6 V, the reference through an
       ideal loop on the gate line. The copier study's Monte Carlo bench does
       the same.

       The slow loop is drawn in xschem/folder8.sch. The folder8 dc bench
       on the schematic puts the folds 1,021 nA to 1,022 nA apart at tt_27,
       ss_m25 and ff_125 (doc/folder8.rst), and fold 7 89.5 nA high at
       tt_27, as the copier's keep-alive offset predicts. The reference
       drain's own share is not separated yet.

       planned: the crossing runs.
   * - DR-19
     - Fold k compares (k + 2) uA in input terms, so folds 5 to 7 sat at 3.8
       to 3.0 sigma, and about one fixed seed in eight would fail the
       40-sample row.
     - high
     - Each copy and leg is sized for at least 4 sigma at (k + 2) uA divided
       by its scale, and every fold's margin is stated.
     - sizing/size.tcl predicts 4.26 to 8.38 sigma for copier_p and 4.01 to
       7.86 sigma for copier_n. The copier study's Monte Carlo gives 0.31 to
       1.14 sigma for copier_p, because of the keep-alive spread. Open.
   * - DR-20
     - A differential first stage whose low level is its tail node leaves
       seven first inverters conducting 5 uA to 7 uA each while the nodes
       sit on their clamps, so the supply row fails at ff and 125 C.
     - high
     - The first inverter sees a full swing, and the supply is taken at zero
       input as well as at full scale with every comparator's current
       counted.
     - Copier study, supply at IIN = 0 and 8 uA at fifteen corners with the
       comparator branches counted at 21 uA and the unbuilt parts at the
       plan's budget: copier_p 54.8 uA and 62.8 uA at worst (70 uA limit).

       Comparator bench: a second stage aligned with the first stage's
       mirror gives the first inverter a full swing. The stage current of
       one comparator is 0.25 uA to 0.83 uA in either decided state
       (0.5 uA row) and at most 2.95 uA over the decision sweeps (1.5 uA
       row), both open as miss:comparator_supply and
       miss:comparator_supply_trip.

       folder8 dc bench (benches/folder8_dc.sp) on the schematic, largest
       VDD current over the whole sweep: 60.2 uA to 66.5 uA (ff_27) at the
       fourteen corners at 1.2 V that give a value, in ``signoff run
       signoff/folder8.toml`` (doc/folder8.rst).
   * - DR-21
     - The DC fold point from 10 nA steps is known only within 5 nA, and the
       ramp lags by sqrt(4 * C * dV * S) in input terms because the copies
       run at half scale. The two add past the 10 nA agreement limit.
     - medium
     - The dc bench refines each fold point in 1 nA steps, and the triangle
       runs at 0.25 nA/us within 60 nA of each nominal fold point.
     - The folder8 dc bench takes 1 nA steps from 15 nA below to 5 nA
       above the 10 nA step at which each Tk rose, on a second rising pass
       (doc/folder8.rst).

       planned: the triangle bench, and a test that compares the lag at one
       ramp rate with the formula.

Fourth review of the plan
=========================

The fourth review revised the plan on the copier study, the comparator cell and
the scaler test cell. None of its findings is covered by a run yet, and each
names the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix (or reason for none)
     - covered by
   * - DR-22
     - The seven leg drains swing with their comparator nodes and kick the
       scaler's gate line. A step of every leg drain from 0.35 V to 1.2 V
       leaves the IY sum 147 nA to 167 nA off 100 ns later, against a 20 nA
       band.
     - high
     - The legs get a line of their own behind a series resistor, or a
       cascode each with the reference drain at the same level.
     - planned: the IY-sum figure of the folder8 step bench (step 7). The
       step bench of step 5 gives settle_rise_ns and settle_fall_ns only.
   * - DR-23
     - With IREF stepped on and the scaler gate at 0 V, the IY sum needs
       4.5 us to 7.1 us to come within 20 nA, against a 2 us power-up.
     - medium
     - A start-up boost on the scaler line, released by the bias-good
       detector.
     - planned: a power-up case in tests/cases (step 7).
   * - DR-24
     - Fold 7's sigma is 8.6 % higher at -25 C than at 27 C, so with 20 nA
       of nominal error one corner's 40 samples fail with a probability of
       6 % to 10 %.
     - medium
     - Copies and legs are sized for 4 sigma at the worst corner, and the
       nominal fold error is held within 10 nA at every corner.
     - planned: the folds bench in a folder8 configuration at every corner
       (step 7). The dc bench of step 5 shows nominal fold errors of 66.5 nA
       to 201.5 nA (doc/folder8.rst).
   * - DR-25
     - The CI budget summed to 71 core minutes for folder8 alone, with a
       364-point folds sweep.
     - medium
     - One folds bench of at most 15 points a fold, dc and step runs of at
       most 10 s, and the whole CI run timed on two cores.
     - Step 5 measured the runs (doc/folder8.rst): 22 s to 137 s for a dc
       run and 176 s for a nominal folds sample at tt_27, where each step
       down across a fold falls back to source stepping, so the budget is
       not met. CI runs
       signoff/folder8.toml with the dc and step benches only.
   * - DR-26
     - 152 quarter units at 35 % utilisation need about 21,000 um2 with the
       unit that the present copy needs, against 20,000 um2.
     - medium
     - The utilisation floor follows the unit, and step 6 measures what the
       dense style reaches.
     - planned: step 6's area table, and core_area on the folder layout.
