import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "loop_gain.py"

sys.path.insert(0, str(ROOT / "scripts"))
import loop_gain  # noqa: E402

POINT = ("extracted", "ff_1p32V_85C", 85.0, 1.32)


def key(kind, iload, cload, variant="base"):
    return (kind,) + POINT + (iload, cload, variant)


def run_script(*inputs):
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "table.rst"
        result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(output), "--table", *map(str, inputs)],
                                capture_output=True, text=True)
        text = output.read_text() if output.exists() else None
    return result, text


class KnownPoint(unittest.TestCase):
    """loop_gain_known.txt: stage gains 100, 2, 5 and 0.5, gm1 of 20 uS."""

    @classmethod
    def setUpClass(cls):
        cls.runs, cls.counts = loop_gain.read_runs([CASES / "loop_gain_known.txt"])
        cls.row = loop_gain.loop_row(cls.runs[key("loop", 0.01, 1e-10)])

    def test_stage_product(self):
        # 100 * 2 * 5 * 0.5 = 500
        self.assertAlmostEqual(self.row["product_db"], 20 * math.log10(500), places=6)

    def test_resistance_at_vgn(self):
        # 100 / 20 uS = 5 MOhm
        self.assertAlmostEqual(self.row["r_vgn_mohm"], 5.0, places=6)

    def test_headroom_sign(self):
        # XMNC2 sits 80 mV into triode, XMPT2 90 mV above saturation
        row = loop_gain.headroom_row(self.runs[key("supply", 0.01, 1e-10)])
        self.assertAlmostEqual(row["nc2_mv"], -80.0, places=6)
        self.assertAlmostEqual(row["pt2_mv"], 90.0, places=6)

    def test_path_share_keeps_the_phase(self):
        base = self.runs[key("supply", 0.01, 1e-10)]
        # 0.01 - 0.004 in phase, 0.01 + 0.004 against it
        self.assertAlmostEqual(loop_gain.path_share(base, self.runs[key("supply", 0.01, 1e-10, "vgn_cap")], "100k"),
                               20 * math.log10(0.006), places=6)
        self.assertAlmostEqual(loop_gain.path_share(base, self.runs[key("supply", 0.01, 1e-10, "xcgp")], "100k"),
                               20 * math.log10(0.014), places=6)
        self.assertEqual(loop_gain.path_share(base, base, "3meg"), -math.inf)

    def test_moved_counts(self):
        self.assertEqual(self.counts, {"vgn_cap": 1, "xcgp": 1})

    def test_table_of_the_fall(self):
        result, text = run_script(CASES / "loop_gain_known.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        # 0.900 - 0.892 = 8 mV, 0.9001 - 0.8981 = 2 mV without the detector, 6 mV its share, 2.5 uA
        line = next(line for line in text.splitlines() if " 0.892 " in line)
        # fa 0.94 V against 1.32 V
        self.assertEqual(line.split()[5:11], ["8.00", "2.00", "6.00", "-5.90", "380", "2.50"])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        low = {"value": 1.0}
        high = {"value": 3.0}
        for rows in ([low, high], [high, low]):
            self.assertIs(loop_gain.worst(rows, "value", "min"), low)
            self.assertIs(loop_gain.worst(rows, "value", "max"), high)

    def test_no_rows(self):
        with self.assertRaises(loop_gain.TableError):
            loop_gain.worst([], "value", "min")


class BadInput(unittest.TestCase):
    def check_fails(self, name, message):
        with self.assertRaises(loop_gain.TableError) as caught:
            loop_gain.read_runs([CASES / name])
        self.assertIn(message, str(caught.exception))
        result, text = run_script(CASES / name)
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)

    def test_missing_block(self):
        self.check_fails("loop_gain_missing_block.txt", "missing a_e_drive")

    def test_garbled(self):
        self.check_fails("loop_gain_garbled.txt", "is not a number")

    def test_frequency_points(self):
        self.check_fails("loop_gain_frequency.txt", "expected frequencies")

    def test_transient_operating_point(self):
        self.check_fails("loop_gain_failed.txt", "the run failed")

    def test_missing_file(self):
        self.check_fails("loop_gain_absent.txt", "no such file")


class Netlists(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.schematic = loop_gain.flatten_core([(CASES / "loop_gain_schematic.sp").read_text()])[1]
        cls.extracted = loop_gain.extracted_core((CASES / "loop_gain_extracted.spice").read_text())[1]

    def test_flat_names(self):
        names = {tokens[0]: tokens for tokens in self.schematic}
        self.assertEqual(names["xea_XMGA"][1:5], ["xea_gate_pin", "xea_fa", "VIN", "VIN"])
        self.assertEqual(names["xcpt_xm5"][1:5], ["xcpt_n2", "vgn", "VSS", "VSS"])
        self.assertEqual(names["xcpt_xcvg"], ["xcpt_xcvg", "vgn", "en", "cap_cmim", "w=38u", "l=38u", "m=1"])

    def test_fingers_are_found_either_way_round(self):
        found = loop_gain.device_map(self.schematic, self.extracted, ["xcpt_xm5", "xcpt_xm6"])
        self.assertEqual([tokens[0] for tokens in found["xcpt_xm5"]], ["X0", "X1"])
        self.assertEqual([tokens[0] for tokens in found["xcpt_xm6"]], ["X4"])

    def test_missing_device_fails(self):
        with self.assertRaises(loop_gain.NetlistError):
            loop_gain.device_map(self.schematic, self.extracted, ["xea_xmt"])

    def test_variants(self):
        def moved(name):
            flat, count, used = loop_gain.variant(self.extracted, name)
            return {tokens[0]: tokens for tokens in flat}, count, used
        flat, count, used = moved("vgn_cap")
        self.assertEqual((flat["X2"][1:3], count, used), (["vgn", "en_q"], 1, {"en"}))
        flat, count, _ = moved("xcgp")
        self.assertEqual((flat["X3"][1:3], count), (["vgp_q", "vgn"], 1))
        flat, count, _ = moved("m6")
        self.assertEqual((flat["X4"][1:5], count), (["gate", "xcpt_n2", "VIN_q", "VIN_q"], 1))
        flat, count, _ = moved("detector")
        self.assertEqual((flat["X5"][1:5], count), (["VIN_q", "xea_fa", "gate", "VIN_q"], 1))
        flat, count, _ = moved("wiring")
        self.assertEqual((flat["Cw0"][1:3], flat["Cw1"][1:3], count), (["VIN_q", "gate"], ["VIN", "VSS"], 1))
        flat, count, _ = moved("detector_off")
        self.assertEqual((flat["X5"][1:5], count), (["VIN", "VIN", "gate", "VIN"], 1))
        self.assertEqual(moved("xsd3")[1], 0)
        self.assertEqual(moved("all")[1], 5)

    def test_detectors(self):
        self.assertEqual(loop_gain.detector_names(self.schematic), ["xea_xmga"])


if __name__ == "__main__":
    unittest.main()
