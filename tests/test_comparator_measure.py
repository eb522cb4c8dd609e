#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "comparator_measure.py"
CASES = ROOT / "tests" / "cases" / "comparator"
sys.path.insert(0, str(ROOT / "benches"))
sys.dont_write_bytecode = True

import comparator_measure as measure  # noqa: E402
import line_result  # noqa: E402
from comparator_measure import MeasureError  # noqa: E402

STEP = 0.1e-9
FIGURE = re.compile(r"^[a-z0-9_]+ = \S+$")


# INPUT FILES
def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_force(folder, fold, copy, leg):
    write_table(Path(folder) / f"force_f{fold}.txt", ["vdd", "v(vdd)", f"i(vddc{fold})", f"i(vssl{fold})", f"v(n{fold})"],
                [[1.2, 1.2, copy, leg, 0.6]])


def sweep_rows(direction, switch, count=30, vdd=1.2, step=STEP, outputs=None, supply=1e-6):
    """Rows of i-sweep, v(vdd), v(tK), i(vddsK), i(vddcK), i(vsslK), v(nK); Tk switches at row index switch."""
    sign = 1 if direction == "rise" else -1
    start = -sign * 1.5e-9
    rows = []
    for k in range(count):
        on = k >= switch
        output = (vdd if on else 0.0) if direction == "rise" else (0.0 if on else vdd)
        if outputs and k in outputs:
            output = outputs[k]
        rows.append([start + sign * k * step, vdd, output, supply, 1.5e-6, 1.5e-6, 0.6])
    return rows


def write_sweep(folder, fold, direction, rows):
    header = ["i-sweep", "v(vdd)", f"v(t{fold})", f"i(vdds{fold})", f"i(vddc{fold})", f"i(vssl{fold})", f"v(n{fold})"]
    write_table(Path(folder) / f"sweep_f{fold}_{direction}.txt", header, rows)


def write_state(folder, name, outputs, currents=None, vdd=1.2):
    header, row = ["vdd", "v(vdd)"], [vdd, vdd]
    for fold in (1, 7):
        supply, copy, leg = (currents or {}).get(fold, (1e-6, 1.5e-6, 1.5e-6))
        header += [f"i(vdds{fold})", f"i(vddc{fold})", f"i(vssl{fold})", f"v(t{fold})", f"v(n{fold})"]
        row += [supply, copy, leg, outputs[fold], 0.6]
    write_table(Path(folder) / f"state_{name}.txt", header, [row])


def write_decision(folder):
    write_force(folder, 1, 1.5e-6, 1.5003e-6)
    write_force(folder, 7, 4.5e-6, 4.49975e-6)
    for fold in (1, 7):
        write_sweep(folder, fold, "rise", sweep_rows("rise", 12))
        write_sweep(folder, fold, "fall", sweep_rows("fall", 16))
    write_state(folder, "zero", {1: 0.0, 7: 0.0})
    write_state(folder, "full", {1: 1.2, 7: 1.2})


def recovery_rows(t1=None, t7=None, vdd=1.2, stop=300e-9, step=1e-9, control=None, n1=None, n7=None):
    """Rows of time, v(vdd), v(s), v(t1), v(t7), v(n1), v(n7); v(s) rises at 50 ns, falls at 150 ns, 1 ns edges."""
    rows = []
    for k in range(round(stop / step) + 1):
        time = k * step
        s = min(max(time - 50e-9, 0.0), 1e-9) / 1e-9 - min(max(time - 150e-9, 0.0), 1e-9) / 1e-9
        if control:
            s = control(time)
        one = t1(time) if t1 else (vdd if time < 80e-9 else 0.0)
        seven = t7(time) if t7 else (0.0 if time < 170e-9 else vdd)
        rows.append([time, vdd, s, one, seven, n1(time) if n1 else 0.58, n7(time) if n7 else 0.57])
    return rows


def write_recovery(folder, rows, header=("time", "v(vdd)", "v(s)", "v(t1)", "v(t7)", "v(n1)", "v(n7)")):
    write_table(Path(folder) / "recovery.txt", list(header), rows)


def ramp(time, begin, end, low, high):
    """Linear from low at begin to high at end, flat outside."""
    share = min(max((time - begin) / (end - begin), 0.0), 1.0)
    return low + share * (high - low)


class ComparatorMeasure(unittest.TestCase):
    note = None

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="comparator_measure."))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def run_script(self, mode, *extra, env=None):
        command = [sys.executable, str(SCRIPT), mode, "--dir", str(self.folder), *extra]
        environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", **(env or {}))
        return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)

    def figures(self, mode):
        result = self.run_script(mode)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertTrue(lines and all(FIGURE.match(line) for line in lines), result.stdout)
        found = {}
        for line in lines:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
        return found

    def assert_fails(self, mode, pattern):
        result = self.run_script(mode)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertRegex(result.stderr, pattern)

    def error(self, fold, direction):
        return measure.sweep(self.folder, fold, direction, 0.0)[0]

    # SWEEPS
    def test_decision_figures(self):
        write_decision(self.folder)
        figures = self.figures("decision")
        # D0 is -0.3 nA for f1 and +0.25 nA for f7, the rise switches at -0.3 nA and the fall at -0.1 nA
        expected = {"f1_rise": -0.6, "f1_fall": -0.4, "f7_rise": -0.05, "f7_fall": 0.15}
        for key, value in expected.items():
            self.assertAlmostEqual(figures[f"decision_error_{key}_na"][0], value, delta=1e-5)
        self.assertEqual(len(figures["decision_error_na"]), 4)
        for got, value in zip(figures["decision_error_na"], expected.values()):
            self.assertAlmostEqual(got, abs(value), delta=1e-5)
        self.assertEqual([len(figures[name]) for name in ("supply_ua", "supply_trip_ua")], [4, 2])
        self.assertEqual(sum(len(values) for values in figures.values()), 20)

    def test_switch_rise(self):
        write_sweep(self.folder, 1, "rise", sweep_rows("rise", 7))
        self.assertAlmostEqual(measure.sweep(self.folder, 1, "rise", 2e-9)[0], 2e-9 - 1.5e-9 + 7 * STEP, delta=1e-15)

    def test_switch_fall(self):
        write_sweep(self.folder, 7, "fall", sweep_rows("fall", 22))
        self.assertAlmostEqual(measure.sweep(self.folder, 7, "fall", -1e-9)[0], -1e-9 + 1.5e-9 - 22 * STEP, delta=1e-15)

    def test_switch_last_row(self):
        write_sweep(self.folder, 1, "rise", sweep_rows("rise", 29, count=30))
        self.assertAlmostEqual(self.error(1, "rise"), -1.5e-9 + 29 * STEP, delta=1e-15)

    def test_never_switches(self):
        write_sweep(self.folder, 1, "rise", sweep_rows("rise", 30, count=30))
        with self.assertRaisesRegex(MeasureError, "undecided, v\\(t1\\) never passes"):
            self.error(1, "rise")

    def test_switches_back(self):
        write_sweep(self.folder, 7, "rise", sweep_rows("rise", 10, outputs={20: 0.0}))
        write_sweep(self.folder, 7, "fall", sweep_rows("fall", 10, outputs={29: 1.2}))
        with self.assertRaisesRegex(MeasureError, "switches at row 11 and back at row 21"):
            self.error(7, "rise")
        with self.assertRaisesRegex(MeasureError, "switches at row 11 and back at row 30"):
            self.error(7, "fall")

    def test_threshold_one_millivolt(self):
        # VDD of 1.1 V in the file, so the threshold is 0.55 V
        cases = (("rise", 0.551, 10), ("rise", 0.549, 11), ("fall", 0.549, 10), ("fall", 0.551, 11))
        for direction, output, row in cases:
            write_sweep(self.folder, 1, direction, sweep_rows(direction, 11, vdd=1.1, outputs={10: output}))
            sign = 1 if direction == "rise" else -1
            self.assertAlmostEqual(self.error(1, direction), sign * (-1.5e-9 + row * STEP), delta=1e-15,
                                   msg=f"{direction} with {output} V at row 10")

    def test_step_limits(self):
        for direction in ("rise", "fall"):
            write_sweep(self.folder, 1, direction, sweep_rows(direction, 5, step=1.009 * STEP))
            self.error(1, direction)
            for step in (1.011 * STEP, 0.989 * STEP, 2 * STEP, -STEP):
                write_sweep(self.folder, 1, direction, sweep_rows(direction, 5, step=step))
                with self.assertRaisesRegex(MeasureError, "row 2 steps by"):
                    self.error(1, direction)

    def test_wrong_start(self):
        write_sweep(self.folder, 7, "rise", sweep_rows("rise", 0))
        write_sweep(self.folder, 7, "fall", sweep_rows("fall", 0))
        with self.assertRaisesRegex(MeasureError, "starts with v\\(t7\\) = 1.2 V, expected below"):
            self.error(7, "rise")
        with self.assertRaisesRegex(MeasureError, "starts with v\\(t7\\) = 0 V, expected above"):
            self.error(7, "fall")

    # SUPPLY
    def test_stage_current_formula(self):
        write_decision(self.folder)
        write_state(self.folder, "zero", {1: 0.0, 7: 0.0}, {1: (3e-6, 1.2e-6, 2e-6), 7: (5e-6, 4.5e-6, 4.1e-6)})
        figures = self.figures("decision")
        # stage = supply - (leg - copy), Itest being 0 in a state file
        self.assertAlmostEqual(figures["supply_f1_zero_ua"][0], 3 - (2 - 1.2), delta=1e-5)
        self.assertAlmostEqual(figures["supply_f7_zero_ua"][0], 5 - (4.1 - 4.5), delta=1e-5)
        self.assertEqual(figures["supply_ua"][0], figures["supply_f1_zero_ua"][0])
        self.assertEqual(figures["supply_ua"][2], figures["supply_f7_zero_ua"][0])

        rows = sweep_rows("rise", 12)
        rows[4][3:6] = [3e-6, 0.7e-6, 1.9e-6]
        write_sweep(self.folder, 1, "rise", rows)
        test = rows[4][0]
        self.assertAlmostEqual(max(measure.sweep(self.folder, 1, "rise", 0.0)[1]), 3e-6 - (1.9e-6 - 0.7e-6 - test),
                               delta=1e-15)

    def test_supply_trip_largest(self):
        for first, second in ((3e-6, 4e-6), (4e-6, 3e-6)):
            write_decision(self.folder)
            rise, fall = sweep_rows("rise", 12), sweep_rows("fall", 16)
            rise[20][3], fall[5][3] = first, second
            write_sweep(self.folder, 1, "rise", rise)
            write_sweep(self.folder, 1, "fall", fall)
            rise, fall = sweep_rows("rise", 12), sweep_rows("fall", 16)
            rise[3][3], fall[25][3] = second, first
            write_sweep(self.folder, 7, "rise", rise)
            write_sweep(self.folder, 7, "fall", fall)
            figures = self.figures("decision")
            # the copy and leg are equal, so only Itest, at most 1.5 nA, adds to the supply
            for fold in (1, 7):
                self.assertAlmostEqual(figures[f"supply_trip_f{fold}_ua"][0], 4, delta=2e-3)
            self.assertEqual(figures["supply_trip_ua"], [figures["supply_trip_f1_ua"][0], figures["supply_trip_f7_ua"][0]])

    def test_state_wrong(self):
        cases = (("zero", {1: 0.0, 7: 1.2}, "v\\(t7\\) = 1.2 V, expected below"),
                 ("zero", {1: 0.6, 7: 0.0}, "v\\(t1\\) = 0.6 V, expected below"),
                 ("full", {1: 0.0, 7: 1.2}, "v\\(t1\\) = 0 V, expected above"),
                 ("full", {1: 1.2, 7: 0.6}, "v\\(t7\\) = 0.6 V, expected above"))
        for name, outputs, pattern in cases:
            write_decision(self.folder)
            write_state(self.folder, name, outputs)
            self.assert_fails("decision", f"state_{name}.txt has {pattern}")

        write_decision(self.folder)
        write_state(self.folder, "zero", {1: 0.55, 7: 0.0}, vdd=1.0)
        self.assert_fails("decision", "state_zero.txt has v\\(t1\\) = 0.55 V, expected below VDD/2 = 0.5 V")
        write_state(self.folder, "zero", {1: 0.45, 7: 0.0}, vdd=1.0)
        self.assertEqual(len(self.figures("decision")["supply_ua"]), 4)

    def test_op_dummy_column(self):
        # the first column of an op file is the plot's dummy scale, whatever its name
        header = ["i(vddc1)", "v(vdd)", "i(vddc1)", "i(vssl1)", "v(n1)"]
        write_table(self.folder / "force_f1.txt", header, [[9e-6, 1.2, 1.5e-6, 1.4e-6, 0.6]])
        self.assertAlmostEqual(measure.offset_current(self.folder, 1), 0.1e-6, delta=1e-15)

    def test_mc_offset(self):
        write_force(self.folder, 7, 2.25e-6, 2.2502e-6)
        write_sweep(self.folder, 7, "rise", sweep_rows("rise", 21))
        write_sweep(self.folder, 7, "fall", sweep_rows("fall", 6))
        figures = self.figures("mc")
        # D0 = -0.2 nA, switching at +0.6 nA rising and +0.9 nA falling
        self.assertAlmostEqual(figures["decision_error_f7_rise_na"][0], 0.4, delta=1e-5)
        self.assertAlmostEqual(figures["decision_error_f7_fall_na"][0], 0.7, delta=1e-5)
        self.assertAlmostEqual(figures["offset_na"][0], 1.1, delta=1e-5)
        self.assertEqual(len(figures), 3)

    # RECOVERY
    def test_recovery_interpolation(self):
        # Samples every 1 ns. v(s) ramps between 0 and 1.6 in 2 ns, so it passes 0.5 at 50.625 ns and
        # 151.375 ns. T1 falls linearly from 1.2 V at 61 ns to 0.2 V at 65 ns and T7 rises from 0 at 170 ns
        # to 1 V at 174 ns, so with VDD = 1.2 V they pass 0.6 V at 63.4 ns and 172.4 ns, and with
        # VDD = 1 V they pass 0.5 V at 63.8 ns and 172 ns.
        def control(t):
            return ramp(t, 50e-9, 52e-9, 0.0, 1.6) - ramp(t, 150e-9, 152e-9, 0.0, 1.6)

        for vdd, fall, rise in ((1.2, 63.4 - 50.625, 172.4 - 151.375), (1.0, 63.8 - 50.625, 172 - 151.375)):
            rows = recovery_rows(t1=lambda t: ramp(t, 61e-9, 65e-9, 1.2, 0.2),
                                 t7=lambda t: ramp(t, 170e-9, 174e-9, 0.0, 1.0), vdd=vdd, control=control)
            write_recovery(self.folder, rows)
            figures = self.figures("recovery")
            self.assertAlmostEqual(figures["recovery_fall_ns"][0], fall, delta=1e-5)
            self.assertAlmostEqual(figures["recovery_rise_ns"][0], rise, delta=1e-5)
            self.assertEqual(figures["recovery_ns"], [figures["recovery_fall_ns"][0], figures["recovery_rise_ns"][0]])

    def test_recovery_extra_columns(self):
        # T1 passes VDD/2 at 79.5 ns and T7 at 169.5 ns
        rows = [[row[0], 0.3, row[4], row[2], row[1], row[3], 0.5, row[6]] for row in recovery_rows()]
        write_recovery(self.folder, rows, ("time", "v(n1)", "v(t7)", "v(s)", "v(vdd)", "v(t1)", "v(x)", "v(n7)"))
        figures = self.figures("recovery")
        self.assertAlmostEqual(figures["recovery_fall_ns"][0], 29, delta=1e-5)
        self.assertAlmostEqual(figures["recovery_rise_ns"][0], 19, delta=1e-5)

    def test_recovery_node_lowest(self):
        # dips of 0.2 V and 0.3 V while the input is at zero, in both orders; the dip of
        # fold 7 before the first edge lies outside the window and does not count
        def dip(depth, at):
            return lambda t: 0.6 - depth * max(0.0, 1 - abs(t - at) / 5e-9)

        for first, second in ((0.2, 0.3), (0.3, 0.2)):
            write_recovery(self.folder, recovery_rows(n1=dip(first, 90e-9),
                                                      n7=lambda t: dip(second, 120e-9)(t) + dip(0.5, 20e-9)(t) - 0.6))
            figures = self.figures("recovery")
            self.assertAlmostEqual(figures["node_lowest_f1_v"][0], 0.6 - first, delta=1e-9)
            self.assertAlmostEqual(figures["node_lowest_f7_v"][0], 0.6 - second, delta=1e-9)

    def test_recovery_t1_late(self):
        write_recovery(self.folder, recovery_rows(t1=lambda t: 1.2 if t < 160e-9 else 0.0))
        self.assert_fails("recovery", "undecided, v\\(t1\\) falling does not pass VDD/2")

    def test_recovery_t1_returns(self):
        write_recovery(self.folder, recovery_rows(t1=lambda t: 0.0 if 80e-9 <= t < 120e-9 else 1.2))
        self.assert_fails("recovery", "v\\(t1\\) falling passes VDD/2 and returns by 1.2e-07 s")

        # back above 0.6 V at 150.3 ns, between the last sample and the edge at 150.5 ns
        write_recovery(self.folder, recovery_rows(t1=lambda t: 1.2 if t < 80e-9 else 0.0 if t < 150.5e-9 else 2.0))
        self.assert_fails("recovery", "v\\(t1\\) falling passes VDD/2 and returns by 1.505e-07 s")

    def test_recovery_t7_falls_back(self):
        write_recovery(self.folder, recovery_rows(t7=lambda t: 1.2 if 170e-9 <= t < 250e-9 else 0.0))
        self.assert_fails("recovery", "v\\(t7\\) rising passes VDD/2 and returns by 2.5e-07 s")

    def test_recovery_wrong_start(self):
        write_recovery(self.folder, recovery_rows(t1=lambda t: 0.0))
        self.assert_fails("recovery", "v\\(t1\\) falling is already past VDD/2")
        write_recovery(self.folder, recovery_rows(t7=lambda t: 1.2))
        self.assert_fails("recovery", "v\\(t7\\) rising is already past VDD/2")

    def test_recovery_edges(self):
        controls = ((lambda t: ramp(t, 50e-9, 51e-9, 0, 1), "found rise$"),
                    (lambda t: 0.0, "found none$"),
                    (lambda t: ramp(t, 50e-9, 51e-9, 1, 0), "found fall$"),
                    (lambda t: 1.0 if 50e-9 < t < 150e-9 or t > 200e-9 else 0.0, "found rise fall rise$"))
        for control, pattern in controls:
            write_recovery(self.folder, recovery_rows(control=control))
            self.assert_fails("recovery", pattern)

    def test_recovery_against_charge_over_current(self):
        # 50 fF moved by 0.5 uA through 0.6 V gives 60 ns and through 0.3 V gives 30 ns. The deck's
        # currents follow v(s) through its 1 ns edge, so the charge missed in the first half of the
        # edge equals the extra of the second half and both times count from the 0.5 point exactly.
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is not on PATH")
        shutil.copy(CASES / "recovery_hand.sp", self.folder)
        run = subprocess.run([ngspice, "-b", "recovery_hand.sp"], cwd=self.folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        figures = self.figures("recovery")
        fall, rise = figures["recovery_fall_ns"][0], figures["recovery_rise_ns"][0]
        self.assertAlmostEqual(fall / 60, 1, delta=0.03)
        self.assertAlmostEqual(rise / 30, 1, delta=0.03)
        self.note = f"fall {fall:.3f} ns against 60 ns, rise {rise:.3f} ns against 30 ns"

    # BROKEN INPUTS
    def check_broken(self, mode, write, path, column):
        """Missing file, missing column, garbled number and empty file, each on its own."""
        path = self.folder / path
        write()
        path.unlink()
        self.assert_fails(mode, f"{path.name} was not written")

        write()
        text = path.read_text()
        path.write_text(text.replace(column, "v(other)", 1))
        self.assert_fails(mode, f"{path.name} has no column {re.escape(column)}")

        lines = text.splitlines()
        fields = lines[-1].split()
        fields[-1] = fields[-1].replace("e", "x", 1)
        path.write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
        self.assert_fails(mode, f"{path.name} row {len(lines) - 1} field {len(fields)} holds .*, not a number")

        path.write_text("")
        self.assert_fails(mode, f"{path.name} is empty")

        path.write_text(lines[0] + "\n")
        self.assert_fails(mode, f"{path.name} has a header and no rows")

    def test_decision_broken(self):
        write = lambda: write_decision(self.folder)  # noqa: E731
        self.check_broken("decision", write, "force_f1.txt", "i(vssl1)")
        self.check_broken("decision", write, "sweep_f7_fall.txt", "i-sweep")
        self.check_broken("decision", write, "state_full.txt", "v(t7)")

    def test_mc_broken(self):
        def write():
            write_force(self.folder, 7, 2.25e-6, 2.2502e-6)
            write_sweep(self.folder, 7, "rise", sweep_rows("rise", 21))
            write_sweep(self.folder, 7, "fall", sweep_rows("fall", 6))
        self.check_broken("mc", write, "force_f7.txt", "i(vddc7)")
        self.check_broken("mc", write, "sweep_f7_rise.txt", "v(t7)")

    def test_recovery_broken(self):
        self.check_broken("recovery", lambda: write_recovery(self.folder, recovery_rows()), "recovery.txt", "v(s)")

    def test_malformed_tables(self):
        write_decision(self.folder)
        path = self.folder / "force_f7.txt"
        text = path.read_text()
        path.write_text(text + text.splitlines()[1] + "\n")
        self.assert_fails("decision", "force_f7.txt has 2 rows, expected 1")
        path.write_text(text.rstrip("\n").rsplit(" ", 1)[0] + "\n")
        self.assert_fails("decision", "force_f7.txt row 1 has 4 fields, the header names 5")
        path.write_text(text.replace("v(n7)", "i(vssl7)"))
        self.assert_fails("decision", "force_f7.txt has the column i\\(vssl7\\) 2 times")

        write_decision(self.folder)
        rows = sweep_rows("rise", 12)
        rows[3][1] = 0.0
        write_sweep(self.folder, 1, "rise", rows)
        self.assert_fails("decision", "sweep_f1_rise.txt has a v\\(vdd\\) that is not positive")
        write_sweep(self.folder, 1, "rise", sweep_rows("rise", 0, count=1))
        self.assert_fails("decision", "sweep_f1_rise.txt has 1 row, a sweep needs two or more")

        rows = recovery_rows()
        rows[40][0] = rows[39][0]
        write_recovery(self.folder, rows)
        self.assert_fails("recovery", "recovery.txt: time does not increase")

    # COMMAND LINE
    def test_command_line(self):
        write_recovery(self.folder, recovery_rows())
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), PYTHONDONTWRITEBYTECODE="1")
        result = subprocess.run([sys.executable, str(SCRIPT), "recovery"], capture_output=True, text=True,
                                env=environment, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(len(result.stdout.splitlines()), 6)

        environment.pop("SIGNOFF_DIR")
        for arguments, pattern in ((["recovery"], "no run folder"), (["sweep", "--dir", "."], "usage"),
                                   (["recovery", "--dir", str(self.folder / "nothing")], "is not a folder")):
            result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                                    env=environment, timeout=60)
            self.assertEqual((result.returncode, result.stdout), (1, ""), arguments)
            self.assertRegex(result.stderr, pattern)


if __name__ == "__main__":
    sys.exit(line_result.run(ComparatorMeasure, "comparator_measure"))
