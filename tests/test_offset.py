import pathlib
import tempfile
import unittest

import numpy as np

from analysis.offset import (common_slope, dac_units_at_transition, drifts, gain_error, printed_figure,
                             sample_figures, step_at_transition, transition_pairs, two_stage_reading,
                             zero_input_error)
from analysis.waves import MeasurementError


def stage(inputs, unit_a=32.0, unit_b=32.0, gain=2.0, threshold=16.0):
    """A 1.5-bit stage: digit, and residue with unit A on the n side at mid scale."""
    digits = np.where(inputs > threshold, 1, np.where(inputs < -threshold, -1, 0))
    dac = np.where(digits == 1, unit_a + unit_b, np.where(digits == -1, -unit_a - unit_b, unit_a - unit_b))
    return digits, gain * inputs - dac


def two_stages(inputs, first=None, second=None):
    d1, residue1 = stage(inputs, **(first or {}))
    d2, residue2 = stage(residue1, **(second or {}))
    return d1, d2, residue1, residue2


class Reading(unittest.TestCase):
    def test_known_reading(self):
        self.assertEqual(list(two_stage_reading([1, 0, -1], [-1, 1, 0], [8.0, -4.0, 0.0])), [18.0, 15.0, -32.0])

    def test_ideal_stages_read_the_input(self):
        inputs = np.linspace(-60, 60, 31)
        d1, d2, _, residue2 = two_stages(inputs)
        np.testing.assert_allclose(two_stage_reading(d1, d2, residue2), inputs, atol=1e-12)

    def test_digit_out_of_range_fails(self):
        with self.assertRaises(MeasurementError):
            two_stage_reading([2], [0], [0.0])

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            two_stage_reading([0, 1], [0], [0.0, 1.0])
        with self.assertRaises(MeasurementError):
            two_stage_reading([0], [0], [np.nan])


class ZeroInput(unittest.TestCase):
    def test_mean_at_zero_only(self):
        inputs = np.array([0.0, 0.1, 10.0, -10.0])
        readings = np.array([1.5, 1.7, 30.0, -30.0])
        self.assertAlmostEqual(zero_input_error(inputs, readings), 1.55)

    def test_against_a_reference(self):
        inputs = np.array([0.0, 0.0, 20.0])
        readings = np.array([-0.5, -0.7, 21.0])
        references = np.array([0.25, 0.25, 19.0])
        self.assertAlmostEqual(zero_input_error(inputs, readings, references), -0.85)

    def test_no_zero_sample_fails(self):
        with self.assertRaises(MeasurementError):
            zero_input_error([6.0, 10.0], [6.0, 10.0])


class Slope(unittest.TestCase):
    def test_slope_ignores_segment_offsets(self):
        inputs = np.array([-3.0, -2.0, -1.0, 1.0, 2.0, 3.0])
        segments = np.array([0, 0, 0, 1, 1, 1])
        errors = 0.01 * inputs + np.where(segments == 1, 5.0, -2.0)
        self.assertAlmostEqual(common_slope(inputs, errors, segments), 0.01)

    def test_single_points_add_nothing(self):
        inputs = np.array([0.0, 1.0, 5.0])
        errors = np.array([0.0, -0.02, 100.0])
        self.assertAlmostEqual(common_slope(inputs, errors, [0, 0, 1]), -0.02)

    def test_no_pair_fails(self):
        with self.assertRaises(MeasurementError):
            common_slope([0.0, 1.0], [0.0, 1.0], [0, 1])


class Steps(unittest.TestCase):
    inputs = np.concatenate((np.arange(-26.0, -5.0, 4.0), np.arange(6.0, 27.0, 4.0)))

    def steps(self, inputs, first=None, second=None):
        d1, d2, residue1, residue2 = two_stages(inputs, first, second)
        error = two_stage_reading(d1, d2, residue2) - inputs
        slope = common_slope(inputs, error, 3 * d1 + d2)
        return step_at_transition(inputs, error, d1, 0, slope), step_at_transition(inputs, error, d1, -1, slope)

    def test_ideal_stages_have_no_step(self):
        hi, lo = self.steps(self.inputs)
        self.assertAlmostEqual(hi, 0.0)
        self.assertAlmostEqual(lo, 0.0)

    def test_large_unit_b_lowers_the_upper_step(self):
        # Unit B moves sides at +16 uA, so 0.3 uA too much there reads 0.3 uA low.
        hi, lo = self.steps(self.inputs, first={"unit_b": 32.3})
        self.assertAlmostEqual(hi, -0.3)
        self.assertAlmostEqual(lo, 0.0)

    def test_small_unit_a_raises_the_lower_step(self):
        hi, lo = self.steps(self.inputs, first={"unit_a": 31.8})
        self.assertAlmostEqual(hi, 0.0)
        self.assertAlmostEqual(lo, 0.2)

    def test_common_unit_error_is_no_step(self):
        units = {"unit_a": 32.2, "unit_b": 32.2}
        hi, lo = self.steps(self.inputs, first=units, second=units)
        self.assertAlmostEqual(hi, 0.0)
        self.assertAlmostEqual(lo, 0.0)

    def test_gain_error_is_no_step(self):
        hi, lo = self.steps(self.inputs, first={"gain": 2.004, "unit_b": 32.1})
        self.assertAlmostEqual(hi, -0.1)
        self.assertAlmostEqual(lo, 0.0)

    def test_stage_2_gain_error_is_a_step_at_both_transitions(self):
        hi, lo = self.steps(self.inputs, second={"gain": 2.006})
        self.assertAlmostEqual(hi, -0.096)
        self.assertAlmostEqual(lo, -0.096)

    def test_input_order_does_not_matter(self):
        order = np.random.default_rng(3).permutation(self.inputs.size)
        self.assertEqual(self.steps(self.inputs[order], first={"unit_b": 32.3}),
                         self.steps(self.inputs, first={"unit_b": 32.3}))

    def test_chatter_is_averaged_with_signs(self):
        inputs = np.array([10.0, 12.0, 14.0, 16.0, 18.0])
        digits = np.array([0, 0, 1, 0, 1])
        errors = np.where(digits == 1, -0.4, 0.0)
        self.assertAlmostEqual(step_at_transition(inputs, errors, digits, 0, 0.0), -0.4)

    def test_no_transition_fails(self):
        inputs = np.arange(6.0, 15.0, 4.0)
        with self.assertRaises(MeasurementError):
            step_at_transition(inputs, np.zeros(3), np.zeros(3), 0, 0.0)


class Units(unittest.TestCase):
    inputs = Steps.inputs

    def units(self, inputs, first=None, second=None):
        d1, d2, residue1, residue2 = two_stages(inputs, first, second)
        return (dac_units_at_transition(inputs, residue1, residue2, d1, d2, 0),
                dac_units_at_transition(inputs, residue1, residue2, d1, d2, -1))

    def test_each_stage_moving_unit(self):
        hi, lo = self.units(self.inputs, first={"unit_a": 31.8, "unit_b": 32.3, "gain": 1.997},
                            second={"unit_a": 32.1, "unit_b": 32.5})
        self.assertAlmostEqual(hi[0], 32.3)
        self.assertAlmostEqual(lo[0], 31.8)
        self.assertAlmostEqual(hi[1], 32.3)
        self.assertAlmostEqual(lo[1], 32.3)

    def test_stage_2_gain_error_leaves_the_units(self):
        hi, _ = self.units(self.inputs, first={"unit_b": 32.1}, second={"gain": 2.006})
        self.assertAlmostEqual(hi[0], 32.1)
        self.assertAlmostEqual(hi[1], 32.0)

    def test_input_order_does_not_matter(self):
        order = np.random.default_rng(5).permutation(self.inputs.size)
        first = {"unit_a": 31.8, "unit_b": 32.3}
        for shuffled, plain in zip(self.units(self.inputs[order], first), self.units(self.inputs, first)):
            self.assertAlmostEqual(shuffled[0], plain[0])
            self.assertAlmostEqual(shuffled[1], plain[1])

    def test_pairs_are_neighbours_in_input_order(self):
        self.assertEqual(transition_pairs([18.0, 6.0, 14.0, 10.0], [1, 0, 0, 0], 0), [(2, 0)])

    def test_stage_2_without_a_change_fails(self):
        inputs = np.array([10.0, 14.0, 18.0, 22.0])
        d1 = np.array([0, 0, 1, 1])
        residue1 = np.array([20.0, 28.0, -28.0, -20.0])
        with self.assertRaises(MeasurementError):
            dac_units_at_transition(inputs, residue1, residue1, d1, np.zeros(4), 0)


class GainError(unittest.TestCase):
    inputs = Steps.inputs

    def test_known_gain_errors_of_both_signs(self):
        for gain, expected in ((2.006, 0.003), (1.99, -0.005)):
            d1, residue = stage(self.inputs, unit_a=31.7, unit_b=32.4, gain=gain)
            self.assertAlmostEqual(gain_error(self.inputs, residue, d1), expected)

    def test_stage_2_gain_error_from_stage_1_residues(self):
        d1, d2, residue1, residue2 = two_stages(self.inputs, first={"gain": 1.996}, second={"gain": 2.006})
        self.assertAlmostEqual(gain_error(residue1, residue2, d2), 0.003)
        self.assertAlmostEqual(gain_error(self.inputs, residue1, d1), -0.002)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasurementError):
            gain_error([1.0, 2.0], [2.0], [0, 0])
        with self.assertRaises(MeasurementError):
            gain_error([1.0, 2.0], [2.0, np.nan], [0, 0])


class Drift(unittest.TestCase):
    text = "offset_ua = -1.25\nsha_offset_ua = 0.5\ndac_step_ua = 0.03\n"

    def test_reads_the_named_figure(self):
        self.assertEqual(printed_figure(self.text, "offset_ua"), -1.25)
        self.assertEqual(printed_figure(self.text, "sha_offset_ua"), 0.5)

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(MeasurementError):
            printed_figure(self.text, "stage_offset_ua")
        with self.assertRaises(MeasurementError):
            printed_figure("offset_ua = 1.0\noffset_ua = 2.0\n", "offset_ua")
        with self.assertRaises(MeasurementError):
            printed_figure("offset_ua = nan\n", "offset_ua")
        with self.assertRaises(MeasurementError):
            printed_figure("offset_ua = 1.0uA\n", "offset_ua")

    def test_drift_is_other_minus_reference(self):
        self.assertEqual(drifts({1: 1.0, 2: -0.5}, {2: -0.25, 1: 0.5}), {1: -0.5, 2: 0.25})

    def test_figures_by_sample_number(self):
        with tempfile.TemporaryDirectory() as run:
            for number, value in ((2, -0.5), (10, 1.25)):
                folder = pathlib.Path(run, "spec", "offset", f"tt_temp_85_sample_{number}")
                folder.mkdir(parents=True)
                (folder / "post.log").write_text(f"offset_ua = {value}\ndac_step_ua = 0.01\n")
            self.assertEqual(sample_figures(run, "offset", "offset_ua"), {2: -0.5, 10: 1.25})

    def test_run_without_samples_fails(self):
        with tempfile.TemporaryDirectory() as run:
            pathlib.Path(run, "spec", "offset", "tt").mkdir(parents=True)
            with self.assertRaises(MeasurementError):
                sample_figures(run, "offset", "offset_ua")

    def test_unmatched_samples_fail(self):
        with self.assertRaises(MeasurementError):
            drifts({1: 1.0, 2: 2.0}, {1: 1.0})
        with self.assertRaises(MeasurementError):
            drifts({}, {})


if __name__ == "__main__":
    unittest.main()
