"""Tests of the logic bench's readers."""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches" / "logic"))
import run_logic_bench as bench  # noqa: E402

SUMMARY = "summary: checks 812 failures 3 unknown_outputs 2 bits 200 lock_ns 12468.6\n"


class Summary(unittest.TestCase):

    def test_reads_every_number(self):
        print("logic bench: summary line with known numbers")
        values = bench.parse_summary("tb: lock at 12468.6 ns\n" + SUMMARY)
        self.assertEqual(values["checks"], 812)
        self.assertEqual(values["failures"], 3)
        self.assertEqual(values["unknown_outputs"], 2)

    def test_missing_summary_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_summary("tb: lock at 100 ns\n")

    def test_two_summaries_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_summary(SUMMARY + SUMMARY)

    def test_garbled_value_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_summary(SUMMARY.replace("812", "many"))

    def test_missing_figure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_summary("summary: checks 812 failures 3 bits 200\n")


class Totals(unittest.TestCase):

    first = {"checks": 100, "failures": 0, "unknown_outputs": 0}
    second = {"checks": 250, "failures": 4, "unknown_outputs": 1}

    def test_adds_every_case(self):
        print("logic bench: totals over unequal cases, in both orders")
        for results in ({"a": self.first, "b": self.second}, {"b": self.second, "a": self.first}):
            total = bench.totals(results)
            self.assertEqual((total["checks"], total["failures"], total["unknown_outputs"]), (350, 4, 1))

    def test_listed_miss_left_out_of_failures(self):
        print("logic bench: a listed miss keeps its checks and unknown outputs but not its failures")
        total = bench.totals({"a": self.first, "b": self.second}, {"b": "known"})
        self.assertEqual((total["checks"], total["failures"], total["unknown_outputs"], total["listed_misses"]),
                         (350, 0, 1, 1))

    def test_listed_miss_that_passes_fails(self):
        total = bench.totals({"a": self.first, "b": self.second}, {"a": "known"})
        self.assertEqual((total["failures"], total["listed_misses"]), (5, 0))

    def test_no_cases_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.totals({})


class Misses(unittest.TestCase):

    def write(self, text):
        path = pathlib.Path(tempfile.mkdtemp()) / "misses"
        path.write_text(text)
        return path

    def test_reads_names_and_reasons(self):
        print("logic bench: list of misses with a comment")
        misses = bench.read_misses(self.write("# known\nppm200 window late\n"), {"ppm200": {}, "other": {}})
        self.assertEqual(misses, {"ppm200": "window late"})

    def test_unknown_case_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_misses(self.write("ppm100 window late\n"), {"ppm200": {}})

    def test_missing_reason_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_misses(self.write("ppm200\n"), {"ppm200": {}})

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_misses("/nonexistent/misses", {"ppm200": {}})


class Parameters(unittest.TestCase):

    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "model.args"
        path.write_text(text)
        return path

    def test_comments_skipped(self):
        print("logic bench: parameter file with a comment header")
        path = self.write("# generated\n+preamp_gain=5.39\n\n+threshold_mv=106.2\n")
        self.assertEqual(bench.read_parameters(path), ["+preamp_gain=5.39", "+threshold_mv=106.2"])

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_parameters("/nonexistent/model.args")

    def test_garbled_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_parameters(self.write("+preamp_gain=five\n"))

    def test_empty_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_parameters(self.write("# nothing\n"))


class Cases(unittest.TestCase):

    def test_every_kind_present(self):
        print("logic bench: the case list holds every kind of stimulus")
        names = list(bench.cases())
        for prefix in ("prbs_", "pairs_", "idle_then_data", "single_transition", "zeros_after_lock", "ppm200",
                       "reset_pd_low_at_start", "reset_ready_falls"):
            self.assertTrue(any(name.startswith(prefix) for name in names), prefix)


if __name__ == "__main__":
    unittest.main()
