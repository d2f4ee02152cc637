"""Known answers of the settling run's measurements (benches/loop.py).

A made-up trace that settles must be judged locked, and one that misses by
each condition alone must not; the per-cycle trace must read known edge
offsets and counts from made-up waveforms; a short or garbled input fails.
"""
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from lib import rawfile  # noqa: E402

D_PS = 54.0
TAU = 160e-9
T_REF_NS = 4.0


def settled(n=44, pulses=(0, 1, 2, 3), x_end=-12.0, slope_ps_cycle=0.0, ring=1.0):
    """A trace: pulses early on, then quiet, the divided edge at X_END with
    SLOPE_PS_CYCLE over the last cycles, ph0 RING ps from the instant."""
    rows = []
    for k in range(n):
        rows.append({
            "cycle": k, "t_ns": 3.1 + T_REF_NS * k, "ring_cycles": 16,
            "pulse": int(k in pulses), "fll_active": int(k - 1 in pulses or k in pulses),
            "vc_mv": 10.0, "div_ps": x_end + slope_ps_cycle * (k - (n - 1)),
            "ring_ps": ring,
        })
    return rows


class Judgement(unittest.TestCase):
    def test_settled_trace_locks(self):
        res = loop.judge(settled(), D_PS, TAU)
        self.assertEqual(res["locked"], 1, res["reason"])
        self.assertEqual(res["crossing_cycles"], 4)
        self.assertAlmostEqual(res["lock_offset_ps"], -12.0, places=6)
        self.assertAlmostEqual(res["sample_offset_ps"], 1.0, places=6)
        self.assertAlmostEqual(res["projected_ps"], 12.0, places=6)

    def test_late_pulse_fails(self):
        rows = settled(pulses=(0, 1, 2, 3, 12))
        res = loop.judge(rows, D_PS, TAU)
        self.assertEqual(res["locked"], 0)
        self.assertEqual(res["crossing_cycles"], 13)
        self.assertIn("since the last", res["reason"])

    def test_flag_without_pulse_fails(self):
        rows = settled()
        rows[30]["fll_active"] = 1
        res = loop.judge(rows, D_PS, TAU)
        self.assertEqual(res["locked"], 0)
        self.assertEqual(res["crossing_cycles"], 30)

    def test_wrong_count_fails(self):
        for count in (15, 17):
            rows = settled()
            rows[20]["ring_cycles"] = count
            res = loop.judge(rows, D_PS, TAU)
            self.assertEqual(res["locked"], 0)
            self.assertIn("ring cycles", res["reason"])

    def test_slope_projects_outside(self):
        # -20 ps moving 1 ps a cycle: 160 ns x 0.25 ps/ns = 40 ps more, 60 > 44
        for sign in (1, -1):
            res = loop.judge(settled(x_end=-20.0, slope_ps_cycle=sign * 1.0), D_PS, TAU)
            self.assertEqual(res["locked"], 0)
            self.assertAlmostEqual(res["projected_ps"], 60.0, places=6)
            # a quarter of the slope projects 30 ps: inside
            res = loop.judge(settled(x_end=-20.0, slope_ps_cycle=sign * 0.25), D_PS, TAU)
            self.assertEqual(res["locked"], 1, res["reason"])

    def test_ph0_off_fails(self):
        for ring in (6.0, -6.0):
            res = loop.judge(settled(ring=ring), D_PS, TAU)
            self.assertEqual(res["locked"], 0)
            self.assertIn("ph0", res["reason"])
        for ring in (4.0, -4.0):
            self.assertEqual(loop.judge(settled(ring=ring), D_PS, TAU)["locked"], 1)
        # one cycle off among the last eight is enough
        rows = settled()
        rows[-3]["ring_ps"] = -6.0
        self.assertEqual(loop.judge(rows, D_PS, TAU)["locked"], 0)

    def test_tau_doubled_is_caught(self):
        # -20 ps, 0.5 ps a cycle: 20 ps projected with tau = 160 ns (40 <= 44),
        # 40 ps with 320 ns (60 > 44)
        rows = settled(x_end=-20.0, slope_ps_cycle=0.5)
        self.assertEqual(loop.judge(rows, D_PS, TAU)["locked"], 1)
        self.assertEqual(loop.judge(rows, D_PS, 2 * TAU)["locked"], 0)
        self.assertAlmostEqual(loop.tau_s({"res_scale": 1.0, "cap_scale": 1.0}), 160e-9, delta=1e-15)
        self.assertAlmostEqual(loop.tau_s({"res_scale": 1.2, "cap_scale": 1.15}), 220.8e-9, delta=1e-15)
        self.assertAlmostEqual(loop.tau_s({"res_scale": 0.8, "cap_scale": 0.85}), 108.8e-9, delta=1e-15)

    def test_truncated_trace_fails(self):
        rows = settled()
        res = loop.judge(rows[:30], D_PS, TAU)
        self.assertEqual(res["locked"], 0)
        self.assertEqual(loop.judge([], D_PS, TAU)["locked"], 0)
        broken = settled()
        broken[-1]["div_ps"] = float("nan")
        self.assertEqual(loop.judge(broken, D_PS, TAU)["locked"], 0)
        garbled = settled()
        del garbled[10]["ring_cycles"]
        with self.assertRaises(ValueError):
            loop.judge(garbled, D_PS, TAU)


VDD = 0.7


def square(t, t0):
    """250 MHz clock rising at T0 (10 ps ramps, 50 % duty)."""
    u = (t - t0 + 1e-9) % 4e-9 - 1e-9
    return VDD * np.minimum(np.clip((u + 5e-12) / 10e-12, 0, 1),
                            np.clip((2e-9 + 5e-12 - u) / 10e-12, 0, 1))


def waveforms(n_cycles=12, f=4e9, div_ps=-20.0, ring_ps=3.0, pulse_at=None, toggle_ps=0.0):
    """Made-up vectors of the settling deck: reference edges every 4 ns from
    3.1 ns, the sampling instant 10 ps before each, ph0 crossing RING_PS
    after the instant, div_clk rising DIV_PS from the reference edge."""
    step = 0.5e-12
    t = np.arange(0, 3.1e-9 + (n_cycles + 0.6) * 4e-9, step)
    s0 = 3.1e-9
    # ph0's offset toggles by +-TOGGLE_PS from one ref cycle to the next
    # (switching at a trough of the wave, 1062.5 ps before an instant)
    k = np.floor((t - s0 + 1062.5e-12) / 4e-9)
    shift = toggle_ps * 1e-12 * np.where(k % 2 == 0, 1.0, -1.0)
    phase = 2 * math.pi * f * (t - s0 + 10e-12 - ring_ps * 1e-12 - shift)
    ph = 0.1 * np.sin(phase)
    prefb = square(t, s0)
    div = square(t, s0 + div_ps * 1e-12)
    up = np.zeros_like(t)
    if pulse_at is not None:
        c = s0 + pulse_at * 4e-9
        up[(t > c) & (t < c + 60e-12)] = VDD
    fll = np.zeros_like(t)
    # the main pulser's pulse: high 50 ps, falling (the sampling instant)
    # 10 ps before each reference edge, where ph0 is read
    u = (t - s0 + 1e-9) % 4e-9 - 1e-9
    pulse = VDD * np.minimum(np.clip((u + 60e-12) / 10e-12 + 0.5, 0, 1),
                             np.clip((-10e-12 - u) / 10e-12 + 0.5, 0, 1))
    return {"time": t, "v(xcore.pulse)": pulse, "v(ph0p)": 0.6 + ph, "v(ph0n)": 0.6 - ph,
            "v(vcp)": np.full_like(t, 0.36), "v(vcn)": np.full_like(t, 0.34),
            "v(div_clk)": div, "v(xcore.prefb)": prefb, "v(xcore.up)": up,
            "v(xcore.dn)": np.zeros_like(t), "v(fll_active)": fll}


class Trace(unittest.TestCase):
    def test_known_offsets_and_counts(self):
        rows = loop.trace(waveforms(), VDD)
        self.assertGreaterEqual(len(rows), 11)
        for r in rows:
            self.assertEqual(r["ring_cycles"], 16)
            self.assertAlmostEqual(r["div_ps"], -20.0, delta=0.05)
            self.assertAlmostEqual(r["ring_ps"], 3.0, delta=0.05)
            self.assertAlmostEqual(r["vc_mv"], 20.0, places=6)
            self.assertEqual(r["pulse"], 0)
        late = loop.trace(waveforms(div_ps=35.0, ring_ps=-4.0), VDD)
        self.assertAlmostEqual(late[3]["div_ps"], 35.0, delta=0.05)
        self.assertAlmostEqual(late[3]["ring_ps"], -4.0, delta=0.05)

    def test_crossing_on_the_instant_counts_once(self):
        # in lock ph0 crosses at the instant, so a ring crossing sits 16 ring
        # periods away, where a window centred on the instant would end
        for ring in (0.0, -0.3, 0.3):
            rows = loop.trace(waveforms(ring_ps=ring, toggle_ps=1.0), VDD)
            self.assertTrue(all(r["ring_cycles"] == 16 for r in rows),
                            [r["ring_cycles"] for r in rows])
            self.assertTrue(all(abs(abs(r["ring_ps"] - ring) - 1.0) < 0.05 for r in rows))

    def test_wrong_frequency_counts(self):
        rows = loop.trace(waveforms(f=3.75e9), VDD)
        self.assertTrue(all(r["ring_cycles"] == 15 for r in rows))

    def test_pulse_lands_in_its_cycle(self):
        rows = loop.trace(waveforms(pulse_at=5), VDD)
        self.assertEqual([r["pulse"] for r in rows].index(1), 5)
        self.assertEqual(sum(r["pulse"] for r in rows), 1)

    def test_csv_round_trip(self):
        rows = loop.trace(waveforms(), VDD)
        with tempfile.TemporaryDirectory() as tmp:
            loop.write_trace(tmp, rows, 1, 54.0, "tt")
            text = (Path(tmp) / "loop_trace.csv").read_text().splitlines()
        self.assertEqual(text[1], "# corner = tt, locked = 1, d_ps = 54.00")
        self.assertTrue(text[2].startswith("cycle,t_ns,ring_cycles,pulse,fll_active"))
        self.assertEqual(len(text), 3 + len(rows))

    def test_sampler_state(self):
        vec = waveforms()
        t = vec["time"]
        vec["v(xcore.sp)"] = np.full_like(t, 0.40)
        vec["v(xcore.sn)"] = np.full_like(t, 0.45)
        vec["v(xcore.pulseb)"] = square(t, 3.1e-9 + 2e-12)
        # the replica's pulse falls 9 ps before its pulseb rises
        vec["v(xcore.pref)"] = square(t, 3.1e-9 - 9e-12 + 2e-9)
        rows = loop.trace(vec, VDD)
        held, skew, lead = loop.sampler_state(vec, VDD, rows[-8:])
        self.assertAlmostEqual(held, -0.05, places=9)
        self.assertAlmostEqual(skew, 2e-12, delta=0.05e-12)
        self.assertAlmostEqual(lead, -9e-12, delta=0.05e-12)

    def test_garbled_raw_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            bad = Path(tmp) / "bad.raw"
            bad.write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
            with self.assertRaises(ValueError):
                rawfile.read(bad)

    def test_missing_vector_fails(self):
        vec = waveforms()
        del vec["v(div_clk)"]
        with self.assertRaises(KeyError):
            loop.trace(vec, VDD)


class ViewShape(unittest.TestCase):
    def test_shape_matches_slew(self):
        # K/tanh(K) = 1.5 has K = 1.4914; a sine (ratio 1) gives the floor 0.05
        k, r = loop.shape_for(1.5 * 2 * math.pi * 4e9 * 0.1, 0.1, 4e9)
        self.assertAlmostEqual(r, 1.5, places=9)
        self.assertAlmostEqual(k / math.tanh(k), 1.5, places=6)
        self.assertAlmostEqual(loop.shape_for(2 * math.pi * 4e9 * 0.1, 0.1, 4e9)[0], 0.05)


if __name__ == "__main__":
    unittest.main()
