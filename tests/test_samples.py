import unittest

import numpy as np

from analysis.lines import line_figures, segment_gains
from analysis.samples import (crossing_gap, errors_against_last, held_samples, last_of_each_step,
                              trip_point)
from analysis.waves import MeasurementError


class HeldSamples(unittest.TestCase):
    def test_last_sample_of_each_input(self):
        time = np.linspace(0, 10, 1001)
        source = np.floor(time / 2)
        held = 10 * time
        samples = np.array([1.0, 3.0, 5.0, 7.0, 9.0])
        inputs, outputs = held_samples(time, source, held, samples, samples + 0.5)
        self.assertEqual(list(inputs), [0, 1, 2, 3, 4])
        self.assertEqual(list(np.round(outputs, 6)), [15, 35, 55, 75, 95])

    def test_rest_at_start_keeps_its_last_sample(self):
        keep = last_of_each_step([0.0, 0.1, -0.1, 4.0, 8.1, 12.0], 4.0)
        self.assertEqual(list(keep), [False, False, True, True, True, True])

    def test_no_complete_hold_fails(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(MeasurementError):
            held_samples(time, time, time, np.array([0.5]), np.array([np.nan]))


class TripPoint(unittest.TestCase):
    def test_rising_ramp(self):
        inputs = np.arange(8.0, 25.0)
        self.assertEqual(trip_point(inputs, inputs > 17.2), (17.5, 0.0))

    def test_falling_ramp_gives_the_same_point(self):
        inputs = np.arange(24.0, 7.0, -1.0)
        self.assertEqual(trip_point(inputs, inputs > 17.2), (17.5, 0.0))

    def test_negative_threshold(self):
        inputs = np.arange(-24.0, -7.0)
        self.assertEqual(trip_point(inputs, inputs > -14.6)[0], -14.5)

    def test_chatter_is_centred_and_reported(self):
        inputs = np.arange(8.0, 25.0)
        decisions = (inputs > 12.5).astype(int)
        decisions[inputs == 10.0] = 1
        trip, band = trip_point(inputs, decisions)
        self.assertEqual(band, 2.0)
        self.assertGreaterEqual(trip, 10.5)
        self.assertLessEqual(trip, 12.5)

    def test_chatter_on_either_side_in_both_orders(self):
        inputs = np.arange(0.0, 10.0)
        early = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1])
        late = np.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1])
        self.assertEqual(trip_point(inputs, early), (3.5, 1.0))
        self.assertEqual(trip_point(inputs, late), (4.5, 1.0))

    def test_no_crossing_fails(self):
        inputs = np.arange(8.0, 25.0)
        with self.assertRaises(MeasurementError):
            trip_point(inputs, np.zeros(inputs.size))
        with self.assertRaises(MeasurementError):
            trip_point(inputs, np.ones(inputs.size))

    def test_inverted_comparator_fails(self):
        inputs = np.arange(8.0, 25.0)
        with self.assertRaises(MeasurementError):
            trip_point(inputs, inputs < 17.2)


class CrossingGap(unittest.TestCase):
    def test_coarse_and_fine_passes(self):
        inputs = np.concatenate((np.arange(8.0, 25.0, 2.0), np.arange(13.0, 17.5, 0.5)))
        trip, _ = trip_point(inputs, inputs > 15.2)
        self.assertEqual(trip, 15.25)
        self.assertEqual(crossing_gap(inputs, trip), 0.5)

    def test_coarse_pass_alone_is_wider(self):
        inputs = np.arange(8.0, 25.0, 2.0)
        self.assertEqual(crossing_gap(inputs, 15.0), 2.0)
        self.assertEqual(crossing_gap(inputs[::-1], 15.0), 2.0)

    def test_negative_side(self):
        self.assertEqual(crossing_gap([-24.0, -17.0, -16.5, -8.0], -16.75), 0.5)

    def test_one_side_missing_fails(self):
        with self.assertRaises(MeasurementError):
            crossing_gap([8.0, 10.0], 12.0)
        with self.assertRaises(MeasurementError):
            crossing_gap([], 12.0)


class Figures(unittest.TestCase):
    def test_line_figures_known(self):
        inputs = np.linspace(-64, 64, 33)
        outputs = 1.005 * inputs + 0.3
        outputs[16] += 0.2
        figures = line_figures(inputs, outputs)
        self.assertAlmostEqual(figures["gain_error_pct"], 0.5, places=6)
        self.assertAlmostEqual(figures["offset"], 0.3 + 0.2 / 33, places=6)
        self.assertAlmostEqual(figures["line_error"], 0.2 * 32 / 33, places=6)

    def test_segment_gains(self):
        inputs = np.linspace(-62, 62, 32)
        digits = np.where(inputs > 16, 1, np.where(inputs < -16, -1, 0))
        gain = np.select([digits == -1, digits == 0], [2.02, 1.99], 2.0)
        outputs = gain * inputs - 64 * digits
        gains = segment_gains(inputs, outputs, digits)
        self.assertAlmostEqual(gains[-1], 2.02)
        self.assertAlmostEqual(gains[0], 1.99)
        self.assertAlmostEqual(gains[1], 2.0)

    def test_segment_without_points_fails(self):
        with self.assertRaises(MeasurementError):
            segment_gains([1.0, 2.0, 3.0, 4.0], [2.0, 4.0, 6.0, 8.0], [0, 0, 0, 1])


class Settling(unittest.TestCase):
    def test_errors_halve_towards_the_last_value(self):
        values = -68.0 + np.array([8.0, -4.0, 2.0, -1.0, 0.0])
        self.assertEqual(list(errors_against_last(values)), [8.0, -4.0, 2.0, -1.0])

    def test_short_or_garbled_record_fails(self):
        with self.assertRaises(MeasurementError):
            errors_against_last([1.0, 2.0])
        with self.assertRaises(MeasurementError):
            errors_against_last([1.0, np.nan, 2.0])


if __name__ == "__main__":
    unittest.main()
