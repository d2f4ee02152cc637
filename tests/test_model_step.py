"""Known-answer tests of the model from a start state (model/tb_romsa_step.sv,
sim.step; doc/model.md, "Start state").

The step bench is built once, under Icarus (a build takes about a second
there against a minute in Verilator, and these runs are short), on the
typical parameter file model/fit_tt.params (tests/model_params.py):

  - open loop (every gm code's g set to 0 in a copy, the FLL off): the
    control stays where it was put, and the crossing and the divided edge
    both move by N/f - T + samp_kick each cycle (the ring's frequency error
    over a cycle, and the kick that delays ph0 at each instant), to 0.01 ps,
    at a control 2 mV either side of the lock control (drifts of -1.9 and
    +3.9 ps a cycle);
  - open loop with C1's voltage 2 mV below vc: vc relaxes through R to
    the shared charge, with tau2 = R C1 C2 / (C1 + C2), to 1 nV;
  - a +10 ps start: row 0 gives the crossing as placed, and the sample
    there sees it, u = r a sin(2 pi f 10 ps), taken by the sampler's law
    from the held vs (t0's own kick, at its pulse's
    start, is inside the state); every later pulse takes samp_kick, and a
    state with a first-cycle kick (kick0) is refused, by sim.step and by
    the bench itself;
  - the divided edge lands on the ring's tap edge nearest the one asked,
    div_delay after it, to 0.01 ps; 200 ps late it makes the pump raise vc
    (over 1 mV in the first cycle) and fll_active report the cycle, and
    nothing with the FLL off;
  - zero phase error with the control at the table's lock control: the
    kick is the only disturbance, so the loop ends where the free ring
    regains one kick a cycle, f = N / (T - samp_kick) (the table's control
    for it, to 1 % of the kick's share of the control), every cycle holds N
    ring cycles, fll_active stays low and the phase error stays within ten
    kicks (its peak is 6.2 kicks on this file);
  - a wrong, missing or garbled state key and a missing or garbled output
    line fail with a clear message.
"""
import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import sim  # noqa: E402

# the unit tests build the model in their own temporary folders, not in
# build/model-build (make model-build), which the benches use
os.environ["ROMSA_MODEL_BUILD"] = "workdir"
sys.path.insert(0, str(ROOT / "tests"))
import model_params  # noqa: E402

PARAMS = None      # the typical file, set by StepBench.setUpClass
N = 16
T = 4e-9


def lock_state(p, **over):
    """The locked state at N = 16 on parameters p: the band nearest 4 GHz
    at mid control, the control where it runs at 4 GHz, no current."""
    band = fit.nearest_band(p["ring_f"], N / T)
    vl = fit.lock_control(p["ring_f"], band, N / T)
    st = dict(t0=1e-6, phase_err=0.0, vc=vl, vc1=vl, vs=-p["gm_offset"], div=p["pfd_offset"],
              fll_active=0, band=band, trim=9, n=N, fll_en=1)
    st.update(over)
    return st


class StepBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.env = os.environ.get("ROMSA_MODEL_SIM")
        os.environ["ROMSA_MODEL_SIM"] = "icarus"
        cls.work = Path(tempfile.mkdtemp(prefix="romsa_step_"))
        global PARAMS
        PARAMS = model_params.typical(cls.work)
        cls.p = fit.read_params(PARAMS)
        # the open-loop copy: every code's g at 0, so the gm drives nothing
        text = []
        for line in PARAMS.read_text().splitlines(True):
            tok = line.split("#", 1)[0].split()
            if tok and tok[0] == "gm":
                line = f"gm {tok[1]} 0 {tok[3]}\n"
            text.append(line)
        cls.open_loop = cls.work / "fit_tt_gm0.params"
        cls.open_loop.write_text("".join(text))
        sim.build(cls.work, sim.STEP_TOP)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)
        if cls.env is None:
            os.environ.pop("ROMSA_MODEL_SIM", None)
        else:
            os.environ["ROMSA_MODEL_SIM"] = cls.env

    def test_open_loop_drift(self):
        p = self.p
        # ph0's crossing and the divider's tap edge (div_delay before the
        # divided edge) stay after the pulse's start, where the kick comes,
        # so each cycle holds exactly one kick before them
        for dv, pe0 in ((+2e-3, +5e-12), (-2e-3, -5e-12)):
            st = lock_state(p, fll_en=0, vs=0.0, phase_err=pe0)
            vc = st["vc"] + dv
            st.update(vc=vc, vc1=vc)
            f = fit.interp(p["ring_f"], st["band"], vc)
            drift = N / f - T + p["samp_kick"]
            rows = sim.step(self.open_loop, st, 8, self.work)
            self.assertAlmostEqual(rows[0]["phase_err"], pe0, delta=1e-15)
            for a, b in zip(rows, rows[1:]):
                self.assertAlmostEqual((b["phase_err"] - a["phase_err"]) / drift, 1.0,
                                       delta=0.01e-12 / abs(drift), msg=f"dv {dv}: {a} {b}")
                self.assertAlmostEqual(b["phase_err"] - a["phase_err"], drift, delta=0.01e-12)
                self.assertAlmostEqual(b["div"] - a["div"], drift, delta=0.01e-12)
                self.assertAlmostEqual(b["vc"], vc, delta=1e-9)
                self.assertEqual(a["ring_cycles"], N)
            # the drift's sign follows the control's: faster ring, earlier crossing
            self.assertEqual(math.copysign(1, drift - p["samp_kick"]), -math.copysign(1, dv))

    def test_open_loop_filter_state(self):
        # vc1 below vc, no current: C2 shares its charge with C1 through R,
        # vc(kT) = vc - C1 / (C1 + C2) (vc - vc1) (1 - exp(-kT / tau2))
        p = self.p
        st = lock_state(p, fll_en=0, vs=0.0, phase_err=-20e-12)
        vc, vc1 = st["vc"] + 1e-3, st["vc"] - 1e-3
        st.update(vc=vc, vc1=vc1)
        c1, c2, r = p["lf_c1"], p["lf_c2"], p["lf_r"]
        tau2 = r * c1 * c2 / (c1 + c2)
        rows = sim.step(self.open_loop, st, 8, self.work)
        for row in rows:
            want = vc - c1 / (c1 + c2) * (vc - vc1) * (1 - math.exp(-row["k"] * T / tau2))
            self.assertAlmostEqual(row["vc"], want, delta=1e-9, msg=row)
        self.assertLess(rows[-1]["vc"], st["vc"] - 0.5e-3)

    def test_late_start(self):
        p = self.p
        st = lock_state(p, phase_err=10e-12)
        rows = sim.step(PARAMS, st, 2, self.work)
        self.assertAlmostEqual(rows[0]["phase_err"], 10e-12, delta=1e-15)
        self.assertAlmostEqual(rows[0]["t"], st["t0"], delta=1e-18)
        self.assertAlmostEqual(rows[0]["vc"], st["vc"], delta=1e-12)
        f = fit.interp(p["ring_f"], st["band"], st["vc"])
        a = fit.interp(p["ring_amp"], st["band"], st["vc"])
        u = p["ring_slew_ratio"] * a * math.sin(2 * math.pi * f * 10e-12)
        w = u + p["samp_acq_even"] * u * u                # the sampler's law (doc/model.md)
        want = st["vs"] + (p["samp_acq_up"] if w > st["vs"] else p["samp_acq_dn"]) * (w - st["vs"])
        self.assertAlmostEqual(rows[0]["vs"] / want, 1.0, delta=1e-5)
        self.assertGreater(rows[0]["vs"], 0.0)           # late: raises vc
        self.assertGreater(rows[1]["vc"], rows[0]["vc"])
        # instant 1's pulse takes samp_kick like every other: no first-cycle
        # kick is an input, in sim.step or in the bench's plusargs
        with self.assertRaises(sim.SimError) as e:
            sim.step(PARAMS, dict(st, kick0=2e-12), 2, self.work)
        self.assertIn("unknown key(s) kick0", str(e.exception))
        with self.assertRaises(sim.SimError) as e:
            sim._run_step(PARAMS, sim._state_args(st) + ["+cycles=2", "+kick0=2e-12"], self.work)
        self.assertIn("+kick0 is no input", str(e.exception))

    def test_divider_placed(self):
        # the divided edge lands on the tap edge (a quarter period before
        # ph0's crossing) nearest the one asked, div_delay after it (the FLL
        # off: a late divided edge would pump the ring 0.07 ps earlier)
        p = self.p
        st = lock_state(p, phase_err=10e-12, fll_en=0)
        f = fit.interp(p["ring_f"], st["band"], st["vc"])
        for ask in (p["pfd_offset"], p["pfd_offset"] + 1.2 / f, -0.6 / f):
            rows = sim.step(PARAMS, dict(st, div=ask), 1, self.work)
            base = 10e-12 - 0.25 / f + p["div_delay"]
            want = base + round((ask - base) * f) / f
            self.assertAlmostEqual(rows[0]["div"], want, delta=0.01e-12, msg=f"asked {ask:.3e}")

    def test_pump_from_a_late_divided_edge(self):
        # a divided edge 200 ps late, far past the dead zone: the PFD's up
        # pulse in the first cycle raises vc over the same start without it,
        # and fll_active reports that cycle; with the FLL off, neither
        p = self.p
        st = lock_state(p)
        quiet = sim.step(PARAMS, st, 2, self.work)
        late = sim.step(PARAMS, dict(st, div=200e-12), 2, self.work)
        off = sim.step(PARAMS, dict(st, div=200e-12, fll_en=0), 2, self.work)
        self.assertEqual([r["fll_active"] for r in quiet], [0, 0])
        self.assertEqual(late[0]["fll_active"], 1)
        self.assertEqual(off[0]["fll_active"], 0)
        self.assertGreater(late[1]["vc"] - quiet[1]["vc"], 1e-3)
        self.assertAlmostEqual(off[1]["vc"], quiet[1]["vc"], delta=1e-12)

    def test_lock_control_keeps_lock(self):
        p = self.p
        st = lock_state(p)
        rows = sim.step(PARAMS, st, 600, self.work)
        kick = p["samp_kick"]
        want = fit.lock_control(p["ring_f"], st["band"], N / (T - kick))
        share = want - st["vc"]
        self.assertGreater(share, 0.0)
        self.assertAlmostEqual(rows[-1]["vc"], want, delta=0.01 * share)
        pe = [r["phase_err"] for r in rows]
        self.assertLessEqual(max(pe), 10 * kick, f"peak {max(pe) / kick:.2f} kicks")
        self.assertGreaterEqual(min(pe), -kick)
        self.assertTrue(all(r["ring_cycles"] == N for r in rows))
        self.assertTrue(all(r["fll_active"] == 0 for r in rows))

    def test_state_keys(self):
        good = lock_state(self.p)
        bad = [({k: v for k, v in good.items() if k != "vc1"}, "missing key(s) vc1"),
               (dict(good, vcx=0.0), "unknown key(s) vcx"),
               (dict(good, vc="0.1"), "vc = '0.1' is not a number"),
               (dict(good, band=12.5), "band = 12.5 is not a whole number"),
               (dict(good, fll_en=True), "fll_en = True is not a number"),
               (dict(good, vs=float("nan")), "vs = nan is not finite")]
        for state, msg in bad:
            with self.assertRaises(sim.SimError) as e:
                sim.step(PARAMS, state, 2, self.work)
            self.assertIn(msg, str(e.exception))

    def test_bench_refuses_bad_plusargs(self):
        args = sim._state_args(lock_state(self.p)) + ["+cycles=2"]
        missing = [a for a in args if not a.startswith("+vc1=")]
        with self.assertRaises(sim.SimError) as e:
            sim._run_step(PARAMS, missing, self.work)
        self.assertIn("missing state key 'vc1'", str(e.exception))
        garbled = [("+vc=0.1x" if a.startswith("+vc=") else a) for a in args]
        with self.assertRaises(sim.SimError) as e:
            sim._run_step(PARAMS, garbled, self.work)
        self.assertIn("state key 'vc': '0.1x' is not a number", str(e.exception))
        with self.assertRaises(sim.SimError) as e:
            sim.step(PARAMS, lock_state(self.p, phase_err=200e-12), 2, self.work)
        self.assertIn("is not the crossing nearest t0", str(e.exception))


class StepOutput(unittest.TestCase):
    LINES = ("ROMSA_STEP 0 1.000000000000e-06 1.000000000e-11 -2.8e-02 4.4e-02 0 16 9.822000000e-12\n"
             "ROMSA_STEP 1 1.004000000000e-06 1.063900000e-11 -2.8e-02 4.7e-02 1 15 none\n")

    def test_parse(self):
        rows = sim.parse_step(self.LINES + "ROMSA_STEP_END cycles=2\n", 2)
        self.assertEqual([r["k"] for r in rows], [0, 1])
        self.assertEqual(rows[1]["div"], None)
        self.assertEqual((rows[1]["fll_active"], rows[1]["ring_cycles"]), (1, 15))
        self.assertAlmostEqual(rows[0]["phase_err"], 10e-12, delta=1e-20)
        self.assertEqual(set(rows[0]), set(sim.STEP_KEYS))

    def test_missing_or_garbled(self):
        end = "ROMSA_STEP_END cycles=2\n"
        first, second = self.LINES.splitlines(True)
        cases = [(first + end, "1 lines, end line says 2, want 2"),
                 (second + first + end, "line for instant 1 where 0 was due"),
                 (first + second.replace("1.063900000e-11", "1.06x9e-11") + end, "garbled line"),
                 (first + second.replace(" 15 ", " ") + end, "garbled line"),
                 (self.LINES, "no end line")]
        for text, msg in cases:
            with self.assertRaises(sim.SimError) as e:
                sim.parse_step(text, 2)
            self.assertIn(msg, str(e.exception))


if __name__ == "__main__":
    unittest.main()
