import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import extract, ladder  # noqa: E402
from model.extract import ExtractionError  # noqa: E402
from model.spice import SimulationError  # noqa: E402


def string_volts(units, foot, current):
    """Node voltages from VOUT down to the foot for a known string."""
    below = np.concatenate([np.cumsum(np.asarray(units)[::-1])[::-1], [0.0]]) + foot
    return below * current


class StringResistances(unittest.TestCase):
    def test_known_string(self):
        units = ladder.string_units(216.0, 2140.0)
        units[30] = 250.0
        found, foot = extract.string_resistances(string_volts(units, 43.0, 10e-6), 10e-6)
        np.testing.assert_allclose(found, units, rtol=1e-12)
        self.assertAlmostEqual(foot, 43.0, places=9)

    def test_current_sign_and_size(self):
        volts = string_volts(ladder.string_units(216.0, 2140.0), 43.0, 10e-6)
        with self.assertRaises(ExtractionError):
            extract.string_resistances(volts, -10e-6)
        found, _ = extract.string_resistances(volts, 20e-6)
        self.assertAlmostEqual(found[0], 1070.0, places=6)

    def test_bad_input_fails(self):
        volts = string_volts(ladder.string_units(216.0, 2140.0), 43.0, 10e-6)
        with self.assertRaises(ExtractionError):
            extract.string_resistances(volts[:-1], 10e-6)
        garbled = volts.copy()
        garbled[5] = math.nan
        with self.assertRaises(ExtractionError):
            extract.string_resistances(garbled, 10e-6)
        reversed_pair = volts.copy()
        reversed_pair[[3, 4]] = reversed_pair[[4, 3]]
        with self.assertRaises(ExtractionError):
            extract.string_resistances(reversed_pair, 10e-6)


def ladder_log_text(units, foot, current):
    """A ladder run's log as ngspice prints it, for one string at 27 C and 1.2 V."""
    volts = string_volts(units, foot, current)
    lines = ["Circuit: * ladder strings held at 0.9 V", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "model_point 27 1.2",
             f"i(vo1) = {-current:.10e}", f"v(out1) = {volts[0]:.10e}"]
    lines += [f"v(x1.{node}) = {volt:.10e}" for node, volt in zip(ladder.NODES[1:], volts[1:])]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


class LadderLog(unittest.TestCase):
    def setUp(self):
        self.units = ladder.string_units(216.0, 2140.0)
        self.units[ladder.FIRST_TAP + 9] = 230.0
        self.text = ladder_log_text(self.units, 43.0, 10e-6)

    def test_known_units(self):
        found = extract.ladder_log(self.text, 1, [("27", "1.2")])
        (units, foot), = found[("27", "1.2")]
        np.testing.assert_allclose(units, self.units, rtol=1e-8)
        self.assertAlmostEqual(foot, 43.0, places=4)
        np.testing.assert_allclose(extract.unit_values(units), (216.0, 2140.0), rtol=1e-9)

    def test_garbled_or_other_point_fails(self):
        garbled = self.text.replace("v(x1.tap9) = 6", "v(x1.tap9) = O", 1)
        self.assertNotEqual(garbled, self.text)
        with self.assertRaises(SimulationError):
            extract.ladder_log(garbled, 1, [("27", "1.2")])
        with self.assertRaises(SimulationError):
            extract.ladder_log(self.text, 1, [("85", "1.2")])
        with self.assertRaises(SimulationError):
            extract.ladder_log(self.text, 2, [("27", "1.2")])


class Units(unittest.TestCase):
    def test_one_odd_unit_moves_no_median(self):
        for odd in (432.0, 108.0):
            units = ladder.string_units(216.0, 2140.0)
            units[ladder.FIRST_TAP + 7] = odd
            self.assertEqual(extract.unit_values(units), (216.0, 2140.0))

    def test_sigma_known(self):
        nominal = ladder.string_units(216.0, 2140.0)
        signs = np.where(np.arange(ladder.UNITS) % 2, 1.0, -1.0)
        deviation = np.where(ladder.SHORT, 0.002, 0.006) * signs
        sampled = np.array([nominal * (1 + deviation), nominal * (1 - deviation)])
        short, long = extract.unit_sigma(nominal, sampled)
        count = 2 * ladder.SHORT.sum()
        self.assertAlmostEqual(short, 0.002 * math.sqrt(count / (count - 1)), places=9)
        count = 2 * ladder.LONG.sum()
        self.assertAlmostEqual(long, 0.006 * math.sqrt(count / (count - 1)), places=9)

    def test_sigma_ignores_a_common_shift_and_an_odd_unit(self):
        nominal = ladder.string_units(216.0, 2140.0)
        nominal[ladder.FIRST_TAP + 7] = 432.0
        signs = np.where(np.arange(ladder.UNITS) % 2, 1.0, -1.0)
        sampled = np.array([nominal * (1.01 + 0.002 * signs), nominal * (1.01 - 0.002 * signs)])
        short, long = extract.unit_sigma(nominal, sampled)
        self.assertAlmostEqual(short, 0.002, delta=0.0001)
        self.assertAlmostEqual(long, 0.002, delta=0.0001)

    def test_one_sample_fails(self):
        nominal = ladder.string_units(216.0, 2140.0)
        with self.assertRaises(ExtractionError):
            extract.unit_sigma(nominal, nominal[None, :])
        with self.assertRaises(ExtractionError):
            extract.unit_sigma(nominal, np.ones((3, 10)))


class Offset(unittest.TestCase):
    def test_known_offset(self):
        self.assertAlmostEqual(float(extract.input_offset(0.9015, 2 / 3, 0.6)), 1e-3, places=12)
        self.assertAlmostEqual(float(extract.input_offset(0.8985, 2 / 3, 0.6)), -1e-3, places=12)
        with self.assertRaises(ExtractionError):
            extract.input_offset(0.9, 1.5, 0.6)
        with self.assertRaises(ExtractionError):
            extract.input_offset(math.nan, 2 / 3, 0.6)

    def test_sigma(self):
        self.assertAlmostEqual(extract.offset_sigma([-1e-3, 0.0, 1e-3]), 1e-3, places=12)
        self.assertAlmostEqual(extract.offset_sigma([-2e-3, 0.0, 2e-3]), 2e-3, places=12)
        with self.assertRaises(ExtractionError):
            extract.offset_sigma([1e-3, 2e-3])
        with self.assertRaises(ExtractionError):
            extract.offset_sigma([1e-3, math.nan, 2e-3])

    def test_drift(self):
        # slopes of -10, 0 and +10 uV/K over 125 K
        cold = np.array([0.0, 0.0, 0.0])
        hot = np.array([-1.25e-3, 0.0, 1.25e-3])
        self.assertAlmostEqual(extract.drift_sigma(cold, hot, -40, 85), 10e-6, places=12)
        self.assertAlmostEqual(extract.drift_sigma(cold + 5e-3, hot + 5e-3, -40, 85), 10e-6, places=12)
        with self.assertRaises(ExtractionError):
            extract.drift_sigma(cold, hot, 85, -40)
        with self.assertRaises(ExtractionError):
            extract.drift_sigma(cold, hot[:2], -40, 85)

    def test_end_slope_in_either_order(self):
        self.assertAlmostEqual(extract.end_slope([1.08, 1.2, 1.32], [0.8998, 0.9, 0.9003]), 0.0005 / 0.24, places=12)
        self.assertAlmostEqual(extract.end_slope([1.32, 1.2, 1.08], [0.9003, 0.9, 0.8998]), 0.0005 / 0.24, places=12)
        with self.assertRaises(ExtractionError):
            extract.end_slope([1.2, 1.2], [0.9, 0.91])


    def test_largest_magnitude_in_either_order(self):
        self.assertEqual(extract.largest_magnitude([-0.010, -0.023, 0.017]), -0.023)
        self.assertEqual(extract.largest_magnitude([0.023, -0.010, -0.017]), 0.023)
        with self.assertRaises(ExtractionError):
            extract.largest_magnitude([0.01, math.nan])
        with self.assertRaises(ExtractionError):
            extract.largest_magnitude([])


class Noise(unittest.TestCase):
    def test_white(self):
        frequency = [100.0, 1e3, 1e4, 1e5]
        density = [100e-9] * 4
        self.assertAlmostEqual(extract.noise_rms(frequency, density, 100, 1e5), 100e-9 * math.sqrt(1e5 - 100), places=12)
        self.assertAlmostEqual(extract.noise_density(frequency, density, 3e3), 100e-9, places=15)

    def test_flicker(self):
        # density squared K / f: rms squared K ln(1000); density 1 uV at 100 Hz falls as 1 / sqrt(f)
        frequency = np.logspace(2, 5, 31)
        density = 1e-6 * np.sqrt(100.0 / frequency)
        expected = math.sqrt(1e-12 * 100 * math.log(1000))
        self.assertAlmostEqual(extract.noise_rms(frequency, density, 100, 1e5) / expected, 1.0, places=9)
        self.assertAlmostEqual(extract.noise_density(frequency, density, 400.0) / 0.5e-6, 1.0, places=9)

    def test_band_and_table_must_hold(self):
        frequency = [100.0, 1e3, 1e4]
        density = [3e-7, 1e-7, 4e-8]
        with self.assertRaises(ExtractionError):
            extract.noise_rms(frequency, density, 100, 1e5)
        with self.assertRaises(ExtractionError):
            extract.noise_density(frequency, density, 50)
        with self.assertRaises(ExtractionError):
            extract.noise_density([100.0, 1e4, 1e3], density, 500)
        with self.assertRaises(ExtractionError):
            extract.noise_density(frequency, [3e-7, -1e-7, 4e-8], 500)


class CurveAndYield(unittest.TestCase):
    def test_worst_code_in_both_orders(self):
        transistors = np.linspace(0.851, 0.951, ladder.TAPS)
        model = transistors.copy()
        model[0] += 1.2e-3
        model[31] -= 0.4e-3
        error, code = extract.curve_error(model, transistors)
        self.assertAlmostEqual(error, 1.2e-3, places=12)
        self.assertEqual(code, 0)
        model = transistors.copy()
        model[0] += 0.4e-3
        model[31] -= 1.2e-3
        error, code = extract.curve_error(model, transistors)
        self.assertAlmostEqual(error, 1.2e-3, places=12)
        self.assertEqual(code, 31)

    def test_curve_must_be_whole(self):
        transistors = np.linspace(0.851, 0.951, ladder.TAPS)
        with self.assertRaises(ExtractionError):
            extract.curve_error(transistors[:31], transistors[:31])
        garbled = transistors.copy()
        garbled[9] = math.nan
        with self.assertRaises(ExtractionError):
            extract.curve_error(transistors, garbled)

    def test_yield(self):
        self.assertEqual(extract.yield_pct([0.2, -1.4, 1.5, 1.6], 1.5), 75.0)
        self.assertEqual(extract.yield_pct([1.6, 0.2, -1.6, 0.1], 1.5), 50.0)
        self.assertEqual(extract.yield_pct([0.2, 0.3, 0.1], 1.5, rejected=1), 75.0)
        with self.assertRaises(ExtractionError):
            extract.yield_pct([0.2, math.nan], 1.5)
        with self.assertRaises(ExtractionError):
            extract.yield_pct([], 1.5)


if __name__ == "__main__":
    unittest.main()
