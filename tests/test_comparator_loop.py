#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study" / "comparator"))
sys.dont_write_bytecode = True

import line_result  # noqa: E402
import loop  # noqa: E402
from loop import StudyError  # noqa: E402

NETLIST = (ROOT / "tests" / "cases" / "netlist" / "comparator.spice").read_text()


class ComparatorLoop(unittest.TestCase):
    def test_clamp_gate_moved(self):
        text = loop.break_clamp(NETLIST)
        clamp = [line for line in text.splitlines() if line.startswith("XMcl ")]
        self.assertEqual(clamp[0].split()[1:4], ["VDD", loop.PROBE, "N"])
        head = [line for line in text.splitlines() if line.startswith(".subckt comparator ")][0].split()
        self.assertEqual(head[-3:], ["OUT", loop.PROBE, "k=1"])
        # nothing else moves
        self.assertEqual(sum(line.split().count("OUT") for line in text.splitlines()),
                         sum(line.split().count("OUT") for line in NETLIST.splitlines()))

    def test_no_clamp(self):
        text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XMcl "))
        with self.assertRaisesRegex(StudyError, "0 clamp devices"):
            loop.break_clamp(text)

    def test_two_clamps(self):
        line = next(line for line in NETLIST.splitlines() if line.startswith("XMcl "))
        with self.assertRaisesRegex(StudyError, "2 clamp devices"):
            loop.break_clamp(NETLIST.replace(line, line + "\n" + line))

    def test_clamp_elsewhere(self):
        line = next(line for line in NETLIST.splitlines() if line.startswith("XMcl "))
        with self.assertRaisesRegex(StudyError, "not a follower from VDD with its gate on OUT"):
            loop.break_clamp(NETLIST.replace(line, line.replace(" OUT ", " OUTD ")))

    def test_probe_taken(self):
        with self.assertRaisesRegex(StudyError, "already used"):
            loop.break_clamp(NETLIST.replace("XMco VSS OUT", f"XMco VSS {loop.PROBE}"))

    def test_no_subckt(self):
        with self.assertRaisesRegex(StudyError, "0 definitions"):
            loop.break_clamp(NETLIST.replace(".subckt comparator ", ".subckt other "))


if __name__ == "__main__":
    sys.exit(line_result.run(ComparatorLoop, "comparator_loop"))
