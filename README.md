# kurfold

kurfold is a Tcl library of parameterised analog layout primitives for the low-voltage devices of IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos, 1.2 V). The primitives are Magic procs that paint diffusion, poly, contacts and metal on the kit's technology file. Each takes its parameters as a dict, checks them before drawing, and returns the position and layer of its pins.

The library is proved by `folder8`, an 8-fold current-mode sawtooth folding amplifier (1 uA folds, 8 uA full scale) that is to be laid out whole and signed off after extraction at fifteen corners and in a 40-sample Monte Carlo. The folder is drawn as a schematic, and signoff/folder8.toml holds it to the specification with its dc and step benches (doc/folder8.rst). Its layout, encoder, the transimpedance stage and the IP views are not built yet. signoff/pending lists every part that is still open.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the kit's ihp-sg13g2 technology file | drawing every layout (`make`), extraction in the generator tests |
| netgen | LVS inside `signoff` |
| ngspice 45, with `PDK=ihp-sg13g2` and the kit's .spiceinit | benches and the project's own tests |
| KLayout, with the klayout Python module under `$PYTHON_EXE` | the kit's DRC deck inside `signoff`, and tools/guard_check.py |
| xschem | the copier and comparator schematics (xschem/), netlisted with the kit's xschemrc by `make netlists` |
| tclsh 8.6 with tcllib | the sizing script (`make sizes`) and its tests |
| `signoff` | sign-off of every configuration in signoff/ |

`signoff` is the project's sign-off command. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. Every tool above is installed on the build machine, and none was replaced by another.

## Set-up

    make          # builds every layout and netlist from source and runs sign-off on them
    make netlists # netlists the xschem schematics into build/xschem and checks their sizes
    make sizes    # runs the sizing script again and rewrites sizing/sizes.tcl (about 100 s)
    make test     # everything CI runs: the project's tests, the guard-ring check and sign-off

CI runs `bash .ci/run`, which checks the tools, calls `make test`, prints signoff/pending and ends with the count of the project's own tests. GDS files are built into build/ and never committed.

## Primitives

| proc | draws |
|---|---|
| `kurfold::device` | one row of fingers of one type with shared diffusion, a contact column between fingers, a gate strap, a source bus on Metal1 and a drain bus on Metal2; channels longer than 10 um become equal series segments on the grid, at most 16 |
| `kurfold::guard_ring` | a closed p+ substrate ring, or an n+ tie ring in its own n-well, around a given box, with tie straps across the hole where asked |
| `kurfold::cascode_mirror` | a regulated cascode mirror: the reference and N outputs, each with its mirror device, cascode and regulation amplifier, and the bias tap and bias device of the amplifiers' loads, with tie straps between rows wherever active would be more than 20 um from a tie |

The mirror array, the differential pair and the transmission gate are not built yet. The design rules that the generators use are held once in lib/rules.tcl, each beside its name in the kit's layout rules. doc/cascode_mirror.rst explains why the cascode mirror is regulated.

## Test cells

The `prims` configuration (signoff/prims.toml) signs off the test cells at five corners.

| cell | contents |
|---|---|
| nmirror_large | NMOS cascode mirror 1:1:1, mirror devices 6/16 um drawn as two 8 um segments, in a p+ ring |
| nmirror_small | NMOS cascode mirror 1:1:1, mirror devices 2/6 um, in a p+ ring |
| pmirror | PMOS cascode mirror 1:1:1, mirror devices 10/10 um, in an n-well ring |
| device_limits | the device and ring generators at their smallest drawable sizes, and a channel just past one segment |
| pmirror_wide | PMOS cascode mirror 1:4:3:1, mirror fingers 6.735/9.2 um, rows up to 80 um wide |
| pmirror_long | PMOS cascode mirror 1:3:3:2, mirror fingers 6.53/12.09 um in two segments |
| nmirror_tall | NMOS cascode mirror 1:3:2:2, mirror fingers 5.2/8 um |
| nmirror_array | NMOS mirror array 4:2:6 of 1/2 um units in two rows, under cascodes |
| scaler | the folder's NMOS scaler, 152 quarter units in 8 rows of 19, the 8 keep-alive units K included |
| draw_a02, draw_a06, draw_a07, draw_a13 | mirror arrays of a random draw of the generator |
| draw_c01, draw_c05 | cascode mirrors of the same draw |

Every cell but device_limits holds one primitive, whose parameters are listed in cells/primitives.tcl. Its layout is drawn from that entry by cells/NAME.tcl, and its schematic in schematics/ is written from the same entry by schematics/write.tcl (`make schematics`, and `make sizes` for the scaler), through the netlist procs of lib/netlist.tcl, which share only the parameter checks and the array placement with the drawing code. device_limits has a schematic written by hand. Every cell is extracted with wire resistance and capacitance (`parasitics = "rc"`). The rings and tie straps carry single contact cuts at most 2 um apart, because Magic's resistance extraction of continuous cut rows took minutes a cell (draw_a02 6 minutes; draw_a13 and the scaler had not finished after 11 minutes). nmirror_tall, pmirror_wide and pmirror_long are parameter sets of a random draw that left active more than 20 um from its ties before the generator placed tie straps. They are held by drc, lvs, pex and the guard-ring check, and no bench measures them. The mirror bench (benches/mirror.sp) prints `copy_error_pct`, the largest copy error of every output of the first three cells at 1 uA and 8 uA with the outputs held at 0.6 V. In `signoff run signoff/prims.toml` the worst copy error of the extracted cells is 0.101 % at ff_125 against the 0.2 % limit, and drc, lvs and pex pass on all fifteen laid-out cells (runs of those checks alone on this tree, doc/primitives.rst).

tools/guard_check.py checks that every NMOS gate lies inside a closed p+ ring that holds no n-well and every PMOS gate inside a closed n-well tie ring that holds no NMOS gate. It also checks that every point of every device's active area lies within 20 um of a tie of its ring (LU.a, LU.b), which the kit's LU.b check does not do for an active shape that reaches the tie region only in part. `make check-guard` runs it on every built cell.

## Sizing and the copier

sizing/size.tcl sizes the copy unit of the folder's current copier and the scaler's quarter unit from ngspice operating points on the kit's models at the fifteen corners, with the mismatch of each device taken from the kit's coefficients. It writes one generated table, sizing/sizes.tcl, with a short report in sizing/report.txt. The schematics read the table through lib/sizes.tcl (`tcleval` attributes), and the layout generators will read it the same way. tools/netlist_check.py checks every netlist that `make netlists` writes against the table, because xschem leaves a default size in place when an attribute cannot be evaluated.

The copier is drawn in two forms, xschem/copier_p.sch (PMOS copies, the chosen form) and xschem/copier_n.sch (NMOS copies). Both schematics are generated by xschem/draw_copier.tcl from one device list, with every device connected by net labels, so that the two forms hold the same circuit with types and rails swapped. `make sizes` draws them again, because their segment counts follow the sizing table. study/copier/study.py runs the copier study's benches on both forms and on a passive diode copier of the same device areas: steps at fifteen corners, loop gain by Tian's method, supply, copy error over IOUT and VDD, and a 200-sample Monte Carlo of the fold comparisons. The study runs outside CI (about 13 minutes on 7 cores). doc/copier_study.rst gives its figures and the choice of copier_p. Neither form meets the settling, transfer-error or fold-point Monte Carlo rows yet, and signoff/pending lists each with its figure.

xschem/folder8.sch is the whole folding amplifier, drawn by xschem/draw_folder8.tcl from the copier's device list, the comparator_stage cell and the sizing table (each scaler leg has its own size key, copier_p.leg.k). Its benches are benches/folder8_dc.sp, folder8_folds.sp and folder8_step.sp, and benches/folder8_measure.py turns their data into the figures of the folder8 rows. The step bench and the transient case of tests/cases/folder8 start from the node voltages that tools/nodesets.tcl writes (`make bench-inputs`). signoff/folder8.toml signs off the schematic with the dc and step benches at fifteen corners (about 19 minutes on two cores). The folds bench is not in it, because its steps back across a fold fall back to source stepping and a sample takes about three minutes (tests/test_folder8_folds.py runs it once at tt_27 against the dc sweep), and every folder8 row stays on the pending list with the figures of doc/folder8.rst.

lib/mirror_array.tcl draws a ratioed mirror of equal units in a common-centroid grid with dummies, optional cascodes and a guard ring (nmirror_array is a small cascoded example), and the scaler cell uses it for the folder's scaler (reference 32, legs of 2k + 4, fold units of 4 and the 8 keep-alive units K, in quarter units), with its unit map committed as cells/scaler.map and its schematic written by schematics/write.tcl. The array bench (benches/array.sp) holds the scaler's ratios to the array_ratio_error row on the extracted cell, and study/scaler/rails.py computes, outside CI, what the source rails' resistance adds, as a check of the extraction. doc/primitives.rst describes the generator.

The comparator of one fold is xschem/comparator.sch, drawn by xschem/draw_comparator.tcl with the copy and leg sizes of copier_p: the node with its copy and scaler leg k, a pair referred to the set point, a second stage that gives the inverter chain a full swing, and a clamp driven from the first stage. The same script draws xschem/comparator_stage.sch, the comparator without its copy and leg, from the same list of stage devices. The comparator is a schematic-only cell of signoff/prims.toml, with three benches (benches/comparator.sp, comparator_recovery.sp and comparator_mc.sp) whose data benches/comparator_measure.py turns into the rows comparator_decision_error, comparator_supply, comparator_supply_trip, comparator_recovery and comparator_offset_mc. study/comparator/loop.py measures the phase margin of the comparator's clamp loop outside CI. doc/comparator.rst gives the circuit and the figures. The decision error is met on the schematic; the recovery, supply and Monte Carlo rows are not, and signoff/pending lists each with its figure.

## Documents and study

doc/primitives.rst gives the parameters and pins of every primitive, doc/area.rst the area budget beside the drawn areas, doc/cascode_mirror.rst the circuit of the regulated cascode mirror and the study that chose it, doc/copier_study.rst the copier study, and doc/design_review.rst the findings of the plan's reviews with the test or run that covers each. The study's sweeps are in study/cascode_mirror/sweep.py and run outside CI, except its own check.

## Tests

`bash tests/run` runs the generator tests (tcltest inside Magic), the guard-check tests, the mirror bench's own tests, the cascode study script's check, the sizing script's tests with a comparison of the committed table against a fresh run, the copier study's measurement tests, the netlist check's tests, the schematic generators' checks, the array bench's tests on ideal stand-ins, the comparator loop study's netlist edit, the scaler rail study's network solver, the comparator measurement's tests (one of them runs ngspice on an ideal deck to compare the recovery figure with charge over current), the nodeset writer's tests, the folder8 measurement's tests and the folder8 cases of tests/cases/folder8 (an operating point without IREF and a load that opens and returns, both run with ngspice on the schematic), and ends with `N passed, N failed`. A failing case that is listed as a `miss:` row in signoff/pending is counted but does not fail the run.
