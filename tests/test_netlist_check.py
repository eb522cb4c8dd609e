#!/usr/bin/env python3
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.dont_write_bytecode = True
import line_result  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "netlist_check.py"
CASES = ROOT / "tests" / "cases" / "netlist"
NODE_DEVICE = re.compile(r"XM[cl](_s\d+)? ")  # the comparator's copy and leg


class NetlistCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="netlist_check_")
        self.netlist = (CASES / "copier_p.spice").read_text()
        self.table = (CASES / "sizes.tcl").read_text()

    def tearDown(self):
        self.folder.cleanup()

    def run_check(self, netlist=None, table=None, form="copier_p"):
        folder = Path(self.folder.name)
        (folder / "n.spice").write_text(self.netlist if netlist is None else netlist)
        (folder / "s.tcl").write_text(self.table if table is None else table)
        return subprocess.run([sys.executable, TOOL, folder / "n.spice", form, folder / "s.tcl"],
                              capture_output=True, text=True)

    def assert_fails(self, result, words, code=1):
        self.assertEqual(result.returncode, code, result.stdout + result.stderr)
        self.assertIn(words, result.stdout)

    # COMPARATOR
    def run_comparator(self, change=None):
        netlist = (CASES / "comparator.spice").read_text()
        if change:
            self.assertIn(change[0], netlist)
            netlist = netlist.replace(*change)
        return self.run_check(netlist, (CASES / "sizes.tcl").read_text(), "comparator")

    def test_comparator_matches(self):
        result = self.run_comparator()
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("comparator matches the sizing table", result.stdout)

    def test_comparator_leg_units(self):
        change = ("XMl N GL VSSL VSS sg13_lv_nmos w=1u l=8u ng=1 m='2*k+4'",
                  "XMl N GL VSSL VSS sg13_lv_nmos w=1u l=8u ng=1 m='2*k+3'")
        self.assert_fails(self.run_comparator(change), "FAIL Ml: m = '2*k+3'")

    def test_comparator_copy_segment_missing(self):
        change = ("XMc_s2 Mc_1 GC VDDC VDDC sg13_lv_pmos w=2.5u l=6u ng=1 m=1\n", "")
        self.assert_fails(self.run_comparator(change), "FAIL Mc_s2: missing")

    def test_comparator_ports(self):
        change = (".subckt comparator VDD VDDC VSS VSSL", ".subckt comparator VDD VSS VDDC VSSL")
        self.assert_fails(self.run_comparator(change), "expected VDD VDDC VSS VSSL", code=2)

    # COMPARATOR STAGE
    def run_stage(self, ports="VDD VSS SP NB N T TB"):
        lines = [line for line in (CASES / "comparator.spice").read_text().splitlines()
                 if not NODE_DEVICE.match(line)]
        lines[0] = f".subckt comparator_stage {ports}"
        return self.run_check("\n".join(lines) + "\n", form="comparator_stage")

    def test_comparator_stage_matches(self):
        result = self.run_stage()
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("comparator_stage matches the sizing table (23 devices)", result.stdout)

    def test_comparator_stage_ports(self):
        self.assert_fails(self.run_stage("VDD VSS NB SP N T TB"), "expected VDD VSS SP NB N T TB", code=2)

    # SIZES
    def test_fixture_matches(self):
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("matches the sizing table (22 devices)", result.stdout)

    def test_width_just_past_tolerance(self):
        netlist = self.netlist.replace("XMc3_s2 Mc3_1 GC VDD VDD sg13_lv_pmos w=2.5u", "XMc3_s2 Mc3_1 GC VDD VDD sg13_lv_pmos w=2.500003u")
        self.assert_fails(self.run_check(netlist), "FAIL Mc3_s2: w = 2.5 um, table gives 2.5 um")

    def test_width_just_inside_tolerance(self):
        netlist = self.netlist.replace("XMc3_s2 Mc3_1 GC VDD VDD sg13_lv_pmos w=2.5u", "XMc3_s2 Mc3_1 GC VDD VDD sg13_lv_pmos w=2.5000024u")
        self.assertEqual(self.run_check(netlist).returncode, 0)

    def test_reference_is_two_units(self):
        netlist = self.netlist.replace("XMref_s1 IIN G Mref_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=2",
                                       "XMref_s1 IIN G Mref_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1")
        self.assert_fails(self.run_check(netlist), "FAIL Mref_s1: m = 1, ng = 1, expected 2 units of ng = 1")

    def test_reference_fingers(self):
        netlist = self.netlist.replace("XMix_s1 IOUT G Mix_1 VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=2",
                                       "XMix_s1 IOUT G Mix_1 VDD sg13_lv_pmos w=2.5u l=6u ng=2 m=2")
        self.assert_fails(self.run_check(netlist), "FAIL Mix_s1: m = 2, ng = 2, expected 2 units of ng = 1")

    def test_bias_unit_count(self):
        netlist = self.netlist.replace("XMpbs PB BIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=2",
                                       "XMpbs PB BIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=3")
        self.assert_fails(self.run_check(netlist), "FAIL Mpbs: m = 3")

    def test_segment_length(self):
        netlist = self.netlist.replace("XMix_s2 Mix_1 G VDD VDD sg13_lv_pmos w=2.5u l=6u", "XMix_s2 Mix_1 G VDD VDD sg13_lv_pmos w=2.5u l=12u")
        self.assert_fails(self.run_check(netlist), "FAIL Mix_s2: l = 12 um, table gives 6 um")

    def test_unit_length(self):
        netlist = self.netlist.replace("XMpbs PB BIAS VSS VSS sg13_lv_nmos w=1u l=8u", "XMpbs PB BIAS VSS VSS sg13_lv_nmos w=1u l=0.13u")
        self.assert_fails(self.run_check(netlist), "FAIL Mpbs: l = 0.13 um, table gives 8 um")

    def test_missing_segment(self):
        netlist = "\n".join(line for line in self.netlist.splitlines() if not line.startswith("XMc7_s2"))
        self.assert_fails(self.run_check(netlist), "FAIL Mc7_s2: missing")

    def test_segment_count_changed(self):
        table = self.table.replace("copier_p.copy.segments  2", "copier_p.copy.segments  1")
        self.assert_fails(self.run_check(table=table), "FAIL Mref: missing")

    def test_extra_segment(self):
        netlist = self.netlist.replace(".ends", "XMc1_s3 X GC VDD VDD sg13_lv_pmos w=2.5u l=6u ng=1 m=1\n.ends")
        self.assert_fails(self.run_check(netlist), "FAIL Mc1_s3: segment that the table does not ask for")

    # CIRCUIT
    def test_ideal_source_fails(self):
        netlist = self.netlist.replace(".ends", "V1 SP 0 0.6\n.ends")
        self.assert_fails(self.run_check(netlist), "element that is not a kit device", 2)

    def test_ideal_resistor_fails(self):
        netlist = self.netlist.replace(".ends", "R1 G GC 1k\n.ends")
        self.assert_fails(self.run_check(netlist), "element that is not a kit device", 2)

    def test_unknown_model_fails(self):
        netlist = self.netlist.replace("sg13_lv_nmos w=1u l=8u ng=1 m=2", "nokit_nmos w=1u l=8u ng=1 m=2")
        self.assert_fails(self.run_check(netlist), "XMpbs is not a kit device", 2)

    def test_port_order(self):
        netlist = self.netlist.replace("VDD VSS IIN IOUT BIAS", "VSS VDD IIN IOUT BIAS")
        self.assert_fails(self.run_check(netlist), "expected VDD VSS IIN", 2)

    def test_wrong_form(self):
        self.assert_fails(self.run_check(form="copier_n"), "expected copier_n", 2)

    # INPUTS
    def test_missing_netlist(self):
        result = subprocess.run([sys.executable, TOOL, CASES / "none.spice", "copier_p", CASES / "sizes.tcl"],
                                capture_output=True, text=True)
        self.assert_fails(result, "ERROR", 2)

    def test_missing_key(self):
        table = self.table.replace("        copier_p.unit.w         1\n", "")
        self.assert_fails(self.run_check(table=table), "no copier_p.unit.w", 2)

    def test_garbled_value(self):
        table = self.table.replace("copier_p.copy.w         2.5", "copier_p.copy.w         2,5")
        self.assert_fails(self.run_check(table=table), "not a number", 2)

    def test_garbled_table_line(self):
        table = self.table.replace("copier_p.unit.l         8", "copier_p.unit.l 8 um")
        self.assert_fails(self.run_check(table=table), "cannot read line", 2)

    # THE DRAWN SCHEMATICS
    def test_drawn_copier_p(self):
        result = subprocess.run([sys.executable, TOOL, ROOT / "build" / "xschem" / "copier_p.spice", "copier_p"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_drawn_copier_n(self):
        result = subprocess.run([sys.executable, TOOL, ROOT / "build" / "xschem" / "copier_n.spice", "copier_n"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_drawn_comparator_stage(self):
        result = subprocess.run([sys.executable, TOOL, ROOT / "build" / "xschem" / "comparator_stage.spice",
                                 "comparator_stage"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_drawn_stage_is_comparator_without_node(self):
        def devices(name):
            text = (ROOT / "build" / "xschem" / f"{name}.spice").read_text()
            return [line for line in text.splitlines() if line.startswith("X")]
        self.assertEqual(devices("comparator_stage"),
                         [line for line in devices("comparator") if not NODE_DEVICE.match(line)])

    # FOLDER8
    def run_folder8(self, change=None):
        netlist = (ROOT / "build" / "xschem" / "folder8.spice").read_text()
        if change:
            self.assertIn(change[0], netlist)
            netlist = netlist.replace(*change)
        return self.run_check(netlist, (ROOT / "sizing" / "sizes.tcl").read_text(), "folder8")

    def test_drawn_folder8(self):
        result = self.run_folder8()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("folder8 matches the sizing table", result.stdout)

    def test_folder8_leg_width(self):
        line = next(line for line in (ROOT / "build" / "xschem" / "folder8.spice").read_text().splitlines()
                    if line.startswith("XMl4_s1 "))
        width = re.search(r" w=(\S+)u ", line).group(1)
        wider = line.replace(f" w={width}u ", f" w={float(width) * 2:g}u ")
        self.assert_fails(self.run_folder8((line, wider)), "FAIL Ml4_s1: w")

    def test_folder8_comparator_missing(self):
        line = next(line for line in (ROOT / "build" / "xschem" / "folder8.spice").read_text().splitlines()
                    if line.startswith("xc7 "))
        self.assert_fails(self.run_folder8((line + "\n", "")), "6 instances of comparator_stage, expected 7", 2)

    def test_folder8_stage_undefined(self):
        text = (ROOT / "build" / "xschem" / "folder8.spice").read_text()
        start = text.index(".subckt comparator_stage")
        end = text.index(".ends", start) + len(".ends")
        self.assert_fails(self.run_folder8((text[start:end], "")), "which the netlist does not define", 2)

    def test_folder8_foreign_subckt(self):
        self.assert_fails(self.run_folder8((".subckt comparator_stage", ".subckt other A\n.ends\n.subckt comparator_stage")),
                          "subckt other, expected folder8", 2)


def main():
    return line_result.run(NetlistCheck, "netlist_check")


if __name__ == "__main__":
    sys.exit(main())
