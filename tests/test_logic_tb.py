"""scripts/logic_tb.py: reading the benches' figures, and the benches on the decoder and on its planted fault."""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_tb.py"
FAULT = ROOT / "tests" / "faults" / "decoder_code_width.patch"

sys.path.insert(0, str(ROOT / "scripts"))
import logic_tb  # noqa: E402

TOOLS = all(shutil.which(tool) for tool in ("iverilog", "vvp", "yosys", "patch"))


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}


class ReadFigure(unittest.TestCase):

    def read(self, case, name="failures"):
        return logic_tb.read_figure((CASES / case).read_text(), name)

    def test_passing(self):
        self.assertEqual(self.read("logic_tb_passing.txt"), 0)

    def test_failing(self):
        self.assertEqual(self.read("logic_tb_failing.txt"), 128)

    def test_missing(self):
        with self.assertRaisesRegex(logic_tb.BenchError, "not printed"):
            self.read("logic_tb_missing.txt")

    def test_garbled(self):
        with self.assertRaisesRegex(logic_tb.BenchError, "not a count"):
            self.read("logic_tb_garbled.txt")

    def test_repeated(self):
        with self.assertRaisesRegex(logic_tb.BenchError, "2 times"):
            self.read("logic_tb_repeated.txt")

    def test_other_name(self):
        with self.assertRaisesRegex(logic_tb.BenchError, "reset_unknowns not printed"):
            self.read("logic_tb_passing.txt", "reset_unknowns")


@unittest.skipUnless(TOOLS, "needs iverilog, vvp, yosys and patch")
class Benches(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_script(self, rtl):
        return subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), "--work", str(self.folder / "work")],
                              capture_output=True, text=True)

    def copy_rtl(self):
        (self.folder / "rtl").mkdir()
        rtl = self.folder / "rtl" / "trim_decoder.sv"
        shutil.copy(ROOT / "rtl" / "trim_decoder.sv", rtl)
        return rtl

    def test_decoder(self):
        result = self.run_script(ROOT / "rtl" / "trim_decoder.sv")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(figures(result.stdout), {"failures": 0, "reset_unknowns": 0})

    def test_planted_fault(self):
        rtl = self.copy_rtl()
        subprocess.run(["patch", "-s", "-p1", "-d", str(self.folder), "-i", str(FAULT)], check=True)
        result = self.run_script(rtl)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        found = figures(result.stdout)
        # codes 0 to 15 select two taps and 16 to 31 none, in both views
        self.assertEqual(found["failures"], 256)
        self.assertEqual(found["reset_unknowns"], 0)

    def test_unknown_after_reset(self):
        rtl = self.copy_rtl()
        text = rtl.read_text()
        enabled = "sel[code] = en && (trim == 5'(code));"
        self.assertIn(enabled, text)
        # a decoder that leaves its outputs unknown while disabled
        rtl.write_text(text.replace(enabled, "sel[code] = en ? (trim == 5'(code)) : 1'bx;"))
        result = self.run_script(rtl)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertGreater(figures(result.stdout)["reset_unknowns"], 0)

    def test_compile_error(self):
        rtl = self.copy_rtl()
        rtl.write_text(rtl.read_text().replace("endmodule", ""))
        result = self.run_script(rtl)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
