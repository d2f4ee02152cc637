#!/usr/bin/env python3
"""The whole transistor deck's settle: romsa at one corner, N = 16, 4 GHz.

Not a sign-off bench: about 2.7 hours a corner (389 ns at 1 ps steps, about
40 steps a second).  `make loop-whole` runs it through tools/handrun.py with
the loop bench's cells:

    python3 tools/handrun.py loop tt --command "python3 benches/whole.py" \\
        --out build/whole/tt

What it runs (one ngspice transient of benches/hold.sp, the whole macro
analog/romsa_pll.sp with the listed cells):
  1. the band nearest 4 GHz at mid control over the ring's tuning,
     measured in this run by benches/lib/ringtune.py (benches/hold.tune,
     ringtune.nearest_band);
  2. the deck: trim code 9, N = 16, the filter preset at mid (C1 empty,
     vcp = vcn = vdd/2, as hold with vsel = 00 leaves it), the held sample
     at zero, the reference from 1 ns through its two-inverter buffer;
     0.1 ns after the second reference edge the divider reset is released
     and the FLL enabled; trap, time step at most 1 ps, 389 ns (97 ref
     cycles).

What it prints (`name = value`):
  locked        1 only if fll_active stayed low over the last 64 ref cycles
                and the ring made exactly 16 cycles in each of the last 32
  power_mw      mean supply power over the last 32 ref cycles
  spur_dbc      reference spur of ph0 over the last 32 ref cycles
                (benches/lib/edges.spur_dbc)
  f_out_ghz, vc_mv, band, lock_offset_ps (divided edge against the sampling
  instant), sample_offset_ps (ph0's crossing against the sampling instant),
  steps_per_s
power_mw, spur_dbc and the offsets only when locked = 1.  Also a log of
fll_active and of the ring count, one entry a ref cycle, and
whole_trace.csv (one row a ref cycle) in $SIGNOFF_DIR for the
lock-transient plot.

    whole.py --ns NS   a check run of NS ns: the same deck, cut short; it
                       prints the logs and exits 1 (too short to judge lock)
    whole.py --retrace FOLDER   whole_trace.csv again from FOLDER's whole.raw
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import edges, ngspice, rawfile  # noqa: E402
import hold  # noqa: E402

T_REF = 4e-9            # 250 MHz reference
T_FIRST = 1e-9          # first reference source edge
N_DIV = 16
T_REL = 5.1e-9          # divider reset released and FLL enabled, 0.1 ns after a ref edge
TSTOP = 389e-9          # 97 ref cycles: ~32 to acquire, then 64 judged (the last 32 counted)
STEP = 1e-12
SAVE = ("time", "v(x1.ph0p)", "v(x1.ph0n)", "v(x1.vcp)", "v(x1.vcn)", "v(fll_active)",
        "v(div_clk)", "v(x1.xcore.prefb)", "i(vdd)")


def cycles(vec, vdd, tstop):
    """One row a ref cycle [source edge k, k + 1) that ends inside the run:
    (k, start, ring cycles, fll_active seen high, mean Vc, divided edge and
    ph0's crossing against the cycle's first sampling instant)."""
    t, p, n, vp, vn, fll, dv, pb, _ = hold.need(vec, *SAVE)
    vc = vp - vn
    ring_up = edges.crossings(t, p - n, 0.0)
    samp = edges.crossings(t, pb, vdd / 2)
    divr = edges.crossings(t, dv, vdd / 2)
    starts = T_FIRST + 10e-12 + T_REF * np.arange(int((tstop - T_FIRST) / T_REF) + 1)
    starts = starts[starts + T_REF <= tstop]
    rows = []
    for k, e in enumerate(starts):
        m = (t >= e) & (t < e + T_REF)
        count = int(np.count_nonzero((ring_up >= e) & (ring_up < e + T_REF)))
        high = int(fll[m].max() > vdd / 2) if m.any() else -1
        s = samp[(samp >= e) & (samp < e + T_REF)]
        off = (lambda ev: edges.nearest(ev, s[0]) if s.size else float("nan"))
        rows.append((k, e, count, high, float(vc[m].mean()) if m.any() else float("nan"),
                     off(divr), off(ring_up)))
    return rows, ring_up, samp, divr


def analyse(vec, vdd, tstop):
    rows, ring_up, samp, divr = cycles(vec, vdd, tstop)
    if len(rows) < 96:
        raise ngspice.SimError(f"{len(rows)} ref cycles: too short to judge lock (96 needed)")
    last64, last32 = rows[-64:], rows[-32:]
    locked = int(all(r[3] == 0 for r in last64) and all(r[2] == N_DIV for r in last32))
    t0, t1 = last32[0][1], last32[-1][1] + T_REF
    t = vec["time"]
    m = (t >= t0) & (t < t1)
    spur, period = edges.spur_dbc(ring_up[(ring_up >= t0) & (ring_up < t1)], 1 / T_REF)
    s_last = samp[(samp >= t0) & (samp < t1)]

    def mean_offset(events):
        return float(np.mean([edges.nearest(events, s) for s in s_last])) if s_last.size \
            else float("nan")
    return {
        "locked": locked,
        "power_mw": hold.mean_power(t, vec["i(vdd)"], vdd, t0, t1) * 1e3,
        "spur_dbc": spur,
        "f_out_ghz": 1e-9 / period,
        "vc_mv": float(np.mean((vec["v(x1.vcp)"] - vec["v(x1.vcn)"])[m])) * 1e3,
        "lock_offset_ps": mean_offset(divr) * 1e12,
        "sample_offset_ps": mean_offset(ring_up) * 1e12,
        "rows": rows,
    }


def choose_band(header, netlist, folder):
    """The band nearest 4 GHz at mid control (hold.tune's search;
    the deck's control starts at vdd/2 +- 0, as hold with vsel = 00
    leaves it)."""
    return hold.tune(header, netlist, folder, control=False)[0]


def run(header, netlist, folder, band, vdd, tstop):
    text = hold.deck(header, netlist, band, 0.0, vdd, T_FIRST, T_REF, tstop, "whole.raw",
                     t_rel=T_REL, step=STEP)
    n_fet = hold.finfets([netlist] + [hold.ANALOG / f"{p}.sp" for p in hold.PARENTS],
                         "romsa_pll", text.split(".include")[-1])
    hold.budget("whole", tstop, n_fet, step=STEP)
    start = time.monotonic()
    vec = hold.simulate(text, folder, "whole", tstop)
    return vec, vec["time"].size / (time.monotonic() - start)


def logs(rows):
    print("# fll_active log, one character a ref cycle from the first: "
          + "".join("1" if r[3] == 1 else "0" for r in rows))
    print("# ring cycles a ref cycle: " + " ".join(str(r[2]) for r in rows))


def main(tstop=TSTOP):
    header, netlist, folder = ngspice.env()
    vdd = ngspice.corner_params(header)["vdd"]
    band = choose_band(header, netlist, folder)
    vec, speed = run(header, netlist, folder, band, vdd, tstop)
    print(f"band = {band}")
    print(f"steps_per_s = {speed:.4g}")
    if tstop < TSTOP:
        rows = cycles(vec, vdd, tstop)[0]
        logs(rows)
        print("# divided edge a ref cycle (ps): "
              + " ".join(f"{r[5] * 1e12:+.0f}" for r in rows))
        write_trace(folder, rows)
        raise ngspice.SimError(f"a check run of {tstop * 1e9:.0f} ns: too short to judge lock")
    res = analyse(vec, vdd, tstop)
    print(f"locked = {res['locked']}")
    print(f"f_out_ghz = {res['f_out_ghz']:.5g}")
    print(f"vc_mv = {res['vc_mv']:.4g}")
    logs(res["rows"])
    write_trace(folder, res["rows"])
    if not res["locked"]:
        print("# not locked: power, spur and offsets are not printed", file=sys.stderr)
        return 1
    for key in ("power_mw", "spur_dbc", "lock_offset_ps", "sample_offset_ps"):
        print(f"{key} = {res[key]:.4g}")
    return 0


def write_trace(folder, rows):
    """whole_trace.csv: one row a ref cycle (the lock-transient plot's input).
    div_ps and ring_ps: the divided edge and ph0's rising crossing against
    that cycle's sampling instant (replica pulser's pulseb rising)."""
    with open(Path(folder) / "whole_trace.csv", "w") as fh:
        fh.write("# written by benches/whole.py: one row a ref cycle\n")
        fh.write("cycle,t_ns,ring_cycles,fll_active,vc_mv,div_ps,ring_ps\n")
        for k, e, c, h, v, dv, rg in rows:
            fh.write(f"{k},{e * 1e9:.3f},{c},{h},{v * 1e3:.3f},{dv * 1e12:.2f},{rg * 1e12:.2f}\n")


def retrace(folder):
    """FOLDER's whole_trace.csv again from its whole.raw, with vdd from the
    corner header the run was given (FOLDER/header.spice)."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise ngspice.SimError(f"{header} does not exist: the run's corner is unknown")
    vdd = ngspice.corner_params(header)["vdd"]
    vec = rawfile.read(Path(folder) / "whole.raw")
    write_trace(folder, cycles(vec, vdd, float(vec["time"][-1]))[0])
    return 0


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ns", type=float, help="a check run of NS ns (judges nothing)")
    ap.add_argument("--retrace", metavar="FOLDER")
    args = ap.parse_args()
    if args.retrace:
        ngspice.bench_main(lambda: retrace(args.retrace))
    if args.ns is not None and not 0 < args.ns * 1e-9 < TSTOP:
        ap.error(f"--ns must lie between 0 and {TSTOP * 1e9:.0f}")
    ngspice.bench_main(lambda: main(TSTOP if args.ns is None else args.ns * 1e-9))
