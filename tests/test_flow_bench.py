"""Tests of the flow bench's report reading"""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import flow_bench as flow  # noqa: E402

SLACKS = """setup_slack_slow = 9.6903
hold_slack_slow = 0.3590
setup_slack_fast = 9.8774
hold_slack_fast = 0.1170
endpoints = 201
"""

VIOLATION = """violation type: Short
	srcs: net1 net2
	bbox = ( 10.0, 20.0 ) - ( 10.2, 20.4) on Layer Metal2
"""


class Slacks(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.reports = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        (self.reports / "6_corner_slack.rpt").write_text(text)

    def test_worst_of_both_corners(self):
        self.write(SLACKS)
        self.assertEqual(flow.read_slacks(self.reports), (9.6903, 0.117))

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(self.reports)

    def test_missing_corner_fails(self):
        self.write(SLACKS.replace("hold_slack_fast = 0.1170\n", ""))
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(self.reports)

    def test_unparsed_value_fails(self):
        self.write(SLACKS.replace("0.1170", "nan"))
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(self.reports)
        self.write(SLACKS.replace("0.1170", "0.1x"))
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(self.reports)

    def test_unconstrained_slack_fails(self):
        # The timer gives a huge slack where no constrained path reaches a check.
        self.write(SLACKS.replace("9.6903", "1000000000000000019884624838656.0000"))
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(self.reports)

    def test_no_endpoint_fails(self):
        self.write(SLACKS.replace("endpoints = 201", "endpoints = 0"))
        with self.assertRaises(flow.FlowError):
            flow.read_slacks(self.reports)


class Violations(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.reports = pathlib.Path(self.folder.name) / "reports"
        self.logs = pathlib.Path(self.folder.name) / "logs"
        self.reports.mkdir()
        self.logs.mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, report, last_count):
        (self.reports / "5_route_drc.rpt").write_text(report)
        (self.logs / "5_2_route.log").write_text(
            "[INFO DRT-0199]   Number of violations = 42.\n"
            f"[INFO DRT-0199]   Number of violations = {last_count}.\n")

    def test_clean_route(self):
        self.write("", 0)
        self.assertEqual(flow.read_violations(self.reports, self.logs), 0)

    def test_violations_counted(self):
        self.write(VIOLATION * 3, 3)
        self.assertEqual(flow.read_violations(self.reports, self.logs), 3)

    def test_missing_report_fails(self):
        self.write("", 0)
        (self.reports / "5_route_drc.rpt").unlink()
        with self.assertRaises(flow.FlowError):
            flow.read_violations(self.reports, self.logs)

    def test_log_disagreeing_fails(self):
        self.write(VIOLATION, 0)
        with self.assertRaises(flow.FlowError):
            flow.read_violations(self.reports, self.logs)

    def test_log_without_count_fails(self):
        self.write("", 0)
        (self.logs / "5_2_route.log").write_text("detailed_route\n")
        with self.assertRaises(flow.FlowError):
            flow.read_violations(self.reports, self.logs)


if __name__ == "__main__":
    unittest.main()
