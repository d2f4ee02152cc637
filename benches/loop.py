#!/usr/bin/env python3
"""Loop bench: the whole romsa PLL in transistors at one corner, N = 16, 4 GHz.

What it runs (one ngspice transient of the whole deck, analog/romsa_pll.sp
with the listed cells):
  1. the band: a 5-bit search at mid control over the ring's tuning,
     measured in this run by benches/lib/ringtune.py on the same ring, bias
     and loads, ending on the nearer of the two bands that border 4 GHz;
  2. the deck: trim code 8, N = 16, the filter preset at mid (C1 empty,
     vcp = vcn = vdd/2, as hold with vsel = 00 leaves it), hold low; 0.1 ns
     after the second ref edge the divider reset is released and the FLL
     enabled; trap, time step at most 1 ps, 389 ns (97 ref cycles).

What it prints (figures, `name = value`):
  locked        1 only if fll_active stayed low over the last 64 ref cycles
                and the ring made exactly 16 cycles in each of the last 32
  power_mw      mean supply power over the last 32 ref cycles
  spur_dbc      reference spur of ph0 over the last 32 ref cycles, from the
                phase modulation at 250 MHz of the ring's crossings
                (narrow-band: spur = 20 log10(beta / 2))
  f_out_ghz, vc_mv, band, lock_offset_ps (divided edge against the sampling
  instant), sample_offset_ps (ph0's crossing against the sampling instant),
  steps_per_s (simulator speed of this run)
and a log of fll_active, one character a ref cycle (not a figure).
It writes loop_trace.csv (one row a ref cycle) into $SIGNOFF_DIR for the
lock-transient plot.
"""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import ngspice, rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T_REF = 4e-9            # 250 MHz reference
T_FIRST = 1e-9          # first ref rising edge (start of the ramp)
T_EDGE = 10e-12         # ref edge time
N_DIV = 16
F_TARGET = N_DIV / T_REF
TRIM = 8
T_REL = 5.1e-9          # divider reset released and FLL enabled, 0.1 ns after a ref edge
TSTOP = 389e-9          # 97 ref cycles: ~32 to acquire, then 64 judged (the last 32 counted)
T_MAX_STEP = 1e-12


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def choose_band(header, netlist, folder):
    """The band a 5-bit search leaves, measured on the ring now.

    As the logic's band search does: from the most significant bit, a bit
    stays set while the ring at mid control is still faster than the
    target (more capacitance, slower); then the nearer of the two bands
    that border the target is taken.  Each point is one ringtune run on
    the same ring, bias and loads as the deck's.
    """
    from lib import ringtune
    seen = {}

    def f_at(band):
        if band not in seen:
            rows = ringtune.tune(header, netlist, Path(folder) / "tune", bands=[band],
                                 vcs=(0.0,), name=f"tune_b{band}")
            seen[band] = rows[0]["f_ghz"] * 1e9
            print(f"# band {band}: {seen[band] / 1e9:.4f} GHz at Vc = 0")
        return seen[band]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if f_at(code | bit) > F_TARGET:
            code |= bit
    near = [b for b in (code, code + 1) if 0 <= b <= 31]
    best = min(near, key=lambda b: abs(f_at(b) - F_TARGET))
    return best, f_at(best) / 1e9


def make_deck(header, netlist, band, tstop=TSTOP, trim=TRIM, n=N_DIV, extra="",
              parents=("ring", "divider", "romsa_pll"), preset_vc=0.0):
    b = bits(band, 5)
    t = bits(trim, 4)
    nn = bits(n, 5)
    rel = T_REL
    lines = [
        "* romsa loop bench: whole PLL, N = %d, band %d, trim %d" % (n, band, trim),
        f".include {header}",
        f".include {netlist}",
    ] + [f".include {ROOT / 'analog' / (p + '.sp')}" for p in parents] + [
        "Vdd vdd 0 {vdd}",
        f"Vref ref 0 PULSE(0 {{vdd}} {T_FIRST} {T_EDGE} {T_EDGE} {T_REF / 2 - T_EDGE} {T_REF})",
        "Ven en 0 {vdd}",
    ]
    for name, vals in (("band", b), ("trim", t), ("n", nn)):
        width = len(vals)
        for i, v in enumerate(vals):
            idx = width - 1 - i
            lines.append(f"V{name}{idx} {name}{idx} 0 {'{vdd}' if v else 0}")
    lines += [
        "Vhold hold 0 0",
        "Vvs1 vsel1 0 0",
        "Vvs0 vsel0 0 0",
        # divider reset and FLL enable change together, 0.1 ns after a ref edge
        f"Vrst div_rst 0 PWL(0 {{vdd}} {rel} {{vdd}} {rel + 10e-12} 0)",
        f"Vfll fll_en 0 PWL(0 0 {rel} 0 {rel + 10e-12} {{vdd}})",
        "X1 ref en band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0",
        "+ hold vsel1 vsel0 fll_en div_rst clk_out div_clk fll_active vdd 0 romsa_pll",
        "Cload clk_out 0 30f",
        # TSPC nodes float in one clock phase: a 1 GOhm shunt a node (0.7 nA)
        # gives the operating point a solution and is far slower than a clock
        ".option rshunt=1e9",
        # the filter preset: C1 charged to PRESET_VC, no current in R
        # (what hold with vsel = 00 leaves, for PRESET_VC = 0); the ring
        # started away from its balanced point
        f".ic v(x1.vcp)={{vdd/2+{preset_vc / 2}}} v(x1.vcn)={{vdd/2-{preset_vc / 2}}}"
        f" v(x1.xlf.x)={{vdd/2+{preset_vc / 2}}}",
        ".ic v(x1.ph0p)={vdd} v(x1.ph0n)={vdd-0.25}",
        extra,
        ".save v(x1.ph0p) v(x1.ph0n) v(x1.vcp) v(x1.vcn) v(fll_active) v(div_clk)"
        " v(x1.prefb) i(vdd)",
        f".tran {T_MAX_STEP} {tstop} 0 {T_MAX_STEP}",
        ".control",
        "set filetype=binary",
        "run",
        "write loop.raw",
        "echo romsa_run_finished",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising=True):
    """Interpolated times at which V crosses LEVEL (rising or falling)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _nearest(events, instant):
    """The event nearest to INSTANT, minus INSTANT (s); nan if there is none."""
    if not events.size:
        return float("nan")
    d = events - instant
    return float(d[np.argmin(abs(d))])


def _offset(events, samp, edge):
    """_nearest for the first sampling instant in the ref cycle from EDGE."""
    s = samp[(samp >= edge) & (samp < edge + T_REF)]
    return _nearest(events, s[0]) if s.size else float("nan")


def analyse(vec, vdd, tstop):
    t = vec["time"]
    ph = vec["v(x1.ph0p)"] - vec["v(x1.ph0n)"]
    vc = vec["v(x1.vcp)"] - vec["v(x1.vcn)"]
    fll = vec["v(fll_active)"]
    ring_up = crossings(t, ph, 0.0)
    samp = crossings(t, vec["v(x1.prefb)"], vdd / 2)
    divr = crossings(t, vec["v(div_clk)"], vdd / 2)
    edges = T_FIRST + T_EDGE / 2 + T_REF * np.arange(int((tstop - T_FIRST) / T_REF))
    edges = edges[edges + T_REF <= tstop]
    nlast = len(edges)
    if nlast < 96:
        raise ngspice.SimError("run too short to judge lock")
    # per ref cycle: ring cycles, fll_active seen high, mean control
    rows = []
    for k, e in enumerate(edges):
        m = (t >= e) & (t < e + T_REF)
        count = int(np.count_nonzero((ring_up >= e) & (ring_up < e + T_REF)))
        high = int(fll[m].max() > vdd / 2) if m.any() else -1
        rows.append((k, e, count, high, float(vc[m].mean()) if m.any() else float("nan"),
                     _offset(divr, samp, e), _offset(ring_up, samp, e)))
    last64 = rows[-64:]
    last32 = rows[-32:]
    quiet = all(r[3] == 0 for r in last64)
    counts_ok = all(r[2] == N_DIV for r in last32)
    locked = int(quiet and counts_ok)
    t0, t1 = last32[0][1], last32[-1][1] + T_REF
    m = (t >= t0) & (t < t1)
    # supply power: mean of -i(vdd) * vdd, time-weighted
    tt, ii = t[m], -vec["i(vdd)"][m]
    power = float(np.trapezoid(ii, tt) / (tt[-1] - tt[0]) * vdd)
    # spur from the phase modulation of the ring's rising crossings
    cr = ring_up[(ring_up >= t0) & (ring_up < t1)]
    j = np.arange(cr.size)
    fit = np.polyfit(j, cr, 1)
    period = fit[0]
    err = cr - np.polyval(fit, j)
    phase = 2 * math.pi * err / period
    f_ref = 1 / T_REF
    amp = 2 / cr.size * abs(np.sum(phase * np.exp(-2j * math.pi * f_ref * cr)))
    spur = 20 * math.log10(max(amp / 2, 1e-12))
    # offsets against the sampling instant (replica pulser's pulseb rising)
    # (mean over the last 32 cycles' sampling instants)
    s_last = samp[(samp >= t0) & (samp < t1)]

    def nearest_offset(events):
        return float(np.mean([_nearest(events, s) for s in s_last])) if s_last.size else float("nan")
    return {
        "locked": locked,
        "power_mw": power * 1e3,
        "spur_dbc": spur,
        "f_out_ghz": 1e-9 / period,
        "vc_mv": float(np.mean(vc[m])) * 1e3,
        "lock_offset_ps": nearest_offset(divr) * 1e12,
        "sample_offset_ps": nearest_offset(ring_up) * 1e12,
        "rows": rows,
    }


def main():
    header, netlist, folder = ngspice.env()
    vdd = ngspice.corner_params(header)["vdd"]
    band, f_mid = choose_band(header, netlist, folder)
    print(f"# band {band}: {f_mid:.3f} GHz at Vc = 0 (tuning measured in this run)")
    return simulate(header, netlist, folder, band, vdd)


def simulate(header, netlist, folder, band, vdd, tstop=TSTOP, name="loop", **deck_args):
    deck = make_deck(header, netlist, band, tstop=tstop, **deck_args)
    raw = Path(folder) / "loop.raw"
    if raw.exists():
        raw.unlink()
    start = time.monotonic()
    ngspice.run(deck, folder, name)
    wall = time.monotonic() - start
    vec = rawfile.read(raw)
    if vec["time"][-1] < tstop * (1 - 1e-6):
        raise ngspice.SimError(f"run stopped at {vec['time'][-1]:.4g} s of {tstop:.4g} s")
    res = analyse(vec, vdd, tstop)
    print(f"band = {band}")
    for key in ("locked", "power_mw", "spur_dbc", "f_out_ghz", "vc_mv",
                "lock_offset_ps", "sample_offset_ps"):
        val = res[key]
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    print(f"steps_per_s = {vec['time'].size / wall:.4g}")
    log = "".join("1" if r[3] == 1 else "0" for r in res["rows"])
    print("# fll_active log, one character a ref cycle from the first: " + log)
    counts = " ".join(str(r[2]) for r in res["rows"])
    print("# ring cycles a ref cycle: " + counts)
    write_trace(folder, res["rows"])
    return 0


def write_trace(folder, rows):
    """loop_trace.csv: one row a ref cycle (the lock-transient plot's input).
    div_ps and ring_ps: the divided edge and ph0's rising crossing against
    that cycle's sampling instant (replica pulser's pulseb rising)."""
    with open(Path(folder) / "loop_trace.csv", "w") as fh:
        fh.write("# written by benches/loop.py: one row a ref cycle\n")
        fh.write("cycle,t_ns,ring_cycles,fll_active,vc_mv,div_ps,ring_ps\n")
        for k, e, c, h, v, dv, rg in rows:
            fh.write(f"{k},{e * 1e9:.3f},{c},{h},{v * 1e3:.3f},{dv * 1e12:.2f},{rg * 1e12:.2f}\n")


def retrace(folder):
    """Rewrite FOLDER's loop_trace.csv from the loop.raw a run left there,
    with vdd from the corner header the run was given (FOLDER/header.spice,
    as signoff and tools/handrun.py leave it)."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise ngspice.SimError(f"{header} does not exist: the run's corner is unknown")
    vdd = ngspice.corner_params(header)["vdd"]
    vec = rawfile.read(Path(folder) / "loop.raw")
    tstop = float(vec["time"][-1])
    write_trace(folder, analyse(vec, vdd, tstop)["rows"])


if __name__ == "__main__":
    if sys.argv[1:2] == ["--retrace"]:
        # loop.py --retrace FOLDER: the trace of an earlier run, re-read
        if len(sys.argv) != 3:
            sys.exit("usage: loop.py --retrace FOLDER")
        from lib.ngspice import bench_main
        bench_main(lambda: retrace(sys.argv[2]) or 0)
    from lib.ngspice import bench_main
    bench_main(main)
