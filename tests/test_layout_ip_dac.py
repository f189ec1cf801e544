"""layout/ip_dac.py: bit counts, common centroid, and the drawn ports against the schematic."""
import os
import re
import sys
import unittest
from collections import Counter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import ip_dac  # noqa: E402  (needs gdstk)


class TestLayout(unittest.TestCase):
    def test_units_a_net(self):
        msb = Counter(ip_dac.MSB_GRID.values())
        lsb = Counter(net for net in ip_dac.LSB_GRID.values() if net)
        self.assertEqual(msb, {"B5": 1, "B6": 2, "B7": 4, "B8": 8, "B9": 16, "F": 4})
        self.assertEqual(lsb, {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "B4": 16})

    def test_common_centroid(self):
        for grid in (ip_dac.MSB_GRID, ip_dac.LSB_GRID):
            for net in {n for n in grid.values() if n}:
                places = [rc for rc, n in grid.items() if n == net]
                self.assertEqual(sum(r for r, _ in places) / len(places), 3, net)
                self.assertEqual(sum(c for _, c in places) / len(places), 4, net)

    def test_ports_and_units(self):
        top = next(cell for cell in ip_dac.build().top_level() if cell.name == "ip_dac")
        with open(os.path.join(ROOT, "spice", "ip_dac.spice")) as f:
            text = f.read()
        ports = re.search(r"^\.subckt ip_dac (.*)$", text, re.M).group(1).split()
        self.assertEqual(sorted({label.text for label in top.labels}), sorted(ports))
        units = len(re.findall(r"^X\S+ .* cap_cmim ", text, re.M))
        dummies = 2 * (2 * (2 * 9 + 2 * 5))   # two rings of 9 x 7 a side
        self.assertEqual(len(top.references), units + dummies)


if __name__ == "__main__":
    unittest.main()
