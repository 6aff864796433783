import unittest

import numpy as np

from analysis.clocks import delays, non_overlap, shortest_on
from analysis.waves import MeasurementError

SUPPLY = 3.3
EDGE = 0.2e-9


def pulse(time, start, stop, period):
    """A phase high from start to stop in every period, with straight 0.2 ns edges centred on them."""
    phase = np.mod(time, period)
    rise = np.clip((phase - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((phase - stop) / EDGE + 0.5, 0, 1)
    return SUPPLY * (rise - fall)


def phases(first_gap, second_gap, period=100e-9, periods=3):
    """p1 high for half a period less the gaps, p2 high after p1 by first_gap."""
    time = np.arange(0, periods * period, 0.01e-9)
    p1_stop = period / 2 - first_gap
    p1 = pulse(time, 0.0 + second_gap / 2, p1_stop, period)
    p2 = pulse(time, p1_stop + first_gap, period - second_gap / 2, period)
    return time, p1, SUPPLY - p1, p2, SUPPLY - p2


class NonOverlap(unittest.TestCase):
    def test_known_gap(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 4e-9)
        self.assertAlmostEqual(non_overlap(time, p1, p1b, p2, p2b, SUPPLY), 2e-9, delta=5e-12)

    def test_shorter_gap_in_either_direction(self):
        time, p1, p1b, p2, p2b = phases(3e-9, 1.5e-9)
        self.assertAlmostEqual(non_overlap(time, p1, p1b, p2, p2b, SUPPLY), 1.5e-9, delta=5e-12)
        time, p1, p1b, p2, p2b = phases(1.5e-9, 3e-9)
        self.assertAlmostEqual(non_overlap(time, p1, p1b, p2, p2b, SUPPLY), 1.5e-9, delta=5e-12)

    def test_late_complement_shortens_the_gap(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 4e-9)
        late = SUPPLY - np.interp(time - 0.5e-9, time, p1)
        self.assertAlmostEqual(non_overlap(time, p1, late, p2, p2b, SUPPLY), 1.5e-9, delta=5e-12)

    def test_overlap_is_negative(self):
        time, p1, p1b, p2, p2b = phases(-1e-9, 2e-9)
        self.assertAlmostEqual(non_overlap(time, p1, p1b, p2, p2b, SUPPLY), -1e-9, delta=5e-12)

    def test_complement_wired_to_the_phase_fails(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 2e-9)
        with self.assertRaises(MeasurementError):
            non_overlap(time, p1, p1, p2, p2b, SUPPLY)

    def test_no_hand_over_back_fails(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 2e-9, periods=1)
        keep = time < 60e-9
        with self.assertRaises(MeasurementError):
            non_overlap(time[keep], p1[keep], p1b[keep], p2[keep], p2b[keep], SUPPLY)


class ShortestOn(unittest.TestCase):
    def test_known_width(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 4e-9)
        # p1 is high from 2 to 48 ns of each period and p2 from 50 to 98 ns
        self.assertAlmostEqual(shortest_on(time, p1, p1b, SUPPLY), 46e-9, delta=5e-12)
        self.assertAlmostEqual(shortest_on(time, p2, p2b, SUPPLY), 48e-9, delta=5e-12)

    def test_late_complement_shortens_it(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 4e-9)
        late = SUPPLY - np.interp(time - 1e-9, time, p1)
        self.assertAlmostEqual(shortest_on(time, p1, late, SUPPLY), 45e-9, delta=5e-12)

    def test_chopped_phase_in_either_pulse(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 4e-9)
        # A 3 ns gap at 110 ns leaves 102 to 110 ns, one at 240 ns leaves 243 to 248 ns.
        for start, shortest in ((110e-9, 8e-9), (240e-9, 5e-9)):
            chopped = np.where((time > start) & (time < start + 3e-9), 0.0, p1)
            self.assertAlmostEqual(shortest_on(time, chopped, SUPPLY - chopped, SUPPLY), shortest, delta=5e-12)

    def test_phase_never_on_fails(self):
        time, p1, p1b, p2, p2b = phases(2e-9, 4e-9)
        with self.assertRaises(MeasurementError):
            shortest_on(time, np.zeros_like(time), p1b, SUPPLY)


class Delays(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 300e-9, 0.01e-9)
        self.source = pulse(self.time, 10e-9, 60e-9, 100e-9)

    def shifted(self, rise, fall, supply=1.2):
        high = pulse(self.time, 10e-9 + rise, 60e-9 + fall, 100e-9)
        return supply * high / SUPPLY

    def test_known_delays(self):
        rise, fall = delays(self.time, self.source, self.shifted(1.5e-9, 2.5e-9), SUPPLY, 1.2)
        self.assertTrue(np.allclose(rise, 1.5e-9, atol=5e-12))
        self.assertTrue(np.allclose(fall, 2.5e-9, atol=5e-12))

    def test_unequal_delays_in_both_orders(self):
        rise, fall = delays(self.time, self.source, self.shifted(3e-9, 1e-9), SUPPLY, 1.2)
        self.assertAlmostEqual(max(rise.max(), fall.max()), 3e-9, delta=5e-12)
        rise, fall = delays(self.time, self.source, self.shifted(1e-9, 3e-9), SUPPLY, 1.2)
        self.assertAlmostEqual(max(rise.max(), fall.max()), 3e-9, delta=5e-12)

    def test_inverted_output_fails(self):
        inverted = 1.2 - self.shifted(1e-9, 1e-9)
        with self.assertRaises(MeasurementError):
            delays(self.time, self.source, inverted, SUPPLY, 1.2)

    def test_stuck_output_fails(self):
        with self.assertRaises(MeasurementError):
            delays(self.time, self.source, np.zeros_like(self.time), SUPPLY, 1.2)

    def test_output_at_the_wrong_level_fails(self):
        with self.assertRaises(MeasurementError):
            delays(self.time, self.source, self.shifted(1e-9, 1e-9, supply=0.5), SUPPLY, 1.2)


if __name__ == "__main__":
    unittest.main()
