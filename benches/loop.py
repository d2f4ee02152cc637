#!/usr/bin/env python3
"""Loop bench: the settling run at one corner, N = 16, 4 GHz.

The transistor ring and divider path are measured first and fitted as
views (benches/views/); analog/loop_core.sp (every other block, in
transistors) then settles with them from a preset outside the dead zone,
in benches/loop.sp.  The run is judged in chunks and stops once settled.

The transistor runs take the corner's step (ngspice.corner_step: 2 ps at tt
and ss, 1.5 ps at ff), the ring's tune and the fit run (loop_fit) alike, so
the view's f(Vc) and the loaded ring's shift are read at one step; the
settling run, with no ring or divider in transistors, takes 2 ps at every
corner.  The fit run took 1 ps before; at 2 ps the ring reads 215 ppm slower
(trap's own phase error, the tune's too) and the divider path 0.3 ps later,
and the settling run settles at the same cycle (note "Hold and loop benches:
CPU cuts").
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import edges, ngspice, rawfile, ringtune  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).resolve().parent
VIEWS = BENCH / "views"

T_REF = 4e-9
N_DIV = 16
F_TARGET = N_DIV / T_REF
TRIM = 9
T_FIRST = 3e-9          # first ref rising edge (50 % at +10 ps)
T_FLL = 1.5e-9          # FLL enabled, with ref and div_clk low
STEP = 2e-12
CYCLE_LIMIT = 76        # ref cycles judged before the run fails (304 ns)
FIRST_CHECK = 34        # fewest cycles that can hold 32 quiet ones after a pulse
CHECK_EVERY = 2
PRESET_MHZ = 2.5        # control preset off its lock value (ring fast; 2 to 5 allowed)
START_OUTSIDE = 30e-12  # divided edge this far outside the dead zone, early side
MARGIN = 10e-12         # the settled phase error stays D - 10 ps inside
SAMPLE_WINDOW = 5e-12   # ph0's crossing against the sampling instant
LAST = 8                # cycles of the slope and the crossing check
QUIET = 32              # cycles with fll_active low after the last pulse
VC_SPAN = 0.2           # f(Vc) within the window the gm holds, at most +-VC_SPAN
FIT_POINTS = 5
BUF_LOAD = 1e-15        # cml2cmos input on each phase (2 fF into ~1.5 fF of gate)
FIT_STEP = 1e-12         # fit_ring's default step (model/fit.py's divider path runs it so);
                         # this bench passes the corner's (module docstring)
FIT_STOP = 5.6e-9
FIT_REL = 0.6e-9


# ---- lock judgement ---------------------------------------------------------

def tau_s(params):
    """R*C1 of the loop filter at the corner."""
    return 10e3 * params.get("res_scale", 1.0) * 16e-12 * params.get("cap_scale", 1.0)


def judge(rows, d_ps, tau, n_div=N_DIV):
    """Settled or not, from the per-cycle trace.

    rows: one dict a ref cycle, in order, with t_ns (sampling instant),
    ring_cycles, pulse (a qualified up or dn pulse in the cycle), fll_active
    (latched flag sampled late in the cycle), div_ps and ring_ps (divided
    edge and ph0's rising crossing against the sampling instant).
    Returns a dict: locked (0/1), reason, crossing_cycles, and, when locked,
    lock_offset_ps, sample_offset_ps, projected_ps.
    """
    out = {"locked": 0, "reason": "", "crossing_cycles": None}
    need = ("t_ns", "ring_cycles", "pulse", "fll_active", "div_ps", "ring_ps")
    for k, r in enumerate(rows):
        missing = [q for q in need if q not in r]
        if missing:
            raise ValueError(f"cycle {k}: no {', '.join(missing)}")
    # the flag reports a pulse in its own cycle or the one before
    last = -1
    for k, r in enumerate(rows):
        if r["pulse"]:
            last = max(last, k)
        if r["fll_active"]:
            last = max(last, k - 1)
    out["crossing_cycles"] = last + 1
    after = rows[last + 1:]
    if len(after) < QUIET:
        out["reason"] = (f"{len(after)} cycles since the last qualified pulse "
                         f"(cycle {last}), {QUIET} needed")
        return out
    for j, r in enumerate(after):
        k = last + 1 + j
        if r["pulse"] or (r["fll_active"] and j > 0):
            out["reason"] = f"fll_active high in cycle {k}"
            return out
        if r["ring_cycles"] != n_div:
            out["reason"] = f"{r['ring_cycles']} ring cycles in cycle {k}, {n_div} needed"
            return out
    tail = rows[-LAST:]
    t = np.array([r["t_ns"] for r in tail]) * 1e-9
    x = np.array([r["div_ps"] for r in tail], dtype=float)
    ring = np.array([r["ring_ps"] for r in tail], dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(ring)) and np.all(np.isfinite(t))):
        out["reason"] = "an edge is missing in the last cycles"
        return out
    slope = np.polyfit(t, x, 1)[0]          # ps a second
    projected = abs(x[-1]) + tau * abs(slope)
    out["projected_ps"] = projected
    if projected > d_ps - MARGIN * 1e12:
        out["reason"] = (f"|x| + tau |dx/dt| = {abs(x[-1]):.1f} + {tau * abs(slope):.1f} ps "
                         f"> D - 10 ps = {d_ps - MARGIN * 1e12:.1f} ps")
        return out
    worst = float(ring[np.argmax(abs(ring))])
    if abs(worst) > SAMPLE_WINDOW * 1e12:
        out["reason"] = f"ph0 crosses {worst:.1f} ps from the sampling instant"
        return out
    out.update(locked=1, reason="settled", lock_offset_ps=float(np.mean(x)),
               sample_offset_ps=float(np.mean(ring)))
    return out


def trace(vec, vdd, t_end=None):
    """Per-cycle rows from the settling run's vectors (complete cycles only).

    A cycle is the ref period centred on one PFD reference edge (the replica
    pulser's pulseb rising), against which the divided edge is read, as the
    dead zone is.  ph0's crossing is read against the sampling instant, the
    main pulser's pulse falling (the sampler's lock point, as the sampler
    bench reads it): about 10 ps before the reference edge."""
    t = vec["time"]
    t_end = t[-1] if t_end is None else t_end
    ph = vec["v(ph0p)"] - vec["v(ph0n)"]
    vc = vec["v(vcp)"] - vec["v(vcn)"]
    ring_up = edges.crossings(t, ph, 0.0)
    samp = edges.crossings(t, vec["v(xcore.prefb)"], vdd / 2)
    divr = edges.crossings(t, vec["v(div_clk)"], vdd / 2)
    fall = edges.crossings(t, vec["v(xcore.pulse)"], vdd / 2, rising=False)
    pulse = np.maximum(vec["v(xcore.up)"], vec["v(xcore.dn)"])
    fll = vec["v(fll_active)"]
    rows = []
    # ring cycles are counted in a window shifted by half a ring period, so that
    # a crossing at the sampling instant (the lock point) is never on its edge
    half = 0.5 / F_TARGET
    for s in samp:
        lo, hi = s - T_REF / 2, s + T_REF / 2
        if lo < 0 or hi + half > t_end:
            continue
        m = (t >= lo) & (t < hi)
        late = s + T_REF / 2 - 0.3e-9
        rows.append({
            "cycle": len(rows), "t_ns": s * 1e9,
            "ring_cycles": int(np.count_nonzero((ring_up >= lo + half) & (ring_up < hi + half))),
            "pulse": int(pulse[m].max() > vdd / 2),
            "fll_active": int(np.interp(late, t, fll) > vdd / 2),
            "vc_mv": float(vc[m].mean()) * 1e3,
            "div_ps": edges.nearest(divr, s) * 1e12,
            "ring_ps": edges.nearest(ring_up, s + edges.nearest(fall, s)) * 1e12,
        })
    return rows


def sampler_state(vec, vdd, rows):
    """Mean held sample (half a ref period after each instant) and the main
    pulser's pulseb rising against the replica's, over ROWS' cycles."""
    t = vec["time"]
    held = [np.interp(r["t_ns"] * 1e-9 + T_REF / 2, t, vec["v(xcore.sp)"] - vec["v(xcore.sn)"])
            for r in rows]
    main = edges.crossings(t, vec["v(xcore.pulseb)"], vdd / 2)
    skew = [edges.nearest(main, r["t_ns"] * 1e-9) for r in rows]
    fall = edges.crossings(t, vec["v(xcore.pref)"], vdd / 2, rising=False)
    lead = [edges.nearest(fall, r["t_ns"] * 1e-9) for r in rows]
    return float(np.mean(held)), float(np.mean(skew)), float(np.mean(lead))


def write_trace(folder, rows, locked, d_ps, corner=""):
    """loop_trace.csv, one row a ref cycle (the lock plot's input)."""
    with open(Path(folder) / "loop_trace.csv", "w") as fh:
        fh.write("# benches/loop.py settling run: one row a ref cycle; div_ps and ring_ps "
                 "against the sampling instant\n")
        fh.write(f"# corner = {corner}, locked = {int(locked)}, d_ps = {d_ps:.2f}\n")
        fh.write("cycle,t_ns,ring_cycles,pulse,fll_active,vc_mv,div_ps,ring_ps\n")
        for r in rows:
            fh.write(f"{r['cycle']},{r['t_ns']:.4f},{r['ring_cycles']},{r['pulse']},"
                     f"{r['fll_active']},{r['vc_mv']:.3f},{r['div_ps']:.2f},{r['ring_ps']:.2f}\n")


# ---- the transistor ring and divider path -----------------------------------

def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def search_band(header, netlist, folder, window):
    """The band nearest 4 GHz at mid control (ringtune.nearest_band: predicted
    from the period's law in the band code, then bracketed by two adjacent
    bands; the same band a 5-bit search and a nearer-band pick give)."""
    seen = {}

    def f_at(band):
        if band not in seen:
            rows = ringtune.tune(header, netlist, folder, bands=[band], vcs=(0.0,),
                                 name=f"tune_b{band}", vcm=window)
            seen[band] = rows[0]["f_ghz"] * 1e9
            print(f"# band {band}: {seen[band] / 1e9:.4f} GHz at Vc = 0", flush=True)
        return seen[band]

    band, _ = ringtune.nearest_band(f_at, F_TARGET)
    return band, f_at(band)


def fill(template, folder, name, **values):
    text = Template(Path(template).read_text()).substitute(**values)
    path = Path(folder) / name
    path.write_text(text)
    return text


def fit_ring(header, netlist, folder, band, vc, vcm_c, vdd, step=None):
    """The loaded transistor ring at VC: period, swing, slew, divider path,
    trap at STEP (default FIT_STEP)."""
    step = FIT_STEP if step is None else step
    b = bits(band, 5)
    kick = {"ph0p": vdd, "ph0n": vdd - 0.25, "ph1p": vdd, "ph1n": vdd - 0.25,
            "ph2p": vdd - 0.25, "ph2n": vdd, "ph3p": vdd - 0.25, "ph3n": vdd}
    deck = fill(BENCH / "loop_fit.sp", folder, "loop_fit.sp", ic=" ".join(
                    f"v({n})={v:.5f}" for n, v in kick.items()),
                header=header, netlist=netlist, ring=ROOT / "analog" / "ring.sp",
                divider=ROOT / "analog" / "divider.sp", band=band, vc=f"{vc:.6f}",
                vcm=f"{vcm_c:.6f}", b4=b[0], b3=b[1], b2=b[2], b1=b[3], b0=b[4],
                t_rel=f"{FIT_REL:.4e}", t_rel_end=f"{FIT_REL + 10e-12:.4e}",
                t_ref="1n", step=f"{step:.3g}", tstop=f"{FIT_STOP:.4e}")
    raw = Path(folder) / "loop_fit.raw"
    if raw.exists():
        raw.unlink()
    ngspice.run(deck, folder, "loop_fit")
    v = rawfile.read(raw)
    t = v["time"]
    if t[-1] < FIT_STOP * (1 - 1e-6):
        raise ngspice.SimError(f"fit run stopped at {t[-1]:.4g} s")
    ph = v["v(ph0p)"] - v["v(ph0n)"]
    up = edges.crossings(t, ph, 0.0)
    up = up[up > 2.5e-9]
    if up.size < 8:
        raise ngspice.SimError("fit run: the ring does not oscillate")
    period = (up[-1] - up[0]) / (up.size - 1)
    m = (t >= up[0]) & (t < up[-1])
    amp = (ph[m].max() - ph[m].min()) / 2
    vcm = float(np.mean((v["v(ph0p)"][m] + v["v(ph0n)"][m]) / 2))
    swing_p = v["v(ph0p)"][m].max() - v["v(ph0p)"][m].min()
    # slew at the rising crossings: a line through +-3 ps
    slews = []
    for c in up:
        w = (t > c - 3e-12) & (t < c + 3e-12)
        if np.count_nonzero(w) >= 3:
            slews.append(np.polyfit(t[w], ph[w], 1)[0])
    slew = float(np.mean(slews))
    # divider path: div_clk rising against the dclk edge before it and the tap crossing before that
    divr = edges.crossings(t, v["v(div_clk)"], vdd / 2)
    if divr.size < 1:
        raise ngspice.SimError("fit run: no div_clk edge")
    t_div = divr[-1]
    dclk = edges.crossings(t, v["v(dclk)"], vdd / 2)
    tap = edges.crossings(t, v["v(ph2n)"] - v["v(ph2p)"], 0.0)
    dclk = dclk[dclk < t_div]
    tap = tap[tap < (dclk[-1] if dclk.size else -1)]
    if not dclk.size or not tap.size:
        raise ngspice.SimError("fit run: no tap crossing before div_clk")
    d_tap = t_div - tap[-1]
    ph0_before = up[up <= tap[-1]]
    spacing = tap[-1] - ph0_before[-1]
    offset = -edges.nearest(up, t_div)         # div edge against ph0's nearest crossing
    # rise time of div_clk, 10-90 %
    r10 = edges.crossings(t, v["v(div_clk)"], 0.1 * vdd)
    r90 = edges.crossings(t, v["v(div_clk)"], 0.9 * vdd)
    rise = r90[r90 <= t_div + 50e-12][-1] - r10[r10 <= t_div][-1]
    # sampling instant: replica pulseb rising after the last ref edge (source 50 % at +10 ps)
    samp = edges.crossings(t, v["v(prefb)"], vdd / 2)
    t_edge = 1e-9 + 10e-12 + 4e-9 * np.floor((samp[-1] - 1e-9) / 4e-9)
    d_samp = samp[-1] - t_edge
    rout = float((v["v(rop)"][0] - v["v(ron)"][0]) / 10e-6)
    return {"f": 1 / period, "amp": amp, "vcm": vcm, "swing_p": swing_p, "slew": slew,
            "d_tap": d_tap, "tap_spacing": spacing, "offset": offset, "rise": rise,
            "d_samp": d_samp, "rout": rout}


def shape_for(slew, amp, f):
    """tanh sharpness K with K/tanh(K) = slew / (2 pi f amp); a sine is K -> 0."""
    r = slew / (2 * math.pi * f * amp)
    if r <= 1.0:
        return 0.05, r
    lo, hi = 0.05, 50.0
    for _ in range(100):
        mid = (lo + hi) / 2
        if mid / math.tanh(mid) < r:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2, r


def view_params(fit):
    ring = (f"f0={F_TARGET:.6e} phi0={fit['phi0']:.9f} vc0={fit['vc0']:.6f} "
            f"fa={fit['poly'][0]:.6e} fb={fit['poly'][1]:.6e} fc={fit['poly'][2]:.6e} "
            f"fd={fit['poly'][3]:.6e} vlo={fit['vlo']:.4f} vhi={fit['vhi']:.4f} "
            f"h={fit['amp'] / (2 * math.tanh(fit['shape'])):.6f} vcm={fit['vcm']:.6f} "
            f"shape={fit['shape']:.5f} tw={2 * math.pi * F_TARGET * fit['rout'] * fit['cnode']:.6f} "
            f"rout={fit['rout']:.3f} cnode={fit['cnode']:.6e}")
    div = (f"f0={F_TARGET:.6e} phi0={fit['phi0']:.9f} tap=0.75 delay={fit['d_view']:.6e} "
           f"n={N_DIV} kd={fit['kd']:.4f} rdiv=100")
    return ring, div


def loads(cap_scale=True):
    scale = "*cap_scale" if cap_scale else ""
    out = []
    for k in range(4):
        for s in "pn":
            out.append(f"Cb{k}{s} ph{k}{s} 0 {{{BUF_LOAD:.3g}{scale} + 0.15f*wire_scale{scale}}}"
                       if cap_scale else f"Cb{k}{s} ph{k}{s} 0 {BUF_LOAD + 0.15e-15:.3g}")
    return "\n".join(out)


def f_model(fit, vc):
    u = np.clip(vc, fit["vlo"], fit["vhi"]) - fit["vc0"]
    a, b, c, d = fit["poly"]
    return F_TARGET + a + b * u + c * u ** 2 + d * u ** 3


def check_views(folder, fit, vdd, vc, tstop):
    """The views alone at a held control: frequency drift and lock offset."""
    ring, div = view_params(fit)
    deck = fill(VIEWS / "check.sp", folder, "view_check.sp",
                ring_view=VIEWS / "ring_view.sp", divider_view=VIEWS / "divider_view.sp",
                vdd=vdd, vcm=f"{vdd / 2:.6f}", vc=f"{vc:.6f}", ring_params=ring,
                div_params=div, loads=loads(cap_scale=False), step=f"{STEP:.3g}",
                tstop=f"{tstop:.6e}")
    raw = Path(folder) / "check.raw"
    if raw.exists():
        raw.unlink()
    ngspice.run(deck, folder, "view_check")
    v = rawfile.read(raw)
    t = v["time"]
    if t[-1] < tstop * (1 - 1e-6):
        raise ngspice.SimError(f"view check stopped at {t[-1]:.4g} s")
    up = edges.crossings(t, v["v(ph0p)"] - v["v(ph0n)"], 0.0)

    def freq(sel):
        c = up[sel]
        return (c.size - 1) / (c[-1] - c[0])
    f_start = freq((up > 2e-9) & (up < 22e-9))
    f_end = freq(up > tstop - 20e-9)
    divr = edges.crossings(t, v["v(div_clk)"], vdd / 2)
    offset = -edges.nearest(up, divr[-1])
    return f_start, f_end, offset


# ---- the settling run --------------------------------------------------------

def subckt_ports(path, name):
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not m:
        raise ngspice.SimError(f"{path}: no subckt {name}")
    line = m.group(1) + " " + " ".join(s.lstrip("+") for s in m.group(2).splitlines())
    return [p for p in line.split() if "=" not in p]


def finfets(files, top):
    """FinFETs under subckt TOP, from the netlists FILES."""
    subs, cur = {}, None
    for path in files:
        lines = []
        for raw_line in Path(path).read_text().splitlines():
            if raw_line.startswith("+") and lines:
                lines[-1] += " " + raw_line[1:]
            else:
                lines.append(raw_line)
        for line in lines:
            w = line.split()
            if not w:
                continue
            key = w[0].lower()
            if key == ".subckt":
                cur = w[1].lower()
                subs[cur] = []
            elif key == ".ends":
                cur = None
            elif cur is not None and key[0] in "nx":
                subs[cur].append(w)

    def count(name):
        if name not in subs:
            raise ngspice.SimError(f"no subckt {name} in the netlist")
        n = 0
        for w in subs[name]:
            if w[0][0].lower() == "n":
                n += 1
            else:
                callee = [p for p in w[1:] if "=" not in p][-1].lower()
                n += count(callee)
        return n
    return count(top.lower())


def core_instance(ports, band):
    """Xcore on nets named as its ports, and sources for its code inputs."""
    known = {"ref", "en", "hold", "vsel2", "vsel1", "vsel0", "fll_en", "div_clk", "fll_active",
             "vcp", "vcn", "vdd", "vss"} | {f"ph{k}{s}" for k in range(4) for s in "pn"}
    sources, nets, extra = [], [], []
    b = dict(zip([f"band{i}" for i in (4, 3, 2, 1, 0)], bits(band, 5)))
    t = dict(zip([f"trim{i}" for i in (4, 3, 2, 1, 0)], bits(TRIM, 5)))
    for p in ports:
        q = p.lower()
        if q == "vss":
            nets.append("0")
            continue
        nets.append(q)
        if q in b:
            sources.append(f"V{q} {q} 0 {{{b[q]}*vdd}}")
        elif q in t:
            sources.append(f"V{q} {q} 0 {{{t[q]}*vdd}}")
        elif q == "itail":
            extra.append("Xsb en itail vdd 0 swing_bias")
        elif q not in known:
            raise ngspice.SimError(f"loop_core port {p}: the settling deck does not know it")
    return "\n".join(sources + extra), "Xcore " + " ".join(nets) + " loop_core"


class Settle:
    """ngspice on its standard input: run to a time, write the raw file, go on."""

    def __init__(self, folder, deck_name):
        self.folder = Path(folder)
        self.log = open(self.folder / "loop.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck_name], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=self.log,
                                     stderr=subprocess.STDOUT, text=True)
        self.n = 0
        self.send("set filetype=binary")

    def send(self, line):
        self.proc.stdin.write(line + "\n")
        self.proc.stdin.flush()

    def until(self, t_stop, first):
        """Simulate to T_STOP (None: to the end); return the raw file's vectors."""
        self.n += 1
        done = self.folder / f"chunk{self.n}.done"
        raw = self.folder / "loop.raw"
        if done.exists():
            done.unlink()
        if not first:
            self.send("delete all")
        if t_stop is not None:
            self.send(f"stop when time > {t_stop:.6e}")
        self.send("run" if first else "resume")
        self.send("write loop.raw")
        self.send(f"shell touch {done.name}")
        while not done.exists():
            if self.proc.poll() is not None:
                raise ngspice.SimError(f"ngspice ended (exit {self.proc.returncode}); "
                                       f"see {self.folder / 'loop.log'}")
            time.sleep(0.5)
        self.log.flush()
        text = (self.folder / "loop.log").read_text()
        failed = [m for m in ngspice.FAILURES if m != "simulation interrupted"
                  and m.lower() in text.lower()]
        failed += re.findall(r"^\s*Error:.*$", text, re.M)
        if failed:
            raise ngspice.SimError(f"ngspice reports '{failed[0].strip()}'; see {self.folder / 'loop.log'}")
        try:
            vec = rawfile.read(raw)
        except (OSError, ValueError) as err:
            raise ngspice.SimError(f"{raw}: {err}")
        if "time" not in vec:
            raise ngspice.SimError(f"{raw}: not a transient")
        return vec

    def close(self):
        if self.proc.poll() is None:
            self.send("quit")
            try:
                self.proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.proc.kill()
        self.log.close()


def main():
    header, netlist, folder = ngspice.env()
    wall0 = time.monotonic()
    view = measure(header, netlist, folder)
    return settle(header, netlist, folder, view, wall0)


def measure(header, netlist, folder):
    """Band, ring and divider path measured and fitted; dead zone; preset."""
    params = ngspice.corner_params(header)
    vdd = params["vdd"]
    tau = tau_s(params)

    # 1. the transistor ring and divider path
    window = ringtune.window(header, netlist, folder / "tune")
    print(f"# control window the gm holds: {window.low_v * 1e3:+.0f} to "
          f"{window.high_v * 1e3:+.0f} mV", flush=True)
    band, f_mid = search_band(header, netlist, folder / "tune", window)
    # five points 50 mV apart about the control that the mid frequency and
    # a typical Kvco (1.45 GHz/V) point to, within the window the gm holds
    lo, hi = max(window.low_v, -VC_SPAN), min(window.high_v, VC_SPAN)
    centre = round((F_TARGET - f_mid) / 1.45e9 / 0.025) * 0.025
    centre = min(max(centre, lo + 0.1), hi - 0.1)
    grid = [round(centre + d, 4) for d in (-0.1, -0.05, 0.0, 0.05, 0.1)]
    rows = ringtune.tune(header, netlist, folder / "tune", bands=[band], vcs=grid,
                         name="tune_fvc", vcm=window)
    vcs = np.array([r["vc"] for r in rows])
    fs = np.array([r["f_ghz"] for r in rows]) * 1e9
    order = np.argsort(vcs)
    vcs, fs = vcs[order], fs[order]
    for v_, f_ in zip(vcs, fs):
        print(f"# band {band}: {f_ / 1e9:.5f} GHz at Vc = {v_ * 1e3:+.0f} mV")
    if not (fs.min() < F_TARGET < fs.max()):
        raise ngspice.SimError(f"band {band} does not reach 4 GHz over Vc {vcs[0]}..{vcs[-1]} V")
    # the cubic through the FIT_POINTS points nearest 4 GHz: the loop stays
    # within a few tens of mV of its lock value
    near = np.sort(np.argsort(abs(fs - F_TARGET))[:FIT_POINTS])
    vcs, fs = vcs[near], fs[near]
    coef = np.polyfit(vcs, fs - F_TARGET, 3)
    roots = [r.real for r in np.roots(coef) if abs(r.imag) < 1e-9 and vcs[0] <= r.real <= vcs[-1]]
    if len(roots) != 1:
        raise ngspice.SimError(f"f(Vc) = 4 GHz has {len(roots)} roots in the window")
    vc_tune = roots[0]
    resid = float(np.max(abs(np.polyval(coef, vcs) - (fs - F_TARGET))))
    print(f"# cubic f(Vc) over {vcs[0] * 1e3:+.0f} to {vcs[-1] * 1e3:+.0f} mV: largest residue "
          f"{resid / 1e6:.2f} MHz; 4 GHz at {vc_tune * 1e3:.2f} mV", flush=True)

    vcm_c = window.cm(vc_tune)
    fit = fit_ring(header, netlist, folder, band, vc_tune, vcm_c, vdd, ngspice.corner_step())
    shift = fit["f"] - F_TARGET          # loaded ring at vc_tune against the tune's 4 GHz
    coef[-1] += shift
    roots = [r.real for r in np.roots(coef) if abs(r.imag) < 1e-9 and vcs[0] <= r.real <= vcs[-1]]
    if len(roots) != 1:
        raise ngspice.SimError("the loaded ring does not reach 4 GHz in the window")
    vc_lock = roots[0]
    # the cubic about the lock value
    p = np.poly1d(coef)
    poly = [float(p(vc_lock)), float(p.deriv(1)(vc_lock)), float(p.deriv(2)(vc_lock) / 2),
            float(p.deriv(3)(vc_lock) / 6)]
    shape, ratio = shape_for(fit["slew"], fit["amp"], fit["f"])
    kd = 2.197 * N_DIV / (2 * math.pi * F_TARGET * fit["rise"])
    lag = fit["rout"] * (BUF_LOAD + 0.15e-15) * params.get("cap_scale", 1.0)
    view = {"vc0": vc_lock, "poly": poly, "vlo": vcs[0], "vhi": vcs[-1], "amp": fit["amp"],
            "vcm": fit["vcm"], "shape": shape, "rout": fit["rout"], "kd": kd, "phi0": 0.0,
            "cnode": 1 / (2 * math.pi * fit["f"] * fit["rout"]),
            "d_view": fit["offset"] - 0.75 / F_TARGET + lag}
    kvco = poly[1]
    print(f"band = {band}")
    print(f"vc_lock_mv = {vc_lock * 1e3:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"load_shift_mhz = {shift / 1e6:.3f}")
    print(f"swing_p_mv = {fit['swing_p'] * 1e3:.2f}")
    print(f"amp_diff_mv = {fit['amp'] * 1e3:.2f}")
    print(f"slew_mv_per_ps = {fit['slew'] * 1e-9:.4f}")
    print(f"slew_over_sine = {ratio:.4f}")
    print(f"rout_ohm = {fit['rout']:.2f}")
    print(f"cnode_ff = {view['cnode'] * 1e15:.2f}")
    print(f"div_delay_ps = {fit['d_tap'] * 1e12:.2f}")
    print(f"tap_spacing_ps = {fit['tap_spacing'] * 1e12:.2f}")
    print(f"div_offset_ps = {fit['offset'] * 1e12:.2f}")
    print(f"div_rise_ps = {fit['rise'] * 1e12:.2f}")
    print(f"samp_delay_ps = {fit['d_samp'] * 1e12:.2f}", flush=True)

    # dead zone at the corner
    d_pos, d_neg = dead_zone(header, netlist, folder, band)
    d_ps = min(d_pos, d_neg)
    print(f"d_late_ps = {d_pos:.2f}")
    print(f"d_early_ps = {d_neg:.2f}")
    print(f"d_ps = {d_ps:.2f}")

    # preset and start phase
    vc_preset = vc_lock + PRESET_MHZ * 1e6 / kvco
    for _ in range(20):                   # on the cubic, not the tangent
        vc_preset -= (f_model(view, vc_preset) - F_TARGET - PRESET_MHZ * 1e6) / kvco
    df0 = f_model(view, vc_preset) - F_TARGET
    tstop = float(f"{T_FIRST + 10e-12 + fit['d_samp'] + (CYCLE_LIMIT + 0.5) * T_REF:.6e}")
    f_start, f_end, off_view = check_views(folder, view, vdd, vc_preset, tstop)
    view["d_view"] += fit["offset"] - off_view
    print(f"view_drift_mhz = {(f_end - f_start) / 1e6:.4f}")
    print(f"view_f_error_mhz = {(f_start - F_TARGET - df0) / 1e6:.4f}")
    print(f"view_offset_error_ps = {(off_view - fit['offset']) * 1e12:.3f}", flush=True)

    s0 = T_FIRST + 10e-12 + fit["d_samp"]
    t_e = s0 - (d_neg + START_OUTSIDE * 1e12) * 1e-12
    theta = 0.75 + F_TARGET * view["d_view"] - (F_TARGET + df0) * t_e
    view["phi0"] = (theta + 8) % 16 - 8
    print(f"vc_preset_mv = {vc_preset * 1e3:.3f}")
    print(f"preset_mhz = {df0 / 1e6:.3f}")
    print(f"start_x_ps = {(t_e - s0) * 1e12:.2f}")
    print(f"tau_ns = {tau * 1e9:.2f}")
    view.update(band=band, d_ps=d_ps, vc_preset=vc_preset, tstop=tstop, s0=s0, tau=tau,
                vcm_c=window.cm(vc_preset))
    return view


def settle(header, netlist, folder, view, wall0):
    """The settling deck, run in chunks until settled or at the cycle limit."""
    vdd = ngspice.corner_params(header)["vdd"]
    band, d_ps, vc_preset, tstop, s0, tau = (view[k] for k in
                                             ("band", "d_ps", "vc_preset", "tstop", "s0", "tau"))
    core = ROOT / "analog" / "loop_core.sp"
    ports = subckt_ports(core, "loop_core")
    inner = subckt_ports(netlist, "pfd_dz")
    if "band0" in [p.lower() for p in inner] and "band0" not in [p.lower() for p in ports]:
        raise ngspice.SimError("pfd_dz takes the band, but loop_core has no band ports")
    sources, inst = core_instance(ports, band)
    ring_p, div_p = view_params(view)
    vcm_c = view["vcm_c"]
    fill(BENCH / "loop.sp", folder, "loop.sp",
         band=band, header=header, netlist=netlist, loop_core=core,
         ring_view=VIEWS / "ring_view.sp", divider_view=VIEWS / "divider_view.sp",
         t_ref=f"{T_FIRST:.4e}", t_fll=f"{T_FLL:.4e}", t_fll_end=f"{T_FLL + 10e-12:.4e}",
         sources=sources, core=inst, ring_params=ring_p, div_params=div_p, loads=loads(),
         vcp0=f"{vcm_c + vc_preset / 2:.6f}", vcn0=f"{vcm_c - vc_preset / 2:.6f}",
         filter_x="xcore.xlf.x", vhold=f"{view['vcm']:.6f}", step=f"{STEP:.3g}", tstop=f"{tstop:.6e}",
         saves="v(ph0p) v(ph0n) v(vcp) v(vcn) v(div_clk) v(fll_active) v(xcore.prefb) "
               "v(xcore.up) v(xcore.dn) v(phi) v(xcore.sp) v(xcore.sn) v(xcore.pulseb) "
               "v(xcore.pref) v(xcore.pulse)")
    n_fet = finfets([netlist, core], "loop_core") + (20 if "itail" in [p.lower() for p in ports] else 0)
    print(f"# budget: {tstop * 1e9:.0f} ns x {n_fet} FinFETs = {tstop * 1e9 * n_fet:.0f} ns FinFETs "
          f"at {STEP * 1e12:.0f} ps steps", flush=True)
    print(f"finfets = {n_fet}")

    run = Settle(folder, "loop.sp")
    checks = list(range(FIRST_CHECK, CYCLE_LIMIT, CHECK_EVERY)) + [CYCLE_LIMIT]
    t_sim0 = time.monotonic()
    verdict, vec, rows = None, None, []
    try:
        for i, k in enumerate(checks):
            t_k = s0 + (k + 0.5) * T_REF
            last = k == CYCLE_LIMIT
            vec = run.until(None if last else t_k, first=(i == 0))
            t_end = vec["time"][-1]
            if last and t_end < tstop * (1 - 1e-6):
                raise ngspice.SimError(f"run stopped at {t_end:.4g} s of {tstop:.4g} s")
            rows = trace(vec, vdd, t_end)
            verdict = judge(rows, d_ps, tau)
            print(f"# {t_end * 1e9:.1f} ns, {len(rows)} cycles: {verdict['reason']}", flush=True)
            if verdict["locked"]:
                break
    finally:
        run.close()
    sim_wall = time.monotonic() - t_sim0
    vc_seen = vec["v(vcp)"] - vec["v(vcn)"]
    locked = verdict["locked"] and view["vlo"] <= vc_seen.min() and vc_seen.max() <= view["vhi"]
    write_trace(folder, rows, locked, d_ps, os.environ.get("SIGNOFF_CORNER", ""))
    print("# fll_active a cycle: " + "".join(str(r["fll_active"]) for r in rows))
    print("# qualified pulse a cycle: " + "".join(str(r["pulse"]) for r in rows))
    print("# ring cycles a cycle: " + " ".join(str(r["ring_cycles"]) for r in rows))
    held, skew, lead = sampler_state(vec, vdd, rows[-LAST:])
    print(f"# last {LAST} cycles: held sample sp - sn {held * 1e3:+.2f} mV; against the "
          f"replica's pulseb rising, the main pulser's pulseb {skew * 1e12:+.2f} ps and the "
          f"replica's pulse falling {lead * 1e12:+.2f} ps")
    print(f"steps_per_s = {vec['time'].size / sim_wall:.4g}")
    print(f"settle_wall_s = {sim_wall:.0f}")
    print(f"wall_s = {time.monotonic() - wall0:.0f}")
    if vc_seen.min() < view["vlo"] or vc_seen.max() > view["vhi"]:
        print(f"locked = 0\n# reason: the control left the fitted window "
              f"({vc_seen.min() * 1e3:.0f} to {vc_seen.max() * 1e3:.0f} mV)")
        return 1
    print(f"locked = {verdict['locked']}")
    print(f"crossing_cycles = {verdict['crossing_cycles']}")
    if not verdict["locked"]:
        print(f"# reason: {verdict['reason']}")
        last8 = rows[-LAST:]
        print("# last cycles (div_ps, ring_ps): "
              + " ".join(f"({r['div_ps']:.1f}, {r['ring_ps']:.1f})" for r in last8))
        return 1
    print(f"lock_offset_ps = {verdict['lock_offset_ps']:.3f}")
    print(f"sample_offset_ps = {verdict['sample_offset_ps']:.3f}")
    print(f"projected_ps = {verdict['projected_ps']:.3f}")
    return 0


def dead_zone(header, netlist, folder, band):
    """D at the corner from benches/lib/deadzone.py: (positive side, early side), ps."""
    from lib import deadzone
    res = deadzone.measure(header, netlist, folder / "deadzone",
                           band=band if deadzone.has_band(netlist) else None)
    return float(res["dz_pos_ps"]), abs(float(res["dz_neg_ps"]))


if __name__ == "__main__":
    ngspice.bench_main(main)
