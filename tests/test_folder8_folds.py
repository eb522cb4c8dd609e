#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import line_result  # noqa: E402
from comparator_measure import MeasureError  # noqa: E402

NETLIST = ROOT / "build" / "xschem" / "folder8.spice"
MEASURE = ROOT / "benches" / "folder8_measure.py"
AGREEMENT = 2.0  # nA between the fold points of the folds search and of the dc sweep
HEADER = """.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include {netlist}
"""
FOLD_LINE = re.compile(r"^fold ([1-7]) at (\S+) nA$", re.MULTILINE)


# RUNS
def start(deck, folder):
    """ngspice on a bench deck at tt 27 C, with the kit's corner libraries in place of signoff's."""
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST} is not built (make netlists)")
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{HEADER.format(netlist=NETLIST)}{body}")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)


def fold_points(mode, folder, *extra):
    """Fold points that folder8_measure.py reads from a finished run, by k."""
    result = subprocess.run([sys.executable, str(MEASURE), mode, *extra, "--dir", str(folder)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise MeasureError(f"folder8_measure {mode}: {result.stderr.strip()}")
    found = {int(k): float(value) for k, value in FOLD_LINE.findall(result.stdout)}
    if sorted(found) != list(range(1, 8)):
        raise MeasureError(f"folder8_measure {mode} printed the folds {sorted(found)}")
    return found


# CHECK
def worst_difference(dc, folds):
    """Largest |folds - dc| over k, with its fold."""
    if sorted(dc) != list(range(1, 8)) or sorted(folds) != list(range(1, 8)):
        raise MeasureError("both runs must give folds 1 to 7")
    fold = max(range(1, 8), key=lambda k: abs(folds[k] - dc[k]))
    return abs(folds[fold] - dc[fold]), fold


class Folder8Folds(unittest.TestCase):
    note = None

    def test_worst_difference_just_past(self):
        dc = {k: k * 1000.0 for k in range(1, 8)}
        for shift, passes in ((1.99, True), (2.01, False)):
            folds = {**dc, 4: 4000.0 + shift}
            worst, fold = worst_difference(dc, folds)
            self.assertEqual(fold, 4)
            self.assertEqual(worst <= AGREEMENT, passes, msg=f"shift {shift} nA")

    def test_worst_difference_first_and_last(self):
        dc = {k: k * 1000.0 for k in range(1, 8)}
        for first, last, expected in ((-3.0, 1.0, 1), (1.0, -3.0, 7)):
            folds = {**dc, 1: 1000.0 + first, 7: 7000.0 + last}
            self.assertEqual(worst_difference(dc, folds), (3.0, expected))

    def test_missing_fold_fails(self):
        dc = {k: k * 1000.0 for k in range(1, 8)}
        with self.assertRaisesRegex(MeasureError, "both runs must give folds 1 to 7"):
            worst_difference(dc, {k: v for k, v in dc.items() if k != 5})

    def test_folds_search_against_dc_sweep(self):
        # The two decks run side by side, one core each
        folder = Path(tempfile.mkdtemp(prefix="folder8_folds."))
        try:
            runs = {name: start(f"folder8_{name}.sp", folder / name) for name in ("dc", "folds")}
            for name, run in runs.items():
                if run.wait(timeout=1800) != 0:
                    raise MeasureError(f"ngspice failed on folder8_{name}.sp, see {folder / name / 'run.log'}")
            dc = fold_points("dc", folder / "dc")
            folds = fold_points("folds", folder / "folds", "--resolution", "1")
            worst, fold = worst_difference(dc, folds)
            self.note = (f"fold {fold} {folds[fold]:.2f} nA from the search against "
                                 f"{dc[fold]:.2f} nA from the dc sweep")
            self.assertLessEqual(worst, AGREEMENT, msg=self.note)
        finally:
            shutil.rmtree(folder, ignore_errors=True)


def main():
    return line_result.run(Folder8Folds, "folder8_folds")


if __name__ == "__main__":
    sys.exit(main())
