#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.dont_write_bytecode = True

from comparator_measure import MeasureError, read_table  # noqa: E402

FOLDS = 7
FOLD = 1000.0  # nA, IF
WINDOW = 150.0  # nA, folds search window either side of k x IF
EXCLUDE = 10.0  # nA left out of the transfer error either side of a fold point
ROUNDING = 1e-6  # nA, what the unit conversions may leave
MIN_DROP = 500.0  # nA, least fall of IOUT at a fold
SEARCH_POINTS = 15  # operating points inside one fold window
EDGE = 0.05  # nA; v(set) reads IIN through 1 MOhm beside gmin
BAND = 0.02  # settling band, a share of the output step
EDGE_TIME = 1e-9  # s, input edge
SETTLED = 500e-9  # s that the output must stay in its band before a segment ends
LEVELS = ["v(t%d)" % k for k in range(1, FOLDS + 1)]


# ROWS
def live_rows(columns, names):
    """Rows at the full supply, after the start-up ramp, as dicts; IIN in nA and currents in nA."""
    vdd = columns["supply"]
    top = max(vdd)
    rows = []
    for index in range(len(vdd)):
        if vdd[index] < top * (1 - 1e-6):
            if rows:
                raise MeasureError(f"the supply falls to {vdd[index]:.6g} V at row {index + 1}, after the ramp")
            continue
        row = {name: columns[name][index] for name in names}
        row["iin"] = columns["v(set)"][index] * 1e3
        row["high"] = [columns[level][index] > top / 2 for level in LEVELS]
        rows.append(row)
    if not rows:
        raise MeasureError("no row reaches the full supply")
    if abs(rows[0]["iin"]) > 1e-6:
        raise MeasureError(f"the first row at the full supply has IIN {rows[0]['iin']:.6g} nA, not 0")
    return rows


def iout(row):
    return row["i(viout)"] * 1e9


# FOLD POINT
def drop_middle(points, fold):
    """IIN at which IOUT falls through the middle of its drop where Tk rises.

    points are (iin, iout, high) sorted by IIN, with exactly one low-to-high change of Tk. Each side
    of the drop is a line through its two nearest points, or of unit slope where a side has one.
    """
    changes = [j for j in range(len(points) - 1) if points[j][2] != points[j + 1][2]]
    if not changes:
        raise MeasureError(f"T{fold} does not rise among the points of fold {fold}")
    if len(changes) > 1 or points[changes[0]][2]:
        raise MeasureError(f"T{fold} changes {len(changes)} times among the points of fold {fold}")
    j = changes[0]
    (x0, a, _), (x1, b, _) = points[j], points[j + 1]
    width = x1 - x0
    if width <= 0:
        raise MeasureError(f"fold {fold} has two points at IIN {x0:.6g} nA")
    if a - b < MIN_DROP:
        raise MeasureError(f"IOUT falls by {a - b:.6g} nA where T{fold} rises at {x0:.6g} to {x1:.6g} nA")
    upper = (a - points[j - 1][1]) / (x0 - points[j - 1][0]) if j > 0 else 1.0
    lower = (points[j + 2][1] - b) / (points[j + 2][0] - x1) if j + 2 < len(points) else 1.0
    slope = (b - a) / width
    denominator = slope - (upper + lower) / 2
    if denominator == 0:
        raise MeasureError(f"the drop of fold {fold} runs parallel to its sides")
    offset = ((b - a) / 2 - lower * width / 2) / denominator
    if not 0 <= offset <= width:
        raise MeasureError(f"the middle of the drop of fold {fold} lies outside {x0:.6g} to {x1:.6g} nA")
    return x0 + offset


def fold_error(folds):
    return max(abs(point - k * FOLD) for k, point in folds.items())


# DC
def dc(folder):
    names = ["v(set)", "v(phase)", "i(viout)", "i(vdd)", "supply"] + LEVELS
    columns = read_table(Path(folder) / "dc.txt", names, scale="v-sweep")
    phases = []
    for index, value in enumerate(columns["v(phase)"]):
        phase = round(value)
        if abs(value - phase) > 0.01 or not 0 <= phase <= 3:
            raise MeasureError(f"row {index + 1} of dc.txt has the phase {value:.6g}")
        phases.append(phase)
    if 3 not in phases:
        raise MeasureError("dc.txt holds no second start, so the 1 nA steps were not taken")
    kept = [index for index, phase in enumerate(phases) if phase != 3]
    columns = {name: [values[index] for index in kept] for name, values in columns.items()}
    rows = live_rows(columns, names)
    for row in rows:
        row["phase"] = round(row["v(phase)"])
    grid = [row for row in rows if row["phase"] == 0]
    groups = []
    for index, row in enumerate(rows):
        if row["phase"] == 1:
            if index == 0 or rows[index - 1]["phase"] != 1:
                groups.append([])
            groups[-1].append(row)

    # Tk must rise once on the 10 nA steps and stay high
    folds = {}
    for k in range(1, FOLDS + 1):
        states = [row["high"][k - 1] for row in grid]
        rises = [j for j in range(1, len(states)) if states[j] and not states[j - 1]]
        if states[0]:
            raise MeasureError(f"T{k} is high at IIN 0")
        if not rises:
            raise MeasureError(f"T{k} never rises over the sweep")
        if len(rises) > 1 or not all(states[rises[0]:]):
            raise MeasureError(f"T{k} falls again after it rises at {grid[rises[0]]['iin']:.6g} nA")
        step = grid[rises[0]]["iin"]
        around = [group for group in groups if min(r["iin"] for r in group) < step <= max(r["iin"] for r in group)]
        if len(around) != 1:
            raise MeasureError(f"fold {k} near {step:.6g} nA has {len(around)} runs of 1 nA steps")
        points = sorted((row["iin"], iout(row), row["high"][k - 1]) for row in around[0])
        folds[k] = drop_middle(points, k)
    order = [folds[k] for k in range(1, FOLDS + 1)]
    if order != sorted(order):
        raise MeasureError("the fold points are out of order: " + " ".join(f"{point:.1f}" for point in order))

    # transfer error on the 10 nA steps
    worst = None
    for row in grid:
        if any(abs(row["iin"] - point) <= EXCLUDE + ROUNDING for point in order):
            continue
        below = sum(1 for point in order if point < row["iin"])
        error = abs(iout(row) - (row["iin"] - below * FOLD))
        worst = error if worst is None or error > worst else worst
    if worst is None:
        raise MeasureError("no 10 nA step lies outside the fold windows")
    supply = max(-row["i(vdd)"] for row in rows) * 1e6
    for k in range(1, FOLDS + 1):
        print(f"fold {k} at {folds[k]:.2f} nA")
    return [("transfer_error_na", worst), ("fold_error_na", fold_error(folds)), ("supply_ua", supply)]


# FOLDS
def search(folder, resolution):
    names = ["v(set)", "v(win)", "i(viout)", "supply"] + LEVELS
    columns = read_table(Path(folder) / "folds.txt", names, scale="v-sweep")
    rows = live_rows(columns, names)
    for row in rows:
        window = round(row["v(win)"])
        if abs(row["v(win)"] - window) > 0.01 or not 0 <= window <= FOLDS:
            raise MeasureError(f"a row at IIN {row['iin']:.6g} nA has the window {row['v(win)']:.6g}")
    folds = {}
    for k in range(1, FOLDS + 1):
        window = [row for row in rows if abs(row["v(win)"] - k) < 0.25]
        if not window:
            raise MeasureError(f"no search points of fold {k}")
        if len(window) > SEARCH_POINTS:
            raise MeasureError(f"the search of fold {k} took {len(window)} operating points")
        points = sorted((row["iin"], iout(row), row["high"][k - 1]) for row in window)
        low, high = k * FOLD - WINDOW, k * FOLD + WINDOW
        if any(x < low - EDGE or x > high + EDGE for x, _, _ in points):
            raise MeasureError(f"the search of fold {k} left its window {low:.0f} to {high:.0f} nA")
        at_low = [p[2] for p in points if abs(p[0] - low) < EDGE]
        if len(at_low) != 1:
            raise MeasureError(f"the search of fold {k} visited its lower edge {len(at_low)} times")
        if at_low[0]:
            raise MeasureError(f"fold {k} lies below its window: T{k} is high at {low:.0f} nA")
        if not any(p[2] for p in points):
            if abs(points[-1][0] - high) < EDGE:
                raise MeasureError(f"fold {k} lies above its window: T{k} is low at {high:.0f} nA")
            raise MeasureError(f"the search of fold {k} stopped at {points[-1][0]:.6g} nA with T{k} low")
        changes = [j for j in range(len(points) - 1) if points[j][2] != points[j + 1][2]]
        if len(changes) == 1 and points[changes[0] + 1][0] - points[changes[0]][0] > resolution + EDGE:
            raise MeasureError(f"the search of fold {k} ended with a bracket of "
                               f"{points[changes[0] + 1][0] - points[changes[0]][0]:.6g} nA")
        folds[k] = drop_middle(points, k)
    for k in range(1, FOLDS + 1):
        print(f"fold {k} at {folds[k]:.2f} nA")
    return folds


def folds(folder, resolution):
    return [("fold_error_na", fold_error(search(folder, resolution)))]


# STEP
def edges(times, input_ua):
    """Midpoints of the rising and the falling input edge, from IIN in uA."""
    top = max(input_ua)
    if top < 1:
        raise MeasureError(f"IIN reaches only {top:.6g} uA")
    level = top / 2
    rising, falling = [], []
    for j in range(1, len(times)):
        a, b = input_ua[j - 1] - level, input_ua[j] - level
        if a < 0 <= b or a > 0 >= b:
            at = times[j - 1] + (times[j] - times[j - 1]) * a / (a - b)
            (rising if b > a else falling).append(at)
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise MeasureError(f"IIN has {len(rising)} rising and {len(falling)} falling edges, not one of each in order")
    return rising[0], falling[0]


def settling(times, output, start, end, before):
    """Time from start until the output stays within 2 % of its step of the value it holds at end."""
    inside = [j for j in range(len(times)) if start <= times[j] <= end]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three time points between {start:.6g} s and {end:.6g} s")
    final = output[inside[-1]]
    band = BAND * abs(final - before)
    if abs(final - before) < MIN_DROP:
        raise MeasureError(f"IOUT steps by only {abs(final - before):.6g} nA")
    last = None
    for j in inside:
        if abs(output[j] - final) > band:
            last = j
    if last is None:
        return 0.0
    if last == inside[-1] or last + 1 > inside[-1]:
        raise MeasureError(f"IOUT is still outside its 2 % band at {times[last]:.6g} s")
    # the output leaves the band for the last time between last and last + 1
    a = abs(output[last] - final) - band
    b = abs(output[last + 1] - final) - band
    at = times[last] + (times[last + 1] - times[last]) * a / (a - b)
    if times[inside[-1]] - at < SETTLED:
        raise MeasureError(f"IOUT settles only {(times[inside[-1]] - at) * 1e9:.6g} ns before the end of its segment")
    return at - start


def step(folder):
    columns = read_table(Path(folder) / "step.txt", ["v(set)", "i(viout)", "supply"], scale="time")
    times = columns["time"]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("step.txt has time points out of order")
    output = [value * 1e9 for value in columns["i(viout)"]]
    rise, fall = edges(times, columns["v(set)"])
    before_rise = [output[j] for j in range(len(times)) if times[j] <= rise - EDGE_TIME]
    before_fall = [output[j] for j in range(len(times)) if times[j] <= fall - EDGE_TIME]
    if not before_rise:
        raise MeasureError("no time point before the rising edge")
    settle_rise = settling(times, output, rise, fall - EDGE_TIME, before_rise[-1])
    settle_fall = settling(times, output, fall, times[-1], before_fall[-1])
    return [("settle_rise_ns", settle_rise * 1e9), ("settle_fall_ns", settle_fall * 1e9)]


MODES = {"dc": dc, "folds": folds, "step": step}
USAGE = "usage: folder8_measure.py dc|folds|step [--resolution NA] [--dir FOLDER]"


def arguments(argv):
    if not argv or argv[0] not in MODES or len(argv) % 2 != 1:
        raise MeasureError(USAGE)
    options = dict(zip(argv[1::2], argv[2::2]))
    if set(options) - {"--dir", "--resolution"} or len(options) != len(argv) // 2:
        raise MeasureError(USAGE)
    extra = []
    if argv[0] == "folds":
        if "--resolution" not in options:
            raise MeasureError("folds needs --resolution, the bracket of the deck's search in nA")
        try:
            value = float(options["--resolution"])
        except ValueError:
            raise MeasureError(f"--resolution {options['--resolution']} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"--resolution {options['--resolution']} is not a positive number")
        extra.append(value)
    elif "--resolution" in options:
        raise MeasureError(USAGE)
    folder = options.get("--dir", os.environ.get("SIGNOFF_DIR", ""))
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder} is not a folder")
    return MODES[argv[0]], folder, extra


def main(argv):
    try:
        mode, folder, extra = arguments(argv)
        figures = mode(folder, *extra)
    except MeasureError as error:
        print(f"folder8_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
