"""Tests of the power post script's readers"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches/power"))
import logic_power  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.00e-04   1.00e-05   5.00e-09   2.10e-04  84.0%
Combinational          3.00e-05   1.00e-05   5.00e-09   4.00e-05  16.0%
----------------------------------------------------------------
Total                  2.30e-04   2.00e-05   1.00e-08   2.50e-04 100.0%
"""


class Figure(unittest.TestCase):
    def test_reads_the_last_value(self):
        text = "analog_mw = 1.5\nother = 3\nanalog_mw = 2.25\n"
        self.assertEqual(logic_power.figure(text, "analog_mw"), 2.25)

    def test_reads_a_negative_exponent(self):
        self.assertEqual(logic_power.figure("analog_mw = -4e-3\n", "analog_mw"), -0.004)

    def test_does_not_take_a_longer_name(self):
        with self.assertRaises(ValueError):
            logic_power.figure("analog_mw_max = 2\n", "analog_mw")

    def test_missing_fails(self):
        with self.assertRaises(ValueError):
            logic_power.figure("", "analog_mw")

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            logic_power.figure("analog_mw = 2.x5\n", "analog_mw")


class TotalWatts(unittest.TestCase):
    def test_reads_the_total(self):
        self.assertAlmostEqual(logic_power.total_watts(REPORT), 2.5e-4, places=12)

    def test_missing_total_fails(self):
        with self.assertRaises(ValueError):
            logic_power.total_watts(REPORT.replace("Total ", "Totl "))

    def test_parts_that_do_not_add_up_fail(self):
        with self.assertRaises(ValueError):
            logic_power.total_watts(REPORT.replace("2.50e-04 100.0%", "5.00e-04 100.0%"))

    def test_two_totals_fail(self):
        with self.assertRaises(ValueError):
            logic_power.total_watts(REPORT + REPORT)


class Annotation(unittest.TestCase):
    def test_reads_the_count(self):
        self.assertEqual(logic_power.annotated_pins("Annotated 7576 pin activities.\n"), 7576)

    def test_zero_fails(self):
        with self.assertRaises(ValueError):
            logic_power.annotated_pins("Annotated 0 pin activities.\n")

    def test_missing_fails(self):
        with self.assertRaises(ValueError):
            logic_power.annotated_pins(REPORT)


class Liberty(unittest.TestCase):
    def test_unknown_corner_fails(self):
        with self.assertRaises(KeyError):
            logic_power.logic_watts(Path("."), Path("."), "sf")


if __name__ == "__main__":
    unittest.main()
