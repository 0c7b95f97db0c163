"""Known-answer tests of the ea block bench on a one-pole stand-in amplifier."""

import math
import re
import unittest

from test_measures import HEADER, ROOT, run_deck

STUB = ROOT / "tests" / "cases" / "stub_ea.spice"
DEFAULTS = dict(aea=1000, fpea=10e3, vosea=0.5e-3, gpass=100e-6)


def run_ea(drop=None, **params):
    values = dict(DEFAULTS, **params)
    title, _, body = (ROOT / "benches" / "ea.cir").read_text().partition("\n")
    if drop:
        body = re.sub(drop, "", body, flags=re.M)
    param = ".param " + " ".join(f"{key}={value:g}" for key, value in values.items())
    return run_deck("\n".join([title, HEADER, param, f".include {STUB}", body]))


def operating_point(aea, vosea, gpass, vdd=1.2):
    """Input difference and pass current of the stand-in loop, solved in closed form."""
    # out = 0.6 + a (inp - 0.4 - vos), i = g (vdd - out - 0.48), inp = 0.3862 + 1150 i
    # gives inp = 0.3862 + 1150 g (vdd - 1.08 - a (inp - 0.4 - vos)).
    k = 1150 * gpass
    inp = (0.3862 + k * (vdd - 1.08 + aea * (0.4 + vosea))) / (1 + k * aea)
    current = (inp - 0.3862) / 1150
    return inp - 0.4, current


class EaBench(unittest.TestCase):
    def test_known_gain_offset_and_crossing(self):
        figures, errors = run_ea()
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["gain_db"], 60.0, delta=0.05)
        offset, current = operating_point(1000, 0.5e-3, 100e-6)
        self.assertAlmostEqual(figures["offset_mv"], offset * 1e3, delta=0.005)
        self.assertAlmostEqual(figures["ipass_ua"], current * 1e6, delta=0.01)
        self.assertAlmostEqual(figures["ugf_mhz"], 10e3 * math.sqrt(1000 ** 2 - 1) / 1e6, delta=0.2)

    def test_double_gain_reads_6_db_more(self):
        figures, errors = run_ea(aea=2000)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["gain_db"], 60.0 + 20 * math.log10(2), delta=0.05)
        self.assertAlmostEqual(figures["ugf_mhz"], 20.0, delta=0.4)

    def test_offset_keeps_its_sign(self):
        for vos in (0.5e-3, -0.5e-3):
            figures, _ = run_ea(vosea=vos)
            offset, _ = operating_point(1000, vos, 100e-6)
            self.assertAlmostEqual(figures["offset_mv"], offset * 1e3, delta=0.005)

    def test_inverted_amplifier_fails(self):
        figures, errors = run_ea(aea=-1000)
        self.assertNotIn("gain_db", figures)
        self.assertNotEqual(errors, [])

    def test_missing_pass_device_fails(self):
        figures, errors = run_ea(drop=r"^xpass .*\n")
        self.assertNotIn("gain_db", figures)
        self.assertNotEqual(errors, [])


if __name__ == "__main__":
    unittest.main()
