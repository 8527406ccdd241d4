"""Tests of the flow figures reader"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "scripts/flow_figures.py"
sys.path.insert(0, str(SCRIPT.parent))
import flow_figures  # noqa: E402


def corner(name, setup, hold, counts=(0, 0, 0, 0, 0)):
    keys = flow_figures.COUNTS
    lines = [f"corner {name}", f"setup_slack_ns {setup}", f"hold_slack_ns {hold}"]
    return "\n".join(lines + [f"{key} {count}" for key, count in zip(keys, counts)]) + "\n"


REPORT = "# slack in ns\n" + corner("slow", 0.7860, 0.9132) + corner("fast", 3.0397, 0.1396) + "end\n"

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


class Corners(unittest.TestCase):
    def test_known_answer(self):
        result = flow_figures.figures(flow_figures.read_corners(REPORT), 0)
        self.assertEqual(result["setup_slack_ns"], 0.7860)
        self.assertEqual(result["hold_slack_ns"], 0.1396)
        self.assertEqual(result["setup_slack_fast_ns"], 3.0397)
        self.assertEqual(result["violations"], 0)

    def test_worst_setup_in_either_order(self):
        for slow, fast in ((-0.25, 0.5), (0.5, -0.25)):
            text = corner("slow", slow, 1) + corner("fast", fast, 1) + "end\n"
            self.assertEqual(flow_figures.figures(flow_figures.read_corners(text), 0)["setup_slack_ns"], -0.25)

    def test_worst_hold_in_either_order(self):
        for first, second in (("slow", "fast"), ("fast", "slow")):
            text = corner(first, 1, 0.05) + corner(second, 1, 0.4) + "end\n"
            self.assertEqual(flow_figures.figures(flow_figures.read_corners(text), 0)["hold_slack_ns"], 0.05)

    def test_every_count_adds_up(self):
        text = corner("slow", 1, 1, (1, 2, 3, 4, 5)) + corner("fast", 1, 1, (10, 20, 30, 40, 50)) + "end\n"
        self.assertEqual(flow_figures.figures(flow_figures.read_corners(text), 2)["violations"], 167)

    def test_missing_corner_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_corners(corner("slow", 1, 1) + "end\n")

    def test_missing_key_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_corners(REPORT.replace("fanout_violations 0\nend", "end"))

    def test_cut_short_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_corners(REPORT.replace("end\n", ""))

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_corners(REPORT.replace("0.1396", "0.1x96"))

    def test_negative_count_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_corners(REPORT.replace("slew_violations 0", "slew_violations -1", 1))

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.read_corners(REPORT.replace("end\n", corner("typical", 1, 1) + "end\n"))


class Drc(unittest.TestCase):
    def test_counts_violations(self):
        self.assertEqual(flow_figures.count_drc(DRC), 2)

    def test_empty_report_has_none(self):
        self.assertEqual(flow_figures.count_drc(""), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(ValueError):
            flow_figures.count_drc(DRC.replace("violation type: Short", "violation: Short"))


class Command(unittest.TestCase):
    def run_script(self, files):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in files.items():
                (Path(folder) / name).write_text(text)
            return subprocess.run([sys.executable, str(SCRIPT), folder], capture_output=True, text=True)

    def test_prints_the_figures(self):
        done = self.run_script({"6_corners.rpt": REPORT, "5_route_drc.rpt": DRC})
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("setup_slack_ns = 0.7860\n", done.stdout)
        self.assertIn("hold_slack_ns = 0.1396\n", done.stdout)
        self.assertIn("violations = 2\n", done.stdout)

    def test_missing_drc_report_fails(self):
        done = self.run_script({"6_corners.rpt": REPORT})
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("violations =", done.stdout)

    def test_missing_corner_report_fails(self):
        done = self.run_script({"5_route_drc.rpt": ""})
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("slack_ns =", done.stdout)


if __name__ == "__main__":
    unittest.main()
