import contextlib
import io
import math
import pathlib
import tempfile
import unittest

from analysis.records import column, printed_values, sample_records, spread, temperature_drifts
from analysis.waves import MeasurementError
from benches import mismatch


def write_sample(run, bench, name, files):
    folder = pathlib.Path(run, "spec", bench, name)
    folder.mkdir(parents=True)
    for file, text in files.items():
        (folder / file).write_text(text)


class PrintedValues(unittest.TestCase):
    def test_every_value_in_order(self):
        text = "gain = 1.998\nother = 5\ngain = 2.001\ngain = -2\n"
        self.assertEqual(printed_values(text, "gain"), [1.998, 2.001, -2.0])

    def test_absent_figure_gives_no_values(self):
        self.assertEqual(printed_values("offset_ua = 1\n", "gain"), [])

    def test_garbled_value_fails(self):
        for text in ("gain = abc\n", "gain = nan\n", "gain = 1.0uA\n", "gain = inf\n"):
            with self.assertRaises(MeasurementError):
                printed_values(text, "gain")


class SampleRecords(unittest.TestCase):
    def test_finished_stopped_and_missing_samples(self):
        with tempfile.TemporaryDirectory() as run:
            write_sample(run, "residue", "tt_sample_1", {"run.log": "done\n", "post.log": "gain = 1.99\ngain = 2.01\n"})
            write_sample(run, "residue", "tt_sample_2", {"run.log": "doAnalyses: TRAN:  Timestep too small\n"})
            write_sample(run, "residue", "tt_sample_3", {"run.log": "done\n", "post.log": "points = 3\n"})
            records = sample_records(run, "residue", 4, ["gain"])
        self.assertEqual(records[1], {"gain": [1.99, 2.01]})
        self.assertIn("Timestep too small", records[2])
        self.assertEqual(records[3], "figure not printed")
        self.assertEqual(records[4], "not started")
        self.assertEqual(column(records, "gain", 1), {1: 2.01})

    def test_samples_keep_their_numbers(self):
        with tempfile.TemporaryDirectory() as run:
            write_sample(run, "offset", "tt_temp_85_sample_10", {"post.log": "offset_ua = -0.5\n"})
            write_sample(run, "offset", "tt_temp_85_sample_2", {"post.log": "offset_ua = 1.5\n"})
            records = sample_records(run, "offset", 10, ["offset_ua"])
        self.assertEqual(column(records, "offset_ua"), {2: 1.5, 10: -0.5})

    def test_missing_run_or_samples_fail(self):
        with tempfile.TemporaryDirectory() as run:
            with self.assertRaises(MeasurementError):
                sample_records(run, "static", 5, ["inl_lsb"])
            pathlib.Path(run, "spec", "static", "tt").mkdir(parents=True)
            with self.assertRaises(MeasurementError):
                sample_records(run, "static", 5, ["inl_lsb"])

    def test_garbled_figure_or_extra_sample_fails(self):
        with tempfile.TemporaryDirectory() as run:
            write_sample(run, "static", "tt_sample_1", {"post.log": "inl_lsb = 0.4 LSB\n"})
            with self.assertRaises(MeasurementError):
                sample_records(run, "static", 1, ["inl_lsb"])
        with tempfile.TemporaryDirectory() as run:
            write_sample(run, "static", "tt_sample_6", {"post.log": "inl_lsb = 0.4\n"})
            with self.assertRaises(MeasurementError):
                sample_records(run, "static", 5, ["inl_lsb"])

    def test_short_figure_list_fails(self):
        with self.assertRaises(MeasurementError):
            column({1: {"gain": [2.0]}}, "gain", 2)


class Spread(unittest.TestCase):
    def test_known_answer(self):
        figures = spread([1.0, 3.0])
        self.assertAlmostEqual(figures["mean"], 2.0)
        self.assertAlmostEqual(figures["sigma"], math.sqrt(2))
        self.assertEqual(figures["count"], 2)

    def test_worst_is_farthest_from_ideal_in_either_order(self):
        self.assertEqual(spread([1.0, -3.0, 2.0], 0.0)["worst"], -3.0)
        self.assertEqual(spread([2.0, -3.0, 1.0], 0.0)["worst"], -3.0)
        self.assertEqual(spread([1.995, 2.003], 2.0)["worst"], 1.995)
        self.assertEqual(spread([2.003, 1.995], 2.0)["worst"], 1.995)

    def test_worst_without_ideal_is_farthest_from_mean(self):
        self.assertEqual(spread([0.0, 0.0, 3.0])["worst"], 3.0)
        self.assertEqual(spread([3.0, 0.0, 0.0])["worst"], 3.0)

    def test_one_value_fails(self):
        with self.assertRaises(MeasurementError):
            spread([1.0])


class MismatchScript(unittest.TestCase):
    def test_residue_record(self):
        with tempfile.TemporaryDirectory() as run:
            write_sample(run, "residue", "tt_sample_1", {"post.log": "gain = 1.99\ngain = 2.0\ngain = 2.01\n"})
            write_sample(run, "residue", "tt_sample_2", {"post.log": "gain = 1.97\ngain = 2.0\ngain = 2.03\n"})
            write_sample(run, "residue", "tt_sample_3", {"run.log": "Error: no such vector\n"})
            output = io.StringIO()
            with contextlib.redirect_stdout(output), self.assertRaises(SystemExit) as stop:
                mismatch.main("residue", run, 3)
        self.assertEqual(str(stop.exception), "1 of 3 samples gave no figure")
        text = output.getvalue()
        self.assertIn("| 3 | no figure: run.log: Error: no such vector |", text)
        self.assertEqual(printed_values(text, "samples_without_figure"), [1.0])
        self.assertAlmostEqual(printed_values(text, "gain_low_mean")[0], 1.98)
        self.assertAlmostEqual(printed_values(text, "gain_low_sigma")[0], 0.0141421, places=6)
        self.assertAlmostEqual(printed_values(text, "gain_high_worst")[0], 2.03)
        self.assertAlmostEqual(printed_values(text, "gain_middle_sigma")[0], 0.0)


class TemperatureDrifts(unittest.TestCase):
    def test_known_answer_with_signs(self):
        drifts, incomplete = temperature_drifts({1: 1.0, 2: -0.5, 3: 0.0}, {1: 0.5, 2: -0.5}, {2: 0.25, 1: 2.0})
        self.assertEqual(drifts[1], {"cold": -0.5, "hot": 1.0, "span": 1.5})
        self.assertEqual(drifts[2], {"cold": 0.0, "hot": 0.75, "span": 0.75})
        self.assertEqual(incomplete, [3])

    def test_span_holds_a_middle_extreme(self):
        drifts, _ = temperature_drifts({1: -1.0}, {1: 0.5}, {1: 0.0})
        self.assertEqual(drifts[1]["span"], 1.5)

    def test_no_common_sample_fails(self):
        with self.assertRaises(MeasurementError):
            temperature_drifts({1: 1.0}, {2: 1.0}, {1: 1.0})


class DriftScript(unittest.TestCase):
    def test_drift_record(self):
        with tempfile.TemporaryDirectory() as root:
            runs = [pathlib.Path(root, name) for name in ("nominal", "cold", "hot")]
            offsets = {"nominal": (1.0, -0.5, 0.2), "cold": (0.5, None, 0.1), "hot": (2.0, 0.25, 0.0)}
            for run, name in zip(runs, offsets):
                for sample, value in enumerate(offsets[name], start=1):
                    files = ({"run.log": "Error: timestep too small\n"} if value is None
                             else {"post.log": f"offset_ua = {value}\n"})
                    write_sample(run, "offset", f"tt_sample_{sample}", files)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                mismatch.drift(*runs, 3)
        text = output.getvalue()
        self.assertIn("| 2 | no figure: cold: run.log: Error: timestep too small |", text)
        self.assertEqual(printed_values(text, "samples_with_drift"), [2.0])
        self.assertEqual(printed_values(text, "span_worst_sample"), [1.0])
        self.assertAlmostEqual(printed_values(text, "span_worst_ua")[0], 1.5)
        self.assertAlmostEqual(printed_values(text, "span_worst_lsb")[0], 3.0)
        self.assertAlmostEqual(printed_values(text, "drift_cold_worst_ua")[0], -0.5)
        self.assertAlmostEqual(printed_values(text, "drift_hot_mean_ua")[0], 0.4)


if __name__ == "__main__":
    unittest.main()
