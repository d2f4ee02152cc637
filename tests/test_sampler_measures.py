"""Known-answer tests of the sampler bench's static-phase statistic (benches/sampler.py).

The worst of mid, pos and neg of |mean| + 3 sigma: seeds with a known mean
and deviation give it exactly, the worst is found whichever case holds it,
a negative mean counts by its size, and a missing or short case fails.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler  # noqa: E402


def seeds(mean, sigma, n=50):
    """N values with exactly this mean and sample deviation (ddof 1)."""
    z = np.random.default_rng(7).normal(size=n)
    z = (z - z.mean()) / z.std(ddof=1)
    return mean + sigma * z


class WorstSpe(unittest.TestCase):
    def test_known_answer(self):
        worst, per = sampler.worst_spe({"mid": seeds(1.0, 0.5), "pos": seeds(-0.5, 0.2),
                                        "neg": seeds(0.25, 0.1)})
        self.assertAlmostEqual(per["mid"], 2.5, places=9)
        self.assertAlmostEqual(per["pos"], 1.1, places=9)     # |-0.5| + 0.6
        self.assertAlmostEqual(per["neg"], 0.55, places=9)
        self.assertAlmostEqual(worst, 2.5, places=9)

    def test_worst_in_either_order(self):
        small, large = seeds(0.5, 0.5), seeds(-1.0, 1.0)        # 2.0 and 4.0 ps
        for a, b in ((small, large), (large, small)):
            worst, _ = sampler.worst_spe({"mid": a, "pos": b, "neg": seeds(0.0, 0.1)})
            self.assertAlmostEqual(worst, 4.0, places=9)
            worst, _ = sampler.worst_spe({"mid": seeds(0.0, 0.1), "pos": a, "neg": b})
            self.assertAlmostEqual(worst, 4.0, places=9)

    def test_sign_of_the_mean_does_not_cancel(self):
        w_pos, _ = sampler.worst_spe({k: seeds(2.0, 0.5) for k in ("mid", "pos", "neg")})
        w_neg, _ = sampler.worst_spe({k: seeds(-2.0, 0.5) for k in ("mid", "pos", "neg")})
        self.assertAlmostEqual(w_pos, 3.5, places=9)
        self.assertAlmostEqual(w_neg, 3.5, places=9)

    def test_missing_case_fails(self):
        with self.assertRaises(ValueError):
            sampler.worst_spe({"mid": seeds(0, 1), "pos": seeds(0, 1)})
        with self.assertRaises(ValueError):
            sampler.worst_spe({"mid": seeds(0, 1), "pos": seeds(0, 1), "neg": [1.0]})
        with self.assertRaises(ValueError):
            sampler.worst_spe({"mid": seeds(0, 1), "pos": seeds(0, 1),
                               "neg": np.array([1.0, np.nan, 2.0])})


if __name__ == "__main__":
    unittest.main()
