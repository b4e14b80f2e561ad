"""scripts/flow.py: reading the routing violations and the slack of the routed decoder."""

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402


class RouteViolations(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.empty = self.folder / "5_route_drc.rpt"
        self.empty.write_text("")

    def test_listed(self):
        count = flow.route_violations(CASES / "flow_route_metrics.json", CASES / "flow_route_drc.rpt")
        self.assertEqual(count, 3)

    def test_clean(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route_metrics_clean.json", self.empty), 0)

    def test_report_disagrees(self):
        with self.assertRaisesRegex(flow.FlowError, "lists 3 violations, the metrics 0"):
            flow.route_violations(CASES / "flow_route_metrics_clean.json", CASES / "flow_route_drc.rpt")

    def test_no_count(self):
        with self.assertRaisesRegex(flow.FlowError, "no count"):
            flow.route_violations(CASES / "flow_route_metrics_missing.json", self.empty)

    def test_missing_report(self):
        with self.assertRaisesRegex(flow.FlowError, "missing"):
            flow.route_violations(CASES / "flow_route_metrics_clean.json", self.folder / "absent.rpt")

    def test_missing_metrics(self):
        with self.assertRaisesRegex(flow.FlowError, "missing"):
            flow.route_violations(self.folder / "absent.json", self.empty)

    def test_garbled_metrics(self):
        garbled = self.folder / "5_2_route.json"
        garbled.write_text('{"detailedroute__route__drc_errors": ')
        with self.assertRaises(flow.FlowError):
            flow.route_violations(garbled, self.empty)


class Slacks(unittest.TestCase):

    def read(self, case):
        return flow.read_slacks((CASES / case).read_text())

    def test_slow_corner(self):
        slacks = self.read("flow_sta_slow.txt")
        self.assertTrue(math.isclose(slacks["setup"], 4.3868))
        self.assertTrue(math.isclose(slacks["hold"], 4.6975))

    def test_untimed_outputs(self):
        with self.assertRaisesRegex(flow.FlowError, "only 62 of 64"):
            self.read("flow_sta_untimed.txt")

    def test_no_path(self):
        with self.assertRaisesRegex(flow.FlowError, "not a timed path"):
            self.read("flow_sta_unconstrained.txt")

    def test_missing_hold(self):
        with self.assertRaisesRegex(flow.FlowError, "hold slack printed 0 times"):
            self.read("flow_sta_missing.txt")

    def test_garbled(self):
        text = (CASES / "flow_sta_slow.txt").read_text().replace("worst slack max 4.3868", "worst slack max 4.38.68")
        with self.assertRaisesRegex(flow.FlowError, "not a number"):
            flow.read_slacks(text)


if __name__ == "__main__":
    unittest.main()
