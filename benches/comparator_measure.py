#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

FOLDS = (1, 7)
STEP = 0.1e-9  # A, dc sweep step of Itest
STEP_TOLERANCE = 0.01


class MeasureError(Exception):
    pass


# DATA FILES
def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where} holds '{text}', not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where} holds '{text}'")
    return value


def read_table(path, names, scale=None, rows=None):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Without a scale the file comes from an op, whose first column is a dummy and is not searched.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header, body = lines[0], lines[1:]
    if not body:
        raise MeasureError(f"{path} has a header and no rows")
    if rows is not None and len(body) != rows:
        raise MeasureError(f"{path} has {len(body)} rows, expected {rows}")

    wanted = ([scale] if scale else []) + list(names)
    first = 0 if scale else 1
    places = {}
    for name in wanted:
        found = [k for k in range(first, len(header)) if header[k] == name]
        if not found:
            raise MeasureError(f"{path} has no column {name}")
        if len(found) > 1:
            raise MeasureError(f"{path} has the column {name} {len(found)} times")
        places[name] = found[0]

    columns = {name: [] for name in wanted}
    for index, row in enumerate(body, 1):
        if len(row) != len(header):
            raise MeasureError(f"{path} row {index} has {len(row)} fields, the header names {len(header)}")
        values = [number(text, f"{path} row {index} field {k + 1}") for k, text in enumerate(row)]
        for name, place in places.items():
            columns[name].append(values[place])
    if "v(vdd)" in columns and any(value <= 0 for value in columns["v(vdd)"]):
        raise MeasureError(f"{path} has a v(vdd) that is not positive")
    return columns


# DECISION
def offset_current(folder, fold):
    """Copy minus leg current with node K forced to the set point."""
    path = Path(folder) / f"force_f{fold}.txt"
    columns = read_table(path, [f"i(vddc{fold})", f"i(vssl{fold})"], rows=1)
    return columns[f"i(vddc{fold})"][0] - columns[f"i(vssl{fold})"][0]


def stage_currents(columns, fold, tests):
    # the clamp on node K is fed from the stage supply and carries leg - copy - Itest
    return [supply - (leg - copy - test) for supply, copy, leg, test in
            zip(columns[f"i(vdds{fold})"], columns[f"i(vddc{fold})"], columns[f"i(vssl{fold})"], tests)]


def sweep(folder, fold, direction, offset):
    """Node current difference at which Tk switched, and the stage current of every row."""
    path = Path(folder) / f"sweep_f{fold}_{direction}.txt"
    names = ["v(vdd)", f"v(t{fold})", f"i(vdds{fold})", f"i(vddc{fold})", f"i(vssl{fold})"]
    columns = read_table(path, names, scale="i-sweep")
    tests = columns["i-sweep"]
    if len(tests) < 2:
        raise MeasureError(f"{path} has {len(tests)} row, a sweep needs two or more")

    step = STEP if direction == "rise" else -STEP
    for index, (before, after) in enumerate(zip(tests, tests[1:]), 2):
        if abs(after - before - step) > STEP_TOLERANCE * STEP:
            raise MeasureError(f"{path} row {index} steps by {after - before:.4g} A, expected {step:.4g} A")

    sign = 1 if direction == "rise" else -1
    excess = [sign * (output - vdd / 2) for output, vdd in zip(columns[f"v(t{fold})"], columns["v(vdd)"])]
    if not excess[0] < 0:
        state = "below" if direction == "rise" else "above"
        raise MeasureError(f"{path} starts with v(t{fold}) = {columns[f'v(t{fold})'][0]:.4g} V, "
                           f"expected {state} VDD/2")
    switched = [value > 0 for value in excess]
    if not any(switched):
        raise MeasureError(f"{path} is undecided, v(t{fold}) never passes VDD/2")
    row = switched.index(True)
    if not all(switched[row:]):
        back = switched.index(False, row)
        raise MeasureError(f"{path} is undecided, v(t{fold}) switches at row {row + 1} and back at row {back + 1}")
    return offset + tests[row], stage_currents(columns, fold, tests)


def state(folder, name, high):
    """Stage current of each fold at zero input or full scale, with every Tk in its expected state."""
    path = Path(folder) / f"state_{name}.txt"
    names = ["v(vdd)"]
    for fold in FOLDS:
        names += [f"i(vdds{fold})", f"i(vddc{fold})", f"i(vssl{fold})", f"v(t{fold})"]
    columns = read_table(path, names, rows=1)
    half = columns["v(vdd)"][0] / 2
    currents = {}
    for fold in FOLDS:
        output = columns[f"v(t{fold})"][0]
        if not (output > half if high else output < half):
            raise MeasureError(f"{path} has v(t{fold}) = {output:.4g} V, expected {'above' if high else 'below'} "
                               f"VDD/2 = {half:.4g} V")
        currents[fold] = stage_currents(columns, fold, [0.0])[0]
    return currents


def decision(folder):
    errors, trips = {}, {}
    for fold in FOLDS:
        offset = offset_current(folder, fold)
        stage = []
        for direction in ("rise", "fall"):
            errors[fold, direction], currents = sweep(folder, fold, direction, offset)
            stage += currents
        trips[fold] = max(stage)
    supplies = {"zero": state(folder, "zero", False), "full": state(folder, "full", True)}

    keys = [(fold, direction) for fold in FOLDS for direction in ("rise", "fall")]
    figures = [("decision_error_na", abs(errors[key]) * 1e9) for key in keys]
    figures += [(f"decision_error_f{fold}_{direction}_na", errors[fold, direction] * 1e9) for fold, direction in keys]
    keys = [(fold, name) for fold in FOLDS for name in ("zero", "full")]
    figures += [("supply_ua", supplies[name][fold] * 1e6) for fold, name in keys]
    figures += [(f"supply_f{fold}_{name}_ua", supplies[name][fold] * 1e6) for fold, name in keys]
    figures += [("supply_trip_ua", trips[fold] * 1e6) for fold in FOLDS]
    figures += [(f"supply_trip_f{fold}_ua", trips[fold] * 1e6) for fold in FOLDS]
    return figures


def monte_carlo(folder):
    # the copies run at half scale, so the sum of the two errors is the offset in input terms
    offset = offset_current(folder, 7)
    rise, _ = sweep(folder, 7, "rise", offset)
    fall, _ = sweep(folder, 7, "fall", offset)
    return [("offset_na", (rise + fall) * 1e9),
            ("decision_error_f7_rise_na", rise * 1e9),
            ("decision_error_f7_fall_na", fall * 1e9)]


# RECOVERY
def crossings(times, values, level):
    """(time, rising) of every pass through level, linearly interpolated; a sample at the level counts as below."""
    found = []
    for k in range(len(values) - 1):
        before, after = values[k] > level, values[k + 1] > level
        if before != after:
            share = (level - values[k]) / (values[k + 1] - values[k])
            found.append((times[k] + share * (times[k + 1] - times[k]), after))
    return found


def value_at(times, values, time):
    for k in range(len(times) - 1):
        if times[k] <= time <= times[k + 1]:
            return values[k] + (values[k + 1] - values[k]) * (time - times[k]) / (times[k + 1] - times[k])
    raise MeasureError(f"{time:g} s is outside the data")


def passage(path, label, times, excess, start, end):
    """Time from start until excess turns positive; it must do so by end and stay positive up to end."""
    if not value_at(times, excess, start) < 0:
        raise MeasureError(f"{path}: {label} is already past VDD/2 at the edge at {start:.6g} s")
    after = [k for k in range(len(times)) if start < times[k] <= end]
    first = next((k for k in after if excess[k] > 0), None)
    if first is None:
        raise MeasureError(f"{path} is undecided, {label} does not pass VDD/2 between {start:.6g} s and {end:.6g} s")
    back = next((k for k in after if k > first and excess[k] <= 0), None)
    if back is not None or not value_at(times, excess, end) > 0:
        at = times[back] if back is not None else end
        raise MeasureError(f"{path} is undecided, {label} passes VDD/2 and returns by {at:.6g} s")
    previous = first - 1
    share = -excess[previous] / (excess[first] - excess[previous])
    return times[previous] + share * (times[first] - times[previous]) - start


def recovery(folder):
    path = Path(folder) / "recovery.txt"
    columns = read_table(path, ["v(vdd)", "v(s)", "v(t1)", "v(t7)", "v(n1)", "v(n7)"], scale="time")
    times = columns["time"]
    if len(times) < 2 or any(after <= before for before, after in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase from row to row")

    edges = crossings(times, columns["v(s)"], 0.5)
    if [rising for _, rising in edges] != [True, False]:
        found = " ".join("rise" if rising else "fall" for _, rising in edges) or "none"
        raise MeasureError(f"{path}: v(s) must rise once and then fall once through 0.5, found {found}")
    (first, _), (second, _) = edges

    halves = [vdd / 2 for vdd in columns["v(vdd)"]]
    falling = [half - output for half, output in zip(halves, columns["v(t1)"])]
    rising = [output - half for half, output in zip(halves, columns["v(t7)"])]
    fall = passage(path, "v(t1) falling", times, falling, first, second)
    rise = passage(path, "v(t7) rising", times, rising, second, times[-1])
    # how far the clamp lets each node fall below the set point while the input is at zero
    lowest = {fold: min(v for t, v in zip(times, columns[f"v(n{fold})"]) if first <= t <= second) for fold in FOLDS}
    return [("recovery_ns", fall * 1e9), ("recovery_ns", rise * 1e9),
            ("recovery_fall_ns", fall * 1e9), ("recovery_rise_ns", rise * 1e9),
            ("node_lowest_f1_v", lowest[1]), ("node_lowest_f7_v", lowest[7])]


# COMMAND LINE
MODES = {"decision": decision, "mc": monte_carlo, "recovery": recovery}
USAGE = f"usage: comparator_measure.py {{{','.join(MODES)}}} [--dir DIR]"


def arguments(argv):
    if len(argv) not in (1, 3) or argv[0] not in MODES or (len(argv) == 3 and argv[1] != "--dir"):
        raise MeasureError(USAGE)
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder} is not a folder")
    return argv[0], folder


def main(argv):
    try:
        mode, folder = arguments(argv)
        figures = MODES[mode](folder)
    except MeasureError as error:
        print(f"comparator_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
