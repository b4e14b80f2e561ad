import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "datasheet_table.py"
CONFIG = CASES / "datasheet_config.toml"

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402


def write_case(folder, case="datasheet_run.txt"):
    """Lay out the typed run of a case file as the folders that signoff leaves."""
    path, lines = None, []

    def flush():
        if path:
            target = folder / path
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text("\n".join(lines).rstrip() + "\n")

    for line in (CASES / case).read_text().splitlines():
        if found := re.fullmatch(r"\[([\w./+-]+)\]", line):
            flush()
            path, lines = found[1], []
        elif path:
            lines.append(line)
    flush()


def log(folder, bench, run):
    place = folder / "spec" / bench / run
    return place / "command.log" if (place / "command.log").exists() else place / "run.log"


class Case(unittest.TestCase):

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name) / "sigma_rail"
        write_case(self.folder)
        self.corners, _ = datasheet_table.read_config(CONFIG)
        self.typical = datasheet_table.typical_corner(self.corners)

    def tearDown(self):
        self.scratch.cleanup()

    def picked(self, label):
        (parameter,) = [one for one in datasheet_table.PARAMETERS if one.label == label]
        runs = datasheet_table.read_runs(self.folder, parameter.bench, self.corners)
        return {side: (round(value[0], 6), datasheet_table.described(value))
                for side, value in datasheet_table.characterise(parameter, runs, self.typical).items()}

    def swap(self, bench, first, second):
        one, other = log(self.folder, bench, first), log(self.folder, bench, second)
        text = one.read_text()
        one.write_text(other.read_text())
        other.write_text(text)

    def script(self, *words):
        output = Path(self.scratch.name) / "table.rst"
        result = subprocess.run([sys.executable, str(SCRIPT), "--folder", str(self.folder), "--config", str(CONFIG),
                                 "-o", str(output), *words], capture_output=True, text=True)
        return result, output.read_text() if output.exists() else None

    def fails(self, message, *words):
        result, text = self.script(*words)
        self.assertNotEqual(result.returncode, 0, text)
        self.assertIn(message, result.stderr)


class KnownAnswers(Case):

    def test_quiescent_current(self):
        found = self.picked("Quiescent current")
        self.assertEqual(found["min"], (24.0, "ss_1p08V_m40C temp=-40"))
        self.assertEqual(found["typ"], (49.6, "tt_1p20V_27C"))
        self.assertEqual(found["max"], (70.2, "tt_1p20V_27C temp=85"))

    def test_output_voltage(self):
        found = self.picked("Output voltage after trim")
        # 0.9006 - 0.0012 - 0.0004 - 0.0010 - 0.0007 at 85 C, 10 mA in sample 2; 0.9006 + 0.0010 + 0.0003 + 0.0005 in sample 1
        self.assertEqual(found["min"], (0.8973, "ss_1p08V_m40C vref=0.582 sample 2, VIN 1.08 V, 85 C, 10 mA"))
        self.assertEqual(found["max"], (0.9024, "ss_1p08V_m40C vref=0.582 sample 1, VIN 1.32 V, 85 C, 0 mA"))
        # 27 C and 1 mA: 0.9008 at 1.08 V, 0.9011 at 1.32 V
        self.assertEqual(found["typ"], (0.9011, "tt_1p20V_27C, VIN 1.32 V, 27 C, 1 mA"))

    def test_load_regulation(self):
        found = self.picked("Load regulation, VOUT(0 mA) - VOUT(10 mA)")
        # 1 + 1.2 mV at 1.08 V; 1 + 0.3 - 0.2 + 1.2 - 0.6 at 1.32 V and -40 C in sample 1
        self.assertEqual(found["typ"], (2.2, "tt_1p20V_27C, VIN 1.08 V, 27 C"))
        self.assertEqual(found["min"], (1.7, "ss_1p08V_m40C vref=0.582 sample 1, VIN 1.32 V, -40 C"))
        self.assertEqual(found["max"], (3.6, "ss_1p08V_m40C vref=0.582 sample 2, VIN 1.08 V, 85 C"))

    def test_line_regulation(self):
        found = self.picked("Line regulation, VOUT(1.32 V) - VOUT(1.08 V)")
        self.assertEqual(found["typ"], (0.6, "tt_1p20V_27C, 27 C, 10 mA"))
        self.assertEqual(found["min"], (0.1, "ss_1p08V_m40C vref=0.582 sample 1, -40 C, 0 mA"))
        self.assertEqual(found["max"], (2.0, "ss_1p08V_m40C vref=0.582 sample 2, 85 C, 10 mA"))

    def test_supply_rejection(self):
        found = self.picked("Supply rejection at 100 kHz")
        self.assertEqual(found["min"], (-46.0, "ss_1p08V_m40C cload=0 temp=-40 vdd=1.32"))
        # the worse of 0 and 100 pF at 1.2 V and 27 C; the 85 C run at tt is no typical point
        self.assertEqual(found["typ"], (-40.0, "tt_1p20V_27C cload=0"))
        self.assertEqual(found["max"], (-36.0, "ss_1p08V_m40C cload=1e-10 temp=85 vdd=1.08"))
        self.assertEqual(self.picked("Supply rejection at 1 MHz")["typ"], (-14.0, "tt_1p20V_27C cload=0"))

    def test_noise(self):
        found = self.picked("Output noise density at 1 kHz")
        self.assertEqual(found["typ"], (350.0, "tt_1p20V_27C iload=0"))
        self.assertEqual(found["min"], (340.0, "tt_1p20V_27C iload=0.01"))
        self.assertEqual(found["max"], (380.0, "ss_1p08V_m40C iload=0"))
        self.assertEqual(self.picked("Output noise density at 100 kHz")["typ"], (75.0, "tt_1p20V_27C iload=0.01"))
        self.assertEqual(self.picked("Output noise, 100 Hz to 100 kHz")["typ"], (34.8, "tt_1p20V_27C iload=0.01"))

    def test_phase_margin(self):
        found = self.picked("Phase margin")
        self.assertEqual(found["typ"], (52.0, "tt_1p20V_27C cload=1e-10 iload=0"))
        self.assertEqual(found["min"], (45.5, "ss_1p08V_m40C cload=1e-10 iload=0 temp=-40 vdd=1.08 sample 1"))
        self.assertEqual(found["max"], (60.0, "tt_1p20V_27C cload=0 iload=0"))

    def test_wake_and_start(self):
        found = self.picked("Wake-up, EN to VOUT within 1 %")
        self.assertEqual(found["typ"], (2.0, "tt_1p20V_27C vdd=1.08"))
        self.assertEqual(found["min"], (1.8, "tt_1p20V_27C vdd=1.32"))
        self.assertEqual(found["max"], (2.43, "ss_1p08V_m40C vdd=1.08"))
        self.assertEqual(self.picked("Inrush at wake-up, peak VIN current")["typ"], (15.0, "tt_1p20V_27C vdd=1.32"))
        self.assertEqual(self.picked("Start-up, VIN ramp to VOUT within 1 %")["max"], (2.59, "ss_1p08V_m40C"))

    def test_trim_step_and_range(self):
        found = self.picked("Trim step")
        self.assertEqual(found["min"], (2.89, "ss_1p08V_m40C"))
        self.assertEqual(found["max"], (3.5, "ss_1p08V_m40C"))
        # (0.950 - 0.852) / 31 V
        self.assertEqual(found["typ"], (3.16129, "tt_1p20V_27C, mean of 31 steps"))
        self.assertEqual(self.picked("VOUT at code 0")["min"], (0.852, "tt_1p20V_27C"))
        self.assertEqual(self.picked("VOUT at code 31")["min"], (0.948, "ss_1p08V_m40C"))

    def test_disabled(self):
        found = self.picked("Disabled current")
        self.assertEqual(found["typ"], (0.12, "tt_1p20V_27C"))
        self.assertEqual(found["min"], (0.05, "ss_1p08V_m40C"))

    def test_written_table(self):
        result, text = self.script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("Generated by scripts/datasheet_table.py", text.splitlines()[0])
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        self.assertIn(f"signoff run tests/cases/datasheet_config.toml (datasheet_case, SIGNOFF OPEN) on commit {commit}", text)
        self.assertIn("   * - Quiescent current\n", text)
        self.assertIn("     - 24.0\n     - 49.6\n     - 70.2\n     - uA\n", text)
        self.assertIn("     - 25,548\n", text)
        # quiescent current over temperature, a line a corner
        self.assertIn("   * - tt, 1.2 V\n     - 40.1\n     - 49.6\n     - 70.2\n", text)
        self.assertIn("   * - ss, 1.08 V\n     - 24.0\n     - 33.3\n     - 55.5\n", text)
        # mismatch: 47 and 52 uA, sigma 5 / sqrt(2)
        self.assertIn("   * - Quiescent current\n     - tt_1p20V_27C\n     - 2\n     - 47.0\n     - 49.5\n     - 52.0\n"
                      "     - 3.54\n     - 49.6\n", text)
        self.assertIn("   * - Phase margin\n     - ss_1p08V_m40C cload=1e-10 iload=0 temp=-40 vdd=1.08\n     - 2\n"
                      "     - 45.5\n     - 46.3\n     - 47.1\n     - 1.13\n     - 46.3\n", text)
        # sign-off rows under their names
        self.assertIn("   * - quiescent_current\n     - at most 50 uA\n     - 49.6 uA\n", text)

    def test_folders_of_signoff_sim(self):
        (self.folder / "report.json").unlink()
        shutil.rmtree(self.folder / "spec" / "disabled" / "ss_1p08V_m40C")
        result, text = self.script("--sim", "--corners", "tt_1p20V_27C")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("signoff sim runs of tests/cases/datasheet_config.toml (commit", text)
        self.assertIn("left out", text)
        self.assertNotIn("quiescent_current", text)


class BothOrders(Case):
    """The value picked follows its run when two runs trade their logs."""

    def test_pick(self):
        low, high = (1.0, "low", "", {}), (2.0, "high", "", {})
        for values in ([low, high], [high, low]):
            self.assertEqual(datasheet_table.pick(values, "min")[1], "low")
            self.assertEqual(datasheet_table.pick(values, "max")[1], "high")
            self.assertEqual(datasheet_table.pick(values, "far", 1.9)[1], "low")
            self.assertEqual(datasheet_table.pick(values, "far", 1.1)[1], "high")

    def test_quiescent_current(self):
        self.swap("iq", "ss_1p08V_m40C_temp_-40", "tt_1p20V_27C_temp_85")
        found = self.picked("Quiescent current")
        self.assertEqual(found["min"], (24.0, "tt_1p20V_27C temp=85"))
        self.assertEqual(found["max"], (70.2, "ss_1p08V_m40C temp=-40"))

    def test_supply_rejection_typical(self):
        self.swap("psrr", "tt_1p20V_27C_cload_0", "tt_1p20V_27C_cload_1e-10")
        self.assertEqual(self.picked("Supply rejection at 100 kHz")["typ"], (-40.0, "tt_1p20V_27C cload=1e-10"))

    def test_phase_margin(self):
        self.swap("loop", "ss_1p08V_m40C_cload_1e-10_iload_0_temp_-40_vdd_1.08_sample_1",
                  "ss_1p08V_m40C_cload_1e-10_iload_0_temp_-40_vdd_1.08_sample_2")
        self.swap("loop", "tt_1p20V_27C_cload_0_iload_0", "tt_1p20V_27C_cload_1e-10_iload_0")
        found = self.picked("Phase margin")
        self.assertEqual(found["min"], (45.5, "ss_1p08V_m40C cload=1e-10 iload=0 temp=-40 vdd=1.08 sample 2"))
        self.assertEqual(found["typ"], (52.0, "tt_1p20V_27C cload=0 iload=0"))
        self.assertEqual(found["max"], (60.0, "tt_1p20V_27C cload=1e-10 iload=0"))

    def test_wake(self):
        self.swap("wake", "tt_1p20V_27C_vdd_1.08", "tt_1p20V_27C_vdd_1.32")
        found = self.picked("Wake-up, EN to VOUT within 1 %")
        self.assertEqual(found["typ"], (2.0, "tt_1p20V_27C vdd=1.32"))
        self.assertEqual(found["min"], (1.8, "tt_1p20V_27C vdd=1.08"))

    def test_supplies_inside_a_trim_run(self):
        # the two supplies of the typical part trade places
        path = log(self.folder, "trim", "tt_1p20V_27C")
        text = path.read_text().replace("v_1080_", "v_swap_").replace("v_1320_", "v_1080_").replace("v_swap_", "v_1320_")
        path.write_text(text)
        self.assertEqual(self.picked("Load regulation, VOUT(0 mA) - VOUT(10 mA)")["typ"],
                         (2.2, "tt_1p20V_27C, VIN 1.32 V, 27 C"))
        self.assertEqual(self.picked("Output voltage after trim")["typ"], (0.9011, "tt_1p20V_27C, VIN 1.08 V, 27 C, 1 mA"))
        # VOUT(1.32 V) - VOUT(1.08 V) changes sign
        self.assertEqual(self.picked("Line regulation, VOUT(1.32 V) - VOUT(1.08 V)")["typ"],
                         (-0.6, "tt_1p20V_27C, 27 C, 10 mA"))

    def test_mismatch_spread(self):
        runs = {bench: datasheet_table.read_runs(self.folder, bench, self.corners) for bench in ("loop", "iq", "trim")}
        before = datasheet_table.mismatch(runs)
        self.swap("iq", "tt_1p20V_27C_sample_1", "tt_1p20V_27C_sample_2")
        self.swap("loop", "ss_1p08V_m40C_cload_1e-10_iload_0_temp_-40_vdd_1.08_sample_1",
                  "ss_1p08V_m40C_cload_1e-10_iload_0_temp_-40_vdd_1.08_sample_2")
        runs = {bench: datasheet_table.read_runs(self.folder, bench, self.corners) for bench in ("loop", "iq", "trim")}
        after = datasheet_table.mismatch(runs)
        self.assertEqual(before, after)
        self.assertIn("     - 47.0", after)
        self.assertIn("     - 52.0", after)

    def test_trim_step(self):
        self.swap("trim_sweep", "tt_1p20V_27C", "ss_1p08V_m40C")
        found = self.picked("Trim step")
        self.assertEqual(found["min"], (2.89, "tt_1p20V_27C"))
        self.assertEqual(found["max"], (3.5, "tt_1p20V_27C"))
        # (0.948 - 0.8535) / 31 V
        self.assertEqual(found["typ"], (3.048387, "tt_1p20V_27C, mean of 31 steps"))


class BadInput(Case):

    def test_garbled_figure(self):
        log(self.folder, "iq", "tt_1p20V_27C").write_text((CASES / "datasheet_garbled_log.txt").read_text())
        self.fails("'iq_ua = 4.96.0e+01' is not a finite number")

    def test_figure_printed_twice(self):
        path = log(self.folder, "wake", "ss_1p08V_m40C_vdd_1.08")
        path.write_text(path.read_text() + "wake_us = 2.5\n")
        self.fails("wake_us is printed 2 times with different values")

    def test_garbled_folder_name(self):
        (self.folder / "spec" / "noise" / "tt_1p20V_27C_iload").mkdir()
        self.fails("cannot read the run folder name tt_1p20V_27C_iload")

    def test_garbled_table(self):
        path = self.folder / "spec" / "table.md"
        path.write_text(path.read_text().replace("| Least |", "| Lowest |"))
        self.fails("unexpected header")

    def test_garbled_values(self):
        path = self.folder / "spec" / "values.csv"
        path.write_text(path.read_text().replace("25548.36", "25548,36"))
        self.fails("cannot read the line")

    def test_trim_figure_disagrees(self):
        path = log(self.folder, "trim", "tt_1p20V_27C")
        path.write_text(path.read_text().replace("load_regulation_mv = 2.6", "load_regulation_mv = 5.2"))
        self.fails("load_regulation_mv = 5.2, but its points give 2.6 mV")

    def test_missing_typical_run(self):
        shutil.rmtree(self.folder / "spec" / "psrr" / "tt_1p20V_27C_cload_0")
        shutil.rmtree(self.folder / "spec" / "psrr" / "tt_1p20V_27C_cload_1e-10")
        self.fails("no typical run of psrr")

    def test_missing_log(self):
        log(self.folder, "startup", "ss_1p08V_m40C").unlink()
        self.fails("ss_1p08V_m40C/run.log")

    def test_missing_figure(self):
        path = log(self.folder, "noise", "ss_1p08V_m40C_iload_0")
        path.write_text(path.read_text().replace("density_100k_nv", "density_10k_nv"))
        self.fails("no line 'density_100k_nv = number'")

    def test_missing_trim_point(self):
        path = log(self.folder, "trim", "ss_1p08V_m40C_vref_0.582_sample_1")
        path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("v_1320_85_10ma")))
        self.fails("1 of the trim points are missing, first VIN 1320 mV, 85 C, 10 mA")

    def test_trim_points_at_one_supply(self):
        path = log(self.folder, "trim", "tt_1p20V_27C")
        path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("v_1320_")))
        self.fails("the trim points need two supplies, and there are 1")

    def test_missing_corner(self):
        shutil.rmtree(self.folder / "spec" / "disabled" / "ss_1p08V_m40C")
        self.fails("bench disabled has no run at ss_1p08V_m40C")

    def test_missing_temperature(self):
        shutil.rmtree(self.folder / "spec" / "iq" / "ss_1p08V_m40C_temp_27")
        self.fails("no run of iq at ss_1p08V_m40C and 27 C")

    def test_missing_mismatch(self):
        for sample in (1, 2):
            shutil.rmtree(self.folder / "spec" / "iq" / f"tt_1p20V_27C_sample_{sample}")
        self.fails("no mismatch samples of iq")

    def test_missing_bench(self):
        shutil.rmtree(self.folder / "spec" / "trim_sweep")
        self.fails("the run left no folders of bench trim_sweep")

    def test_missing_report(self):
        (self.folder / "report.json").unlink()
        self.fails("report.json; run the sign-off first")

    def test_missing_area(self):
        path = self.folder / "spec" / "values.csv"
        path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("core_area")))
        self.fails("no value of the row core_area")

    def test_run_of_other_files(self):
        path = self.folder / "report.json"
        path.write_text(path.read_text().replace('"inputs": {}', '"inputs": {"scripts/datasheet_table.py": "00"}'))
        self.fails("1 of the run's inputs differ from commit")


if __name__ == "__main__":
    unittest.main()
