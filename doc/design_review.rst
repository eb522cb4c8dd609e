=============
Design review
=============

The plan of the folder8 folding amplifier was reviewed before design work
started. Each finding names a failing case, its severity, the fix (or the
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
     - planned: folder8 step bench, settle_rise and settle_fall at all
       corners, and the copier study at 125 C.
   * - DR-2
     - A keep-alive of 0.2 uA leaves the reference gm at zero input ten times
       below its full-scale value. The falling step then ends on a loop that
       is ten times slower (at least 370 ns with 6 uA at 125 C).
     - high
     - The keep-alive is raised to 1 uA (gm ratio 3.3). Its removal from IX
       and its balance in the scaler legs are included in the budgets.
     - planned: step bench, settle_fall at 125 C, and the loop phase margin
       at IIN = 0 and 8 uA in the copier study.
   * - DR-3
     - During a falling step the reference still sinks 8 uA. Node X drops to
       0 V within 1 ns and the amplifier pulls the gate line towards 0 V.
       Only the keep-alive recharges X, and 89 ns to 95 ns pass before
       small-signal settling begins.
     - high
     - A catch device sources current into X when X is more than 0.1 V below
       its set point.
     - planned: step bench, settle_fall, and a copier study run that plots
       V(X) on the falling edge.
   * - DR-4
     - When the comparator nodes rise to VDD, all 28 scaler units enter
       triode. After a full-scale step the IY sum is still 2.1 uA off at
       50 ns and takes 440 ns to 515 ns to return within 20 nA, whatever
       unit size is tried.
     - high
     - A PMOS clamp keeps each comparator node below VDD - 0.35 V, and the
       scaler legs stay in saturation. The fold units are steered and are not
       switched off.
     - planned: step bench, settle_rise and settle_fall, and a study run of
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
     - planned: the CI run of the folder layout issue, with its time given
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
     - planned: the centroid test of the mirror array and the prims row
       array_ratio_error.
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
     - planned: folds bench, fold_point_mc with 40 samples.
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

       planned: phase margin of the copier loop on the segmented netlist in
       the copier study.
   * - DR-11
     - With IREF = 0 the cascodes cut off the copies and the comparator nodes
       float, which leaves seven inverters near their trip point (about
       21 uA). IIN also forward-biases the drain of the keep-alive PMOS into
       the n-well.
     - low
     - A bias-good detector on the reference diode forces all Tk low and
       clamps X to VSS.
     - planned: an operating point with IREF = 0 in tests/cases.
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
     - planned: dc bench, transfer_error at all corners.

Second review of the plan
=========================

A second review of the plan found three more cases. They were found by
reading the plan only, and nothing was simulated for them. The severities are
our judgement. Each case is plausible on the numbers given and is held open
until the part it concerns exists. None of these parts is built yet.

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
       at 0.6 V. With the copy slope of 0.43 % per 10 mV, the 60 mV
       difference costs about 206 nA at 8 uA and 125 C, against the 30 nA
       transfer-error limit. A divider resistor that is 10 % off fails in
       the same way, and a fixed 0.6 V fails with the transimpedance stage,
       which holds IOUT at mid-supply.
     - high
     - The copier amplifier takes its set point from the IOUT pin through a
       small RC filter. X then follows the real drain voltage of the copy at
       any supply, resistor corner or load.
     - planned: the copy-error runs of the copier study at VDD 1.08 V and
       1.32 V, and the crossing runs outside CI. The copier is not built yet.
   * - DR-15
     - The isolation resistor (RC about 10 ns) does not keep the charge of
       the comparator line off the copier. The comparator line adds about
       2.8 pF behind an RC shorter than the slow time constant of the loop
       (29 ns), and the output stage has to move it too. Solving both nodes
       with the planned conductance gives about 72 ns. The approach from
       200 nA to 20 nA then takes about 165 ns against the 100 ns limit
       (about 120 ns with a 2 uA keep-alive).
     - high
     - The output stage and the keep-alive are sized for both lines together
       (4.5 pF) with a smaller resistor. About 19 uA and 2 uA appear to fit
       within the 70 uA supply limit. The supply and settling budgets are
       redone before layout.
     - planned: the falling step at 125 C in the copier study, with both
       gate lines. The copier is not built yet.
   * - DR-16
     - At VDD = 1.08 V no trip voltage of a plain inverter keeps fold 7
       within 50 nA. The copy matches only with its drain near 0.6 V. A plain
       inverter trips near VDD/2 (0.54 V), which shifts fold 7 by 72 nA to
       206 nA. Moving the trip point to 0.6 V fails on the clamp, because
       3.5 uA below 0.73 V costs at least 79 nA (158 nA at the input). A
       cascode on the copy needs 0.75 V, which is above the clamp. At 1.2 V
       there is room, and the locked corners can pass.
     - medium
     - Each comparator node is resolved by a differential stage referred to
       the set point of X. The same stage drives the clamp gate, and the
       clamp is then off at the trip point.
     - planned: the folder8 dc bench at VDD 1.08 V in the crossing runs, and
       the bench of the comparator cell. The comparator is not built yet.

Until the parts they concern are built and simulated, these three cases also
stand as ``miss:`` rows in signoff/pending. The rows are named
``miss:dr14_x_setpoint_supply``, ``miss:dr15_comparator_line_charge`` and
``miss:dr16_comparator_trip_low_supply``.
