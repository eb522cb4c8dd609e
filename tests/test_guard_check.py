#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "guard_check.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.dont_write_bytecode = True  # keep __pycache__ out of tests/cases
import line_result  # noqa: E402

try:
    import guard_fixtures as fixtures
except ImportError as error:
    print("not ok guard_check.klayout_import")
    print(f"guard fixtures need klayout in {sys.executable}: {error}", file=sys.stderr)
    sys.exit(1)

# The fixtures import klayout, so this python can run the tool when PYTHON_EXE is unset.
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

NMOS_FAIL = "FAIL nmos gate at ({}): not inside a closed p+ substrate ring that holds no n-well"
PMOS_FAIL = "FAIL pmos gate at ({}): not inside a closed n-well tie ring that holds no nmos gate"
FAR_FAIL = "FAIL {} active at ({:.3f}, {:.3f}): {:.4f} um2 more than {:.3f} um from a tie of its ring"


class GuardCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="guard_check_")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_check(self, fixture, *options):
        path = Path(self.folder.name) / f"{fixture.__name__}.gds"
        fixture(path)
        return self.run_tool(path, *options)

    def rules_with(self, name, entry, rule="latchup_tie"):
        text = (ROOT / "lib" / "rules.tcl").read_text()
        text, count = re.subn(rf"^[ \t]*{rule}\b.*\n", entry, text, flags=re.MULTILINE)
        self.assertEqual(count, 1, f"lib/rules.tcl has no single {rule} line to replace")
        path = Path(self.folder.name) / f"{name}.tcl"
        path.write_text(text)
        return path

    def run_tool(self, path, *options):
        return subprocess.run(
            [PYTHON, str(TOOL), str(path), *options],
            capture_output=True, text=True, timeout=120,
        )

    # VERDICTS
    def assert_pass(self, result, cell, nmos, pmos):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(
            result.stdout.splitlines(),
            [f"guard_check {cell}: {nmos} nmos, {pmos} pmos gates, 0 failures", "PASS"],
        )

    def assert_fail(self, result, cell, nmos, pmos, expected):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(sorted(line for line in lines if line.startswith("FAIL ")), sorted(expected))
        self.assertEqual(lines[-2:], [f"guard_check {cell}: {nmos} nmos, {pmos} pmos gates, {len(expected)} failures", "FAIL"])

    def assert_cannot_run(self, result, phrase):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(phrase, result.stderr)
        self.assertNotIn("PASS", result.stdout)

    # CLEAN CELLS
    def test_clean(self):
        self.assert_pass(self.run_check(fixtures.clean), "clean", 2, 2)

    def test_nmos_alone(self):
        self.assert_pass(self.run_check(fixtures.nmos_alone), "nmos_alone", 2, 0)

    def test_pmos_alone(self):
        self.assert_pass(self.run_check(fixtures.pmos_alone), "pmos_alone", 0, 2)

    # MISSING OR SHARED RINGS
    def test_nmos_ring_deleted(self):
        expected = [NMOS_FAIL.format("2.305, 2.400"), NMOS_FAIL.format("2.775, 2.400")]
        self.assert_fail(self.run_check(fixtures.nmos_ring_deleted), "clean", 2, 2, expected)

    def test_pmos_ring_deleted(self):
        expected = [PMOS_FAIL.format("6.605, 2.500"), PMOS_FAIL.format("7.075, 2.500")]
        self.assert_fail(self.run_check(fixtures.pmos_ring_deleted), "clean", 2, 2, expected)

    def test_shared_outer_ring(self):
        expected = [NMOS_FAIL.format("1.405, 2.400")]
        self.assert_fail(self.run_check(fixtures.shared_outer_ring), "shared_outer_ring", 1, 1, expected)

    def test_n_ring_holds_nmos(self):
        expected = [PMOS_FAIL.format("1.905, 2.400"), PMOS_FAIL.format("2.375, 2.400")]
        self.assert_fail(self.run_check(fixtures.n_ring_holds_nmos), "n_ring_holds_nmos", 2, 2, expected)

    # OPEN OR UNCONTACTED RINGS
    def test_p_ring_gap(self):
        expected = [NMOS_FAIL.format("1.305, 1.400"), NMOS_FAIL.format("1.775, 1.400")]
        self.assert_fail(self.run_check(fixtures.p_ring_gap), "p_ring_gap", 2, 0, expected)

    def test_n_ring_gap(self):
        expected = [PMOS_FAIL.format("1.605, 1.700"), PMOS_FAIL.format("2.075, 1.700")]
        self.assert_fail(self.run_check(fixtures.n_ring_gap), "n_ring_gap", 0, 2, expected)

    def test_ring_without_contacts(self):
        expected = [NMOS_FAIL.format("1.305, 1.400"), NMOS_FAIL.format("1.775, 1.400")]
        self.assert_fail(self.run_check(fixtures.ring_without_contacts), "ring_without_contacts", 2, 0, expected)

    def test_ring_three_sides(self):
        expected = [NMOS_FAIL.format("1.305, 1.400"), NMOS_FAIL.format("1.775, 1.400")]
        self.assert_fail(self.run_check(fixtures.ring_three_sides), "ring_three_sides", 2, 0, expected)

    # FAILING GATE POSITION
    def test_ringed_left(self):
        expected = [NMOS_FAIL.format("3.905, 1.400")]
        self.assert_fail(self.run_check(fixtures.ringed_left), "ringed_left", 2, 0, expected)

    def test_ringed_right(self):
        expected = [NMOS_FAIL.format("0.905, 1.400")]
        self.assert_fail(self.run_check(fixtures.ringed_right), "ringed_right", 2, 0, expected)

    def test_placed_rotated(self):
        expected = [NMOS_FAIL.format("18.600, 13.905")]
        self.assert_fail(self.run_check(fixtures.placed_rotated), "placed_rotated", 2, 0, expected)

    # LATCH-UP DISTANCE
    # A device centred in a square hole is farthest from its ring at the centre, half the hole from
    # every side. In a 40.02 um hole that is 20.01 um, and the part beyond 20 um is a 0.02 um square.
    def test_nmos_tie_inside(self):
        self.assert_pass(self.run_check(fixtures.nmos_tie_inside), "nmos_tie_inside", 1, 0)

    def test_nmos_tie_outside(self):
        expected = [FAR_FAIL.format("nmos", 20.31, 20.31, 0.02 * 0.02, 20.0)]
        self.assert_fail(self.run_check(fixtures.nmos_tie_outside), "nmos_tie_outside", 1, 0, expected)

    def test_pmos_tie_inside(self):
        self.assert_pass(self.run_check(fixtures.pmos_tie_inside), "pmos_tie_inside", 0, 1)

    def test_pmos_tie_outside(self):
        expected = [FAR_FAIL.format("pmos", 20.61, 20.61, 0.02 * 0.02, 20.0)]
        self.assert_fail(self.run_check(fixtures.pmos_tie_outside), "pmos_tie_outside", 0, 1, expected)

    # The nearest tie is the corner of a tap in the ring. Moved out 13.2 um along both axes, the
    # device's far corner is 19.95 um from it, and moved out 14.15 um even its near corner is 20.01 um away.
    def test_nmos_tap_diagonal_inside(self):
        self.assert_pass(self.run_check(fixtures.nmos_tap_diagonal_inside), "nmos_tap_diagonal_inside", 1, 0)

    def test_nmos_tap_diagonal_outside(self):
        expected = [FAR_FAIL.format("nmos", 35.555, 35.65, 0.81, 20.0)]
        result = self.run_check(fixtures.nmos_tap_diagonal_outside)
        self.assert_fail(result, "nmos_tap_diagonal_outside", 1, 0, expected)

    # The rung puts both devices within 15.6 um of a tie. Without it every point is at least
    # 21.5 um from the ring, so each whole 0.81 x 1.0 um active is too far.
    def test_nmos_ladder(self):
        self.assert_pass(self.run_check(fixtures.nmos_ladder), "nmos_ladder", 2, 0)

    def test_nmos_ladder_no_rung(self):
        expected = [FAR_FAIL.format("nmos", 30.0, 22.3, 0.81, 20.0), FAR_FAIL.format("nmos", 60.6, 22.3, 0.81, 20.0)]
        self.assert_fail(self.run_check(fixtures.nmos_ladder_no_rung), "nmos_ladder_no_rung", 2, 0, expected)

    def test_pmos_ladder(self):
        self.assert_pass(self.run_check(fixtures.pmos_ladder), "pmos_ladder", 0, 2)

    def test_pmos_ladder_no_rung(self):
        expected = [FAR_FAIL.format("pmos", 30.3, 22.6, 0.81, 20.0), FAR_FAIL.format("pmos", 60.9, 22.6, 0.81, 20.0)]
        self.assert_fail(self.run_check(fixtures.pmos_ladder_no_rung), "pmos_ladder_no_rung", 0, 2, expected)

    # RULES FILE
    # NMOS is held to the substrate tie distance (LU.b) and PMOS to the n-well tie distance (LU.a)
    def test_rules_elsewhere(self):
        rules = self.rules_with("rules_19um", "        latchup_substrate {19000 LU.b}\n", "latchup_substrate")
        expected = [FAR_FAIL.format("nmos", 20.29, 20.29, 0.81, 19.0)]
        result = self.run_check(fixtures.nmos_tie_inside, "--rules", str(rules))
        self.assert_fail(result, "nmos_tie_inside", 1, 0, expected)

    def test_rules_substrate_leaves_pmos(self):
        rules = self.rules_with("rules_19um_substrate", "        latchup_substrate {19000 LU.b}\n", "latchup_substrate")
        result = self.run_check(fixtures.pmos_tie_inside, "--rules", str(rules))
        self.assert_pass(result, "pmos_tie_inside", 0, 1)

    def test_rules_well_pmos(self):
        rules = self.rules_with("rules_19um_well", "        latchup_tie     {19000 LU.a}\n")
        expected = [FAR_FAIL.format("pmos", 20.59, 20.59, 0.81, 19.0)]
        result = self.run_check(fixtures.pmos_tie_inside, "--rules", str(rules))
        self.assert_fail(result, "pmos_tie_inside", 0, 1, expected)

    def test_rules_well_leaves_nmos(self):
        rules = self.rules_with("rules_19um_well_nmos", "        latchup_tie     {19000 LU.a}\n")
        result = self.run_check(fixtures.nmos_tie_inside, "--rules", str(rules))
        self.assert_pass(result, "nmos_tie_inside", 1, 0)

    def test_rules_substrate_garbled(self):
        rules = self.rules_with("rules_substrate_garbled", "        latchup_substrate {20000}\n", "latchup_substrate")
        result = self.run_check(fixtures.nmos_alone, "--rules", str(rules))
        self.assert_cannot_run(result, "cannot parse latchup_substrate")

    def test_rules_missing(self):
        rules = Path(self.folder.name) / "absent.tcl"
        self.assert_cannot_run(self.run_check(fixtures.nmos_alone, "--rules", str(rules)), "cannot read rules file")

    def test_rules_garbled(self):
        rules = self.rules_with("rules_garbled", "        latchup_tie     {20 um LU.a}\n")
        self.assert_cannot_run(self.run_check(fixtures.nmos_alone, "--rules", str(rules)), "cannot parse latchup_tie")

    def test_rules_without_entry(self):
        rules = self.rules_with("rules_without_entry", "")
        result = self.run_check(fixtures.nmos_alone, "--rules", str(rules))
        self.assert_cannot_run(result, "expected one latchup_tie entry")

    def test_rules_twice(self):
        rules = self.rules_with("rules_twice", "        latchup_tie     {20000 LU.a}\n" * 2)
        self.assert_cannot_run(self.run_check(fixtures.nmos_alone, "--rules", str(rules)), "found 2")

    # CELL CHOICE
    def test_two_tops(self):
        self.assert_cannot_run(self.run_check(fixtures.two_tops), "several top cells")

    def test_two_tops_alpha(self):
        self.assert_pass(self.run_check(fixtures.two_tops, "--cell", "alpha"), "alpha", 2, 0)

    def test_two_tops_beta(self):
        expected = [NMOS_FAIL.format("0.405, 0.500")]
        self.assert_fail(self.run_check(fixtures.two_tops, "--cell", "beta"), "beta", 1, 0, expected)

    def test_missing_cell(self):
        self.assert_cannot_run(self.run_check(fixtures.two_tops, "--cell", "gamma"), "no cell gamma")

    # UNUSABLE INPUT
    def test_missing_file(self):
        path = Path(self.folder.name) / "absent.gds"
        self.assert_cannot_run(self.run_tool(path), "no such file")

    def test_garbage(self):
        self.assert_cannot_run(self.run_check(fixtures.garbage), "not a GDS stream")

    def test_header_then_garbage(self):
        self.assert_cannot_run(self.run_check(fixtures.header_then_garbage), "cannot read GDS")

    def test_truncated(self):
        self.assert_cannot_run(self.run_check(fixtures.truncated), "cannot read GDS")

    def test_no_cells(self):
        self.assert_cannot_run(self.run_check(fixtures.no_cells), "no cells")

    def test_no_devices(self):
        self.assert_cannot_run(self.run_check(fixtures.no_devices), "no MOS gates")


def main():
    return line_result.run(GuardCheck, "guard_check")


if __name__ == "__main__":
    sys.exit(main())
