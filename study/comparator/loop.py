#!/usr/bin/env python3
import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study" / "copier"))
sys.dont_write_bytecode = True
import measure  # noqa: E402
import study  # noqa: E402
from measure import MeasureError  # noqa: E402
from study import StudyError  # noqa: E402

RUN = ROOT / "build" / "run" / "comparator_loop"
NETLIST = ROOT / "build" / "xschem" / "comparator.spice"
CORNERS = ("tt_27", "ss_m25", "ff_125", "sf_125", "fs_m25")
# copy current of each case; the leg of fold k carries k/2 + 1 uA
CASES = {"zero_f1": (1, 1.0e-6), "zero_f7": (7, 1.0e-6), "near_f1": (1, 1.45e-6), "near_f7": (7, 4.45e-6)}
SUPPLIES = (1.08, 1.2, 1.32)
SET_POINTS = (0.45, 0.6, 0.75)
PROBE = "LOOP_PROBE"


def break_clamp(text):
    """The comparator netlist with the clamp's gate moved to a new port, and OUT made a port.

    The clamp is the only device that OUT drives into the node, so every path of the clamp loop
    passes through its gate.
    """
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt comparator ")]
    if len(heads) != 1:
        raise StudyError(f"{len(heads)} definitions of subckt comparator, expected one")
    clamps = [k for k, line in enumerate(lines) if line.split()[:1] == ["XMcl"]]
    if len(clamps) != 1:
        raise StudyError(f"{len(clamps)} clamp devices XMcl, expected one")
    words = lines[clamps[0]].split()
    if words[1:4] != ["VDD", "OUT", "N"]:
        raise StudyError(f"the clamp is not a follower from VDD with its gate on OUT: {lines[clamps[0]]}")
    if any(PROBE in line.split() for line in lines):
        raise StudyError(f"net {PROBE} is already used")
    words[2] = PROBE
    lines[clamps[0]] = " ".join(words)
    head = lines[heads[0]].split()
    params = [word for word in head if "=" in word]
    ports = [word for word in head[2:] if "=" not in word]
    lines[heads[0]] = " ".join(head[:2] + ports + ["OUT", PROBE] + params)
    return "\n".join(lines) + "\n"


def deck(corner, case, vdd, sp):
    fold, copy = CASES[case]
    per_decade, start, stop = study.AC_SWEEP
    lines = study.corner_lines(f"comparator clamp loop, {case}, {corner}, VDD {vdd:g} V, set point {sp:g} V", corner)
    lines += [f".include {RUN / 'comparator.spice'}",
              f"Vdd vdd 0 {vdd:g}", f"Vsp sp 0 {sp:g}",
              "Inb vdd nb 0.15u", "XMnb nb nb 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1",
              "XMr gc gc vdd vdd sg13_lv_pmos w=3.5u l=7u ng=1 m=1", f"Ir gc 0 {copy:g}",
              "XMu1 gl gl u1 0 sg13_lv_nmos w=2u l=10u ng=1 m=4", "XMu2 u1 gl u2 0 sg13_lv_nmos w=2u l=10u ng=1 m=4",
              "XMu3 u2 gl u3 0 sg13_lv_nmos w=2u l=10u ng=1 m=4", "XMu4 u3 gl 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=4",
              "Iu vdd gl 1u",
              f"X1 vdd vdd 0 0 gc gl sp nb n t tb out probe comparator k={fold}",
              "Vprobe probe out dc 0 ac 0", "Iprobe 0 out dc 0 ac 0"]
    commands = ["op", "let node_v = v(n)", "let out_v = v(out)", "print node_v out_v",
                "alter @vprobe[acmag]=1", "alter @iprobe[acmag]=0",
                f"ac dec {per_decade} {start:g} {stop:g}", "wrdata loop_v.txt v(out) v(probe)",
                "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
                f"ac dec {per_decade} {start:g} {stop:g}", "wrdata loop_i.txt i(vprobe)"]
    points = study.ac_points()
    tables = [study.Table("loop_v", ["v(out)", "v(probe)"], points, True),
              study.Table("loop_i", ["i(vprobe)"], points, True)]
    return study.Deck(lines, commands, tables, ["node_v", "out_v"])


def run(corner, case, vdd, sp):
    folder = RUN / f"{case}_{corner}_vdd{vdd:g}_sp{sp:g}"
    state, data = study.simulate(folder, deck(corner, case, vdd, sp))
    frequencies, voltage = data["loop_v"]
    _, current = data["loop_i"]
    # i(vprobe) flows from the clamp gate back to OUT, so the current on into the gate is its negative
    gains = [measure.tian((v_x, v_y), -i_probe)
             for v_x, v_y, i_probe in zip(voltage["v(out)"], voltage["v(probe)"], current["i(vprobe)"])]
    figures = measure.loop_figures(frequencies, gains)
    figures.update(state)
    return figures


def main():
    parser = argparse.ArgumentParser(description="loop gain of the comparator's clamp loop, outside CI")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--all", action="store_true", help="every supply and set point, not only 1.2 V and 0.6 V")
    arguments = parser.parse_args()
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None or not study.SPICEINIT.is_file() \
            or not NETLIST.is_file():
        print("comparator_loop: ngspice, the kit's .spiceinit or build/xschem/comparator.spice is missing "
              "(make netlists)", file=sys.stderr)
        return 1
    try:
        RUN.mkdir(parents=True, exist_ok=True)
        (RUN / "comparator.spice").write_text(break_clamp(NETLIST.read_text()))
    except StudyError as error:
        print(f"comparator_loop: {error}", file=sys.stderr)
        return 1
    supplies, set_points = (SUPPLIES, SET_POINTS) if arguments.all else ((1.2,), (0.6,))
    tasks = [(corner, case, vdd, sp) for case in CASES for corner in CORNERS for vdd in supplies for sp in set_points]

    def one(task):
        try:
            return task, run(*task), None
        except (StudyError, MeasureError) as error:
            return task, None, str(error)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, tasks))
    lines = ["comparator clamp loop, Tian's method at the clamp gate (build/run/comparator_loop)", "",
             f"{'case':9} {'corner':7} {'VDD':>5} {'SP':>5} {'node V':>7} {'OUT V':>6} {'unity MHz':>10} "
             f"{'margin deg':>11} {'dc gain dB':>11}"]
    failed = 0
    least = None
    for (corner, case, vdd, sp), figures, error in results:
        if error:
            lines.append(f"{case:9} {corner:7} {vdd:5.2f} {sp:5.2f} failed: {error}")
            failed += 1
            continue
        lines.append(f"{case:9} {corner:7} {vdd:5.2f} {sp:5.2f} {figures['node_v']:7.3f} {figures['out_v']:6.3f} "
                     f"{figures['unity_hz'] / 1e6:10.3g} {figures['margin_deg']:11.1f} {figures['dc_gain_db']:11.1f}")
        if least is None or figures["margin_deg"] < least[0]:
            least = (figures["margin_deg"], f"{case} {corner} VDD {vdd:g} V SP {sp:g} V")
    if least:
        lines += ["", f"least phase margin {least[0]:.1f} deg ({least[1]}), {len(results) - failed} of {len(results)} runs"]
    text = "\n".join(lines) + "\n"
    (RUN / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
