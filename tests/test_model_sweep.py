"""Known-answer tests of the DR-2 sweep's own pieces (model/sweep.py), no
simulator: the lock offset's changed copy of a parameter file, the bands
either side of the target, and how a run is judged.

  - the copy moves pfd_offset by the asked amount and nothing else, says
    so in a comment, and a file without pfd_offset, or with two, stops;
  - on made-up tables (period 120 ps + 11 ps x band, 1.2 GHz/V) the bands
    either side of 4 GHz at vc = 0 are 11 (4.149 GHz) and 12 (3.968 GHz),
    with lock controls of -124.2 and +26.5 mV;
  - a run is parked when it never locked, late past 3 us, off_grid when
    the control left its band's grid on either side, ok otherwise; a model
    check stops it as parked (fll_active high while locked) or check, and
    a message without a check is a failed run;
  - a manual band's reach by the table: on the made-up tables with
    dV = 0.1 V at N = 16, band 12 (3.848 / 4.088 GHz at -+dV) is in,
    band 13 (3.922 GHz at +dV) and band 11 (4.029 GHz at -dV) are out, and a
    band 0.1 % of f from the target at a trim point is at the edge;
  - band_fail is refused where the table puts the band out of reach or at
    the edge, a wrong refusal inside it or in an automatic run, and a lock
    out of reach is not_refused;
  - the static-phase span on the made-up tables: band 12 (3.968 GHz at
    mid) reaches band 13's 3.802 GHz at -138.3 mV, so with dV = 0.1 V the
    span is -200 to +100 mV (2 dV) and with dV = 0.05 V -138.3 to +50 mV
    (the band step); a settled lock control outside it at either end is
    off_span.
"""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import sweep  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
import model_params  # noqa: E402


def made_up(vcs=(-0.2, 0.0, 0.2)):
    ring_f = {}
    for b in range(32):
        for vc in vcs:
            ring_f[(b, vc)] = 1 / (120e-12 + 11e-12 * b) + 1.2e9 * vc
    return {"ring_f": ring_f, "lf_dv": 0.1}


def run(**over):
    r = {"locked": 1, "lock_us": 2.5, "band": 12, "fll_tail": 0, "vc_lo": -0.05, "vc_hi": 0.05,
         "band_fail": 0}
    r.update(over)
    return r


class OffsetCopy(unittest.TestCase):
    def test_moves_pfd_offset_only(self):
        with tempfile.TemporaryDirectory() as work:
            PARAMS = model_params.typical(work)
            path, old, new = sweep.offset_copy(PARAMS, 10e-12, work)
            self.assertNotEqual(path, PARAMS)
            self.assertAlmostEqual(new - old, 10e-12, delta=1e-18)
            a, b = fit.read_params(PARAMS), fit.read_params(path)
            self.assertAlmostEqual(b["pfd_offset"], a["pfd_offset"] + 10e-12, delta=1e-18)
            self.assertEqual({k: v for k, v in a.items() if k != "pfd_offset"},
                             {k: v for k, v in b.items() if k != "pfd_offset"})
            self.assertIn("pfd_offset moved by +10.0 ps", path.read_text())
            path_m, _, new_m = sweep.offset_copy(PARAMS, -10e-12, work)
            self.assertAlmostEqual(new_m - old, -10e-12, delta=1e-18)
            self.assertNotEqual(path_m, path)
            same, _, _ = sweep.offset_copy(PARAMS, 0.0, work)
            self.assertEqual(same, PARAMS)

    def test_bad_files_stop(self):
        text = model_params.FIT_TT.read_text()
        with tempfile.TemporaryDirectory() as work:
            none = Path(work) / "none.params"
            none.write_text("".join(l for l in text.splitlines(True) if not l.startswith("pfd_offset")))
            with self.assertRaises(SystemExit) as e:
                sweep.offset_copy(none, 10e-12, work)
            self.assertIn("no pfd_offset line", str(e.exception))
            two = Path(work) / "two.params"
            two.write_text(text + "pfd_offset 1e-12\n")
            with self.assertRaises(SystemExit) as e:
                sweep.offset_copy(two, 10e-12, work)
            self.assertIn("given twice", str(e.exception))


class SideBands(unittest.TestCase):
    def test_known_bands(self):
        sides = sweep.side_bands(made_up(), 16)
        fast, f_fast, vl_fast = sides["fast"]
        slow, f_slow, vl_slow = sides["slow"]
        self.assertEqual((fast, slow), (11, 12))
        self.assertAlmostEqual(f_fast, 1 / 241e-12, delta=1.0)
        self.assertAlmostEqual(f_slow, 1 / 252e-12, delta=1.0)
        self.assertAlmostEqual(vl_fast, (4e9 - 1 / 241e-12) / 1.2e9, delta=1e-9)
        self.assertAlmostEqual(vl_slow, (4e9 - 1 / 252e-12) / 1.2e9, delta=1e-9)
        self.assertLess(vl_fast, 0.0)
        self.assertGreater(vl_slow, 0.0)

    def test_target_outside_the_bands(self):
        with self.assertRaises(SystemExit):
            sweep.side_bands(made_up(), 40)        # 10 GHz: every band slower


class Reach(unittest.TestCase):
    def test_known_reach(self):
        p = made_up()
        where, f_minus, f_plus = sweep.reach(p, 12, 16)
        self.assertEqual(where, "in")
        self.assertAlmostEqual(f_minus, 1 / 252e-12 - 0.12e9, delta=1.0)
        self.assertAlmostEqual(f_plus, 1 / 252e-12 + 0.12e9, delta=1.0)
        self.assertEqual(sweep.reach(p, 13, 16)[0], "out")     # slow at +dV
        self.assertEqual(sweep.reach(p, 11, 16)[0], "out")     # fast at -dV

    def test_edge(self):
        # band 0 at +dV 0.1 % of f below 4 GHz, inside half a count (0.26 %);
        # 0.3 % below is out, and 0.3 % above at -dV too
        for f_plus, want in ((4e9 * 0.999, "edge"), (4e9 * 0.997, "out")):
            p = {"lf_dv": 0.1, "ring_f": {(0, -0.1): f_plus - 0.2e9, (0, 0.1): f_plus}}
            self.assertEqual(sweep.reach(p, 0, 16)[0], want, f_plus)
        p = {"lf_dv": 0.1, "ring_f": {(0, -0.1): 4e9 * 1.003, (0, 0.1): 4.3e9}}
        self.assertEqual(sweep.reach(p, 0, 16)[0], "out")
        p = {"lf_dv": 0.1, "ring_f": {(0, -0.1): 4e9 * 1.001, (0, 0.1): 4.3e9}}
        self.assertEqual(sweep.reach(p, 0, 16)[0], "edge")


class Judge(unittest.TestCase):
    def test_classify(self):
        p = made_up()
        self.assertEqual(sweep.classify(run(), p)[0], "ok")
        self.assertEqual(sweep.classify(run(locked=0, lock_us=None, fll_tail=40), p)[0], "parked")
        self.assertEqual(sweep.classify(run(lock_us=3.004), p)[0], "late")
        self.assertEqual(sweep.classify(run(lock_us=2.996), p)[0], "ok")
        self.assertEqual(sweep.classify(run(vc_hi=0.21), p)[0], "off_grid")
        self.assertEqual(sweep.classify(run(vc_lo=-0.21), p)[0], "off_grid")
        self.assertEqual(sweep.classify(run(vc_lo=-0.2, vc_hi=0.2), p)[0], "ok")

    def test_refusal(self):
        p = made_up()
        refused = run(locked=0, lock_us=None, band_fail=1)
        self.assertEqual(sweep.classify(refused, p, "out")[0], "refused")
        self.assertEqual(sweep.classify(refused, p, "edge")[0], "refused")
        self.assertEqual(sweep.classify(refused, p, "in")[0], "wrong_refusal")
        self.assertEqual(sweep.classify(refused, p, None)[0], "wrong_refusal")
        self.assertEqual(sweep.classify(run(), p, "out")[0], "not_refused")
        self.assertEqual(sweep.classify(run(), p, "edge")[0], "ok")
        self.assertEqual(sweep.classify(run(), p, "in")[0], "ok")
        self.assertEqual(sweep.classify(run(vc_hi=0.21), p, "edge")[0], "off_grid")
        self.assertIn("refused", sweep.GOOD)
        self.assertNotIn("wrong_refusal", sweep.GOOD)

    def test_checks(self):
        parked = ("model run failed (exit 1):\n[4e9] %Error: romsa_model.sv:79: romsa_model check at "
                  "4014.000 ns: fll_active high while locked\n")
        slip = ("model run failed (exit 1):\n[4e9] %Error: romsa_model check at 4014.000 ns: 15 ring "
                "cycles in a reference cycle while locked at N = 16\n")
        self.assertEqual(sweep.from_checks(parked)[0], "parked")
        self.assertEqual(sweep.from_checks(slip)[0], "check")
        self.assertEqual(sweep.from_checks("verilator build failed (exit 1)"), (None, None))



class StaticSpan(unittest.TestCase):
    def test_known_span(self):
        p = made_up()
        sp = fit.static_span(p["ring_f"], p["lf_dv"])
        self.assertEqual((sp["band"], sp["slower"]), (12, 13))
        step = (1 / 252e-12 - 1 / 263e-12) / 1.2e9
        self.assertAlmostEqual(sp["step"], step, places=9)
        self.assertAlmostEqual(step, 0.13831, places=5)
        self.assertAlmostEqual(sp["low"], -0.2, places=12)
        self.assertAlmostEqual(sp["high"], 0.1, places=12)
        sp = fit.static_span(p["ring_f"], 0.05)
        self.assertAlmostEqual(sp["low"], -step, places=9)
        self.assertAlmostEqual(sp["high"], 0.05, places=12)

    def test_on_span(self):
        sp = {"low": -0.2, "high": 0.1}
        self.assertEqual(sweep.on_span((-0.19, 0.09), sp), ("ok", ""))
        for vc in ((-0.21, -0.1), (0.0, 0.11), (-0.25, 0.15)):
            st, why = sweep.on_span(vc, sp)
            self.assertEqual(st, "off_span")
            self.assertIn("static-phase span", why)


if __name__ == "__main__":
    unittest.main()
