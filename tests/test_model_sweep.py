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
    a message without a check is a failed run.
"""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import sweep  # noqa: E402

PARAMS = ROOT / "model" / "fit_tt.params"


def made_up(vcs=(-0.2, 0.0, 0.2)):
    ring_f = {}
    for b in range(32):
        for vc in vcs:
            ring_f[(b, vc)] = 1 / (120e-12 + 11e-12 * b) + 1.2e9 * vc
    return {"ring_f": ring_f}


def run(**over):
    r = {"locked": 1, "lock_us": 2.5, "band": 12, "fll_tail": 0, "vc_lo": -0.05, "vc_hi": 0.05}
    r.update(over)
    return r


class OffsetCopy(unittest.TestCase):
    def test_moves_pfd_offset_only(self):
        with tempfile.TemporaryDirectory() as work:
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
        text = PARAMS.read_text()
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

    def test_checks(self):
        parked = ("model run failed (exit 1):\n[4e9] %Error: romsa_model.sv:79: romsa_model check at "
                  "4014.000 ns: fll_active high while locked\n")
        slip = ("model run failed (exit 1):\n[4e9] %Error: romsa_model check at 4014.000 ns: 15 ring "
                "cycles in a reference cycle while locked at N = 16\n")
        self.assertEqual(sweep.from_checks(parked)[0], "parked")
        self.assertEqual(sweep.from_checks(slip)[0], "check")
        self.assertEqual(sweep.from_checks("verilator build failed (exit 1)"), (None, None))


if __name__ == "__main__":
    unittest.main()
