"""The hold bench's comparison of the model with the transistor run
(benches/hold.py: step_error_pct, the state and trajectory files, compare).

Known answers of step_error_pct on made-up trajectories, and the recorded
typical case tests/cases/hold_model_tt/ (the bench's own parameter file,
the start state and the transistor trajectory of one hold run at tt): the
model run from that state gives the recorded figure, and the same run with
the loop gain doubled lands past the 20 % limit.  The control's common-mode
path (ring_cm_gain, gm_cm_k, cm_tau): the same case with a known path moves
the model's phase error by what a hand sum of the path's phase gives over
the first cycles (sign and size), and a file with only part of the path is
refused by the model and by the fit's check.

The recorded case was taken with the 4-bit trim and a first-cycle kick
(kick0) given to the model. The model takes no kick0 now (CR-11), and its
parameter file is re-coded to 32 codes with the run's code 8 at code 9
(the state's code; its header says how), so the model runs the loop the
transistor run had; the expected figure is what the model gives from that
state without kick0, 11.14 % (the run printed 11.1 for the same
comparison).  The state is read by the model's own keys (model/sim.py),
whatever benches/hold.py's STATE_KEYS hold.
"""
import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import hold  # noqa: E402
from lib import ngspice  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import sim  # noqa: E402

# the unit tests build the model in their own temporary folders, not in
# build/model-build (make model-build), which the benches use
os.environ["ROMSA_MODEL_BUILD"] = "workdir"

CASE = ROOT / "tests" / "cases" / "hold_model_tt"
LIMIT_PCT = 20.0
PS = 1e-12


def ramp(e0=10.0, e1=2.0):
    """Eleven instants from E0 to E1 ps, in s."""
    return np.linspace(e0, e1, hold.CYCLES + 1) * PS


class StepError(unittest.TestCase):
    def test_largest_gap(self):
        tr = ramp()
        mo = tr.copy()
        mo[4] += 1.5 * PS
        mo[7] -= 0.5 * PS
        pct, k = hold.step_error_pct(tr, mo)
        self.assertAlmostEqual(pct, 15.0, places=6)
        self.assertEqual(k, 4)

    def test_largest_gap_other_order(self):
        tr = ramp()
        mo = tr.copy()
        mo[4] += 0.5 * PS
        mo[7] -= 1.5 * PS
        pct, k = hold.step_error_pct(tr, mo)
        self.assertAlmostEqual(pct, 15.0, places=6)
        self.assertEqual(k, 7)

    def test_share_of_the_start_error(self):
        # the same 1.5 ps gap against a 5 ps step is twice the share
        tr = ramp(5.0, 1.0)
        mo = tr.copy()
        mo[10] += 1.5 * PS
        self.assertAlmostEqual(hold.step_error_pct(tr, mo)[0], 30.0, places=6)

    def test_negative_step(self):
        tr = -ramp()
        mo = tr.copy()
        mo[2] += 1.0 * PS
        self.assertAlmostEqual(hold.step_error_pct(tr, mo)[0], 10.0, places=6)

    def test_equal_trajectories(self):
        self.assertEqual(hold.step_error_pct(ramp(), ramp())[0], 0.0)

    def test_missing_point_fails(self):
        mo = ramp()
        mo[6] = np.nan
        with self.assertRaises(ValueError):
            hold.step_error_pct(ramp(), mo)
        with self.assertRaises(ValueError):
            hold.step_error_pct(ramp(), ramp()[:-1])
        with self.assertRaises(ValueError):
            hold.step_error_pct(ramp()[:-1], ramp()[:-1])

    def test_other_start_fails(self):
        mo = ramp()
        mo[0] += 0.2 * PS
        with self.assertRaises(ValueError):
            hold.step_error_pct(ramp(), mo)

    def test_no_step_fails(self):
        with self.assertRaises(ValueError):
            hold.step_error_pct(ramp(1.0, 0.5), ramp(1.0, 0.5))


class Files(unittest.TestCase):
    def setUp(self):
        self.dir = Path(tempfile.mkdtemp(prefix="romsa_agree_"))

    def tearDown(self):
        shutil.rmtree(self.dir, ignore_errors=True)

    def state(self):
        # the keys the hold bench writes (kick0 while benches/hold.py still has it)
        values = {"t0": 4.2e-9, "phase_err": 10.1e-12, "vc": -0.027, "vc1": -0.0272,
                  "vs": 0.0012, "div": 6.3e-12, "fll_active": 0, "band": 12, "trim": 9, "n": 16,
                  "fll_en": 1, "kick0": 2.7e-12}
        return {k: values[k] for k in hold.STATE_KEYS}

    def test_state_round_trip(self):
        path = hold.write_state(self.dir / "s.txt", self.state(), ["made up"])
        self.assertEqual(hold.read_state(path), self.state())

    def test_state_missing_key_fails(self):
        path = hold.write_state(self.dir / "s.txt", self.state(), ["made up"])
        text = "".join(l for l in path.read_text().splitlines(True) if not l.startswith("vc1"))
        path.write_text(text)
        with self.assertRaises(ValueError):
            hold.read_state(path)

    def test_state_garbled_fails(self):
        path = hold.write_state(self.dir / "s.txt", self.state(), ["made up"])
        path.write_text(path.read_text().replace("vc -0.027", "vc -27mV"))
        with self.assertRaises(ValueError):
            hold.read_state(path)

    def test_trajectory_round_trip(self):
        path = hold.write_trajectory(self.dir / "t.txt", ramp(), ["made up"])
        np.testing.assert_array_equal(hold.read_trajectory(path), ramp())

    def test_trajectory_missing_point_fails(self):
        path = hold.write_trajectory(self.dir / "t.txt", ramp(), ["made up"])
        path.write_text("".join(l for l in path.read_text().splitlines(True)
                                if not l.startswith("err 5 ")))
        with self.assertRaises(ValueError):
            hold.read_trajectory(path)

    def test_trajectory_garbled_fails(self):
        path = hold.write_trajectory(self.dir / "t.txt", ramp(), ["made up"])
        path.write_text(path.read_text() + "err 3 oops\n")
        with self.assertRaises(ValueError):
            hold.read_trajectory(path)


class FailingModel(unittest.TestCase):
    """A model run that fails, or gives too few points, gives no figure."""

    def fake(self, result=None, error=None):
        class Sim:
            class SimError(RuntimeError):
                pass

            @staticmethod
            def step(params, state, cycles, workdir):
                if error:
                    raise Sim.SimError(error)
                return result
        return Sim

    def test_model_error(self):
        sim = self.fake(error="$fatal: bad parameter file")
        with mock.patch.object(hold, "sim_module", lambda: sim):
            with self.assertRaises(ngspice.SimError) as e:
                hold.compare("x.params", {}, ramp(), "/tmp/none")
        self.assertIn("bad parameter file", str(e.exception))

    def test_short_model_trajectory(self):
        sim = self.fake(result=[{"k": k, "phase_err": e} for k, e in enumerate(ramp()[:7])])
        with mock.patch.object(hold, "sim_module", lambda: sim):
            with self.assertRaises(ngspice.SimError):
                hold.compare("x.params", {}, ramp(), "/tmp/none")


def read_case_state(path):
    """The recorded start state, one 'key value' a line, by sim.STATE_KEYS:
    every key once, a number, nothing else (no kick0)."""
    state = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        if len(tok) != 2 or tok[0] not in sim.STATE_KEYS or tok[0] in state:
            raise ValueError(f"{path}:{n}: not a state line: '{line}'")
        state[tok[0]] = int(tok[1]) if sim.STATE_KEYS[tok[0]][0] is int else float(tok[1])
    missing = sorted(set(sim.STATE_KEYS) - set(state))
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return state


class RecordedCase(unittest.TestCase):
    """The typical hold run's own case, through the real model."""

    @classmethod
    def setUpClass(cls):
        cls.work = Path(tempfile.mkdtemp(prefix="romsa_agree_model_"))
        cls.params = CASE / "romsa_tt_hold.params"
        cls.state = read_case_state(CASE / "start_state.txt")
        cls.transistor = hold.read_trajectory(CASE / "transistor_trajectory.txt")
        cls.recorded = recorded_pct(CASE / "step_error_pct.txt")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def test_recorded_figure(self):
        pct, _, _, _ = hold.compare(self.params, self.state, self.transistor, self.work)
        print(f"\nhold_model_tt: step_error_pct {pct:.2f} (recorded {self.recorded:.2f})")
        self.assertAlmostEqual(pct, self.recorded, delta=0.01)

    def test_doubled_loop_gain_misses(self):
        # Deliberate test change: a copy of the case's parameter file with the
        # gm's g and isat doubled at every trim code (twice the loop gain).
        fit = hold.fit_module()
        p = fit.read_params(self.params)
        p["gm"] = {c: (2 * g, 2 * i) for c, (g, i) in p["gm"].items()}
        path = fit.write_params(self.work / "romsa_tt_hold_gm2x.params", p,
                                ["deliberate test change: the gm table of hold_model_tt "
                                 "doubled (g and isat), so the loop gain is twice the fit's"])
        pct, k, model, _ = hold.compare(path, self.state, self.transistor, self.work)
        print(f"\nhold_model_tt, loop gain 2x: step_error_pct {pct:.2f} at instant {k}")
        self.assertGreater(pct, LIMIT_PCT)


class CommonModePath(unittest.TestCase):
    """The model's common-mode path against a hand sum, on the typical case."""
    GAIN, K, TAU = 0.3e9, 0.6, 1e-9

    @classmethod
    def setUpClass(cls):
        cls.work = Path(tempfile.mkdtemp(prefix="romsa_agree_cm_"))
        cls.fit = hold.fit_module()
        cls.p = cls.fit.read_params(CASE / "romsa_tt_hold.params")
        cls.state = read_case_state(CASE / "start_state.txt")
        cls.transistor = hold.read_trajectory(CASE / "transistor_trajectory.txt")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def with_path(self, name, **cm):
        p = dict(self.p)
        p.update(cm)
        return self.fit.write_params(self.work / name, p, ["test copy of hold_model_tt with "
                                                           "a common-mode path"])

    def cm_target(self, vs):
        g, isat = self.p["gm"][int(self.state["trim"])]
        x = isat / g * math.tanh(g * (vs + self.p["gm_offset"]) / isat)
        return self.K * x * x

    def test_phase_against_hand_sum(self):
        _, _, base, rows = hold.compare(CASE / "romsa_tt_hold.params", self.state,
                                        self.transistor, self.work)
        path = self.with_path("cm.params", ring_cm_gain=self.GAIN, gm_cm_k=self.K,
                              cm_tau=self.TAU)
        _, _, moved, _ = hold.compare(path, self.state, self.transistor, self.work)
        # the held sample steps at each instant; the common mode follows
        # first-order; the ring gains GAIN * its integral (cycles), so the
        # crossing comes that many ring periods earlier
        t_ref = self.p["t_ref"]
        cm, area, want = self.cm_target(self.state["vs"]), 0.0, [0.0]
        for r in rows[:3]:
            tgt = self.cm_target(r["vs"])
            area += tgt * t_ref + (cm - tgt) * self.TAU * (1 - math.exp(-t_ref / self.TAU))
            cm = tgt + (cm - tgt) * math.exp(-t_ref / self.TAU)
            want.append(-self.GAIN * area / 4.0e9)
        got = moved[:4] - base[:4]
        print(f"\nhold_model_tt, common-mode path: model moved by "
              f"{' '.join(f'{x * 1e12:+.3f}' for x in got)} ps, hand sum "
              f"{' '.join(f'{x * 1e12:+.3f}' for x in want)} ps")
        self.assertLess(want[3], -0.2e-12)
        for k in (2, 3):
            self.assertAlmostEqual(got[k] / want[k], 1.0, delta=0.25)

    def test_part_of_the_path_refused(self):
        p = dict(self.p)
        p.update(ring_cm_gain=self.GAIN, gm_cm_k=self.K)
        with self.assertRaisesRegex(ValueError, "come together"):
            self.fit.check_params(p)
        p.update(cm_tau=-1e-9)
        with self.assertRaisesRegex(ValueError, "cm_tau"):
            self.fit.check_params(p)
        # the model's own reader, on a file the fit's writer would refuse
        good = self.with_path("cm_full.params", ring_cm_gain=self.GAIN, gm_cm_k=self.K,
                              cm_tau=self.TAU)
        text = "\n".join(ln for ln in good.read_text().splitlines()
                         if not ln.startswith("cm_tau"))
        part = self.work / "cm_part.params"
        part.write_text(text + "\n")
        with self.assertRaises(ngspice.SimError) as err:
            hold.model_run(part, self.state, self.work)
        self.assertIn("come together", str(err.exception))


def recorded_pct(path):
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, eq, value = line.split()
            if name == "step_error_pct" and eq == "=":
                return float(value)
    raise ValueError(f"{path}: no step_error_pct line")


if __name__ == "__main__":
    unittest.main()
