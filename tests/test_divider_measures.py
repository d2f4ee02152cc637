"""Known-answer tests of the divider bench's edge and count check (benches/divider.py).

Made-up waveforms: a 4 GHz clock with 10 ps edges, a reset released near a
clock rising edge, and a div_clk whose rises are placed by hand. A divider
that counts N is right; one that counts N + 1, or whose edge comes from the
clock's falling edge, is wrong; a waveform without a release fails.
ring_div16's count: a 12.5 GHz clock, en raised between two clock rises and
out's rises placed by hand (a right /16, released with the clock high or low;
a /8; a /32; a missing rise; an extra rise; a late start; a flat out); a
missing trace, unequal traces, no en rise or too short a run fail.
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


T16 = 80e-12                   # 12.5 GHz, the window's end
LAT16 = 95e-12                 # launching edge to out's rise: over a period


def waves16(ratio=16, cycles=110, t_en=2.4 * T16, drop=(), add=(), start_extra=0,
            on_en=False, flat=False):
    """t, clk, out, en for ring_div16: clk rising crossings at k T16, en
    rising through VDD/2 at T_EN, out rising LAT16 after the launching
    event: the first clk rise after en (or en itself with ON_EN, a first
    stage released while clk is high), then every RATIO clk rises; DROP
    removes the rises of those indices, ADD puts rises at those clk
    periods after the first launch; START_EXTRA delays the first launch by
    that many periods; FLAT leaves out low."""
    t = np.arange(0, cycles * T16, STEP)
    clk = square(t, np.arange(cycles) * T16 - EDGE / 2, T16 / 2)
    en = VDD * np.clip((t - t_en + EDGE / 2) / EDGE, 0, 1)
    k1 = int(np.ceil(t_en / T16))                    # first clk rise after en
    first = (t_en - k1 * T16 if on_en else 0.0) + (k1 + start_extra) * T16
    launches = [first] + [(k1 + start_extra + j * ratio) * T16 for j in range(1, cycles // ratio + 1)]
    launches = [x for i, x in enumerate(launches) if i not in drop]
    launches += [(k1 + a) * T16 for a in add]
    launches = [x for x in launches if x + LAT16 < (cycles - 1) * T16]
    out = np.zeros_like(t) if flat else square(t, [x + LAT16 - EDGE / 2 for x in sorted(launches)],
                                               3 * T16)
    return t, clk, out, en


class Div16Errors(unittest.TestCase):
    def test_right_divide_by_16_has_no_error(self):
        for on_en in (False, True):
            for t_en in (2.1 * T16, 2.4 * T16, 2.9 * T16):
                t, clk, out, en = waves16(t_en=t_en, on_en=on_en)
                err, dr, n = divider.div16_errors(t, clk, out, en, VDD)
                self.assertEqual(err, 0, (on_en, t_en))
                self.assertEqual(dr.size, 7)
                self.assertGreaterEqual(n, 2 * 16 + divider.DIV16_LAG)

    def test_divide_by_8_counts_every_extra_rise(self):
        t, clk, out, en = waves16(ratio=8)
        err, dr, _ = divider.div16_errors(t, clk, out, en, VDD)
        # 13 rises judged: the second anchors the grid, so the 7 on the
        # first's places are extra, and the place 16 before the anchor
        # (inside the start window) is missing: 8
        self.assertEqual(err, 8)
        self.assertEqual(dr.size, 13)

    def test_divide_by_32_counts_every_missing_rise(self):
        t, clk, out, en = waves16(ratio=32)
        err, dr, _ = divider.div16_errors(t, clk, out, en, VDD)
        self.assertEqual((err, dr.size), (3, 4))

    def test_one_missing_rise_is_one_error(self):
        for k in (1, 3, 5):
            t, clk, out, en = waves16(drop=(k,))
            err, dr, _ = divider.div16_errors(t, clk, out, en, VDD)
            self.assertEqual(err, 1, k)
            self.assertEqual(dr.size, 6)

    def test_one_extra_rise_is_one_error(self):
        t, clk, out, en = waves16(add=(40,))
        err, _, _ = divider.div16_errors(t, clk, out, en, VDD)
        self.assertEqual(err, 1)

    def test_late_start_misses_its_first_rise(self):
        t, clk, out, en = waves16(start_extra=16)
        err, _, _ = divider.div16_errors(t, clk, out, en, VDD)
        self.assertEqual(err, 1)

    def test_flat_out_misses_every_rise(self):
        t, clk, out, en = waves16(flat=True)
        err, dr, _ = divider.div16_errors(t, clk, out, en, VDD)
        self.assertEqual(dr.size, 0)
        self.assertEqual(err, 7)

    def test_missing_or_garbled_trace_fails(self):
        t, clk, out, en = waves16()
        with self.assertRaisesRegex(ValueError, "no out trace"):
            divider.div16_errors(t, clk, None, en, VDD)
        with self.assertRaisesRegex(ValueError, "no clk trace"):
            divider.div16_errors(t, np.array([]), out, en, VDD)
        with self.assertRaisesRegex(ValueError, "unequal length"):
            divider.div16_errors(t, clk, out[:-5], en, VDD)
        with self.assertRaisesRegex(ValueError, "en does not rise"):
            divider.div16_errors(t, clk, out, np.zeros_like(t), VDD)
        t, clk, out, en = waves16(cycles=30)
        with self.assertRaisesRegex(ValueError, "clk rises after en"):
            divider.div16_errors(t, clk, out, en, VDD)


ROMSA_PLL = Path(__file__).resolve().parent.parent / "analog" / "romsa_pll.sp"


class ClkOutLoad(unittest.TestCase):
    """clk_out is judged into the user's 30 fF only (the divider bench's
    clk_out copy): in romsa_pll nothing but its cml2cmos, Xbout, and the pin
    may be on it."""

    def users(self, text):
        return divider.net_users(text, "romsa_pll", "clk_out")

    def test_romsa_pll_has_only_the_output_buffer_on_clk_out(self):
        users = self.users(ROMSA_PLL.read_text())
        self.assertEqual([(u[0], u[2]) for u in users], [("xbout", "cml2cmos")])
        self.assertEqual(users[0][1][2], "clk_out")      # its output, not an input

    def test_known_answers(self):
        pll = """* a test macro
.subckt romsa_pll ref en clk_out
+ ring_div16 vdd vss
Xbout ph0p ph0n clk_out vdd vss cml2cmos
Xbd1  ph1p ph1n tap1 vdd vss cml2cmos
* Xd16 clk_out en ring_div16 vdd vss ring_div16
.ends
"""
        self.assertEqual([u[0] for u in self.users(pll)], ["xbout"])
        extra = pll.replace("Xbd1  ph1p ph1n tap1", "Xd16 clk_out\n+ en ring_div16 vdd vss ring_div16\nXbd1  ph1p ph1n tap1")
        self.assertEqual([u[0] for u in self.users(extra)], ["xbout", "xd16"])
        cap = pll.replace(".ends", "Cx CLK_OUT vss {1f*cap_scale}\n.ends")
        self.assertEqual([u[0] for u in self.users(cap)], ["xbout", "cx"])
        fet = pll.replace(".ends", "Nx q clk_out vss vss nmos_lvt l=20n nfin=1\n.ends")
        self.assertEqual([u[0] for u in self.users(fet)], ["xbout", "nx"])

    def test_garbled_netlist_fails(self):
        with self.assertRaisesRegex(ValueError, "no subcircuit romsa_pll"):
            self.users("* empty\n")
        with self.assertRaisesRegex(ValueError, "not a pin"):
            self.users(".subckt romsa_pll ref en vdd vss\nXbout a b clk_out vdd vss cml2cmos\n.ends\n")
        with self.assertRaisesRegex(ValueError, "cannot read"):
            self.users(".subckt romsa_pll clk_out vdd vss\nEx clk_out 0 a 0 1\n.ends\n")


class Fill(unittest.TestCase):
    def test_a_field_left_over_fails(self):
        with self.assertRaises(divider.SimError):
            divider.fill(divider.DECK, header="h", netlist="n")


if __name__ == "__main__":
    unittest.main()
