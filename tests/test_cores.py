"""Tests of tools/cores.py: how many simulations run side by side."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cores  # noqa: E402


class QuotaTest(unittest.TestCase):
    def test_v2_known_answers(self):
        self.assertEqual(cores.quota_v2("200000 100000\n"), 2.0)
        self.assertEqual(cores.quota_v2("50000 100000"), 0.5)
        self.assertIsNone(cores.quota_v2("max 100000\n"))

    def test_v1_known_answers(self):
        self.assertEqual(cores.quota_v1("400000\n", "100000\n"), 4.0)
        self.assertIsNone(cores.quota_v1("-1\n", "100000\n"))

    def test_garbled_fails(self):
        for text in ("", "max", "two 100000", "200000 0", "-5 100000", "200000 100000 7"):
            with self.assertRaises(ValueError, msg=text):
                cores.quota_v2(text)
        with self.assertRaises(ValueError):
            cores.quota_v1("", "100000")
        with self.assertRaises(ValueError):
            cores.quota_v1("100000", "0")


class UsableTest(unittest.TestCase):
    def test_quota_caps_the_mask_in_both_orders(self):
        self.assertEqual(cores.usable(8, 2.0), 2)
        self.assertEqual(cores.usable(2, 8.0), 2)

    def test_partial_core_rounds_up(self):
        self.assertEqual(cores.usable(8, 1.5), 2)
        self.assertEqual(cores.usable(8, 0.5), 1)
        self.assertEqual(cores.usable(8, 3.0), 3)

    def test_no_quota_keeps_the_mask(self):
        self.assertEqual(cores.usable(8, None), 8)

    def test_empty_mask_fails(self):
        with self.assertRaises(ValueError):
            cores.usable(0, None)


if __name__ == "__main__":
    unittest.main()
