"""Tests of the datasheet curves' readers."""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))
import datasheet_plots as plots  # noqa: E402

LOCK_LINES = """model: alternating preamble then PRBS data, interferer at +12 dB, from every edge position
model: lock edge 0 ns, carrier 0 deg: lock 12.472 symbols, 1000 of 1000 bits correct, window 0 to 0 samples
model: lock edge 62.5 ns, carrier 0 deg: lock 22.847 symbols, 998 of 1000 bits correct, window -1 to 2 samples
model: lock edge 0 ns, carrier 45 deg: lock 10.5 symbols, 1000 of 1000 bits correct, window 0 to 1 samples
"""


class Waveform(unittest.TestCase):

    def test_scales_to_ns_and_mv(self):
        print("plots: wrdata columns in s and V become ns and mV")
        points = plots.read_waveform(" 1.000000e-06  2.500000e-01\n 2.000000e-06 -5.000000e-03\n")
        self.assertEqual(points, [(1000.0, 250.0), (2000.0, -5.0)])

    def test_garbled_line_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_waveform("1e-6 0.25\n2e-6 nothing\n")

    def test_extra_column_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_waveform("1e-6 0.25 3\n2e-6 0.1 3\n")

    def test_empty_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_waveform("")


class Trace(unittest.TestCase):

    def test_reads_level_and_time(self):
        print("plots: the model's integrator trace")
        text = "model: integrator 12.500 mV at 2051.28 ns\nmodel: held 3.0 mV at 2100 ns\nmodel: integrator -1.250 mV at 2113.78 ns\n"
        self.assertEqual(plots.read_trace(text), [(2051.28, 12.5), (2113.78, -1.25)])

    def test_garbled_trace_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_trace("model: integrator many mV at 2051.28 ns\n")

    def test_no_trace_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_trace("model: held 3.0 mV at 2100 ns\n")


class LockRuns(unittest.TestCase):

    def test_reads_every_run(self):
        print("plots: lock runs with known figures")
        runs = plots.read_lock_runs(LOCK_LINES)
        self.assertEqual(len(runs), 3)
        self.assertEqual(runs[1]["edge_ns"], 62.5)
        self.assertEqual(runs[1]["lock_symbols"], 22.847)
        self.assertEqual(runs[1]["correct"], 998)
        self.assertEqual(runs[1]["window"], (-1.0, 2.0))

    def test_slowest_in_both_orders(self):
        print("plots: slowest lock per carrier, runs in both orders")
        runs = plots.read_lock_runs(LOCK_LINES)
        for ordered in (runs, list(reversed(runs))):
            slowest = plots.slowest_by_carrier(ordered)
            self.assertEqual(slowest[0.0]["edge_ns"], 62.5)
            self.assertEqual(slowest[45.0]["lock_symbols"], 10.5)

    def test_never_locked_is_slowest(self):
        runs = plots.read_lock_runs(LOCK_LINES.replace("lock 12.472 symbols", "lock -1 symbols"))
        self.assertEqual(plots.slowest_by_carrier(runs)[0.0]["edge_ns"], 0.0)
        self.assertIn("never", plots.lock_table(runs, "test"))

    def test_garbled_lock_line_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_lock_runs("model: lock edge 0 ns, carrier 0 deg: lock soon\n")

    def test_no_runs_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.read_lock_runs("model: nothing\n")


class Files(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read("/nonexistent/integrator.txt")


if __name__ == "__main__":
    unittest.main()
