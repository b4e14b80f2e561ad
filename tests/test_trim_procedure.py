"""Known answers for the production trim procedure.

Written as unittest cases, so that both `python3 -m pytest` and `python3 -m unittest` run them.
"""

import importlib.util
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import CODES, MID_CODE, TARGET_V, TrimError, TrimResult, nominal_ratio, trim  # noqa: E402
from trim import procedure  # noqa: E402

spec = importlib.util.spec_from_file_location("ladder_netlist", ROOT / "scripts" / "ladder_netlist.py")
ladder_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder_netlist)

# ladder as drawn, in ohms: 26544 above tap 0, 216 a step, 56763 below tap 31 with the foot
STRING_OHM = 26544 + 31 * 216 + 56763


def ideal_vout(vref, code):
    return vref * STRING_OHM / (56763 + (31 - code) * 216)


class Part:
    """A part whose VOUT at each code is a table; it records the codes asked for."""

    def __init__(self, table):
        self.table = list(table)
        self.asked = []

    @classmethod
    def ideal(cls, vref, changes=None):
        table = [ideal_vout(vref, code) for code in range(CODES)]
        for code, volts in (changes or {}).items():
            table[code] = volts
        return cls(table)

    @classmethod
    def stepped(cls, v16, below_mv, above_mv):
        """A straight line either side of code 16, with its own step below and above."""
        table = []
        for code in range(CODES):
            step = below_mv if code < MID_CODE else above_mv
            table.append(v16 + (code - MID_CODE) * step * 1e-3)
        return cls(table)

    def __call__(self, code):
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise AssertionError(f"asked for code {code!r}")
        self.asked.append(code)
        return self.table[code]


class Case(unittest.TestCase):

    def trimmed(self, part, code, vout, asked):
        result = trim(part)
        self.assertIsInstance(result, TrimResult)
        self.assertEqual(part.asked, asked)
        self.assertEqual([code for code, _ in result.readings], asked)
        for (code_read, volts), expected in zip(result.readings, (part.table[one] for one in asked)):
            self.assertEqual(volts, expected, f"reading at code {code_read}")
        self.assertEqual(result.code, code)
        self.assertAlmostEqual(result.vout, vout, places=6)
        self.assertAlmostEqual(result.error_v, vout - 0.9, places=6)
        return result


class StepTable(unittest.TestCase):

    def test_constants(self):
        self.assertEqual((CODES, MID_CODE, TARGET_V), (32, 16, 0.9))

    def test_nominal_vout_at_ends_and_middle(self):
        # 0.6 V times 90003 Ohm over 63459, 60003 and 56763 Ohm
        self.assertAlmostEqual(0.6 * nominal_ratio(0), 0.850971, places=6)
        self.assertAlmostEqual(0.6 * nominal_ratio(16), 0.899985, places=6)
        self.assertAlmostEqual(0.6 * nominal_ratio(31), 0.951356, places=6)

    def test_every_step_rises_by_about_a_third_of_a_percent(self):
        for code in range(1, CODES):
            step = nominal_ratio(code) / nominal_ratio(code - 1) - 1
            self.assertGreater(step, 0.00340, f"code {code}")
            self.assertLess(step, 0.00381, f"code {code}")

    def test_half_step(self):
        # 0.45 V times 216 * 60003 / (59787 * 60219) at code 16
        self.assertAlmostEqual(procedure.half_step_v(16), 1.6199e-3, places=7)
        self.assertAlmostEqual(procedure.half_step_v(20), 1.6436e-3, places=7)

    def test_table_counts_the_ladder_as_generated(self):
        self.assertEqual(procedure.ABOVE_LONG_UNITS, ladder_netlist.TOP_LONG)
        self.assertEqual(procedure.ABOVE_SHORT_UNITS, ladder_netlist.TOP_SHORT)
        self.assertEqual(procedure.BELOW_SHORT_UNITS, ladder_netlist.BOTTOM_SHORT)
        self.assertEqual(procedure.BELOW_LONG_UNITS, ladder_netlist.BOTTOM_LONG)
        self.assertEqual(CODES, ladder_netlist.TAPS)


class KnownParts(Case):
    """Parts whose only error is the reference, so the first pick is already the best code."""

    def test_reference_on_target_stays_at_16(self):
        self.trimmed(Part.ideal(0.6), 16, 0.899985, [16])

    def test_low_reference_searches_up(self):
        # 0.886485 V at code 16; 0.899436 V at 20 against 0.902734 V at 21
        self.trimmed(Part.ideal(0.591), 20, 0.899436, [16, 20])

    def test_high_reference_searches_down(self):
        # 0.913485 V at code 16; 0.900518 V at 12 against 0.897334 V at 11
        self.trimmed(Part.ideal(0.609), 12, 0.900518, [16, 12])

    def test_top_code_reached(self):
        self.trimmed(Part.ideal(0.9 / 1.585593), 31, 0.9, [16, 31])

    def test_bottom_code_reached(self):
        self.trimmed(Part.ideal(0.9 / 1.418286), 0, 0.9, [16, 0])

    def test_beyond_top_is_clamped(self):
        # code 31 still reads 0.872076 V, and there is no code 32 to try
        self.trimmed(Part.ideal(0.55), 31, 0.872076, [16, 31])

    def test_beyond_bottom_is_clamped(self):
        self.trimmed(Part.ideal(0.65), 0, 0.921886, [16, 0])


class OneStepCorrection(Case):
    """Parts whose steps are not the nominal ones, so the first pick misses."""

    def test_short_steps_correct_up(self):
        # from 0.88 V the table says code 22; at 2 mV a step 22 reads 0.892 V and 23 reads 0.894 V
        self.trimmed(Part.stepped(0.88, 2, 2), 23, 0.894, [16, 22, 23])

    def test_long_steps_correct_down(self):
        self.trimmed(Part.stepped(0.88, 5, 5), 21, 0.905, [16, 22, 21])

    def test_short_steps_below_correct_down(self):
        # from 0.92 V the table says code 10, which reads 0.9056 V; code 9 reads 0.9032 V
        self.trimmed(Part.stepped(0.92, 2.4, 4.4), 9, 0.9032, [16, 10, 9])

    def test_long_steps_below_correct_up(self):
        self.trimmed(Part.stepped(0.92, 4.4, 2.4), 11, 0.898, [16, 10, 11])

    def test_long_steps_above_correct_down(self):
        # 0.9064 V at code 22, 0.902 V at 21
        self.trimmed(Part.stepped(0.88, 2.4, 4.4), 21, 0.902, [16, 22, 21])

    def test_correction_is_one_step_only(self):
        # code 26 would be nearer, but the procedure tries one neighbour and no more
        part = Part.stepped(0.88, 1, 1)
        result = self.trimmed(part, 23, 0.887, [16, 22, 23])
        self.assertGreater(abs(result.error_v), 0.01)

    def test_within_half_step_is_kept(self):
        # 1.2 mV off at code 20, whose half step is 1.64 mV
        part = Part.ideal(0.591, {20: 0.9012, 19: 0.8995})
        self.trimmed(part, 20, 0.9012, [16, 20])

    def test_between_half_and_whole_step_is_corrected_down(self):
        part = Part.ideal(0.591, {20: 0.9025, 19: 0.8995})
        self.trimmed(part, 19, 0.8995, [16, 20, 19])

    def test_between_half_and_whole_step_is_corrected_up(self):
        # 2.5 mV low at code 12, whose half step is 1.60 mV
        part = Part.ideal(0.609, {12: 0.8975, 13: 0.9004})
        self.trimmed(part, 13, 0.9004, [16, 12, 13])

    def test_worse_neighbour_above_is_not_taken(self):
        # 4 mV jump from code 20 on: 20 reads 0.903436 V, 19 reads 0.896163 V
        part = Part.ideal(0.591)
        part.table[20:] = [volts + 0.004 for volts in part.table[20:]]
        self.trimmed(part, 20, 0.903436, [16, 20, 19])

    def test_worse_neighbour_below_is_not_taken(self):
        # 4 mV drop up to code 12: 12 reads 0.896518 V, 13 reads 0.903725 V
        part = Part.ideal(0.609)
        part.table[:13] = [volts - 0.004 for volts in part.table[:13]]
        self.trimmed(part, 12, 0.896518, [16, 12, 13])

    def test_no_neighbour_beyond_the_ends(self):
        # both ends miss by far more than half a step and have no further code to try
        top = Part.stepped(0.84, 1, 1)
        self.trimmed(top, 31, 0.855, [16, 31])
        bottom = Part.stepped(0.96, 1, 1)
        self.trimmed(bottom, 0, 0.944, [16, 0])


class GarbledReadings(unittest.TestCase):

    def refused(self, part, *words):
        with self.assertRaises(TrimError) as caught:
            trim(part)
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_missing_reading(self):
        self.refused(lambda code: None, "no reading", "code 16")

    def test_string(self):
        self.refused(lambda code: "0.9", "not a number", "code 16")
        self.refused(lambda code: "", "not a number")
        self.refused(lambda code: b"0.9", "not a number")

    def test_other_types(self):
        self.refused(lambda code: True, "not a number")
        self.refused(lambda code: 0.9 + 0j, "not a number")
        self.refused(lambda code: [0.9], "not a number")

    def test_not_finite(self):
        self.refused(lambda code: math.nan, "not finite", "code 16")
        self.refused(lambda code: math.inf, "not finite")
        self.refused(lambda code: -math.inf, "not finite")

    def test_out_of_range(self):
        self.refused(lambda code: 1.5, "out of range", "code 16")
        self.refused(lambda code: 0.2, "out of range")
        self.refused(lambda code: -0.9, "out of range")
        self.refused(lambda code: 0.0, "out of range")

    def test_garbled_verify_reading(self):
        part = Part.ideal(0.591, {20: math.nan})
        self.refused(part, "not finite", "code 20")

    def test_garbled_correction_reading(self):
        part = Part.ideal(0.591, {20: 0.9025, 19: None})
        self.refused(part, "no reading", "code 19")

    def test_readings_at_the_range_edges_are_taken(self):
        # 0.5 and 1.3 V are inside the window of readings, though far off target
        self.assertEqual(trim(Part([0.5] * CODES)).code, 31)
        self.assertEqual(trim(Part([1.3] * CODES)).code, 0)


if __name__ == "__main__":
    unittest.main()
