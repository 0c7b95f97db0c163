"""Known-answer and bad-input tests of the datasheet plot script's readers and measurements."""

import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as plots  # noqa: E402


def two_pole_loop(gain, pole1, pole2, points_per_decade=20):
    """Frequency, gain in dB and phase in degrees of gain / ((1 + s/p1)(1 + s/p2))."""
    frequency = [10 ** (k / points_per_decade) for k in range(9 * points_per_decade + 1)]
    loop = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]
    return (frequency, [20 * math.log10(abs(value)) for value in loop],
            [math.degrees(math.atan2(value.imag, value.real)) for value in loop])


def exact_crossover(gain, pole1, pole2):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.hypot(1, middle / pole1) / math.hypot(1, middle / pole2) > 1:
            low = middle
        else:
            high = middle
    return low


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" " + " ".join(names) + "\n" + "".join(
        " " + " ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


class LoopMeasurement(unittest.TestCase):
    def test_known_two_pole_loop(self):
        gain, pole1, pole2 = 1e4, 100.0, 3e6
        frequency, gain_db, phase = two_pole_loop(gain, pole1, pole2)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "loop.data"
            write_columns(path, {"frequency": frequency, "db_eh": gain_db, "ph_eh": phase})
            data = plots.read_wrdata(path, ["db_eh", "ph_eh"])
        crossover, margin = plots.phase_margin(data["frequency"], data["db_eh"], data["ph_eh"])
        expected = exact_crossover(gain, pole1, pole2)
        expected_margin = 180 - math.degrees(math.atan(expected / pole1) + math.atan(expected / pole2))
        self.assertAlmostEqual(crossover / expected, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)
        self.assertGreater(expected_margin, 60)
        self.assertLess(expected_margin, 80)

    def test_loop_below_unity_fails(self):
        frequency, gain_db, phase = two_pole_loop(0.5, 100.0, 3e6)
        with self.assertRaises(plots.DataError):
            plots.phase_margin(frequency, gain_db, phase)

    def test_interpolation_on_log_scale(self):
        self.assertAlmostEqual(plots.at([1e3, 1e5], [10.0, 30.0], 1e4), 20.0)
        with self.assertRaises(plots.DataError):
            plots.at([1e3, 1e5], [10.0, 30.0], 1e6)

    def test_change_from_a_point(self):
        self.assertAlmostEqual(plots.at_linear([1.0, 1.4], [10.0, 14.0], 1.2), 12.0)
        change = plots.relative([11.88, 12.0, 12.24], [1.08, 1.2, 1.32], 1.2)
        for value, expected in zip(change, [-1.0, 0.0, 2.0]):
            self.assertAlmostEqual(value, expected)


class Samples(unittest.TestCase):
    def test_samples_in_numeric_order(self):
        samples = plots.read_samples(CASES / "datasheet_mismatch")
        self.assertEqual(samples["dout_pct"], [0.25, -0.75, 1.5])
        self.assertEqual(samples["ratio_err_pct"], [-0.5, 1.25, 0.0])

    def test_known_sigma(self):
        self.assertAlmostEqual(plots.sigma([1.0, 2.0, 3.0, 4.0]), math.sqrt(5 / 3))
        self.assertAlmostEqual(plots.sigma([4.0, 3.0, 2.0, 1.0]), math.sqrt(5 / 3))
        with self.assertRaises(plots.DataError):
            plots.sigma([1.0])

    def test_sample_without_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "match"
            shutil.copytree(CASES / "datasheet_mismatch", copy)
            log = copy / "tt_sample_2" / "run.log"
            log.write_text(log.read_text().replace("ratio_err_pct", "ratio_pct"))
            with self.assertRaisesRegex(plots.DataError, "tt_sample_2.*ratio_err_pct"):
                plots.read_samples(copy)

    def test_garbled_sample_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "match"
            shutil.copytree(CASES / "datasheet_mismatch", copy)
            log = copy / "tt_sample_10" / "run.log"
            log.write_text(log.read_text().replace("dout_pct = 1.5", "dout_pct = 1.5.2"))
            with self.assertRaisesRegex(plots.DataError, "not a number"):
                plots.read_samples(copy)

    def test_empty_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(plots.DataError, "no tt_sample"):
                plots.read_samples(folder)


class TrimSweep(unittest.TestCase):
    LOG = Path("spec", "trim", "{corner}_temp_27.0_trim_sweep_1.0", "run.log")

    def copy_with(self, folder, corner, old, new):
        runs = Path(folder) / "runs"
        shutil.copytree(CASES / "datasheet_trim", runs)
        log = runs / "trim_sweep" / corner / str(self.LOG).format(corner=corner)
        text = log.read_text()
        self.assertIn(old, text)
        log.write_text(text.replace(old, new))
        return runs

    def test_currents_by_corner_and_code(self):
        sweep = plots.trim_sweep(CASES / "datasheet_trim")
        self.assertEqual(list(sweep), ["tt", "ss_cold", "ff_hot"])
        middle = plots.TRIM_CODES.index(64)
        for corner, first, untrimmed, last in (("tt", 16.4045, 12.03, 9.5287),
                                               ("ss_cold", 14.9318, 10.95, 8.6733),
                                               ("ff_hot", 18.2045, 13.35, 10.5743)):
            currents = sweep[corner]
            self.assertEqual(len(currents), 15)
            self.assertEqual((currents[0], currents[middle], currents[-1]), (first, untrimmed, last))
        self.assertEqual(sweep["tt"][plots.TRIM_CODES.index(31)], 13.9478)
        self.assertEqual(sweep["tt"][plots.TRIM_CODES.index(32)], 13.8808)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder) / "runs"
            shutil.copytree(CASES / "datasheet_trim", runs)
            shutil.rmtree(runs / "trim_sweep" / "ff_hot")
            with self.assertRaisesRegex(plots.DataError, "ff_hot.*no such file"):
                plots.trim_sweep(runs)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.copy_with(folder, "ss_cold", "i_code_31_ua = 12.6957\n", "")
            with self.assertRaisesRegex(plots.DataError, "ss_cold.*no figure i_code_31_ua"):
                plots.trim_sweep(runs)

    def test_garbled_current_fails(self):
        for old, new, message in (("i_code_63_ua = 12.0803", "i_code_63_ua = 12.08.03", "not a number"),
                                  ("i_code_63_ua = 12.0803", "i_code_63_ua = nan", "not finite"),
                                  ("i_code_63_ua = 12.0803", "i_code_63_ua = -12.0803", "not a sink current")):
            with self.subTest(new=new), tempfile.TemporaryDirectory() as folder:
                runs = self.copy_with(folder, "tt", old, new)
                with self.assertRaisesRegex(plots.DataError, message):
                    plots.trim_sweep(runs)

    def test_failed_checks_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.copy_with(folder, "ff_hot", "checks_failed = 0", "checks_failed = 2")
            with self.assertRaisesRegex(plots.DataError, "ff_hot.*2 evaluations failed"):
                plots.trim_sweep(runs)

    def test_trim_plot_alone_stops_on_missing_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors):
                status = plots.main(["--trim-only", "--runs", folder, "--out", str(Path(folder) / "plots")])
            self.assertEqual(status, 1)
            self.assertIn("tt_temp_27.0_trim_sweep_1.0/run.log: no such file", errors.getvalue())
            self.assertFalse((Path(folder) / "plots").exists())


class BadInputs(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.DataError, "no such file"):
            plots.read_wrdata(CASES / "no_such.data", ["v(out)"])

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(plots.DataError, "line 4: not a number"):
            plots.read_wrdata(CASES / "datasheet_garbled.data", ["i(v.xl1.vsense)"])

    def test_short_row_and_missing_column_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "short.data"
            path.write_text(" time v(a)\n 0 1\n 1e-9\n 2e-9 1\n")
            with self.assertRaisesRegex(plots.DataError, "line 3: 1 values for 2 columns"):
                plots.read_wrdata(path, ["v(a)"])
            path.write_text(" time v(a)\n 0 1\n 1e-9 1\n")
            with self.assertRaisesRegex(plots.DataError, "no column v\\(b\\)"):
                plots.read_wrdata(path, ["v(b)"])

    def test_complex_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "complex.data"
            path.write_text(" frequency v(out) v(out)\n 1 1 0\n 2 1 0\n")
            with self.assertRaisesRegex(plots.DataError, "repeated column"):
                plots.read_wrdata(path, ["v(out)"])

    def test_garbled_values_csv_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,where,value,unit,netlist\npm_ea_hi,tt,90.1,deg,schematic\n")
            self.assertEqual(plots.read_values(path), {("pm_ea_hi", "tt"): 90.1})
            path.write_text("row,where,value,unit,netlist\npm_ea_hi,tt,ninety,deg,schematic\n")
            with self.assertRaisesRegex(plots.DataError, "not a number"):
                plots.read_values(path)
            path.write_text("a,b\n1,2\n")
            with self.assertRaisesRegex(plots.DataError, "not a signoff values.csv"):
                plots.read_values(path)

    def test_script_stops_on_missing_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors):
                status = plots.main(["--runs", folder, "--out", str(Path(folder) / "plots")])
            self.assertEqual(status, 1)
            self.assertIn("supply.data: no such file", errors.getvalue())
            self.assertFalse((Path(folder) / "plots").exists())


if __name__ == "__main__":
    unittest.main()
