"""Known-answer tests of tools/rules.py on small GDS cases drawn here."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "tools" / "rules.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

try:
    import klayout.db as db
except ImportError:
    db = None

# Layer numbers typed from the kit's documentation, so that a wrong reading of its layer map shows
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "TopMetal2": (134, 0)}


def run_rules(*paths, layers=None):
    command = [sys.executable, str(RULES), *map(str, paths)]
    if layers:
        command += ["--layers", str(layers)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


if db is None:

    class RulesUnderKitPython(unittest.TestCase):
        """This interpreter has no klayout module: run the cases under $PYTHON_EXE, which has it."""

        def test_cases_pass_under_kit_python(self):
            python = os.environ.get("PYTHON_EXE")
            self.assertTrue(python and Path(python).is_file(),
                            "the rules tests need the klayout module: set PYTHON_EXE to a Python that has it")
            result = subprocess.run([python, str(Path(__file__).resolve())], capture_output=True, text=True,
                                    timeout=1200)
            self.assertNotIn("No module named 'klayout'", result.stderr)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

else:

    def draw(folder, shapes, name="case"):
        """Write a GDS with one top cell; shapes is a list of (layer name, x1, y1, x2, y2) in um."""
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, *box in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(*box))
        path = Path(folder) / f"{name}.gds"
        layout.write(str(path))
        return path

    def nplus(x1, y1, x2, y2):
        return [("Activ", x1, y1, x2, y2)]

    def tie(x1, y1, x2, y2):
        return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]

    class Case(unittest.TestCase):
        def measure(self, shapes):
            with tempfile.TemporaryDirectory() as folder:
                result, figures = run_rules(draw(folder, shapes))
            self.assertEqual(result.returncode, 0, result.stderr)
            return figures

    class LatchUp(Case):
        def test_tie_within_reach(self):
            figures = self.measure(nplus(0, 0, 1, 1) + tie(11, 0, 12, 1))
            self.assertAlmostEqual(figures["case_lu_b_um"], 11.0, delta=0.05)

        def test_tie_out_of_reach(self):
            figures = self.measure(nplus(0, 0, 1, 1) + tie(26, 0, 27, 1))
            self.assertAlmostEqual(figures["case_lu_b_um"], 26.0, delta=0.05)
            self.assertGreater(figures["case_lu_b_um"], 20)

        def test_far_corner_counts(self):
            figures = self.measure(nplus(0, 0, 3, 4) + tie(6, 4, 7, 5))
            self.assertAlmostEqual(figures["case_lu_b_um"], (6 ** 2 + 4 ** 2) ** 0.5, delta=0.05)

        def test_worst_area_in_either_order(self):
            near = nplus(0, 0, 1, 1) + tie(9, 0, 10, 1)
            far = nplus(0, 50, 1, 51) + tie(16, 50, 17, 51)
            for shapes in (near + far, far + near):
                self.assertAlmostEqual(self.measure(shapes)["case_lu_b_um"], 16.0, delta=0.05)
            near = nplus(0, 50, 1, 51) + tie(9, 50, 10, 51)
            far = nplus(0, 0, 1, 1) + tie(16, 0, 17, 1)
            for shapes in (near + far, far + near):
                self.assertAlmostEqual(self.measure(shapes)["case_lu_b_um"], 16.0, delta=0.05)

        def test_well_areas_are_left_out(self):
            well = [("NWell", 20, -5, 40, 6)] + nplus(30, 0, 31, 1) + tie(22, 0, 23, 1)
            figures = self.measure(nplus(0, 0, 1, 1) + tie(11, 0, 12, 1) + well)
            self.assertAlmostEqual(figures["case_lu_b_um"], 11.0, delta=0.05)

        def test_no_nplus_is_zero(self):
            with tempfile.TemporaryDirectory() as folder:
                result, figures = run_rules(draw(folder, tie(0, 0, 1, 1) + [("Metal1", 0, 0, 1, 1)]))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figures["case_lu_b_um"], 0)
            self.assertIn("case: 0 N+ active areas outside an n-well", result.stdout)

        def test_areas_counted(self):
            with tempfile.TemporaryDirectory() as folder:
                result, _ = run_rules(draw(folder, nplus(0, 0, 1, 1) + nplus(3, 0, 4, 1) + tie(6, 0, 7, 1)))
            self.assertIn("case: 2 N+ active areas outside an n-well", result.stdout)

        def test_nplus_without_tie_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                result, figures = run_rules(draw(folder, nplus(0, 0, 1, 1)))
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no substrate tie", result.stderr)
            self.assertNotIn("case_lu_b_um", figures)

    class WideMetalSpacing(Case):
        def margin(self, shapes):
            return self.measure(shapes)["case_space_margin_um"]

        def test_metal1_wide_line_with_room(self):
            shapes = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.75, 0, 0.95, 5)]
            self.assertAlmostEqual(self.margin(shapes), 0.03, delta=0.001)

        def test_metal1_wide_line_too_close(self):
            shapes = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.7, 0, 0.9, 5)]
            self.assertAlmostEqual(self.margin(shapes), -0.02, delta=0.001)

        def test_notch_of_one_shape(self):
            shapes = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0, 0, 3, 0.5), ("Metal1", 0.7, 0.7, 0.9, 5)]
            self.assertAlmostEqual(self.margin(shapes), -0.02, delta=0.001)

        def test_narrow_lines_and_short_runs_are_not_judged(self):
            shapes = [("Metal1", 0, 0, 0.2, 5), ("Metal1", 0.4, 0, 0.6, 5),
                      ("Metal1", 20, 0, 20.5, 0.9), ("Metal1", 20.7, 0, 20.9, 0.9)]
            with tempfile.TemporaryDirectory() as folder:
                result, figures = run_rules(draw(folder, shapes))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("no wide line has a neighbour", result.stdout)
            self.assertEqual(figures["case_space_margin_um"], 10)

        def test_metal2_rule(self):
            shapes = [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.73, 0, 0.93, 5)]
            self.assertAlmostEqual(self.margin(shapes), -0.01, delta=0.001)

        def test_metal2_line_under_the_width_is_not_judged(self):
            shapes = [("Metal2", 0, 0, 0.38, 5), ("Metal2", 0.6, 0, 0.8, 5)]
            self.assertEqual(self.margin(shapes), 10)

        def test_ten_micron_rule(self):
            shapes = [("Metal3", 0, 0, 12, 12), ("Metal3", 12.5, 0, 24.5, 12)]
            self.assertAlmostEqual(self.margin(shapes), -0.1, delta=0.001)

        def test_topmetal2_rule(self):
            shapes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 16, 60)]
            self.assertAlmostEqual(self.margin(shapes), -1.0, delta=0.001)
            shapes = [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 11.5, 0, 17.5, 60)]
            self.assertAlmostEqual(self.margin(shapes), 0.5, delta=0.001)

        def test_smallest_margin_in_either_order(self):
            tight = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.75, 0, 0.95, 5)]
            loose = [("Metal1", 0, 10, 0.5, 15), ("Metal1", 0.82, 10, 1.02, 15)]
            for shapes in (tight + loose, loose + tight):
                self.assertAlmostEqual(self.margin(shapes), 0.03, delta=0.001)

        def test_smallest_margin_across_layers_in_either_order(self):
            metal1 = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.74, 0, 0.94, 5)]
            metal2 = [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.79, 0, 0.99, 5)]
            self.assertAlmostEqual(self.margin(metal1 + metal2), 0.02, delta=0.001)
            metal1 = [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.77, 0, 0.97, 5)]
            metal2 = [("Metal2", 0, 0, 0.5, 5), ("Metal2", 0.76, 0, 0.96, 5)]
            self.assertAlmostEqual(self.margin(metal1 + metal2), 0.02, delta=0.001)

    class Inputs(unittest.TestCase):
        def test_each_file_is_named_by_its_cell(self):
            with tempfile.TemporaryDirectory() as folder:
                first = draw(folder, nplus(0, 0, 1, 1) + tie(5, 0, 6, 1), name="first")
                second = draw(folder, nplus(0, 0, 1, 1) + tie(8, 0, 9, 1), name="second")
                result, figures = run_rules(first, second)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["first_lu_b_um"], 5.0, delta=0.05)
            self.assertAlmostEqual(figures["second_lu_b_um"], 8.0, delta=0.05)

        def test_missing_gds_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                good = draw(folder, tie(0, 0, 1, 1))
                result, figures = run_rules(good, Path(folder) / "absent.gds")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("absent.gds: no such GDS", result.stderr)
            self.assertIn("case_lu_b_um", figures)

        def test_garbled_gds_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "garbled.gds"
                path.write_bytes(bytes(range(256)) * 4)
                result, figures = run_rules(path)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("not a readable GDS", result.stderr)
            self.assertEqual(figures, {})

        def test_missing_layer_map_fails(self):
            with tempfile.TemporaryDirectory() as folder:
                good = draw(folder, tie(0, 0, 1, 1))
                result, figures = run_rules(good, layers=Path(folder) / "absent.lyp")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cannot read the layer map", result.stderr)
            self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
