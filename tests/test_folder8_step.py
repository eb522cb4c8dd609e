#!/usr/bin/env python3
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import line_result  # noqa: E402

SCRIPT = ROOT / "benches" / "folder8_measure.py"
RISE, FALL = 1.0005e-6, 3.0005e-6  # s, edge midpoints
TAU = 40e-9  # s


def output(time, tau_rise=TAU, tau_fall=TAU, high=900.0, low=-15.0):
    """IOUT in nA: first-order settling after each edge midpoint."""
    if time < RISE:
        return low
    if time < FALL:
        return high + (low - high) * math.exp(-(time - RISE) / tau_rise)
    top = high + (low - high) * math.exp(-(FALL - RISE) / tau_rise)
    return low + (top - low) * math.exp(-(time - FALL) / tau_fall)


def input_ua(time):
    if time < 1e-6 or time >= 3.001e-6:
        return 0.0
    if time < 1.001e-6:
        return 8 * (time - 1e-6) / 1e-9
    if time < 3e-6:
        return 8.0
    return 8 * (3.001e-6 - time) / 1e-9


def times(end=5e-6, step=1e-9):
    return [k * step for k in range(int(round(end / step)) + 1)]


class Step(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="folder8_step_")
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, rows):
        lines = ["time v(set) i(viout) supply"]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (self.path / "step.txt").write_text("\n".join(lines) + "\n")

    def table(self, **shape):
        self.write([(t, input_ua(t), output(t, **shape) * 1e-9, 1.2) for t in times()])

    def run_script(self):
        result = subprocess.run([sys.executable, SCRIPT, "step", "--dir", self.path], capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        return result, {name: float(value) for name, value in figures.items()}

    def assert_fails(self, words):
        result, _ = self.run_script()
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(words, result.stderr)

    # HAND CALCULATION
    def test_first_order_settling(self):
        """A first-order output enters the 2 % band ln(50) time constants after the edge."""
        self.table(tau_rise=40e-9, tau_fall=25e-9)
        result, figures = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        # the band is 2 % of the step measured to the value at the segment's end
        self.assertAlmostEqual(figures["settle_rise_ns"], 40 * math.log(50), delta=0.3)
        self.assertAlmostEqual(figures["settle_fall_ns"], 25 * math.log(50), delta=0.3)

    def test_edges_not_swapped(self):
        self.table(tau_rise=60e-9, tau_fall=20e-9)
        _, figures = self.run_script()
        self.assertGreater(figures["settle_rise_ns"], 2 * figures["settle_fall_ns"])

    def test_late_excursion_counts(self):
        rows = [(t, input_ua(t), (output(t) + (60.0 if 1.3e-6 <= t <= 1.31e-6 else 0.0)) * 1e-9, 1.2)
                for t in times()]
        self.write(rows)
        _, figures = self.run_script()
        self.assertAlmostEqual(figures["settle_rise_ns"], 1310 - 1000.5, delta=1.5)

    # LIMITS
    def test_settled_just_long_enough(self):
        rows = [(t, input_ua(t), (output(t) + (60.0 if 2.49e-6 <= t <= 2.4985e-6 else 0.0)) * 1e-9, 1.2)
                for t in times(step=0.5e-9)]
        self.write(rows)
        result, _ = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_settled_too_late(self):
        rows = [(t, input_ua(t), (output(t) + (60.0 if 2.49e-6 <= t <= 2.5005e-6 else 0.0)) * 1e-9, 1.2)
                for t in times(step=0.5e-9)]
        self.write(rows)
        self.assert_fails("settles only")

    def test_small_step_fails(self):
        self.table(high=400.0, low=-15.0)
        self.assert_fails("IOUT steps by only")

    # GARBLED INPUT
    def test_missing_file(self):
        self.assert_fails("was not written")

    def test_nan_field(self):
        rows = [(t, input_ua(t), output(t) * 1e-9, 1.2) for t in times()]
        self.write(rows)
        text = (self.path / "step.txt").read_text().splitlines()
        fields = text[100].split()
        fields[2] = "nan"
        text[100] = " ".join(fields)
        (self.path / "step.txt").write_text("\n".join(text) + "\n")
        self.assert_fails("nan")

    def test_two_rising_edges(self):
        rows = [(t, 8.0 if 0.2e-6 <= t < 0.3e-6 else input_ua(t), output(t) * 1e-9, 1.2) for t in times()]
        self.write(rows)
        self.assert_fails("rising and")

    def test_time_out_of_order(self):
        rows = [(t, input_ua(t), output(t) * 1e-9, 1.2) for t in times()]
        rows[50], rows[51] = rows[51], rows[50]
        self.write(rows)
        self.assert_fails("out of order")

    def test_missing_column(self):
        (self.path / "step.txt").write_text("time v(set) supply\n0 0 1.2\n1e-9 0 1.2\n")
        self.assert_fails("no column i(viout)")


def main():
    return line_result.run(Step, "folder8_step")


if __name__ == "__main__":
    sys.exit(main())
