"""tools/handrun.py refuses what it cannot run, with a clear message.

An unknown bench and an unknown corner (the made-up name `nokit`) exit 2
with a message naming what exists; no arguments give the usage; a
--command that is empty or names a missing script exits 2.  A bench's own
command is not run here (minutes to hours); a --command that prints what it
was given shows that it gets the bench's cells and the corner's header.
"""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "handrun.py"


def call(*args):
    return subprocess.run([sys.executable, str(TOOL), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


class HandRunRefuses(unittest.TestCase):
    def test_unknown_bench(self):
        res = call("nobench", "tt")
        self.assertEqual(res.returncode, 2)
        self.assertIn("no bench 'nobench'", res.stderr)
        self.assertIn("loop", res.stderr)

    def test_unknown_corner(self):
        res = call("loop", "nokit")
        self.assertEqual(res.returncode, 2)
        self.assertIn("no corner 'nokit'", res.stderr)

    def test_empty_command(self):
        res = call("loop", "tt", "--command", "")
        self.assertEqual(res.returncode, 2)
        self.assertIn("--command is empty", res.stderr)

    def test_missing_script(self):
        res = call("loop", "tt", "--command", "python3 benches/no_such_bench.py")
        self.assertEqual(res.returncode, 2)
        self.assertIn("no_such_bench.py does not exist", res.stderr)

    def test_command_gets_cells_and_header(self):
        show = ("python3 -c \"import os, pathlib; e = os.environ; "
                "print(e['SIGNOFF_CORNER'], e['SIGNOFF_VDD']); "
                "print(pathlib.Path(e['SIGNOFF_NETLIST']).read_text()); "
                "print(pathlib.Path(e['SIGNOFF_HEADER']).read_text())\"")
        with tempfile.TemporaryDirectory() as out:
            res = call("loop", "ss", "--out", out, "--command", show)
        self.assertEqual(res.returncode, 0, res.stderr)
        self.assertIn("ss 0.665", res.stdout)
        self.assertIn("cells of bench loop", res.stdout)
        self.assertIn(".subckt pfd_dz", res.stdout)
        self.assertIn("7nm_SS.pm", res.stdout)

    def test_no_arguments(self):
        res = call()
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("usage", res.stderr)


if __name__ == "__main__":
    unittest.main()
