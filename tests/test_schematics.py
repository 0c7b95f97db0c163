"""Leaf schematics hold kit devices only, and the upper levels hold instances only."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INSTANCE = re.compile(r"^C \{([^}]*)\} (-?[\d.]+) (-?[\d.]+) \d \d \{name=(\S+)")
DRAWING = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym", "title.sym"}


def instances(schematic):
    found = []
    for line in schematic.read_text().splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in DRAWING:
            found.append((match.group(4), match.group(1)))
    return found


class KitDevicesOnly(unittest.TestCase):
    """No plain SPICE element in the IP: every leaf instance is a kit device."""

    def test_leaf_instances_are_kit_devices(self):
        schematics = sorted((ROOT / "schematics").glob("*.sch"))
        self.assertGreater(len(schematics), 0)
        for schematic in schematics:
            found = instances(schematic)
            self.assertGreater(len(found), 0, schematic.name)
            for name, symbol in found:
                self.assertTrue(symbol.startswith("sg13g2_pr/"), f"{schematic.name}: {name} is {symbol}")

    def test_no_multiplier_on_devices(self):
        for schematic in sorted((ROOT / "schematics").glob("*.sch")):
            for line in schematic.read_text().splitlines():
                if line.startswith("C {sg13g2_pr/"):
                    self.assertNotRegex(line, r"\bm=(?!1\b)", line)

    def test_upper_levels_hold_instances_only(self):
        for level in ("goalder_core", "goalder"):
            lines = (ROOT / "spice" / f"{level}.spice").read_text().splitlines()
            elements = [line for line in lines if line.strip() and line[0] not in "*.+"]
            self.assertGreater(len(elements), 3, level)
            for line in elements:
                self.assertEqual(line[0].lower(), "x", line)


if __name__ == "__main__":
    unittest.main()
