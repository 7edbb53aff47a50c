import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import decision_bench  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8


def strobes(edges, rise=1e-9, width=100e-9, stop=3e-6):
    """Strobe pulses rising linearly over rise from each edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + rise, VDD), (edge + width, VDD), (edge + width + rise, 0.0)]
    points.append((stop, 0.0))
    return points


def ramp(slope, offset=0.0, stop=3e-6):
    return [(k * 1e-9, offset + slope * k * 1e-9) for k in range(int(stop / 1e-9) + 1)]


class StrobeSamples(unittest.TestCase):
    def test_samples_at_a_tenth_of_the_rise(self):
        # 10 mV/us from -5 mV; the strobe passes 0.18 V 0.1 ns into its 1 ns rise
        samples = measure.strobe_samples(ramp(1e4, -5e-3), strobes([150e-9, 350e-9]), VDD, 0.0, 3e-6)
        self.assertEqual(len(samples), 2)
        for (time, value), edge in zip(samples, (150e-9, 350e-9)):
            self.assertAlmostEqual(time, edge + 0.1e-9, delta=1e-12)
            self.assertAlmostEqual(value, -5e-3 + 1e4 * (edge + 0.1e-9), delta=1e-9)

    def test_window_leaves_out_other_strobes(self):
        samples = measure.strobe_samples(ramp(1e4), strobes([50e-9, 250e-9, 450e-9]), VDD, 100e-9, 400e-9)
        self.assertEqual([round(t * 1e9, 1) for t, _ in samples], [250.1])

    def test_no_strobe_fails(self):
        with self.assertRaises(MeasureError):
            measure.strobe_samples(ramp(1e4), [(0.0, 0.0), (3e-6, 0.0)], VDD, 0.0, 3e-6)

    def test_nan_fails(self):
        points = ramp(1e4)
        points[200] = (points[200][0], math.nan)
        with self.assertRaises(MeasureError):
            measure.strobe_samples(points, strobes([150e-9]), VDD, 0.0, 3e-6)

    def test_empty_window_fails(self):
        with self.assertRaises(MeasureError):
            measure.strobe_samples(ramp(1e4), strobes([150e-9]), VDD, 400e-9, 100e-9)


class HeldValue(unittest.TestCase):
    def test_settled_trial_gives_its_last_sample(self):
        samples = [(k * 200e-9, -2e-3 + 1e-3 * 0.25 ** k) for k in range(6)]
        self.assertAlmostEqual(measure.held_value(samples, 0.05e-3), -2e-3 + 1e-3 * 0.25 ** 5, delta=1e-12)

    def test_moving_trial_fails(self):
        samples = [(k * 200e-9, 1e-3 * 0.8 ** k) for k in range(6)]
        with self.assertRaises(MeasureError):
            measure.held_value(samples, 0.05e-3)

    def test_one_strobe_fails(self):
        with self.assertRaises(MeasureError):
            measure.held_value([(150e-9, 1e-3)], 0.05e-3)

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            measure.held_value([(150e-9, math.nan), (350e-9, math.nan)], 0.05e-3)


class DecisionErrors(unittest.TestCase):
    def test_error_is_the_decision_less_the_held_trial(self):
        errors, worst = measure.decision_errors([33.657e-3, -41.006e-3], [35.055e-3, -40.925e-3])
        self.assertAlmostEqual(errors[0], -1.398e-3, delta=1e-9)
        self.assertAlmostEqual(errors[1], -0.081e-3, delta=1e-9)
        self.assertEqual(worst, 0)

    def test_worst_in_both_orders(self):
        errors, worst = measure.decision_errors([1e-3, 5e-3, 0.0], [1.2e-3, 5.1e-3, 0.7e-3])
        self.assertEqual(worst, 2)
        self.assertAlmostEqual(errors[worst], -0.7e-3, delta=1e-12)
        errors, worst = measure.decision_errors([0.7e-3, 5e-3, 1e-3], [0.0, 5.1e-3, 1.2e-3])
        self.assertEqual(worst, 0)
        self.assertAlmostEqual(errors[worst], 0.7e-3, delta=1e-12)

    def test_unequal_counts_fail(self):
        with self.assertRaises(MeasureError):
            measure.decision_errors([1e-3, 2e-3], [1e-3])
        with self.assertRaises(MeasureError):
            measure.decision_errors([], [])

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            measure.decision_errors([1e-3, math.nan], [1e-3, 2e-3])


class Trials(unittest.TestCase):
    BITS = decision_bench.BITS
    CODES = [32, 16, 24, 28, 26, 25, 32, 16, 24, 28, 26, 25]

    def run_of(self, strobe_count=12):
        """Release at 100 ns, a trial code every 200 ns with its strobe 150 ns later, swap after the sixth."""
        stop = 3.2e-6
        release, done = 100e-9, 3.0e-6
        trial_at = [200e-9 + 200e-9 * k + (100e-9 if k >= 6 else 0.0) for k in range(12)]
        swap_at = trial_at[6] - 10e-9
        data = {"rst_n": [(0.0, 0.0), (release, 0.0), (release + 1e-9, VDD), (stop, VDD)],
                "cal_done": [(0.0, 0.0), (done, 0.0), (done + 1e-9, VDD), (stop, VDD)],
                "swap": [(0.0, 0.0), (swap_at, 0.0), (swap_at + 1e-9, VDD), (stop, VDD)],
                "strobe": strobes([t + 150e-9 for t in trial_at[:strobe_count]], stop=stop)}
        for index, name in enumerate(self.BITS):
            weight = 1 << (5 - index)
            points = [(0.0, 0.0)]
            for at, code in zip(trial_at, self.CODES):
                level = VDD * bool(code & weight)
                points += [(at, points[-1][1]), (at + 0.5e-9, level)]
            data[name] = points + [(stop, points[-1][1])]
        # V(rext) at 4 mV a code above 250 mV, vth 100 mV below at 2 codes in
        data["rext"] = [(t, 0.25 + 4e-3 * self.code_at(data, t)) for t, _ in ramp(0, stop=stop)]
        data["vth"] = [(t, 0.35) for t, _ in data["rext"]]
        return data

    def code_at(self, data, time):
        return sum((1 << (5 - i)) * (measure.value_at(data[name], time) > VDD / 2) for i, name in enumerate(self.BITS))

    def test_codes_swap_and_difference(self):
        found = decision_bench.trials(self.run_of(), VDD)
        self.assertEqual([code for code, _, _ in found], self.CODES)
        self.assertEqual([swap for _, swap, _ in found], [0] * 6 + [1] * 6)
        for code, _, value in found:
            self.assertAlmostEqual(value, 4e-3 * code - 0.1, delta=1e-9)

    def test_missing_strobe_fails(self):
        with self.assertRaises(MeasureError):
            decision_bench.trials(self.run_of(strobe_count=11), VDD)

    def test_missing_vector_fails(self):
        data = self.run_of()
        del data["vth"]
        with self.assertRaises(MeasureError):
            decision_bench.trials(data, VDD)


if __name__ == "__main__":
    unittest.main()
