"""Known-answer tests of the hold bench's measurements (benches/hold.py).

Made-up traces of ten reference cycles: a ring at 4 GHz whose rising
crossing sits +10 ps after each sampling instant and closes to +6 ps, the
held sample and the control acting against it, fll_active low.  That holds;
so does its mirror image (-10 ps, both signs swapped).  A ring at 17 cycles
a reference cycle, an fll_active pulse in one cycle, a held sample or a
control motion of the wrong sign, and an error that grows do not hold; a
trace cut short, or a table with a cycle missing, raises.  The spur of a
known phase modulation under the step's slow drift, the supply power of a
known current, the control read off a tuning table, and the deck's field
filling are checked too, and so are the model's inputs read from a run:
a free ring's amplitude and slew, the start state at the first sampling
instant, the ring table's controls.  Both signs: a made-up pair of runs
with a known part common to both signs and a known reversing part is
split back into them, the worse of the two signs is taken in either
order, and mismatched lengths, a missing or garbled file, or a bad
--start-ps fail.  The runs from a state keep a larger step where ngspice
runs it and are all run again at the corner's where it stops on it; any
other error, or a stop at the corner's step, fails.
"""
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import hold  # noqa: E402
from lib import ringtune  # noqa: E402

VDD = 0.7
DT = 1e-12
S1 = 1e-9                      # first sampling instant (a multiple of the ring period)
T_REF = hold.T_REF


def trace(e0=10e-12, e1=6e-12, f=4e9, held=0.05, dvc=1e-3, fll_cycle=None,
          tend=S1 + 10 * T_REF + 0.3e-9, beta=0.0, power=1):
    """Waveforms of the run: the crossing error goes linearly from E0 at the
    first sampling instant to E1 at the eleventh; the control rises by DVC
    over the ten cycles from 0.1 V; fll_active high through cycle FLL_CYCLE
    (1-based, i.e. high through the next cycle, as analog/pfd_dz.sp reports
    it); a phase modulation of BETA rad at the reference frequency;
    POWER 2 makes the error's course a parabola."""
    t = np.arange(0.0, tend, DT)
    tau = e0 + (e1 - e0) * np.clip((t - S1) / (10 * T_REF), 0, 1) ** power
    phase = 2 * math.pi * f * (t - tau) + beta * np.sin(2 * math.pi * t / T_REF)
    ph = 0.25 * np.sin(phase)
    # pulseb: low for 50 ps before each sampling instant, 10 ps ramps
    s = S1 + T_REF * np.arange(12)
    xs, ys = [0.0], [VDD]
    for x in s:
        xs += [x - 55e-12, x - 45e-12, x - 5e-12, x + 5e-12]
        ys += [VDD, 0.0, 0.0, VDD]
    xs.append(tend + 1e-9)
    ys.append(VDD)
    samp = np.interp(t, xs, ys)
    fll = np.zeros_like(t)
    fll[t < S1 + 30e-12] = VDD      # a start-up state, reported before cycle 1
    if fll_cycle is not None:
        # fll_active reports a cycle through the next one, from 30 ps
        # after its sampling instant
        a = S1 + fll_cycle * T_REF + 30e-12
        fll[(t > a) & (t < a + T_REF)] = VDD
    vc = 0.1 + dvc * np.clip((t - S1) / (10 * T_REF), 0, 1)
    hv = np.where(t > S1, held, 0.0)
    return t, ph, samp, fll, vc, hv


def table(**kw):
    t, ph, samp, fll, vc, hv = trace(**kw)
    return hold.cycle_table(t, ph, samp, fll, vc, hv, VDD)


class HeldJudgement(unittest.TestCase):
    def test_holds(self):
        tab = table()
        held, why = hold.judge(tab)
        self.assertEqual((held, why), (1, []))
        self.assertEqual(list(tab["count"]), [16] * 10)
        self.assertAlmostEqual(tab["err"][0] * 1e12, 10.0, delta=0.2)
        self.assertAlmostEqual(tab["err"][-1] * 1e12, 6.0, delta=0.2)
        self.assertAlmostEqual(tab["s"][0], S1, delta=0.1e-12)
        self.assertAlmostEqual(tab["held"][3], 0.05, delta=1e-9)
        self.assertAlmostEqual(tab["vc"][-1] - tab["vc_start"], 0.95e-3, delta=0.02e-3)

    def test_mirror_holds(self):
        held, why = hold.judge(table(e0=-10e-12, e1=-6e-12, held=-0.05, dvc=-1e-3))
        self.assertEqual((held, why), (1, []))

    def test_error_through_zero_counts_right(self):
        # the crossing moves from after to before the sampling instant: the
        # count windows sit half a ring period off, so every cycle stays 16
        tab = table(e0=10e-12, e1=-3e-12)
        self.assertEqual(list(tab["count"]), [16] * 10)
        self.assertEqual(hold.judge(tab)[0], 1)

    def test_wrong_count(self):
        tab = table(f=4.25e9)
        held, why = hold.judge(tab)
        self.assertEqual(held, 0)
        self.assertIn(17, set(tab["count"]))
        self.assertTrue(any("count" in w for w in why))

    def test_fll_active_cycle(self):
        tab = table(fll_cycle=5)
        held, why = hold.judge(tab)
        self.assertEqual(held, 0)
        self.assertEqual(list(np.nonzero(tab["fll"])[0] + 1), [5])
        self.assertTrue(any("fll_active high in cycle(s) [5]" in w for w in why))

    def test_fll_first_and_last_cycle(self):
        for c in (1, 10):
            tab = table(fll_cycle=c)
            self.assertEqual(list(np.nonzero(tab["fll"])[0] + 1), [c])

    def test_fll_after_last_instant(self):
        # fll_active rising after the eleventh instant reports cycle 10
        t, ph, samp, fll, vc, hv = trace()
        fll[t > S1 + 10 * T_REF + 0.12e-9] = VDD
        tab = hold.cycle_table(t, ph, samp, fll, vc, hv, VDD)
        self.assertEqual(hold.judge(tab)[0], 0)
        self.assertEqual(tab["fll"][-1], 1)

    def test_wrong_sign_held(self):
        held, why = hold.judge(table(held=-0.05))
        self.assertEqual(held, 0)
        self.assertTrue(any("held sample" in w for w in why))

    def test_wrong_sign_control(self):
        held, why = hold.judge(table(dvc=-1e-3))
        self.assertEqual(held, 0)
        self.assertTrue(any("control moved" in w for w in why))

    def test_growing_error(self):
        held, why = hold.judge(table(e0=10e-12, e1=14e-12))
        self.assertEqual(held, 0)
        self.assertTrue(any("error grew" in w for w in why))

    def test_no_step(self):
        held, why = hold.judge(table(e0=1e-12, e1=0.5e-12))
        self.assertEqual(held, 0)
        self.assertTrue(any("start error" in w for w in why))

    def test_instant_on_a_falling_edge(self):
        # the run reads the instant on the main pulser's pulse falling: the
        # complement of the made-up pulseb gives the same instants and errors
        t, ph, samp, fll, vc, hv = trace()
        rise = hold.cycle_table(t, ph, samp, fll, vc, hv, VDD)
        fall = hold.cycle_table(t, ph, VDD - samp, fll, vc, hv, VDD, rising=False)
        np.testing.assert_allclose(fall["s"], rise["s"], atol=1e-15)
        np.testing.assert_allclose(fall["err"], rise["err"], atol=1e-15)
        self.assertAlmostEqual(fall["err"][0] * 1e12, 10.0, delta=0.05)

    def test_truncated_trace_fails(self):
        t, ph, samp, fll, vc, hv = trace(tend=S1 + 9 * T_REF)
        with self.assertRaises(ValueError):
            hold.cycle_table(t, ph, samp, fll, vc, hv, VDD)
        # ends just after the eleventh instant: fll_active's report of cycle 10 is missing
        t, ph, samp, fll, vc, hv = trace(tend=S1 + 10 * T_REF + 0.12e-9)
        with self.assertRaises(ValueError):
            hold.cycle_table(t, ph, samp, fll, vc, hv, VDD)

    def test_short_table_fails(self):
        tab = table()
        tab["count"] = tab["count"][:9]
        with self.assertRaises(ValueError):
            hold.judge(tab)
        tab = table()
        tab["err"] = tab["err"].copy()
        tab["err"][4] = float("nan")
        with self.assertRaises(ValueError):
            hold.judge(tab)


class OtherMeasures(unittest.TestCase):
    def test_spur_under_drift(self):
        # beta = 0.01 rad: sidebands of beta/2, 20 log10(0.005) = -46.02 dBc,
        # under a parabolic drift of 20 ps that a straight-line fit would leave
        for beta, want in ((0.01, -46.02), (0.02, -40.0)):
            t, ph, samp, fll, vc, hv = trace(beta=beta, e0=10e-12, e1=-10e-12, power=2)
            s = S1 + T_REF * np.arange(11)
            spur, period = hold.spur_of_step(t, ph, s)
            self.assertAlmostEqual(spur, want, delta=0.3)
            # the drift (-20 ps over 160 ring cycles, a parabola) shortens
            # the mean period by about 20 ps / 160
            self.assertAlmostEqual(period, 250e-12 - 20e-12 / 160, delta=0.02e-12)

    def test_spur_of_drift_alone_is_low(self):
        # a parabolic 20 ps drift reads -62.7 dBc through a straight-line
        # fit alone; the cubic takes it out
        t, ph, samp, fll, vc, hv = trace(e0=10e-12, e1=-10e-12, power=2)
        s = S1 + T_REF * np.arange(11)
        self.assertLess(hold.spur_of_step(t, ph, s)[0], -100)

    def test_power(self):
        t = np.arange(0, 10e-9, 1e-12)
        i = np.where(t < 5e-9, -1e-3, -3e-3)      # 1 mA then 3 mA delivered
        self.assertAlmostEqual(hold.mean_power(t, i, VDD, 1e-9, 5e-9), 0.7e-3, delta=1e-7)
        self.assertAlmostEqual(hold.mean_power(t, i, VDD, 5e-9, 9e-9), 2.1e-3, delta=1e-7)
        with self.assertRaises(ValueError):
            hold.mean_power(t, i, VDD, 11e-9, 12e-9)

    def test_control_for(self):
        pts = [(-0.08, 3.90e9), (0.0, 4.06e9), (0.08, 4.15e9)]
        vc, k = ringtune.control_for(pts, 4.0e9)
        self.assertAlmostEqual(vc, -0.08 + 0.10e9 / 2e9, places=9)
        self.assertAlmostEqual(k, 2e9, delta=1)
        vc, k = ringtune.control_for(pts, 3.86e9)      # below the table: the low pair
        self.assertAlmostEqual(vc, -0.08 - 0.04e9 / 2e9, places=9)
        with self.assertRaises(ValueError):
            ringtune.control_for([(-0.1, 4.1e9), (0.1, 3.9e9)], 4.0e9)

    def test_fill(self):
        self.assertEqual(hold.fill("a @x@ b @y@", {"x": 1, "y": "z"}), "a 1 b z")
        with self.assertRaises(ValueError):
            hold.fill("a @x@ b @y@", {"x": 1})
        with self.assertRaises(ValueError):
            hold.fill("a @x@", {"x": 1, "y": 2})


if __name__ == "__main__":
    unittest.main()


class ModelInputs(unittest.TestCase):
    """The hold run's own measurements for the model's fit and start."""

    def test_free_ring(self):
        # a sine of 0.19 V at 4 GHz: slew 2 pi f a at the crossing
        t = np.arange(0.0, 3e-9, DT)
        ph = 0.19 * np.sin(2 * math.pi * 4e9 * t)
        cross = hold.edges.crossings(t, ph, 0.0)
        got = hold.free_ring(t, ph, cross[1:])
        self.assertAlmostEqual(got["amp"], 0.19, delta=0.19e-3)
        self.assertAlmostEqual(got["slew"] / (2 * math.pi * 4e9 * 0.19), 1.0, delta=0.005)

    def test_free_ring_few_crossings_fail(self):
        t = np.arange(0.0, 1e-9, DT)
        ph = 0.19 * np.sin(2 * math.pi * 4e9 * t)
        with self.assertRaises(hold.ngspice.SimError):
            hold.free_ring(t, ph, hold.edges.crossings(t, ph, 0.0)[:3])

    def test_table_controls(self):
        self.assertEqual(hold.table_controls(-0.028),
                         [-0.08, -0.043, -0.013, 0.0, 0.08])
        # the lock control near an end: the point beyond it is left out
        self.assertEqual(hold.table_controls(-0.0636), [-0.08, -0.0486, 0.0, 0.08])
        self.assertEqual(hold.table_controls(0.0), [-0.08, -0.015, 0.0, 0.015, 0.08])

    def test_neighbour(self):
        self.assertEqual(hold.neighbour(12, {12, 13, 16}), 13)
        self.assertEqual(hold.neighbour(23, {16, 22, 23}), 22)
        self.assertEqual(hold.neighbour(6, {6}), 7)
        self.assertEqual(hold.neighbour(31, {31}), 30)

    def test_start_state(self):
        t, ph, samp, fll, vc, hv = trace()
        tab = hold.cycle_table(t, ph, samp, fll, vc, hv, VDD)
        vec = {"v(x1.vcp)": 0.35 + vc / 2, "v(x1.vcn)": 0.35 - vc / 2,
               "v(x1.xcore.xlf.x)": 0.35 + vc / 2 - 0.002,
               "v(x1.xcore.sp)": 0.57 + hv / 2 + 0.001, "v(x1.xcore.sn)": 0.57 - hv / 2,
               "v(x1.xcore.pulse)": VDD - samp, "v(fll_active)": fll,
               "v(div_clk)": np.where((t > S1 + 6e-12) & (t < S1 + 2e-9), VDD, 0.0)}
        st = hold.start_state(t, vec, tab, 12, VDD)
        self.assertAlmostEqual(st["t0"], S1, delta=0.1e-12)
        self.assertAlmostEqual(st["phase_err"], 10e-12, delta=0.2e-12)
        self.assertAlmostEqual(st["vc"], 0.1, delta=1e-6)
        self.assertAlmostEqual(st["vc1"], 0.098, delta=1e-6)
        # the held sample before the pulse (0 V there, +1 mV of offset), not the
        # one the pulse takes
        self.assertAlmostEqual(st["vs"], 0.001, delta=1e-6)
        self.assertAlmostEqual(st["div"], 6e-12, delta=1.5e-12)
        # the trace's fll_active is high before the first instant (its start-up)
        self.assertEqual((st["fll_active"], st["band"], st["trim"], st["n"], st["fll_en"]),
                         (1, 12, hold.TRIM, 16, 1))
        self.assertNotIn("kick0", st)


class FreeAndKick(unittest.TestCase):
    """free_and_kick on crossings with a known period, drift and kick."""

    def crossings(self, period=250e-12, kick=1.2e-12, drift=0.0, n=48):
        s = np.array([1.02e-9, 1.02e-9 + 4e-9, 1.02e-9 + 8e-9])
        k = np.arange(n)
        up = 0.1e-9 + k * period + drift * k ** 2
        up = up + np.where(up > s[1], kick, 0.0)
        tv = np.linspace(0, 12e-9, 50)
        return up, s, (tv, -0.05 + 1e-3 * tv / 12e-9)

    def test_known_kick_and_frequency(self):
        up, s, vc = self.crossings()
        kick, f, v, res = hold.free_and_kick(None, up, s, vc)
        self.assertAlmostEqual(kick, 1.2e-12, delta=1e-15)
        self.assertAlmostEqual(f, 4e9, delta=1e3)
        self.assertAlmostEqual(v, -0.05 + 1e-3 * s[1] / 12e-9, delta=1e-9)
        self.assertLess(res, 1e-15)

    def test_sign_and_factor(self):
        up, s, vc = self.crossings(kick=-2.4e-12)
        self.assertAlmostEqual(hold.free_and_kick(None, up, s, vc)[0], -2.4e-12, delta=1e-15)

    def test_drifting_period(self):
        up, s, vc = self.crossings(drift=2e-16)
        kick, f, _, _ = hold.free_and_kick(None, up, s, vc)
        self.assertAlmostEqual(kick, 1.2e-12, delta=2e-15)
        k_at = (s[1] - 0.1e-9) / 250e-12
        self.assertAlmostEqual(f, 1 / (250e-12 + 2 * 2e-16 * k_at), delta=2e4)

    def test_too_few_instants_or_crossings_fail(self):
        up, s, vc = self.crossings()
        with self.assertRaises(ValueError):
            hold.free_and_kick(None, up, s[:2], vc)
        with self.assertRaises(ValueError):
            hold.free_and_kick(None, up[up < s[1] + 0.3e-9], s, vc)


class BothSigns(unittest.TestCase):
    """The split of a +step and a -step run (benches/hold.py split_signs)."""
    PS = 1e-12

    def pair(self):
        k = np.arange(hold.CYCLES + 1)
        # the loop's own response: 10 ps closing to 2; the model closes a
        # little slower (a reversing error of 0.05 k ps), and a start
        # transient common to both signs, -1.5 ps at instant 3
        common = -1.5 * np.exp(-0.5 * (k - 3) ** 2) * self.PS
        rev = 0.05 * k * self.PS
        loop = 10 * np.exp(-k / 6) * self.PS
        mo_pos, mo_neg = loop, -loop
        tr_pos = mo_pos + common + rev
        tr_neg = mo_neg + common - rev
        return tr_pos, mo_pos, tr_neg, mo_neg, common, rev

    def test_known_parts(self):
        tr_pos, mo_pos, tr_neg, mo_neg, common, rev = self.pair()
        c, r = hold.split_signs(tr_pos, mo_pos, tr_neg, mo_neg)
        np.testing.assert_allclose(c, common, atol=1e-18)
        np.testing.assert_allclose(r, rev, atol=1e-18)
        self.assertAlmostEqual(hold.largest(c) / self.PS, -1.5, places=9)
        self.assertAlmostEqual(hold.largest(r) / self.PS, 0.5, places=9)

    def test_swapped_signs_swap_the_reversing_part(self):
        tr_pos, mo_pos, tr_neg, mo_neg, common, rev = self.pair()
        c, r = hold.split_signs(tr_neg, mo_neg, tr_pos, mo_pos)
        np.testing.assert_allclose(c, common, atol=1e-18)
        np.testing.assert_allclose(r, -rev, atol=1e-18)

    def test_worse_of_two_both_orders(self):
        self.assertEqual(hold.worse_of(11.05, 30.07), (30.07, -1))
        self.assertEqual(hold.worse_of(30.07, 11.05), (30.07, +1))
        self.assertEqual(hold.worse_of(5.0, 5.0), (5.0, +1))

    def test_worse_of_missing_fails(self):
        for a, b in ((None, 3.0), (3.0, float("nan")), (float("inf"), 1.0)):
            with self.assertRaises(ValueError):
                hold.worse_of(a, b)

    def test_mismatched_lengths_fail(self):
        tr_pos, mo_pos, tr_neg, mo_neg, _, _ = self.pair()
        with self.assertRaises(ValueError):
            hold.split_signs(tr_pos, mo_pos, tr_neg[:-1], mo_neg)
        with self.assertRaises(ValueError):
            hold.split_signs(tr_pos, np.append(mo_pos, 0.0), tr_neg, mo_neg)
        bad = tr_neg.copy()
        bad[4] = np.nan
        with self.assertRaises(ValueError):
            hold.split_signs(tr_pos, mo_pos, bad, mo_neg)

    def test_files(self):
        work = Path(tempfile.mkdtemp(prefix="romsa_hold_split_"))
        try:
            arrs = self.pair()
            paths = [hold.write_trajectory(work / f"{n}.txt", a, ["test"])
                     for n, a in zip(("tp", "mp", "tn", "mn"), arrs[:4])]
            c, r = hold.split_files(*paths)
            np.testing.assert_allclose(c, arrs[4], atol=1e-18)
            np.testing.assert_allclose(r, arrs[5], atol=1e-18)
            with self.assertRaisesRegex(ValueError, "no such trajectory file"):
                hold.split_files(paths[0], paths[1], work / "missing.txt", paths[3])
            lines = paths[2].read_text().splitlines()
            (work / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
            with self.assertRaisesRegex(ValueError, "no phase error"):
                hold.split_files(paths[0], paths[1], work / "short.txt", paths[3])
            (work / "garbled.txt").write_text("\n".join(lines[:-1] + ["err 10 x"]) + "\n")
            with self.assertRaisesRegex(ValueError, "not a trajectory line"):
                hold.split_files(paths[0], paths[1], work / "garbled.txt", paths[3])
        finally:
            shutil.rmtree(work, ignore_errors=True)

    def test_start_ps_option(self):
        self.assertEqual(hold.parse_args([]), hold.START_PS)
        self.assertEqual(hold.parse_args(["--start-ps", "20"]), 20.0)
        for bad in (["--start-ps", "abc"], ["--start-ps", "-10"], ["--start-ps", "2"],
                    ["--start-ps", "nan"], ["--start-ps", "inf"], ["--start-ps", "31"],
                    ["--start"], ["--other", "1"]):
            with self.assertRaises(SystemExit):
                hold.parse_args(bad)


class CommonModeStep(unittest.TestCase):
    """cm_step_fit: the control's common mode's first-order step."""
    T = np.arange(0.0, 4.3e-9, 2e-12)

    def test_known_step(self):
        for a, tau in ((1.6e-3, 2.5e-9), (0.8e-3, 1.0e-9), (-1.2e-3, 0.5e-9)):
            cm = 0.343 + a * (1 - np.exp(-self.T / tau))
            got_a, got_tau, res = hold.cm_step_fit(self.T, cm, 4.2e-9)
            self.assertAlmostEqual(got_a / a, 1.0, delta=0.02)
            self.assertAlmostEqual(got_tau / tau, 1.0, delta=0.03)
            self.assertLess(res, 0.01 * abs(a))

    def test_window_and_start(self):
        # points after T_END are left out; the level at t = 0 is the base
        cm = 0.343 + 1e-3 * (1 - np.exp(-self.T / 1e-9))
        cm[self.T > 3e-9] += 5e-3
        a, tau, _ = hold.cm_step_fit(self.T, cm, 3e-9)
        self.assertAlmostEqual(a, 1e-3, delta=2e-5)

    def test_no_step_in_the_window_fails(self):
        with self.assertRaises(ValueError):
            hold.cm_step_fit(self.T, 0.343 + 1e-3 * self.T / 4.3e-9, 4.2e-9)   # a ramp

    def test_short_or_bad_input_fails(self):
        with self.assertRaises(ValueError):
            hold.cm_step_fit(self.T[:10], 0.343 + 0 * self.T[:10], 4.2e-9)
        cm = 0.343 + 1e-3 * (1 - np.exp(-self.T / 1e-9))
        cm[100] = np.nan
        with self.assertRaises(ValueError):
            hold.cm_step_fit(self.T, cm, 4.2e-9)


class OneStep(unittest.TestCase):
    """at_one_step: the chain of runs from a state at STATE_STEP, and all of
    it again at the corner's step where ngspice stops on the larger one."""
    STOP = hold.ngspice.SimError("x/hold.sp: ngspice reports 'Timestep too small'; see x/hold.log")

    def chain(self, fail_at=(), error=None):
        calls = []

        def run(h):
            calls.append(h)
            if h in fail_at:
                raise error or self.STOP
            return {"step": h}
        return run, calls

    def test_larger_step_kept_when_it_runs(self):
        run, calls = self.chain()
        self.assertEqual(hold.at_one_step(run, 1.8e-12, 1.5e-12), ({"step": 1.8e-12}, 1.8e-12))
        self.assertEqual(calls, [1.8e-12])

    def test_stop_runs_the_whole_chain_at_the_corner_step(self):
        run, calls = self.chain(fail_at=(1.8e-12,))
        self.assertEqual(hold.at_one_step(run, 1.8e-12, 1.5e-12), ({"step": 1.5e-12}, 1.5e-12))
        self.assertEqual(calls, [1.8e-12, 1.5e-12])

    def test_stop_at_the_corner_step_fails(self):
        run, calls = self.chain(fail_at=(1.5e-12,))
        with self.assertRaises(hold.ngspice.SimError):
            hold.at_one_step(run, 1.5e-12, 1.5e-12)
        run, calls = self.chain(fail_at=(1.8e-12, 1.5e-12))
        with self.assertRaises(hold.ngspice.SimError):
            hold.at_one_step(run, 1.8e-12, 1.5e-12)
        self.assertEqual(calls, [1.8e-12, 1.5e-12])

    def test_other_errors_are_not_retried(self):
        other = hold.ngspice.SimError("hold: run stopped at 2e-08 s of 4e-08 s")
        run, calls = self.chain(fail_at=(1.8e-12,), error=other)
        with self.assertRaises(hold.ngspice.SimError):
            hold.at_one_step(run, 1.8e-12, 1.5e-12)
        self.assertEqual(calls, [1.8e-12])
        run, calls = self.chain(fail_at=(1.8e-12,), error=ValueError("Timestep too small"))
        with self.assertRaises(ValueError):
            hold.at_one_step(run, 1.8e-12, 1.5e-12)

    def test_stopped_by_step(self):
        self.assertTrue(hold.stopped_by_step(self.STOP))
        self.assertTrue(hold.stopped_by_step(hold.ngspice.SimError(
            "ngspice reports 'Transient solution failed'")))
        self.assertFalse(hold.stopped_by_step(hold.ngspice.SimError("raw file lacks v(ref)")))

    def test_state_step_only_where_set_and_larger(self):
        for corner in ("tt", "ss"):
            self.assertNotIn(corner, hold.STATE_STEP)
        self.assertEqual(hold.STATE_STEP["ff"], 1.8e-12)
        self.assertGreater(hold.STATE_STEP["ff"], hold.ngspice.corner_step("ff"))
