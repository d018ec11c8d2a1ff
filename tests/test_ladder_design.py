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

    def test_ripple_and_cutoff(self):
        ripple, f3, spread = ladder_design.measure(self.k)
        self.assertAlmostEqual(ripple, 0.1, delta=0.002)
        self.assertAlmostEqual(f3, 280e3, delta=200)
        self.assertLess(spread, 0.002)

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

    def test_unfitted_prototype_misses(self):
        omega_t = 2 * math.pi * 246.8e3 / ladder_design.F_CLOCK
        k = [omega_t / g for g in ladder_design.chebyshev_g(0.1)]
        ripple, f3, _ = ladder_design.measure(k)
        self.assertGreater(abs(f3 - 280e3), 2e3)


if __name__ == "__main__":
    unittest.main()
