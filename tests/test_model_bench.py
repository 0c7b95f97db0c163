"""Known-answer tests of the model bench: its parsing, its parameters, its comparison and the model."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from test_measures import HEADER, SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

OUTPUTS = (1, 2, 3, 4)


def network(code):
    """The network's figures at a code, with R_T scaled by (1 + 2 G) / 3 as the real network's high range."""
    scale = (1 + 2 * (0.6 + code / 160)) / 3
    return dict(rt_hi_ohm=33e3 * scale, rt_lo_ohm=194e3 * scale, rout_hi_ohm=1.1e3 + code, rout_lo_ohm=6.7e3 + code)


def block_figures(**changes):
    """Figures of the block decks and the whole circuit, and the codes, as the bench collects them."""
    tnet = {code: network(code) for code in (0, 64, 127)}
    fvf = dict(fvf_err_hi_v=1e-4, fvf_err_lo_v=-2e-4, pcas_v=0.4)
    ea = dict(ea_gain=2.6e4, ea_error_v=-6e-6, ea_out_v=0.58, ea_ipass_a=12e-6)
    mirror = {f"share_{r}_{k}": 1.0 for r in ("hi", "lo") for k in OUTPUTS}
    passes = dict(g_hi_v=0.58, g_lo_v=0.76, copy_hi=2.0, copy_lo=2.0, bias_hi=1.0, bias_lo=1.0)
    circuit = {f"hi_{k}": 12e-6 for k in OUTPUTS}
    circuit.update({f"lo_{k}": 2e-6 for k in OUTPUTS})
    circuit.update({f"trim_{k}": 16e-6 for k in OUTPUTS})
    circuit.update(settle_en_s=0.9e-6, settle_down_s=0.4e-6, settle_up_s=0.5e-6, settle_trim_s=0.3e-6)
    codes = dict(code=64, step_to=0)
    for name, value in changes.items():
        for group in (tnet[64], fvf, ea, mirror, passes, circuit, codes):
            if name in group:
                group[name] = value
    return tnet, fvf, ea, mirror, passes, circuit, codes["code"], codes["step_to"]


class Parsing(unittest.TestCase):
    def test_figures_known_answer(self):
        log = "Doing analysis\nrt_hi_ohm = 33311.6\nrout_hi_ohm = 1.14868e3\nnoise = 3\n"
        self.assertEqual(model_bench.figures(log, ["rt_hi_ohm", "rout_hi_ohm"], "t"),
                         {"rt_hi_ohm": 33311.6, "rout_hi_ohm": 1148.68})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "no rout_hi_ohm"):
            model_bench.figures("rt_hi_ohm = 1\n", ["rt_hi_ohm", "rout_hi_ohm"], "t")

    def test_garbled_figure_fails(self):
        for text in ("rt_hi_ohm = 3.3e4x\n", "rt_hi_ohm = nan\n", "rt_hi_ohm = \n"):
            with self.assertRaises(model_bench.BenchError, msg=text):
                model_bench.figures(text, ["rt_hi_ohm"], "t")

    def test_simulator_error_fails(self):
        for text in ("Error: RHS \"x\" invalid\nrt_hi_ohm = 1\n", " meas dc g_hi find v(g) when miss_hi=0 failed!\nrt_hi_ohm = 1\n",
                     "doAnalyses: TRAN:  Timestep too small\nrt_hi_ohm = 1\n"):
            with self.assertRaises(model_bench.BenchError, msg=text):
                model_bench.figures(text, ["rt_hi_ohm"], "t")

    def test_model_output_pairs(self):
        self.assertEqual(model_bench.pairs("hi_1 1.2e-05\nlo_1 2e-06\n", ["hi_1", "lo_1"], "m"),
                         {"hi_1": 1.2e-5, "lo_1": 2e-6})
        with self.assertRaises(model_bench.BenchError):
            model_bench.pairs("hi_1 1.2e-05\nVVP ERROR: %cmp/u operand width mismatch\n", ["hi_1"], "m")
        with self.assertRaises(model_bench.BenchError):
            model_bench.pairs("hi_1 -nan\n", ["hi_1"], "m")
        with self.assertRaises(model_bench.BenchError):
            model_bench.pairs("lo_1 2e-06\n", ["hi_1", "lo_1"], "m")


class Parameters(unittest.TestCase):
    def test_time_constants(self):
        p = model_bench.parameters(*block_figures())
        self.assertAlmostEqual(p["tau_en_s"], 0.9e-6 / math.log(100), delta=1e-12)
        # The slower change is up (0.5 us); the step down covers 10 uA against a 20 nA band.
        self.assertAlmostEqual(p["tau_range_s"], 0.5e-6 / math.log(10e-6 / 20e-9), delta=1e-12)

    def test_trim_time_constant(self):
        # From code 64 at 12 uA up to 16 uA at code 0: 4 uA against a 160 nA band.
        p = model_bench.parameters(*block_figures())
        self.assertAlmostEqual(p["tau_trim_s"], 0.3e-6 / math.log(4e-6 / 160e-9), delta=1e-12)
        # From code 0 at 16 uA down to 12 uA at code 127: 4 uA against a 120 nA band.
        down = model_bench.parameters(*block_figures(code=0, step_to=127, **{f"trim_{k}": 12e-6 for k in OUTPUTS},
                                                     **{f"hi_{k}": 16e-6 for k in OUTPUTS}))
        self.assertAlmostEqual(down["tau_trim_s"], 0.3e-6 / math.log(4e-6 / 120e-9), delta=1e-12)

    def test_trim_step_against_the_code_fails(self):
        # The current must rise as the code falls, and the step must leave the 1% band.
        for change in ({f"trim_{k}": 10e-6 for k in OUTPUTS}, dict(step_to=127),
                       {f"trim_{k}": 12.1e-6 for k in OUTPUTS}, dict(settle_trim_s=-12e-6)):
            with self.assertRaises(model_bench.BenchError, msg=str(change)):
                model_bench.parameters(*block_figures(**change))

    def test_missing_trim_figure_fails(self):
        figures = block_figures()
        del figures[5]["settle_trim_s"]
        with self.assertRaises(KeyError):
            model_bench.parameters(*figures)

    def test_worst_range_change_in_both_orders(self):
        down = model_bench.parameters(*block_figures(settle_down_s=0.7e-6, settle_up_s=0.3e-6))
        up = model_bench.parameters(*block_figures(settle_down_s=0.3e-6, settle_up_s=0.7e-6))
        self.assertAlmostEqual(down["tau_range_s"], up["tau_range_s"], delta=1e-15)
        self.assertAlmostEqual(down["tau_range_s"], 0.7e-6 / math.log(500), delta=1e-12)

    def test_blocks_pass_through(self):
        p = model_bench.parameters(*block_figures(rt_lo_ohm=197e3, fvf_err_lo_v=-3e-4, share_lo_3=0.97))
        self.assertEqual(p["rt_lo_ohm"], 197e3)
        self.assertEqual(p["fvf_err_lo_v"], -3e-4)
        self.assertEqual(p["share_lo_3"], 0.97)
        self.assertEqual(p["vref_v"], 0.4)
        self.assertEqual(sorted(p), sorted(model_bench.PARAMETERS))

    def test_network_at_each_code(self):
        p = model_bench.parameters(*block_figures())
        for code, suffix in ((0, "_0"), (64, ""), (127, "_127")):
            for name in ("rt_hi", "rt_lo", "rout_hi", "rout_lo"):
                self.assertEqual(p[f"{name}{suffix}_ohm"], network(code)[f"{name}_ohm"], msg=f"{name} at {code}")

    def test_network_against_the_code_fails(self):
        tnet, *rest = block_figures()
        for swapped in ({0: tnet[127], 64: tnet[64], 127: tnet[0]}, {0: tnet[0], 64: tnet[127], 127: tnet[64]}):
            with self.assertRaises(model_bench.BenchError):
                model_bench.parameters(swapped, *rest)

    def test_broken_block_fails(self):
        for change in (dict(ea_gain=-2.6e4), dict(rt_hi_ohm=0.0), dict(copy_lo=-2.0)):
            with self.assertRaises(model_bench.BenchError, msg=str(change)):
                model_bench.parameters(*block_figures(**change))

    def test_swapped_ranges_fail(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.parameters(*block_figures(**{f"lo_{k}": 13e-6 for k in OUTPUTS}))


class TrimCodes(unittest.TestCase):
    def test_row_codes_and_their_steps(self):
        for text, codes in (("0.0", (0, 127)), ("127", (127, 0)), ("64", (64, 0)), ("63.0", (63, 127))):
            self.assertEqual(model_bench.trim_codes({"SIGNOFF_TRIM_CODE": text}), codes, msg=text)
        self.assertEqual(model_bench.trim_codes({}), (64, 0))

    def test_garbled_code_fails(self):
        for text in ("", "zero", "nan", "64.5", "128", "-1"):
            with self.assertRaises(model_bench.BenchError, msg=text):
                model_bench.trim_codes({"SIGNOFF_TRIM_CODE": text})


class Comparison(unittest.TestCase):
    transistors = {f"hi_{k}": 12e-6 for k in OUTPUTS}

    def test_known_error(self):
        model = dict(self.transistors, hi_2=12.24e-6)
        error, which = model_bench.worst_error_pct(model, self.transistors, "hi")
        self.assertAlmostEqual(error, 2.0, delta=1e-9)
        self.assertEqual(which, 2)

    def test_factor_of_two_and_sign(self):
        self.assertAlmostEqual(model_bench.worst_error_pct(dict(self.transistors, hi_1=24e-6), self.transistors, "hi")[0], 100)
        self.assertAlmostEqual(model_bench.worst_error_pct(dict(self.transistors, hi_1=-12e-6), self.transistors, "hi")[0], 200)
        low = model_bench.worst_error_pct(dict(self.transistors, hi_1=11.88e-6), self.transistors, "hi")
        self.assertAlmostEqual(low[0], 1.0, delta=1e-9)

    def test_worst_in_both_orders(self):
        first = dict(self.transistors, hi_1=12.12e-6, hi_4=12.36e-6)
        last = dict(self.transistors, hi_1=12.36e-6, hi_4=12.12e-6)
        for model, output in ((first, 4), (last, 1)):
            error, which = model_bench.worst_error_pct(model, self.transistors, "hi")
            self.assertAlmostEqual(error, 3.0, delta=1e-9)
            self.assertEqual(which, output)

    def test_dead_transistor_output_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.worst_error_pct(self.transistors, dict(self.transistors, hi_3=0.0), "hi")


def along_code(p, name, code):
    """A network parameter at a code, on the straight line between its two neighbouring codes."""
    low, high = (0, 64) if code <= 64 else (64, 127)
    at = {0: p[f"{name}_0_ohm"], 64: p[f"{name}_ohm"], 127: p[f"{name}_127_ohm"]}
    return at[low] + (at[high] - at[low]) * (code - low) / (high - low)


def expected_current(p, low, k, code=64):
    """The model's settled output from its parameters, written out independently of the SV."""
    r = "lo" if low else "hi"
    vc = p["vref_v"] + p[f"fvf_err_{r}_v"]
    error = p["ea_error_v"] + (p[f"g_{r}_v"] - p["ea_out_v"]) / p["ea_gain"]
    i_pass = vc / along_code(p, f"rt_{r}", code) + error / along_code(p, f"rout_{r}", code)
    return p[f"share_{r}_{k}"] * p[f"copy_{r}"] * i_pass / 2


def read_parameters(path):
    return {line.split()[0]: float(line.split()[1]) for line in Path(path).read_text().splitlines()
            if line and not line.startswith("#")}


class Model(unittest.TestCase):
    def run_model(self, parameter_file, code=64, step_to=0):
        with tempfile.TemporaryDirectory() as folder:
            return model_bench.run_model(parameter_file, folder, code, step_to)

    def test_known_currents_and_settling(self):
        p = read_parameters(CASES / "model_known.params")
        out = self.run_model(CASES / "model_known.params")
        # 0.401 V / 33.33 kohm + 0.1 mV / 1 kohm = 12.13 uA high; 0.398 V / 194.4 kohm + 0.12 mV / 5 kohm low
        self.assertAlmostEqual(out["hi_1"], 12.13e-6, delta=1e-10)
        self.assertAlmostEqual(out["lo_1"], 2.07086e-6, delta=1e-11)
        for k in OUTPUTS:
            self.assertAlmostEqual(out[f"hi_{k}"], expected_current(p, False, k), delta=2e-11)
            self.assertAlmostEqual(out[f"lo_{k}"], expected_current(p, True, k), delta=2e-12)
        self.assertAlmostEqual(out["settle_en_s"], 200e-9 * math.log(100), delta=2e-9)
        self.assertAlmostEqual(out["settle_down_s"], 100e-9 * math.log((12.13 - 2.0709) / 0.020709), delta=2e-9)
        self.assertAlmostEqual(out["settle_up_s"], 100e-9 * math.log((12.13 - 2.0709) / 0.1213), delta=2e-9)

    def test_known_currents_along_the_code(self):
        # High range: 0.401 V / R_T + 0.1 mV / R_out, with R_T and R_out on the line between codes.
        known = {0: 0.401 / 25000 + 1e-4 / 1200, 32: 0.401 / (175000 / 6) + 1e-4 / 1100,
                 96: 0.401 / (100000 / 3 + 20000 / 3 * 32 / 63) + 1e-4 / (1000 - 100 * 32 / 63),
                 127: 0.401 / 40000 + 1e-4 / 900}
        p = read_parameters(CASES / "model_known.params")
        for code, step_to in ((0, 127), (32, 127), (96, 0), (127, 0)):
            out = self.run_model(CASES / "model_known.params", code, step_to)
            self.assertAlmostEqual(out["hi_1"], known[code], delta=1e-11, msg=f"code {code}")
            for k in OUTPUTS:
                self.assertAlmostEqual(out[f"hi_{k}"], expected_current(p, False, k, code), delta=2e-11)
                self.assertAlmostEqual(out[f"lo_{k}"], expected_current(p, True, k, code), delta=2e-12)
                self.assertAlmostEqual(out[f"trim_{k}"], expected_current(p, False, k, step_to), delta=2e-11)

    def test_trim_settling(self):
        # 50 ns time constant from 16.123 uA at code 0 to 10.136 uA at code 127, to 1% of the latter.
        out = self.run_model(CASES / "model_known.params", 0, 127)
        i_from, i_to = 0.401 / 25000 + 1e-4 / 1200, 0.401 / 40000 + 1e-4 / 900
        self.assertAlmostEqual(out["settle_trim_s"], 50e-9 * math.log((i_from - i_to) / (0.01 * i_to)), delta=2e-9)
        rising = self.run_model(CASES / "model_known.params", 127, 0)
        self.assertAlmostEqual(rising["settle_trim_s"], 50e-9 * math.log((i_from - i_to) / (0.01 * i_from)), delta=2e-9)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.run_model(CASES / "model_known.params", 128, 0)

    def broken_copy(self, folder, old, new):
        text = (CASES / "model_known.params").read_text()
        self.assertIn(old, text)
        path = Path(folder) / "broken.params"
        path.write_text(text.replace(old, new))
        return path

    def test_missing_parameter_fails(self):
        for line in ("tau_range_s 100e-9\n", "tau_trim_s 50e-9\n", "rt_hi_127_ohm 40000\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(model_bench.BenchError, "vvp exited|error|fatal", msg=line):
                    model_bench.run_model(self.broken_copy(folder, line, ""), folder)

    def test_garbled_and_unknown_parameters_fail(self):
        for old, new in (("ea_gain 10000", "ea_gain ten"), ("copy_lo 2.0", "copy_low 2.0"),
                         ("rout_lo_0_ohm 5500", "rout_lo_0_ohm 5.5k")):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(model_bench.BenchError, msg=new):
                    model_bench.run_model(self.broken_copy(folder, old, new), folder)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_bench.BenchError):
                model_bench.run_model(Path(folder) / "none.params", folder)


STUB = dict(ra=33e3, rs=5.5e3, rc=190e3, rcs=40e3, pcas_stub=0.45, fvf_os=0.5e-3, ea_os=1e-3,
            ea_a=1000, gm=1e-4, copy=2.02, bias=0.99, s1=1.0, s2=1.01, s3=0.98, s4=1.0,
            de=0.8e-6, dd=0.3e-6, du=0.6e-6, dtr=0.4e-6, h1=12e-6, h2=12.1e-6, h3=11.9e-6, h4=12e-6,
            l1=2e-6, l2=2.02e-6, l3=2.06e-6, l4=2e-6)


def stub_scale(code):
    """The stand-ins' current over its middle-code value, 3 / (1 + 2 G)."""
    return 3 / (1 + 2 * (0.6 + code / 160))


class WholeBench(unittest.TestCase):
    """The bench's decks and its chain on linear stand-ins with set values, through main()."""

    def run_bench(self, trim_code=None, **changes):
        values = dict(STUB, **changes)
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            root = folder / "root"
            (root / "spice").mkdir(parents=True)
            (root / "benches").mkdir()
            shutil.copy(ROOT / "benches" / "lanes.inc", root / "benches")
            shutil.copy(ROOT / "benches" / "trim.inc", root / "benches")
            (root / "spice" / "goalder_core.spice").write_text("* none\n")
            shutil.copy(CASES / "stub_model_goalder.spice", root / "spice" / "goalder.spice")
            (folder / ".spiceinit").write_text(SPICEINIT)
            header = folder / "header.spice"
            header.write_text(HEADER + ".param " + " ".join(f"{k}={v:g}" for k, v in values.items()) + "\n")
            run = folder / "run"
            run.mkdir()
            environment = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / "stub_model_blocks.spice"),
                               SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt", SPICE_USERINIT_DIR=str(folder))
            if trim_code is not None:
                environment["SIGNOFF_TRIM_CODE"] = trim_code
            command = [sys.executable, "-c", "import sys, model_bench; model_bench.ROOT = __import__('pathlib').Path(sys.argv[1]); "
                       "sys.argv = sys.argv[:1]; sys.exit(model_bench.run())", str(root)]
            inherited = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TRIM_CODE"}
            done = subprocess.run(command, cwd=ROOT / "tools", env=dict(inherited, **environment),
                                  capture_output=True, text=True, timeout=600)
            p = read_parameters(run / "goalder_model.params") if (run / "goalder_model.params").exists() else {}
            printed = {}
            for line in done.stdout.splitlines():
                name, _, value = line.partition(" = ")
                printed[name] = float(value)
            return done, p, printed

    def test_chain_known_answers(self):
        done, p, printed = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(p["rt_hi_ohm"], 33e3, delta=1)
        self.assertAlmostEqual(p["rt_lo_ohm"], 190e3, delta=5)
        self.assertAlmostEqual(p["rout_hi_ohm"], 33e3 * 5.5e3 / 38.5e3, delta=0.5)
        self.assertAlmostEqual(p["rout_lo_ohm"], 190e3 * 40e3 / 230e3, delta=2)
        for code, suffix in ((0, "_0"), (127, "_127")):
            rt_hi, rt_lo = 33e3 / stub_scale(code), 190e3 / stub_scale(code)
            self.assertAlmostEqual(p[f"rt_hi{suffix}_ohm"], rt_hi, delta=1, msg=suffix)
            self.assertAlmostEqual(p[f"rt_lo{suffix}_ohm"], rt_lo, delta=5, msg=suffix)
            self.assertAlmostEqual(p[f"rout_hi{suffix}_ohm"], rt_hi * 5.5e3 / (rt_hi + 5.5e3), delta=0.5, msg=suffix)
            self.assertAlmostEqual(p[f"rout_lo{suffix}_ohm"], rt_lo * 40e3 / (rt_lo + 40e3), delta=2, msg=suffix)
        self.assertAlmostEqual(p["fvf_err_hi_v"], 0.5e-3, delta=1e-7)
        self.assertAlmostEqual(p["fvf_err_lo_v"], 0.5e-3, delta=1e-7)
        self.assertAlmostEqual(p["ea_gain"], 1000, delta=0.1)
        self.assertAlmostEqual(p["ea_error_v"] - p["ea_out_v"] / 1000, 1e-3, delta=1e-7)
        self.assertAlmostEqual(p["g_hi_v"], 1.2 - 0.3 - 0.4 / 33e3 / 1e-4, delta=0.3e-3)
        self.assertAlmostEqual(p["g_lo_v"], 1.2 - 0.3 - 0.4 / 190e3 / 1e-4, delta=0.3e-3)
        self.assertAlmostEqual(p["copy_hi"], 2.02, delta=1e-4)
        self.assertAlmostEqual(p["copy_lo"], 2.02, delta=1e-4)
        self.assertAlmostEqual(p["share_hi_2"], 1.01, delta=1e-5)
        self.assertAlmostEqual(p["share_lo_3"], 0.98, delta=1e-5)
        self.assertAlmostEqual(p["tau_en_s"], 0.8e-6 / math.log(100), delta=1e-9)
        i_hi, i_lo = 12e-6, 2.02e-6
        self.assertAlmostEqual(p["tau_range_s"], 0.6e-6 / math.log((i_hi - i_lo) / (0.01 * i_lo)), delta=1e-9)
        # The step from code 64 to code 0 raises the mean of 12 uA by the factor 1.364.
        i_step = 12e-6 * stub_scale(0)
        self.assertAlmostEqual(p["tau_trim_s"], 0.4e-6 / math.log((i_step - 12e-6) / (0.01 * i_step)), delta=1e-9)

        stub = {f"hi_{k}": STUB[f"h{k}"] for k in OUTPUTS}
        stub.update({f"lo_{k}": STUB[f"l{k}"] for k in OUTPUTS})
        stub.update({f"trim_{k}": STUB[f"h{k}"] * stub_scale(0) for k in OUTPUTS})
        model = {f"{r}_{k}": expected_current(p, r == "lo", k) for r in ("hi", "lo") for k in OUTPUTS}
        model.update({f"trim_{k}": expected_current(p, False, k, 0) for k in OUTPUTS})
        self.assertAlmostEqual(printed["err_hi_pct"], model_bench.worst_error_pct(model, stub, "hi")[0], delta=0.01)
        self.assertAlmostEqual(printed["err_lo_pct"], model_bench.worst_error_pct(model, stub, "lo")[0], delta=0.01)
        self.assertAlmostEqual(printed["err_step_pct"], model_bench.worst_error_pct(model, stub, "trim")[0], delta=0.01)
        self.assertAlmostEqual(printed["iout_hi_transistors_ua"], 12.0, delta=0.005)
        self.assertAlmostEqual(printed["settle_en_transistors_us"], 0.8, delta=0.01)
        self.assertAlmostEqual(printed["settle_range_transistors_us"], 0.6, delta=0.01)
        self.assertAlmostEqual(printed["settle_en_model_us"], 0.8, delta=0.01)
        self.assertAlmostEqual(printed["settle_trim_transistors_us"], 0.4, delta=0.01)
        self.assertAlmostEqual(printed["settle_trim_model_us"], 0.4, delta=0.01)

    def test_chain_at_an_end_code(self):
        # signoff gives the row's code as a float; code 0 steps to 127.
        done, p, printed = self.run_bench(trim_code="0.0")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(printed["iout_hi_transistors_ua"], 12.0 * stub_scale(0), delta=0.005)
        self.assertAlmostEqual(printed["iout_lo_transistors_ua"], 2.02 * stub_scale(0), delta=0.002)
        self.assertAlmostEqual(p["rt_hi_0_ohm"], 33e3 / stub_scale(0), delta=1)
        i_from, i_to = 12e-6 * stub_scale(0), 12e-6 * stub_scale(127)
        self.assertAlmostEqual(p["tau_trim_s"], 0.4e-6 / math.log((i_from - i_to) / (0.01 * i_to)), delta=1e-9)
        model = {f"hi_{k}": expected_current(p, False, k, 0) for k in OUTPUTS}
        stub = {f"hi_{k}": STUB[f"h{k}"] * stub_scale(0) for k in OUTPUTS}
        self.assertAlmostEqual(printed["err_hi_pct"], model_bench.worst_error_pct(model, stub, "hi")[0], delta=0.01)
        self.assertAlmostEqual(printed["settle_trim_model_us"], 0.4, delta=0.01)

    def test_garbled_code_fails(self):
        done, p, _ = self.run_bench(trim_code="sixty-four")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_TRIM_CODE", done.stderr)
        self.assertEqual(p, {})

    def test_dead_output_fails(self):
        done, _, _ = self.run_bench(h3=0.0)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("model bench failed", done.stderr)


if __name__ == "__main__":
    unittest.main()
