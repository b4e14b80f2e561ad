import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ladder  # noqa: E402
from trim import nominal_ratio  # noqa: E402


def drawn(foot=43.0):
    return ladder.string_units(216.0, 2140.0), foot


class Ratio(unittest.TestCase):
    def test_matches_the_step_table_of_the_trim(self):
        # the trim procedure's table is written from the drawn string, independently of this module
        units, foot = drawn()
        for code in (0, 16, 31):
            self.assertAlmostEqual(float(ladder.ratio(units, foot, code)), nominal_ratio(code), places=12)

    def test_by_hand(self):
        # 38 long and 40 short units in all; 26 long and 20 short below tap 16
        units, foot = drawn()
        total = 38 * 2140.0 + 40 * 216.0 + 43.0
        below16 = (40 - 4 - 16) * 216.0 + 26 * 2140.0 + 43.0
        self.assertAlmostEqual(float(ladder.ratio(units, foot, 16)), total / below16, places=12)

    def test_codes_rise(self):
        units, foot = drawn()
        every = ladder.ratios(units, foot)
        self.assertEqual(every.shape, (ladder.TAPS,))
        self.assertTrue(np.all(np.diff(every) > 0))
        self.assertLess(every[0], 0.8516 / 0.6)
        self.assertGreater(every[31], 0.9500 / 0.6)

    def test_one_long_unit_between_taps(self):
        # doubling the unit between tap 20 and tap 21 doubles that step only
        units, foot = drawn()
        plain = ladder.ratios(units, foot)
        units = units.copy()
        units[ladder.FIRST_TAP + 20] *= 2
        wide = ladder.ratios(units, foot)
        self.assertAlmostEqual((wide[21] - wide[20]) / (plain[21] - plain[20]), 2.0, delta=0.05)
        self.assertAlmostEqual((wide[25] - wide[24]) / (plain[25] - plain[24]), 1.0, delta=0.02)

    def test_foot_lowers_every_code(self):
        units, _ = drawn()
        self.assertTrue(np.all(ladder.ratios(units, 143.0) < ladder.ratios(units, 43.0)))

    def test_parts_and_codes(self):
        units = ladder.string_units([216.0, 216.0], [2140.0, 2140.0], np.zeros((2, ladder.UNITS)))
        self.assertEqual(units.shape, (2, ladder.UNITS))
        both = ladder.ratio(units, np.array([43.0, 43.0]), np.array([0, 31]))
        self.assertAlmostEqual(float(both[0]), nominal_ratio(0), places=12)
        self.assertAlmostEqual(float(both[1]), nominal_ratio(31), places=12)

    def test_wrong_string_fails(self):
        with self.assertRaises(ValueError):
            ladder.ratios(np.ones(77), 43.0)
        units, foot = drawn()
        with self.assertRaises(ValueError):
            ladder.ratio(units, foot, 32)
        with self.assertRaises(ValueError):
            ladder.ratio(units, foot, -1)

    def test_nodes_follow_the_netlist(self):
        text = (ROOT / "spice" / "ladder.sp").read_text()
        chain = [line.split()[1:3] for line in text.split("\n") if line.startswith("XR")]
        self.assertEqual([a for a, _ in chain] + [chain[-1][1]], ladder.NODES)
        kinds = ["short" if "w=4u" in line else "long" for line in text.split("\n") if line.startswith("XR")]
        self.assertEqual(tuple(kinds), ladder.KINDS)


if __name__ == "__main__":
    unittest.main()
