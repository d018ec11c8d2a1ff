"""Known-answer tests of the bench measurements."""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import size_integrators  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 200e-9


def held_record(samples, start, path, fine=20):
    """A current that holds each sample over the clock before its instant and
    reads the negated sample in the other half, so a wrong phase is caught."""
    times, values = [], []
    for n, s in enumerate(samples):
        instant = start + n * PERIOD
        for j in range(1, fine + 1):
            times.append(instant - PERIOD / 2 + j * PERIOD / 2 / fine)
            values.append(s)
        for j in range(fine + 1):
            times.append(instant + 1e-12 + j * (PERIOD / 2 - 2e-12) / fine)
            values.append(-s)
    with open(path, "w") as out:
        for t, v in zip(times, values):
            out.write(f"{t:.12e} {v:.12e}\n")


def tone(count, cycles, amplitude, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


class ToneTest(unittest.TestCase):
    def test_amplitude_and_thd(self):
        samples = tone(50, 1, 5e-6) + tone(50, 2, 5e-8) + tone(50, 3, 2e-8)
        self.assertAlmostEqual(measure.tone_bins(samples, [1])[0], 5e-6, delta=1e-12)
        expected = 10 * math.log10((5e-8 ** 2 + 2e-8 ** 2) / 5e-6 ** 2)
        self.assertAlmostEqual(measure.thd_dbc(samples, 1), expected, places=3)

    def test_gain_error_from_file(self):
        # 4 uA rms in, output at the design gain plus 1 dB
        design = measure.design_gain("ladder_gain_100k_db", os.path.join(ROOT, "benches", "ladder_design.inc"))
        amplitude = 4e-6 * math.sqrt(2) * 10 ** ((design + 1.0) / 20)
        with tempfile.TemporaryDirectory() as folder:
            held_record(tone(50, 1, amplitude), 15e-6, os.path.join(folder, "tone.dat"))
            out = io.StringIO()
            with redirect_stdout(out):
                code = measure.main(["tone", "--dir", folder, "--data", "tone.dat", "--start", "15e-6",
                                     "--input-rms", "4e-6",
                                     "--design", "ladder_gain_100k_db"])
        self.assertEqual(code, 0)
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(figures["gain_error_db"]), 1.0, places=3)

    def test_wrong_phase_is_seen(self):
        samples = tone(50, 1, 5e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tone.dat")
            held_record(samples, 15e-6, path)
            time, value = measure.read_wrdata(path)
        right = measure.sample(time, value, 15e-6, PERIOD, 50)
        wrong = measure.sample(time, value, 15e-6 + PERIOD / 4, PERIOD, 50)
        np.testing.assert_allclose(right, samples, atol=1e-12)
        self.assertGreater(np.max(np.abs(wrong - samples)), 5e-6)

    def test_rejection_sign_both_orders(self):
        for low, high, expected in ((1e-6, 1e-9, 60.0), (1e-9, 1e-6, -60.0)):
            samples = tone(50, 1, low * math.sqrt(2)) + tone(50, 10, high * math.sqrt(2))
            with tempfile.TemporaryDirectory() as folder:
                held_record(samples, 10e-6, os.path.join(folder, "two.dat"))
                out = io.StringIO()
                with redirect_stdout(out):
                    code = measure.main(["two_tone", "--dir", folder, "--data", "two.dat", "--start", "10e-6",
                                         "--input-rms", "1e-6", "--input-rms-high", "1e-6"])
            self.assertEqual(code, 0)
            self.assertAlmostEqual(float(out.getvalue().split(" = ")[1]), expected, places=2)


class SettleTest(unittest.TestCase):
    def test_exponential_both_directions(self):
        tau = 5e-9
        time = np.linspace(0, 200e-9, 40001)
        for sign in (1, -1):
            value = np.where(time < 20e-9, 0.0, sign * 2e-6 * (1 - np.exp(-(time - 20e-9) / tau)))
            settle = measure.settle_time(time, value, 20e-9, initial=0.0)
            self.assertAlmostEqual(settle, tau * math.log(1000), delta=0.02e-9)

    def test_ringing_takes_the_last_excursion(self):
        time = np.linspace(0, 300e-9, 30001)
        value = np.where(time < 10e-9, 0.0, 1.0 - np.exp(-(time - 10e-9) / 20e-9) * np.cos(2 * np.pi * (time - 10e-9) / 40e-9))
        settle = measure.settle_time(time, value, 10e-9, initial=0.0)
        envelope = 20e-9 * math.log(1000)
        self.assertLess(settle, envelope + 1e-12)
        self.assertGreater(settle, envelope - 20e-9)

    def test_unsettled_record_fails(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, np.zeros(11), 5e-9)


class TripTest(unittest.TestCase):
    def test_known_threshold(self):
        level = np.arange(-200, 201, 10) * 1e-9
        self.assertAlmostEqual(measure.trip_point(level, (level > 42e-9).astype(int)), 45e-9, delta=1e-15)
        self.assertAlmostEqual(measure.trip_point(level, (level > -42e-9).astype(int)), -45e-9, delta=1e-15)

    def test_missing_transition_fails(self):
        level = np.arange(5) * 1.0
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(level, np.zeros(5, dtype=int))
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(level[::-1], np.array([0, 0, 1, 1, 1]))
        with self.assertRaises(measure.MeasureError):
            measure.trip_point(level, np.array([0, 0, 2, 1, 1]))


def indexed_record(values, path):
    with open(path, "w") as out:
        for n, v in enumerate(values):
            out.write(f"{n} {v:.12e}\n")


class BiasTest(unittest.TestCase):
    def test_known_deviation_and_sign(self):
        design = [26e-6] * 4 + [17e-6] * 4
        currents = [26e-6] * 4 + [17e-6] * 3 + [18.7e-6]
        self.assertAlmostEqual(measure.bias_error_pct(currents, design)[0], 10.0, places=6)
        currents[-1] = 8.5e-6
        self.assertAlmostEqual(measure.bias_error_pct(currents, design)[0], -50.0, places=6)

    def test_worst_in_both_orders(self):
        design = [26e-6, 33e-6]
        for currents, expected, where in (([28.6e-6, 34.65e-6], 10.0, 0), ([27.3e-6, 29.7e-6], -10.0, 1)):
            error, worst = measure.bias_error_pct(currents, design)
            self.assertAlmostEqual(error, expected, places=6)
            self.assertEqual(worst, where)
            error, worst = measure.bias_error_pct(currents[::-1], design[::-1])
            self.assertAlmostEqual(error, expected, places=6)
            self.assertEqual(worst, 1 - where)

    def test_pmos_currents_read_negative(self):
        self.assertAlmostEqual(measure.bias_error_pct([-13e-6], [26e-6])[0], -50.0, places=6)

    def test_from_file_and_worst_cell(self):
        # the design biases come from the sizing table, and one device of si_int4 is 10 % high
        bias = [size_integrators.BIAS[n] * 1e-6 for n in range(1, 6)]
        currents = [bias[0]] * 4 + [bias[1]] * 4 + [bias[2]] * 4 + [bias[3]] * 3 + [bias[3] * 1.1] + [bias[4]] * 4
        with tempfile.TemporaryDirectory() as folder:
            indexed_record(currents, os.path.join(folder, "bias.dat"))
            out = io.StringIO()
            with redirect_stdout(out):
                code = measure.main(["bias", "--dir", folder, "--data", "bias.dat"])
        self.assertEqual(code, 0)
        figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
        self.assertAlmostEqual(float(figures["bias_error_pct"]), 10.0, places=2)
        self.assertEqual(figures["bias_worst_cell"], "4")

    def test_short_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            indexed_record([26e-6] * 19, os.path.join(folder, "short.dat"))
            with redirect_stdout(io.StringIO()):
                self.assertEqual(measure.main(["bias", "--dir", folder, "--data", "short.dat"]), 1)
                self.assertEqual(measure.main(["bias", "--dir", CASES, "--data", "garbled_wrdata.dat"]), 1)
                self.assertEqual(measure.main(["bias", "--dir", folder, "--data", "no_such_file.dat"]), 1)
        with self.assertRaises(measure.MeasureError):
            measure.bias_error_pct([26e-6], [0.0])


def clocked_output(changes, period=200e-9, step=0.25e-9):
    """A held output that moves to a new level at the given instant of each clock:
    changes lists (settle_ns, move_ns) for each clock."""
    time = np.arange(0.0, period * len(changes), step)
    value = np.zeros_like(time)
    for n, (settle, move) in enumerate(changes):
        origin = n * period
        inside = (time >= origin) & (time < origin + period)
        local = time[inside] - origin
        level = float(n + 1) * 1e-6
        value[inside] = np.where(local < settle * 1e-9, 0.0, np.where(local < move * 1e-9, level, 5e-6))
    return time, value


class ValidWindowTest(unittest.TestCase):
    def test_known_window(self):
        time, value = clocked_output([(20, 110), (20, 110), (20, 110)])
        begin, end = measure.valid_window(time, value, 0.0, 200e-9, 3, 90e-9, 1e-9)
        self.assertAlmostEqual(begin * 1e9, 20.0, delta=0.6)
        self.assertAlmostEqual(end * 1e9, 109.5, delta=0.6)

    def test_worst_clock_in_both_orders(self):
        for changes in ([(20, 110), (45, 130)], [(45, 130), (20, 110)]):
            time, value = clocked_output(changes)
            begin, end = measure.valid_window(time, value, 0.0, 200e-9, 2, 90e-9, 1e-9)
            self.assertAlmostEqual(begin * 1e9, 45.0, delta=0.6)
            self.assertAlmostEqual(end * 1e9, 109.5, delta=0.6)

    def test_read_outside_the_clock_or_record_fails(self):
        time, value = clocked_output([(20, 110)])
        with self.assertRaises(measure.MeasureError):
            measure.valid_window(time, value, 0.0, 200e-9, 1, 250e-9, 1e-9)
        with self.assertRaises(measure.MeasureError):
            measure.valid_window(time, value, 0.0, 200e-9, 2, 90e-9, 1e-9)


class InputTest(unittest.TestCase):
    def test_missing_and_garbled_files_fail(self):
        for name in ("no_such_file.dat", "garbled_wrdata.dat", "backwards_wrdata.dat"):
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(os.path.join(CASES, name))

    def test_main_fails_on_a_garbled_record(self):
        with redirect_stdout(io.StringIO()):
            code = measure.main(["tone", "--dir", CASES, "--data", "garbled_wrdata.dat", "--start", "0",
                                 "--input-rms", "4e-6"])
        self.assertEqual(code, 1)

    def test_samples_outside_the_record_fail(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(measure.MeasureError):
            measure.sample(time, time, 0.5e-6, PERIOD, 50)

    def test_missing_design_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.design_gain("ladder_gain_nokit_db", os.path.join(ROOT, "benches", "ladder_design.inc"))


if __name__ == "__main__":
    unittest.main()
