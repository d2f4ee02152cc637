#!/usr/bin/env python3
"""Loop bring-up: the loop bench's deck with some blocks behavioural.

Usage: run_loop.py CORNER BAND BLOCK... -- the listed blocks come from
benches/behavioural/, the rest from analog/.  Bring-up aid only; the loop
bench itself takes every block from the signed-off netlist.
"""
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
import loop  # noqa: E402
from lib import ngspice  # noqa: E402

LEAVES = ["cgm_bias", "swing_bias", "ring", "pulser", "sampler", "gm", "loop_filter",
          "pfd_dz", "cp", "cml2cmos", "divider"]
PARENTS = {"ring": ["delay_cell"], "divider": ["div23", "div_ctl"]}


def main():
    corner, band, beh = sys.argv[1], int(sys.argv[2]), sys.argv[3:]
    folder = ROOT / "build" / "bringup" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = ROOT / "build" / "dev" / corner / "header.spice"
    parts, parents = [], []
    for leaf in LEAVES:
        if leaf in beh:
            parts.append((HERE / f"{leaf}.sp").read_text())
        elif leaf in PARENTS:
            for child in PARENTS[leaf]:
                parts.append((ROOT / "analog" / f"{child}.sp").read_text())
            parents.append(leaf)
        else:
            parts.append((ROOT / "analog" / f"{leaf}.sp").read_text())
    netlist = folder / "netlist.sp"
    netlist.write_text("\n".join(parts))
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "dev"))
    vdd = ngspice.corner_params(header)["vdd"]
    tstop = float(os.environ.get("TSTOP", loop.TSTOP))
    return loop.simulate(header, netlist, folder, band, vdd, tstop=tstop,
                         parents=parents + ["romsa_pll"])


if __name__ == "__main__":
    sys.exit(main())
