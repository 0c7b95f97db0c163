"""Known-answer tests of the bench measurements, run on a stand-in circuit with set waveforms."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STUB = ROOT / "tests" / "cases" / "stub_goalder.spice"
LOOP_STUB = ROOT / "tests" / "cases" / "stub_loop.spice"
TRIM_STUB = ROOT / "tests" / "cases" / "stub_trim_switches.spice"
RSW_STUB = ROOT / "tests" / "cases" / "stub_range_switches.spice"
BIAS_STUB = ROOT / "tests" / "cases" / "stub_bias.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
HEADER = f"""
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.param vdd=1.2
"""
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n" + "".join(
    f"osdi '{MODELS}/osdi/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
COSIM_PATH = "$ROOT/build/gd_ctrl_cosim.vvp"
COSIM_SOURCES = [ROOT / "benches" / "gd_ctrl_cosim.sv", ROOT / "rtl" / "gd_ctrl.sv"]

# Stand-in defaults: settled outputs of 12 uA, no excursion, no step.
DEFAULTS = dict(tnr=0.5e-6, vnr=0.4, vb=0.4, vcn=0.4, vvc=0.4, vgh=0.6, rown=1e6, tstep=30e-6,
                vpass=0.9, vcopy=0.9, vbiasp=0.9, vicopy=0.45, vibias=0.65)
for k in range(1, 5):
    DEFAULTS.update({f"i{k}a": 12e-6, f"i{k}b": 12e-6, f"i{k}c": 12e-6, f"t{k}": 0.2e-6})


def compile_cosim(folder, sources=COSIM_SOURCES):
    """Compile the controller co-simulation into folder and return the file."""
    target = Path(folder, "gd_ctrl_cosim.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)], check=True,
                   capture_output=True, text=True, timeout=120)
    return target


def run_bench(bench, drop=None, stub=STUB, cosim_sources=COSIM_SOURCES, **params):
    """Run a bench deck's measurements on the stand-in and return its printed figures."""
    values = dict(DEFAULTS, **params)
    text = (ROOT / "benches" / f"{bench}.cir").read_text()
    if COSIM_PATH in text:
        with tempfile.TemporaryDirectory() as folder:
            cosim = compile_cosim(folder, cosim_sources)
            text = text.replace(COSIM_PATH, cosim.name)
            return _run_bench_text(bench, text, drop, stub, values, [cosim])
    return _run_bench_text(bench, text, drop, stub, values, [])


def _run_bench_text(bench, text, drop, stub, values, files):
    title, _, body = text.partition("\n")
    if bench == "loop":
        body = re.sub(r"^\.subckt goalder_open .*?^\.ends bench\n", f".include {stub}\n", body,
                      flags=re.M | re.S)
        body = re.sub(r"^\.nodeset .*\n", "", body, flags=re.M)
    body = re.sub(r"^\.include \.\./spice/goalder_core\.spice\n", "", body, flags=re.M)
    body = body.replace(".include ../spice/goalder.spice", f".include {STUB if bench == 'loop' else stub}")
    body = body.replace(".include lanes.inc", f".include {ROOT / 'benches' / 'lanes.inc'}")
    body = body.replace(".include trim.inc", f".include {ROOT / 'benches' / 'trim.inc'}")
    if drop:
        body = re.sub(drop, "", body, flags=re.M)
    param = ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())
    return run_deck("\n".join([title, HEADER, param, body]), files)


def run_deck(deck, files=()):
    """Run one deck in ngspice, beside copies of files, and return its printed figures and error lines."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        for path in files:
            shutil.copy2(path, folder)
        Path(folder, "deck.cir").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error\b", line, re.I) or "error:" in line.lower()]
    return figures, errors


class Startup(unittest.TestCase):
    def test_latest_output_sets_settling(self):
        figures, errors = run_bench("startup", i2a=13e-6, t2=1.5e-6, i4a=11e-6, t4=0.9e-6,
                                    tnr=0.6e-6)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["settle_hi_us"], 1.4, delta=0.02)
        self.assertAlmostEqual(figures["settle_lo_us"], 1.4, delta=0.02)
        self.assertAlmostEqual(figures["bias_en_us"], 0.5, delta=0.02)
        self.assertEqual(figures["ramp_settle_us"], 0)

    def test_order_of_outputs_does_not_matter(self):
        figures, _ = run_bench("startup", i1a=11e-6, t1=0.9e-6, i3a=13e-6, t3=1.5e-6)
        self.assertAlmostEqual(figures["settle_hi_us"], 1.4, delta=0.02)

    def test_ramp_counts_from_its_end(self):
        figures, _ = run_bench("startup", i3a=13e-6, t3=11.2e-6)
        self.assertAlmostEqual(figures["ramp_settle_us"], 1.2, delta=0.02)

    def test_excursion_inside_the_band_is_settled(self):
        figures, _ = run_bench("startup", i2a=12.1e-6, t2=1.5e-6)
        self.assertLess(figures["settle_hi_us"], 0.2)


class Dc(unittest.TestCase):
    def test_known_operating_point(self):
        figures, errors = run_bench("dc", vb=0.3999, vcn=0.4003, vgh=0.55, rown=12e3)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["iout_hi_ua"], 12.0, delta=0.01)
        self.assertAlmostEqual(figures["ratio"], 1.0, delta=0.001)
        self.assertAlmostEqual(figures["verr_hi_mv"], 0.1, delta=0.002)
        self.assertAlmostEqual(figures["verr_lo_mv"], 0.3, delta=0.002)
        self.assertAlmostEqual(figures["ghead_hi_mv"], 550, delta=0.5)
        self.assertAlmostEqual(figures["idd_hi_ua"], 48 + 100, delta=0.5)

    def test_missing_output_fails(self):
        figures, errors = run_bench("dc", drop=r"^xlh3 .*\n")
        self.assertNotIn("iout_hi_ua", figures)
        self.assertNotEqual(errors, [])

    def test_copy_headroom(self):
        figures, errors = run_bench("dc", vpass=0.905, vcopy=0.893, vbiasp=0.887, vicopy=0.46,
                                    vibias=0.7)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["vsd_copy_cas_hi"], 0.433, delta=0.001)
        self.assertAlmostEqual(figures["vsd_copy_cas_lo"], 0.433, delta=0.001)
        self.assertAlmostEqual(figures["vsd_bias_cas_hi"], 0.187, delta=0.001)
        self.assertAlmostEqual(figures["dvsd_copy_hi_mv"], 12.0, delta=0.1)
        self.assertAlmostEqual(figures["dvsd_copy_lo_mv"], 12.0, delta=0.1)

    def test_missing_copy_node_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stub = Path(folder, "stub.spice")
            stub.write_text(re.sub(r"^vcopy .*\n", "", STUB.read_text(), flags=re.M))
            figures, errors = run_bench("dc", stub=stub)
        self.assertNotIn("vsd_copy_cas_hi", figures)
        self.assertNotIn("dvsd_copy_hi_mv", figures)
        self.assertNotEqual(errors, [])


class DcReady(unittest.TestCase):
    # Reset ends at 50 ns and EN rises at 0.1 us, so the controllers move en_a on the clock
    # edge at 150 ns and raise READY 97 edges later, 2.09 us into the run.
    READY_US = 2.09

    def test_margin_from_the_latest_output(self):
        for late, early in ((2, 4), (4, 2)):
            steps = {f"i{late}a": 13e-6, f"t{late}": 1.5e-6, f"i{early}a": 11e-6, f"t{early}": 0.9e-6}
            figures, errors = run_bench("dc", **steps)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(figures["ready_margin_hi_us"], self.READY_US - 1.5, delta=0.02)
            self.assertAlmostEqual(figures["ready_margin_lo_us"], self.READY_US - 1.5, delta=0.02)
            self.assertAlmostEqual(figures["ready_hi_us"], self.READY_US - 0.1, delta=0.02)

    def test_output_settling_after_ready_is_negative(self):
        figures, errors = run_bench("dc", i3a=12.2e-6, t3=2.6e-6)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["ready_margin_hi_us"], self.READY_US - 2.6, delta=0.02)

    def test_excursion_inside_the_band_is_settled(self):
        figures, _ = run_bench("dc", i1a=12.1e-6, t1=2.6e-6)
        self.assertAlmostEqual(figures["ready_margin_hi_us"], self.READY_US - 0.1, delta=0.02)

    def test_cosimulation_without_timescale_fails(self):
        # Without a timescale the co-simulator sees no ports and READY stays low.
        with tempfile.TemporaryDirectory() as folder:
            wrapper = Path(folder, "gd_ctrl_cosim.sv")
            wrapper.write_text(re.sub(r"(?m)^`timescale .*\n", "", COSIM_SOURCES[0].read_text()))
            figures, errors = run_bench("dc", cosim_sources=[wrapper, COSIM_SOURCES[1]])
        self.assertNotIn("ready_margin_hi_us", figures)
        self.assertNotIn("ready_margin_lo_us", figures)
        self.assertNotEqual(errors, [])


class Line(unittest.TestCase):
    def test_worst_output_in_both_orders(self):
        for first, second in ((1, 3), (3, 1)):
            steps = {f"i{first}c": 12e-6 * 1.005, f"i{second}c": 12e-6 * 0.992, "tstep": 10e-6}
            figures, errors = run_bench("line", **steps)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(figures["line_hi_pct"], 0.8, delta=0.01)
            self.assertAlmostEqual(figures["line_lo_pct"], 0.8, delta=0.01)


class RangeStep(unittest.TestCase):
    def test_slowest_output_after_the_step(self):
        # Every output drops at 4 us; output 2 holds 2.2 uA until 5.2 us. The lane's own
        # capacitance adds under 0.1 us.
        low = {f"i{k}b": 2.06e-6 for k in range(1, 5)}
        low.update({f"i{k}c": 2.06e-6 for k in range(1, 5)})
        low.update({f"t{k}": 4e-6 for k in range(1, 5)})
        low["i2b"] = 2.2e-6
        figures, errors = run_bench("rangestep", tstep=5.2e-6, **low)
        self.assertEqual(errors, [])
        self.assertGreater(figures["settle_down_us"], 1.2)
        self.assertLess(figures["settle_down_us"], 1.3)


def loop_answer(gain, pole1, pole2):
    """Crossover and phase margin of gain / ((1 + s/p1)(1 + s/p2)), by bisection."""
    magnitude = lambda f: gain / math.hypot(1, f / pole1) / math.hypot(1, f / pole2)
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    phase = math.degrees(math.atan(low / pole1) + math.atan(low / pole2))
    return low, 180 - phase


class Loop(unittest.TestCase):
    PARAMS = dict(aea=1000, gmr=0.2, fp1=10e3, fp2=5e6, abuf=500, fp3=20e3, fp4=2e6)

    def test_known_loops(self):
        figures, errors = run_bench("loop", stub=LOOP_STUB, **self.PARAMS)
        self.assertEqual(errors, [])
        crossing, margin = loop_answer(200, 10e3, 5e6)
        self.assertAlmostEqual(figures["pm_ea_hi_deg"], margin, delta=1.0)
        self.assertAlmostEqual(figures["pm_ea_lo_deg"], margin, delta=1.0)
        self.assertAlmostEqual(figures["fc_ea_hi_mhz"], crossing / 1e6, delta=0.05 * crossing / 1e6)
        self.assertAlmostEqual(figures["gain_ea_hi_db"], 60.0, delta=0.2)
        crossing, margin = loop_answer(500, 20e3, 2e6)
        self.assertAlmostEqual(figures["pm_fvf_hi_deg"], margin, delta=1.0)
        self.assertAlmostEqual(figures["fc_fvf_lo_mhz"], crossing / 1e6, delta=0.05 * crossing / 1e6)

    def test_loop_below_unity_fails(self):
        params = dict(self.PARAMS, gmr=1e-4)
        figures, errors = run_bench("loop", stub=LOOP_STUB, **params)
        self.assertNotIn("pm_ea_hi_deg", figures)
        self.assertNotEqual(errors, [])


class Ripple(unittest.TestCase):
    def test_known_shift(self):
        figures, errors = run_bench("ripple", i3c=12.24e-6, i3b=12e-6, tstep=4e-6)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["shift_hi_pct"], 0.5, delta=0.02)
        self.assertAlmostEqual(figures["shift_lo_pct"], 0.5, delta=0.02)


class Match(unittest.TestCase):
    def test_difference_keeps_its_sign(self):
        for first, second, sign in ((1, 2, 1), (2, 1, -1)):
            params = {f"i{first}a": 12.06e-6, f"i{first}b": 12.06e-6,
                      f"i{second}a": 11.94e-6, f"i{second}b": 11.94e-6}
            figures, errors = run_bench("match", **params)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(figures["dout_pct"], sign * 1.0, delta=0.01)

    def test_ratio_error(self):
        low = {f"i{k}c": 2.0e-6 for k in range(1, 5)}
        figures, _ = run_bench("match", tstep=4e-6, **low)
        self.assertAlmostEqual(figures["ratio_err_pct"], 100 * (36 / 35 - 1), delta=0.05)

    def test_high_range_current_and_its_error(self):
        for current, error in ((12.6e-6, 5.0), (11.4e-6, -5.0)):
            params = {f"i{k}{phase}": current for k in range(1, 5) for phase in "ab"}
            figures, errors = run_bench("match", **params)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(figures["iout_hi_ua"], current * 1e6, delta=0.001)
            self.assertAlmostEqual(figures["abs_err_hi_pct"], error, delta=0.01)


class Compliance(unittest.TestCase):
    def test_known_deviation(self):
        figures, errors = run_bench("compliance", i1c=12.12e-6, tstep=10e-6)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["dev_pct"], 1.0, delta=0.02)


class TrimSwitches(unittest.TestCase):
    """The switch bench on resistors of set value in place of gd_trim."""

    BRANCHES = [160 * 1387.5 / 2 ** k for k in range(7)]

    def run_switches(self, stub=TRIM_STUB, **params):
        values = {f"r{k}": 1.0 for k in range(7)} | {"roff": 1e9} | params
        title, _, body = (ROOT / "benches" / "trimsw.cir").read_text().partition("\n")
        param = ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())
        return run_deck("\n".join([title, HEADER, param, f".include {stub}", body]))

    def test_worst_switch_in_both_orders(self):
        for worst, ohms in ((6, 50.0), (0, 4000.0)):
            figures, errors = self.run_switches(**{f"r{worst}": ohms})
            self.assertEqual(errors, [])
            self.assertAlmostEqual(figures["ron_max_pct"], ohms / self.BRANCHES[worst] * 100,
                                   delta=0.001)
        self.assertAlmostEqual(figures["ron_lsb_ohm"], 4000.0, delta=0.5)
        self.assertAlmostEqual(figures["ron_msb_ohm"], 1.0, delta=0.01)

    def test_open_switches_leak(self):
        figures, errors = self.run_switches(roff=1e8)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["leak_open_na"], 7 * 0.067 / 1e8 * 1e9, delta=0.001)

    def test_missing_branch_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stub = Path(folder, "stub.spice")
            stub.write_text(TRIM_STUB.read_text().replace(" T6\n", "\n", 1))
            figures, errors = self.run_switches(stub=stub)
        self.assertNotIn("ron_max_pct", figures)
        self.assertNotEqual(errors, [])


class RangeSwitches(unittest.TestCase):
    """The range switch bench on a set drive resistance and a network of set resistances."""

    def run_switches(self, **params):
        values = {"rdrv": 500.0, "swap": 0} | params
        title, _, body = (ROOT / "benches" / "rsw.cir").read_text().partition("\n")
        param = ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())
        return run_deck("\n".join([title, HEADER, param, f".include {RSW_STUB}", body]))

    def test_known_drop(self):
        figures, errors = self.run_switches(rdrv=500.0)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["drop_hi_mv"], 12e-6 * 500 * 1e3, delta=0.01)
        self.assertAlmostEqual(figures["drop_lo_mv"], 2.06e-6 * 500 * 1e3, delta=0.01)
        self.assertAlmostEqual(figures["node_hi_mv"], 12e-6 * 100 * 1e3, delta=0.01)
        self.assertAlmostEqual(figures["node_lo_mv"], 2.06e-6 * (100 + 5550) * 1e3, delta=0.01)

    def test_current_into_the_wrong_node_fails(self):
        figures, errors = self.run_switches(rdrv=500.0, swap=1)
        self.assertNotIn("drop_hi_mv", figures)
        self.assertNotEqual(errors, [])


class BiasStart(unittest.TestCase):
    """The bias bench on a stand-in whose NR and BIASOK step at set times."""

    def run_bias(self, **params):
        values = {"tnr": 0.35e-6, "vnr": 0.068, "tok": 0.3e-6} | params
        title, _, body = (ROOT / "benches" / "bias.cir").read_text().partition("\n")
        param = ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())
        return run_deck("\n".join([title, HEADER, param, f".include {BIAS_STUB}", body]))

    def test_known_times(self):
        figures, errors = self.run_bias(tnr=0.35e-6, tok=0.3e-6)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["start_us"], 0.25, delta=0.01)
        self.assertAlmostEqual(figures["biasok_us"], 0.2, delta=0.01)
        self.assertAlmostEqual(figures["nr_mv"], 68.0, delta=0.1)
        self.assertAlmostEqual(figures["pb_vsg_mv"], 670.0, delta=0.1)

    def test_start_follows_nr_not_biasok(self):
        figures, errors = self.run_bias(tnr=0.6e-6, tok=0.2e-6)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["start_us"], 0.5, delta=0.01)
        self.assertAlmostEqual(figures["biasok_us"], 0.1, delta=0.01)

    def test_core_that_never_starts_fails(self):
        figures, errors = self.run_bias(vnr=0.0)
        self.assertNotIn("start_us", figures)
        self.assertNotEqual(errors, [])


if __name__ == "__main__":
    unittest.main()
