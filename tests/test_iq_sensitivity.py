import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import iq_sensitivity  # noqa: E402

AVT = {"nmos": 0.0039, "pmos": 0.0022}


class GateSources(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.text, cls.devices = iq_sensitivity.with_sources((CASES / "iq_sensitivity_cells.spice").read_text(), AVT)

    def test_every_transistor_of_the_named_blocks(self):
        self.assertEqual([(d["block"], d["name"]) for d in self.devices],
                         [("core", "X1"), ("core", "X2"), ("bias", "XMN1")])

    def test_kit_cells_are_left_alone(self):
        self.assertIn("X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", self.text)

    def test_gate_moves_to_the_source(self):
        self.assertIn("X1 a gsens0 VSS VSS sg13_lv_nmos", self.text)
        self.assertIn("vsens0 gsens0 b dc 0", self.text)
        # a continued line is joined before the gate is taken
        self.assertIn("vsens1 gsens1 a dc 0", self.text)

    def test_sigma_is_avt_over_root_area(self):
        sigmas = [d["sigma"] for d in self.devices]
        self.assertTrue(math.isclose(sigmas[0], 0.0039 / 2.0))
        self.assertTrue(math.isclose(sigmas[1], 0.0022 / 2.0))
        self.assertTrue(math.isclose(sigmas[2], 0.0039 / 4.0))

    def test_a_device_without_length_stops_the_run(self):
        with self.assertRaises(SystemExit):
            iq_sensitivity.with_sources(".subckt core a b\nX1 a b 0 0 sg13_lv_nmos w=1u\n.ends core\n", AVT)

    def test_no_core_stops_the_run(self):
        with self.assertRaises(SystemExit):
            iq_sensitivity.with_sources(".subckt bias a\nR1 a 0 1k\n.ends bias\n", AVT)


if __name__ == "__main__":
    unittest.main()
