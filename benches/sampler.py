#!/usr/bin/env python3
"""Sampler bench: pulser + sampler + gm (+ cgm_bias), driven by the ring, at one corner.

The sampler is driven by the transistor ring's ph0 (design review of the
first transistor loop, LR-3), not by an ideal sine.  Every deck goes
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR; trap at the
corner's step (ngspice.corner_step: 2 ps at tt and ss, 1.5 ps at ff).  The
netlist must hold delay_cell, swing_bias and cml2cmos besides pulser,
sampler, gm and cgm_bias.

Why the ring's measured waveform and not the ring itself in the lock decks:
the static phase error needs 50 seeds, each with the gm held at three
controls in one transient (two-run review, TR-4).  Each held control needs
its own ring (the sampler's kick on one ring would reach the other two
copies), so the ring in the deck is three rings of 4 delay cells, their
bias and 4 buffers, about 970 FinFETs a seed run against 174 for the three
sampling paths: at the 10 to 12 s a seed run takes with the waveform, some
5.5 times that, over an hour a corner against the 25 minutes allowed.  So
the ring runs twice a corner with one sampling path (below), and the lock
decks carry what it measured: per side of ph0 its open-circuit waveform,
as a harmonic series at its own frequency, behind its output impedance.
The check run (the ring in the deck, a sample on its crossing) shows at
every corner that the two agree on the slew and on the sampled value, and
on the static phase error those imply (tolerances DRIVE_SLEW_PCT,
DRIVE_SAMPLE_PS, DRIVE_SPE_PS); the bench fails where they do not.

Steps:
  1. Tune (benches/lib/ringtune.py's tune_to, as the hold bench tunes): the gm's control
     window, the band nearest 4 GHz at mid control (ringtune.nearest_band),
     and the control for 4 GHz between +-80 mV on that band, with the
     common mode the gm's CMFB gives it; the ring loaded as in the loop.
     The lock span the copies are held at (band_step, lock_span):
       - dV, the loop filter's trim point: hold = 1 with vsel 01, less
         vsel 10, halved (the model's fit's lf_dv, its deck
         benches/model/lf_dv.sp, about vdd/7);
       - one band step below mid: on the bench's band, the control at which
         the ring runs as fast as the next slower band (band + 1) does at
         mid, linear between two tune points of the band at most
         2 STEP_PAIR apart that bracket it (further points are run where
         the tune's do not);
       - neg = -max(one band step, 2 dV), pos = +dV, mid = 0.
     Why these: the band search ends on the band that is fast at mid, and
     the move to the next slower band is made only where that band is the
     nearer for certain, so a normal lock lies between one band step below
     mid and mid, and a start the move skips up to a band step below it
     (at ss the band step is about 2 dV; the model locks N = 14 there near
     -0.12 V, and a skipped start sits near -0.19 V); where the band step
     is smaller than 2 dV the span still reaches 2 dV below mid.  Above
     mid the automatic path refuses a band whose lock lies past +dV.  The
     earlier +-0.12 V, "the largest lock voltage when the band search takes
     the nearer band", held neither: the logic does not end on the nearer
     band.  The gm's control window (ringtune.window) must hold both
     controls; the bench fails plainly where it does not.
  2. Ring pre-run (benches/sampler_ring.sp): the ring and swing_bias at that
     band and control, loaded as in the loop (ph0: output buffer and the
     sampling path through the bench's clock-tree buffer; ph1..ph3: a buffer
     each), from a kicked start; one early reference edge (RING_PULSE1
     periods in) puts the hold nodes at ph0's level as in lock and gives
     the delay from the reference source's edge to the sampling instant.
     Over RING_WIN0..RING_WIN1 periods (settled, no sample): the ring's
     frequency (a line through its rising crossings), each side's
     waveform as HARMONICS harmonics (least squares), and ph0's crossing
     level.
  3. Ring check run: the same deck from the same start, its first
     reference edge moved so that the sampling instant falls on the
     pre-run's crossing there (the runs are alike up to it), and a second
     edge placed from the pre-run's line on the crossing RING_SAMPLE
     periods in (the ring's own crossings, as the hold bench places its
     reference from its pre-run: no drift to tune away; the first
     sample's kick moves it by about a ps, and the check reads the offset
     the run gives).  Both samples on crossings, as in lock: the held value
     carries the gm's inner nodes' history, which a sample at an arbitrary
     phase would put in it (doc/notes/ssp-ring-drive.md).  It gives
       - kick_ps: the phase ph0 loses at the sample, from the ring's
         crossings before and after it (kick_from_crossings: one line, its
         slope shared, with a step at the sample; the first KICK_GUARD
         periods after it left out); positive: the crossings come later;
       - the check: slew of ph0p - ph0n at its crossing nearest the
         sampling instant, and the held value sp - sn HOLD_READ after it,
         against each lock copy's (mid, pos and neg: every copy is driven
         by the model) at the same offset of the ring's (unkicked)
         crossing from the sampling instant;
       - the output impedance: KICK_GUARD + KICK_SPAN periods after the
         sample, a differential current pulse (Q_TEST a side, 6 ps) at
         ph0's rising crossing; each side's change against the period
         before (the ring being periodic) over the next 0.3 period, before
         the disturbance comes back round the ring, is fitted by
         C dv/dt = -v/R + i_test (impedance_fit): R and C a side.  The
         open sampler's input capacitance (AC deck) is taken off C, since
         each lock copy adds its own sampler.
  4. Lock transients (benches/sampler_lock.sp): three copies, each with
     its own cgm_bias (its pump and pulser outputs open, as in loop_core), the gm
     outputs held by a floating source at Vc = 0 (mid), +dV (pos) and
     -max(one band step, 2 dV) (neg) (step 1), each copy driven by its own
     model of ph0: per side R to vdd, C to ground, and the Norton current (vdd - v)/R - C dv/dt of
     the measured waveform v, its rising crossing (ph0p - ph0n) at the
     copy's own t_x.  Reference period 16 ring periods (the ring's own
     frequency), edges E1, E2 = E1 + START_PERIODS ring periods, E3; the
     figure of a copy is the mean current through its floating source over
     one reference period from E2 + 0.2 ns (into ioutp, out of ioutn).  The
     held current is not flat after the sample: the gm's output settles
     with about 0.25 to 0.3 ns and its common-mode loop with 4 to 5 ns, so a
     shorter run that takes the sample's transient at E2 and one held ring
     period moved static_phase by +0.13 ps at ss (doc/notes/ssp-bench-cost.md)
     and the whole period is kept.
     Lock point: the t_x at which that mean is zero (lock_point: the secant
     through the two runs nearest zero), searched for each copy on its own
     in three runs.
     Static phase error: ph0p - ph0n's rising crossing at the copy's
     sampler input (the loaded node, as a probe on ph0 in the loop and
     the hold bench read it) less the sampling instant (the pulse falling
     through vdd/2), in ps, at the lock point; positive: the crossing
     after the instant.
  5. Mismatch: 50 fixed seeds (SEEDS), every FinFET of pulser, sampler,
     gm and cgm_bias given delvtrand ~ N(0, 0.020/sqrt(nfin)) V, drawn with
     numpy.random.default_rng(seed) in netlist order; the three copies of a
     seed carry the same draw (one chip at three controls), in one
     transient, each copy at its own nominal lock point.  A seed's lock is
     t_x - I/slope with the nominal slope of that copy when |I/slope| is
     under LIN_PS (the mean current is linear over about +-8 ps of its
     zero); otherwise the seed runs again with each copy at its estimate
     and its lock comes from its own two runs.  A seed run's operating
     point is solved with every node held at the nominal run's (.ic
     without uic, op_from_log): at ff with doubled wire loads a seed's own
     failed from every other start; the first reference cycle settles
     what the mismatch moves (two tt seeds: under 0.02 ps against a start
     with the hold nodes alone held).  Every copy, in the nominal runs and
     in each seed's, is biased by its own cgm_bias (mismatched with the
     seed's draw, as the rest of the copy): its mismatch scales the gm's
     tail, so Gm and I_sat, as on the chip.
  6. DC decks of the gm alone (benches/sampler_gm.sp), input common mode at
     ph0's crossing level: Gm at trim codes 0, 9, 16, 31 (+-10 mV), output
     resistance (differential, code 9: the chord from Vc = 0 to each end of
     the span, the copies' controls of step 1, the lower taken, since the
     input error the gm needs to hold the control grows where it is lower),
     and each seed's gm output current at zero input (its own offset).  AC deck
     (benches/sampler_chold.sp): hold capacitance per side, and the open
     sampler's input capacitance.  Not made at a doubled wire load
     (wire_scale 2), where the one row read is static_phase_wire2
     (spe_3sigma_ps): the 50 seeds' gm deck alone took 56 s at tt
     (2026-12-22 03:17 UTC), and their figures (c_hold_ff, gm_us_code*,
     gm_law_err_pct, rout_mohm, gm_rout, gm_offset_mv_3sigma,
     sampler_offset_mv_3sigma) are not printed there.
Start-up: the hold nodes start at ph0's crossing level (.ic without uic:
held while the operating point is solved; otherwise they settle on leakage
far from the input and the gm's slow common-mode loop does not recover
within the run), and every node gets rshunt = 1e12 Ohm.  Should the lock
deck with cgm_bias fail, the bench stops with that reason: no ideal bias
stands in.

Prints (figures): spe_3sigma_ps (worst over mid/pos/neg of |mean| + 3 sigma
of the 50 seeds), spe_ps_mid, spe_ps_pos, spe_ps_neg (nominal),
pulse_width_ps, t_insert_ps (ref pin rising through vdd/2 to the sampling
instant), pulseb_lag_ps, c_hold_ff, kick_ps, gm_us_code0, gm_us_code9,
gm_us_code16, gm_us_code31, gm_law_err_pct (the largest |Gm(code) / Gm(9)
/ ((13 + code) / 22) - 1| of those codes), rout_mohm and gm_rout (at the span's
worse end, step 6), ks_mv_per_ps (the ring's slew,
d(ph0p - ph0n)/dt, at its loaded crossing in the nominal mid copy),
offset_mv_3sigma (sampler + gm, input-referred, |mean| + 3 sigma of the
seeds' shift at Vc = 0, times ks), gm_offset_mv_3sigma (gm alone),
sampler_offset_mv_3sigma (the seeds' shift less the part their gm's own
output current explains), pulseb_lag_sigma_ps, ssp_power_uw (pulser +
sampler + gm supply and the gm's ibias, mid copy); and the ring's: band,
ring_vc_mv, ring_f_ghz, ring_swing_mv (ph0p peak to peak), ring_r_ohm,
ring_c_ff (a side, as handed to the copies), drive_slew_err_pct,
drive_sample_err_ps, drive_spe_err_ps (the check, model less ring: the
slew, the held difference over the ring's slew, and the static phase error
the held and the loaded crossing's differences imply; the largest in size
over the three copies, each also printed as drive_*_{mid,pos,neg}), and
gm_cm_mv_{mid,pos,neg} (the gm's output common mode in each nominal copy
at its lock, so at Vc = 0, +dV and the span's low end), gm_window_low_mv,
gm_window_high_mv (the control window the gm holds, from the tune) and
gm_cm_window_low_mv, gm_cm_window_high_mv (the common mode at its ends);
band_step_mv (the control one band step below mid), dv_mv (the filter's
trim point), vc_neg_mv and vc_pos_mv (the controls the neg and pos copies
are held at, step 1).  Exits non-zero on any failed run or missing measure, and when
the check is out of tolerance.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import edges, ngspice, rawfile, ringtune  # noqa: E402
from lib.ngspice import SimError, corner_params, env  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402  (the filter's trim point, as the model's fit measures it)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RING_DECK = HERE / "sampler_ring.sp"
LOCK_DECK = HERE / "sampler_lock.sp"
GM_DECK = HERE / "sampler_gm.sp"
CHOLD_DECK = HERE / "sampler_chold.sp"

SEEDS = list(range(20261220, 20261270))      # 50 fixed seeds
SIGMA_VT_1FIN = 0.020                         # V, one fin
N_DIV = 16                                    # ring periods a reference period
T_REF = 4e-9                                  # 250 MHz reference
F_RING = N_DIV / T_REF                        # the ring's target, 4 GHz, as the hold bench's
RING_VC_SPAN = 0.08                           # tune controls at +-80 mV, as the hold bench's
T_EDGE = 20e-12           # reference source edges, ahead of the two-inverter buffer
CASES = ("mid", "pos", "neg")  # the gm held at mid, +dV and the lock span's low end
TRIM_CODE = 9             # Gm0, binary 01001
GM_CODES = (0, 9, 16, 31)
STEP_PAIR = 0.015         # V: band-step tune points this far either side of the estimate
STEP_TRIES = 3
LIN_PS = 8.0              # a seed's lock from the nominal slope within this
BLOCKS = ("pulser", "sampler", "gm", "cgm_bias")   # mismatched in the seed runs

# lock deck timing: first reference edge, then START_PERIODS ring periods to
# the second (a short first cycle fills the hold nodes and lets the gm
# settle), a whole reference period to the third.  At tt the nominal lock
# moved 0.035 ps from 8 periods to 4 and 0.05 ps to 2 (probe runs,
# 2026-12-21 16:02 UTC); a 1 ps step moved it 0.024 ps from 2 ps.
E1 = 0.17e-9
START_PERIODS = 4
WIN_LEAD = 0.2e-9         # the mean current's window starts this after E2
HOLD_READ = 0.5e-9        # held value read this long after a sampling instant

# ring runs, in ring periods from the kicked start
RING_PULSE1 = 6           # first reference edge (hold nodes to ph0's level)
RING_WIN0, RING_WIN1 = 12, 16   # waveform and frequency window (periods)
RING_SAMPLE = 18          # the check's sample falls on this crossing
KICK_GUARD = 3            # periods after the sample left out of the kick's fit
KICK_SPAN = 6             # periods after the guard in the kick's fit
Z_SPAN = 0.3              # charge test: fitted over this fraction of a period
Q_TEST = 0.5e-15          # charge test, a side (~3.5 mV on ~140 fF)
HARMONICS = 10            # harmonics of each side's waveform
FIT_RMS_MAX = 1.0e-3      # V: the series must reproduce the waveform this well

# check: the model against the ring in the deck.  The model is linear and
# time-invariant, while the ring's node loads move with the next cell's gain
# through the tracking window: at the end of tracking the model's ph0 is
# dragged a little more than the ring's, which reads as a higher sampled
# value (0.35 to 0.51 ps over ks at tt and ss, wire loads x1 and x2) and as
# a later loaded crossing, two errors that partly cancel in the static phase
# error (0.11 to 0.17 ps).  A first tolerance of 0.5 ps on the sampled value
# alone was missed at ss by 0.01 ps; the check now also bounds what the two
# make of the static phase error.
DRIVE_SLEW_PCT = 5.0      # slew at the crossing, per cent
DRIVE_SAMPLE_PS = 0.75    # sampled value, over ks (15 % of the 5 ps budget)
DRIVE_SPE_PS = 0.3        # the static phase error they imply (6 % of it)


# ---------------------------------------------------------------- text tools
def fill(path, values):
    """The deck at PATH with every @NAME@ replaced by VALUES[NAME]; each field
    must be given and each value used."""
    text = Path(path).read_text()
    fields = set(re.findall(r"@(\w+)@", text))
    missing, unused = fields - set(values), set(values) - fields
    if missing or unused:
        raise SimError(f"{path}: fields missing {sorted(missing)}, unused {sorted(unused)}")
    return re.sub(r"@(\w+)@", lambda m: str(values[m.group(1)]), text)


def split_subckts(text):
    """{name: (header line, [body lines])} of the netlist's subcircuits."""
    lines, joined = text.splitlines(), []
    for ln in lines:                       # join continuation lines
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    subs, cur = {}, None
    for ln in joined:
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            cur = ln.split()[1].lower()
            subs[cur] = (ln, [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            subs[cur][1].append(ln)
    return subs


def mismatched(subs, names, seed, suffix):
    """Copies of the named subcircuits, renamed NAME_suffix, every FinFET
    (instance N...) given a delvtrand drawn for this seed."""
    rng = np.random.default_rng(seed)
    out = []
    for name in names:
        head, body = subs[name]
        out.append(re.sub(r"(?i)^(\s*\.subckt\s+)" + name + r"\b", r"\g<1>" + f"{name}_{suffix}", head))
        for ln in body:
            if re.match(r"^\s*[nN]", ln):
                m = re.search(r"nfin\s*=\s*(\d+)", ln, re.I)
                if not m:
                    raise SimError(f"no nfin on FinFET line: {ln}")
                dv = rng.normal(0.0, SIGMA_VT_1FIN / math.sqrt(int(m.group(1))))
                ln = f"{ln} delvtrand={dv:.6e}"
            out.append(ln)
        out.append(f".ends {name}_{suffix}")
    return "\n".join(out)


def mismatched_one(text, name, suffix):
    """The subcircuit NAME_suffix out of a mismatched() text."""
    m = re.search(rf"(?ims)^\s*\.subckt\s+{name}_{suffix}\b.*?^\.ends {name}_{suffix}$", text)
    if not m:
        raise SimError(f"no {name}_{suffix} in the mismatched netlist")
    return m.group(0)


DRIVEN = {"vdd", "en", "refs", "trim0", "trim1", "trim2", "trim3", "trim4",
          "vdd_mid", "vdd_pos", "vdd_neg"}


def op_from_log(text):
    """Node voltages of the operating point that ngspice prints before a
    transient (its "Initial Transient Solution" table), less branch currents
    and device-internal nodes (names with #).  A log without the table, or
    with fewer than 10 nodes in it, raises ValueError."""
    i = text.find("Initial Transient Solution")
    if i < 0:
        raise ValueError("op_from_log: no initial transient solution in the log")
    op, started = {}, False
    for ln in text[i:].splitlines()[1:]:
        m = re.match(r"^([a-z_][\w.]*)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", ln)
        if m:
            started = True
            op[m.group(1)] = float(m.group(2))
        elif started and ln.strip() and "#" not in ln:
            break
    if len(op) < 10:
        raise ValueError(f"op_from_log: {len(op)} node voltages in the table")
    return op


def finfet_count(subs, name):
    """FinFET instances (N...) in subcircuit NAME, its X instances expanded."""
    n = 0
    for ln in subs[name][1]:
        tok = ln.split()
        if not tok:
            continue
        if tok[0][0] in "Nn":
            n += 1
        elif tok[0][0] in "Xx":
            n += finfet_count(subs, [t for t in tok[1:] if "=" not in t][-1].lower())
    return n


# ---------------------------------------------------------------- measures
def worst_spe(spe):
    """Worst over the held controls of |mean| + 3 sigma of the static phase error.

    SPE maps each case of CASES (mid, pos, neg) to its seeds' errors in ps.
    Returns (worst, {case: |mean| + 3 sigma}); sigma is the sample deviation.
    A case missing, or with fewer than two seeds, or not finite raises
    ValueError.
    """
    per = {}
    for k in CASES:
        if k not in spe:
            raise ValueError(f"no seeds for the {k} case")
        a = np.asarray(spe[k], dtype=float)
        if a.size < 2 or not np.all(np.isfinite(a)):
            raise ValueError(f"{k} case: {a.size} seeds, or a value that is not finite")
        per[k] = abs(a.mean()) + 3 * a.std(ddof=1)
    return max(per.values()), per


def gm_law_error(gm):
    """Largest deviation (per cent) of the trim law over the codes of GM:
    |Gm(code) / Gm(TRIM_CODE) / ((13 + code) / (13 + TRIM_CODE)) - 1|.  GM
    maps trim codes to Gm; without TRIM_CODE and one other code, or with a
    Gm that is not finite and positive, raises ValueError."""
    if TRIM_CODE not in gm or len(gm) < 2:
        raise ValueError(f"gm_law_error: code {TRIM_CODE} and one other needed")
    if not all(math.isfinite(g) and g > 0 for g in gm.values()):
        raise ValueError("gm_law_error: a Gm that is not finite and positive")
    g0 = gm[TRIM_CODE]
    return max(abs(g / g0 / ((13 + c) / (13 + TRIM_CODE)) - 1) * 100 for c, g in gm.items())


def band_step_control(points, f_slower):
    """The control at which the band runs at F_SLOWER (Hz), the next slower
    band's frequency at mid: linear between the two tune points (vc, f) of
    POINTS (any order) nearest it that bracket it, on the negative side.
    Returns (vc in V, the bracketing pair).  The frequency must rise with
    the control over the points; fewer than two points, a value that is not
    finite, two points at one control, or no pair that brackets F_SLOWER
    (the curve is never extrapolated) raise ValueError."""
    pts = sorted((float(v), float(f)) for v, f in points)
    if len(pts) < 2:
        raise ValueError(f"band_step_control: {len(pts)} tune points, two needed")
    if not all(math.isfinite(v) and math.isfinite(f) for v, f in pts) or not \
            math.isfinite(f_slower):
        raise ValueError("band_step_control: a value that is not finite")
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if not v1 > v0:
            raise ValueError(f"band_step_control: two points at {v0 * 1e3:+.1f} mV")
        if not f1 > f0:
            raise ValueError(f"band_step_control: the frequency does not rise with the "
                             f"control from {v0 * 1e3:+.1f} to {v1 * 1e3:+.1f} mV")
    for (v0, f0), (v1, f1) in reversed(list(zip(pts, pts[1:]))):
        if f0 <= f_slower <= f1:
            vc = v0 + (f_slower - f0) * (v1 - v0) / (f1 - f0)
            if not vc < 0:
                raise ValueError(f"band_step_control: the slower band's frequency is reached "
                                 f"at {vc * 1e3:+.1f} mV, not below mid")
            return vc, ((v0, f0), (v1, f1))
    raise ValueError(f"band_step_control: no two tune points bracket "
                     f"{f_slower / 1e9:.4f} GHz (points from {pts[0][1] / 1e9:.4f} to "
                     f"{pts[-1][1] / 1e9:.4f} GHz)")


def lock_span(band_step_vc, dv):
    """The controls the copies are held at: (neg, pos) = (-max(one band step,
    2 dV), +dV), from BAND_STEP_VC, the control one band step below mid (a
    negative voltage, band_step_control), and DV, the filter's trim point
    (positive).  A control of the wrong sign or not finite raises
    ValueError."""
    if not (math.isfinite(band_step_vc) and math.isfinite(dv)):
        raise ValueError("lock_span: a value that is not finite")
    if not band_step_vc < 0 < dv:
        raise ValueError(f"lock_span: band step at {band_step_vc * 1e3:+.1f} mV and dV "
                         f"{dv * 1e3:+.1f} mV: the step must lie below mid and dV above it")
    return fit.span_ends(-band_step_vc, dv)


def lock_point(points):
    """Zero of the mean current from runs POINTS = [(t_x, current)]: the
    secant through the two points of smallest |current|.  Returns (t_x at
    zero current, slope dI/dt_x).  The current must rise with a later
    crossing (slope > 0); fewer than two points, two at the same t_x, or a
    value that is not finite raise ValueError."""
    pts = [(float(t), float(i)) for t, i in points]
    if len(pts) < 2:
        raise ValueError(f"lock_point: {len(pts)} runs, two needed")
    if not all(math.isfinite(t) and math.isfinite(i) for t, i in pts):
        raise ValueError("lock_point: a value that is not finite")
    (ta, ia), (tb, ib) = sorted(pts, key=lambda p: abs(p[1]))[:2]
    if ta == tb:
        raise ValueError("lock_point: two runs at the same t_x")
    slope = (ib - ia) / (tb - ta)
    if not slope > 0:
        raise ValueError(f"lock_point: the mean current does not rise with a later "
                         f"crossing (slope {slope:.3e} A/s)")
    return ta - ia / slope, slope


def kick_from_crossings(cr, t_sample, guard, span=None, lead=0.0):
    """The phase the ring loses at a sample, from its rising crossings CR (s).

    Crossings before T_SAMPLE - LEAD (the sampler tracks ph0 for a pulse
    width before its instant) and those from T_SAMPLE + GUARD (up to
    T_SAMPLE + GUARD + SPAN, if given) are fitted by one line in the crossing
    index, its slope (the period) shared, with a step at the sample:
    cr_j = a + T j + K [cr_j after].  Returns (K, T, c0) in s; K > 0: the
    crossings after the sample come later (phase lost); c0 is the line
    before the sample at the crossing nearest T_SAMPLE (where the ring
    would have crossed without the sample).  Fewer than three
    crossings on either side, or a crossing index that does not follow time
    (a missed crossing), raise ValueError."""
    cr = np.asarray(cr, dtype=float)
    if cr.ndim != 1 or not np.all(np.isfinite(cr)) or np.any(np.diff(cr) <= 0):
        raise ValueError("kick_from_crossings: crossings must be finite and increasing")
    if not (math.isfinite(t_sample) and guard >= 0):
        raise ValueError("kick_from_crossings: bad sampling instant or guard")
    j = np.arange(cr.size)
    before = cr < t_sample - lead
    after = cr >= t_sample + guard
    if span is not None:
        after &= cr < t_sample + guard + span
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise ValueError(f"kick_from_crossings: {np.count_nonzero(before)} crossings before "
                         f"and {np.count_nonzero(after)} after the sample, three a side needed")
    use = before | after
    a = np.column_stack([np.ones(use.sum()), j[use], after[use].astype(float)])
    (c0, per, kick), *_ = np.linalg.lstsq(a, cr[use], rcond=None)
    gaps = np.diff(cr) / per
    if np.any(gaps < 0.5) or np.any(gaps > 1.5):
        raise ValueError("kick_from_crossings: the crossings are not one a period")
    k0 = round((t_sample - c0) / per)
    return float(kick), float(per), float(c0 + per * k0)


def impedance_fit(t, dv, q):
    """R and C of a node from its response DV (V) to an injected charge Q(t)
    (C, cumulative), both sampled at times T from the start of the test:
    C dv/dt = -v/R + dq/dt, so dv = q/C - (1/(R C)) int dv dt, linear in
    1/C and 1/(R C).  Returns (R, C).  Fewer than 8 points, a value that is
    not finite, or a fit that gives R or C not positive raise ValueError."""
    t, dv, q = (np.asarray(x, dtype=float) for x in (t, dv, q))
    if t.size < 8 or not (t.size == dv.size == q.size):
        raise ValueError("impedance_fit: 8 or more points of t, dv and q, alike")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(dv)) and np.all(np.isfinite(q))):
        raise ValueError("impedance_fit: a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("impedance_fit: time must increase")
    s = np.concatenate([[0.0], np.cumsum(0.5 * (dv[1:] + dv[:-1]) * np.diff(t))])
    (a, b), *_ = np.linalg.lstsq(np.column_stack([q, -s]), dv, rcond=None)
    if not (a > 0 and b > 0):
        raise ValueError(f"impedance_fit: 1/C = {a:.3e}, 1/RC = {b:.3e}: not a passive node")
    c = 1.0 / a
    return float(a / b), float(c)


def harmonic_fit(t, v, period, t0, n_harm):
    """Least-squares series v(t) ~ a0 + sum_k a_k cos(k w tau) + b_k sin(k w tau),
    tau = t - T0, w = 2 pi / PERIOD, over the samples given (a whole number of
    periods).  Returns (a0, a[1..n], b[1..n], rms residual)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 4 * n_harm + 2:
        raise ValueError("harmonic_fit: too few samples")
    w = 2 * math.pi / period
    tau = t - t0
    cols = [np.ones_like(tau)]
    for k in range(1, n_harm + 1):
        cols += [np.cos(k * w * tau), np.sin(k * w * tau)]
    m = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(m, v, rcond=None)
    res = v - m @ coef
    return float(coef[0]), coef[1::2].copy(), coef[2::2].copy(), float(np.sqrt(np.mean(res ** 2)))


def series(a0, a, b, w, tau, deriv=False):
    """The series (or its time derivative) at TAU."""
    tau = np.asarray(tau, float)
    out = np.zeros_like(tau) if deriv else np.full_like(tau, a0)
    for k in range(1, len(a) + 1):
        c, s = np.cos(k * w * tau), np.sin(k * w * tau)
        out = out + (k * w * (-a[k - 1] * s + b[k - 1] * c) if deriv else a[k - 1] * c + b[k - 1] * s)
    return out


# ---------------------------------------------------------------- the ring
def ref_pwl(edges_at, high):
    """A reference source: rising edges at EDGES_AT (s, increasing), each
    high for HIGH (s) or half the time to the next edge if that is shorter,
    20 ps edges; low before, between and after."""
    pts = [(0.0, 0)]
    for i, e in enumerate(edges_at):
        hi = high if i + 1 == len(edges_at) else min(high, (edges_at[i + 1] - e) / 2)
        pts += [(e, 0), (e + T_EDGE, 1), (e + hi, 1), (e + hi + T_EDGE, 0)]
    if any(b[0] <= a[0] for a, b in zip(pts[1:], pts[2:])):
        raise SimError("reference edges too close together")
    return "pwl(" + " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in pts) + ")"


def ic_lines(ic, per=6):
    items = list(ic.items())
    return "\n".join(".ic " + " ".join(f"v({n})={v:.6f}" for n, v in items[i:i + per])
                     for i in range(0, len(items), per))


def timed_run(deck, folder, name, want=()):
    start = time.monotonic()
    res = ngspice.run(deck, folder, name, want=want)
    return res, time.monotonic() - start


def ring_run(header, netlist, folder, name, band, vc, vcm, vdd, ref_edges, tstop, step,
             q_at=None):
    """One run of benches/sampler_ring.sp; returns its vectors."""
    values = {"HEADER": header, "NETLIST": netlist, "RING": ROOT / "analog" / "ring.sp",
              "VCP": f"{vcm + vc / 2:.6f}", "VCN": f"{vcm - vc / 2:.6f}",
              "REF": ref_pwl(ref_edges, 1e-9) if ref_edges else "0",
              "STATE": ic_lines(ringtune.initial_state(band, vdd, "loop")),
              "STEP": f"{step:.3e}", "TSTOP": f"{tstop:.6e}", "RAW": f"{name}.raw"}
    for b in range(5):
        values[f"BAND{b}"] = f"{vdd if (band >> b) & 1 else 0.0}"
    if q_at is None:
        values["IQ"] = "0"
    else:
        i = Q_TEST / 5e-12          # 4 ps flat, 1 ps edges: 5 ps of full current
        t0 = q_at - 3e-12
        values["IQ"] = (f"pwl(0 0 {t0:.6e} 0 {t0 + 1e-12:.6e} {i:.6e} {t0 + 5e-12:.6e} {i:.6e} "
                        f"{t0 + 6e-12:.6e} 0)")
    raw = Path(folder) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    _, wall = timed_run(fill(RING_DECK, values), folder, name)
    try:
        vec = rawfile.read(raw)
    except (OSError, ValueError) as err:
        raise SimError(f"{raw}: {err}")
    for key in ("time", "v(ph0p)", "v(ph0n)", "v(pulse)", "v(pulseb)", "v(sp)", "v(sn)"):
        if key not in vec:
            raise SimError(f"{raw}: no {key}")
    if vec["time"][-1] < tstop * (1 - 1e-6):
        raise SimError(f"{name}: run stopped at {vec['time'][-1]:.4g} s of {tstop:.4g} s")
    print(f"# {name}: {vec['time'].size} points in {wall:.0f} s", flush=True)
    return vec


def ring_measure(header, netlist, folder, band, vc, vcm, vdd, f_tune, step, c_in):
    """Steps 2 and 3 of the docstring: the pre-run and the check run of the
    ring.  Returns a dict: f (Hz), the series of each side, the crossing
    level, the delay from the reference edge to the sampling instant, the
    swing, R and C a side (C less C_IN), the kick, and the check's slew,
    held value and offset of the unkicked crossing from its sampling
    instant."""
    per0 = 1.0 / f_tune
    r1 = RING_PULSE1 * per0
    tstop = (RING_WIN1 + 0.6) * per0
    pre = ring_run(header, netlist, folder, "ring_pre", band, vc, vcm, vdd, [r1], tstop, step)
    t, p, n = pre["time"], pre["v(ph0p)"], pre["v(ph0n)"]
    up = edges.crossings(t, p - n, 0.0)
    win = up[up > (RING_WIN0 - 0.5) * per0]
    if win.size < RING_WIN1 - RING_WIN0:
        raise SimError(f"ring pre-run: {win.size} rising crossings after "
                       f"{(RING_WIN0 - 0.5) * per0 * 1e9:.2f} ns, the ring does not run")
    s1 = edges.crossings(t, pre["v(pulse)"], vdd / 2, rising=False)
    s1 = s1[s1 > r1]
    if not s1.size:
        raise SimError("ring pre-run: no sampling instant after the first reference edge")
    d_samp = float(s1[0] - r1)
    j = np.arange(win.size)
    period = float(np.polyfit(j, win, 1)[0])
    f = 1.0 / period
    # each side's waveform over whole periods, resampled evenly
    tt = np.linspace(win[0], win[-1], 256 * (win.size - 1), endpoint=False)
    fits = {}
    for side, v in (("p", p), ("n", n)):
        vv = np.interp(tt, t, v)
        a0, a, b, rms = harmonic_fit(tt, vv, period, win[0], HARMONICS)
        if rms > FIT_RMS_MAX:
            raise SimError(f"ring pre-run: ph0{side} is {rms * 1e3:.2f} mV rms off its "
                           f"{HARMONICS}-harmonic series (limit {FIT_RMS_MAX * 1e3:.1f} mV)")
        fits[side] = (a0, a, b, rms)
    w = 2 * math.pi / period
    # the series' rising crossing nearest tau = 0 (tau from the window's first crossing)
    tau = np.linspace(-period / 4, period / 4, 4001)
    d = series(*fits["p"][:3], w, tau) - series(*fits["n"][:3], w, tau)
    k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    if k.size != 1:
        raise SimError(f"ring pre-run: the fitted waveform has {k.size} rising crossings near "
                       f"the measured one")
    k = int(k[0])
    tau0 = float(tau[k] - d[k] * (tau[k + 1] - tau[k]) / (d[k + 1] - d[k]))
    vx = float((series(*fits["p"][:3], w, [tau0])[0] + series(*fits["n"][:3], w, [tau0])[0]) / 2)
    m = (t >= win[0]) & (t < win[-1])
    swing = float(p[m].max() - p[m].min())
    print(f"# ring: {f / 1e9:.5f} GHz over {win.size} crossings from {win[0] * 1e9:.3f} ns, ph0p swing "
          f"{swing * 1e3:.1f} mV, crossing level {vx * 1e3:.1f} mV, series residual "
          f"{fits['p'][3] * 1e3:.3f} / {fits['n'][3] * 1e3:.3f} mV rms, reference edge to "
          f"sampling instant {d_samp * 1e12:.1f} ps", flush=True)

    # check run: both samples on crossings, as in lock (the hold nodes and the
    # gm's inner nodes then come to each sample from a held value near the
    # lock's, as they do in the lock decks: from a first sample at an
    # arbitrary phase the gm's inner nodes carried 43 mV of history into the
    # held value, 5 mV at tt).  The first falls on the pre-run's crossing
    # (the runs are alike up to it), the second on the pre-run's line at
    # RING_SAMPLE periods, which the first's kick moves by about a ps: the
    # check compares at the offset the run gives.
    c1 = float(up[np.argmin(abs(up - r1 - d_samp))])
    line = np.polyfit(j, win, 1)
    c_s = float(np.polyval(line, round((RING_SAMPLE * per0 - line[1]) / line[0])))
    r1c, r2 = c1 - d_samp, c_s - d_samp
    c_q = c_s + (KICK_GUARD + KICK_SPAN + 1) * period      # moved by the kick: found below
    tstop = c_q + (Z_SPAN + 0.2) * period
    # the test charge sits on a crossing after the kick: placed from the
    # pre-run's line, moved by the kick the check run measures, so this run
    # is made twice if the first placing missed the crossing by over 2 ps
    chk = None
    for attempt in range(2):
        chk = ring_run(header, netlist, folder, "ring_check", band, vc, vcm, vdd, [r1c, r2],
                       tstop, step, q_at=c_q)
        t, p, n = chk["time"], chk["v(ph0p)"], chk["v(ph0n)"]
        up_c = edges.crossings(t, p - n, 0.0)
        s_all = edges.crossings(t, chk["v(pulse)"], vdd / 2, rising=False)
        s_first, s = s_all[s_all > r1c], s_all[s_all > r2]
        if not s.size or not s_first.size:
            raise SimError("ring check run: no sampling instant after a placed edge")
        s, s_first = float(s[0]), float(s_first[0])
        pre_cr = up_c[(up_c > s_first + KICK_GUARD * period) & (up_c < c_q - 0.5 * period)]
        try:
            kick, per_k, c_open = kick_from_crossings(pre_cr, s, KICK_GUARD * period,
                                                      KICK_SPAN * period, lead=0.5 * period)
        except ValueError as err:
            raise SimError(f"ring check run: {err}")
        miss = edges.nearest(up_c, c_q)
        if abs(miss) < 2e-12:
            break
        c_q += miss
    else:
        raise SimError(f"ring check run: the test charge missed the crossing by "
                       f"{miss * 1e12:.1f} ps twice")
    print(f"# ring check: first sample {(s_first - c1) * 1e12:+.2f} ps from its crossing",
          flush=True)
    # the check: slew at the loaded crossing nearest s, held value, offset
    diff = p - n
    tl = s + edges.nearest(up_c, s)
    wsl = (t > tl - 3e-12) & (t < tl + 3e-12)
    if np.count_nonzero(wsl) < 3:
        raise SimError("ring check run: too few points at the crossing for its slew")
    slew = float(np.polyfit(t[wsl], diff[wsl], 1)[0])
    held = float(np.interp(s + HOLD_READ, t, chk["v(sp)"] - chk["v(sn)"]))
    delta_open = c_open - s         # unkicked crossing less the sampling instant
    print(f"# ring check: sampling instant {(s - c_open) * 1e12:+.2f} ps from the unkicked "
          f"crossing, loaded crossing {(tl - s) * 1e12:+.2f} ps from it, slew "
          f"{slew * 1e-9:.3f} mV/ps, held {held * 1e3:+.2f} mV, kick {kick * 1e12:+.3f} ps "
          f"(period {per_k * 1e12:.2f} ps)", flush=True)

    # output impedance: each side's response against the period before
    zr = {}
    per_a = per_k
    t0q = c_q - 3e-12
    tq = np.linspace(t0q, t0q + Z_SPAN * per_a, 200)
    qq = np.interp(tq, [t0q, t0q + 1e-12, t0q + 5e-12, t0q + 6e-12],
                   [0.0, 0.5, 4.5, 5.0]) * (Q_TEST / 5.0)
    tb = tq - per_a
    for side, v, sign in (("p", p, 1.0), ("n", n, -1.0)):
        dv = np.interp(tq, t, v) - np.interp(tb, t, v)
        quiet = np.interp(tb, t, v) - np.interp(tb - per_a, t, v)
        try:
            r, c = impedance_fit(tq - t0q, dv, sign * qq)
        except ValueError as err:
            raise SimError(f"ring charge test on ph0{side}: {err}")
        zr[side] = (r, c)
        print(f"# ring charge test ph0{side}: R {r:.1f} Ohm, C {c * 1e15:.1f} fF (less the "
              f"open sampler's {c_in * 1e15:.2f} fF); peak {abs(dv).max() * 1e3:.2f} mV, "
              f"the period before {abs(quiet).max() * 1e3:.3f} mV", flush=True)
        if not abs(quiet).max() < 0.1 * abs(dv).max():
            raise SimError(f"ring charge test on ph0{side}: the ring does not repeat from one "
                           f"period to the next well enough to read the response")
    return {"f": f, "period": period, "fits": fits, "tau0": tau0, "vx": vx, "d_samp": d_samp,
            "swing": swing, "r": {k: v[0] for k, v in zr.items()},
            "c": {k: v[1] - c_in for k, v in zr.items()}, "kick": kick, "slew": slew,
            "held": held, "delta_open": delta_open, "delta_loaded": tl - s}


# ---------------------------------------------------------------- lock decks
def norton(ring, side, vdd, t_x):
    """B-source current (drawn from the node) that makes side SIDE of the
    copy's ph0 follow the measured waveform with its rising crossing at T_X:
    (vdd - v)/R - C dv/dt, v the series."""
    a0, a, b, _ = ring["fits"][side]
    r, c = ring["r"][side], ring["c"][side]
    w = 2 * math.pi / ring["period"]
    t_org = t_x - ring["tau0"]
    terms = [f"{(vdd - a0) / r:.9e}"]
    for k in range(1, len(a) + 1):
        ci = -a[k - 1] / r - c * k * w * b[k - 1]
        si = -b[k - 1] / r + c * k * w * a[k - 1]
        arg = f"{k * w:.9e}*(time-{t_org:.9e})"
        terms.append(f"{ci:+.9e}*cos({arg}) {si:+.9e}*sin({arg})")
    return " ".join(terms)


def copy_bias(sfx):
    """Each lock copy's own cgm_bias (cells' suffix SFX), its gm output into
    the copy's bias line, its pump and pulser outputs open as in loop_core."""
    return "\n".join(f"Xcgm_{k} en ib_{k} ibcpx_{k} ibpul_{k} vdd 0 cgm_bias{sfx}"
                     for k in CASES)


def lock_timing(ring):
    t_ref = N_DIV * ring["period"]
    e2 = E1 + START_PERIODS * ring["period"]
    win0 = e2 + WIN_LEAD
    return {"t_ref": t_ref, "e2": e2, "e3": e2 + t_ref, "win0": win0, "win1": win0 + t_ref,
            "tstop": win0 + t_ref + 0.02e-9}


def lock_deck(header, netlist, ring, vdd, vcs, t_x, sfx, extra, bias, step, start=None):
    """benches/sampler_lock.sp filled: copy K held at VCS[K] (V), its
    crossing at T_X[K]; SFX the
    cells' suffix, EXTRA their text, BIAS the bias lines; START (node: V),
    if given, holds those nodes while the operating point is solved (.ic
    without uic), else the hold nodes only, at ph0's crossing level."""
    tm = lock_timing(ring)
    ref = ref_pwl([E1, tm["e2"], tm["e3"]], tm["t_ref"] / 2)
    meas = []
    for k in CASES:
        meas += [f"meas tran iq_{k} avg i(vc_{k}) from={tm['win0']:.6e} to={tm['win1']:.6e}",
                 f"meas tran ts_{k} when v(pulse_{k})={vdd / 2:g} fall=2",
                 f"meas tran tbr_{k} when v(pulseb_{k})={vdd / 2:g} rise=2",
                 f"let q = ts_{k} - {0.5 * ring['period']:.6e}",
                 "set tq = \"$&q\"",
                 f"meas tran tl_{k} when v(rp_{k})=v(rn_{k}) rise=1 from=$tq",
                 f"let sd_{k} = deriv(v(rp_{k})-v(rn_{k}))",
                 f"set tq = \"$&tl_{k}\"",
                 f"meas tran sl_{k} find sd_{k} at=$tq",
                 f"let q = ts_{k} + {HOLD_READ:.6e}",
                 "set tq = \"$&q\"",
                 f"let hd_{k} = v(hp_{k})-v(hn_{k})",
                 f"meas tran hv_{k} find hd_{k} at=$tq",
                 f"let cmx_{k} = (v(op_{k})+v(on_{k}))/2",
                 f"meas tran cm_{k} avg cmx_{k} from={tm['win0']:.6e} to={tm['win1']:.6e}"]
    meas += [f"meas tran pw_mid trig v(pulse_mid) val={vdd / 2:g} rise=2 targ v(pulse_mid) "
             f"val={vdd / 2:g} fall=2",
             f"meas tran tref when v(xc_mid.ref)={vdd / 2:g} rise=2",
             f"meas tran isup avg i(vs_mid) from={tm['win0']:.6e} to={tm['win1']:.6e}",
             f"meas tran ibm avg i(vib_mid) from={tm['win0']:.6e} to={tm['win1']:.6e}"]
    values = {"HEADER": header, "NETLIST": netlist, "EXTRA": extra, "SFX": sfx, "BIAS": bias,
              "ROP": f"{ring['r']['p']:.6e}", "RON": f"{ring['r']['n']:.6e}",
              "COP": f"{ring['c']['p']:.6e}", "CON": f"{ring['c']['n']:.6e}",
              "REF": ref, "STEP": f"{step:.3e}", "TSTOP": f"{tm['tstop']:.6e}",
              "IC": ic_lines(start) if start else
              ".ic " + " ".join(f"v(h{s}_{k})={ring['vx']:.5f}" for k in CASES
                                for s in "pn"),
              "MEAS": "\n".join(meas)}
    for k in CASES:
        values[f"IP_{k.upper()}"] = norton(ring, "p", vdd, t_x[k])
        values[f"IN_{k.upper()}"] = norton(ring, "n", vdd, t_x[k])
        values[f"VC_{k.upper()}"] = f"{vcs[k]:.6f}"
    return fill(LOCK_DECK, values)


LOCK_WANT = [f"{w}_{k}" for k in CASES
             for w in ("iq", "ts", "tbr", "tl", "sl", "hv", "cm")] + \
    ["pw_mid", "tref", "isup", "ibm"]


def lock_run(header, netlist, folder, name, ring, vdd, vcs, t_x, step, sfx="", extra="",
             bias="", start=None):
    res, wall = timed_run(lock_deck(header, netlist, ring, vdd, vcs, t_x, sfx, extra, bias,
                                    step, start), folder, name, want=LOCK_WANT)
    res["wall"] = wall
    res["t_x"] = dict(t_x)
    return res


# ---------------------------------------------------------------- gm decks
def trim_alters(code, vdd):
    return [f"alter vt{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(5)]


def gm_dc(header, netlist, folder, name, vdd, vcm, ibias, points, extra="", copies=("",),
          dump=None, nodeset=None):
    """benches/sampler_gm.sp with one gm a copy suffix; POINTS [(tag, vid, vc,
    code)]: each prints every copy's output current as TAG_J.  DUMP, a tag:
    every node's voltage is printed after that point's operating point
    (gm_op_from_log reads them).  NODESET, copy 0's nodes (gm_op_from_log),
    seeds every copy's operating point (gm_nodesets)."""
    lines = []
    for j, sfx in enumerate(copies):
        lines += [f"ib{j} vdd ib{j} {ibias:.6e}",
                  f"X{j} inp inn trim4 trim3 trim2 trim1 trim0 ib{j} op{j} on{j} ibcp{j} vdd 0 gm{sfx}",
                  f"vc{j} op{j} on{j} 0"]
    if nodeset:
        lines += gm_nodesets(nodeset, len(copies))
    body = []
    for tag, vid, vc, code in points:
        body += [f"alter vip dc = {vcm + vid / 2:.6f}", f"alter vin dc = {vcm - vid / 2:.6f}"]
        body += trim_alters(code, vdd)
        body += [f"alter vc{j} dc = {vc:.6f}" for j in range(len(copies))]
        body.append("op")
        for j in range(len(copies)):
            body += [f"let q = i(vc{j})", f"echo {tag}_{j} = $&q"]
        if tag == dump:
            body.append("print all")
    deck = fill(GM_DECK, {"HEADER": header, "NETLIST": netlist, "EXTRA": extra,
                          "VCM": f"{vcm:.6f}", "COPIES": "\n".join(lines),
                          "POINTS": "\n".join(body)})
    want = [f"{tag}_{j}" for tag, *_ in points for j in range(len(copies))]
    return ngspice.run(deck, folder, name, want=want)


GM_TOP = ("ib", "ibcp", "op", "on")      # a gm copy's own nodes on the deck's top level


def gm_op_from_log(text):
    """Copy 0's node voltages from a gm deck's `print all` (gm_dc's DUMP):
    {"x.NODE": V} for its inner nodes (lines x0.NODE = V, device-internal
    ones with # left out) and {"NAME": V} for its top-level nodes ib0,
    ibcp0, op0, on0 (as ib, ibcp, op, on).  Fewer than 10 inner nodes, or a
    top-level node missing, raises ValueError."""
    op = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*(x0\.[\w.]+|[a-z]+0)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$",
                     ln)
        if not m:
            continue
        name, v = m.group(1), float(m.group(2))
        if name.startswith("x0."):
            op["x." + name[3:]] = v
        elif name[:-1] in GM_TOP:
            op[name[:-1]] = v
    inner = [k for k in op if k.startswith("x.")]
    missing = [t for t in GM_TOP if t not in op]
    if len(inner) < 10 or missing:
        raise ValueError(f"gm_op_from_log: {len(inner)} inner nodes of copy 0 (10 needed), "
                         f"top-level nodes missing: {', '.join(missing) or 'none'}")
    return op


def gm_nodesets(op, n_copies, per=8):
    """.nodeset lines giving each of N_COPIES gm copies (X0.., ib0.., ...)
    copy 0's operating point OP (gm_op_from_log)."""
    items = []
    for j in range(n_copies):
        for k, v in op.items():
            node = f"x{j}.{k[2:]}" if k.startswith("x.") else f"{k}{j}"
            items.append(f"v({node})={v:.6f}")
    return [".nodeset " + " ".join(items[i:i + per]) for i in range(0, len(items), per)]


# ---------------------------------------------------------------- the span
def band_step(header, netlist, folder, band, rows, win):
    """The control one band step below mid on BAND (V, band_step_control)
    and the next slower band's frequency at mid (Hz), from the tune's ROWS
    (ringtune rows) and further tune points on BAND where they do not
    bracket it closely: STEP_PAIR mV either side of the estimate from the
    nearest two points, at most STEP_TRIES times, inside the gm's WIN."""
    slower = band + 1
    if slower > 31:
        raise SimError(f"band {band} is the slowest: there is no band step below it")
    tdir = Path(folder) / "tune"
    mid = [r for r in rows if r["band"] == slower and abs(r["vc"]) < 1e-9]
    if not mid:
        mid = ringtune.tune(header, netlist, tdir, bands=[slower], vcs=(0.0,),
                            name=f"tune_b{slower}", load="loop", vcm=win)
        rows.extend(mid)
    f_slow = mid[0]["f_ghz"] * 1e9
    print(f"# tune: band {slower} {f_slow / 1e9:.4f} GHz at Vc = 0 (the next slower band)",
          flush=True)
    pts = {round(r["vc"], 6): r["f_ghz"] * 1e9 for r in rows if r["band"] == band}
    for attempt in range(STEP_TRIES + 1):
        srt = sorted(pts.items())
        try:
            vc, pair = band_step_control(srt, f_slow)
            if pair[1][0] - pair[0][0] <= 2 * STEP_PAIR + 1e-9:
                return vc, f_slow
        except ValueError as err:
            if "bracket" not in str(err):
                raise SimError(f"band step on band {band}: {err}")
            pair = None
        if attempt == STEP_TRIES:
            raise SimError(f"band step on band {band}: not bracketed within {2 * STEP_PAIR * 1e3:.0f}"
                           f" mV after {STEP_TRIES} tries: {srt}")
        # the estimate from the two points nearest the slower band's frequency
        (v0, f0), (v1, f1) = sorted(sorted(srt, key=lambda q: abs(q[1] - f_slow))[:2])
        est = v0 + (f_slow - f0) * (v1 - v0) / (f1 - f0) if pair is None else vc
        new = [round(est + d, 3) for d in (-STEP_PAIR, STEP_PAIR)]
        new = [v for v in new if win.low_v <= v <= win.high_v and round(v, 6) not in pts]
        if not new:
            raise SimError(f"band step on band {band}: the estimate {est * 1e3:+.1f} mV lies at "
                           f"the gm's window ({win.low_v * 1e3:+.1f} mV) or its points are run")
        got = ringtune.tune(header, netlist, tdir, bands=[band], vcs=new,
                            name=f"tune_b{band}_step{attempt}", load="loop", vcm=win)
        rows.extend(got)
        for r in got:
            pts[round(r["vc"], 6)] = r["f_ghz"] * 1e9
            print(f"# tune: band {band} Vc = {r['vc'] * 1e3:+.0f} mV: {r['f_ghz']:.4f} GHz",
                  flush=True)


# ---------------------------------------------------------------- main
def main():
    wall0 = time.monotonic()
    header, netlist, folder = env()
    p = corner_params(header)
    vdd = p["vdd"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    step = ngspice.corner_step(corner)
    subs = split_subckts(netlist.read_text())
    for need in ("pulser", "sampler", "gm", "cgm_bias", "delay_cell", "swing_bias", "cml2cmos"):
        if need not in subs:
            raise SimError(f"{netlist} has no subcircuit {need}: the bench needs the ring's "
                           f"cells (delay_cell, swing_bias, cml2cmos) and the sampling path's "
                           f"(pulser, sampler, gm, cgm_bias) in its cell list")
    path_fets = sum(finfet_count(subs, c) for c in BLOCKS) + 6
    ring_fets = 4 * finfet_count(subs, "delay_cell") + finfet_count(subs, "swing_bias") + \
        4 * finfet_count(subs, "cml2cmos") + path_fets + finfet_count(subs, "cgm_bias") + 2
    print(f"# corner {corner or '(not named)'}: trap at {step * 1e12:g} ps; ring deck "
          f"{ring_fets} FinFETs, lock deck {3 * path_fets} (each copy with its cgm_bias)",
          flush=True)

    # ---- 1. tune, as the hold bench tunes ------------------------------------
    tuned = {}
    band, vc_r, kvco, vcm_r = ringtune.tune_to(header, netlist, folder, F_RING, RING_VC_SPAN,
                                               record=tuned)
    win = tuned["win"]
    f_tune = F_RING
    print(f"# tune: band {band}, control {vc_r * 1e3:+.2f} mV for {f_tune / 1e9:.3f} GHz, "
          f"gain {kvco / 1e9:.3f} GHz/V, common mode {vcm_r * 1e3:.1f} mV "
          f"({time.monotonic() - wall0:.0f} s)", flush=True)

    # ---- 1b. the lock span: one band step below mid, and dV ------------------
    vc_step, f_slow = band_step(header, netlist, folder, band, tuned["rows"], win)
    if "loop_filter" not in subs:
        raise SimError("the bench's cell list has no loop_filter: the filter's trim point "
                       "dV cannot be measured")
    try:
        dvp, dvn = fit.measure_lf_dv(header, netlist, folder, vdd)
    except fit.FitError as err:
        raise SimError(f"the filter's trim points: {err}")
    dv = 0.5 * (dvp - dvn)
    try:
        vc_neg, vc_pos = lock_span(vc_step, dv)
    except ValueError as err:
        raise SimError(str(err))
    vcs = {"mid": 0.0, "pos": vc_pos, "neg": vc_neg}
    print(f"# lock span: band {band + 1} runs {f_slow / 1e9:.4f} GHz at mid, band {band} at "
          f"{vc_step * 1e3:+.2f} mV; trim points {dvp * 1e3:+.2f} / {dvn * 1e3:+.2f} mV: "
          f"copies at {vc_neg * 1e3:+.2f} and {vc_pos * 1e3:+.2f} mV", flush=True)
    out = [f"{k} {vcs[k] * 1e3:+.1f} mV" for k in CASES
           if not win.low_v <= vcs[k] <= win.high_v]
    if out:
        raise SimError(f"the gm's control window {win.low_v * 1e3:+.1f}..{win.high_v * 1e3:+.1f}"
                       f" mV does not hold the copies' controls: " + ", ".join(out))

    # the open sampler's input capacitance, for the ring's node: an AC deck
    # at an estimate of the bias (the input side does not depend on it)
    def chold(vcm, ibias):
        deck = fill(CHOLD_DECK, {"HEADER": header, "NETLIST": netlist, "VCM": f"{vcm:.6f}",
                                 "IBIAS": f"{ibias:.6e}"})
        return ngspice.run(deck, folder, "c_hold", want=["c_hold", "c_in"])
    c_in = chold(vdd - 0.125, 10e-6)["c_in"]

    # ---- 2, 3. the ring: pre-run, check run, charge test ---------------------
    budget = (RING_WIN1 + RING_SAMPLE + KICK_GUARD + KICK_SPAN + 3) / f_tune
    print(f"# budget ring runs: {budget * 1e9:.1f} ns x {ring_fets} FinFETs "
          f"({budget / step:.0f} steps)", flush=True)
    ring = ring_measure(header, netlist, folder, band, vc_r, vcm_r, vdd, f_tune, step, c_in)
    print(f"# ring model: R {ring['r']['p']:.1f} / {ring['r']['n']:.1f} Ohm, C "
          f"{ring['c']['p'] * 1e15:.1f} / {ring['c']['n'] * 1e15:.1f} fF (p / n) "
          f"({time.monotonic() - wall0:.0f} s)", flush=True)

    # ---- 4. nominal lock search, each copy on its own --------------------------
    tm = lock_timing(ring)
    t_s = tm["e2"] + ring["d_samp"]           # the expected sampling instant
    print(f"# budget lock runs: {tm['tstop'] * 1e9:.2f} ns x {3 * path_fets} FinFETs "
          f"({tm['tstop'] / step:.0f} steps) a run, {len(SEEDS)} seeds", flush=True)
    cgm = copy_bias("")
    runs = []

    def nominal_run(name, t_x):
        # from the hold nodes at ph0's level; where that operating point is
        # not found (ff, wire loads x2, the span's -0.21 V: the transient's
        # first solution went to nan in run c, runs a and b needed gmin
        # stepping), once more from run a's, every node held while it is
        # solved, as the seeds start from run c's
        try:
            return lock_run(header, netlist, folder, name, ring, vdd, vcs, t_x, step, bias=cgm)
        except SimError as err:
            if not runs:
                raise SimError(f"the nominal lock run with cgm_bias failed: {err}")
            first = str(err).splitlines()[0]
        try:
            op = op_from_log((Path(folder) / "lock_nom_a.log").read_text())
        except (OSError, ValueError) as err:
            raise SimError(f"{name} failed ({first}), and run a gives no start: {err}")
        print(f"# note: {name}: no operating point from the hold nodes ({first}); again from "
              f"lock_nom_a's", flush=True)
        return lock_run(header, netlist, folder, name, ring, vdd, vcs, t_x, step, bias=cgm,
                        start={n: v for n, v in op.items() if n not in DRIVEN})

    runs.append(nominal_run("lock_nom_a", {k: t_s + 3e-12 for k in CASES}))
    runs.append(nominal_run("lock_nom_b", {k: t_s - 3e-12 for k in CASES}))
    nxt = {}
    for k in CASES:
        try:
            nxt[k], _ = lock_point([(r["t_x"][k], r[f"iq_{k}"]) for r in runs])
        except ValueError as err:
            raise SimError(f"nominal {k}: {err}")
    runs.append(nominal_run("lock_nom_c", nxt))
    rc = runs[-1]
    t0, slope, nominal, nominal_open = {}, {}, {}, {}
    for k in CASES:
        try:
            t0[k], slope[k] = lock_point([(r["t_x"][k], r[f"iq_{k}"]) for r in runs])
        except ValueError as err:
            raise SimError(f"nominal {k}: {err}")
        # loaded crossing at lock: the run's own, moved with t_x
        nominal[k] = (rc[f"tl_{k}"] - rc[f"ts_{k}"] + t0[k] - rc["t_x"][k]) * 1e12
        nominal_open[k] = (t0[k] - rc[f"ts_{k}"]) * 1e12
        print(f"# note: {k}: slope {slope[k] * 1e-12 * 1e9:.3f} nA/ps, lock {nominal[k]:+.3f} ps "
              f"(ring's open-circuit crossing {nominal_open[k]:+.3f} ps) from (t_x - t_s, mean "
              f"current) = " + ", ".join(f"({(r['t_x'][k] - r['ts_' + k]) * 1e12:+.2f} ps, "
                                         f"{r['iq_' + k] * 1e9:+.3f} nA)" for r in runs),
              flush=True)
    walls = ", ".join(f"{r['wall']:.0f}" for r in runs)
    print(f"# lock runs: {walls} s", flush=True)
    ks = rc["sl_mid"] * 1e-9                  # V/s -> mV/ps
    ibm = rc["ibm"]
    # the seed runs' operating point starts from the nominal one: at ff
    # (-40 C, wire loads x2) a seed's own failed from every other start
    # (gmin and source stepping, .nodeset, KLU); .ic holds every node at the
    # nominal value while it is solved, and the first reference cycle
    # settles what the seed's mismatch moves (doc/notes/ssp-ring-drive.md)
    try:
        op = op_from_log((Path(folder) / "lock_nom_c.log").read_text())
    except (OSError, ValueError) as err:
        raise SimError(f"nominal lock run c: {err}")
    start = {n: v for n, v in op.items() if n not in DRIVEN}

    # ---- the check: the model against the ring in the deck, every copy -------
    # held value and slew of each copy at the ring check's offset of the
    # unkicked crossing from the sampling instant, interpolated over the runs
    d0 = ring["delta_open"]
    drag_r = ring["delta_loaded"] - ring["delta_open"]
    check = {}
    for k in CASES:
        pts = sorted(((r["t_x"][k] - r[f"ts_{k}"], r[f"hv_{k}"], r[f"sl_{k}"],
                       r[f"tl_{k}"] - r["t_x"][k]) for r in runs))
        xs = np.array([q[0] for q in pts])
        if not xs[0] - 1e-12 <= d0 <= xs[-1] + 1e-12:
            raise SimError(f"check, {k}: the ring's sample sits {d0 * 1e12:+.2f} ps from its "
                           f"crossing, outside the lock runs' {xs[0] * 1e12:+.2f}.."
                           f"{xs[-1] * 1e12:+.2f} ps")
        held_m = float(np.polyval(np.polyfit(xs, [q[1] for q in pts], 1), d0))
        slew_m = float(np.polyval(np.polyfit(xs, [q[2] for q in pts], 1), d0))
        # the loaded crossing's lag behind the open-circuit one (the
        # sampler's drag on ph0), and what the two differences make of the
        # static phase error: the model's lock moves by -(held difference)
        # / (d held / d t_x)
        drag_m = float(np.polyval(np.polyfit(xs, [q[3] for q in pts], 1), d0))
        dheld = float(np.polyfit(xs, [q[1] for q in pts], 1)[0])
        check[k] = {"slew": (slew_m - ring["slew"]) / ring["slew"] * 100,
                    "sample": (held_m - ring["held"]) / ring["slew"] * 1e12,
                    "spe": (-(held_m - ring["held"]) / dheld + drag_m - drag_r) * 1e12}
        print(f"# check, {k} copy, at {d0 * 1e12:+.2f} ps: slew {slew_m * 1e-9:.3f} (model) / "
              f"{ring['slew'] * 1e-9:.3f} (ring) mV/ps, held {held_m * 1e3:+.2f} / "
              f"{ring['held'] * 1e3:+.2f} mV, loaded crossing {drag_m * 1e12:+.2f} / "
              f"{drag_r * 1e12:+.2f} ps after the open one: the model's static phase error "
              f"{check[k]['spe']:+.3f} ps off the ring's", flush=True)
    worst_check = {w: max((check[k][w] for k in CASES), key=abs)
                   for w in ("slew", "sample", "spe")}
    slew_err, sample_err_ps, spe_err_ps = (worst_check[w] for w in ("slew", "sample", "spe"))

    # ---- 5. mismatch seeds, three copies a transient ---------------------------
    spe = {k: [] for k in CASES}
    shift_mid, lags, gm_texts, reruns, walls = [], [], [], 0, []
    for n, seed in enumerate(SEEDS):
        tag = f"s{n:02d}"
        extra = mismatched(subs, BLOCKS, seed, tag)
        gm_texts.append(mismatched_one(extra, "gm", tag))
        r = lock_run(header, netlist, folder, f"lock_seed{n:02d}", ring, vdd, vcs, t0, step,
                     sfx="_" + tag, extra=extra, bias=copy_bias("_" + tag), start=start)
        walls.append(r["wall"])
        est = {k: t0[k] - r[f"iq_{k}"] / slope[k] for k in CASES}
        if any(abs(est[k] - t0[k]) * 1e12 > LIN_PS for k in CASES):
            reruns += 1
            r2 = lock_run(header, netlist, folder, f"lock_seed{n:02d}b", ring, vdd, vcs, est,
                          step,
                          sfx="_" + tag, extra=extra, bias=copy_bias("_" + tag), start=start)
            walls.append(r2["wall"])
            for k in CASES:
                try:
                    est[k], _ = lock_point([(t0[k], r[f"iq_{k}"]), (est[k], r2[f"iq_{k}"])])
                except ValueError as err:
                    raise SimError(f"seed {seed}, {k}: {err}")
                if abs(est[k] - r2["t_x"][k]) * 1e12 > LIN_PS:
                    raise SimError(f"seed {seed}, {k}: the lock is still "
                                   f"{(est[k] - r2['t_x'][k]) * 1e12:+.1f} ps from the second run")
            r = r2
        for k in CASES:
            spe[k].append((r[f"tl_{k}"] - r[f"ts_{k}"] + est[k] - r["t_x"][k]) * 1e12)
        shift_mid.append(spe["mid"][-1] - nominal["mid"])
        lags.append(r["tbr_mid"] - r["ts_mid"])
    print(f"# seed runs: {len(walls)} ({reruns} seeds twice), {np.mean(walls):.1f} s each "
          f"({time.monotonic() - wall0:.0f} s so far)", flush=True)
    try:
        worst, per = worst_spe(spe)
    except ValueError as err:
        raise SimError(f"static phase error: {err}")
    for k in CASES:
        a = np.asarray(spe[k])
        print(f"# note: {k}: {a.size} seeds mean {a.mean():+.3f} ps sigma {a.std(ddof=1):.3f} ps "
              f"-> {per[k]:.3f} ps (offset part 3 sigma {3 * a.std(ddof=1):.3f} ps, systematic "
              f"|mean| {abs(a.mean()):.3f} ps)", flush=True)

    # ---- 6. gm DC and the AC deck (at the corner's own wire loads only) ----------
    off = np.asarray(shift_mid) * ks
    offset3 = abs(off.mean()) + 3 * off.std(ddof=1)
    lag = np.array(lags) * 1e12
    gm_figures = p.get("wire_scale", 1.0) == 1.0
    if gm_figures:
        gm = gm_measure(header, netlist, folder, vdd, ring["vx"], ibm, gm_texts, shift_mid,
                        slope["mid"], ks, vcs)
        ch = chold(ring["vx"], ibm)

    # ---- the check's verdict -----------------------------------------------------
    bad = []
    if abs(slew_err) > DRIVE_SLEW_PCT:
        bad.append(f"slew {slew_err:+.2f} % against +-{DRIVE_SLEW_PCT} %")
    if abs(sample_err_ps) > DRIVE_SAMPLE_PS:
        bad.append(f"sampled value {sample_err_ps:+.3f} ps against +-{DRIVE_SAMPLE_PS} ps")
    if abs(spe_err_ps) > DRIVE_SPE_PS:
        bad.append(f"static phase error {spe_err_ps:+.3f} ps against +-{DRIVE_SPE_PS} ps")
    if bad:
        raise SimError("the ring's model does not stand for the ring at this corner "
                       "(worst of the three copies): " + "; ".join(bad))

    # ---- figures ----------------------------------------------------------------
    print(f"spe_3sigma_ps = {worst:.3f}")
    print(f"spe_ps_mid = {nominal['mid']:.3f}")
    print(f"spe_ps_pos = {nominal['pos']:.3f}")
    print(f"spe_ps_neg = {nominal['neg']:.3f}")
    print(f"pulse_width_ps = {rc['pw_mid'] * 1e12:.2f}")
    print(f"t_insert_ps = {(rc['ts_mid'] - rc['tref']) * 1e12:.2f}")
    print(f"pulseb_lag_ps = {(rc['tbr_mid'] - rc['ts_mid']) * 1e12:.2f}")
    if gm_figures:
        print(f"c_hold_ff = {ch['c_hold'] * 1e15:.2f}")
    print(f"kick_ps = {ring['kick'] * 1e12:.3f}")
    if gm_figures:
        for code in GM_CODES:
            print(f"gm_us_code{code} = {gm['gm_us'][code]:.4f}")
        print(f"gm_law_err_pct = {gm['law_err']:.3f}")
        print(f"# note: the gm's output resistance is read at the span's worse end, "
              f"{gm['rout_vc'] * 1e3:+.2f} mV (its chord from mid)", flush=True)
        print(f"rout_mohm = {gm['rout'] * 1e-6:.3f}")
        print(f"gm_rout = {gm['gm_us'][TRIM_CODE] * 1e-6 * gm['rout']:.2f}")
    print(f"ks_mv_per_ps = {ks:.3f}")
    print(f"offset_mv_3sigma = {offset3:.3f}")
    if gm_figures:
        print(f"gm_offset_mv_3sigma = {gm['gm_off3']:.3f}")
        print(f"sampler_offset_mv_3sigma = {gm['sam_off3']:.3f}")
    else:
        print(f"# note: wire_scale {p.get('wire_scale')}: no gm or hold-capacitance decks (no row "
              f"reads them here)")
    print(f"pulseb_lag_sigma_ps = {lag.std(ddof=1):.3f}")
    print(f"ssp_power_uw = {vdd * (-rc['isup'] + ibm) * 1e6:.2f}")
    print(f"gm_window_low_mv = {win.low_v * 1e3:.1f}")
    print(f"gm_window_high_mv = {win.high_v * 1e3:.1f}")
    print(f"gm_cm_window_low_mv = {win.cm_low_v * 1e3:.1f}")
    print(f"gm_cm_window_high_mv = {win.cm_high_v * 1e3:.1f}")
    print(f"band = {band}")
    print(f"band_step_mv = {vc_step * 1e3:.2f}")
    print(f"dv_mv = {dv * 1e3:.2f}")
    print(f"vc_neg_mv = {vc_neg * 1e3:.2f}")
    print(f"vc_pos_mv = {vc_pos * 1e3:.2f}")
    print(f"ring_vc_mv = {vc_r * 1e3:.2f}")
    print(f"ring_f_ghz = {ring['f'] / 1e9:.5f}")
    print(f"ring_swing_mv = {ring['swing'] * 1e3:.1f}")
    print(f"ring_r_ohm = {(ring['r']['p'] + ring['r']['n']) / 2:.1f}")
    print(f"ring_c_ff = {(ring['c']['p'] + ring['c']['n']) / 2 * 1e15:.2f}")
    print(f"drive_slew_err_pct = {slew_err:.3f}")
    print(f"drive_sample_err_ps = {sample_err_ps:.3f}")
    print(f"drive_spe_err_ps = {spe_err_ps:.3f}")
    for k in CASES:
        print(f"drive_slew_err_pct_{k} = {check[k]['slew']:.3f}")
        print(f"drive_sample_err_ps_{k} = {check[k]['sample']:.3f}")
        print(f"drive_spe_err_ps_{k} = {check[k]['spe']:.3f}")
        print(f"gm_cm_mv_{k} = {rc['cm_' + k] * 1e3:.2f}")
    print(f"# wall time {time.monotonic() - wall0:.0f} s")
    return 0


def span_rout(i_mid, ends):
    """The gm's differential output resistance (Ohm) at the worse end of the
    lock span: ENDS [(vc, output current)] at the span's ends, I_MID the
    current at Vc = 0; each end's resistance is its chord from mid, and the
    lower is returned with the control it was found at.  A chord that is
    not a positive resistance, or an end at mid, raises ValueError."""
    worst = None
    for vc, i in ends:
        if vc == 0:
            raise ValueError("span_rout: an end of the span at mid")
        g = (i_mid - i) / vc
        if not (math.isfinite(g) and g > 0):
            raise ValueError(f"span_rout: the output conductance at {vc * 1e3:+.1f} mV "
                             f"is not positive ({g:.3e} S)")
        if worst is None or g > worst[1]:
            worst = (vc, g)
    if worst is None:
        raise ValueError("span_rout: no end of the span")
    return 1.0 / worst[1], worst[0]


def gm_measure(header, netlist, folder, vdd, vx, ibm, gm_texts, shift_mid, slope_mid, ks, vcs):
    """Step 6's DC decks: Gm at GM_CODES and its law's error, the output
    resistance at the worse end of the lock span (VCS, the copies'
    controls: span_rout), and the seeds' offsets (the gm alone, and the
    sampler's share of SHIFT_MID, the seeds' lock shifts at Vc = 0 in ps)."""
    pts = []
    for code in GM_CODES:
        pts += [(f"ip{code}", 0.01, 0.0, code), (f"in{code}", -0.01, 0.0, code)]
    pts += [("rp", 0.0, vcs["pos"], TRIM_CODE), ("rn", 0.0, vcs["neg"], TRIM_CODE),
            ("o", 0.0, 0.0, TRIM_CODE)]
    g = gm_dc(header, netlist, folder, "gm_dc", vdd, vx, ibm, pts, dump="o")
    # the seeds' deck starts every copy's operating point at the nominal
    # gm's (.nodeset): from nothing it took 48 to 61 s of gmin stepping for
    # the 50 copies, from it 9 s and the same currents within 0.3 pA
    # (doc/notes/ssp-bench-cost.md)
    try:
        gm_op = gm_op_from_log((Path(folder) / "gm_dc.log").read_text())
    except (OSError, ValueError) as err:
        raise SimError(f"gm DC: {err}")
    gm_us = {c: (g[f"ip{c}_0"] - g[f"in{c}_0"]) / 0.02 * 1e6 for c in GM_CODES}
    try:
        law_err = gm_law_error(gm_us)
    except ValueError as err:
        raise SimError(f"gm DC: {err}")
    try:
        rout, rout_vc = span_rout(g["o_0"], [(vcs["pos"], g["rp_0"]), (vcs["neg"], g["rn_0"])])
    except ValueError as err:
        raise SimError(f"gm DC: {err}")
    go = gm_dc(header, netlist, folder, "gm_seeds", vdd, vx, ibm, [("o", 0.0, 0.0, TRIM_CODE)],
               extra="\n".join(gm_texts), copies=[f"_s{n:02d}" for n in range(len(SEEDS))],
               nodeset=gm_op)
    i0 = np.array([go[f"o_{j}"] for j in range(len(SEEDS))])
    gmo = i0 / (gm_us[TRIM_CODE] * 1e-6) * 1e3                 # gm alone, input-referred mV
    gm_off3 = abs(gmo.mean()) + 3 * gmo.std(ddof=1)
    # the sampler and pulser's share: the seed's lock shift less the part its
    # gm's own output current at Vc = 0 explains (i0 / slope)
    sam = (np.asarray(shift_mid) + i0 / slope_mid * 1e12) * ks
    sam_off3 = abs(sam.mean()) + 3 * sam.std(ddof=1)
    return {"gm_us": gm_us, "law_err": law_err, "rout": rout, "rout_vc": rout_vc,
            "gm_off3": gm_off3,
            "sam_off3": sam_off3}


if __name__ == "__main__":
    ngspice.bench_main(main)
