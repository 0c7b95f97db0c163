"""Known-answer tests of tools/results_table.py's choice among several values at one corner."""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

LIMITS = {"window": {"min": 5.7459, "max": 5.9205}, "floor": {"min": 55}}


class ReadValues(unittest.TestCase):
    def read(self, text=None):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = Path(folder, "values.csv")
        path.write_text(text if text is not None else (CASES / "results_values.csv").read_text())
        return results_table.read_values(path, LIMITS)

    def test_nearest_limit_stands_for_the_corner(self):
        values = self.read()
        # 5.90 is 0.0205 below the maximum, 5.80 is 0.054 above the minimum
        self.assertEqual(values["window"]["tt"], ("5.9", ""))
        # 5.76 is 0.0141 above the minimum, 5.84 is 0.0805 below the maximum
        self.assertEqual(values["window"]["ff_hot"], ("5.76", ""))
        self.assertEqual(values["floor"]["tt"], ("61.5", "deg"))
        self.assertEqual(values["floor"]["ff_hot"], ("66", "deg"))
        self.assertEqual(values["single"]["tt"], ("12.03", "uA"))

    def test_order_of_the_records_does_not_matter(self):
        lines = (CASES / "results_values.csv").read_text().splitlines()
        values = self.read("\n".join([lines[0]] + lines[:0:-1]) + "\n")
        self.assertEqual(values["window"]["tt"], ("5.9", ""))
        self.assertEqual(values["window"]["ff_hot"], ("5.76", ""))
        self.assertEqual(values["floor"]["tt"], ("61.5", "deg"))
        self.assertEqual(values["floor"]["ff_hot"], ("66", "deg"))

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            results_table.read_values(Path(tempfile.gettempdir(), "no_such_values.csv"), LIMITS)

    def test_missing_column_fails(self):
        with self.assertRaises(SystemExit):
            self.read("row,where,unit\nwindow,tt,\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            self.read("row,where,value,unit\nwindow,tt,five,\n")


if __name__ == "__main__":
    unittest.main()
