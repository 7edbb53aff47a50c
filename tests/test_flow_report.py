import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = flow_report.main([str(argument) for argument in arguments])
    return status, output.getvalue(), errors.getvalue()


def corners(slow="sta_slow.rpt", fast="sta_fast.rpt"):
    return ["--corner", f"slow={CASES / slow}", "--corner", f"fast={CASES / fast}"]


class KnownAnswer(unittest.TestCase):
    def test_clean_run(self):
        status, output, _ = run("--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_clean.lyrdb", *corners())
        self.assertEqual(status, 0)
        self.assertEqual(
            output.splitlines(),
            [
                "violations = 0",
                "slack_slow_ns = 0.8339",
                "slack_fast_ns = 0.2526",
                "area_um2 = 5172.46",
                "cells = 214",
            ],
        )

    def test_violations_add_up(self):
        status, output, _ = run("--metrics", CASES / "route_dirty.json", "--drc", CASES / "drc_markers.lyrdb", *corners())
        self.assertEqual(status, 0)
        self.assertIn("violations = 7", output.splitlines())

    def test_markers_count_their_multiplicity(self):
        self.assertEqual(flow_report.drc_markers(CASES / "drc_markers.lyrdb"), 3)
        self.assertEqual(flow_report.drc_markers(CASES / "drc_clean.lyrdb"), 0)

    def test_route_counts_drc_and_antenna_nets(self):
        self.assertEqual(flow_report.route_violations(CASES / "route_dirty.json"), 4)


class WorstSlack(unittest.TestCase):
    def test_hold_is_worse(self):
        corner = flow_report.read_corner(CASES / "sta_fast.rpt")
        self.assertEqual(flow_report.worst_slack(corner), 0.2526)

    def test_setup_is_worse(self):
        corner = flow_report.read_corner(CASES / "sta_setup_worse.rpt")
        self.assertEqual(flow_report.worst_slack(corner), -0.125)

    def test_each_corner_keeps_its_own_worst(self):
        for slow, fast in (("sta_setup_worse.rpt", "sta_fast.rpt"), ("sta_fast.rpt", "sta_setup_worse.rpt")):
            with self.subTest(slow=slow, fast=fast):
                status, output, _ = run(
                    "--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_clean.lyrdb", *corners(slow, fast)
                )
                self.assertEqual(status, 0)
                expected = {"sta_setup_worse.rpt": "-0.125", "sta_fast.rpt": "0.2526"}
                self.assertIn(f"slack_slow_ns = {expected[slow]}", output.splitlines())
                self.assertIn(f"slack_fast_ns = {expected[fast]}", output.splitlines())


class Failures(unittest.TestCase):
    def assertFails(self, message, *arguments):
        status, output, errors = run(*arguments)
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn(message, errors)

    def test_missing_corner_report(self):
        self.assertFails(
            "no report at",
            "--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_clean.lyrdb",
            *corners(fast="sta_absent.rpt"),
        )

    def test_garbled_corner_line(self):
        self.assertFails(
            "unparsed line",
            "--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_clean.lyrdb",
            *corners(fast="sta_garbled.rpt"),
        )

    def test_corner_without_hold(self):
        self.assertFails(
            "lacks hold_slack_ns",
            "--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_clean.lyrdb",
            *corners(fast="sta_no_hold.rpt"),
        )

    def test_corners_from_two_layouts(self):
        self.assertFails(
            "another layout",
            "--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_clean.lyrdb",
            *corners(fast="sta_other_layout.rpt"),
        )

    def test_route_metrics_without_antenna_count(self):
        self.assertFails(
            "detailedroute__antenna__violating__nets",
            "--metrics", CASES / "route_no_antenna.json", "--drc", CASES / "drc_clean.lyrdb", *corners(),
        )

    def test_missing_route_metrics(self):
        self.assertFails(
            "no report at", "--metrics", CASES / "route_absent.json", "--drc", CASES / "drc_clean.lyrdb", *corners()
        )

    def test_truncated_drc_database(self):
        self.assertFails(
            "not a report database",
            "--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_truncated.lyrdb", *corners(),
        )

    def test_no_corner(self):
        self.assertFails("no corner report", "--metrics", CASES / "route_clean.json", "--drc", CASES / "drc_clean.lyrdb")


if __name__ == "__main__":
    unittest.main()
