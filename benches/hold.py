#!/usr/bin/env python3
"""Hold bench: ten reference cycles of the whole transistor PLL, started in lock.

The deck is benches/hold.sp (analog/romsa_pll.sp with the listed cells, a
CMOS-buffered reference, trim 8, N = 16, FLL on); this script fills it, runs
it and judges it, at one corner:

  1. tune   band and control from a short tune of the ring, loaded as in
            the loop (benches/lib/ringtune.py): the band nearest 4 GHz at
            mid control (ringtune.nearest_band, about three runs), then the control for
            4 GHz interpolated between controls of that band, the gain
            there, and the common mode the gm's CMFB gives that control;
  2. pre    the whole deck from its operating point with the reference
            held low up to one late edge, the filter preset to that
            control (C1 charged by .ic), the held sample at zero, the ring
            and its band plates kicked into their running state, the
            divider released at T_REL, every vector saved: the ring's
            frequency and the times of its crossings, the divider's first
            edge, the delay from the reference source's edge to the
            sampling instant (the main pulser's pulse falling, the
            sampler's lock point, as the sampler bench reads it), ph0's
            level at its crossings, and the state of every node SNAP_LEAD
            before the first reference edge of the runs after it;
  3. cal    from that state (the held nodes at ph0's crossing level, as in
            lock), the reference placed on ph0's crossing (no error), two
            cycles: the error's change over the second less the ring's
            frequency error is the phase the sampler's kick takes from ph0
            each cycle, which in lock C1 makes up; the lock control is the
            one at which the free ring gains that back
            (doc/notes/hold-kick-preset.md, doc/notes/hold-ff-overshoot.md);
  4. hold   from the same state with the control moved to the lock
            control, the reference placed so that the first sampling
            instant comes START_PS before ph0's rising crossing (a +10 ps
            phase error: the crossing late) on the ring cycle of the
            divider's first edge, which so lands in the dead zone (the
            pre-run's times after the state scaled to the lock control's
            frequency); ten reference cycles, trap.
  Every run takes the corner's step, ngspice.corner_step (2 ps at tt and
  ss, 1.8 ps at ff, where 2 ps stops; 1.5 ps elsewhere).

What it prints (figures, `name = value`):
  held       1 when each of the ten cycles has exactly 16 ring cycles,
             fll_active stays low (its report of each of the ten cycles,
             which it gives through the cycle after), and the correction
             has the right sign:
             the held sample and the control's motion have the sign of the
             start error, and the error at the end is smaller than at the
             start (rules in `judge`)
  power_mw   mean supply power of the macro over the ten whole cycles
  spur_dbc   reference spur of ph0 (benches/lib/edges.spur_dbc) over the
             ten cycles, after the step's own slow phase transient is taken
             out by a cubic fit (see `spur_of_step`)
power_mw and spur_dbc only when held = 1.  Also (not figures): band,
control, the phase error at each sampling instant, start and end error,
held sample, control motion, divided edge against each sampling instant.
A run that stops early or lacks a vector exits non-zero with its reason.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import edges, ngspice, rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"
DECK = Path(__file__).resolve().parent / "hold.sp"
PARENTS = ("ring", "divider", "loop_core", "romsa_pll")

T_REF = 4e-9            # 250 MHz reference
N_DIV = 16
F_TARGET = N_DIV / T_REF
TRIM = 8
CYCLES = 10             # reference cycles judged
START_PS = 10.0         # phase error at the first sampling instant (crossing late)
STEP = 2e-12            # largest step that runs on this kit (kit notes)
T_REL = 0.3e-9          # divider released, FLL enabled (before any reference edge)
T_TAIL = 0.2e-9         # run past the 11th sampling instant: fll_active reports cycle 10
FLL_LAG = 0.1e-9        # fll_active takes its new report within this of the sampling instant
VC_SPAN = 0.08          # tune controls at +-VC_SPAN around mid (half a band step: ~75 mV at tt)
MIN_START_PS = 5.0      # a start error smaller than this shows no sign
CAL_CYCLES = 2          # calibration cycles; the kick of the last is kept
SNAP_LEAD = 0.2e-9      # the pre-run's state is taken this long before the runs' first edge


# ---------------------------------------------------------------- the deck
def fill(template, values):
    """TEMPLATE with every @name@ replaced by VALUES[name]; each field must
    be given and each value used."""
    fields = set(re.findall(r"@(\w+)@", template))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise ValueError(f"deck fields missing {sorted(missing)}, unused {sorted(unused)}")
    return re.sub(r"@(\w+)@", lambda m: str(values[m.group(1)]), template)


def code_bits(prefix, value, width):
    return {f"{prefix}{i}": ("{vdd}" if (value >> i) & 1 else "0") for i in range(width)}


SAVES = (".save v(x1.ph0p) v(x1.ph0n) v(x1.vcp) v(x1.vcn) v(x1.xcore.xlf.x)\n"
         ".save v(x1.xcore.sp) v(x1.xcore.sn) v(x1.xcore.prefb) v(x1.xcore.up) "
         "v(x1.xcore.dn) v(x1.xcore.pulse)\n"
         ".save v(fll_active) v(div_clk) v(ref) i(vdd)")
# nodes a top-level source drives (never given an .ic from a state)
DRIVEN = {"vdd", "vddr", "en", "rs", "hold", "vsel1", "vsel0", "div_rst", "fll_en",
          *(f"band{i}" for i in range(5)), *(f"trim{i}" for i in range(4)),
          *(f"n{i}" for i in range(5))}


def deck(header, netlist, band, vc, vdd, ref_first, ref_period, tstop, raw,
         t_rel=T_REL, step=STEP, vcm=None, vhold=None, state=None, save_all=False):
    """benches/hold.sp filled: BAND, the first reference edge at REF_FIRST
    and then every REF_PERIOD, trap at STEP to TSTOP.  From the operating
    point (STATE None): the filter preset to VC (V) about the common mode
    VCM (default vdd/2), both held nodes at VHOLD (default vdd - 0.125 V,
    the ring's planned crossing level), the ring kicked, the divider
    released and the FLL enabled at T_REL.  From STATE (node: volts, a
    running deck's state, see `snapshot`): every node there, the divider
    released and the FLL on from the start.  SAVE_ALL saves every vector
    (for a snapshot) instead of the bench's few."""
    cm = vdd / 2 if vcm is None else vcm
    if state is None:
        ic = {"x1.vcp": cm + vc / 2, "x1.vcn": cm - vc / 2, "x1.xcore.xlf.x": cm + vc / 2,
              "x1.xcore.sp": vdd - 0.125 if vhold is None else vhold}
        ic["x1.xcore.sn"] = ic["x1.xcore.sp"]
        hi, lo = vdd, vdd - SWING
        ic.update({"x1.ph0p": hi, "x1.ph0n": lo, "x1.ph1p": hi, "x1.ph1n": lo,
                   "x1.ph2p": lo, "x1.ph2n": hi, "x1.ph3p": lo, "x1.ph3n": hi})
        ic.update(plates(band, vdd))
        rst = f"PWL(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
        fll = f"PWL(0 0 {t_rel:.4e} 0 {t_rel + 10e-12:.4e} {{vdd}})"
    else:
        ic = dict(state)
        rst, fll = "DC 0", "DC {vdd}"
    items = list(ic.items())
    lines = [".ic " + " ".join(f"v({n})={v:.6f}" for n, v in items[i:i + 6])
             for i in range(0, len(items), 6)]
    values = {
        "header": header, "netlist": netlist, "analog": ANALOG,
        "ref_first": f"{ref_first:.6e}", "ref_high": f"{ref_period / 2 - 20e-12:.6e}",
        "ref_period": f"{ref_period:.6e}", "rst": rst, "fll": fll,
        "state": "\n".join(lines),
        "saves": ".save all" if save_all else SAVES,
        "step": f"{step:.3e}", "tstop": f"{tstop:.6e}", "raw": raw,
    }
    values.update(code_bits("band", band, 5))
    values.update(code_bits("trim", TRIM, 4))
    values.update(code_bits("n", N_DIV, 5))
    return fill(DECK.read_text(), values)


def snapshot(vec, at):
    """The state of a run saved with every vector: each node's voltage at
    the time point nearest AT (and that time), less the source-driven
    nodes and the devices' internal nodes (names with #), which the
    operating point solves from the rest."""
    t = vec["time"]
    k = int(abs(t - at).argmin())
    state = {}
    for key, v in vec.items():
        m = re.match(r"^v\(([a-z_][\w.]*)\)$", key)
        if m and m.group(1) not in DRIVEN and v.size == t.size:
            state[m.group(1)] = float(v[k])
    if len(state) < 100:
        raise ngspice.SimError(f"state at {at * 1e9:.3f} ns: {len(state)} nodes only")
    return state, float(t[k])


SWING = 0.25            # the ring's swing a side (its kick in hold.sp)


def plates(band, vdd):
    """Initial voltages: every off band switch's bottom plate
    (analog/delay_cell.sp, xp/xn on the outputs, yp/yn on the slow gates,
    which follow the cell's inputs) at its node's kicked voltage less the
    swing's low level, as in the kick of the deck (ph0 +, ph1 +, ph2 -,
    ph3 -)."""
    hi, lo = vdd, vdd - SWING
    v = {"ph0p": hi, "ph0n": lo, "ph1p": hi, "ph1n": lo,
         "ph2p": lo, "ph2n": hi, "ph3p": lo, "ph3n": hi}
    ic = {}
    for k in range(4):
        inp, inn = ("ph3n", "ph3p") if k == 0 else (f"ph{k - 1}p", f"ph{k - 1}n")
        on = {"xp": f"ph{k}p", "xn": f"ph{k}n", "yp": inp, "yn": inn}
        for b in range(5):
            if not (band >> b) & 1:
                ic.update({f"x1.xring.xd{k}.{pre}{b}": v[node] - lo for pre, node in on.items()})
    return ic


def finfets(paths, top, extra_text=""):
    """FinFET instances (names N...) in one TOP, with its subcircuits from
    PATHS, plus those at the top level of EXTRA_TEXT."""
    subs, cur = {}, None
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            tok = line.split("*")[0].split(";")[0].split()
            if not tok:
                continue
            if tok[0].lower() == ".subckt":
                cur = subs.setdefault(tok[1].lower(), [])
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur is not None and tok[0][0] in "NnXx":
                cur.append(tok)
    memo = {}

    def count(name):
        if name not in memo:
            if name not in subs:
                raise ValueError(f"subcircuit {name} not found")
            n = 0
            for tok in subs[name]:
                if tok[0][0] in "Nn":
                    n += 1
                else:
                    n += count([t for t in tok[1:] if "=" not in t][-1].lower())
            memo[name] = n
        return memo[name]
    top_n = sum(1 for ln in extra_text.splitlines() if ln[:1] in ("N", "n"))
    return count(top.lower()) + top_n


def budget(label, tstop, n_fet, step=STEP):
    steps = tstop / step
    print(f"# budget {label}: {tstop * 1e9:.2f} ns x {n_fet} FinFETs = "
          f"{tstop * 1e9 * n_fet:.0f} ns.FinFET ({steps:.0f} steps of {step * 1e12:g} ps)",
          flush=True)


def simulate(text, folder, name, tstop):
    raw = Path(folder) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    start = time.monotonic()
    ngspice.run(text, folder, name)
    wall = time.monotonic() - start
    if not raw.is_file():
        raise ngspice.SimError(f"{name}: no raw file written")
    vec = rawfile.read(raw)
    if vec["time"][-1] < tstop * (1 - 1e-6):
        raise ngspice.SimError(f"{name}: run stopped at {vec['time'][-1]:.4g} s of {tstop:.4g} s")
    print(f"# {name}: {vec['time'].size} points in {wall:.0f} s "
          f"({vec['time'].size / wall:.1f} steps a second)", flush=True)
    return vec


def need(vec, *names):
    missing = [n for n in names if n not in vec]
    if missing:
        raise ngspice.SimError(f"raw file lacks {', '.join(missing)}")
    return [vec[n] for n in names]


# ---------------------------------------------------------------- the tune
def tune(header, netlist, folder, control=True):
    """Band nearest F_TARGET at mid control (ringtune.nearest_band: predicted
    from the period's law in the band code, then bracketed by two adjacent
    bands), then (CONTROL) the control for F_TARGET, the gain there (Hz/V) and the
    common mode the gm's CMFB gives it (V).  The ring is loaded as in the
    loop (sampler, pulser and gm on ph0, a buffer on every phase), with the
    control's common mode from the gm's window, run once here."""
    from lib import ringtune
    seen = {}
    win = ringtune.window(header, netlist, Path(folder) / "tune")
    loaded = {"load": "loop", "vcm": win}

    def f_at(band):
        if band not in seen:
            rows = ringtune.tune(header, netlist, Path(folder) / "tune", bands=[band],
                                 vcs=(0.0,), name=f"tune_b{band}", **loaded)
            seen[band] = rows[0]["f_ghz"] * 1e9
            print(f"# tune: band {band} {seen[band] / 1e9:.4f} GHz at Vc = 0", flush=True)
        return seen[band]

    band, _ = ringtune.nearest_band(f_at, F_TARGET)
    if not control:
        return band, None, None, None
    rows = ringtune.tune(header, netlist, Path(folder) / "tune", bands=[band],
                         vcs=(-VC_SPAN, VC_SPAN), name=f"tune_b{band}_vc", **loaded)
    pts = sorted([(r["vc"], r["f_ghz"] * 1e9) for r in rows] + [(0.0, f_at(band))])
    for vc, f in pts:
        print(f"# tune: band {band} Vc = {vc * 1e3:+.0f} mV: {f / 1e9:.4f} GHz")
    vc, kvco = control_for(pts, F_TARGET)
    return band, vc, kvco, win.cm(vc)


def control_for(points, target):
    """Control giving TARGET from (vc, f) POINTS sorted by vc: linear between
    the two points that bracket it, else from the nearest pair.  Returns
    (vc, gain in Hz/V there)."""
    if len(points) < 2:
        raise ValueError("two points at least")
    pairs = list(zip(points[:-1], points[1:]))
    pick = next(((a, b) for a, b in pairs if min(a[1], b[1]) <= target <= max(a[1], b[1])),
                None)
    if pick is None:
        pick = pairs[0] if abs(target - points[0][1]) < abs(target - points[-1][1]) else pairs[-1]
    (v0, f0), (v1, f1) = pick
    k = (f1 - f0) / (v1 - v0)
    if not k > 0:
        raise ValueError(f"ring gain {k:.3g} Hz/V is not positive")
    return v0 + (target - f0) / k, k


# ---------------------------------------------------------------- pre-run
def prerun(header, netlist, folder, band, vc, vdd, n_fet, step=STEP, vcm=None):
    """The deck from its operating point with the reference low until one
    late edge, every vector saved.  Returns the ring's frequency and
    crossings, the mean control over them, the divider's first edge, the
    delay from the reference source's edge to the sampling instant, the
    control's common mode at the late edge, ph0's level at its rising
    crossings, and the state (every node) SNAP_LEAD before the reference
    edge that puts a sampling instant on the divided edge's ring cycle:
    the start of the runs after it."""
    # the divider's first edge comes on the 16th or 17th ring edge after
    # the release (analog/divider.sp), so the late reference edge follows
    # 19 ring cycles after it (a ring up to 10 % slow), and the run ends once its sampling
    # instant (about 110 ps later at tt) has passed
    t_late = T_REL + (N_DIV + 3) * T_REF / N_DIV
    tstop = t_late + 0.2e-9
    name = "pre"
    text = deck(header, netlist, band, vc, vdd, t_late, 1e-6, tstop, f"{name}.raw", step=step,
                vcm=vcm, save_all=True)
    budget(name, tstop, n_fet, step)
    vec = simulate(text, folder, name, tstop)
    t, p, n, dv, pb, vp, vn = need(vec, "time", "v(x1.ph0p)", "v(x1.ph0n)", "v(div_clk)",
                                   "v(x1.xcore.pulse)", "v(x1.vcp)", "v(x1.vcn)")
    up = edges.crossings(t, p - n, 0.0)
    fit_cr = up[(up > 1e-9) & (up < t_late)]
    if fit_cr.size < 8:
        raise ngspice.SimError(f"{name}: {fit_cr.size} ring crossings before the late edge")
    j = np.arange(fit_cr.size)
    first = np.polyfit(j[: j.size // 2], fit_cr[: j.size // 2], 1)[0]
    second = np.polyfit(j[j.size // 2:], fit_cr[j.size // 2:], 1)[0]
    dr = edges.crossings(t, dv, vdd / 2)
    dr = dr[dr > T_REL]
    if not dr.size or dr[0] > t_late:
        raise ngspice.SimError(f"{name}: no divided edge before {t_late * 1e9:.2f} ns")
    sr = edges.crossings(t, pb, vdd / 2, rising=False)
    sr = sr[sr > t_late]
    if not sr.size:
        raise ngspice.SimError(f"{name}: no sampling instant after the late reference edge")
    m = (t >= fit_cr[0]) & (t <= fit_cr[-1])
    pre = {"f": 1 / float(np.polyfit(j, fit_cr, 1)[0]), "f_early": 1 / first,
           "f_late": 1 / second, "up": up[up < t_late], "t_div": float(dr[0]),
           "d_samp": float(sr[0] - t_late),
           "vc_mean": float(np.trapezoid((vp - vn)[m], t[m]) / (t[m][-1] - t[m][0])),
           "vcm": float(np.interp(t_late, t, (vp + vn) / 2)),
           "vx": float(np.mean(np.interp(fit_cr, t, (p + n) / 2)))}
    c_div = pre["up"][np.argmin(abs(pre["up"] - pre["t_div"]))]
    at = c_div - START_PS * 1e-12 - pre["d_samp"] - SNAP_LEAD
    if not at > T_REL + 0.1e-9:
        raise ngspice.SimError(f"{name}: the state would be taken at {at * 1e9:.3f} ns, "
                               f"before the divider's release")
    pre["state"], pre["t_snap"] = snapshot(vec, at)
    return pre


def place(pre, f_run=None, start_ps=START_PS):
    """For a run from the pre-run's state (time counted from its t_snap),
    with the ring free at F_RUN (default the pre-run's frequency): the
    first sampling instant START_PS before the crossing of the ring cycle
    that carries the divider's first edge, the reference source's first
    edge for it, and the divided edge against that instant.  After t_snap
    the pre-run's crossings and divided edge are stretched by its
    frequency over F_RUN."""
    scale = 1.0 if f_run is None else pre["f"] / f_run
    c_div = pre["up"][np.argmin(abs(pre["up"] - pre["t_div"]))]
    c_run = (c_div - pre["t_snap"]) * scale
    s1 = c_run - start_ps * 1e-12
    return s1, s1 - pre["d_samp"], (pre["t_div"] - pre["t_snap"]) * scale - s1


def from_state(header, netlist, folder, name, band, vdd, n_fet, pre, ref_first, tstop, step,
               state):
    """A run of the deck from STATE with the reference from REF_FIRST, trap
    at STEP.  Returns its vectors."""
    text = deck(header, netlist, band, 0.0, vdd, ref_first, T_REF, tstop, f"{name}.raw",
                step=step, state=state)
    budget(name, tstop, n_fet, step)
    return simulate(text, folder, name, tstop)


def calibrate(header, netlist, folder, band, vdd, n_fet, pre, kvco, step, cycles=CAL_CYCLES):
    """CYCLES reference cycles of the deck from the pre-run's state, in the
    lock state: the first sampling instant on ph0's crossing (no phase
    error).  The error's change over a cycle is the ring's frequency error
    plus the sampler's kick (the phase ph0 loses when the switches connect
    it to the hold nodes each cycle): KICK = de - T (f_t - f) / f_t, with f
    the pre-run's frequency moved by the gain times the control's mean
    change from the pre-run's.  The first cycle after the pre-run's quiet
    reference carries a start-up transient of its own (at tt +2.3 ps, where
    the second gives +0.8, doc/notes/hold-ff-overshoot.md), so the kick of
    the last cycle is kept.  Returns the kick in s a cycle."""
    s1, ref_first, _ = place(pre, start_ps=0.0)
    tstop = s1 + cycles * T_REF + T_TAIL
    vec = from_state(header, netlist, folder, "cal", band, vdd, n_fet, pre, ref_first, tstop,
                     step, pre["state"])
    t, p, n, vp, vn, pb = need(vec, "time", "v(x1.ph0p)", "v(x1.ph0n)", "v(x1.vcp)",
                               "v(x1.vcn)", "v(x1.xcore.pulse)")
    s = edges.crossings(t, pb, vdd / 2, rising=False)
    if s.size < cycles + 1:
        raise ngspice.SimError(f"cal: {s.size} sampling instants, {cycles + 1} needed")
    up = edges.crossings(t, p - n, 0.0)
    e = [edges.nearest(up, x) for x in s[:cycles + 1]]
    kicks = []
    for k in range(cycles):
        m = (t >= s[k]) & (t < s[k + 1])
        dvc = float(np.trapezoid((vp - vn)[m], t[m]) / (t[m][-1] - t[m][0])) - pre["vc_mean"]
        f = pre["f"] + kvco * dvc
        kicks.append((e[k + 1] - e[k]) - T_REF * (F_TARGET - f) / F_TARGET)
        print(f"# cal cycle {k + 1}: error {e[k] * 1e12:+.2f} -> {e[k + 1] * 1e12:+.2f} ps, "
              f"control {dvc * 1e3:+.3f} mV on the pre-run's: kick {kicks[-1] * 1e12:+.2f} ps",
              flush=True)
    return kicks[-1]


def shifted(state, dvc):
    """STATE with the control moved by DVC (V): vcp and C1's plate up by
    half, vcn down by half (no change in R's current)."""
    out = dict(state)
    for node, sign in (("x1.vcp", 1), ("x1.xcore.xlf.x", 1), ("x1.vcn", -1)):
        if node not in out:
            raise ngspice.SimError(f"state lacks {node}")
        out[node] += sign * dvc / 2
    return out


# ---------------------------------------------------------------- measures
def cycle_table(t, ph, samp_v, fll, vc, held, vdd, cycles=CYCLES, lag=FLL_LAG, rising=True):
    """Per reference cycle of the run, from its sampled waveforms:
    t (s), ph = ph0p - ph0n, samp_v = the waveform whose crossing of vdd/2
    (rising, or falling with RISING false) is the sampling instant: in the
    run, the main pulser's pulse falling, where the sampler's lock point
    sits (the replica's pulseb, the PFD's reference, rises about 10 ps
    later), fll = fll_active,
    vc = vcp - vcn, held = the sampler's held sp - sn.

    Returns a dict of arrays over cycles k = 1..CYCLES (sampling instants
    s_1 .. s_CYCLES+1):
      s        sampling instants (CYCLES + 1)
      err      ph0's nearest rising crossing minus each s (CYCLES + 1, s);
               positive: the crossing late
      count    ph0 rising crossings in [s_k - T/32, s_k+1 - T/32), T the
               cycle's length (edges half a ring period from the crossings)
      fll      1 if fll_active > vdd/2 anywhere in [s_k+1 + LAG, s_k+2):
               fll_active, copied at each sampling instant, reports the
               cycle before (analog/pfd_dz.sp), and takes its new value
               within LAG; for the last cycle the span runs to the trace's
               end, which must lie at least LAG + 50 ps past s_CYCLES+1
      held     the held sample at mid-cycle (V)
      vc       mean control over the cycle (V)
      vc_start control just before the first sample acts (V, at s_1)
    Raises ValueError when the trace is too short or has too few instants.
    """
    t = np.asarray(t, float)
    if t.size < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("time vector empty or not increasing")
    s = edges.crossings(t, np.asarray(samp_v, float), vdd / 2, rising=rising)
    if s.size < cycles + 1:
        raise ValueError(f"{s.size} sampling instants, need {cycles + 1}")
    s = s[: cycles + 1]
    if t[-1] < s[-1] + lag + 50e-12:
        raise ValueError(f"trace ends {(t[-1] - s[-1]) * 1e12:.0f} ps after the last "
                         f"sampling instant, need {(lag + 50e-12) * 1e12:.0f}")
    up = edges.crossings(t, np.asarray(ph, float), 0.0)
    err = np.array([edges.nearest(up, x) for x in s])
    count, fl, hv, vm = [], [], [], []
    for k in range(cycles):
        a, b = s[k], s[k + 1]
        sh = (b - a) / (2 * N_DIV)
        count.append(int(np.count_nonzero((up >= a - sh) & (up < b - sh))))
        end = t[-1] + 1 if k == cycles - 1 else s[k + 2]
        m = (t >= b + lag) & (t < end)
        fl.append(int(np.max(fll[m]) > vdd / 2))
        hv.append(float(np.interp((a + b) / 2, t, held)))
        mc = (t >= a) & (t < b)
        vm.append(float(np.trapezoid(vc[mc], t[mc]) / (t[mc][-1] - t[mc][0])))
    return {"s": s, "err": err, "count": np.array(count), "fll": np.array(fl),
            "held": np.array(hv), "vc": np.array(vm),
            "vc_start": float(np.interp(s[0], t, vc))}


def judge(tab, n=N_DIV, cycles=CYCLES, min_start=MIN_START_PS * 1e-12):
    """(held, reasons) from a cycle_table.  held = 1 when every cycle has
    exactly N ring cycles, fll_active stayed low, the start error is at
    least MIN_START, the mean held sample and the control's motion (mean
    control over the last cycle minus the control at s_1) both have the
    sign of the start error, and |end error| < |start error|.  An input
    with fewer than CYCLES cycles, or any nan, raises ValueError."""
    for key, size in (("count", cycles), ("fll", cycles), ("held", cycles),
                      ("vc", cycles), ("err", cycles + 1)):
        arr = np.asarray(tab.get(key, []), float)
        if arr.size != size or not np.all(np.isfinite(arr)):
            raise ValueError(f"{key}: {arr.size} finite values expected {size}")
    if not math.isfinite(tab.get("vc_start", float("nan"))):
        raise ValueError("vc_start missing")
    e0, e1 = tab["err"][0], tab["err"][-1]
    motion = tab["vc"][-1] - tab["vc_start"]
    held_mean = float(np.mean(tab["held"]))
    why = []
    bad = [k + 1 for k, c in enumerate(tab["count"]) if c != n]
    if bad:
        why.append(f"ring cycle count not {n} in cycle(s) {bad}")
    hi = [k + 1 for k, f in enumerate(tab["fll"]) if f]
    if hi:
        why.append(f"fll_active high in cycle(s) {hi}")
    if abs(e0) < min_start:
        why.append(f"start error {e0 * 1e12:.1f} ps is smaller than {min_start * 1e12:.0f} ps")
    else:
        if np.sign(held_mean) != np.sign(e0):
            why.append(f"held sample {held_mean * 1e3:+.1f} mV against a start error of "
                       f"{e0 * 1e12:+.1f} ps: wrong sign")
        if np.sign(motion) != np.sign(e0):
            why.append(f"control moved {motion * 1e3:+.2f} mV against a start error of "
                       f"{e0 * 1e12:+.1f} ps: wrong sign")
    if not abs(e1) < abs(e0):
        why.append(f"error grew: {e0 * 1e12:+.2f} ps at the start, {e1 * 1e12:+.2f} ps at the end")
    return int(not why), why


def spur_of_step(t, ph, s, f_ref=1 / T_REF):
    """Reference spur (dBc) of ph0's rising crossings in [s[0], s[-1]): whole
    reference cycles.  The step's own correction is a slow phase drift over
    the ten cycles; a cubic in the crossing index is fitted and taken out
    (its linear part kept, which spur_dbc removes itself), which leaves a
    component at f_ref (ten periods in the window) all but untouched."""
    up = edges.crossings(np.asarray(t, float), np.asarray(ph, float), 0.0)
    cr = up[(up >= s[0]) & (up < s[-1])]
    if cr.size < 8:
        raise ValueError(f"{cr.size} crossings: too few for a spur")
    j = np.arange(cr.size)
    slow = np.polyval(np.polyfit(j, cr, 3), j) - np.polyval(np.polyfit(j, cr, 1), j)
    return edges.spur_dbc(cr - slow, f_ref)


def mean_power(t, i_vdd, vdd, a, b):
    """Mean supply power (W) over [a, b) from the supply source's current
    (ngspice's sign: negative while the source delivers)."""
    m = (t >= a) & (t < b)
    if np.count_nonzero(m) < 2:
        raise ValueError("no points in the power window")
    tt, ii = t[m], -np.asarray(i_vdd)[m]
    return float(np.trapezoid(ii, tt) / (tt[-1] - tt[0]) * vdd)


# ---------------------------------------------------------------- main
def main():
    header, netlist, folder = ngspice.env()
    vdd = ngspice.corner_params(header)["vdd"]
    text0 = deck(header, netlist, 0, 0.0, vdd, 1e-9, T_REF, 1e-9, "x.raw")
    n_fet = finfets([netlist] + [ANALOG / f"{p}.sp" for p in PARENTS], "romsa_pll",
                    text0.split(".include")[-1])
    print(f"# deck: {n_fet} FinFETs (macro and reference buffer)")

    band, vc, kvco, vcm = tune(header, netlist, folder)
    print(f"# tune: band {band}, control {vc * 1e3:+.2f} mV for {F_TARGET / 1e9:.3f} GHz, "
          f"gain {kvco / 1e9:.3f} GHz/V, common mode {vcm * 1e3:.1f} mV", flush=True)

    corner = os.environ.get("SIGNOFF_CORNER", "")
    step = ngspice.corner_step(corner)
    print(f"# corner {corner or '(not named)'}: trap at {step * 1e12:g} ps", flush=True)
    pre = prerun(header, netlist, folder, band, vc, vdd, n_fet, step, vcm)
    print(f"# pre-run: control {vc * 1e3:+.2f} mV (mean {pre['vc_mean'] * 1e3:+.2f}), ring "
          f"{pre['f'] / 1e9:.5f} GHz ({(pre['f'] - F_TARGET) / 1e6:+.2f} MHz; "
          f"{pre['f_early'] / 1e9:.5f} then {pre['f_late'] / 1e9:.5f} GHz), divided edge "
          f"{pre['t_div'] * 1e9:.4f} ns, reference to sampling instant "
          f"{pre['d_samp'] * 1e12:.1f} ps, control common mode {pre['vcm'] * 1e3:.1f} mV, "
          f"ph0's crossing level {pre['vx'] * 1e3:.1f} mV; state of {len(pre['state'])} nodes "
          f"at {pre['t_snap'] * 1e9:.4f} ns", flush=True)
    # in lock the held nodes sit at ph0's crossing level
    for node in ("x1.xcore.sp", "x1.xcore.sn"):
        pre["state"][node] = pre["vx"]
    kick = calibrate(header, netlist, folder, band, vdd, n_fet, pre, kvco, step)
    # in lock C1 carries what makes up for the kick: the ring free-running
    # faster by KICK a reference cycle
    f_lock = F_TARGET * (1 + kick / T_REF)
    vc_lock = pre["vc_mean"] + (f_lock - pre["f"]) / kvco
    if abs(vc_lock - vc) > 2 * VC_SPAN:
        raise ngspice.SimError(f"lock control {vc_lock * 1e3:+.1f} mV is {abs(vc_lock - vc) * 1e3:.0f} mV "
                               f"from the tuned one: not a start in lock")
    # from the state the ring runs free at f_lock: the pre-run's crossings
    # and divided edge after it come earlier in proportion
    s1, ref_first, div_off = place(pre, f_lock)
    print(f"# lock control {vc_lock * 1e3:+.2f} mV (ring free at {f_lock / 1e9:.5f} GHz); "
          f"placed: first sampling instant {s1 * 1e9:.4f} ns after the state, divided edge "
          f"{div_off * 1e12:+.1f} ps from it", flush=True)
    vc = vc_lock
    tstop = s1 + CYCLES * T_REF + T_TAIL
    # the state's control (at t_snap) is not quite the pre-run's mean
    vc_snap = pre["state"]["x1.vcp"] - pre["state"]["x1.vcn"]
    print(f"# control in the state {vc_snap * 1e3:+.2f} mV: moved by "
          f"{(vc_lock - vc_snap) * 1e3:+.3f} mV", flush=True)
    vec = from_state(header, netlist, folder, "hold", band, vdd, n_fet, pre, ref_first, tstop,
                     step, shifted(pre["state"], vc_lock - vc_snap))
    t, p, n, vp, vn, pb, fll, sp, sn, dv, idd = need(
        vec, "time", "v(x1.ph0p)", "v(x1.ph0n)", "v(x1.vcp)", "v(x1.vcn)",
        "v(x1.xcore.pulse)", "v(fll_active)", "v(x1.xcore.sp)", "v(x1.xcore.sn)",
        "v(div_clk)", "i(vdd)")
    try:
        tab = cycle_table(t, p - n, pb, fll, vp - vn, sp - sn, vdd, rising=False)
        held, why = judge(tab)
    except ValueError as err:
        raise ngspice.SimError(f"hold run cannot be judged: {err}")
    s = tab["s"]
    divr = edges.crossings(t, dv, vdd / 2)
    div_off = [edges.nearest(divr, x) * 1e12 for x in s]
    pre_hi = int(np.max(fll[(t >= s[0]) & (t < s[1] + FLL_LAG)]) > vdd / 2)
    print(f"# fll_active before the first cycle's report (start-up, not judged): {pre_hi}")

    print(f"band = {band}")
    print(f"vc_mv = {vc * 1e3:.3f}")
    print(f"step_ps = {step * 1e12:g}")
    print(f"held = {held}")
    print("# phase error a sampling instant (ps, crossing minus instant): "
          + " ".join(f"{e * 1e12:+.2f}" for e in tab["err"]))
    print("# divided edge a sampling instant (ps): " + " ".join(f"{d:+.1f}" for d in div_off))
    print("# ring cycles a reference cycle: " + " ".join(str(c) for c in tab["count"]))
    print("# fll_active a reference cycle: " + "".join(str(f) for f in tab["fll"]))
    print("# held sample a cycle (mV): " + " ".join(f"{h * 1e3:+.1f}" for h in tab["held"]))
    print("# control a cycle (mV): " + " ".join(f"{v * 1e3:+.2f}" for v in tab["vc"]))
    print(f"start_error_ps = {tab['err'][0] * 1e12:.3f}")
    print(f"end_error_ps = {tab['err'][-1] * 1e12:.3f}")
    print(f"held_sample_mv = {float(np.mean(tab['held'])) * 1e3:.2f}")
    print(f"control_motion_mv = {(tab['vc'][-1] - tab['vc_start']) * 1e3:.3f}")
    for w in why:
        print(f"# not held: {w}")
    if not held:
        print("# not held: power and spur are not printed", file=sys.stderr)
        return 1
    print(f"power_mw = {mean_power(t, idd, vdd, s[0], s[-1]) * 1e3:.4f}")
    spur, period = spur_of_step(t, p - n, s)
    print(f"spur_dbc = {spur:.2f}")
    print(f"# ring over the ten cycles: {1e-9 / period:.5f} GHz")
    return 0


if __name__ == "__main__":
    ngspice.bench_main(main)
