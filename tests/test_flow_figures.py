"""Known-answer tests of the controller flow's figures, on report excerpts in tests/cases/flow."""

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402
from flow_figures import FlowError, corner_slacks, violations  # noqa: E402


def case(name):
    return (CASES / name).read_text()


class Violations(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(violations(case("drc_clean.rpt"), case("route_clean.json")), 0)

    def test_four(self):
        self.assertEqual(violations(case("drc_four.rpt"), case("route_four.json")), 4)

    def test_garbled_report(self):
        with self.assertRaises(FlowError):
            violations(case("drc_garbled.rpt"), case("route_four.json"))

    def test_stray_line(self):
        with self.assertRaises(FlowError):
            violations("[INFO DRT-0199]   Number of violations = 4.\n", case("route_four.json"))

    def test_report_disagrees_with_metrics(self):
        with self.assertRaises(FlowError):
            violations(case("drc_four.rpt"), case("route_clean.json"))
        with self.assertRaises(FlowError):
            violations(case("drc_clean.rpt"), case("route_four.json"))

    def test_garbled_metrics(self):
        for metrics in ("", "{}", '{"detailedroute__route__drc_errors": 4'):
            with self.assertRaises(FlowError):
                violations(case("drc_four.rpt"), metrics)


class Slacks(unittest.TestCase):
    def test_negative_setup(self):
        self.assertEqual(corner_slacks(case("sta_slow.txt")), (-0.312, 0.4541))

    def test_fast(self):
        self.assertEqual(corner_slacks(case("sta_fast.txt")), (1.8881, 0.1617))

    def test_worst_in_both_orders(self):
        self.assertEqual(corner_slacks(case("sta_worst_first.txt")), (14.5, 0.06))
        self.assertEqual(corner_slacks(case("sta_worst_last.txt")), (14.5, 0.06))

    def test_garbled(self):
        with self.assertRaises(FlowError):
            corner_slacks(case("sta_garbled.txt"))

    def test_missing_parts(self):
        text = case("sta_fast.txt")
        cut_hold = text[:text.index("min_delay/hold")] + text[text.index("worst slack max"):]
        for broken in (
            "",
            text.replace("worst slack min 0.1617\n", ""),
            text.replace("worst slack max 1.8881\n", ""),
            text.replace("Found 0 unannotated drivers.\n", ""),
            cut_hold,
        ):
            with self.assertRaises(FlowError):
                corner_slacks(broken)

    def test_inconsistent(self):
        text = case("sta_fast.txt")
        for broken in (
            text.replace("Found 0 unannotated", "Found 3 unannotated"),
            text.replace("0.1617 (MET)", "-0.1617 (MET)"),
            text.replace("0.2392 (MET)", "0.2392 (VIOLATED)"),
            text.replace("worst slack min 0.1617", "worst slack min 0.3617"),
        ):
            with self.assertRaises(FlowError):
                corner_slacks(broken)


class DummyLoads(unittest.TestCase):
    def test_unconnected_drivers(self):
        self.assertEqual(corner_slacks(case("sta_dummy_loads.txt")), (1.8664, 0.1025))

    def test_connected_driver_unannotated(self):
        text = case("sta_dummy_loads.txt")
        for broken in (
            text.replace("Unconnected output clkload3/Y\n", ""),
            text.replace("\n clkload5/Y\n", "\n _094_/X\n"),
        ):
            with self.assertRaises(FlowError):
                corner_slacks(broken)

    def test_list_against_count(self):
        text = case("sta_dummy_loads.txt")
        listed = text[text.index("\n clkload0/Y") + 1:text.index("Found 0 partially")]
        for broken in (
            text.replace("\n clkload2/Y\n", "\n"),
            text.replace("Found 6 unannotated", "Found 5 unannotated"),
            text.replace(listed, ""),
            text[:text.index("\n clkload2/Y") + 1],
        ):
            with self.assertRaises(FlowError):
                corner_slacks(broken)

    def test_partially_unannotated(self):
        text = case("sta_dummy_loads.txt").replace(
            "Found 0 partially unannotated drivers.\n", "Found 1 partially unannotated drivers.\n _101_/X\n")
        with self.assertRaises(FlowError):
            corner_slacks(text)


class Session(unittest.TestCase):
    def test_liberty_of_each_corner(self):
        results = Path("/results")
        slow, fast = (flow_figures.sta_script(corner, results) for corner in ("slow", "fast"))
        self.assertIn("sg13g2_stdcell_slow_1p08V_125C.lib", slow)
        self.assertNotIn("fast", slow)
        self.assertIn("sg13g2_stdcell_fast_1p32V_m40C.lib", fast)
        self.assertNotIn("slow", fast)
        for script in (slow, fast):
            self.assertIn("read_spef /results/6_final.spef", script)
            self.assertIn(f"read_sdc {ROOT / 'flow' / 'gd_ctrl.sdc'}", script)
            self.assertIn("report_parasitic_annotation -report_unannotated", script)
            self.assertIn("Unconnected output", script)


class Figures(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        results, reports, logs = (self.work / part / flow_figures.STAGE for part in ("results", "reports", "logs"))
        for folder in (results, reports, logs):
            folder.mkdir(parents=True)
        (results / "6_final.odb").write_bytes(b"")
        (results / "6_final.spef").write_text("")
        shutil.copy(CASES / "drc_four.rpt", reports / "5_route_drc.rpt")
        shutil.copy(CASES / "route_four.json", logs / "5_2_route.json")
        shutil.copy(CASES / "report_clean.json", logs / "6_report.json")
        self.results, self.reports, self.logs = results, reports, logs
        self.texts = {"slow": case("sta_slow.txt"), "fast": case("sta_fast.txt")}

    def sta(self, corner, results):
        self.assertEqual(results, self.results)
        return self.texts[corner]

    def test_names_and_corners(self):
        found = dict(flow_figures.figures(self.work, sta=self.sta))
        self.assertEqual(found, {"violations": 4, "setup_slow_ns": -0.312, "hold_slow_ns": 0.4541,
                                 "setup_fast_ns": 1.8881, "hold_fast_ns": 0.1617})

    def test_missing_files(self):
        for path in (self.results / "6_final.odb", self.results / "6_final.spef",
                     self.reports / "5_route_drc.rpt", self.logs / "5_2_route.json", self.logs / "6_report.json"):
            saved = path.read_bytes()
            path.unlink()
            with self.assertRaises(FlowError, msg=path.name):
                flow_figures.figures(self.work, sta=self.sta)
            path.write_bytes(saved)

    def test_flow_errors(self):
        shutil.copy(CASES / "report_errors.json", self.logs / "6_report.json")
        with self.assertRaises(FlowError):
            flow_figures.figures(self.work, sta=self.sta)

    def test_garbled_corner(self):
        self.texts["fast"] = case("sta_garbled.txt")
        with self.assertRaises(FlowError):
            flow_figures.figures(self.work, sta=self.sta)

    def test_exit_status(self):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = flow_figures.main(["--work", str(self.work / "absent")])
        self.assertEqual(status, 1)
        self.assertNotIn(" = ", output.getvalue())


if __name__ == "__main__":
    unittest.main()
