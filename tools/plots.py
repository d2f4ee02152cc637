#!/usr/bin/env python3
"""Draw the committed plots from the last runs at tt.

  doc/plots/tuning_tt.png   ring frequency against control, every band
                             (tuning.csv written by benches/ring.py)
  doc/plots/lock_tt.png     the settling run at tt: control voltage, the
                             divided edge and ph0's crossing against the
                             sampling instant, ring cycles and fll_active a
                             ref cycle (loop_trace.csv written by benches/loop.py)

Each input is the newest file of that name under build/ whose path names
the tt corner and no wire_scale, or the path given as an argument: plots.py [TUNING [TRACE]];
`plots.py --lock [RUN_FOLDER]` draws only the lock transient, and only from a
run that locked at tt.  The plots name the file they were drawn from.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots"


def newest(name):
    # tt at the corner's own loads: a run with wire loads doubled (its
    # folder names wire_scale; the ring bench writes only its band ends
    # there) is not the tt plot's
    found = [p for p in (ROOT / "build").rglob(name) if "tt" in str(p.relative_to(ROOT))
             and "wire_scale" not in str(p.relative_to(ROOT))]
    if not found:
        raise SystemExit(f"plots: no {name} from a tt run under build/; run the bench first")
    return max(found, key=lambda p: p.stat().st_mtime)


def rows(path):
    with open(path) as fh:
        return list(csv.DictReader(line for line in fh if not line.startswith("#")))


def tuning(path):
    data = rows(path)
    bands = sorted({int(r["band"]) for r in data})
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for b in bands:
        pts = sorted((float(r["vc"]), float(r["f_ghz"])) for r in data if int(r["band"]) == b)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=0.8, color="C0")
    ax.axhspan(3.5, 4.5, color="C1", alpha=0.15, label="output range 3.5-4.5 GHz")
    ax.set_xlabel("control Vc = vcp - vcn (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title("romsa ring tuning, tt, bands 0 (top) to 31", fontsize=10)
    ax.legend(loc="upper right", fontsize=8)
    ax.text(0.01, 0.01, f"from {path.relative_to(ROOT)}", transform=fig.transFigure, fontsize=6)
    fig.tight_layout()
    fig.savefig(OUT / "tuning_tt.png")


def trace_info(path):
    """The run's corner, locked flag and dead zone from the trace's comment line."""
    info = {}
    with open(path) as fh:
        for line in fh:
            if not line.startswith("#"):
                break
            for part in line[1:].split(","):
                if "=" in part:
                    k, v = part.split("=", 1)
                    info[k.strip()] = v.strip()
    if "locked" not in info or "d_ps" not in info:
        raise SystemExit(f"plots: {path} is not a settling-run trace (no locked, d_ps line)")
    return info


def lock(path):
    info = trace_info(path)
    if info["locked"] != "1" or info.get("corner") != "tt":
        raise SystemExit(f"plots: {path} is from a run that did not lock at tt "
                         f"(corner {info.get('corner')}, locked {info['locked']}): no plot")
    d = float(info["d_ps"])
    data = rows(path)
    t = [float(r["t_ns"]) for r in data]
    fig, axes = plt.subplots(4, 1, figsize=(6, 6.2), dpi=80, sharex=True,
                             gridspec_kw={"height_ratios": [2, 3, 1, 1]})
    axes[0].plot(t, [float(r["vc_mv"]) for r in data], lw=1)
    axes[0].set_ylabel("Vc (mV)")
    axes[1].axhspan(-d, d, color="C2", alpha=0.12, label=f"dead zone +-{d:.0f} ps")
    axes[1].plot(t, [float(r["div_ps"]) for r in data], lw=1, marker=".", ms=3,
                 label="divided edge")
    axes[1].plot(t, [float(r["ring_ps"]) for r in data], lw=1, marker=".", ms=3,
                 label="ph0 rising crossing")
    axes[1].set_ylabel("against the\nsampling instant (ps)")
    axes[1].legend(fontsize=7, loc="upper right")
    axes[2].step(t, [int(r["ring_cycles"]) for r in data], where="mid", lw=1)
    axes[2].set_ylabel("ring cycles")
    axes[3].step(t, [int(r["fll_active"]) for r in data], where="mid", lw=1, color="C3")
    axes[3].set_ylabel("fll_active")
    axes[3].set_xlabel("time (ns)")
    axes[0].set_title("romsa settling run at 4 GHz, tt, N = 16 (ring and divider "
                      "fitted views,\nevery other block transistors)", fontsize=9)
    fig.text(0.01, 0.005, f"from {path.relative_to(ROOT)}", fontsize=6)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if sys.argv[1:2] == ["--lock"]:
        if len(sys.argv) > 3:
            raise SystemExit("usage: plots.py --lock [RUN_FOLDER]")
        trace = (Path(sys.argv[2]) / "loop_trace.csv" if len(sys.argv) == 3
                 else newest("loop_trace.csv"))
        if not trace.is_file():
            raise SystemExit(f"plots: {trace} does not exist")
        lock(trace.resolve())
        print(f"# plot drawn from {trace}")
        return
    tune = Path(sys.argv[1]) if len(sys.argv) > 1 else newest("tuning.csv")
    trace = Path(sys.argv[2]) if len(sys.argv) > 2 else newest("loop_trace.csv")
    tuning(tune.resolve())
    lock(trace.resolve())
    print(f"# plots drawn from {tune} and {trace}")


if __name__ == "__main__":
    main()
