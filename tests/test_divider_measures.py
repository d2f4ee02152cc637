"""Known-answer tests of the divider bench's edge and count check (benches/divider.py).

Made-up waveforms: a 4 GHz clock with 10 ps edges, a reset released near a
clock rising edge, and a div_clk whose rises are placed by hand. A divider
that counts N is right; one that counts N + 1, or whose edge comes from the
clock's falling edge, is wrong; a waveform without a release fails.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

VDD = 0.7
T = 250e-12
STEP = 1e-12
EDGE = 10e-12
T_REL = 2 * T + 5e-12          # reset falls just after the third clock rise
DELAY = 25e-12                 # clk rising edge to div_clk rising edge


def square(t, rises, width):
    """0..VDD wave with EDGE ramps, high for WIDTH after each time in RISES."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / EDGE, 0, 1) * np.clip((r + width + EDGE - t) / EDGE, 0, 1))
    return VDD * v


def waves(n, count=None, launch="rise", cycles=60, first_extra=0):
    """t, clk, div, rst for a divider by COUNT (default N) judged as N.

    Clock rising crossings at k T (k >= 0, ramp centred), falls at k T + T/2.
    The first div_clk rise comes from the N-th clock rise after the first
    fall after T_REL (plus FIRST_EXTRA cycles); the next every COUNT cycles.
    LAUNCH 'fall' moves every div_clk rise to DELAY after the falling edge
    that follows its rising edge (a divider clocked on the wrong edge).
    """
    count = n if count is None else count
    t = np.arange(0, cycles * T, STEP)
    rises = np.arange(cycles) * T - EDGE / 2
    clk = square(t, rises, T / 2)
    rst = VDD * np.clip((T_REL + EDGE / 2 - t) / EDGE, 0, 1)
    first_fall = np.ceil((T_REL - T / 2) / T) * T + T / 2
    first_rise = first_fall + T / 2                  # first rising crossing after it
    k0 = int(round(first_rise / T)) + (n - 1) + first_extra
    launches = [k0 * T + j * count * T for j in range(4) if k0 + j * count < cycles - 2]
    offset = DELAY + (T / 2 if launch == "fall" else 0)
    div = square(t, [x + offset - EDGE / 2 for x in launches], 3 * T)
    return t, clk, div, rst, np.array(launches) + offset


class DividedErrors(unittest.TestCase):
    def test_right_count_has_no_error(self):
        for n in (14, 16, 18):
            t, clk, div, rst, want = waves(n)
            err, dr = divider.divided_errors(t, clk, div, rst, VDD, n)
            self.assertEqual(err, 0, n)
            np.testing.assert_allclose(dr, want[:2], atol=0.5e-12)

    def test_wrong_count_is_an_error(self):
        # a divider by 17 judged as 16, and one by 16 judged as 17
        t, clk, div, rst, _ = waves(16, count=17)
        self.assertEqual(divider.divided_errors(t, clk, div, rst, VDD, 16)[0], 1)
        t, clk, div, rst, _ = waves(17, count=16)
        self.assertEqual(divider.divided_errors(t, clk, div, rst, VDD, 17)[0], 1)

    def test_late_first_edge_is_an_error(self):
        t, clk, div, rst, _ = waves(16, first_extra=1)
        self.assertEqual(divider.divided_errors(t, clk, div, rst, VDD, 16)[0], 1)

    def test_edge_from_the_falling_clock_is_an_error(self):
        # same count, but every div_clk rise follows a clk falling edge
        t, clk, div, rst, _ = waves(16, launch="fall")
        self.assertEqual(divider.divided_errors(t, clk, div, rst, VDD, 16)[0], 2)

    def test_no_div_clk_is_every_check_wrong(self):
        t, clk, div, rst, _ = waves(16)
        self.assertEqual(divider.divided_errors(t, clk, 0 * div, rst, VDD, 16)[0], 2)

    def test_missing_release_or_clock_fails(self):
        t, clk, div, rst, _ = waves(16)
        with self.assertRaises(ValueError):
            divider.divided_errors(t, clk, div, np.full_like(t, VDD), VDD, 16)
        with self.assertRaises(ValueError):
            divider.divided_errors(t, np.zeros_like(t), div, rst, VDD, 16)
        with self.assertRaises(ValueError):      # too short to judge two periods
            divider.divided_errors(t[: len(t) // 3], clk[: len(t) // 3], div[: len(t) // 3],
                                   rst[: len(t) // 3], VDD, 16)


class Delays(unittest.TestCase):
    def test_path_and_divider_delay(self):
        t, clk, div, rst, want = waves(16)
        buf = 40e-12                                  # CML crossing to clk
        cml = 0.1 * np.sin(2 * np.pi * (t + buf) / T)  # rising zero crossings at k T - buf
        path, own = divider.path_delays(t, cml, clk, want[:2], VDD)
        np.testing.assert_allclose(own, DELAY, atol=0.3e-12)
        np.testing.assert_allclose(path, DELAY + buf, atol=0.3e-12)

    def test_no_edge_before_fails(self):
        t, clk, div, rst, _ = waves(16)
        with self.assertRaises(ValueError):
            divider.path_delays(t, np.sin(2 * np.pi * t / T), clk, [1e-12], VDD)

    def test_buffer_delay_and_duty(self):
        t = np.arange(0, 12 * T, STEP)
        cml = 0.1 * np.sin(2 * np.pi * t / T)        # rises at k T, falls at k T + T/2
        rise_d, fall_d = 40e-12, 50e-12               # delays of out's two edges
        out = square(t, np.arange(12) * T + rise_d - EDGE / 2, T / 2 + fall_d - rise_d)
        delay, duty = divider.buffer_figures(t[t > T], cml[t > T], out[t > T], VDD, T)
        self.assertAlmostEqual(delay * 1e12, 45.0, delta=0.3)
        self.assertAlmostEqual(duty, 0.54, delta=0.002)

    def test_inverted_buffer_fails(self):
        t = np.arange(0, 12 * T, STEP)
        cml = 0.1 * np.sin(2 * np.pi * t / T)
        out = square(t, np.arange(12) * T + T / 2 + 40e-12 - EDGE / 2, T / 2)
        with self.assertRaises(ValueError):
            divider.buffer_figures(t[t > T], cml[t > T], out[t > T], VDD, T)


class Fill(unittest.TestCase):
    def test_a_field_left_over_fails(self):
        with self.assertRaises(divider.SimError):
            divider.fill(divider.DECK, header="h", netlist="n")


if __name__ == "__main__":
    unittest.main()
