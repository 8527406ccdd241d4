"""Tests of the record results writer."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "records"))
import write_results  # noqa: E402


def window_log(levels, sent, read, offset=-1, threshold=110.0):
    lines = ["window_offset: transient done", "Total analysis time (seconds) = 1200.5",
             "edge_shift_ns       =  1.250000e+01", "carrier_deg         =  -1.120000e+02",
             f"window_offset_wanted = -1", "carrier_step_deg = 0", f"threshold_mv = {threshold}"]
    for k, level in zip(range(2, 10), levels):
        lines.append(f"level{k}_mv = {level}")
    correct = 0
    for k, bit, got in zip(range(2, 10), sent, read):
        lines.append(f"bit of symbol {k}: sent {bit}, read {got} at dclk {3000 + 1000*k} ns, one edge 1")
        correct += bit == got
    lines += [f"correct_bits = {correct}", f"first_window_offset = {offset}"]
    return "\n".join(lines) + "\n"


SENT = [0, 1, 1, 0, 1, 0, 0, 1]
LEVELS = [10.0, 300.0, 310.0, 60.0, 290.0, 20.0, 15.0, 305.0]


class Figures(unittest.TestCase):

    def test_reads_echo_and_meas_lines(self):
        print("records: figures from echo and meas lines")
        figures = write_results.read_figures("a = 1.5\nzero_level          =  -2.500000e-03\nnote: x\n")
        self.assertEqual(write_results.number(figures, "a"), 1.5)
        self.assertEqual(write_results.number(figures, "zero_level"), -2.5e-3)

    def test_empty_value_fails(self):
        figures = write_results.read_figures("threshold_mv = \n")
        with self.assertRaises(write_results.RecordError):
            write_results.number(figures, "threshold_mv")

    def test_garbled_value_fails(self):
        figures = write_results.read_figures("threshold_mv = 1.2.3\nother = nan\n")
        with self.assertRaises(write_results.RecordError):
            write_results.number(figures, "threshold_mv")
        with self.assertRaises(write_results.RecordError):
            write_results.number(figures, "other")

    def test_missing_figure_fails(self):
        with self.assertRaises(write_results.RecordError):
            write_results.number({}, "threshold_mv")

    def test_least_in_both_orders(self):
        pairs = [("a", 12.0), ("b", -3.0), ("c", 4.0)]
        self.assertEqual(write_results.least(pairs), ("b", -3.0))
        self.assertEqual(write_results.least(pairs[::-1]), ("b", -3.0))


class Window(unittest.TestCase):

    def test_known_case(self):
        print("records: a window case with known levels")
        holds, lines, verdict = write_results.window_case(window_log(LEVELS, SENT, SENT))
        self.assertTrue(holds)
        # the 0 of symbol 5 at 60 mV sits 50 mV below 110 mV, the least margin
        self.assertIn("least margin 50.0 mV at symbol 5", verdict)
        self.assertIn("| 3 | 1 | 1 | 300.0 | 190.0 |", lines)
        self.assertIn("| 2 | 0 | 0 | 10.0 | 100.0 |", lines)

    def test_least_margin_in_both_orders(self):
        levels = [10.0, 300.0, 310.0, 20.0, 290.0, 20.0, 15.0, 120.0]
        holds, lines, verdict = write_results.window_case(window_log(levels, SENT, SENT))
        self.assertIn("least margin 10.0 mV at symbol 9", verdict)
        levels = [100.0, 300.0, 310.0, 20.0, 290.0, 20.0, 15.0, 305.0]
        holds, lines, verdict = write_results.window_case(window_log(levels, SENT, SENT))
        self.assertIn("least margin 10.0 mV at symbol 2", verdict)

    def test_wrong_bit_fails(self):
        read = list(SENT)
        read[3] = 1
        levels = list(LEVELS)
        levels[3] = 130.0
        holds, lines, verdict = write_results.window_case(window_log(levels, SENT, read))
        self.assertFalse(holds)
        self.assertTrue(verdict.startswith("FAILS: 7 of 8 bits read, least margin -20.0 mV at symbol 5"))

    def test_level_on_the_wrong_side_fails_with_every_bit_right(self):
        levels = list(LEVELS)
        levels[1] = 105.0
        holds, lines, verdict = write_results.window_case(window_log(levels, SENT, SENT))
        self.assertFalse(holds)

    def test_offset_not_held_fails(self):
        holds, lines, verdict = write_results.window_case(window_log(LEVELS, SENT, SENT, offset=0))
        self.assertFalse(holds)
        self.assertIn("not -1", verdict)

    def test_missing_level_fails(self):
        text = window_log(LEVELS, SENT, SENT).replace("level7_mv = 20.0\n", "")
        with self.assertRaises(write_results.RecordError):
            write_results.window_case(text)

    def test_missing_bit_fails(self):
        text = "\n".join(line for line in window_log(LEVELS, SENT, SENT).splitlines()
                         if not line.startswith("bit of symbol 4"))
        with self.assertRaises(write_results.RecordError):
            write_results.window_case(text)


WINDOW_CONFIG = """[[corner]]
name = "ss_early_0"
process = "ss"
vdd = 1.7
temp = 0
params = {window_offset = -1, carrier_step_deg = 0}

[[corner]]
name = "ff_late_45"
process = "ff"
vdd = 1.9
temp = 70
params = {window_offset = 1, carrier_step_deg = 45}

[[corner]]
name = "ff_late_0"
process = "ff"
vdd = 1.9
temp = 70
params = {window_offset = 1, carrier_step_deg = 0}
"""


def write_corner(folder, bench, corner, log, status="0", time="1100.5 3.2 1130.0"):
    path = folder / corner / "runs" / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(log)
    (folder / corner / "time.txt").write_text(time + "\n")
    (folder / corner / "status.txt").write_text(status + "\n")


def run_writer(kind, folder, config_text, *more):
    results = folder / "results.txt"
    config = folder / "record.toml"
    config.write_text(config_text)
    done = subprocess.run([sys.executable, str(ROOT / "records" / "write_results.py"), kind, str(folder),
                           str(results), "--config", str(config), "--bench", kind,
                           "--header", "Generated by a test", *more], capture_output=True, text=True)
    return done.returncode, results.read_text() if results.exists() else ""


class WindowFile(unittest.TestCase):

    def test_failing_and_not_run_corners_are_named(self):
        print("records: a window results file with a failing and a missing corner")
        read = list(SENT)
        read[0] = 1
        levels = list(LEVELS)
        levels[0] = 150.0
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            write_corner(folder, "window_offset", "ss_early_0", window_log(LEVELS, SENT, SENT))
            write_corner(folder, "window_offset", "ff_late_45", window_log(levels, SENT, read), status="1")
            status, text = run_writer("window_offset", folder, WINDOW_CONFIG)
            self.assertEqual(status, 0)
            self.assertIn("corner ss_early_0: ss, 1.7 V, 0 C, window_offset = -1, carrier_step_deg = 0", text)
            self.assertIn("verdict ss_early_0: holds: 8 of 8 bits read, least margin 50.0 mV at symbol 5", text)
            self.assertIn("verdict ff_late_45: FAILS: 7 of 8 bits read, least margin -40.0 mV at symbol 2", text)
            self.assertIn("CPU time 18.3 min (user)", text)
            self.assertIn("verdict ff_late_0: not run", text)
            self.assertIn("1 failing case: ff_late_45\n1 case not run: ff_late_0", text)

    def test_garbled_time_file_fails_the_case(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            write_corner(folder, "window_offset", "ss_early_0", window_log(LEVELS, SENT, SENT), time="12 x")
            status, text = run_writer("window_offset", folder, WINDOW_CONFIG)
            self.assertIn("verdict ss_early_0: FAILS: the run gave no result (CPU time file", text)


STARTUP = """startup_phase: transient done
release_ns = 62.85
release_to_clock_ns = -0.15
ready_ns = 81.2
ready_to_lclk_ns = 12.5
periods_written = 26
periods_read = 9
pointer_errors = {errors}
first_write_ns = 600.5
first_integ_ns = 1650.0
"""


class Startup(unittest.TestCase):

    def test_known_point(self):
        print("records: a start-up point with known figures")
        holds, row, verdict = write_results.startup_case(STARTUP.format(errors=0))
        self.assertTrue(holds)
        self.assertEqual(row, "| 62.85 | -0.15 | 81.2 | +12.50 | 600.5 | 26 | 9 | 0 | 1650.0 |")

    def test_pointer_error_fails(self):
        holds, row, verdict = write_results.startup_case(STARTUP.format(errors=2))
        self.assertFalse(holds)
        self.assertTrue(verdict.startswith("FAILS: 2 pointer errors"))

    def test_no_reads_fails(self):
        holds, row, verdict = write_results.startup_case(STARTUP.format(errors=0).replace("periods_read = 9", "periods_read = 0"))
        self.assertFalse(holds)

    def test_garbled_fails(self):
        with self.assertRaises(write_results.RecordError):
            write_results.startup_case(STARTUP.format(errors="x"))

    def test_points_at_two_corners_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            write_corner(folder, "startup_phase", "ss_early_0", STARTUP.format(errors=0))
            status, text = run_writer("startup_phase", folder, WINDOW_CONFIG)
            self.assertEqual(status, 1)

    def test_results_file_names_the_failing_point(self):
        print("records: a start-up results file with one failing point")
        config = WINDOW_CONFIG.replace("ss_early_0", "release_01").replace("ff_late_45", "release_02")
        config = config.replace("ff_late_0", "release_03").replace('"ff"', '"ss"').replace("1.9", "1.7")
        config = config.replace("temp = 70", "temp = 0").replace("window_offset", "release_offset_ns")
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            write_corner(folder, "startup_phase", "release_01", STARTUP.format(errors=0), time="240.0 1.0 245.0")
            write_corner(folder, "startup_phase", "release_02", STARTUP.format(errors=3))
            write_corner(folder, "startup_phase", "release_03", "startup_phase: transient done\n", status="1")
            status, text = run_writer("startup_phase", folder, config)
            self.assertEqual(status, 0)
            self.assertIn("corner of every point: ss, 1.7 V, 0 C, pd released", text)
            self.assertIn("| release_01 | -1 | 62.85 | -0.15 | 81.2 | +12.50 | 600.5 | 26 | 9 | 0 | 1650.0 | 4.0 |", text)
            self.assertIn("verdict release_02: FAILS: 3 pointer errors", text)
            self.assertIn("verdict release_03: FAILS: the run gave no result (no figure", text)
            self.assertIn("2 failing cases: release_02, release_03\n0 cases not run", text)


MISMATCH = """array_mismatch: transient done
Total analysis time (seconds) = 95.0
zero_level_mv = {zero}
one_level_mv = {one}
threshold_mv = 118.0
carrier_off_deg = 2.5
"""


MISMATCH_CONFIG = """[[corner]]
name = "ff"
process = "ff"
vdd = 1.9
temp = 70
res = "low"
cap = "low"
"""


class Mismatch(unittest.TestCase):

    def write_samples(self, folder, levels):
        for sample, (zero, one) in enumerate(levels, 1):
            path = folder / "runs" / "spec" / "array_mismatch" / f"ff_sample_{sample}"
            path.mkdir(parents=True)
            (path / "run.log").write_text(MISMATCH.format(zero=zero, one=one))

    def run_writer(self, folder, samples):
        results = folder / "results.txt"
        config = folder / "array_mismatch.toml"
        config.write_text(MISMATCH_CONFIG)
        done = subprocess.run([sys.executable, str(ROOT / "records" / "write_results.py"), "array_mismatch",
                               str(folder), str(results), "--config", str(config), "--bench", "array_mismatch",
                               "--header", "Generated by a test", "--corner", "ff", "--samples", str(samples)],
                              capture_output=True, text=True)
        return done.returncode, results.read_text() if results.exists() else ""

    def test_known_samples_and_worst_in_both_orders(self):
        print("records: mismatch samples with a known worst margin")
        levels = [(10.0, 250.0), (30.0, 200.0), (5.0, 190.0)]
        for order in (levels, levels[::-1]):
            with tempfile.TemporaryDirectory() as name:
                folder = pathlib.Path(name)
                self.write_samples(folder, order)
                status, text = self.run_writer(folder, 3)
                self.assertEqual(status, 0)
                self.assertIn("| 1 | ", text)
                self.assertIn("worst margin against the threshold: 72.0 mV", text)
                self.assertIn("corner ff: ff, 1.9 V, 70 C, resistors low and capacitors low", text)
                self.assertIn("0 failing cases\n0 cases not run", text)

    def test_sample_never_started_is_not_run(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write_samples(folder, [(10.0, 250.0), (30.0, 200.0)])
            (folder / "runs" / "spec" / "array_mismatch" / "ff_sample_3").mkdir()
            status, text = self.run_writer(folder, 3)
            self.assertIn("verdict sample 3: not run", text)
            self.assertIn("0 failing cases\n1 case not run: sample 3", text)

    def test_sample_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write_samples(folder, [(10.0, 250.0), (30.0, 200.0)])
            (folder / "runs" / "spec" / "array_mismatch" / "ff_sample_2" / "run.log").write_text("ngspice stopped\n")
            status, text = self.run_writer(folder, 2)
            self.assertIn("verdict sample 2: FAILS: the run gave no result", text)
            self.assertIn("1 failing case: sample 2", text)

    def test_corner_missing_from_the_configuration_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write_samples(folder, [(10.0, 250.0)])
            results = folder / "results.txt"
            config = folder / "array_mismatch.toml"
            config.write_text(MISMATCH_CONFIG.replace('"ff"', '"tt"'))
            done = subprocess.run([sys.executable, str(ROOT / "records" / "write_results.py"), "array_mismatch",
                                   str(folder), str(results), "--config", str(config), "--bench", "array_mismatch",
                                   "--header", "Generated by a test", "--corner", "ff", "--samples", "1"],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)
            self.assertFalse(results.exists())

    def test_zero_above_threshold_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write_samples(folder, [(125.0, 250.0)])
            status, text = self.run_writer(folder, 1)
            self.assertIn("worst margin against the threshold: -7.0 mV (sample 1, 0)", text)
            self.assertIn("1 failing case: sample 1", text)


if __name__ == "__main__":
    unittest.main()
