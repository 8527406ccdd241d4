"""Tests of the model runner's and the agreement's readers."""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))
import agreement  # noqa: E402
import run_model  # noqa: E402

SUMMARY = ("summary: lock_symbols 12.500 counted 1000 errors 3 lost 1 correct 997 window_low -1 "
           "window_high 1 windows 990 early_errors 0 decisions 1010 trim 17\n")


def case(lock, correct, symbols=1060):
    return {"lock_symbols": lock, "correct": correct, "symbols": symbols, "settings": {}}


class Summary(unittest.TestCase):

    def test_reads_every_number(self):
        print("model runner: summary line with known numbers")
        values = run_model.parse_summary("tb: lock\n" + SUMMARY)
        self.assertEqual(values["lock_symbols"], 12.5)
        self.assertEqual(values["correct"], 997)
        self.assertEqual(values["errors"], 3)
        self.assertEqual(values["window_low"], -1)

    def test_missing_summary_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.parse_summary("tb: lock at 100 ns\n")

    def test_two_summaries_fail(self):
        with self.assertRaises(run_model.ModelError):
            run_model.parse_summary(SUMMARY + SUMMARY)

    def test_garbled_value_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.parse_summary(SUMMARY.replace("997", "nine"))

    def test_missing_name_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.parse_summary("summary: lock_symbols 12 counted 1000\n")


class Worst(unittest.TestCase):

    def test_slowest_lock_in_both_orders(self):
        print("model runner: slowest lock and fewest correct bits, both orders")
        first, second = case(9.5, 1000), case(21.0, 1000)
        self.assertIs(run_model.worst_lock([first, second]), second)
        self.assertIs(run_model.worst_lock([second, first]), second)

    def test_no_lock_is_the_whole_run(self):
        never, late = case(-1.0, 0, symbols=1060), case(23.0, 1000)
        self.assertIs(run_model.worst_lock([late, never]), never)
        self.assertEqual(run_model.lock_time(never, never["symbols"]), 1060)

    def test_fewest_correct_in_both_orders(self):
        first, second = case(9.0, 1000), case(9.0, 998)
        self.assertIs(run_model.fewest_correct([first, second]), second)
        self.assertIs(run_model.fewest_correct([second, first]), second)

    def test_no_cases_fail(self):
        with self.assertRaises(run_model.ModelError):
            run_model.worst_lock([])
        with self.assertRaises(run_model.ModelError):
            run_model.fewest_correct([])


def short(errors, counted, lock=12.0, bits=100):
    return {"lock_symbols": lock, "errors": errors, "counted": counted, "bits": bits, "symbols": 160, "settings": {}}


class BetweenEdges(unittest.TestCase):

    def test_errors_and_missing_bits_add(self):
        print("model runner: bit errors between the edges, known total")
        cases = [short(0, 100), short(1, 100), short(2, 97)]
        self.assertEqual(run_model.total_bit_errors(cases), 6)
        self.assertEqual(run_model.bit_errors(cases[2]), 5)

    def test_no_lock_counts_every_bit(self):
        self.assertEqual(run_model.total_bit_errors([short(0, 0, lock=-1.0), short(0, 100)]), 100)

    def test_slowest_short_run_in_both_orders(self):
        print("model runner: slowest short run, both orders")
        first, second = short(0, 100, lock=22.9), short(0, 100, lock=33.7)
        self.assertIs(run_model.worst_lock([first, second]), second)
        self.assertIs(run_model.worst_lock([second, first]), second)
        never = short(0, 0, lock=-1.0)
        self.assertIs(run_model.worst_lock([never, second]), never)
        self.assertEqual(run_model.lock_time(never, never["symbols"]), 160)

    def test_edges_between_the_grid(self):
        print("model runner: 512 cases between the grid edges")
        cases = list(run_model.between_edge_cases({"bits": 100, "symbols": 160}, {"interferer_db": 12}))
        self.assertEqual(len(cases), 512)
        seeds = {(case["edge_ns"], case["seed"]) for case in cases}
        self.assertEqual(len(seeds), 64)
        self.assertIn((406.25, 7), seeds)
        self.assertIn((453.125, 8), seeds)
        self.assertIn((984.375, 16), seeds)
        places = {(case["carrier_offset_deg"], case["data_mv"]) for case in cases}
        self.assertEqual(places, {(offset, level) for offset in (0, 22.5, 45, 67.5) for level in (30, 100)})
        self.assertTrue(all(case["interferer_db"] == 12 and case["bits"] == 100 for case in cases))

    def test_no_cases_fail(self):
        with self.assertRaises(run_model.ModelError):
            run_model.total_bit_errors([])

    def test_missing_errors_fail(self):
        case = short(0, 100)
        del case["errors"]
        with self.assertRaises(run_model.ModelError):
            run_model.total_bit_errors([short(0, 100), case])

    def test_more_bits_than_asked_fail(self):
        with self.assertRaises(run_model.ModelError):
            run_model.total_bit_errors([short(3, 100), short(0, 103)])


class Parameters(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".args", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_plusargs(self):
        print("model runner: parameter file, good and garbled")
        path = self.write("+preamp_gain=4.25\n\n+share_gain=-2.8e-1\n")
        self.assertEqual(run_model.read_parameters(path), ["+preamp_gain=4.25", "+share_gain=-2.8e-1"])

    def test_missing_file_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.read_parameters("/nonexistent/model.args")

    def test_garbled_line_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.read_parameters(self.write("+preamp_gain=4.25\npreamp_pole_hz 3e7\n"))

    def test_empty_file_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.read_parameters(self.write("\n"))


class Agreement(unittest.TestCase):

    def test_share_of_the_transistor_value(self):
        print("agreement: known pairs, a 1 off by 10% and a 0 off by 3 mV")
        transistor = [(1950.0, 20.0), (2950.0, 200.0), (3950.0, 180.0), (4950.0, 12.0)]
        model = [(1952.0, 30.0), (2952.0, 220.0), (3952.0, 171.0), (4952.0, 9.0)]
        share, zero_mv, pairs = agreement.compare(transistor, model, "01110", -50.0)
        self.assertAlmostEqual(share, 10.0)
        self.assertAlmostEqual(zero_mv, 3.0)
        self.assertEqual([pair[0] for pair in pairs], [2, 3, 4])

    def test_largest_share_in_both_orders(self):
        transistor = [(2950.0, 200.0), (3950.0, 100.0)]
        for model in ([(2950.0, 210.0), (3950.0, 80.0)], [(2950.0, 160.0), (3950.0, 105.0)]):
            share, _, _ = agreement.compare(transistor, model, "01111", -50.0)
            self.assertAlmostEqual(share, 20.0)

    def test_sign_of_the_difference_counts(self):
        share, _, _ = agreement.compare([(2950.0, 200.0)], [(2950.0, -200.0)], "0011", -50.0)
        self.assertAlmostEqual(share, 200.0)

    def test_unpaired_window_fails(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.compare([(2950.0, 200.0)], [(3100.0, 200.0)], "0011", -50.0)

    def test_no_one_fails(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.compare([(2950.0, 10.0)], [(2950.0, 11.0)], "0000", -50.0)

    def test_held_levels_missing_fail(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.held_levels("agreement: transient done\n", r"window \d+ held (\S+) mV at (\S+) ns")

    def test_bits_from_phase_states(self):
        print("agreement: bits from the deck's phase states")
        signs = agreement.states(".param s0 = 1 s1 = -1 s2 = 1 s3 = 1 s4 = -1\n")
        self.assertEqual(signs, [1, -1, 1, 1, -1])
        self.assertEqual(agreement.sent_bits(signs), "01101")

    def test_missing_figure_fails(self):
        with self.assertRaises(agreement.AgreementError):
            agreement.figure("edge_shift_ns = -50\n", "carrier_deg")


if __name__ == "__main__":
    unittest.main()
