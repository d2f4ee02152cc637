#!/usr/bin/env python3
"""Logic bench: the control logic's own bench around the real-number model.

benches/logic/tb_romsa_logic.sv is built once by Verilator and run on the
given parameter file (main, loss and limits cases: the reference stopped,
restarted and 1 % off, ACQUIRE's time-out, CTRL's manual bits while busy),
then on two copies of it whose
ring Kvco puts the trim out of reach (trim_fail), and on two copies whose
ring is scaled so that the band above the one the search ends on locks near
mid (the logic must move to it) or past the search's resolution (it must
not); then, on the given file at N = 16, a manual band whose lock control
lies past +dV (refused with band_fail) and one within the trim points (it
locks); the logic's reset test runs in Icarus.  We print every check as a comment, the
figure `failures = K`, and `watchdog_clear_ns`, the longest time from the
reference's last edge to locked and busy low over the stopped-reference
cases (the watchdog on the macro's ring_div16; their checks allow 100 ns,
about 45 is the design's).  A build that fails, a missing file, or a run that stops or
prints no summary exits non-zero with no figure.

    python3 benches/logic.py [--params FILE] [--work DIR]
    python3 benches/logic.py --build       (make model-build)

--params defaults to the hand-written typical file, --work to $SIGNOFF_DIR
and then build/logic_bench.  The bench runs the Verilator build that `make
model-build` leaves in build/model-build/logic before the sign-off starts; a
missing build, or one older than its sources, stops it with that reason (no
figure).  With ROMSA_MODEL_BUILD=workdir it builds in --work instead.
"""
import argparse
import hashlib
import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
TESTBENCH = BENCH / "tb_romsa_logic.sv"
TOP = "tb_romsa_logic"
RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_tt_typical.txt"

# ring Kvco scale, and the code the trim must clamp at: rho 0.4 and 2.2 of
# the typical's, beyond the 0.50 .. 1.66 the codes reach (Gm0 (13 + code) /
# 22, 0.59 to 2.0 Gm0, against 1.02 Gm0 at code 9.4 at tt); the low one also
# doubles the trim's windows (under 10 half counts apart)
KVCO_CASES = ((0.4, 31), (2.2, 0))

# band move: the band above the searched one made to lock at this share of
# dV above mid, and whether the logic must move there. 1/8: about 0.4 % of f
# slow at mid, inside the search's last half count (1/64 of f), with the
# searched band a band step (4 to 5 %) fast; 3/4: about 2 % slow, past it.
# At N = 16 the trim's chord is 13 half counts at tt, at the move's floor
# of 12 (rtl/trim_cal.sv), so the cases run at N = 16 only where the file's
# chord is well above it; the bench picks N = 14 (chord about 15).
BAND_MOVE_N = 14
BAND_MOVE_CASES = ((0.125, True), (0.75, False))

# manual band cases: N, and the margin by which the far band's frequency at
# +dV must lie below the target, half a count of the trim's 96-cycle window
# (1/384 of f), so that the logic's half counts read it slow for certain
MANUAL_N = 16
TRIM_WINDOW = 96
REACH_MARGIN = 1.0 / (4 * TRIM_WINDOW)

# the trim's middle code, Gm0 (rtl/trim_cal.sv's reset value), written by hand
MIDDLE_CODE = 9

BUILD_DIR = ROOT / "build" / "model-build" / "logic"
BUILD_COMMAND = "make model-build"

BUILD_TIMEOUT_S = 900
RUN_TIMEOUT_S = 300

RUN_LINE = re.compile(r"^LOGIC_RUN (\S+) checks=(\d+) failures=(\d+) model_errors=(\d+)", re.M)
FAILURES_LINE = re.compile(r"^failures = (\d+)\s*$", re.M)
# the stopped-reference cases' checks (benches/logic/tb_romsa_logic.sv)
CLEAR_LINE = re.compile(r"^# \S+\s+ref_stop_\w+: .* low (-?[\d.]+) ns after (?:its|the) last edge", re.M)


class CannotRun(RuntimeError):
    """The bench could not run to its end: no figure."""


def model_sim():
    """model/sim.py, for the model's file list and order."""
    spec = importlib.util.spec_from_file_location("romsa_model_sim", ROOT / "model" / "sim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sources(sim):
    files = [sim.MODEL / f for f in sim.MODEL_FILES] + sim.rtl_files() + [sim.MODEL / "romsa_model.sv", TESTBENCH]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise CannotRun(f"missing source: {', '.join(missing)}")
    return files


def run(cmd, cwd, timeout, what):
    try:
        return subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as err:
        raise CannotRun(f"{what}: {err}") from err
    except subprocess.TimeoutExpired as err:
        raise CannotRun(f"{what} took over {timeout} s") from err


def tail(text, lines=30):
    return "\n".join(text.strip().splitlines()[-lines:])


def source_digest(sim):
    files = sources(sim)
    digest = hashlib.sha256()
    for f in files + [sim.MODEL / i for i in sim.INCLUDES]:
        digest.update(str(f).encode())
        digest.update(f.read_bytes())
    return files, digest.hexdigest()


def prebuilt(sim):
    """The bench's build in BUILD_DIR, or CannotRun when it is missing or
    older than its sources."""
    _, digest = source_digest(sim)
    exe, stamp = BUILD_DIR / "obj" / TOP, BUILD_DIR / "build.stamp"
    if not exe.exists() or not stamp.exists():
        raise CannotRun(f"no build of the logic bench in {BUILD_DIR}: run `{BUILD_COMMAND}` first "
                        f"(the bench never builds itself)")
    if stamp.read_text() != digest:
        raise CannotRun(f"the logic bench's build in {BUILD_DIR} is older than its sources "
                        f"(rtl/, model/, benches/logic/): run `{BUILD_COMMAND}` again")
    return exe


def build(sim, work):
    """Verilator build of the bench in work/obj, again only when a source changed."""
    work.mkdir(parents=True, exist_ok=True)
    files, digest = source_digest(sim)
    exe, stamp = work / "obj" / TOP, work / "build.stamp"
    if exe.exists() and stamp.exists() and stamp.read_text() == digest:
        return exe
    stamp.unlink(missing_ok=True)
    # one build job: the machine's cores are shared; the logic's files carry
    # no timescale and take the model's
    cmd = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
           f"-I{sim.MODEL}", "--timescale", "1ps/1fs", "--top-module", TOP,
           "-Mdir", work / "obj", "-o", TOP] + files
    done = run(cmd, work, BUILD_TIMEOUT_S, "the Verilator build")
    (work / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not exe.exists():
        raise CannotRun(f"Verilator build failed (exit {done.returncode}):\n{tail(done.stdout + done.stderr)}")
    stamp.write_text(digest)
    return exe


def kvco_scaled(source, factor, dest):
    """The parameter file with every band's ring_f scaled by factor about its
    frequency at vc = 0 (so the band search sees the same ring)."""
    lines = source.read_text().splitlines()
    grid = {}
    for line in lines:
        fields = line.split("#")[0].split()
        if fields[:1] == ["ring_f"]:
            grid.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
    if not grid:
        raise CannotRun(f"{source}: no ring_f lines")

    def at_zero(points):
        points = sorted(points)
        j = 0
        while j < len(points) - 2 and points[j + 1][0] <= 0.0:
            j += 1
        (v0, f0), (v1, f1) = points[j], points[j + 1]
        return f0 + (f1 - f0) * (0.0 - v0) / (v1 - v0)

    centre = {band: at_zero(points) for band, points in grid.items()}
    out = [f"# {source.name} with the ring's Kvco scaled {factor:g} about vc = 0 (logic bench, trim_fail)"]
    for line in lines:
        fields = line.split("#")[0].split()
        if fields[:1] == ["ring_f"]:
            band, vc, f = int(fields[1]), fields[2], float(fields[3])
            line = f"ring_f {band} {vc} {centre[band] + factor * (f - centre[band]):.6e}"
        out.append(line)
    dest.write_text("\n".join(out) + "\n")
    return dest


def ring_table(lines):
    """{band: [(vc, f), ...] sorted} from a parameter file's lines."""
    grid = {}
    for line in lines:
        fields = line.split("#")[0].split()
        if fields[:1] == ["ring_f"]:
            grid.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
    return {band: sorted(points) for band, points in grid.items()}


def ring_at(points, vc):
    """f at vc, linear between grid points and on the end segments (the model's rule)."""
    j = 0
    while j < len(points) - 2 and points[j + 1][0] <= vc:
        j += 1
    (v0, f0), (v1, f1) = points[j], points[j + 1]
    return f0 + (f1 - f0) * (vc - v0) / (v1 - v0)


def scalar(lines, name):
    for line in lines:
        fields = line.split("#")[0].split()
        if fields[:1] == [name] and len(fields) == 2:
            return float(fields[1])
    raise CannotRun(f"no {name} in the parameter file")


def band_move_scaled(source, share, n, dest):
    """The parameter file with every ring_f scaled by one factor so that, at
    divide ratio n, the band above the one the search ends on runs at n
    f_ref at a control share x lf_dv above mid. Returns (the file, the band
    the search ends on, the band above it)."""
    lines = source.read_text().splitlines()
    grid = ring_table(lines)
    if not grid:
        raise CannotRun(f"{source}: no ring_f lines")
    target = n / scalar(lines, "t_ref")
    vc = share * scalar(lines, "lf_dv")
    pairs = [b for b in grid if b >= 1 and b - 1 in grid and len(grid[b]) >= 2 and len(grid[b - 1]) >= 2]
    if not pairs:
        raise CannotRun(f"{source}: no two neighbouring bands in ring_f")
    above = min(pairs, key=lambda b: abs(ring_at(grid[b], vc) / target - 1))
    factor = target / ring_at(grid[above], vc)
    # the search must end on the band below: fast at mid, the one above slow
    if not (factor * ring_at(grid[above - 1], 0.0) >= target > factor * ring_at(grid[above], 0.0)):
        raise CannotRun(f"{source}: no ring scale puts band {above} at {vc * 1e3:.1f} mV with band "
                        f"{above - 1} fast at mid")
    out = [f"# {source.name} with every ring_f scaled {factor:.6f}: band {above} runs at N = {n} at "
           f"{vc * 1e3:+.1f} mV (logic bench, band move)"]
    for line in lines:
        fields = line.split("#")[0].split()
        if fields[:1] == ["ring_f"]:
            line = f"ring_f {fields[1]} {fields[2]} {factor * float(fields[3]):.7e}"
        out.append(line)
    dest.write_text("\n".join(out) + "\n")
    return dest, above - 1, above


def manual_bands(source, n):
    """(far, near) at divide ratio n from the file's table: far, the fastest
    band that runs below n f_ref (1 - REACH_MARGIN) even at +lf_dv (its lock
    control lies past the trim point); near, the band whose lock control lies
    nearest mid, within the trim points."""
    lines = source.read_text().splitlines()
    grid = ring_table(lines)
    if not grid:
        raise CannotRun(f"{source}: no ring_f lines")
    target = n / scalar(lines, "t_ref")
    dv = scalar(lines, "lf_dv")
    slow = [b for b in grid if ring_at(grid[b], dv) < target * (1 - REACH_MARGIN)]
    if not slow:
        raise CannotRun(f"{source}: no band runs below N = {n}'s target at +dV")
    far = min(slow)

    def lock_control(points):
        lo, hi = -dv, dv
        if not ring_at(points, lo) <= target <= ring_at(points, hi):
            return None
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if ring_at(points, mid) < target else (lo, mid)
        return (lo + hi) / 2

    inside = {b: lock_control(grid[b]) for b in grid}
    inside = {b: vc for b, vc in inside.items() if vc is not None}
    if not inside:
        raise CannotRun(f"{source}: no band locks N = {n} within the trim points")
    near = min(inside, key=lambda b: abs(inside[b]))
    return far, near


def model_run(exe, work, params, plusargs, label):
    """One run of the bench; returns (checks, failures, its lines)."""
    cmd = [exe, f"+params={params}", "+verilator+error+limit+1000"] + list(plusargs)
    done = run(cmd, work, RUN_TIMEOUT_S, f"the {label} run")
    text = done.stdout + done.stderr
    (work / f"{label}.log").write_text(text)
    found = RUN_LINE.search(text)
    if done.returncode != 0 or found is None:
        raise CannotRun(f"the {label} run stopped (exit {done.returncode}):\n{tail(text)}")
    lines = [l for l in text.splitlines()
             if l.startswith(("ok ", "FAIL ", "CASE ", "#", "%Error", "%Warning"))]
    return int(found.group(2)), int(found.group(3)), lines


def reset_test(work):
    """tests/logic/reset_tb.sv on rtl/*.sv in Icarus; returns (checks, failures, its lines)."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not RESET_TB.is_file() or not rtl:
        raise CannotRun(f"missing {RESET_TB} or rtl/*.sv")
    image = work / "reset.vvp"
    built = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, RESET_TB] + rtl,
                work, BUILD_TIMEOUT_S, "the reset test's build")
    if built.returncode != 0:
        raise CannotRun(f"Icarus build of the reset test failed:\n{tail(built.stdout + built.stderr)}")
    done = run(["vvp", "-n", image], work, RUN_TIMEOUT_S, "the reset test")
    text = done.stdout + done.stderr
    (work / "reset.log").write_text(text)
    lines = [l for l in done.stdout.splitlines() if l.strip()]
    found = FAILURES_LINE.fullmatch(lines[-1]) if lines else None
    if done.returncode != 0 or found is None:
        raise CannotRun(f"the reset test stopped (exit {done.returncode}):\n{tail(text)}")
    counted = re.search(r"^reset test: (\d+) checks", text, re.M)
    if counted is None:
        raise CannotRun(f"the reset test printed no count of its checks:\n{tail(text)}")
    return int(counted.group(1)), int(found.group(1)), [l for l in lines[:-1] if l.startswith(("FAIL", "reset test"))]


def main(argv):
    ap = argparse.ArgumentParser(description="control logic bench around the real-number model")
    ap.add_argument("--params", default=str(DEFAULT_PARAMS), help="the model's parameter file (typical)")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_bench"))
    ap.add_argument("--build", action="store_true", help=f"build the bench into {BUILD_DIR} (make model-build)")
    a = ap.parse_args(argv)
    if a.build:
        t0 = time.monotonic()
        build(model_sim(), BUILD_DIR)
        print(f"logic bench build: {TOP} in {BUILD_DIR} ({time.monotonic() - t0:.0f} s)")
        return 0
    wall0 = time.monotonic()
    params = Path(a.params).resolve()
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not params.is_file():
        raise CannotRun(f"no parameter file {params}")

    sim = model_sim()
    exe = build(sim, work) if sim.builds_here() else prebuilt(sim)
    runs = [("main", lambda: params, ["+run=main"]),
            ("loss", lambda: params, ["+run=loss", "+rnm_no_lock_checks"]),
            ("limits", lambda: params, ["+run=limits", "+rnm_no_lock_checks"])]
    for factor, code in KVCO_CASES:
        runs.append((f"trim_fail_kvco_x{factor:.2f}",
                     lambda factor=factor: kvco_scaled(params, factor, work / f"kvco_x{factor:.2f}_{params.stem}.txt"),
                     ["+run=trim_fail", f"+want_code={code}"]))
    for share, moves in BAND_MOVE_CASES:
        file, searched, above = band_move_scaled(params, share, BAND_MOVE_N,
                                                 work / f"band_move_{share:.3f}dv_{params.stem}.txt")
        runs.append((f"band_move_{share:.3f}dv", lambda file=file: file,
                     ["+run=band_move", f"+n={BAND_MOVE_N}", f"+want_searched={searched}",
                      f"+want_band={above if moves else searched}"]))
    far, near = manual_bands(params, MANUAL_N)
    runs.append((f"band_manual_n{MANUAL_N}", lambda: params,
                 ["+run=band_manual", f"+n={MANUAL_N}", f"+far={far}", f"+near={near}", f"+want_code={MIDDLE_CODE}"]))

    checks = failures = 0
    printed = []
    print(f"# parameters {params}")
    for label, make_file, plusargs in runs:
        file = make_file()
        c, f, lines = model_run(exe, work, file, plusargs, label)
        checks += c
        failures += f
        print(f"# run {label} on {file.name}: {c} checks, {f} failed")
        for line in lines:
            printed.append(line if line.startswith("#") else f"# {line}")
            print(printed[-1])
    clear_ns = watchdog_clear_ns("\n".join(printed))

    reset_checks, f, lines = reset_test(work)
    failures += f
    print(f"# reset test (Icarus): {f} failed")
    for line in lines:
        print(f"# {line}")

    print(f"# {checks} checks around the model, {reset_checks} in the reset test; "
          f"wall time {time.monotonic() - wall0:.0f} s")
    print(f"failures = {failures}")
    print(f"watchdog_clear_ns = {clear_ns:.1f}")
    return 0


def watchdog_clear_ns(text):
    """The longest time (ns) from the reference's last edge to locked and
    busy low over the stopped-reference cases' lines in TEXT; a case that
    never cleared (-1) counts as infinite. No such line is an error."""
    found = [float(x) for x in CLEAR_LINE.findall(text)]
    if not found:
        raise CannotRun("no stopped-reference case printed its time to clear")
    return max(float("inf") if x < 0 else x for x in found)


if __name__ == "__main__":
    from lib.ngspice import cpu_seconds
    try:
        sys.exit(main(sys.argv[1:]))
    except CannotRun as err:
        print(f"logic bench cannot run: {err}", file=sys.stderr)
        sys.exit(2)
    finally:
        print(f"# cpu: {cpu_seconds():.1f} s user + system, this bench and its simulations",
              flush=True)
