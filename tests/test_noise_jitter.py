import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from noise import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"


class KnownAnswers(unittest.TestCase):
    def test_accumulation_known_answer(self):
        # -100 dBc/Hz at 1 MHz from 10 GHz: 0.01 ps rms after 100 ps
        c = jitter.accumulation_constant(-100, 1e6, 10e9)
        self.assertAlmostEqual(jitter.accumulated_jitter(c, 100e-12) / 1e-14, 1.0, places=9)

    def test_ten_db_is_root_ten(self):
        low = jitter.accumulated_jitter(jitter.accumulation_constant(-100, 1e6, 10e9), 1e-10)
        high = jitter.accumulated_jitter(jitter.accumulation_constant(-90, 1e6, 10e9), 1e-10)
        self.assertAlmostEqual(high / low, math.sqrt(10), places=9)
        f, level = jitter.read_profile(CASES / "slope20.txt")
        ratio = (jitter.integrated_jitter(f, level + 10, 4e9)
                 / jitter.integrated_jitter(f, level, 4e9))
        self.assertAlmostEqual(ratio, math.sqrt(10), places=9)

    def test_flat_profile(self):
        # -120 dBc/Hz flat, 10 kHz to 100 MHz, 4 GHz: sqrt(2e-12 (1e8 - 1e4)) / (2 pi 4e9)
        want = math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 4e9)
        got = jitter.integrated_jitter([1e3, 1e9], [-120, -120], 4e9)
        self.assertAlmostEqual(got / want, 1.0, places=9)
        self.assertAlmostEqual(want * 1e12, 0.5627, places=3)

    def test_slope_twenty_profile(self):
        # L = 1e-10 (1e6 / f)^2 integrates to 1e2 (1/f_lo - 1/f_hi)
        f, level = jitter.read_profile(CASES / "slope20.txt")
        want = math.sqrt(2 * 1e2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 10e9)
        self.assertAlmostEqual(jitter.integrated_jitter(f, level, 10e9) / want, 1.0, places=9)

    def test_halving_carrier_doubles_jitter(self):
        one = jitter.integrated_jitter([1e3, 1e9], [-120, -120], 4e9)
        two = jitter.integrated_jitter([1e3, 1e9], [-120, -120], 2e9)
        self.assertAlmostEqual(two / one, 2.0, places=9)


class Sources(unittest.TestCase):
    def test_sum_and_rank_in_both_orders(self):
        forward = {"ring": 2.0, "filter": 0.3, "gm": 1.0}
        backward = dict(reversed(list(forward.items())))
        for table in (forward, backward):
            self.assertAlmostEqual(jitter.sum_sources(table), math.sqrt(4 + 0.09 + 1))
            self.assertEqual([n for n, _ in jitter.largest_sources(table, 2)], ["ring", "gm"])

    def test_no_sources(self):
        with self.assertRaises(jitter.ProfileError):
            jitter.sum_sources({})
        with self.assertRaises(jitter.ProfileError):
            jitter.largest_sources({})

    def test_garbled_source(self):
        for bad in (float("nan"), -0.1, float("inf")):
            for pick in (jitter.sum_sources, jitter.largest_sources):
                with self.subTest(value=bad, pick=pick.__name__), self.assertRaises(jitter.ProfileError):
                    pick({"ring": 2.0, "gm": bad})


class BadInput(unittest.TestCase):
    def test_files_that_must_fail(self):
        for name in ("garbled.txt", "truncated.txt", "extra_column.txt"):
            with self.subTest(name=name), self.assertRaises(jitter.ProfileError):
                jitter.read_profile(CASES / name)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            jitter.read_profile(CASES / "absent.txt")

    def test_band_outside_profile(self):
        with self.assertRaises(jitter.ProfileError):
            jitter.integrated_jitter([1e5, 1e9], [-120, -120], 4e9)

    def test_offsets_not_rising(self):
        with self.assertRaises(jitter.ProfileError):
            jitter.integrated_jitter([1e3, 1e6, 1e5, 1e9], [-120] * 4, 4e9)
        with self.assertRaises(jitter.ProfileError):
            jitter.integrated_jitter(np.array([1e3, 1e9]), [-120, float("nan")], 4e9)


if __name__ == "__main__":
    unittest.main()
