#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "folder8_measure.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.dont_write_bytecode = True

import folder8_measure as measure  # noqa: E402
import line_result  # noqa: E402
from comparator_measure import MeasureError  # noqa: E402

VDD = 1.2
IDLE = 55e-6  # A drawn from VDD
RAMP = [0.0, 0.016667, 0.041667, 0.083333, 0.125, 0.16667, 0.20833, 0.25, 0.29167, 0.33333, 0.41667, 0.5,
        0.58333, 0.66667, 0.75, 0.83333, 0.91667, 1.0]
OFFSETS = (3, -7, 12, 2.3, -9, 6, -4)  # nA from k x 1 uA
POINTS = [k * 1000.0 + offset for k, offset in enumerate(OFFSETS, 1)]
DC_HEADER = ["v-sweep", "v(set)", "v(phase)", "i(viout)", "i(vdd)", "supply"] + measure.LEVELS
FOLDS_HEADER = ["v-sweep", "v(set)", "v(win)", "i(viout)", "supply"] + measure.LEVELS
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
FOLD_LINE = re.compile(r"^fold ([1-7]) at (\S+) nA$")


# INPUT FILES
def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def ideal(iin, points, supply=VDD):
    """IOUT in nA and the Tk levels of an ideal folder, IOUT = IIN - m x 1 uA."""
    high = [iin > point for point in points]
    return iin - 1000.0 * sum(high), [supply if up else 0.0 for up in high]


def dc_row(iin, phase, points, supply=VDD):
    """IIN in nA, phase, IOUT in nA, i(vdd) in A, supply and Tk."""
    iout, levels = ideal(iin, points, supply)
    return [iin, phase, iout, -IDLE * supply / VDD, supply] + levels


def dc_rows(points=POINTS, shifts=None):
    """Rows in the order of the dc deck; shifts moves the 1 nA steps of a fold by a part of a nA."""
    rows = [dc_row(0.0, 0, points, VDD * share) for share in RAMP]
    rises = [0] * len(points)
    for grid in range(10, 8001, 10):
        rows.append(dc_row(grid, 0, points))
        rises = [rise or (grid if grid > point else 0) for rise, point in zip(rises, points)]
    rows += [dc_row(0.0, 3, points, VDD * share) for share in RAMP]
    at = 0
    for k, rise in enumerate(rises, 1):
        if not rise:
            continue
        shift = (shifts or {}).get(k, 0.0)
        first = rise - 15 + shift
        if first > at:
            moves = math.ceil((first - at) / 100)
            rows += [dc_row(at + (first - at) * move / moves, 2, points) for move in range(1, moves)]
            at = first
        while at <= rise + 5 + shift:
            rows.append(dc_row(at, 1, points))
            at += 1
        at -= 1
    return rows


def write_dc(folder, rows):
    table = [[index, row[0] * 1e-3, row[1], row[2] * 1e-9] + row[3:] for index, row in enumerate(rows)]
    write_table(Path(folder) / "dc.txt", DC_HEADER, table)


def find(rows, iin, phase):
    return next(row for row in rows if abs(row[0] - iin) < 1e-9 and row[1] == phase)


def folds_row(iin, window, points, supply=VDD):
    """IIN in nA, window, IOUT in nA, supply and Tk."""
    iout, levels = ideal(iin, points, supply)
    return [iin, window, iout, supply] + levels


def folds_rows(points=POINTS, resolution=1.0, step=50.0):
    """Rows in the order of the folds deck: moves to the lower edge of each window, a rising walk
    until Tk rises, a bisection of that bracket and a step back up to its upper end."""
    rows = [folds_row(0.0, 0, points, VDD * share) for share in RAMP]
    at = 0.0
    for k, point in enumerate(points, 1):
        low, high = k * 1000.0 - 150, k * 1000.0 + 150
        start = at
        moves = math.ceil((low - start) / step)
        for move in range(1, moves + 1):
            at = start + (low - start) * move / moves
            rows.append(folds_row(at, k if move == moves else 0, points))
        below, above = at, (at if at > point else None)
        while above is None and at < high:
            at = min(at + step, high)
            rows.append(folds_row(at, k, points))
            if at > point:
                above = at
            else:
                below = at
        if above is not None:
            while above - below > resolution:
                at = (below + above) / 2
                if resolution >= 1:
                    at = math.floor(at)
                rows.append(folds_row(at, k, points))
                if at > point:
                    above = at
                else:
                    below = at
            if at < above:
                at = above
                rows.append(folds_row(at, 0, points))
    return rows


def window_points(rows, fold):
    return sum(1 for row in rows if row[1] == fold)


def write_folds(folder, rows):
    table = [[index, row[0] * 1e-3, row[1], row[2] * 1e-9] + row[3:] for index, row in enumerate(rows)]
    write_table(Path(folder) / "folds.txt", FOLDS_HEADER, table)


class Folder8Measure(unittest.TestCase):
    note = None

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="folder8_measure."))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def run_script(self, *arguments, folder=True, env=None):
        command = [sys.executable, str(SCRIPT), *arguments] + (["--dir", str(self.folder)] if folder else [])
        environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
        environment.pop("SIGNOFF_DIR", None)
        environment.update(env or {})
        return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)

    def figures(self, *arguments, **options):
        result = self.run_script(*arguments, **options)
        self.assertEqual(result.returncode, 0, result.stderr)
        found, folds = {}, {}
        for line in result.stdout.splitlines():
            figure, fold = FIGURE.match(line), FOLD_LINE.match(line)
            self.assertTrue(figure or fold, line)
            if figure:
                self.assertNotIn(figure[1], found)
                found[figure[1]] = float(figure[2])
            else:
                folds[int(fold[1])] = float(fold[2])
        self.assertEqual(sorted(folds), list(range(1, 8)))
        return found, folds

    def assert_fails(self, pattern, *arguments, **options):
        result = self.run_script(*arguments, **options)
        self.assertEqual((result.returncode, result.stdout), (1, ""), arguments)
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
        self.assertRegex(result.stderr, "^folder8_measure: " + pattern)

    # FIGURES
    def test_dc_hand_figures(self):
        rows = dc_rows()
        find(rows, 2500, 0)[2] += 3.25
        find(rows, 6200, 0)[2] -= 2.75
        find(rows, 4003, 1)[3] = -61.25e-6
        write_dc(self.folder, rows)
        found, folds = self.figures("dc")
        # Every drop lies between two 1 nA steps and reads at the middle of them: fold 4 at 4002.3 nA
        # reads 4002.5 nA, and a fold on a whole nA, where Tk rises only above it, reads half a nA higher.
        expected = [1003.5, 1993.5, 3012.5, 4002.5, 4991.5, 6006.5, 6996.5]
        for k, point in enumerate(expected, 1):
            self.assertAlmostEqual(folds[k], point, delta=0.01, msg=f"fold {k}")
        self.assertEqual(sorted(found), ["fold_error_na", "supply_ua", "transfer_error_na"])
        self.assertAlmostEqual(found["transfer_error_na"], 3.25, delta=0.01)
        self.assertAlmostEqual(found["fold_error_na"], 12.5, delta=0.01)
        self.assertAlmostEqual(found["supply_ua"], 61.25, delta=0.001)

    def test_drop_middle_hand(self):
        # Sides of unit slope: the chord from (1002, 2) to (1003, -997) meets the mean of the side
        # lines, x - 1000 and x - 2000, at 1002.5.
        points = [(1001.0, 1.0, False), (1002.0, 2.0, False), (1003.0, -997.0, True), (1004.0, -996.0, True)]
        self.assertAlmostEqual(measure.drop_middle(points, 1), 1002.5, delta=1e-9)

        # With t = x - 11, the upper side 2 + 2t and the lower side -898.5 + 0.5t have the mean
        # -448.25 + 1.25t, and the chord 2 - 900t meets it at t = 450.25 / 901.25.
        points = [(10.0, 0.0, False), (11.0, 2.0, False), (12.0, -898.0, True), (13.0, -897.5, True)]
        middle = measure.drop_middle(points, 1)
        self.assertAlmostEqual(middle, 11 + 450.25 / 901.25, delta=1e-9)
        self.assertGreater(abs(middle - 11.5), 1e-4)

    def test_folds_hand_figure(self):
        # Fold 3 at 3012 nA: the walk from 2850 nA finds T3 high at 3050 nA, and the bisection visits
        # 3025, 3012, 3018, 3015 and 3013 nA. The bracket 3012 to 3013 nA reads its middle, 3012.5 nA,
        # because the ideal folder has sides of unit slope. Every other fold is closer.
        rows = folds_rows()
        self.assertEqual([row[0] for row in rows if row[1] == 3],
                         [2850.0, 2900.0, 2950.0, 3000.0, 3050.0, 3025.0, 3012.0, 3018.0, 3015.0, 3013.0])
        write_folds(self.folder, rows)
        found, folds = self.figures("folds", "--resolution", "1")
        self.assertEqual(list(found), ["fold_error_na"])
        self.assertAlmostEqual(folds[3], 3012.5, delta=0.01)
        self.assertAlmostEqual(found["fold_error_na"], 12.5, delta=0.01)

    # LIMITS
    def test_exclude_limit(self):
        # Fold 2 at 2000 nA. With the 1 nA steps moved down by half a nA it reads 2000 nA, so the
        # 10 nA steps at 1990 and 2010 nA lie exactly 10 nA from it; unmoved it reads 2000.5 nA.
        points = [2000.0 if k == 2 else point for k, point in enumerate(POINTS, 1)]
        for shifts, expected in (({2: -0.5}, 1.5), ({}, 400.0)):
            rows = dc_rows(points, shifts)
            find(rows, 1990, 0)[2] += 400
            find(rows, 2010, 0)[2] -= 400
            find(rows, 2500, 0)[2] += 1.5
            write_dc(self.folder, rows)
            found, folds = self.figures("dc")
            self.assertAlmostEqual(folds[2], 2000.5 + shifts.get(2, 0.0), delta=0.01)
            self.assertAlmostEqual(found["transfer_error_na"], expected, delta=0.01,
                                   msg=f"fold 2 at {folds[2]} nA, 1 nA steps moved by {shifts.get(2, 0.0)} nA")

    def test_operating_point_limit(self):
        # Fold 1 at 1003 nA with a walk of 25 nA: 1 edge, 7 walk points and the halvings of the 25 nA
        # bracket make 13 points at 1 nA, 15 at 0.25 nA and 16 at 0.125 nA.
        for resolution, count in ((0.25, 15), (0.125, 16)):
            rows = folds_rows(resolution=resolution, step=25.0)
            self.assertEqual(window_points(rows, 1), count)
            write_folds(self.folder, rows)
            if count <= 15:
                self.figures("folds", "--resolution", str(resolution))
            else:
                self.assert_fails("the search of fold 1 took 16 operating points",
                                  "folds", "--resolution", str(resolution))

    def test_resolution_limit(self):
        # The bisection stops at a 1 nA bracket
        write_folds(self.folder, folds_rows())
        self.figures("folds", "--resolution", "1")
        self.assert_fails("the search of fold 1 ended with a bracket of 1 nA", "folds", "--resolution", "0.9")

    def test_min_drop(self):
        for drop, passes in ((501.0, True), (499.0, False)):
            points = [(0.0, 0.0, False), (1.0, 1.0, False), (2.0, 1.0 - drop, True), (3.0, 2.0 - drop, True)]
            if passes:
                self.assertAlmostEqual(measure.drop_middle(points, 4), 1.5, delta=1e-9)
            else:
                with self.assertRaisesRegex(MeasureError, "IOUT falls by 499 nA where T4 rises at 1 to 2 nA"):
                    measure.drop_middle(points, 4)

    # WORST PICKS
    def test_worst_first_and_last(self):
        # Folds at half a nA read exactly: 40.5 nA off at fold 1 or fold 7
        for largest in ("first", "last"):
            first = largest == "first"
            points = list(POINTS)
            points[0 if first else 6] = 1040.5 if first else 6959.5
            rows = dc_rows(points)
            start = rows[len(RAMP) - 1]
            start[2] += -7.0 if first else 4.0
            find(rows, 8000, 0)[2] += 4.0 if first else -7.0
            start[3], rows[-1][3] = (-70e-6, -60e-6) if first else (-60e-6, -70e-6)
            write_dc(self.folder, rows)
            found, _ = self.figures("dc")
            self.assertAlmostEqual(found["transfer_error_na"], 7.0, delta=0.01, msg=largest)
            self.assertAlmostEqual(found["fold_error_na"], 40.5, delta=0.01, msg=largest)
            self.assertAlmostEqual(found["supply_ua"], 70.0, delta=0.001, msg=largest)

            # The search brackets mirror each other: 1040 to 1041 nA and 6959 to 6960 nA
            write_folds(self.folder, folds_rows(points))
            found, _ = self.figures("folds", "--resolution", "1")
            self.assertAlmostEqual(found["fold_error_na"], 40.5, delta=0.01, msg=largest)

    # WINDOW
    def test_fold_outside_window(self):
        cases = ((2849.9, "fold 3 lies below its window: T3 is high at 2850 nA"),
                 (3150.0, "fold 3 lies above its window: T3 is low at 3150 nA"))
        for point, pattern in cases:
            points = [point if k == 3 else value for k, value in enumerate(POINTS, 1)]
            write_folds(self.folder, folds_rows(points))
            self.assert_fails(pattern, "folds", "--resolution", "1")
        for point in (2850.0, 3149.9):
            points = [point if k == 3 else value for k, value in enumerate(POINTS, 1)]
            write_folds(self.folder, folds_rows(points))
            self.figures("folds", "--resolution", "1")

    def test_search_cut_short(self):
        # A walk that ends below the upper edge with T3 low, and a point outside the window
        rows = folds_rows()
        cut = [row for row in rows if not (row[1] == 3 and row[0] > 2950)]
        write_folds(self.folder, cut)
        self.assert_fails("the search of fold 3 stopped at 2950 nA with T3 low", "folds", "--resolution", "1")
        outside = [list(row) for row in rows]
        next(row for row in outside if row[1] == 3 and row[0] == 2900.0)[0] = 2849.0
        write_folds(self.folder, [folds_row(row[0], row[1], POINTS, row[3]) for row in outside])
        self.assert_fails("the search of fold 3 left its window 2850 to 3150 nA", "folds", "--resolution", "1")

    # BROKEN INPUTS
    def check_broken(self, arguments, write, name, column):
        path = self.folder / name
        write()
        path.unlink()
        self.assert_fails(f"{path} was not written", *arguments)

        write()
        text = path.read_text()
        lines = text.splitlines()
        path.write_text("")
        self.assert_fails(f"{path} is empty", *arguments)
        path.write_text(lines[0] + "\n")
        self.assert_fails(f"{path} has a header and no rows", *arguments)

        fields = lines[40].split()
        path.write_text("\n".join(lines[:40] + [" ".join(fields[:-1])] + lines[41:]) + "\n")
        self.assert_fails(f"{path} row 40 has {len(fields) - 1} fields", *arguments)
        fields[3] = "nan"
        path.write_text("\n".join(lines[:40] + [" ".join(fields)] + lines[41:]) + "\n")
        self.assert_fails(f"{path} row 40 field 4 holds 'nan'", *arguments)
        path.write_text(text.replace(column, "v(other)", 1))
        self.assert_fails(f"{path} has no column {re.escape(column)}", *arguments)

    def test_broken_tables(self):
        self.check_broken(["dc"], lambda: write_dc(self.folder, dc_rows()), "dc.txt", "i(vdd)")
        self.check_broken(["folds", "--resolution", "1"], lambda: write_folds(self.folder, folds_rows()),
                          "folds.txt", "v(win)")

    def test_broken_dc_sweep(self):
        rows = dc_rows()
        next(row for row in rows if row[1] == 2)[1] = 1.5
        write_dc(self.folder, rows)
        self.assert_fails("row [0-9]+ of dc.txt has the phase 1.5", "dc")

        write_dc(self.folder, [row for row in dc_rows() if row[1] != 3])
        self.assert_fails("dc.txt holds no second start", "dc")

        write_dc(self.folder, dc_rows(POINTS[:6] + [8000.0]))
        self.assert_fails("T7 never rises over the sweep", "dc")

        rows = dc_rows()
        find(rows, 3500, 0)[5 + 2] = 0.0
        write_dc(self.folder, rows)
        self.assert_fails("T3 falls again after it rises at 3020 nA", "dc")

        # T2 rises on the step before T1, so both drops fall in the 1 nA steps of fold 1
        write_dc(self.folder, dc_rows([1003.0, 997.0] + POINTS[2:]))
        self.assert_fails("the fold points are out of order: 1003.5 997.5", "dc")

    # COMMAND LINE
    def test_command_line(self):
        write_dc(self.folder, dc_rows())
        write_folds(self.folder, folds_rows())
        found, _ = self.figures("dc", folder=False, env={"SIGNOFF_DIR": str(self.folder)})
        self.assertEqual(len(found), 3)

        self.assert_fails("folds needs --resolution", "folds")
        self.assert_fails("--resolution five is not a number", "folds", "--resolution", "five")
        self.assert_fails("usage", "triangle")
        self.assert_fails("no run folder", "dc", folder=False)
        self.assert_fails("no run folder", "folds", "--resolution", "1", folder=False)

    # SUPPLY
    def test_supply_falls(self):
        rows = dc_rows()
        find(rows, 4000, 1)[4] = 1.19
        write_dc(self.folder, rows)
        self.assert_fails("the supply falls to 1.19 V at row", "dc")

        rows = folds_rows()
        rows[-3][3] = 1.19
        write_folds(self.folder, rows)
        self.assert_fails("the supply falls to 1.19 V at row", "folds", "--resolution", "1")


if __name__ == "__main__":
    sys.exit(line_result.run(Folder8Measure, "folder8_measure"))
