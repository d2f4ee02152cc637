#!/usr/bin/env python3
"""Sampler bench: pulser + sampler + gm (+ cgm_bias) at one corner.

What it runs (every deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in
$SIGNOFF_DIR; trap, time step 1 ps):
  * Lock transients.  Three copies of pulser -> sampler -> gm (trim code 8),
    each with its own supply, share one ideal 4 GHz CML input and one
    250 MHz reference source.  The reference reaches each copy's pulser
    through its own two-inverter buffer of the kit's devices (2/2 then 4/4
    fins, the clock tree's last stage) over a 5 fF route (estimate), which
    also drives the input stage of the replica pulser that shares the
    reference in the loop.  The gm outputs are held by a floating source at
    differential Vc = 0 (mid), +0.12 V (pos) and -0.12 V (neg); their common
    mode is the gm's own CMFB's, as on the loop filter.  (Sources to ground
    at vdd/2 +- Vc/2 made the sinks carry the CMFB's replica current instead
    of the stage-2 current, a state the loop never has; with mismatch it put
    some seeds' sinks or PMOS in triode.)
    0.12 V is the largest lock voltage when the band search takes the nearer
    band: half the ss band step of about 0.17 V, plus margin.  Input: inp - inn
    = -0.25 V sin(w (t - t_x)), i.e. per side 0.125 V around vdd - 0.125 V,
    like the ring's ph0 (high ~vdd, low ~vdd - 0.25 V); the top level feeds
    ph0n to inp, so lock is at the falling crossing of inp - inn (t_x).
    A copy's figure is the mean of the current through the floating source,
    the circulating current into the filter (into ioutp, out of ioutn), over
    one ref period after two settling periods.
    The lock point is the t_x at which that mean is zero; its offset from the
    sampling instant (pulse falling through vdd/2 at the sampler) is the
    static phase error, in ps (positive: ring crossing after the instant).
  * Nominal (no mismatch): secant search on t_x, three runs; the last two
    give each copy's slope dI/dt_x and its zero: spe_ps_mid/pos/neg.
  * Mismatch: 50 fixed seeds (SEEDS below), every FinFET of pulser, sampler
    and gm given delvtrand ~ N(0, 0.020/sqrt(nfin)) V, drawn with
    numpy.random.default_rng(seed) in netlist order (cgm_bias is left out of
    the seed runs: see main()).  One transient a seed,
    at the nominal mid lock point t0; the seed's lock point is taken from
    the linearisation t0 - I/slope (slope from the nominal runs).  Why that
    is enough: the mean current is a smooth (sine through a saturating gm)
    function of t_x, linear within about +-8 ps of its zero, and a seed
    moves the zero by a few ps; the bench checks |I/slope| < 8 ps and fails
    otherwise.  Each seed's own sampling instant is measured in its run.
  * DC decks of the gm alone: Gm at trim codes 0, 8, 15 (+-10 mV around
    the input common mode vdd - 0.125 V, outputs held differentially as in
    the lock runs), output resistance (differential, code 8, Vc = +-0.12 V),
    and the gm's own input offset over the same 50 seeds (one deck, 50
    copies).  Their ibias is the current cgm_bias gave in the nominal lock
    run (ibm), not 10 uA/res_scale: the constant-gm current is ~T/R, 31%
    above that at ss hot.
  * AC deck: hold capacitance per side in differential mode, switches open
    (sampler hold nodes driven; includes the gm input and switch parasitics).
  * Convergence: the hold nodes float through an off switch in the
    operating point.  Every node gets rshunt = 1e12 Ohm (0.6 pA on a hold
    node: 0.2 mV common mode, ~0 differential, over a ref period), and an
    .ic (without uic) holds the hold nodes at the input common mode while
    the operating point is solved.  Without it the operating point with
    cgm_bias did not converge at ff cold, and elsewhere the hold nodes
    started far from the input, which the gm's slow common-mode loop did
    not recover from within the run.  Should the lock deck with cgm_bias
    still fail, the bench stops with that reason: no ideal bias stands in.
  * Start-up: the lock window is the period after a short (2 ns) first one;
    a 5-cycle run at tt (earlier sizing) put its mean current 3 nA (0.2 ps)
    from the periodic value, a bias shared by every run of a corner.  A
    longer start costs ~30% more time a seed.

Prints (figures): spe_3sigma_ps (worst over mid/pos/neg of |mean| + 3 sigma
of the 50 seeds), spe_ps_mid, spe_ps_pos, spe_ps_neg, pulse_width_ps,
t_insert_ps (ref pin crossing vdd/2 rising to the sampling instant),
c_hold_ff, gm_us_code0, gm_us_code8, gm_us_code15, rout_mohm, gm_rout,
ks_mv_per_ps (input slew at the crossing), offset_mv_3sigma (sampler + gm,
input-referred, |mean| + 3 sigma of the mismatch shift at Vc = 0),
gm_offset_mv_3sigma (gm alone), sampler_offset_mv_3sigma (the seeds' offset
less the part their gm's own output current explains: sampler and pulser),
pulseb_lag_sigma_ps (seed scatter of pulseb's rise against pulse's fall),
ssp_power_uw (pulser + sampler + gm supply
plus the gm's ibias, mid copy), pulseb_lag_ps (pulseb rising after pulse
falling).  Exits non-zero on any failed run or missing measure.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.ngspice import SimError, corner_params, env, run  # noqa: E402

SEEDS = list(range(20261220, 20261270))      # 50 fixed seeds
SIGMA_VT_1FIN = 0.020                         # V, one fin
F_IN = 4e9
T_REF = 4e-9
T_EDGE = 20e-12           # ref source edges, ahead of the two-inverter buffer
# ref edges (rising): a short first cycle fills the hold node and lets the gm
# settle (2 ns, ~7 of its time constants); the second starts the measured
# cycle; the third closes it.  The input crosses zero near t = 0, so the
# start-up value of the hold node is already close to the locked sample.
E1, E2 = 0.17e-9, 2.17e-9
E3 = E2 + T_REF
VC_CASES = (("mid", 0.0), ("pos", 0.12), ("neg", -0.12))
TRIM_CODE = 8
WIN0 = E2 + 0.2e-9         # one full ref period, after the 2nd sampling instant
WIN1 = WIN0 + T_REF
TSTOP = WIN1 + 0.02e-9
LIN_PS = 8.0               # linearisation range of the seed runs
BLOCKS = ("pulser", "sampler", "gm", "cgm_bias")


def split_subckts(text):
    """{name: (header line, [body lines])} of the netlist's subcircuits."""
    lines, joined = text.splitlines(), []
    for ln in lines:                       # join continuation lines
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    subs, cur = {}, None
    for ln in joined:
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            cur = ln.split()[1].lower()
            subs[cur] = (ln, [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            subs[cur][1].append(ln)
    return subs


def mismatched(subs, names, seed, suffix):
    """Copies of the named subcircuits, renamed NAME_suffix, every FinFET
    (instance N...) given a delvtrand drawn for this seed."""
    rng = np.random.default_rng(seed)
    out = []
    for name in names:
        head, body = subs[name]
        out.append(re.sub(r"(?i)^(\s*\.subckt\s+)" + name + r"\b", r"\g<1>" + f"{name}_{suffix}", head))
        for ln in body:
            if re.match(r"^\s*[nN]", ln):
                m = re.search(r"nfin\s*=\s*(\d+)", ln, re.I)
                if not m:
                    raise SimError(f"no nfin on FinFET line: {ln}")
                dv = rng.normal(0.0, SIGMA_VT_1FIN / math.sqrt(int(m.group(1))))
                ln = f"{ln} delvtrand={dv:.6e}"
            out.append(ln)
        out.append(f".ends {name}_{suffix}")
    return "\n".join(out)


def mismatched_one(text, name, suffix):
    """The subcircuit NAME_suffix out of a mismatched() text."""
    m = re.search(rf"(?ims)^\s*\.subckt\s+{name}_{suffix}\b.*?^\.ends {name}_{suffix}$", text)
    if not m:
        raise SimError(f"no {name}_{suffix} in the mismatched netlist")
    return m.group(0)


def worst_spe(spe):
    """Worst over the held controls of |mean| + 3 sigma of the static phase error.

    SPE maps each case of VC_CASES (mid, pos, neg) to its seeds' errors in ps.
    Returns (worst, {case: |mean| + 3 sigma}); sigma is the sample deviation.
    A case missing, or with fewer than two seeds, or not finite raises
    ValueError.
    """
    per = {}
    for k, _ in VC_CASES:
        if k not in spe:
            raise ValueError(f"no seeds for the {k} case")
        a = np.asarray(spe[k], dtype=float)
        if a.size < 2 or not np.all(np.isfinite(a)):
            raise ValueError(f"{k} case: {a.size} seeds, or a value that is not finite")
        per[k] = abs(a.mean()) + 3 * a.std(ddof=1)
    return max(per.values()), per


def trim_lines(code, vdd):
    return "\n".join(f"vt{b} trim{b} 0 {vdd if (code >> b) & 1 else 0.0}" for b in range(4))


def ref_source():
    pts = [(0.0, 0)]
    for e, hi in ((E1, 1e-9), (E2, T_REF / 2), (E3, T_REF / 2)):
        pts += [(e, 0), (e + T_EDGE, 1), (e + hi, 1), (e + hi + T_EDGE, 0)]
    return "vref refs 0 pwl(" + " ".join(f"{t:.4e} {{{'vdd' if v else 0}}}" for t, v in pts) + ")"


def ref_buffer(k):
    """Copy K's reference: the clock tree's last stage, two inverters of the
    kit's devices from the source refs, into ref_K; ref_K also carries the
    input stage of the replica pulser that shares it in the loop."""
    return "\n".join([
        "* reference buffer: 2/2 fins, then 4/4 fins for the 5 fF route and two 1/1-fin pulser inputs",
        f"Nra_p_{k} refa_{k} refs vdd vdd pmos_lvt l=20n nfin=2",
        f"Nra_n_{k} refa_{k} refs 0 0 nmos_lvt l=20n nfin=2",
        f"Nrb_p_{k} ref_{k} refa_{k} vdd vdd pmos_lvt l=20n nfin=4",
        f"Nrb_n_{k} ref_{k} refa_{k} 0 0 nmos_lvt l=20n nfin=4",
        f"Nrr_p_{k} refr_{k} ref_{k} vdd vdd pmos_lvt l=20n nfin=1",
        f"Nrr_n_{k} refr_{k} ref_{k} 0 0 nmos_lvt l=20n nfin=1",
        f"Cwra_{k} refa_{k} 0 {{0.15f*wire_scale*cap_scale}}",
        "* the reference route into the macro, ~25 um (estimate)",
        f"Cwrb_{k} ref_{k} 0 {{5f*wire_scale*cap_scale}}",
        f"Cwrr_{k} refr_{k} 0 {{0.15f*wire_scale*cap_scale}}"])


def input_sources(t_x):
    """inp - inn = -0.25 sin(w (t - t_x)); SIN phase in degrees."""
    ph = (-360.0 * F_IN * t_x) % 360.0
    return (f"vip inp 0 sin({{vdd-0.125}} 0.125 {F_IN:g} 0 0 {(ph + 180.0) % 360.0:.6f})\n"
            f"vin inn 0 sin({{vdd-0.125}} 0.125 {F_IN:g} 0 0 {ph:.6f})")


def lock_deck(header, netlist, t_x, sfx, extra, vdd, has_cgm, cases, ibias=None):
    """Copies (one per held Vc in CASES) of pulser+sampler+gm; without
    cgm_bias (the seed runs) IBIAS is the gm's bias current."""
    if not has_cgm and ibias is None:
        raise SimError("a lock deck without cgm_bias needs the bias current it measured")
    d = [f"* sampler bench lock transient ({sfx or 'nominal'})", f".include {header}", f".include {netlist}",
         extra, "vdd vdd 0 {vdd}", "ven en 0 {vdd}", ref_source(),
         input_sources(t_x), trim_lines(TRIM_CODE, vdd)]
    if has_cgm:
        # one constant-gm bias; its 10 uA outputs feed up to three copies
        outs = ["ib_mid", "ib_pos", "ib_neg"]
        d.append(f"Xcgm en {' '.join(outs)} vdd 0 cgm_bias{sfx}")
        for o in outs[len(cases):]:
            d.append(f"N{o} {o} {o} 0 0 nmos_lvt l=20n nfin=10")
    for k, vc in cases:
        if not has_cgm:
            d.append(f"ib{k} vdd ib_{k} {ibias}")
        d += [f"vs_{k} vdd_{k} 0 {{vdd}}",
              f"vib_{k} ib_{k} ibias_{k} 0",
              ref_buffer(k),
              f"Xpul_{k} ref_{k} en pulse_{k} pulseb_{k} vdd_{k} 0 pulser{sfx}",
              f"Xsam_{k} inp inn pulse_{k} pulseb_{k} hp_{k} hn_{k} vdd_{k} 0 sampler{sfx}",
              f"Xgm_{k} hp_{k} hn_{k} trim3 trim2 trim1 trim0 ibias_{k} op_{k} on_{k} vdd_{k} 0 gm{sfx}",
              f"vc_{k} op_{k} on_{k} {vc:g}"]
    # hold nodes float through off switches in the operating point: start
    # the solver at the input common mode (ff cold failed without it)
    # (.ic without uic holds them there while the operating point is solved:
    # a floating hold node otherwise settles on leakage, far from the input,
    # and the gm's common-mode loop, on ~0.3 uA into 200 fF, takes ~100 ns
    # to recover from the wrong input common mode)
    d.append(".ic " + " ".join(f"v(h{s}_{k})={vdd - 0.125:.4f}" for k, _ in cases for s in "pn"))
    d += [".option method=trap rshunt=1e12", f".tran 1p {TSTOP:g}", ".control", "run"]
    for k, _ in cases:
        d += [f"let iq{k} = i(vc_{k})",
              f"meas tran iq_{k} avg iq{k} from={WIN0:g} to={WIN1:g}",
              f"meas tran ts_{k} when v(pulse_{k})={vdd/2:g} fall=2",
              f"meas tran tbr_{k} when v(pulseb_{k})={vdd/2:g} rise=2"]
    d += [f"meas tran pw_mid trig v(pulse_mid) val={vdd/2:g} rise=2 targ v(pulse_mid) val={vdd/2:g} fall=2",
          f"meas tran tref when v(ref_mid)={vdd/2:g} rise=2",
          f"meas tran isup avg i(vs_mid) from={WIN0:g} to={WIN1:g}",
          f"meas tran ibm avg i(vib_mid) from={WIN0:g} to={WIN1:g}",
          "let vdi = v(inp)-v(inn)",
          f"meas tran vda find vdi at={t_x - 1e-12:.6e}",
          f"meas tran vdb find vdi at={t_x + 1e-12:.6e}",
          "echo romsa_run_finished", ".endc", ".end"]
    return "\n".join(d) + "\n"


def lock_run(header, netlist, folder, name, t_x, sfx, extra, vdd, has_cgm, cases=VC_CASES, **kw):
    want = [f"{w}_{k}" for k, _ in cases for w in ("iq", "ts", "tbr")] + ["pw_mid", "tref", "isup", "ibm", "vda", "vdb"]
    return run(lock_deck(header, netlist, t_x, sfx, extra, vdd, has_cgm, cases, **kw), folder, name, want=want)


def gm_dc_deck(header, netlist, vdd, ibias, extra="", copies=("",)):
    """gm alone: Gm at codes 0/8/15, Rout at code 8; one gm per copy suffix.
    IBIAS is the current the constant-gm bias gave in the nominal lock run:
    the gm's operating point (its CMFB replica) is the one it has in lock."""
    vcm = vdd - 0.125
    d = ["* sampler bench: gm dc", f".include {header}", f".include {netlist}", extra,
         "vdd vdd 0 {vdd}", "vip inp 0 {vdd-0.125}", "vin inn 0 {vdd-0.125}",
         trim_lines(TRIM_CODE, vdd)]
    for j, sfx in enumerate(copies):
        d += [f"ib{j} vdd ib{j} {ibias:.6e}",
              f"X{j} inp inn trim3 trim2 trim1 trim0 ib{j} op{j} on{j} vdd 0 gm{sfx}",
              f"vc{j} op{j} on{j} 0"]
    d += [".option gmin=1e-15", ".control"]

    def point(tag, vid, vc, code):
        out = [f"alter vip dc = {vcm + vid/2:.6f}", f"alter vin dc = {vcm - vid/2:.6f}"]
        out += [f"alter vt{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(4)]
        for j in range(len(copies)):
            out.append(f"alter vc{j} dc = {vc:.6f}")
        out.append("op")
        for j in range(len(copies)):
            out += [f"let q = i(vc{j})", f"echo {tag}_{j} = $&q"]
        return out
    return d, point


def main():
    header, netlist, folder = env()
    p = corner_params(header)
    vdd = p["vdd"]
    subs = split_subckts(netlist.read_text())
    for need in ("pulser", "sampler", "gm"):
        if need not in subs:
            raise SimError(f"{netlist} has no subcircuit {need}")
    if "cgm_bias" not in subs:
        raise SimError(f"{netlist} has no subcircuit cgm_bias: the lock runs need the bias")
    has_cgm = True
    blocks = list(BLOCKS)

    # ---- nominal lock search (no mismatch, three copies): secant on t_x -----
    t_a = E2 + 0.085e-9
    try:
        ra = lock_run(header, netlist, folder, "lock_nom_a", t_a, "", "", vdd, has_cgm)
    except SimError as err:
        # no ideal bias stands in for cgm_bias: the nominal runs set the
        # operating point and the current that every later deck uses
        raise SimError(f"the nominal lock run with cgm_bias failed: {err}")
    t_b = ra["ts_mid"]
    rb = lock_run(header, netlist, folder, "lock_nom_b", t_b, "", "", vdd, has_cgm)
    sl = (rb["iq_mid"] - ra["iq_mid"]) / (t_b - t_a)
    if sl <= 0:
        raise SimError(f"mean current does not rise with a later crossing (slope {sl:.3e})")
    t_c = t_b - rb["iq_mid"] / sl
    rc = lock_run(header, netlist, folder, "lock_nom_c", t_c, "", "", vdd, has_cgm)
    nominal, slope = {}, {}
    for k, _ in VC_CASES:
        s = (rc[f"iq_{k}"] - rb[f"iq_{k}"]) / (t_c - t_b)
        if s <= 0:
            raise SimError(f"{k}: mean current does not rise with a later crossing (slope {s:.3e})")
        slope[k] = s
        t0 = t_c - rc[f"iq_{k}"] / s
        nominal[k] = (t0 - rc[f"ts_{k}"]) * 1e12
        print(f"# note: {k}: slope {s*1e-12*1e9:.3f} nA/ps, lock {nominal[k]:+.3f} ps from "
              f"(t_x - t_s, mean current) = ({(t_a-ra['ts_'+k])*1e12:+.2f} ps, {ra['iq_'+k]*1e9:+.3f} nA), "
              f"({(t_b-rb['ts_'+k])*1e12:+.2f}, {rb['iq_'+k]*1e9:+.3f}), "
              f"({(t_c-rc['ts_'+k])*1e12:+.2f}, {rc['iq_'+k]*1e9:+.3f})")
    t0_mid = t_c - rc["iq_mid"] / slope["mid"]
    ks = abs(rc["vdb"] - rc["vda"]) / 2.0 * 1e3             # V per 2 ps -> mV/ps

    # ---- gm DC: Gm per code, Rout ------------------------------------------
    d, point = gm_dc_deck(header, netlist, vdd, rc["ibm"])
    body = []
    for code in (0, 8, 15):
        body += point(f"ip{code}", 0.01, 0.0, code) + point(f"in{code}", -0.01, 0.0, code)
    body += point("rp", 0.0, 0.12, 8) + point("rn", 0.0, -0.12, 8)
    deck = "\n".join(d + body + ["echo romsa_run_finished", ".endc", ".end"]) + "\n"
    want = [f"{t}{c}_0" for c in (0, 8, 15) for t in ("ip", "in")] + ["rp_0", "rn_0"]
    g = run(deck, folder, "gm_dc", want=want)
    gm_us = {c: (g[f"ip{c}_0"] - g[f"in{c}_0"]) / 0.02 * 1e6 for c in (0, 8, 15)}
    gout = (g["rn_0"] - g["rp_0"]) / 0.24             # S, differential
    if gout <= 0:
        raise SimError("output conductance not positive")
    rout = 1.0 / gout

    # ---- mismatch seeds -----------------------------------------------------
    # One transient a seed (the mid copy, Vc = 0) at the nominal lock point;
    # the seed's lock at Vc = +-0.12 V adds the change of its gm's output
    # current with Vc, from one DC deck holding all 50 seeds' gm copies.
    # The seed runs feed the gm an ideal ibias equal to the current the
    # constant-gm bias gave in the nominal run (ibm): cgm_bias's own mismatch
    # only scales Gm by a few per cent, which moves no zero crossing, and
    # leaving its 25 devices out keeps a seed run to ~10 s.
    gm_texts, spe_mid, lags = [], [], []
    seed_blocks = [b for b in blocks if b != "cgm_bias"]
    for n, seed in enumerate(SEEDS):
        tag = f"s{n:02d}"
        extra = mismatched(subs, seed_blocks, seed, tag)
        gm_texts.append(mismatched_one(extra, "gm", tag))
        r = lock_run(header, netlist, folder, f"lock_seed{n:02d}", t0_mid, "_" + tag, extra, vdd, False,
                     cases=VC_CASES[:1], ibias=f"{rc['ibm']:.6e}")
        shift = -r["iq_mid"] / slope["mid"] * 1e12
        if abs(shift) > LIN_PS:
            raise SimError(f"seed {seed}: lock moved {shift:.2f} ps, outside the linear range")
        spe_mid.append((t0_mid - r["ts_mid"]) * 1e12 + shift)
        lags.append(r["tbr_mid"] - r["ts_mid"])
    d, point = gm_dc_deck(header, netlist, vdd, rc["ibm"], "\n".join(gm_texts),
                          copies=[f"_s{n:02d}" for n in range(len(SEEDS))])
    body = point("o", 0.0, 0.0, 8) + point("p", 0.0, 0.12, 8) + point("q", 0.0, -0.12, 8)
    deck = "\n".join(d + body + ["echo romsa_run_finished", ".endc", ".end"]) + "\n"
    go = run(deck, folder, "gm_seeds", want=[f"{t}_{j}" for j in range(len(SEEDS)) for t in "opq"])
    i0 = np.array([go[f"o_{j}"] for j in range(len(SEEDS))])
    spe = {"mid": np.array(spe_mid)}
    # A seed's lock at +-0.12 V = its lock at Vc = 0, plus the nominal
    # transient's shift with Vc, plus how much its gm's DC output current
    # change with Vc differs from the nominal gm's (gm_dc: rp_0, rn_0).
    for k, t, nom in (("pos", "p", g["rp_0"]), ("neg", "q", g["rn_0"])):
        di = np.array([go[f"{t}_{j}"] for j in range(len(SEEDS))]) - i0
        spe[k] = spe["mid"] + (nominal[k] - nominal["mid"]) - (di - nom) / slope[k] * 1e12
    try:
        worst, per = worst_spe(spe)
    except ValueError as err:
        raise SimError(f"static phase error: {err}")
    for k, _ in VC_CASES:
        a = spe[k]
        print(f"# note: {k}: {a.size} seeds mean {a.mean():+.3f} ps sigma {a.std(ddof=1):.3f} ps "
              f"-> {per[k]:.3f} ps")
    off = (spe["mid"] - nominal["mid"]) * ks
    offset3 = abs(off.mean()) + 3 * off.std(ddof=1)
    gmo = i0 / (gm_us[8] * 1e-6) * 1e3                 # gm alone, input-referred mV
    gm_off3 = abs(gmo.mean()) + 3 * gmo.std(ddof=1)
    # the sampler and pulser's share: the seed's lock shift less the part its
    # gm's own output current at Vc = 0 explains (i0 / slope)
    sam = (spe["mid"] - nominal["mid"] + i0 / slope["mid"] * 1e12) * ks
    sam_off3 = abs(sam.mean()) + 3 * sam.std(ddof=1)
    lag = np.array(lags) * 1e12

    # ---- hold capacitance (AC, switches open) -------------------------------
    vcm = vdd - 0.125
    deck = "\n".join([
        "* sampler bench: hold capacitance", f".include {header}", f".include {netlist}",
        "vdd vdd 0 {vdd}", "vpu pulse 0 0", "vpb pulseb 0 {vdd}",
        "vip inp 0 {vdd-0.125}", "vin inn 0 {vdd-0.125}", trim_lines(TRIM_CODE, vdd),
        f"ib vdd ibias {rc['ibm']:.6e}",
        "X1 inp inn pulse pulseb hp hn vdd 0 sampler",
        "X2 hp hn trim3 trim2 trim1 trim0 ibias op on vdd 0 gm",
        "vc op on 0",
        f"vhp hp 0 dc {vcm:.6f} ac 0.5", f"vhn hn 0 dc {vcm:.6f} ac -0.5",
        ".option gmin=1e-15", ".control", "ac lin 1 1e9 1e9",
        "let c = -imag(i(vhp))/(2*pi*1e9)/0.5", "echo c_hold = $&c",
        "echo romsa_run_finished", ".endc", ".end"]) + "\n"
    ch = run(deck, folder, "c_hold", want=["c_hold"])

    # ---- figures ----------------------------------------------------------------
    print(f"spe_3sigma_ps = {worst:.3f}")
    print(f"spe_ps_mid = {nominal['mid']:.3f}")
    print(f"spe_ps_pos = {nominal['pos']:.3f}")
    print(f"spe_ps_neg = {nominal['neg']:.3f}")
    print(f"pulse_width_ps = {rc['pw_mid']*1e12:.2f}")
    print(f"t_insert_ps = {(rc['ts_mid'] - rc['tref'])*1e12:.2f}")
    print(f"pulseb_lag_ps = {(rc['tbr_mid'] - rc['ts_mid'])*1e12:.2f}")
    print(f"c_hold_ff = {ch['c_hold']*1e15:.2f}")
    print(f"gm_us_code0 = {gm_us[0]:.4f}")
    print(f"gm_us_code8 = {gm_us[8]:.4f}")
    print(f"gm_us_code15 = {gm_us[15]:.4f}")
    print(f"rout_mohm = {rout*1e-6:.3f}")
    print(f"gm_rout = {gm_us[8]*1e-6*rout:.2f}")
    print(f"ks_mv_per_ps = {ks:.3f}")
    print(f"offset_mv_3sigma = {offset3:.3f}")
    print(f"gm_offset_mv_3sigma = {gm_off3:.3f}")
    print(f"sampler_offset_mv_3sigma = {sam_off3:.3f}")
    print(f"pulseb_lag_sigma_ps = {lag.std(ddof=1):.3f}")
    power = vdd * (-rc["isup"] + rc["ibm"]) * 1e6
    print(f"ssp_power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
