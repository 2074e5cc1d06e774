"""Tests of the stock-flow report parser."""
import os
import subprocess
import sys
import tempfile
import unittest

from scripthelp import ROOT, figures_of

CASES = os.path.join(ROOT, "tests", "cases", "flow_figures")
SCRIPT = os.path.join(ROOT, "scripts", "flow_figures.py")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def with_slack(text, setup, hold):
    """A timing report with its two worst-slack lines replaced."""
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_parser(files, timing_order=("slow", "fast"), metrics="route.json", drc="route_drc.rpt"):
    """Write FILES (name -> text) into a fresh folder and parse them."""
    with tempfile.TemporaryDirectory() as folder:
        for name, text in files.items():
            with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
                handle.write(text)
        command = [sys.executable, SCRIPT, "--route-metrics", os.path.join(folder, metrics),
                   "--route-drc", os.path.join(folder, drc)]
        for corner in timing_order:
            command += ["--timing", f"{corner}={os.path.join(folder, f'timing_{corner}.rpt')}"]
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result, figures_of(result.stdout)


def clean_run(slow=None, fast=None):
    return {"route.json": case("route_clean.json"), "route_drc.rpt": "",
            "timing_slow.rpt": slow if slow is not None else case("timing_slow.rpt"),
            "timing_fast.rpt": fast if fast is not None else case("timing_fast.rpt")}


class FlowFiguresTest(unittest.TestCase):
    def test_routed_run(self):
        print("flow_figures: a clean routed run at two corners")
        result, figures = run_parser(clean_run())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["route_violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], 15.8802, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1258, places=4)

    def test_worst_corner_in_both_orders(self):
        print("flow_figures: unequal slack, each corner worst in turn and in both orders")
        for slow, fast, setup, hold in (((3.5, 0.40), (7.25, 0.05), 3.5, 0.05),
                                        ((9.0, 0.02), (1.75, 0.30), 1.75, 0.02)):
            files = clean_run(with_slack(case("timing_slow.rpt"), *slow),
                              with_slack(case("timing_fast.rpt"), *fast))
            for order in (("slow", "fast"), ("fast", "slow")):
                result, figures = run_parser(files, order)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figures["setup_slack_ns"], setup, places=4)
                self.assertAlmostEqual(figures["hold_slack_ns"], hold, places=4)

    def test_negative_slack(self):
        print("flow_figures: a violated hold check keeps its sign")
        files = clean_run(fast=with_slack(case("timing_fast.rpt"), 12.0, -0.0812))
        result, figures = run_parser(files)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.0812, places=4)

    def test_route_violations_add_up(self):
        print("flow_figures: three DRC markers and two antenna nets")
        files = clean_run()
        files["route.json"] = case("route_three.json")
        files["route_drc.rpt"] = case("route_drc_three.rpt")
        result, figures = run_parser(files)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["route_violations"], 5)

    def test_report_disagrees_with_metrics(self):
        print("flow_figures: DRC report and metrics disagree")
        files = clean_run()
        files["route_drc.rpt"] = case("route_drc_three.rpt")
        result, figures = run_parser(files)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("route_violations", figures)

    def test_missing_files_fail(self):
        print("flow_figures: each report missing in turn")
        for name in ("route.json", "route_drc.rpt", "timing_slow.rpt", "timing_fast.rpt"):
            files = clean_run()
            del files[name]
            result, figures = run_parser(files)
            self.assertNotEqual(result.returncode, 0, name)
            self.assertIn(name, result.stderr)
            self.assertEqual(figures, {})

    def test_missing_slack_line_fails(self):
        print("flow_figures: a timing report without its hold line")
        text = "".join(line + "\n" for line in case("timing_fast.rpt").splitlines()
                       if not line.startswith("worst slack min"))
        result, figures = run_parser(clean_run(fast=text))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("min", result.stderr)

    def test_garbled_reports_fail(self):
        print("flow_figures: garbled slack, no path, unconstrained endpoint, errors, bad JSON")
        slow = case("timing_slow.rpt")
        broken = {
            "unreadable": with_slack(slow, "1.2.3", 0.5),
            "no path": with_slack(slow, "INF", 0.5),
            "twice": slow + "worst slack max 1.0000\n",
            "unconstrained": "Warning: There is 1 unconstrained endpoint.\n  phi2h\n" + slow,
            "error": "[ERROR STA-0164] spef: cannot open 6_final.spef\n" + slow,
        }
        for label, text in broken.items():
            result, figures = run_parser(clean_run(slow=text))
            self.assertNotEqual(result.returncode, 0, label)
            self.assertNotIn("setup_slack_ns", figures, label)
        for label, text in (("not JSON", "{\"detailedroute__route__drc_errors\": "),
                            ("no antenna count", "{\"detailedroute__route__drc_errors\": 0}"),
                            ("text count", "{\"detailedroute__route__drc_errors\": \"0\", "
                                           "\"detailedroute__antenna__violating__nets\": 0}")):
            files = clean_run()
            files["route.json"] = text
            result, figures = run_parser(files)
            self.assertNotEqual(result.returncode, 0, label)
            self.assertNotIn("route_violations", figures, label)

    def test_bad_corner_argument_fails(self):
        print("flow_figures: a timing argument without a corner name")
        result = subprocess.run([sys.executable, SCRIPT, "--route-metrics", "a.json", "--route-drc", "a.rpt",
                                 "--timing", "timing_slow.rpt"], capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
