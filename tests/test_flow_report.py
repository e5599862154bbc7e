"""Tests of the flow bench figures"""

import contextlib
import io
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "tools" / "flow_report.py"
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402


def log(message):
    print(f"test_flow_report: {message}", flush=True)


def arguments(slow="timing_slow.rpt", fast="timing_fast.rpt", power="power_typical.rpt",
              metrics="route_metrics.json", drc="route_drc.rpt", fast_first=False):
    timing = [["--timing", f"slow={CASES / slow}"], ["--timing", f"fast={CASES / fast}"]]
    if fast_first:
        timing.reverse()
    return [*timing[0], *timing[1], "--power", str(CASES / power),
            "--route-metrics", str(CASES / metrics), "--drc", str(CASES / drc)]


def run(argv):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = flow_report.main(argv)
    return status, output.getvalue(), errors.getvalue()


def figures(text):
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({flow_report.NUMBER})$", text, re.M)}


class KnownAnswerTest(unittest.TestCase):

    def test_figures_of_the_cases(self):
        log("reading the slow and fast cases")
        status, output, errors = run(arguments())
        self.assertEqual(status, 0, errors)
        found = figures(output)
        log(", ".join(f"{name} {value}" for name, value in found.items()))
        self.assertEqual(found["violations"], 3)
        self.assertAlmostEqual(found["setup_slack_ns"], 75.8906, places=4)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.2044, places=4)
        self.assertAlmostEqual(found["logic_power_uw"], 44.517, places=3)
        self.assertEqual(found["logic_cells"], 218)
        self.assertAlmostEqual(found["logic_area_um2"], 2687.58, places=2)

    def test_worst_corner_in_both_orders(self):
        for fast_first in (False, True):
            log(f"corners given {'fast' if fast_first else 'slow'} first")
            status, output, errors = run(arguments(fast="timing_fast_violated.rpt", fast_first=fast_first))
            self.assertEqual(status, 0, errors)
            found = figures(output)
            self.assertAlmostEqual(found["setup_slack_ns"], -1.25, places=4)
            self.assertAlmostEqual(found["hold_slack_ns"], 0.5306, places=4)

            status, output, errors = run(arguments(fast_first=fast_first))
            found = figures(output)
            self.assertAlmostEqual(found["setup_slack_ns"], 75.8906, places=4)
            self.assertAlmostEqual(found["hold_slack_ns"], 0.2044, places=4)

    def test_clean_route(self):
        status, output, errors = run(arguments(metrics="route_metrics_clean.json", drc="route_drc_clean.rpt"))
        self.assertEqual(status, 0, errors)
        self.assertEqual(figures(output)["violations"], 1)

    def test_command_line(self):
        log("running the script")
        result = subprocess.run([sys.executable, str(SCRIPT), *arguments()], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("setup_slack_ns = 75.8906", result.stdout)


class FailureTest(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="flow_report_"))

    def tearDown(self):
        for path in self.folder.iterdir():
            path.unlink()
        self.folder.rmdir()

    # Write a case changed by one substitution and return its path
    def changed(self, name, old, new):
        text = (CASES / name).read_text()
        self.assertIn(old, text)
        path = self.folder / name
        path.write_text(text.replace(old, new))
        return path

    def assert_fails(self, argv, message):
        status, output, errors = run(argv)
        log(f"refused: {errors.strip()}")
        self.assertEqual(status, 1)
        self.assertIn(message, errors)
        self.assertNotIn("slack_ns =", output)
        self.assertNotIn("violations =", output)

    def test_missing_report(self):
        self.assert_fails(arguments(slow="missing.rpt"), "cannot read timing report")
        self.assert_fails(arguments(power="missing.rpt"), "cannot read power report")
        self.assert_fails(arguments(drc="missing.rpt"), "cannot read DRC report")

    def test_garbled_slack(self):
        path = self.changed("timing_slow.rpt", "worst slack max 75.8906", "worst slack max 75.89x6")
        self.assert_fails(arguments(slow=path), "lacks its worst max slack")

    def test_missing_hold_slack(self):
        path = self.changed("timing_fast.rpt", "worst slack min 0.2044\n", "")
        self.assert_fails(arguments(fast=path), "lacks its worst min slack")

    def test_repeated_slack(self):
        path = self.changed("timing_fast.rpt", "worst slack min 0.2044\n",
                            "worst slack min 0.2044\nworst slack min 3.0\n")
        self.assert_fails(arguments(fast=path), "worst min slack twice")

    def test_unconstrained_endpoint(self):
        path = self.changed("timing_slow.rpt", "worst slack max",
                            "Warning: There is 1 unconstrained endpoint.\n  overrange\nworst slack max")
        self.assert_fails(arguments(slow=path), "check_setup warns")

    def test_no_path(self):
        path = self.changed("timing_slow.rpt", "            75.8906   slack (MET)", "No paths found.")
        self.assert_fails(arguments(slow=path), "no timed path")

    def test_wrong_corner(self):
        self.assert_fails(arguments(slow="timing_fast.rpt"), "corner fast, slow expected")

    def test_repeated_corner(self):
        argv = arguments()
        argv[3] = f"slow={CASES / 'timing_slow.rpt'}"
        self.assert_fails(argv, "distinct corners")

    def test_garbled_power(self):
        path = self.changed("power_typical.rpt", "4.451683e-05 100.0%", "4.45I683e-05 100.0%")
        self.assert_fails(arguments(power=path), "gives the total power 0 times")

    def test_power_parts_disagree(self):
        path = self.changed("power_typical.rpt", "4.451683e-05 100.0%", "8.903366e-05 100.0%")
        self.assert_fails(arguments(power=path), "not the sum of its parts")

    def test_missing_antenna_count(self):
        path = self.changed("power_typical.rpt", "antenna_nets 1\n", "")
        self.assert_fails(arguments(power=path), "antenna_nets 0 times")

    def test_garbled_metrics(self):
        path = self.changed("route_metrics.json", '"detailedroute__route__drc_errors": 2,',
                            '"detailedroute__route__drc_errors": 2')
        self.assert_fails(arguments(metrics=path), "are not JSON")

    def test_missing_drc_metric(self):
        path = self.changed("route_metrics.json", '"detailedroute__route__drc_errors": 2,', "")
        self.assert_fails(arguments(metrics=path), "lack a count")

    def test_drc_report_disagrees(self):
        self.assert_fails(arguments(drc="route_drc_clean.rpt"), "lists 0 violations, its metrics 2")


if __name__ == "__main__":
    unittest.main()
