#!/usr/bin/env python3
"""Model bench: block benches -> fit -> real-number model, at one corner.

  1. fit    model/fit.py measures the blocks on transistors at the corner
            and writes the parameter file of doc/model.md into $SIGNOFF_DIR
            (about 10 to 12 minutes of one ngspice thread; its own budget
            lines say what each run costs)
  2. lock   for every N = 14..18, the real-number model with the control
            logic inside it runs from reset release to the lock flag
            (model/sim.py, lock(params, N, workdir)): lock time, and the band
            and trim code the logic chose; then the same on copies of the
            fit with every ring_f scaled 0.94 and 1.06 (CR-4: the ring's
            spread about the fit), for the trim's margin only (0.1 to 1 s a
            run)
  3. loop   the closed loop from the fitted parameters at that band and
            trim, linear and continuous in time (architecture, "Loop
            design"):
              G(s) = Ks Gm Zd(s) Kvco / s exp(-s T/2),   H = G / (1 + G)
            Ks    ring_amp x ring_slew_ratio at the lock control (V/rad: the
                  sampled slope, volts a radian of ring phase)
            Gm    the gm table at the trim code (S)
            Zd    the filter's differential impedance (R + 1/sC1) || 1/sC2
            Kvco  2 pi df/dVc at the lock control (rad/s/V), the slope of the
                  ring table's segment there, as the model interpolates it
            T/2   the hold's half-cycle delay (T = t_ref): DR-1's lesson, the
                  -3 dB point moves 10 % without it
            The lock control is where the table's band runs at N x 250 MHz.

Figures (`name = value`), over every N = 14..18 on the fit's own ring table:
  bw_mhz            -3 dB frequency of |H| after trim: of the five N, the one
                    farthest from 10 MHz (each N on a comment line)
  peaking_db        largest over N of max |H| in dB
  bw_untrimmed_mhz  -3 dB frequency at trim code 9 (Gm0), the one farthest from 10 MHz
                    (bw_untrimmed_spread_mhz: largest less smallest over N)
  lock_us           largest over N of the model's reset-release-to-lock time
  bw_trim_m2_mhz    smallest over N of the -3 dB frequency with the code two
                    below the one the logic chose (clamped at 0), and
  bw_trim_p2_mhz    largest over N with it two above (clamped at 31): how far
                    a trim that errs by two codes moves the bandwidth
                    (DR-5, LR-5; doc/trim.md); no row judges them
  trim_margin_codes least over N = 14..18 and over the ring table scaled
                    0.94, 1.00 and 1.06 of the chosen code's distance from
                    the nearer end of 0..31, min(code, 31 - code); a run that
                    sets trim_fail or band_fail counts -1 (CR-4: at least 2)
  vc_low_mv_nN, vc_high_mv_nN   for each N, the control's lowest and highest
                    value (mV, read at the reference edges) after the loop
                    closes: from the hold's release at the ladder step to the
                    end of the run, the first overshoot included (printed,
                    not gated)
  vc_lock_low_mv_nN, vc_lock_high_mv_nN   the same from the lock flag to the
                    end of the run (the HOLD_CYCLES cycles the lock bench
                    runs in lock): where the loop rests
  static_span_low_mv, static_span_high_mv   the span of control at which the
                    sampler bench judges static phase, from this bench's own
                    fit (static_span): [-max(band step, 2 dV), +dV], dV the
                    fit's lf_dv, the band step the control below mid at which
                    the band nearest 4 GHz at mid runs as fast as the next
                    slower band does at mid
and comment lines with every N's band, trim, trim_fail, lock control, Ks, Gm,
Kvco, phase margin.  Static phase is judged where the loop rests, so the
gate is on the settled lock control: a vc_lock_low or vc_lock_high outside
the span exits non-zero, naming N and the figure, after every figure has
printed; an extreme after the closing outside it (the first overshoot) is
printed as a comment and not gated.  A fit that fails, a model run that fails or does not
lock, a band search that fails, a loop with no phase margin or no -3 dB point
exits non-zero with its reason, and no figure.
"""
import importlib
import importlib.machinery
import importlib.util
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# the bench's own folder would shadow the model package (model/) by this
# file's name: drop it, and reach benches/lib by its full path below
_here = str(Path(__file__).resolve().parent)
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != Path(_here)]


def _model_package():
    """The package model/ of the repository, whatever else is on sys.path."""
    want = (ROOT / "model").resolve()
    mod = sys.modules.get("model")
    if mod is not None and any(Path(q).resolve() == want for q in getattr(mod, "__path__", [])):
        return mod
    spec = importlib.machinery.PathFinder.find_spec("model", [str(ROOT)])
    if spec is None:
        raise ImportError(f"no package model in {ROOT}")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["model"] = mod
    spec.loader.exec_module(mod)
    return mod


_model_package()
fit = importlib.import_module("model.fit")
from lib import ngspice  # noqa: E402  (benches/ is on sys.path through model.fit)

N_LIST = (14, 15, 16, 17, 18)
RING_SCALES = (0.94, 1.06)   # the ring table's spread for the trim margin (1.00: the fit's own runs)
MISSED_MARGIN = -1           # trim_margin_codes of a run that set trim_fail or band_fail
MAX_CYCLES = 2500      # reference cycles a lock run may take (10 us): a lock past the
                       # 3 us of row lock_time is still measured, and judged by the row
TARGET_MHZ = 10.0
UNTRIMMED = fit.MIDDLE_CODE   # 9: Gm0
M3DB = 1 / math.sqrt(2)
F_LO, F_HI = 1e4, 1e9        # the frequency range searched (Hz)
GRID = 6000                  # log-spaced points over it before refining


# ---------------------------------------------------------------- the loop
def open_loop(f, ks, gm, r, c1, c2, kvco, delay):
    """G(j 2 pi f): KS (V/rad) x GM (S) x Zd x KVCO (rad/s/V) / s x
    exp(-s DELAY), Zd = (R + 1/sC1) || 1/sC2 (Ohm).  F may be an array."""
    s = 2j * np.pi * np.asarray(f, float)
    z1 = r + 1 / (s * c1)
    zd = z1 / (1 + s * c2 * z1)
    return ks * gm * zd * kvco / s * np.exp(-s * delay)


def closed_loop(f, *loop):
    g = open_loop(f, *loop)
    return g / (1 + g)


def _bisect(fun, a, b, it=200):
    """Root of FUN between A and B (FUN(A), FUN(B) of opposite signs), in log f."""
    fa = fun(a)
    for _ in range(it):
        m = math.sqrt(a * b)
        fm = fun(m)
        if (fm < 0) == (fa < 0):
            a, fa = m, fm
        else:
            b = m
        if b / a - 1 < 1e-10:
            break
    return math.sqrt(a * b)


def loop_figures(ks, gm, r, c1, c2, kvco, delay, f_lo=F_LO, f_hi=F_HI):
    """-3 dB frequency (Hz), peaking (dB), its frequency, the unity-gain
    frequency of G (Hz) and the phase margin (degrees) of the loop.  The
    -3 dB point is the first frequency above the peak where |H| falls to
    1/sqrt 2.  Raises ValueError for a loop with no phase margin (unstable
    in closed loop) or with no -3 dB point in [F_LO, F_HI]."""
    loop = (ks, gm, r, c1, c2, kvco, delay)
    for name, v in zip(("ks", "gm", "r", "c1", "c2", "kvco", "delay"), loop):
        if not math.isfinite(v) or v < 0 or (v == 0 and name not in ("c2", "delay")):
            raise ValueError(f"loop: {name} = {v!r}")
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), GRID)
    g = open_loop(f, *loop)
    h = abs(g / (1 + g))
    # unity gain and phase margin (|G| falls through 1 once for this loop)
    above = np.nonzero(abs(g) >= 1)[0]
    if not above.size or above[-1] == f.size - 1:
        raise ValueError("loop: |G| does not fall through 1 in the range")
    k = above[-1]
    fc = _bisect(lambda x: abs(open_loop(x, *loop)) - 1, f[k], f[k + 1])
    # phase of G unwrapped from the lowest frequency, where it is -180 deg
    # plus the zero's lead (two integrators)
    phase = np.unwrap(np.angle(g))
    pm = 180 + math.degrees(float(np.interp(math.log(fc), np.log(f), phase)))
    if not pm > 0:
        raise ValueError(f"loop: phase margin {pm:.1f} degrees, unstable")
    # peak: grid maximum, refined by golden section in log f
    i = int(np.argmax(h))
    a, b = f[max(i - 1, 0)], f[min(i + 1, f.size - 1)]
    mag = lambda x: abs(closed_loop(x, *loop))     # noqa: E731
    gr = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        x1 = math.exp(math.log(b) - gr * (math.log(b) - math.log(a)))
        x2 = math.exp(math.log(a) + gr * (math.log(b) - math.log(a)))
        if mag(x1) < mag(x2):
            a = x1
        else:
            b = x2
    f_pk = math.sqrt(a * b)
    peak = max(mag(f_pk), float(h[i]))
    below = np.nonzero((h < M3DB) & (f > f[i]))[0]
    if not below.size:
        raise ValueError("loop: |H| stays above -3 dB in the range")
    j = below[0]
    bw = _bisect(lambda x: mag(x) - M3DB, f[j - 1], f[j])
    return {"bw_hz": bw, "peak_db": 20 * math.log10(peak), "f_peak_hz": f_pk, "fc_hz": fc,
            "pm_deg": pm}


def loop_at(p, band, trim, n):
    """The loop's quantities from fitted parameters P (fit.read_params) at
    BAND and TRIM code for divide ratio N: lock control, Ks, Gm, Kvco, R,
    C1, C2 and the hold delay.  Raises ValueError when the band cannot
    reach N x f_ref within its grid."""
    f = n / p["t_ref"]
    vc = fit.lock_control(p["ring_f"], band, f)
    if vc is None:
        raise ValueError(f"band {band} does not reach {f / 1e9:.3f} GHz on its grid")
    if trim not in p["gm"]:
        raise ValueError(f"no gm entry at trim code {trim}")
    amp = fit.interp(p["ring_amp"], band, vc)
    return {"vc": vc, "ks": amp * p["ring_slew_ratio"], "gm": p["gm"][trim][0],
            "kvco": 2 * math.pi * fit.slope(p["ring_f"], band, vc), "r": p["lf_r"],
            "c1": p["lf_c1"], "c2": p["lf_c2"], "delay": p["t_ref"] / 2, "amp": amp}


def figures_at(p, band, trim, n):
    q = loop_at(p, band, trim, n)
    res = loop_figures(q["ks"], q["gm"], q["r"], q["c1"], q["c2"], q["kvco"], q["delay"])
    res.update(q)
    return res


def trim_off2(code, lo=min(fit.CODES), hi=max(fit.CODES)):
    """The codes two below and two above CODE, clamped to LO..HI."""
    if not lo <= code <= hi:
        raise ValueError(f"trim code {code} outside {lo}..{hi}")
    return max(code - 2, lo), min(code + 2, hi)


def farthest(values, target=TARGET_MHZ):
    """The value of VALUES farthest from TARGET (the worst for a window
    around it)."""
    return max(values, key=lambda v: abs(v - target))


def trim_margin(r, lo=min(fit.CODES), hi=max(fit.CODES)):
    """The chosen code's distance from the nearer end of LO..HI, or
    MISSED_MARGIN for a run R that set trim_fail or band_fail."""
    if r["trim_fail"] or r["band_fail"]:
        return MISSED_MARGIN
    code = int(r["trim"])
    if not lo <= code <= hi:
        raise ValueError(f"trim code {code} outside {lo}..{hi}")
    return min(code - lo, hi - code)


def ring_scaled(source, factor, dest):
    """A copy of the parameter file SOURCE with every ring_f value times
    FACTOR (the ring's spread about the fit: band, Kvco and all), said so in
    its first line; everything else as fitted."""
    lines = Path(source).read_text().splitlines()
    out = [f"# {Path(source).name} with every ring_f scaled {factor:g} (benches/model.py, "
           f"the trim's margin)"]
    seen = 0
    for line in lines:
        tok = line.split("#", 1)[0].split()
        if tok[:1] == ["ring_f"]:
            if len(tok) != 4:
                raise ngspice.SimError(f"{source}: ring_f line '{line}' is not 'ring_f BAND VC F'")
            line = f"ring_f {tok[1]} {tok[2]} {factor * float(tok[3]):.7e}"
            seen += 1
        out.append(line)
    if not seen:
        raise ngspice.SimError(f"{source}: no ring_f lines to scale")
    Path(dest).write_text("\n".join(out) + "\n")
    return Path(dest)


def margin_runs(sim, params, folder, scales=RING_SCALES, n_list=N_LIST):
    """{(scale, n): sim.lock's dict} on ring-scaled copies of PARAMS.  Lock
    is not asked of them (the code is chosen before the loop closes); it is
    printed.  A run that a model check stops after lock (a slip) is printed
    with its check and run again without the checks made while locked, for
    its code; a run that stops otherwise raises SimError."""
    out = {}
    work = Path(folder)
    work.mkdir(parents=True, exist_ok=True)
    for k in scales:
        path = ring_scaled(params, k, work / f"ring_x{k:.2f}.params")
        for n in n_list:
            check = None
            for plusargs in ((), ("+rnm_no_lock_checks",)):
                try:
                    r = sim.lock(str(path), n, str(work), max_cycles=MAX_CYCLES, plusargs=plusargs)
                    break
                except Exception as err:
                    checks = [l.strip() for l in str(err).splitlines() if "romsa_model check" in l]
                    if plusargs or not checks:
                        raise ngspice.SimError(f"model run N = {n}, ring x{k:.2f} failed: "
                                               f"{type(err).__name__}: {err}")
                    check = checks[0]
                finally:
                    if (work / "run.log").is_file():
                        (work / "run.log").replace(work / f"run_x{k:.2f}_n{n}.log")
            out[(k, n)] = dict(r, check=check)
            lock = f"{r['lock_us']:.3f} us" if r["locked"] else "not locked"
            print(f"# ring x{k:.2f}, N = {n}: band {r['band']}, trim {r['trim']}, trim_fail "
                  f"{int(bool(r['trim_fail']))}, band_fail {int(bool(r['band_fail']))}, {lock}; "
                  f"margin {trim_margin(r)}", flush=True)
            if check:
                print(f"#   MODEL CHECK after lock (the code read from a rerun without the lock "
                      f"checks; no row of this bench judges it): {check}", flush=True)
    return out


# static phase's span and the settled lock control (model/fit.py, shared
# with model/sweep.py)
static_span, lock_controls, span_failures = fit.static_span, fit.lock_controls, fit.span_failures
T_RELEASE, HOLD_CYCLES = fit.T_RELEASE, fit.LOCK_HOLD_CYCLES


# ---------------------------------------------------------------- the bench
LOCK_KEYS = ("locked", "lock_us", "band", "trim", "trim_fail", "band_fail", "wall_s", "vc_lo",
             "vc_hi", "trace")


def lock_runs(sim, params, folder, n_list=N_LIST):
    """model.sim.lock for every N, in one work folder (the model is the one
    build of `make model-build`, build/model-build; each run's log is kept as
    run_nN.log); raises SimError with the reason on a run that fails, does
    not lock, whose band search failed, or when that build is missing or
    older than its sources."""
    out = {}
    work = Path(folder)
    work.mkdir(parents=True, exist_ok=True)
    for n in n_list:
        t0 = time.monotonic()
        try:
            r = sim.lock(str(params), n, str(work), max_cycles=MAX_CYCLES,
                         trace=work / f"trace_n{n}.txt")
        except Exception as err:               # the model's own error, with its reason
            raise ngspice.SimError(f"model run N = {n} failed: {type(err).__name__}: {err}")
        finally:
            if (work / "run.log").is_file():
                (work / "run.log").replace(work / f"run_n{n}.log")
        missing = [k for k in LOCK_KEYS if k not in r]
        if missing:
            raise ngspice.SimError(f"model run N = {n}: no {', '.join(missing)} in its result")
        print(f"# model N = {n}: locked {int(bool(r['locked']))}, {r['lock_us']} us, band "
              f"{r['band']}, trim {r['trim']}, trim_fail {int(bool(r['trim_fail']))}, band_fail "
              f"{int(bool(r['band_fail']))} ({r['wall_s']:.1f} s model, "
              f"{time.monotonic() - t0:.1f} s wall)", flush=True)
        if r["band_fail"]:
            raise ngspice.SimError(f"model run N = {n}: the band search failed (band_fail)")
        if not r["locked"]:
            raise ngspice.SimError(f"model run N = {n}: not locked within the run")
        lock_us = float(r["lock_us"])
        if not (math.isfinite(lock_us) and lock_us > 0):
            raise ngspice.SimError(f"model run N = {n}: lock time {r['lock_us']!r}")
        try:
            lo, hi = lock_controls(r["trace"], lock_us)
        except ValueError as err:
            raise ngspice.SimError(f"model run N = {n}: {err}")
        out[n] = dict(r, lock_us=lock_us, band=int(r["band"]), trim=int(r["trim"]),
                      vc_lock_lo=lo, vc_lock_hi=hi)
    return out


def main():
    header, netlist, folder = ngspice.env()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    wire = ngspice.corner_params(header).get("wire_scale", 1.0)
    if wire != 1.0:
        # row bandwidth_wire2 (stretch): the fit at doubled wire loads,
        # bandwidth only, is not built (signoff/pending, key
        # bandwidth_wire2); the whole fit here would take another 10
        # minutes a corner
        raise ngspice.SimError(f"wire_scale {wire:g}: the model bench at doubled wire loads "
                               f"(row bandwidth_wire2) is not built yet")
    wall0 = time.monotonic()
    params = Path(folder) / f"romsa_{corner}.params"
    fit.run(header, netlist, Path(folder) / "fit", out=params)
    p = fit.read_params(params)
    try:
        sim = importlib.import_module("model.sim")
    except ImportError as err:
        raise ngspice.SimError(f"the model (model/sim.py) cannot be imported: {err}")
    runs = lock_runs(sim, params, Path(folder) / "sim")
    # the trim's margin over the ring's spread, run before any figure prints
    margins = {(1.0, n): trim_margin(r) for n, r in runs.items()}
    margins.update({key: trim_margin(r) for key, r in margin_runs(sim, params, Path(folder) / "sim").items()})
    worst = min(margins.values())
    where = [f"x{k:.2f} N = {n}" for (k, n), m in sorted(margins.items()) if m == worst]

    trimmed, untrimmed, off2 = {}, {}, {}
    for n, r in runs.items():
        try:
            trimmed[n] = figures_at(p, r["band"], r["trim"], n)
            untrimmed[n] = figures_at(p, r["band"], UNTRIMMED, n)
            off2[n] = {c: figures_at(p, r["band"], c, n) for c in trim_off2(r["trim"])}
        except ValueError as err:
            raise ngspice.SimError(f"N = {n}, band {r['band']}, trim {r['trim']}: {err}")
    for n, r in runs.items():
        t, u = trimmed[n], untrimmed[n]
        print(f"# N = {n}: band {r['band']}, trim {r['trim']}, trim_fail "
              f"{int(bool(r['trim_fail']))}; lock {r['lock_us']:.3f} us; control "
              f"{t['vc'] * 1e3:+.1f} mV, Ks {t['ks'] * 1e3:.1f} mV/rad, Gm {t['gm'] * 1e6:.3f} uS, "
              f"Kvco {t['kvco'] / 2 / math.pi / 1e9:.3f} GHz/V")
        print(f"#   trimmed: -3 dB {t['bw_hz'] / 1e6:.3f} MHz, peaking {t['peak_db']:.3f} dB at "
              f"{t['f_peak_hz'] / 1e6:.2f} MHz, unity gain {t['fc_hz'] / 1e6:.2f} MHz, phase "
              f"margin {t['pm_deg']:.1f} deg; code {UNTRIMMED}: -3 dB {u['bw_hz'] / 1e6:.3f} MHz, "
              f"peaking {u['peak_db']:.3f} dB")
    for n, r in runs.items():
        lo, hi = trim_off2(r["trim"])
        print(f"#   codes two off: {lo}: -3 dB {off2[n][lo]['bw_hz'] / 1e6:.3f} MHz, "
              f"{hi}: -3 dB {off2[n][hi]['bw_hz'] / 1e6:.3f} MHz (N = {n})")
    bw = [t["bw_hz"] / 1e6 for t in trimmed.values()]
    bwu = [u["bw_hz"] / 1e6 for u in untrimmed.values()]
    print(f"bw_mhz = {farthest(bw):.4f}")
    print(f"peaking_db = {max(t['peak_db'] for t in trimmed.values()):.4f}")
    print(f"bw_untrimmed_mhz = {farthest(bwu):.4f}")
    print(f"bw_untrimmed_spread_mhz = {max(bwu) - min(bwu):.4f}")
    print(f"lock_us = {max(r['lock_us'] for r in runs.values()):.4f}")
    print(f"bw_trim_m2_mhz = {min(off2[n][trim_off2(r['trim'])[0]]['bw_hz'] for n, r in runs.items()) / 1e6:.4f}")
    print(f"bw_trim_p2_mhz = {max(off2[n][trim_off2(r['trim'])[1]]['bw_hz'] for n, r in runs.items()) / 1e6:.4f}")
    print(f"# trim margin (codes from the nearer end, -1: trim_fail or band_fail): least {worst} at "
          + ", ".join(where))
    print(f"trim_margin_codes = {worst}")
    print(f"# bandwidth after trim {min(bw):.3f} to {max(bw):.3f} MHz, at code {UNTRIMMED} "
          f"{min(bwu):.3f} to {max(bwu):.3f} MHz over N = {', '.join(map(str, runs))}")
    # ---- the control where the loop locks, against the static-phase span
    try:
        span = static_span(p["ring_f"], p["lf_dv"])
    except ValueError as err:
        raise ngspice.SimError(str(err))
    print(f"# static-phase span: band {span['band']} ({span['f_band'] / 1e9:.4f} GHz at mid) "
          f"reaches band {span['slower']}'s {span['f_slower'] / 1e9:.4f} GHz at "
          f"{-span['step'] * 1e3:+.2f} mV (one band step below mid); dV {span['dv'] * 1e3:.2f} mV; "
          f"span -max(band step, 2 dV) to +dV")
    print(f"static_span_low_mv = {span['low'] * 1e3:.2f}")
    print(f"static_span_high_mv = {span['high'] * 1e3:.2f}")
    for n, r in runs.items():
        print(f"vc_low_mv_n{n} = {r['vc_lo'] * 1e3:.2f}")
        print(f"vc_high_mv_n{n} = {r['vc_hi'] * 1e3:.2f}")
        print(f"vc_lock_low_mv_n{n} = {r['vc_lock_lo'] * 1e3:.2f}")
        print(f"vc_lock_high_mv_n{n} = {r['vc_lock_hi'] * 1e3:.2f}")
    for n, r in runs.items():
        out = [f"{k} {r[k] * 1e3:+.2f} mV" for k in ("vc_lo", "vc_hi")
               if not span["low"] <= r[k] <= span["high"]]
        if out:
            print(f"# N = {n}: after the closing, {', '.join(out)} outside the span (the "
                  f"approach, not gated; the settled lock control is)")
    print(f"# parameter file {params}; bench wall time {time.monotonic() - wall0:.0f} s")
    bad = span_failures(runs, span)
    if bad:
        raise ngspice.SimError("the settled lock control lies outside the static-phase span:\n"
                               + "\n".join(bad))
    return 0


if __name__ == "__main__":
    ngspice.bench_main(main)
