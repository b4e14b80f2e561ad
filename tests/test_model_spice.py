import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
from model.spice import SimulationError  # noqa: E402

POINTS = [("-40", "1.2", "0.001"), ("27", "1.2", "0.001"), ("85", "1.2", "0.001")]


def case(name):
    return (CASES / name).read_text()


class Logs(unittest.TestCase):
    def test_points_known(self):
        found = spice.table(case("model_points.txt"), ["v(out1)", "v(out2)"], POINTS)
        self.assertEqual(found[("-40", "1.2", "0.001")], [0.9012, 0.8991])
        self.assertEqual(found[("85", "1.2", "0.001")], [0.9008, 0.8999])

    def test_points_in_another_order(self):
        found = spice.table(case("model_points.txt"), ["v(out2)", "v(out1)"], POINTS[::-1])
        self.assertEqual(found[("27", "1.2", "0.001")], [0.8995, 0.9010])

    def test_garbled_value_fails(self):
        with self.assertRaises(SimulationError):
            spice.table(case("model_points_garbled.txt"), ["v(out1)", "v(out2)"], POINTS)

    def test_missing_value_fails(self):
        with self.assertRaises(SimulationError):
            spice.table(case("model_points_missing.txt"), ["v(out1)", "v(out2)"], POINTS)

    def test_repeated_point_fails(self):
        with self.assertRaises(SimulationError):
            spice.table(case("model_points_repeated.txt"), ["v(out1)", "v(out2)"], POINTS)

    def test_unexpected_points_fail(self):
        with self.assertRaises(SimulationError):
            spice.table(case("model_points.txt"), ["v(out1)"], POINTS[:2])
        with self.assertRaises(SimulationError):
            spice.table("", ["v(out1)"], POINTS)

    def test_good_log_passes(self):
        spice.check(case("model_points.txt"), "loop")

    def test_failed_operating_point_fails(self):
        with self.assertRaisesRegex(SimulationError, "^ladder: Error: Transient op failed"):
            spice.check(case("model_error.txt"), "ladder")

    def test_no_analysis_or_exit_code_fails(self):
        with self.assertRaises(SimulationError):
            spice.check("Circuit: empty\n", "ladder")
        with self.assertRaises(SimulationError):
            spice.check(case("model_points.txt"), "loop", returncode=1)


class Headers(unittest.TestCase):
    def test_mismatch_libraries_and_seed(self):
        text = spice.mismatch_header(case("model_header.spice"), 12)
        self.assertEqual(text.count("_mismatch"), 5)
        self.assertIn("cornerMOSlv.lib mos_tt_mismatch\n", text)
        self.assertIn("cornerRES.lib res_typ_mismatch\n", text)
        self.assertIn("cornerDIO.lib dio_tt\n", text)
        self.assertIn(".option seed=12 method=gear", text)
        self.assertEqual(spice.mismatch_header(text, 12), text)

    def test_nominal_from_either(self):
        plain = case("model_header.spice")
        self.assertEqual(spice.nominal_header(plain), plain)
        self.assertEqual(spice.nominal_header(spice.mismatch_header(plain, 3)).replace("seed=3", "seed=1"), plain)

    def test_header_without_kit_or_seed_fails(self):
        plain = case("model_header.spice")
        with self.assertRaises(SimulationError):
            spice.nominal_header("\n".join(line for line in plain.split("\n") if "MOSlv" not in line))
        with self.assertRaises(SimulationError):
            spice.mismatch_header(plain.replace("seed=1 ", ""), 3)


class Templates(unittest.TestCase):
    def test_fill(self):
        self.assertEqual(spice.fill("a {{x}} b {{x}} {{y}}", x=1, y="z"), "a 1 b 1 z")

    def test_unknown_or_unused_name_fails(self):
        with self.assertRaises(SimulationError):
            spice.fill("a {{x}}", y=1)
        with self.assertRaises(SimulationError):
            spice.fill("a {{x}}", x=1, y=2)

    def test_bench_decks_fill(self):
        # every deck of the bench names exactly what the bench gives it
        names = {"ladder.sp": ["header", "netlist", "strings", "temps", "supplies", "prints"],
                 "loop.sp": ["header", "netlist", "beta", "ladder_ohm", "analyses"],
                 "noise.sp": ["header", "netlist", "ladder", "spectrum"],
                 "sweep.sp": ["header", "netlist", "top"]}
        for deck, given in names.items():
            text = spice.fill((ROOT / "benches" / "model" / deck).read_text(), **dict.fromkeys(given, "x"))
            self.assertNotIn("{{", text)


class Spectrum(unittest.TestCase):
    def test_known(self):
        frequency, density = spice.spectrum(case("model_spectrum.txt"))
        self.assertEqual(frequency, [100.0, 1e3, 1e4, 1e5])
        self.assertEqual(density[0], 3e-7)

    def test_garbled_or_short_fails(self):
        with self.assertRaises(SimulationError):
            spice.spectrum(case("model_spectrum_garbled.txt"))
        with self.assertRaises(SimulationError):
            spice.spectrum(" 1.0e+02 3.0e-07\n")
        with self.assertRaises(SimulationError):
            spice.spectrum(" 1.0e+02 3.0e-07 1.0\n 1.0e+03 1.0e-07 1.0\n")


if __name__ == "__main__":
    unittest.main()
