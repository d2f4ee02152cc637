"""Build and run the model's benches: the lock bench (model/tb_romsa_lock.sv)
and the step bench (model/tb_romsa_step.sv).

lock(params_file, n, workdir, max_cycles=750, ring_p0=0.0, plusargs=())
builds the model with the control logic (rtl/) once a workdir, runs one
cold start to lock at divide ratio n from reset release, and returns what
the bench read back:

    {'locked': 0/1, 'lock_us': float or None, 'band': int, 'trim': int,
     'trim_fail': 0/1, 'band_fail': 0/1, 'f_close': Hz, 'vc_close': V,
     'fll_tail': int, 'skew_close': s, 'skew_pulse': s or None,
     'vc_lo': V, 'vc_hi': V, 'acquire_cycles': int, 'acquire_fail': 0/1,
     'ref_lost': 0/1, 'searched': int, 'wall_s': float}

With trace=FILE the bench writes one line a reference cycle there and the
dict holds it as 'trace' (read_trace: t, vc, f, phase_err, ring_count,
fll_active, skew).

ring_p0 is the ring's phase (cycles) at en's rise; plusargs go to the bench
as they are (tb_romsa_lock's header lists them: +ctrl, +band, +trim,
+hold_cycles).  f_close and vc_close are the ring's frequency and the
control where the loop closes (0 if it never does); fll_tail counts the
cycles with fll_active high in the run's last 64; skew_close is the first
divided edge after the closing minus its sampling instant, skew_pulse that
of the last cycle with a pump pulse after the closing (None: none);
vc_lo and vc_hi are the control's extremes after the closing (V, read at
the reference edges; vc_close both when the loop never closes);
acquire_cycles the reference cycles from the loop's last closing to locked
(-1: no lock), acquire_fail and ref_lost STATUS's bits, searched the band
the search ended on (-1: none, BAND manual).
wall_s is the run's wall
time (not the build's).  A failed build, a run that stops ($fatal, a bad
parameter file), a run without its result line, or a model check ($error)
raises SimError with the simulator's own message.

step(params_file, state, cycles, workdir) runs the loop from a state (see
its docstring): romsa_core with the logic's outputs fixed, from the first
sampling instant t0 for `cycles` instants; one dict an instant.

The simulator is Verilator unless ROMSA_MODEL_SIM=icarus (doc/model.md says
why: a 3 us lock run takes about 0.2 s there and 30 s in Icarus).

The build.  Benches (benches/model.py, benches/hold.py through this module,
model/sweep.py) run the one build that `make model-build` (`python3
model/sim.py --build`) leaves in build/model-build before the sign-off
starts: a missing build, or one older than its sources (the digest of every
source file, as build.stamp and step.stamp keep it), raises SimError with
that reason and the command that makes it.  With ROMSA_MODEL_BUILD=workdir
(the unit tests, and this file's command line) each workdir builds its own
instead, again only when a source changed.

Command line: python3 model/sim.py PARAMS [-n 16] [--workdir build/model]
              python3 model/sim.py --build     (the benches' build)
"""
import hashlib
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TOP = "tb_romsa_lock"
STEP_TOP = "tb_romsa_step"

# the model, package first, the core last; the logic goes between the
# blocks and the top
MODEL_FILES = ["rnm_pkg.sv", "rnm_ring.sv", "rnm_pulser.sv", "rnm_sampler.sv",
               "rnm_gm.sv", "rnm_cp.sv", "rnm_loop_filter.sv", "rnm_pfd_dz.sv",
               "rnm_divider.sv", "romsa_core.sv"]
TOP_FILES = ["romsa_model.sv", "tb_romsa_lock.sv"]
STEP_FILES = ["tb_romsa_step.sv"]
INCLUDES = ["rnm_time.svh"]

# the benches' one build (make model-build)
BUILD_DIR = ROOT / "build" / "model-build"
BUILD_COMMAND = "make model-build"

BUILD_TIMEOUT_S = 900
RUN_TIMEOUT_S = 600

RESULT = re.compile(
    r"^ROMSA_LOCK locked=(\d) lock_us=(\S+) band=(\d+) trim=(\d+) "
    r"trim_fail=(\d) band_fail=(\d) n=(\d+) errors=(\d+) "
    r"f_close=(\S+) vc_close=(\S+) fll_tail=(\d+) skew_close=(\S+) skew_pulse=(\S+) "
    r"vc_lo=(\S+) vc_hi=(\S+)", re.M)
ACQUIRE = re.compile(r"^ROMSA_ACQUIRE acquire_cycles=(-?\d+) acquire_fail=(\d) ref_lost=(\d) "
                     r"searched=(-?\d+)", re.M)


class SimError(RuntimeError):
    """The simulator refused the build or the run; the message is its own."""


def simulator():
    sim = os.environ.get("ROMSA_MODEL_SIM", "verilator")
    if sim not in ("verilator", "icarus"):
        raise SimError(f"ROMSA_MODEL_SIM={sim}: want verilator or icarus")
    return sim


def rtl_files():
    """The logic's sources: rtl/*.sv but benches, romsa_ctrl.sv last."""
    if not (RTL / "romsa_ctrl.sv").is_file():
        raise SimError(f"{RTL / 'romsa_ctrl.sv'} is missing: the model needs the control logic")
    files = sorted(p for p in RTL.glob("*.sv")
                   if not p.name.startswith("tb_") and not p.name.endswith("_tb.sv")
                   and p.name != "romsa_ctrl.sv")
    return files + [RTL / "romsa_ctrl.sv"]


def sources(top=TOP):
    if top == STEP_TOP:
        return [MODEL / f for f in MODEL_FILES + STEP_FILES]
    return ([MODEL / f for f in MODEL_FILES] + rtl_files()
            + [MODEL / f for f in TOP_FILES])


def _digest(sim, files):
    h = hashlib.sha256(sim.encode())
    for f in files + [MODEL / i for i in INCLUDES]:
        h.update(str(f).encode())
        h.update(f.read_bytes())
    return h.hexdigest()


def _stamp(workdir, top):
    return Path(workdir) / ("build.stamp" if top == TOP else "step.stamp")


def prebuilt(top=TOP):
    """The command that runs the benches' build of TOP (build/model-build),
    or SimError when it is missing or older than its sources."""
    sim = simulator()
    tag = "" if top == TOP else "_step"
    exe = (BUILD_DIR / f"obj{tag}" / top) if sim == "verilator" else (BUILD_DIR / f"{top}.vvp")
    stamp = _stamp(BUILD_DIR, top)
    if not exe.exists() or not stamp.exists():
        raise SimError(f"no model build of {top} ({sim}) in {BUILD_DIR}: run `{BUILD_COMMAND}` "
                       f"first (the benches never build the model themselves)")
    if stamp.read_text() != _digest(sim, sources(top)):
        raise SimError(f"the model build of {top} in {BUILD_DIR} is older than its sources "
                       f"(model/, rtl/): run `{BUILD_COMMAND}` again")
    return [str(exe)] if sim == "verilator" else ["vvp", "-n", str(exe)]


def builds_here():
    """Whether each workdir builds its own (ROMSA_MODEL_BUILD=workdir)."""
    mode = os.environ.get("ROMSA_MODEL_BUILD", "")
    if mode not in ("", "workdir"):
        raise SimError(f"ROMSA_MODEL_BUILD={mode}: want workdir, or unset for {BUILD_DIR}")
    return mode == "workdir"


def command(workdir, top=TOP):
    """The command that runs TOP: the workdir's own build with
    ROMSA_MODEL_BUILD=workdir, else the benches' build."""
    return build(workdir, top) if builds_here() else prebuilt(top)


def _run(cmd, cwd, timeout, what):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{what} took over {timeout} s: {' '.join(map(str, cmd))}") from e
    return p


def build(workdir, top=TOP):
    """Build a bench (the lock bench unless top says tb_romsa_step) into
    workdir (again only if a source changed); return the command that runs
    it.  The lock bench keeps obj/ and build.stamp, the step bench
    obj_step/ and step.stamp, so both share a workdir."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sim = simulator()
    files = sources(top)
    tag = "" if top == TOP else "_step"
    stamp = _stamp(workdir, top)
    digest = _digest(sim, files)
    if sim == "verilator":
        exe = workdir / f"obj{tag}" / top
        run_cmd = [str(exe)]
        # one build job: the machine's cores are shared.  The logic's files
        # carry no timescale, so they take the model's.  Warnings are kept in
        # build.log and do not stop the build.
        cmd = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
               f"-I{MODEL}", "--timescale", "1ps/1fs", "--top-module", top,
               "-Mdir", str(workdir / f"obj{tag}"), "-o", top] + [str(f) for f in files]
    else:
        exe = workdir / f"{top}.vvp"
        run_cmd = ["vvp", "-n", str(exe)]
        cmd = ["iverilog", "-g2012", f"-I{MODEL}", "-s", top, "-o", str(exe)] + [str(f) for f in files]
    if exe.exists() and stamp.exists() and stamp.read_text() == digest:
        return run_cmd
    if stamp.exists():
        stamp.unlink()
    p = _run(cmd, workdir, BUILD_TIMEOUT_S, "the build")
    (workdir / f"build{tag}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not exe.exists():
        raise SimError(f"{sim} build failed (exit {p.returncode}):\n{_tail(p.stdout + p.stderr)}")
    stamp.write_text(digest)
    return run_cmd


def _tail(text, lines=40):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(params_file, n, workdir, max_cycles=750, plusargs=()):
    """Run the lock bench once; return (parsed result, the run's output, wall s)."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    run_cmd = command(workdir)
    params = Path(params_file).resolve()
    cmd = run_cmd + [f"+params={params}", f"+n={int(n)}", f"+max_cycles={int(max_cycles)}"]
    cmd += list(plusargs)
    t0 = time.monotonic()
    p = _run(cmd, Path(workdir).resolve(), RUN_TIMEOUT_S, "the run")
    wall = time.monotonic() - t0
    out = p.stdout + p.stderr
    (Path(workdir).resolve() / "run.log").write_text(out)
    m = RESULT.search(out)
    if p.returncode != 0 or m is None:
        raise SimError(f"model run failed (exit {p.returncode}):\n{_tail(out)}")
    if int(m.group(8)) > 0:
        checks = [l for l in out.splitlines() if "romsa_model check" in l]
        raise SimError(f"model checks failed ({m.group(8)}):\n" + "\n".join(checks[:20]))
    return m, out, wall


TRACE_KEYS = ("t", "vc", "f", "phase_err", "ring_count", "fll_active", "skew")


def read_trace(path):
    """The lock bench's trace (+trace=FILE): one line a reference cycle,
    't vc f phase_err ring_count fll_active skew' (SI units).  Returns a
    list of dicts in time order; SimError on a missing or empty file, a
    line that does not parse, or times that do not rise."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"trace {path}: no such file")
    rows = []
    for k, line in enumerate(path.read_text().splitlines(), 1):
        tok = line.split()
        if not tok:
            continue
        try:
            if len(tok) != len(TRACE_KEYS):
                raise ValueError(f"{len(tok)} fields, {len(TRACE_KEYS)} expected")
            row = {key: (int(v) if key in ("ring_count", "fll_active") else float(v))
                   for key, v in zip(TRACE_KEYS, tok)}
        except ValueError as e:
            raise SimError(f"trace {path}:{k}: cannot parse '{line.strip()}' ({e})")
        if not all(v == v and abs(v) != float("inf") for v in row.values()):
            raise SimError(f"trace {path}:{k}: a value that is not finite")
        if rows and not row["t"] > rows[-1]["t"]:
            raise SimError(f"trace {path}:{k}: time {row['t']!r} does not rise")
        rows.append(row)
    if not rows:
        raise SimError(f"trace {path}: no lines")
    return rows


def lock(params_file, n, workdir, max_cycles=750, ring_p0=0.0, plusargs=(), trace=None):
    """Cold start to lock at divide ratio n; see the module's doc.  With
    TRACE (a file name), the bench writes its trace there and the result
    holds it as 'trace' (read_trace)."""
    extra = list(plusargs)
    if ring_p0 != 0.0:
        extra.append(f"+ring_p0={float(ring_p0)!r}")
    if trace is not None:
        trace = Path(trace).resolve()
        trace.unlink(missing_ok=True)
        extra.append(f"+trace={trace}")
    m, out, wall = run(params_file, n, workdir, max_cycles, extra)
    a = ACQUIRE.search(out)
    if a is None:
        raise SimError(f"model run: no ROMSA_ACQUIRE line:\n{_tail(out)}")
    locked = int(m.group(1))
    return {
        "locked": locked,
        "lock_us": float(m.group(2)) if locked else None,
        "band": int(m.group(3)),
        "trim": int(m.group(4)),
        "trim_fail": int(m.group(5)),
        "band_fail": int(m.group(6)),
        "f_close": float(m.group(9)),
        "vc_close": float(m.group(10)),
        "fll_tail": int(m.group(11)),
        "skew_close": float(m.group(12)),
        "skew_pulse": None if m.group(13) == "none" else float(m.group(13)),
        "vc_lo": float(m.group(14)),
        "vc_hi": float(m.group(15)),
        "acquire_cycles": int(a.group(1)),
        "acquire_fail": int(a.group(2)),
        "ref_lost": int(a.group(3)),
        "searched": int(a.group(4)),
        "wall_s": wall,
        **({"trace": read_trace(trace)} if trace is not None else {}),
    }


# ---------------------------------------------------------------- step
# the start state: key -> (kind, what), every key required
STATE_KEYS = {
    "t0": (float, "s: the first sampling instant (the reference edge comes samp_delay before it)"),
    "phase_err": (float, "s: ph0's rising crossing nearest t0 minus t0 (> 0: the crossing late)"),
    "vc": (float, "V: vcp - vcn at t0"),
    "vc1": (float, "V: C1's differential voltage at t0 (vc1 = vc: no current in R)"),
    "vs": (float, "V: the held sample (the gm's input, outp - outn) before t0"),
    "div": (float, "s: the first divided rising edge minus t0"),
    "fll_active": (int, "0/1: fll_active before the first reference edge"),
    "band": (int, "0..31: the ring's band"),
    "trim": (int, "0..31: the gm's (and pump's) trim code"),
    "n": (int, "14..18: the divide ratio"),
    "fll_en": (int, "0/1: the FLL helper (PFD and pump) on"),
}
STEP_KEYS = ("k", "t", "phase_err", "vc", "vs", "fll_active", "ring_cycles", "div")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP_LINE = re.compile(
    rf"^ROMSA_STEP (\d+) ({_NUM}) ({_NUM}) ({_NUM}) ({_NUM}) ([01]) (\d+) ({_NUM}|none)$")
STEP_END = re.compile(r"^ROMSA_STEP_END cycles=(\d+)$", re.M)


def _state_args(state):
    """The step bench's plusargs from a state dict; SimError on a missing,
    unknown or ill-typed key."""
    if not isinstance(state, dict):
        raise SimError(f"state must be a dict of {sorted(STATE_KEYS)}, not {type(state).__name__}")
    missing = sorted(set(STATE_KEYS) - set(state))
    unknown = sorted(set(state) - set(STATE_KEYS))
    if missing:
        raise SimError(f"state: missing key(s) {', '.join(missing)}")
    if unknown:
        raise SimError(f"state: unknown key(s) {', '.join(unknown)} "
                       f"(known: {', '.join(sorted(STATE_KEYS))})")
    args = []
    for key, (kind, _) in STATE_KEYS.items():
        v = state[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise SimError(f"state: {key} = {v!r} is not a number")
        if kind is int:
            if float(v) != int(v):
                raise SimError(f"state: {key} = {v!r} is not a whole number")
            args.append(f"+{key}={int(v)}")
        else:
            v = float(v)
            if v != v or v in (float("inf"), float("-inf")):
                raise SimError(f"state: {key} = {v!r} is not finite")
            args.append(f"+{key}={v!r}")
    return args


def parse_step(out, cycles):
    """The step bench's lines, one dict an instant; SimError when a line is
    missing, out of order or garbled, or the end line is absent."""
    rows = []
    for line in out.splitlines():
        if not line.startswith("ROMSA_STEP "):
            continue
        m = STEP_LINE.match(line.rstrip())
        if m is None:
            raise SimError(f"step bench: garbled line: {line!r}")
        k = int(m.group(1))
        if k != len(rows):
            raise SimError(f"step bench: line for instant {k} where {len(rows)} was due: {line!r}")
        rows.append({
            "k": k, "t": float(m.group(2)), "phase_err": float(m.group(3)),
            "vc": float(m.group(4)), "vs": float(m.group(5)),
            "fll_active": int(m.group(6)), "ring_cycles": int(m.group(7)),
            "div": None if m.group(8) == "none" else float(m.group(8)),
        })
    end = STEP_END.search(out)
    if end is None:
        raise SimError(f"step bench: no end line (ROMSA_STEP_END); {len(rows)} of {cycles} lines")
    if int(end.group(1)) != cycles or len(rows) != cycles:
        raise SimError(f"step bench: {len(rows)} lines, end line says {end.group(1)}, want {cycles}")
    return rows


def step(params_file, state, cycles, workdir):
    """The loop from a start state, `cycles` sampling instants.

    romsa_core (no logic) with en = 1, hold = 0, div_rst = 0 and the codes
    of `state`; every state placed at the first sampling instant t0.
    state keys (all required, SI units; STATE_KEYS has them):
      t0          s   the first sampling instant; the reference edge comes
                      samp_delay before it, then one every 4 ns
      phase_err   s   ph0's rising crossing nearest t0 minus t0 (> 0: the
                      crossing late), as the ring has it at t0 (t0's own
                      kick, at its pulse's start, is part of the state, and
                      the sample at t0 sees this phase); within half a ring
                      period
      vc          V   vcp - vcn at t0
      vc1         V   C1's differential voltage at t0 (the R-C1 branch)
      vs          V   the held sample (the gm's input) before t0
      div         s   the first divided rising edge minus t0, in (-2, 8) ns;
                      the divider's count is placed on the ring's tap edge
                      nearest it (div_delay after that edge), so the edge
                      lands within half a ring cycle of it
      fll_active  0/1 fll_active before the first reference edge
      band, trim, n, fll_en   the logic's codes (trim 0..31, n 14..18,
                      fll_en 0/1)
    Every pulse after t0 takes samp_kick: the state must be one the loop's
    own cycles left (no first-cycle kick is an input; a key kick0 is
    refused as unknown).
    Returns one dict an instant k = 0..cycles-1 (STEP_KEYS):
      k, t (s, the instant, in t0's frame), phase_err (s, ph0's rising
      crossing nearest the instant minus the instant; row 0 gives the
      state's), vc (V, at the instant), vs (V, the sample taken there),
      fll_active (0/1, fll_active's report of the cycle from the instant),
      ring_cycles (tap edges from this instant to the next), div (s, the
      divided rising edge nearest the instant within 2 ns minus the
      instant, or None).
    A bad state, a failed build or run, or a missing or garbled output line
    raises SimError.  The bench is built once a source digest (obj_step/ in
    workdir).
    """
    args = _state_args(state)
    cycles = int(cycles)
    if not 1 <= cycles <= 4095:
        raise SimError(f"cycles = {cycles}: want 1..4095")
    out = _run_step(params_file, args + [f"+cycles={cycles}"], workdir)
    return parse_step(out, cycles)


def _run_step(params_file, plusargs, workdir):
    """Run the step bench with these plusargs; its output, or SimError."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    run_cmd = command(workdir, STEP_TOP)
    params = Path(params_file).resolve()
    if not params.is_file():
        raise SimError(f"parameter file {params} is missing")
    p = _run(run_cmd + [f"+params={params}"] + list(plusargs), Path(workdir).resolve(),
             RUN_TIMEOUT_S, "the step run")
    out = p.stdout + p.stderr
    (Path(workdir).resolve() / "step.log").write_text(out)
    if p.returncode != 0 or "ROMSA_STEP_END" not in out:
        raise SimError(f"step run failed (exit {p.returncode}):\n{_tail(out)}")
    return out


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description="cold start to lock on the model")
    ap.add_argument("params", nargs="?", help="parameter file (doc/model.md)")
    ap.add_argument("--build", action="store_true",
                    help=f"build the lock and step benches into {BUILD_DIR} (make model-build)")
    ap.add_argument("-n", type=int, default=16, help="divide ratio, 14..18")
    ap.add_argument("--workdir", default=str(ROOT / "build" / "model"))
    ap.add_argument("--max-cycles", type=int, default=750)
    ap.add_argument("--trace", help="write the bench's per-cycle trace here")
    a = ap.parse_args(argv)
    if a.build:
        for top in (TOP, STEP_TOP):
            t0 = time.monotonic()
            build(BUILD_DIR, top)
            prebuilt(top)
            print(f"model build: {top} in {BUILD_DIR} ({simulator()}, {time.monotonic() - t0:.0f} s)")
        return 0
    if a.params is None:
        ap.error("give a parameter file, or --build")
    # a hand run builds in its own workdir
    os.environ.setdefault("ROMSA_MODEL_BUILD", "workdir")
    if a.trace:
        m, out, wall = run(a.params, a.n, a.workdir, a.max_cycles,
                           [f"+trace={Path(a.trace).resolve()}"])
        print(m.group(0))
        print(f"wall_s {wall:.3f}")
    else:
        print(lock(a.params, a.n, a.workdir, a.max_cycles))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
