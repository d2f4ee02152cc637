#!/usr/bin/env python3
"""Hold bench: ten reference cycles of the whole transistor PLL, started in lock.

The deck is benches/hold.sp (analog/romsa_pll.sp with the listed cells, a
CMOS-buffered reference, trim 9, N = 16, FLL on); this script fills it, runs
it and judges it, at one corner:

  1. tune   band and control from a short tune of the ring, loaded as in
            the loop (benches/lib/ringtune.py): the band nearest 4 GHz at
            mid control (ringtune.nearest_band, about three runs), then the control for
            4 GHz interpolated between controls of that band, the gain
            there, and the common mode the gm's CMFB gives that control;
  2. pre    the whole deck from its operating point with the reference
            held low up to one late edge, the filter preset to that
            control (C1 charged by .ic), the held sample at zero, the ring
            kicked into its mode, the
            divider released at T_REL, every vector saved: the ring's
            frequency and the times of its crossings, the divider's first
            edge, the delay from the reference source's edge to the
            sampling instant (the main pulser's pulse falling, the
            sampler's lock point, as the sampler bench reads it), ph0's
            level at its crossings, and the state of every node SNAP_LEAD
            before the first reference edge of the runs after it;
  3. cal    from that state (the held nodes at ph0's crossing level, as in
            lock), the reference placed on ph0's crossing (no error):
            SETTLE_CYCLES cycles, in which the control's common mode
            settles from the pre-run's preset, then from their end state,
            with the control moved to the lock control the settle's own
            kick and free ring give, CAL_CYCLES more, again placed on
            ph0's crossing.  A fit of
            ph0's crossings over the last of them (free_and_kick) gives
            the ring's free frequency and the phase the sampler's kick takes
            from ph0 each cycle, which in lock C1 makes up; the lock control
            is the one at which the free ring gains that back
            (doc/notes/hold-kick-preset.md, doc/notes/hold-cm-settle.md);
            its state SNAP_LEAD before the next reference edge is the
            hold's start, the sampling path then having cycled in lock;
  4. hold   from the calibration's state with the control moved to the
            lock control (the calibration ran at the settle's estimate of
            it, so the move is small: a state the loop holds),
            two runs at once, one ngspice process each: "hold" with the
            reference placed so that the next sampling instant comes
            START_PS (--start-ps, default 10) before ph0's rising crossing
            (the crossing late), "hold_neg" START_PS after it, on the ring
            cycle of the divided edge, which so lands in the dead zone (the
            calibration's times after the state scaled to the lock
            control's frequency); ten reference cycles each, trap.  Then
            cm_step: the same state with the held sample CM_VS from lock's,
            the pump off and the reference a cycle late, until CM_END before
            its first sampling instant: the control's common mode's rise
            and time constant (cm_step_fit), for the model.
  5. fit    the real-number model's parameters at the corner from this
            bench's own runs (doc/model.md; model/fit.py's measurements and
            writer), into $SIGNOFF_DIR/romsa_<corner>_hold.params: the ring
            table at the hold's band and a neighbour on the tune's controls
            and the lock control +-RING_DV (a few more tune points), set to
            the pre-run's whole-deck frequency and amplitude; the slew ratio,
            the ref pin to sampling delay and the replica's lag from the
            pre-run; the kick from the calibration's last cycle; div_delay
            from the hold run's divided edges; lf_dv, the gm and pump table
            and the dead zone at the hold's band by short block runs; R,
            C1 and C2 from an AC run of the loaded filter (fit.measure_lf_ac);
            the sampler's one-pulse acquisition (fit.acq_params); the
            common-mode path (ring_cm_gain by
            two ring tunes at the gm's common mode +-10 mV, gm_cm_k and
            cm_tau from cm_step).  About 150 s at tt.
  6. model  the model (model/sim.py step, the build that make model-build
            left in build/model-build; none, or a stale one, stops the
            bench with that reason) from each hold run's state at its first
            sampling instant (start_state) over the same ten cycles.
  The tune and the pre-run take the corner's step, ngspice.corner_step
  (2 ps at tt and ss, 1.5 ps at ff; 1.5 ps elsewhere); the runs from a
  state (settle, cal, hold, hold_neg, cm_step) take STATE_STEP where it is
  set: 1.8 ps at ff, where 2 ps stops.  The ring's frequency moves with the
  step (trap's phase error, about -0.29 MHz/ps^2), and the calibration
  takes it at its own step, so the whole chain runs at one step: a run of
  it that stops on its step has them all run again at the corner's (note
  "Hold and loop benches: CPU cuts").

What it prints (figures, `name = value`):
  held       1 when, in both runs, each of the ten cycles has exactly 16 ring cycles,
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
  step_error_pct
             the largest |model - transistor| of the phase error over the
             ten sampling instants after the start, as a share of the start
             error, in % (step_error_pct); none when the model's run fails
             or a point is missing
  step_error_pct_pos, step_error_pct_neg
             the same figure of each run; step_error_pct is the worse
  common_part_ps, reversing_part_ps
             the largest of half the sum and half the difference of the two
             runs' transistor-minus-model trajectories (split_signs): what
             does not reverse with the step, and the loop's own error
  reversing_part_pct
             |reversing_part_ps| as a share of the mean of the two runs'
             start errors, in % (the goal of make hold-pm20: 20 at most)
power_mw and spur_dbc, of the + run, only when held = 1.  Also (not figures): band,
control, the phase error at each sampling instant, start and end error,
held sample, control motion, divided edge against each sampling instant,
and the model's trajectory beside the transistors'.  Each run's start
state, transistor trajectory and model trajectory go to $SIGNOFF_DIR as
NAME_start_state.txt, NAME_trajectory.txt and NAME_model_trajectory.txt
(NAME hold or hold_neg); the control's common mode at each sampling
instant is printed for both.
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
TRIM = 9
CYCLES = 10             # reference cycles judged
START_PS = 10.0         # phase error at the first sampling instant (crossing late)
STEP = 2e-12            # largest step that runs on this kit (kit notes)
T_REL = 0.3e-9          # divider released, FLL enabled (before any reference edge)
T_TAIL = 0.2e-9         # run past the 11th sampling instant: fll_active reports cycle 10
FLL_LAG = 0.1e-9        # fll_active takes its new report within this of the sampling instant
VC_SPAN = 0.08          # tune controls at +-VC_SPAN around mid (half a band step: ~75 mV at tt)
MIN_START_PS = 5.0      # a start error smaller than this shows no sign
MAX_START_PS = 30.0     # --start-ps at most: the divided edge stays in the dead zone
SETTLE_CYCLES = 4       # cycles in lock after the pre-run, for the control's common
                        # mode to settle from its preset (about 5 ns at ss)
CAL_CYCLES = 2          # then the calibration: the kick of its second cycle is kept,
                        # and the hold starts from its end
SNAP_LEAD = 0.2e-9      # the pre-run's state is taken this long before the runs' first edge
CM_VS = 0.040           # the common-mode run: the held sample this far from lock's (V),
                        # about the first samples of a 10 ps start
STATE_STEP = {"ff": 1.8e-12}    # the runs from a state (settle, cal, hold, cm_step) at ff: the
                                # whole chain at 1.8 ps gives 1.5 ps's figures (module docstring)
CM_END = 0.25e-9        # and it ends this long before its first sampling instant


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
DRIVEN = {"vdd", "vddr", "en", "rs", "hold", "vsel2", "vsel1", "vsel0", "div_rst", "fll_en",
          *(f"band{i}" for i in range(5)), *(f"trim{i}" for i in range(5)),
          *(f"n{i}" for i in range(5))}


def deck(header, netlist, band, vc, vdd, ref_first, ref_period, tstop, raw,
         t_rel=T_REL, step=STEP, vcm=None, vhold=None, state=None, save_all=False,
         fll_on=True):
    """benches/hold.sp filled: BAND, the first reference edge at REF_FIRST
    and then every REF_PERIOD, trap at STEP to TSTOP.  From the operating
    point (STATE None): the filter preset to VC (V) about the common mode
    VCM (default vdd/2), both held nodes at VHOLD (default vdd - 0.125 V,
    the ring's planned crossing level), the ring kicked, the divider
    released and the FLL enabled at T_REL.  From STATE (node: volts, a
    running deck's state, see `snapshot`): every node there, the divider
    released and the FLL on from the start.  SAVE_ALL saves every vector
    (for a snapshot) instead of the bench's few.  FLL_ON False holds fll_en
    low in a run from STATE (the pump off)."""
    cm = vdd / 2 if vcm is None else vcm
    if state is None:
        ic = {"x1.vcp": cm + vc / 2, "x1.vcn": cm - vc / 2, "x1.xcore.xlf.x": cm + vc / 2,
              "x1.xcore.sp": vdd - 0.125 if vhold is None else vhold}
        ic["x1.xcore.sn"] = ic["x1.xcore.sp"]
        hi, lo = vdd, vdd - SWING
        ic.update({"x1.ph0p": hi, "x1.ph0n": lo, "x1.ph1p": hi, "x1.ph1n": lo,
                   "x1.ph2p": lo, "x1.ph2n": hi, "x1.ph3p": lo, "x1.ph3n": hi})
        rst = f"PWL(0 {{vdd}} {t_rel:.4e} {{vdd}} {t_rel + 10e-12:.4e} 0)"
        fll = f"PWL(0 0 {t_rel:.4e} 0 {t_rel + 10e-12:.4e} {{vdd}})"
    else:
        ic = dict(state)
        rst, fll = "DC 0", "DC {vdd}" if fll_on else "DC 0"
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
    values.update(code_bits("trim", TRIM, 5))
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
def tune(header, netlist, folder, control=True, record=None):
    """ringtune.tune_to at 4 GHz (F_TARGET), controls +-VC_SPAN: band,
    control, gain (Hz/V) and the control's common mode."""
    from lib import ringtune
    return ringtune.tune_to(header, netlist, folder, F_TARGET, VC_SPAN, control=control,
                            record=record)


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
    pre.update(free_ring(t, p - n, fit_cr[j.size // 2:]))
    # the sampling path at the late edge: the macro's ref pin (vdd/2,
    # rising) to the sampling instant, and the replica's pulseb (the PFD's
    # reference) rising against that instant
    ref, prefb = need(vec, "v(ref)", "v(x1.xcore.prefb)")
    pin = edges.crossings(t, ref, vdd / 2)
    pin = pin[pin < sr[0]]
    rep = edges.crossings(t, prefb, vdd / 2)
    if not pin.size or not rep.size:
        raise ngspice.SimError(f"{name}: no ref pin edge or replica pulseb before the sampling "
                               f"instant")
    pre["d_pin"] = float(sr[0] - pin[-1])
    pre["replica"] = edges.nearest(rep, sr[0])
    c_div = pre["up"][np.argmin(abs(pre["up"] - pre["t_div"]))]
    at = c_div - START_PS * 1e-12 - pre["d_samp"] - SNAP_LEAD
    if not at > T_REL + 0.1e-9:
        raise ngspice.SimError(f"{name}: the state would be taken at {at * 1e9:.3f} ns, "
                               f"before the divider's release")
    pre["state"], pre["t_snap"] = snapshot(vec, at)
    return pre


def free_ring(t, ph, cross):
    """ph0's amplitude (V, half the peak-to-peak of PH = ph0p - ph0n) and
    its slew at the rising crossings (V/s, a line through +-3 ps of each),
    over the crossings CROSS of a free-running ring."""
    cross = np.asarray(cross, float)
    if cross.size < 4:
        raise ngspice.SimError(f"{cross.size} ring crossings: too few for amplitude and slew")
    m = (t >= cross[0]) & (t <= cross[-1])
    slews = []
    for c in cross:
        w = (t > c - 3e-12) & (t < c + 3e-12)
        if np.count_nonzero(w) >= 3:
            slews.append(np.polyfit(t[w], ph[w], 1)[0])
    if len(slews) < cross.size // 2:
        raise ngspice.SimError("too few time points at the ring's crossings for its slew")
    return {"amp": float((ph[m].max() - ph[m].min()) / 2), "slew": float(np.mean(slews))}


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
               state, save_all=False, fll_on=True):
    """A run of the deck from STATE with the reference from REF_FIRST, trap
    at STEP (every vector saved with SAVE_ALL).  Returns its vectors."""
    text = deck(header, netlist, band, 0.0, vdd, ref_first, T_REF, tstop, f"{name}.raw",
                step=step, state=state, save_all=save_all, fll_on=fll_on)
    budget(name, tstop, n_fet, step)
    return simulate(text, folder, name, tstop)


def free_and_kick(t, up, s, vc):
    """The ring's free period and the sampler's kick over the last cycle of a
    calibration run: UP the rising crossings of ph0, S its sampling instants
    (the run's last one ends the fit), VC (t, vc) the control.  A least-squares
    line through the crossings after the second-last instant, with a term
    for a drifting period (the loop moves the control a little) and a step
    at the last instant inside the fit, leaving out the crossings from half
    a period before each instant to 1.5 periods after it:
        t_k = t0 + k T + q k^2 + K [k after that instant].
    Returns (K in s, the free frequency at that instant in Hz, the control
    there in V, the largest residue in s)."""
    up, s = np.asarray(up, float), np.asarray(s, float)
    if s.size < 3:
        raise ValueError(f"{s.size} sampling instants: three needed")
    a, kick_at, end = s[-3], s[-2], s[-1]
    period = float(np.median(np.diff(up)))
    cr = up[(up > a + 1.5 * period) & (up < end - 0.5 * period)]
    keep = ~((cr > kick_at - 0.5 * period) & (cr < kick_at + 1.5 * period))
    before = np.count_nonzero(keep & (cr < kick_at))
    after = np.count_nonzero(keep & (cr > kick_at))
    if before < 4 or after < 4:
        raise ValueError(f"{before} and {after} crossings either side of the instant: four needed")
    k = np.round((cr - cr[0]) / period)
    cols = np.column_stack([np.ones(cr.size), k, k ** 2, (cr > kick_at).astype(float)])
    sol, *_ = np.linalg.lstsq(cols[keep], cr[keep], rcond=None)
    resid = cr[keep] - cols[keep] @ sol
    k_at = (kick_at - sol[0]) / sol[1]
    f_at = 1.0 / (sol[1] + 2 * sol[2] * k_at)
    tv, vv = vc
    return float(sol[3]), float(f_at), float(np.interp(kick_at, tv, vv)), float(np.max(abs(resid)))


def calibrate(header, netlist, folder, band, vdd, n_fet, pre, step, start=None,
              cycles=CAL_CYCLES, name="cal"):
    """CYCLES reference cycles of the deck in the lock state, the first
    sampling instant on ph0's crossing (no phase error): from the pre-run's
    state, or from START (a state of an earlier calibration run, as
    returned here).  The free frequency and the sampler's kick (the phase
    ph0 loses when the switches connect it to the hold nodes) over the last
    cycle come from the run's crossings (free_and_kick), so neither the
    pre-run's frequency nor the control's common mode, which settles in the
    first cycles after the pre-run's preset, enters them.  The run goes on to
    SNAP_LEAD before the next reference edge, where its state is taken.
    Returns a dict: kick (s), f (Hz) and vc (V) at the last instant, and
    the next start: its state and time, ph0's rising crossing and the
    divided edge nearest the next sampling instant."""
    if start is None:
        s1, ref_first, _ = place(pre, start_ps=0.0)
        state = pre["state"]
    else:
        s1 = start["cross"] - start["t_snap"]
        ref_first = s1 - pre["d_samp"]
        state = start["state"]
    t_snap = ref_first + cycles * T_REF - SNAP_LEAD
    tstop = s1 + cycles * T_REF + T_TAIL
    vec = from_state(header, netlist, folder, name, band, vdd, n_fet, pre, ref_first, tstop,
                     step, state, save_all=True)
    t, p, n, vp, vn, pb, dv = need(vec, "time", "v(x1.ph0p)", "v(x1.ph0n)", "v(x1.vcp)",
                                   "v(x1.vcn)", "v(x1.xcore.pulse)", "v(div_clk)")
    s = edges.crossings(t, pb, vdd / 2, rising=False)
    if s.size < cycles + 1:
        raise ngspice.SimError(f"{name}: {s.size} sampling instants, {cycles + 1} needed")
    up = edges.crossings(t, p - n, 0.0)
    divr = edges.crossings(t, dv, vdd / 2)
    if not divr.size:
        raise ngspice.SimError(f"{name}: no divided edge")
    nxt = float(s[cycles])
    if not t_snap < nxt:
        raise ngspice.SimError(f"{name}: the state would be taken at {t_snap * 1e9:.3f} ns, "
                               f"after the sampling instant at {nxt * 1e9:.3f} ns")
    taken, t_taken = snapshot(vec, t_snap)
    out = {"start": {"state": taken, "t_snap": t_taken, "cross": nxt + edges.nearest(up, nxt),
                     "t_div": nxt + edges.nearest(divr, nxt)}}
    e = [edges.nearest(up, x) for x in s[:cycles + 1]]
    cm = (vp + vn) / 2
    print(f"# {name}: phase error a sampling instant (ps) "
          + " ".join(f"{x * 1e12:+.2f}" for x in e)
          + "; control's common mode (mV) "
          + " ".join(f"{np.interp(x, t, cm) * 1e3:.2f}" for x in s[:cycles + 1]), flush=True)
    try:
        kick, f, vc, res = free_and_kick(t, up, s[:cycles + 1], (t, vp - vn))
    except ValueError as err:
        raise ngspice.SimError(f"{name}: {err}")
    out.update(kick=kick, f=f, vc=vc)
    print(f"# {name}: last cycle's kick {kick * 1e12:+.3f} ps, free ring {f / 1e9:.5f} GHz at "
          f"control {vc * 1e3:+.3f} mV (fit residue {res * 1e12:.3f} ps)", flush=True)
    return out


def cm_step_fit(t, cm, t_end):
    """The control's common mode's step response in the common-mode run:
    CM (V) at times T (s, from the run's start, where the held sample
    steps) up to T_END, fitted by cm(0) + A (1 - exp(-t/tau)) (least
    squares in A at each tau of a grid from 0.1 to 30 ns, then the best).
    Returns (A in V, tau in s, the largest residue in V).  Too few points,
    a value not finite, or a best tau at the grid's end (no first-order
    step inside the window) raises ValueError."""
    t, cm = np.asarray(t, float), np.asarray(cm, float)
    m = (t >= 0) & (t <= t_end)
    if np.count_nonzero(m) < 20:
        raise ValueError(f"{np.count_nonzero(m)} points of the common mode: 20 needed")
    t, y = t[m], cm[m] - float(cm[m][0])
    if not np.all(np.isfinite(y)):
        raise ValueError("the common mode is not finite")
    taus = np.geomspace(0.1e-9, 30e-9, 400)
    best = None
    for tau in taus:
        u = -np.expm1(-t / tau)
        a = float(np.dot(u, y) / np.dot(u, u))
        r = float(np.sum((y - a * u) ** 2))
        if best is None or r < best[0]:
            best = (r, tau, a, float(np.max(np.abs(y - a * u))))
    if best[1] in (taus[0], taus[-1]):
        raise ValueError(f"the common mode's step fits best at tau {best[1] * 1e9:.2f} ns, the "
                         f"grid's end: no first-order step in {t_end * 1e9:.2f} ns")
    return best[2], best[1], best[3]


def lock_control(run, kvco):
    """The control at which the free ring of a calibration RUN (its kick,
    free frequency f and control vc at the last instant) gains back the
    sampler's kick each cycle: in lock C1 carries what makes up for it, the
    ring free-running faster by the kick a reference cycle.  KVCO in Hz/V."""
    f_lock = F_TARGET * (1 + run["kick"] / T_REF)
    return run["vc"] + (f_lock - run["f"]) / kvco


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


# ---------------------------------------------------------------- the model's fit
RING_DV = 0.015         # table controls beside the lock control (V): the ring's gain
                        # there, not the chord over +-VC_SPAN
GRID_GAP = 0.005        # a control this close to one already in the table is left out
PARAMS_NAME = "romsa_{corner}_hold.params"


def _module(name, path):
    """The module at PATH (model/ is not a package on this path: benches/model
    holds decks)."""
    import importlib.util
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def fit_module():
    return _module("romsa_model_fit", ROOT / "model" / "fit.py")


def sim_module():
    return _module("romsa_model_sim", ROOT / "model" / "sim.py")


def shown(path):
    """PATH relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def table_controls(vc_lock, span=VC_SPAN, dv=RING_DV, gap=GRID_GAP):
    """The ring table's controls: the tune's -SPAN, 0 and +SPAN, and the lock
    control +-DV (each left out when within GAP of one already there)."""
    out = [-span, 0.0, span]
    for v in (vc_lock - dv, vc_lock + dv):
        if all(abs(v - x) >= gap for x in out):
            out.append(v)
    return sorted(round(v, 6) for v in out)


def neighbour(band, measured):
    """The band next to BAND for the table's second measured band: one the
    band search measured already, else BAND + 1 (BAND - 1 at the top code)."""
    for b in (band + 1, band - 1):
        if b in measured and 0 <= b <= 31:
            return b
    return band + 1 if band < 31 else band - 1


def ring_points(header, netlist, folder, band, rec, vc_lock):
    """Tune rows at BAND and its neighbour on table_controls(VC_LOCK): the
    tune's rows as they are (REC from tune), the missing points run here,
    one ringtune call a control (a point then starts from a running ring at
    its own control).  Returns (rows, controls, neighbour, names of the
    runs made here)."""
    from lib import ringtune
    grid = table_controls(vc_lock)
    rows = {}
    for r in rec["rows"]:
        rows[(int(r["band"]), round(float(r["vc"]), 6))] = r
    other = neighbour(band, {b for b, _ in rows})
    f0 = {b: r["f_ghz"] * 1e9 for (b, v), r in rows.items() if v == 0.0}
    made = []
    for k, vc in enumerate(grid):
        todo = [b for b in (band, other) if (b, vc) not in rows]
        if not todo:
            continue
        name = f"fit_ring_v{k}"
        hint = {vc: 1 / f0[todo[0]]} if todo[0] in f0 else None
        fit = fit_module()
        fit.budget(f"{name}, ring tune at bands {todo}, {vc * 1e3:+.1f} mV",
                   fit._tune_ns(todo, 1, {b: 1 / f0.get(b, f0[band]) for b in todo}),
                   fit._fets(netlist, {"delay_cell": 4, "swing_bias": 1, "cml2cmos": 4,
                                       "pulser": 1, "sampler": 1, "gm": 1}),
                   ringtune.MAX_STEP * 1e12)
        for r in ringtune.tune(header, netlist, Path(folder) / "tune", bands=todo, vcs=(vc,),
                               name=name, load="loop", vcm=rec["win"], period_hint=hint):
            rows[(int(r["band"]), round(float(r["vc"]), 6))] = r
        made.append(f"{name} (bands {todo}, {vc * 1e3:+.1f} mV)")
    keep = [r for (b, v), r in sorted(rows.items()) if b in (band, other) and v in grid]
    return keep, grid, other, made


def anchored(table, factor):
    return {key: value * factor for key, value in table.items()}


def hold_fit(header, netlist, folder, band, rec, pre, cal, vc_lock, hold_tab, t, ph, div,
             run_name, cm_step, acq):
    """The model's parameters at the corner from this bench's runs (module
    docstring, step 5); ACQ is fit.acq_params's (up, down, even), run beside
    the hold runs.  Returns (params, head, notes, info)."""
    fit = fit_module()
    cp = ngspice.corner_params(header)
    vdd, rs, cs = cp["vdd"], cp.get("res_scale", 1.0), cp.get("cap_scale", 1.0)
    folder = Path(folder)
    t0 = time.monotonic()
    p = {"t_ref": T_REF}

    laps = {}

    def lap(what, since):
        laps[what] = time.monotonic() - since
        print(f"# time fit {what}: {laps[what]:.0f} s", flush=True)
        return time.monotonic()

    # filter: R, C1, C2 from its differential impedance as the loop loads it,
    # the gm at this bench's code and at the pre-run's crossing level
    lf = fit.measure_lf_ac(header, netlist, folder / "fit", pre["vx"], TRIM)
    p["lf_r"], p["lf_c1"], p["lf_c2"] = lf["r"], lf["c1"], lf["c2"]
    print("# lf: " + fit.lf_note(lf, TRIM).replace("\n", " "), flush=True)
    fit.budget("lf_dv", 0, fit._fets(netlist, {"loop_filter": 1}), points=2)
    dvp, dvn = fit.measure_lf_dv(header, netlist, folder / "fit", vdd)
    p["lf_dv"] = 0.5 * (dvp - dvn)
    t1 = lap("lf_dv", t0)

    # ring: the tune's table, set to the whole deck's frequency and amplitude
    rows, grid, other, made = ring_points(header, netlist, folder, band, rec, vc_lock)
    t1 = lap("ring", t1)
    ring_f, ring_amp, _ = fit.ring_tables(rows)
    # the free ring of the calibration, where the control's common mode has
    # settled (the pre-run's still moves with its preset)
    k_f = cal["f"] / fit.interp(ring_f, band, cal["vc"])
    k_a = pre["amp"] / fit.interp(ring_amp, band, pre["vc_mean"])
    p["ring_f"], p["ring_amp"] = anchored(ring_f, k_f), anchored(ring_amp, k_a)
    bad = [b for b in range(32) if min(p["ring_amp"][(b, v)] for v in grid) <= 0
           or min(p["ring_f"][(b, v)] for v in grid) <= 0]
    if bad:
        raise ngspice.SimError(f"ring table filled from bands {band} and {other} is not "
                               f"positive at band(s) {bad}")
    p["ring_slew_ratio"] = pre["slew"] / (2 * math.pi * pre["f"] * pre["amp"])
    kvco = fit.slope(p["ring_f"], band, vc_lock)
    a_lock = fit.interp(p["ring_amp"], band, vc_lock)

    # sampler
    p["samp_delay"] = pre["d_pin"]
    p["samp_kick"] = cal["kick"]
    p["samp_acq_up"], p["samp_acq_dn"], p["samp_acq_even"] = acq

    # divider path: div_clk against ph0's nearest rising crossing, over the
    # hold run's divided edges, plus a quarter period (fit.py's div_delay)
    s = hold_tab["s"]
    up = edges.crossings(t, ph, 0.0)
    d_edges = edges.crossings(t, div, vdd / 2)
    d_edges = d_edges[(d_edges > s[0]) & (d_edges < s[-1])]
    if d_edges.size < CYCLES - 1:
        raise ngspice.SimError(f"hold: {d_edges.size} divided edges in the ten cycles")
    offs = np.array([-edges.nearest(up, x) for x in d_edges])
    cr = up[(up >= s[0]) & (up < s[-1])]
    period = float(np.polyfit(np.arange(cr.size), cr, 1)[0])
    p["div_delay"] = float(np.mean(offs)) + 0.25 * period
    if p["div_delay"] < 0:
        p["div_delay"] += period

    # gm and pump: a DC sweep at every code, the input at ph0's crossing
    # level, the pump's outputs at the control's common mode
    fit.budget("gm table", 0, fit._fets(netlist, {"gm": 1, "cgm_bias": 1, "cp": 1}),
               points=16 * (int(2 * fit.VID_SPAN / fit.VID_STEP) + 1 + 2))
    gm, off, pump = fit.measure_gm(header, netlist, folder / "gm", vdd, pre["vx"], pre["vcm"],
                                   a_lock)
    p["gm"] = gm
    p["gm_offset"] = off[TRIM]
    t1 = lap("gm", t1)
    p["cp_i"] = {c: 0.5 * (u + d) for c, (u, d) in pump.items()}

    # the control's common-mode path: the ring's gain to it at the lock
    # control (model/fit.py measure_ring_cm_gain); the common mode's rise
    # and time constant from the cm_step run, its target through the gm's
    # law (doc/model.md): A = gm_cm_k (x(vs_lock + dvs)^2 - x(vs_lock)^2)
    p["ring_cm_gain"], ring_cm_note = fit.measure_ring_cm_gain(
        header, netlist, folder / "cm", band, vc_lock, rec["win"], cal["f"])
    g9, i9 = gm[TRIM]
    x_of = lambda v: i9 / g9 * math.tanh(g9 * (v + p["gm_offset"]) / i9)
    x2 = x_of(cm_step["vs_lock"] + cm_step["dvs"]) ** 2 - x_of(cm_step["vs_lock"]) ** 2
    p["gm_cm_k"] = cm_step["a"] / x2
    p["cm_tau"] = cm_step["tau"]
    cm_notes = {
        "ring_cm_gain": ring_cm_note,
        "gm_cm_k": (f"cm_step run (whole deck from the hold's start state, the held sample "
                    f"{cm_step['vs_lock'] * 1e3:+.2f} -> {(cm_step['vs_lock'] + cm_step['dvs']) * 1e3:+.2f} "
                    f"mV, the pump off, no sampling until {cm_step['end'] * 1e9:.2f} ns): the "
                    f"common mode rose {cm_step['a'] * 1e3:.3f} mV from "
                    f"{cm_step['cm0'] * 1e3:.2f} mV, over the gm law's x^2 difference "
                    f"{x2 * 1e6:.1f} mV^2 (gm at code {TRIM})"),
        "cm_tau": (f"cm_step run: first-order fit of the common mode, residue "
                   f"{cm_step['res'] * 1e3:.3f} mV"),
    }
    t1 = lap("cm path", t1)

    # dead zone at the band (the ten cycles visit no other; the table holds
    # its value at every band)
    pfets = fit._fets(netlist, {"pfd_dz": 1, "cp": 1, "gm": 1, "cgm_bias": 1}) + 8
    dz_bands = [band]
    dz, q_least, coinc = fit.measure_pfd(header, netlist, folder / "pfd", dz_bands, rs * cs,
                                         pfets)
    half = {b: 0.5 * (pos - neg) * 1e-12 for b, (pos, neg) in dz.items()}
    centre = {b: 0.5 * (pos + neg) * 1e-12 for b, (pos, neg) in dz.items()}
    p["pfd_d"] = {b: half[band] for b in range(32)}
    p["pfd_offset"] = centre[band] + pre["replica"]
    p["pfd_min_pulse"] = q_least * 1e-15 / p["cp_i"][TRIM]
    lap("pfd", t1)
    fit.check_params(p)
    wall = time.monotonic() - t0

    corner = os.environ.get("SIGNOFF_CORNER", "") or "corner"
    head = [f"romsa model parameters, corner {corner}, from the hold bench's own runs "
            f"(benches/hold.py, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())})",
            f"run folder {run_name}; header {shown(header)}: vdd {vdd}, res_scale {rs}, "
            f"cap_scale {cs}, wire_scale {cp.get('wire_scale', 1)}",
            "runs named below are the decks of that folder: tune/ (ringtune points), pre, "
            f"cal, hold, fit/lf_dv, fit/lf_ac_code{TRIM} (the filter's R, C1, C2), gm/gm_table, "
            "pfd/ (dead-zone sweeps c and f)",
            f"the ten cycles run at band {band} only: ring_f and ring_amp are measured at bands "
            f"{band} and {other}; the other bands are filled by model/fit.py fill_bands",
            f"(period and amplitude linear in the band code); pfd_d is measured at band {band} "
            f"and holds that value at every band", f"fit runs of this bench beyond its hold runs: "
            f"{wall:.0f} s", ""]
    notes = {
        "t_ref": "reference period (s): the bench's reference source",
        "ring_f": (f"ring frequency (Hz): tune points (ringtune, loaded as in the loop) at bands "
                   f"{band} and {other}, controls {', '.join(f'{v * 1e3:+.1f}' for v in grid)} "
                   f"mV;\nrun here: {'; '.join(made) or 'none'};\nevery value times "
                   f"{k_f:.6f}, the calibration's free ring ({cal['f'] / 1e9:.5f} GHz at "
                   f"{cal['vc'] * 1e3:+.2f} mV, whole deck, ph0's crossings fitted over its "
                   f"last cycle) over the table there"),
        "ring_amp": (f"amplitude (V) of ph0p - ph0n on the same points, times {k_a:.5f}: the "
                     f"pre-run's {pre['amp'] * 1e3:.1f} mV over the table at its control"),
        "ring_slew_ratio": (f"pre-run: slew at ph0's rising crossings {pre['slew'] * 1e-9:.3f} "
                            f"mV/ps over 2 pi f a ({pre['f'] / 1e9:.5f} GHz, "
                            f"{pre['amp'] * 1e3:.1f} mV)"),
        "samp_delay": "pre-run: the macro's ref pin rising (vdd/2) to the main pulser's pulse falling",
        "samp_kick": (f"calibration run cal (after {SETTLE_CYCLES} cycles of settle), its "
                      f"cycle {CAL_CYCLES}: the step in ph0's crossings at the instant"),
        "gm": (f"gm_table: DC sweep at each trim code, input common mode {pre['vx']:.4f} V "
               f"(pre-run: ph0's crossing level), isat at +-{a_lock * 1e3:.1f} mV (ring_amp at "
               f"the lock control {vc_lock * 1e3:+.2f} mV)"),
        "gm_offset": f"gm_table: input for zero output at code {TRIM}",
        "lf_r": f"fit/lf_ac_code{TRIM}: " + fit.lf_note(lf, TRIM),
        "lf_c1": "fit/lf_ac: the same fit",
        "lf_c2": "fit/lf_ac: the same fit (C2 with the gm's, switches' and pump's capacitance)",
        "lf_dv": f"fit/lf_dv: operating points, vsel 01 {dvp * 1e3:+.2f} mV, vsel 10 {dvn * 1e3:+.2f} mV",
        "pfd_d": (f"pfd sweeps (benches/lib/deadzone.py): half the dead zone at band {band}, "
                  f"{half[band] * 1e12:.2f} ps, given at every band (not measured there)"),
        "pfd_offset": (f"pfd sweeps: the zone's centre at band {band} "
                       f"({centre[band] * 1e12:+.2f} ps) plus the pre-run's replica pulseb "
                       f"against the sampling instant ({pre['replica'] * 1e12:+.2f} ps)"),
        "pfd_min_pulse": (f"pfd sweeps: least qualified charge {q_least:.3f} fC over cp_i at "
                          f"code {TRIM}"),
        "cp_i": "gm_table: the pump's up and dn currents on the gm's bias line, their mean",
        "div_delay": (f"hold run: div_clk rising less ph0's nearest rising crossing, mean over "
                      f"its {d_edges.size} divided edges ({np.mean(offs) * 1e12:+.2f} ps), plus "
                      f"a quarter of the ring's period over the ten cycles"),
    }
    notes.update(cm_notes)
    info = {"kvco": kvco, "a_lock": a_lock, "k_f": k_f, "k_a": k_a, "grid": grid,
            "other": other, "coincident": coinc, "wall": wall}
    return p, head, notes, info


# ---------------------------------------------------------------- the comparison
# the start state, as model/sim.py step() takes it
STATE_KEYS = ("t0", "phase_err", "vc", "vc1", "vs", "div", "fll_active", "band", "trim", "n",
              "fll_en")
INT_KEYS = ("fll_active", "band", "trim", "n", "fll_en")


def start_state(t, vec, tab, band, vdd, lead=5e-12, quiet=150e-12):
    """The transistor run's state at its first sampling instant s_1 (TAB
    from cycle_table), in STATE_KEYS: t0 = s_1 (s, in the run); phase_err =
    ph0's crossing against it (s, the table's first error); vc = vcp - vcn
    and vc1 = C1's voltage, v(x1.xcore.xlf.x) - v(x1.vcn) (V); vs = the held
    sample sp - sn LEAD before the main pulser's pulse rises ahead of s_1
    (the switches then track ph0 until s_1); div = the nearest divided edge
    against s_1 (s); fll_active at QUIET before s_1 (before the first
    reference edge); the codes.  The run starts from the calibration's
    state after its last cycle, so every pulse takes the steady kick
    (samp_kick) and the state carries none of its own."""
    s1 = float(tab["s"][0])
    at = lambda name, x=s1: float(np.interp(x, t, vec[name]))
    divr = edges.crossings(t, vec["v(div_clk)"], vdd / 2)
    rise = edges.crossings(t, vec["v(x1.xcore.pulse)"], vdd / 2)
    rise = rise[rise < s1]
    if not rise.size or rise[-1] - lead < t[0]:
        raise ValueError("no sampling pulse rising before the first sampling instant")
    track = float(rise[-1]) - lead
    state = {"t0": s1, "phase_err": float(tab["err"][0]),
             "vc": at("v(x1.vcp)") - at("v(x1.vcn)"),
             "vc1": at("v(x1.xcore.xlf.x)") - at("v(x1.vcn)"),
             "vs": at("v(x1.xcore.sp)", track) - at("v(x1.xcore.sn)", track),
             "div": edges.nearest(divr, s1),
             "fll_active": int(at("v(fll_active)", s1 - quiet) > vdd / 2),
             "band": int(band), "trim": TRIM, "n": N_DIV, "fll_en": 1}
    bad = [k for k, v in state.items() if not math.isfinite(v)]
    if bad:
        raise ValueError(f"start state: no value for {bad}")
    return state


def write_lines(path, head, rows):
    text = "".join(f"# {h}\n" if h else "#\n" for h in head)
    text += "".join(" ".join(str(x) for x in r) + "\n" for r in rows)
    Path(path).write_text(text)
    return Path(path)


def write_state(path, state, head):
    return write_lines(path, head, [(k, repr(state[k]) if isinstance(state[k], float)
                                     else state[k]) for k in STATE_KEYS])


def read_state(path):
    """A state file of write_state: every key of STATE_KEYS once, a number."""
    state = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        if len(tok) != 2 or tok[0] not in STATE_KEYS or tok[0] in state:
            raise ValueError(f"{path}:{n}: not a state line: '{line}'")
        try:
            v = float(tok[1])
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number: '{tok[1]}'")
        if not math.isfinite(v):
            raise ValueError(f"{path}:{n}: not a finite number: '{tok[1]}'")
        state[tok[0]] = int(v) if tok[0] in INT_KEYS else v
    missing = [k for k in STATE_KEYS if k not in state]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return state


def write_trajectory(path, err, head):
    return write_lines(path, head, [("err", k, repr(float(e))) for k, e in enumerate(err)])


def read_trajectory(path, instants=CYCLES + 1):
    """The phase error at sampling instants 0..INSTANTS-1 (s) from a file of
    write_trajectory: each instant once, none missing."""
    err = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        try:
            if len(tok) != 3 or tok[0] != "err":
                raise ValueError
            k, v = int(tok[1]), float(tok[2])
        except ValueError:
            raise ValueError(f"{path}:{n}: not a trajectory line: '{line}'")
        if k in err or not 0 <= k < instants or not math.isfinite(v):
            raise ValueError(f"{path}:{n}: instant {k} repeated, out of range or not finite")
        err[k] = v
    missing = [k for k in range(instants) if k not in err]
    if missing:
        raise ValueError(f"{path}: no phase error at instant(s) {missing}")
    return np.array([err[k] for k in range(instants)])


def step_error_pct(transistor, model, cycles=CYCLES):
    """Largest |model - transistor| over the CYCLES sampling instants after
    the start (1..CYCLES), as a share of the transistor's start error |e_0|,
    in %.  Both trajectories must hold CYCLES + 1 finite values and start at
    the same error (within 0.05 ps, the model starting from the state);
    returns (pct, the instant of the largest difference)."""
    tr = np.asarray(transistor, float)
    mo = np.asarray(model, float)
    for what, arr in (("transistor", tr), ("model", mo)):
        if arr.shape != (cycles + 1,):
            raise ValueError(f"{what} trajectory: {arr.size} points, {cycles + 1} expected")
        if not np.all(np.isfinite(arr)):
            raise ValueError(f"{what} trajectory: a point is missing or not finite")
    if not abs(tr[0]) >= MIN_START_PS * 1e-12:
        raise ValueError(f"start error {tr[0] * 1e12:+.2f} ps: no step to compare against")
    if abs(mo[0] - tr[0]) > 0.05e-12:
        raise ValueError(f"the model starts at {mo[0] * 1e12:+.3f} ps, the transistors at "
                         f"{tr[0] * 1e12:+.3f} ps: not the same state")
    gap = np.abs(mo[1:] - tr[1:])
    k = int(np.argmax(gap))
    return float(gap[k] / abs(tr[0]) * 100), k + 1


def worse_of(pos, neg):
    """The worse of the two signs' step_error_pct: (pct, sign), sign +1 for
    POS and -1 for NEG (POS on a tie).  A missing or non-finite figure
    raises ValueError."""
    for what, v in (("+", pos), ("-", neg)):
        if v is None or not math.isfinite(v):
            raise ValueError(f"step_error_pct of the {what} start: {v}")
    return (float(neg), -1) if neg > pos else (float(pos), +1)


def split_signs(tr_pos, mo_pos, tr_neg, mo_neg, cycles=CYCLES):
    """The transistor-minus-model trajectories of a +step and a -step run
    from the same state, split into the part common to both signs (half
    their sum: a start transient, a drift, a lock-point offset) and the
    part that reverses with the step (half their difference: the loop's own
    response).  Each input holds CYCLES + 1 finite phase errors (s).
    Returns (common, reversing) arrays (s)."""
    arrs = []
    for what, a in (("+ transistor", tr_pos), ("+ model", mo_pos), ("- transistor", tr_neg),
                    ("- model", mo_neg)):
        a = np.asarray(a, float)
        if a.shape != (cycles + 1,):
            raise ValueError(f"{what} trajectory: {a.size} points, {cycles + 1} expected")
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{what} trajectory: a point is missing or not finite")
        arrs.append(a)
    d_pos, d_neg = arrs[0] - arrs[1], arrs[2] - arrs[3]
    return 0.5 * (d_pos + d_neg), 0.5 * (d_pos - d_neg)


def split_files(tr_pos, mo_pos, tr_neg, mo_neg, instants=CYCLES + 1):
    """split_signs of four trajectory files (write_trajectory); a missing
    file or a garbled or short one raises ValueError."""
    arrs = []
    for path in (tr_pos, mo_pos, tr_neg, mo_neg):
        if not Path(path).is_file():
            raise ValueError(f"{path}: no such trajectory file")
        arrs.append(read_trajectory(path, instants))
    return split_signs(*arrs, cycles=instants - 1)


def largest(arr):
    """The value of ARR of largest magnitude (its sign kept)."""
    arr = np.asarray(arr, float)
    return float(arr[int(np.argmax(np.abs(arr)))])


def model_run(params_file, state, workdir, cycles=CYCLES):
    """The model from STATE over CYCLES reference cycles (model/sim.py step,
    CYCLES + 1 sampling instants).  Returns its phase error at each (s) and
    step()'s rows."""
    sim = sim_module()
    if not hasattr(sim, "step"):
        raise ngspice.SimError("model/sim.py has no step(): the model cannot start from a state")
    try:
        rows = sim.step(str(params_file), dict(state), cycles + 1, str(workdir))
    except sim.SimError as err:
        raise ngspice.SimError(f"model run failed: {err}")
    try:
        err = np.array([float(r["phase_err"]) for r in rows])
    except (KeyError, TypeError, ValueError) as bad:
        raise ngspice.SimError(f"model run: a row without its phase error ({bad})")
    if err.shape != (cycles + 1,) or not np.all(np.isfinite(err)):
        raise ngspice.SimError(f"model run gave {err.size} phase errors, {cycles + 1} expected")
    return err, rows


def compare(params_file, state, transistor, workdir, cycles=CYCLES):
    """step_error_pct of the model run from STATE against the TRANSISTOR
    trajectory.  Returns (pct, instant, model trajectory)."""
    model, rows = model_run(params_file, state, workdir, cycles)
    try:
        pct, k = step_error_pct(transistor, model, cycles)
    except ValueError as err:
        raise ngspice.SimError(f"no comparison: {err}")
    return pct, k, model, rows


def chain(header, netlist, folder, band, vdd, n_fet, pre, step, kvco, vc, start_ps):
    """From the pre-run's state, trap at STEP: the settle, the calibration
    and, from its end state at the lock control, the two hold runs, the
    cm_step run and (beside them) the sampler's acquisition for the fit.
    VC is the tuned control (the lock control must lie near it).  Returns
    a dict: cal, vc_lock, s1, runs, vecs (by sign), vcm_run, acq, vs_lock,
    cm_end."""
    # the control's common mode settles from the pre-run's preset over the
    # first cycles (about 5 ns at ss) and the ring follows it, so the kick
    # and the lock control come from a second calibration run that starts
    # where the first ends
    settle = calibrate(header, netlist, folder, band, vdd, n_fet, pre, step,
                       cycles=SETTLE_CYCLES, name="settle")
    # the settle's own kick and free ring give a first lock control; the
    # calibration starts there, so that its end state is one the loop holds
    # and the hold's own move is small (2.6 mV at ss when the calibration
    # ran at the settle's control)
    vc_first = lock_control(settle, kvco)
    st = settle["start"]["state"]
    move = vc_first - (st["x1.vcp"] - st["x1.vcn"])
    settle["start"]["state"] = shifted(st, move)
    print(f"# settle: first lock control {vc_first * 1e3:+.2f} mV; the calibration starts "
          f"there (control moved by {move * 1e3:+.3f} mV)", flush=True)
    cal = calibrate(header, netlist, folder, band, vdd, n_fet, pre, step, start=settle["start"],
                    cycles=CAL_CYCLES, name="cal")
    kick, start = cal["kick"], cal["start"]
    f_lock = F_TARGET * (1 + kick / T_REF)
    vc_lock = lock_control(cal, kvco)
    if abs(vc_lock - vc) > 2 * VC_SPAN:
        raise ngspice.SimError(f"lock control {vc_lock * 1e3:+.1f} mV is {abs(vc_lock - vc) * 1e3:.0f} mV "
                               f"from the tuned one: not a start in lock")
    # the hold starts from the calibration's state after its last cycle; from
    # there the ring runs free at f_lock, so its next crossing and divided
    # edge come earlier in proportion to the calibration's frequency
    vc_snap = start["state"]["x1.vcp"] - start["state"]["x1.vcn"]
    scale = (cal["f"] + kvco * (vc_snap - cal["vc"])) / f_lock
    s1 = (start["cross"] - start["t_snap"]) * scale - start_ps * 1e-12
    ref_first = s1 - pre["d_samp"]
    div_off = (start["t_div"] - start["t_snap"]) * scale - s1
    print(f"# lock control {vc_lock * 1e3:+.2f} mV (ring free at {f_lock / 1e9:.5f} GHz); "
          f"placed: first sampling instant {s1 * 1e9:.4f} ns after the calibration's state "
          f"({start['t_snap'] * 1e9:.4f} ns into it), divided edge {div_off * 1e12:+.1f} ps "
          f"from it", flush=True)
    tstop = s1 + 2 * start_ps * 1e-12 + CYCLES * T_REF + T_TAIL
    print(f"# control in the state {vc_snap * 1e3:+.2f} mV: moved by "
          f"{(vc_lock - vc_snap) * 1e3:+.3f} mV", flush=True)
    # both signs from the same state, two ngspice processes at once (one
    # thread each): "hold" starts START_PS late, "hold_neg" START_PS early
    held_state = shifted(start["state"], vc_lock - vc_snap)
    runs = {+1: ("hold", s1), -1: ("hold_neg", s1 + 2 * start_ps * 1e-12)}
    # after them (three processes at a time with the acquisition below), the
    # control's common mode's
    # step response on the whole deck (not judged): the same state with the
    # held sample CM_VS from lock's, the reference's first edge a cycle late
    # and the pump off, so the sample stands until CM_END before the first
    # sampling instant (about a ninth of a hold run)
    cm_state = dict(held_state)
    vs_lock = cm_state["x1.xcore.sp"] - cm_state["x1.xcore.sn"]
    cm_state["x1.xcore.sp"] += CM_VS / 2
    cm_state["x1.xcore.sn"] -= CM_VS / 2
    cm_end = s1 + T_REF - CM_END
    # beside them, the sampler's one-pulse acquisition for the model's fit
    # (its block runs need only the band, the lock control and the ring's
    # period), so the bench's wall time does not grow by it
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = {sg: pool.submit(from_state, header, netlist, folder, name, band, vdd, n_fet, pre,
                                x - pre["d_samp"], tstop, step, held_state)
                for sg, (name, x) in runs.items()}
        facq = pool.submit(fit_module().acq_params, header, netlist, folder / "acq", band,
                           vc_lock, pre["vcm"], vdd, 1 / cal["f"])
        fcm = pool.submit(from_state, header, netlist, folder, "cm_step", band, vdd, n_fet, pre,
                          s1 + T_REF - pre["d_samp"], cm_end, step, cm_state, fll_on=False)
        vecs = {sg: f.result() for sg, f in futs.items()}
        vcm_run = fcm.result()
        acq = facq.result()
    return {"cal": cal, "vc_lock": vc_lock, "s1": s1, "runs": runs, "vecs": vecs,
            "vcm_run": vcm_run, "acq": acq, "vs_lock": vs_lock, "cm_end": cm_end}


def at_one_step(run, state_step, step):
    """RUN(STATE_STEP), the chain of runs from a state; where ngspice stops
    on that step (stopped_by_step) and it is not the corner's STEP, RUN(STEP)
    again, the whole chain (a run at another step than its calibration's
    would start off lock).  Returns (RUN's result, the step it took); any
    other error, or a stop at STEP itself, is raised."""
    try:
        return run(state_step), state_step
    except ngspice.SimError as err:
        if state_step == step or not stopped_by_step(err):
            raise
        print(f"# runs from a state stopped at {state_step * 1e12:g} ps ({err}); the settle, "
              f"cal, hold and cm_step runs again at {step * 1e12:g} ps", flush=True)
    return run(step), step


def stopped_by_step(err):
    """True when the SimError ERR is ngspice stopping on its time step."""
    text = str(err).lower()
    return "timestep too small" in text or "transient solution failed" in text


# ---------------------------------------------------------------- main
def main(argv=None):
    start_ps = parse_args(sys.argv[1:] if argv is None else argv)
    header, netlist, folder = ngspice.env()
    vdd = ngspice.corner_params(header)["vdd"]
    text0 = deck(header, netlist, 0, 0.0, vdd, 1e-9, T_REF, 1e-9, "x.raw")
    n_fet = finfets([netlist] + [ANALOG / f"{p}.sp" for p in PARENTS], "romsa_pll",
                    text0.split(".include")[-1])
    print(f"# deck: {n_fet} FinFETs (macro and reference buffer)")

    rec = {}
    band, vc, kvco, vcm = tune(header, netlist, folder, record=rec)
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
    state_step = STATE_STEP.get(corner, step)
    print(f"# runs from a state: trap at {state_step * 1e12:g} ps", flush=True)
    ch, step = at_one_step(
        lambda h: chain(header, netlist, folder, band, vdd, n_fet, pre, h, kvco, vc, start_ps),
        state_step, step)
    cal, vc_lock, s1, runs, vecs, vcm_run, acq, vs_lock, cm_end = (
        ch[k] for k in ("cal", "vc_lock", "s1", "runs", "vecs", "vcm_run", "acq", "vs_lock",
                        "cm_end"))
    vc = vc_lock
    tc, cp_, cn_ = need(vcm_run, "time", "v(x1.vcp)", "v(x1.vcn)")
    try:
        cm_a, cm_tau, cm_res = cm_step_fit(tc, (cp_ + cn_) / 2, cm_end)
    except ValueError as err:
        raise ngspice.SimError(f"cm_step run: {err}")
    cm_step = {"vs_lock": vs_lock, "dvs": CM_VS, "a": cm_a, "tau": cm_tau, "res": cm_res,
               "cm0": float((cp_[0] + cn_[0]) / 2), "end": cm_end}
    print(f"# cm_step: held sample {vs_lock * 1e3:+.2f} -> {(vs_lock + CM_VS) * 1e3:+.2f} mV: "
          f"common mode {cm_step['cm0'] * 1e3:.2f} mV, +{cm_a * 1e3:.3f} mV with tau "
          f"{cm_tau * 1e9:.3f} ns (residue {cm_res * 1e3:.3f} mV, to {cm_end * 1e9:.2f} ns)",
          flush=True)
    res = {sg: read_run(vecs[sg], vdd, runs[sg][0]) for sg in (+1, -1)}
    held = int(all(r["held"] for r in res.values()))

    print(f"band = {band}")
    print(f"vc_mv = {vc * 1e3:.3f}")
    print(f"step_ps = {step * 1e12:g}")
    print(f"start_ps = {start_ps:g}")
    print(f"held = {held}")
    for sg in (+1, -1):
        r, tag = res[sg], "" if sg > 0 else "_neg"
        tab = r["tab"]
        print(f"# {runs[sg][0]} ({'+' if sg > 0 else '-'}{start_ps:g} ps start): held {r['held']}")
        print("#   phase error a sampling instant (ps, crossing minus instant): "
              + " ".join(f"{e * 1e12:+.2f}" for e in tab["err"]))
        print("#   divided edge a sampling instant (ps): "
              + " ".join(f"{d:+.1f}" for d in r["div_off"]))
        print("#   ring cycles a reference cycle: " + " ".join(str(c) for c in tab["count"]))
        print("#   fll_active a reference cycle: " + "".join(str(f) for f in tab["fll"])
              + f"; before the first cycle's report (start-up, not judged): {r['pre_hi']}")
        print("#   held sample a cycle (mV): " + " ".join(f"{h * 1e3:+.1f}" for h in tab["held"]))
        print("#   control a cycle (mV): " + " ".join(f"{v * 1e3:+.2f}" for v in tab["vc"]))
        print("#   control's common mode a sampling instant (mV): "
              + " ".join(f"{v * 1e3:.2f}" for v in r["cm"]))
        print(f"start_error_ps{tag} = {tab['err'][0] * 1e12:.3f}")
        print(f"end_error_ps{tag} = {tab['err'][-1] * 1e12:.3f}")
        print(f"held_sample_mv{tag} = {float(np.mean(tab['held'])) * 1e3:.2f}")
        print(f"control_motion_mv{tag} = {(tab['vc'][-1] - tab['vc_start']) * 1e3:.3f}")
        for w in r["why"]:
            print(f"# not held ({runs[sg][0]}): {w}")
    vec, tab = vecs[+1], res[+1]["tab"]
    t, p, n, dv, idd = need(vec, "time", "v(x1.ph0p)", "v(x1.ph0n)", "v(div_clk)", "i(vdd)")
    s = tab["s"]
    if held:
        print(f"power_mw = {mean_power(t, idd, vdd, s[0], s[-1]) * 1e3:.4f}")
        spur, period = spur_of_step(t, p - n, s)
        print(f"spur_dbc = {spur:.2f}")
        print(f"# ring over the ten cycles: {1e-9 / period:.5f} GHz", flush=True)
    else:
        print("# not held: power and spur are not printed", file=sys.stderr)

    # the model from each run's start
    t0 = time.monotonic()
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    params, head, notes, info = hold_fit(header, netlist, folder, band, rec, pre, cal,
                                         vc_lock, tab, t, p - n, dv, shown(folder), cm_step, acq)
    params_file = folder / PARAMS_NAME.format(corner=corner or "corner")
    fit_module().write_params(params_file, params, head, notes)
    print(f"# model fit ({info['wall']:.0f} s): {params_file}; band {band} and {info['other']} "
          f"at {', '.join(f'{v * 1e3:+.1f}' for v in info['grid'])} mV, the tune's table times "
          f"{info['k_f']:.6f} in f and {info['k_a']:.4f} in amplitude; Kvco "
          f"{info['kvco'] / 1e9:.3f} GHz/V and amplitude {info['a_lock'] * 1e3:.1f} mV at the "
          f"lock control; slew ratio {params['ring_slew_ratio']:.4f}; kick "
          f"{params['samp_kick'] * 1e12:+.3f} ps; Gm {params['gm'][TRIM][0] * 1e6:.3f} uS, "
          f"isat {params['gm'][TRIM][1] * 1e9:.1f} nA, pump {params['cp_i'][TRIM] * 1e6:.3f} uA "
          f"at code {TRIM}; D {params['pfd_d'][band] * 1e12:.2f} ps, offset "
          f"{params['pfd_offset'] * 1e12:+.2f} ps; div_delay {params['div_delay'] * 1e12:.2f} ps; "
          f"common mode: ring {params['ring_cm_gain'] / 1e9:.4f} GHz/V, gm "
          f"{params['gm_cm_k']:.4f} V/V^2, tau {params['cm_tau'] * 1e9:.3f} ns", flush=True)
    pcts, models = {}, {}
    for sg in (+1, -1):
        name, tab = runs[sg][0], res[sg]["tab"]
        try:
            state = start_state(res[sg]["t"], vecs[sg], tab, band, vdd)
        except ValueError as err:
            raise ngspice.SimError(f"{name} run: {err}")
        which = (f"the {name} run of {shown(folder)} (benches/hold.py, corner "
                 f"{corner or 'corner'}, {stamp})")
        write_state(folder / f"{name}_start_state.txt", state,
                    [f"start state at the first sampling instant of {which}",
                     "(model/sim.py step's keys: t0 s in the run, phase_err and div s against "
                     "it, vc, vc1, vs V)", ""])
        write_trajectory(folder / f"{name}_trajectory.txt", tab["err"],
                         [f"phase error (s, ph0's crossing minus the instant) at the sampling "
                          f"instants of {which}", ""])
        print(f"# {name} start state: " + ", ".join(
            f"{k} {state[k] * 1e12:+.3f} ps" if k in ("t0", "phase_err", "div") else
            f"{k} {state[k] * 1e3:+.3f} mV" if k in ("vc", "vc1", "vs") else f"{k} {state[k]}"
            for k in STATE_KEYS), flush=True)
        pct, k, model, rows = compare(params_file, state, tab["err"], folder / f"model_{name}")
        pcts[sg], models[sg] = pct, model
        write_trajectory(folder / f"{name}_model_trajectory.txt", model,
                         [f"the model's phase error (s) from the start state of {which}, "
                          f"parameters {params_file.name}", ""])
        print(f"# {name}: transistor phase error a sampling instant (ps): "
              + " ".join(f"{e * 1e12:+.2f}" for e in tab["err"]))
        print(f"# {name}: model phase error a sampling instant (ps):      "
              + " ".join(f"{e * 1e12:+.2f}" for e in model))
        print(f"# {name}: transistor less model (ps):                     "
              + " ".join(f"{(b - a) * 1e12:+.2f}" for a, b in zip(model, tab["err"])))
        print(f"# {name}: sample a cycle, model (mV): "
              + " ".join(f"{r['vs'] * 1e3:+.1f}" for r in rows[:CYCLES]))
        print(f"# {name}: control at each instant, model (mV): "
              + " ".join(f"{r['vc'] * 1e3:+.2f}" for r in rows))
        print(f"# {name}: ring cycles a cycle, model: "
              + " ".join(str(r["ring_cycles"]) for r in rows[:CYCLES])
              + "; fll_active: " + "".join(str(r["fll_active"]) for r in rows[:CYCLES]))
        print(f"# {name}: largest gap at instant {k}")
        print(f"step_error_pct_{'pos' if sg > 0 else 'neg'} = {pct:.2f}")
    common, rev = split_signs(res[+1]["tab"]["err"], models[+1], res[-1]["tab"]["err"],
                              models[-1])
    print("# part common to both signs, transistor less model (ps): "
          + " ".join(f"{x * 1e12:+.2f}" for x in common))
    print("# reversing part, transistor less model (ps):            "
          + " ".join(f"{x * 1e12:+.2f}" for x in rev))
    print(f"common_part_ps = {largest(common) * 1e12:.3f}")
    print(f"reversing_part_ps = {largest(rev) * 1e12:.3f}")
    step_mean = 0.5 * (abs(res[+1]["tab"]["err"][0]) + abs(res[-1]["tab"]["err"][0]))
    print(f"reversing_part_pct = {abs(largest(rev)) / step_mean * 100:.2f}")
    pct, sg = worse_of(pcts[+1], pcts[-1])
    print(f"# model runs and fit: {time.monotonic() - t0:.0f} s; the worse sign: "
          f"{'+' if sg > 0 else '-'}")
    print(f"step_error_pct = {pct:.2f}")
    return 0 if held else 1


def read_run(vec, vdd, name):
    """The cycle table, verdict and printed extras of one hold run."""
    t, p, n, vp, vn, pb, fll, sp, sn, dv = need(
        vec, "time", "v(x1.ph0p)", "v(x1.ph0n)", "v(x1.vcp)", "v(x1.vcn)",
        "v(x1.xcore.pulse)", "v(fll_active)", "v(x1.xcore.sp)", "v(x1.xcore.sn)", "v(div_clk)")
    try:
        tab = cycle_table(t, p - n, pb, fll, vp - vn, sp - sn, vdd, rising=False)
        held, why = judge(tab)
    except ValueError as err:
        raise ngspice.SimError(f"{name} run cannot be judged: {err}")
    s = tab["s"]
    divr = edges.crossings(t, dv, vdd / 2)
    return {"t": t, "tab": tab, "held": held, "why": why,
            "div_off": [edges.nearest(divr, x) * 1e12 for x in s],
            "pre_hi": int(np.max(fll[(t >= s[0]) & (t < s[1] + FLL_LAG)]) > vdd / 2),
            "cm": [float(np.interp(x, t, (vp + vn) / 2)) for x in s]}


def parse_args(argv):
    """--start-ps X (default START_PS): the size of the start error, ps; a
    finite number from MIN_START_PS to MAX_START_PS, else a clear error."""
    import argparse
    ap = argparse.ArgumentParser(prog="hold.py", description="hold bench, both signs")
    ap.add_argument("--start-ps", default=str(START_PS),
                    help=f"start error in ps, both signs run ({MIN_START_PS:g} to "
                         f"{MAX_START_PS:g}; default {START_PS:g})")
    args = ap.parse_args(argv)
    try:
        x = float(args.start_ps)
    except ValueError:
        ap.error(f"--start-ps: not a number: '{args.start_ps}'")
    if not math.isfinite(x) or not MIN_START_PS <= x <= MAX_START_PS:
        ap.error(f"--start-ps: {args.start_ps} ps is outside {MIN_START_PS:g} to "
                 f"{MAX_START_PS:g} ps (its size: both signs run)")
    return x


if __name__ == "__main__":
    ngspice.bench_main(main)
