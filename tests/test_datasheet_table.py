"""Known-answer and bad-input tests of the datasheet's table script."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table as table  # noqa: E402

CORNER_VALUES = {"tt": 12.0, "ss_cold": 11.0, "ff_hot": 13.0}


def sources():
    """Every (column, source) pair that the tables read."""
    found = []
    for _, entries in table.SECTIONS:
        for _, _, _, *columns in entries:
            for name, source in zip(table.COLUMNS, columns):
                if source:
                    found.append((name, source))
    return found


def plain(source):
    """The figure sources inside a source."""
    if source[0] == "ratio":
        return plain(source[1]) + plain(source[2])
    return [source] if source[0] == "figure" else []


def write_logs(spec_of, names, value_of, corners_of=lambda bench, name: table.CORNERS):
    """Bench logs that print each figure, in ngspice's echo or meas form, at its corners."""
    logs = {}
    for corner in table.CORNERS:
        for bench, name in sorted(names):
            if corner in corners_of(bench, name):
                logs.setdefault((spec_of(corner), bench, corner), []).append(name)
    for (spec, bench, corner), figure_names in logs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        log = "command.log" if bench == "model" else "run.log"
        lines = [f"{name} = {value_of(name, corner)}" if k % 2 else f"{name}          =  {value_of(name, corner):e}"
                 for k, name in enumerate(figure_names)]
        (folder / log).write_text("Circuit: test\n" + "\n".join(lines) + "\n")


def write_sigma(path, out_match, ratio_sigma):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"row,where,value,unit,netlist\nout_match,tt,{out_match},%,schematic\n"
                    f"ratio_sigma,tt,{ratio_sigma},%,schematic\n")


def build(folder):
    """A sign-off run, datasheet runs and a mismatch run with known figures."""
    folder = Path(folder)
    names = {(source[1], source[2]) for _, top in sources() for source in plain(top)}

    def value_of(name, corner):
        if name == "iout_lo_model_ua":
            return CORNER_VALUES[corner] / 6
        return CORNER_VALUES[corner]

    # The sign-off run holds each figure only at the corners that its sources read, as CI does.
    signoff_corners = {}
    for column, top in sources():
        if column != "schematic":
            for source in plain(top):
                signoff_corners.setdefault((source[1], source[2]), set()).update(source[4])
    write_logs(lambda corner: folder / "datasheet" / corner / "spec", names, value_of)
    write_logs(lambda corner: folder / "signoff" / "goalder" / "spec", set(signoff_corners), value_of,
               lambda bench, name: signoff_corners[(bench, name)])
    write_sigma(folder / "signoff" / "goalder" / "spec" / "values.csv", 0.4, 0.8)
    write_sigma(folder / "mismatch" / "spec" / "values.csv", 0.5, 0.9)
    return ["--signoff", str(folder / "signoff"), "--datasheet", str(folder / "datasheet"),
            "--mismatch", str(folder / "mismatch")]


def run(argv):
    out, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(errors):
        status = table.main(argv)
    return status, out.getvalue(), errors.getvalue()


class Spread(unittest.TestCase):
    def test_min_typ_max_in_both_orders(self):
        self.assertEqual(table.spread({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0}), "1 / 2 / 3")
        self.assertEqual(table.spread({"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0}), "1 / 2 / 3")

    def test_signed_values(self):
        self.assertEqual(table.spread({"tt": -0.5, "ss_cold": 0.25, "ff_hot": -2.0}), "-2 / -0.5 / 0.25")

    def test_tt_alone(self):
        self.assertEqual(table.spread({"tt": 0.41701}), "0.417")

    def test_one_other_corner_is_named(self):
        self.assertEqual(table.spread({"ss_cold": 0.0555379}), "0.05554 (ss_cold)")

    def test_two_corners_fail(self):
        with self.assertRaisesRegex(table.DataError, "need one corner or all three"):
            table.spread({"tt": 1.0, "ff_hot": 2.0})


class Sources(unittest.TestCase):
    def test_scale_and_ratio(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder)
            write_logs(lambda corner: spec, [("dc", "a"), ("dc", "b")],
                       lambda name, corner: CORNER_VALUES[corner] * (1 if name == "a" else 0.5))
            runs = table.Runs(spec)
            self.assertEqual(table.values(runs, table.figure("dc", "a", 2.0)),
                             {"tt": 24.0, "ss_cold": 22.0, "ff_hot": 26.0})
            quotient = table.values(runs, table.ratio(table.figure("dc", "a"), table.figure("dc", "b")))
            self.assertEqual(quotient, {"tt": 2.0, "ss_cold": 2.0, "ff_hot": 2.0})
            quotient = table.values(runs, table.ratio(table.figure("dc", "b"), table.figure("dc", "a")))
            self.assertEqual(quotient, {"tt": 0.5, "ss_cold": 0.5, "ff_hot": 0.5})

    def test_figure_at_one_corner_reads_that_corner_only(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder)
            write_logs(lambda corner: spec, [("compliance", "dev_pct")],
                       lambda name, corner: CORNER_VALUES[corner], lambda bench, name: ("ss_cold",))
            runs = table.Runs(spec)
            source = table.figure("compliance", "dev_pct", corners=("ss_cold",))
            self.assertEqual(table.values(runs, source), {"ss_cold": 11.0})
            with self.assertRaisesRegex(table.DataError, "no such file"):
                table.values(runs, table.figure("compliance", "dev_pct"))

    def test_meas_line_and_negative_value(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("psrr_hi_1k_db       =  -6.012000e+01\nnoise = 1.5\n")
            self.assertEqual(table.read_figures(log), {"psrr_hi_1k_db": "-6.012000e+01", "noise": "1.5"})

    def test_command_log_of_a_command_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            write_logs(lambda corner: Path(folder), [("model", "x")], lambda name, corner: 1.0)
            self.assertEqual(table.bench_log(folder, "model", "tt").name, "command.log")


class BadInputs(unittest.TestCase):
    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(table.DataError, "no such file"):
                table.Runs(folder).figure("dc", "iout_hi_ua", "tt")

    def test_missing_and_garbled_figures_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "dc" / "tt" / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text("iout_hi_ua = 12.0.1\nratio = nan\n")
            runs = table.Runs(folder)
            with self.assertRaisesRegex(table.DataError, "not a number"):
                runs.figure("dc", "iout_hi_ua", "tt")
            with self.assertRaisesRegex(table.DataError, "not finite"):
                runs.figure("dc", "ratio", "tt")
            with self.assertRaisesRegex(table.DataError, "no figure iout_lo_ua"):
                runs.figure("dc", "iout_lo_ua", "tt")

    def test_missing_sigma_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,where,value,unit,netlist\nout_match,tt,0.4,%,schematic\n")
            runs = table.Runs(folder)
            self.assertEqual(runs.sigma("out_match"), 0.4)
            with self.assertRaisesRegex(table.DataError, "no row ratio_sigma"):
                runs.sigma("ratio_sigma")

    def test_script_fails_on_missing_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, errors = run(["--signoff", folder, "--datasheet", folder, "--mismatch", folder])
            self.assertEqual(status, 1)
            self.assertEqual(out, "")
            self.assertIn("no such file", errors)


class WholeTable(unittest.TestCase):
    def test_known_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, errors = run(build(folder))
        self.assertEqual(status, 0, errors)
        lines = out.splitlines()
        high = next(line for line in lines if line.startswith("| Output current, high range"))
        self.assertEqual(high.count("11 / 12 / 13"), 3)
        ratio = next(line for line in lines if line.startswith("| Range ratio"))
        self.assertIn("6 / 6 / 6", ratio)
        compliance = next(line for line in lines if line.startswith("| Compliance, high range"))
        cells = [cell.strip() for cell in compliance.split("|")]
        self.assertEqual(cells[4:7], ["11 / 12 / 13", "11 (ss_cold)", ""])
        match = next(line for line in lines if line.startswith("| Output-to-output sigma"))
        cells = [cell.strip() for cell in match.split("|")]
        self.assertEqual(cells[4:7], ["", "0.5", ""])
        for title in ("Normal operation", "Disabled", "Power-up", "Range change", "Matching"):
            self.assertIn(title, out)

    def test_missing_datasheet_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            argv = build(folder)
            for log in (Path(folder) / "datasheet" / "ff_hot").rglob("run.log"):
                log.unlink()
            status, out, errors = run(argv)
        self.assertEqual(status, 1)
        self.assertIn("ff_hot", errors)


if __name__ == "__main__":
    unittest.main()
