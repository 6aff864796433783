import pathlib
import unittest

from analysis.centroids import (SHA_GROUPS, asymmetric_groups, read_centroids, separation,
                                worst_separation)
from analysis.waves import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMIT_UM = 0.5


class ReadCentroids(unittest.TestCase):
    def test_known_values(self):
        groups = read_centroids(CASES / "centroids_good.txt")
        self.assertEqual(set(groups), {"iv_pair", "tails", "hold_capacitors"})
        self.assertEqual(groups["tails"], (("tailiv", 2.1, -138.8), ("tailvi", 2.4, -138.8)))

    def test_garbled_number_fails(self):
        with self.assertRaises(MeasurementError):
            read_centroids(CASES / "centroids_garbled.txt")

    def test_short_line_fails(self):
        with self.assertRaises(MeasurementError):
            read_centroids(CASES / "centroids_short_line.txt")

    def test_repeated_group_fails(self):
        with self.assertRaises(MeasurementError):
            read_centroids(CASES / "centroids_twice.txt")

    def test_not_finite_fails(self):
        with self.assertRaises(MeasurementError):
            read_centroids(CASES / "centroids_nan.txt")

    def test_empty_or_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            read_centroids(CASES / "centroids_empty.txt")
        with self.assertRaises(MeasurementError):
            read_centroids(CASES / "no_such_file.txt")


class Separation(unittest.TestCase):
    def test_known_distance(self):
        # A 3-4-5 triangle: a factor of 2 or a dropped axis would show.
        self.assertAlmostEqual(separation((("p", 1.0, 2.0), ("n", 4.0, 6.0))), 5.0)
        self.assertAlmostEqual(separation((("p", 4.0, 6.0), ("n", 1.0, 2.0))), 5.0)
        self.assertAlmostEqual(separation((("p", -1.5, 0.0), ("n", 1.5, 0.0))), 3.0)

    def test_worst_in_both_orders(self):
        near = (("p", 0.0, 0.0), ("n", 0.3, 0.0))
        far = (("p", 0.0, 0.0), ("n", 0.0, -0.7))
        name, distance = worst_separation({"near": near, "far": far})
        self.assertEqual(name, "far")
        self.assertAlmostEqual(distance, 0.7)
        name, distance = worst_separation({"far": far, "near": near})
        self.assertEqual(name, "far")
        self.assertAlmostEqual(distance, 0.7)

    def test_limit_is_sharp(self):
        groups = {
            "inside": (("p", 0.0, 0.0), ("n", 0.49, 0.0)),
            "outside": (("p", 0.0, 0.0), ("n", 0.0, 0.51)),
            "far": (("p", 0.0, 0.0), ("n", 2.0, 0.0)),
        }
        self.assertEqual(asymmetric_groups(groups, LIMIT_UM), ["far", "outside"])
        self.assertEqual(asymmetric_groups(read_centroids(CASES / "centroids_good.txt"), LIMIT_UM), [])

    def test_no_groups_fails(self):
        with self.assertRaises(MeasurementError):
            worst_separation({})


class ShaLayout(unittest.TestCase):
    """The printout of the real layout, which make builds before the tests."""

    def setUp(self):
        self.groups = read_centroids(ROOT / "build" / "layout" / "centroids.txt")

    def test_every_matched_group_is_printed(self):
        self.assertEqual(set(self.groups), SHA_GROUPS)

    def test_halves_share_their_centroid(self):
        self.assertEqual(asymmetric_groups(self.groups, LIMIT_UM), [])


if __name__ == "__main__":
    unittest.main()
