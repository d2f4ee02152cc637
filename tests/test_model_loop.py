"""Known-answer tests of the model bench's loop response (benches/model.py)
and of the fit's band fill and parameter file (model/fit.py).  No simulator.

The loop is G(s) = Ks Gm Zd(s) Kvco / s exp(-s T/2), H = G / (1 + G),
Zd = (R + 1/sC1) || 1/sC2 (architecture, "Loop design").

  - closed forms: with C2 = 0 and no delay the loop is the textbook type-2
    second-order one, wn^2 = K/C1, 2 zeta wn = K R (K = Ks Gm Kvco), whose
    -3 dB frequency and peak are known in closed form; with C1 so large
    that it is a short, the loop is first order and its -3 dB point is
    K R / 2 pi;
  - design review DR-1: its failing case (unity gain 8 MHz, zero 2 MHz,
    pole 32 MHz, the hold's 2 ns delay) gives -3 dB at 13.8 MHz, the
    review's own figure: a factor of two in the loop gain moves the
    bandwidth far past the stated +-0.1 MHz;
  - the hold delay: the same case's peaking is 1.765 dB with the 2 ns
    delay (the closed-form G evaluated on a dense grid, written out in this
    test apart from the bench's code) against 1.568 dB without: a missing
    delay moves the peaking past the stated +-0.02 dB;
  - the fit's period against band code, on made-up periods whose fill is
    known; the kick's step fit on made-up crossings; the parameter file's
    writer refuses a missing or non-finite value and reads back what it
    wrote.
"""
import contextlib
import importlib.util
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
sys.modules["model_bench"] = bench
_spec.loader.exec_module(bench)
fit = bench.fit

R = 10e3


def dr1_case():
    """DR-1's failing case: R 10 kOhm, C1 for a 2 MHz zero, C2 for a 32 MHz
    pole (R C1 C2 / (C1 + C2)), K for |G| = 1 at 8 MHz without the delay.
    Returns (K, C1, C2) with K = Ks Gm Kvco in A/V x rad/s/V... (S rad/s)."""
    c1 = 1 / (2 * math.pi * 2e6 * R)
    cs = 1 / (2 * math.pi * 32e6 * R)
    c2 = cs * c1 / (c1 - cs)
    w = 2 * math.pi * 8e6
    z1 = R + 1 / (1j * w * c1)
    zd = z1 / (1 + 1j * w * c2 * z1)
    return 1 / abs(zd / (1j * w)), c1, c2


def dense_peak_db(k, c1, c2, delay):
    """Peaking of H by brute force, written out apart from the bench: |H|
    on 400 000 log-spaced points from 0.1 to 1000 MHz."""
    f = np.logspace(5, 9, 400_000)
    w = 2 * np.pi * f
    num = k * (R + 1 / (1j * w * c1))
    den = (1j * w) * (1 + 1j * w * c2 * (R + 1 / (1j * w * c1)))
    g = num / den * np.exp(-1j * w * delay)
    return float(np.max(20 * np.log10(abs(g / (1 + g)))))


class ClosedForms(unittest.TestCase):
    def test_first_order(self):
        # C1 = 1 F is a short; no C2, no delay: G = K R / s
        k = 2 * math.pi * 9e6 / R
        res = bench.loop_figures(1.0, k, R, 1.0, 0.0, 1.0, 0.0)
        self.assertAlmostEqual(res["bw_hz"] / 9e6, 1.0, places=6)
        self.assertAlmostEqual(res["pm_deg"], 90.0, places=3)
        self.assertLess(res["peak_db"], 1e-6)

    def test_second_order(self):
        for zeta, fn in ((0.5, 4e6), (0.707, 5e6), (1.2, 3e6)):
            wn = 2 * math.pi * fn
            c1 = 16e-12
            k = wn ** 2 * c1
            r = 2 * zeta * wn / k
            res = bench.loop_figures(1.0, k, r, c1, 0.0, 1.0, 0.0)
            a = 1 + 2 * zeta ** 2
            f3 = fn * math.sqrt(a + math.sqrt(a * a + 1))
            self.assertAlmostEqual(res["bw_hz"] / f3, 1.0, places=6, msg=f"zeta {zeta}")
            # peak at x = (w/wn)^2 = (sqrt(1 + 8 zeta^2) - 1) / (4 zeta^2)
            x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
            h2 = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
            self.assertAlmostEqual(res["peak_db"], 10 * math.log10(h2), places=6)
            self.assertAlmostEqual(res["f_peak_hz"] / (fn * math.sqrt(x)), 1.0, places=3)

    def test_bandwidth_scan_ignores_the_peak(self):
        # a lightly damped loop: |H| peaks well above 1 before its -3 dB point
        wn, c1, zeta = 2 * math.pi * 4e6, 16e-12, 0.25
        k = wn ** 2 * c1
        res = bench.loop_figures(1.0, k, 2 * zeta * wn / k, c1, 0.0, 1.0, 0.0)
        a = 1 + 2 * zeta ** 2
        self.assertAlmostEqual(res["bw_hz"] / (4e6 * math.sqrt(a + math.sqrt(a * a + 1))), 1, 6)
        self.assertGreater(res["peak_db"], 4.0)


class DesignReview(unittest.TestCase):
    """DR-1's failing case, with the hold delay T/2 = 2 ns."""
    BW_MHZ, BW_TOL = 13.8, 0.1          # the review's figure
    PEAK_DB, PEAK_TOL = 1.765, 0.02     # dense evaluation, dense_peak_db

    def figures(self, gain=1.0, delay=2e-9):
        k, c1, c2 = dr1_case()
        return bench.loop_figures(0.25, k * gain / 0.25, R, c1, c2, 1.0, delay)

    def test_bandwidth_known_answer(self):
        self.assertAlmostEqual(self.figures()["bw_hz"] / 1e6, self.BW_MHZ, delta=self.BW_TOL)

    def test_factor_two_in_loop_gain_is_caught(self):
        for gain in (2.0, 0.5):
            bw = self.figures(gain)["bw_hz"] / 1e6
            self.assertGreater(abs(bw - self.BW_MHZ), 10 * self.BW_TOL, msg=f"gain x{gain}")

    def test_peaking_known_answer(self):
        k, c1, c2 = dr1_case()
        self.assertAlmostEqual(dense_peak_db(k, c1, c2, 2e-9), self.PEAK_DB, delta=0.002)
        self.assertAlmostEqual(self.figures()["peak_db"], self.PEAK_DB, delta=self.PEAK_TOL)

    def test_missing_hold_delay_is_caught(self):
        k, c1, c2 = dr1_case()
        without = self.figures(delay=0.0)["peak_db"]
        self.assertAlmostEqual(without, dense_peak_db(k, c1, c2, 0.0), delta=0.002)
        self.assertGreater(abs(without - self.PEAK_DB), 5 * self.PEAK_TOL)
        # and the bandwidth moves too (12.3 against 13.8 MHz)
        self.assertGreater(abs(self.figures(delay=0.0)["bw_hz"] / 1e6 - self.BW_MHZ),
                           10 * self.BW_TOL)

    def test_plan(self):
        # the architecture's plan at tt: Ks 0.25 V/rad, Gm R 0.020, Kvco 1.3
        # GHz/V, 16 pF, 0.6 pF, T/2 2 ns: -3 dB near 10 MHz, peaking 1.1 dB
        res = bench.loop_figures(0.25, 2e-6, R, 16e-12, 0.6e-12, 2 * math.pi * 1.3e9, 2e-9)
        self.assertAlmostEqual(res["peak_db"], 1.1, delta=0.05)
        self.assertAlmostEqual(res["bw_hz"] / 1e6, 10.2, delta=0.4)

    def test_unstable_loop_refused(self):
        # far too much gain for the 2 ns delay: no phase margin
        k, c1, c2 = dr1_case()
        with self.assertRaises(ValueError):
            bench.loop_figures(1.0, k * 60, R, c1, c2, 1.0, 2e-9)

    def test_bad_input_refused(self):
        for bad in (float("nan"), -1.0, 0.0):
            with self.assertRaises(ValueError):
                bench.loop_figures(bad, 2e-6, R, 16e-12, 0.6e-12, 8e9, 2e-9)


# ---------------------------------------------------------------- the fit
def made_up_params(vcs=(-0.2, 0.0, 0.2)):
    """A complete parameter set: ring f linear in vc (1.2 GHz/V) about a
    period of 120 ps + 11 ps x band; everything else plausible."""
    ring_f, ring_amp = {}, {}
    for b in range(32):
        f0 = 1 / (120e-12 + 11e-12 * b)
        for vc in vcs:
            ring_f[(b, vc)] = f0 + 1.2e9 * vc
            ring_amp[(b, vc)] = 0.19 - 0.1 * vc * vc
    return {
        "t_ref": 4e-9, "ring_f": ring_f, "ring_amp": ring_amp, "ring_slew_ratio": 1.03,
        "samp_delay": 81e-12, "samp_kick": 0.96e-12,
        "gm": {c: (2.05e-6 * (13 + c) / 22, 1.57e-7 * (13 + c) / 22) for c in range(32)},
        "gm_offset": 2e-7, "lf_r": 1e4, "lf_c1": 16e-12, "lf_c2": 0.6e-12, "lf_dv": 0.0997,
        "pfd_d": {b: 31e-12 + 1e-12 * b for b in range(32)}, "pfd_offset": 3e-12,
        "pfd_min_pulse": 55e-12, "cp_i": {c: 13.2e-6 * (13 + c) / 22 for c in range(32)},
        "div_delay": -4e-12, "samp_acq_up": 0.86, "samp_acq_dn": 0.85, "samp_acq_even": 1.5,
    }


class BandFill(unittest.TestCase):
    def test_linear_periods_are_filled_exactly(self):
        t = {b: 100e-12 + 12e-12 * b for b in (0, 8, 16, 24, 31)}
        out = fit.fill_bands(t)
        for b in range(32):
            self.assertAlmostEqual(out[b] / (100e-12 + 12e-12 * b), 1.0, places=12)
        line, _, fill, _ = fit.band_fit_check(t)
        self.assertAlmostEqual(line, 0.0, places=12)
        self.assertAlmostEqual(fill, 0.0, places=12)

    def test_curved_periods_known_answer(self):
        # T = 100 + 12 b + 0.1 b^2 ps, measured at 0, 8, 16
        per = lambda b: (100 + 12 * b + 0.1 * b * b) * 1e-12   # noqa: E731
        t = {b: per(b) for b in (0, 8, 16)}
        out = fit.fill_bands(t)
        self.assertAlmostEqual(out[4], 151.2e-12, delta=1e-18)       # (100 + 202.4) / 2
        self.assertAlmostEqual(out[12], (202.4 + 317.6) / 2 * 1e-12, delta=1e-18)
        self.assertAlmostEqual(out[20], (317.6 + (317.6 - 202.4) * 0.5) * 1e-12, delta=1e-18)
        _, _, fill, band = fit.band_fit_check(t)
        self.assertEqual(band, 8)
        self.assertAlmostEqual(fill, 202.4 / 208.8 - 1, places=12)

    def test_ring_tables_from_rows(self):
        rows = []
        for b in (0, 8, 16, 24, 31):
            for vc in (-0.1, 0.0, 0.1):
                t = (100 + 12 * b) * 1e-12 * (1 - 0.2 * vc)
                rows.append({"band": b, "vc": vc, "f_ghz": 1e-9 / t,
                             "swing_p_mv": 190 - b, "swing_n_mv": 188 - b})
        f, a, _ = fit.ring_tables(rows)
        self.assertAlmostEqual(f[(12, 0.1)] * (100 + 144) * 1e-12 * 0.98, 1.0, places=9)
        self.assertAlmostEqual(a[(12, 0.0)], (189 - 12) * 1e-3, places=12)
        self.assertEqual(len(f), 32 * 3)

    def test_interpolation_as_the_model_reads_it(self):
        tab = {(3, -0.1): 3.8e9, (3, 0.0): 4.0e9, (3, 0.1): 4.1e9}
        self.assertAlmostEqual(fit.interp(tab, 3, 0.05), 4.05e9)
        self.assertAlmostEqual(fit.interp(tab, 3, 0.2), 4.2e9)          # end segment extended
        self.assertAlmostEqual(fit.slope(tab, 3, -0.05), 2e9)
        self.assertAlmostEqual(fit.slope(tab, 3, 0.0), 1.5e9)           # grid point: the mean
        self.assertAlmostEqual(fit.lock_control(tab, 3, 3.9e9), -0.05)
        self.assertIsNone(fit.lock_control(tab, 3, 4.5e9))


class KickFit(unittest.TestCase):
    def test_steps_at_two_instants(self):
        # a 4 GHz ring drifting slowly, delayed 1.6 ps at 2.8 ns and 0.95 ps
        # at 6.8 ns; the crossings next to each instant are disturbed (the
        # switches' transient) and must be left out
        per, k = 250e-12, np.arange(48)
        base = 0.2e-9 + k * per + 2e-17 * k ** 2
        s2, s3 = 2.8e-9 + 10e-12, 6.8e-9 + 10e-12
        cross = base + 1.6e-12 * (base > s2) + 0.95e-12 * (base > s3)
        near = (abs(base - s2) < per) | (abs(base - s3) < per)
        cross = np.where(near, cross + 0.7e-12, cross)
        kicks, period, drift, resid = fit.kick_fit(cross, [s2, s3], per, skip=1e-9)
        self.assertAlmostEqual(kicks[0] * 1e12, 1.6, places=6)
        self.assertAlmostEqual(kicks[1] * 1e12, 0.95, places=6)
        # the period at the first crossing fitted (k = 4, after skip)
        self.assertAlmostEqual(period / (per + 2 * 2e-17 * 4), 1.0, places=9)
        self.assertAlmostEqual(drift / 2e-17, 1.0, places=6)
        self.assertLess(resid, 1e-18)

    def test_too_few_crossings_refused(self):
        per = 250e-12
        cross = 1.1e-9 + np.arange(8) * per
        with self.assertRaises(fit.FitError):
            fit.kick_fit(cross, [1.6e-9, 2.6e-9], per, skip=1e-9)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        p = made_up_params()
        with tempfile.TemporaryDirectory() as d:
            path = fit.write_params(Path(d) / "p.params", p, head=["made up"],
                                    notes={"samp_kick": "a note"})
            text = path.read_text()
            self.assertIn("# a note\nsamp_kick", text)
            q = fit.read_params(path)
        self.assertEqual(set(q), set(p))
        self.assertAlmostEqual(q["ring_f"][(12, 0.2)] / p["ring_f"][(12, 0.2)], 1, places=7)
        self.assertAlmostEqual(q["gm"][15][1] / p["gm"][15][1], 1, places=7)
        self.assertAlmostEqual(q["div_delay"], -4e-12)

    def refused(self, p):
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "p.params"
            with self.assertRaises(ValueError):
                fit.write_params(path, p)
            self.assertFalse(path.exists())

    def test_missing_value_refused(self):
        for name in ("samp_kick", "pfd_offset", "gm"):
            p = made_up_params()
            del p[name]
            self.refused(p)
        p = made_up_params()
        p["div_delay"] = None
        self.refused(p)

    def test_sixteen_codes_refused_clearly(self):
        # a file of the 4-bit trim: gm and cp_i at codes 0..15 only
        p = made_up_params()
        p["gm"] = {c: v for c, v in p["gm"].items() if c < 16}
        p["cp_i"] = {c: v for c, v in p["cp_i"].items() if c < 16}
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(ValueError) as e:
                fit.write_params(Path(d) / "p.params", p)
            self.assertIn("entries at codes 0..15, the trim has 0..31", str(e.exception))
            self.assertIn("regenerate it with model/fit.py", str(e.exception))
            # and read back from a file written before the change
            q = made_up_params()
            path = fit.write_params(Path(d) / "q.params", q)
            text = "".join(l for l in path.read_text().splitlines(True)
                           if not (l.split()[:1] in (["gm"], ["cp_i"]) and int(l.split()[1]) >= 16))
            path.write_text(text)
            with self.assertRaises(ValueError) as e:
                fit.read_params(path)
            self.assertIn("the trim has 0..31", str(e.exception))

    def test_gm_table_must_rise_with_the_code(self):
        p = made_up_params()
        gm = dict(p["gm"])
        pump = {c: (i, i) for c, i in p["cp_i"].items()}
        fit.gm_rising(gm, pump)                   # the law: no error
        # a 4-bit gm swept over 32 codes: codes 16..31 repeat 0..15
        four = {c: gm[c % 16] for c in range(32)}
        with self.assertRaises(fit.FitError) as e:
            fit.gm_rising(four, pump)
        self.assertIn("does not rise with the code at 16", str(e.exception))
        # bit 1 swapped with bit 0 in the pump
        swapped = {c: pump[(c & ~3) | ((c & 1) << 1) | ((c >> 1) & 1)] for c in range(32)}
        with self.assertRaises(fit.FitError):
            fit.gm_rising(gm, swapped)
        # sixteen codes only
        with self.assertRaises(fit.FitError) as e:
            fit.gm_rising({c: gm[c] for c in range(16)}, pump)
        self.assertIn("at codes 0..15, want 0..31", str(e.exception))

    def test_non_finite_refused(self):
        for bad in (float("nan"), float("inf")):
            p = made_up_params()
            p["samp_delay"] = bad
            self.refused(p)
            p = made_up_params()
            p["ring_f"][(7, 0.0)] = bad
            self.refused(p)
            p = made_up_params()
            p["gm"][3] = (bad, 1.5e-7)
            self.refused(p)

    def test_incomplete_tables_refused(self):
        p = made_up_params()
        del p["gm"][15]
        self.refused(p)
        p = made_up_params()
        p["gm"][32] = p["gm"][31]              # a code past trim[4:0]
        self.refused(p)
        p = made_up_params()
        del p["pfd_d"][0]
        self.refused(p)
        p = made_up_params()
        for vc in (-0.2, 0.2):                  # band 5 left with one control
            del p["ring_f"][(5, vc)]
            del p["ring_amp"][(5, vc)]
        self.refused(p)
        p = made_up_params()
        p["cp_i"][2] = -1e-6                    # a pump current must be positive
        self.refused(p)
        p = made_up_params()
        p["extra"] = 1.0                        # an unknown name
        self.refused(p)


class Bench(unittest.TestCase):
    def test_loop_at_lock_control(self):
        p = made_up_params()
        q = bench.loop_at(p, 12, 20, 16)
        f16 = 4e9
        f0 = 1 / (120e-12 + 11e-12 * 12)
        self.assertAlmostEqual(q["vc"], (f16 - f0) / 1.2e9, places=9)
        self.assertAlmostEqual(q["kvco"], 2 * math.pi * 1.2e9, delta=1.0)
        # amplitude linear between the grid's 0 and +0.2 V: 0.190 and 0.186 V
        self.assertAlmostEqual(q["ks"], (0.19 - 0.004 * q["vc"] / 0.2) * 1.03, places=9)
        self.assertAlmostEqual(q["gm"], 2.05e-6 * 33 / 22)     # code 20: 1.5 Gm0
        self.assertAlmostEqual(q["delay"], 2e-9)

    def test_band_that_cannot_reach_refused(self):
        with self.assertRaises(ValueError):
            bench.loop_at(made_up_params(), 0, 8, 16)

    def test_farthest_from_target(self):
        self.assertEqual(bench.farthest([9.0, 10.5, 12.0]), 12.0)
        self.assertEqual(bench.farthest([7.5, 10.5, 12.0]), 7.5)

    def test_trim_codes_two_off(self):
        self.assertEqual(bench.trim_off2(9), (7, 11))
        self.assertEqual(bench.trim_off2(1), (0, 3))
        self.assertEqual(bench.trim_off2(30), (28, 31))
        self.assertEqual(bench.trim_off2(15), (13, 17))     # no longer the top
        for bad in (-1, 32):
            with self.assertRaises(ValueError):
                bench.trim_off2(bad)

    def test_trim_margin(self):
        r = dict(trim=9, trim_fail=False, band_fail=False)
        self.assertEqual(bench.trim_margin(r), 9)
        self.assertEqual(bench.trim_margin(dict(r, trim=30)), 1)
        self.assertEqual(bench.trim_margin(dict(r, trim=0)), 0)
        self.assertEqual(bench.trim_margin(dict(r, trim=16)), 15)
        # a clamped code with trim_fail, or a failed search, is a miss
        self.assertEqual(bench.trim_margin(dict(r, trim=31, trim_fail=True)), -1)
        self.assertEqual(bench.trim_margin(dict(r, trim=12, band_fail=True)), -1)
        with self.assertRaises(ValueError):
            bench.trim_margin(dict(r, trim=32))

    def test_ring_scaled(self):
        with tempfile.TemporaryDirectory() as d:
            src = Path(d) / "p.params"
            src.write_text("t_ref 4e-9\n# ring_f band vc f\nring_f 3 -0.1 4.0e9\n"
                           "ring_f 3 0.1 4.2e9  # a note\nlf_dv 0.1\n")
            out = bench.ring_scaled(src, 0.94, Path(d) / "x.params").read_text()
            got = [l.split() for l in out.splitlines() if l.startswith("ring_f")]
            self.assertEqual([(b, v) for _, b, v, _ in got], [("3", "-0.1"), ("3", "0.1")])
            self.assertAlmostEqual(float(got[0][3]), 3.76e9, delta=1.0)
            self.assertAlmostEqual(float(got[1][3]), 3.948e9, delta=1.0)
            self.assertIn("t_ref 4e-9", out)
            self.assertIn("lf_dv 0.1", out)
            (Path(d) / "none.params").write_text("t_ref 4e-9\n")
            with self.assertRaises(bench.ngspice.SimError):
                bench.ring_scaled(Path(d) / "none.params", 1.06, Path(d) / "y.params")

    def test_margin_runs_count_trim_fail(self):
        class Sim:
            def lock(self, params, n, workdir, max_cycles=750, plusargs=()):
                slow = "x0.94" in Path(params).read_text().splitlines()[0] or "0.94" in str(params)
                return dict(locked=True, lock_us=2.5, band=12, trim=31 if slow else 20,
                            trim_fail=slow, band_fail=False, wall_s=0.1)
        with tempfile.TemporaryDirectory() as d, contextlib.redirect_stdout(io.StringIO()):
            src = Path(d) / "p.params"
            src.write_text("ring_f 3 -0.1 4.0e9\nring_f 3 0.1 4.2e9\n")
            out = bench.margin_runs(Sim(), src, Path(d) / "sim", n_list=(14, 18))
        self.assertEqual(sorted(out), [(0.94, 14), (0.94, 18), (1.06, 14), (1.06, 18)])
        self.assertEqual({k: bench.trim_margin(r) for k, r in out.items()},
                         {(0.94, 14): -1, (0.94, 18): -1, (1.06, 14): 11, (1.06, 18): 11})

    def test_margin_runs_after_a_lock_check(self):
        # a slip after lock stops the run; the rerun without the lock checks
        # gives the code, and the check is kept; any other stop is no figure
        class Sim:
            def __init__(self, stop):
                self.stop, self.calls = stop, []

            def lock(self, params, n, workdir, max_cycles=750, plusargs=()):
                self.calls.append(tuple(plusargs))
                if not plusargs or self.stop == "always":
                    raise RuntimeError(self.stop)
                return dict(locked=True, lock_us=2.5, band=12, trim=20, trim_fail=False,
                            band_fail=False, wall_s=0.1)
        slip = "model run failed:\n%Error: romsa_model check at 2230.000 ns: 16 ring cycles"
        with tempfile.TemporaryDirectory() as d, contextlib.redirect_stdout(io.StringIO()) as o:
            src = Path(d) / "p.params"
            src.write_text("ring_f 3 -0.1 4.0e9\nring_f 3 0.1 4.2e9\n")
            sim = Sim(slip)
            out = bench.margin_runs(sim, src, Path(d) / "sim", scales=(1.06,), n_list=(15,))
            self.assertEqual(sim.calls, [(), ("+rnm_no_lock_checks",)])
            self.assertEqual(bench.trim_margin(out[(1.06, 15)]), 11)
            self.assertIn("16 ring cycles", out[(1.06, 15)]["check"])
            self.assertIn("MODEL CHECK after lock", o.getvalue())
            for stop in ("no Verilator", "always"):
                with self.assertRaises(bench.ngspice.SimError):
                    bench.margin_runs(Sim(stop if stop != "always" else "always"), src,
                                      Path(d) / "sim", scales=(1.06,), n_list=(15,))

    def test_lock_runs_refuse_failures(self):
        # a trace of 700 cycles from 2 ns, the lock flag at 2.4 us after the
        # release at 16 ns (cycle 604), the control -40 mV from there on
        trace = [{"t": 2e-9 + 4e-9 * k, "vc": -0.040 if k >= 604 else -0.020 - 1e-4 * (k % 7)}
                 for k in range(700)]

        class Sim:
            def __init__(self, **over):
                self.r = dict(locked=True, lock_us=2.4, band=12, trim=9, trim_fail=False,
                              band_fail=False, wall_s=1.0, vc_lo=-0.05, vc_hi=-0.01,
                              trace=trace)
                self.r.update(over)

            def lock(self, params, n, workdir, max_cycles=750, trace=None):
                return dict(self.r)
        with tempfile.TemporaryDirectory() as d, contextlib.redirect_stdout(io.StringIO()):
            ok = bench.lock_runs(Sim(), "p", d, n_list=(16,))
            self.assertEqual(ok[16]["band"], 12)
            self.assertEqual((ok[16]["vc_lock_lo"], ok[16]["vc_lock_hi"]), (-0.040, -0.040))
            for over in ({"locked": False}, {"band_fail": True}, {"lock_us": float("nan")},
                         {"lock_us": 2.7}):
                with self.assertRaises(bench.ngspice.SimError):
                    bench.lock_runs(Sim(**over), "p", d, n_list=(16,))

            class NoTrace(Sim):
                def lock(self, params, n, workdir, max_cycles=750, trace=None):
                    return {k: v for k, v in self.r.items() if k != "trace"}
            with self.assertRaises(bench.ngspice.SimError):
                bench.lock_runs(NoTrace(), "p", d, n_list=(16,))

            class Broken(Sim):
                def lock(self, params, n, workdir, max_cycles=750, trace=None):
                    raise RuntimeError("no Verilator")
            with self.assertRaises(bench.ngspice.SimError):
                bench.lock_runs(Broken(), "p", d, n_list=(16,))


if __name__ == "__main__":
    unittest.main()
