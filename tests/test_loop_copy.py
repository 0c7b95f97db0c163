"""Tests of the loop copy comparison on stand-in levels, then on the project's own files."""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop_copy  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOP = (CASES / "loop_copy_top.spice").read_text()
CORE = (CASES / "loop_copy_core.spice").read_text()
LOOP = (CASES / "loop_copy_loop.cir").read_text()


class StandIn(unittest.TestCase):
    def test_matching_copy(self):
        self.assertEqual(loop_copy.compare(TOP, CORE, LOOP), [])

    def test_changed_value(self):
        top = TOP.replace("C=50f", "C=100f")
        differences = loop_copy.compare(top, CORE, LOOP)
        self.assertEqual(len(differences), 1)
        self.assertIn("xcw", differences[0])

    def test_swapped_pins(self):
        loop = LOOP.replace("xtnet VSS VY sns network", "xtnet VY VSS sns network")
        differences = loop_copy.compare(TOP, CORE, loop)
        self.assertTrue(any("xtnet" in line for line in differences))

    def test_opened_nets_on_two_nets(self):
        loop = LOOP.replace("xcwg GY VDD", "xcwg GX VDD").replace("xpass VDD GY", "xpass VDD GX")
        loop = loop.replace("xea VDD VSS VX sns GX", "xea VDD VSS VX sns GY")
        self.assertEqual(loop_copy.compare(TOP, CORE, loop), [])
        loop = LOOP.replace("xcwg GY VDD", "xcwg GY VSS")
        self.assertTrue(loop_copy.compare(TOP, CORE, loop))
        loop = LOOP.replace("xtnet VSS VY sns", "xtnet VSS VY g")
        differences = loop_copy.compare(TOP, CORE, loop)
        self.assertTrue(any("xtnet" in line for line in differences))

    def test_opened_net_joined_to_other_net(self):
        loop = LOOP.replace("xbuf VDD VSS VREF VX", "xbuf VDD VSS VX VREF")
        differences = loop_copy.compare(TOP, CORE, loop)
        self.assertTrue(any("not one net" in line or "xbuf" in line for line in differences))

    def test_missing_and_extra_instances(self):
        loop = LOOP.replace("xcw VY VSS cparasitic C=50f\n", "")
        self.assertIn("xcw is in goalder but not in goalder_open", loop_copy.compare(TOP, CORE, loop))
        loop = LOOP.replace(".ends goalder_open", "xextra VY VSS cparasitic C=1f\n.ends goalder_open")
        self.assertIn("xextra is in goalder_open but not in goalder", loop_copy.compare(TOP, CORE, loop))

    def test_missing_or_garbled_input(self):
        with self.assertRaises(loop_copy.CopyError):
            loop_copy.compare(TOP, CORE, LOOP.replace("goalder_open", "goalder_closed"))
        with self.assertRaises(loop_copy.CopyError):
            loop_copy.compare(TOP, "+ xea VDD\n", LOOP)
        with self.assertRaises(loop_copy.CopyError):
            loop_copy.compare(TOP, CORE.replace("xpass", "rpass"), LOOP)


class Project(unittest.TestCase):
    def test_loop_bench_copy_matches_the_levels(self):
        run = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_copy.py")], capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("loop copy differences = 0", run.stdout)

    def test_missing_file_fails(self):
        run = subprocess.run([sys.executable, str(ROOT / "tools" / "loop_copy.py"), "no.spice", "no.spice", "no.cir"],
                             capture_output=True, text=True)
        self.assertEqual(run.returncode, 1)
        self.assertIn("loop copy:", run.stderr)


if __name__ == "__main__":
    unittest.main()
