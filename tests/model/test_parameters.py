"""Tests of the model parameter script"""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import parameters  # noqa: E402

FLAT = """* extracted
.subckt sc_array vdd vss pre_p pre_n bus_p bus_n
X0 xu8_g1a w8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""

HIERARCHICAL = """.subckt sc_array vdd vss pre_p pre_n bus_p bus_n
xu0 vdd vss pre_p pre_n bus_n bus_p vcm w0 r0 ph1 ph1e ph2 sc_unit
.ends sc_array
"""

SLICER = """* Batrel slicer
.include cmp.spice
.subckt slicer vdd vss int_p int_n
xcomp vdd vss top_p top_n cmp
.ends slicer
"""


def sweep_text(rows):
    return "".join(f" {f:.10e} {g:.10e} {f:.10e} {p:.10e}\n" for f, g, p in rows)


class Figures(unittest.TestCase):
    def test_reads_echoed_figures(self):
        values = parameters.figures("gain = 12.5\nphase = -3.75E+01\nnoise deck: note\n")
        self.assertEqual(values, {"gain": 12.5, "phase": -37.5})

    def test_leaves_out_measure_lines(self):
        self.assertEqual(parameters.figures("gain_20             =  1.219659e+01\n"), {})

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            parameters.figures("gain = 1.2.5\n")

    def test_empty_value_fails(self):
        with self.assertRaises(ValueError):
            parameters.figures("integrating_mv = \n")

    def test_not_finite_fails(self):
        with self.assertRaises(ValueError):
            parameters.figures("gain = nan\n")

    def test_repeated_fails(self):
        with self.assertRaises(ValueError):
            parameters.figures("gain = 1\ngain = 2\n")

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            parameters.figure({"gain": 1.0}, "phase")


class Worst(unittest.TestCase):
    def test_negative_first(self):
        self.assertEqual(parameters.worst([-3.0, 2.0]), -3.0)

    def test_negative_last(self):
        self.assertEqual(parameters.worst([2.0, -3.0]), -3.0)

    def test_positive_wins_over_smaller_negative(self):
        self.assertEqual(parameters.worst([-0.5, 1.0]), 1.0)
        self.assertEqual(parameters.worst([1.0, -0.5]), 1.0)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            parameters.worst([])


class Netlist(unittest.TestCase):
    def test_slicer_loses_its_include(self):
        text = parameters.slicer_subcircuit(SLICER)
        self.assertNotIn(".include", text)
        self.assertIn(".subckt slicer", text)

    def test_slicer_without_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            parameters.slicer_subcircuit("* Batrel slicer\n")

    def test_slicer_with_another_include_fails(self):
        with self.assertRaises(ValueError):
            parameters.slicer_subcircuit(SLICER.replace("cmp.spice", "other.spice"))

    def test_extracted_array_is_flat(self):
        self.assertTrue(parameters.array_is_flat(FLAT))

    def test_schematic_array_is_not_flat(self):
        self.assertFalse(parameters.array_is_flat(HIERARCHICAL))

    def test_missing_array_fails(self):
        with self.assertRaises(ValueError):
            parameters.array_is_flat(".subckt bias a b\n.ends\n")


class Assemble(unittest.TestCase):
    TEMPLATE = "Title line\nvdd vdd 0 {vdd}\nlet held = v(xarray.xu18.a_p) - v(xarray.xu5.b_n)\n"

    def test_order_and_extracted_names(self):
        deck = parameters.assemble(self.TEMPLATE, "h.spice", "c.spice", "* slicer\n", {"band": 1e9}, True)
        lines = deck.splitlines()
        self.assertEqual(lines[:5], ["Title line", ".include h.spice", ".include c.spice", "* slicer",
                                     ".param band=1000000000.0"])
        self.assertIn("v(xarray.xu18_a_p) - v(xarray.xu5_b_n)", deck)

    def test_schematic_names_stay(self):
        deck = parameters.assemble(self.TEMPLATE, "h.spice", "c.spice", "", {}, False)
        self.assertIn("v(xarray.xu18.a_p)", deck)

    def test_include_in_template_fails(self):
        with self.assertRaises(ValueError):
            parameters.assemble(self.TEMPLATE + ".include ../circuits/bias.spice\n", "h", "c", "", {}, True)

    def test_lib_in_template_fails(self):
        with self.assertRaises(ValueError):
            parameters.assemble(self.TEMPLATE + ".lib models.lib tt\n", "h", "c", "", {}, True)

    def test_missing_title_fails(self):
        with self.assertRaises(ValueError):
            parameters.assemble("", "h", "c", "", {}, True)


class Response(unittest.TestCase):
    def test_at_both_corners(self):
        gain_db, phase_deg = parameters.response(10e6, 2.0, 10e6, 10e6, 1e-9)
        self.assertAlmostEqual(gain_db, 0.0, places=9)
        self.assertAlmostEqual(phase_deg, -3.6, places=9)

    def test_passband(self):
        gain_db, phase_deg = parameters.response(1e7, 4.0, 1.0, 1e15, 0.0)
        self.assertAlmostEqual(gain_db, 20 * math.log10(4.0), places=6)
        self.assertAlmostEqual(phase_deg, 0.0, places=4)


class PreampFit(unittest.TestCase):
    def check(self, gain, highpass, pole, delay):
        low_db, low_deg = parameters.response(1e6, gain, highpass, pole, delay)
        high_db, high_deg = parameters.response(20e6, gain, highpass, pole, delay)
        found = parameters.fit_preamp(low_db, low_deg, high_db, high_deg)
        for value, expected in zip(found, (gain, highpass, pole, delay)):
            self.assertAlmostEqual(value / expected, 1.0, places=5)

    def test_known_answer(self):
        self.check(4.0, 5e6, 30e6, 2e-9)

    def test_answer_like_the_circuit(self):
        self.check(5.4, 4.6e6, 24.6e6, 1.58e-9)

    def test_negative_delay(self):
        self.check(3.0, 6e6, 40e6, -0.5e-9)

    def test_high_pass_below_pole(self):
        low_db, low_deg = parameters.response(1e6, 4.0, 5e6, 30e6, 2e-9)
        high_db, high_deg = parameters.response(20e6, 4.0, 5e6, 30e6, 2e-9)
        gain, highpass, pole, delay = parameters.fit_preamp(low_db, low_deg, high_db, high_deg)
        self.assertLess(highpass, pole)

    def test_impossible_gains_fail(self):
        with self.assertRaises(parameters.FitError):
            parameters.fit_preamp(12.0, 75.0, 1.0, -37.0)


class Sweep(unittest.TestCase):
    ANSWER = (4.0, 5e6, 30e6, 2e-9)

    def rows(self, frequencies):
        return [(f, *parameters.response(f, *self.ANSWER)) for f in frequencies]

    def test_reads_columns(self):
        sweep = parameters.read_sweep(sweep_text([(1e6, 1.0, 80.0), (2e6, 2.0, 70.0)]))
        self.assertEqual(sweep, [(1e6, 1.0, 80.0), (2e6, 2.0, 70.0)])

    def test_three_columns_fail(self):
        with self.assertRaises(ValueError):
            parameters.read_sweep(" 1e6 1.0 1e6\n")

    def test_frequencies_that_do_not_rise_fail(self):
        with self.assertRaises(ValueError):
            parameters.read_sweep(sweep_text([(2e6, 2.0, 70.0), (1e6, 1.0, 80.0)]))

    def test_unequal_frequency_columns_fail(self):
        with self.assertRaises(ValueError):
            parameters.read_sweep(" 1e6 1.0 2e6 80\n")

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            parameters.read_sweep("\n")

    def test_worst_errors_with_their_sign(self):
        rows = self.rows([1e6, 2e6, 5e6, 10e6, 20e6, 40e6, 80e6])
        frequency, gain_db, phase_deg = rows[3]
        rows[3] = (frequency, gain_db + 0.5, phase_deg - 2.0)
        frequency, gain_db, phase_deg = rows[4]
        rows[4] = (frequency, gain_db - 0.2, phase_deg + 1.0)
        gain_error, phase_error = parameters.fit_errors(rows, self.ANSWER)
        self.assertAlmostEqual(gain_error, -0.5, places=9)
        self.assertAlmostEqual(phase_error, 2.0, places=9)

    def test_points_outside_the_band_do_not_count(self):
        rows = self.rows([1e6, 2e6, 20e6, 40e6, 80e6])
        rows[0] = (1e6, rows[0][1] + 10, rows[0][2] + 10)
        rows[4] = (80e6, rows[4][1] - 10, rows[4][2] - 10)
        gain_error, phase_error = parameters.fit_errors(rows, self.ANSWER)
        self.assertAlmostEqual(gain_error, 0.0, places=9)
        self.assertAlmostEqual(phase_error, 0.0, places=9)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            parameters.fit_errors(self.rows([1e6, 20e6, 80e6]), self.ANSWER)


class ArrayFits(unittest.TestCase):
    DIFFERENCES = [20.0, -20.0, 100.0, -100.0]

    def test_share_line(self):
        buses = [-0.3 * d + 0.5 for d in self.DIFFERENCES + [0.0]]
        gain, residue = parameters.fit_share(self.DIFFERENCES + [0.0], buses)
        self.assertAlmostEqual(gain, -0.3, places=9)
        self.assertAlmostEqual(residue, 0.5, places=9)

    def test_integrator_known_answer(self):
        signs = [1, -1, 1, -1]
        steps = [0.1 * (abs(d) + 2.0 * s) - 0.5 for d, s in zip(self.DIFFERENCES, signs)]
        gain, residue, offset = parameters.fit_integrator(self.DIFFERENCES, steps, signs)
        self.assertAlmostEqual(gain, 0.1, places=9)
        self.assertAlmostEqual(residue, 2.0, places=9)
        self.assertAlmostEqual(offset, -0.5, places=9)

    def test_integrator_residue_sign(self):
        signs = [1, -1, 1, -1]
        steps = [0.1 * (abs(d) - 2.0 * s) + 0.5 for d, s in zip(self.DIFFERENCES, signs)]
        gain, residue, offset = parameters.fit_integrator(self.DIFFERENCES, steps, signs)
        self.assertAlmostEqual(residue, -2.0, places=9)
        self.assertAlmostEqual(offset, 0.5, places=9)

    def test_singular_fit_fails(self):
        with self.assertRaises(parameters.FitError):
            parameters.fit_integrator([20.0, 20.0, 20.0, 20.0], [1.0, 1.0, 1.0, 1.0], [1, 1, 1, 1])

    def test_polarity_either_way(self):
        self.assertEqual(parameters.polarities(self.DIFFERENCES, [0, 1, 0, 1]), (0, [1, -1, 1, -1]))
        self.assertEqual(parameters.polarities(self.DIFFERENCES, [1, 0, 1, 0]), (1, [1, -1, 1, -1]))

    def test_decision_against_its_difference_fails(self):
        with self.assertRaises(parameters.FitError):
            parameters.polarities(self.DIFFERENCES, [0, 0, 0, 1])
        with self.assertRaises(parameters.FitError):
            parameters.polarities(self.DIFFERENCES, [0, 0, 0, 0])

    def test_array_parameters_from_a_run(self):
        values = {}
        levels = [0.25]
        small, large = parameters.SMALL_MV, parameters.LARGE_MV
        for n, d in enumerate([small, -small, large, -large, 0.0], start=1):
            values[f"bus_mv_{n}"] = -0.27 * d - 0.2
            values[f"sign_{n}"] = 1 if d < 0 else 0
            values[f"keep_mv_{n}"] = 1.0
            values[f"compare_mv_{n}"] = 1.0 + d
            sign = 1 if d >= 0 else -1
            levels.append(levels[-1] + 0.1 * (abs(d) + 3.0 * sign) - 0.6)
        for n, level in enumerate(levels, start=1):
            values[f"integrator_mv_{n}"] = level
        found, decisions = parameters.array_parameters(values)
        self.assertAlmostEqual(found["share_gain"], -0.27, places=9)
        self.assertAlmostEqual(found["integrator_gain"], 0.1, places=9)
        self.assertAlmostEqual(found["array_residue_mv"], 3.0, places=9)
        self.assertAlmostEqual(found["integrator_offset_mv"], -0.6, places=9)
        self.assertAlmostEqual(found["integrator_reset_mv"], 0.25, places=9)
        self.assertEqual(len(decisions), 5)

    def test_array_run_with_a_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            parameters.array_parameters({"bus_mv_1": 1.0})


class Flip(unittest.TestCase):
    def test_middle_of_the_closest_pair(self):
        trials = [(0.0, 0), (64.0, 1), (32.0, 1), (16.0, 1), (8.0, 1), (4.0, 1), (2.0, 1), (1.0, 1),
                  (0.5, 0), (0.75, 0)]
        self.assertAlmostEqual(parameters.flip_point(trials), 0.875, places=9)

    def test_order_does_not_matter(self):
        trials = [(0.75, 0), (1.0, 1), (0.5, 0), (1.25, 1)]
        self.assertAlmostEqual(parameters.flip_point(trials), 0.875, places=9)
        self.assertAlmostEqual(parameters.flip_point(list(reversed(trials))), 0.875, places=9)

    def test_negative_flip_point(self):
        trials = [(-1.5, 0), (-1.25, 1), (-1.4, 1)]
        self.assertAlmostEqual(parameters.flip_point(trials), -1.45, places=9)

    def test_overlapping_decisions_fail(self):
        with self.assertRaises(parameters.FitError):
            parameters.flip_point([(1.0, 0), (0.8, 1)])

    def test_never_crossed_fails(self):
        with self.assertRaises(parameters.FitError):
            parameters.flip_point([(0.0, 1), (-64.0, 1), (-128.0, 1)])

    def test_wide_bracket_fails(self):
        with self.assertRaises(parameters.FitError):
            parameters.flip_point([(0.0, 0), (4.0, 1)])

    def test_trials_read_in_order(self):
        values = {"sign_trial_mv_1": 0.5, "sign_trial_bit_1": 0, "sign_trial_mv_2": 1.0, "sign_trial_bit_2": 1}
        self.assertEqual(parameters.trials(values, "sign", 2), [(0.5, 0), (1.0, 1)])

    def test_trial_that_is_not_a_bit_fails(self):
        with self.assertRaises(ValueError):
            parameters.trials({"sign_trial_mv_1": 0.5, "sign_trial_bit_1": 0.5}, "sign", 1)

    def test_missing_trial_fails(self):
        with self.assertRaises(ValueError):
            parameters.trials({"sign_trial_mv_1": 0.5, "sign_trial_bit_1": 0}, "sign", 2)


class Noise(unittest.TestCase):
    VALUES = {"sign_sampled_mv": 3.0, "integrating_mv": 4.0, "slicer_released_mv": 0.0,
              "slicer_comparing_mv": 3.0, "slicer_front_gain": 0.5}

    def test_sums_in_power_and_refers_the_slicer_to_its_input(self):
        found = parameters.noise_parameters(self.VALUES)
        self.assertAlmostEqual(found["sign_noise_mv"], 5.0, places=9)
        self.assertAlmostEqual(found["slicer_noise_mv"], 10.0, places=9)

    def test_no_front_gain_fails(self):
        with self.assertRaises(ValueError):
            parameters.noise_parameters(dict(self.VALUES, slicer_front_gain=0.0))

    def test_missing_figure_fails(self):
        values = dict(self.VALUES)
        del values["integrating_mv"]
        with self.assertRaises(ValueError):
            parameters.noise_parameters(values)


class Timing(unittest.TestCase):
    def test_reports_the_period_after_ready(self):
        values = {"ready_delay_ns": 112.0}
        for name, value in (("lclk_delay_ns", 22.6), ("lclk_fall_ns", 56.1), ("sample_delay_ns", 32.5),
                            ("strobe_delay_ns", 51.3)):
            values[f"{name}_1"] = value - 1.0
            values[f"{name}_2"] = value
        found = parameters.timing_parameters(values)
        self.assertEqual(found["lclk_fall_ns"], 56.1)
        self.assertEqual(found["ready_delay_ns"], 112.0)

    def test_missing_edge_fails(self):
        with self.assertRaises(ValueError):
            parameters.timing_parameters({"ready_delay_ns": 112.0})


class Running(unittest.TestCase):
    def run_text(self, text):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, ".spiceinit").write_text(parameters.SPICEINIT)
            return parameters.run_deck("check", text, Path(folder))

    def test_reads_a_deck(self):
        values = self.run_text("check\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(a)*2\n"
                               "echo \"double = $&x\"\n.endc\n.end\n")
        self.assertEqual(values, {"double": 2.0})

    def test_failed_deck_fails(self):
        with self.assertRaises(RuntimeError):
            self.run_text("check\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit 1\n.endc\n.end\n")

    def test_error_line_fails(self):
        with self.assertRaises(RuntimeError):
            self.run_text("check\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(nowhere)\n.endc\n.end\n")

    def test_missing_environment_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(KeyError):
                parameters.environment()


if __name__ == "__main__":
    unittest.main()
