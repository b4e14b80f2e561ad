import cmath
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "composite_table.py"

sys.path.insert(0, str(ROOT / "scripts"))
import composite_table  # noqa: E402


def run_script(*inputs):
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "table.rst"
        result = subprocess.run([sys.executable, str(SCRIPT), "-o", str(output), *map(str, inputs)],
                                capture_output=True, text=True)
        text = output.read_text() if output.exists() else None
    return result, text


class KnownPoint(unittest.TestCase):
    """composite_known.txt, worked by hand with R2 = 1e12, gds6 = gds9 = 0 and cgd_mp = 0."""

    @classmethod
    def setUpClass(cls):
        points = composite_table.read_runs([CASES / "composite_known.txt"])
        (cls.row,) = composite_table.build(points)

    def close(self, value, expected, tolerance=0.01):
        self.assertLess(abs(value / expected - 1), tolerance, f"{value} against {expected}")

    def test_a_e(self):
        # gm5 Rz + m gm7 / gm6 = 5 + 5 * 20u / 200u
        self.close(self.row["a_e_thesis"], 5.5)
        # node equations, vgp at half of vgn: (m gm7 r + gm6 gm5 Rz) / gm6 nearly, with gz = 10 uS kept
        # (5 * 20u * 0.5 + 190u * 50u / 10u) / (190u + 10u) = 5.0
        self.close(self.row["a_e_nodal"], 5.0)
        # vgp following vgn: (100u + 950u) / 200u
        self.close(self.row["a_e_hf"], 5.25)
        self.close(self.row["g_mp"], 5.0e-3)

    def test_poles(self):
        # sqrt(1m * 200u * 5 / (1p * 100p)) = 1e8 rad/s
        self.close(self.row["p23_hz"], 1e8 / (2 * math.pi))
        # 2/3 * 60u / 2p = 2e7 rad/s
        self.close(self.row["gbw_hz"], 2e7 / (2 * math.pi))
        self.close(self.row["p23_over_gbw"], 5.0)
        # Cm gmp A_E R1 Ro = 2p * 1m * 5 * 10M * 10k = 1 ms
        self.close(self.row["p_dom_hz"], 1 / (2 * math.pi * 1e-3))

    def test_zero_is_right_half_plane(self):
        # 5 * 20u * 100k * 20f / (200u * 5) - 2p / (1m * 5) = 0.2 ns - 0.4 ns
        self.assertLess(self.row["zero_hz"], 0)
        self.close(-self.row["zero_hz"], 1 / (2 * math.pi * 0.2e-9))

    def test_inner_loop(self):
        self.close(self.row["c_vgn"], 2e-12 * (1 / 0.9 - 1))
        # 0.9 * 5.25 * 1m * 10k
        self.close(self.row["a_in0"], 47.25)
        self.close(self.row["p_gate_hz"], 2e8 / (2 * math.pi))
        self.close(self.row["p_n2_hz"], 5e8 / (2 * math.pi))
        self.close(self.row["z_pull_hz"], 5e9 / (2 * math.pi))

        self.close(self.row["p_mirror_hz"], 1e9 / (2 * math.pi))

        # node 2 and the gate written out with this case's numbers: gz = 10 uS, C2 = 20 fF,
        # m gm7 = 100 uS behind the 1e9 rad/s mirror pole, Cp = 1 pF, Ro = 10 k with 100 pF
        def gain(hz):
            s = 2j * math.pi * hz
            y2 = 1e-5 + 1e-12 + s * 2e-14
            a_e = (1e-4 / (1 + s * 1e-9) + 1.9e-4 * 5e-5 / y2) / (1.9e-4 * 1e-5 / y2 + 1e-5 + s * 1e-12)
            return 0.9 * a_e * 1e-3 * 1e4 / (1 + s * 1e-6)

        self.close(abs(gain(1e3)), 47.25)
        crossing = self.row["inner_fc_hz"]
        self.close(abs(gain(crossing)), 1.0)
        # below the bare estimate k A_E gmp / (2 pi CL) = 7.5 MHz, as the gate pole lags
        self.assertGreater(crossing, 5e6)
        self.assertLess(crossing, 7.6e6)
        self.assertAlmostEqual(self.row["inner_pm_deg"], 180 + math.degrees(cmath.phase(gain(crossing))),
                               delta=0.5)

    def test_capacitor_across_rz(self):
        figures = dict(composite_table.read_runs([CASES / "composite_known.txt"])[
            ("tt_1p20V_27C", 0.0, 1e-10)]["composite_op"])
        # no Cz: the DC gain with vgp following vgn, as a_e_hf
        self.close(abs(composite_table.a_e_at(figures, 2 * math.pi * 1e3, 1e-12)), 5.25)
        # 1 uF across Rz at 1 kHz ties node 2 to the gate, so M6 is a diode and
        # A_E falls to (m gm7 - gm5) / gm6 = (100u - 50u) / 200u
        figures["cz"] = 1e-6
        self.close(abs(composite_table.a_e_at(figures, 2 * math.pi * 1e3, 1e-12)), 0.25)
        # Cz beside C2 on node 2: 20 fF more halves its pole
        figures["cz"] = 2e-14
        row = composite_table.analyse(figures)
        self.close(row["p_n2_hz"], 2.5e8 / (2 * math.pi))

        # 20 fF at 1 / (2 pi Rz Cz), where its admittance equals Rz's: gz = 10 uS (1 + j),
        # the rest as in test_inner_loop with Cp = 1 pF
        s = 1j / (1e5 * 2e-14)
        gz = 1e-5 * (1 + 1j)
        y2 = gz + 1e-12 + s * 2e-14
        expected = (1e-4 / (1 + s * 1e-9) + (2e-4 - gz) * 5e-5 / y2) / ((2e-4 - gz) * gz / y2 + gz + s * 1e-12)
        self.close(abs(expected), 1.03)
        self.close(abs(composite_table.a_e_at(figures, s.imag, 1e-12)), abs(expected))

    def test_ac_results_beside(self):
        self.assertAlmostEqual(self.row["loop_pm_deg"], 60.0)
        self.assertAlmostEqual(self.row["loop_gbw_hz"], 3.0e6)
        self.assertAlmostEqual(self.row["gate_pm_deg"], 65.0)
        self.assertAlmostEqual(self.row["gate_gbw_mhz"], 7.0)

    def test_generated_mark(self):
        result, text = run_script(CASES / "composite_known.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("Generated by scripts/composite_table.py", text.splitlines()[0])
        self.assertIn("RHP 796", text)


class WorstPicking(unittest.TestCase):

    def pick(self, case, label):
        result, text = run_script(CASES / case)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in text.splitlines() if label in line and "tt_1p20V_27C" in line]
        self.assertEqual(len(lines), 1, text)
        return lines[0]

    def test_worst_at_low_load(self):
        line = self.pick("composite_worst_low_load.txt", "lowest loop PM")
        self.assertIn(" 40 ", line)
        self.assertIn("0 mA", line)
        line = self.pick("composite_worst_low_load.txt", "lowest p2,3/GBW")
        self.assertIn("0 mA", line)

    def test_worst_at_high_load(self):
        line = self.pick("composite_worst_high_load.txt", "lowest loop PM")
        self.assertIn(" 40 ", line)
        self.assertIn("10 mA", line)
        line = self.pick("composite_worst_high_load.txt", "lowest p2,3/GBW")
        self.assertIn("10 mA", line)

    def test_worst_function_both_orders(self):
        low, high = {"x": 1.0, "name": "low"}, {"x": 2.0, "name": "high"}
        for rows in ([low, high], [high, low]):
            self.assertEqual(composite_table.worst(rows, "x", "min")["name"], "low")
            self.assertEqual(composite_table.worst(rows, "x", "max")["name"], "high")


class BadInput(unittest.TestCase):

    def assertFails(self, *inputs, message):
        result, _ = run_script(*inputs)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)

    def test_garbled_line(self):
        self.assertFails(CASES / "composite_garbled.txt", message="does not parse")

    def test_missing_figure(self):
        self.assertFails(CASES / "composite_missing_figure.txt", message="missing figure 'rz'")

    def test_missing_file(self):
        self.assertFails(CASES / "no_such_run.txt", message="no such file")

    def test_block_never_ends(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cut.txt"
            text = (CASES / "composite_known.txt").read_text()
            path.write_text(text[:text.index("composite_op end")])
            self.assertFails(path, message="never ends")

    def test_nan_value(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nan.txt"
            text = (CASES / "composite_known.txt").read_text()
            path.write_text(text.replace("gm5 = 5.0000000000e-05", "gm5 = nan"))
            self.assertFails(path, message="not finite")


def iq_run(corner, temp, sample, total, m6, sink=2.0):
    """One composite_iq log with typed figures: M6 and the sink vary, every other branch is fixed."""
    figures = {name: 1.0 for name in composite_table.IQ_REQUIRED}
    figures.update(iq_ua=total, m6_ua=m6, sink_ua=sink, vout_v=0.9)
    lines = [f"iq {corner} temp={temp} sample={sample}", "composite_iq begin"]
    lines += [f"{name} = {value!r}" for name, value in figures.items()]
    return "\n".join(lines + ["composite_iq end", ""])


class BranchCurrents(unittest.TestCase):
    """Three samples at tt whose total follows M6 and falls with the sink."""

    RUNS = [iq_run("tt_1p20V_27C", 27, 0, 40.0, 10.0),
            iq_run("tt_1p20V_27C", 27, 1, 38.0, 8.0, sink=3.0),
            iq_run("tt_1p20V_27C", 27, 2, 44.0, 14.0, sink=1.0),
            iq_run("tt_1p20V_27C", 27, 3, 41.0, 11.0, sink=2.0),
            iq_run("ss_1p08V_m40C", -40, 0, 30.0, 6.0),
            iq_run("ff_1p32V_85C", 85, 0, 60.0, 20.0)]
    TEXT = "".join(RUNS)

    def write(self, folder, text):
        path = Path(folder) / "iq.txt"
        path.write_text(text)
        return path

    def stats(self, text):
        with tempfile.TemporaryDirectory() as folder:
            runs = composite_table.read_iq([self.write(folder, text)])
        stats, count = composite_table.iq_statistics(runs)
        return {row["name"]: row for row in stats}, count

    def test_known_statistics(self):
        stats, count = self.stats(self.TEXT)
        self.assertEqual(count, 3)
        m6 = stats["m6_ua"]
        self.assertAlmostEqual(m6["mean"], 11.0)
        self.assertAlmostEqual(m6["sigma"], 3.0)
        self.assertEqual((m6["min"], m6["max"], m6["nominal"]), (8.0, 14.0, 10.0))
        self.assertAlmostEqual(m6["corr"], 1.0)
        self.assertAlmostEqual(stats["sink_ua"]["corr"], -1.0)
        self.assertEqual(stats["ladder_ua"]["sigma"], 0.0)

    def test_samples_in_either_order(self):
        reordered = "".join(reversed(self.RUNS))
        self.assertEqual(self.stats(reordered)[0]["m6_ua"]["max"], 14.0)
        self.assertEqual(self.stats(reordered)[0]["m6_ua"]["min"], 8.0)

    def test_table_names_each_corner_and_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            text = composite_table.render_iq(composite_table.read_iq([self.write(folder, self.TEXT)]))
        self.assertIn("Generated by scripts/composite_table.py --iq", text)
        row = next(line for line in text.splitlines() if line.startswith("ff_1p32V_85C"))
        self.assertEqual(row.split(), ["ff_1p32V_85C", "60"])
        self.assertIn("over 3 mismatch samples", text)

    def assertFails(self, text, message):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, text)
            result = subprocess.run([sys.executable, str(SCRIPT), "--iq", str(path)], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)

    def test_garbled_line(self):
        self.assertFails(self.TEXT.replace("m6_ua = 14.0", "m6_ua 14.0"), "does not parse")

    def test_missing_figure(self):
        self.assertFails(self.TEXT.replace("m6_ua = 14.0\n", ""), "missing figure 'm6_ua'")

    def test_block_never_ends(self):
        self.assertFails(self.TEXT[:self.TEXT.rindex("composite_iq end")], "never ends")

    def test_failed_run(self):
        broken = self.TEXT.replace("iq tt_1p20V_27C temp=27 sample=2\n",
                                   "iq tt_1p20V_27C temp=27 sample=2\ndoAnalyses: TRAN:  Timestep too small\n")
        self.assertFails(broken, "run failed")
        with tempfile.TemporaryDirectory() as folder:
            runs = composite_table.read_iq([self.write(folder, broken)], allow_failed=True)
        self.assertEqual(runs["_failed"], [("tt_1p20V_27C", 27.0, 2)])
        stats, count = composite_table.iq_statistics(runs)
        self.assertEqual(count, 2)
        self.assertIn("sample 2", composite_table.render_iq(runs))

    def test_one_sample_is_not_a_spread(self):
        self.assertFails(iq_run("tt_1p20V_27C", 27, 0, 40.0, 10.0) + iq_run("tt_1p20V_27C", 27, 1, 38.0, 8.0),
                         "fewer than two mismatch samples")


if __name__ == "__main__":
    unittest.main()
