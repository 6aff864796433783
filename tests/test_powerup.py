import unittest

import numpy as np

from analysis.powerup import supply_reached, wake_error_pct
from analysis.waves import MeasurementError


def ramp(time, start=100e-9, stop=1100e-9, level=3.3):
    return level * np.clip((time - start) / (stop - start), 0.0, 1.0)


class SupplyReached(unittest.TestCase):
    def test_known_crossing(self):
        time = np.linspace(0, 2e-6, 2001)
        self.assertAlmostEqual(supply_reached(time, ramp(time), 3.3) / 1e-9, 1090.0, places=3)

    def test_supply_that_stays_low_fails(self):
        time = np.linspace(0, 2e-6, 2001)
        with self.assertRaises(MeasurementError):
            supply_reached(time, ramp(time, level=2.7), 3.3)


class WakeError(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 4e-6, 4001)
        self.supply = ramp(self.time)

    def current(self, tau, sign=-1.0):
        # 32 uA that approaches its value with tau from the end of the ramp
        rest = np.clip(self.time - 1100e-9, 0.0, None)
        return 32e-6 * (1 + sign * np.exp(-rest / tau))

    def test_known_exponential(self):
        # 500 ns after 1090 ns is 490 ns after the end of the ramp.
        error = wake_error_pct(self.time, self.supply, self.current(100e-9), 3.3, 500e-9, (3.9e-6, 4e-6))
        self.assertAlmostEqual(error, -100 * np.exp(-4.9), places=3)

    def test_sign_follows_the_approach(self):
        error = wake_error_pct(self.time, self.supply, self.current(200e-9, +1.0), 3.3, 500e-9, (3.9e-6, 4e-6))
        self.assertAlmostEqual(error, 100 * np.exp(-2.45), places=3)

    def test_against_settled_value_not_nominal(self):
        error = wake_error_pct(self.time, self.supply, 0.9 * self.current(100e-9), 3.3, 500e-9, (3.9e-6, 4e-6))
        self.assertAlmostEqual(error, -100 * np.exp(-4.9), places=3)

    def test_window_before_instant_fails(self):
        with self.assertRaises(MeasurementError):
            wake_error_pct(self.time, self.supply, self.current(100e-9), 3.3, 500e-9, (1.2e-6, 1.3e-6))

    def test_garbled_current_fails(self):
        current = self.current(100e-9)
        current[2000] = np.nan
        with self.assertRaises(MeasurementError):
            wake_error_pct(self.time, self.supply, current, 3.3, 500e-9, (3.9e-6, 4e-6))

    def test_short_record_fails(self):
        with self.assertRaises(MeasurementError):
            wake_error_pct(self.time[:1], self.supply[:1], self.current(100e-9)[:1], 3.3, 500e-9, (3.9e-6, 4e-6))


if __name__ == "__main__":
    unittest.main()
