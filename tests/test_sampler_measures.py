"""Known-answer tests of the sampler bench's measurements (benches/sampler.py).

worst_spe: the worst of mid, pos and neg of |mean| + 3 sigma: seeds with a
known mean and deviation give it exactly, the worst is found whichever case
holds it, a negative mean counts by its size, and a missing or short case
fails.
lock_point: the zero of the mean current from runs with a known zero; the
two runs nearest zero are used whatever their order; a falling current, one
run, a repeated t_x or a nan fail.
kick_from_crossings: crossings of a known period with a known step at the
sample give the step and the unkicked crossing, of either sign; too few
crossings, a missed crossing or a nan fail.
impedance_fit: the response of a known R || C to a charge pulse gives R and
C; an active (growing) response or short input fails.
harmonic_fit, series: a waveform of known harmonics comes back exactly.
op_from_log: the operating point ngspice prints before a transient comes
back node by node, without branch currents or device-internal nodes; a log
without the table, or a table cut short, fails.
band_step_control: a known tune curve gives the control at which it runs
at the slower band's frequency, whatever the points' order; a frequency
no two points bracket (a missing point), a falling curve, a repeated
control, a nan, or a control above mid fail.
lock_span: unequal band steps and 2 dV, the larger in either place, give
-max(band step, 2 dV) and +dV; wrong signs or a nan fail.
span_rout: two ends of known resistance, the lower at either end, give
the lower and its control, with an offset current at mid taken out; a
conductance that is not positive, an end at mid or no end fail.
gm_op_from_log, gm_nodesets: copy 0's nodes of a `print all` come back,
inner and top-level, without device-internal nodes, branch currents or
other copies; a dump without a top-level node, or with too few inner
nodes, fails; each copy gets copy 0's values under its own names.
"""
import math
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



class LockPoint(unittest.TestCase):
    def test_known_zero(self):
        # I = 10 nA/ps (t_x - 2.5 ps): the zero at 2.5 ps, the slope 1e4 A/s
        cur = lambda t: 1e-8 / 1e-12 * (t - 2.5e-12)
        z, s = sampler.lock_point([(0.0, cur(0.0)), (4e-12, cur(4e-12))])
        self.assertAlmostEqual(z * 1e12, 2.5, places=9)
        self.assertAlmostEqual(s, 1e4, places=3)

    def test_nearest_two_in_either_order(self):
        # a curved current: the two runs nearest zero set the zero, in any order
        cur = lambda t: 1e4 * (t - 1e-12) + 2e14 * (t - 1e-12) ** 2
        pts = [(-10e-12, cur(-10e-12)), (0.5e-12, cur(0.5e-12)), (1.5e-12, cur(1.5e-12))]
        for order in (pts, pts[::-1], [pts[1], pts[0], pts[2]]):
            z, _ = sampler.lock_point(order)
            self.assertAlmostEqual(z * 1e12, 1.0, delta=0.01)
        far, _ = sampler.lock_point(pts[:2])
        self.assertGreater(abs(far * 1e12 - 1.0), 0.02)      # the far run would move it

    def test_falling_current_fails(self):
        with self.assertRaises(ValueError):
            sampler.lock_point([(0.0, 1e-9), (1e-12, -1e-9)])

    def test_bad_input_fails(self):
        for pts in ([(0.0, 1e-9)], [(1e-12, 1e-9), (1e-12, 2e-9)],
                    [(0.0, float("nan")), (1e-12, 1e-9)], []):
            with self.assertRaises(ValueError):
                sampler.lock_point(pts)


class Kick(unittest.TestCase):
    T = 250e-12

    def crossings(self, step, n=24, k_sample=12, c0=1e-9):
        j = np.arange(n)
        return c0 + self.T * j + step * (j > k_sample), c0 + self.T * k_sample + 10e-12

    def test_known_step_both_signs(self):
        for step in (1.2e-12, -0.7e-12):
            cr, ts = self.crossings(step)
            k, per, c_open = sampler.kick_from_crossings(cr, ts, 3 * self.T, 6 * self.T,
                                                         lead=0.5 * self.T)
            self.assertAlmostEqual(k * 1e12, step * 1e12, places=6)
            self.assertAlmostEqual(per * 1e12, 250.0, places=6)
            self.assertAlmostEqual(c_open, 1e-9 + 12 * self.T, delta=1e-16)

    def test_guard_leaves_out_the_transient(self):
        # a ring still moving in the first periods after the sample: the guard
        # keeps those out, so the settled step comes back
        cr, ts = self.crossings(1.0e-12)
        cr = cr.copy()
        cr[13] += 0.6e-12
        cr[14] += 0.3e-12
        k, _, _ = sampler.kick_from_crossings(cr, ts, 3 * self.T, lead=0.5 * self.T)
        self.assertAlmostEqual(k * 1e12, 1.0, places=6)
        k_all, _, _ = sampler.kick_from_crossings(cr, ts, 0.0, lead=0.5 * self.T)
        self.assertGreater(k_all * 1e12, 1.05)

    def test_bad_input_fails(self):
        cr, ts = self.crossings(1e-12)
        with self.assertRaises(ValueError):          # too few after the guard
            sampler.kick_from_crossings(cr, ts, 11 * self.T)
        with self.assertRaises(ValueError):          # a missed crossing
            sampler.kick_from_crossings(np.delete(cr, 5), ts, 3 * self.T)
        bad = cr.copy()
        bad[3] = np.nan
        with self.assertRaises(ValueError):
            sampler.kick_from_crossings(bad, ts, 3 * self.T)
        with self.assertRaises(ValueError):          # not increasing
            sampler.kick_from_crossings(cr[::-1], ts, 3 * self.T)


class Impedance(unittest.TestCase):
    def response(self, r, c, q_total=0.5e-15, width=5e-12, n=4000, span=80e-12):
        """Exact response of R || C to a rectangular current pulse."""
        t = np.linspace(0.0, span, n)
        i = q_total / width
        tau = r * c
        v = np.where(t < width, i * r * (1 - np.exp(-t / tau)),
                     i * r * (1 - math.exp(-width / tau)) * np.exp(-(t - width) / tau))
        q = np.minimum(t, width) * i
        return t, v, q

    def test_known_r_c(self):
        for r, c in ((260.0, 127e-15), (400.0, 60e-15)):
            t, v, q = self.response(r, c)
            rf, cf = sampler.impedance_fit(t, v, q)
            self.assertAlmostEqual(rf / r, 1.0, delta=0.01)
            self.assertAlmostEqual(cf / c, 1.0, delta=0.01)

    def test_negative_charge(self):
        t, v, q = self.response(300.0, 100e-15)
        rf, cf = sampler.impedance_fit(t, -v, -q)
        self.assertAlmostEqual(rf, 300.0, delta=3.0)
        self.assertAlmostEqual(cf * 1e15, 100.0, delta=1.0)

    def test_active_or_short_fails(self):
        t, v, q = self.response(300.0, 100e-15)
        with self.assertRaises(ValueError):          # a growing response is no RC
            sampler.impedance_fit(t, v * np.exp(t / 20e-12), q)
        with self.assertRaises(ValueError):
            sampler.impedance_fit(t[:5], v[:5], q[:5])
        with self.assertRaises(ValueError):
            sampler.impedance_fit(t, v[:-1], q)
        bad = v.copy()
        bad[10] = np.nan
        with self.assertRaises(ValueError):
            sampler.impedance_fit(t, bad, q)


class Harmonics(unittest.TestCase):
    def test_known_series(self):
        per = 250e-12
        w = 2 * math.pi / per
        t = np.linspace(1e-9, 1e-9 + 4 * per, 1024, endpoint=False)
        v = 0.6 + 0.09 * np.cos(w * (t - 1e-9)) - 0.02 * np.sin(3 * w * (t - 1e-9))
        a0, a, b, rms = sampler.harmonic_fit(t, v, per, 1e-9, 5)
        self.assertAlmostEqual(a0, 0.6, places=9)
        self.assertAlmostEqual(a[0], 0.09, places=9)
        self.assertAlmostEqual(b[2], -0.02, places=9)
        self.assertLess(rms, 1e-12)
        tau = np.array([0.0, per / 4])
        self.assertTrue(np.allclose(sampler.series(a0, a, b, w, tau),
                                    [0.69, 0.6 + 0.02], atol=1e-12))
        slope = sampler.series(a0, a, b, w, np.array([0.0]), deriv=True)[0]
        self.assertAlmostEqual(slope, -0.02 * 3 * w, delta=1e-3 * abs(slope))

    def test_too_few_samples_fails(self):
        with self.assertRaises(ValueError):
            sampler.harmonic_fit(np.arange(10.0), np.zeros(10), 4.0, 0.0, 5)



LOG = """Circuit: * test
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
hp_mid                                0.57627
xc_mid.xgm.x1                        0.511698
n.xc_mid.xsam.nsp#di                  0.57627
op_mid                             -1.25e-03
a1                                       0.1
a2                                       0.2
a3                                       0.3
a4                                       0.4
a5                                       0.5
a6                                       0.6
vdd#branch                       -0.00282289

 Reference value :  0.00000e+00
No. of Data Rows : 3232
"""


class OpFromLog(unittest.TestCase):
    def test_known_table(self):
        op = sampler.op_from_log(LOG)
        self.assertEqual(len(op), 10)
        self.assertAlmostEqual(op["hp_mid"], 0.57627)
        self.assertAlmostEqual(op["xc_mid.xgm.x1"], 0.511698)
        self.assertAlmostEqual(op["op_mid"], -1.25e-3)
        self.assertNotIn("vdd#branch", op)
        self.assertFalse(any("#" in k for k in op))

    def test_missing_or_short_fails(self):
        with self.assertRaises(ValueError):
            sampler.op_from_log(LOG.replace("Initial Transient Solution", "Transient"))
        short = "\n".join(LOG.splitlines()[:9])
        with self.assertRaises(ValueError):
            sampler.op_from_log(short)


class GmLaw(unittest.TestCase):
    def law(self, k=1.0):
        return {c: 2.0e-6 * (13 + c) / 22 * (k if c == 31 else 1.0) for c in (0, 9, 16, 31)}

    def test_exact_law(self):
        self.assertAlmostEqual(sampler.gm_law_error(self.law()), 0.0, places=9)

    def test_one_code_off(self):
        self.assertAlmostEqual(sampler.gm_law_error(self.law(1.03)), 3.0, places=6)
        self.assertAlmostEqual(sampler.gm_law_error(self.law(0.97)), 3.0, places=6)

    def test_old_law_fails_wide(self):
        # the 4-bit law 0.70 + 0.04 code read as 5-bit codes: far off
        old = {c: 2.0e-6 * (0.70 + 0.04 * c) for c in (0, 9, 16, 31)}
        self.assertGreater(sampler.gm_law_error(old), 10.0)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            sampler.gm_law_error({0: 1e-6, 16: 2e-6})
        with self.assertRaises(ValueError):
            sampler.gm_law_error({9: 1e-6})
        with self.assertRaises(ValueError):
            sampler.gm_law_error({9: 1e-6, 0: float("nan")})
        with self.assertRaises(ValueError):
            sampler.gm_law_error({9: 1e-6, 0: -1e-6})


class BandStep(unittest.TestCase):
    # a band's tune curve, f = 4.0 GHz + 1.5 GHz/V vc + 1.0 GHz/V^2 vc^2
    # (its gain falls toward negative controls), sampled at these controls
    VCS = (-0.25, -0.20, -0.17, -0.14, -0.08, 0.0, 0.08)

    @staticmethod
    def f(vc):
        return 4.0e9 + 1.5e9 * vc + 1.0e9 * vc * vc

    def pts(self, vcs=VCS):
        return [(v, self.f(v)) for v in vcs]

    def test_known_control(self):
        # the slower band runs 3.77875 GHz at mid: f(-0.17) exactly
        vc, pair = sampler.band_step_control(self.pts(), self.f(-0.17))
        self.assertAlmostEqual(vc, -0.17, places=9)
        # between points: linear between the two that bracket it
        target = self.f(-0.155)
        vc, pair = sampler.band_step_control(self.pts(), target)
        f0, f1 = self.f(-0.17), self.f(-0.14)
        self.assertAlmostEqual(vc, -0.17 + 0.03 * (target - f0) / (f1 - f0), places=9)
        self.assertEqual([q[0] for q in pair], [-0.17, -0.14])
        self.assertLess(abs(vc + 0.155), 0.001)     # the curve itself, within a mV

    def test_any_order(self):
        want, _ = sampler.band_step_control(self.pts(), self.f(-0.21))
        for order in (list(reversed(self.pts())), self.pts()[3:] + self.pts()[:3]):
            got, _ = sampler.band_step_control(order, self.f(-0.21))
            self.assertAlmostEqual(got, want, places=12)

    def test_missing_point_fails(self):
        # the slower band at f(-0.22): without the points below -0.20, nothing brackets it
        with self.assertRaises(ValueError):
            sampler.band_step_control(self.pts((-0.20, -0.14, 0.0)), self.f(-0.22))
        with self.assertRaises(ValueError):
            sampler.band_step_control(self.pts((-0.08,)), self.f(-0.05))

    def test_bad_curve_fails(self):
        with self.assertRaises(ValueError):          # falling with the control
            sampler.band_step_control([(-0.2, 4.0e9), (0.0, 3.9e9)], 3.95e9)
        with self.assertRaises(ValueError):          # one control twice
            sampler.band_step_control([(-0.2, 3.7e9), (-0.2, 3.8e9), (0.0, 4e9)], 3.75e9)
        with self.assertRaises(ValueError):
            sampler.band_step_control([(-0.2, float("nan")), (0.0, 4e9)], 3.9e9)
        with self.assertRaises(ValueError):          # the slower band faster than mid
            sampler.band_step_control(self.pts(), self.f(0.04))


class LockSpan(unittest.TestCase):
    def test_band_step_larger(self):
        neg, pos = sampler.lock_span(-0.23, 0.10)
        self.assertAlmostEqual(neg, -0.23, places=12)
        self.assertAlmostEqual(pos, 0.10, places=12)

    def test_two_dv_larger(self):
        neg, pos = sampler.lock_span(-0.113, 0.0997)
        self.assertAlmostEqual(neg, -0.1994, places=12)     # 2 dV, not dV
        self.assertAlmostEqual(pos, 0.0997, places=12)

    def test_bad_input_fails(self):
        for step, dv in ((0.1, 0.1), (-0.1, -0.1), (-0.1, 0.0), (float("nan"), 0.1),
                         (-0.1, float("inf"))):
            with self.assertRaises(ValueError):
                sampler.lock_span(step, dv)


GM_DUMP = """o_0 = 2.11949E-09
ib0 = 1.2811047068e-01
ibcp0 = 1.2897448811e-01
inn = 5.4740000000e-01
n.x0.n1#di = 1.0e-01
on0 = 3.3053984744e-01
op0 = 3.3153984744e-01
trim0 = 6.6500000000e-01
vc0#branch = 2.1e-09
x1.z = 9.9e-01
""" + "".join(f"x0.n{k} = {0.01 * k:.10e}\n" for k in range(12))


class GmOp(unittest.TestCase):
    def test_known_dump(self):
        op = sampler.gm_op_from_log(GM_DUMP)
        self.assertEqual(op["op"], 0.33153984744)
        self.assertEqual(op["on"], 0.33053984744)
        self.assertEqual(op["ib"], 0.12811047068)
        self.assertEqual(op["ibcp"], 0.12897448811)
        self.assertEqual(op["x.n7"], 0.07)
        self.assertEqual(len(op), 4 + 12)       # no trim0, branch, n.x0..#, x1 or o_0

    def test_missing_fails(self):
        with self.assertRaises(ValueError):
            sampler.gm_op_from_log(GM_DUMP.replace("op0 =", "opx ="))
        short = "\n".join(ln for ln in GM_DUMP.splitlines() if not ln.startswith("x0.n1"))
        with self.assertRaises(ValueError):       # x0.n1, x0.n10, x0.n11 gone: 9 inner
            sampler.gm_op_from_log(short)
        with self.assertRaises(ValueError):
            sampler.gm_op_from_log("")

    def test_nodesets(self):
        lines = sampler.gm_nodesets({"x.a": 0.1, "op": 0.3, "ibcp": 0.2}, 2, per=4)
        self.assertEqual(lines, [".nodeset v(x0.a)=0.100000 v(op0)=0.300000 v(ibcp0)=0.200000 "
                                 "v(x1.a)=0.100000",
                                 ".nodeset v(op1)=0.300000 v(ibcp1)=0.200000"])


class SpanRout(unittest.TestCase):
    # the gm sinks current into its positive output as Vc rises: i = i0 - vc / R
    def test_lower_at_the_negative_end(self):
        i0 = 3e-12
        r, vc = sampler.span_rout(i0, [(0.1, i0 - 0.1 / 30e6), (-0.2, i0 + 0.2 / 20e6)])
        self.assertAlmostEqual(r / 20e6, 1.0, places=9)
        self.assertEqual(vc, -0.2)

    def test_lower_at_the_positive_end(self):
        r, vc = sampler.span_rout(0.0, [(0.1, -0.1 / 15e6), (-0.2, 0.2 / 40e6)])
        self.assertAlmostEqual(r / 15e6, 1.0, places=9)
        self.assertEqual(vc, 0.1)

    def test_bad_input_fails(self):
        for ends in ([(0.1, 1e-9)], [(0.0, -1e-9)], [(-0.2, float("nan"))], []):
            with self.assertRaises(ValueError):
                sampler.span_rout(0.0, ends)


if __name__ == "__main__":
    unittest.main()
