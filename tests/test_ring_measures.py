"""Known-answer tests of the ring bench's arithmetic (benches/lib/ringtune.py).

Range and overlap from made-up tuning tables, the gm's zero-current input
from a made-up sweep, the control window from made-up rows, the drift after
a band change from made-up chirps, and the swing's error; a band out of
order, a missing band or a garbled sweep must fail.
"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from lib import ngspice, ringtune  # noqa: E402
import ring  # noqa: E402
import numpy as np  # noqa: E402

LO, HI = -0.2, 0.25


def table(lo, hi):
    """Rows of a 32-band table from the frequencies at the two ends."""
    rows = []
    for b in range(32):
        rows.append({"band": b, "vc": LO, "f_ghz": lo[b]})
        rows.append({"band": b, "vc": HI, "f_ghz": hi[b]})
    return rows


def even(step=0.1, span=0.15, top=8.0):
    """Bands a STEP apart (GHz), each SPAN wide: overlap (span - step)/step."""
    lo = [top - step * b - span / 2 for b in range(32)]
    hi = [top - step * b + span / 2 for b in range(32)]
    return lo, hi


class RangeFigures(unittest.TestCase):
    def test_known_answer(self):
        lo, hi = even()
        fig = ringtune.range_figures(table(lo, hi), LO, HI)
        self.assertAlmostEqual(fig["f_low_ghz"], 8.0 - 3.1 - 0.075, places=9)
        self.assertAlmostEqual(fig["f_high_ghz"], 8.0 + 0.075, places=9)
        # each band overlaps its neighbour by 0.05 of a 0.1 step
        self.assertAlmostEqual(fig["overlap_pct"], 50.0, places=6)

    def test_ends_read_at_the_right_control(self):
        # f_low is the slowest band at the LOW end, f_high the fastest at the HIGH end
        lo, hi = even()
        fig = ringtune.range_figures(table(lo, hi), LO, HI)
        self.assertLess(fig["f_low_ghz"], min(hi))
        self.assertGreater(fig["f_high_ghz"], max(lo))
        swapped = ringtune.range_figures(
            [dict(r, vc={LO: HI, HI: LO}[r["vc"]]) for r in table(hi, lo)], LO, HI)
        self.assertAlmostEqual(swapped["f_low_ghz"], fig["f_low_ghz"], places=9)

    def test_least_overlap_either_order(self):
        # one pair pulled to a small overlap, another to a larger one: the
        # least is found whichever comes first in band order
        def pull(lo, hi, b, gap):
            hi[b + 1] = lo[b] + gap
            return 100 * gap / (0.5 * (lo[b] + hi[b]) - 0.5 * (lo[b + 1] + hi[b + 1]))

        for narrow, wide in ((3, 27), (27, 3)):
            lo, hi = even()
            want = pull(lo, hi, narrow, 0.01)
            other = pull(lo, hi, wide, 0.03)
            self.assertLess(want, other)
            fig = ringtune.range_figures(table(lo, hi), LO, HI)
            self.assertEqual(fig["least_pair"], (narrow, narrow + 1))
            self.assertAlmostEqual(fig["overlap_pct"], want, places=6)

    def test_least_overlap_exact(self):
        # one band's high end pulled down: bands 9 and 10 overlap by 0.02 GHz
        # against a step whose mids move with it; worked by hand
        lo, hi = even()
        hi[10] = lo[9] + 0.02
        mid9 = 0.5 * (lo[9] + hi[9])
        mid10 = 0.5 * (lo[10] + hi[10])
        want = 100 * 0.02 / (mid9 - mid10)
        fig = ringtune.range_figures(table(lo, hi), LO, HI)
        self.assertEqual(fig["least_pair"], (9, 10))
        self.assertAlmostEqual(fig["overlap_pct"], want, places=6)
        # and a gap reads negative, not as overlap
        hi[10] = lo[9] - 0.02
        fig = ringtune.range_figures(table(lo, hi), LO, HI)
        self.assertLess(fig["overlap_pct"], 0.0)

    def test_band_out_of_order_fails(self):
        lo, hi = even()
        lo[12], lo[13] = lo[13], lo[12]
        hi[12], hi[13] = hi[13], hi[12]
        with self.assertRaises(ValueError):
            ringtune.range_figures(table(lo, hi), LO, HI)

    def test_control_sign_swapped_fails(self):
        lo, hi = even()
        with self.assertRaises(ValueError):
            ringtune.range_figures(table(hi, lo), LO, HI)

    def test_missing_band_fails(self):
        lo, hi = even()
        rows = [r for r in table(lo, hi) if not (r["band"] == 17 and r["vc"] == HI)]
        with self.assertRaises(ValueError):
            ringtune.range_figures(rows, LO, HI)
        rows = [r for r in table(lo, hi) if r["band"] != 31]
        with self.assertRaises(ValueError):
            ringtune.range_figures(rows, LO, HI)

    def test_other_control_ignored(self):
        # rows at another control (the swing points) do not enter
        lo, hi = even()
        rows = table(lo, hi) + [{"band": 0, "vc": 0.0, "f_ghz": 99.0}]
        fig = ringtune.range_figures(rows, LO, HI)
        self.assertAlmostEqual(fig["f_high_ghz"], 8.075, places=9)


class HoldInput(unittest.TestCase):
    def test_known_answer(self):
        # i = 2 uS (v - 3 mV): zero at +3 mV, on a 1 mV grid and off it
        vin = [k * 1e-3 for k in range(-10, 11)]
        cur = [2e-6 * (v - 3e-3) for v in vin]
        self.assertAlmostEqual(ringtune.hold_input(vin, cur), 3e-3, places=12)
        cur = [2e-6 * (v + 4.5e-3) for v in vin]
        self.assertAlmostEqual(ringtune.hold_input(vin, cur), -4.5e-3, places=12)

    def test_falling_current(self):
        vin = [k * 1e-3 for k in range(-10, 11)]
        cur = [-1e-6 * (v - 2.5e-3) for v in vin]
        self.assertAlmostEqual(ringtune.hold_input(vin, cur), 2.5e-3, places=12)

    def test_no_crossing(self):
        vin = [k * 1e-3 for k in range(-10, 11)]
        self.assertIsNone(ringtune.hold_input(vin, [1e-6 + 1e-5 * v for v in vin]))

    def test_garbled(self):
        vin = [k * 1e-3 for k in range(-10, 11)]
        with self.assertRaises(ValueError):
            ringtune.hold_input(vin, [1.0, -1.0] * 10 + [1.0])
        with self.assertRaises(ValueError):
            ringtune.hold_input(vin, [0.0] * 3)


class WindowEnds(unittest.TestCase):
    @staticmethod
    def rows(slope_lo, slope_hi):
        """Input error |e| = slope * vc^2 on each side, cm = 0.34 - 0.5 vc^2."""
        out = []
        for k in range(-40, 41):
            vc = k * 0.01
            s = slope_lo if vc < 0 else slope_hi
            out.append((vc, (1 if vc >= 0 else -1) * s * vc * vc, 0.34 - 0.5 * vc * vc))
        return out

    def test_known_answer_unequal_sides(self):
        # 10 mV at vc^2 = 0.01 / slope: slope 0.25 -> 0.2 V, slope 0.16 -> 0.25 V;
        # both orders, so neither side is read from the other
        for s_lo, s_hi, want_lo, want_hi in ((0.25, 0.16, -0.2, 0.25), (0.16, 0.25, -0.25, 0.2)):
            lo, clo, hi, chi = ringtune.window_ends(self.rows(s_lo, s_hi))
            self.assertAlmostEqual(lo, want_lo, delta=1e-3)
            self.assertAlmostEqual(hi, want_hi, delta=1e-3)
            self.assertAlmostEqual(clo, 0.34 - 0.5 * want_lo ** 2, delta=2e-4)
            self.assertAlmostEqual(chi, 0.34 - 0.5 * want_hi ** 2, delta=2e-4)

    def test_order_of_rows_does_not_matter(self):
        rows = self.rows(0.25, 0.16)
        self.assertEqual(ringtune.window_ends(rows), ringtune.window_ends(rows[::-1]))

    def test_never_reached_fails(self):
        with self.assertRaises(ValueError):
            ringtune.window_ends(self.rows(0.01, 0.25))

    def test_jump_to_no_crossing_fails(self):
        rows = [(vc, None if vc > 0.1 else e, c) for vc, e, c in self.rows(0.25, 0.16)]
        with self.assertRaises(ValueError):
            ringtune.window_ends(rows)

    def test_no_zero_row_fails(self):
        rows = [r for r in self.rows(0.25, 0.16) if r[0] != 0.0]
        with self.assertRaises(ValueError):
            ringtune.window_ends(rows)


class CentreWindow(unittest.TestCase):
    def test_known_answer(self):
        win = ringtune.centre_window([(0.0, 0.4e-3, 0.349)])
        self.assertEqual((win.low_v, win.high_v), (0.0, 0.0))
        self.assertAlmostEqual(win.cm(0.0), 0.349, delta=1e-12)
        with self.assertRaises(ngspice.SimError):          # no control but the centre
            win.cm(0.1)

    def test_not_held_or_garbled_fails(self):
        for rows in ([(0.0, None, float("nan"))], [(0.0, 0.012, 0.35)], [(0.0, -0.010, 0.35)],
                     [(0.1, 0.001, 0.35)], [], [(0.0, 0.001, 0.35), (0.01, 0.001, 0.35)]):
            with self.assertRaises(ValueError, msg=rows):
                ringtune.centre_window(rows)


class SwingSchedule(unittest.TestCase):
    def test_reads_after_ten_periods(self):
        per = [0.27e-9, 0.25e-9, 0.24e-9]
        steps, reads, tstop = ringtune.swing_schedule([-0.3, 0.0, 0.3], per, skip=10)
        self.assertEqual([v for _, v in steps], [-0.3, 0.0, 0.3])
        self.assertEqual(reads[0], ("0", 11, 0.0))
        for (t, _), (_, rise, after), p in zip(steps[1:], reads[1:], per[1:]):
            self.assertEqual(rise, 1)
            self.assertGreaterEqual(after - t, 10 * p - 1e-15)
        self.assertGreater(tstop, reads[-1][2] + 2 * per[-1])

    def test_reads_miss_every_reference_edge(self):
        # periods that would put a read on the edge at 4.05 or 8.05 ns
        for p in (0.2e-9, 0.22e-9, 0.25e-9, 0.3e-9):
            steps, reads, tstop = ringtune.swing_schedule([-0.3, 0.0, 0.3], [p] * 3)
            edges = [ringtune.TREF1 + n * ringtune.T_REF for n in range(1, 5)]
            for _, _, after in reads[1:]:
                for e in edges:
                    clear = after >= e + ringtune.KICK + 2 * p or after + 2.1 * p <= e
                    self.assertTrue(clear, f"read at {after:.3e} s meets the edge at {e:.3e} s")

    def test_first_read_past_the_second_edge_fails(self):
        with self.assertRaises(ValueError):
            ringtune.swing_schedule([0.0, 0.1], [0.4e-9, 0.4e-9])
        with self.assertRaises(ValueError):
            ringtune.swing_schedule([0.0, 0.1], [0.25e-9])


class StepFor(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(ringtune.step_for(0.25e-9), 2e-12, delta=1e-18)     # 4 GHz: 2 ps
        self.assertAlmostEqual(ringtune.step_for(0.1e-9), 2e-12, delta=1e-18)      # 10 GHz: 2 ps
        self.assertAlmostEqual(ringtune.step_for(0.083e-9), 1.6e-12, delta=1e-18)  # 12 GHz
        self.assertAlmostEqual(ringtune.step_for(0.05e-9), 1e-12, delta=1e-18)     # 20 GHz
        self.assertLessEqual(ringtune.step_for(1e-9), 2e-12)


class Finer(unittest.TestCase):
    def test_known_answers(self):
        # over 1 ps: 1 ps (ff's stops at 2 ps ran at 1 ps); then half, in 0.1 ps
        for step, want in ((2e-12, 1e-12), (1.5e-12, 1e-12), (1e-12, 0.5e-12),
                           (0.5e-12, 0.2e-12), (0.1e-12, 0.1e-12)):
            self.assertAlmostEqual(ringtune.finer(step), want, delta=1e-18)


class PlateGuess(unittest.TestCase):
    def test_band_bits(self):
        names = ["ph0p", "xr.xd0.xp0", "xr.xd0.xn4", "xr.xd3.yp2", "xr.xd2.yn1", "xr.xd1.gps"]
        # band 5: bits 0 and 2 on (plate at vss), 1 and 4 off (plate at vdd)
        self.assertEqual(ringtune.plate_guess(names, 5, 0.7),
                         {"xr.xd0.xp0": 0.0, "xr.xd0.xn4": 0.7, "xr.xd3.yp2": 0.0,
                          "xr.xd2.yn1": 0.7})

    def test_no_plates_no_guess(self):
        self.assertEqual(ringtune.plate_guess(["ph0p", "sp"], 31, 0.7), {})


class InitialState(unittest.TestCase):
    def test_plates_left_to_the_op(self):
        # from the kick: the eight phases and the hold nodes, no band plate
        ic = ringtune.initial_state(10, 0.7)
        self.assertEqual(sorted(ic), sorted(["ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n",
                                             "ph3p", "ph3n", "sp", "sn"]))
        self.assertAlmostEqual(ic["ph2p"], 0.45, places=9)
        # from a running ring: every node but the driven ones and the plates
        snap = {"ph0p": 0.61, "xr.xd1.gps": 0.5, "xr.xd0.xp3": 0.7, "xr.xd3.yn0": 0.0,
                "vcp": 0.4, "band2": 0.7}
        self.assertEqual(ringtune.initial_state(31, 0.7, snapshot=snap),
                         {"ph0p": 0.61, "xr.xd1.gps": 0.5})

    def test_buffers_have_no_hold_nodes(self):
        self.assertIn("sp", ringtune.initial_state(0, 0.7))
        self.assertNotIn("sp", ringtune.initial_state(0, 0.7, load="buffers"))


def chirp(f_before, f_after, changes, tstop, step=2e-12, tau=None):
    """ph0p - ph0n of a ring at F_BEFORE that steps to F_AFTER at each time
    of CHANGES in turn (alternating), the new frequency reached at once or,
    with TAU, approached exponentially from the old one."""
    t = np.arange(0.0, tstop, step)
    f = np.full_like(t, f_before)
    now, old = f_before, f_before
    for k, tc in enumerate(changes):
        new = f_after if k % 2 == 0 else f_before
        if tau is None:
            f[t >= tc] = new
        else:
            m = t >= tc
            f[m] = new + (old - new) * np.exp(-(t[m] - tc) / tau)
        old = new
    phase = 2 * np.pi * np.cumsum(f) * step
    return t, 0.25 * np.sin(phase)


class BandDrift(unittest.TestCase):
    SPAN = (6e-9, 10e-9)

    def runs(self, f_before, f_after, tau=None, f_settled=None):
        """The change run (F_BEFORE to F_AFTER at 2 ns, with TAU) and the
        settled run (at F_SETTLED, default F_AFTER)."""
        change = chirp(f_before, f_after, [2e-9], 19e-9, tau=tau)
        settled = chirp(f_after if f_settled is None else f_settled, 0.0, [], 10.01e-9)
        return change, settled

    def test_settled_ring_has_no_drift(self):
        change, settled = self.runs(4.0e9, 4.2e9)
        row = ringtune.band_drift(change, settled, 2e-9, span=self.SPAN)
        self.assertAlmostEqual(row["f_after_ghz"], 4.2, delta=2e-4)
        self.assertAlmostEqual(row["f_settled_ghz"], 4.2, delta=2e-5)
        self.assertLess(abs(row["drift_pct"]), 0.005)

    def test_creep_has_its_sign(self):
        # 8 ns settling: e^-2 of the 5 % step is left at 16 ns, about 0.64 %
        change, settled = self.runs(4.0e9, 4.2e9, tau=8e-9)
        up = ringtune.band_drift(change, settled, 2e-9, span=self.SPAN)
        self.assertAlmostEqual(up["drift_pct"], -5.0 / 1.05 * np.exp(-2), delta=0.06)
        change, settled = self.runs(4.2e9, 4.0e9, tau=8e-9)
        down = ringtune.band_drift(change, settled, 2e-9, span=self.SPAN)
        self.assertAlmostEqual(down["drift_pct"], 5.0 * np.exp(-2), delta=0.06)
        # twice the settling time: the drift grows by e^1
        change, settled = self.runs(4.0e9, 4.2e9, tau=16e-9)
        up2 = ringtune.band_drift(change, settled, 2e-9, span=self.SPAN)
        self.assertAlmostEqual(up2["drift_pct"] / up["drift_pct"], np.exp(1), delta=0.1)

    def test_each_run_read_for_its_own_figure(self):
        # the change run at 4.2 GHz 16 ns after, the settled run at 4.21 GHz
        # (-0.2375 %) or 4.19 GHz (+0.2387 %)
        for f_set in (4.21e9, 4.19e9):
            change, settled = self.runs(4.0e9, 4.2e9, f_settled=f_set)
            row = ringtune.band_drift(change, settled, 2e-9, span=self.SPAN)
            self.assertAlmostEqual(row["f_after_ghz"], 4.2, delta=2e-4)
            self.assertAlmostEqual(row["f_settled_ghz"], f_set * 1e-9, delta=2e-5)
            self.assertAlmostEqual(row["drift_pct"], 100 * (4.2e9 / f_set - 1), delta=0.005)
        # the runs given the other way round: the 10 ns settled run has no
        # reading 16 ns after the change
        with self.assertRaises(ValueError):
            ringtune.band_drift(settled, change, 2e-9, span=self.SPAN)

    def test_short_or_garbled_run_fails(self):
        change, settled = self.runs(4.0e9, 4.2e9)
        t, x = change
        with self.assertRaises(ValueError):                    # no reading 16 ns after
            ringtune.band_drift((t[t < 17e-9], x[t < 17e-9]), settled, 2e-9, span=self.SPAN)
        ts, xs = settled
        with self.assertRaises(ValueError):                    # settled run ends in its span
            ringtune.band_drift(change, (ts[ts < 6.3e-9], xs[ts < 6.3e-9]), 2e-9,
                                span=self.SPAN)
        with self.assertRaises(ValueError):                    # unequal vectors
            ringtune.band_drift((t, x[:-1]), settled, 2e-9, span=self.SPAN)
        x = x.copy()
        x[100] = np.nan
        with self.assertRaises(ValueError):
            ringtune.band_drift((t, x), settled, 2e-9, span=self.SPAN)


class BandHint(unittest.TestCase):
    def test_known_answer(self):
        # band 28 from band 16 at 5 GHz: 200 ps x (12 + 28) / (12 + 16) x 1.1
        self.assertAlmostEqual(ringtune.band_hint({16: 5e9}, 28), 1.1 * 200e-12 * 40 / 28,
                               delta=1e-18)
        # a faster band is hinted shorter
        self.assertAlmostEqual(ringtune.band_hint({16: 5e9}, 4, slack=1.0), 200e-12 * 16 / 28,
                               delta=1e-18)

    def test_nearest_band_either_order(self):
        for seen in ({12: 4e9, 20: 3e9}, {20: 3e9, 12: 4e9}):
            self.assertAlmostEqual(ringtune.band_hint(seen, 13, slack=1.0),
                                   250e-12 * 25 / 24, delta=1e-18)
            self.assertAlmostEqual(ringtune.band_hint(seen, 19, slack=1.0),
                                   1 / 3e9 * 31 / 32, delta=1e-18)

    def test_nothing_measured(self):
        self.assertIsNone(ringtune.band_hint({}, 12))


class RingFigures(unittest.TestCase):
    def test_off_capacitance(self):
        self.assertEqual(ring.off_capacitance(11, 12), 3)      # 01011 -> 01100
        self.assertEqual(ring.off_capacitance(12, 11), 4)
        self.assertEqual(ring.off_capacitance(12, 13), 0)
        self.assertEqual(ring.off_capacitance(24, 23), 8)

    def test_drift_pair(self):
        self.assertEqual(ring.drift_pair(12), (11, 12))        # 3 + 4 against 0 + 1
        self.assertEqual(ring.drift_pair(23), (23, 24))        # 0 + 1 against 7 + 8
        self.assertEqual(ring.drift_pair(0), (0, 1))
        self.assertEqual(ring.drift_pair(31), (30, 31))

    def test_swing_error_worst_signed(self):
        rows = [{"swing_p_mv": 205.0, "swing_n_mv": 200.0},
                {"swing_p_mv": 212.0, "swing_n_mv": 199.0}]
        err, lo, hi = ring.swing_error(rows, 0.205)
        self.assertAlmostEqual(err, 100 * (212 / 205 - 1), places=9)
        self.assertEqual((lo, hi), (199.0, 212.0))
        rows[0]["swing_n_mv"] = 190.0                          # the low side is now worst
        self.assertAlmostEqual(ring.swing_error(rows, 0.205)[0], 100 * (190 / 205 - 1), places=9)
        # half the target: +100 %
        self.assertAlmostEqual(ring.swing_error([{"swing_p_mv": 410.0, "swing_n_mv": 410.0}],
                                                0.205)[0], 100.0, places=9)

    def test_swing_error_garbled(self):
        with self.assertRaises(ValueError):
            ring.swing_error([], 0.205)
        with self.assertRaises(ValueError):
            ring.swing_error([{"swing_p_mv": 0.0, "swing_n_mv": 200.0}], 0.205)
        with self.assertRaises(KeyError):
            ring.swing_error([{"swing_p_mv": 200.0}], 0.205)

    def test_interpolated_period(self):
        # 3.8 / 4.0 / 4.3 GHz at -0.2 / 0 / +0.25 V: 4.15 GHz at +0.125 V
        self.assertAlmostEqual(ring.interpolated_period((3.8, 4.3), 4.0, 0.125, -0.2, 0.25),
                               1e-9 / 4.15, delta=1e-16)
        self.assertAlmostEqual(ring.interpolated_period((3.8, 4.3), 4.0, -0.1, -0.2, 0.25),
                               1e-9 / 3.9, delta=1e-16)


if __name__ == "__main__":
    unittest.main()


class NearestBand(unittest.TestCase):
    """ringtune.nearest_band: the band nearest a target from few runs."""

    @staticmethod
    def ring(c0=12.0, f16=3.4e9, wobble=0.01):
        import math

        def f_at(b):
            return f16 * (c0 + 16) / (c0 + b) * (1 + wobble * math.sin(b))
        return f_at

    def check(self, target, **kw):
        f_at = self.ring(**kw)
        calls = []

        def counted(b):
            calls.append(b)
            return f_at(b)
        band, seen = ringtune.nearest_band(counted, target)
        best = min(range(32), key=lambda b: abs(f_at(b) - target))
        self.assertEqual(band, best)
        self.assertEqual(len(calls), len(set(calls)), "a band measured twice")
        return calls

    def test_typical_three_runs(self):
        self.assertEqual(len(self.check(4e9)), 3)

    def test_fast_ring_and_other_law(self):
        self.assertLessEqual(len(self.check(4e9, f16=4.9e9, c0=10.0)), 4)

    def test_ends(self):
        self.check(9e9)     # faster than band 0: band 0
        self.check(1e9)     # slower than band 31: band 31

    def test_frequency_rising_with_band_fails(self):
        with self.assertRaises(ValueError):
            ringtune.nearest_band(lambda b: 3e9 + 0.1e9 * b, 4e9)

    def test_non_positive_fails(self):
        with self.assertRaises(ValueError):
            ringtune.nearest_band(lambda b: 0.0, 4e9)
