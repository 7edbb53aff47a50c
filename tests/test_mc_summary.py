import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import mc_summary  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "mc"


def summarise(runs, *options):
    output = Path(runs) / "summary.md"
    with contextlib.redirect_stdout(io.StringIO()):
        mc_summary.main([str(runs), str(output), *options])
    return output.read_text()


class Statistics(unittest.TestCase):
    def test_mean_and_sample_sigma(self):
        samples = {"a": {"x": 9.0}, "b": {"x": 11.0}, "c": {"x": 10.0}, "d": {"x": 10.0}}
        mean, sigma, _, _ = mc_summary.statistics(samples, "x")
        self.assertAlmostEqual(mean, 10.0)
        self.assertAlmostEqual(sigma, math.sqrt(2.0 / 3.0))

    def test_worst_in_both_orders(self):
        for values in ((9.0, 11.0), (11.0, 9.0)):
            samples = {"a": {"x": values[0]}, "b": {"x": values[1]}}
            _, _, lowest, highest = mc_summary.statistics(samples, "x")
            with self.subTest(values=values):
                self.assertEqual(lowest, (9.0, "a" if values[0] == 9.0 else "b"))
                self.assertEqual(highest, (11.0, "b" if values[1] == 11.0 else "a"))

    def test_split_is_second_minus_first(self):
        samples = {"a": {"code_first": 20.0, "code_second": 30.0}, "b": {"code_first": 30.0, "code_second": 20.0}}
        self.assertTrue(mc_summary.add_split(samples))
        self.assertEqual(samples["a"]["code_split"], 10.0)
        self.assertEqual(samples["b"]["code_split"], -10.0)

    def test_printed_split_is_kept(self):
        samples = {"a": {"code_first": 20.0, "code_second": 30.0, "code_split": 10.0}}
        self.assertFalse(mc_summary.add_split(samples))
        self.assertEqual(samples["a"]["code_split"], 10.0)

    def test_lean_is_code_less_mean_of_searches(self):
        samples = {"a": {"code": 31.0, "code_first": 26.0, "code_second": 35.0},
                   "b": {"code": 28.0, "code_first": 35.0, "code_second": 26.0}}
        mc_summary.add_lean(samples)
        self.assertEqual(samples["a"]["code_lean"], 0.5)
        self.assertEqual(samples["b"]["code_lean"], -2.5)

    # code - 24 against split^2: (0, 0), (100, 1), (400, 2), (400, 3), so
    # Sxx = 127500, Sxy = 750 and the residual sum is 5 - 750^2 / 127500 = 10/17
    # (hand-computed).
    def test_lean_slope_known_answer(self):
        points = [(0.0, 24.0), (10.0, 25.0), (-20.0, 26.0), (20.0, 27.0)]
        samples = {name: {"code_split": split, "code": code} for name, (split, code) in zip("abcd", points)}
        slope, error = mc_summary.lean_fit(samples, 24.0)
        self.assertAlmostEqual(slope, 750.0 / 127500.0, places=9)
        self.assertAlmostEqual(error, math.sqrt(10.0 / 17.0 / 2.0 / 127500.0), places=9)

    def test_lean_slope_in_both_orders(self):
        points = [(0.0, 24.0), (10.0, 25.0), (-20.0, 26.0), (20.0, 27.0)]
        for order in (points, points[::-1]):
            samples = {str(index): {"code_split": split, "code": code} for index, (split, code) in enumerate(order)}
            with self.subTest(first=order[0]):
                self.assertAlmostEqual(mc_summary.lean_fit(samples, 24.0)[0], 750.0 / 127500.0, places=9)

    def test_lean_slope_needs_different_splits(self):
        samples = {name: {"code_split": 4.0, "code": code} for name, code in zip("abc", (24.0, 25.0, 26.0))}
        with self.assertRaises(mc_summary.InputError):
            mc_summary.lean_fit(samples, 24.0)
        with self.assertRaises(mc_summary.InputError):
            mc_summary.lean_fit({"a": {"code_split": 0.0, "code": 24.0}, "b": {"code_split": 2.0, "code": 25.0}}, 24.0)

    def test_spread_on_both_sides(self):
        self.assertEqual(mc_summary.spread(10.0, 0.3, 10.0)[2], True)
        below, above, holds = mc_summary.spread(10.2, 0.3, 10.0)
        self.assertAlmostEqual(below, -0.7)
        self.assertAlmostEqual(above, 1.1)
        self.assertFalse(holds)
        below, above, holds = mc_summary.spread(9.8, 0.3, 10.0)
        self.assertAlmostEqual(below, -1.1)
        self.assertAlmostEqual(above, 0.7)
        self.assertFalse(holds)


class Summary(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        shutil.copytree(CASES / "good", self.folder, dirs_exist_ok=True)

    def test_known_figures(self):
        typical, samples = mc_summary.read_runs(self.folder)
        mc_summary.add_split(samples)
        self.assertEqual(typical["s21_mid_db"], 10.4)
        self.assertEqual(len(samples), 4)

        mean, sigma, lowest, highest = mc_summary.statistics(samples, "s21_mid_db")
        self.assertAlmostEqual(mean, 10.5)
        self.assertAlmostEqual(sigma, math.sqrt(0.32 / 3.0))
        self.assertEqual(lowest, (10.1, "tt_sample_10003"))
        self.assertEqual(highest, (10.9, "tt_sample_10002"))

        mean, sigma, lowest, highest = mc_summary.statistics(samples, "code_split")
        self.assertAlmostEqual(mean, 1.5)
        self.assertAlmostEqual(sigma, math.sqrt(91.0 / 3.0))
        self.assertEqual(lowest, (-4.0, "tt_sample_10002"))
        self.assertEqual(highest, (8.0, "tt_sample_10001"))

        mean, sigma, _, _ = mc_summary.statistics(samples, "code")
        self.assertAlmostEqual(mean, 29.5)
        self.assertAlmostEqual(sigma, math.sqrt(25.0 / 3.0))

    def test_trim_rows_only_when_every_sample_has_them(self):
        text = summarise(self.folder, "--samples", "4")
        self.assertNotIn("r_term_error_pct", text)
        values = {"tt_sample_10001": (16, -1.5), "tt_sample_10002": (17, 0.5),
                  "tt_sample_10003": (16, -0.5), "tt_sample_10004": (15, 1.5)}
        for sample, (code, error) in values.items():
            log = self.folder / "spec" / "rf" / sample / "command.log"
            log.write_text(log.read_text() + f"trim_code = {code}\nr_term_error_pct = {error:.4f}\n")
        text = summarise(self.folder, "--samples", "4")
        self.assertIn("| r_term_error_pct | 0.000 | 1.291 | -1.5 (tt_sample_10001) | 1.5 (tt_sample_10004) |", text)
        self.assertIn("| trim_code | 16.00 | 0.82 | 15 (tt_sample_10004) | 17 (tt_sample_10002) |", text)

    # Mean + 3 sigma is 1.080 dB above the tt run's 10.4 dB, and a population
    # sigma would put it at 0.949 dB, inside the limit.
    def test_verdict_against_the_tt_run(self):
        text = summarise(self.folder, "--samples", "4")
        self.assertIn("-0.880 dB and +1.080 dB from the typical 10.400 dB (tt run)", text)
        self.assertIn("does not hold", text)
        self.assertIn("| code_split | 1.50 | 5.51 | -4 (tt_sample_10002) | 8 (tt_sample_10001) |", text)
        self.assertIn("computed as code_second - code_first", text)

    # Held codes 30, 33, 26 and 29 against the nominal 28, splits 8, -4, 4
    # and -2: the line through (64, 2), (16, 5), (16, -2) and (4, 1) has a
    # slope of 30 / 2124 and a standard error of 0.0761 (hand-computed).
    def test_split_and_held_code_against_the_nominal_run(self):
        text = summarise(self.folder)
        self.assertIn("The split has a sigma of 5.51 codes.", text)
        self.assertIn("lies +1.50 codes from the nominal run's code 28 at tt.", text)
        self.assertIn("slope of 0.0141 codes a code squared (standard error 0.0761)", text)
        self.assertIn("| code_lean | 0.00 | 0.00 |", text)

    def test_odd_sum_shows_in_the_lean(self):
        log = self.folder / "spec" / "rf" / "tt_sample_10001" / "command.log"
        log.write_text(log.read_text().replace("code = 30\n", "code = 31\n").replace("code_second = 34", "code_second = 35"))
        text = summarise(self.folder)
        self.assertIn("| code_lean | 0.12 | 0.25 | 0 (tt_sample_10002) | 0.5 (tt_sample_10001) |", text)

    def test_garbled_nominal_fails(self):
        log = self.folder / "spec" / "rf" / "tt" / "command.log"
        log.write_text(log.read_text().replace("code = 28", "code = twenty-eight"))
        with self.assertRaises(SystemExit) as caught:
            summarise(self.folder, "--typical", "10.5")
        self.assertIn("is not 'name = number'", str(caught.exception))

    def test_verdict_against_a_given_typical(self):
        text = summarise(self.folder, "--typical", "10.5")
        self.assertIn("-0.980 dB and +0.980 dB from the typical 10.500 dB (given)", text)
        self.assertIn("The spread holds", text)

    def test_wrong_sample_count_fails(self):
        with self.assertRaises(SystemExit) as caught:
            summarise(self.folder, "--samples", "100")
        self.assertIn("holds 4 samples, not 100", str(caught.exception))

    def test_failed_sample_fails(self):
        shutil.copy(CASES / "failed_command.log", self.folder / "spec" / "rf" / "tt_sample_10003" / "command.log")
        with self.assertRaises(SystemExit) as caught:
            summarise(self.folder)
        self.assertIn("tt_sample_10003", str(caught.exception))
        self.assertIn("is not 'name = number'", str(caught.exception))

    def test_cut_sample_fails(self):
        shutil.copy(CASES / "cut_command.log", self.folder / "spec" / "rf" / "tt_sample_10001" / "command.log")
        with self.assertRaises(SystemExit) as caught:
            summarise(self.folder)
        self.assertIn("no s21_mid_db", str(caught.exception))

    def test_missing_log_fails(self):
        (self.folder / "spec" / "rf" / "tt_sample_10004" / "command.log").unlink()
        with self.assertRaises(SystemExit) as caught:
            summarise(self.folder)
        self.assertIn("command.log is missing", str(caught.exception))

    def test_missing_typical_fails(self):
        shutil.rmtree(self.folder / "spec" / "rf" / "tt")
        with self.assertRaises(SystemExit) as caught:
            summarise(self.folder)
        self.assertIn("give --typical", str(caught.exception))
        with self.assertRaises(SystemExit) as caught:
            summarise(self.folder, "--typical", "10.5")
        self.assertIn("needs the nominal run at tt", str(caught.exception))

    def test_missing_runs_fail(self):
        with self.assertRaises(SystemExit):
            summarise(self.folder / "nothing")

    def test_farthest_sample_and_no_fault(self):
        text = summarise(self.folder)
        self.assertIn("farthest from the typical value is tt_sample_10002, 0.500 dB away", text)
        self.assertIn("cal_fault was raised in 0 of 4 samples.", text)


class Crossing(unittest.TestCase):
    """Samples at a crossing corner, with the typical value from a separate tt run."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        good = CASES / "good" / "spec" / "rf"
        self.samples = self.folder / "samples"
        self.typical = self.folder / "typical"
        for run in sorted(good.iterdir()):
            if run.name == "tt":
                shutil.copytree(run, self.typical / "spec" / "rf" / "tt")
                shutil.copytree(run, self.samples / "spec" / "rf" / "hot")
            else:
                shutil.copytree(run, self.samples / "spec" / "rf" / run.name.replace("tt", "hot", 1))

    def raise_fault(self, name):
        log = self.samples / "spec" / "rf" / name / "command.log"
        log.write_text(log.read_text().replace("cal_fault = 0", "cal_fault = 1"))

    def test_samples_of_the_corner_against_the_tt_run(self):
        text = summarise(self.samples, "--corner", "hot", "--typical-runs", str(self.typical), "--samples", "4")
        self.assertIn("# Mismatch at hot", text)
        self.assertIn("from the typical 10.400 dB (tt run)", text)
        self.assertIn("cal_fault was raised in 0 of 4 samples.", text)

    def test_faults_are_counted_and_named(self):
        self.raise_fault("hot_sample_10003")
        self.raise_fault("hot_sample_10001")
        text = summarise(self.samples, "--corner", "hot", "--typical-runs", str(self.typical))
        self.assertIn("cal_fault was raised in 2 of 4 samples (hot_sample_10001, hot_sample_10003).", text)

    def test_held_code_against_the_corner_own_run(self):
        log = self.samples / "spec" / "rf" / "hot" / "command.log"
        log.write_text(log.read_text().replace("code = 28", "code = 27"))
        text = summarise(self.samples, "--corner", "hot", "--typical-runs", str(self.typical))
        self.assertIn("lies +2.50 codes from the nominal run's code 27 at hot.", text)

    def test_missing_nominal_run_fails(self):
        shutil.rmtree(self.samples / "spec" / "rf" / "hot")
        with self.assertRaises(SystemExit) as caught:
            summarise(self.samples, "--corner", "hot", "--typical-runs", str(self.typical))
        self.assertIn("needs the nominal run at hot", str(caught.exception))

    def test_wrong_corner_finds_no_samples(self):
        with self.assertRaises(SystemExit) as caught:
            summarise(self.samples, "--corner", "tt", "--typical-runs", str(self.typical))
        self.assertIn("holds 0 samples", str(caught.exception))

    def test_typical_folder_without_tt_fails(self):
        with self.assertRaises(SystemExit) as caught:
            summarise(self.samples, "--corner", "hot", "--typical-runs", str(self.samples))
        self.assertIn("holds no tt run", str(caught.exception))

    def test_missing_fault_figure_fails(self):
        log = self.samples / "spec" / "rf" / "hot_sample_10002" / "command.log"
        log.write_text(log.read_text().replace("cal_fault = 0\n", ""))
        with self.assertRaises(SystemExit) as caught:
            summarise(self.samples, "--corner", "hot", "--typical-runs", str(self.typical))
        self.assertIn("no cal_fault", str(caught.exception))


class Departure(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for values in ((9.2, 10.9), (10.9, 9.2)):
            samples = {"a": {"s21_mid_db": values[0]}, "b": {"s21_mid_db": values[1]}}
            departure, sample = mc_summary.worst_departure(samples, 10.0)
            with self.subTest(values=values):
                self.assertAlmostEqual(departure, 0.9)
                self.assertEqual(sample, "b" if values[1] == 10.9 else "a")


if __name__ == "__main__":
    unittest.main()
