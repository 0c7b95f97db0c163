"""Known-answer tests of tools/kelvin.py on small GDS junctions drawn here."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KELVIN = ROOT / "tools" / "kelvin.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

try:
    import klayout.db as db
except ImportError:
    db = None

# Layer numbers typed from the kit's documentation
LAYERS = {"Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0)}
TEXT = (10, 25)

# Worst current times error gain per ohm, in percent, from node analysis by hand: code 127
# (G = 1.39375), R_u = 1273.9 ohm. High range: R_T = 30.3 R_u, R_out = 0.82169 R_u, so
# 10.363 uA at 92.19 per volt. Low range: R_T = 177.8 R_u, VC carries 37.45 pass currents of
# 1.7660 uA, 66.14 uA at the same gain.
B_PCT_PER_OHM = 0.09553
VC_PCT_PER_OHM = 0.6097


def run_kelvin(path, *nets):
    result = subprocess.run([sys.executable, str(KELVIN), str(path), *nets], capture_output=True, text=True,
                            timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


if db is None:

    class KelvinUnderKitPython(unittest.TestCase):
        """This interpreter has no klayout module: run the cases under $PYTHON_EXE, which has it."""

        def test_cases_pass_under_kit_python(self):
            python = os.environ.get("PYTHON_EXE")
            self.assertTrue(python and Path(python).is_file(),
                            "the Kelvin tests need the klayout module: set PYTHON_EXE to a Python that has it")
            result = subprocess.run([python, str(Path(__file__).resolve())], capture_output=True, text=True,
                                    timeout=1200)
            self.assertNotIn("No module named 'klayout'", result.stderr)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

else:

    def junction(net, y=0.0, tap_x=10.0, sense_width=0.5, vias=True, labels=2, width=1.0, columns=1):
        """A 20 um Metal2 bar whose left end sits on a Metal1 pad through columns of four Via1
        cuts above four contacts. The force label is at the right end and the sense strap rises
        from the bar at tap_x."""
        pad = 0.6 + 0.4 * columns
        shapes = [("Metal2", 0, y, 20, y + width), ("Metal1", 0, y, pad, y + 1),
                  ("Metal2", tap_x - sense_width / 2, y + width, tap_x + sense_width / 2, y + 4)]
        if width < 1.0:
            shapes.append(("Metal2", 0, y, pad, y + 1))
        for column in range(columns):
            left = 0.3 + 0.4 * column
            for k in range(4):
                bottom = y + 0.1 + 0.22 * k
                if vias:
                    shapes.append(("Via1", left, bottom, left + 0.19, bottom + 0.19))
                shapes.append(("Cont", left + 0.015, bottom + 0.015, left + 0.175, bottom + 0.175))
        texts = [(net, 19.5, y + width / 2), (net, tap_x, y + 3.5)][:labels]
        return shapes, texts

    def draw(folder, parts):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("case")
        for shapes, texts in parts:
            for layer, *box in shapes:
                cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
            for string, x, y in texts:
                cell.shapes(layout.layer(*TEXT)).insert(db.DText(string, x, y))
        path = Path(folder) / "case.gds"
        layout.write(str(path))
        return path

    def expected_ohm(tap_x):
        # Metal2 from the cuts' centre to the tap, then four cuts in parallel
        return 0.103 * (tap_x - 0.395) / 1.0 + 20.0 / 4

    class KnownAnswer(unittest.TestCase):
        def measure(self, parts, *nets):
            with tempfile.TemporaryDirectory() as folder:
                result, figures = run_kelvin(draw(folder, parts), *nets)
            self.assertEqual(result.returncode, 0, result.stderr)
            return result, figures

        def test_bar_resistance_and_error(self):
            _, figures = self.measure([junction("B")], "B")
            self.assertAlmostEqual(figures["b_shared_mohm"] / 1e3, expected_ohm(10.0), delta=0.03 * expected_ohm(10.0))
            self.assertAlmostEqual(figures["b_err_pct"], figures["b_shared_mohm"] / 1e3 * B_PCT_PER_OHM,
                                   delta=0.01 * figures["b_err_pct"])
            self.assertEqual(figures["kelvin_err_max_pct"], figures["b_err_pct"])

        def test_tap_nearer_the_cuts_shares_less(self):
            _, figures = self.measure([junction("B", tap_x=3.0)], "B")
            self.assertAlmostEqual(figures["b_shared_mohm"] / 1e3, expected_ohm(3.0), delta=0.03 * expected_ohm(3.0))

        def test_vc_current_and_gain(self):
            _, figures = self.measure([junction("VC")], "VC")
            self.assertAlmostEqual(figures["vc_err_pct"], figures["vc_shared_mohm"] / 1e3 * VC_PCT_PER_OHM,
                                   delta=0.01 * figures["vc_err_pct"])

        def test_worst_junction_in_either_order(self):
            # B's error is the larger here, VC's in the second drawing
            # (VC's current times gain is 6.4 times B's, so B's bar is narrow and VC's cuts many)
            b_far = junction("B", tap_x=18.0, width=0.5, sense_width=0.25)
            vc_near = junction("VC", y=10.0, tap_x=5.0, columns=10)
            b_near = junction("B", tap_x=1.0)
            vc_far = junction("VC", y=10.0, tap_x=18.0)
            for parts, worst in (([b_far, vc_near], "B"), ([b_near, vc_far], "VC")):
                for nets in (("VC", "B"), ("B", "VC")):
                    result, figures = self.measure(parts, *nets)
                    errors = {"B": figures["b_err_pct"], "VC": figures["vc_err_pct"]}
                    self.assertGreater(errors[worst], 1.5 * min(errors.values()))
                    self.assertEqual(figures["kelvin_err_max_pct"], errors[worst])
                    self.assertIn(f"kelvin: worst junction {worst}", result.stdout)

    class Refusals(unittest.TestCase):
        def refused(self, parts, *nets, text):
            with tempfile.TemporaryDirectory() as folder:
                result, figures = run_kelvin(draw(folder, parts), *nets)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(text, result.stderr)
            self.assertNotIn("kelvin_err_max_pct", figures)

        def test_no_via_layer(self):
            self.refused([junction("B", vias=False)], "B", text="no layer 19/0")

        def test_one_label(self):
            self.refused([junction("B", labels=1)], "B", text="1 Metal2 labels")

        def test_straps_alike(self):
            self.refused([junction("B", sense_width=1.0)], "B", text="equally wide")

        def test_missing_file(self):
            result, _ = run_kelvin(Path(tempfile.gettempdir(), "no_such_kelvin.gds"), "B")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no such file", result.stderr)

        def test_garbled_file(self):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder, "garbled.gds")
                path.write_bytes(b"not a GDS stream")
                result, figures = run_kelvin(path, "B")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("unreadable", result.stderr)
            self.assertNotIn("kelvin_err_max_pct", figures)


if __name__ == "__main__":
    unittest.main()
