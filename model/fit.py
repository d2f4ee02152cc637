#!/usr/bin/env python3
"""Fit the real-number model's parameters at one corner (doc/model.md).

    python3 model/fit.py [OUT]      under $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
                                    $SIGNOFF_DIR (the loop bench's cells); OUT
                                    defaults to $SIGNOFF_DIR/romsa_<corner>.params
    fit.run(header, netlist, folder, out) -> (params, info), as benches/model.py calls it

Every figure comes from a transistor run at the corner, through the
project's own bench libraries (benches/lib, benches/loop.py, benches/pfd_cp.py),
one ngspice thread at a time.  In run order; the `# time` lines of a run
give each part's wall time (the figures before and after the last cuts are
in the note on the model bench's cost).

  lf      lf_dv from a DC operating point of the filter with hold = 1 at
          vsel 01 and 10 (benches/model/lf_dv.sp)
  window  the control window the gm holds and the CMFB's common mode
          against Vc (benches/lib/ringtune.window: DC sweep of the gm)
  ring    the ring loaded as in the loop (ringtune.tune, load 'loop', the
          control at the CMFB's common mode) at bands 0, 8, 16, 24, 31 and at
          the bands nearest N x 250 MHz for N = 14, 16, 18 (chosen from a fill
          of the first five), each at seven controls: the window's ends,
          +-lf_dv (the trim points), +-lf_dv/2 and 0.  ring_f is the frequency
          of the second period after the kick, ring_amp the differential
          amplitude (ph0p's and ph0n's peak-to-peak, averaged) over it.  The
          other bands are filled: the period linear in the band code between
          neighbouring measured bands (the band switches add capacitance in
          proportion to the code), the amplitude likewise.
  divpath the N = 16 band at its 4 GHz control (benches/loop.py fit_ring:
          ring, divider, sampler and gm, 1 ps step): ring_slew_ratio (slew at
          ph0's crossing over the sine's), div_delay (div_clk's rising edge
          less ph0's nearest rising crossing plus a quarter period: the divider's
          path, from the tap's crossing at 3/4 of a ring cycle, as the model's
          divider takes it), ph0's crossing level (the gm's input)
  kick and acq
          one deck for both (_placed_run): the tune's deck (ringtune) at
          that band and control with the replica pulser and its dummy
          sampler added as in loop_core: the free ring's crossings, then
          two runs placed from them that sample ph0 once a reference cycle
          (ACQ_PAIRS: 0, 0, +25, +25, +25, 0 ps from its rising crossing,
          and the same with -25).  The first two instants, on the crossing
          as in lock, give samp_kick (the step in ph0's crossing times at
          the second, a straight line plus a slow drift fitted across both,
          up to the third), samp_delay (the reference pin's rising edge to
          the main pulser's pulse falling) and the replica's pulseb rising
          (the PFD's reference) against that instant; all twelve give
          acq_fit's samp_acq_up, samp_acq_dn (the share of a step the held
          sample keeps half a cycle after its pulse) and samp_acq_even (the
          capture's even part)
  gm      a DC sweep of the gm at each trim code 0..31 (benches/model/
          gm_table.sp): Gm the slope at zero output, isat the output at +-
          the ring's differential amplitude at the lock control (mean of the
          two signs), gm_offset the input at zero output (code 9, Gm0); cp_i the
          pump's up and dn currents on the gm's bias line at each code
  lf_ac   the filter's R, C1, C2: an AC run of loop_filter loaded as in
          loop_core (hold low, vsel 000, the gm at ph0's crossing level and
          the idle pump on vcp/vcn, benches/model/lf_ac.sp), its differential
          impedance from 10 kHz to 1 GHz fitted by fit_lf (a parallel
          conductance fitted beside them and left out of the model), at trim
          codes 0, 9 and 31; code 9's values are the parameters (3 runs of
          about 3 s)
  pfd     the dead zone at the bands of N = 14, 16, 18 (benches/lib/
          deadzone.py sweeps of pfd_dz driving cp, biased as in loop_core): a
          coarse 8 ps grid, then 2 ps inside the edge, an idle slot before
          each side.  pfd_d is half the zone's width, a straight line in the
          band code through the three (the qualifier's RC is switched by the
          band code, doc/notes/pfd-dead-zone-from-band.md); pfd_offset the
          zone's centre (skew div - ref at pfd_dz) plus the replica's pulseb
          against the sampling instant; pfd_min_pulse the least qualified
          charge on the 2 ps grid over the pump current
  samp_kick, measured above, is the phase ph0 loses at each sample in s of
  ring time.

Anything that does not run to its end, lacks a measure, or gives a value
that is not a finite number stops the fit (SimError): no parameter file is
written from a failed run.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))
from lib import deadzone, edges, ngspice, rawfile, ringtune  # noqa: E402

DECKS = BENCHES / "model"
T_REF = 4e-9
F_REF = 1 / T_REF
BASE_BANDS = (0, 8, 16, 24, 31)
LOCK_N = (14, 16, 18)
N_MID = 16
CODES = range(32)          # trim[4:0]: Gm0 (13 + code) / 22
MIDDLE_CODE = 9            # Gm0, the trim's reset code (rtl/trim_cal.sv)
BANDS = range(32)
# the filter's AC run (benches/model/lf_ac.sp): points a decade and span
LF_AC_PPD, LF_AC_FSTART, LF_AC_FSTOP = 5, 1e4, 1e9
LF_AC_MIN_POINTS = 10       # four terms to fit, and each corner seen by several points
LF_AC_MAX_RESID = 0.02      # worst |Z_fit / Z - 1| at any point (measure_lf_ac's docstring)
LF_GP_MAX = 0.01            # the parallel conductance times R: the model leaves it out
LF_AC_CODES = (0, MIDDLE_CODE, 31)   # trim codes the model bench's fit runs; it keeps MIDDLE_CODE
LF_AC_ITER = 60             # Levenberg-Marquardt steps, a fixed count
LF_FIT_REACH = math.log(1e3)  # R, C1, C2 kept within 1000x of the start
# gm sweep: input +-VID_SPAN in VID_STEP (the ring's amplitude is 0.15-0.21 V)
VID_SPAN, VID_STEP = 0.30, 0.002
GM_FIT_V = 0.004           # Gm: a line through the sweep within +-4 mV of zero output
# kick runs: first reference edge (in the start-up, its own sample), the
# placed ones, and how many ring periods are read around each
KICK_E1 = 0.3e-9
KICK_PLACE = 2.8e-9         # the first placed sampling instant near here
KICK_AFTER = 12             # ring periods after the last placed instant
KICK_SKIP = 1.0e-9          # crossings before this are not fitted (start-up)
KICK_GUESS = 1.2e-12        # kick assumed when placing the second instant
# dead zone sweeps (benches/lib/deadzone.py)
IDLE = None


class FitError(ngspice.SimError):
    """A parameter that cannot be fitted from what the runs gave."""


# =====================================================================
# parameter file: names, writer, reader (doc/model.md)
# =====================================================================
# name: (kind, number of keys, number of values)
SPEC = {
    "t_ref": ("scalar", 0, 1),
    "ring_f": ("table", 2, 1),
    "ring_amp": ("table", 2, 1),
    "ring_slew_ratio": ("scalar", 0, 1),
    "samp_delay": ("scalar", 0, 1),
    "samp_kick": ("scalar", 0, 1),
    "gm": ("table", 1, 2),
    "gm_offset": ("scalar", 0, 1),
    "lf_r": ("scalar", 0, 1),
    "lf_c1": ("scalar", 0, 1),
    "lf_c2": ("scalar", 0, 1),
    "lf_dv": ("scalar", 0, 1),
    "pfd_d": ("table", 1, 1),
    "pfd_offset": ("scalar", 0, 1),
    "pfd_min_pulse": ("scalar", 0, 1),
    "cp_i": ("table", 1, 1),
    "div_delay": ("scalar", 0, 1),
    "samp_acq_up": ("scalar", 0, 1),
    "samp_acq_dn": ("scalar", 0, 1),
    "samp_acq_even": ("scalar", 0, 1),
    "ring_cm_gain": ("scalar", 0, 1),
    "gm_cm_k": ("scalar", 0, 1),
    "cm_tau": ("scalar", 0, 1),
}
# the control's common-mode path: all three or none (none: the model has no
# common-mode path into the ring; the model bench's fits do not measure it)
OPTIONAL = ("ring_cm_gain", "gm_cm_k", "cm_tau")
# values that must be positive (the others carry a sign)
POSITIVE = {"t_ref", "ring_f", "ring_amp", "ring_slew_ratio", "samp_delay", "gm", "lf_r",
            "lf_c1", "lf_c2", "lf_dv", "pfd_d", "pfd_min_pulse", "cp_i",
            "samp_acq_up", "samp_acq_dn", "cm_tau"}


def _finite(name, values, keys=False):
    for v in values:
        if not isinstance(v, (int, float, np.floating, np.integer)) or not math.isfinite(v):
            raise ValueError(f"{name}: value {v!r} is not a finite number")
        if not keys and name in POSITIVE and not v > 0:
            raise ValueError(f"{name}: value {v!r} must be positive")


def check_params(p):
    """Raise ValueError unless P holds every name of SPEC, complete and
    finite: scalars a number; ring_f and ring_amp {(band, vc): value} on one
    grid of at least three controls at every band 0..31; gm {code: (g,
    isat)} and cp_i {code: i} at every code 0..31 and no other; pfd_d
    {band: d} at every band.  No other name is allowed."""
    unknown = set(p) - set(SPEC)
    if unknown:
        raise ValueError(f"unknown parameter(s) {sorted(unknown)}")
    given = [n for n in OPTIONAL if p.get(n) is not None]
    if given and len(given) != len(OPTIONAL):
        raise ValueError(f"{', '.join(OPTIONAL)} come together: only {', '.join(given)} given")
    for name, (kind, nkeys, nvals) in SPEC.items():
        if name in OPTIONAL and not given:
            continue
        if name not in p or p[name] is None:
            raise ValueError(f"{name}: missing")
        v = p[name]
        if kind == "scalar":
            _finite(name, [v])
            continue
        if not isinstance(v, dict) or not v:
            raise ValueError(f"{name}: an empty table")
        for key, val in v.items():
            keys = key if isinstance(key, tuple) else (key,)
            vals = val if isinstance(val, tuple) else (val,)
            if len(keys) != nkeys or len(vals) != nvals:
                raise ValueError(f"{name}: entry {key}: {len(keys)} keys and {len(vals)} "
                                 f"values, {nkeys} and {nvals} expected")
            _finite(name, list(keys), keys=True)
            _finite(name, list(vals))
    for name in ("ring_f", "ring_amp"):
        grid = {}
        for band, vc in p[name]:
            grid.setdefault(int(band), set()).add(round(float(vc), 9))
        missing = [b for b in BANDS if b not in grid]
        if missing:
            raise ValueError(f"{name}: no entry at band(s) {missing}")
        few = [b for b in BANDS if len(grid[b]) < 3]
        if few:
            raise ValueError(f"{name}: fewer than three controls at band(s) {few}")
    if set(p["ring_f"]) != set(p["ring_amp"]):
        raise ValueError("ring_f and ring_amp are not on the same grid")
    for name, keys in (("gm", CODES), ("cp_i", CODES), ("pfd_d", BANDS)):
        missing = [k for k in keys if k not in p[name]]
        extra = sorted(k for k in p[name] if k not in keys)
        if (missing or extra) and keys is CODES:
            raise ValueError(f"{name}: entries at codes {_spans(sorted(p[name]))}, the trim has "
                             f"{_spans(list(CODES))} (trim[4:0]; a file of 16 codes is from the "
                             f"4-bit trim: regenerate it with model/fit.py)")
        if missing or extra:
            raise ValueError(f"{name}: no entry at {missing}" if missing else f"{name}: entries at {extra} out of range")
    for name in ("samp_acq_up", "samp_acq_dn"):
        if not p[name] <= 1.5:
            raise ValueError(f"{name}: value {p[name]!r} must be at most 1.5")
    if not abs(p["samp_acq_even"]) <= ACQ_EVEN_MAX:
        raise ValueError(f"samp_acq_even: value {p['samp_acq_even']!r} must be within "
                         f"+-{ACQ_EVEN_MAX} /V")


def _spans(keys):
    """'0..15' for a run of whole numbers, '0..3, 7' for two."""
    out, i = [], 0
    while i < len(keys):
        j = i
        while j + 1 < len(keys) and keys[j + 1] == keys[j] + 1:
            j += 1
        out.append(f"{keys[i]}" if i == j else f"{keys[i]}..{keys[j]}")
        i = j + 1
    return ", ".join(out) or "none"


def gm_rising(gm, pump):
    """Raise FitError unless the gm table {code: (g, isat)} and the pump's
    {code: (up, dn)} cover CODES and rise with the code, as the law Gm0 (13 +
    code) / 22 has them: a table that repeats or falls (a gm with fewer trim
    pins than the codes, a swapped bit) is no fit."""
    for name, table in (("gm", {c: v[0] for c, v in gm.items()}),
                        ("pump", {c: 0.5 * (u + d) for c, (u, d) in pump.items()})):
        if sorted(table) != list(CODES):
            raise FitError(f"{name} table at codes {_spans(sorted(table))}, want {_spans(list(CODES))}")
        bad = [c for c in CODES[1:] if not table[c] > table[c - 1]]
        if bad:
            raise FitError(f"{name} table does not rise with the code at {_spans(bad)} "
                           f"(code {bad[0] - 1}: {table[bad[0] - 1]:.4g}, code {bad[0]}: "
                           f"{table[bad[0]]:.4g}): the trim's bits are not all reaching it")


def _fmt(x):
    return f"{x:.9g}" if isinstance(x, (int, np.integer)) and not isinstance(x, bool) \
        else f"{float(x):.7e}"


def write_params(path, p, head=(), notes=None):
    """Write P (see check_params) to PATH in the format of doc/model.md, with
    the lines of HEAD and, above each name, NOTES[name] as # comments.
    Refuses (ValueError, nothing written) a missing or non-finite value."""
    check_params(p)
    notes = notes or {}
    out = [f"# {h}" if h else "#" for h in head]
    for name, (kind, _, _) in SPEC.items():
        if name in OPTIONAL and p.get(name) is None:
            continue
        for line in notes.get(name, "").splitlines():
            out.append(f"# {line}".rstrip())
        v = p[name]
        if kind == "scalar":
            out.append(f"{name} {_fmt(v)}")
            continue
        for key in sorted(v):
            keys = key if isinstance(key, tuple) else (key,)
            vals = v[key] if isinstance(v[key], tuple) else (v[key],)
            ks = " ".join(str(int(k)) if i == 0 else f"{float(k):.6f}" for i, k in enumerate(keys))
            out.append(f"{name} {ks} " + " ".join(_fmt(x) for x in vals))
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(path)
    return path


def read_params(path):
    """The parameter file at PATH as write_params takes it; raises ValueError
    on an unknown name, an unparsed line or a missing value."""
    p = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        name = tok[0]
        if name not in SPEC:
            raise ValueError(f"{path}:{n}: unknown name {name}")
        kind, nkeys, nvals = SPEC[name]
        if len(tok) != 1 + nkeys + nvals:
            raise ValueError(f"{path}:{n}: {len(tok) - 1} fields, {nkeys + nvals} expected")
        try:
            nums = [float(t) for t in tok[1:]]
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number in '{line}'")
        if kind == "scalar":
            if name in p:
                raise ValueError(f"{path}:{n}: {name} given twice")
            p[name] = nums[0]
            continue
        keys = tuple(int(k) if i == 0 else k for i, k in enumerate(nums[:nkeys]))
        key = keys if nkeys > 1 else keys[0]
        val = tuple(nums[nkeys:]) if nvals > 1 else nums[nkeys]
        p.setdefault(name, {})[key] = val
    check_params(p)
    return p


# =====================================================================
# the ring's tables
# =====================================================================
def vc_grid(low, high, dv):
    """Controls of the ring table: the window's ends, +-DV (the trim points),
    +-DV/2 and 0, those strictly inside the window."""
    if not low < 0 < high:
        raise FitError(f"window {low:+.3f}..{high:+.3f} V does not hold Vc = 0")
    inner = [v for v in (-dv, -dv / 2, 0.0, dv / 2, dv) if low + 1e-3 < v < high - 1e-3]
    return [round(v, 6) for v in [low] + inner + [high]]


def fill_bands(measured, bands=BANDS):
    """MEASURED {band: value at a band}, value a period (or an amplitude):
    every band of BANDS, the measured ones as they are, the others on the
    straight line through the nearest measured band below and above
    (extended from the end pair outside them).  At least two bands."""
    known = sorted(measured)
    if len(known) < 2:
        raise FitError("fill_bands: two measured bands at least")
    out = {}
    for b in bands:
        if b in measured:
            out[b] = float(measured[b])
            continue
        lo = [k for k in known if k < b]
        hi = [k for k in known if k > b]
        a, c = (lo[-1], hi[0]) if lo and hi else (known[:2] if not lo else known[-2:])
        out[b] = measured[a] + (measured[c] - measured[a]) * (b - a) / (c - a)
    return out


def band_fit_check(measured):
    """How linear the period is in the band code, on MEASURED {band:
    period}: the worst relative frequency error of one straight line
    through all of them (least squares), and of each interior measured band
    predicted from its two measured neighbours (the fill's own error).
    Returns (line_worst, line_band, fill_worst, fill_band); fill_* are None
    with fewer than three bands."""
    b = np.array(sorted(measured), float)
    t = np.array([measured[int(k)] for k in b])
    line = np.polyval(np.polyfit(b, t, 1), b)
    err = t / line - 1           # f_line / f - 1
    i = int(np.argmax(abs(err)))
    fill_worst = fill_band = None
    for j in range(1, len(b) - 1):
        guess = t[j - 1] + (t[j + 1] - t[j - 1]) * (b[j] - b[j - 1]) / (b[j + 1] - b[j - 1])
        e = t[j] / guess - 1
        if fill_worst is None or abs(e) > abs(fill_worst):
            fill_worst, fill_band = float(e), int(b[j])
    return float(err[i]), int(b[i]), fill_worst, fill_band


def ring_tables(rows, bands=BANDS):
    """ring_f and ring_amp {(band, vc): value} at every band from tune ROWS
    (one per measured band and control, every measured band on the same
    controls).  Returns (ring_f, ring_amp, checks) with checks {vc:
    band_fit_check(...)}."""
    by_vc = {}
    for r in rows:
        by_vc.setdefault(round(float(r["vc"]), 6), {})[int(r["band"])] = r
    sets = {frozenset(v) for v in by_vc.values()}
    if len(sets) != 1:
        raise FitError("ring_tables: the measured bands differ between controls")
    ring_f, ring_amp, checks = {}, {}, {}
    for vc, at in by_vc.items():
        period = {b: 1e-9 / r["f_ghz"] for b, r in at.items()}
        amp = {b: 0.5 * (r["swing_p_mv"] + r["swing_n_mv"]) * 1e-3 for b, r in at.items()}
        checks[vc] = band_fit_check(period)
        tp, ta = fill_bands(period, bands), fill_bands(amp, bands)
        for b in bands:
            ring_f[(b, vc)] = 1.0 / tp[b]
            ring_amp[(b, vc)] = ta[b]
    return ring_f, ring_amp, checks


def _grid(table, band):
    pts = sorted((vc, v) for (b, vc), v in table.items() if b == band)
    if len(pts) < 2:
        raise FitError(f"no table at band {band}")
    return np.array([p[0] for p in pts]), np.array([p[1] for p in pts])


def interp(table, band, vc):
    """TABLE {(band, vc): v} at BAND, linear in vc between grid points and
    extended from the end segments, as the model reads it."""
    x, y = _grid(table, band)
    k = int(np.clip(np.searchsorted(x, vc) - 1, 0, len(x) - 2))
    return float(y[k] + (y[k + 1] - y[k]) * (vc - x[k]) / (x[k + 1] - x[k]))


def slope(table, band, vc):
    """d(TABLE)/d(vc) at BAND and VC: the slope of the grid segment holding
    VC; at a grid point, the mean of the two segments that meet there."""
    x, y = _grid(table, band)
    s = np.diff(y) / np.diff(x)
    on = np.nonzero(abs(x - vc) < 1e-6)[0]
    if on.size and 0 < on[0] < len(x) - 1:
        return float(0.5 * (s[on[0] - 1] + s[on[0]]))
    k = int(np.clip(np.searchsorted(x, vc) - 1, 0, len(s) - 1))
    return float(s[k])


def lock_control(ring_f, band, f):
    """The control at which the ring at BAND runs at F (linear between grid
    points); None when F is outside the band's grid."""
    x, y = _grid(ring_f, band)
    for k in range(len(x) - 1):
        lo, hi = sorted((y[k], y[k + 1]))
        if lo <= f <= hi and y[k + 1] != y[k]:
            return float(x[k] + (f - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    return None


def nearest_band(ring_f, f, vc=0.0):
    """The band whose frequency at VC is nearest F."""
    return min(BANDS, key=lambda b: abs(interp(ring_f, b, vc) - f))


# ---------------------------------------------------------------------
# the control at which static phase is judged, and where the model's loop
# rests (benches/model.py, model/sweep.py)
# ---------------------------------------------------------------------
SPAN_F_MID = 4e9            # the span is taken on the band nearest this at mid
T_RELEASE = 16e-9           # tb_romsa_lock releases reset on the fourth reference cycle's fall
LOCK_HOLD_CYCLES = 32       # reference cycles tb_romsa_lock runs past the lock flag (its default)


def span_ends(step, dv):
    """The ends of the static-phase span (V): (-max(STEP, 2 DV), +DV), with
    STEP the size of one band step below mid and DV the filter's trim point,
    both positive.  The one statement of the span: the sampler bench holds
    its copies there, and the model bench and make model-sweep gate the
    settled lock control on it."""
    return -max(step, 2 * dv), dv


def static_span(ring_f, dv, f_mid=SPAN_F_MID):
    """The span of control at which the sampler bench judges static phase,
    from a ring table RING_F {(band, vc): Hz} and the filter's trim step DV
    (V, lf_dv): [-max(step, 2 DV), +DV], where STEP is one band step below
    mid: on the band nearest F_MID at mid control (vc = 0), the control
    below mid at which it runs as fast as the next slower band (the band
    whose frequency at mid is the highest below this one's) does at mid.
    Returns {"band", "slower", "f_band", "f_slower", "step", "dv", "low",
    "high"} (V, Hz); raises ValueError on a table with no slower band, a
    band step the band's grid does not reach, or a DV that is not positive."""
    if not (isinstance(dv, (int, float)) and math.isfinite(dv) and dv > 0):
        raise ValueError(f"static span: lf_dv = {dv!r}, not a positive number")
    bands = sorted({int(b) for b, _ in ring_f})
    if len(bands) < 2:
        raise ValueError(f"static span: the ring table holds {len(bands)} band(s)")
    at_mid = {b: interp(ring_f, b, 0.0) for b in bands}
    band = min(bands, key=lambda b: abs(at_mid[b] - f_mid))
    slower = [b for b in bands if at_mid[b] < at_mid[band]]
    if not slower:
        raise ValueError(f"static span: no band slower than band {band} "
                         f"({at_mid[band] / 1e9:.4f} GHz at mid)")
    nxt = max(slower, key=lambda b: at_mid[b])
    v = lock_control(ring_f, band, at_mid[nxt])
    if v is None or not v < 0:
        raise ValueError(f"static span: band {band} does not reach band {nxt}'s "
                         f"{at_mid[nxt] / 1e9:.4f} GHz below mid on its grid")
    step = -v
    low, high = span_ends(step, float(dv))
    return {"band": band, "slower": nxt, "f_band": at_mid[band], "f_slower": at_mid[nxt],
            "step": step, "dv": float(dv), "low": low, "high": high}


def lock_controls(trace, lock_us, t_release=T_RELEASE, hold=LOCK_HOLD_CYCLES):
    """The control's lowest and highest value (V) over the trace's lines
    from the lock flag (T_RELEASE + LOCK_US) to the end of the run: where
    the loop rests.  Raises ValueError on a run that did not lock, or a
    trace with fewer than HOLD lines from the flag on (cut short)."""
    if lock_us is None or not (math.isfinite(lock_us) and lock_us > 0):
        raise ValueError(f"lock controls: lock time {lock_us!r}")
    t_lock = t_release + lock_us * 1e-6
    vc = [r["vc"] for r in trace if r["t"] >= t_lock - 1e-12]
    if len(vc) < hold:
        raise ValueError(f"lock controls: {len(vc)} trace lines from the lock flag at "
                         f"{t_lock * 1e6:.4f} us on, {hold} expected")
    return min(vc), max(vc)


def span_failures(runs, span):
    """[message] for every N of RUNS ({n: {"vc_lock_lo", "vc_lock_hi"}}, V)
    whose settled lock control lies outside SPAN (static_span's)."""
    out = []
    for n, r in sorted(runs.items()):
        for key, name in (("vc_lock_lo", "vc_lock_low"), ("vc_lock_hi", "vc_lock_high")):
            v = r[key]
            if not (span["low"] <= v <= span["high"]):
                out.append(f"N = {n}: {name}_mv_n{n} = {v * 1e3:+.2f} mV lies outside the span "
                           f"{span['low'] * 1e3:+.2f} to {span['high'] * 1e3:+.2f} mV at which "
                           f"the sampler bench judges static phase")
    return out


# =====================================================================
# runs
# =====================================================================
def _fets(netlist, cells):
    """FinFETs in a deck holding CELLS {name: copies}: leaf cells from
    NETLIST, the parents (ring, divider) from analog/."""
    import hold
    paths = [netlist] + [ROOT / "analog" / f"{q}.sp" for q in ("ring", "divider")]
    return sum(n * hold.finfets(paths, c) for c, n in cells.items())


def budget(what, ns, fets, step_ps=None, points=None):
    if points is not None:
        print(f"# budget {what}: {points} DC points x {fets} FinFETs", flush=True)
    else:
        print(f"# budget {what}: {ns:.1f} ns x {fets} FinFETs = {ns * fets:.0f} ns.FinFET "
              f"({ns * 1e3 / step_ps:.0f} steps of {step_ps:g} ps)", flush=True)


def _tune_ns(bands, nvc, periods=None):
    """Simulated ns of a ringtune.tune over BANDS x NVC controls: about 3.1
    periods for the first point at a control (from the kick) and 2.3 for
    each after it; PERIODS {band: s}, or ringtune's own estimate."""
    per = periods or {b: ringtune.FIRST_PERIOD * (ringtune.BAND_C0 + b) / ringtune.BAND_C0
                      for b in bands}
    first = 3.1 * per[bands[0]] * nvc
    return (first + 2.3 * nvc * sum(per[b] for b in bands[1:])) * 1e9


def _fill(path, **subs):
    text = Path(path).read_text()
    for key, val in subs.items():
        text = text.replace(f"@{key}@", str(val))
    if re.search(r"@\w+@", "\n".join(ln for ln in text.splitlines() if not ln.startswith("*"))):
        raise ngspice.SimError(f"{path}: a placeholder was left unfilled")
    return text


def measure_lf_dv(header, netlist, folder, vdd):
    """+dV and -dV of the filter's trim points (V); returns their mean size."""
    deck = _fill(DECKS / "lf_dv.sp", HEADER=header, NETLIST=netlist) + "\n".join([
        ".control", "op", "let dp = v(vcp) - v(vcn)", "echo dv_pos = $&dp",
        "alter vs1 dc = {}".format(vdd), "alter vs0 dc = 0", "op",
        "let dn = v(vcp) - v(vcn)", "echo dv_neg = $&dn",
        "echo romsa_run_finished", ".endc", ".end", ""])
    v = ngspice.run(deck, folder, "lf_dv", want=["dv_pos", "dv_neg"])
    if not (v["dv_pos"] > 0 > v["dv_neg"]):
        raise FitError(f"trim points {v['dv_pos']:+.4f} / {v['dv_neg']:+.4f} V: wrong signs")
    return v["dv_pos"], v["dv_neg"]


# ---- the filter's differential impedance (RV-3) ----------------------
def lf_impedance(f, r, c1, c2, gp=0.0):
    """Zd of the model's filter (model/rnm_loop_filter.sv) at frequencies F
    (Hz): C2 across vcp - vcn, R in series with C1 across it, and GP (S), a
    parallel conductance, beside them."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1.0 / (s * c2 + gp + 1.0 / (r + 1.0 / (s * c1)))


def lf_ac_points(fstart=LF_AC_FSTART, fstop=LF_AC_FSTOP, ppd=LF_AC_PPD):
    """How many frequencies ngspice's `ac dec PPD FSTART FSTOP` gives."""
    return int(math.floor(ppd * math.log10(fstop / fstart) + 1e-9)) + 1


def read_lf_ac(path, points=None):
    """The AC run's file (wrdata with vector names: frequency, zr, zi, where
    zr + j zi = v(vcp) - v(vcn) for 1 A in).  Returns (f, z) as arrays.
    A missing file, a missing column, a field that is not a finite number, a
    short row, fewer rows than POINTS (a truncated run), frequencies that do
    not rise, or fewer than LF_AC_MIN_POINTS of them raise FitError."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: the filter's AC run wrote no data")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise FitError(f"{path}: empty")
    head = lines[0].split()
    missing = [c for c in ("frequency", "zr", "zi") if c not in head]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)} in its header {head}")
    col = [head.index(c) for c in ("frequency", "zr", "zi")]
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(head):
            raise FitError(f"{path} line {k}: {len(fields)} fields, the header has "
                           f"{len(head)} (a truncated or garbled row)")
        try:
            vals = [float(fields[c]) for c in col]
        except ValueError:
            raise FitError(f"{path} line {k}: a field is not a number: {ln.strip()!r}")
        if not all(math.isfinite(v) for v in vals):
            raise FitError(f"{path} line {k}: a field is not finite: {ln.strip()!r}")
        rows.append(vals)
    if points is not None and len(rows) != points:
        raise FitError(f"{path}: {len(rows)} frequencies, the sweep has {points} "
                       f"(the run stopped early or the file is cut)")
    if len(rows) < LF_AC_MIN_POINTS:
        raise FitError(f"{path}: {len(rows)} frequencies, the fit needs at least "
                       f"{LF_AC_MIN_POINTS}")
    data = np.array(rows)
    f, z = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise FitError(f"{path}: the frequencies do not rise from above zero")
    if np.any(z == 0):
        raise FitError(f"{path}: a zero impedance")
    return f, z


def _lf_start(f, z):
    """A start for fit_lf from the points alone (Levy's linearisation):
    Y (1 + s R C1) = s^2 R C1 C2 + s (C1 + C2 + Gp R C1) + Gp, linear in
    a = R C1, b = R C1 C2, c, d = Gp, solved weighted by 1/|Y|."""
    s = 2j * np.pi * f
    y = 1.0 / z
    a_mat = np.column_stack([-s * y, s ** 2, s, np.ones_like(s)]) / np.abs(y)[:, None]
    rhs = y / np.abs(y)
    m = np.vstack([a_mat.real, a_mat.imag])
    v = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(m, axis=0)
    a, b, c, d = np.linalg.lstsq(m / scale, v, rcond=None)[0] / scale
    c2 = b / a if a != 0 else float("nan")
    c1 = c - c2 - d * a
    r = a / c1 if c1 != 0 else float("nan")
    return r, c1, c2, d


def fit_lf(f, z, max_resid=LF_AC_MAX_RESID, gp_max=LF_GP_MAX):
    """R, C1, C2 (and Gp, the parallel conductance) of lf_impedance fitted to
    the points (F Hz, Z Ohm): Levy's start, then Levenberg-Marquardt on the
    relative error Z_fit / Z - 1 (real and imaginary parts), R, C1 and C2 in
    log (kept within 1000 times the start), Gp times the start's R,
    LF_AC_ITER steps.  Returns a dict: r, c1,
    c2, gp, resid (worst |Z_fit / Z - 1|), f_zero, f_pole.  Raises FitError
    when a value is not positive (Gp below -gp_max / R), the worst residual
    exceeds MAX_RESID, R Gp exceeds GP_MAX, or the points do not reach a
    decade below the zero and above the pole."""
    f, z = np.asarray(f, dtype=float), np.asarray(z, dtype=complex)
    r0, c10, c20, gp0 = _lf_start(f, z)
    if not all(math.isfinite(x) and x > 0 for x in (r0, c10, c20)):
        raise FitError(f"filter fit: no positive start (R {r0:.4g} Ohm, C1 {c10:.4g} F, "
                       f"C2 {c20:.4g} F): the points are not of this network")
    g_unit = 1.0 / r0

    def unpack(x):
        return np.exp(x[0]), np.exp(x[1]), np.exp(x[2]), x[3] * g_unit

    def resid(x):
        e = lf_impedance(f, *unpack(x)) / z - 1.0
        return np.concatenate([e.real, e.imag])

    x = np.array([math.log(r0), math.log(c10), math.log(c20), gp0 / g_unit])
    x_start = x.copy()
    e = resid(x)
    lam = 1e-3
    for _ in range(LF_AC_ITER):
        jac = np.empty((e.size, x.size))
        for k in range(x.size):
            dx = np.zeros_like(x)
            dx[k] = 1e-7
            jac[:, k] = (resid(x + dx) - resid(x - dx)) / 2e-7
        jtj, jte = jac.T @ jac, jac.T @ e
        try:
            step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-30), -jte)
            with np.errstate(all="ignore"):
                e_new = resid(x + step)
        except (np.linalg.LinAlgError, FloatingPointError):
            e_new = None
        inside = np.all(np.abs((x + step - x_start)[:3]) <= LF_FIT_REACH)
        if inside and e_new is not None and np.all(np.isfinite(e_new)) and e_new @ e_new < e @ e:
            x, e, lam = x + step, e_new, lam / 3
        else:
            lam *= 4
    r, c1, c2, gp = (float(q) for q in unpack(x))
    if not all(math.isfinite(q) for q in (r, c1, c2, gp)):
        raise FitError("filter fit: the fit ran off to a value that is not finite")
    worst = float(np.max(np.abs(lf_impedance(f, r, c1, c2, gp) / z - 1.0)))
    f_zero = 1.0 / (2 * math.pi * r * c1)
    f_pole = (c1 + c2) / (2 * math.pi * r * c1 * c2)
    out = dict(r=r, c1=c1, c2=c2, gp=gp, resid=worst, f_zero=f_zero, f_pole=f_pole)
    if worst > max_resid:
        raise FitError(f"filter fit: worst |Z_fit / Z - 1| {worst * 100:.2f} % over the "
                       f"{max_resid * 100:g} % allowed (R {r:.4g} Ohm, C1 {c1:.4g} F, "
                       f"C2 {c2:.4g} F, Gp {gp:.3g} S): vcp/vcn carry more than R, C1, C2")
    if gp * r > gp_max or gp * r < -gp_max:
        raise FitError(f"filter fit: parallel conductance {gp:.3g} S, R Gp {gp * r:.2g} "
                       f"past +-{gp_max:g}: the model, which leaves it out, would be off")
    if not (f[0] <= f_zero / 10 and f[-1] >= 10 * f_pole):
        raise FitError(f"filter fit: the points ({f[0]:.3g} to {f[-1]:.3g} Hz) do not reach "
                       f"a decade below the zero ({f_zero:.3g} Hz) and above the pole "
                       f"({f_pole:.3g} Hz)")
    return out


def measure_lf_ac(header, netlist, folder, vin, code, name=None):
    """The filter's differential impedance as the loop loads it at trim CODE
    (benches/model/lf_ac.sp: hold low, vsel 000, the gm with its inputs at
    VIN and its bias from cgm_bias, the idle pump, the wire loads), fitted
    by fit_lf.  Returns fit_lf's dict with cm and vd, the operating point's
    common mode and differential control (V).

    The residual bound, LF_AC_MAX_RESID = 2 %: the model's loop gain goes as
    Zd, and its bandwidth and peaking with it; 2 % of Zd at any frequency
    moves the bandwidth by about 2 % (0.16 MHz at 8 MHz), a sixth of the
    1.03 MHz the bandwidth row keeps from its lower limit at tt, its least
    margin at any corner.  Past it, vcp/vcn carry
    something the three elements do not describe, and the model is wrong.
    The parallel conductance (the gm's output, the off switches and pump) is
    fitted as a fourth term, so it does not bend R, C1 and C2, and left out
    of the model: it must keep R Gp under LF_GP_MAX (1 %), where it moves
    Zd near the loop's bandwidth (about R) by under 1 %."""
    name = name or f"lf_ac_code{code}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.txt"
    out.unlink(missing_ok=True)
    cp = ngspice.corner_params(header)
    bits = {f"T{b}": f"{cp['vdd'] if (code >> b) & 1 else 0.0:g}" for b in range(5)}
    deck = _fill(DECKS / "lf_ac.sp", HEADER=header, NETLIST=netlist, VIN=f"{vin:.6f}",
                 TRIM=code, PPD=LF_AC_PPD, FSTART=f"{LF_AC_FSTART:g}",
                 FSTOP=f"{LF_AC_FSTOP:g}", OUT=out.name, **bits)
    v = ngspice.run(deck, folder, name, want=["lf_ac_cm", "lf_ac_vd"])
    f, z = read_lf_ac(out, lf_ac_points())
    res = fit_lf(f, z)
    res.update(cm=v["lf_ac_cm"], vd=v["lf_ac_vd"], points=f.size, fmin=f[0], fmax=f[-1])
    return res


def lf_note(res, code):
    """One line of the fit for a parameter file's note and the log."""
    return (f"fit of Zd (benches/model/lf_ac.sp, hold low, vsel 000, gm at code {code} and "
            f"the idle pump on vcp/vcn), {res['points']} points {res['fmin']:.3g} to "
            f"{res['fmax']:.3g} Hz:\nR {res['r'] / 1e3:.4f} kOhm, C1 {res['c1'] * 1e12:.4f} pF, "
            f"C2 {res['c2'] * 1e12:.4f} pF, parallel {res['gp'] * 1e9:.2f} nS (fitted, not "
            f"modelled); worst |Z_fit / Z - 1| {res['resid'] * 100:.3f} %; control "
            f"{res['vd'] * 1e3:+.2f} mV at common mode {res['cm']:.4f} V")


# The gm table's node floor, and the one it runs again with when an operating
# point fails: at ss, -40 C and 0.665 V (the ss-cold crossing with slow
# passives) code 10's sweep found no operating point at 1e11 Ohm, and found
# it at 1e9 (0.35 nA a node at vdd/2, against the gm's 5 uA tails).
GM_RSHUNT = 1e11
GM_RSHUNT_RETRY = 1e9


def measure_gm(header, netlist, folder, vdd, vin, cm, amp):
    """The gm table (gm_table_at) at the floor GM_RSHUNT; where an operating
    point fails there, once more at GM_RSHUNT_RETRY, saying so."""
    try:
        return gm_table_at(header, netlist, folder, vdd, vin, cm, amp, GM_RSHUNT)
    except ngspice.SimError as err:
        if "timestep too small" not in str(err).lower():
            raise
        print(f"# fit: gm_table found no operating point with rshunt {GM_RSHUNT:g} Ohm; "
              f"run again with {GM_RSHUNT_RETRY:g} Ohm", flush=True)
        return gm_table_at(header, netlist, folder, vdd, vin, cm, amp, GM_RSHUNT_RETRY)


def gm_table_at(header, netlist, folder, vdd, vin, cm, amp, rshunt):
    """DC sweep of the gm at every trim code (benches/model/gm_table.sp, five
    trim bits) and the pump's currents on the gm's ibcp line at that code.  Returns ({code: (g, isat)}, {code: offset},
    {code: (i_up, i_dn)})."""
    lines = [_fill(DECKS / "gm_table.sp", HEADER=header, NETLIST=netlist, VIN=f"{vin:.6f}",
                   CM=f"{cm:.6f}", RSHUNT=f"{rshunt:g}"), ".control", "set wr_singlescale",
             "set wr_vecnames"]
    want = []
    for code in CODES:
        lines += [f"alter vt{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(5)]
        lines += [f"dc vid {-VID_SPAN} {VID_SPAN} {VID_STEP}", f"wrdata gm_code{code}.txt i(vc)",
                  "alter vid dc = 0"]
        for tag, up, dn in (("up", vdd, 0.0), ("dn", 0.0, vdd)):
            lines += [f"alter vup dc = {up}", f"alter vdn dc = {dn}", "op",
                      f"let q = (i(vcpp) - i(vcpn))/2", f"echo cp_{tag}{code} = $&q"]
            want.append(f"cp_{tag}{code}")
        lines += ["alter vup dc = 0", "alter vdn dc = 0"]
    lines += ["echo romsa_run_finished", ".endc", ".end", ""]
    for code in CODES:
        (Path(folder) / f"gm_code{code}.txt").unlink(missing_ok=True)
    v = ngspice.run("\n".join(lines), folder, "gm_table", want=want)
    table, offset, pump = {}, {}, {}
    for code in CODES:
        path = Path(folder) / f"gm_code{code}.txt"
        if not path.is_file():
            raise ngspice.SimError(f"{path}: the gm sweep wrote no data")
        data = np.loadtxt(path, skiprows=1)
        x, i = data[:, 0], data[:, 1]
        if x.size < 0.9 * (2 * VID_SPAN / VID_STEP):
            raise ngspice.SimError(f"{path}: {x.size} points, the sweep stopped early")
        try:
            x0 = ringtune.hold_input(list(x), list(i))
        except ValueError as err:
            raise FitError(f"gm code {code}: {err}")
        if x0 is None:
            raise FitError(f"gm code {code}: the output never crosses zero")
        m = abs(x - x0) <= GM_FIT_V + 1e-9
        g = float(np.polyfit(x[m], i[m], 1)[0])
        if not (x[0] <= x0 - amp and x0 + amp <= x[-1]):
            raise FitError(f"gm code {code}: +-{amp:.3f} V lies outside the sweep")
        isat = 0.5 * (float(np.interp(x0 + amp, x, i)) - float(np.interp(x0 - amp, x, i)))
        table[code], offset[code] = (g, isat), float(x0)
        pump[code] = (v[f"cp_up{code}"], -v[f"cp_dn{code}"])
    return table, offset, pump


CM_STEP = 0.010            # the control's common mode either side of the gm's (V), for ring_cm_gain


def measure_ring_cm_gain(header, netlist, folder, band, vc, win, f_hint):
    """ring_cm_gain (Hz/V, doc/model.md): the ring at BAND and control VC
    (ringtune, loaded as in the loop) with the control's common mode at
    WIN's (the gm's CMFB) +-CM_STEP; F_HINT its frequency there.  Returns
    (gain, a note)."""
    cm0 = win.cm(vc)
    f = [ringtune.tune(header, netlist, Path(folder) / "tune", bands=[band], vcs=(vc,),
                       vcm=cm0 + d, name=f"fit_cm{k}", period_hint={vc: 1 / f_hint})[0]["f_ghz"]
         * 1e9 for k, d in enumerate((-CM_STEP, CM_STEP))]
    gain = (f[1] - f[0]) / (2 * CM_STEP)
    return gain, (f"ringtune at band {band}, control {vc * 1e3:+.2f} mV, the common mode "
                  f"{(cm0 - CM_STEP) * 1e3:.1f} and {(cm0 + CM_STEP) * 1e3:.1f} mV: "
                  f"{f[0] / 1e9:.5f} and {f[1] / 1e9:.5f} GHz")


def edges_pwl(edges_at, high):
    """PWL points of a reference low from 0, with a rising edge at each of
    EDGES_AT (20 ps ramps, 1.98 ns high) to HIGH (a number or a deck's
    parameter expression)."""
    pts = ["0 0"]
    for t in edges_at:
        pts += [f"{t:.6e} 0", f"{t + 20e-12:.6e} {high}", f"{t + 2e-9:.6e} {high}",
                f"{t + 2.02e-9:.6e} 0"]
    return " ".join(pts)


def _edges_deck(text, edges_at):
    """The ringtune deck TEXT with its reference a PWL of rising edges at
    EDGES_AT (20 ps ramps, 1.98 ns high), and the replica pulser with its
    dummy sampler on the reference as in analog/loop_core.sp."""
    src = f"Vrefs refs 0 PWL({edges_pwl(edges_at, '{vdd}')})"
    text, n = re.subn(r"^Vrefs refs 0 PULSE\(.*\)$", src, text, flags=re.M)
    if n != 1:
        raise ngspice.SimError("ringtune deck: no reference source to replace")
    rep = ("* replica pulser and its dummy sampler, as in analog/loop_core.sp\n"
           "Xrep ref en pref prefb vddl 0 pulser\n"
           "Xsrep vddl vddl pref prefb dsp dsn vddl 0 sampler\n")
    return text.replace(".options method=trap", rep + ".options method=trap", 1)


def _placed_run(header, netlist, folder, name, band, vc, cm, vdd, edges_at, tstop, step):
    """One run of the sampling deck: the ring tune's deck (ringtune, load
    'loop': the ring, its buffers, the sampling path on ph0 with the gm
    biased by cgm_bias, the control on two sources at CM +- VC/2) with its
    reference a PWL of rising edges at EDGES_AT and the replica pulser with
    its dummy sampler on the reference (_edges_deck).  The kick and the
    acquisition both read this deck."""
    # a whole number of 10 ps (an end off the step grid can leave a last
    # step too small to take, benches/lib/ringtune.py)
    tstop = math.ceil(tstop / 10e-12) * 10e-12
    text = ringtune._deck(header, netlist, "loop", band, vdd, [(0.0, vc, cm)], [], tstop,
                          None, None, tref1=1e-6, step=step)
    text = _edges_deck(text, edges_at)
    # at ff (-40 C) the operating point of this deck (the sliced gm, the
    # ring's kept plates) failed in every stepping; 1 TOhm on every node
    # (0.7 pA at vdd) lets it converge
    text = text.replace(".options method=trap", ".options method=trap\n.option rshunt=1e12", 1)
    if ".option rshunt" not in text:
        raise ngspice.SimError(f"{name}: the ringtune deck has no options line to extend")
    raw = f"{name}.raw"
    text = text.replace("echo romsa_run_finished",
                        f"set filetype=binary\nwrite {raw} v(ph0p) v(ph0n) v(pulse) v(prefb) "
                        f"v(ref) v(sp) v(sn)\necho romsa_run_finished", 1)
    (Path(folder) / raw).unlink(missing_ok=True)
    ngspice.run(text, folder, name)
    vec = rawfile.read(Path(folder) / raw)
    if vec["time"][-1] < tstop - step:
        raise ngspice.SimError(f"{name}: run stopped at {vec['time'][-1]:.4g} s of {tstop:.4g}")
    return vec


def free_ring(vec, vdd, period, name):
    """From run NAME's waveforms VEC, the ring free after one edge at
    KICK_E1: (the source's edge to the pulse falling, the ring's period
    from its crossings after KICK_SKIP, its crossing nearest KICK_PLACE)."""
    t = vec["time"]
    up = edges.crossings(t, vec["v(ph0p)"] - vec["v(ph0n)"], 0.0)
    fall = edges.crossings(t, vec["v(pulse)"], vdd / 2, rising=False)
    if not fall.size:
        raise ngspice.SimError(f"{name}: no sampling pulse")
    free = up[up > KICK_SKIP]
    if free.size < 6:
        raise ngspice.SimError(f"{name}: {free.size} ring crossings after {KICK_SKIP * 1e9} ns")
    per = float(np.polyfit(np.arange(free.size), free, 1)[0])
    c = float(free[np.argmin(abs(free - KICK_PLACE))])
    if c > t[-1] - period:
        raise ngspice.SimError(f"{name}: the placed crossing is not inside the free run")
    return float(fall[0] - KICK_E1), per, c


def kick_fit(cross, instants, period, skip=KICK_SKIP):
    """Kick at each sampling instant from ph0's rising crossings CROSS: a
    least-squares fit of t_k = t0 + k T + q k^2 + sum_j K_j [k after
    instant j], leaving out the crossings from half a period before each
    instant to 1.5 periods after it (the switches' transient).  Returns
    ([K_j], T, q, largest residue), all in s."""
    cross = np.asarray(cross, float)
    cross = cross[cross > skip]
    k = np.round((cross - cross[0]) / period)
    keep = np.ones(cross.size, bool)
    for s in instants:
        keep &= ~((cross > s - 0.5 * period) & (cross < s + 1.5 * period))
    cols = [np.ones(cross.size), k, k ** 2] + [(cross > s).astype(float) for s in instants]
    a = np.column_stack(cols)[keep]
    if keep.sum() < a.shape[1] + 4:
        raise FitError(f"kick fit: {keep.sum()} crossings for {a.shape[1]} unknowns")
    for s in instants:
        before = np.count_nonzero(keep & (cross < s))
        after = np.count_nonzero(keep & (cross > s))
        if before < 4 or after < 4:
            raise FitError("kick fit: fewer than four crossings on a side of an instant")
    sol, *_ = np.linalg.lstsq(a, cross[keep], rcond=None)
    resid = cross[keep] - a @ sol
    return [float(x) for x in sol[3:]], float(sol[1]), float(sol[2]), float(np.max(abs(resid)))


def kick_read(vec, vdd, per, lag):
    """The sampler's kick on ph0 and the sampling path's delays from the
    placed run VEC (its first two placed instants sit on ph0's rising
    crossing, ACQ_PERIODS ring periods apart; the ring's period PER and the
    source's edge to the pulse falling LAG from the free run).  The kick fit
    reads ph0's crossings up to half a period before the third placed
    instant, where the next sample (off the crossing) would move them.
    Returns a dict."""
    t = vec["time"]
    ph = vec["v(ph0p)"] - vec["v(ph0n)"]
    up = edges.crossings(t, ph, 0.0)
    fall = edges.crossings(t, vec["v(pulse)"], vdd / 2, rising=False)
    pin = edges.crossings(t, vec["v(ref)"], vdd / 2)
    prefb = edges.crossings(t, vec["v(prefb)"], vdd / 2)
    if fall.size < 4 or pin.size < 3 or prefb.size < 3:
        raise ngspice.SimError("kick: fewer than three placed sampling pulses in the run")
    s = fall[1:3]
    kicks, per_b, drift, resid = kick_fit(up[up < fall[3] - 0.5 * per], s, per)
    # how well each instant sat on ph0's crossing (the crossing near it)
    place = [edges.nearest(up, x) for x in s]
    delay = [float(f - pin[pin < f][-1]) for f in s]
    rep = [edges.nearest(prefb, f) for f in s]
    # amplitude after ten periods of the run, before the first placed instant
    m = (t > s[0] - 2.5 * per) & (t < s[0] - 0.5 * per)
    amp = 0.5 * float(ph[m].max() - ph[m].min())
    return {"kick": kicks[-1], "kicks": kicks, "period": per_b, "drift": drift, "resid": resid,
            "place": place, "samp_delay": float(np.mean(delay)), "delays": delay,
            "replica": float(np.mean(rep)), "amp_late": amp, "lag": lag}


# ---------------------------------------------------------------------
# the sampler's kick and its acquisition of a large step in one pulse
# (samp_kick, samp_delay; samp_acq_up, samp_acq_dn, samp_acq_even)
# ---------------------------------------------------------------------
# each placed run samples ph0 once a reference cycle: ACQ_HOLD_A pulses at
# offset a, ACQ_HOLD_B at b, then ACQ_BACK at a again (offset: ph0's rising
# crossing minus the sampling instant, s; positive gives a positive held
# sample, as the model's).  The first pulse steps the held sample from the
# start-up's (+87 to +131 mV at every corner) to a's, the third from a's to
# b's, the sixth back; the others find it settled, which pins the capture's
# target at 0 and +-25 ps (c, d and the even part of acq_fit).  Pair 0's
# first two instants, on the crossing, are the kick's two.
ACQ_PAIRS = ((0.0, 25e-12), (0.0, -25e-12))
ACQ_HOLD_A, ACQ_HOLD_B, ACQ_BACK = 2, 3, 1
ACQ_PERIODS = 16            # ring periods between placed instants (T_REF in lock)
ACQ_MIN_STEP = 0.02         # V: a pulse whose target differs less is not an acquisition
ACQ_FIT_RESID = 0.1         # the law must fit each step to this share of it
ACQ_EVEN_MAX = 5.0          # 1/V: an even part past this is not a sampler's


def acq_fit(before, after, offsets, f):
    """Shares acquired by one pulse, from held values BEFORE and AFTER each
    pulse (V, sp - sn, read half a reference cycle from it) and its OFFSETS
    (ph0's crossing minus the sampling instant, s) at ring frequency F: a
    least-squares fit of
      after = before + alpha (u - before),  u = T + k T^2,
      T = c sin(2 pi f x) + d,
    alpha = alpha_up where u > before, alpha_dn where u < before; k is the
    capture's even-order part (1/V), c and d the ring's sampled amplitude
    and offset in this run.  The steps (|u - before| >= ACQ_MIN_STEP) must
    hold at least two pulses of each direction.  Returns {"up", "dn",
    "even", "c", "d", "resid" (largest residue over its step), "n_up",
    "n_dn"}; raises FitError on input that is missing, of unequal length,
    not finite, or that the law does not fit."""
    try:
        b, a, x = (np.asarray(q, float) for q in (before, after, offsets))
        f = float(f)
    except (TypeError, ValueError) as e:
        raise FitError(f"acquisition fit: input is not numbers ({e})")
    if not (b.ndim == a.ndim == x.ndim == 1) or not (b.size == a.size == x.size) or b.size < 6:
        raise FitError(f"acquisition fit: {b.size}, {a.size} and {x.size} values; at least "
                       f"six pulses, the same number of each, are needed")
    if not all(np.all(np.isfinite(q)) for q in (b, a, x)) or not (math.isfinite(f) and f > 0):
        raise FitError("acquisition fit: a value that is not a finite number")
    s = np.sin(2 * math.pi * f * x)
    # start: every pulse whole, the capture odd (a line in s)
    c, d = np.linalg.lstsq(np.column_stack([s, np.ones_like(s)]), a, rcond=None)[0]
    th = np.array([1.0, 1.0, 0.0, c, d])

    def capture(th):
        t = th[3] * s + th[4]
        return t + th[2] * t * t

    def resid(th):
        u = capture(th)
        return b + np.where(u > b, th[0], th[1]) * (u - b) - a

    for _ in range(100):
        r = resid(th)
        jac = np.empty((b.size, th.size))
        for j in range(th.size):
            dt = np.zeros(th.size)
            dt[j] = 1e-7 * max(1.0, abs(th[j]))
            jac[:, j] = (resid(th + dt) - r) / dt[j]
        step = np.linalg.lstsq(jac, -r, rcond=None)[0]
        th = th + step
        if not np.all(np.isfinite(th)):
            raise FitError("acquisition fit: the fit diverged")
        if np.max(abs(step)) < 1e-12:
            break
    gap = capture(th) - b
    up, dn = gap >= ACQ_MIN_STEP, gap <= -ACQ_MIN_STEP
    if up.sum() < 2 or dn.sum() < 2:
        raise FitError(f"acquisition fit: {up.sum()} steps up and {dn.sum()} down of at least "
                       f"{ACQ_MIN_STEP * 1e3:.0f} mV; two of each are needed")
    r = resid(th)
    big = up | dn
    worst = float(np.max(abs(r[big]) / abs(gap[big])))
    if worst > ACQ_FIT_RESID:
        raise FitError(f"acquisition fit: the law leaves {worst * 100:.1f} % of a step "
                       f"(at most {ACQ_FIT_RESID * 100:.0f} %)")
    if not (0 < th[0] <= 1.5 and 0 < th[1] <= 1.5) or abs(th[2]) > ACQ_EVEN_MAX:
        raise FitError(f"acquisition fit: shares {th[0]:.3f} up, {th[1]:.3f} down (each in "
                       f"(0, 1.5]), even part {th[2]:.3f}/V (at most {ACQ_EVEN_MAX}/V)")
    return {"up": float(th[0]), "dn": float(th[1]), "even": float(th[2]), "c": float(th[3]),
            "d": float(th[4]), "resid": worst, "n_up": int(up.sum()), "n_dn": int(dn.sum())}


def read_acq_table(path):
    """Pulses of an acquisition from a text file, one a line: 'pair offset
    before after' (s, V, V; '#' starts a comment).  Returns (before, after,
    offsets) lists; raises FitError on a missing file, a line that does not
    parse or a file with no pulses."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"acquisition table {path}: no such file")
    before, after, offsets = [], [], []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split("#", 1)[0].split()
        if not tok:
            continue
        try:
            if len(tok) != 4:
                raise ValueError(f"{len(tok)} fields, 4 expected")
            int(tok[0])
            x, b, a = (float(q) for q in tok[1:])
        except ValueError as e:
            raise FitError(f"acquisition table {path}:{n}: cannot parse '{line.strip()}' ({e})")
        offsets.append(x)
        before.append(b)
        after.append(a)
    if not before:
        raise FitError(f"acquisition table {path}: no pulses")
    return before, after, offsets


def acq_pulses(vec, vdd, period):
    """From a placed run's waveforms: for each sampling pulse after the
    first (the start-up's), its instant (pulse falling), ph0's nearest rising
    crossing minus it, and the held sample sp - sn half a reference cycle
    before and after it (the hold bench's mid-cycle reading; the last is
    read at the run's end)."""
    t = vec["time"]
    ph = vec["v(ph0p)"] - vec["v(ph0n)"]
    held = vec["v(sp)"] - vec["v(sn)"]
    up = edges.crossings(t, ph, 0.0)
    fall = edges.crossings(t, vec["v(pulse)"], vdd / 2, rising=False)
    if fall.size < 2:
        raise ngspice.SimError(f"acquisition run: {fall.size} sampling pulses")
    half = 0.5 * ACQ_PERIODS * period
    out = []
    for s in fall[1:]:
        x = edges.nearest(up, s)
        pre, post = s - half, min(s + half, t[-1])
        if post - s < 0.25 * half:
            raise ngspice.SimError("acquisition run: ends too soon after its last pulse")
        out.append((float(s), float(x), float(np.interp(pre, t, held)),
                    float(np.interp(post, t, held))))
    return out


def sampling_fets(netlist):
    """FinFETs of the sampling deck (_placed_run)."""
    return _fets(netlist, {"delay_cell": 4, "swing_bias": 1, "cml2cmos": 4, "pulser": 2,
                           "sampler": 2, "gm": 1, "cgm_bias": 1})


def measure_sampling(header, netlist, folder, band, vc, cm, vdd, period, fets, pairs=ACQ_PAIRS):
    """The sampler's kick and its acquisition (see ACQ_PAIRS), from runs of
    one deck (_placed_run): a free run (one edge in the start-up) gives
    ph0's crossings and the delay from the source's edge to the sampling
    instant; each placed run, from the same start, samples ph0 at its
    pair's offsets; the kick is read from the first (kick_read).  Returns
    (kick_read's dict, acq_fit's dict with "pulses": [(pair, instant,
    offset, before, after)] and "f")."""
    folder = Path(folder)
    if not pairs or pairs[0][0] != 0.0 or ACQ_HOLD_A < 2:
        raise ValueError("measure_sampling: the first pair must start with two instants on "
                         "the crossing (the kick's)")
    step = min(ringtune.step_for(period), ngspice.corner_step(corner_name()))
    t_a = KICK_PLACE + 3 * period
    budget("kick and acquisition, free ring", t_a * 1e9, fets, step * 1e12)
    va = _placed_run(header, netlist, folder, "acq_free", band, vc, cm, vdd, [KICK_E1], t_a,
                     step)
    if not edges.crossings(va["time"], va["v(ref)"], vdd / 2).size:
        raise ngspice.SimError("acq_free: no reference edge")
    lag, per, c0 = free_ring(va, vdd, period, "acq_free")
    rows, kick = [], None
    for j, (xa, xb) in enumerate(pairs):
        xs = [xa] * ACQ_HOLD_A + [xb] * ACQ_HOLD_B + [xa] * ACQ_BACK
        # instants on the free line, each crossing later by the kicks before it
        inst = [c0 + k * ACQ_PERIODS * per + k * KICK_GUESS - x for k, x in enumerate(xs)]
        tstop = inst[-1] + 0.5 * ACQ_PERIODS * per + 10e-12
        budget(f"kick and acquisition, pair {j}", tstop * 1e9, fets, step * 1e12)
        vb = _placed_run(header, netlist, folder, f"acq_{j}", band, vc, cm, vdd,
                         [KICK_E1] + [s - lag for s in inst], tstop, step)
        if j == 0:
            kick = kick_read(vb, vdd, per, lag)
        got = acq_pulses(vb, vdd, per)
        if len(got) != len(xs):
            raise ngspice.SimError(f"acq_{j}: {len(got)} placed pulses of {len(xs)}")
        rows += [(j,) + g for g in got]
    fit = acq_fit([r[3] for r in rows], [r[4] for r in rows], [r[2] for r in rows], 1 / per)
    fit.update(pulses=rows, f=1 / per)
    return kick, fit


def acq_log(a, log=print):
    """Log the acquisition pulses and fit of measure_sampling."""
    for j, s, x, b, v in a["pulses"]:
        log(f"# acquisition pair {j}: instant {s * 1e9:.3f} ns, crossing {x * 1e12:+.2f} ps "
            f"from it, held {b * 1e3:+.1f} -> {v * 1e3:+.1f} mV")
    log(f"# acquisition: share kept {a['up']:.4f} up, {a['dn']:.4f} down, even part "
        f"{a['even']:+.3f} /V, sampled amplitude {a['c'] * 1e3:.1f} mV, offset "
        f"{a['d'] * 1e3:+.2f} mV; {a['n_up']} steps up, {a['n_dn']} down, largest residue "
        f"{a['resid'] * 100:.1f} % of its step")


def acq_params(header, netlist, folder, band, vc, cm, vdd, period, log=print):
    """samp_acq_up, samp_acq_dn and samp_acq_even at BAND and control VC
    (common mode CM), the ring's PERIOD: measure_sampling, logged (its kick
    is not returned)."""
    _, a = measure_sampling(header, netlist, folder, band, vc, cm, vdd, period,
                            sampling_fets(netlist))
    acq_log(a, log)
    return a["up"], a["dn"], a["even"]


def measure_pfd(header, netlist, folder, bands, rc, fets):
    """Dead zone at each of BANDS (see the module docstring).  Returns
    ({band: (pos, neg)} in ps, the least qualified charge in fC, the
    coincident-pulse count)."""
    import pfd_cp
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("c.txt", "f.txt"):
        (folder / stale).unlink(missing_ok=True)
    ic = deadzone.operating_point(header, netlist, folder, "op", bands[0])
    coarse_sk, coarse_bd = [], []
    for b in bands:
        lo, hi = deadzone.expected_range(b, rc)
        for s in range(lo, hi + 1, deadzone.COARSE_PS):
            coarse_sk += [s, -s]
            coarse_bd += [b, b]
    coarse_sk.append(0)
    coarse_bd.append(bands[-1])
    ns = (deadzone.BIAS_PS + (len(deadzone.WARMUP) + len(coarse_sk)) * deadzone.SLOT_PS) / 1e3
    budget("dead zone, coarse", ns, fets, deadzone.STEP_PS)
    _, co1 = deadzone.sweep(header, netlist, folder, coarse_sk, "c", ic, bands=coarse_bd)
    curve = {b: {} for b in bands}
    for i, (s, b) in enumerate(zip(coarse_sk[:-1], coarse_bd[:-1])):
        curve[b][s] = pfd_cp.qc_slot(folder, "c", i)
    fine_sk, fine_bd = [], []
    for b in bands:
        for s0, s1 in deadzone.bracket(curve[b]):
            sgn = 1 if s1 > 0 else -1
            a, z = sorted((abs(s0), abs(s1)))
            fine_sk.append(IDLE)
            fine_bd.append(b)
            for s in range(a + deadzone.FINE_PS, z, deadzone.FINE_PS):
                fine_sk.append(sgn * s)
                fine_bd.append(b)
    fine_sk.append(0)
    fine_bd.append(bands[-1])
    ns = (deadzone.BIAS_PS + (len(deadzone.WARMUP) + len(fine_sk)) * deadzone.SLOT_PS) / 1e3
    budget("dead zone, fine", ns, fets, deadzone.STEP_PS)
    _, co2 = deadzone.sweep(header, netlist, folder, [0 if x is IDLE else x for x in fine_sk],
                            "f", ic, bands=fine_bd)
    fine = {b: {} for b in bands}
    for i, (s, b) in enumerate(zip(fine_sk[:-1], fine_bd[:-1])):
        if s is not IDLE:
            fine[b][s] = pfd_cp.qc_slot(folder, "f", i)
    out, q_least = {}, None
    for b in bands:
        both = dict(curve[b])
        both.update(fine[b])
        out[b] = deadzone.edges([(s, q[0]) for s, q in both.items()])
        # qualified: past the threshold with the side's own sign (a residue
        # of the other sign is the pump's bias recovering from the slot before)
        qs = [abs(q[0]) for s, q in both.items() if math.copysign(1, s) * q[0] > deadzone.Q_THR_FC]
        if not qs:
            raise FitError(f"band {b}: no qualified pulse in the sweeps")
        q_least = min(qs) if q_least is None else min(q_least, min(qs))
        print(f"# dead zone band {b}: skew_ps:q_fc " + " ".join(
            f"{s}:{q[0]:.3f}" for s, q in sorted(both.items())), flush=True)
    return out, q_least, co1 + co2


# =====================================================================
# the fit
# =====================================================================
def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or "corner"


def run(header, netlist, folder, out=None, log=print):
    """Measure and fit at the corner of HEADER; write the parameter file to
    OUT (default FOLDER/romsa_<corner>.params).  Returns (params, info)."""
    import loop
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = Path(out) if out else folder / f"romsa_{corner_name()}.params"
    cp = ngspice.corner_params(header)
    vdd, rs, cs = cp["vdd"], cp.get("res_scale", 1.0), cp.get("cap_scale", 1.0)
    wall0, times, info = time.monotonic(), {}, {}

    def lap(name, t0):
        times[name] = time.monotonic() - t0
        log(f"# time {name}: {times[name]:.0f} s")

    p = {"t_ref": T_REF}
    # ---- filter -------------------------------------------------------
    t0 = time.monotonic()
    budget("lf_dv", 0, _fets(netlist, {"loop_filter": 1}), points=2)
    dvp, dvn = measure_lf_dv(header, netlist, folder, vdd)
    p["lf_dv"] = 0.5 * (dvp - dvn)
    log(f"# lf_dv: +{dvp * 1e3:.2f} / {dvn * 1e3:.2f} mV (vdd/7 = {vdd / 7 * 1e3:.2f} mV)")
    lap("lf", t0)

    # ---- window ---------------------------------------------------------
    t0 = time.monotonic()
    nwin = int(round(2 * ringtune.VC_SWEEP / ringtune.VC_STEP + 1) *
               round(2 * ringtune.VIN_SWEEP / ringtune.VIN_STEP + 1))
    budget("window", 0, _fets(netlist, {"gm": 1, "cgm_bias": 1}), points=nwin)
    win = ringtune.window(header, netlist, folder / "ring", name="gm_window")
    log(f"# window the gm holds: {win.low_v * 1e3:+.1f} to {win.high_v * 1e3:+.1f} mV, "
        f"common mode {win.cm(0.0):.4f} V at Vc = 0")
    lap("window", t0)

    # ---- ring -----------------------------------------------------------
    t0 = time.monotonic()
    vcs = vc_grid(win.low_v, win.high_v, p["lf_dv"])
    ring_fets = _fets(netlist, {"delay_cell": 4, "swing_bias": 1, "cml2cmos": 4, "pulser": 1,
                                "sampler": 1, "gm": 1})
    budget(f"ring tune, bands {list(BASE_BANDS)} x {len(vcs)} controls",
           _tune_ns(BASE_BANDS, len(vcs)), ring_fets, ringtune.MAX_STEP * 1e12)
    # one tune a control, each stepping through the bands from a kick at
    # its first: a point then starts from a running ring at the same
    # control, as the ring bench's tunes do (at ff, -40 C, a start from the
    # state of another control failed its operating point)
    rows = []
    for k, vc in enumerate(vcs):
        rows += ringtune.tune(header, netlist, folder / "ring", bands=BASE_BANDS, vcs=(vc,),
                              name=f"ring_base_v{k}", vcm=win)
    f0, _, _ = ring_tables(rows)
    lock_bands = {n: nearest_band(f0, n * F_REF) for n in LOCK_N}
    extra = sorted(set(lock_bands.values()) - set(BASE_BANDS))
    if extra:
        hint = {vc: 1 / interp(f0, extra[0], vc) for vc in vcs}
        budget(f"ring tune, bands {extra} x {len(vcs)} controls",
               _tune_ns(extra, len(vcs), {b: 1 / interp(f0, b, 0.0) for b in extra}),
               ring_fets, ringtune.MAX_STEP * 1e12)
        for k, vc in enumerate(vcs):
            rows += ringtune.tune(header, netlist, folder / "ring", bands=extra, vcs=(vc,),
                                  name=f"ring_lock_v{k}", vcm=win, period_hint={vc: hint[vc]})
    p["ring_f"], p["ring_amp"], checks = ring_tables(rows)
    measured = sorted({int(r["band"]) for r in rows})
    line = max(checks.values(), key=lambda c: abs(c[0]))
    fill = max((c for c in checks.values() if c[2] is not None), key=lambda c: abs(c[2]))
    log(f"# ring measured at bands {measured}, controls {', '.join(f'{v:+.4f}' for v in vcs)} V")
    log(f"# period against band: one straight line through the measured bands is off by "
        f"{line[0] * 100:+.2f} % in f at worst (band {line[1]}); a measured band "
        f"predicted from its measured neighbours, as the fill does, {fill[2] * 100:+.2f} % "
        f"at worst (band {fill[3]})")
    info.update(measured=measured, vcs=vcs, line_err=line[0], fill_err=fill[2])
    # the bands the loop will use now, from the whole table
    lock_bands = {n: nearest_band(p["ring_f"], n * F_REF) for n in LOCK_N}
    lock_vc = {}
    for n, b in lock_bands.items():
        v = lock_control(p["ring_f"], b, n * F_REF)
        if v is None:
            raise FitError(f"band {b} does not reach {n * F_REF / 1e9:.2f} GHz in the window")
        lock_vc[n] = v
        log(f"# N = {n}: band {b}, lock control {v * 1e3:+.1f} mV, Kvco "
            f"{slope(p['ring_f'], b, v) / 1e9:.3f} GHz/V, amplitude "
            f"{interp(p['ring_amp'], b, v) * 1e3:.1f} mV")
    # trim points: chord against the slope at mid (architecture: within 5 %)
    for n, b in lock_bands.items():
        dv = p["lf_dv"]
        chord = (interp(p["ring_f"], b, dv) - interp(p["ring_f"], b, -dv)) / (2 * dv)
        mid = slope(p["ring_f"], b, 0.0)
        log(f"# N = {n}, band {b}: trim chord {chord / 1e9:.3f} GHz/V against "
            f"{mid / 1e9:.3f} at mid ({(chord / mid - 1) * 100:+.1f} %)")
    info.update(lock_bands=lock_bands, lock_vc=lock_vc)
    lap("ring", t0)

    # ---- slew and divider path at the N = 16 band ----------------------
    t0 = time.monotonic()
    b16, v16 = lock_bands[N_MID], lock_vc[N_MID]
    # loop_fit.sp: ring, swing_bias, four buffers, divider, two pulsers and
    # samplers, the gm and one delay cell (its output resistance)
    div_fets = _fets(netlist, {"ring": 1, "divider": 1, "swing_bias": 1, "cml2cmos": 4,
                               "pulser": 2, "sampler": 2, "gm": 1, "delay_cell": 1})
    budget(f"divider path (loop.fit_ring), band {b16}", loop.FIT_STOP * 1e9, div_fets,
           loop.FIT_STEP * 1e12)
    (folder / "divpath").mkdir(exist_ok=True)
    fr = loop.fit_ring(header, netlist, folder / "divpath", b16, v16, win.cm(v16), vdd)
    _, ratio = loop.shape_for(fr["slew"], fr["amp"], fr["f"])
    p["ring_slew_ratio"] = ratio
    # the model clocks its divider on the tap (ph2 inverted) at 3/4 of a ring
    # cycle after ph0's crossing (model/rnm_divider.sv): div_delay runs from
    # there, so that div_clk lands where the transistor path puts it against
    # ph0 (the tap's own spacing from ph0, measured, folded in)
    p["div_delay"] = fr["offset"] + 0.25 / fr["f"]
    log(f"# band {b16} at {v16 * 1e3:+.1f} mV with the divider: {fr['f'] / 1e9:.5f} GHz "
        f"(table {interp(p['ring_f'], b16, v16) / 1e9:.5f}), amplitude {fr['amp'] * 1e3:.1f} mV "
        f"(table {interp(p['ring_amp'], b16, v16) * 1e3:.1f}), slew {fr['slew'] * 1e-9:.3f} "
        f"mV/ps, ratio {ratio:.4f}; div_clk {fr['offset'] * 1e12:+.2f} ps from ph0's crossing, "
        f"{fr['d_tap'] * 1e12:.2f} ps after its tap's, which comes {fr['tap_spacing'] * 1e12:.2f} "
        f"ps after ph0's (3/4 of the period is {0.75e12 / fr['f']:.2f}); div_delay "
        f"{p['div_delay'] * 1e12:.2f} ps; ph0 level {fr['vcm']:.4f} V")
    info.update(ph0_level=fr["vcm"], f_divpath=fr["f"])
    lap("divpath", t0)

    # ---- kick, the sampling path's delays and the acquisition ---------------
    t0 = time.monotonic()
    k, acq = measure_sampling(header, netlist, folder / "acq", b16, v16, win.cm(v16), vdd,
                              1 / interp(p["ring_f"], b16, v16), sampling_fets(netlist))
    p["samp_kick"] = k["kick"]
    p["samp_delay"] = k["samp_delay"]
    log(f"# kick: {', '.join(f'{x * 1e12:+.3f}' for x in k['kicks'])} ps at the two placed "
        f"instants (ph0's crossing {', '.join(f'{x * 1e12:+.2f}' for x in k['place'])} ps "
        f"from them); fit residue {k['resid'] * 1e12:.3f} ps; ring {1e-9 / k['period']:.5f} "
        f"GHz; amplitude after ten periods {k['amp_late'] * 1e3:.1f} mV (tune "
        f"{interp(p['ring_amp'], b16, v16) * 1e3:.1f})")
    log(f"# reference pin to the sampling instant {k['samp_delay'] * 1e12:.2f} ps "
        f"({', '.join(f'{x * 1e12:.2f}' for x in k['delays'])}); replica pulseb rising "
        f"{k['replica'] * 1e12:+.2f} ps from it")
    acq_log(acq, log)
    p["samp_acq_up"], p["samp_acq_dn"], p["samp_acq_even"] = acq["up"], acq["dn"], acq["even"]
    lap("acquisition", t0)

    # ---- gm and pump ------------------------------------------------------
    t0 = time.monotonic()
    amp16 = interp(p["ring_amp"], b16, v16)
    gfets = _fets(netlist, {"gm": 1, "cgm_bias": 1, "cp": 1})
    budget("gm table", 0, gfets, points=len(CODES) * (int(2 * VID_SPAN / VID_STEP) + 1 + 2))
    gm, off, pump = measure_gm(header, netlist, folder / "gm", vdd, fr["vcm"], win.cm(0.0),
                               amp16)
    gm_rising(gm, pump)
    p["gm"] = gm
    p["gm_offset"] = off[MIDDLE_CODE]
    p["cp_i"] = {c: 0.5 * (u + d) for c, (u, d) in pump.items()}
    ratios = [p["cp_i"][c] / gm[c][1] for c in CODES]
    log("# gm (uS / nA at +-{:.0f} mV): ".format(amp16 * 1e3) + ", ".join(
        f"{c}: {g * 1e6:.3f}/{i * 1e9:.1f}" for c, (g, i) in gm.items()))
    log(f"# gm offset {min(off.values()) * 1e6:+.2f} to {max(off.values()) * 1e6:+.2f} uV "
        f"over the codes; pump up {min(u for u, _ in pump.values()) * 1e6:.3f} to "
        f"{max(u for u, _ in pump.values()) * 1e6:.3f} uA, dn "
        f"{min(d for _, d in pump.values()) * 1e6:.3f} to "
        f"{max(d for _, d in pump.values()) * 1e6:.3f} uA; I_cp / I_sat {min(ratios):.1f} "
        f"to {max(ratios):.1f} (rule 80..110)")
    info.update(icp_isat=(min(ratios), max(ratios)))
    lap("gm", t0)

    # ---- filter: its differential impedance as the loop loads it -----------
    t0 = time.monotonic()
    budget("lf_ac", 0, _fets(netlist, {"loop_filter": 1, "gm": 1, "cgm_bias": 1, "cp": 1}),
           points=len(LF_AC_CODES) * lf_ac_points())
    lf_fits = {c: measure_lf_ac(header, netlist, folder / "lf", fr["vcm"], c)
               for c in LF_AC_CODES}
    lf = lf_fits[MIDDLE_CODE]
    p["lf_r"], p["lf_c1"], p["lf_c2"] = lf["r"], lf["c1"], lf["c2"]
    lf_codes = "; ".join(f"code {c}: R {q['r'] / 1e3:.4f} kOhm, C1 {q['c1'] * 1e12:.4f} pF, "
                         f"C2 {q['c2'] * 1e12:.4f} pF" for c, q in lf_fits.items()
                         if c != MIDDLE_CODE)
    log("# lf: " + lf_note(lf, MIDDLE_CODE).replace("\n", " "))
    log(f"# lf at the trim's ends (not used): {lf_codes}")
    info.update(lf=lf, lf_codes=lf_fits)
    lap("lf_ac", t0)

    # ---- dead zone --------------------------------------------------------
    t0 = time.monotonic()
    pfets = _fets(netlist, {"pfd_dz": 1, "cp": 1, "gm": 1, "cgm_bias": 1}) + 8
    dz_bands = sorted(set(lock_bands.values()))
    dz, q_least, coinc = measure_pfd(header, netlist, folder / "pfd", dz_bands, rs * cs, pfets)
    half = {b: 0.5 * (pos - neg) * 1e-12 for b, (pos, neg) in dz.items()}
    centre = {b: 0.5 * (pos + neg) * 1e-12 for b, (pos, neg) in dz.items()}
    if len(half) < 2:
        raise FitError(f"dead zone measured at one band ({dz_bands}): no line in the code")
    line_d = np.polyfit(list(half), list(half.values()), 1)
    p["pfd_d"] = {b: float(np.polyval(line_d, b)) for b in BANDS}
    worst = max(abs(np.polyval(line_d, b) - d) for b, d in half.items())
    i_cp = p["cp_i"][MIDDLE_CODE]
    p["pfd_min_pulse"] = q_least * 1e-15 / i_cp
    p["pfd_offset"] = float(np.mean(list(centre.values()))) + k["replica"]
    for b, (pos, neg) in dz.items():
        log(f"# dead zone band {b}: {pos:+.2f} / {neg:+.2f} ps (D {half[b] * 1e12:.2f} ps, "
            f"centre {centre[b] * 1e12:+.2f} ps)")
    log(f"# pfd_d = {line_d[1] * 1e12:.3f} + {line_d[0] * 1e12:.4f} x band ps; off the "
        f"measured bands by {worst * 1e12:.3f} ps at worst; least qualified charge "
        f"{q_least:.3f} fC; up and dn together at {coinc} time points")
    info.update(dz=dz, coincident=coinc)
    lap("pfd", t0)

    times["total"] = time.monotonic() - wall0
    info["times"] = times
    corner = corner_name()
    head = [f"romsa model parameters, corner {corner} (model/fit.py, "
            f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())})",
            f"header {header}: vdd {vdd}, res_scale {rs}, cap_scale {cs}, "
            f"wire_scale {cp.get('wire_scale', 1)}",
            f"fit wall time {times['total']:.0f} s on one ngspice thread", ""]
    notes = {
        "t_ref": "reference period (s): the specification's 250 MHz",
        "ring_f": (f"ring frequency (Hz) at band, control Vc (V).  Measured (ringtune, loaded as "
                   f"in the loop, control at the CMFB's common mode) at bands {measured};\n"
                   f"the others are fitted: period linear in the band code between the "
                   f"neighbouring measured bands\n(one straight line through all would be "
                   f"{line[0] * 100:+.2f} % off at band {line[1]}; the fill, checked on a "
                   f"measured band from its neighbours, {fill[2] * 100:+.2f} % at band "
                   f"{fill[3]})"),
        "ring_amp": ("amplitude (V) of ph0p - ph0n, same grid and bands: ph0p's and ph0n's "
                     "peak-to-peak over the tune's period, averaged;\nthe other bands "
                     "linear in the code between measured ones"),
        "ring_slew_ratio": (f"slew at ph0's crossing over the sine's, band {b16} at "
                            f"{v16 * 1e3:+.1f} mV with the divider and sampler "
                            f"(benches/loop.py fit_ring)"),
        "samp_delay": ("reference pin (vdd/2, rising) to the main pulser's pulse falling, "
                       "mean of the two instants on the crossing in the first acquisition run"),
        "samp_kick": (f"measured: the step in ph0's crossing times at a sampling instant "
                      f"placed on the crossing (second of two 4 ns apart;\nthe first gave "
                      f"{k['kicks'][0] * 1e12:+.3f} ps), band {b16} at {v16 * 1e3:+.1f} mV, "
                      f"control held by sources"),
        "samp_acq_up": ("share of a step up the held sample keeps half a reference cycle after "
                        "its pulse (model/fit.py measure_sampling,\nacq/: held values stepped "
                        "between ph0 offsets of 0 and +-25 ps; acq_fit)"),
        "samp_acq_dn": "the same for a step down",
        "samp_acq_even": "the captured value's even part, w = u + e u^2 (1/V), same runs",
        "gm": (f"trim code, Gm (S) at zero output, isat (A) at +-{amp16 * 1e3:.1f} mV "
               f"(the ring's amplitude at N = 16's lock);\nDC sweep of the gm biased by "
               f"cgm_bias, outputs held at the CMFB's common mode, input common mode "
               f"{fr['vcm']:.4f} V"),
        "gm_offset": f"input (V) for zero output at code {MIDDLE_CODE} (no mismatch)",
        "lf_r": lf_note(lf, MIDDLE_CODE),
        "lf_c1": f"the same fit (the header's cap_scale {cs} is in the run, not applied here)",
        "lf_c2": (f"the same fit: C2 with the gm's, switches' and pump's capacitance on vcp/vcn;"
                  f"\nat the trim's ends, not used: {lf_codes}"),
        "lf_dv": (f"measured: hold = 1, vsel 01 gives {dvp * 1e3:+.2f} mV, vsel 10 "
                  f"{dvn * 1e3:+.2f} mV (the ladder's vdd/7 = {vdd / 7 * 1e3:.2f} mV)"),
        "pfd_d": (f"dead zone half-width (s): measured at bands {dz_bands} ("
                  + ", ".join(f"{b}: {half[b] * 1e12:.2f} ps" for b in dz_bands) +
                  "),\nthe others on the least-squares line in the band code "
                  f"(off the measured by {worst * 1e12:.2f} ps at worst)"),
        "pfd_offset": ("dead zone's centre (div - ref at pfd_dz, mean over the bands) plus "
                       "the replica pulseb's lag on the sampling instant"),
        "pfd_min_pulse": (f"least qualified charge on the 2 ps grid, {q_least:.3f} fC, "
                          f"over the pump current at code {MIDDLE_CODE}"),
        "cp_i": "pump current (A), mean of up and dn, on the gm's bias line at each trim code",
        "div_delay": (f"the divider's tap crossing (ph2 inverted, 3/4 of a ring cycle after "
                      f"ph0's) to div_clk rising: div_clk less ph0's nearest\nrising crossing "
                      f"({fr['offset'] * 1e12:+.2f} ps) plus a quarter period, band {b16} at "
                      f"N = 16 (loop.fit_ring; the tap's own delay {fr['d_tap'] * 1e12:.2f} ps)"),
    }
    write_params(out, p, head, notes)
    log(f"# parameter file {out}")
    log(f"# fit times (s): " + ", ".join(f"{k_} {v:.0f}" for k_, v in times.items()))
    return p, info


def main(argv):
    header, netlist, folder = ngspice.env()
    out = Path(argv[1]) if len(argv) > 1 else None
    run(header, netlist, folder, out)
    return 0


if __name__ == "__main__":
    ngspice.bench_main(lambda: main(sys.argv))
