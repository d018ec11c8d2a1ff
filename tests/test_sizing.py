"""Checks of the sizing table (model/size_integrators.py) and of the cells against it."""

import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import size_integrators as sizing  # noqa: E402


def device_width(cell, name):
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as text:
        for line in text:
            if line.split() and line.split()[0] == name:
                return float(re.search(r"\bw=(\S+)", line).group(1))
    raise AssertionError(f"{cell}: no device {name}")


class TableTest(unittest.TestCase):
    def test_output_copies_carry_the_pin_bias(self):
        # two output copies of 2 K5 carry the next stage's 10 uA mean
        self.assertAlmostEqual(2 * sizing.K[5] * sizing.BIAS[5], 10.0, delta=0.05)

    def test_equal_modulation_index(self):
        # the stored peak a side over the bias, 0.35 within the 0.5 uA rounding
        peaks = sizing.state_peaks()
        for n in range(1, 5):
            index = peaks[n] / sizing.K[n] * sizing.INPUT_PEAK_UA / sizing.BIAS[n]
            self.assertAlmostEqual(index, sizing.MODULATION, delta=0.007, msg=f"si_int{n}")

    def test_refitted_biases(self):
        self.assertEqual(sizing.BIAS, {1: 27.0, 2: 36.0, 3: 36.5, 4: 27.0, 5: 18.4})

    def test_a_cell_with_a_low_k_gets_more_bias(self):
        # half of K doubles the storage bias for the same state peak
        halved = dict(sizing.K)
        halved[3] = sizing.K[3] / 2
        peaks = sizing.state_peaks(halved)
        raw = peaks[3] / halved[3] * sizing.INPUT_PEAK_UA / sizing.MODULATION
        self.assertAlmostEqual(sizing.storage_bias(halved)[3], raw, delta=0.25)


class CellTest(unittest.TestCase):
    def test_cells_follow_the_table(self):
        for n in range(1, 6):
            row = sizing.cell(n)
            cell = f"si_int{n}"
            for side in ("p", "n"):
                for device in ("xstore1", "xstore2"):
                    self.assertAlmostEqual(device_width(cell, f"{device}_{side}"), row["store_w"], places=2,
                                           msg=f"{cell} {device}_{side}")
                self.assertAlmostEqual(device_width(cell, f"xsink_{side}"), row["sink_w"], places=2,
                                       msg=f"{cell} xsink_{side}")
                # copies are trimmed by width, a few percent above K of the storage width
                ratio = device_width(cell, f"xcopy0_{side}") / row["copy_w"]
                self.assertGreater(ratio, 0.99, msg=f"{cell} xcopy0_{side}")
                self.assertLess(ratio, 1.06, msg=f"{cell} xcopy0_{side}")


if __name__ == "__main__":
    unittest.main()
