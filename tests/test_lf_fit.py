"""The filter's AC fit (model/fit.py read_lf_ac, fit_lf, measure_lf_ac).

Inputs in tests/cases/lf_ac/ (their README says how each was made): the
impedance of the model's filter at known R, C1, C2 (and a parallel
conductance), written as the AC run writes it, 26 points 10 kHz to 1 GHz.
"""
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

CASES = ROOT / "tests" / "cases" / "lf_ac"
R, C1, C2 = 10e3, 16e-12, 0.6e-12


def fitted(name):
    f, z = fit.read_lf_ac(CASES / name, fit.lf_ac_points())
    return fit.fit_lf(f, z)


class KnownAnswers(unittest.TestCase):
    def assertNear(self, got, want, rel, what):
        self.assertLess(abs(got / want - 1), rel, f"{what}: {got:.6g} against {want:.6g}")

    def test_points(self):
        self.assertEqual(fit.lf_ac_points(1e4, 1e9, 5), 26)
        self.assertEqual(fit.lf_ac_points(1e4, 1e6, 10), 21)

    def test_impedance_limits(self):
        # low f: 1/(s (C1 + C2)); high f: 1/(s C2)
        z = fit.lf_impedance([1.0, 1e12], R, C1, C2)
        self.assertNear(abs(z[0]), 1 / (2 * np.pi * (C1 + C2)), 1e-3, "low f")
        self.assertNear(abs(z[1]), 1 / (2 * np.pi * 1e12 * C2), 1e-3, "high f")

    def test_reference(self):
        r = fitted("ref.txt")
        self.assertNear(r["r"], R, 0.01, "R")
        self.assertNear(r["c1"], C1, 0.01, "C1")
        self.assertNear(r["c2"], C2, 0.01, "C2")
        self.assertLess(abs(r["gp"]) * R, 1e-6)
        self.assertLess(r["resid"], 1e-6)
        self.assertNear(r["f_zero"], 1 / (2 * np.pi * R * C1), 0.01, "zero")

    def test_c1_halved_told_apart(self):
        r = fitted("c1_half.txt")
        self.assertNear(r["c1"], C1 / 2, 0.01, "C1 halved")
        self.assertNear(r["c2"], C2, 0.01, "C2")
        self.assertNear(r["r"], R, 0.01, "R")
        self.assertGreater(abs(r["c1"] / C1 - 1), 0.4)

    def test_c1_c2_swapped_told_apart(self):
        r = fitted("swapped.txt")
        self.assertNear(r["c1"], C2, 0.01, "C1 (swapped)")
        self.assertNear(r["c2"], C1, 0.01, "C2 (swapped)")
        self.assertNear(r["r"], R, 0.01, "R")

    def test_parallel_conductance_fitted(self):
        # fitted as a fourth term: R, C1, C2 are not bent by it
        r = fitted("gp.txt")
        self.assertNear(r["gp"], 0.5e-6, 0.01, "Gp")
        self.assertNear(r["r"], R, 0.01, "R")
        self.assertNear(r["c1"], C1, 0.01, "C1")
        self.assertNear(r["c2"], C2, 0.01, "C2")

    def test_parallel_conductance_past_bound(self):
        with self.assertRaisesRegex(fit.FitError, "parallel conductance"):
            fitted("gp_big.txt")

    def test_bad_residual(self):
        # one point 5 % off, at either end of the sweep
        for name in ("bad_low.txt", "bad_high.txt"):
            with self.subTest(name=name):
                with self.assertRaisesRegex(fit.FitError, r"worst \|Z_fit / Z - 1\|"):
                    fitted(name)

    def test_other_network(self):
        # 1 kOhm in series with C2: not the model's network
        with self.assertRaisesRegex(fit.FitError, "more than R, C1, C2"):
            fitted("c2_series_r.txt")

    def test_span(self):
        f, z = fit.read_lf_ac(CASES / "ref.txt", fit.lf_ac_points())
        keep = f >= 3e5
        with self.assertRaisesRegex(fit.FitError, "a decade below the zero"):
            fit.fit_lf(f[keep], z[keep])


class BadInput(unittest.TestCase):
    # file, the sweep's points (None: not checked), the error it must give
    FILES = (
        ("no_such_file.txt", 26, "wrote no data"),
        ("truncated.txt", 26, "line 14: 2 fields"),
        ("cut_rows.txt", 26, "14 frequencies, the sweep has 26"),
        ("nonnumeric.txt", 26, "line 8: a field is not a number"),
        ("missing_col.txt", 26, "no column zi"),
        ("few.txt", None, "6 frequencies, the fit needs at least 10"),
    )

    def test_bad_files(self):
        for name, points, message in self.FILES:
            with self.subTest(name=name):
                with self.assertRaisesRegex(fit.FitError, message):
                    fit.read_lf_ac(CASES / name, points)

    def test_measure_without_output(self):
        # the run ends but writes no AC file: a clear error, no parameters
        work = Path(tempfile.mkdtemp())
        try:
            header = work / "h.spice"
            header.write_text(".param vdd=0.7\n")
            with mock.patch.object(fit.ngspice, "run",
                                   return_value={"lf_ac_cm": 0.3, "lf_ac_vd": 0.0}):
                with self.assertRaisesRegex(fit.FitError, "wrote no data"):
                    fit.measure_lf_ac(header, work / "n.spice", work, 0.35, 9)
        finally:
            shutil.rmtree(work)

    def test_measure_fills_deck(self):
        # the deck is filled whole (trim bits of code 9: 01001) and the fit
        # reads what the run wrote
        work = Path(tempfile.mkdtemp())
        seen = {}

        def run(deck, folder, name, want=()):
            seen["deck"] = deck
            shutil.copy(CASES / "ref.txt", Path(folder) / f"{name}.txt")
            return {"lf_ac_cm": 0.3, "lf_ac_vd": -1e-4}
        try:
            header = work / "h.spice"
            header.write_text(".param vdd=0.7\n")
            with mock.patch.object(fit.ngspice, "run", side_effect=run):
                r = fit.measure_lf_ac(header, work / "n.spice", work, 0.35, 9)
            self.assertLess(abs(r["c1"] / C1 - 1), 0.01)
            self.assertAlmostEqual(r["vd"], -1e-4)
            for line in ("Vt4 trim4 0 0", "Vt3 trim3 0 0.7", "Vt0 trim0 0 0.7",
                         "Vsp sp 0 0.350000", "Vhold hold 0 0", "ac dec 5 10000 1e+09"):
                self.assertIn(line, seen["deck"])
        finally:
            shutil.rmtree(work)


if __name__ == "__main__":
    unittest.main()
