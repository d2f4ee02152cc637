#!/usr/bin/env python3
"""Draw the committed plots from the last runs at tt.

  doc/plots/tuning_tt.png   ring frequency against control, every band
                             (tuning.csv written by benches/ring.py)
  doc/plots/lock_tt.png     the transistor loop's control voltage, ring
                             cycles a ref cycle and fll_active against time
                             (loop_trace.csv written by benches/loop.py)

Each input is the newest file of that name under build/ whose path names
the tt corner, or the path given as an argument: plots.py [TUNING [TRACE]];
`plots.py --lock` draws only the lock transient.
The plots name the file they were drawn from.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "docs" / "plots"


def newest(name):
    found = [p for p in (ROOT / "build").rglob(name) if "tt" in str(p.relative_to(ROOT))]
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


def lock(path):
    data = rows(path)
    t = [float(r["t_ns"]) for r in data]
    fig, axes = plt.subplots(4, 1, figsize=(6, 6.5), dpi=90, sharex=True)
    axes[0].plot(t, [float(r["vc_mv"]) for r in data], lw=1)
    axes[0].set_ylabel("Vc (mV)")
    axes[1].plot(t, [float(r["div_ps"]) for r in data], lw=1, label="divided edge")
    axes[1].plot(t, [float(r["ring_ps"]) for r in data], lw=1, label="ph0 rising crossing")
    axes[1].set_ylim(-300, 300)
    axes[1].set_ylabel("against the\nsampling instant (ps)")
    axes[1].legend(fontsize=7, loc="upper right")
    axes[2].step(t, [int(r["ring_cycles"]) for r in data], where="post", lw=1)
    axes[2].set_ylabel("ring cycles\na ref cycle")
    axes[3].step(t, [int(r["fll_active"]) for r in data], where="post", lw=1, color="C3")
    axes[3].set_ylabel("fll_active")
    axes[3].set_xlabel("time (ns)")
    axes[0].set_title("romsa transistor loop at 4 GHz, tt (N = 16)", fontsize=10)
    fig.text(0.01, 0.005, f"from {path.relative_to(ROOT)}", fontsize=6)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if sys.argv[1:] == ["--lock"]:
        trace = newest("loop_trace.csv")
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
