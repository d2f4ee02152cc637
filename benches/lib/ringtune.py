"""The transistor ring's tuning, loaded as in the loop, and the control window
the transconductor holds.

tune(header, netlist, folder, bands=None, vcs=(-0.3, 0.0, 0.3), name="ringtune",
     timeout=None, load="loop", vcm="gm", skip=0, period_hint=None) -> list of dict

    header   corner header (models, .temp, .param vdd res_scale cap_scale wire_scale)
    netlist  the listed leaf cells; the parent analog/ring.sp is included
             from the repository
    folder   run folder (decks and logs are written there)
    bands    band codes to visit (default: all, 0..31)
    vcs      differential control values Vc = vcp - vcn, V
    load     "loop": ph0 drives the output buffer (30 fF) and the sampler,
             whose pulser is clocked by the 250 MHz reference through a
             source impedance and whose hold nodes drive the gm (trim code 9),
             the gm's outputs on vcp/vcn; ph1..ph3 drive one cml2cmos each
             (needs delay_cell, swing_bias, cml2cmos, pulser, sampler and gm
             in NETLIST).
             "buffers": one cml2cmos on each phase and nothing else.
    vcm      control common mode: "gm" (what the gm's CMFB gives at each Vc,
             from window() run here), a Window from window(), a number (V),
             or None for vdd/2
    skip     further whole periods let pass before the measured one (0: the
             second period of a run)
    period_hint  {vc: period in s} for the first point at that control
             (otherwise guessed with a wide margin; the loop benches can
             leave it out)
    Returns one row a (band, vc) point, in the order visited:
      band, vc, f_ghz          frequency of the measured period
      swing_p_mv, swing_n_mv   peak-to-peak of ph0p and of ph0n over it
      i_ring_ma, p_ring_mw     supply of ring + swing_bias over it (the
                               loads have their own supply)
      vcm                      the control's common mode, V
    Raises SimError if a run does not finish or a point has no measure
    (for example a ring that does not oscillate).

window(header, netlist, folder, name="gm_window", centre=False) -> Window
    The gm alone (benches/gmwindow.sp): its outputs held by a floating
    source at Vc, common mode left to its CMFB, biased by cgm_bias as in
    loop_core (needs gm and cgm_bias in NETLIST); DC sweep of the input for
    zero output current at each Vc.
    The window ends where that input reaches HOLD_ERROR_V on each side.
    With CENTRE, Vc = 0 only (a Window whose ends are its centre).

swing(header, netlist, folder, band, vcs, period_hint, ...) -> list of dict
    One run of one band stepping through VCS, each read after ten periods
    there (the ring bench's swing against control).

Every point is its own short ngspice run (benches/ringtune.sp, trap, the
corner's step, ngspice.corner_step: 2 ps at tt and ss, 1.5 ps at ff, or
less to keep 50 steps a period; a run that stops with "Timestep too
small", as every one did at ff, -40 C, with 2 ps, is run again at a finer
step (finer: 1 ps, then half), and the rest of the call keeps that step).  The first point at each control starts from an operating point with
a kicked ring and reads its second period (the first is up to 0.35 % slow
at the window's high end, the second within 0.005 % of a 7 ns run); its
first reference edge comes 50 ps in, so the sampler's kick falls in the
start-up.  Every later point at that control starts from the last run's
state 0.1 period before a rising crossing of ph0, at the new band, and reads
its second period again (the first is up to 0.15 % slow), with no
reference edge in the run: 2.2 periods a point instead of 3.

drift(header, netlist, folder, low, high, vcm, name="ring_drift") -> dict
    The ring (a buffer on every phase, Vc = 0 at common mode VCM,
    benches/ringdrift.sp) in two runs: from band LOW, changed to HIGH at
    DRIFT_START, each band bit driven through a real edge, until one period
    has been read DRIFT_AFTER past the change; and at HIGH from its own
    operating point, where every band plate sits at its DC value as in the
    ring long settled at HIGH, read over SETTLED_SPAN; band_drift() of the
    two.

The band plates are left to the operating point, where their keepers in
delay_cell hold them (an off plate at vdd, an on one at vss): a start needs
no plate state.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import edges, ngspice, rawfile

ROOT = Path(__file__).resolve().parents[2]
RING = ROOT / "analog" / "ring.sp"
DECK = ROOT / "benches" / "ringtune.sp"
GM_DECK = ROOT / "benches" / "gmwindow.sp"
DRIFT_DECK = ROOT / "benches" / "ringdrift.sp"

LOOP_CELLS = ("delay_cell", "swing_bias", "cml2cmos", "pulser", "sampler", "gm", "cgm_bias")
WINDOW_CELLS = ("gm", "cgm_bias")
BUFFER_CELLS = ("delay_cell", "swing_bias", "cml2cmos")

# Systematic share of the static phase budget, input-referred at the gm
HOLD_ERROR_V = 0.010
# gm sweep: control out to +-0.60 V in 10 mV, input +-50 mV in 1 mV (the
# sliced gm holds +-0.49 V at ff, past the +-0.45 V swept before)
VC_SWEEP, VC_STEP = 0.60, 0.010
VIN_SWEEP, VIN_STEP = 0.050, 0.001

MAX_STEP = 2e-12       # largest step that runs on this kit
CYCLE_STEPS = 50       # at least this many steps a ring period (at 10 GHz, 50
                       # read 0.16 % slow against 100)
SWING = 0.25           # I*R a side: the kick's high-low
MARGIN = 1.04          # run length over the estimated time to the measured crossing
FIRST_PERIOD = 0.2e-9  # band 0 guess for the first point, taken with GUESS
GUESS = 1.6            # window slack for a point with no measured neighbour
HINT_SLACK = 1.1       # band_hint's slack over the period's law (the law missed by
                       # 2 to 4 % between bands 16 and 28 or 8 at ff and ss)
BAND_C0 = 12.0         # fixed node capacitance in band units (period estimate)
TREF1 = 50e-12         # first reference edge of a run; the next is T_REF later
T_REF = 4e-9
KICK = 0.2e-9          # reference edge to the end of the sampling pulse, with margin
# band changes: the logic counts from four reference cycles after a change
DRIFT_AFTER = 16e-9
DRIFT_START = 2e-9     # the change, after the kicked start
DRIFT_TAIL = 1e-9      # run on after DRIFT_AFTER: the period read there ends in it
# the settled ring: a run at the new band from its operating point, its mean
# frequency over the whole periods within this span of its start (the kick
# has died by 4 ns at tt; 6 to 10 ns came within 0.0005 % of the frequency
# read 200 ns after a change: the note "The ring and pfd_cp benches' CPU")
SETTLED_SPAN = (6e-9, 10e-9)


# ---- the control window ------------------------------------------------------

def hold_input(vin, current):
    """Input at which the gm's output current crosses zero, by linear
    interpolation over a sweep of the input; None if it does not cross.
    More than one crossing is an error (the sweep is not monotonic)."""
    if len(vin) != len(current) or len(vin) < 2:
        raise ValueError("hold_input: input and current must be equal sweeps of 2 or more")
    found = []
    for k in range(len(vin) - 1):
        a, b = current[k], current[k + 1]
        if a == 0.0:
            found.append(vin[k])
        elif a * b < 0:
            found.append(vin[k] - a * (vin[k + 1] - vin[k]) / (b - a))
    if current[-1] == 0.0:
        found.append(vin[-1])
    if len(found) > 1:
        raise ValueError(f"hold_input: {len(found)} zero crossings in one sweep")
    return found[0] if found else None


def window_ends(rows, limit=HOLD_ERROR_V):
    """Ends of the control window from ROWS = [(vc, vin0 or None, cm)], any
    order, which must include vc = 0.  Walking out from vc = 0 on each side,
    the window ends where |vin0| reaches LIMIT, interpolated linearly in vc
    (cm likewise).  Returns (vc_low, cm_low, vc_high, cm_high).  A side that
    never reaches LIMIT, or jumps past it to no crossing at all, fails."""
    rows = sorted(rows, key=lambda r: r[0])
    zero = [i for i, r in enumerate(rows) if abs(r[0]) < 1e-9]
    if not zero:
        raise ValueError("window_ends: no row at vc = 0")
    i0 = zero[0]
    if rows[i0][1] is None or abs(rows[i0][1]) >= limit:
        raise ValueError("window_ends: the gm does not hold vc = 0 within the limit")
    ends = []
    for step in (-1, 1):
        i = i0
        while True:
            j = i + step
            if j < 0 or j >= len(rows):
                raise ValueError(f"window_ends: |input| stays under {limit * 1e3:.1f} mV out to "
                                 f"vc = {rows[i][0]:+.3f} V; widen the sweep")
            if rows[j][1] is None:
                raise ValueError(f"window_ends: no zero-current input at vc = {rows[j][0]:+.3f} V "
                                 f"next to {rows[i][1] * 1e3:+.2f} mV at {rows[i][0]:+.3f} V")
            if abs(rows[j][1]) >= limit:
                (va, ea, ca), (vb, eb, cb) = rows[i], rows[j]
                x = (limit - abs(ea)) / (abs(eb) - abs(ea))
                ends.append((va + x * (vb - va), ca + x * (cb - ca)))
                break
            i = j
    (vlo, clo), (vhi, chi) = ends
    return vlo, clo, vhi, chi


def centre_window(rows, limit=HOLD_ERROR_V):
    """A Window from ROWS = [(vc, vin0 or None, cm)] of a sweep at vc = 0
    only: its ends at its centre, its common mode there.  The gm must hold
    vc = 0 within LIMIT, else ValueError."""
    if len(rows) != 1 or abs(rows[0][0]) > 1e-9:
        raise ValueError("centre_window: one row, at vc = 0")
    vc, vin0, cm = rows[0]
    if vin0 is None or abs(vin0) >= limit:
        raise ValueError(f"centre_window: the gm does not hold vc = 0 within {limit * 1e3:.0f} mV")
    return Window(0.0, 0.0, cm, cm, list(rows))


@dataclass
class Window:
    """The control window the gm holds at one corner (from window())."""
    low_v: float
    high_v: float
    cm_low_v: float
    cm_high_v: float
    rows: list = field(default_factory=list)    # (vc, vin0 or None, cm)

    def cm(self, vc):
        """Output common mode the CMFB gives with the outputs held at VC."""
        pts = [(v, c) for v, e, c in sorted(self.rows) if e is not None]
        if not pts or not pts[0][0] - 1e-9 <= vc <= pts[-1][0] + 1e-9:
            raise ngspice.SimError(f"control {vc:+.3f} V is beyond what the gm can hold "
                                   f"at this corner")
        for (va, ca), (vb, cb) in zip(pts, pts[1:]):
            if va - 1e-9 <= vc <= vb + 1e-9:
                return ca + (vc - va) / (vb - va) * (cb - ca) if vb > va else ca
        return pts[0][1]


def _fill(path, **subs):
    text = Path(path).read_text()
    for key, val in subs.items():
        text = text.replace(f"@{key}@", str(val))
    if "@" in "".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*")):
        raise ngspice.SimError(f"{path}: a placeholder was left unfilled")
    return text


def _subckts(netlist):
    return set(m.group(1).lower() for m in
               re.finditer(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M))


def _need(netlist, cells, what):
    missing = [c for c in cells if c not in _subckts(netlist)]
    if missing:
        raise ngspice.SimError(f"{what} needs the cells {', '.join(missing)}, which "
                               f"{netlist} lacks (list them in the bench's cells)")


def window(header, netlist, folder, name="gm_window", timeout=None, centre=False):
    """Sweep the gm for the control window; see the module docstring.  With
    CENTRE the input is swept at Vc = 0 only (101 points for 12221): a
    Window whose ends are its centre, for a bench that needs the common
    mode at Vc = 0 only; the gm must hold Vc = 0 within HOLD_ERROR_V."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    _need(netlist, WINDOW_CELLS, "the control window")
    deck = _fill(GM_DECK, HEADER=header, NETLIST=netlist) + "\n".join([
        ".control",
        f"dc vid {-VIN_SWEEP} {VIN_SWEEP} {VIN_STEP}" +
        ("" if centre else f" vc {-VC_SWEEP} {VC_SWEEP} {VC_STEP}"),
        "set filetype=binary",
        f"write {name}.raw i(vc) v(vcp) v(vcn)",
        "echo romsa_run_finished",
        ".endc", ".end", ""])
    raw = Path(folder) / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    ngspice.run(deck, folder, name, timeout=timeout)
    try:
        d = rawfile.read(raw)
        vin, cur = d["v(v-sweep)"], d["i(vc)"]
        cm = 0.5 * (d["v(vcp)"] + d["v(vcn)"])
        diff = d["v(vcp)"] - d["v(vcn)"]
    except (OSError, ValueError, KeyError) as err:
        raise ngspice.SimError(f"{raw}: {err}")
    n_in = int(round(2 * VIN_SWEEP / VIN_STEP)) + 1
    n_vc, vc_first = (1, 0.0) if centre else (int(round(2 * VC_SWEEP / VC_STEP)) + 1, -VC_SWEEP)
    if vin.size != n_in * n_vc:
        raise ngspice.SimError(f"{raw}: {vin.size} points, expected {n_in} x {n_vc}")
    rows = []
    for k in range(n_vc):
        s = slice(k * n_in, (k + 1) * n_in)
        vc = float(diff[s].mean())
        if abs(diff[s] - vc).max() > 1e-6 or abs(vc - (vc_first + k * VC_STEP)) > 1e-6:
            raise ngspice.SimError(f"{raw}: sweep {k} does not hold vc = {vc_first + k * VC_STEP:+.3f} V")
        vc = round(vc, 6)
        try:
            v0 = hold_input(list(vin[s]), list(cur[s]))
        except ValueError as err:
            raise ngspice.SimError(f"{raw}: vc = {vc:+.3f} V: {err}")
        if v0 is None:
            rows.append((vc, None, float("nan")))
            continue
        j = min(int((v0 + VIN_SWEEP) / VIN_STEP), n_in - 2)
        x = (v0 - vin[s][j]) / (vin[s][j + 1] - vin[s][j])
        rows.append((vc, v0, float(cm[s][j] + x * (cm[s][j + 1] - cm[s][j]))))
    if centre:
        try:
            return centre_window(rows)
        except ValueError as err:
            raise ngspice.SimError(f"{raw}: {err}")
    try:
        lo, clo, hi, chi = window_ends(rows)
    except ValueError as err:
        raise ngspice.SimError(f"{raw}: {err}")
    return Window(lo, hi, clo, chi, rows)


# ---- the tuning runs ---------------------------------------------------------

def _inputs(k):
    """(inp, inn) of ring cell K: ph3 crossed into cell 0."""
    return ("ph3n", "ph3p") if k == 0 else (f"ph{k - 1}p", f"ph{k - 1}n")


DRIVEN = ("vdd", "vddl", "en", "vcp", "vcn", "ref", "refs", "band0", "band1", "band2",
          "band3", "band4", "trim0", "trim1", "trim2", "trim3", "trim4")


PLATE = re.compile(r"^xr\.xd\d\.[xy][pn](\d)$")


def plate_guess(names, band, vdd):
    """A .nodeset for each band plate among NAMES (node names of an earlier
    run of the same deck) at BAND: an on switch holds its plate at vss, the
    keeper an off one at vdd.  Left to itself, the operating point of a
    start from a running ring (every other node held by .ic) found the
    plates only by gmin stepping: 132 of the 893 Newton iterations of a
    band-ends point at tt; with this guess 6 of 767, and the same values
    (ring bench points at tt, wire x1 and x2, 2026-12-22 03:12 and 03:54
    UTC: every measure alike to the last digit)."""
    guess = {}
    for n in names:
        m = PLATE.match(n)
        if m:
            guess[n] = 0.0 if (band >> int(m.group(1))) & 1 else vdd
    return guess


def initial_state(band, vdd, load="loop", snapshot=None):
    """.ic values.  From the operating point: the kicked ring (phases at vdd
    and vdd - SWING) and the sampler's hold nodes.  From SNAPSHOT (every node
    of a running ring): all of it but the source-driven nodes and the band
    plates, which the operating point sets at the new BAND."""
    if snapshot:
        ic = {n: v for n, v in snapshot.items() if n not in DRIVEN and not PLATE.match(n)}
    else:
        hi, lo = vdd, vdd - SWING
        # a snapshot of the ring mode: ph0 +, ph1 +, ph2 -, ph3 -
        ic = {"ph0p": hi, "ph0n": lo, "ph1p": hi, "ph1n": lo,
              "ph2p": lo, "ph2n": hi, "ph3p": lo, "ph3n": hi}
        if load == "loop":
            ic.update({"sp": vdd - SWING / 2, "sn": vdd - SWING / 2})
    return ic


def finer(step):
    """The step to run again at after a run stopped with "Timestep too
    small" at STEP: 1 ps from any step over it (at ff, -40 C, the runs that
    stopped at 2 ps all ran at 1 ps), else half, in 0.1 ps."""
    if step > 1e-12 + 1e-18:
        return 1e-12
    return max(0.1e-12, math.floor(step / 2 / 0.1e-12 + 1e-9) * 0.1e-12)


def step_for(period):
    """Time step for a ring of PERIOD: 2 ps, or less to keep CYCLE_STEPS a
    period, in 0.1 ps."""
    return max(0.1e-12, min(MAX_STEP, math.floor(period / CYCLE_STEPS / 0.1e-12) * 0.1e-12))


def _deck(header, netlist, load, band, vdd, control, reads, tstop, nodeset, dump,
          snapshot=None, tref1=TREF1, step=MAX_STEP):
    """One run: CONTROL is [(t, vc, vcm)], the control stepping to vc at t
    (20 ps ramps); READS is [(tag, rise, after)], each the period from the
    RISE-th rising crossing of ph0p - ph0n after time AFTER."""
    text = _fill(DECK, HEADER=header, NETLIST=netlist, RING=RING, TREF1=f"{tref1:.4g}")
    if load == "buffers":
        # drop the sampling path and the reference: one buffer a phase only
        text = re.sub(r"\n\* sampling path.*?(?=\n\s*\n)", "", text, flags=re.S)
        text = re.sub(r"\n\* reference.*?(?=\n\s*\n)", "", text, flags=re.S)
    ic = initial_state(band, vdd, load, snapshot)
    lines = [text]
    items = list(ic.items())
    for i in range(0, len(items), 8):
        lines.append(".ic " + " ".join(f"v({n})={v:.5f}" for n, v in items[i:i + 8]))
    if nodeset:
        items = [(n, v) for n, v in nodeset.items() if n not in ic]
        for i in range(0, len(items), 8):
            lines.append(".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in items[i:i + 8]))
    lines += [".control"]
    lines += [f"alter vb{b} dc = {vdd if (band >> b) & 1 else 0.0}" for b in range(5)]
    for side, sign in (("vcp", 1), ("vcn", -1)):
        pts, last = [], None
        for t, vc, vcm in control:
            v = vcm + sign * vc / 2
            if last is not None:
                pts.append(f"{t:.5g} {last:.6f}")
                t += 20e-12
            pts.append(f"{t:.5g} {v:.6f}")
            last = v
        lines.append(f"alter @{side}[pwl] = [ {' '.join(pts)} ]")
    lines.append(f"tran {step:.3g} {tstop:.5g}")
    for tag, rise, after in reads:
        frm = f" from={after:.5g}" if after > 0 else ""
        lines += [
            f"meas tran ta{tag} when v(ph0p)=v(ph0n) rise={rise}{frm}",
            f"meas tran tb{tag} when v(ph0p)=v(ph0n) rise={rise + 1}{frm}",
            f"set ta = \"$&ta{tag}\"",
            f"set tb = \"$&tb{tag}\"",
            f"meas tran pmax{tag} max v(ph0p) from=$ta to=$tb",
            f"meas tran pmin{tag} min v(ph0p) from=$ta to=$tb",
            f"meas tran nmax{tag} max v(ph0n) from=$ta to=$tb",
            f"meas tran nmin{tag} min v(ph0n) from=$ta to=$tb",
            f"meas tran idd{tag} avg i(vdd) from=$ta to=$tb",
        ]
    if dump:
        # every node at every step: the operating point (t = 0) for the next
        # points' .nodeset, and a state of the running ring for their start
        lines += ["set filetype=binary", f"write {dump}"]
    lines += ["echo romsa_run_finished", ".endc", ".end", ""]
    return "\n".join(lines)


MEASURES = ("ta", "tb", "pmax", "pmin", "nmax", "nmin", "idd")


def _row(res, tag, band, vc, vcm, vdd, what):
    g = lambda q: res[f"{q}{tag}"]
    dt = g("tb") - g("ta")
    if not dt > 0 or g("ta") <= 0:
        raise ngspice.SimError(f"{what}: band {band}, vc {vc}: no period")
    idd = -g("idd")
    return {
        "band": band, "vc": vc,
        "f_ghz": 1e-9 / dt,
        "swing_p_mv": (g("pmax") - g("pmin")) * 1e3,
        "swing_n_mv": (g("nmax") - g("nmin")) * 1e3,
        "i_ring_ma": idd * 1e3,
        "p_ring_mw": idd * vdd * 1e3,
        "vcm": vcm,
    }


def _read_dump(path, at=None):
    """Node voltages of a raw file holding every vector: at t = 0 and, if
    AT is given, at the time step nearest AT.  The file is removed."""
    try:
        d = rawfile.read(path)
    except (OSError, ValueError) as err:
        raise ngspice.SimError(f"{path}: {err}")
    t = d.get("time")
    if t is None or not t.size:
        raise ngspice.SimError(f"{path}: no time vector")
    k = 0 if at is None else int(abs(t - at).argmin())
    op, snap = {}, {}
    for key, vec in d.items():
        m = re.match(r"^v\(([a-z_][\w.]*)\)$", key)
        if m and vec.size == t.size:
            op[m.group(1)] = float(vec[0])
            snap[m.group(1)] = float(vec[k])
    if len(op) < 20:
        raise ngspice.SimError(f"{path}: no node voltages")
    Path(path).unlink()
    return op, snap


def nearest_band(f_at, target, first=16, c0=BAND_C0, tries=6):
    """The band (0..31) whose frequency at mid control is nearest TARGET
    (Hz), with F_AT(band) measuring one band (each at most once).  The
    ring's period goes about as (c0 + band) (the band switches add
    capacitance in proportion to the code), so the band for TARGET is
    predicted from FIRST, measured, predicted again from the nearer of the
    two, and then walked one band at a time toward TARGET until two
    adjacent bands bracket it or an end band is reached: usually three
    runs, where a 5-bit search takes five or six.  The frequency must fall
    as the band rises.  Returns (band, {band: frequency measured})."""
    seen = {}

    def get(b):
        if b not in seen:
            seen[b] = float(f_at(b))
            if not seen[b] > 0:
                raise ValueError(f"band {b}: frequency {seen[b]} is not positive")
        return seen[b]

    def nearest():
        return min(seen, key=lambda k: abs(seen[k] - target))

    def predict(ref):
        return max(0, min(31, int(round((c0 + ref) * seen[ref] / target - c0))))

    get(first)
    for _ in range(2):
        b = predict(nearest())
        if b in seen:
            break
        get(b)
    b = nearest()
    for _ in range(tries):
        nb = b + 1 if seen[b] > target else b - 1
        if not 0 <= nb <= 31:
            break
        get(nb)
        lo, hi = min(b, nb), max(b, nb)
        if seen[lo] >= target >= seen[hi]:
            break
        b = nb
    else:
        raise ValueError(f"no two adjacent bands bracket {target / 1e9:.4f} GHz "
                         f"after {tries} steps: {sorted(seen.items())}")
    order = sorted(seen)
    if any(seen[a] < seen[c] for a, c in zip(order, order[1:])):
        raise ValueError(f"frequency does not fall as the band rises: {sorted(seen.items())}")
    return nearest(), seen


def snake(bands, vcs):
    """Visit order: band by band, the control up on one band and down on the next."""
    pts = []
    for j, band in enumerate(bands):
        order = list(vcs) if j % 2 == 0 else list(reversed(vcs))
        pts += [(band, vc) for vc in order]
    return pts


def _common(vcm, header, netlist, folder, name, vdd):
    """The control's common mode as a function of Vc (see tune's VCM)."""
    if isinstance(vcm, str) and vcm == "gm":
        vcm = window(header, netlist, folder, name=f"{name}_gm")
    if vcm is None:
        return lambda vc: vdd / 2
    if isinstance(vcm, Window):
        return vcm.cm
    if isinstance(vcm, (int, float)):
        return lambda vc: float(vcm)
    raise ValueError("vcm is 'gm', a Window, a number or None")


def tune(header, netlist, folder, bands=None, vcs=(-0.3, 0.0, 0.3), name="ringtune",
         timeout=None, load="loop", vcm="gm", skip=0, period_hint=None):
    """Run the ring over BANDS x VCS; see the module docstring."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder = Path(folder)
    bands = list(range(32)) if bands is None else [int(b) for b in bands]
    if any(b < 0 or b > 31 for b in bands):
        raise ValueError("band codes are 0..31")
    if load not in ("loop", "buffers"):
        raise ValueError("load is 'loop' or 'buffers'")
    _need(netlist, LOOP_CELLS if load == "loop" else BUFFER_CELLS, f"ringtune load '{load}'")
    vdd = ngspice.corner_params(header)["vdd"]
    common = _common(vcm, header, netlist, folder, name, vdd)

    vcs = [float(v) for v in vcs]
    # operating points, one a control value: the next point at that control
    # starts its Newton from it (about 50 iterations instead of 500 or more)
    period, rows, nodesets, snaps = {}, [], {}, {}
    # the corner's step, chosen ahead (at ff every run stopped at 2 ps and
    # took the halved 1 ps for the rest); lowered for the rest once a run
    # needed a finer step
    top = min(MAX_STEP, ngspice.corner_step())
    for i, (band, vc) in enumerate(snake(bands, vcs)):
        j = vcs.index(vc)
        if j not in period and period_hint and vc in period_hint:
            period[j] = (band, float(period_hint[vc]))
        if j in period:
            b0, t0 = period[j]
            est, slack = t0 * (BAND_C0 + band) / (BAND_C0 + b0), 1.0
        elif period:
            b0, t0 = list(period.values())[-1]
            est, slack = t0 * (BAND_C0 + band) / (BAND_C0 + b0), GUESS
        else:
            est, slack = FIRST_PERIOD * (BAND_C0 + band) / BAND_C0, GUESS
        cm = common(vc)
        point = f"{name}_p{i}"
        snap = snaps.get(j)
        if snap:
            # a running ring, 0.1 period before a rising crossing, at the
            # next band: the first period is up to 0.15 % slow, the second
            # settled; no reference edge within the run
            rise, lead, tref = skip + 2, 0.15, TREF1 + T_REF
        else:
            # from the kick: the first period is up to 0.35 % slow, the second
            # is settled
            rise, lead, tref = skip + 2, 0.95, TREF1
        nodeset = None if snap else nodesets.get(j) or next(iter(nodesets.values()), None)
        # the plates at this band (the snapshot's and the nodeset's are another band's)
        known = snap or nodeset
        if known:
            nodeset = {**(nodeset or {}), **plate_guess(known, band, vdd)}
        dump = f"{point}_all.raw"
        longer, step = 1, min(top, step_for(est / slack))
        for attempt in (1, 2, 3):
            # a whole number of 10 ps: an end just off the step grid can
            # leave ngspice a last step too small to take
            tstop = (lead + rise) * est * MARGIN * slack * longer + 10e-12
            tstop = math.ceil(tstop / 10e-12) * 10e-12
            deck = _deck(header, netlist, load, band, vdd, [(0.0, vc, cm)], [("", rise, 0.0)],
                         tstop, nodeset, dump, snapshot=snap, tref1=tref, step=step)
            try:
                res = ngspice.run(deck, folder, point, want=MEASURES, timeout=timeout)
                break
            except ngspice.SimError as err:
                # a window too short for its crossings: once more, twice as
                # long; a step the kit cannot take (seen at ff, -40 C): finer
                if attempt < 3 and "no value for" in str(err):
                    longer *= 2
                elif attempt < 3 and "Timestep too small" in str(err):
                    step = finer(step)
                    top = step
                else:
                    raise
        row = _row(res, "", band, vc, cm, vdd, f"{name} point {i}")
        op, snaps[j] = _read_dump(folder / dump, at=res["tb"] - 0.1 * (res["tb"] - res["ta"]))
        if j not in nodesets:
            nodesets[j] = {n: v for n, v in op.items() if n not in DRIVEN}
        period[j] = (band, 1e-9 / row["f_ghz"])
        rows.append(row)
    return rows


# ---- drift after a band change ------------------------------------------------

def _whole_periods(t, diff, what):
    """Rising zero crossings of DIFF (ph0p - ph0n) sampled at T, checked."""
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    if t.ndim != 1 or t.shape != diff.shape or t.size < 3:
        raise ValueError(f"band_drift: {what}: time and signal must be equal vectors of 3 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(diff)) and np.all(np.diff(t) > 0)):
        raise ValueError(f"band_drift: {what}: time must rise and every sample be finite")
    return edges.crossings(t, diff, 0.0)


def band_drift(change, settled, t_change, after=DRIFT_AFTER, span=SETTLED_SPAN):
    """The ring's frequency AFTER past a band change against the settled
    ring's at the new band.  CHANGE and SETTLED are (t, ph0p - ph0n) of the
    run whose band changes at T_CHANGE and of the run that starts at the new
    band from its operating point.  f_after is the first whole period
    (rising zero crossings) of CHANGE that starts AFTER past the change;
    f_settled the mean frequency of SETTLED's whole periods within SPAN
    (from its first rising crossing at or after span[0] to its last at or
    before span[1], two periods at least); drift_pct = 100 (f_after /
    f_settled - 1).  Returns {f_after_ghz, f_settled_ghz, drift_pct}; a
    reading with no whole period fails."""
    if not after > 0 or not 0 <= span[0] < span[1]:
        raise ValueError("band_drift: after > 0 and 0 <= span[0] < span[1]")
    rise = _whole_periods(*change, "the change run")
    k = np.nonzero(rise >= t_change + after)[0]
    if k.size < 2:
        raise ValueError(f"band_drift: no whole period {after * 1e9:.0f} ns after the change "
                         f"at {t_change * 1e9:.2f} ns")
    f_after = 1.0 / (rise[k[1]] - rise[k[0]])
    rise = _whole_periods(*settled, "the settled run")
    k = np.nonzero((rise >= span[0]) & (rise <= span[1]))[0]
    if k.size < 3:
        raise ValueError(f"band_drift: fewer than two whole periods of the settled run "
                         f"from {span[0] * 1e9:g} to {span[1] * 1e9:g} ns")
    f_settled = (k.size - 1) / (rise[k[-1]] - rise[k[0]])
    return {"f_after_ghz": f_after * 1e-9, "f_settled_ghz": f_settled * 1e-9,
            "drift_pct": 100.0 * (f_after / f_settled - 1.0)}


def drift(header, netlist, folder, low, high, vcm, name="ring_drift", timeout=None):
    """Band LOW from the operating point, HIGH at DRIFT_START; and HIGH from
    its own operating point; through band_drift().  Returns {from, to,
    f_after_ghz, f_settled_ghz, drift_pct}."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    _need(netlist, BUFFER_CELLS, "the drift run")
    vdd = ngspice.corner_params(header)["vdd"]
    t1 = DRIFT_START
    runs = {}
    for tag, first, tstop in (("change", low, t1 + DRIFT_AFTER + DRIFT_TAIL),
                              ("settled", high, SETTLED_SPAN[1] + 10e-12)):
        pwl = {}
        for b in range(5):
            lo, hi = (vdd if (c >> b) & 1 else 0.0 for c in (first, high))
            pwl[f"B{b}"] = f"0 {lo} {t1:.4g} {lo} {t1 + 20e-12:.4g} {hi}"
        run = f"{name}_{tag}"
        raw = Path(folder) / f"{run}.raw"
        step = ngspice.corner_step()
        for attempt in (1, 2, 3):
            deck = _fill(DRIFT_DECK, HEADER=header, NETLIST=netlist, RING=RING,
                         VCM=f"{vcm:.6f}", STEP=f"{step:.3g}", TSTOP=f"{tstop:.6g}",
                         RAW=raw.name, **pwl)
            if raw.exists():
                raw.unlink()
            try:
                ngspice.run(deck, folder, run, timeout=timeout)
                break
            except ngspice.SimError as err:
                # a step the kit cannot take: again finer, twice at most
                if attempt == 3 or "Timestep too small" not in str(err):
                    raise
                step = finer(step)
        try:
            d = rawfile.read(raw)
            runs[tag] = (d["time"], d["v(ph0p)"] - d["v(ph0n)"])
        except (OSError, KeyError, ValueError) as err:
            raise ngspice.SimError(f"{raw}: {err}")
        raw.unlink()
    try:
        row = band_drift(runs["change"], runs["settled"], t1)
    except ValueError as err:
        raise ngspice.SimError(f"{name}: {err}")
    row.update({"from": low, "to": high})
    return row


# ---- the figures of the range rows -----------------------------------------

def range_figures(rows, vc_low, vc_high, bands=32):
    """f_low, f_high and the least band overlap from tuning ROWS (dicts with
    band, vc, f_ghz) at the window's ends VC_LOW and VC_HIGH.

    f_low_ghz   the slowest band (the highest code) at VC_LOW
    f_high_ghz  the fastest band (code 0) at VC_HIGH
    overlap_pct least over adjacent bands b, b+1 of
                (f(b+1, high) - f(b, low)) / (mid(b) - mid(b+1)) x 100,
                mid = mean of a band's two ends
    Every band 0..BANDS-1 must be present at both ends, rise with the
    control, and run slower than the band before it (by its mid), else
    ValueError.  Returns a dict with those three and least_pair (b, b+1).
    """
    f = {}
    for r in rows:
        for end, vc in (("lo", vc_low), ("hi", vc_high)):
            if abs(r["vc"] - vc) < 1e-9:
                f[(int(r["band"]), end)] = float(r["f_ghz"])
    missing = [f"{b} at the {'low' if e == 'lo' else 'high'} end"
               for b in range(bands) for e in ("lo", "hi") if (b, e) not in f]
    if missing:
        raise ValueError("range_figures: no frequency for band " + ", ".join(missing))
    for b in range(bands):
        if not f[(b, "hi")] > f[(b, "lo")] > 0:
            raise ValueError(f"range_figures: band {b} does not rise with the control "
                             f"({f[(b, 'lo')]:.4f} to {f[(b, 'hi')]:.4f} GHz)")
    mid = [0.5 * (f[(b, "lo")] + f[(b, "hi")]) for b in range(bands)]
    least = None
    for b in range(bands - 1):
        step = mid[b] - mid[b + 1]
        if not step > 0:
            raise ValueError(f"range_figures: bands {b} and {b + 1} are out of order "
                             f"(mid {mid[b]:.4f} and {mid[b + 1]:.4f} GHz)")
        pct = 100.0 * (f[(b + 1, "hi")] - f[(b, "lo")]) / step
        if least is None or pct < least[0]:
            least = (pct, b)
    return {"f_low_ghz": f[(bands - 1, "lo")], "f_high_ghz": f[(0, "hi")],
            "overlap_pct": least[0], "least_pair": (least[1], least[1] + 1)}


def swing_schedule(vcs, periods, skip=10, kicks=True):
    """Control steps and reads of swing(): [(t, vc)] and [(tag, rise, after)]
    and the run's end.  The first control is read in period SKIP + 1 from
    the start, each further one after SKIP whole periods there; with KICKS
    no read window (two periods from AFTER) holds a reference edge or the
    two periods after its pulse."""
    if len(periods) != len(vcs) or not vcs or min(periods) <= 0:
        raise ValueError("swing_schedule: one positive period for every control")
    steps, reads = [(0.0, vcs[0])], [("0", skip + 1, 0.0)]
    t = (skip + 2) * periods[0] * MARGIN
    if kicks and t > TREF1 + T_REF:
        raise ValueError(f"swing_schedule: {skip + 1} periods of {periods[0] * 1e12:.0f} ps "
                         f"run into the second reference edge")
    for k in range(1, len(vcs)):
        steps.append((t, vcs[k]))
        per = periods[k]
        after = t + skip * per
        for n in range(1, 1 + int((after + 4 * per) / T_REF) + 1):
            edge = TREF1 + n * T_REF
            if kicks and after < edge + KICK + 2 * per and after + 2 * per * MARGIN > edge:
                after = edge + KICK + 2 * per
        reads.append((str(k), 1, after))
        t = after + 2 * per * MARGIN
    return steps, reads, math.ceil((t + 10e-12) / 10e-12) * 10e-12


def swing(header, netlist, folder, band, vcs, period_hint, name="ring_swing", timeout=None,
          load="loop", vcm="gm", skip=10):
    """One run of BAND stepping through the controls VCS (swing_schedule()),
    from PERIOD_HINT {vc: period in s} measured earlier.  Returns tune's
    rows, in the order of VCS."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder = Path(folder)
    _need(netlist, LOOP_CELLS if load == "loop" else BUFFER_CELLS, f"ringtune load '{load}'")
    vdd = ngspice.corner_params(header)["vdd"]
    common = _common(vcm, header, netlist, folder, name, vdd)
    vcs = [float(v) for v in vcs]
    try:
        per = [float(period_hint[vc]) for vc in vcs]
    except (KeyError, TypeError):
        raise ValueError("swing needs a period hint for every control")
    try:
        steps, reads, tstop = swing_schedule(vcs, per, skip, kicks=(load == "loop"))
    except ValueError as err:
        raise ngspice.SimError(f"{name}: {err}")
    control = [(t, vc, common(vc)) for t, vc in steps]
    step = min(step_for(min(per)), ngspice.corner_step())
    for attempt in (1, 2, 3):
        deck = _deck(header, netlist, load, band, vdd, control, reads, tstop, None, None,
                     step=step)
        try:
            res = ngspice.run(deck, folder, name, timeout=timeout,
                              want=[f"{q}{k}" for k in range(len(vcs)) for q in MEASURES])
            break
        except ngspice.SimError as err:
            # a step the kit cannot take: again finer, twice at most (at ff,
            # -40 C, the control's step from the window's low end ran only at
            # 0.5 ps: build/lead/rsw, 2026-12-21)
            if attempt == 3 or "Timestep too small" not in str(err):
                raise
            step = finer(step)
    return [_row(res, str(k), band, vc, common(vc), vdd, name) for k, vc in enumerate(vcs)]


def band_hint(seen, band, slack=HINT_SLACK):
    """A period hint (s) for BAND from SEEN {band: frequency in Hz measured},
    by the period's law in the band code from the nearest band measured,
    times SLACK; None when nothing has been measured."""
    if not seen:
        return None
    b0 = min(seen, key=lambda b: (abs(b - band), b))
    return slack * (BAND_C0 + band) / (BAND_C0 + b0) / seen[b0]


def band_finder(header, netlist, folder, hinted=False, centre=False):
    """The gm's window (run once) and f_at(band): the ring's frequency at mid
    control on BAND (Hz), each band run once however often it is asked, the
    ring loaded as in the loop (sampler, pulser and gm on ph0, a buffer on
    every phase) with the window's common mode.  Returns (window, f_at,
    rows), rows every tune row run so far.  tune_to and the pfd_cp bench
    (several targets over one set of runs) find their bands with it.  With
    HINTED, each band after the first runs only as long as band_hint()
    asks: the same run up to its end, so the same reading, in about 40 %
    of the time of a run sized by the first band's guess.  With CENTRE the
    window is swept at Vc = 0 only (window()), for a bench whose runs are
    all at Vc = 0."""
    seen, rows = {}, []
    win = window(header, netlist, Path(folder) / "tune", centre=centre)

    def f_at(band):
        if band not in seen:
            hint = band_hint(seen, band) if hinted else None
            got = tune(header, netlist, Path(folder) / "tune", bands=[band],
                       vcs=(0.0,), name=f"tune_b{band}", load="loop", vcm=win,
                       period_hint={0.0: hint} if hint else None)
            rows.extend(got)
            seen[band] = got[0]["f_ghz"] * 1e9
            print(f"# tune: band {band} {seen[band] / 1e9:.4f} GHz at Vc = 0", flush=True)
        return seen[band]

    return win, f_at, rows


def tune_to(header, netlist, folder, f_target, vc_span, control=True, record=None):
    """The band nearest F_TARGET at mid control (nearest_band: predicted from
    the period's law in the band code, then bracketed by two adjacent bands),
    then (CONTROL) the control for F_TARGET from runs at -VC_SPAN, 0 and
    +VC_SPAN, the gain there (Hz/V) and the common mode the gm's CMFB gives
    it (V): (band, vc, gain, common mode), the last three None without
    CONTROL.  The ring is loaded as in the loop (band_finder).  RECORD (a
    dict), when given, receives the window (win) and every tune row (rows).
    The hold, sampler and whole-deck benches take their ring from it."""
    win, f_at, kept = band_finder(header, netlist, folder)
    if record is not None:
        record.update(win=win, rows=kept)

    band, _ = nearest_band(f_at, f_target)
    if not control:
        return band, None, None, None
    rows = tune(header, netlist, Path(folder) / "tune", bands=[band],
                vcs=(-vc_span, vc_span), name=f"tune_b{band}_vc", load="loop", vcm=win)
    kept.extend(rows)
    pts = sorted([(r["vc"], r["f_ghz"] * 1e9) for r in rows] + [(0.0, f_at(band))])
    for vc, f in pts:
        print(f"# tune: band {band} Vc = {vc * 1e3:+.0f} mV: {f / 1e9:.4f} GHz")
    vc, kvco = control_for(pts, f_target)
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
