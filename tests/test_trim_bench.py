"""Known-answer tests of the trim bench, run on a stand-in whose current is a set function of the code."""

import re
import tempfile
import unittest
from pathlib import Path

from test_measures import ROOT, run_bench

STUB = ROOT / "tests" / "cases" / "stub_trim.spice"
CORNER_TEMPERATURE = 85
SEARCH_FIGURES = ("i_27_ua", "err_27_pct", "err_hi_pct", "err_lo_pct", "ratio")
CARRIES = (0, 1, 3, 7, 15, 31, 63, 126)  # lower code of each step of the sweep
SWEEP_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 126, 127)
SWEEP_FIGURES = ("i_code0_ua", "i_code127_ua", "step_max_pct", "step_min_pct", "reach_sigma_pct",
                 *(f"i_code_{code}_ua" for code in SWEEP_CODES))

# Stand-in defaults: the law meets 12 uA between codes 85 and 86, and no false state.
DEFAULTS = dict(search=1, range_in=0, trim_sweep=0, vdd=1.2, crossing=85.3, low_error=0,
                supply_coefficient=0, temperature_coefficient=0, jump1_code=200, jump1_factor=1,
                jump2_code=200, jump2_factor=1, bump_code=200, bump_factor=1, pass_high=1,
                pass_low=1, vc_offset=0, vc_drift=0, vc_move=0, move_code=200, head=0.5)

# Corners that move the current with supply and temperature, so a search or a measurement at the
# wrong one gives another code or other errors.
CORNER = dict(vdd=1.08, supply_coefficient=0.1, temperature_coefficient=5e-4, low_error=-0.02)
OTHER_CORNER = dict(vdd=1.32, supply_coefficient=-0.05, temperature_coefficient=-3e-4, low_error=0.03)


def run_trim(stub_edit=None, **params):
    """Run the trim bench on the stand-in at 85 C and return its printed figures and error lines."""
    text = STUB.read_text()
    if stub_edit:
        text = stub_edit(text)

    # signoff gives the corner's temperature as .temp, which the test header lacks. The deck's
    # own .param line would follow the test's and win, so it is dropped and set from DEFAULTS.
    with tempfile.TemporaryDirectory() as folder:
        stub = Path(folder, "stub_trim.spice")
        stub.write_text(f"{text}.temp {CORNER_TEMPERATURE}\n")
        return run_bench("trim", drop=r"^\.param search=.*\n", stub=stub, **dict(DEFAULTS, **params))


def current_ua(code, params, low_range=False, corner=False):
    """Mean output current of the stand-in in uA, from its law."""
    values = dict(DEFAULTS, **params)
    code %= 128
    current = 12 * (176 + values["crossing"]) / (176 + code)
    for jump in ("jump1", "jump2"):
        if code >= values[f"{jump}_code"]:
            current *= values[f"{jump}_factor"]
    if code == values["bump_code"]:
        current *= values["bump_factor"]
    if low_range:
        current *= 6 / 35 * (1 + values["low_error"])
    if corner:
        current *= 1 + values["supply_coefficient"] * (values["vdd"] - 1.2)
        current *= 1 + values["temperature_coefficient"] * (CORNER_TEMPERATURE - 27)
    return current


def steps_pct(params):
    """Fall of the current for one code step at each carry, in percent of the lower code's."""
    return {low: 100 * (1 - current_ua(low + 1, params) / current_ua(low, params)) for low in CARRIES}


class TrimSearch(unittest.TestCase):
    def check_search(self, params, code):
        figures, errors = run_trim(**params)
        self.assertEqual(errors, [])
        self.assertEqual(figures["checks_failed"], 0)
        self.assertEqual(figures["trim_code"], code)
        self.assertEqual(figures["neighbours_bracket"], 1)
        at_27 = current_ua(code, params)
        high = current_ua(code, params, corner=True)
        low = current_ua(code, params, low_range=True, corner=True)
        self.assertAlmostEqual(figures["i_27_ua"], at_27, delta=0.001)
        self.assertAlmostEqual(figures["err_27_pct"], 100 * (at_27 / 12 - 1), delta=0.002)
        self.assertAlmostEqual(figures["err_hi_pct"], 100 * (high / 12 - 1), delta=0.002)
        self.assertAlmostEqual(figures["err_lo_pct"], 100 * (low / (12 * 6 / 35) - 1), delta=0.002)
        self.assertAlmostEqual(figures["ratio"], high / low, delta=2e-4)
        self.assertEqual([name for name in figures if name.startswith("i_code_")], [])
        return figures

    def test_nearer_lower_code(self):
        # 12.014 uA at code 85 and 11.968 uA at 86. At the corner's supply and temperature the
        # law would cross near code 90.
        figures = self.check_search(dict(CORNER, crossing=85.3), 85)
        self.assertAlmostEqual(figures["err_27_pct"], 0.115, delta=0.002)
        self.assertAlmostEqual(figures["err_hi_pct"], 1.782, delta=0.002)
        self.assertAlmostEqual(figures["err_lo_pct"], -0.254, delta=0.002)

    def test_nearer_higher_code(self):
        # 12.039 uA at code 42 and 11.984 uA at 43. The other corner would cross near code 38.
        figures = self.check_search(dict(OTHER_CORNER, crossing=42.7), 43)
        self.assertAlmostEqual(figures["err_27_pct"], -0.137, delta=0.002)


class TrimBracket(unittest.TestCase):
    def check_withheld(self, figures, code):
        self.assertEqual(figures["trim_code"], code)
        self.assertEqual(figures["neighbours_bracket"], 0)
        for name in SEARCH_FIGURES:
            self.assertNotIn(name, figures)

    def test_non_monotonic_neighbour(self):
        # The search reaches code 86 without trying 85, and code 78 (from 77) without trying 79,
        # so only the bracket sees a bump at either neighbour. Without it both codes bracket.
        for crossing, code, neighbour, factor in ((86.3, 86, 85, 0.99), (77.7, 78, 79, 1.01)):
            with self.subTest(neighbour=neighbour):
                figures, errors = run_trim(crossing=crossing)
                self.assertEqual(errors, [])
                self.assertEqual(figures["trim_code"], code)
                self.assertEqual(figures["neighbours_bracket"], 1)

                figures, errors = run_trim(crossing=crossing, bump_code=neighbour, bump_factor=factor)
                self.assertEqual(errors, [])
                self.assertEqual(figures["checks_failed"], 0)
                self.check_withheld(figures, code)

    def test_every_code_above_target(self):
        # 12.119 uA at code 127
        figures, errors = run_trim(crossing=130)
        self.assertEqual(errors, [])
        self.check_withheld(figures, 127)

    def test_every_code_below_target(self):
        # 11.795 uA at code 0
        figures, errors = run_trim(crossing=-3)
        self.assertEqual(errors, [])
        self.assertEqual(figures["checks_failed"], 0)
        self.check_withheld(figures, 0)

    def test_search_stays_within_the_codes(self):
        """With every code above 12 uA the search ends at code 127 and must not evaluate code 128,
        which the trim inputs read as code 0: checks_failed stays 0."""
        figures, _ = run_trim(crossing=130)
        self.assertEqual(figures["checks_failed"], 0)


class TrimFalseStates(unittest.TestCase):
    # The search at crossing 85.3 evaluates codes 64 96 80 88 84 86 85, then 85 86 84 at 27 C, and
    # 85 at the corner in high range (evaluation 10) and low range (11).
    RISE = CORNER_TEMPERATURE - 27  # kelvin above 27 C at the corner, for vc_drift in V/K

    def test_each_false_state_counts(self):
        cases = [
            # pass current read across the 4-unit arm
            (dict(pass_low=1.5), 1),
            (dict(pass_low=0.58), 1),
            (dict(pass_high=0.5), 11),
            (dict(pass_high=1.42), 11),
            # VC off VREF, at the corner alone or everywhere
            (dict(vc_drift=0.015 / self.RISE), 2),
            (dict(vc_offset=-0.015), 12),
            (dict(vc_offset=0.0105), 12),
            # VC moving at 27 C, from code 86 up (96 88 86 86) or from code 80 up (every 27 C
            # evaluation after the first). The corner's evaluations are exempt from the move.
            (dict(vc_move=0.002, move_code=86), 4),
            (dict(vc_move=-0.002, move_code=80), 9),
            (dict(vc_move=0.0011, move_code=86), 4),
            # G near VDD
            (dict(head=0.1), 12),
            (dict(head=0.19), 12),
        ]
        for params, count in cases:
            with self.subTest(**params):
                figures, errors = run_trim(**CORNER, **params)
                self.assertEqual(errors, [])
                self.assertEqual(figures["checks_failed"], count)
                self.assertEqual(figures["trim_code"], 85)
                for name in SEARCH_FIGURES:
                    self.assertNotIn(name, figures)

    def test_just_inside_every_threshold(self):
        # Pass current 38% off in both directions, VC 9 mV above VREF at 27 C moving 0.9 mV from
        # code 86 up and 9.5 mV below it at the corner, G 0.21 V below VDD.
        params = dict(CORNER, pass_high=1.38, pass_low=0.62, vc_offset=0.009, vc_move=-0.0009,
                      move_code=86, vc_drift=-0.0185 / self.RISE, head=0.21)
        figures, errors = run_trim(**params)
        self.assertEqual(errors, [])
        self.assertEqual(figures["checks_failed"], 0)
        self.assertEqual(figures["neighbours_bracket"], 1)
        high = current_ua(85, params, corner=True)
        self.assertAlmostEqual(figures["err_hi_pct"], 100 * (high / 12 - 1), delta=0.002)


class TrimSweep(unittest.TestCase):
    def run_sweep(self, **params):
        figures, errors = run_trim(trim_sweep=1, **CORNER, **params)
        self.assertEqual(errors, [])
        self.assertEqual(figures["checks_failed"], 0)
        self.assertNotIn("trim_code", figures)
        return figures

    def test_large_and_small_step_in_both_orders(self):
        # 2.013% and 0.018% with the large step at 15 to 16, 1.910% and 0.123% with it at 63 to 64
        for large, small in ((15, 63), (63, 15)):
            with self.subTest(large=large, small=small):
                params = dict(jump1_code=large + 1, jump1_factor=0.985, jump2_code=small + 1,
                              jump2_factor=1.004)
                figures = self.run_sweep(**params)
                steps = steps_pct(params)
                self.assertAlmostEqual(figures["step_max_pct"], steps[large], delta=0.003)
                self.assertAlmostEqual(figures["step_min_pct"], steps[small], delta=0.003)

    def test_every_carry(self):
        # A 2% drop added at one carry gives the largest step, and a 0.4% rise added at another the
        # smallest.
        for index, large in enumerate(CARRIES):
            small = CARRIES[(index + 3) % len(CARRIES)]
            with self.subTest(large=large, small=small):
                params = dict(jump1_code=large + 1, jump1_factor=0.98, jump2_code=small + 1,
                              jump2_factor=1.004)
                figures = self.run_sweep(**params)
                steps = steps_pct(params)
                self.assertAlmostEqual(figures["step_max_pct"], steps[large], delta=0.003)
                self.assertAlmostEqual(figures["step_min_pct"], steps[small], delta=0.003)

    def test_rise_reads_negative(self):
        # The current rises 0.51% from code 31 to 32. The largest fall is the law's 0.565% at code 0.
        params = dict(jump1_code=32, jump1_factor=1.01)
        figures = self.run_sweep(**params)
        self.assertAlmostEqual(figures["step_min_pct"], -0.514, delta=0.003)
        self.assertAlmostEqual(figures["step_max_pct"], 0.565, delta=0.003)

    def test_reach_from_either_end(self):
        # Crossing 20: 13.36 uA at code 0 leaves 2.55% and 7.76 uA at 127 leaves 13.65%.
        # Crossing 115: 19.84 uA at code 0 leaves 9.88% and 11.52 uA at 127 leaves 1.03%.
        for crossing, reach in ((20, 2.551), (115, 1.031)):
            with self.subTest(crossing=crossing):
                figures = self.run_sweep(crossing=crossing)
                first = current_ua(0, dict(crossing=crossing))
                last = current_ua(127, dict(crossing=crossing))
                self.assertAlmostEqual(figures["i_code0_ua"], first, delta=0.001)
                self.assertAlmostEqual(figures["i_code127_ua"], last, delta=0.001)
                expected = min(25 * (1 - 12 / first), 25 * (12 / last - 1))
                self.assertAlmostEqual(expected, reach, delta=0.001)
                self.assertAlmostEqual(figures["reach_sigma_pct"], reach, delta=0.002)

    def test_current_at_every_code(self):
        # 17.816 uA at code 0 to 10.349 uA at 127, with 5% added at code 31 alone, so a current
        # printed under a neighbour's code misses by 0.7 uA or more.
        params = dict(bump_code=31, bump_factor=1.05)
        figures = self.run_sweep(**params)
        self.assertAlmostEqual(figures["i_code_0_ua"], 17.816, delta=0.001)
        self.assertAlmostEqual(figures["i_code_31_ua"], 15.905, delta=0.001)
        self.assertAlmostEqual(figures["i_code_127_ua"], 10.349, delta=0.001)
        for code in SWEEP_CODES:
            with self.subTest(code=code):
                expected = current_ua(code, dict(CORNER, **params))
                self.assertAlmostEqual(figures[f"i_code_{code}_ua"], expected, delta=0.001)
        self.assertEqual(figures["i_code_0_ua"], figures["i_code0_ua"])
        self.assertEqual(figures["i_code_127_ua"], figures["i_code127_ua"])

    def test_false_state_withholds_the_figures(self):
        figures, errors = run_trim(trim_sweep=1, head=0.1)
        self.assertEqual(errors, [])
        self.assertEqual(figures["checks_failed"], 15)
        for name in SWEEP_FIGURES:
            self.assertNotIn(name, figures)


class TrimInputs(unittest.TestCase):
    def check_fails_visibly(self, figures, errors):
        missing = [name for name in SEARCH_FIGURES + ("checks_failed",) if name not in figures]
        self.assertTrue(errors or missing)

    def test_missing_probed_net(self):
        moves = {
            "a": [("va a 0", "va a_moved 0"), ("vb b a", "vb b a_moved")],
            "b": [("vb b a", "vb b_moved a"), ("vc c b", "vc c b_moved")],
            "c": [("vc c b", "vc c_moved b")],
            "g": [("vg g VDD", "vg g_moved VDD")],
            "vc": [("bvc vc 0", "bvc vc_moved 0")],
        }
        for net, edits in moves.items():
            def move(text, edits=edits):
                for old, new in edits:
                    self.assertIn(old, text)
                    text = text.replace(old, new)
                return text

            with self.subTest(net=net):
                self.check_fails_visibly(*run_trim(stub_edit=move))

    def test_garbled_value(self):
        cases = {
            "nan parameter": dict(head=float("nan")),
            "unparsable value": dict(stub_edit=lambda text: text.replace("{-head}", "half")),
            "nan from code 86": dict(stub_edit=lambda text: re.sub(
                r"(?m)^vg .*", "bg g VDD v = -sqrt({code >= 86 ? -1 : 0.25})", text)),
        }
        for name, params in cases.items():
            with self.subTest(name):
                self.check_fails_visibly(*run_trim(**params))


if __name__ == "__main__":
    unittest.main()
