"""Known-answer tests of the bias bench's settling time (benches/bias.py).

A first-order step with a known time constant settles to 2 % in tau ln 50;
a step that rings past the band settles at its last excursion; one that
never enters the band gives no time.
"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias  # noqa: E402

T0 = 5e-9
TAU = 2e-9
STEP = 1e-12


class SettleTime(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 60e-9, STEP)

    def step(self, final=10e-6):
        return np.where(self.t < T0, 0.0, final * (1 - np.exp(-(self.t - T0) / TAU)))

    def test_first_order_known_answer(self):
        s = bias.settle_time(self.t, self.step(), T0, 10e-6, 0.02 * 10e-6)
        self.assertAlmostEqual(s, TAU * math.log(50), delta=2 * STEP)

    def test_scale_free_and_negative_going(self):
        # the same step falling, and ten times larger: the same time
        s = bias.settle_time(self.t, -10 * self.step(), T0, -100e-6, 0.02 * 100e-6)
        self.assertAlmostEqual(s, TAU * math.log(50), delta=2 * STEP)

    def test_late_excursion_counts(self):
        y = self.step()
        y[(self.t > 40e-9) & (self.t < 40.5e-9)] = 11e-6     # 10 % out, late
        s = bias.settle_time(self.t, y, T0, 10e-6, 0.02 * 10e-6)
        self.assertAlmostEqual(s, 40.5e-9 - T0, delta=2 * STEP)

    def test_never_settled(self):
        y = 0.5 * self.step()                                 # ends at half the final value
        self.assertIsNone(bias.settle_time(self.t, y, T0, 10e-6, 0.02 * 10e-6))


if __name__ == "__main__":
    unittest.main()
