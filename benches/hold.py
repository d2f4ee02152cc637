#!/usr/bin/env python3
"""Hold bench: ten reference cycles of the whole transistor PLL, started in lock.

The deck is benches/hold.sp (analog/romsa_pll.sp with the listed cells, a
CMOS-buffered reference, trim 8, N = 16, FLL on); this script fills it, runs
it and judges it, at one corner:

  1. tune   band and control from a short tune of the ring, loaded as in
            the loop (benches/lib/ringtune.py): a 5-bit band search at mid
            control ending on the band nearest 4 GHz, then the control for
            4 GHz interpolated between controls of that band, the gain
            there, and the common mode the gm's CMFB gives that control;
  2. pre    the whole deck with the reference held low up to one late edge,
            the filter preset to that control (C1 charged by .ic), the held
            sample at zero, the ring and its band plates kicked into their
            running state, the divider released at T_REL: the ring's
            frequency and the times of its crossings, the divider's first
            edge, and the delay from the reference source's edge to the
            sampling instant (the main pulser's pulse falling, the
            sampler's lock point, as the sampler bench reads it);
  3. cal    the same deck with the reference placed (below), one cycle: the
            error's change over it less the ring's frequency error is the
            phase the sampler's kick takes from ph0 each cycle, which in lock
            C1 makes up; the lock control is the one at which the free ring
            gains that back (doc/notes/hold-kick-preset.md);
  4. hold   the deck at the lock control, the reference placed so that the
            first sampling instant comes START_PS before ph0's rising
            crossing (a +10 ps phase error: the crossing late) on the ring
            cycle of the divider's first edge, which so lands in the dead
            zone (the pre-run's times scaled to the lock control's
            frequency); ten reference cycles, trap, at the largest step of
            STEPS that the pre-run could take.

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
STEPS = (2e-12, 1.5e-12, 1e-12)   # tried in turn by the pre-run (2 ps stops at ff)
T_REL = 0.3e-9          # divider released, FLL enabled (before any reference edge)
T_TAIL = 0.2e-9         # run past the 11th sampling instant: fll_active reports cycle 10
VCM_TOL = 3e-3          # common-mode move in the pre-run that calls for a second one
FLL_LAG = 0.1e-9        # fll_active takes its new report within this of the sampling instant
VC_SPAN = 0.08          # tune controls at +-VC_SPAN around mid (half a band step: ~75 mV at tt)
MIN_START_PS = 5.0      # a start error smaller than this shows no sign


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


def deck(header, netlist, band, vc, vdd, ref_first, ref_period, tstop, raw,
         t_rel=T_REL, step=STEP, vcm=None):
    """benches/hold.sp filled: BAND, the filter preset to VC (V) about the
    common mode VCM (default vdd/2), the first
    reference edge at REF_FIRST and then every REF_PERIOD, the divider
    released and the FLL enabled at T_REL, trap at STEP to TSTOP."""
    cm = vdd / 2 if vcm is None else vcm
    values = {
        "header": header, "netlist": netlist, "analog": ANALOG,
        "ref_first": f"{ref_first:.6e}", "ref_high": f"{ref_period / 2 - 20e-12:.6e}",
        "ref_period": f"{ref_period:.6e}",
        "t_rel": f"{t_rel:.4e}", "t_rel_end": f"{t_rel + 10e-12:.4e}",
        "vcp": f"{cm + vc / 2:.6f}", "vcn": f"{cm - vc / 2:.6f}",
        "vhold": f"{vdd - 0.125:.4f}",
        "plates": plates(band, vdd),
        "step": f"{step:.3e}", "tstop": f"{tstop:.6e}", "raw": raw,
    }
    values.update(code_bits("band", band, 5))
    values.update(code_bits("trim", TRIM, 4))
    values.update(code_bits("n", N_DIV, 5))
    return fill(DECK.read_text(), values)


SWING = 0.25            # the ring's swing a side (its kick in hold.sp)


def plates(band, vdd):
    """.ic lines: every off band switch's bottom plate (analog/delay_cell.sp,
    xp/xn on the outputs, yp/yn on the slow gates, which follow the cell's
    inputs) at its node's kicked voltage less the swing's low level, as in
    the kick of hold.sp (ph0 +, ph1 +, ph2 -, ph3 -)."""
    hi, lo = vdd, vdd - SWING
    v = {"ph0p": hi, "ph0n": lo, "ph1p": hi, "ph1n": lo,
         "ph2p": lo, "ph2n": hi, "ph3p": lo, "ph3n": hi}
    ic = []
    for k in range(4):
        inp, inn = ("ph3n", "ph3p") if k == 0 else (f"ph{k - 1}p", f"ph{k - 1}n")
        on = {"xp": f"ph{k}p", "xn": f"ph{k}n", "yp": inp, "yn": inn}
        for b in range(5):
            if not (band >> b) & 1:
                ic += [f"v(x1.xring.xd{k}.{pre}{b})={v[node] - lo:.4f}" for pre, node in on.items()]
    return "\n".join(".ic " + " ".join(ic[i:i + 8]) for i in range(0, len(ic), 8)) or "* (none off)"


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
    """Band nearest F_TARGET at mid control (a 5-bit search, as the logic's),
    then (CONTROL) the control for F_TARGET, the gain there (Hz/V) and the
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

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if f_at(code | bit) > F_TARGET:      # still fast: more capacitance
            code |= bit
    near = [b for b in (code, code + 1) if 0 <= b <= 31]
    band = min(near, key=lambda b: abs(f_at(b) - F_TARGET))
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
    """The deck with the reference low until one late edge.  Returns the
    ring's frequency and crossings, the divider's first edge, the delay
    from the reference source's edge to the sampling instant, and the
    control's common mode at the late edge."""
    # the divider's first edge comes on the 16th or 17th ring edge after
    # the release (analog/divider.sp), so the late reference edge follows
    # 19 ring cycles after it (a ring up to 10 % slow), and the run ends once its sampling
    # instant (about 110 ps later at tt) has passed
    t_late = T_REL + (N_DIV + 3) * T_REF / N_DIV
    tstop = t_late + 0.2e-9
    name = "pre"
    text = deck(header, netlist, band, vc, vdd, t_late, 1e-6, tstop, f"{name}.raw", step=step,
                vcm=vcm)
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
    return {"f": 1 / float(np.polyfit(j, fit_cr, 1)[0]), "f_early": 1 / first,
            "f_late": 1 / second, "up": up[up < t_late], "t_div": float(dr[0]),
            "d_samp": float(sr[0] - t_late),
            "vcm": float(np.interp(t_late, t, (vp + vn) / 2))}


def place(pre, scale=1.0):
    """First sampling instant START_PS before the crossing of the ring
    cycle that carries the divider's first edge, the reference source's
    first edge for it, and the divided edge against that instant.  SCALE
    stretches the pre-run's time axis (its frequency over the run's), for a
    run whose control differs from the pre-run's."""
    c_div = pre["up"][np.argmin(abs(pre["up"] - pre["t_div"]))] * scale
    s1 = c_div - START_PS * 1e-12
    return s1, s1 - pre["d_samp"], pre["t_div"] * scale - s1


def calibrate(header, netlist, folder, band, vc, vdd, n_fet, pre, kvco, step=STEP, vcm=None):
    """One reference cycle of the real deck from the pre-run's control and
    placement.  The error's change over it is the ring's frequency error
    plus the sampler's kick (the phase ph0 loses when the switches connect
    it to the hold nodes each cycle): KICK = de - T (f_t - f) / f_t, with f
    the pre-run's frequency moved by the gain times the control's mean
    change.  Returns (kick in s a cycle, start error in s)."""
    s1, ref_first, _ = place(pre)
    tstop = s1 + T_REF + T_TAIL
    text = deck(header, netlist, band, vc, vdd, ref_first, T_REF, tstop, "cal.raw", step=step,
                vcm=vcm)
    budget("cal", tstop, n_fet, step)
    vec = simulate(text, folder, "cal", tstop)
    t, p, n, vp, vn, pb = need(vec, "time", "v(x1.ph0p)", "v(x1.ph0n)", "v(x1.vcp)",
                               "v(x1.vcn)", "v(x1.xcore.pulse)")
    s = edges.crossings(t, pb, vdd / 2, rising=False)
    if s.size < 2:
        raise ngspice.SimError(f"cal: {s.size} sampling instants, 2 needed")
    up = edges.crossings(t, p - n, 0.0)
    e = [edges.nearest(up, x) for x in s[:2]]
    m = (t >= s[0]) & (t < s[1])
    dvc = float(np.trapezoid((vp - vn)[m], t[m]) / (t[m][-1] - t[m][0])) - vc
    f = pre["f"] + kvco * dvc
    kick = (e[1] - e[0]) - T_REF * (F_TARGET - f) / F_TARGET
    print(f"# cal: error {e[0] * 1e12:+.2f} -> {e[1] * 1e12:+.2f} ps over one cycle, control "
          f"{dvc * 1e3:+.3f} mV on the preset: kick {kick * 1e12:+.2f} ps a cycle", flush=True)
    return kick, e[0]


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

    # the largest step that runs at this corner, found by the pre-run and
    # kept for the runs after it (the same deck up to the first edge)
    for step in STEPS:
        try:
            pre = prerun(header, netlist, folder, band, vc, vdd, n_fet, step, vcm)
            break
        except ngspice.SimError as err:
            if "Timestep too small" not in str(err) or step == STEPS[-1]:
                raise
            print(f"# pre-run at a {step * 1e12:g} ps step stopped (Timestep too small): "
                  f"smaller step", flush=True)
    # the control's common mode: if it moved in the pre-run from the gm's
    # window's, start it where the CMFB took it, so it does not creep
    # through the hold run
    if abs(pre["vcm"] - vcm) > VCM_TOL:
        vcm = pre["vcm"]
        print(f"# control common mode moved to {vcm * 1e3:.1f} mV in the pre-run: "
              f"pre-run again from there", flush=True)
        pre = prerun(header, netlist, folder, band, vc, vdd, n_fet, step, vcm)
    print(f"# pre-run: control {vc * 1e3:+.2f} mV, ring {pre['f'] / 1e9:.5f} GHz "
          f"({(pre['f'] - F_TARGET) / 1e6:+.2f} MHz; {pre['f_early'] / 1e9:.5f} then "
          f"{pre['f_late'] / 1e9:.5f} GHz), divided edge {pre['t_div'] * 1e9:.4f} ns, "
          f"reference to sampling instant {pre['d_samp'] * 1e12:.1f} ps, control common "
          f"mode {pre['vcm'] * 1e3:.1f} mV", flush=True)
    kick, e_cal = calibrate(header, netlist, folder, band, vc, vdd, n_fet, pre, kvco, step, vcm)
    # in lock C1 carries what makes up for the kick: the ring free-running
    # faster by KICK a reference cycle
    f_lock = F_TARGET * (1 + kick / T_REF)
    vc_lock = vc + (f_lock - pre["f"]) / kvco
    if abs(vc_lock - vc) > 2 * VC_SPAN:
        raise ngspice.SimError(f"lock control {vc_lock * 1e3:+.1f} mV is {abs(vc_lock - vc) * 1e3:.0f} mV "
                               f"from the tuned one: not a start in lock")
    # before the first edge the ring runs free at f_lock: the pre-run's
    # crossings and divided edge come earlier in proportion
    s1, ref_first, div_off = place(pre, pre["f"] / f_lock)
    print(f"# lock control {vc_lock * 1e3:+.2f} mV (ring free at {f_lock / 1e9:.5f} GHz); "
          f"placed: first sampling instant {s1 * 1e9:.4f} ns, divided edge {div_off * 1e12:+.1f} ps "
          f"from it", flush=True)
    vc = vc_lock
    tstop = s1 + CYCLES * T_REF + T_TAIL
    text = deck(header, netlist, band, vc, vdd, ref_first, T_REF, tstop, "hold.raw", step=step,
                vcm=vcm)
    budget("hold", tstop, n_fet, step)
    vec = simulate(text, folder, "hold", tstop)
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
