"""tools/handrun.py refuses what it cannot run, with a clear message.

An unknown bench and an unknown corner (the made-up name `nokit`) exit 2
with a message naming what exists; no arguments give the usage.  A good
call is not made here: a bench takes minutes to hours.
"""
import subprocess
import sys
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

    def test_no_arguments(self):
        res = call()
        self.assertNotEqual(res.returncode, 0)
        self.assertIn("usage", res.stderr)


if __name__ == "__main__":
    unittest.main()
