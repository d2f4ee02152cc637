#!/usr/bin/env python3
"""Run one command bench at one corner outside signoff, with no time-out.

    python3 tools/handrun.py BENCH CORNER [--out DIR] [--command CMD]

For a bench that needs longer than its `minutes` in signoff/romsa.toml (the
loop bench: about 2.7 hours a corner, doc/notes/loop-deck-speed.md).  It
gives the bench what signoff gives it, from the same files:

  header.spice   the corner of signoff/romsa.limits.toml: the kit's model
                 file for its process, .temp, .param vdd and its params,
                 and the fixed seed 1
  cells.spice    the bench's cells, analog/{cell}.sp as listed in the
                 bench's `cell` key of signoff/romsa.toml
  .spiceinit     one ngspice thread and the kit's compiled BSIM-CMG

then runs the bench's command (or CMD, a script that is not a sign-off bench,
given the same header and BENCH's cells: `make loop-whole` runs
benches/whole.py so with the loop bench's cells) from the project's root
with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set, and exits with its
status.  This is not a sign-off: only `signoff run` judges the rows.
"""
import argparse
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "romsa.toml"
LIMITS = ROOT / "signoff" / "romsa.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def fail(msg):
    print(f"handrun: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench")
    ap.add_argument("corner")
    ap.add_argument("--out", type=Path, help="run folder (default build/hand/BENCH/CORNER)")
    ap.add_argument("--command", help="run this command instead of the bench's, with the "
                    "bench's header and cells (a script that is not a sign-off bench)")
    args = ap.parse_args()

    cfg = tomllib.loads(CONFIG.read_text())
    lim = tomllib.loads(LIMITS.read_text())
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    corners = {c["name"]: c for c in lim.get("corner", [])}
    if args.bench not in benches:
        fail(f"no bench '{args.bench}' in {CONFIG.relative_to(ROOT)}: "
             f"one of {', '.join(sorted(benches))}")
    if args.corner not in corners:
        fail(f"no corner '{args.corner}' in {LIMITS.relative_to(ROOT)}: "
             f"one of {', '.join(sorted(corners))}")
    bench, corner = benches[args.bench], corners[args.corner]
    if "command" not in bench:
        fail(f"bench '{args.bench}' is a deck; run it with signoff sim")
    command = shlex.split(args.command) if args.command is not None else shlex.split(bench["command"])
    if not command:
        fail("--command is empty")
    script = ROOT / command[1] if len(command) > 1 and command[1].endswith(".py") else None
    if script is not None and not script.is_file():
        fail(f"{script} does not exist")
    if corner["process"] not in MODELS:
        fail(f"corner '{args.corner}' has process '{corner['process']}', "
             f"for which the kit has no model file here")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    models = Path(pdk) / "asap7" / "models"
    osdi = models / "osdi" / "bsimcmg.osdi"
    card = models / "ngspice" / MODELS[corner["process"]]
    for path in (osdi, card):
        if not path.is_file():
            fail(f"{path} does not exist")

    out = (args.out or ROOT / "build" / "hand" / args.bench / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    header = [f"* {args.corner} (tools/handrun.py, from {LIMITS.relative_to(ROOT)})",
              f".include {card}", ".option seed=1", f".temp {corner['temp']}"]
    header += [f".param {k}={v}" for k, v in params.items()]
    (out / "header.spice").write_text("\n".join(header) + "\n")
    cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    schematic = cfg["library"]["schematic"]
    text = [f"* cells of bench {args.bench} (tools/handrun.py)"]
    for cell in cells:
        path = ROOT / schematic.format(cell=cell)
        if not path.is_file():
            fail(f"{path} does not exist")
        text.append(path.read_text())
    (out / "cells.spice").write_text("\n".join(text))
    (out / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")

    env = dict(os.environ,
               SIGNOFF_HEADER=str(out / "header.spice"),
               SIGNOFF_NETLIST=str(out / "cells.spice"),
               SIGNOFF_DIR=str(out),
               SIGNOFF_CORNER=args.corner,
               SIGNOFF_PROCESS=corner["process"],
               SIGNOFF_VDD=str(corner["vdd"]),
               SIGNOFF_TEMP=str(corner["temp"]),
               SIGNOFF_SEED="1",
               SPICE_USERINIT_DIR=str(out))
    for k, v in params.items():
        env[f"SIGNOFF_{k.upper()}"] = str(v)
    what = f"bench {args.bench}" if args.command is None else \
        f"'{args.command}' with the cells of bench {args.bench}"
    print(f"# handrun: {what} at {args.corner} in {out} (not a sign-off)", flush=True)
    proc = subprocess.run(command, cwd=ROOT, env=env)
    sys.exit(proc.returncode)


if __name__ == "__main__":
    main()
