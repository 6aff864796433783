import unittest

import numpy as np

from analysis.settling import settled_code, settling_periods, step_recovery
from analysis.waves import MeasurementError

PERIOD = 100e-9


class SettledCode(unittest.TestCase):
    def test_codes_within_one(self):
        self.assertEqual(settled_code([3, 90, 128, 127, 128, 128], 4), 128)

    def test_moving_codes_fail(self):
        with self.assertRaises(MeasurementError):
            settled_code([128, 126, 128, 128], 4)

    def test_too_few_codes_fail(self):
        with self.assertRaises(MeasurementError):
            settled_code([128, 128], 4)


class SettlingPeriods(unittest.TestCase):
    def setUp(self):
        self.instants = 50e-9 + PERIOD * np.arange(20)

    def test_known_answer(self):
        codes = [0] * 13 + [127, 128, 129, 128, 127, 128, 128]
        # The first right sample is at 1350 ns, 3.5 periods after 1000 ns.
        self.assertAlmostEqual(settling_periods(self.instants, codes, 1000e-9, 128, PERIOD), 3.5)

    def test_a_late_wrong_code_counts(self):
        codes = [0] * 13 + [128, 128, 131, 128, 128, 128, 128]
        self.assertAlmostEqual(settling_periods(self.instants, codes, 1000e-9, 128, PERIOD), 6.5)

    def test_code_above_and_below(self):
        low = [126] * 14 + [128] * 6
        high = [130] * 14 + [128] * 6
        self.assertEqual(settling_periods(self.instants, low, 1000e-9, 128, PERIOD),
                         settling_periods(self.instants, high, 1000e-9, 128, PERIOD))

    def test_invalid_code_counts_as_wrong(self):
        codes = [128] * 15 + [None] + [128] * 4
        self.assertAlmostEqual(settling_periods(self.instants, codes, 1000e-9, 128, PERIOD), 6.5)

    def test_right_from_the_start(self):
        self.assertAlmostEqual(settling_periods(self.instants, [128] * 20, 1000e-9, 128, PERIOD), 0.5)

    def test_never_settles_fails(self):
        with self.assertRaises(MeasurementError):
            settling_periods(self.instants, [128] * 19 + [0], 1000e-9, 128, PERIOD)

    def test_no_sample_after_start_fails(self):
        with self.assertRaises(MeasurementError):
            settling_periods(self.instants, [128] * 20, 5000e-9, 128, PERIOD)


class StepRecovery(unittest.TestCase):
    def setUp(self):
        self.inputs = [-60.0] * 3 + [60.0] * 9 + [-40.0, -30.0]

    def test_error_against_the_code_eight_periods_later(self):
        codes = [8] * 3 + [246, 247, 248, 248, 248, 248, 248, 248, 248] + [48, 68]
        self.assertEqual(step_recovery(self.inputs, codes), 2)

    def test_high_first_code(self):
        codes = [8] * 3 + [249] + [248] * 8 + [48, 68]
        self.assertEqual(step_recovery(self.inputs, codes), 1)

    def test_reference_one_period_later_is_not_used(self):
        codes = [8] * 3 + [245, 245] + [248] * 7 + [48, 68]
        self.assertEqual(step_recovery(self.inputs, codes), 3)

    def test_short_hold_fails(self):
        inputs = [-60.0] * 3 + [60.0] * 5 + [-40.0] * 6
        with self.assertRaises(MeasurementError):
            step_recovery(inputs, [8] * 3 + [248] * 5 + [48] * 6)


if __name__ == "__main__":
    unittest.main()
