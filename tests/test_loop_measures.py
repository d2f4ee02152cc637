"""Known-answer tests of the loop bench's measurements (benches/loop.py).

A synthetic ring waveform with a known phase modulation at the reference
frequency must give its spur; a ring one cycle short in a ref cycle, or
fll_active high late in the run, must not read as locked; a garbled raw file
must fail.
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

VDD = 0.7
TSTOP = loop.TSTOP
STEP = 1e-12


def synthetic(beta=0.0, f=4e9, fll_high_at=None):
    t = np.arange(0, TSTOP, STEP)
    fref = 1 / loop.T_REF
    phase = 2 * math.pi * f * t + beta * np.sin(2 * math.pi * fref * t)
    ph0 = 0.125 * np.sin(phase)
    samp = loop.T_FIRST + loop.T_EDGE / 2 + 60e-12
    ramp = ((t - samp) % loop.T_REF) < loop.T_REF / 2
    fll = np.zeros_like(t)
    if fll_high_at is not None:
        fll[(t > fll_high_at) & (t < fll_high_at + 1e-9)] = VDD
    return {
        "time": t,
        "v(x1.ph0p)": VDD - 0.125 + ph0,
        "v(x1.ph0n)": VDD - 0.125 - ph0,
        "v(x1.vcp)": np.full_like(t, 0.36),
        "v(x1.vcn)": np.full_like(t, 0.34),
        "v(fll_active)": fll,
        "v(div_clk)": VDD * ramp,
        "v(x1.prefb)": VDD * ramp,
        "i(vdd)": np.full_like(t, -1e-3),
    }


class LoopMeasures(unittest.TestCase):
    def test_spur_known_answer(self):
        # beta = 0.01 rad gives sidebands of beta/2: 20 log10(0.005) = -46.0 dBc
        res = loop.analyse(synthetic(beta=0.01), VDD, TSTOP)
        self.assertAlmostEqual(res["spur_dbc"], 20 * math.log10(0.005), delta=0.3)
        # ten times the modulation, 20 dB more
        res10 = loop.analyse(synthetic(beta=0.1), VDD, TSTOP)
        self.assertAlmostEqual(res10["spur_dbc"] - res["spur_dbc"], 20.0, delta=0.3)

    def test_locked_and_power(self):
        res = loop.analyse(synthetic(), VDD, TSTOP)
        self.assertEqual(res["locked"], 1)
        self.assertAlmostEqual(res["power_mw"], 0.7, places=6)
        self.assertAlmostEqual(res["f_out_ghz"], 4.0, places=4)
        self.assertAlmostEqual(res["vc_mv"], 20.0, places=6)

    def test_wrong_frequency_is_not_locked(self):
        res = loop.analyse(synthetic(f=4.0e9 - 250e6), VDD, TSTOP)
        self.assertEqual(res["locked"], 0)

    def test_late_fll_activity_is_not_locked(self):
        res = loop.analyse(synthetic(fll_high_at=TSTOP - 100e-9), VDD, TSTOP)
        self.assertEqual(res["locked"], 0)

    def test_garbled_raw_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            bad = Path(tmp) / "bad.raw"
            bad.write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
            with self.assertRaises(ValueError):
                rawfile.read(bad)


if __name__ == "__main__":
    unittest.main()
