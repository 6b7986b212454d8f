"""kohl_rail flow report tests"""
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
BASE = "sky130hd/kohl_rail_trim/base"
PLACES = {
    "6_corners.rpt": "reports",
    "5_route_drc.rpt": "reports",
    "6_report.json": "logs",
    "5_2_route.json": "logs",
}


def lay_out(case, work, reverse=False, leave_out=None):
    """Place a case's files where the flow writes them."""
    for name, folder in PLACES.items():
        if name == leave_out:
            continue
        target = work / folder / BASE / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case / name, target)
    if reverse:
        corners = work / "reports" / BASE / "6_corners.rpt"
        lines = corners.read_text().splitlines()
        corners.write_text("\n".join(reversed(lines)) + "\n")


def report(case, **options):
    with tempfile.TemporaryDirectory() as folder:
        lay_out(case, Path(folder), **options)
        run = subprocess.run(["bash", str(ROOT / "benches/flow.sh"), "report", folder],
                             capture_output=True, text=True, cwd=ROOT)
    print(f"  {case} {options or ''}: exit {run.returncode} {run.stderr.strip()}")
    return run


class Figures(unittest.TestCase):
    def expect(self, case, setup, hold, violations):
        for reverse in (False, True):
            run = report(case, reverse=reverse)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertEqual(run.stdout, f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
                                         f"violations = {violations}\n")

    def test_routed_block(self):
        # setup worst at slow, hold worst at fast
        self.expect("flow_clean", "196.2717", "0.2156", 0)

    def test_other_corner_worse(self):
        # setup worst at fast, hold worst at slow
        self.expect("flow_fast_worse", "120.2500", "0.0500", 0)

    def test_violations_add_up(self):
        # four router violations, one unrouted net, a negative hold slack
        self.expect("flow_violations", "196.2717", "-0.0312", 5)


class Failures(unittest.TestCase):
    def refuse(self, case, **options):
        run = report(case, **options)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("=", run.stdout)

    def test_missing_files(self):
        for name in PLACES:
            with self.subTest(name=name):
                self.refuse("flow_clean", leave_out=name)

    def test_missing_corner(self):
        self.refuse("flow_missing_corner")

    def test_garbled_slack(self):
        self.refuse("flow_garbled")

    def test_no_path_timed(self):
        self.refuse("flow_no_path")

    def test_final_report_disagrees(self):
        self.refuse("flow_disagree")

    def test_router_counts_disagree(self):
        self.refuse("flow_drc_mismatch")

    def test_metric_as_text(self):
        self.refuse("flow_metric_text")

    def test_repeated_line(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            lay_out("flow_clean", work)
            corners = work / "reports" / BASE / "6_corners.rpt"
            corners.write_text(corners.read_text() + "hold_slack_ns fast 0.9000\n")
            run = subprocess.run(["bash", str(ROOT / "benches/flow.sh"), "report", folder],
                                 capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
