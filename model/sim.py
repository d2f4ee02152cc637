"""Build and run the model's lock bench (model/tb_romsa_lock.sv).

lock(params_file, n, workdir, max_cycles=750) builds the model with the
control logic (rtl/) once a workdir, runs one cold start to lock at divide
ratio n from reset release, and returns what the bench read back:

    {'locked': 0/1, 'lock_us': float or None, 'band': int, 'trim': int,
     'trim_fail': 0/1, 'band_fail': 0/1, 'wall_s': float}

wall_s is the run's wall time (not the build's).  A failed build, a run that
stops ($fatal, a bad parameter file), a run without its result line, or a
model check ($error) raises SimError with the simulator's own message.

The simulator is Verilator unless ROMSA_MODEL_SIM=icarus (doc/model.md says
why: a 3 us lock run takes about 0.2 s there and 30 s in Icarus).

Command line: python3 model/sim.py PARAMS [-n 16] [--workdir build/model]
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

# the model, package first; the logic goes between the blocks and the top
MODEL_FILES = ["rnm_pkg.sv", "rnm_ring.sv", "rnm_pulser.sv", "rnm_sampler.sv",
               "rnm_gm.sv", "rnm_cp.sv", "rnm_loop_filter.sv", "rnm_pfd_dz.sv",
               "rnm_divider.sv"]
TOP_FILES = ["romsa_model.sv", "tb_romsa_lock.sv"]
INCLUDES = ["rnm_time.svh"]

BUILD_TIMEOUT_S = 900
RUN_TIMEOUT_S = 600

RESULT = re.compile(
    r"^ROMSA_LOCK locked=(\d) lock_us=(\S+) band=(\d+) trim=(\d+) "
    r"trim_fail=(\d) band_fail=(\d) n=(\d+) errors=(\d+)", re.M)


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


def sources():
    return ([MODEL / f for f in MODEL_FILES] + rtl_files()
            + [MODEL / f for f in TOP_FILES])


def _digest(sim, files):
    h = hashlib.sha256(sim.encode())
    for f in files + [MODEL / i for i in INCLUDES]:
        h.update(str(f).encode())
        h.update(f.read_bytes())
    return h.hexdigest()


def _run(cmd, cwd, timeout, what):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{what} took over {timeout} s: {' '.join(map(str, cmd))}") from e
    return p


def build(workdir):
    """Build the lock bench into workdir (again only if a source changed);
    return the command that runs it."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sim = simulator()
    files = sources()
    stamp = workdir / "build.stamp"
    digest = _digest(sim, files)
    if sim == "verilator":
        exe = workdir / "obj" / TOP
        run_cmd = [str(exe)]
        # one build job: the machine's cores are shared.  The logic's files
        # carry no timescale, so they take the model's.  Warnings are kept in
        # build.log and do not stop the build.
        cmd = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
               f"-I{MODEL}", "--timescale", "1ps/1fs", "--top-module", TOP,
               "-Mdir", str(workdir / "obj"), "-o", TOP] + [str(f) for f in files]
    else:
        exe = workdir / f"{TOP}.vvp"
        run_cmd = ["vvp", "-n", str(exe)]
        cmd = ["iverilog", "-g2012", f"-I{MODEL}", "-s", TOP, "-o", str(exe)] + [str(f) for f in files]
    if exe.exists() and stamp.exists() and stamp.read_text() == digest:
        return run_cmd
    if stamp.exists():
        stamp.unlink()
    p = _run(cmd, workdir, BUILD_TIMEOUT_S, "the build")
    (workdir / "build.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not exe.exists():
        raise SimError(f"{sim} build failed (exit {p.returncode}):\n{_tail(p.stdout + p.stderr)}")
    stamp.write_text(digest)
    return run_cmd


def _tail(text, lines=40):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(params_file, n, workdir, max_cycles=750, plusargs=()):
    """Run the lock bench once; return (parsed result, the run's output, wall s)."""
    run_cmd = build(workdir)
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


def lock(params_file, n, workdir, max_cycles=750):
    """Cold start to lock at divide ratio n; see the module's doc."""
    m, _, wall = run(params_file, n, workdir, max_cycles)
    locked = int(m.group(1))
    return {
        "locked": locked,
        "lock_us": float(m.group(2)) if locked else None,
        "band": int(m.group(3)),
        "trim": int(m.group(4)),
        "trim_fail": int(m.group(5)),
        "band_fail": int(m.group(6)),
        "wall_s": wall,
    }


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description="cold start to lock on the model")
    ap.add_argument("params", help="parameter file (doc/model.md)")
    ap.add_argument("-n", type=int, default=16, help="divide ratio, 14..18")
    ap.add_argument("--workdir", default=str(ROOT / "build" / "model"))
    ap.add_argument("--max-cycles", type=int, default=750)
    ap.add_argument("--trace", help="write the bench's per-cycle trace here")
    a = ap.parse_args(argv)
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
