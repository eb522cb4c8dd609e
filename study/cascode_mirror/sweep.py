#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "run" / "cascode_study"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

CORNERS = (
    ("tt_27", "tt", 27),
    ("ss_m25", "ss", -25),
    ("ff_125", "ff", 125),
    ("sf_125", "sf", 125),
    ("fs_m25", "fs", -25),
)
CURRENTS = (1, 8)  # uA
VDD = 1.2
VOUT = 0.6
LIMIT = 0.2  # %
SEGMENT = 10.0  # longest drawn segment, um
CHUNK = 50  # circuits per netlist, larger ones solve disproportionately slower
WORKERS = 2
SHOWN = 8

# PLAIN MIRROR GRID
MIRRORS = ((4, 24), (5, 20), (6, 16), (8, 12), (9, 11))
CASCODES = ((4, 1), (8, 1), (8, 2), (16, 4), (32, 4), (64, 8))
BIAS_DEVICES = ((1, 8), (1, 16), (2, 16), (0.5, 32), (4, 32))
BIAS_CURRENTS = (1, 2, 4)  # uA
BIAS_RATIOS = (0.5, 1, 2)
SELF_CASCODES = tuple((w, l) for w in (1, 2, 4, 8) for l in (0.5, 1, 2, 4))

# IDEAL CASCODE GATE
IDEAL_MIRRORS = ((4.5, 11), (6, 16), (3, 12), (3, 16), (2.5, 16), (3, 20), (2, 24))
IDEAL_CASCODES = ((4, 2), (8, 2), (4, 1), (16, 4))
VC_START, VC_STOP, VC_STEP = 0.2, 1.1, 0.005

# TEST CELLS
CELLS = (("nmirror_large", "n"), ("nmirror_small", "n"), ("pmirror", "p"))
STEP_CORNERS = ("tt_27", "ff_125", "ss_m25")
STEP_TIME = 5e-9
STEP_EDGES = (2e-6, 12e-6)
STEP_STOP = 22e-6
STEP_RISE = 10e-9

# ngspice reports a bad netlist line on stderr as a warning and still exits with 0, so both
# streams are read. A singular matrix met by a Newton attempt is let through only when a gmin or
# source stepping run completes after it, because that run then gives the operating point.
TROUBLE = re.compile(r"error|warning|fail|singular|abort|too small|converge|interrupt", re.IGNORECASE)
STEPPING_START = re.compile(r"^Note: Starting [a-z ]*stepping$", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^Note: [a-z ]*stepping completed$", re.IGNORECASE)
RETRY = re.compile(r"^Warning: singular matrix: +check node \S+$")


class StudyError(Exception):
    pass


class Circuit:
    def __init__(self, key, lines, outputs, sign):
        self.key = key
        self.lines = lines
        self.outputs = outputs
        self.sign = sign  # -1 where the output sinks current, so i(V) is negative


class Analysis:
    def __init__(self, label, commands, vectors, scale):
        self.label = label
        self.commands = commands
        self.vectors = vectors
        self.scale = scale


class Deck:
    def __init__(self, name, corner, lines, analyses):
        self.name = name
        self.corner = corner
        self.lines = lines
        self.analyses = analyses


# NETLIST PIECES
def number(value):
    return f"{value:g}"


def device(name, kind, drain, gate, source, bulk, width, length):
    count = math.ceil(length / SEGMENT - 1e-9)
    nodes = [drain] + [f"{name}s{k}" for k in range(1, count)] + [source]
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return [
        f"X{name}s{k} {nodes[k]} {gate} {nodes[k + 1]} {bulk} {model} w={number(width)}u l={number(length / count)}u"
        for k in range(count)
    ]


def size(pair):
    return f"{number(pair[0])}/{number(pair[1])}"


def plain_mirror(index, key, mirror, cascode, gate, bias):
    tag = f"c{index}"
    gate = gate or f"{tag}vc"
    lines = [f"* {tag}: {' '.join(key)}", f"G{tag} vdd {tag}r ctl 0 1u"]
    lines += device(f"{tag}cr", "n", f"{tag}r", gate, f"{tag}xr", "0", *cascode)
    lines += device(f"{tag}mr", "n", f"{tag}xr", f"{tag}r", "0", "0", *mirror)
    lines += device(f"{tag}co", "n", f"{tag}o", gate, f"{tag}xo", "0", *cascode)
    lines += device(f"{tag}mo", "n", f"{tag}xo", f"{tag}r", "0", "0", *mirror)
    lines += [f"V{tag}o {tag}o 0 {VOUT}"]

    # start for the operating point, as from zero the reference node sees only gates and an off cascode
    guess = f".nodeset v({tag}r)=0.5"
    if bias is not None:
        guess += f" v({tag}vc)=0.9"
    lines.append(guess)

    if bias is not None:
        kind, value, bias_device = bias
        if kind == "fixed":
            lines.append(f"I{tag}b vdd {tag}vc {number(value)}u")
        else:
            lines.append(f"G{tag}b vdd {tag}vc ctl 0 {number(value)}u")
        lines += device(f"{tag}b", "n", f"{tag}vc", f"{tag}vc", "0", "0", *bias_device)
    return Circuit(key, lines, [f"i(v{tag}o)"], -1)


def corner_lines(title, corner, control=None):
    name, process, temp = corner
    return [
        f"cascode study, {title}, {name}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"Vdd vdd 0 {VDD}",
        f"Vctl ctl 0 {control or CURRENTS[0]}",
    ]


def operating_points(vectors):
    return [Analysis(f"op{current}", [f"alter vctl {current}", "op"], vectors, None) for current in CURRENTS]


def chunks(items):
    count = math.ceil(len(items) / CHUNK)
    length = math.ceil(len(items) / count)
    return [items[k:k + length] for k in range(0, len(items), length)]


# RUNNING NGSPICE
def write_deck(folder, deck):
    folder.mkdir(parents=True)
    # ngspice links OpenMP, so the thread count is pinned in the copied startup file as well
    init = SPICEINIT.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    control = [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=12"]
    for analysis in deck.analyses:
        control += analysis.commands
        control.append(f"wrdata {analysis.label}.txt " + " ".join(analysis.vectors))
    control += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck.lines + control) + "\n")


def read_data(path, analysis):
    if not path.is_file():
        raise StudyError(f"{path.relative_to(ROOT)} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][1:] != analysis.vectors:
        raise StudyError(f"{path.relative_to(ROOT)} does not hold exactly the {len(analysis.vectors)} vectors asked for")
    expected = 1 if analysis.scale is None else len(analysis.scale)
    if len(rows) - 1 != expected:
        raise StudyError(f"{path.relative_to(ROOT)} has {len(rows) - 1} rows, expected {expected}")
    columns = {name: [] for name in rows[0]}
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise StudyError(f"{path.relative_to(ROOT)} has a short row")
        for name, text in zip(rows[0], row):
            try:
                value = float(text)
            except ValueError:
                raise StudyError(f"{path.relative_to(ROOT)} holds '{text}'") from None
            if not math.isfinite(value):
                raise StudyError(f"{path.relative_to(ROOT)} holds '{text}'")
            columns[name].append(value)
    if analysis.scale is not None:
        scale = columns[rows[0][0]]
        if any(abs(a - b) > 1e-9 * max(1.0, abs(b)) for a, b in zip(scale, analysis.scale)):
            raise StudyError(f"{path.relative_to(ROOT)} was not taken at the expected points")
    return {name: columns[name] for name in analysis.vectors}


def simulate(folder, deck):
    write_deck(folder, deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                 stdin=subprocess.DEVNULL, stdout=log, stderr=err)
    run = folder.relative_to(ROOT)
    if process.returncode != 0:
        raise StudyError(f"ngspice exited with {process.returncode} in {run}")
    for line in (folder / "run.log").read_text().splitlines():
        if TROUBLE.search(line):
            raise StudyError(f"{run}/run.log: {line.strip()}")
    stepping, retries = False, 0
    for line in (folder / "run.err").read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        if STEPPING_START.match(line) and not stepping:
            stepping = True
        elif STEPPING_DONE.match(line) and stepping:
            stepping, retries = False, 0
        elif RETRY.match(line):
            retries += 1
        else:
            raise StudyError(f"{run}/run.err: {line}")
    if stepping or retries:
        raise StudyError(f"{run}/run.err: a singular matrix or a stepping run was left unresolved")
    return {analysis.label: read_data(folder / f"{analysis.label}.txt", analysis) for analysis in deck.analyses}


def run_all(mode, decks):
    base = RUN / mode
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, base / deck.name, deck) for deck in decks]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except BaseException:
                for other in futures:
                    other.cancel()
                raise
    return results


# COPY ERRORS
def copy_error(circuit, values, current, index=0):
    worst = 0.0
    for name in circuit.outputs:
        ratio = circuit.sign * values[name][index] / (current * 1e-6)
        worst = max(worst, abs(ratio - 1) * 100)
    return worst


def operating_errors(title, mode, circuits, extra=()):
    parts = chunks(circuits)
    decks = []
    for corner in CORNERS:
        for piece, part in enumerate(parts):
            vectors = [name for circuit in part for name in circuit.outputs]
            lines = corner_lines(title, corner) + list(extra) + [line for circuit in part for line in circuit.lines]
            decks.append(Deck(f"{corner[0]}_{piece}", corner[0], lines, operating_points(vectors)))
    results = iter(run_all(mode, decks))

    errors = {id(circuit): {} for circuit in circuits}
    for corner in CORNERS:
        for part in parts:
            data = next(results)
            for circuit in part:
                errors[id(circuit)][corner[0]] = {
                    current: copy_error(circuit, data[f"op{current}"], current) for current in CURRENTS
                }
    return [errors[id(circuit)] for circuit in circuits]


def worst_of(error):
    cases = [(error[corner][current], corner, current) for corner in error for current in CURRENTS]
    return max(cases, key=lambda case: case[0])


# TABLES
def table(headers, rows):
    widths = [max(len(str(row[k])) for row in [headers] + rows) for k in range(len(headers))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [headers] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def percent(value):
    return f"{value:.3f}"


def where(error):
    _, corner, current = worst_of(error)
    return f"{corner} {current} uA"


def ranked(circuits, errors, headers):
    order = sorted(range(len(circuits)), key=lambda k: (worst_of(errors[k])[0], k))
    corners = [name for name, _, _ in CORNERS]
    rows = []
    for k in order[:SHOWN]:
        error = errors[k]
        rows.append(list(circuits[k].key) + [percent(max(error[name].values())) for name in corners]
                    + [percent(worst_of(error)[0]), where(error)])
    lines = table(list(headers) + corners + ["worst", "at"], rows)

    # best candidate of every mirror size
    best = {}
    for k in order:
        best.setdefault(circuits[k].key[0], k)
    rows = [list(circuits[k].key) + [percent(worst_of(errors[k])[0]), where(errors[k])] for k in best.values()]
    lines += ["", f"best per {headers[0]}", ""] + table(list(headers) + ["worst", "at"], rows)

    passing = sum(1 for error in errors if worst_of(error)[0] <= LIMIT)
    places = [worst_of(error)[1] for error in errors]
    lines += ["", f"{passing} of {len(circuits)} candidates within {LIMIT} % at every corner and current",
              "worst case at " + ", ".join(f"{name} {places.count(name)}" for name in corners)]
    return lines


def publish(mode, lines, started):
    lines = lines + [f"wall time {time.monotonic() - started:.0f} s"]
    text = "\n".join(lines) + "\n"
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / f"{mode}.txt").write_text(text)
    print(text, end="")


# MODES
def plain_study(mode):
    started = time.monotonic()
    circuits = []
    if mode == "fixed":
        settings, label = BIAS_CURRENTS, "IB uA"
    else:
        settings, label = BIAS_RATIOS, "IB/IIN"
    for mirror in MIRRORS:
        for cascode in CASCODES:
            for bias_device in BIAS_DEVICES:
                for value in settings:
                    key = (size(mirror), size(cascode), size(bias_device), number(value))
                    circuits.append(plain_mirror(len(circuits), key, mirror, cascode, None,
                                                 (mode, value, bias_device)))
    errors = operating_errors(f"wide-swing cascode, {mode} bias", mode, circuits)
    lines = [f"wide-swing cascode mirror, {mode} bias current, best {SHOWN} of {len(circuits)}",
             "errors in %, worst of 1 uA and 8 uA per corner", ""]
    lines += ranked(circuits, errors, ("mirror", "cascode", "bias", label))
    publish(mode, lines, started)


def selfbiased_study(mode):
    started = time.monotonic()
    circuits = []
    for mirror in MIRRORS:
        for cascode in SELF_CASCODES:
            key = (size(mirror), size(cascode))
            circuits.append(plain_mirror(len(circuits), key, mirror, cascode, f"c{len(circuits)}r", None))
    errors = operating_errors("self-biased cascode", mode, circuits)
    lines = [f"self-biased cascode mirror (cascode gates on IN), best {SHOWN} of {len(circuits)}",
             "errors in %, worst of 1 uA and 8 uA per corner", ""]
    lines += ranked(circuits, errors, ("mirror", "cascode"))
    publish(mode, lines, started)


def ideal_study(mode):
    started = time.monotonic()
    count = round((VC_STOP - VC_START) / VC_STEP) + 1
    sweep = [VC_START + k * VC_STEP for k in range(count)]
    circuits = []
    for mirror in IDEAL_MIRRORS:
        for cascode in IDEAL_CASCODES:
            circuits.append(plain_mirror(len(circuits), (size(mirror), size(cascode)), mirror, cascode, "vc", None))

    decks = []
    vectors = [name for circuit in circuits for name in circuit.outputs]
    for corner in CORNERS:
        lines = corner_lines("ideal cascode gate", corner) + [f"Vvc vc 0 {VC_START}"]
        lines += [line for circuit in circuits for line in circuit.lines]
        analyses = [Analysis(f"dc{current}",
                       [f"alter vctl {current}", f"dc vvc {VC_START} {VC_STOP} {VC_STEP}"], vectors, sweep)
                  for current in CURRENTS]
        decks.append(Deck(corner[0], corner[0], lines, analyses))
    results = run_all(mode, decks)

    rows = []
    for circuit in circuits:
        best = {}
        for (name, _, _), data in zip(CORNERS, results):
            for current in CURRENTS:
                best[name, current] = min(copy_error(circuit, data[f"dc{current}"], current, k) for k in range(count))
        rows.append(list(circuit.key) + [percent(best[name, current]) for name, _, _ in CORNERS for current in CURRENTS]
                    + [percent(max(best.values()))])
    headers = ["mirror", "cascode"] + [f"{name} {current}u" for name, _, _ in CORNERS for current in CURRENTS] + ["worst"]
    lines = [f"best copy error in % over an ideal cascode gate voltage of {VC_START} V to {VC_STOP} V "
             f"in {number(VC_STEP * 1000)} mV steps, chosen per corner and current", ""]
    lines += table(headers, rows)
    passing = sum(1 for row in rows if float(row[-1]) <= LIMIT)
    lines += ["", f"{passing} of {len(rows)} sizes within {LIMIT} % at every corner and current"]
    publish(mode, lines, started)


def cell_bench(corner, title, control=None):
    lines = corner_lines(title, corner, control)
    for cell, _ in CELLS:
        lines.append(f".include {ROOT / 'schematics' / (cell + '.spice')}")
    circuits = []
    for cell, kind in CELLS:
        if kind == "n":
            lines.append(f"G{cell} vdd {cell}_in ctl 0 1u")
        else:
            lines.append(f"G{cell} {cell}_in 0 ctl 0 1u")
        lines.append(f"X{cell} {cell}_in {cell}_o1 {cell}_o2 vdd 0 {cell}")
        lines += [f"V{cell}_o{k} {cell}_o{k} 0 {VOUT}" for k in (1, 2)]
        outputs = [f"i(v{cell}_o{k})" for k in (1, 2)]
        circuits.append(Circuit((cell,), [], outputs, -1 if kind == "n" else 1))
    return lines, circuits


def settling(wave, first, last, before):
    final = wave[last]
    band = LIMIT / 100 * abs(final)
    late = [k for k in range(first, last + 1) if abs(wave[k] - final) > band]
    direction = 1 if final > before else -1
    overshoot = max(direction * (wave[k] - final) for k in range(first, last + 1)) / abs(final - before) * 100
    settle = (late[-1] + 1 - first) * STEP_TIME if late else 0.0
    return settle, max(overshoot, 0.0), bool(late) and late[-1] > (first + last) // 2


def step_study(mode):
    started = time.monotonic()
    count = round(STEP_STOP / STEP_TIME) + 1
    grid = [k * STEP_TIME for k in range(count)]
    low, high = CURRENTS
    points = [(0, low)]
    for edge, (start, stop) in zip(STEP_EDGES, ((low, high), (high, low))):
        points += [(edge, start), (edge + STEP_RISE, stop)]
    wave = " ".join(f"{t:g} {v}" for t, v in points)

    decks = []
    for corner in (c for c in CORNERS if c[0] in STEP_CORNERS):
        lines, circuits = cell_bench(corner, "regulated test cells, input step", f"pwl({wave})")
        vectors = [name for circuit in circuits for name in circuit.outputs]
        command = f"tran {STEP_TIME:g} {STEP_STOP:g} 0 {STEP_TIME:g}"
        decks.append(Deck(corner[0], corner[0], lines, [Analysis("tran", [command, "linearize"], vectors, grid)]))
    results = run_all(mode, decks)

    # each window runs from the edge to the point before the next edge
    windows = []
    for k, edge in enumerate(STEP_EDGES):
        end = STEP_EDGES[k + 1] if k + 1 < len(STEP_EDGES) else STEP_STOP
        windows.append((round(edge / STEP_TIME), round(end / STEP_TIME) - 1))

    rows = []
    for deck, data in zip(decks, results):
        for circuit in circuits:
            for k, (first, last) in enumerate(windows):
                outcomes = []
                for name in circuit.outputs:
                    output = [circuit.sign * value * 1e6 for value in data["tran"][name]]
                    outcomes.append(settling(output, first, last, output[first - 1]))
                settle = max(outcome[0] for outcome in outcomes)
                overshoot = max(outcome[1] for outcome in outcomes)
                unsettled = any(outcome[2] for outcome in outcomes)
                step = f"{low} to {high} uA" if k == 0 else f"{high} to {low} uA"
                rows.append([circuit.key[0], deck.corner, step,
                             "not settled" if unsettled else f"{settle * 1e9:.0f}", f"{overshoot:.2f}"])
    lines = ["input current step at schematic level, outputs held at 0.6 V, "
             f"{number(STEP_RISE * 1e9)} ns edges, {number(STEP_TIME * 1e9)} ns time step",
             f"settling time to within {LIMIT} % of the value reached just before the next edge", ""]
    lines += table(["cell", "corner", "step", "settle ns", "overshoot %"], rows)
    publish(mode, lines, started)


# SELF-TEST
def stand_in(gains, extra_output=False):
    lines = ["Gs vdd sr ctl 0 1u", "Vsr sr 0 0.5"]
    outputs = []
    for k, gain in enumerate(gains, 1):
        lines += [f"Fso{k} so{k} 0 Vsr {gain}", f"Vso{k} so{k} 0 {VOUT}"]
        outputs.append(f"i(vso{k})")
    if extra_output:
        outputs.append(f"i(vso{len(gains) + 1})")
    return Circuit(("stand-in",), lines, outputs, -1)


def check_study(mode):
    started = time.monotonic()
    cases = (
        ("gain", stand_in((1.003, 0.998)), (), 0.3),
        ("swapped", stand_in((0.998, 1.003)), (), 0.3),
        ("syntax", stand_in((1.003, 0.998)), ("Rbroken nb 0",), None),
        ("missing", stand_in((1.003, 0.998), extra_output=True), (), None),
    )
    failures = 0
    lines = []
    for name, circuit, extra, expected in cases:
        try:
            worst = worst_of(operating_errors(f"self-test {name}", f"check/{name}", [circuit], extra)[0])[0]
        except StudyError as error:
            good = expected is None
            text = f"failed: {error}"
        else:
            good = expected is not None and abs(worst - expected) < 1e-6
            text = f"worst {worst:.6f} %, expected " + ("a failure" if expected is None else f"{expected} %")
        failures += not good
        lines.append(f"{'ok' if good else 'not ok'} cascode_study.{name} ({text})")
    publish(mode, lines, started)
    return 1 if failures else 0


MODES = {
    "fixed": plain_study,
    "tracking": plain_study,
    "selfbiased": selfbiased_study,
    "ideal": ideal_study,
    "step": step_study,
    "check": check_study,
}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        print(f"usage: {Path(sys.argv[0]).name} {'|'.join(MODES)}", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None or not SPICEINIT.is_file():
        print("cascode_study: ngspice or the kit's .spiceinit is missing", file=sys.stderr)
        return 1
    mode = sys.argv[1]
    try:
        return MODES[mode](mode) or 0
    except StudyError as error:
        print(f"cascode_study: {mode}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
