"""Known-answer tests of the static-phase span and the settled lock control
that the model bench gates on (benches/model.py static_span, lock_controls,
span_failures) and of the lock bench's trace reader (model/sim.py
read_trace).  No simulator.

The ring tables are made up so that every answer is known:
  - five bands, each linear in the control, 1 GHz/V: band 1 runs at exactly
    4 GHz at mid; the next slower band (band 2) runs 150 MHz below it, so
    one band step below mid is -150 mV; the faster neighbour (band 0) is
    300 MHz above, a step of the other size in the other direction, which
    must not be taken;
  - the same with the unequal steps the other way round (slower 300 MHz,
    faster 150 MHz), giving -300 mV;
  - with dV = 100 mV: span -200 to +100 mV in the first (2 dV wins), -300
    to +100 in the second (the band step wins); a factor of 2 in dV or the
    step, or the faster neighbour taken, moves an end by 50 mV or more.
"""
import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench_span", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
sys.modules["model_bench_span"] = bench
_spec.loader.exec_module(bench)
sys.path.insert(0, str(ROOT))
from model import sim  # noqa: E402

GRID = (-0.4, -0.1, 0.0, 0.1, 0.4)


def table(mid_ghz, kvco=1e9):
    """{(band, vc): Hz}, band b running at MID_GHZ[b] at vc = 0, KVCO Hz/V."""
    return {(b, v): f * 1e9 + kvco * v for b, f in enumerate(mid_ghz) for v in GRID}


class Span(unittest.TestCase):
    def check(self, mids, dv, band, slower, step, low, high):
        s = bench.static_span(table(mids), dv)
        self.assertEqual((s["band"], s["slower"]), (band, slower))
        for key, want in (("step", step), ("low", low), ("high", high)):
            self.assertAlmostEqual(s[key], want, places=9, msg=key)

    def test_unequal_steps_both_orders(self):
        # slower neighbour 150 MHz off, faster 300: 2 dV wins
        self.check([4.30, 4.00, 3.85, 3.60, 3.40], 0.100, 1, 2, 0.150, -0.200, 0.100)
        # slower neighbour 300 MHz off, faster 150: the band step wins
        self.check([4.15, 4.00, 3.70, 3.50, 3.30], 0.100, 1, 2, 0.300, -0.300, 0.100)

    def test_band_order_does_not_matter(self):
        # the same bands with the codes reversed (slower band has the lower
        # code): the slower one is found by frequency, not by code
        s = bench.static_span(table([3.30, 3.50, 3.70, 4.00, 4.15]), 0.100)
        self.assertEqual((s["band"], s["slower"]), (3, 2))
        self.assertAlmostEqual(s["low"], -0.300, places=9)

    def test_kvco_scales_the_step(self):
        # half the gain, twice the control for the same band step
        s = bench.static_span(table([4.30, 4.00, 3.85, 3.60, 3.40], kvco=0.5e9), 0.050)
        self.assertAlmostEqual(s["step"], 0.300, places=9)
        self.assertAlmostEqual(s["low"], -0.300, places=9)
        self.assertAlmostEqual(s["high"], 0.050, places=9)

    def test_refused(self):
        with self.assertRaises(ValueError):       # no slower band
            bench.static_span(table([3.0, 3.5, 4.0]), 0.1)
        with self.assertRaises(ValueError):       # step past the band's grid
            bench.static_span(table([4.30, 4.00, 3.50]), 0.1)
        for dv in (0.0, -0.1, float("nan"), None):
            with self.assertRaises(ValueError):
                bench.static_span(table([4.30, 4.00, 3.85]), dv)
        with self.assertRaises(ValueError):       # one band
            bench.static_span(table([4.0]), 0.1)


def trace(settled, before=-0.25, lock_k=600, cycles=650):
    """A lock bench's trace: a line every 4 ns from 2 ns, the control at
    BEFORE until cycle LOCK_K, then SETTLED (a value or a list cycled)."""
    vals = settled if isinstance(settled, (list, tuple)) else [settled]
    return [{"t": 2e-9 + 4e-9 * k,
             "vc": before if k < lock_k else vals[(k - lock_k) % len(vals)]}
            for k in range(cycles)]


class Gate(unittest.TestCase):
    SPAN = {"low": -0.200, "high": 0.100}

    def lock_us(self, k):
        return (2e-9 + 4e-9 * k - bench.T_RELEASE) * 1e6

    def test_settled_control_read_from_the_flag(self):
        # the approach at -250 mV (an overshoot outside the span) is not read
        lo, hi = bench.lock_controls(trace([-0.120, -0.118, -0.121]), self.lock_us(600))
        self.assertAlmostEqual(lo, -0.121)
        self.assertAlmostEqual(hi, -0.118)
        self.assertEqual(bench.span_failures({14: {"vc_lock_lo": lo, "vc_lock_hi": hi}},
                                             self.SPAN), [])

    def test_outside_fails_either_end(self):
        for v, name in ((-0.21, "vc_lock_low_mv_n15"), (0.11, "vc_lock_high_mv_n15")):
            lo, hi = bench.lock_controls(trace(v), self.lock_us(600))
            bad = bench.span_failures({15: {"vc_lock_lo": lo, "vc_lock_hi": hi}}, self.SPAN)
            self.assertEqual(len(bad), 2)
            self.assertIn(name, " ".join(bad))
        # one N inside, one outside: only the outside one is named
        bad = bench.span_failures({14: {"vc_lock_lo": -0.1, "vc_lock_hi": -0.09},
                                   18: {"vc_lock_lo": -0.25, "vc_lock_hi": -0.09}}, self.SPAN)
        self.assertEqual(len(bad), 1)
        self.assertIn("N = 18", bad[0])

    def test_lock_time_is_read_exactly(self):
        # a lock flag one cycle later than the settled values start: the
        # last value before it is left out; one cycle earlier takes it in
        t = trace(-0.1, before=-0.3, lock_k=600)
        self.assertEqual(bench.lock_controls(t, self.lock_us(600)), (-0.1, -0.1))
        self.assertEqual(bench.lock_controls(t, self.lock_us(599))[0], -0.3)

    def test_short_or_missing_trace_fails(self):
        with self.assertRaises(ValueError):
            bench.lock_controls(trace(-0.1, cycles=620), self.lock_us(600))
        with self.assertRaises(ValueError):
            bench.lock_controls([], self.lock_us(600))
        for bad in (None, float("nan"), 0.0):
            with self.assertRaises(ValueError):
                bench.lock_controls(trace(-0.1), bad)


class TraceReader(unittest.TestCase):
    def test_reads_and_refuses(self):
        with tempfile.TemporaryDirectory() as d:
            f = Path(d) / "t.txt"
            f.write_text("2.000000e-09 -1.000000e-02 3.9e9 1.0e-12 15 1 2.0e-11\n"
                         "6.000000e-09 -2.000000e-02 3.9e9 1.0e-12 31 0 2.0e-11\n")
            rows = sim.read_trace(f)
            self.assertEqual([r["vc"] for r in rows], [-0.01, -0.02])
            self.assertEqual(rows[1]["ring_count"], 31)
            for text in ("", "2e-9 -0.01 3.9e9 1e-12 15 1\n", "2e-9 x 3.9e9 1e-12 15 1 2e-11\n",
                         "6e-9 0 0 0 1 0 0\n2e-9 0 0 0 1 0 0\n", "2e-9 nan 0 0 1 0 0\n"):
                f.write_text(text)
                with self.assertRaises(sim.SimError):
                    sim.read_trace(f)
            with self.assertRaises(sim.SimError):
                sim.read_trace(Path(d) / "none.txt")


if __name__ == "__main__":
    unittest.main()
