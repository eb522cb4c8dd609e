#!/usr/bin/env python3
import cmath
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "copier"
sys.path.insert(0, str(ROOT / "study" / "copier"))
sys.dont_write_bytecode = True

import measure  # noqa: E402
import study  # noqa: E402
import line_result  # noqa: E402
from measure import MeasureError  # noqa: E402

BAND = 20e-9


def grid(stop, step):
    return [k * step for k in range(round(stop / step) + 1)]


def exponential(times, edge, before, final, amplitude, tau):
    """`before` up to the edge, then final + amplitude * exp(-(t - edge) / tau)."""
    return [before if t < edge else final + amplitude * math.exp(-(t - edge) / tau) for t in times]


def two_poles(frequencies, gain, first, second, sign=1):
    return [sign * gain / ((1 + 2j * math.pi * f / first) * (1 + 2j * math.pi * f / second)) for f in frequencies]


def crossing(gain, first, second):
    """Unity-gain angular frequency of gain / ((1 + s/first)(1 + s/second))."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


class CopierMeasure(unittest.TestCase):
    note = None

    # FOLD PASSING
    def test_passing_rise_interpolated(self):
        times = grid(100e-9, 1e-9)
        ramp = [max(0.0, (t - 10e-9) * 1e-6 / 20e-9) for t in times]  # 1 uA at 30 ns
        self.assertAlmostEqual(measure.passing(times, ramp, 5e-9, 0.7e-6, "rise"), 24e-9, delta=1e-12)

    def test_passing_fall_interpolated(self):
        times = grid(100e-9, 2e-9)
        ramp = [8e-6 - min(8e-6, t * 8e-6 / 80e-9) for t in times]
        self.assertAlmostEqual(measure.passing(times, ramp, 0.0, 1e-6, "fall"), 70e-9, delta=1e-12)

    def test_passing_first_of_two(self):
        times = grid(100e-9, 1e-9)
        wave = [1e-6 if 20e-9 <= t < 40e-9 or t >= 60e-9 else 0.0 for t in times]
        self.assertAlmostEqual(measure.passing(times, wave, 0.0, 0.5e-6, "rise"), 19.5e-9, delta=1e-12)

    def test_passing_already_past_fails(self):
        times = grid(100e-9, 1e-9)
        with self.assertRaises(MeasureError):
            measure.passing(times, [2e-6] * len(times), 0.0, 1e-6, "rise")

    def test_passing_never_fails(self):
        times = grid(100e-9, 1e-9)
        with self.assertRaises(MeasureError):
            measure.passing(times, [0.9e-6] * len(times), 0.0, 1e-6, "rise")

    def test_passing_direction_fails(self):
        with self.assertRaises(MeasureError):
            measure.passing([0.0, 1.0], [0.0, 1.0], 0.0, 0.5, "up")

    # SETTLING
    def test_settle_rise(self):
        times = grid(2e-6, 0.5e-9)
        tau, amplitude = 50e-9, 1e-6
        wave = exponential(times, 100e-9, 0.0, 8e-6, -amplitude, tau)
        settle, final, _ = measure.settling(times, wave, 100e-9, 2e-6, "rise", BAND)
        expected = tau * math.log(amplitude / BAND)
        self.assertAlmostEqual(settle / expected, 1, delta=0.01)
        self.assertAlmostEqual(final, 8e-6, delta=1e-12)
        self.note = f"{settle * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns"

    def test_settle_fall(self):
        times = grid(2e-6, 0.5e-9)
        tau, amplitude = 80e-9, 3e-6
        wave = exponential(times, 100e-9, 8e-6, 0.0, amplitude, tau)
        settle, _, _ = measure.settling(times, wave, 100e-9, 2e-6, "fall", BAND)
        expected = tau * math.log(amplitude / BAND)
        self.assertAlmostEqual(settle / expected, 1, delta=0.01)
        self.note = f"{settle * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns"

    def test_settle_wrong_edge(self):
        times = grid(2e-6, 0.5e-9)
        rising = exponential(times, 100e-9, 0.0, 8e-6, -1e-6, 50e-9)
        falling = exponential(times, 100e-9, 8e-6, 0.0, 1e-6, 50e-9)
        with self.assertRaisesRegex(MeasureError, "expected a fall"):
            measure.settling(times, rising, 100e-9, 2e-6, "fall", BAND)
        with self.assertRaisesRegex(MeasureError, "expected a rise"):
            measure.settling(times, falling, 100e-9, 2e-6, "rise", BAND)

    def test_settle_last_entry(self):
        # inside the band from 100 ns to 200 ns, out again by 60 nA, back in at 300 ns
        times = grid(2e-6, 1e-9)
        final = 5e-6
        wave = []
        for t in times:
            if t < 50e-9:
                wave.append(0.0)
            elif t < 100e-9:
                wave.append(final - 1e-6 * (100e-9 - t) / 50e-9)
            elif t < 200e-9:
                wave.append(final)
            elif t < 250e-9:
                wave.append(final + 60e-9 * (t - 200e-9) / 50e-9)
            elif t < 300e-9:
                wave.append(final + 60e-9 - 60e-9 * (t - 250e-9) / 50e-9)
            else:
                wave.append(final)
        settle, _, _ = measure.settling(times, wave, 50e-9, 2e-6, "rise", BAND)
        # leaves the band at 200 + 50/3 ns and re-enters at 250 + 50 * 2/3 ns
        self.assertAlmostEqual(settle, (250e-9 + 50e-9 * 2 / 3) - 50e-9, delta=1e-12)

    def test_settle_band_edge(self):
        times = grid(2e-6, 0.1e-9)
        inside = exponential(times, 100e-9, 0.0, 1e-6, 0.99 * BAND, 50e-9)
        outside = exponential(times, 100e-9, 0.0, 1e-6, 1.01 * BAND, 50e-9)
        self.assertEqual(measure.settling(times, inside, 100e-9, 2e-6, "rise", BAND)[0], 0.0)
        settle = measure.settling(times, outside, 100e-9, 2e-6, "rise", BAND)[0]
        self.assertAlmostEqual(settle / (50e-9 * math.log(1.01)), 1, delta=0.01)

    def test_settle_still_moving(self):
        times = grid(2e-6, 1e-9)
        wave = [0.0 if t < 100e-9 else 1e-6 + 50e-9 * t / 2e-6 for t in times]
        with self.assertRaisesRegex(MeasureError, "undecided"):
            measure.settling(times, wave, 100e-9, 2e-6, "rise", BAND)

    def test_settle_flat_limit(self):
        # a drift of 1.9 nA over the last tenth passes, 2.1 nA does not
        times = grid(2e-6, 1e-9)
        start = 2e-6 - 0.1 * (2e-6 - 100e-9)
        for drift, passes in ((1.9e-9, True), (2.1e-9, False)):
            wave = [0.0 if t < 100e-9 else 1e-6 + drift * max(0.0, t - start) / (2e-6 - start) for t in times]
            if passes:
                measure.settling(times, wave, 100e-9, 2e-6, "rise", BAND)
            else:
                with self.assertRaisesRegex(MeasureError, "undecided"):
                    measure.settling(times, wave, 100e-9, 2e-6, "rise", BAND)

    def test_settle_short_data(self):
        times = grid(1e-6, 1e-9)
        wave = [1e-6 for _ in times]
        with self.assertRaisesRegex(MeasureError, "do not cover"):
            measure.settling(times, wave, 100e-9, 2e-6, "rise", BAND)

    def test_excursion(self):
        # a triangular dip of 0.3 V, 200 ns wide at its foot, then a rise of 0.2 V for 100 ns
        times = grid(3e-6, 0.5e-9)
        wave = []
        for t in times:
            if 100e-9 <= t <= 300e-9:
                wave.append(0.6 - 0.3 * (1 - abs(t - 200e-9) / 100e-9))
            elif 500e-9 <= t <= 600e-9:
                wave.append(0.6 + 0.2 * (1 - abs(t - 550e-9) / 50e-9))
            else:
                wave.append(0.6)
        x = measure.excursion(times, wave, 0.0, 3e-6, 0.1)
        self.assertAlmostEqual(x["lowest"], 0.3, delta=1e-9)
        self.assertAlmostEqual(x["highest"], 0.8, delta=1e-9)
        # below 0.5 V for 2/3 of the dip's 200 ns, above 0.7 V for half of the 100 ns rise
        self.assertAlmostEqual(x["below"], 200e-9 * 2 / 3, delta=1e-12)
        self.assertAlmostEqual(x["above"], 50e-9, delta=1e-12)

    # LOOP GAIN
    def check_two_poles(self, first, second):
        frequencies = [10 ** (k / 20) for k in range(0, 201)]
        gain = 1000
        figures = measure.loop_figures(frequencies, two_poles(frequencies, gain, first, second))
        omega = crossing(gain, first, second)
        margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
        self.assertAlmostEqual(figures["unity_hz"] / (omega / (2 * math.pi)), 1, delta=0.005)
        self.assertAlmostEqual(figures["margin_deg"], margin, delta=0.5)
        self.assertAlmostEqual(figures["dc_gain_db"], 60, delta=0.01)
        self.note = (f"{figures['unity_hz'] / 1e6:.4f} MHz, {figures['margin_deg']:.2f} deg; "
                     f"from the formula {omega / 2e6 / math.pi:.4f} MHz, {margin:.2f} deg")

    def test_margin_two_poles(self):
        self.check_two_poles(2 * math.pi * 1e3, 2 * math.pi * 2e6)

    def test_margin_two_poles_swapped(self):
        self.check_two_poles(2 * math.pi * 2e6, 2 * math.pi * 1e3)

    def test_margin_no_crossing(self):
        frequencies = [10 ** (k / 20) for k in range(0, 201)]
        with self.assertRaisesRegex(MeasureError, "never reaches 1"):
            measure.loop_figures(frequencies, two_poles(frequencies, 0.5, 2 * math.pi * 1e3, 2 * math.pi * 1e6))
        with self.assertRaisesRegex(MeasureError, "stays above 1"):
            measure.loop_figures(frequencies, two_poles(frequencies, 1e9, 2 * math.pi * 1e3, 2 * math.pi * 1e12))

    def test_margin_double_crossing(self):
        # 0.5 with a resonance of Q 10 at 1 MHz rises above 1 and falls again
        frequencies = [10 ** (k / 40) for k in range(0, 401)]
        natural, damping = 2 * math.pi * 1e6, 0.05
        gains = []
        for f in frequencies:
            s = 2j * math.pi * f
            gains.append(0.5 * natural ** 2 / (s ** 2 + 2 * damping * natural * s + natural ** 2))
        with self.assertRaisesRegex(MeasureError, "crosses 1 2 times"):
            measure.loop_figures(frequencies, gains)

    def test_margin_positive_feedback(self):
        frequencies = [10 ** (k / 20) for k in range(0, 201)]
        gains = two_poles(frequencies, 1000, 2 * math.pi * 1e3, 2 * math.pi * 2e6, sign=-1)
        with self.assertRaisesRegex(MeasureError, "not a negative feedback loop"):
            measure.loop_figures(frequencies, gains)

    def test_margin_feedback_sign_limit(self):
        frequencies = [10 ** (k / 20) for k in range(0, 201)]
        base = two_poles(frequencies, 1000, 2 * math.pi * 1e3, 2 * math.pi * 1e12)
        for degrees, passes in ((89.5, True), (90.5, False)):
            turned = [gain * cmath.exp(-1j * math.radians(degrees)) for gain in base]
            if passes:
                measure.loop_figures(frequencies, turned)
            else:
                with self.assertRaisesRegex(MeasureError, "not a negative feedback loop"):
                    measure.loop_figures(frequencies, turned)

    def test_tian_synthetic(self):
        # node x: admittance Yx and a current G * v(y) into it; node y: admittance Yy.
        # Its return ratio is -G / (Yx + Yy), and both injections are solved in closed form here.
        for f in (1e2, 1e5, 1e6, 3e7):
            s = 2j * math.pi * f
            admittance_x = 2e-6 + s * 1.5e-12
            admittance_y = 1e-9 + s * 0.3e-12
            transfer = -4e-4 / (1 + s / (2 * math.pi * 5e6))
            # voltage run: v(y) - v(x) = 1 and the probe current into y is the load of y
            v_y = admittance_x / (admittance_x + admittance_y - transfer)
            v_x = v_y - 1
            # current run: 1 A into x, x and y joined
            v = 1 / (admittance_x + admittance_y - transfer)
            i_y = admittance_y * v
            expected = -transfer / (admittance_x + admittance_y)
            got = measure.tian((v_x, v_y), i_y)
            self.assertLess(abs(got - expected) / abs(expected), 1e-9, f"{f:g} Hz: {got} against {expected}")

    def test_tian_ngspice(self):
        # gm stage into node m, second stage back into x, return ratio g1 g2 Zm / (Yx + Yy)
        values = {"g1": 1e-4, "g2": 2e-5, "rm": 1e6, "cm": 2e-12, "rx": 5e5, "cx": 0.2e-12, "ry": 1e9, "cy": 0.1e-12}
        lines = ["loop probe check with a known return ratio",
                 "Iin iin 0 dc 0",
                 f"Ga m 0 probe 0 {values['g1']}",
                 f"Rm m 0 {values['rm']}", f"Cm m 0 {values['cm']}",
                 f"Gb 0 iin m 0 {values['g2']}",
                 f"Rx iin 0 {values['rx']}", f"Cx iin 0 {values['cx']}",
                 f"Ry probe 0 {values['ry']}", f"Cy probe 0 {values['cy']}"]
        folder = Path(self.scratch) / "tian"
        _, data = study.simulate(folder, study.loop_deck(lines))
        frequencies, gains = study.loop_gains(data, 0.0)
        worst = 0.0
        for f, gain in zip(frequencies, gains):
            s = 2j * math.pi * f
            zm = 1 / (1 / values["rm"] + s * values["cm"])
            load = 1 / values["rx"] + s * values["cx"] + 1 / values["ry"] + s * values["cy"]
            expected = values["g1"] * values["g2"] * zm / load
            worst = max(worst, abs(gain - expected) / abs(expected))
        self.assertLess(worst, 1e-6)
        figures = measure.loop_figures(frequencies, gains)
        self.assertGreater(figures["margin_deg"], 0)
        self.note = (f"largest relative difference {worst:.1e} over {len(gains)} points, "
                     f"{figures['unity_hz'] / 1e6:.3f} MHz, {figures['margin_deg']:.1f} deg")

    # NGSPICE OUTPUT
    def test_parse_good(self):
        names = ["idd_0ua", "copies_0ua", "ix_0ua", "idd_8ua", "copies_8ua", "ix_8ua"]
        log = measure.read_text(CASES / "supply_good.out")
        measure.check_log(log)
        figures = measure.parse_figures(log, names)
        self.assertEqual(figures["idd_8ua"], 5.959272665692e-05)
        self.assertEqual(figures["ix_0ua"], 5.528657519857e-10)

    def test_parse_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "was not written"):
            measure.read_text(CASES / "no_such_run.out")

    def test_parse_missing_figure(self):
        with self.assertRaisesRegex(MeasureError, "no ix_8ua printed"):
            measure.parse_figures(measure.read_text(CASES / "supply_missing.out"), ["idd_8ua", "ix_8ua"])

    def test_parse_nan(self):
        log = measure.read_text(CASES / "supply_nan.out")
        with self.assertRaisesRegex(MeasureError, "nan"):
            measure.parse_figures(log, ["idd_8ua"])
        with self.assertRaisesRegex(MeasureError, "nan"):
            measure.check_log(log)

    def test_parse_non_numeric(self):
        with self.assertRaisesRegex(MeasureError, "not a number"):
            measure.parse_figures(measure.read_text(CASES / "supply_text.out"), ["copies_8ua"])

    def test_parse_error_line(self):
        log = measure.read_text(CASES / "supply_error.out")
        with self.assertRaisesRegex(MeasureError, "Error: unknown parameter"):
            measure.check_log(log)

    def test_log_stepping(self):
        # model limits and a singular matrix pass only when a stepping run of the same analysis completes after them
        measure.check_log(measure.read_text(CASES / "limits_rescued.out"))
        cases = (("limits_alone.out", "left unresolved"), ("limits_late.out", "left unresolved"),
                 ("stepping_open.out", "left unresolved"), ("unknown_warning.out", "Model issue"))
        for name, phrase in cases:
            with self.assertRaisesRegex(MeasureError, phrase, msg=name):
                measure.check_log(measure.read_text(CASES / name))

    def test_table_good(self):
        points = [(2 + k) * 1e-7 for k in range(11)]
        scale, columns = measure.parse_table(measure.read_text(CASES / "copy_good.txt"), ["i(viout)"], points=points)
        self.assertEqual(len(columns["i(viout)"]), 11)
        self.assertEqual(columns["i(viout)"][0], 2.002143117734e-07)

    def test_table_garbled(self):
        cases = (("copy_short.txt", "fields"), ("copy_nan.txt", "nan"), ("copy_header.txt", "expected i\\(viout\\)"))
        for name, phrase in cases:
            with self.assertRaisesRegex(MeasureError, phrase, msg=name):
                measure.parse_table(measure.read_text(CASES / name), ["i(viout)"])

    def test_table_points(self):
        points = [(2 + k) * 1e-7 for k in range(12)]
        with self.assertRaisesRegex(MeasureError, "expected 12 points"):
            measure.parse_table(measure.read_text(CASES / "copy_good.txt"), ["i(viout)"], points=points)

    # PICKING
    def test_worst_both_orders(self):
        for values in ({"tt_27": 3.0, "ff_125": -7.0, "ss_m25": 5.0}, {"ss_m25": 5.0, "ff_125": -7.0, "tt_27": 3.0}):
            self.assertEqual(measure.worst(values), "ss_m25")
            self.assertEqual(measure.worst(values, greatest=False), "ff_125")

    def test_copy_error_both_orders(self):
        inputs = [1e-6, 2e-6, 3e-6]
        for outputs, worst, at in (([1.004e-6, 1.994e-6, 3.005e-6], -6e-9, 2e-6),
                                   ([1.006e-6, 2.005e-6, 2.996e-6], 6e-9, 1e-6)):
            _, error, where = measure.copy_errors(inputs, outputs)
            self.assertAlmostEqual(error, worst, delta=1e-15)
            self.assertEqual(where, at)

    # MONTE CARLO
    def test_mc_sigma(self):
        mean, sigma = measure.mean_sigma([1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
        self.assertAlmostEqual(mean, 3e-9, delta=1e-18)
        self.assertAlmostEqual(sigma, math.sqrt(2.5) * 1e-9, delta=1e-18)
        with self.assertRaisesRegex(MeasureError, "no sigma"):
            measure.mean_sigma([1e-9])

    def test_mc_margin_worst(self):
        # fold 2 has the least margin: (120 - 40) / 20 = 4.0 against (120 - 10) / 25 = 4.4.
        # The sample sigma of (-a, a, 0, 0) is a * sqrt(2/3).
        spread = math.sqrt(1.5)
        first = {1: [-10e-9 - 25e-9 * spread, -10e-9 + 25e-9 * spread, -10e-9, -10e-9],
                 2: [40e-9 - 20e-9 * spread, 40e-9 + 20e-9 * spread, 40e-9, 40e-9]}
        second = {2: first[2], 1: first[1]}
        for errors in (first, second):
            table = measure.fold_margins(errors, 120e-9)
            self.assertAlmostEqual(table[1]["margin"], 4.4, delta=1e-9)
            self.assertAlmostEqual(table[2]["margin"], 4.0, delta=1e-9)
            self.assertEqual(measure.worst({fold: row["margin"] for fold, row in table.items()}, greatest=False), 2)

    def test_mc_no_spread(self):
        with self.assertRaisesRegex(MeasureError, "no sigma"):
            measure.fold_margins({1: [5e-9, 5e-9, 5e-9]})

    def test_mc_seed(self):
        # the seed of .option seed fixes every agauss draw of the mismatch library
        lines = ["Vd d 0 0.6", "Vg g 0 0.6"] + [f"X{k} d g 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1" for k in (1, 2)]
        commands = ["op", "let first = @n.x1.nsg13_lv_nmos[ids]", "let second = @n.x2.nsg13_lv_nmos[ids]",
                    "print first second"]
        draws = []
        for run, seed in enumerate((5, 5, 6)):
            deck = study.Deck(study.corner_lines("seed check", "tt_27", "mos_tt_mismatch", seed) + lines, commands,
                              figures=["first", "second"])
            figures, _ = study.simulate(Path(self.scratch) / f"seed{run}", deck)
            draws.append((figures["first"], figures["second"]))
        self.assertEqual(draws[0], draws[1])
        self.assertNotEqual(draws[0][0], draws[2][0])
        self.assertNotEqual(draws[0][0], draws[0][1])
        self.note = f"seed 5 twice {draws[0][0]:.6e} A, seed 6 {draws[2][0]:.6e} A"

    # SIZING TABLE AND NETLISTS
    def sizes_with(self, old, new):
        text = (CASES / "sizes.tcl").read_text()
        self.assertIn(old, text)
        path = Path(self.scratch) / "sizes.tcl"
        path.write_text(text.replace(old, new))
        return path

    def test_sizes_good(self):
        sizes = study.read_sizes(CASES / "sizes.tcl")
        copy = sizes["copier_n"]["copy"]
        self.assertEqual((copy.kind, copy.width, copy.length, copy.segments), ("nmos", 2.0, 25.0, 4))
        lines = study.unit_lines("Mr", copy, "d", "g", "s", "b")
        self.assertEqual(len(lines), 4)
        self.assertEqual(lines[0], "XMrs1 d g Mr_1 b sg13_lv_nmos w=2u l=6.25u ng=1 m=1")
        self.assertTrue(lines[-1].startswith("XMrs4 Mr_3 g s b "))

    def test_sizes_missing_key(self):
        path = self.sizes_with("        copier_p.unit.l         7\n", "")
        with self.assertRaisesRegex(study.StudyError, "copier_p.unit.l is missing"):
            study.read_sizes(path)
        with self.assertRaisesRegex(study.StudyError, "is missing"):
            study.read_sizes(Path(self.scratch) / "no_sizes.tcl")

    def test_sizes_garbled(self):
        for old, new, phrase in (("copier_n.copy.w         2", "copier_n.copy.w         2 um", "cannot read"),
                                 ("copier_n.copy.w         2", "copier_n.copy.w         two", "not a number"),
                                 ("copier_p.copy.type      pmos", "copier_p.copy.type      nmos", "expected pmos"),
                                 ("copier_n.copy.segments  4", "copier_n.copy.segments  0", "outside 1 to 16")):
            with self.assertRaisesRegex(study.StudyError, phrase):
                study.read_sizes(self.sizes_with(old, new))

    def test_loop_break(self):
        text = (CASES / "copier_p.spice").read_text()
        broken = study.break_loop(text, "copier_p", "copier_p.spice")
        lines = broken.splitlines()
        header = [line for line in lines if line.lower().startswith(".subckt")]
        self.assertEqual(header, [".subckt copier_p " + " ".join(study.PORTS) + " g LOOP_PROBE"])
        reference = [line for line in lines if line.startswith("XMref")]
        self.assertEqual(reference, ["XMref1 IIN LOOP_PROBE VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1",
                                     "XMref2 IIN LOOP_PROBE VDD VDD sg13_lv_pmos w=2u l=6u ng=1 m=1"])
        self.assertEqual(len(lines), len(text.splitlines()))

        # segmented reference: every segment's gate moves
        segmented = study.break_loop((CASES / "copier_n.spice").read_text(), "copier_n", "copier_n.spice")
        gates = {line.split()[2] for line in segmented.splitlines() if line.startswith("XMref")}
        self.assertEqual(gates, {"LOOP_PROBE"})
        self.assertEqual(sum(line.startswith("XMref") for line in segmented.splitlines()), 8)

    def test_loop_break_refused(self):
        text = (CASES / "copier_p.spice").read_text()
        cases = ((text.replace("XMref1 ", "XMa1 ").replace("XMref2 ", "XMa2 "), "no reference device"),
                 (text.replace("XMref2 IIN g", "XMref2 IIN gc"), "2 gate nets"),
                 (text.replace("XMref1 IIN g", "XMref1 IIN BIAS").replace("XMref2 IIN g", "XMref2 IIN BIAS"), "sits on port BIAS"),
                 (text.replace("XMref1 IIN g VDD VDD sg13_lv_pmos", "XMref1 IIN g VDD VDD nokit_pmos"), "not a kit device"),
                 (text.replace(" C6 C7\n", " C6\n", 1), "has ports"),
                 (text.replace(".ends", "*"), "no .ends"),
                 (text.replace("copier_p VDD", "copier_q VDD"), "0 definitions"))
        for changed, phrase in cases:
            with self.assertRaisesRegex(study.StudyError, phrase):
                study.break_loop(changed, "copier_p", "case")

    def test_passive_netlist(self):
        sizes = study.read_sizes(CASES / "sizes.tcl")
        text = study.passive_netlist(study.FORMS["passive_n"], sizes)
        devices = [line for line in text.splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 11 * 4)
        self.assertIn("XMref1s1 IIN IIN Mref1_1 VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1", devices)
        self.assertIn("XMc7s4 Mc7_3 IIN VSS VSS sg13_lv_nmos w=2u l=6.25u ng=1 m=1", devices)
        study.prepare_netlist(text, "passive_n", "passive_n")

    def test_summary_figure_added_later(self):
        def run(figures):
            return {"status": "ok", "figures": figures, "seconds": 1.0}
        old = {"settle_rise_ns": 50.0, "settle_fall_ns": 60.0, "x_lowest_v": 0.5, "x_below_ns": 1.0,
               "x_highest_v": 0.7, "x_above_ns": 1.0}
        new = dict(old, fold1_fall_ns=21.0, fold7_rise_ns=13.0)
        results = {"step": {"copier_p": {"runs": {"tt_27": run(new), "ss_125": run(dict(new, fold1_fall_ns=22.5))}},
                            "copier_n": {"runs": {"tt_27": run(old)}}}}
        lines, failures = study.summary(results)
        self.assertEqual(failures, [])
        rows = {(line.split()[1], line.split()[2]): line.split()[3:] for line in lines if line.startswith("step  ")}
        self.assertEqual(rows[("fold1_fall_ns", "copier_p")][:3], ["22.5", "ns", "ss_125"])
        self.assertEqual(rows[("fold1_fall_ns", "copier_n")][:2], ["not", "run"])

    def test_summary_supply_limit(self):
        def run(total, status="ok"):
            if status != "ok":
                return {"status": status, "reason": "ngspice exited with 1", "seconds": 1.0}
            figures = {}
            for tag in ("0ua", "8ua"):
                figures.update({f"pin_ua_{tag}": 30.0, f"copies_ua_{tag}": 10.0, f"own_ua_{tag}": 20.0,
                                f"counted_ua_{tag}": 21.0, f"budget_ua_{tag}": 13.0, f"total_ua_{tag}": total,
                                f"ix_ua_{tag}": 0.0})
            return {"status": "ok", "figures": figures, "seconds": 1.0}

        for first, second, verdict in ((69.9, 54.0, "within"), (54.0, 70.1, "over")):
            results = {"supply": {"copier_p": {"runs": {"tt_27": run(first), "ff_125": run(second),
                                                        "ss_m25": run(0, "failed")}}}}
            lines, failures = study.summary(results)
            worst = "tt_27" if first > second else "ff_125"
            rows = [line.split() for line in lines if line.startswith("copier_p  ")]
            self.assertEqual(len(rows), 2)
            self.assertEqual([row[2] for row in rows], [worst, worst])
            self.assertEqual([row[-1] for row in rows], [verdict, verdict])
            total = [line.split() for line in lines if line.startswith("supply  total_ua_8ua")]
            self.assertEqual(total[0][3:], [f"{max(first, second):.4g}", "uA", worst, "2/3"])
            self.assertEqual(failures, ["supply copier_p ss_m25: ngspice exited with 1"])

    # AGAINST A HAND CALCULATION
    def test_hand_settling(self):
        # one diode-connected NMOS with 2 pF on its gate, stepped from 1 to 1.1 uA and back
        lines = ["Vdd vdd 0 1.2", "Ebench vbench 0 vdd 0 1",
                 "Vsense x d 0", "Xd d x 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1", "Cload x 0 2p",
                 "Ilow vbench low 1u", "Xlow low low 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1",
                 "Ihigh vbench high 1.1u", "Xhigh high high 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1"]
        dut = study.Dut(lines, "n", ix="i(vsense)", ix_sign=1, x="x")
        deck, timing = study.step_deck("hand check of the step bench", "tt_27", dut, 1e-6, 1.1e-6, 2e-6)
        deck.commands += ["op", "let gm_low = @n.xlow.nsg13_lv_nmos[gm]", "let gm_high = @n.xhigh.nsg13_lv_nmos[gm]",
                          "print gm_low gm_high"]
        deck.figures += ["gm_low", "gm_high"]
        figures, tables = study.simulate(Path(self.scratch) / "hand", deck)
        measured = study.step_figures(tables, timing, dut)
        results = []
        for edge, gm in (("rise", figures["gm_high"]), ("fall", figures["gm_low"])):
            expected = 2e-12 / gm * math.log(0.1e-6 / BAND) * 1e9
            got = measured[f"settle_{edge}_ns"]
            results.append(f"{edge} {got:.1f} ns against {expected:.1f} ns")
            self.assertLess(abs(got / expected - 1), 0.2, results[-1])
        self.note = ", ".join(results)


# ENTRY
def main():
    if shutil.which("ngspice") is None:
        print("not ok copier_measure.ngspice (ngspice is not on the path)")
        return 1
    scratch = tempfile.TemporaryDirectory(prefix="copier_measure_")
    CopierMeasure.scratch = scratch.name
    status = line_result.run(CopierMeasure, "copier_measure")
    scratch.cleanup()
    return status


if __name__ == "__main__":
    sys.exit(main())
