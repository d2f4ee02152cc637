"""Known-answer tests of the sampler's acquisition measurement (model/fit.py:
acq_fit, read_acq_table, acq_pulses) and of the model's sampler law.

  - a synthetic acquisition (tests/cases/samp_acq/) with known shares, even
    part, amplitude and offset gives them back to 1e-6; the same with up
    and down swapped gives them swapped back (the directions are not
    mixed up, in both orders); equal shares and no even part come back so;
  - a factor of 2 in the ring frequency fails the fit (its residue);
  - a garbled number, a missing field, a missing file, unequal or too few
    pulses, a non-finite value and steps of one direction only each fail
    with a clear FitError;
  - acq_pulses reads from waveforms of a known answer the crossing's offset
    from each pulse's fall and the held values half a cycle either side;
  - kick_read takes the kicks at the first two placed instants (+1.6 and
    +1.0 ps, unequal, given in both orders), the pin-to-pulse delay (80 ps)
    and the replica's lag (+8 ps) from waveforms of a known answer, and
    leaves out the crossings after the third instant, where a 20 ps step
    (the next sample, off the crossing) would move the second kick by
    picoseconds;
  - the acquisition's first run starts on the crossing twice (the kick's
    two instants), and its pairs step to +25 and -25 ps and back;
  - the model's sampler (tb_romsa_step, Icarus) takes one pulse as
    v = v0 + alpha (w - v0), w = u + e u^2, with samp_acq_up for a step up
    and samp_acq_dn for a step down.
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
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import sim  # noqa: E402

os.environ["ROMSA_MODEL_BUILD"] = "workdir"
sys.path.insert(0, str(ROOT / "tests"))
import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "samp_acq"
F = 4e9


def table(name):
    return fit.read_acq_table(CASES / name)


class AcqFit(unittest.TestCase):
    def check(self, name, up, dn, even, c, d):
        b, a, x = table(name)
        r = fit.acq_fit(b, a, x, F)
        self.assertAlmostEqual(r["up"], up, delta=1e-6)
        self.assertAlmostEqual(r["dn"], dn, delta=1e-6)
        self.assertAlmostEqual(r["even"], even, delta=1e-5)
        self.assertAlmostEqual(r["c"], c, delta=1e-8)
        self.assertAlmostEqual(r["d"], d, delta=1e-8)
        self.assertLess(r["resid"], 1e-6)
        self.assertGreaterEqual(min(r["n_up"], r["n_dn"]), 2)
        return r

    def test_known(self):
        self.check("known.txt", 0.8, 0.65, 1.2, 0.19, -0.002)

    def test_swapped(self):
        self.check("swapped.txt", 0.65, 0.8, 1.2, 0.19, -0.002)

    def test_odd_equal(self):
        self.check("odd.txt", 0.9, 0.9, 0.0, 0.2, 0.0)

    def test_factor_two_in_frequency_fails(self):
        b, a, x = table("known.txt")
        with self.assertRaises(fit.FitError) as e:
            fit.acq_fit(b, a, x, 2 * F)
        self.assertIn("acquisition fit", str(e.exception))

    def test_garbled_and_missing(self):
        for name, what in (("garbled.txt", "cannot parse"), ("short_line.txt", "3 fields"),
                           ("no_such_file.txt", "no such file")):
            with self.assertRaises(fit.FitError) as e:
                table(name)
            self.assertIn(what, str(e.exception), name)
        empty = Path(tempfile.mkdtemp(prefix="romsa_acq_")) / "empty.txt"
        try:
            empty.write_text("# nothing\n")
            with self.assertRaises(fit.FitError) as e:
                fit.read_acq_table(empty)
            self.assertIn("no pulses", str(e.exception))
        finally:
            shutil.rmtree(empty.parent, ignore_errors=True)

    def test_bad_arrays(self):
        b, a, x = table("known.txt")
        cases = [((b[:-1], a, x), "the same number"), ((b[:4], a[:4], x[:4]), "at least six"),
                 ((b, a[:3] + [float("nan")] + a[4:], x), "finite"),
                 ((b, a, ["x"] * len(x)), "not numbers")]
        for args, what in cases:
            with self.assertRaises(fit.FitError) as e:
                fit.acq_fit(*args, F)
            self.assertIn(what, str(e.exception))
        # steps of one direction only: six rises to the same target
        rise = [0.0, 0.01, 0.02, -0.03, -0.01, 0.005]
        with self.assertRaises(fit.FitError) as e:
            fit.acq_fit(rise, [v + 0.8 * (0.11 - v) for v in rise], [25e-12] * 6, F)
        self.assertIn("two of each", str(e.exception))


class AcqPulses(unittest.TestCase):
    def test_known_waveform(self):
        per = 250e-12
        t = np.arange(0, 12.5e-9, 0.5e-12)
        ph = 0.2 * np.sin(2 * np.pi * t / per)                 # rising crossings at k per
        vdd = 0.7
        falls = [0.3e-9, 4.31e-9 - 7e-12, 8.31e-9 + 9e-12]    # the start-up's, then two
        pulse = np.zeros_like(t)
        for s in falls:
            pulse[(t > s - 50e-12) & (t <= s)] = vdd
        held = np.where(t < falls[1], 0.03, np.where(t < falls[2], -0.08, 0.05))
        vec = {"time": t, "v(ph0p)": ph / 2 + 0.6, "v(ph0n)": -ph / 2 + 0.6,
               "v(pulse)": pulse, "v(sp)": held / 2 + 0.6, "v(sn)": -held / 2 + 0.6}
        got = fit.acq_pulses(vec, vdd, per)
        self.assertEqual(len(got), 2)
        (s1, x1, b1, a1), (s2, x2, b2, a2) = got
        # crossing minus instant: the falls sit 7 ps before ... and 9 ps after
        # a crossing (4.31 ns = 17.24 periods: crossing at 4.25 or 4.5 ns)
        near = lambda s: min((k * per for k in range(60)), key=lambda c: abs(c - s))  # noqa
        self.assertAlmostEqual(x1, near(s1) - s1, delta=0.05e-12)
        self.assertAlmostEqual(x2, near(s2) - s2, delta=0.05e-12)
        self.assertAlmostEqual(b1, 0.03, delta=1e-9)
        self.assertAlmostEqual(a1, -0.08, delta=1e-9)
        self.assertAlmostEqual(b2, -0.08, delta=1e-9)
        self.assertAlmostEqual(a2, 0.05, delta=1e-9)

    def test_no_pulse_fails(self):
        t = np.arange(0, 1e-9, 1e-12)
        z = np.zeros_like(t)
        vec = {"time": t, "v(ph0p)": z, "v(ph0n)": z, "v(pulse)": z, "v(sp)": z, "v(sn)": z}
        with self.assertRaises(fit.ngspice.SimError) as e:
            fit.acq_pulses(vec, 0.7, 250e-12)
        self.assertIn("sampling pulses", str(e.exception))


class ModelLaw(unittest.TestCase):
    """One pulse of the model's sampler from a held value above and below
    its target, with unequal shares: each direction takes its own."""
    UP, DN, EVEN = 0.7, 0.45, 2.0

    @classmethod
    def setUpClass(cls):
        env = mock.patch.dict(os.environ, {"ROMSA_MODEL_SIM": "icarus"})
        env.start()
        cls.addClassCleanup(env.stop)
        cls.work = Path(tempfile.mkdtemp(prefix="romsa_acq_model_"))
        cls.addClassCleanup(shutil.rmtree, cls.work, True)
        base = model_params.typical(cls.work)
        keep = []
        for line in base.read_text().splitlines(True):
            tok = line.split("#", 1)[0].split()
            if tok and tok[0] in ("samp_acq_up", "samp_acq_dn", "samp_acq_even"):
                continue
            keep.append(line)
        keep.append(f"samp_acq_up {cls.UP}\nsamp_acq_dn {cls.DN}\nsamp_acq_even {cls.EVEN}\n")
        cls.params = cls.work / "acq.params"
        cls.params.write_text("".join(keep))
        cls.p = fit.read_params(cls.params)
        sim.build(cls.work, sim.STEP_TOP)

    def test_one_pulse_each_direction(self):
        p, n, t = self.p, 16, 4e-9
        band = fit.nearest_band(p["ring_f"], n / t)
        vl = fit.lock_control(p["ring_f"], band, n / t)
        f = fit.interp(p["ring_f"], band, vl)
        a = fit.interp(p["ring_amp"], band, vl)
        for pe, v0, share in ((+20e-12, -0.03, self.UP), (-20e-12, +0.03, self.DN),
                              (+20e-12, +0.15, self.DN), (-20e-12, -0.15, self.UP)):
            st = dict(t0=1e-6, phase_err=pe, vc=vl, vc1=vl, vs=v0, div=p["pfd_offset"],
                      fll_active=0, band=band, trim=9, n=n, fll_en=1)
            rows = sim.step(self.params, st, 1, self.work)
            u = p["ring_slew_ratio"] * a * math.sin(2 * math.pi * f * pe)
            w = u + self.EVEN * u * u
            want = v0 + share * (w - v0)
            self.assertAlmostEqual(rows[0]["vs"], want, delta=1e-5 * abs(w - v0),
                                   msg=f"start {pe * 1e12:+.0f} ps from {v0 * 1e3:+.0f} mV")


class KickRead(unittest.TestCase):
    PER, LAG, REP = 250e-12, 80e-12, 8e-12

    def waves(self, k1, k2, big=20e-12):
        per = self.PER
        t = np.arange(0, 13e-9, 0.25e-12)
        s = [11 * per, 27 * per, 43 * per]                    # three placed instants
        # each step lands a quarter period after its instant (the sine at
        # its peak: no false crossing), inside kick_fit's left-out window
        shift = sum(k * (t > x + 0.25 * per) for k, x in zip((k1, k2, big), s))
        ph = 0.2 * np.sin(2 * np.pi * (t - shift) / per)
        vdd = 0.7
        falls = [0.38e-9] + s
        pulse, ref, prefb = (np.zeros_like(t) for _ in range(3))
        for f in falls:
            pulse[(t > f - 50e-12) & (t <= f)] = vdd
            ref[(t >= f - self.LAG) & (t < f - self.LAG + 2e-9)] = vdd
            prefb[(t >= f + self.REP) & (t < f + self.REP + 1e-9)] = vdd
        return {"time": t, "v(ph0p)": ph / 2 + 0.6, "v(ph0n)": -ph / 2 + 0.6, "v(pulse)": pulse,
                "v(ref)": ref, "v(prefb)": prefb}, vdd

    def test_known_kicks_both_orders(self):
        for k1, k2 in ((1.6e-12, 1.0e-12), (1.0e-12, 1.6e-12)):
            vec, vdd = self.waves(k1, k2)
            k = fit.kick_read(vec, vdd, self.PER, self.LAG)
            self.assertAlmostEqual(k["kicks"][0], k1, delta=0.01e-12)
            self.assertAlmostEqual(k["kicks"][1], k2, delta=0.01e-12)
            self.assertEqual(k["kick"], k["kicks"][1])
            self.assertAlmostEqual(k["samp_delay"], self.LAG, delta=0.5e-12)
            self.assertAlmostEqual(k["replica"], self.REP, delta=0.5e-12)
            self.assertAlmostEqual(k["period"], self.PER, delta=0.01e-12)

    def test_the_third_instant_is_left_out(self):
        a = fit.kick_read(*self.waves(1.6e-12, 1.0e-12, big=0.0), self.PER, self.LAG)
        b = fit.kick_read(*self.waves(1.6e-12, 1.0e-12, big=20e-12), self.PER, self.LAG)
        self.assertAlmostEqual(a["kick"], b["kick"], delta=0.001e-12)

    def test_too_few_pulses_fail(self):
        vec, vdd = self.waves(1.6e-12, 1.0e-12)
        vec["v(pulse)"] = np.where(vec["time"] > 8e-9, 0.0, vec["v(pulse)"])
        with self.assertRaises(fit.ngspice.SimError):
            fit.kick_read(vec, vdd, self.PER, self.LAG)


class Pairs(unittest.TestCase):
    def test_shape(self):
        # the kick's two instants first, on the crossing; each pair steps
        # away and back, one pair each sign
        self.assertEqual(fit.ACQ_PAIRS[0][0], 0.0)
        self.assertGreaterEqual(fit.ACQ_HOLD_A, 2)
        self.assertGreaterEqual(fit.ACQ_BACK, 1)
        self.assertEqual(sorted(b for _, b in fit.ACQ_PAIRS), [-25e-12, 25e-12])


if __name__ == "__main__":
    unittest.main()
