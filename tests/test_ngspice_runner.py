"""benches/lib/ngspice.py refuses a run that did not finish or lacks a measure.

A stand-in `ngspice`, first on PATH in a temporary folder, prints a canned
log from tests/cases/ngspice/ and exits 0, as ASAP7's aborted runs do; the
real simulator is never called. An aborted log (each message the runner
knows), a log with no end marker and a log without a wanted measure must
raise SimError; a good log gives its measures.
"""
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ngspice"
sys.path.insert(0, str(ROOT / "benches"))
from lib import ngspice  # noqa: E402

STAND_IN = """#!/bin/sh
# stand-in for ngspice: checks the call, prints the canned log, exits 0
[ "$1" = "-b" ] && [ -f "$2" ] || { echo "stand-in: bad call: $*" >&2; exit 9; }
cat "$CANNED_STDOUT"
[ -n "$CANNED_STDERR" ] && cat "$CANNED_STDERR" >&2
exit 0
"""
DECK = "* runner test deck\n.end\n"
WANT = ("ib", "tdel", "cinp", "iq_mid")


class Runner(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        base = Path(self.tmp.name)
        self.bin, self.folder = base / "bin", base / "run"
        self.bin.mkdir()
        exe = self.bin / "ngspice"
        exe.write_text(STAND_IN)
        exe.chmod(exe.stat().st_mode | stat.S_IXUSR)

    def tearDown(self):
        self.tmp.cleanup()

    def run_with(self, stdout, stderr=None, want=WANT, text=None):
        env = {"PATH": f"{self.bin}{os.pathsep}{os.environ.get('PATH', '')}",
               "CANNED_STDOUT": str(stdout), "CANNED_STDERR": str(stderr or "")}
        with mock.patch.dict(os.environ, env):
            return ngspice.run(text or DECK, self.folder, "case", want=want)

    def test_good_log_gives_its_measures(self):
        v = self.run_with(CASES / "good.out", CASES / "good.err")
        self.assertAlmostEqual(v["ib"], -1.451652e-04, delta=1e-12)
        self.assertAlmostEqual(v["tdel"], 2.531270e-11, delta=1e-18)
        self.assertAlmostEqual(v["cinp"], 5.94475e-16, delta=1e-22)
        self.assertAlmostEqual(v["iq_mid"], -1.25e-9, delta=1e-16)   # name read case-blind
        self.assertEqual((self.folder / "case.sp").read_text(), DECK)
        self.assertIn("romsa_run_finished", (self.folder / "case.log").read_text())

    def test_aborted_log_is_refused(self):
        # the end marker still prints after a failed `tran`
        with self.assertRaisesRegex(ngspice.SimError, "Timestep too small"):
            self.run_with(CASES / "aborted.out", CASES / "aborted.err")

    def test_every_failure_message_is_refused(self):
        for message in ngspice.FAILURES:
            with self.subTest(message=message):
                err = Path(self.tmp.name) / "err.txt"
                err.write_text((CASES / "good.err").read_text() + f"\n{message.upper()}\n")
                with self.assertRaises(ngspice.SimError):
                    self.run_with(CASES / "good.out", err)

    def test_log_without_end_marker_is_refused(self):
        with self.assertRaisesRegex(ngspice.SimError, "did not run to its end"):
            self.run_with(CASES / "no_end.out", CASES / "good.err")

    def test_end_marker_on_stderr_only_is_refused(self):
        with self.assertRaisesRegex(ngspice.SimError, "did not run to its end"):
            self.run_with(CASES / "no_end.out", CASES / "good.out")

    def test_missing_measure_is_refused(self):
        with self.assertRaisesRegex(ngspice.SimError, "no value for tdel"):
            self.run_with(CASES / "missing_measure.out", CASES / "good.err")

    def test_measure_not_asked_for_may_be_missing(self):
        v = self.run_with(CASES / "missing_measure.out", CASES / "good.err", want=("ib", "cinp"))
        self.assertNotIn("tdel", v)

    def test_bench_main_exits_non_zero(self):
        def main():
            raise ngspice.SimError("no value for x")
        with mock.patch("sys.stderr"), self.assertRaises(SystemExit) as done:
            ngspice.bench_main(main)
        self.assertEqual(done.exception.code, 1)


if __name__ == "__main__":
    unittest.main()


class CornerStep(unittest.TestCase):
    """The trap step a corner takes is one table, chosen ahead."""

    def test_known_and_other_corners(self):
        self.assertEqual(ngspice.corner_step("tt"), 2e-12)
        self.assertEqual(ngspice.corner_step("ff"), 1.5e-12)
        self.assertEqual(ngspice.corner_step("nokit"), ngspice.OTHER_STEP)
