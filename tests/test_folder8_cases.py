#!/usr/bin/env python3
import os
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
from comparator_measure import MeasureError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "folder8"
NETLIST = ROOT / "build" / "xschem" / "folder8.spice"
NODESETS = ROOT / "build" / "bench" / "folder8.nodeset"
OPEN, RETURN = 4e-6, 6e-6  # s, load opened and returned in iout_open.sp
RECOVERY = 2e-6  # s after the load returns
BAND = 20.0  # nA, 2 % of a fold, the settling band
BENCH_PORTS = ["vdd", "0", "iin", "iref", "iout"] + [f"t{k}" for k in range(1, 8)]
FORWARD = 0.1  # V of junction forward bias that counts as forward-biased
RAIL = 0.1  # share of VDD within which a logic node counts as decided
CHAIN = ["out", "out2", "outd", "a"]  # nodes of comparator_stage that drive the inverter chain
PASSIVES = ("rppd", "rhigh", "cap_cmim")  # poly resistors and MIM capacitors have no junction


# NETLIST
def devices(path):
    """Every kit MOS of folder8 with its drain, source and bulk named as wrdata names them."""
    blocks = {}
    name = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            blocks[name] = ([f for f in fields[2:] if "=" not in f], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            blocks[name][1].append(fields)
    if "folder8" not in blocks or "comparator_stage" not in blocks:
        raise MeasureError(f"{path} lacks the folder8 or comparator_stage subckt")

    def walk(block, nets, prefix):
        ports, lines = blocks[block]
        found = []
        for fields in lines:
            if fields[-1] == "comparator_stage":
                inner = dict(zip(blocks["comparator_stage"][0], [net(f, nets, prefix) for f in fields[1:-1]]))
                found += walk("comparator_stage", inner, f"{prefix}{fields[0].lower()}.")
            elif len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                drain, _, source, bulk = (net(f, nets, prefix) for f in fields[1:5])
                found.append((prefix + fields[0].lower(), fields[5][-4:], drain, source, bulk))
            elif len(fields) > 4 and (fields[3] in PASSIVES or fields[4] in PASSIVES):
                continue
            else:
                raise MeasureError(f"{path}: cannot read '{' '.join(fields)}'")
        return found

    def net(name, nets, prefix):
        return nets.get(name, f"{prefix}{name.lower()}")

    top = dict(zip(blocks["folder8"][0], BENCH_PORTS))
    return walk("folder8", top, "xdut.")


# CHECKS
def voltage(columns, name):
    if name == "0":
        return 0.0
    if name not in columns:
        raise MeasureError(f"the operating point has no node {name}")
    return columns[name][0]


def forward_junctions(columns, found):
    bad = []
    for device, kind, drain, source, bulk in found:
        for terminal in (drain, source):
            bias = voltage(columns, bulk) - voltage(columns, terminal)
            if kind == "pmos":
                bias = -bias
            if bias > FORWARD:
                bad.append(f"{device} {terminal} {bias:.3f} V")
    return bad


def undecided(columns, names, vdd):
    bad = []
    for name in names:
        value = voltage(columns, name)
        if min(abs(value), abs(vdd - value)) > RAIL * vdd:
            bad.append(f"{name} {value:.3f} V")
    return bad


def comparator_nodes():
    names = [f"xdut.xc{k}.{node}" for k in range(1, 8) for node in CHAIN]
    return names + [f"xdut.{node}{k}" for k in range(1, 8) for node in ("ct", "ctb", "tb")]


# RUNS
def run_case(deck, folder):
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    for path, target in ((NETLIST, "netlists"), (NODESETS, "bench-inputs")):
        if not path.is_file():
            raise MeasureError(f"{path} is not built (make {target})")
    shutil.copy(init, folder / ".spiceinit")
    text = (CASES / deck).read_text().replace("NETLIST", str(NETLIST)).replace("NODESETS", str(NODESETS))
    (folder / "case.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, env=env,
                            timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise MeasureError(f"ngspice failed on {deck}, see {folder / 'run.log'}")
    if (folder / "tran.txt").is_file():
        return read_table(folder / "tran.txt", ["i(vload)"] + [f"v(t{k})" for k in range(1, 8)], scale="time")
    header = (folder / "op.txt").read_text().splitlines()[0].split()
    return read_table(folder / "op.txt", sorted(set(header[1:])))


def at(columns, name, time):
    times = columns["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"no data at {time:.6g} s")
    j = next(k for k in range(1, len(times)) if times[k] >= time)
    share = (time - times[j - 1]) / (times[j] - times[j - 1])
    return columns[name][j - 1] + share * (columns[name][j] - columns[name][j - 1])


def recovery(columns, vdd):
    """IOUT and the Tk 2 us after the load returns, against their values just before it opened."""
    before = OPEN - 10e-9
    after = RETURN + RECOVERY
    drift = abs(at(columns, "i(vload)", after) - at(columns, "i(vload)", before)) * 1e9
    changed = [k for k in range(1, 8)
               if (at(columns, f"v(t{k})", after) > vdd / 2) != (at(columns, f"v(t{k})", before) > vdd / 2)]
    return drift, changed


class Cases(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="folder8_cases_")
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    # OPERATING POINTS
    def test_iref_zero(self):
        """DR-11: IREF absent and IIN at 8 uA."""
        columns = run_case("iref_zero.sp", self.path)
        vdd = voltage(columns, "vdd")
        high = [f"t{k}" for k in range(1, 8) if voltage(columns, f"t{k}") > RAIL * vdd]
        self.assertEqual(high, [], "Tk not low")
        self.assertEqual(undecided(columns, comparator_nodes(), vdd), [])
        self.assertEqual(forward_junctions(columns, devices(NETLIST)), [])

    def test_iout_open(self):
        """IOUT opened for 2 us at IIN = 4 uA, then the load returns."""
        drift, changed = recovery(run_case("iout_open.sp", self.path), 1.2)
        self.assertEqual(changed, [], "Tk differ from their state before the load opened")
        self.assertLessEqual(drift, BAND)

    # CHECKS ON SMALL INPUTS
    def test_recovery_just_past(self):
        times = [0, OPEN - 10e-9, RETURN + RECOVERY, 10e-6]
        columns = {"time": times, "i(vload)": [0, 1e-6, 1.0199e-6, 1e-6]}
        columns.update({f"v(t{k})": [0, 1.2, 1.2, 1.2] if k < 4 else [0] * 4 for k in range(1, 8)})
        self.assertLessEqual(recovery(columns, 1.2)[0], BAND)
        columns["i(vload)"][2] = 1.0201e-6
        self.assertGreater(recovery(columns, 1.2)[0], BAND)
        columns["v(t5)"][2] = 0.61
        self.assertEqual(recovery(columns, 1.2)[1], [5])

    def test_recovery_outside_data(self):
        columns = {"time": [0, 1e-6], "i(vload)": [0, 0]}
        with self.assertRaises(MeasureError):
            recovery(columns, 1.2)

    def test_junction_just_past(self):
        columns = {"a": [0.5], "b": [0.3999], "w": [0.4]}
        found = [("xm1", "nmos", "a", "b", "0"), ("xm2", "pmos", "a", "b", "w")]
        self.assertEqual(forward_junctions(columns, found), [])
        columns["w"] = [0.3998]
        self.assertEqual(len(forward_junctions(columns, found)), 1)
        columns["b"] = [-0.1001]
        self.assertEqual(len(forward_junctions(columns, found)), 2)

    def test_undecided_just_past(self):
        self.assertEqual(undecided({"n": [0.1199], "p": [1.0801]}, ["n", "p"], 1.2), [])
        self.assertEqual(len(undecided({"n": [0.1201], "p": [1.0799]}, ["n", "p"], 1.2)), 2)

    def test_missing_node_fails(self):
        with self.assertRaises(MeasureError):
            undecided({"n": [0.0]}, ["n", "m"], 1.2)

    def test_netlist_walk(self):
        found = devices(NETLIST)
        stage = [d for d in found if d[0].startswith("xdut.xc3.")]
        self.assertEqual(len(stage), 23)
        clamp = next(d for d in stage if d[0] == "xdut.xc3.xmcl")
        self.assertEqual(clamp[2:], ("vdd", "xdut.c3", "0"))

    def test_garbled_netlist_fails(self):
        text = NETLIST.read_text().replace(" sg13_lv_nmos w=2u l=10u", " nmos_x w=2u l=10u", 1)
        (self.path / "bad.spice").write_text(text)
        with self.assertRaises(MeasureError):
            devices(self.path / "bad.spice")


def main():
    return line_result.run(Cases, "folder8_cases")


if __name__ == "__main__":
    sys.exit(main())
