"""Checks of the sampled-data ladder design."""

import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import ladder_design  # noqa: E402


class LadderTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.k = ladder_design.symmetric(ladder_design.fit())

    def test_poles_inside_unit_circle(self):
        radius = max(abs(ladder_design.poles(self.k)))
        self.assertLess(radius, 0.99)

    def test_edge_and_cutoff(self):
        # within 0.1 dB peak to peak from DC to about 241 kHz, -3 dB at 280 kHz from the DC gain
        edge, f3, spread = ladder_design.measure(self.k)
        self.assertGreater(edge, 240e3)
        self.assertLess(edge, 243e3)
        self.assertAlmostEqual(f3, 280e3, delta=50)
        self.assertLessEqual(spread, 0.1 + 1e-4)
        self.assertLessEqual(ladder_design.spread(self.k, 241e3), 0.1 + 1e-4)
        for value, expected in zip(self.k, (0.272, 0.206, 0.173, 0.206, 0.272)):
            self.assertAlmostEqual(value, expected, delta=0.001)

    def assert_two_valleys_three_peaks(self, k):
        edge = ladder_design.ripple_edge(k)
        peaks, valleys = ladder_design.extrema(k, edge)
        self.assertEqual(len(peaks), 3, f"peaks {peaks}")
        self.assertEqual(len(valleys), 2, f"valleys {valleys}")
        levels = [d for _, d in peaks + valleys]
        self.assertLessEqual(max(levels) - min(levels), 0.1 + 1e-4)

    def test_fitted_response_is_a_chebyshev(self):
        self.assert_two_valleys_three_peaks(self.k)

    def test_single_valley_constants_fail(self):
        # the first fit's constants: one valley, 0.43 dB peak to peak from DC to 241 kHz
        old = [0.293734, 0.232878, 0.143722, 0.232878, 0.293734]
        with self.assertRaises(AssertionError):
            self.assert_two_valleys_three_peaks(old)
        self.assertAlmostEqual(ladder_design.spread(old, 241e3), 0.430, delta=0.005)

    def test_response_against_the_prototype(self):
        # the refitted response at 320 kHz and 1 MHz (LC prototype -10.7 and -67.8 dB)
        for frequency, expected in ((320e3, -9.86), (400e3, -22.09), (1e6, -62.98)):
            db = 20 * math.log10(abs(ladder_design.response(self.k, frequency)[0]))
            self.assertAlmostEqual(db, expected, delta=0.02)

    def test_ripple_edge_of_a_rise(self):
        # a gain that leaves the band upward ends the edge where it crosses the ceiling
        old = [0.293734, 0.232878, 0.143722, 0.232878, 0.293734]
        edge = ladder_design.ripple_edge(old)
        self.assertGreater(edge, 150e3)
        self.assertLess(edge, 221e3)
        self.assertLessEqual(ladder_design.spread(old, edge), 0.1 + 1e-4)

    def test_unity_gain_at_dc(self):
        self.assertAlmostEqual(abs(ladder_design.response(self.k, 1.0)[0]), 1.0, places=6)

    def test_prototype_values(self):
        # g values of the 0.1 dB five-pole prototype
        g = ladder_design.chebyshev_g(0.1)
        for value, expected in zip(g, (1.1468, 1.3712, 1.9750, 1.3712, 1.1468)):
            self.assertAlmostEqual(value, expected, places=3)

    def test_positive_termination_runs_away(self):
        # the termination steered to the other phase adds instead of subtracting
        a, _ = ladder_design.state_matrices(self.k)
        a = a.copy()
        a[0, 0] = 1 + self.k[0]
        import numpy as np
        self.assertGreater(max(abs(np.linalg.eigvals(a))), 1.0)

    def test_settling_of_one_pole(self):
        # x[n+1] = 0.5 x[n] + 1 from x[0] = 0 ends at 2, and clock n carries x[n+1] = 2 - 2^-n,
        # within 1e-3 from clock 10 on
        import numpy as np
        clocks = ladder_design.clocks_within(np.array([[0.5]]), np.array([1.0]), 0, 1.0, 1e-3)
        self.assertEqual(clocks, 10)
        # twice the gain doubles the error, so one clock more
        clocks = ladder_design.clocks_within(np.array([[0.5]]), np.array([1.0]), 0, 2.0, 1e-3)
        self.assertEqual(clocks, 11)

    def test_settling_needs_a_stable_recurrence(self):
        import numpy as np
        with self.assertRaises(ValueError):
            ladder_design.clocks_within(np.array([[1.0]]), np.array([1.0]), 0, 1.0, 1e-3)

    def test_wait_for_each_cell(self):
        # 4 sigma (2.4 uA) within 10 nA: the slowest entry is si_int3
        clocks = ladder_design.wait_clocks(self.k)
        self.assertEqual(clocks, {1: 78, 2: 77, 3: 82, 4: 77, 5: 69})
        # constants 2.6 % low need longer
        slow = ladder_design.wait_clocks([value * 0.974 for value in self.k])
        self.assertEqual(max(slow.values()), 86)
        # a tenth of the offset settles sooner
        smaller = ladder_design.wait_clocks(self.k, offset=0.24e-6)
        self.assertTrue(all(smaller[cell] < clocks[cell] for cell in clocks))

    def test_sar_waits_long_enough(self):
        # trim_sar's wait must cover the slowest entry of the sampled design
        import re
        with open(os.path.join(ROOT, "rtl", "trim_sar.sv")) as source:
            match = re.search(r"localparam int WaitClocks = (\d+);", source.read())
        self.assertIsNotNone(match)
        self.assertGreaterEqual(int(match.group(1)), max(ladder_design.start_wait(self.k).values()))

    def tone_window(self, k, correction, start=40):
        import numpy as np
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import measure
        instants = np.arange(start + 50) * 200e-9 + 93e-9
        samples = 5.6569e-6 * np.sin(2 * np.pi * 100e3 * instants)
        samples[:len(correction)] += correction
        window = ladder_design.sampled_run(k, samples)[start:]
        gain = measure.tone_bins(window, [1])[0] / 5.6569e-6
        error_db = 20 * math.log10(gain / abs(ladder_design.response(k, 100e3)[0]))
        return error_db, measure.thd_dbc(window, 1)

    def test_tone_start_leaves_no_transient(self):
        # The window from clock 40 reads the steady state at the design K, 2 % and 4 % below it.
        import numpy as np
        correction = ladder_design.start_correction(self.k, ladder_design.TONE_STARTS["tone_start_100k"])
        self.assertEqual(correction[0], 0.0)
        for scale in (1.0, 0.98, 0.96):
            k = [value * scale for value in self.k]
            error_db, leak_dbc = self.tone_window(k, correction)
            self.assertLess(abs(error_db), 0.002)
            self.assertLess(leak_dbc, -70)
        # without it, or with its sign swapped, the transient leaks into the harmonics
        self.assertGreater(self.tone_window(self.k, np.zeros(30))[1], -50)
        self.assertGreater(self.tone_window(self.k, -correction)[1], -50)

    def fitted_start(self, name):
        return ladder_design.start_correction(self.k, ladder_design.TONE_STARTS[name],
                                              **ladder_design.TONE_START_FITS.get(name, {}))

    def test_tone_start_include(self):
        # each sample stands flat through the p1 window of its clock, and the tail is zero
        import tempfile
        import numpy as np
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tone_start.inc")
            ladder_design.write_tone_start(path, self.k)
            with open(path) as text:
                lines = text.read().splitlines()
        self.assertIn("generated by model/ladder_design.py", lines[0])
        for name in ladder_design.TONE_STARTS:
            body = lines[lines.index(f".subckt {name} top bottom"):lines.index(f".ends {name}")]
            points = np.array([[float(field) for field in line[1:].split()]
                               for line in body if line.startswith("+ ") and len(line.split()) == 3])
            for n, value in enumerate(self.fitted_start(name)):
                for offset in (2e-9, 93e-9, 140e-9):
                    level = np.interp(n * 200e-9 + offset, points[:, 0], points[:, 1])
                    self.assertAlmostEqual(level, value, delta=1e-10, msg=name)
            self.assertEqual(points[-1, 1], 0.0)

    def two_tone_rejection(self, k, correction, lead=0):
        """rejection_db of the two_tone bench's own reading (its post command) on the sampled
        design, with the tones started lead clocks before the deck's t = 0."""
        import io
        import shlex
        import tempfile
        import tomllib
        from contextlib import redirect_stdout
        import numpy as np
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import measure
        with open(os.path.join(ROOT, "signoff", "skalder.toml"), "rb") as config:
            bench = next(b for b in tomllib.load(config)["bench"] if b["name"] == "two_tone")
        arguments = shlex.split(bench["post"])[2:]
        self.assertEqual(arguments[0], "two_tone")
        start = float(arguments[arguments.index("--start") + 1])
        clocks = round((start - 90e-9) / 200e-9) + int(arguments[arguments.index("--count") + 1])
        instants = (np.arange(lead + clocks) - lead) * 200e-9 + 93e-9
        samples = sum(amplitude * np.sin(2 * np.pi * frequency * instants)
                      for amplitude, frequency in ladder_design.TONE_STARTS["tone_start_two_tone"])
        samples[lead:lead + len(correction)] += correction
        output = ladder_design.sampled_run(k, samples)[lead:]
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "two_tone.dat"), "w") as data:
                for n, value in enumerate(output):
                    data.write(f"{n * 200e-9 + 90e-9:.6e} {value:.9e}\n")
            text = io.StringIO()
            with redirect_stdout(text):
                self.assertEqual(measure.main(arguments + ["--dir", folder]), 0)
        name, value = text.getvalue().split(" = ")
        self.assertEqual(name, "rejection_db")
        return float(value)

    def test_two_tone_start_reads_the_steady_rejection(self):
        # The window from clock 25 reads within 0.1 dB of the tones' steady state at the design
        # K, 2 % and 4 % below it. The steady figure starts the tones 3,000 clocks early.
        import numpy as np
        correction = self.fitted_start("tone_start_two_tone")
        self.assertAlmostEqual(self.two_tone_rejection(self.k, [], lead=3000), 63.0, delta=0.05)
        for scale in (1.0, 0.98, 0.96):
            k = [value * scale for value in self.k]
            steady = self.two_tone_rejection(k, [], lead=3000)
            self.assertLess(abs(self.two_tone_rejection(k, correction) - steady), 0.1, f"K scale {scale}")
        # without it the window reads 65.45 dB at the design K, and 62.83 dB with its sign swapped
        # against 62.99 dB steady
        steady = self.two_tone_rejection(self.k, [], lead=3000)
        self.assertGreater(abs(self.two_tone_rejection(self.k, np.zeros(20)) - steady), 1.0)
        self.assertGreater(abs(self.two_tone_rejection(self.k, -correction) - steady), 0.1)

    def test_two_tone_start_size(self):
        # The correction is added to the photodiode, so it stays under 1.2 uA, and the input
        # with it stays under the 5.66 uA peak of the 4 uA rms THD tone.
        import numpy as np
        correction = self.fitted_start("tone_start_two_tone")
        self.assertEqual(len(correction), 20)
        self.assertEqual(correction[0], 0.0)
        self.assertLess(max(abs(correction)), 1.2e-6)
        instants = np.arange(20) * 200e-9 + 93e-9
        tones = sum(amplitude * np.sin(2 * np.pi * frequency * instants)
                    for amplitude, frequency in ladder_design.TONE_STARTS["tone_start_two_tone"])
        self.assertLess(max(abs(tones + correction)), 5.66e-6)

    def test_two_tone_deck_ends_after_its_window(self):
        # the deck places the correction and stops within a clock after the last sample
        import re
        import shlex
        import tomllib
        with open(os.path.join(ROOT, "signoff", "skalder.toml"), "rb") as config:
            bench = next(b for b in tomllib.load(config)["bench"] if b["name"] == "two_tone")
        arguments = shlex.split(bench["post"])
        start = float(arguments[arguments.index("--start") + 1])
        count = int(arguments[arguments.index("--count") + 1])
        window = ladder_design.TONE_START_FITS["tone_start_two_tone"]["window"]
        self.assertEqual((round((start - 90e-9) / 200e-9), count), window)
        self.assertAlmostEqual(start, window[0] * 200e-9 + 90e-9, delta=1e-12)
        with open(os.path.join(ROOT, bench["deck"])) as deck:
            text = deck.read()
        self.assertRegex(text, r"(?m)^xstart vbench inp tone_start_two_tone$")
        tran = re.search(r"(?m)^tran 1n ([0-9.]+)u(?: 0 [0-9.]+n)?$", text)
        self.assertIsNotNone(tran, "two_tone's tran line")
        stop = float(tran.group(1)) * 1e-6
        last = start + (count - 1) * 200e-9
        self.assertGreaterEqual(stop, last)
        self.assertLess(stop, last + 200e-9)

    def test_first_fall_known_answer(self):
        # a gain falling 1 dB a kHz crosses -3 dB at 3 kHz, and -6 dB at 6 kHz
        import numpy as np
        freqs = np.arange(0.0, 10e3, 1e3)
        db = -freqs / 1e3
        self.assertAlmostEqual(ladder_design.first_fall(freqs, db), 3e3)
        self.assertAlmostEqual(ladder_design.first_fall(freqs, db, level=-6.0), 6e3)
        self.assertAlmostEqual(ladder_design.first_fall(freqs, -freqs / 2e3), 6e3)
        with self.assertRaises(ValueError):
            ladder_design.first_fall(freqs, np.zeros(len(freqs)))

    def test_unfitted_prototype_misses(self):
        omega_t = 2 * math.pi * 246.8e3 / ladder_design.F_CLOCK
        k = [omega_t / g for g in ladder_design.chebyshev_g(0.1)]
        _, f3, _ = ladder_design.measure(k)
        self.assertGreater(abs(f3 - 280e3), 2e3)


if __name__ == "__main__":
    unittest.main()
