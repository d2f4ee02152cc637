"""Smoke test of the real-number model (model/, doc/model.md).

Builds the lock bench once (model/sim.py: Verilator unless ROMSA_MODEL_SIM
says icarus), then checks a cold start to lock at N = 16 within the
specification's 3 us on the hand-written typical-corner parameters, that
bad parameter files (a 16-code file of the 4-bit trim among them) stop the
run with a clear message, and that the ring's
start phase (+ring_p0) moves the run by its fraction of a cycle only: a
whole cycle gives the same run, half a cycle another one.
"""
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import sim  # noqa: E402

# the unit tests build the model in their own temporary folders, not in
# build/model-build (make model-build), which the benches use
os.environ["ROMSA_MODEL_BUILD"] = "workdir"

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_tt_typical.txt"
LOCK_LIMIT_US = 3.0          # lock time, reset release to the lock flag


def traces_agree(a, b, rel=1e-4, floor=1e-15):
    """Two per-cycle traces with the same lines, each number within REL of
    the other's (relative to the larger) or within FLOOR of it: a phase one
    cycle larger rounds differently, and where the phase error passes near
    zero (0.17 ps at N = 16 on the typical file) that is 3e-17 s, a larger
    share of it than REL; 1e-15 is a femtosecond of phase, a femtovolt."""
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return False
    for x, y in zip(la, lb):
        fx, fy = x.split(), y.split()
        if len(fx) != len(fy):
            return False
        for u, v in zip(fx, fy):
            try:
                u, v = float(u), float(v)
            except ValueError:
                if u != v:
                    return False
                continue
            if abs(u - v) > max(rel * max(abs(u), abs(v)), floor):
                return False
    return True


class PrebuiltModel(unittest.TestCase):
    """The benches' build (build/model-build): a missing or stale one is
    refused with its reason and the command that makes it."""

    def test_missing_build_is_refused(self):
        with tempfile.TemporaryDirectory() as d, \
                mock.patch.object(sim, "BUILD_DIR", Path(d)), \
                mock.patch.dict(os.environ, {"ROMSA_MODEL_BUILD": ""}):
            with self.assertRaisesRegex(sim.SimError, "no model build.*make model-build"):
                sim.command(Path(d) / "work")
            with self.assertRaisesRegex(sim.SimError, "no model build.*make model-build"):
                sim.prebuilt(sim.STEP_TOP)

    def test_stale_build_is_refused(self):
        with tempfile.TemporaryDirectory() as d, \
                mock.patch.object(sim, "BUILD_DIR", Path(d)), \
                mock.patch.dict(os.environ, {"ROMSA_MODEL_SIM": "verilator"}):
            exe = Path(d) / "obj" / sim.TOP
            exe.parent.mkdir()
            exe.write_text("")
            (Path(d) / "build.stamp").write_text("a digest of other sources")
            with self.assertRaisesRegex(sim.SimError, "older than its sources.*make model-build"):
                sim.prebuilt()

    def test_unknown_build_mode_is_refused(self):
        with mock.patch.dict(os.environ, {"ROMSA_MODEL_BUILD": "somewhere"}):
            with self.assertRaises(sim.SimError):
                sim.builds_here()


class ModelSim(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = Path(tempfile.mkdtemp(prefix="romsa_model_"))
        sim.build(cls.work)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def test_lock_n16(self):
        r = sim.lock(TYPICAL, 16, self.work)
        print(f"\nmodel lock at N = 16 ({sim.simulator()}): {r}")
        self.assertEqual(r["locked"], 1, r)
        self.assertLessEqual(r["lock_us"], LOCK_LIMIT_US, r)
        self.assertEqual(r["band"], 12, r)           # 4.04 GHz at Vc = 0 is nearest 4 GHz
        self.assertEqual((r["trim_fail"], r["band_fail"]), (0, 0), r)

    def test_ring_start_phase(self):
        runs = {}
        for p0 in (0.0, 1.0, 0.5):
            trace = self.work / f"trace_p0_{p0}.txt"
            m, _, _ = sim.run(TYPICAL, 16, self.work, 750, [f"+ring_p0={p0!r}", f"+trace={trace}"])
            runs[p0] = (m.group(0).split(" wall")[0], trace.read_text())
        # a whole cycle: the same run, to the rounding of a phase one cycle
        # larger (the summary line equal, every trace value to 1e-4 of
        # itself); half a cycle: another run
        self.assertEqual(runs[0.0][0], runs[1.0][0])
        self.assertTrue(traces_agree(runs[0.0][1], runs[1.0][1]), "p0 = 0 and 1 differ")
        self.assertFalse(traces_agree(runs[0.0][1], runs[0.5][1]), "p0 = 0 and 0.5 agree")
        r = sim.lock(TYPICAL, 16, self.work, ring_p0=0.5)
        self.assertEqual(r["locked"], 1, r)
        with self.assertRaises(sim.SimError) as e:
            sim.run(TYPICAL, 16, self.work, 750, ["+ring_p0=0.5x"])
        self.assertIn("+ring_p0=0.5x is not a number", str(e.exception))

    def test_unknown_name(self):
        with self.assertRaises(sim.SimError) as e:
            sim.lock(CASES / "model_unknown_name.txt", 16, self.work)
        self.assertIn("model_unknown_name.txt:4: unknown parameter name 'ring_gain'", str(e.exception))

    def test_line_not_parsed(self):
        with self.assertRaises(sim.SimError) as e:
            sim.lock(CASES / "model_bad_line.txt", 16, self.work)
        self.assertIn("model_bad_line.txt:4: cannot parse 'lf_r' (not a number: '10k')", str(e.exception))

    def test_missing_parameter(self):
        # the typical file without div_delay
        text = "".join(l for l in TYPICAL.read_text().splitlines(True)
                       if not l.startswith("div_delay"))
        short = self.work / "model_no_div_delay.txt"
        short.write_text(text)
        with self.assertRaises(sim.SimError) as e:
            sim.lock(short, 16, self.work)
        self.assertIn("missing parameter 'div_delay'", str(e.exception))

    def test_sixteen_codes_refused(self):
        # the typical file cut to the 4-bit trim's codes 0..15
        text = "".join(l for l in TYPICAL.read_text().splitlines(True)
                       if not (l.split()[:1] in (["gm"], ["cp_i"]) and int(l.split()[1]) >= 16))
        short = self.work / "model_16_codes.txt"
        short.write_text(text)
        with self.assertRaises(sim.SimError) as e:
            sim.lock(short, 16, self.work)
        self.assertIn("missing parameter 'gm' for code 16 (the trim has 32 codes", str(e.exception))
        self.assertIn("regenerate it with model/fit.py", str(e.exception))


if __name__ == "__main__":
    unittest.main()
