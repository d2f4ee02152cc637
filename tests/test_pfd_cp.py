"""Known-answer tests of the pfd_cp bench's measurements (benches/pfd_cp.py
and benches/lib/deadzone.py).

A made-up charge-against-skew curve with known, unequal edges (in both
orders) must give those edges; a curve of the wrong sign, a side with one
point and a value that is not a number must fail.  The dead-zone margins,
the I_cp/I_sat ratio, the fll_active onset and the reading of a sweep's log
are checked on inputs with known answers; a garbled log must fail.
"""
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd_cp  # noqa: E402
from lib import deadzone  # noqa: E402
from lib.ngspice import SimError  # noqa: E402


def curve(pos_zero, pos_slope, neg_zero, neg_slope, lo=-80, hi=80, step=2):
    """Charge into vcp on a grid: zero inside, rising linearly from
    pos_zero (q = pos_slope * (s - pos_zero)) and falling from neg_zero."""
    out = []
    for s in range(lo, hi + 1, step):
        if s > pos_zero:
            q = pos_slope * (s - pos_zero)
        elif s < neg_zero:
            q = -neg_slope * (neg_zero - s)
        else:
            q = 0.0
        out.append((s, q))
    return out


class Edges(unittest.TestCase):
    def test_known_edges(self):
        # q = 0.05 (s - 45): 0.05 at 46, 0.15 at 48 -> 0.1 at 47.0
        # |q| = 0.04 (-s - 60): 0.08 at -62, 0.16 at -64 -> 0.1 at -62.5
        pos, neg = deadzone.edges(curve(45, 0.05, -60, 0.04))
        self.assertAlmostEqual(pos, 47.0, places=9)
        self.assertAlmostEqual(neg, -62.5, places=9)

    def test_known_edges_other_order(self):
        pos, neg = deadzone.edges(curve(60, 0.04, -45, 0.05))
        self.assertAlmostEqual(pos, 62.5, places=9)
        self.assertAlmostEqual(neg, -47.0, places=9)

    def test_step_at_edge(self):
        # a regenerating qualifier: zero, then a whole pulse (0.4 fC)
        c = [(s, 0.0 if abs(s) < 51 else math.copysign(0.4 + 0.012 * (abs(s) - 51), s))
             for s in range(-70, 71, 2)]
        pos, neg = deadzone.edges(c)
        # 0 at 50, 0.412 at 52: 0.1 is reached at 50 + 2 * 0.1 / 0.412
        self.assertAlmostEqual(pos, 50 + 2 * 0.1 / 0.412, places=9)
        self.assertAlmostEqual(neg, -(50 + 2 * 0.1 / 0.412), places=9)

    def test_unsorted_input(self):
        c = curve(45, 0.05, -60, 0.04)
        pos, neg = deadzone.edges(list(reversed(c)))
        self.assertAlmostEqual(pos, 47.0, places=9)
        self.assertAlmostEqual(neg, -62.5, places=9)

    def test_wrong_sign_fails(self):
        # charge of the same sign on both sides: the negative side never
        # leaves zero in its own direction
        c = [(s, 0.05 * max(0, abs(s) - 45)) for s in range(-80, 81, 2)]
        with self.assertRaises(SimError):
            deadzone.edges(c)

    def test_garbled_fails(self):
        c = curve(45, 0.05, -60, 0.04)
        c[3] = (c[3][0], float("nan"))
        with self.assertRaises(SimError):
            deadzone.edges(c)
        with self.assertRaises(SimError):
            deadzone.edges([(10, 0.0), (-10, 0.0), (-20, -1.0)])
        with self.assertRaises(SimError):
            deadzone.edges([(10, "x"), (20, 1.0), (-10, 0.0), (-20, -1.0)])

    def test_never_leaves_zero_fails(self):
        with self.assertRaises(SimError):
            deadzone.edges([(s, 0.0) for s in range(-80, 81, 2)])

    def test_bracket(self):
        c = {s: (q, -q) for s, q in curve(45, 0.05, -60, 0.04, step=8)}
        (p0, p1), (n0, n1) = deadzone.bracket(c)
        self.assertEqual((p0, p1), (40, 48))
        self.assertEqual((n0, n1), (-56, -64))


class Margins(unittest.TestCase):
    def test_margins_both_orders(self):
        T = 250.0
        inner, upper = pfd_cp.margins(62.0, -66.0, -4.0, T)
        self.assertAlmostEqual(inner, 62.0)
        self.assertAlmostEqual(upper, 5 * T / 12 - 66.0)
        inner, upper = pfd_cp.margins(62.0, -66.0, 4.0, T)
        self.assertAlmostEqual(inner, 58.0)
        self.assertAlmostEqual(upper, 5 * T / 12 - 70.0)


class Ratio(unittest.TestCase):
    # the pump follows the code: each code's I_cp against its own I_sat
    def dc(self, isat_scale=1.0):
        d = {"ip_up_m": 7e-6, "in_up_m": -6e-6,     # code 9: up 6.5 uA circulating
             "ip_dn_m": -8e-6, "in_dn_m": 7e-6}     # dn 7.5 uA
        for code, i, k in zip(pfd_cp.TRIMS, (0.070e-6, 0.075e-6, 0.080e-6), (0.6, 1.3, 2.0)):
            d[f"isat_p{code}"] = i * isat_scale
            d[f"isat_n{code}"] = -1.02 * i * isat_scale
            d[f"ip_up{code}"], d[f"in_up{code}"] = 7e-6 * k, -6e-6 * k
            d[f"ip_dn{code}"], d[f"in_dn{code}"] = -8e-6 * k, 7e-6 * k
        return d

    def test_ratio_known(self):
        icp, isat, icp_code, rmin, rmax = pfd_cp.ratios(self.dc())
        self.assertAlmostEqual(icp["up"], 6.5e-6)
        self.assertAlmostEqual(icp["dn"], 7.5e-6)
        self.assertAlmostEqual(icp_code[(pfd_cp.TRIMS[2], "dn")], 15e-6)
        # least: code 0, up over the larger (n) side; largest: code 31, dn over p
        self.assertAlmostEqual(rmin, 0.6 * 6.5 / (1.02 * 0.070))
        self.assertAlmostEqual(rmax, 2.0 * 7.5 / 0.080)

    def test_ratio_pump_not_shared_across_codes(self):
        # a pump that does not follow the code shows as a spread of ratios
        d = self.dc()
        for code in pfd_cp.TRIMS:
            for k in ("ip_up", "in_up", "ip_dn", "in_dn"):
                d[f"{k}{code}"] = d[f"{k}_m"]
        _, _, _, rmin, rmax = pfd_cp.ratios(d)
        self.assertAlmostEqual(rmax / rmin, (7.5 / 0.070) / (6.5 / (1.02 * 0.080)))

    def test_ratio_wrong_sign_fails(self):
        code = pfd_cp.TRIMS[1]
        d = self.dc()
        d[f"isat_p{code}"] = -d[f"isat_p{code}"]
        with self.assertRaises(SimError):
            pfd_cp.ratios(d)
        d = self.dc()
        d[f"ip_up{code}"], d[f"in_up{code}"] = -7e-6, 6e-6
        with self.assertRaises(SimError):
            pfd_cp.ratios(d)
        d = self.dc()
        del d[f"ip_dn{pfd_cp.TRIMS[0]}"]
        with self.assertRaises(SimError):
            pfd_cp.ratios(d)
        d = self.dc()
        d["ip_up_m"], d["in_up_m"] = -7e-6, 6e-6
        with self.assertRaises(SimError):
            pfd_cp.ratios(d)


class Onset(unittest.TestCase):
    def test_fll_onset(self):
        vdd = 0.7
        rows = [[k * 1e-12, 0.0, 0.0, vdd if 1000 <= k < 1600 else 0.0] for k in range(0, 3000)]
        got = pfd_cp.fll_onset(rows, [(40, 0.2e-9), (42, 0.6e-9), (44, 1.2e-9)], vdd / 2)
        self.assertEqual(got, {40: 0, 42: 1, 44: 0})
        with self.assertRaises(SimError):
            pfd_cp.fll_onset(rows, [(40, 5e-9)], vdd / 2)


class SweepLog(unittest.TestCase):
    def test_slot_charge_from_log(self):
        with tempfile.TemporaryDirectory() as d:
            Path(d, "sweep_t.log").write_text(
                "qp_t0               =  1.500000e-16 from=  1e-09 to=  2e-09\n"
                "qn_t0               = -1.400000e-16 from=  1e-09 to=  2e-09\n")
            qp, qn = pfd_cp.qc_slot(d, "t", 0)
            self.assertAlmostEqual(qp, 0.15)
            self.assertAlmostEqual(qn, -0.14)
            with self.assertRaises(SimError):
                pfd_cp.qc_slot(d, "t", 1)

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as d:
            Path(d, "sweep_g.log").write_text("qp_g0 = garbage\n")
            with self.assertRaises(SimError):
                pfd_cp.qc_slot(d, "g", 0)

    def test_coincident_count(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d, "w.txt")
            p.write_text("time v(up) v(dn) v(fll_active)\n"
                         "1e-12 0.7 0.7 0\n2e-12 0.7 0.0 0\n3e-12 0.7 0.7 0\n4e-12 0.0 0.7 0\n")
            self.assertEqual(deadzone.coincident(p, 0.35, 0.0), 2)
            self.assertEqual(deadzone.coincident(p, 0.35, 2.5e-12), 1)
            Path(d, "e.txt").write_text("time v(up) v(dn)\n")
            with self.assertRaises(SimError):
                deadzone.coincident(Path(d, "e.txt"), 0.35, 0.0)
            with self.assertRaises(SimError):
                deadzone.coincident(Path(d, "missing.txt"), 0.35, 0.0)


if __name__ == "__main__":
    unittest.main()
