import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ExtractionError, Parameters, Parts, Regulator, ladder  # noqa: E402
from trim import nominal_ratio, trim  # noqa: E402


def parameters(**changes):
    given = dict(short_ohm=np.full(3, 216.0), long_ohm=np.full(3, 2140.0), foot_ohm=np.full((3, 3), 43.0),
                 short_sigma=0.0, long_sigma=0.0, offset_v=np.zeros(3), offset_sigma_v=0.0,
                 drift_sigma_v_per_k=0.0, load_v=np.zeros((3, 3)), line_v=np.zeros((3, 3)),
                 noise_hz=np.array([100.0, 1e5]), noise_v_rthz=np.array([1e-7, 1e-7]))
    given.update(changes)
    return Parameters(**given)


class Equation(unittest.TestCase):
    def test_nominal_curve_is_the_drawn_ladder(self):
        curve = Regulator(parameters()).curve(Parts.nominal())[0]
        for code in (0, 16, 31):
            self.assertAlmostEqual(curve[code], 0.6 * nominal_ratio(code), places=12)

    def test_offset_over_temperature(self):
        # 0, 1 and 3 mV at -40, 27 and 85 C: 2 mV at 56 C, times the ratio
        regulator = Regulator(parameters(offset_v=np.array([0.0, 1e-3, 3e-3])))
        nominal = Parts.nominal()
        shift = regulator.vout(nominal, 16, temp=56.0) - regulator.vout(nominal, 16, temp=27.0)
        self.assertAlmostEqual(float(shift[0]), 1e-3 * nominal_ratio(16), places=12)
        cold = regulator.vout(nominal, 16, temp=-40.0) - 0.6 * nominal_ratio(16)
        self.assertAlmostEqual(float(cold[0]), 0.0, places=12)

    def test_part_drift_and_offset(self):
        regulator = Regulator(parameters())
        part = Parts(np.array([0.6]), np.zeros((1, ladder.UNITS)), np.array([2e-3]), np.array([10e-6]))
        hot = regulator.vout(part, 16, temp=85.0)[0] / nominal_ratio(16) - 0.6
        self.assertAlmostEqual(hot, 2e-3 + 58 * 10e-6, places=12)
        cold = regulator.vout(part, 16, temp=-40.0)[0] / nominal_ratio(16) - 0.6
        self.assertAlmostEqual(cold, 2e-3 - 67 * 10e-6, places=12)

    def test_load_and_line_signs(self):
        load = np.tile([0.5e-3, 0.0, -2e-3], (3, 1))
        line = np.tile([-0.3e-3, 0.0, 0.1e-3], (3, 1))
        regulator = Regulator(parameters(load_v=load, line_v=line))
        nominal = Parts.nominal()
        base = regulator.vout(nominal, 16)[0]
        self.assertAlmostEqual(regulator.vout(nominal, 16, iload=10e-3)[0] - base, -2e-3, places=12)
        self.assertAlmostEqual(regulator.vout(nominal, 16, iload=5.5e-3)[0] - base, -1e-3, places=12)
        self.assertAlmostEqual(regulator.vout(nominal, 16, iload=0.0)[0] - base, 0.5e-3, places=12)
        self.assertAlmostEqual(regulator.vout(nominal, 16, vin=1.08)[0] - base, -0.3e-3, places=12)

    def test_foot_over_supply(self):
        foot = np.tile([143.0, 43.0, 43.0], (3, 1))
        regulator = Regulator(parameters(foot_ohm=foot))
        nominal = Parts.nominal()
        low = regulator.ratio(nominal, 16, 27.0, 1.08)
        units = ladder.string_units(216.0, 2140.0)
        self.assertAlmostEqual(float(low[0]), float(ladder.ratio(units, 143.0, 16)), places=12)

    def test_bad_parameters_fail(self):
        with self.assertRaises(ExtractionError):
            parameters(load_v=np.zeros(3))
        with self.assertRaises(ExtractionError):
            parameters(short_sigma=-0.01)
        with self.assertRaises(ExtractionError):
            parameters(offset_v=np.array([0.0, np.nan, 0.0]))


class Worst(unittest.TestCase):
    def test_worst_corner_in_either_place(self):
        nominal = Parts.nominal()
        codes = np.array([16])
        # 10 mA the worst at 1.2 V
        regulator = Regulator(parameters(load_v=np.tile([0.0, 0.0, -9e-3], (3, 1))))
        self.assertAlmostEqual(float(regulator.worst_error(nominal, codes)[0]),
                               abs(0.6 * nominal_ratio(16) - 9e-3 - 0.9) / 0.9 * 100, places=9)
        # 1.08 V the worst, with load too
        regulator = Regulator(parameters(load_v=np.tile([0.0, 0.0, -1e-3], (3, 1)),
                                         line_v=np.tile([-9e-3, 0.0, 0.0], (3, 1))))
        self.assertAlmostEqual(float(regulator.worst_error(nominal, codes)[0]),
                               abs(0.6 * nominal_ratio(16) - 10e-3 - 0.9) / 0.9 * 100, places=9)
        # a rise at zero load and 1.32 V the worst
        regulator = Regulator(parameters(load_v=np.tile([4e-3, 0.0, 0.0], (3, 1)),
                                         line_v=np.tile([0.0, 0.0, 5e-3], (3, 1))))
        self.assertAlmostEqual(float(regulator.worst_error(nominal, codes)[0]),
                               abs(0.6 * nominal_ratio(16) + 9e-3 - 0.9) / 0.9 * 100, places=9)


class Trimmed(unittest.TestCase):
    def test_trim_takes_out_the_reference(self):
        # with no mismatch and no drift every part trims to within half a step plus rounding
        regulator = Regulator(parameters())
        parts = Parts.draw(parameters(), 200, np.random.default_rng(1))
        readings = regulator.curve(parts)
        codes = np.array([trim(lambda code, n=n: float(readings[n, code])).code for n in range(len(parts))])
        self.assertTrue(np.all(regulator.worst_error(parts, codes) < 0.2))
        self.assertLess(codes.min(), 12)
        self.assertGreater(codes.max(), 20)

    def test_large_drift_loses_parts(self):
        spread = parameters(drift_sigma_v_per_k=100e-6)
        regulator = Regulator(spread)
        parts = Parts.draw(spread, 200, np.random.default_rng(1))
        readings = regulator.curve(parts)
        codes = np.array([trim(lambda code, n=n: float(readings[n, code])).code for n in range(len(parts))])
        lost = np.mean(regulator.worst_error(parts, codes) > 1.5)
        # 1.5 % of 0.6 V over 67 K is 134 uV/K, 1.34 sigma: about 18 % lost
        self.assertGreater(lost, 0.10)
        self.assertLess(lost, 0.28)


if __name__ == "__main__":
    unittest.main()
