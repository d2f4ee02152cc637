#!/usr/bin/env python3
"""bias bench: cgm_bias, swing_bias and loop_filter on transistors, at one corner.

Run from the repository root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set (signoff sets them).  Eight ngspice runs, one after another.
Every logic edge (en, hold, vsel) comes from a PWL source through two
inverters of the kit's devices (2/2 then 4/4 fins) on a supply of its own.

  bias_en    cgm_bias, each output into an nmos_lvt nfin=2 diode; .op with en
             low (off currents), then en rises at 5 ns with vdd steady:
             currents 100 ns after en, settling to 2 %, power.
  ramp_fast  vdd (and en, tied to it) ramps 0 -> vdd in 1 ns from all-zero
             initial conditions (uic); currents at 100 ns.
  ramp_slow  the same with a 1 us ramp; currents at 1.1 us.
  swing      swing_bias on the tails of four delay cells in an open chain
             (a static snapshot of the ring, Vc = 0, band 0), .op with en
             high: each cell's I*RL (the drop over both loads) against
             swing_bias's own target, vdd - v(ref) (its reference tap: a
             share of vdd plus a PTAT term, analog/swing_bias.sp).  (An en
             transient at a 10 ps step stopped
             with "Timestep too small" at ff, and at 1 ps took ~4 min.)
  hold       loop_filter with hold high and a 5 uA differential current
             pushed into vcp (out of vcn), vsel2 at 0: vsel 010 (from .op),
             000 at 20 ns, 001 at 100 ns (010 read at 19 ns, 000 at 99 ns,
             001 at 169 ns: settled); the current is removed at 170 ns, hold
             falls at 205 ns, Vc is read 100 ns later.
  ladder     loop_filter with hold high and no disturbance.  Operating
             points at each vsel code: the held Vc of the eight levels, and
             each level's error against k/4 of the +dV (001) or -dV (010)
             level, in % of dV/4 (dV = half their difference; the model
             takes each level as that fraction of the trim points).  Then
             one transient a step the logic can ask, each from the operating
             point of its first code: mid (000) and both trim points (001,
             010) to every other code, 21 steps of 80 ns.
             hold_settle_ns: the slowest of them to within 1 mV of its
             target's operating point.
  rise       hold rises with vsel 000 and C1 charged to Vc = +-0.3 V (the
             window's ends, as at a relock): hold_rise_settle_ns, to within
             1 mV of mid (for the datasheet; the logic waits 16 cycles
             after hold rises as after a vsel change).
  leak       loop_filter .op with hold low and vcp, vcn forced at Vc = +0.3,
             0, -0.3 V about vdd/2: the current drawn from the forcing sources.

Time step: at most 10 ps (20 ps on the 1 us ramp, 50 ps in the ladder and
rise decks, whose settling at 10 ps differed by at most 0.05 ns): every node here
moves over hundreds of ps or more (cgm_bias settles in ~0.3 ns, the hold in
tens of ns), and the simulator takes shorter steps at the edges.
Integration is gear: at these steps trap rings on the diode currents
(+-2.5 % from one step to the next at tt), which gear damps, with the same
settled values.  The hold, ladder and rise decks take chgtol 1e-16 (the
charge tolerance of the step control, 1e-14 by default): at the default, steps
stopped with "Timestep too small" within 15 ps of a vsel edge (the ladder
deck at tt, 6 of 21; the hold deck at ff, from the edge at 100 ns; reltol,
abstol, vntol, gmin, KLU or a 10 ps step did not help).

Figures (name = value): ibias_gm_ua ibias_cp_ua ibias_pul_ua ib_r_product
settle_ns ibias_off_na startup_ok bias_power_uw swing_ir_mv
swing_ir_err_pct (the cell farthest from the target, in % of it)
swing_target_mv
vc_hold_mid_mv vc_hold_pos_mv vc_hold_neg_mv vc_after_release_mv
filter_leak_na hold_settle_ns ladder_err_pct (the level farthest off, in %
of dV/4), and for the datasheet filter_leak_mid_na filter_hold_power_uw
filter_idle_power_uw, vc_lvl_CODE_mv and ladder_err_pct_CODE of each code,
hold_settle_from_CODE_ns (the slowest step from 000, 001 and 010) and
hold_rise_settle_ns.  Any failed run or missing measure exits non-zero.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.ngspice import SimError, corner_params, env, run  # noqa: E402

CELLS = ("cgm_bias", "swing_bias", "delay_cell", "loop_filter")
WIRE = "{0.15f*wire_scale*cap_scale}"
TMAX = 10e-12          # largest time step: the bias nodes move over ns
T_EN = 5e-9          # en rising edge in bias_en
T_IB = T_EN + 100e-9  # currents are read 100 ns after en
SETTLE_BAND = 0.02    # settle_ns: to within 2 % of the final current
STARTUP_BAND = 0.05   # startup_ok: after a ramp, within 5 % of bias_en's value
DIST = 5e-6           # differential disturbing current in the hold run


K_DRIVE = 0.36          # cell 0's input: vdd and vdd - K_DRIVE*vdd (steers fully)
N_CELLS = 4             # the ring's four delay cells load itail


def driver(src, out, t_pts, supply="vddx"):
    """A logic edge: PWL source SRC through two inverters (2/2, then 4/4
    fins: a small standard-cell buffer) into OUT, on SUPPLY. T_PTS is the
    PWL body at SRC; OUT follows it after two inversions."""
    return f"""* logic driver: 2/2 then 4/4 fins, a small standard-cell buffer
V{src} {src} 0 pwl({t_pts})
N{src}1p {src}b {src} {supply} {supply} pmos_lvt l=20n nfin=2
N{src}1n {src}b {src} 0 0 nmos_lvt l=20n nfin=2
N{src}2p {out} {src}b {supply} {supply} pmos_lvt l=20n nfin=4
N{src}2n {out} {src}b 0 0 nmos_lvt l=20n nfin=4
Cw{src}b {src}b 0 {WIRE}
Cw{src}o {out} 0 {WIRE}
"""


def head(header, netlist):
    return f"""* romsa bias bench
.option method=gear
.include {header}
.include {netlist}
"""


def bias_loads():
    """cgm_bias X1 with its three outputs into nmos_lvt nfin=2 diodes via 0 V meters."""
    return f"""X1 en ibg ibc ibp vddb 0 cgm_bias
Vmg ibg dg 0
Vmc ibc dc 0
Vmp ibp dp 0
Ndg dg dg 0 0 nmos_lvt l=20n nfin=2
Ndc dc dc 0 0 nmos_lvt l=20n nfin=2
Ndp dp dp 0 0 nmos_lvt l=20n nfin=2
Cdg dg 0 {WIRE}
Cdc dc 0 {WIRE}
Cdp dp 0 {WIRE}
"""


def deck_bias_en(header, netlist):
    # default abstol (1 pA): its off currents agree with 1e-14's to 3 digits
    # at tt, ss and ff, and 1e-14 stopped the ss-cold crossing's operating point
    return head(header, netlist) + f"""Vdd vddb 0 {{vdd}}
Vddx vddx 0 {{vdd}}
{driver("ensrc", "en", f"0 0 {T_EN} 0 {T_EN + 20e-12} {{vdd}}")}
{bias_loads()}
.tran 1p {T_IB + 1e-9} 0 {TMAX}
.control
op
echo off_g = $&i(Vmg)
echo off_c = $&i(Vmc)
echo off_p = $&i(Vmp)
run
meas tran ig find i(Vmg) at={T_IB}
meas tran ic find i(Vmc) at={T_IB}
meas tran ip find i(Vmp) at={T_IB}
meas tran idd find i(Vdd) at={T_IB}
wrdata bias_en_wave.txt i(Vmg) i(Vmc) i(Vmp)
echo ig_out = $&ig
echo ic_out = $&ic
echo ip_out = $&ip
echo idd_out = $&idd
echo romsa_run_finished
.endc
.end
"""


def deck_swing(header, netlist, vdd):
    """swing_bias driving the tails of four delay cells in an open chain.

    Cell 0's inputs sit at CML levels (vdd, vdd - K_DRIVE*vdd), each later
    cell takes the one before: a static snapshot of the ring, every tail
    fully steered. An operating point with en high; a cell's I*RL is the
    drop over both its loads, 2 vdd - v(outp) - v(outn), whatever the share
    of the off side.
    """
    cells = []
    for k in range(N_CELLS):
        a, b = ("c0p", "c0n") if k == 0 else (f"o{k - 1}p", f"o{k - 1}n")
        cells.append(f"Xd{k} {a} {b} o{k}p o{k}n vcp vcn 0 0 0 0 0 itail vdds 0 delay_cell")
    probes = "\n".join(f"let ir{k} = {2 * vdd:.6g} - v(o{k}p) - v(o{k}n)\n"
                        f"echo ir{k}_out = $&ir{k}" for k in range(N_CELLS))
    probes += f"\nlet target = {vdd:.6g} - v(x3.ref)\necho target_out = $&target"
    return head(header, netlist) + f"""Vdd vdds 0 {{vdd}}
Ven en 0 {{vdd}}
Vc0p c0p 0 {{vdd}}
Vc0n c0n 0 {{vdd - {K_DRIVE}*vdd}}
Vcp vcp 0 {{vdd/2}}
Vcn vcn 0 {{vdd/2}}
X3 en itail vdds 0 swing_bias
{chr(10).join(cells)}
.control
op
{probes}
echo romsa_run_finished
.endc
.end
"""


def deck_ramp(header, netlist, t_ramp, t_stop, tmax):
    return head(header, netlist) + f"""Vdd vddb 0 pwl(0 0 {t_ramp} {{vdd}})
Ven en vddb 0
{bias_loads()}
.tran 1p {t_stop} 0 {tmax} uic
.control
run
meas tran ig find i(Vmg) at={t_stop}
meas tran ic find i(Vmc) at={t_stop}
meas tran ip find i(Vmp) at={t_stop}
echo ig_out = $&ig
echo ic_out = $&ic
echo ip_out = $&ip
echo romsa_run_finished
.endc
.end
"""


# hold run timeline (s): 10 from .op, 00 at H_MID, 01 at H_POS, current off
# at H_DOFF, hold falls at H_REL, end 100 ns later
H_MID, H_POS, H_DOFF, H_REL = 20e-9, 100e-9, 170e-9, 205e-9
H_END = H_REL + 100e-9
EDGE = 20e-12


def deck_hold(header, netlist):
    def step(t0, v0, v1):
        return f"{t0} {v0} {t0 + EDGE} {v1}"
    vsel1 = f"0 {{vdd}} {step(H_MID, '{vdd}', 0)}"
    vsel0 = f"0 0 {step(H_POS, 0, '{vdd}')}"
    hold = f"0 {{vdd}} {step(H_REL, '{vdd}', 0)}"
    dist = f"pwl(0 {DIST} {H_DOFF} {DIST} {H_DOFF + 100e-12} 0)"
    return head(header, netlist) + f""".option chgtol=1e-16
Vdd vddf 0 {{vdd}}
Vddx vddx 0 {{vdd}}
{driver("hsrc", "hold", hold)}
{driver("s2src", "vsel2", "0 0")}
{driver("s1src", "vsel1", vsel1)}
{driver("s0src", "vsel0", vsel0)}
Idist vcn vcp {dist}
X2 vcp vcn hold vsel2 vsel1 vsel0 vddf 0 loop_filter
.tran 1p {H_END} 0 {TMAX}
.control
run
let vc = v(vcp) - v(vcn)
meas tran vneg find vc at={H_MID - 1e-9}
meas tran vmid find vc at={H_POS - 1e-9}
meas tran vpos find vc at={H_DOFF - 1e-9}
meas tran vrel find vc at={H_REL - 0.1e-9}
meas tran vaft find vc at={H_REL + 100e-9}
meas tran ihold avg i(Vdd) from={H_DOFF - 20e-9} to={H_DOFF - 1e-9}
meas tran iidle avg i(Vdd) from={H_END - 10e-9} to={H_END}
wrdata hold_wave.txt vc
echo vpos_out = $&vpos
echo vneg_out = $&vneg
echo vmid_out = $&vmid
echo vrel_out = $&vrel
echo vaft_out = $&vaft
echo ihold_out = $&ihold
echo iidle_out = $&iidle
echo romsa_run_finished
.endc
.end
"""


# the ladder: vsel code -> Vc in units of dV/4 (the fixed interface)
LADDER = {"000": 0, "001": 4, "010": -4, "011": -3, "100": 1, "101": 2, "110": -1, "111": -2}
TRIM_CODES = ("000", "001", "010")   # the codes a step starts from: mid, +dV, -dV
L_STEP = 2e-9        # the vsel edge in each step transient
L_SEG = 80e-9        # each step runs this long after its edge (the limit is 64 ns)
L_TMAX = 50e-12      # largest step of the step transients (10 ps gave the same settling +-0.05 ns)
HOLD_BAND = 1e-3     # hold_settle: to within 1 mV of the target's operating point


def ladder_steps():
    """(from, to) of every step the logic can ask: from mid and from each
    trim point to every other code."""
    return [(a, b) for a in TRIM_CODES for b in LADDER if b != a]


def deck_ladder(header, netlist):
    """Operating points at every code, then one transient a step, with
    hold high and no disturbance; each transient starts from the operating
    point of its first code."""
    def src(bit):
        return (f"0 {{a{bit}*vdd}} {L_STEP} {{a{bit}*vdd}} "
                f"{L_STEP + EDGE} {{b{bit}*vdd}}")
    body = head(header, netlist) + f""".option chgtol=1e-16
.param a2 = 0 a1 = 0 a0 = 0 b2 = 0 b1 = 0 b0 = 0
Vdd vddf 0 {{vdd}}
Vddx vddx 0 {{vdd}}
Vh hold 0 {{vdd}}
{driver("s2src", "vsel2", src(2))}
{driver("s1src", "vsel1", src(1))}
{driver("s0src", "vsel0", src(0))}
X2 vcp vcn hold vsel2 vsel1 vsel0 vddf 0 loop_filter
.control
"""
    def setp(a, b):
        return "\n".join(f"alterparam {n}{k} = {c}" for n, code in (("a", a), ("b", b))
                          for k, c in zip((2, 1, 0), code))
    for code in LADDER:
        body += f"""{setp(code, code)}
reset
op
let vc = v(vcp) - v(vcn)
echo lvl_{code} = $&vc
"""
    for k, (a, b) in enumerate(ladder_steps()):
        body += f"""{setp(a, b)}
reset
tran 1p {L_STEP + L_SEG} 0 {L_TMAX}
let vc = v(vcp) - v(vcn)
wrdata step_{a}_{b}.txt vc
echo step{k} = 1
"""
    body += """echo romsa_run_finished
.endc
.end
"""
    return body


RISE_VC = (0.3, -0.3)  # the control when hold rises (the window's ends)


def deck_rise(header, netlist):
    """hold rises at L_STEP with vsel 000 and C1 charged to each RISE_VC (an
    .ic on vcp, vcn and x): the settle to mid before the band search."""
    body = head(header, netlist) + f""".option chgtol=1e-16
.param vci = 0
Vdd vddf 0 {{vdd}}
Vddx vddx 0 {{vdd}}
{driver("hsrc", "hold", f"0 0 {L_STEP} 0 {L_STEP + EDGE} {{vdd}}")}
Vs2 vsel2 0 0
Vs1 vsel1 0 0
Vs0 vsel0 0 0
X2 vcp vcn hold vsel2 vsel1 vsel0 vddf 0 loop_filter
.ic v(vcp)={{vdd/2 + vci/2}} v(vcn)={{vdd/2 - vci/2}} v(x2.x)={{vdd/2 + vci/2}}
.control
"""
    for k, vc in enumerate(RISE_VC):
        body += f"""alterparam vci = {vc}
reset
tran 1p {L_STEP + L_SEG} 0 {L_TMAX}
let vc = v(vcp) - v(vcn)
wrdata rise_{k}.txt vc
echo rise{k} = 1
"""
    return body + """echo romsa_run_finished
.endc
.end
"""


LEAK_VC = (0.3, 0.0, -0.3)


def deck_leak(header, netlist):
    body = head(header, netlist) + """Vdd vddf 0 {vdd}
Vh hold 0 0
Vs2 vsel2 0 0
Vs1 vsel1 0 0
Vs0 vsel0 0 {vdd}
Vp vcp 0 {vdd/2 + vcd/2}
Vn vcn 0 {vdd/2 - vcd/2}
.param vcd = 0
X2 vcp vcn hold vsel2 vsel1 vsel0 vddf 0 loop_filter
.control
"""
    for k, vc in enumerate(LEAK_VC):
        body += f"""alterparam vcd = {vc}
reset
op
echo leak_p{k} = $&i(Vp)
echo leak_n{k} = $&i(Vn)
"""
    body += """echo romsa_run_finished
.endc
.end
"""
    return body


def settle_time(t, y, t0, final, band):
    """Time after t0 from which y stays within band of final (None if never)."""
    sel = t >= t0
    t, y = t[sel], y[sel]
    out = np.abs(y - final) > band
    if not out.any():
        return 0.0
    last = np.nonzero(out)[0][-1]
    if last + 1 >= len(t):
        return None
    return t[last + 1] - t0


def main():
    header, netlist, folder = env()
    p = corner_params(header)
    for need in ("vdd", "res_scale"):
        if need not in p:
            raise SimError(f"{header} sets no .param {need}")
    vdd = p["vdd"]
    text = netlist.read_text().lower()
    missing = [c for c in CELLS if not re.search(rf"^\s*\.subckt\s+{c}\b", text, re.M)]
    if missing:
        raise SimError(f"{netlist} lacks {', '.join(missing)}: the bench needs "
                       f"{', '.join(CELLS)}")
    figs = {}
    notes = []

    # --- cgm_bias: en rising, off currents, power
    out = ("off_g", "off_c", "off_p", "ig_out", "ic_out", "ip_out", "idd_out")
    r = run(deck_bias_en(header, netlist), folder, "bias_en", want=out)
    ig, ic, ip = r["ig_out"], r["ic_out"], r["ip_out"]  # + to - through each meter: into the diode
    figs["ibias_gm_ua"] = ig * 1e6
    figs["ibias_cp_ua"] = ic * 1e6
    figs["ibias_pul_ua"] = ip * 1e6
    figs["ib_r_product"] = ig * 1e6 * p["res_scale"]
    figs["ibias_off_na"] = max(abs(r["off_g"]), abs(r["off_c"]), abs(r["off_p"])) * 1e9
    figs["bias_power_uw"] = -r["idd_out"] * vdd * 1e6
    w = np.loadtxt(folder / "bias_en_wave.txt")
    t = w[:, 0]
    settle = []
    for col, final in ((1, ig), (3, ic), (5, ip)):
        s = settle_time(t, w[:, col], T_EN, final, SETTLE_BAND * final)
        if s is None:
            raise SimError("bias_en: an output never settled within 2 %")
        settle.append(s)
    figs["settle_ns"] = max(settle) * 1e9

    # --- start-up from all-zero initial conditions at two supply ramps
    ok = 1
    for name, t_ramp, t_stop, tmax in (("ramp_fast", 1e-9, 100e-9, TMAX),
                                       ("ramp_slow", 1e-6, 1.1e-6, 2 * TMAX)):
        r = run(deck_ramp(header, netlist, t_ramp, t_stop, tmax), folder, name,
                want=("ig_out", "ic_out", "ip_out"))
        got = [r["ig_out"], r["ic_out"], r["ip_out"]]
        for g, ref in zip(got, (ig, ic, ip)):
            if abs(g - ref) > STARTUP_BAND * ref:
                ok = 0
        notes.append(f"{name}: outputs " + ", ".join(f"{g * 1e6:.3f}" for g in got) + " uA")
    figs["startup_ok"] = ok

    # --- swing_bias: I*RL of the ring's cells against its own target
    want = [f"ir{k}_out" for k in range(N_CELLS)]
    r = run(deck_swing(header, netlist, vdd), folder, "swing", want=want + ["target_out"])
    ir = np.array([r[w] for w in want])
    target = r["target_out"]
    if not 0.1 < target < 0.5 * vdd:
        raise SimError(f"swing_bias's target vdd - v(ref) = {target:.4f} V: not a swing")
    err = 100 * (ir / target - 1)
    figs["swing_ir_mv"] = ir.mean() * 1e3
    figs["swing_target_mv"] = target * 1e3
    figs["swing_ir_err_pct"] = err[np.argmax(abs(err))]
    notes.append("swing: I*RL " + ", ".join(f"{x * 1e3:.2f}" for x in ir)
                 + f" mV against the target vdd - v(ref) = {target * 1e3:.2f} mV")

    # --- loop_filter hold and release
    want = ("vpos_out", "vneg_out", "vmid_out", "vrel_out", "vaft_out", "ihold_out", "iidle_out")
    r = run(deck_hold(header, netlist), folder, "hold", want=want)
    figs["vc_hold_mid_mv"] = r["vmid_out"] * 1e3
    figs["vc_hold_pos_mv"] = r["vpos_out"] * 1e3
    figs["vc_hold_neg_mv"] = r["vneg_out"] * 1e3
    figs["vc_after_release_mv"] = (r["vaft_out"] - r["vrel_out"]) * 1e3
    figs["filter_hold_power_uw"] = -r["ihold_out"] * vdd * 1e6
    figs["filter_idle_power_uw"] = -r["iidle_out"] * vdd * 1e6
    w = np.loadtxt(folder / "hold_wave.txt")
    t, vc = w[:, 0], w[:, 1]
    # 000 -> 001 under the 5 uA disturbance, to within 1 mV of the value 69 ns
    # later: the step the bench judged before the ladder (a note, to compare)
    sel = t < H_DOFF - 0.5e-9
    s1 = settle_time(t[sel], vc[sel], H_POS, r["vpos_out"], HOLD_BAND)
    notes.append("hold: 000 -> 001 with 5 uA pushed in settles to 1 mV in "
                 + ("(never)" if s1 is None else f"{s1 * 1e9:.2f} ns"))

    # --- the ladder: levels and every step
    steps = ladder_steps()
    want = [f"lvl_{c}" for c in LADDER] + [f"step{k}" for k in range(len(steps))]
    r = run(deck_ladder(header, netlist), folder, "ladder", want=want)
    lvl = {c: r[f"lvl_{c}"] for c in LADDER}
    dv = 0.5 * (lvl["001"] - lvl["010"])
    if not dv > 0:
        raise SimError(f"ladder: +dV {lvl['001']:+.4f} V, -dV {lvl['010']:+.4f} V: wrong signs")
    worst = 0.0
    for c, k in LADDER.items():
        figs[f"vc_lvl_{c}_mv"] = lvl[c] * 1e3
    for c, k in LADDER.items():
        if abs(k) == 4:
            continue
        ideal = abs(k) / 4 * (lvl["001"] if k > 0 else lvl["010"])
        err = 100 * (lvl[c] - ideal) / (dv / 4)
        figs[f"ladder_err_pct_{c}"] = err
        if abs(err) > abs(worst):
            worst = err
    figs["ladder_err_pct"] = worst
    settle = {}
    for a, b in steps:
        w = np.loadtxt(folder / f"step_{a}_{b}.txt")
        s = settle_time(w[:, 0], w[:, 1], L_STEP, lvl[b], HOLD_BAND)
        if s is None:   # still out at the end: the run's length is a lower bound
            notes.append(f"ladder: {a} -> {b} not within 1 mV after {L_SEG * 1e9:.0f} ns")
            s = L_SEG
        settle[(a, b)] = s
    for a in TRIM_CODES:
        figs[f"hold_settle_from_{a}_ns"] = max(s for (x, _), s in settle.items() if x == a) * 1e9
    slow = max(settle, key=settle.get)
    figs["hold_settle_ns"] = settle[slow] * 1e9
    notes.append("ladder: settling to 1 mV (ns), " + ", ".join(
        f"{a}->{b} {s * 1e9:.1f}" for (a, b), s in settle.items())
        + f"; slowest {slow[0]} -> {slow[1]}")

    # --- hold rising from the window's ends to mid (a datasheet figure)
    want = [f"rise{k}" for k in range(len(RISE_VC))]
    run(deck_rise(header, netlist), folder, "rise", want=want)
    rise = []
    for k, vc in enumerate(RISE_VC):
        w = np.loadtxt(folder / f"rise_{k}.txt")
        s = settle_time(w[:, 0], w[:, 1], L_STEP, lvl["000"], HOLD_BAND)
        rise.append(L_SEG if s is None else s)
    figs["hold_rise_settle_ns"] = max(rise) * 1e9
    notes.append("rise: hold rising at Vc " + ", ".join(
        f"{vc:+.1f} V settles to mid in {s * 1e9:.1f} ns" for vc, s in zip(RISE_VC, rise)))

    # --- loop_filter leakage with hold low
    want = [f"leak_{s}{k}" for k in range(len(LEAK_VC)) for s in "pn"]
    r = run(deck_leak(header, netlist), folder, "leak", want=want)
    leak = [max(abs(r[f"leak_p{k}"]), abs(r[f"leak_n{k}"])) for k in range(len(LEAK_VC))]
    figs["filter_leak_na"] = max(leak) * 1e9
    figs["filter_leak_mid_na"] = leak[LEAK_VC.index(0.0)] * 1e9

    print(f"# bias bench: header {header}, vdd {vdd} V, res_scale {p['res_scale']}")
    for n in notes:
        print(f"# note: {n}")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
