#!/usr/bin/env python3
"""pfd_cp bench: the FLL helper (pfd_dz driving cp) and the loop's rules.

Cells: pfd_dz, cp, gm, cgm_bias, cml2cmos, div23, div_ctl, and for the
ring's tune delay_cell, swing_bias, pulser, sampler (the parents
analog/divider.sp and analog/ring.sp are included from the repository).
Everything is transistors at the corner, biased as analog/loop_core.sp
biases it (cgm_bias -> gm -> the gm's ibcp line -> cp); ref and div enter
through two-inverter CMOS buffers from PWL sources (benches/pfd_cp.sp).
Runs, in this order (trap; 2 ps largest step unless said):

  tune     the transistor ring at the corner, loaded as in the loop
           (delay_cell, swing_bias, cml2cmos, pulser, sampler and gm too):
           the band nearest N x 250 MHz at mid control for N = 14, 16, 18,
           and the ring's swing at the N = 16 band after ten periods; each
           run after the first as long as the bands measured before it ask
           (ringtune.band_hint), the gm's window swept at Vc = 0 only
  dc       cgm_bias, gm and cp: the gm's output common mode with its CMFB
           free (Vc = 0), then, outputs held at that common mode: the gm's
           saturated output I_sat with its input at +- the ring's
           differential swing (the tune's) and the pump's up and dn currents
           (static up / dn) at trim codes 0, 16, 31 (the pump follows the
           code), and at code 9 the pump's currents at CM +- 0.15 V and
           leakage (en low, and en high with up = dn = 0).  I_cp / I_sat
           for every (up, dn) x (code) x (sign), each at its own code.
  divider  cml2cmos + divider, one copy a ratio N = 14, 16, 18 at N x 250
           MHz, the ring's swing through the ring's load resistance, the
           divider released from reset and its first div_clk edge taken:
           d_div = div_clk rising less the CML rising crossing before it,
           and the lock offset o = d_div - T_vco/4 (the divider runs on
           phase 6 of 8, analog/romsa_pll.sp), T_vco = 4 ns / N.
  coarse   one transient, one 600 ps slot a skew (div edge less ref edge),
           8 ps apart around a quarter of the ring's period on each side,
           at the band of each N.
  fine     one transient: on each side and band, 2 ps apart over the
           coarse interval where the charge leaves zero and 2 ps either
           side of it, after an idle slot (the pump's bias recovers).  fll_active is read in the slot after each skew.
  fll      ref at 250 MHz (shaped as the replica pulser's pulseb), div
           50 % duty, 6 edges, skews +150 (en low), +150, +20, -250, +20,
           +20 ps at the N = 16 band: fll_active must be high in a cycle
           exactly when up or dn was high in the cycle before; power over a
           locked (+20 ps) cycle.  (1 ps step.)

Figures (skews in ps; charges into vcp in fC):
  dz_pos_ps, dz_neg_ps      dead-zone edges at the N = 16 band (the skew
                            where the charge first exceeds Q_THR, by linear
                            interpolation on the 2 ps grid)
  dz_margin_ps              least over N of min(dz_pos - o, o - dz_neg)
                            (the rule: D - |o| >= 25)
  dz_upper_margin_ps        least over N of 5 T_vco/12 - max(dz_pos - o,
                            o - dz_neg) (the rule: D + |o| <= 5 T_vco/12)
  fll_on_pos_ps, fll_on_neg_ps  at the N = 16 band, the first grid skew on
                            each side whose next slot has fll_active high
  coincident_pulses         time points with up and dn both high, every run
  icp_isat_min, icp_isat_max  I_cp / I_sat over up/dn, codes 0/16/31, signs
  min_pulse_ps              the least qualified charge on the fine grid
                            (q_least_fc) over I_cp: the shortest pulse the
                            pump saw near the edges; a regenerating
                            qualifier gives a whole pulse (about the PFD's
                            reset time) or none
  isat_na_code0/16/31, icp_ua_code0/16/31, icp_ua (code 9), icp_mismatch_pct, leak_na, gm_cm_v,
  fll_active_ok, pfd_cp_power_uw, and per N: band, d_div, o, margins.
A table line per band and side gives the charge on the 2 ps grid.
Deterministic: no random sources.  Any failed run, missing measure or check
that cannot be made exits non-zero, with no figure of it.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import deadzone, ringtune  # noqa: E402
from lib.ngspice import SimError, corner_params, env, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENT_DIV = ROOT / "analog" / "divider.sp"
T_REF_PS = 4000.0
N_LIST = (14, 16, 18)
# the ring's swing is read after this many whole periods at the N = 16 band
SWING_SKIP = 9
R_RING = 300          # ohm x res_scale: the ring's load, the CML source impedance
TRIMS = (0, 16, 31)
TRIM_MID = 9          # Gm0: the code of the leakage and level checks
FINE_PAD_PS = 2       # fine grid reaches this far beyond the coarse interval
IDLE = None           # a fine-sweep slot with no pulse, not read
VEDGE_PS = 20
# cgm_bias's operating point at ff (-40 C) needs a hint off its zero-current
# state: its reference diode's gate near its running value (a nodeset only)
NODESET = ".nodeset v(xcgm.ng)=0.3"
# ff (-40 C): the pump's idle nodes (between off switches and biased
# mirrors) and the saturated gm do not converge without a floor on every
# node: 100 GOhm adds 3.5 pA at vdd/2 on each output, far below the 1 nA
# the leakage row allows
DC_OPTIONS = ".option rshunt=1e11 gmin=1e-15"


def finfets(netlist, cell):
    """FinFET instances (names starting with N) of subckt CELL."""
    inside, n = False, 0
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "Nn":
            n += 1
    if n == 0:
        raise SimError(f"{netlist}: no subcircuit {cell} with FinFETs")
    return n


def ring_bands(header, netlist, folder):
    """The transistor ring at this corner, loaded as in the loop
    (benches/lib/ringtune.py): the band nearest N x 250 MHz at mid control
    for each N (ringtune.nearest_band, the runs shared between the N), and
    the ring's per-side peak-to-peak swing at the N = 16 band, read after
    SWING_SKIP + 1 periods.  Returns ({N: band}, swing in V)."""
    work = Path(folder) / "tune"
    # each run sized from the bands measured before it (the same readings);
    # every run at Vc = 0, so the gm's window swept there only
    win, f_at, _ = ringtune.band_finder(header, netlist, folder, hinted=True, centre=True)

    bands = {}
    for n in N_LIST:
        try:
            bands[n], _ = ringtune.nearest_band(f_at, n * 1e12 / T_REF_PS)
        except ValueError as err:
            raise SimError(f"ring tune for N = {n}: {err}")
    b16 = bands[16]
    row = ringtune.tune(header, netlist, work, bands=[b16], vcs=(0.0,), name="tune_swing",
                        vcm=win, skip=SWING_SKIP,
                        period_hint={0.0: ringtune.band_hint({b16: f_at(b16)}, b16)})[0]
    swing = (row["swing_p_mv"] + row["swing_n_mv"]) / 2e3
    print(f"# tune: band {bands[16]} swing {row['swing_p_mv']:.1f} / {row['swing_n_mv']:.1f} mV "
          f"a side after {SWING_SKIP + 1} periods", flush=True)
    return bands, swing


# ---- dc: I_sat, I_cp, leakage --------------------------------------------
def dc_deck(header, netlist, vdd, swing):
    """cgm_bias -> gm (bias line) -> cp, as loop_core wires them."""
    if not deadzone.gm_biased():
        raise SimError("loop_core does not bias the cp from the gm's line: the ratio "
                       "I_cp/I_sat has no fixed mirror to measure")
    vcm_in = vdd - 0.125
    d = ["* pfd_cp bench: dc", f".include {header}", f".include {netlist}",
         "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
         "Xcgm en ibgm ibcpx ibpul vdd 0 cgm_bias", NODESET, DC_OPTIONS,
         "Nlc ibcpx ibcpx 0 0 nmos_lvt l=20n nfin=10",
         "Nlp ibpul ibpul 0 0 nmos_lvt l=20n nfin=10",
         f"Vgi gip 0 {vcm_in}", f"Vgn gin 0 {vcm_in}"]
    d += [f"Vtr{b} tr{b} 0 {{vdd}}" if (TRIM_MID >> b) & 1 else f"Vtr{b} tr{b} 0 0" for b in range(5)]
    d += ["Xgm gip gin tr4 tr3 tr2 tr1 tr0 ibgm gop gon ibcp vdd 0 gm",
          # first the CMFB free (a floating 0 V source holds Vc = 0)
          "Vgd gop gon 0",
          "Vup up 0 0", "Vdn dn 0 0", "Vec enc 0 {vdd}",
          "Xcp up dn enc ibcp vcp vcn vdd 0 cp",
          f"Vp vcp 0 {vdd / 2}", f"Vn vcn 0 {vdd / 2}",
          ".control", "op", "let cm = (v(gop)+v(gon))/2", "echo gm_cm = $&cm"]
    d += ["echo romsa_run_finished", ".endc", ".end", ""]
    return "\n".join(d)


def dc_deck2(header, netlist, vdd, swing, cm):
    vcm_in = vdd - 0.125
    d = ["* pfd_cp bench: dc at the CMFB's common mode", f".include {header}",
         f".include {netlist}", "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
         "Xcgm en ibgm ibcpx ibpul vdd 0 cgm_bias", NODESET, DC_OPTIONS,
         "Nlc ibcpx ibcpx 0 0 nmos_lvt l=20n nfin=10",
         "Nlp ibpul ibpul 0 0 nmos_lvt l=20n nfin=10",
         f"Vgi gip 0 {vcm_in}", f"Vgn gin 0 {vcm_in}"]
    d += [f"Vtr{b} tr{b} 0 0" for b in range(5)]
    d += ["Xgm gip gin tr4 tr3 tr2 tr1 tr0 ibgm gop gon ibcp vdd 0 gm",
          f"Vgo gop 0 {cm:.6f}", f"Vgq gon 0 {cm:.6f}",
          "Vup up 0 0", "Vdn dn 0 0", "Vec enc 0 {vdd}",
          "Xcp up dn enc ibcp vcp vcn vdd 0 cp",
          f"Vp vcp 0 {cm:.6f}", f"Vn vcn 0 {cm:.6f}", ".control"]
    names = []
    for code in TRIMS + (TRIM_MID,):
        d += [f"alter vtr{b} dc = {vdd if (code >> b) & 1 else 0.0}" for b in range(5)]
        if code == TRIM_MID:
            break
        for sgn, tag in ((1, "p"), (-1, "n")):
            d += [f"alter vgi dc = {vcm_in + sgn * swing / 2:.6f}",
                  f"alter vgn dc = {vcm_in - sgn * swing / 2:.6f}", "op",
                  # circulating output: into ioutp, out of ioutn (positive
                  # when it raises Vc); a source's current flows + to -, so
                  # current into a node shows as positive i() of its source
                  f"let q = (i(vgo) - i(vgq))/2", f"echo isat_{tag}{code} = $&q"]
            names.append(f"isat_{tag}{code}")
        d += [f"alter vgi dc = {vcm_in}", f"alter vgn dc = {vcm_in}"]
        for name, u, dn_ in (("up", 1, 0), ("dn", 0, 1)):
            d += [f"alter vup dc = {u * vdd}", f"alter vdn dc = {dn_ * vdd}",
                  f"alter vp dc = {cm:.6f}", f"alter vn dc = {cm:.6f}", "op",
                  f"let a = i(vp)", f"let b = i(vn)",
                  f"echo ip_{name}{code} = $&a", f"echo in_{name}{code} = $&b"]
            names += [f"ip_{name}{code}", f"in_{name}{code}"]
        d += ["alter vup dc = 0", "alter vdn dc = 0"]
    cases = [("up", 1, 0, 1), ("dn", 0, 1, 1), ("idle", 0, 0, 1), ("off", 0, 0, 0)]
    for name, u, dn_, en in cases:
        d += [f"alter vup dc = {u * vdd}", f"alter vdn dc = {dn_ * vdd}",
              f"alter vec dc = {en * vdd}"]
        for lv, dv in (("m", 0.0), ("l", -0.15), ("h", 0.15)):
            d += [f"alter vp dc = {cm + dv:.6f}", f"alter vn dc = {cm - dv:.6f}", "op",
                  f"let a = i(vp)", f"let b = i(vn)",
                  f"echo ip_{name}_{lv} = $&a", f"echo in_{name}_{lv} = $&b"]
            names += [f"ip_{name}_{lv}", f"in_{name}_{lv}"]
    d += ["echo romsa_run_finished", ".endc", ".end", ""]
    return "\n".join(d), names


def ratios(dc):
    """I_cp / I_sat for every pump direction, trim code and sign.  I_cp is
    the circulating pump current (into one output, out of the other),
    I_sat the gm's circulating output current at the saturated input, both
    at the same trim code (the pump copies the trimmed tail).  Returns the
    pump currents at code TRIM_MID, I_sat and I_cp by code, and the least
    and largest ratio."""
    missing = [k for k in ("ip_up_m", "in_up_m", "ip_dn_m", "in_dn_m") if k not in dc]
    missing += [f"{k}{c}" for c in TRIMS for k in ("isat_p", "isat_n", "ip_up", "in_up",
                                                   "ip_dn", "in_dn") if f"{k}{c}" not in dc]
    if missing:
        raise SimError(f"dc: no {', '.join(missing)}")
    icp = {"up": (dc["ip_up_m"] - dc["in_up_m"]) / 2,
           "dn": (dc["in_dn_m"] - dc["ip_dn_m"]) / 2}
    isat, icp_code = {}, {}
    for code in TRIMS:
        isat[(code, "p")] = dc[f"isat_p{code}"]
        isat[(code, "n")] = -dc[f"isat_n{code}"]
        icp_code[(code, "up")] = (dc[f"ip_up{code}"] - dc[f"in_up{code}"]) / 2
        icp_code[(code, "dn")] = (dc[f"in_dn{code}"] - dc[f"ip_dn{code}"]) / 2
    for k, v in list(icp.items()) + list(isat.items()) + list(icp_code.items()):
        if not v > 0:
            raise SimError(f"pump or gm current {k} has the wrong sign or is zero ({v:.3e} A)")
    r = [icp_code[(c, a)] / isat[(c, s)] for c in TRIMS for a in ("up", "dn") for s in "pn"]
    return icp, isat, icp_code, min(r), max(r)


# ---- divider path delay ------------------------------------------------------
def div_deck(header, netlist, vdd, swing):
    d = ["* pfd_cp bench: divider path delay (cml2cmos + divider), N = 14, 16, 18",
         f".include {header}", f".include {netlist}", f".include {PARENT_DIV}",
         ".options method=trap", ".option rshunt=1e9", "Vdd vdd 0 {vdd}"]
    meas, tstop = [], 0.0
    for n in N_LIST:
        f = n / T_REF_PS * 1e12
        T = 1 / f
        t_rel = 2 * T + 45e-12
        tstop = max(tstop, t_rel + (n + 2.5) * T)
        a = swing / 2
        bits = [(n >> i) & 1 for i in (4, 3, 2, 1, 0)]
        d += [f"Vsp{n} sp{n} 0 sin({{vdd-{a}}} {a} {f:g})",
              f"Vsn{n} sn{n} 0 sin({{vdd-{a}}} {-a} {f:g})",
              f"Rsp{n} sp{n} ip{n} {{{R_RING}*res_scale}}",
              f"Rsn{n} sn{n} in{n} {{{R_RING}*res_scale}}",
              # the route from the ring's phase to the buffer (estimate): it
              # also keeps the node from being a bare R into a series cap
              f"Cip{n} ip{n} 0 {{5f*cap_scale}}", f"Cin{n} in{n} 0 {{5f*cap_scale}}",
              f"Xb{n} ip{n} in{n} dclk{n} vdd 0 cml2cmos",
              f"Vr{n} rst{n} 0 pwl(0 {{vdd}} {t_rel:.6e} {{vdd}} {t_rel + 10e-12:.6e} 0)"]
        d += [f"Vn{n}_{i} nb{n}_{i} 0 {{{bit}*vdd}}" for i, bit in zip((4, 3, 2, 1, 0), bits)]
        d += [f"Xd{n} dclk{n} nb{n}_4 nb{n}_3 nb{n}_2 nb{n}_1 nb{n}_0 rst{n} dv{n} vdd 0 divider",
              # div_clk's load: pfd_dz's div input (about 6 + 6 fins) and wire
              f"Nlp{n} dl{n} dv{n} vdd vdd pmos_lvt l=20n nfin=6",
              f"Nln{n} dl{n} dv{n} 0 0 nmos_lvt l=20n nfin=6",
              f"Cl{n} dv{n} 0 {{0.3f*wire_scale*cap_scale}}"]
        meas += [f"meas tran t0_{n} when v(ip{n})=v(in{n}) rise=2",
                 f"meas tran td_{n} when v(dv{n})={vdd / 2} rise=1 from={t_rel:.6e}"]
    # 1 ps: at ff (-40 C) this deck stops with "Timestep too small" at 2 ps
    d += [".control", f"tran 1p {tstop:.6e}"] + meas
    d += ["echo romsa_run_finished", ".endc", ".end", ""]
    return "\n".join(d), [f"t0_{n}" for n in N_LIST] + [f"td_{n}" for n in N_LIST]


def divider_delay(header, netlist, folder, vdd, swing):
    deck, want = div_deck(header, netlist, vdd, swing)
    v = run(deck, folder, "divpath", want=want)
    out = {}
    for n in N_LIST:
        T = T_REF_PS / n
        d = ((v[f"td_{n}"] - v[f"t0_{n}"]) * 1e12) % T
        out[n] = d
    return out


# ---- dead zone ---------------------------------------------------------------
def margins(pos, neg, o, T):
    """Inner margin (the rule's D - |o|) and upper margin (5T/12 - (D + |o|))
    for a dead zone [neg, pos] and a lock offset o, T the ring period."""
    inner = min(pos - o, o - neg)
    outer = max(pos - o, o - neg)
    return inner, 5 * T / 12 - outer


def fll_onset(rows, slots, vhalf):
    """rows: waveform table (t, up, dn, fll_active); slots: list of (skew,
    start of the NEXT slot in s).  For each skew, 1 if fll_active is high
    500 ps into the next slot (after its ref edge has captured the flag)."""
    out = {}
    for sk, t_next in slots:
        t = t_next + 500e-12
        best = min(rows, key=lambda r: abs(r[0] - t))
        if abs(best[0] - t) > 5e-12:
            raise SimError("fll_active: no waveform point near a sample time")
        out[sk] = 1 if best[3] > vhalf else 0
    return out


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: waveform file missing")
    rows = [[float(x) for x in line.split()] for line in path.read_text().split("\n")[1:]
            if line.strip()]
    if not rows or len(rows[0]) < 4:
        raise SimError(f"{path}: no waveform data")
    return rows


def main():
    header, netlist, folder = env()
    p = corner_params(header)
    vdd = p["vdd"]
    for stale in [folder / n for n in ("c.txt", "f.txt", "fll.txt")]:
        stale.unlink(missing_ok=True)   # read back: never a stale one
    bands, swing = ring_bands(header, netlist, folder)
    print(f"# note: vdd {vdd}, bands {bands}, gm input +-{swing:.4f} V, "
          f"Q_THR {deadzone.Q_THR_FC} fC")
    fets = {c: finfets(netlist, c) for c in ("pfd_dz", "cp", "gm", "cgm_bias", "cml2cmos",
                                               "div23", "div_ctl")}
    n_pfd = fets["pfd_dz"] + fets["cp"] + fets["gm"] + fets["cgm_bias"] + 8
    n_div = 3 * (fets["cml2cmos"] + 4 * fets["div23"] + fets["div_ctl"] + 2)
    t_div = max((2 + n + 2.5) * T_REF_PS / n for n in N_LIST) / 1000
    n_slots = sum(len(range(*deadzone.expected_range(bands[n], p.get("res_scale", 1.0)
                                                     * p.get("cap_scale", 1.0))[:2],
                            deadzone.COARSE_PS)) * 2 + 14 for n in N_LIST)
    t_sw = (2 * (deadzone.BIAS_PS + len(deadzone.WARMUP) * deadzone.SLOT_PS)
            + n_slots * deadzone.SLOT_PS) / 1000
    print(f"# budget: divider path {n_div} FinFETs x {t_div:.1f} ns at 1 ps; sweeps "
          f"{n_pfd} FinFETs x ~{t_sw:.0f} ns at 2 ps; fll {n_pfd} FinFETs x 24 ns at 2 ps; "
          f"dc operating points")

    # ---- dc ----
    v = run(dc_deck(header, netlist, vdd, swing), folder, "dc_cm", want=["gm_cm"])
    cm = v["gm_cm"]
    deck, names = dc_deck2(header, netlist, vdd, swing, cm)
    dc = run(deck, folder, "dc", want=names)
    icp, isat, icp_code, rmin, rmax = ratios(dc)
    leak = max(abs(dc[f"{s}_{c}_{lv}"]) for s in ("ip", "in") for c in ("idle", "off")
               for lv in ("m", "l", "h"))
    pump = [abs(dc[f"{s}_{c}_{lv}"]) for s in ("ip", "in") for c in ("up", "dn")
            for lv in ("m", "l", "h")]
    i_cp = (icp["up"] + icp["dn"]) / 2
    mism = 100 * (icp["up"] - icp["dn"]) / i_cp

    # ---- divider path ----
    ddiv = divider_delay(header, netlist, folder, vdd, swing)

    # ---- sweeps: coarse, then fine, every band in one run each ----
    band_list = [bands[n] for n in N_LIST]
    ic = deadzone.operating_point(header, netlist, folder, "op", band_list[0])
    rc = p.get("res_scale", 1.0) * p.get("cap_scale", 1.0)
    coarse_sk, coarse_bd = [], []
    for b in band_list:
        lo, hi = deadzone.expected_range(b, rc)
        for s in range(lo, hi + 1, deadzone.COARSE_PS):
            coarse_sk += [s, -s]
            coarse_bd += [b, b]
    coarse_sk.append(0)            # a last empty slot
    coarse_bd.append(band_list[-1])
    qc, co1 = deadzone.sweep(header, netlist, folder, coarse_sk, "c", ic, bands=coarse_bd)
    per_band = {b: {} for b in band_list}
    for i, (s, b) in enumerate(zip(coarse_sk[:-1], coarse_bd[:-1])):
        per_band[b][s] = qc_slot(folder, "c", i)
    fine_sk, fine_bd = [], []
    for b in band_list:
        for s0, s1 in deadzone.bracket(per_band[b]):
            sgn = 1 if s1 > 0 else -1
            a, z = sorted((abs(s0), abs(s1)))
            # an idle slot (skew 0, not read) first: the pump's bias lines
            # recover from the last pulse of the other side for about a
            # slot (at ss a tenth of a fC of the other sign in the next one)
            fine_sk.append(IDLE)
            fine_bd.append(b)
            for s in range(a - FINE_PAD_PS, z + FINE_PAD_PS + 1, deadzone.FINE_PS):
                fine_sk.append(sgn * s)
                fine_bd.append(b)
    fine_sk.append(0)
    fine_bd.append(band_list[-1])
    qf, co2 = deadzone.sweep(header, netlist, folder, [0 if x is IDLE else x for x in fine_sk],
                             "f", ic, bands=fine_bd)
    rows = read_rows(folder / "f.txt")
    t0 = deadzone.BIAS_PS + len(deadzone.WARMUP) * deadzone.SLOT_PS
    slots = [(i, (t0 + (i + 1) * deadzone.SLOT_PS) * 1e-12) for i in range(len(fine_sk) - 1)]
    fll_at = fll_onset(rows, slots, vdd / 2)
    fine_band = {b: {} for b in band_list}
    fll_band = {b: {} for b in band_list}
    for i, (s, b) in enumerate(zip(fine_sk[:-1], fine_bd[:-1])):
        if s is IDLE:
            continue
        fine_band[b][s] = qc_slot(folder, "f", i)
        fll_band[b][s] = fll_at[i]
    coinc = co1 + co2

    results = {}
    q_least = None
    for n, b in zip(N_LIST, band_list):
        curve = dict(per_band[b])
        curve.update(fine_band[b])
        pos, neg = deadzone.edges([(s, q[0]) for s, q in curve.items()])
        qs = [abs(q[0]) for s, q in fine_band[b].items() if abs(q[0]) > deadzone.Q_THR_FC]
        if not qs:
            raise SimError(f"band {b}: no qualified pulse on the fine grid")
        q_least = min(qs) if q_least is None else min(q_least, min(qs))
        T = T_REF_PS / n
        o = ddiv[n] - T / 4
        inner, upper = margins(pos, neg, o, T)
        onp = min((s for s, f in fll_band[b].items() if s > 0 and f), default=None)
        onn = max((s for s, f in fll_band[b].items() if s < 0 and f), default=None)
        if onp is None or onn is None:
            raise SimError(f"band {b}: fll_active never rose on one side of the fine grid")
        results[n] = dict(band=b, pos=pos, neg=neg, o=o, d_div=ddiv[n], inner=inner,
                          upper=upper, onp=onp, onn=onn)
        for side, sgn in (("pos", 1), ("neg", -1)):
            pts = sorted((s, q[0]) for s, q in fine_band[b].items() if sgn * s > 0)
            print(f"# table: N={n} band={b} side={side} skew_ps:q_fc " +
                  " ".join(f"{s}:{q:.3f}" for s, q in pts))

    # ---- fll_active schedule and power at the N = 16 band ----
    b16 = bands[16]
    ok, p_lock, co3 = fll_check(header, netlist, folder, vdd, ic, b16)
    coinc += co3

    r16 = results[16]
    print(f"dz_pos_ps = {r16['pos']:.2f}")
    print(f"dz_neg_ps = {r16['neg']:.2f}")
    print(f"dz_center_ps = {(r16['pos'] + r16['neg']) / 2:.2f}")
    for n in N_LIST:
        r = results[n]
        print(f"band_n{n} = {r['band']}")
        print(f"dz_pos_n{n}_ps = {r['pos']:.2f}")
        print(f"dz_neg_n{n}_ps = {r['neg']:.2f}")
        print(f"d_div_n{n}_ps = {r['d_div']:.2f}")
        print(f"lock_offset_n{n}_ps = {r['o']:.2f}")
        print(f"dz_margin_n{n}_ps = {r['inner']:.2f}")
        print(f"dz_upper_margin_n{n}_ps = {r['upper']:.2f}")
    print(f"dz_margin_ps = {min(r['inner'] for r in results.values()):.2f}")
    print(f"dz_upper_margin_ps = {min(r['upper'] for r in results.values()):.2f}")
    print(f"fll_on_pos_ps = {r16['onp']}")
    print(f"fll_on_neg_ps = {r16['onn']}")
    print(f"coincident_pulses = {coinc}")
    print(f"q_least_fc = {q_least:.4f}")
    print(f"min_pulse_ps = {q_least * 1e-15 / i_cp * 1e12:.1f}")
    print(f"gm_cm_v = {cm:.4f}")
    for code in TRIMS:
        print(f"isat_na_code{code} = {min(isat[(code, 'p')], isat[(code, 'n')]) * 1e9:.2f}")
        print(f"icp_ua_code{code} = {(icp_code[(code, 'up')] + icp_code[(code, 'dn')]) / 2 * 1e6:.3f}")
    print(f"icp_isat_min = {rmin:.2f}")
    print(f"icp_isat_max = {rmax:.2f}")
    print(f"icp_ua = {i_cp * 1e6:.3f}")
    print(f"icp_mismatch_pct = {mism:.3f}")
    print(f"icp_min_ua = {min(pump) * 1e6:.3f}")
    print(f"icp_max_ua = {max(pump) * 1e6:.3f}")
    print(f"leak_na = {leak * 1e9:.4f}")
    print(f"fll_active_ok = {int(ok)}")
    print(f"pfd_cp_power_uw = {p_lock * 1e6:.3f}")
    return 0


_SLOT_CACHE = {}


def qc_slot(folder, tag, i):
    """Charge (into vcp, into vcn) of slot I of sweep TAG, from its log."""
    key = (str(folder), tag)
    if key not in _SLOT_CACHE:
        import re
        text = (Path(folder) / f"sweep_{tag}.log").read_text()
        vals = {}
        for m in re.finditer(r"^(q[pn]_\w+?)\s*=\s*([-+0-9.eE]+)", text, re.M):
            vals[m.group(1).lower()] = float(m.group(2)) * 1e15
        _SLOT_CACHE[key] = vals
    vals = _SLOT_CACHE[key]
    try:
        return vals[f"qp_{tag}{i}"], vals[f"qn_{tag}{i}"]
    except KeyError:
        raise SimError(f"sweep {tag}: no charge for slot {i}")


def fll_check(header, netlist, folder, vdd, ic, band):
    """fll_active against the definition over six ref cycles; power."""
    edges = [1 + 4 * k for k in range(6)]
    skews = [150, 150, 20, -250, 20, 20]
    en_rise = 2.5
    tend = edges[-1] + 2.5
    low_ps = 60
    rp = ["0 {vdd}"]
    for e in edges:
        t = e * 1000
        rp += [f"{t - low_ps - VEDGE_PS}p {{vdd}}", f"{t - low_ps}p 0",
               f"{t}p 0", f"{t + VEDGE_PS}p {{vdd}}"]
    dp = ["0 0"]
    for e, s in zip(edges, skews):
        t = e * 1000 + s
        dp += [f"{t}p 0", f"{t + VEDGE_PS}p {{vdd}}",
               f"{t + 2000}p {{vdd}}", f"{t + 2000 + VEDGE_PS}p 0"]
    en = en_rise * 1000
    bias, _ = deadzone._bias_text(netlist)
    bsrc, bports = deadzone._band_text(band, netlist)
    deck = deadzone._fill(header, netlist, {
        "BIAS": bias, "BANDSRC": bsrc, "BANDPORTS": bports,
        "REF": " ".join(rp), "DIV": " ".join(dp),
        "EN": f"0 0 {en}p 0 {en + VEDGE_PS}p {{vdd}}", "IC": ic,
        "TSTOP": f"{tend}n", "STEP": "2p", "MEAS": "",
        "WR": "wrdata fll.txt v(up) v(dn) v(fll_active) v(enp) i(Vdd)"})
    run(deck, folder, "fll")
    rows = read_rows(folder / "fll.txt")
    vhalf = vdd / 2
    co = sum(1 for r in rows if r[0] >= 0.35e-9 and r[1] > vhalf and r[2] > vhalf)

    def pulsed(t0, t1):
        return any(t0 <= r[0] < t1 and (r[1] > vhalf or r[2] > vhalf) for r in rows)

    def sample(t, col):
        return min(rows, key=lambda r: abs(r[0] - t))[col]

    ok, pattern = True, []
    for k, e in enumerate(edges):
        want = 1 if (k and e > en_rise and pulsed(edges[k - 1] * 1e-9, e * 1e-9)) else 0
        got = 1 if sample(e * 1e-9 + 2e-9, 3) > vhalf else 0
        pattern.append(got)
        ok = ok and got == want
    if pattern != [0, 0, 1, 1, 1, 0]:
        print(f"# note: fll_active per cycle {pattern}, intended [0, 0, 1, 1, 1, 0]")
    seg = [r for r in rows if edges[4] * 1e-9 - 0.5e-9 <= r[0] <= edges[5] * 1e-9 - 0.5e-9]
    e = sum((b[0] - a[0]) * (a[5] + b[5]) / 2 for a, b in zip(seg, seg[1:]))
    p_lock = -e / (seg[-1][0] - seg[0][0]) * vdd
    return ok, p_lock, co


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
