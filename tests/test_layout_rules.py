"""Known-answer layouts for scripts/layout_rules.py."""

import importlib.util
import os
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

# layer numbers written out here on purpose, so a wrong number in the script shows up
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lines(layer, width, space, run, offset=0.0):
    """Two horizontal lines of one width, one above the other."""
    return [(layer, (0, 0, run, width)),
            (layer, (offset, width + space, offset + run, 2 * width + space))]


class LayoutCase(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, shapes, cell_name="core", name="case.gds", child=(), child_at=(0, 0)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        for (layer, datatype), (x1, y1, x2, y2) in shapes:
            index = layout.layer(layer, datatype)
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        if child:
            sub = layout.create_cell("device")
            for (layer, datatype), (x1, y1, x2, y2) in child:
                sub.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
            cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*child_at))))
        path = os.path.join(self.folder.name, name)
        layout.write(path)
        return path

    def check(self, shapes, **options):
        return layout_rules.check(self.write(shapes, **options))

    def run_script(self, path, *extra):
        return subprocess.run([sys.executable, str(SCRIPT), path, *extra],
                              capture_output=True, text=True, timeout=120)


class TieReach(LayoutCase):

    def test_nplus_15um_from_tie_passes(self):
        report = self.check(TIE + nplus(15, 0, 16, 1))
        self.assertEqual(report.nplus_areas, 1)
        self.assertEqual(report.lu_b, [])
        self.assertAlmostEqual(report.lu_b_worst_um, 15.0, delta=0.01)

    def test_nplus_25um_from_tie_fails(self):
        report = self.check(TIE + nplus(25, 0, 26, 1))
        self.assertEqual(len(report.lu_b), 1)
        self.assertEqual(report.lu_b[0].rule, "LU.b")
        self.assertAlmostEqual(report.lu_b_worst_um, 25.0, delta=0.01)

    def test_diagonal_distance_is_euclidean(self):
        # 14.5 um in x and in y is 20.51 um away, which a square metric would pass
        report = self.check(TIE + nplus(14, 14, 15.5, 15.5))
        self.assertEqual(len(report.lu_b), 1)
        self.assertAlmostEqual(report.lu_b_worst_um, 14.5 * 2 ** 0.5, delta=0.01)

    def test_diagonal_just_inside_passes(self):
        # 14 um in x and in y is 19.80 um away
        report = self.check(TIE + nplus(13.5, 13.5, 15, 15))
        self.assertEqual(report.lu_b, [])
        self.assertAlmostEqual(report.lu_b_worst_um, 14 * 2 ** 0.5, delta=0.01)

    def test_nplus_inside_nwell_not_counted(self):
        shapes = TIE + nplus(15, 0, 16, 1) + nplus(25, 0, 26, 1)
        shapes.append((NWELL, (24, -1, 27, 2)))
        report = self.check(shapes)
        self.assertEqual(report.nplus_areas, 1)
        self.assertEqual(report.lu_b, [])
        self.assertAlmostEqual(report.lu_b_worst_um, 15.0, delta=0.01)

    def test_tie_inside_nwell_does_not_count(self):
        shapes = TIE + nplus(15, 0, 16, 1) + [(NWELL, (-1, -1, 2, 2))]
        report = self.check(shapes)
        self.assertEqual(len(report.lu_b), 1)
        self.assertIn("no substrate tie", str(report.lu_b[0]))

    def test_long_strip_partly_in_reach_fails(self):
        report = self.check(TIE + nplus(2, 0, 40, 1))
        self.assertEqual(len(report.lu_b), 1)
        self.assertAlmostEqual(report.lu_b_worst_um, 39.0, delta=0.01)
        self.assertIn("out of reach (21.0", str(report.lu_b[0]))

    def test_guard_ring_worst_at_centre(self):
        # tie ring with a 30 um hole, N+ filling most of it, centre 15 um from the ring
        ring = [(0, 0, 34, 2), (0, 32, 34, 34), (0, 0, 2, 34), (32, 0, 34, 34)]
        shapes = [(ACTIV, box) for box in ring] + [(PSD, box) for box in ring]
        shapes += nplus(3, 3, 31, 31)
        report = self.check(shapes)
        self.assertEqual(report.lu_b, [])
        self.assertAlmostEqual(report.lu_b_worst_um, 15.0, delta=0.01)

    def test_nplus_in_placed_cell_counts(self):
        report = self.check(TIE, child=nplus(0, 0, 1, 1), child_at=(25, 0))
        self.assertEqual(len(report.lu_b), 1)
        self.assertAlmostEqual(report.lu_b_worst_um, 25.0, delta=0.01)

    def test_gate_on_nplus_still_counts(self):
        shapes = TIE + nplus(25, 0, 26, 1) + [(GATPOLY, (25.4, -0.5, 25.6, 1.5))]
        report = self.check(shapes)
        self.assertEqual(len(report.lu_b), 1)


class WideMetal(LayoutCase):

    def rules(self, report):
        return sorted((v.rule, v.layer) for v in report.wide_metal)

    def test_metal1_wide_021_fails(self):
        report = self.check(lines(METAL1, 0.5, 0.21, 2.0))
        self.assertEqual(self.rules(report), [("M1.e", "Metal1(8/0)")])
        self.assertIn("space 0.210 um", str(report.wide_metal[0]))
        self.assertIn("run 2.000 um", str(report.wide_metal[0]))

    def test_metal1_wide_023_passes(self):
        report = self.check(lines(METAL1, 0.5, 0.23, 2.0))
        self.assertEqual(report.wide_metal, [])
        self.assertEqual(report.metal_shapes, 2)

    def test_metal1_wide_022_exactly_passes(self):
        report = self.check(lines(METAL1, 0.5, 0.22, 2.0))
        self.assertEqual(report.wide_metal, [])

    def test_metal1_narrow_021_not_wide(self):
        report = self.check(lines(METAL1, 0.2, 0.21, 2.0))
        self.assertEqual(report.wide_metal, [])

    def test_metal1_wide_beside_narrow_fails(self):
        shapes = [(METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.71, 2, 0.91))]
        report = self.check(shapes)
        self.assertEqual(self.rules(report), [("M1.e", "Metal1(8/0)")])

    def test_metal1_short_run_passes(self):
        report = self.check(lines(METAL1, 0.5, 0.21, 0.9))
        self.assertEqual(report.wide_metal, [])

    def test_metal1_offset_run_counts_overlap(self):
        # 2 um lines shifted by 1.5 um overlap over 0.5 um only
        report = self.check(lines(METAL1, 0.5, 0.21, 2.0, offset=1.5))
        self.assertEqual(report.wide_metal, [])
        report = self.check(lines(METAL1, 0.5, 0.21, 2.0, offset=0.5))
        self.assertEqual(self.rules(report), [("M1.e", "Metal1(8/0)")])

    def test_metal2_wide_023_fails(self):
        report = self.check(lines(METAL2, 0.5, 0.23, 2.0))
        self.assertEqual(self.rules(report), [("Mn.e", "Metal2(10/0)")])

    def test_metal2_width_039_is_not_wide(self):
        report = self.check(lines(METAL2, 0.39, 0.23, 2.0))
        self.assertEqual(report.wide_metal, [])

    def test_metal1_11um_at_05_fails(self):
        report = self.check(lines(METAL1, 11.0, 0.5, 11.0))
        self.assertEqual(self.rules(report), [("M1.f", "Metal1(8/0)")])

    def test_metal1_11um_at_061_passes(self):
        report = self.check(lines(METAL1, 11.0, 0.61, 11.0))
        self.assertEqual(report.wide_metal, [])

    def test_metal3_11um_at_05_fails(self):
        report = self.check(lines(METAL3, 11.0, 0.5, 11.0))
        self.assertEqual(self.rules(report), [("Mn.f", "Metal3(30/0)")])

    def test_metal1_11um_short_run_passes(self):
        # a 9 um run is below the M1.f run, and 0.5 um clears M1.e
        report = self.check(lines(METAL1, 11.0, 0.5, 9.0))
        self.assertEqual(report.wide_metal, [])

    def test_topmetal2_49_over_60_fails(self):
        report = self.check(lines(TOPMETAL2, 6.0, 4.9, 60.0))
        self.assertEqual(self.rules(report), [("TM2.bR", "TopMetal2(134/0)")])

    def test_topmetal2_5_over_60_passes(self):
        report = self.check(lines(TOPMETAL2, 6.0, 5.0, 60.0))
        self.assertEqual(report.wide_metal, [])

    def test_topmetal2_short_run_passes(self):
        report = self.check(lines(TOPMETAL2, 6.0, 4.9, 45.0))
        self.assertEqual(report.wide_metal, [])

    def test_topmetal2_inside_inductor_exempt(self):
        shapes = lines(TOPMETAL2, 6.0, 4.9, 60.0) + [(IND, (-1, -1, 61, 18))]
        report = self.check(shapes)
        self.assertEqual(report.wide_metal, [])

    def test_topmetal1_not_checked(self):
        shapes = lines(TOPMETAL1, 6.0, 4.9, 60.0) + lines(METAL1, 0.5, 0.5, 2.0)
        report = self.check(shapes)
        self.assertEqual(report.wide_metal, [])


class CommandLine(LayoutCase):

    def test_clean_layout_exits_zero(self):
        path = self.write(TIE + nplus(15, 0, 16, 1) + lines(METAL1, 0.5, 0.23, 2.0))
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("lu_b_violations = 0", result.stdout)
        self.assertIn("lu_b_worst_um = 15.000", result.stdout)
        self.assertIn("wide_metal_violations = 0", result.stdout)

    def test_violations_exit_nonzero(self):
        path = self.write(TIE + nplus(25, 0, 26, 1) + lines(METAL2, 0.5, 0.23, 2.0))
        result = self.run_script(path)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("lu_b_violations = 1", result.stdout)
        self.assertIn("wide_metal_violations = 1", result.stdout)
        self.assertIn("violation LU.b", result.stdout)
        self.assertIn("violation Mn.e Metal2(10/0)", result.stdout)

    def test_other_cell_name(self):
        path = self.write(TIE + nplus(15, 0, 16, 1), cell_name="ldo")
        self.assertEqual(self.run_script(path, "--cell", "ldo").returncode, 0)

    def test_missing_file_fails(self):
        result = self.run_script(os.path.join(self.folder.name, "absent.gds"))
        self.assertEqual(result.returncode, 2)
        self.assertIn("cannot open", result.stderr)
        self.assertNotIn("violations = 0", result.stdout)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        noise = random.Random(13)
        with open(path, "wb") as stream:
            stream.write(bytes(noise.randrange(256) for _ in range(4096)))
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")

    def test_truncated_gds_fails(self):
        path = self.write(TIE + nplus(15, 0, 16, 1) + lines(METAL1, 0.5, 0.23, 2.0))
        data = Path(path).read_bytes()
        Path(path).write_bytes(data[:len(data) // 2])
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")

    def test_missing_cell_fails(self):
        path = self.write(TIE + nplus(15, 0, 16, 1), cell_name="other")
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertIn("no cell core", result.stderr)

    def test_nothing_to_check_fails(self):
        path = self.write([(GATPOLY, (0, 0, 1, 1))])
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertIn("nothing to check", result.stderr)


if __name__ == "__main__":
    unittest.main()
