#!/usr/bin/env python3
"""Design review DR-2 on the model: cold starts to lock over the ring's start
phase, both signs of frequency error at the loop's closing, and the lock
offset, at every corner and N = 14, 16 and 18 (the review asks 14 and 18;
16 is its own failing case).

    python3 model/sweep.py [PARAMS ...] [--workdir DIR] [--phases 16]
                           [--offsets-ps -10 0 10] [--n 14 16 18]

PARAMS are model parameter files, one a corner (default: the three fitted in
runs C5 and C6 and committed with their generator, model/fit_{tt,ss,ff}.params).  For each file, N and lock
offset, the runs are (a fixed list, no randomness):

  auto       the logic's own sequence (band search, trim, the loop closed at
             the preset ladder's step nearest the lock control), the
             frequency error at closing of whichever sign that leaves;
  fast/slow  BAND and TRIM manual (CTRL.band_manual and trim_manual) in
             the band just faster (fast: the ring above N x 250 MHz at
             vc = 0, so the loop must slow it) and the band just slower
             (slow) than the target, at the trim code the automatic run
             chose at start phase 0.  The logic skips the search, runs the
             trim's two windows at +-dV (keeping the written code) and
             either refuses the band with band_fail, when its counts place
             the lock control past a trim point, or closes the loop from the
             ladder step nearest the lock control.  These give both signs of
             frequency error at every corner and N by construction, through
             the logic's own registers, with the whole start-up (reset, APB,
             warm-up, closing, lock monitor) as the product runs it; a start
             state of the step bench would skip the logic that DR-2's
             "locked" and "fll_active quiet" are read from;

each at ring start phases j / PHASES cycle (j = 0 .. PHASES-1, the phase at
en's rise, +ring_p0), which sweeps the ring's phase at the divider's release
over one ring period, so the first divided edges land all around the dead
zone.  The lock offset is pfd_offset of the file, and that +-10 ps in a
changed copy of the file (written in the workdir; the script says which).

Each run is the lock bench (model/tb_romsa_lock.sv) with 1500 cycles (6 us)
to lock and 128 cycles after it under the model's lock checks (fll_active
low, N ring cycles a reference cycle, the band still).  A run is
  ok        locked within 3 us of reset release, and quiet after
  late      locked after 3 us
  parked    never locked in 6 us, or fll_active high after lock (a model
            check), i.e. sitting with the pump firing
  check     another model check failed after lock
  off_grid  locked, but the control left the ring_f grid of its band after
            the closing (the model there extends the table's end segment,
            past the window the fit measured: not a figure to trust)
  refused   a manual band that ended in band_fail (never locked) where the
            file's own table puts its lock control past +-lf_dv: the
            target lies below the band's frequency at +lf_dv or above that
            at -lf_dv.  A clear error for a band out of reach: not a failure
  wrong_refusal  band_fail where the table puts the lock control inside
            the trim points, or in an automatic run
  not_refused    a manual band out of reach by the table that did not end in
            band_fail
  off_span  locked, but the control from the lock flag to the run's end
            (where the loop rests; fit.lock_controls on the run's trace)
            lies outside the span at which the sampler bench judges static
            phase, from the file's own table (fit.static_span: -max(band
            step, 2 dV) to +dV), as the model bench gates it
Within REACH_MARGIN (half a count of the trim's 96-cycle window, 1/384 of
f) of a trim point's frequency the logic's half counts may read either way,
so there a refusal counts as refused and a lock is judged as any other.
One line a run, then the summary:
  dr2_runs = R, dr2_parked = P, dr2_late = L, dr2_check = C,
  dr2_off_grid = G, dr2_refused = F, dr2_wrong_refusal = W,
  dr2_not_refused = U, dr2_off_span = O,
  dr2_slowest_us = X (slowest lock of the runs that locked),
  dr2_slowest_acquire_cycles = A (the most reference cycles from the loop's
  closing to locked; ACQUIRE's time-out in rtl/ is twice the largest seen),
  dr2_ferr_pos / dr2_ferr_neg (runs by the sign of the ring's frequency
  error where the loop closed), dr2_failed_auto / _fast / _slow (runs
  neither ok nor refused, by mode), and a line for each failing case.
A run that fails to run (not a model check) stops the sweep: the script
prints its reason and exits 1 with no summary.  The sweep runs the build
that `make model-build` leaves in build/model-build (model/sim.py); with
none, or one older than its sources, it says so and exits 1.
"""
import argparse
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import fit  # noqa: E402
import sim  # noqa: E402

FITS = Path(__file__).resolve().parent
DEFAULT_PARAMS = [FITS / f"fit_{c}.params" for c in ("tt", "ss", "ff")]
F_REF = 250e6
LOCK_LIMIT_US = 3.0
MAX_CYCLES = 1500           # 6 us: a late lock still gets its time
HOLD_CYCLES = 128           # cycles under the lock checks after lock
CTRL_AUTO = 0x03            # enable, start
CTRL_MANUAL = 0x1B          # enable, start, band_manual, trim_manual
TRIM_WINDOW = 96            # reference cycles a trim window counts (rtl/romsa_ctrl.sv)
REACH_MARGIN = 1.0 / (4 * TRIM_WINDOW)   # half a count of a window, as a share of f
GOOD = ("ok", "refused")


def offset_copy(params, delta, workdir):
    """A copy of PARAMS with pfd_offset moved by DELTA (s); (path, old, new)."""
    lines = Path(params).read_text().splitlines(True)
    out, old = [], None
    for line in lines:
        tok = line.split("#", 1)[0].split()
        if tok and tok[0] == "pfd_offset":
            if old is not None or len(tok) != 2:
                raise SystemExit(f"sweep: {params}: pfd_offset given twice or not 'pfd_offset VALUE'")
            old = float(tok[1])
            line = (f"# pfd_offset moved by {delta * 1e12:+.1f} ps for the DR-2 sweep "
                    f"(model/sweep.py; it was {old:.7e})\npfd_offset {old + delta:.7e}\n")
        out.append(line)
    if old is None:
        raise SystemExit(f"sweep: {params}: no pfd_offset line")
    if delta == 0.0:
        return Path(params), old, old
    path = Path(workdir) / f"{Path(params).stem}_pfd{delta * 1e12:+.0f}ps.params"
    path.write_text("".join(out))
    return path, old, old + delta


def side_bands(p, n):
    """The bands just faster and just slower than N x F_REF at vc = 0, each
    with its lock control (None when the target is off its ring_f grid)."""
    target = n * F_REF
    f0 = {b: fit.interp(p["ring_f"], b, 0.0) for b in fit.BANDS}
    faster = [b for b in fit.BANDS if f0[b] > target]
    slower = [b for b in fit.BANDS if f0[b] < target]
    if not faster or not slower:
        raise SystemExit(f"sweep: N = {n}: {target / 1e9:.2f} GHz is outside the bands at vc = 0")
    fast, slow = max(faster), min(slower)      # band 0 is the fastest
    return {"fast": (fast, f0[fast], fit.lock_control(p["ring_f"], fast, target)),
            "slow": (slow, f0[slow], fit.lock_control(p["ring_f"], slow, target))}


def reach(p, band, n):
    """Whether BAND can lock N x F_REF within the trim points by the table
    of p: 'in' (f(-lf_dv) < target < f(+lf_dv), each by more than
    REACH_MARGIN of the target), 'out' (past a trim point by more than the
    margin) or 'edge' (within it); with the frequencies at -dV and +dV."""
    target, dv = n * F_REF, p["lf_dv"]
    f_minus, f_plus = fit.interp(p["ring_f"], band, -dv), fit.interp(p["ring_f"], band, dv)
    margin = REACH_MARGIN * target
    if f_plus < target - margin or f_minus > target + margin:
        return "out", f_minus, f_plus
    if f_plus > target + margin and f_minus < target - margin:
        return "in", f_minus, f_plus
    return "edge", f_minus, f_plus


def grid(p, band):
    """The ring_f grid's ends (V) at BAND."""
    vcs = [vc for (b, vc) in p["ring_f"] if b == band]
    return min(vcs), max(vcs)


def one(params, n, workdir, mode, p0, band=None, trim=None, p=None, where=None):
    """One cold start; a dict with the run's status and figures, or
    SystemExit when the run fails to build or run.  WHERE is the manual
    band's reach by the table (reach()), None for an automatic run."""
    args = [f"+hold_cycles={HOLD_CYCLES}"]
    if mode == "auto":
        args.append(f"+ctrl={CTRL_AUTO}")
    else:
        args += [f"+ctrl={CTRL_MANUAL}", f"+band={band}", f"+trim={trim}"]
    try:
        r = sim.lock(params, n, workdir, max_cycles=MAX_CYCLES, ring_p0=p0, plusargs=args,
                     trace=Path(workdir) / "trace.txt")
    except sim.SimError as e:
        status, why = from_checks(str(e))
        if status is None:
            raise SystemExit(f"sweep: run failed ({params}, N = {n}, {mode}, p0 = {p0}):\n{e}")
        if where == "out":
            status, why = "not_refused", f"out of reach by the table, but a model check: {why}"
        return {"status": status, "locked": None, "lock_us": None, "band": band, "trim": trim,
                "f_close": None, "fll_tail": None, "acquire_cycles": -1, "searched": -1, "why": why}
    status, why = classify(r, p, where)
    if r["locked"]:
        try:
            r["vc_lock"] = fit.lock_controls(r["trace"], r["lock_us"], hold=HOLD_CYCLES)
        except ValueError as e:
            raise SystemExit(f"sweep: run ({params}, N = {n}, {mode}, p0 = {p0}): {e}")
        if status == "ok":
            status, why = on_span(r["vc_lock"], span_of(p))
    r.pop("trace", None)
    return dict(r, status=status, why=why)


def span_of(p):
    """fit.static_span of parameters p (a table lookup, so made again each run)."""
    try:
        return fit.static_span(p["ring_f"], p["lf_dv"])
    except ValueError as e:
        raise SystemExit(f"sweep: {e}")


def on_span(vc_lock, span):
    """("ok", "") when both ends of VC_LOCK (V) lie inside SPAN, else
    ("off_span", why)."""
    lo, hi = vc_lock
    if span["low"] <= lo and hi <= span["high"]:
        return "ok", ""
    return "off_span", (f"lock control {lo * 1e3:+.1f} to {hi * 1e3:+.1f} mV, static-phase span "
                        f"{span['low'] * 1e3:+.1f} to {span['high'] * 1e3:+.1f} mV")


def from_checks(message):
    """(status, why) of a run that a model check stopped: parked when the
    check is fll_active high while locked, check for any other; (None,
    None) when the message has no model check (the run itself failed)."""
    checks = [l.strip() for l in message.splitlines() if "romsa_model check" in l]
    if not checks:
        return None, None
    if any("fll_active high while locked" in c for c in checks):
        return "parked", checks[0]
    return "check", checks[0]


def classify(r, p, where=None):
    """(status, why) of a finished lock run r (sim.lock's dict) on
    parameters p: refused, wrong_refusal, not_refused, parked, late,
    off_grid or ok (see the module's doc).  WHERE is the manual band's
    reach by the table (reach()), None for an automatic run."""
    if r["band_fail"]:
        if r["locked"]:
            return "wrong_refusal", "band_fail and locked"
        if where in ("out", "edge"):
            return "refused", ""
        return "wrong_refusal", ("band_fail in an automatic run" if where is None else
                                 "band_fail, but the table puts the lock control inside the trim points")
    if where == "out":
        return "not_refused", ("locked" if r["locked"] else "not locked") + \
            ", but the table puts the lock control past a trim point"
    if not r["locked"]:
        return "parked", (f"not locked in {MAX_CYCLES} cycles (fll_active high in "
                          f"{r['fll_tail']} of the last 64)")
    if r["lock_us"] > LOCK_LIMIT_US:
        return "late", f"locked at {r['lock_us']:.3f} us"
    lo, hi = grid(p, r["band"])
    if not lo <= r["vc_lo"] <= r["vc_hi"] <= hi:
        return "off_grid", (f"vc {r['vc_lo'] * 1e3:+.1f} to {r['vc_hi'] * 1e3:+.1f} mV after closing, "
                            f"band {r['band']}'s grid {lo * 1e3:+.1f} to {hi * 1e3:+.1f} mV")
    return "ok", ""


def main(argv):
    ap = argparse.ArgumentParser(description="DR-2 sweep on the model")
    ap.add_argument("params", nargs="*", type=Path, help="parameter files, one a corner")
    ap.add_argument("--workdir", type=Path, default=HERE.parent / "build" / "model-sweep")
    ap.add_argument("--phases", type=int, default=16, help="ring start phases over one period")
    ap.add_argument("--offsets-ps", type=float, nargs="+", default=[-10.0, 0.0, 10.0])
    ap.add_argument("--n", type=int, nargs="+", default=[14, 16, 18])
    a = ap.parse_args(argv)
    files = a.params or DEFAULT_PARAMS
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        print(f"sweep: missing parameter file(s): {', '.join(missing)}")
        return 1
    if a.phases < 1:
        print("sweep: --phases must be at least 1")
        return 1
    a.workdir.mkdir(parents=True, exist_ok=True)
    t_start = time.monotonic()
    print(f"# DR-2 model sweep: {len(files)} file(s), N {a.n}, offsets {a.offsets_ps} ps, "
          f"{a.phases} start phases, modes auto/fast/slow; simulator {sim.simulator()}")
    try:
        sim.command(a.workdir)
    except sim.SimError as e:
        print(f"sweep: {e}")
        return 1
    runs = []
    for params in files:
        p = fit.read_params(params)
        name = params.stem
        for n in a.n:
            sides = side_bands(p, n)
            if n == a.n[0]:
                sp = span_of(p)
                print(f"# {name}: static-phase span {sp['low'] * 1e3:+.2f} to "
                      f"{sp['high'] * 1e3:+.2f} mV (band {sp['band']}, band step "
                      f"{sp['step'] * 1e3:.2f} mV, dV {sp['dv'] * 1e3:.2f} mV)")
            where = {}
            for side, (b, f0, vl) in sides.items():
                vls = "off the grid" if vl is None else f"{vl * 1e3:+.1f} mV"
                where[side], f_minus, f_plus = reach(p, b, n)
                print(f"# {name} N = {n}: {side} band {b}, {f0 / 1e9:.4f} GHz at vc = 0 "
                      f"({(f0 - n * F_REF) / 1e6:+.1f} MHz), lock control {vls}, "
                      f"dead zone D {p['pfd_d'][b] * 1e12:.1f} ps; at -+dV "
                      f"{(f_minus / (n * F_REF) - 1) * 100:+.2f} / {(f_plus / (n * F_REF) - 1) * 100:+.2f} % "
                      f"of the target: reach {where[side]}")
            for off in a.offsets_ps:
                path, old, new = offset_copy(params, off * 1e-12, a.workdir)
                if off != 0.0:
                    print(f"# {name}: pfd_offset {old * 1e12:+.2f} -> {new * 1e12:+.2f} ps "
                          f"in a changed copy, {path}")
                trim_auto = None
                for mode in ("auto", "fast", "slow"):
                    for j in range(a.phases):
                        p0 = j / a.phases
                        if mode == "auto":
                            r = one(path, n, a.workdir, mode, p0, p=p)
                            if trim_auto is None:
                                trim_auto = r["trim"]     # start phase 0's, unless it stopped on a check
                        else:
                            if trim_auto is None:
                                raise SystemExit(f"sweep: {name} N = {n}: no automatic run read a trim code back")
                            r = one(path, n, a.workdir, mode, p0, sides[mode][0], trim_auto, p=p,
                                    where=where[mode])
                        ferr = None if not r.get("f_close") else r["f_close"] - n * F_REF
                        r.update(corner=name, n=n, offset_ps=off, mode=mode, p0=p0, ferr=ferr)
                        runs.append(r)
                        lock = "none" if r["lock_us"] is None else f"{r['lock_us']:.3f}"
                        fe = "none" if ferr is None else f"{ferr / 1e6:+.1f}"
                        sc = "none" if r.get("skew_close") is None else f"{r['skew_close'] * 1e12:+.1f}"
                        sp = "none" if r.get("skew_pulse") is None else f"{r['skew_pulse'] * 1e12:+.1f}"
                        print(f"run {name} N={n} offset_ps={off:+.0f} mode={mode} p0={p0:.4f} "
                              f"status={r['status']} lock_us={lock} band={r['band']} trim={r['trim']} "
                              f"ferr_mhz={fe} fll_tail={r['fll_tail']} skew_close_ps={sc} "
                              f"skew_last_pulse_ps={sp} acquire_cycles={r.get('acquire_cycles', -1)} "
                              f"searched={r.get('searched', -1)}"
                              + (f" vc_lock_mv={r['vc_lock'][0] * 1e3:+.1f}..{r['vc_lock'][1] * 1e3:+.1f}"
                                 if r.get("vc_lock") else "")
                              + (f"  # {r['why']}" if r["why"] else ""), flush=True)
    locked = [r["lock_us"] for r in runs if r["lock_us"] is not None]
    n_parked = sum(r["status"] == "parked" for r in runs)
    n_late = sum(r["status"] == "late" for r in runs)
    n_check = sum(r["status"] == "check" for r in runs)
    n_grid = sum(r["status"] == "off_grid" for r in runs)
    n_refused = sum(r["status"] == "refused" for r in runs)
    n_wrong = sum(r["status"] == "wrong_refusal" for r in runs)
    n_kept = sum(r["status"] == "not_refused" for r in runs)
    n_span = sum(r["status"] == "off_span" for r in runs)
    print(f"# {len(runs)} runs in {time.monotonic() - t_start:.0f} s wall")
    print(f"dr2_runs = {len(runs)}")
    print(f"dr2_parked = {n_parked}")
    print(f"dr2_late = {n_late}")
    print(f"dr2_check = {n_check}")
    print(f"dr2_off_grid = {n_grid}")
    print(f"dr2_refused = {n_refused}")
    print(f"dr2_wrong_refusal = {n_wrong}")
    print(f"dr2_not_refused = {n_kept}")
    print(f"dr2_off_span = {n_span}")
    spans = [r["vc_lock"] for r in runs if r.get("vc_lock")]
    if spans:
        print(f"# settled lock control over the locked runs: {min(v[0] for v in spans) * 1e3:+.1f} "
              f"to {max(v[1] for v in spans) * 1e3:+.1f} mV")
    print(f"dr2_slowest_us = {max(locked):.3f}" if locked else "dr2_slowest_us = none")
    acq = [r for r in runs if r.get("acquire_cycles", -1) >= 0]
    if acq:
        worst = max(acq, key=lambda r: r["acquire_cycles"])
        print(f"dr2_slowest_acquire_cycles = {worst['acquire_cycles']}  # {worst['corner']} N = {worst['n']} "
              f"{worst['mode']} p0 = {worst['p0']:.4f} offset {worst['offset_ps']:+.0f} ps")
    else:
        print("dr2_slowest_acquire_cycles = none")
    print(f"dr2_ferr_pos = {sum(1 for r in runs if r['ferr'] is not None and r['ferr'] > 0)}")
    print(f"dr2_ferr_neg = {sum(1 for r in runs if r['ferr'] is not None and r['ferr'] < 0)}")
    for mode in ("auto", "fast", "slow"):
        print(f"dr2_failed_{mode} = {sum(r['mode'] == mode and r['status'] not in GOOD for r in runs)}")
    for mode in ("auto", "fast", "slow"):
        sel = [r["lock_us"] for r in runs if r["mode"] == mode and r["lock_us"] is not None]
        if sel:
            print(f"# {mode}: {len(sel)} locked, {min(sel):.3f} to {max(sel):.3f} us")
    # the refusals and the failures by case
    cases = {}
    for r in runs:
        if r["status"] != "ok":
            key = (r["corner"], r["n"], r["mode"], r["band"])
            cases.setdefault(key, []).append(r["status"])
    for (name, n, mode, band), st in cases.items():
        counts = ", ".join(f"{st.count(s)} {s}" for s in dict.fromkeys(st))
        what = "refused" if set(st) == {"refused"} else "failed"
        print(f"# {what}: {name} N = {n} {mode} (band {band}): {counts} of "
              f"{sum(1 for r in runs if (r['corner'], r['n'], r['mode']) == (name, n, mode))}")
    # where the pump last fired, against the divided edge (from its sampling instant)
    for name in dict.fromkeys(r["corner"] for r in runs):
        sp = [r["skew_pulse"] for r in runs if r["corner"] == name and r.get("skew_pulse") is not None]
        sc = [r["skew_close"] for r in runs if r["corner"] == name and r.get("skew_close") is not None]
        if sc:
            print(f"# {name}: first divided edge after closing {min(sc) * 1e12:+.1f} to "
                  f"{max(sc) * 1e12:+.1f} ps from its sampling instant; last pump pulse at "
                  + (f"{min(sp) * 1e12:+.1f} to {max(sp) * 1e12:+.1f} ps ({len(sp)} runs)" if sp
                     else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
