#!/usr/bin/env python3
"""Divider bench: the divider and its cml2cmos, and the clk_out buffer.

The clock is a ring phase seen as a CML source: the open-circuit wave behind
the delay cell's 300 ohm load into the ring node's capacitance
(benches/divider.sp), sized so the node swings as the transistor ring's does
at this corner. The ring (benches/lib/ringtune.py) is run first in the same
bench:
  * band 0 at Vc = +0.3 V, the ring's fastest point: its frequency is the
    bench's top clock (f_fast_ghz) and its swing drives the top cases;
  * the band nearest 4 GHz at Vc = 0: its swing drives the 4 GHz cases.
Both points load each phase with one cml2cmos at a control common mode of
vdd/2 and read the eleventh period, after ten.
Cases: N = 14..18 at 4 GHz and at the top clock, one transient each (trap,
2 ps step; a run that stops with "Timestep too small", seen at ff, is run
again at 1 ps and a note says so), reset released through a two-inverter buffer near a clock rising
edge. A case is right when the first div_clk rise after the release is
launched by the N-th clk rising edge after the first clk falling edge, and
the next divided period holds exactly N clk rising edges; a div_clk rise is
launched by a clk rising edge when it follows it by less than half a clock
period. Each wrong or missing edge is one error.
The clk_out copy (benches/divider_clkout.sp) runs on its own at 4 GHz into
30 fF: its delay, duty, power and input capacitance.
ring_div16 (benches/divider_div16.sp) runs at the top clock on a cml2cmos,
as on romsa_pll's dummy tap, with en raised through a two-inverter buffer
while the clock runs: after en rises, the divided output must rise every 16
clk rises from its first rise, which must come within 16 clk rises (plus
the stages' lag) of en; each missing or extra divided edge is one error.

Figures: div_errors_4ghz, div_errors_fast, div16_errors_fast, f_fast_ghz; at 4 GHz, N = 16:
div_path_delay_ps (CML crossing at the cml2cmos pins to div_clk rising),
div_delay_ps (clk rising to div_clk rising), div_power_mw; buf_delay_ps
(CML crossing to clk_out, mean of both edges), buf_duty_pct, buf_power_mw,
buf_cin_ff (larger input). No mismatch. Any failed run, missing measure or
clock that cannot be judged exits non-zero.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import ringtune  # noqa: E402
from lib.edges import crossings  # noqa: E402
from lib.ngspice import SimError, corner_params, env, run  # noqa: E402

HERE = Path(__file__).resolve().parent
PARENT = HERE.parent / "analog" / "divider.sp"
DECK = HERE / "divider.sp"
DECK_CLKOUT = HERE / "divider_clkout.sp"
DECK_DIV16 = HERE / "divider_div16.sp"
CELLS = ("cml2cmos", "div23", "div_ctl", "delay_cell", "swing_bias", "ring_div16")

F_MAIN = 4e9
N_LIST = (14, 15, 16, 17, 18)
N_MAIN = 16
PERIODS = 1          # whole divided periods checked after the first edge
VC_FAST = 0.3        # the control's high end, as the ring bench swept it
RING_LOAD = "buffers"  # one cml2cmos a phase, control common mode vdd/2: a
                     # little faster than the ring as the loop loads it, so
                     # the top clock errs on the divider's hard side
RING_SKIP = 10       # periods before the measured one: the settled swing
F_FAST_LOW = 5e9     # band 0 at +0.3 V runs above this at every corner
R_LOAD = 300.0       # the delay cell's load, ohm (times res_scale)
C_FIXED, C_UNIT = 47e-15, 6e-15   # its fixed node cap and band unit (times cap_scale)
C_OTHER = 20e-15     # pairs, next cell and wire on the node (estimate)
BAND_C0 = 12.0       # fixed node capacitance in band units (band estimate only)
VC_GAIN = 1.08       # f at Vc = +0.3 V over f at Vc = 0 (band estimate only)
STEP = 2e-12
T_PRE = 1            # clock cycles before the reset is released
T_POST = 1           # clock cycles after the last judged div_clk edge
DIV16 = 16           # ring_div16's ratio
DIV16_PERIODS = 6    # whole divided periods judged after en rises
DIV16_LAG = 4        # clk rises from a launching edge to the divided rise it
                     # makes, at most: four stages and two inverters, under
                     # 2 clock periods at the top clock of every corner
DIV16_PRE = 2.37     # clock cycles before en rises (no set phase of the clock)
RST_LAG = 20e-12     # reset source edge after the node's CML crossing: clk rises ~40 ps
                     # after it (tt), the reset buffer takes ~20 ps, so the
                     # release lands near a clk rising edge, half a cycle from
                     # the falls on which the divider retimes it


def fill(template, **values):
    """TEMPLATE with every @name@ replaced; a field left over is an error."""
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise SimError(f"{template}: no value for {', '.join(left)}")
    return text


def first_crossing(t, v, level, rising, missing):
    """The first crossing of V through LEVEL; ValueError(MISSING) if none."""
    found = crossings(t, v, level, rising=rising)
    if found.size == 0:
        raise ValueError(missing)
    return found[0]


def divided_errors(t, clk, div, rst, vdd, n, periods=PERIODS):
    """Errors of one divide-by-N case; returns (errors, div_clk rises judged).

    The release is rst falling through vdd/2. The first div_clk rise after
    it must come from the N-th clk rising edge after the first clk falling
    edge that follows the release; each of the next PERIODS div_clk rises
    must come N clk rising edges after the one before. A rise comes from the
    clk rising edge before it when it follows that edge by less than half a
    clock period. Every wrong or missing rise counts one error. A waveform
    without a release or without enough clock edges to judge raises
    ValueError.
    """
    t, clk, div, rst = (np.asarray(x, dtype=float) for x in (t, clk, div, rst))
    h = vdd / 2
    t_rel = first_crossing(t, rst, h, False, "no reset release in the waveform")
    cr = crossings(t, clk, h, rising=True)
    cf = crossings(t, clk, h, rising=False)
    if cr.size < 3:
        raise ValueError("the clock does not toggle")
    period = float(np.median(np.diff(cr)))
    falls = cf[cf > t_rel]
    after = cr[cr > falls[0]] if falls.size else cr[:0]
    need = (periods + 1) * n
    if after.size < need:
        raise ValueError(f"{after.size} clk rising edges after the release, {need} needed")
    dr = crossings(t, div, h, rising=True)
    dr = dr[dr > t_rel][:periods + 1]

    def launched_by(rise, edge):
        return edge < rise < edge + period / 2

    errors = 0
    if dr.size < 1 or not launched_by(dr[0], after[n - 1]):
        errors += 1
    for k in range(periods):
        if dr.size < k + 2:
            errors += 1
            continue
        inside = cr[(cr > dr[k]) & (cr < dr[k + 1])]
        if inside.size != n or not launched_by(dr[k + 1], inside[-1]):
            errors += 1
    return errors, dr


def div16_errors(t, clk, out, en, vdd, ratio=DIV16, lag=DIV16_LAG):
    """Missing and extra divided edges of a divide-by-RATIO started by en.

    Returns (errors, out rises judged, clk rises after en). Every out rise
    after en's rise (through vdd/2) is placed in clk periods after the first
    clk rise that follows en (the clock is steady, so its median period
    scales them). The second rise anchors a grid of due rises every RATIO
    periods, from the first place after LAG - RATIO (ring_div16's reset
    state makes its first toggle an output rise, so a rise is due within
    LAG periods of en's first clk rise: a later start misses it) to LAG
    periods before the run's end; a rise matches a due place from one period early
    (a first stage released while clk is high toggles on en itself) to half
    a period late. A due place without a rise is missing; a rise that
    matches none, or a second one at the same place, is extra. Fewer than
    two rises count every due place from en's first clk rise as missing. A
    trace that is missing, unequal in length, without an en rise or with too
    few clk rises raises ValueError.
    """
    for name, x in (("t", t), ("clk", clk), ("out", out), ("en", en)):
        if x is None or np.size(x) == 0:
            raise ValueError(f"no {name} trace")
    t, clk, out, en = (np.asarray(x, dtype=float) for x in (t, clk, out, en))
    if not t.size == clk.size == out.size == en.size:
        raise ValueError(f"traces of unequal length: t {t.size}, clk {clk.size}, "
                         f"out {out.size}, en {en.size}")
    h = vdd / 2
    t_en = first_crossing(t, en, h, True, "en does not rise")
    cr = crossings(t, clk, h, rising=True)
    cr = cr[cr > t_en]
    if cr.size < 2 * ratio + lag:
        raise ValueError(f"{cr.size} clk rises after en: {2 * ratio + lag} needed")
    period = float(np.median(np.diff(cr)))
    end = (t[-1] - cr[0]) / period - lag     # places judged
    dr = crossings(t, out, h, rising=True)
    dr = dr[dr > t_en]
    pos = (dr - cr[0]) / period
    judged = pos <= end
    dr, pos = dr[judged], pos[judged]
    if pos.size < 2:
        return int(end // ratio) + 1 - pos.size, dr, cr.size
    anchor = pos[1]
    k0 = -int((anchor - (lag - ratio)) // ratio)   # the earliest due place
    due = anchor + ratio * np.arange(k0, int((end - anchor) // ratio) + 1)
    due = due[due > lag - ratio]
    hit = np.zeros(due.size, dtype=bool)
    extra = 0
    for x in pos:
        m = np.nonzero(~hit & (x >= due - 1.0) & (x <= due + 0.5))[0]
        if m.size:
            hit[m[0]] = True
        else:
            extra += 1
    return int(np.count_nonzero(~hit)) + extra, dr, cr.size


def path_delays(t, cml, clk, div_rises, vdd):
    """For each div_clk rise: (CML crossing to div_clk, clk to div_clk) in s.

    The clk edge is the last clk rising crossing before the div_clk rise; the
    CML crossing is the last rising zero crossing of inp - inn before that
    clk edge. A rise without both raises ValueError.
    """
    cm = crossings(np.asarray(t, float), np.asarray(cml, float), 0.0, rising=True)
    cr = crossings(np.asarray(t, float), np.asarray(clk, float), vdd / 2, rising=True)
    path, div = [], []
    for x in np.atleast_1d(div_rises):
        edge = cr[cr < x]
        if edge.size == 0:
            raise ValueError(f"no clk edge before the div_clk rise at {x:.4e} s")
        source = cm[cm < edge[-1]]
        if source.size == 0:
            raise ValueError(f"no CML crossing before the clk edge at {edge[-1]:.4e} s")
        path.append(x - source[-1])
        div.append(x - edge[-1])
    if not path:
        raise ValueError("no div_clk rise to measure")
    return np.array(path), np.array(div)


def buffer_figures(t, cml, out, vdd, period):
    """(delay, duty) of a CML-to-CMOS buffer over a steady waveform.

    delay: mean over both edges of out crossing vdd/2 after the CML crossing
    of the same sense before it; duty: mean high time over PERIOD. out must
    follow inp - inn in phase: a delay of half a period or more (an inverted
    output) raises ValueError, as does a waveform with under four edges.
    """
    t, cml, out = (np.asarray(x, dtype=float) for x in (t, cml, out))
    h = vdd / 2
    o_r, o_f = crossings(t, out, h, True), crossings(t, out, h, False)
    c_r, c_f = crossings(t, cml, 0.0, True), crossings(t, cml, 0.0, False)
    if min(o_r.size, o_f.size, c_r.size, c_f.size) < 4:
        raise ValueError("the buffer's input or output does not toggle")
    delays = [x - c_r[c_r < x][-1] for x in o_r if np.any(c_r < x)]
    delays += [x - c_f[c_f < x][-1] for x in o_f if np.any(c_f < x)]
    delay = float(np.mean(delays))
    if not 0 < delay < period / 2:
        raise ValueError(f"buffer delay {delay * 1e12:.1f} ps: not in phase with its input")
    highs = [o_f[o_f > x][0] - x for x in o_r if np.any(o_f > x)]
    return delay, float(np.mean(highs)) / period


def net_users(text, subckt, net):
    """Instances of SUBCKT in a netlist TEXT with NET among their nodes:
    [(name, nodes, model)], continuation lines joined, comments dropped,
    names compared in lower case. The nodes of an X or N line are its
    tokens between the name and the last (subcircuit or model), parameters
    left out; of an R, C, L, V, I or B line, the two after the name; any
    other line is an error. Raises ValueError when SUBCKT is not there or
    NET is not one of its pins."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0]
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    net, subckt = net.lower(), subckt.lower()
    users, inside, pins = [], False, None
    for line in lines:
        tok = [x for x in line.lower().split() if "=" not in x]
        if not tok:
            continue
        if tok[0] == ".subckt" and len(tok) > 1 and tok[1] == subckt:
            inside, pins = True, tok[2:]
        elif tok[0] == ".ends":
            inside = False
        elif inside:
            if tok[0][0] in "xn":
                nodes = tok[1:-1]
            elif tok[0][0] in "rclvib":
                nodes = tok[1:3]
            else:
                raise ValueError(f"{subckt}: cannot read the line '{line.strip()}'")
            if net in nodes:
                users.append((tok[0], nodes, tok[-1]))
    if pins is None:
        raise ValueError(f"no subcircuit {subckt} in the netlist")
    if net not in pins:
        raise ValueError(f"{net} is not a pin of {subckt}")
    return users


def finfets(text, name):
    """FinFET instances (lines N...) in subcircuit NAME of a netlist text."""
    m = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends", text)
    if not m:
        raise SimError(f"no subcircuit {name} in the netlist")
    return len(re.findall(r"(?m)^\s*n\w*\s", m.group(1), re.I))


def ring_swing(row):
    """Peak-to-peak swing of one phase side, V, from a ringtune row."""
    return 0.5 * (row["swing_p_mv"] + row["swing_n_mv"]) * 1e-3


def band_for(f_ghz, band, target_ghz):
    """Band whose frequency the 1/(C0 + band) law puts nearest TARGET_GHZ."""
    return int(min(31, max(0, round((BAND_C0 + band) * f_ghz / target_ghz - BAND_C0))))


def ring_node(f, band, params):
    """(gain, lag) of the ring node against the CML source's open-circuit
    wave at F: R = 300 ohm * res_scale into C = (47 fF + 6 fF a band unit)
    * cap_scale + 20 fF, as in benches/divider.sp; lag in s."""
    r = R_LOAD * params["res_scale"]
    c = (C_FIXED + C_UNIT * band) * params["cap_scale"] + C_OTHER
    w = 2 * math.pi * f
    return 1.0 / math.hypot(1.0, w * r * c), math.atan(w * r * c) / w


def open_circuit(swing, f, band, params):
    """Open-circuit swing that gives SWING at the ring node."""
    return swing / ring_node(f, band, params)[0]


def run_stepped(template, folder, name, want, **fields):
    """Run TEMPLATE filled with FIELDS at STEP; a run that stops with
    'Timestep too small' is run once more at half the step, and says so.
    Returns (measures, step)."""
    for step in (STEP, STEP / 2):
        deck = fill(template, tstep=f"{step:g}", **fields)
        try:
            return run(deck, folder, name, want=want), step
        except SimError as err:
            if step < STEP or "Timestep too small" not in str(err):
                raise
            print(f"# note: {name}: ngspice's time step collapsed at {STEP * 1e12:g} ps; "
                  f"run again at {STEP * 0.5e12:g} ps")


def case(header, netlist, folder, f, swing, band, params, n):
    vdd = params["vdd"]
    T = 1.0 / f
    t_rst = T_PRE * T + ring_node(f, band, params)[1] + RST_LAG
    t_stop = t_rst + ((PERIODS + 1) * n + T_POST) * T
    bits = {f"n{b}": (n >> b) & 1 for b in range(5)}
    name = f"div_{f / 1e9:.3f}g_n{n}".replace(".", "p")
    vals, _ = run_stepped(DECK, folder, name, ("id", "ic", "tend"), header=header,
                          netlist=netlist, parent=PARENT, fclk=f"{f:.6e}", swing=f"{swing:.5f}",
                          amp=f"{open_circuit(swing, f, band, params):.5f}", band=band,
                          trst=f"{t_rst:.6e}", tstop=f"{t_stop:.6e}", **bits)
    wave = Path(folder) / "divider_wave.txt"
    d = np.loadtxt(wave)
    wave.rename(Path(folder) / f"{name}_wave.txt")
    t = d[:, 0]
    if t[-1] < 0.999 * vals["tend"]:
        raise SimError(f"{name}: transient stopped at {t[-1]:.4e} s of {vals['tend']:.4e} s")
    cml, clk, div, rst = d[:, 1] - d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    try:
        err, dr = divided_errors(t, clk, div, rst, vdd, n)
    except ValueError as e:
        raise SimError(f"{name}: {e}")
    release = crossings(t, rst, vdd / 2, rising=False)[0]
    falls = crossings(t, clk, vdd / 2, rising=False)
    vals["release_margin"] = float(np.min(abs(falls - release))) / T
    return name, err, dr, (t, cml, clk), vals


def case_div16(header, netlist, folder, f, swing, band, params):
    """ring_div16 at clock F, started by en: (name, errors, out rises, clk
    rises after en, measures)."""
    vdd = params["vdd"]
    T = 1.0 / f
    t_en = DIV16_PRE * T
    t_stop = t_en + (DIV16_PERIODS * DIV16 + DIV16_LAG + 2) * T
    name = f"div16_{f / 1e9:.3f}g".replace(".", "p")
    vals, _ = run_stepped(DECK_DIV16, folder, name, ("id", "tend"), header=header,
                          netlist=netlist, fclk=f"{f:.6e}", swing=f"{swing:.5f}",
                          amp=f"{open_circuit(swing, f, band, params):.5f}", band=band,
                          ten=f"{t_en:.6e}", tstop=f"{t_stop:.6e}")
    wave = Path(folder) / "div16_wave.txt"
    d = np.loadtxt(wave, ndmin=2)
    wave.rename(Path(folder) / f"{name}_wave.txt")
    if d.shape[1] < 6:
        raise SimError(f"{name}: {d.shape[1]} columns in the waveform, 6 needed")
    t = d[:, 0]
    if t[-1] < 0.999 * vals["tend"]:
        raise SimError(f"{name}: transient stopped at {t[-1]:.4e} s of {vals['tend']:.4e} s")
    try:
        err, dr, n_clk = div16_errors(t, d[:, 1], d[:, 3], d[:, 5], vdd)
    except ValueError as e:
        raise SimError(f"{name}: {e}")
    return name, err, dr, n_clk, vals


def main():
    header, netlist, folder = env()
    params = corner_params(header)
    for need in ("vdd", "res_scale", "cap_scale"):
        if need not in params:
            raise SimError(f"{header} sets no .param {need}")
    vdd = params["vdd"]
    text = netlist.read_text().lower()
    missing = [c for c in CELLS if not re.search(rf"^\s*\.subckt\s+{c}\b", text, re.M)]
    if missing:
        raise SimError(f"{netlist} lacks {', '.join(missing)}: the bench needs the ring's "
                       f"and the divider's cells ({', '.join(CELLS)})")

    # the ring at this corner: its fastest point, then the band nearest 4 GHz
    def ring(band, vc, period, name):
        # PERIOD: a little over the expected one, so the run is long enough
        # at once (ringtune doubles a run that ends before its crossings)
        return ringtune.tune(header, netlist, folder, bands=[band], vcs=(vc,), name=name,
                             load=RING_LOAD, vcm=None, skip=RING_SKIP,
                             period_hint={vc: period})[0]

    fast = ring(0, VC_FAST, 1 / F_FAST_LOW, "div_ring_fast")
    f_fast = fast["f_ghz"] * 1e9
    band = band_for(fast["f_ghz"] / VC_GAIN, 0, F_MAIN / 1e9)
    guess = f_fast / VC_GAIN * BAND_C0 / (BAND_C0 + band)
    near = ring(band, 0.0, 1.1 / guess, "div_ring_4ghz")
    if abs(near["f_ghz"] / (F_MAIN / 1e9) - 1) > 0.1:
        band = band_for(near["f_ghz"], band, F_MAIN / 1e9)
        near = ring(band, 0.0, 1.1 / F_MAIN, "div_ring_4ghz_b")
    swing_main, swing_fast = ring_swing(near), ring_swing(fast)
    print(f"# note: ring band 0 at Vc = +{VC_FAST} V: {fast['f_ghz']:.4f} GHz, swing "
          f"{swing_fast * 1e3:.1f} mV; band {band} at Vc = 0: {near['f_ghz']:.4f} GHz, swing "
          f"{swing_main * 1e3:.1f} mV (drives the 4 GHz cases)")

    cycles = {f: sum(T_PRE + (PERIODS + 1) * n + T_POST for n in N_LIST) for f in (F_MAIN, f_fast)}
    budget = sum(c / f for f, c in cycles.items()) * 1e9
    buf = finfets(text, "cml2cmos")
    count = buf + 4 * finfets(text, "div23") + finfets(text, "div_ctl") + 4
    d16 = buf + finfets(text, "ring_div16") + 4
    t16 = (DIV16_PRE + DIV16_PERIODS * DIV16 + DIV16_LAG + 2) / f_fast * 1e9
    print(f"# budget: {budget:.0f} ns x {count} FinFETs at {STEP * 1e12:g} ps "
          f"(divider cases), {12 / F_MAIN * 1e9:.0f} ns x {buf} (clk_out), "
          f"{t16:.0f} ns x {d16} (ring_div16)")

    # clk_out buffer at 4 GHz into 30 fF
    T = 1.0 / F_MAIN
    t_stop, t_from = 12 * T, 4 * T
    b, _ = run_stepped(DECK_CLKOUT, folder, "div_clkout", ("cinp", "cinn", "ib", "tend"),
                       header=header, netlist=netlist, fclk=f"{F_MAIN:.6e}",
                       swing=f"{swing_main:.5f}", band=band,
                       amp=f"{open_circuit(swing_main, F_MAIN, band, params):.5f}",
                       tstop=f"{t_stop:.6e}", tfrom=f"{t_from:.6e}")
    d = np.loadtxt(Path(folder) / "clkout_wave.txt")
    t = d[:, 0]
    if t[-1] < 0.999 * b["tend"]:
        raise SimError(f"div_clkout: transient stopped at {t[-1]:.4e} s")
    sel = t > t_from
    try:
        buf_delay, buf_duty = buffer_figures(t[sel], (d[:, 1] - d[:, 3])[sel], d[sel, 5], vdd, T)
    except ValueError as e:
        raise SimError(f"div_clkout: {e}")
    figures = {
        "buf_delay_ps": buf_delay * 1e12,
        "buf_duty_pct": 100 * buf_duty,
        "buf_power_mw": -b["ib"] * vdd * 1e3,
        "buf_cin_ff": max(b["cinp"], b["cinn"]) * 1e15,
    }
    print(f"# note: clk_out cml2cmos input capacitance inp {b['cinp'] * 1e15:.3f} fF, "
          f"inn {b['cinn'] * 1e15:.3f} fF")

    errors = {}
    for tag, f, swing, b in (("4ghz", F_MAIN, swing_main, band), ("fast", f_fast, swing_fast, 0)):
        errors[tag] = 0
        for n in N_LIST:
            name, err, dr, (t, cml, clk), vals = case(header, netlist, folder, f, swing, b, params, n)
            errors[tag] += err
            note = (f"# note: {name}: {err} wrong of {PERIODS + 1}; reset released "
                    f"{vals['release_margin']:.2f} T from a clk fall; div_clk rises at "
                    + " ".join(f"{x * 1e9:.4f}" for x in dr) + " ns")
            if err:
                print(note)
                continue
            try:
                path, div = path_delays(t, cml, clk, dr, vdd)
            except ValueError as e:
                raise SimError(f"{name}: {e}")
            print(note + "; CML to div_clk " + " ".join(f"{x * 1e12:.1f}" for x in path) + " ps")
            if f == F_MAIN and n == N_MAIN:
                figures["div_path_delay_ps"] = float(np.mean(path)) * 1e12
                figures["div_delay_ps"] = float(np.mean(div)) * 1e12
                figures["div_power_mw"] = -vals["id"] * vdd * 1e3
                print(f"# note: the divider's cml2cmos draws {-vals['ic'] * vdd * 1e3:.4f} mW")

    # ring_div16 at the top clock, on a tap like romsa_pll's dummy buffers
    name, err16, dr16, n_clk, v16 = case_div16(header, netlist, folder, f_fast, swing_fast, 0,
                                               params)
    print(f"# note: {name}: {err16} missing or extra of {dr16.size} divided rises judged "
          f"over {n_clk} clk rises after en; rises at "
          + " ".join(f"{x * 1e9:.4f}" for x in dr16) + " ns; ring_div16 draws "
          f"{-v16['id'] * vdd * 1e3:.4f} mW")

    print(f"div_errors_4ghz = {errors['4ghz']}")
    print(f"div_errors_fast = {errors['fast']}")
    print(f"div16_errors_fast = {err16}")
    print(f"f_fast_ghz = {fast['f_ghz']:.4f}")
    if "div_path_delay_ps" not in figures:
        raise SimError(f"N = {N_MAIN} at {F_MAIN / 1e9:g} GHz divided wrong: no delay or power figure")
    for k in ("div_path_delay_ps", "div_delay_ps", "div_power_mw", "buf_delay_ps",
              "buf_duty_pct", "buf_power_mw", "buf_cin_ff"):
        print(f"{k} = {figures[k]:.4g}")
    return 0


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
