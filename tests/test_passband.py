"""Checks of the passband run's measurement (benches/passband.py)."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import passband  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
K = [0.271350, 0.205818, 0.172462, 0.205818, 0.271350]


def held_tone(path, frequency, amplitude, clocks):
    """A wrdata record that holds amplitude sin(2 pi f n T) through each clock n."""
    with open(path, "w") as out:
        for n in range(clocks):
            value = amplitude * math.sin(2 * math.pi * frequency * n * passband.PERIOD)
            for offset in (1e-9, 199e-9):
                out.write(f"{n * passband.PERIOD + offset:.6e} {value:.9e}\n")


class MeasurementTest(unittest.TestCase):
    def test_tone_gain_known_answer(self):
        clocks = passband.LEAD + passband.WINDOW + 1
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tone.dat")
            held_tone(path, 80e3, passband.AMPLITUDE, clocks)
            self.assertAlmostEqual(passband.transistor_gain_db(path, 80e3), 0.0, places=3)
            held_tone(path, 80e3, 2 * passband.AMPLITUDE, clocks)
            self.assertAlmostEqual(passband.transistor_gain_db(path, 80e3), 6.021, places=2)

    def test_missing_or_garbled_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            passband.transistor_gain_db(os.path.join(CASES, "garbled_wrdata.dat"), 80e3)
        with self.assertRaises(measure.MeasureError):
            passband.transistor_gain_db(os.path.join(CASES, "no_such_file.dat"), 80e3)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "short.dat")
            held_tone(path, 80e3, passband.AMPLITUDE, passband.LEAD)
            with self.assertRaises(measure.MeasureError):
                passband.transistor_gain_db(path, 80e3)

    def test_design_on_its_own_stimulus(self):
        # with the start correction, the window reads the design's steady-state gain closely
        for frequency in (40e3, 120e3, 240e3):
            steady = 20 * math.log10(abs(passband.ladder_design.response(K, frequency)[0]))
            self.assertAlmostEqual(passband.design_gain_db(K, frequency), steady, delta=0.02)

    def test_cutoff_and_spread_of_the_design(self):
        zero = [0.0] * len(passband.TONES)
        self.assertAlmostEqual(passband.cutoff_hz(K, passband.TONES, zero), 280e3, delta=50)
        self.assertAlmostEqual(passband.spread_db(K, passband.TONES, zero), 0.100, delta=0.001)
        # a uniform gain error moves neither
        flat = [0.4] * len(passband.TONES)
        self.assertAlmostEqual(passband.cutoff_hz(K, passband.TONES, flat), 280e3, delta=50)
        self.assertAlmostEqual(passband.spread_db(K, passband.TONES, flat), 0.100, delta=0.001)

    def test_sloped_errors_move_the_cutoff_both_ways(self):
        # an error falling to -0.5 dB at 280 kHz pulls the -3 dB point down by about 3 kHz,
        # and the same error rising pushes it up
        falling = [-0.5 * (f - 40e3) / 240e3 for f in passband.TONES]
        rising = [-value for value in falling]
        low = passband.cutoff_hz(K, passband.TONES, falling)
        high = passband.cutoff_hz(K, passband.TONES, rising)
        self.assertLess(low, 279e3)
        self.assertGreater(low, 274e3)
        self.assertGreater(high, 281e3)
        self.assertLess(high, 286e3)
        self.assertGreater(passband.spread_db(K, passband.TONES, falling), 0.2)

    def test_points_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "passband.txt")
            with open(path, "w") as out:
                out.write(passband.HEADER + "\n40 -0.0443 -0.0094 -0.0349\n280 -3.1261 -3.0196 -0.1066\n"
                          "cutoff_khz = 279.51\n")
            self.assertEqual(passband.read_points(path), [(40e3, -0.0443), (280e3, -3.1261)])
            with open(path, "w") as out:
                out.write(passband.HEADER + "\n40 -0.0443 abc -0.0349\n")
            with self.assertRaises(passband.PassbandError):
                passband.read_points(path)
            with open(path, "w") as out:
                out.write("40 -0.0443 -0.0094 -0.0349\n")
            with self.assertRaises(passband.PassbandError):
                passband.read_points(path)
        with self.assertRaises(passband.PassbandError):
            passband.read_points(os.path.join(CASES, "no_such_file.txt"))

    def test_bad_tones_fail(self):
        with self.assertRaises(passband.PassbandError):
            passband.cutoff_hz(K, [40e3], [0.0])
        with self.assertRaises(passband.PassbandError):
            passband.cutoff_hz(K, [80e3, 40e3], [0.0, 0.0])


if __name__ == "__main__":
    unittest.main()
