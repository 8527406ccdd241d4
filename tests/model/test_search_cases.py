"""Tests of the edge search cases' verdicts and summaries."""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))

import search_cases  # noqa: E402
from run_model import ModelError  # noqa: E402


def result(lock=10.0, low=0, high=1, errors=0, counted=1000, bits=1000, windows=990, settled=None):
    settled = settled or (low, high)
    return {"lock_symbols": lock, "window_low": low, "window_high": high, "errors": errors,
            "counted": counted, "windows": windows, "settings": {"bits": bits},
            "settled_low": settled[0], "settled_high": settled[1]}


def trace(errors):
    return "".join(f"tb: window from the sample at {100.0 * n:.2f} ns, symbol {n} edge {90.0 * n:.2f} ns, "
                   f"error {error}\nmodel: held 1.0 mV at 3.00 ns\n" for n, error in enumerate(errors))


class Verdict(unittest.TestCase):

    def setUp(self):
        print(f"test: {self._testMethodName}", flush=True)
        self.preamble = search_cases.Case("alternating", "", {}, lock_limit=24.0)
        self.idle = search_cases.Case("idle", "", {}, lock_after=200)
        self.single = search_cases.Case("single", "", {}, needs_lock=False, judge_bits=False)
        self.idle_only = search_cases.Case("idle_only", "", {}, lock_forbidden=True, judge_bits=False)
        self.quiet = search_cases.Case("quiet", "", {}, judge_bits=False)

    def test_good_run_holds(self):
        self.assertEqual(search_cases.verdict(self.preamble, result()), [])

    def test_lock_limit(self):
        self.assertEqual(search_cases.verdict(self.preamble, result(lock=24.0)), [])
        self.assertIn("over 24", search_cases.verdict(self.preamble, result(lock=24.5))[0])
        self.assertEqual(search_cases.verdict(self.preamble, result(lock=-1)), ["never locked"])

    def test_window_both_ways(self):
        self.assertEqual(search_cases.verdict(self.preamble, result(low=-1, high=1)), [])
        self.assertIn("window -2 to 0", search_cases.verdict(self.preamble, result(low=-2, high=0))[0])
        self.assertIn("window 0 to 2", search_cases.verdict(self.preamble, result(low=0, high=2))[0])
        self.assertEqual(search_cases.verdict(self.preamble, result(low=0, high=5, settled=(0, 1))), [])

    def test_bits(self):
        self.assertIn("1 errors in 1000", search_cases.verdict(self.preamble, result(errors=1))[0])
        self.assertIn("only 500 of 1000", search_cases.verdict(self.preamble, result(counted=500))[0])
        self.assertEqual(search_cases.verdict(self.quiet, result(errors=3)), [])

    def test_lock_before_data(self):
        self.assertIn("before data", search_cases.verdict(self.idle, result(lock=150.0))[0])
        self.assertEqual(search_cases.verdict(self.idle, result(lock=215.0)), [])

    def test_no_evidence(self):
        self.assertEqual(search_cases.verdict(self.idle_only, result(lock=-1, windows=0)), [])
        self.assertIn("without evidence", search_cases.verdict(self.idle_only, result(lock=40.0))[0])
        self.assertEqual(search_cases.verdict(self.single, result(lock=-1, windows=0)), [])
        self.assertEqual(search_cases.verdict(self.single, result(lock=40.0)), [])
        self.assertIn("window 3 to 3", search_cases.verdict(self.single, result(lock=40.0, low=3, high=3))[0])

    def test_missing_figure_fails(self):
        broken = result()
        del broken["settled_low"]
        with self.assertRaises(KeyError):
            search_cases.verdict(self.preamble, broken)


class Settled(unittest.TestCase):

    def setUp(self):
        print(f"test: {self._testMethodName}", flush=True)

    def test_skips_the_first_windows(self):
        errors = [6, 5, 4, 3, 2, 1, 0, 0] + [1, 0, -1, 0]
        self.assertEqual(search_cases.settled_window(trace(errors)), (-1, 1))
        self.assertEqual(search_cases.settled_window(trace(errors[:8] + [2, 0])), (0, 2))
        self.assertEqual(search_cases.settled_window(trace(errors[:8] + [0, -3])), (-3, 0))

    def test_too_few_windows(self):
        self.assertIsNone(search_cases.settled_window(trace([0] * 8)))
        self.assertIsNone(search_cases.settled_window(""))

    def test_trace_must_match_the_summary(self):
        run = result(windows=12)
        search_cases.attach_settled(run, trace([3] * 8 + [0, 1, 1, 0]))
        self.assertEqual((run["settled_low"], run["settled_high"]), (0, 1))
        with self.assertRaises(ModelError):
            search_cases.attach_settled(result(windows=13), trace([0] * 12))


class Summary(unittest.TestCase):

    def setUp(self):
        print(f"test: {self._testMethodName}", flush=True)

    def test_extremes_in_both_orders(self):
        early, late = result(lock=9.0, low=-1, high=0, errors=0), result(lock=20.0, low=0, high=2, errors=3)
        for runs in ([early, late], [late, early]):
            summary = search_cases.summarise(runs)
            self.assertEqual((summary["lock_fastest"], summary["lock_slowest"]), (9.0, 20.0))
            self.assertEqual((summary["window_low"], summary["window_high"]), (-1, 2))
            self.assertEqual((summary["errors"], summary["locked"], summary["runs"]), (3, 2, 2))

    def test_unlocked_runs_count_but_have_no_window(self):
        summary = search_cases.summarise([result(lock=-1, low=99, high=99, windows=0), result(lock=12.0)])
        self.assertEqual((summary["locked"], summary["lock_slowest"], summary["window_low"]), (1, 12.0, 0))

    def test_missing_or_garbled_parameters_fail(self):
        folder = pathlib.Path(__file__).resolve().parent
        with self.assertRaises(ModelError):
            search_cases.read_parameters(folder / "nofile.args")
        garbled = folder / "garbled_search.args"
        garbled.write_text("+preamp_gain=5\npreamp_pole_hz 3e7\n")
        try:
            with self.assertRaises(ModelError):
                search_cases.read_parameters(garbled)
        finally:
            garbled.unlink()

    def test_empty_fails(self):
        with self.assertRaises(ModelError):
            search_cases.summarise([])

    def test_case_list_covers_every_position(self):
        names = [case.name for case in search_cases.cases()]
        self.assertEqual(len(names), len(set(names)))
        runs = list(search_cases.cases()[0].runs())
        self.assertEqual(len(runs), 48)
        self.assertEqual(len({(run["edge_ns"], run["carrier_offset_deg"]) for run in runs}), 48)
        self.assertNotIn("noise_seed", runs[0])
        idle = [case for case in search_cases.cases() if case.name == "idle_only"][0]
        self.assertEqual(len({run["noise_seed"] for run in idle.runs()}), 48)


if __name__ == "__main__":
    unittest.main()
