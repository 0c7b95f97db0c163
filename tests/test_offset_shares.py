"""Known-answer tests of tools/offset_shares.py on a stand-in ngspice with set contributions."""

import io
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import offset_shares  # noqa: E402

STUB = CASES / "offset_ngspice_stub.py"
SEEDS = 8
SPREAD = math.sqrt(SEEDS / (SEEDS - 1))

# Walsh row and weight (percent) of each contributing device; the pair's two halves share a row.
WEIGHTS = {"MP1S": (1, 0.6), "MP2D": (1, 0.4), "MN1S": (2, 3.0), "MP0": (3, -2.0), "RU1": (4, 0.5)}


def make_run(folder, cells=None, deck=None, spiceinit=True):
    """A signoff match run folder with the case deck and cells, or the given texts."""
    sample = Path(folder, "run", "spec", "match", "tt_sample_1")
    sample.mkdir(parents=True)
    (sample / "run.sp").write_text(deck if deck is not None else (CASES / "offset_match.sp").read_text())
    if cells is not False:
        (sample / "cells.spice").write_text(cells if cells is not None else (CASES / "offset_cells.spice").read_text())
    if spiceinit:
        Path(folder, "run", "spice").mkdir()
        Path(folder, "run", "spice", ".spiceinit").write_text("set num_threads=1\n")
    return Path(folder, "run")


def stub(weights=WEIGHTS, fail=None):
    words = [sys.executable, str(STUB)]
    for name, (row, weight) in weights.items():
        words += ["--weight", f"{name}={row}:{weight}"]
    if fail:
        words += ["--fail", fail]
    return " ".join(words)


def run_main(run, work, ngspice, seeds=SEEDS):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = offset_shares.main(["--run", str(run), "--work", str(work), "--seeds", str(seeds),
                                     "--jobs", "2", "--ngspice", ngspice])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = value
    return status, out.getvalue(), err.getvalue(), figures


class KnownShares(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        run = make_run(cls.folder)
        cls.status, cls.out, cls.err, cls.figures = run_main(run, Path(cls.folder, "work"), stub())
        cls.rows = {}
        for line in cls.out.splitlines():
            words = line.split()
            if len(words) == 5 and words[0] in {g for g, _, _ in offset_shares.GROUPS} | {"all", "none"}:
                cls.rows[words[0]] = [float(words[1]), float(words[2]), float(words[4])]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_runs_clean(self):
        self.assertEqual(self.status, 0, self.err)

    def test_group_sigmas(self):
        for group, weight in (("ea_pair", 1.0), ("ea_load", 3.0), ("pass_copies", 2.0), ("tnet", 0.5),
                              ("ea_rest", 0.0), ("mirror", 0.0), ("lanes", 0.0), ("none", 0.0)):
            self.assertAlmostEqual(self.rows[group][1], weight * SPREAD, delta=1e-4, msg=group)

    def test_whole_and_sum(self):
        whole = math.sqrt(1.0 + 9.0 + 4.0 + 0.25) * SPREAD
        self.assertAlmostEqual(float(self.figures["abs_sigma_all_pct"]), whole, delta=1e-3)
        self.assertAlmostEqual(float(self.figures["abs_sigma_rss_pct"]), whole, delta=1e-3)
        self.assertAlmostEqual(float(self.figures["rss_over_all"]), 1.0, delta=1e-3)
        self.assertEqual(self.figures["largest_share"], "ea_load")

    def test_means_and_loop_error(self):
        for group in ("ea_pair", "all", "none"):
            self.assertAlmostEqual(self.rows[group][0], -0.1, delta=1e-4, msg=group)
        self.assertAlmostEqual(self.rows["ea_load"][2], 3.0 * SPREAD / 7.25, delta=1e-4)

    def test_work_folders(self):
        work = Path(self.folder, "work")
        self.assertTrue((work / "shares.txt").is_file())
        for group in ("ea_pair", "all", "none"):
            self.assertEqual(len(list((work / group).glob("run_*.log"))), SEEDS)
            self.assertTrue((work / group / ".spiceinit").is_file())


class Edits(unittest.TestCase):
    cells = (CASES / "offset_cells.spice").read_text()
    deck = (CASES / "offset_match.sp").read_text()

    def owner(self):
        return offset_shares.assign(offset_shares.devices(self.cells, "c") + offset_shares.devices(self.deck, "d"), "t")

    def kept(self, text):
        return {line.split()[0] for line in text.splitlines()
                if line[:1] in "Xx" and any(d in line for d in offset_shares.KIT_DEVICES) and "mm_ok=0" not in line}

    def test_one_group_keeps_its_mismatch(self):
        owner = self.owner()
        self.assertEqual(self.kept(offset_shares.switch_off(self.cells, owner, "ea_pair")),
                         {"XMP1S", "XMP2S", "XMP1D", "XMP2D"})
        self.assertEqual(self.kept(offset_shares.switch_off(self.cells, owner, "ea_rest")), {"XMT", "XCC"})
        self.assertEqual(self.kept(offset_shares.switch_off(self.deck, owner, "lanes")), {"xload"})
        self.assertEqual(self.kept(offset_shares.switch_off(self.cells, owner, "none")), set())
        everything = self.kept(self.cells)
        self.assertEqual(self.kept(offset_shares.switch_off(self.cells, owner, "all")), everything)
        self.assertNotIn("XCWG", everything)

    def test_seed_and_loop_error(self):
        deck = offset_shares.seeded(offset_shares.measured(self.deck), 17)
        self.assertIn(".option seed=17 reltol=1e-4", deck)
        self.assertNotIn("seed=1 ", deck)
        self.assertIn("save i(v.xl1.vsense) v(xdut.xcore.sns) v(xdut.vc)", deck)
        self.assertIn("let loop_error = v(xdut.xcore.sns) - v(xdut.vc)", deck)
        self.assertIn("meas tran loop_error_hi avg loop_error from=3.5u to=4u", deck)
        self.assertLess(deck.index("echo loop_error_mv"), deck.index("echo abs_err_hi_pct"))


class BadInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fails(self, message, ngspice=None, **run):
        status, _, err, _ = run_main(make_run(self.folder, **run), Path(self.folder, "work"), ngspice or stub(), seeds=2)
        self.assertEqual(status, 1)
        self.assertIn(message, err)

    def test_missing_files(self):
        self.fails("cells.spice", cells=False)

    def test_missing_spiceinit(self):
        self.fails(".spiceinit", spiceinit=False)

    def test_named_device_missing(self):
        self.fails("no device MP1S in gd_ea", cells=(CASES / "offset_cells.spice").read_text().replace("XMP1S", "XMP9S"))

    def test_device_in_no_group(self):
        extra = ".subckt gd_other A B\nXM1 A B B B sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends gd_other\n"
        self.fails("gd_other.M1 belongs to no group", cells=(CASES / "offset_cells.spice").read_text() + extra)

    def test_mm_ok_already_set(self):
        cells = (CASES / "offset_cells.spice").read_text().replace("XMP0 pass G VDD VDD sg13_lv_pmos w=4u",
                                                                    "XMP0 pass G VDD VDD sg13_lv_pmos mm_ok=0 w=4u")
        self.fails("sets mm_ok already", cells=cells)

    def test_garbled_deck(self):
        deck = (CASES / "offset_match.sp").read_text()
        self.fails("seed", deck=deck.replace(".option seed=1", ".option"))
        shutil.rmtree(self.folder)
        self.folder = tempfile.mkdtemp()
        self.fails("high-range window", deck=deck.replace("meas tran hall", "meas tran hx"))
        shutil.rmtree(self.folder)
        self.folder = tempfile.mkdtemp()
        self.fails("abs_err_hi_pct", deck=deck.replace("echo abs_err_hi_pct", "echo abs_error"))

    def test_simulator_failures(self):
        for fail, message in (("exit", "exited with 1"), ("error", "simulator error"), ("missing", "no abs_err_hi_pct"),
                              ("garbled", "not a number"), ("nan", "is nan")):
            with self.subTest(fail=fail):
                self.fails(message, ngspice=stub(fail=fail))
                shutil.rmtree(self.folder)
                self.folder = tempfile.mkdtemp()

    def test_no_working_loop(self):
        self.fails("no working loop", ngspice=stub({"MP1S": (1, 80.0)}))


class Statistics(unittest.TestCase):
    @staticmethod
    def values(**sigmas):
        """Two samples a group, mean zero, with the given sigma on abs_err_hi_pct."""
        table = {}
        for group in [g for g, _, _ in offset_shares.GROUPS] + ["all", "none"]:
            half = sigmas.get(group, 0.0) / math.sqrt(2)
            table[group] = [{"abs_err_hi_pct": half, "loop_error_mv": 0.0},
                            {"abs_err_hi_pct": -half, "loop_error_mv": 0.0}]
        return table

    def test_largest_in_both_orders(self):
        for first, second, largest in ((3.0, 2.0, "ea_load"), (2.0, 3.0, "pass_copies")):
            table, rss, found = offset_shares.summary(self.values(ea_load=first, pass_copies=second, all=3.6))
            self.assertEqual(found, largest)
            self.assertAlmostEqual(rss, math.sqrt(13.0), delta=1e-9)
            self.assertAlmostEqual(table["ea_load"]["abs_err_hi_pct"][1], first, delta=1e-9)

    def test_sum_check_both_ways(self):
        # 30 samples give a band of exp(3 / sqrt(29)) = 1.746 either way.
        for whole in (1.6, 5.4):
            table, rss, _ = offset_shares.summary(self.values(ea_load=3.0, all=whole))
            with self.assertRaises(offset_shares.SharesError, msg=whole):
                offset_shares.check_sum(table, rss, 30)
        for whole in (1.8, 5.2):
            table, rss, _ = offset_shares.summary(self.values(ea_load=3.0, all=whole))
            offset_shares.check_sum(table, rss, 30)
        table, rss, _ = offset_shares.summary(self.values(ea_load=3.0, all=1.8))
        with self.assertRaises(offset_shares.SharesError):
            offset_shares.check_sum(table, rss, 100)

    def test_one_sample_fails(self):
        values = self.values(ea_load=1.0)
        values["tnet"] = values["tnet"][:1]
        with self.assertRaises(offset_shares.SharesError):
            offset_shares.summary(values)


if __name__ == "__main__":
    unittest.main()
