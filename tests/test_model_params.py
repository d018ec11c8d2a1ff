"""Tests of the model's parameter derivation, its response figures and the tone bench's deck."""

import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_params as mp  # noqa: E402
import spice_deck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
K = [0.25, 0.2, 0.15, 0.2, 0.25]
LARGE = {1: 20e-6, 2: 20e-6, 3: 20e-6, 4: 20e-6, 5: 20e-6}


def synthetic_samples(copy=0.02, settle=0.01, compression=1e8, leak=0.003, offset=5e-9):
    """Samples of the block deck for cells that follow the model's own equations."""
    samples = {}
    for cell, branches in mp.BRANCHES.items():
        termination = K[cell - 1] * (1 - copy) if cell in mp.TERMINATION else 0.0
        for run, _, large in mp.RUNS:
            amplitude = LARGE[cell] if large else mp.SMALL
            error = 0.0 if run == "slow" else settle
            stored = (1 - error) * amplitude
            stored *= 1 - compression * stored ** 2
            retention = 1 - (1 - error) * (termination + leak)
            for b in branches:
                gain = mp.branch_constant(K, b) * (1 - copy)
                # odd branches read with a negative sign, as a crossed pair would
                sign = -1.0 if int(b[1]) % 2 else 1.0
                samples[(run, b)] = [sign * (offset + gain * stored * retention ** (n - 1)) if n
                                     else sign * offset for n in range(4)]
    return samples


class DesignK(unittest.TestCase):
    def test_known(self):
        self.assertEqual(mp.design_k(os.path.join(CASES, "ladder_design.inc")), K)

    def test_missing_constant_fails(self):
        with self.assertRaises(mp.ModelError):
            mp.design_k(os.path.join(CASES, "missing_k.inc"))

    def test_missing_file_fails(self):
        with self.assertRaises(mp.ModelError):
            mp.design_k(os.path.join(CASES, "no_such.inc"))


class Derive(unittest.TestCase):
    def test_known_answer(self):
        samples = synthetic_samples()
        params = mp.derive(samples, K, LARGE)
        for b in mp.ALL_BRANCHES:
            self.assertAlmostEqual(params[f"copy_error_{b}"], 0.02, places=6)
        for cell in range(1, 6):
            # The settling ratio carries the small pulse's compression, a few parts in 1e9.
            self.assertAlmostEqual(params[f"settle_error_{cell}"], 0.01, places=6)
            self.assertAlmostEqual(params[f"leak_{cell}"], 0.003, places=6)
            self.assertAlmostEqual(params[f"compression_{cell}"] / 1e8, 1.0, delta=0.01)
        # offsets come out in each branch's own sign
        self.assertAlmostEqual(params["offset_21"], 5e-9, places=15)
        self.assertAlmostEqual(params["offset_12"], 5e-9, places=15)

    def test_catches_a_halved_branch(self):
        samples = synthetic_samples()
        for run, _, _ in mp.RUNS:
            samples[(run, "32")] = [value / 2 for value in samples[(run, "32")]]
        params = mp.derive(samples, K, LARGE)
        self.assertAlmostEqual(params["copy_error_32"], 1 - 0.98 / 2, places=6)

    def test_no_response_fails(self):
        samples = synthetic_samples()
        samples[("slow", "43")] = [1e-9] * 4
        with self.assertRaises(mp.ModelError):
            mp.derive(samples, K, LARGE)

    def test_runs_of_opposite_sign_fail(self):
        samples = synthetic_samples()
        samples[("large", "54")] = [-value for value in samples[("large", "54")]]
        with self.assertRaises(mp.ModelError):
            mp.derive(samples, K, LARGE)

    def test_ideal_has_every_parameter(self):
        self.assertEqual(len(mp.ideal_parameters(K)), 5 + 2 * 11 + 3 * 5 + 3)


class ParseSamples(unittest.TestCase):
    def text(self):
        lines = []
        for run, _, _ in mp.RUNS:
            for branches in mp.BRANCHES.values():
                for b in branches:
                    for n in range(4):
                        lines.append(f"sample {run} {b} {n} {n * 1e-7:.5E}")
        return "\n".join(lines)

    def test_reads_every_sample(self):
        samples = mp.parse_samples("ngspice noise\n" + self.text())
        self.assertEqual(samples[("slow", "56")], [0.0, 1e-7, 2e-7, 3e-7])

    def test_missing_sample_fails(self):
        text = self.text().replace("sample large 34 2", "sampled large 34 2")
        with self.assertRaises(mp.ModelError):
            mp.parse_samples(text)

    def test_garbled_value_fails(self):
        text = self.text().replace("sample small 12 1 1.00000E-07", "sample small 12 1 nan(x)")
        with self.assertRaises(mp.ModelError):
            mp.parse_samples(text)


class ResponseFigures(unittest.TestCase):
    def first_order(self, corner):
        frequencies = np.array([0.0] + list(np.arange(5e3, 600e3, 1e3)))
        return frequencies, 1 / np.sqrt(1 + (frequencies / corner) ** 2)

    def test_cutoff_known(self):
        frequencies, gains = self.first_order(280e3)
        # -3.000 dB, not the half-power point
        self.assertAlmostEqual(mp.cutoff_hz(frequencies, gains) / 1e3, 280.0 * math.sqrt(10 ** 0.3 - 1), delta=0.01)

    def test_cutoff_from_dc_gain(self):
        frequencies, gains = self.first_order(140e3)
        self.assertAlmostEqual(mp.cutoff_hz(frequencies, 3.0 * gains) / 1e3, 140.0 * math.sqrt(10 ** 0.3 - 1), delta=0.01)

    def test_no_fall_fails(self):
        frequencies = np.array([0.0, 1e5, 2e5])
        with self.assertRaises(mp.ModelError):
            mp.cutoff_hz(frequencies, np.array([1.0, 0.9, 0.8]))

    def test_unsorted_fails(self):
        with self.assertRaises(mp.ModelError):
            mp.cutoff_hz([0.0, 2e5, 1e5], [1.0, 0.5, 0.1])

    def test_spread_either_order(self):
        frequencies = np.array([0.0, 1e5, 2e5, 241e3, 3e5])
        rising = np.array([1.0, 1.0, 10 ** (0.1 / 20), 1.0, 0.1])
        falling = np.array([10 ** (0.1 / 20), 1.0, 1.0, 1.0, 0.1])
        self.assertAlmostEqual(mp.spread_db(frequencies, rising, 241e3), 0.1, places=9)
        self.assertAlmostEqual(mp.spread_db(frequencies, falling, 241e3), 0.1, places=9)

    def test_spread_needs_the_edge(self):
        with self.assertRaises(mp.ModelError):
            mp.spread_db([0.0, 1e5, 3e5], [1.0, 1.0, 0.5], 241e3)

    def test_grid_is_coherent(self):
        for frequency, clocks in mp.response_grid():
            cycles = frequency * clocks * mp.CLOCK
            self.assertAlmostEqual(cycles, round(cycles), places=6)


class CommandBenchDeck(unittest.TestCase):
    def test_inline_and_root(self):
        text = spice_deck.compose(os.path.join(CASES, "deck_top.sp"), "/h.spice", "/n.spice", root=ROOT)
        lines = text.splitlines()
        self.assertEqual(lines[0], "Inline test deck")
        self.assertEqual(lines[1:3], [".include /h.spice", ".include /n.spice"])
        self.assertIn(f'simulation="{ROOT}/build/rtl/x.so"', text)
        self.assertNotIn("$ROOT", text)

    def test_missing_include_fails(self):
        with self.assertRaises(spice_deck.DeckError):
            spice_deck.inline(os.path.join(CASES, "no_such.sp"), ROOT)

    def test_figure(self):
        self.assertEqual(spice_deck.figure("x\npower_mw = 1.74\n", "power_mw"), 1.74)

    def test_figure_missing_or_garbled_fails(self):
        for text in ("nothing here\n", "power_mw = abc\n", "power_mw = 1\npower_mw = 2\n"):
            with self.assertRaises(spice_deck.DeckError):
                spice_deck.figure(text, "power_mw")


class BlockDeck(unittest.TestCase):
    def test_pulses_follow_the_constants(self):
        text = mp.block_deck("/h.spice", "/n.spice")
        self.assertIn(f".param small = {mp.SMALL:.4g}", text)
        for cell, bias in mp.BIAS.items():
            self.assertIn(f".param large{cell} = {bias * 1e-6:.4g}", text)
        self.assertEqual(text.count("\ntran "), len(mp.RUNS))


class ToneStimulus(unittest.TestCase):
    def test_tone_after_the_correction(self):
        stimulus = mp.tone_stimulus(60, 1e-6, 100e3)
        n = 45
        expected = 1e-6 * math.sin(2 * math.pi * 100e3 * (n * mp.CLOCK + 93e-9))
        self.assertAlmostEqual(stimulus[n], expected, places=15)


if __name__ == "__main__":
    unittest.main()
