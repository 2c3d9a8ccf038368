"""Known-answer tests of tools/flow_figures.py."""

import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402

CORNERS = ["slow", "fast"]


def sections(name):
    return flow_figures.parse_slack(flow_figures.read_lines(CASES / name))


def violations(name):
    return flow_figures.route_violations(flow_figures.read_lines(CASES / name))


class SlackTest(unittest.TestCase):

    def test_worst_over_groups_and_corners(self):
        # Setup is worst at slow in the second group, hold at fast in the second group
        report = sections("flow_slack.rpt")
        self.assertEqual(flow_figures.worst_slack(report, "setup", CORNERS), 68.4784)
        self.assertEqual(flow_figures.worst_slack(report, "hold", CORNERS), 0.1488)

    def test_worst_in_the_other_order(self):
        # Fast listed first, the worst group first, and a negative setup slack kept negative
        report = sections("flow_slack_swapped.rpt")
        self.assertEqual(flow_figures.worst_slack(report, "setup", CORNERS), -0.0312)
        self.assertEqual(flow_figures.worst_slack(report, "hold", CORNERS), 0.0215)

    def test_missing_corner_fails(self):
        report = sections("flow_slack_one_corner.rpt")
        with self.assertRaisesRegex(flow_figures.ReportError, "fast"):
            flow_figures.worst_slack(report, "setup", CORNERS)

    def test_garbled_row_fails(self):
        with self.assertRaisesRegex(flow_figures.ReportError, "line 23"):
            sections("flow_slack_garbled.rpt")

    def test_no_paths_fails(self):
        with self.assertRaises(flow_figures.ReportError):
            sections("flow_slack_no_paths.rpt")
        with self.assertRaisesRegex(flow_figures.ReportError, "fast hold: no path group"):
            sections("flow_slack_empty.rpt")

    def test_text_before_first_section_fails(self):
        with self.assertRaisesRegex(flow_figures.ReportError, "before the first section"):
            flow_figures.parse_slack(["clk 1.0"])


class RouteTest(unittest.TestCase):

    def test_last_iteration_counts(self):
        self.assertEqual(violations("route_clean.log"), 0)
        # 5, 12, then 3: neither the first, the largest nor the smallest by chance
        self.assertEqual(violations("route_left.log"), 3)

    def test_missing_or_garbled_count_fails(self):
        with self.assertRaisesRegex(flow_figures.ReportError, "DRT-0199"):
            violations("route_no_count.log")
        with self.assertRaisesRegex(flow_figures.ReportError, "line 9"):
            violations("route_garbled.log")


class CommandTest(unittest.TestCase):

    def run_main(self, *args):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = flow_figures.main(list(args))
        return code, out.getvalue(), err.getvalue()

    def test_figures_printed(self):
        code, out, _ = self.run_main("--slack", str(CASES / "flow_slack.rpt"),
                                     "--route-log", str(CASES / "route_left.log"))
        self.assertEqual(code, 0)
        self.assertEqual(out.splitlines(), ["setup_slack_ns = 68.4784", "hold_slack_ns = 0.1488",
                                            "drc_violations = 3"])

    def test_missing_file_fails(self):
        code, out, err = self.run_main("--slack", str(CASES / "no_such.rpt"),
                                       "--route-log", str(CASES / "route_clean.log"))
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("no_such.rpt", err)


if __name__ == "__main__":
    unittest.main()
