#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
sys.dont_write_bytecode = True
import measure  # noqa: E402
import sizes_table  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "run" / "copier_study"
NETLISTS = ROOT / "build" / "xschem"
SIZES = ROOT / "sizing" / "sizes.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-25, 27, 125)
CORNERS = {f"{process}_{'m25' if temp < 0 else temp}": (process, temp)
           for process in PROCESSES for temp in TEMPERATURES}
MC_CORNER = "tt_27"

VDD = 1.2
VSET = 0.6  # IOUT, the copies and the scaler drains
IREF = 8e-6
FULL_SCALE = 8e-6
FOLD = 1e-6  # IF
COPIES = 7
SCALER_REFERENCE = 32  # quarter units
PORTS = ["VDD", "VSS", "IIN", "IOUT", "BIAS"] + [f"C{k}" for k in range(1, COPIES + 1)]
MAX_JOBS = os.cpu_count() or 1
TIMEOUT = 1800  # s, a hung ngspice fails its run

# STEP
EDGE = 1e-9
LEAD = 100e-9  # quiet time before the rising edge
BAND = 20e-9
FLAT = 2e-9
TAIL = 0.1  # share of a window that gives the final value
DIP = 0.1  # V, excursion of X that counts
STEP_WINDOW = {True: 4e-6, False: 20e-6}  # per edge, regulated or passive
STEP_POINTS = 4000  # per window, sets the largest time step

# LOOP
LOOP_CURRENTS = (0.0, 8e-6)
AC_SWEEP = (20, 0.01, 1e10)  # points per decade, start, stop
PROBE = "LOOP_PROBE"

# SUPPLY
SUPPLY_CURRENTS = (0.0, 8e-6)
SUPPLY_LIMIT = 70e-6
# Every comparator branch k carries its scaler leg's (k + 2)/2 uA at any input, because the
# node clamp keeps the leg saturated, so the branches are counted rather than measured.
COUNTED_BRANCHES = sum((k + 2) / 2 for k in range(1, COPIES + 1)) * 1e-6
BUDGET = {
    "copier_p": {
        0.0: {"comparators, bias, catch and bias-good": 6e-6, "fold units": 7e-6},
        8e-6: {"comparators, bias, catch and bias-good": 6e-6, "fold units": 0.0},
    },
    "copier_n": {
        0.0: {"comparators, bias, catch and bias-good": 6e-6, "fold units": 7e-6, "IREF": 8e-6},
        8e-6: {"comparators, bias, catch and bias-good": 6e-6, "fold units": 7e-6, "IREF": 8e-6},
    },
}

# COPY
COPY_CASES = ((1.2, 0.45), (1.2, 0.6), (1.2, 0.75), (1.08, 0.6), (1.32, 0.6))  # VDD, IOUT
COPY_SWEEP = (0.2e-6, 8e-6, 0.1e-6)

# MONTE CARLO
MC_SAMPLES = 200
FOLD_LIMIT = 120e-9
COPY_SCALE = 0.5  # comparator copies run at half scale
LOOP_GAIN = 1e4  # ideal loop that holds the scaler reference drain within 0.06 mV of VSET

BENCHES = ("step", "loop", "supply", "copy", "mc")


class StudyError(Exception):
    pass


class Form:
    def __init__(self, name, polarity, regulated, sizing):
        self.name = name
        self.polarity = polarity  # type of the copy devices
        self.regulated = regulated
        self.sizing = sizing
        self.sign = 1 if polarity == "p" else -1  # i(V) of an output source is positive where the copier sources


FORMS = {
    "copier_p": Form("copier_p", "p", True, "copier_p"),
    "copier_n": Form("copier_n", "n", True, "copier_n"),
    "passive_p": Form("passive_p", "p", False, "copier_p"),
    "passive_n": Form("passive_n", "n", False, "copier_n"),
}
BENCH_FORMS = {
    "step": ("copier_p", "copier_n", "passive_p", "passive_n"),
    "loop": ("copier_p", "copier_n"),
    "supply": ("copier_p", "copier_n"),
    "copy": ("copier_p", "copier_n", "passive_p", "passive_n"),
    "mc": ("copier_p", "copier_n"),
}


def number(value):
    return f"{value:.12g}"


def micro(value):
    return f"{value * 1e6:.12g}u"


# SIZING TABLE
class Device:
    def __init__(self, kind, width, length, segments):
        self.kind = kind
        self.width = width
        self.length = length
        self.segments = segments

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"


def read_sizes(path):
    try:
        table = sizes_table.read_table(path)
    except sizes_table.TableError as error:
        raise StudyError(str(error)) from None
    path = Path(path)

    sizes = {}
    for form, copy_kind in (("copier_p", "pmos"), ("copier_n", "nmos")):
        devices = {}
        for part, kind in (("copy", copy_kind), ("unit", "nmos" if copy_kind == "pmos" else "pmos")):
            values = {}
            for key in ("type", "w", "l", "segments"):
                name = f"{form}.{part}.{key}"
                if name not in table:
                    raise StudyError(f"{path}: {name} is missing")
                values[key] = table[name]
            if values["type"] != kind:
                raise StudyError(f"{path}: {form}.{part}.type is '{values['type']}', expected {kind}")
            try:
                width, length = float(values["w"]), float(values["l"])
                segments = int(values["segments"])
            except ValueError:
                raise StudyError(f"{path}: {form}.{part} has a value that is not a number") from None
            if not (width > 0 and length > 0 and math.isfinite(width) and math.isfinite(length)):
                raise StudyError(f"{path}: {form}.{part} needs a positive w and l")
            if not 1 <= segments <= 16:
                raise StudyError(f"{path}: {form}.{part}.segments {segments} is outside 1 to 16")
            devices[part] = Device(kind, width, length, segments)
        sizes[form] = devices
    return sizes


def unit_lines(name, device, drain, gate, source, bulk):
    nodes = [drain] + [f"{name}_{k}" for k in range(1, device.segments)] + [source]
    length = device.length / device.segments
    return [f"X{name}s{k + 1} {nodes[k]} {gate} {nodes[k + 1]} {bulk} {device.model} "
            f"w={number(device.width)}u l={number(length)}u ng=1 m=1" for k in range(device.segments)]


# NETLISTS
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_span(lines, name, where):
    starts = [k for k, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise StudyError(f"{where}: {len(starts)} definitions of subckt {name}, expected one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0].lower() == ".subckt":
            raise StudyError(f"{where}: subckt {name} holds another .subckt")
    else:
        raise StudyError(f"{where}: subckt {name} has no .ends")
    ports = lines[start].split()[2:]
    if [port.upper() for port in ports] != PORTS:
        raise StudyError(f"{where}: subckt {name} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return start, end


def prepare_netlist(text, name, where):
    lines = [line for line in logical_lines(text) if line.strip().lower() != ".end"]
    subckt_span(lines, name, where)
    return "\n".join(lines) + "\n"


def break_loop(text, name, where):
    """The netlist with the gates of the reference device moved to a new port, LOOP_PROBE.

    The gate line that drove them becomes a port too, after IIN's ports, so the bench can drive
    the probe between the two. Every path of the loop passes through the reference gate.
    """
    lines = [line for line in logical_lines(text) if line.strip().lower() != ".end"]
    start, end = subckt_span(lines, name, where)
    body = range(start + 1, end)
    if any(PROBE.lower() in (word.lower() for word in lines[k].split()) for k in body):
        raise StudyError(f"{where}: net {PROBE} is already used in {name}")
    found = [k for k in body if lines[k].split() and lines[k].split()[0].lower().startswith("xmref")]
    if not found:
        raise StudyError(f"{where}: no reference device XMref in {name}")
    gates = set()
    for k in found:
        words = lines[k].split()
        if len(words) < 6 or words[5].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise StudyError(f"{where}: {words[0]} is not a kit device with four terminals: {lines[k]}")
        gates.add(words[2])
        words[2] = PROBE
        lines[k] = " ".join(words)
    if len(gates) != 1:
        raise StudyError(f"{where}: the reference segments sit on {len(gates)} gate nets, expected one")
    gate = gates.pop()
    if gate.upper() in PORTS:
        raise StudyError(f"{where}: the reference gate sits on port {gate}")
    lines[start] += f" {gate} {PROBE}"
    return "\n".join(lines) + "\n"


def passive_netlist(form, sizes):
    copy = sizes[form.sizing]["copy"]
    rail = "VDD" if form.polarity == "p" else "VSS"
    lines = [f"* passive diode copier of the {form.sizing} device areas",
             f".subckt {form.name} {' '.join(PORTS)}"]
    for k in (1, 2):
        lines += unit_lines(f"Mref{k}", copy, "IIN", "IIN", rail, rail)
    for k in (1, 2):
        lines += unit_lines(f"Mix{k}", copy, "IOUT", "IIN", rail, rail)
    for k in range(1, COPIES + 1):
        lines += unit_lines(f"Mc{k}", copy, f"C{k}", "IIN", rail, rail)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# DECKS
class Table:
    def __init__(self, name, vectors, points=None, complex_values=False):
        self.name = name
        self.vectors = vectors
        self.points = points
        self.complex_values = complex_values


class Deck:
    def __init__(self, lines, commands, tables=(), figures=()):
        self.lines = lines
        self.commands = commands
        self.tables = list(tables)
        self.figures = list(figures)


class Dut:
    """Bench lines around a circuit, with the nodes that the benches drive and probe."""

    def __init__(self, lines, polarity, ix="i(viout)", ix_sign=None, x="iin", probes=()):
        self.lines = lines
        self.probes = list(probes)  # saved beside IX and V(X) for inspection
        self.polarity = polarity
        self.ix = ix
        self.ix_sign = ix_sign if ix_sign is not None else (1 if polarity == "p" else -1)
        self.x = x

    def iin(self, value):
        # IIN is drawn out of X in the PMOS form and pushed into it in the NMOS form
        nodes = f"{self.x} 0" if self.polarity == "p" else f"vbench {self.x}"
        return f"Iin {nodes} {value}"


def corner_lines(title, corner, library=None, seed=None):
    process, temp = CORNERS[corner]
    lines = [title,
             f".lib cornerMOSlv.lib {library or 'mos_' + process}",
             ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ",
             f".temp {temp}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def scaler_reference(form, sizes, held=False):
    """The bench's scaler reference that makes BIAS, as a diode or with its drain held at VSET."""
    unit = sizes[form.sizing]["unit"]
    source = "0" if unit.kind == "nmos" else "vbench"
    drain = "sref" if held else "bias"
    lines = []
    for k in range(1, SCALER_REFERENCE + 1):
        lines += unit_lines(f"Ms{k}", unit, drain, "bias", source, source)
    lines.append(f"Iref vbench {drain} {micro(IREF)}" if unit.kind == "nmos" else f"Iref {drain} 0 {micro(IREF)}")
    if held:
        # A plain E source lets Newton settle on BIAS tens of kV from the rail, so the ideal loop
        # is a B source held inside the supply by a tanh. A gain of 1e5 still sent the Newton
        # iterates far enough to trip the resistor model's vmax warning in 2 of 200 samples.
        half = VDD / 2
        lines += [f"Bbias bias 0 V = {number(half)} + {number(half)} * tanh({LOOP_GAIN:g} * (v(sref) - {number(VSET)}) "
                  f"/ {number(half)})", f".nodeset v(sref)={number(VSET)}"]
    return lines


def form_dut(form, sizes, netlist, probe=False, held=False):
    pins = "vdd 0 iin iout bias " + " ".join(f"c{k}" for k in range(1, COPIES + 1))
    lines = [f".include {netlist}",
             f"Vdd vdd 0 {number(VDD)}",
             "Ebench vbench 0 vdd 0 1",
             f"Xdut {pins}{' gdrive probe' if probe else ''} {form.name}",
             f"Viout iout 0 {number(VSET)}"]
    lines += [f"Vc{k} c{k} 0 {number(VSET)}" for k in range(1, COPIES + 1)]
    lines += scaler_reference(form, sizes, held)
    probes = ["v(xdut.g)", "v(xdut.gc)", "v(xdut.sp)"] if form.regulated else []
    return Dut(lines, form.polarity, probes=probes)


def control(commands):
    return [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=12"] + commands + [".endc", ".end"]


# RUNNING NGSPICE
def simulate(folder, deck):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice links OpenMP, so the thread count is pinned in the copied startup file as well
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(deck.lines + control(deck.commands)) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    # line buffering keeps the order of stdout and stderr, which the log check relies on
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder,
                                     env=environment, stdin=subprocess.DEVNULL, stdout=log,
                                     stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{where}: ngspice ran longer than {TIMEOUT} s") from None
    if process.returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {process.returncode}")
    log = measure.read_text(folder / "run.log")
    measure.check_log(log, str(where))
    figures = measure.parse_figures(log, deck.figures, str(where)) if deck.figures else {}
    tables = {}
    for table in deck.tables:
        text = measure.read_text(folder / f"{table.name}.txt")
        tables[table.name] = measure.parse_table(text, table.vectors, f"{where}/{table.name}.txt",
                                                 table.points, table.complex_values)
    return figures, tables


# STEP BENCH
def step_deck(title, corner, dut, low, high, window):
    rise = LEAD
    fall = rise + window
    stop = fall + window
    points = [(0, low), (rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    wave = " ".join(f"{number(t)} {micro(value)}" for t, value in points)
    largest = window / STEP_POINTS
    # The default trapezoidal rule leaves a slowly decaying error of tens of nA in the kit's
    # terminal currents after a full-scale step, as large as the band, so Gear is used.
    lines = corner_lines(title, corner) + [".option method=gear"] + dut.lines + [dut.iin(f"pwl({wave})")]
    vectors = [dut.ix, f"v({dut.x})"] + dut.probes
    commands = [f"tran {number(largest)} {number(stop)} 0 {number(largest)}", "wrdata step.txt " + " ".join(vectors)]
    return Deck(lines, commands, [Table("step", vectors)]), (rise, fall, stop)


def step_figures(tables, timing, dut):
    rise, fall, stop = timing
    times, columns = tables["step"]
    current = [dut.ix_sign * value for value in columns[dut.ix]]
    settle_rise, high, _ = measure.settling(times, current, rise + EDGE / 2, fall, "rise", BAND, TAIL, FLAT)
    settle_fall, low, _ = measure.settling(times, current, fall + EDGE / 2, stop, "fall", BAND, TAIL, FLAT)
    x = measure.excursion(times, columns[f"v({dut.x})"], fall + EDGE / 2, stop, DIP, TAIL)
    return {
        "settle_rise_ns": settle_rise * 1e9,
        "settle_fall_ns": settle_fall * 1e9,
        "ix_high_ua": high * 1e6,
        "ix_low_ua": low * 1e6,
        "x_lowest_v": x["lowest"],
        "x_below_ns": x["below"] * 1e9,
        "x_highest_v": x["highest"],
        "x_above_ns": x["above"] * 1e9,
        "x_final_v": x["final"],
    }


def fold_figures(tables, timing, dut):
    """When IX passes fold 1 on the falling step and fold 7 on the rising one, for the comparator's budget."""
    rise, fall, _ = timing
    times, columns = tables["step"]
    current = [dut.ix_sign * value for value in columns[dut.ix]]
    fold1 = measure.passing(times, current, fall + EDGE / 2, 1 * FOLD, "fall") - (fall + EDGE / 2)
    fold7 = measure.passing(times, current, rise + EDGE / 2, 7 * FOLD, "rise") - (rise + EDGE / 2)
    return {"fold1_fall_ns": fold1 * 1e9, "fold7_rise_ns": fold7 * 1e9}


def step_run(study, form, corner, folder):
    dut = form_dut(form, study.sizes, study.netlists[form.name])
    deck, timing = step_deck(f"copier study, step, {form.name}, {corner}", corner, dut, 0.0, FULL_SCALE,
                             STEP_WINDOW[form.regulated])
    _, tables = simulate(folder, deck)
    return step_figures(tables, timing, dut) | fold_figures(tables, timing, dut)


# LOOP BENCH
def ac_points():
    per_decade, start, stop = AC_SWEEP
    count = round(math.log10(stop / start) * per_decade) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def loop_deck(lines, x="iin"):
    """Two AC runs per input current: 1 V in series from the driven side x to the probe side, then 1 A into x."""
    lines = lines + [f"Vprobe probe {x} dc 0 ac 0", f"Iprobe 0 {x} dc 0 ac 0"]
    per_decade, start, stop = AC_SWEEP
    commands, tables = [], []
    for current in LOOP_CURRENTS:
        tag = f"{current * 1e6:g}ua"
        commands += [f"alter @iin[dc]={number(current)}",
                     "alter @vprobe[acmag]=1", "alter @iprobe[acmag]=0",
                     f"ac dec {per_decade} {number(start)} {number(stop)}",
                     f"wrdata loop_{tag}_v.txt v({x}) v(probe)",
                     "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
                     f"ac dec {per_decade} {number(start)} {number(stop)}",
                     f"wrdata loop_{tag}_i.txt i(vprobe)"]
        tables += [Table(f"loop_{tag}_v", [f"v({x})", "v(probe)"], ac_points(), True),
                   Table(f"loop_{tag}_i", ["i(vprobe)"], ac_points(), True)]
    return Deck(lines, commands, tables)


def loop_gains(data, current, x="iin"):
    tag = f"{current * 1e6:g}ua"
    frequencies, voltage = data[f"loop_{tag}_v"]
    _, injected = data[f"loop_{tag}_i"]
    # i(vprobe) flows from the gate side back to X, so the current on into the gate is its negative
    gains = [measure.tian((v_x, v_y), -i_probe)
             for v_x, v_y, i_probe in zip(voltage[f"v({x})"], voltage["v(probe)"], injected["i(vprobe)"])]
    return frequencies, gains


def loop_run(study, form, corner, folder):
    dut = form_dut(form, study.sizes, study.loop_netlists[form.name], probe=True)
    lines = corner_lines(f"copier study, loop, {form.name}, {corner}", corner) + dut.lines + [dut.iin("dc 0")]
    _, data = simulate(folder, loop_deck(lines, x="gdrive"))
    figures = {}
    for current in LOOP_CURRENTS:
        tag = f"{current * 1e6:g}ua"
        loop = measure.loop_figures(*loop_gains(data, current, x="gdrive"))
        figures[f"unity_mhz_{tag}"] = loop["unity_hz"] / 1e6
        figures[f"margin_deg_{tag}"] = loop["margin_deg"]
        figures[f"dc_gain_db_{tag}"] = loop["dc_gain_db"]
    return figures


# SUPPLY BENCH
def supply_run(study, form, corner, folder):
    dut = form_dut(form, study.sizes, study.netlists[form.name])
    lines = corner_lines(f"copier study, supply, {form.name}, {corner}", corner) + dut.lines + [dut.iin("dc 0")]
    commands, names = [], []
    copies = " + ".join(f"i(vc{k})" for k in range(1, COPIES + 1))
    for current in SUPPLY_CURRENTS:
        tag = f"{current * 1e6:g}ua"
        commands += [f"alter @iin[dc]={number(current)}", "op",
                     f"let idd_{tag} = -i(vdd)",
                     f"let copies_{tag} = {form.sign} * ({copies})",
                     f"let ix_{tag} = {form.sign} * i(viout)",
                     f"print idd_{tag} copies_{tag} ix_{tag}"]
        names += [f"idd_{tag}", f"copies_{tag}", f"ix_{tag}"]
    values, _ = simulate(folder, Deck(lines, commands, figures=names))

    figures = {}
    for current in SUPPLY_CURRENTS:
        tag = f"{current * 1e6:g}ua"
        # PMOS copies are fed from VDD, NMOS copies from their own pins, which the VDD pin does not carry
        fed = values[f"copies_{tag}"] if form.polarity == "p" else 0.0
        own = values[f"idd_{tag}"] - fed
        budget = sum(BUDGET[form.name][current].values())
        figures.update({
            f"pin_ua_{tag}": values[f"idd_{tag}"] * 1e6,
            f"copies_ua_{tag}": values[f"copies_{tag}"] * 1e6,
            f"own_ua_{tag}": own * 1e6,
            f"counted_ua_{tag}": COUNTED_BRANCHES * 1e6,
            f"budget_ua_{tag}": budget * 1e6,
            f"total_ua_{tag}": (own + COUNTED_BRANCHES + budget) * 1e6,
            f"ix_ua_{tag}": values[f"ix_{tag}"] * 1e6,
        })
    return figures


# COPY BENCH
def copy_tag(vdd, vout):
    return f"vdd{vdd:.2f}_iout{vout:.2f}".replace(".", "p")


def copy_run(study, form, corner, folder):
    dut = form_dut(form, study.sizes, study.netlists[form.name])
    lines = corner_lines(f"copier study, copy, {form.name}, {corner}", corner) + dut.lines + [dut.iin("dc 0")]
    start, stop, step = COPY_SWEEP
    count = round((stop - start) / step) + 1
    sweep = [start + k * step for k in range(count)]
    commands, tables = [], []
    for vdd, vout in COPY_CASES:
        tag = copy_tag(vdd, vout)
        commands += [f"alter @vdd[dc]={number(vdd)}", f"alter @viout[dc]={number(vout)}",
                     f"dc iin {number(start)} {number(stop)} {number(step)}",
                     f"wrdata copy_{tag}.txt {dut.ix}"]
        tables.append(Table(f"copy_{tag}", [dut.ix], sweep))
    _, data = simulate(folder, Deck(lines, commands, tables))
    figures = {}
    for vdd, vout in COPY_CASES:
        tag = copy_tag(vdd, vout)
        inputs, columns = data[f"copy_{tag}"]
        _, error, where = measure.copy_errors(inputs, [dut.ix_sign * value for value in columns[dut.ix]])
        figures[f"error_na_{tag}"] = error * 1e9
        figures[f"at_ua_{tag}"] = where * 1e6
    return figures


# MONTE CARLO BENCH
def mc_run(study, form, sample, folder):
    seed = sample + 1
    dut = form_dut(form, study.sizes, study.netlists[form.name], held=True)
    unit = study.sizes[form.sizing]["unit"]
    source = "0" if unit.kind == "nmos" else "vbench"
    lines = corner_lines(f"copier study, mc, {form.name}, sample {sample} seed {seed}", MC_CORNER,
                         "mos_tt_mismatch", seed) + dut.lines + [dut.iin("dc 0")]
    for fold in range(1, COPIES + 1):
        for k in range(1, 2 * (fold + 2) + 1):
            lines += unit_lines(f"Ml{fold}u{k}", unit, f"leg{fold}", "bias", source, source)
        lines.append(f"Vleg{fold} leg{fold} 0 {number(VSET)}")
    vectors = [f"i(vc{k})" for k in range(1, COPIES + 1)] + [f"i(vleg{k})" for k in range(1, COPIES + 1)]
    commands = [f"dc iin 1e-6 {number(COPIES * 1e-6)} 1e-6", "wrdata mc.txt " + " ".join(vectors)]
    points = [k * 1e-6 for k in range(1, COPIES + 1)]
    _, data = simulate(folder, Deck(lines, commands, [Table("mc", vectors, points)]))
    _, columns = data["mc"]
    errors = {}
    for fold in range(1, COPIES + 1):
        copy = form.sign * columns[f"i(vc{fold})"][fold - 1]
        leg = -form.sign * columns[f"i(vleg{fold})"][fold - 1]
        errors[fold] = (copy - leg) / COPY_SCALE
    return errors


# THE STUDY
class Study:
    def __init__(self, sizes, netlists, loop_netlists):
        self.sizes = sizes
        self.netlists = netlists
        self.loop_netlists = loop_netlists


RUNNERS = {"step": step_run, "loop": loop_run, "supply": supply_run, "copy": copy_run}


def prepare(forms, looped, sizes_path, netlist_folder):
    sizes = read_sizes(sizes_path)
    folder = RUN / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    netlists, loop_netlists = {}, {}
    for name in forms:
        form = FORMS[name]
        path = folder / f"{name}.spice"
        if form.regulated:
            source = Path(netlist_folder) / f"{name}.spice"
            if not source.is_file():
                raise StudyError(f"netlist {source} is missing (make netlists)")
            text = source.read_text()
            path.write_text(prepare_netlist(text, name, str(source)))
            if name in looped:
                loop_path = folder / f"{name}_loop.spice"
                loop_path.write_text(break_loop(text, name, str(source)))
                loop_netlists[name] = loop_path
        else:
            path.write_text(passive_netlist(form, sizes))
        netlists[name] = path
    return Study(sizes, netlists, loop_netlists)


def tasks_for(benches, forms, corners, samples):
    tasks = []
    for bench in benches:
        # the passive bench is the step bench on the two passive forms
        names = ("passive_p", "passive_n") if bench == "passive" else BENCH_FORMS[bench]
        bench = "step" if bench == "passive" else bench
        for name in names:
            if name not in forms:
                continue
            if bench == "mc":
                keys = range(1, samples + 1)
            else:
                keys = corners
            tasks += [(bench, name, key) for key in keys if (bench, name, key) not in tasks]
    return tasks


def run_task(study, task):
    bench, name, key = task
    form = FORMS[name]
    started = time.monotonic()
    try:
        if bench == "mc":
            folder = RUN / bench / name / MC_CORNER / f"s{key:03d}"
            result = {"status": "ok", "errors": mc_run(study, form, key, folder)}
        else:
            folder = RUN / bench / name / key
            result = {"status": "ok", "figures": RUNNERS[bench](study, form, key, folder)}
    except (StudyError, MeasureError) as error:
        result = {"status": "failed", "reason": str(error)}
    result["seconds"] = round(time.monotonic() - started, 2)
    return result


def collect(tasks, outcomes):
    results = {}
    for (bench, name, key), outcome in zip(tasks, outcomes):
        entry = results.setdefault(bench, {}).setdefault(name, {"runs": {}})
        entry["runs"][str(key) if bench != "mc" else f"s{key:03d}"] = outcome
    for name, entry in results.get("mc", {}).items():
        runs = entry["runs"]
        failed = [key for key, run in runs.items() if run["status"] != "ok"]
        entry["samples"] = len(runs)
        entry["seeds"] = f"sample s uses seed s + 1, 1 to {len(runs)}"
        if failed:
            entry["status"] = "failed"
            entry["reason"] = f"{len(failed)} of {len(runs)} samples failed"
            continue
        errors = {fold: [runs[key]["errors"][fold] for key in sorted(runs)] for fold in range(1, COPIES + 1)}
        try:
            table = measure.fold_margins(errors, FOLD_LIMIT)
        except MeasureError as error:
            entry["status"] = "failed"
            entry["reason"] = str(error)
            continue
        entry["status"] = "ok"
        entry["folds"] = {str(fold): {"mean_na": row["mean"] * 1e9, "sigma_na": row["sigma"] * 1e9,
                                      "margin_sigma": row["margin"]} for fold, row in table.items()}
        entry["worst_fold"] = measure.worst({fold: row["margin"] for fold, row in table.items()}, greatest=False)
    return results


# SUMMARY
# figure, unit label, True where the greatest value is the worst
ROWS = {
    "step": [("settle_rise_ns", "ns", True), ("settle_fall_ns", "ns", True),
             ("fold1_fall_ns", "ns", True), ("fold7_rise_ns", "ns", True),
             ("x_lowest_v", "V", False), ("x_below_ns", "ns", True),
             ("x_highest_v", "V", True), ("x_above_ns", "ns", True)],
    "loop": [(f"{figure}_{current * 1e6:g}ua", unit, greatest) for current in LOOP_CURRENTS
             for figure, unit, greatest in (("unity_mhz", "MHz", False), ("margin_deg", "deg", False),
                                            ("dc_gain_db", "dB", False))],
    "supply": [(f"{figure}_{current * 1e6:g}ua", "uA", True) for current in SUPPLY_CURRENTS
               for figure in ("pin_ua", "own_ua", "total_ua")],
    "copy": [(f"error_na_{copy_tag(vdd, vout)}", "nA", None) for vdd, vout in COPY_CASES],
}


def table(headers, rows):
    widths = [max(len(str(row[k])) for row in [headers] + rows) for k in range(len(headers))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [headers] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def show(value):
    return f"{value:.4g}"


def run_times(runs):
    seconds = [run["seconds"] for run in runs.values()]
    return [str(len(seconds)), f"{sum(seconds) / len(seconds):.1f}", f"{max(seconds):.1f}", f"{sum(seconds):.0f}"]


def ordered(entries):
    return [(name, entries[name]) for name in FORMS if name in entries]


def summary(results):
    rows, failures, timing = [], [], []
    for bench in BENCHES:
        if bench == "mc":
            continue
        for name, entry in ordered(results.get(bench, {})):
            runs = entry["runs"]
            good = {corner: run["figures"] for corner, run in runs.items() if run["status"] == "ok"}
            failures += [f"{bench} {name} {corner}: {run['reason']}" for corner, run in runs.items()
                         if run["status"] != "ok"]
            count = f"{len(good)}/{len(runs)}"
            for figure, unit, greatest in ROWS[bench]:
                if not good:
                    rows.append([bench, figure, name, "failed", "", "", count])
                    continue
                # a figure added to a bench after a form was last run is shown as not run for that form
                if not any(figure in figures for figures in good.values()):
                    rows.append([bench, figure, name, "not run", "", "", count])
                    continue
                values = {corner: figures[figure] for corner, figures in good.items()}
                if greatest is None:
                    corner = measure.worst({key: abs(value) for key, value in values.items()})
                else:
                    corner = measure.worst(values, greatest)
                rows.append([bench, figure, name, show(values[corner]), unit, corner, count])
            timing.append([bench, name] + run_times(runs))

    lines = ["copier study, worst value over the corners run (ok/run counts the corners that gave figures)", ""]
    lines += table(["bench", "figure", "form", "worst", "unit", "corner", "ok/run"], rows)

    supply = []
    for name, entry in ordered(results.get("supply", {})):
        good = {corner: run["figures"] for corner, run in entry["runs"].items() if run["status"] == "ok"}
        for current in SUPPLY_CURRENTS:
            tag = f"{current * 1e6:g}ua"
            if not good:
                continue
            corner = measure.worst({key: figures[f"total_ua_{tag}"] for key, figures in good.items()})
            figures = good[corner]
            total = figures[f"total_ua_{tag}"]
            budget = ", ".join(f"{row} {value * 1e6:g}" for row, value in BUDGET[name][current].items())
            supply.append([name, f"{current * 1e6:g}", corner, show(figures[f"pin_ua_{tag}"]),
                           show(figures[f"copies_ua_{tag}"]), show(figures[f"own_ua_{tag}"]),
                           show(figures[f"counted_ua_{tag}"]), budget, show(total),
                           "within" if total <= SUPPLY_LIMIT * 1e6 else "over"])
    if supply:
        lines += ["", f"supply at the worst corner, uA, against {SUPPLY_LIMIT * 1e6:g} uA "
                      "(copies are subtracted from the pin current where VDD feeds them)", ""]
        lines += table(["form", "IIN uA", "corner", "pin", "copies", "own", "counted branches", "budgeted rows",
                        "total", f"{SUPPLY_LIMIT * 1e6:g} uA"], supply)

    for name, entry in ordered(results.get("mc", {})):
        timing.append(["mc", name] + run_times(entry["runs"]))
        if entry["status"] != "ok":
            failures.append(f"mc {name}: {entry['reason']}")
            failures += [f"mc {name} {key}: {run['reason']}" for key, run in entry["runs"].items()
                         if run["status"] != "ok"]
            continue
        lines += ["", f"fold error in input terms, {name}, {entry['samples']} samples at {MC_CORNER} "
                      f"(seed = sample + 1), margin = ({FOLD_LIMIT * 1e9:g} nA - |mean|) / sigma", ""]
        folds = [[fold, show(row["mean_na"]), show(row["sigma_na"]), f"{row['margin_sigma']:.2f}"]
                 for fold, row in entry["folds"].items()]
        lines += table(["fold", "mean nA", "sigma nA", "margin sigma"], folds)
        lines.append(f"least margin at fold {entry['worst_fold']}")

    if timing:
        lines += ["", "run time per bench and form, s of one core", ""]
        lines += table(["bench", "form", "runs", "mean s", "longest s", "total s"], timing)
    lines += ["", f"{len(failures)} failures"] + failures
    return lines, failures


# COMMAND LINE
def choose(text, allowed, what):
    chosen = [item for item in text.split(",") if item]
    unknown = [item for item in chosen if item not in allowed]
    if unknown or not chosen:
        raise StudyError(f"unknown {what} {', '.join(unknown) or '(none)'}; choose from {', '.join(allowed)}")
    return chosen


def main():
    parser = argparse.ArgumentParser(prog="study.py")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("benches", nargs="*", metavar="BENCH", help=f"{', '.join(BENCHES)} or passive; default all")
    run.add_argument("--forms", default=",".join(FORMS))
    run.add_argument("--corners", default=",".join(CORNERS), help=f"mc always runs at {MC_CORNER}")
    run.add_argument("--jobs", type=int, default=MAX_JOBS)
    run.add_argument("--samples", type=int, default=MC_SAMPLES)
    run.add_argument("--sizes", default=str(SIZES))
    run.add_argument("--netlists", default=str(NETLISTS))
    arguments = parser.parse_args()

    try:
        benches = choose(",".join(arguments.benches or BENCHES), BENCHES + ("passive",), "bench")
        forms = choose(arguments.forms, FORMS, "form")
        corners = choose(arguments.corners, CORNERS, "corner")
        if not 1 <= arguments.jobs <= MAX_JOBS:
            raise StudyError(f"--jobs must be 1 to {MAX_JOBS}")
        if arguments.samples < 2:
            raise StudyError("--samples must be 2 or more")
        tasks = tasks_for(benches, forms, corners, arguments.samples)
        if not tasks:
            raise StudyError("no bench applies to the forms chosen")
        if shutil.which("ngspice") is None or shutil.which("stdbuf") is None or not SPICEINIT.is_file():
            raise StudyError("ngspice, stdbuf or the kit's .spiceinit is missing")
        used = [name for name in FORMS if any(task[1] == name for task in tasks)]
        looped = [name for name in used if ("loop", name, corners[0]) in tasks]
        study = prepare(used, looped, arguments.sizes, arguments.netlists)
    except StudyError as error:
        print(f"copier_study: {error}", file=sys.stderr)
        return 1

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        outcomes = list(pool.map(lambda task: run_task(study, task), tasks))
    fresh = collect(tasks, outcomes)

    # results of earlier runs stay, except for every bench and form run now
    path = RUN / "results.json"
    results = {}
    if path.is_file():
        try:
            results = json.loads(path.read_text())
        except json.JSONDecodeError:
            print(f"copier_study: {path} is garbled and is replaced", file=sys.stderr)
    for bench, entries in fresh.items():
        results.setdefault(bench, {}).update(entries)
    path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")

    lines, failures = summary(results)
    _, fresh_failures = summary(fresh)
    lines.append(f"wall time of this run {time.monotonic() - started:.0f} s, {len(tasks)} ngspice runs, "
                 f"{arguments.jobs} at once")
    text = "\n".join(lines) + "\n"
    (RUN / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if fresh_failures else 0


if __name__ == "__main__":
    sys.exit(main())
