"""The control logic (rtl/): reset test and stand-in bench in Icarus,
synthesis in Yosys, lint in Verilator, and the logic bench's own Python.

Each bench prints `failures = K` as its last line; a missing line, a
non-zero K or a failed compile fails the test.  The reset test is also run on
a copy of the RTL with one flop's reset value removed, where it must fail.
"""
import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "logic"


def run(cmd, timeout=300):
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def bench_failures(testbench, rtl, work):
    """Compile and run a bench; return (failures or None, stdout + stderr)."""
    image = Path(work) / (testbench[0].stem + ".vvp")
    built = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                 *map(str, testbench), *map(str, rtl)])
    if built.returncode != 0:
        return None, built.stdout + built.stderr
    ran = run(["vvp", "-n", str(image)])
    text = ran.stdout + ran.stderr
    lines = [line for line in ran.stdout.splitlines() if line.strip()]
    match = re.fullmatch(r"failures = (\d+)", lines[-1].strip()) if lines else None
    if ran.returncode != 0 or match is None:
        return None, text
    return int(match.group(1)), text


class LogicBenches(unittest.TestCase):
    def setUp(self):
        self.assertTrue(RTL, "no rtl/*.sv")
        self.work = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.work.cleanup()

    def test_reset(self):
        failures, text = bench_failures([BENCH / "reset_tb.sv"], RTL, self.work.name)
        self.assertEqual(failures, 0, text[-3000:])

    def planted(self, name, old, new, bug, benches):
        """Failures of BENCHES on a copy of rtl/ whose NAME has OLD replaced
        by NEW, headed by the deliberate test bug's line BUG."""
        copy = Path(self.work.name) / "rtl"
        shutil.copytree(ROOT / "rtl", copy)
        target = copy / name
        source = target.read_text()
        broken = source.replace(old, new, 1)
        self.assertNotEqual(broken, source, f"{name} no longer holds the text the test bug changes")
        target.write_text(f"// deliberate test bug: {bug}\n" + broken)
        failures, text = bench_failures(benches, sorted(copy.glob("*.sv")), self.work.name)
        self.assertIsNotNone(failures, text[-3000:])
        return failures

    def test_reset_catches_unknown_output(self):
        failures = self.planted("seq.sv", "      en          <= 1'b0;\n", "", "en has no reset value",
                                [BENCH / "reset_tb.sv"])
        self.assertGreater(failures, 0, "the reset test missed an unknown en")

    def test_standin_catches_a_band_move_the_wrong_way(self):
        failures = self.planted("band_search.sv", "band       <= band + 5'd1;",
                                "band       <= band - 5'd1;", "the band move goes one band faster",
                                [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed a band move the wrong way")

    def test_standin_catches_a_band_out_of_reach_kept(self):
        failures = self.planted("trim_cal.sv", "assign out_of_reach = !move && !probe_due\n",
                                "assign out_of_reach = 1'b0 && !move && !probe_due\n",
                                "a manual band out of reach is never refused",
                                [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed a manual band out of reach")

    def test_standin_catches_windows_never_doubled(self):
        failures = self.planted("trim_cal.sv", "if (!trim_manual && !move && delta_now < DOUBLE_DELTA)",
                                "if (1'b0 && !trim_manual && !move && delta_now < DOUBLE_DELTA)",
                                "the trim's windows never double",
                                [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed windows that never double")

    def test_standin_catches_the_old_law(self):
        failures = self.planted("trim_cal.sv", "assign midpoint      = 7'd25 + {1'b0, trial, 1'b0};",
                                "assign midpoint      = 7'd26 + {1'b0, trial, 1'b0};",
                                "the code's midpoints one half code high",
                                [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed midpoints half a code off")

    def test_standin_catches_a_watchdog_that_never_trips(self):
        failures = self.planted("ref_watchdog.sv", "trip      <= quiet_next == 4'(QUIET);",
                                "trip      <= 1'b0;", "the reference watchdog never trips",
                                [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed a watchdog that never trips")

    def test_standin_catches_a_watchdog_that_divides_ring_div16_again(self):
        failures = self.planted(
            "ref_watchdog.sv",
            "  always_ff @(posedge ring_div16 or negedge wd_rst_n)\n    if (!wd_rst_n) begin",
            "  logic [3:0] again;\n"
            "  always_ff @(posedge ring_div16 or negedge wd_rst_n)\n"
            "    if (!wd_rst_n) again <= '0; else again <= again + 4'd1;\n"
            "  always_ff @(posedge again[3] or negedge wd_rst_n)\n    if (!wd_rst_n) begin",
            "the watchdog divides the macro's ring_div16 by 16 once more",
            [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed a watchdog 16 times slow")

    def test_standin_catches_no_acquire_timeout(self):
        failures = self.planted("seq.sv", "assign timed_out = state == ACQUIRE && acquire_time == ACQUIRE_LAST;",
                                "assign timed_out = 1'b0;", "ACQUIRE never times out",
                                [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed an ACQUIRE without a time-out")

    def test_standin_catches_manual_bits_read_live(self):
        failures = self.planted("seq.sv", "      if (restart) begin\n        band_manual <= band_manual_in;",
                                "      begin\n        band_manual <= band_manual_in;",
                                "CTRL's manual bits read live, not taken at a start",
                                [BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"])
        self.assertGreater(failures, 0, "the stand-in bench missed manual bits read live")

    def test_standin_bench(self):
        failures, text = bench_failures([BENCH / "pll_standin.sv", BENCH / "ctrl_standin_tb.sv"],
                                        RTL, self.work.name)
        self.assertEqual(failures, 0, "\n".join(
            line for line in text.splitlines() if not line.startswith("ok ")))


class LogicTools(unittest.TestCase):
    def test_yosys_synthesis(self):
        res = run(["yosys", "-q", "-p",
                   "read_slang rtl/*.sv --top romsa_ctrl; synth -top romsa_ctrl; check -assert"])
        self.assertEqual(res.returncode, 0, (res.stdout + res.stderr)[-3000:])
        self.assertNotIn("ERROR", res.stdout + res.stderr)

    def test_verilator_lint(self):
        res = run(["verilator", "--lint-only", "-Wall", "--top-module", "romsa_ctrl",
                   *map(str, RTL)])
        self.assertEqual(res.returncode, 0, res.stderr[-3000:])
        self.assertNotIn("%Warning", res.stderr)


def logic_bench():
    spec = importlib.util.spec_from_file_location("romsa_logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class LogicBenchScript(unittest.TestCase):
    """benches/logic.py without its simulations (the sign-off runs those)."""

    def setUp(self):
        self.bench = logic_bench()
        self.work = tempfile.TemporaryDirectory()
        self.folder = Path(self.work.name)

    def tearDown(self):
        self.work.cleanup()

    def test_kvco_scaled_about_zero(self):
        # band 0 has vc = 0 on its grid; band 1 does not (f(0) = 2.2 GHz by
        # interpolation between -0.2 and +0.2 V)
        source = self.folder / "grid.txt"
        source.write_text("t_ref 4e-9\n"
                          "ring_f 0 -0.3 3.7e9\nring_f 0 0 4.0e9\nring_f 0 0.3 4.6e9   # uneven\n"
                          "ring_f 1 -0.2 2.0e9\nring_f 1 0.2 2.4e9\nring_f 1 0.4 2.5e9\n")
        out = self.bench.kvco_scaled(source, 0.5, self.folder / "half.txt").read_text()
        got = {(int(b), float(v)): float(f) for _, b, v, f in
               (line.split() for line in out.splitlines() if line.startswith("ring_f"))}
        want = {(0, -0.3): 3.85e9, (0, 0.0): 4.0e9, (0, 0.3): 4.3e9,
                (1, -0.2): 2.1e9, (1, 0.2): 2.3e9, (1, 0.4): 2.35e9}
        self.assertEqual(set(got), set(want))
        for key, value in want.items():
            self.assertAlmostEqual(got[key] / value, 1.0, places=6, msg=str(key))
        self.assertIn("t_ref 4e-9", out)

    def test_kvco_scaled_refuses_a_file_without_ring(self):
        source = self.folder / "empty.txt"
        source.write_text("t_ref 4e-9\n")
        with self.assertRaises(self.bench.CannotRun):
            self.bench.kvco_scaled(source, 0.6, self.folder / "out.txt")

    def test_band_move_scaled_known_answer(self):
        # at vc = 0.05 band 1 runs at 4.1 GHz, nearest N = 16's 4 GHz: every
        # ring_f scales by 4 / 4.1, which leaves band 0 fast at mid (4.29 GHz)
        # and band 1 slow (3.90 GHz)
        source = self.folder / "bands.txt"
        source.write_text("t_ref 4e-9\nlf_dv 0.1\n"
                          "ring_f 0 -0.1 4.2e9\nring_f 0 0 4.4e9\nring_f 0 0.1 4.6e9\n"
                          "ring_f 1 -0.1 3.8e9\nring_f 1 0 4.0e9\nring_f 1 0.1 4.2e9\n"
                          "ring_f 2 -0.1 3.5e9\nring_f 2 0 3.6e9\nring_f 2 0.1 3.7e9\n")
        dest, searched, above = self.bench.band_move_scaled(source, 0.5, 16, self.folder / "moved.txt")
        self.assertEqual((searched, above), (0, 1))
        got = {(int(b), float(v)): float(f) for _, b, v, f in
               (line.split() for line in dest.read_text().splitlines() if line.startswith("ring_f"))}
        self.assertAlmostEqual(got[(1, 0.1)] / (4.2e9 * 4 / 4.1), 1.0, places=6)
        self.assertAlmostEqual(got[(0, 0.0)] / (4.4e9 * 4 / 4.1), 1.0, places=6)
        self.assertIn("lf_dv 0.1", dest.read_text())
        # at 0.75 dV band 1 is nearest again (4.15 GHz) but scaled by 4 / 4.15
        # band 0 still runs fast at mid: the same pair
        _, searched, above = self.bench.band_move_scaled(source, 0.75, 16, self.folder / "m2.txt")
        self.assertEqual((searched, above), (0, 1))

    def test_band_move_scaled_refuses_a_ring_it_cannot_place(self):
        # band 0 slower than band 1: no scale makes the search end below band 1
        source = self.folder / "upside.txt"
        source.write_text("t_ref 4e-9\nlf_dv 0.1\n"
                          "ring_f 0 -0.1 3.0e9\nring_f 0 0.1 3.2e9\n"
                          "ring_f 1 -0.1 3.9e9\nring_f 1 0.1 4.1e9\n")
        with self.assertRaises(self.bench.CannotRun):
            self.bench.band_move_scaled(source, 0.125, 16, self.folder / "out.txt")
        (self.folder / "one.txt").write_text("t_ref 4e-9\nlf_dv 0.1\nring_f 3 -0.1 3.9e9\nring_f 3 0.1 4.1e9\n")
        with self.assertRaises(self.bench.CannotRun):
            self.bench.band_move_scaled(self.folder / "one.txt", 0.125, 16, self.folder / "out2.txt")

    def test_manual_bands_known_answer(self):
        # N = 16, 4 GHz, dV = 0.1 V: band 1 runs 3.95 / 4.05 GHz at -+dV, its
        # lock control at 0 (near); band 2 runs 3.98 GHz at +dV, 0.5 % slow
        # (far: past half a count, 0.26 %); band 3 slower still
        source = self.folder / "reach.txt"
        source.write_text("t_ref 4e-9\nlf_dv 0.1\n"
                          "ring_f 0 -0.1 4.1e9\nring_f 0 0.1 4.3e9\n"
                          "ring_f 1 -0.1 3.95e9\nring_f 1 0.1 4.05e9\n"
                          "ring_f 2 -0.1 3.88e9\nring_f 2 0.1 3.98e9\n"
                          "ring_f 3 -0.1 3.7e9\nring_f 3 0.1 3.8e9\n")
        self.assertEqual(self.bench.manual_bands(source, 16), (2, 1))
        # band 2 only 0.1 % slow at +dV: the far band is 3
        source.write_text(source.read_text().replace("ring_f 2 0.1 3.98e9", "ring_f 2 0.1 3.996e9"))
        self.assertEqual(self.bench.manual_bands(source, 16), (3, 1))
        # no band slow at +dV
        (self.folder / "fast.txt").write_text("t_ref 4e-9\nlf_dv 0.1\nring_f 0 -0.1 3.95e9\nring_f 0 0.1 4.05e9\n")
        with self.assertRaises(self.bench.CannotRun):
            self.bench.manual_bands(self.folder / "fast.txt", 16)

    def test_missing_build_gives_no_figure(self):
        sim = self.bench.model_sim()
        with mock.patch.object(self.bench, "BUILD_DIR", self.folder / "none"):
            with self.assertRaisesRegex(self.bench.CannotRun, "no build.*make model-build"):
                self.bench.prebuilt(sim)
            (self.folder / "none" / "obj").mkdir(parents=True)
            (self.folder / "none" / "obj" / self.bench.TOP).write_text("")
            (self.folder / "none" / "build.stamp").write_text("a digest of other sources")
            with self.assertRaisesRegex(self.bench.CannotRun, "older than its sources"):
                self.bench.prebuilt(sim)

    def test_missing_parameter_file_gives_no_figure(self):
        res = run([sys.executable, "benches/logic.py", "--params", str(self.folder / "none.txt"),
                   "--work", str(self.folder / "work")])
        self.assertNotEqual(res.returncode, 0)
        self.assertNotRegex(res.stdout, r"(?m)^failures = ")

    def test_watchdog_clear_known_answer(self):
        lines = [
            "# ok    ref_stop_locked: reference stopped 1 us: locked and busy low 44.5 ns after its last edge (at most 100), loop held open",
            "# ok    ref_stop_locked: reference back: STATUS 0x20 (ref_lost, not locked)",
            "# FAIL  ref_stop_search: stopped in the band search, divider held 1: busy low 81.0 ns after the last edge",
            "# ok    ref_period_x1.01: reference period x1.01 for 500 cycles: no trip, STATUS 0x00",
        ]
        clear = self.bench.watchdog_clear_ns
        self.assertEqual(clear("\n".join(lines)), 81.0)
        self.assertEqual(clear("\n".join(reversed(lines))), 81.0)
        self.assertEqual(clear(lines[0]), 44.5)
        never = lines[0].replace("44.5", "-1.0")
        self.assertEqual(clear("\n".join([lines[2], never])), float("inf"))
        with self.assertRaisesRegex(self.bench.CannotRun, "no stopped-reference case"):
            clear("\n".join(lines[1:2] + lines[3:]))
        with self.assertRaisesRegex(self.bench.CannotRun, "no stopped-reference case"):
            clear(lines[0].replace(" ns after", " after"))


if __name__ == "__main__":
    unittest.main()
