"""Run one ngspice deck in batch mode and read its measures.

ASAP7 can abort a run and still exit 0, and a failed `meas` keeps an old
value, so every run here must end with the marker line that the deck's
control block echoes last, and every measure asked for must be printed as
`name = number` after the run.  Anything else raises SimError, which the
benches turn into a non-zero exit: a run that did not finish is never a
figure.
"""
import os
import re
import subprocess
from pathlib import Path

DONE = "romsa_run_finished"
# Messages of a run that stopped early: the deck's end marker still prints
# after a failed `run`, so these are searched for in the whole log.
FAILURES = ("Transient solution failed", "Timestep too small", "simulation interrupted",
            "doAnalyses: iteration limit", "run simulation(s) aborted")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({_NUM})\b")


class SimError(RuntimeError):
    """A simulation that did not run to its end, or lacks a measure."""


def env():
    """Header, netlist and run folder given by signoff (or set by hand)."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimError(f"{missing.args[0]} is not set: run under signoff or set it by hand")
    for path in (header, netlist):
        if not path.is_file():
            raise SimError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


# The largest trap step that a deck holding the pulser and the sampler takes
# at each corner: at ff (-40 C, 0.735 V) 2 ps stops with "Timestep too small"
# within the first nanosecond and 1.9 ps by 0.7 ns; 1.8 ps ran until the
# sliced gm, with which the hold run stopped at 12 ns, so ff takes 1.5 ps
# (doc/notes/hold-ff-step.md); a corner not listed takes 1.5 ps.  Chosen
# ahead, never by a run that stops: signoff voids a bench whose run stopped.
# One bench takes a larger step of its own: the hold's runs from a state at
# ff, 1.8 ps as one chain (whole-chain convergence runs, note "Hold and loop
# benches: CPU cuts"); should ngspice stop on it, that bench runs the whole
# chain again at this step, which costs it about the chain's time again.
CORNER_STEP = {"tt": 2e-12, "ss": 2e-12, "ff": 1.5e-12}
OTHER_STEP = 1.5e-12


def corner_step(corner=None):
    """CORNER_STEP of CORNER (default $SIGNOFF_CORNER)."""
    corner = os.environ.get("SIGNOFF_CORNER", "") if corner is None else corner
    return CORNER_STEP.get(corner, OTHER_STEP)


def corner_params(header):
    """The .param values of the corner header (vdd, res_scale, ...)."""
    params = {}
    for line in Path(header).read_text().splitlines():
        m = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(" + _NUM + r")\s*$", line, re.I)
        if m:
            params[m.group(1).lower()] = float(m.group(2))
    return params


def run(deck, folder, name, want=(), timeout=None):
    """Write DECK to FOLDER/NAME.sp, run it, return {measure: value}.

    The deck's .control block must print its measures with `print` or
    `echo name = value` and end with `echo romsa_run_finished`.  WANT lists
    the names that must be present.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    sp.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{sp}: ngspice did not end within {timeout} s")
    text = proc.stdout + proc.stderr
    log.write_text(text)
    failed = [m for m in FAILURES if m.lower() in text.lower()]
    if failed:
        tail = "\n".join(text.strip().splitlines()[-15:])
        raise SimError(f"{sp}: ngspice reports '{failed[0]}'; see {log}\n{tail}")
    if DONE not in proc.stdout:
        tail = "\n".join(text.strip().splitlines()[-15:])
        raise SimError(f"{sp}: ngspice did not run to its end (exit {proc.returncode}); see {log}\n{tail}")
    values = {}
    for line in proc.stdout.splitlines():
        m = _LINE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    missing = [w for w in want if w.lower() not in values]
    if missing:
        raise SimError(f"{sp}: no value for {', '.join(missing)}; see {log}")
    return values


def cpu_seconds():
    """User plus system CPU seconds of this process and of the simulations it
    has waited for (resource.getrusage, RUSAGE_SELF and RUSAGE_CHILDREN)."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    sims = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + sims.ru_utime + sims.ru_stime


def bench_main(main):
    """Run a bench's MAIN; a SimError is printed and exits 1 (never a figure).
    Its last line is a comment with the CPU time the run used (the project's
    CI budget, doc/notes/ci-cost.md), printed whether it passed or not."""
    import sys
    try:
        sys.exit(main())
    except SimError as err:
        print(f"# error: {err}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"# cpu: {cpu_seconds():.1f} s user + system, this bench and its simulations",
              flush=True)
