#!/usr/bin/env python3
"""pfd_cp bench: the FLL helper, pfd_dz driving cp, on transistors.

vcp and vcn are held by sources (vdd/2, and vdd/2 +- 0.15 V for the pump
current); ibias is an ideal 10 uA/res_scale source from vdd (cgm_bias tracks
1/R).  Runs, all with trap and a 1 ps maximum step.  Transients start with
uic (no operating point): at ff (-40 C) the DC operating point of pfd_dz
does not converge in ngspice 45 with these models.  The cp's mirror gates
carry bypass capacitors that take nanoseconds to settle from zero, so the
cp's nodes are given its DC operating point as .ic (solved first for the
cp alone: en high, up = dn = 0, vcp = vcn = vdd/2, the state it holds
before the first pulse), and every transient holds en low for its first
2.5 ns or more.  Coincidences and en checks count from SETTLE_PS on:

  sweep    one transient a sweep: BIAS_NS with en low, four warm-up slots
           (up and dn pulses; the uic start leaves the nodes between the
           cp's switches and mirrors far from their idle level), then one
           ref edge per slot of SLOT_PS: ref and div fall again before the
           slot ends, so the PFD starts every slot idle and armed.  div is
           delayed by skew = t_div - t_ref over -300..+300 ps in 10 ps
           steps, then 2 ps steps inside the 10 ps intervals where the
           charge leaves zero.  Net charge into vcp and vcn per slot; a slot
           is one ref cycle of the PFD (all its state is reset within it).
  fll      ref at 250 MHz (shaped as the pulser's pulseb: low 60 ps before
           each rising edge), div 50 % duty, 6 edges, skew per edge
           +150 (en low), +150, +20, -250, +20, +20 ps: fll_active must be
           high in a cycle exactly when up or dn was high in the cycle
           before (from the waveforms; intended 0 0 1 1 1 0), en low keeps
           everything low.  The -250 ps edge makes a dn pulse that
           starts >= 90 ps before a ref edge and ends after it at every
           corner, so it must count in both cycles; no pulse edge falls
           inside the capture's setup time (see pfd_dz).  Then
           power over a +20 ps (locked) and a +150 ps cycle.
  dc       cp alone, up / dn held static: pump current at vcp = vcn = vdd/2
           and at vdd/2 +- 0.15 V; leakage with en low and with up = dn = 0.

Figures (signed skews, ps; charges into vcp, fC):
  dz_pos_ps, dz_neg_ps   skews where |charge| first exceeds Q_THR, by linear
                         interpolation between sweep points
  q_cm_p300_fc, q_cm_n300_fc  common-mode charge of one pulse at +-300 ps skew,
                         charge into vcp plus charge into vcn (zero for a
                         balanced pump); q_cm_max_fc the larger magnitude
  icp_ua, icp_mismatch_pct, q_at_p300_fc, q_at_n300_fc, coincident_pulses,
  leak_na, fll_active_ok, pfd_cp_power_uw, and as information dz_center_ps,
  icp_min_ua, icp_max_ua, en_low_ok, pfd_cp_power_fll_uw.
Deterministic: no random sources.  Exits non-zero on any failed run or check
that cannot be made.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.ngspice import SimError, corner_params, env, run  # noqa: E402

Q_THR_FC = 0.1        # "charge leaves zero": 2 ps of a 50 uA pump
VEDGE_PS = 20         # 0-to-vdd edge time of ref and div
BIAS_NS = 4           # sweep: cp bias settling before the first slot
SLOT_PS = 1000        # sweep: one skew a slot (the cp bias recovers, tau about 0.3 ns)
T0_PS = 250           # sweep: the earlier edge, into its slot
FALL_PS = 750         # sweep: ref and div fall, into the slot
SETTLE_PS = 350       # uic start-up settled; charge and checks count from here
WARMUP = [300, -300] * 2  # sweep: up and dn pulses before the measured slots
TRAN = ".options method=trap\n"


def common(header, netlist, vdd, vcp, vcn, ic=""):
    return (f"* romsa pfd_cp bench\n.include {header}\n.include {netlist}\n{TRAN}"
            f"Vdd vdd 0 {{vdd}}\n"
            f"Ib vdd ibias dc {{10u/res_scale}}\n"
            f"Vp vcp 0 {vcp}\nVn vcn 0 {vcn}\n{ic}")


CP_PORTS = ("up", "dn", "en", "ibias", "vcp", "vcn", "vdd", "vss")


def cp_nodes(netlist):
    """Internal nodes of the cp subcircuit, read from the netlist."""
    inside, nodes = False, set()
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == "cp"
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if inside and tok[0][0].upper() in "NRC":
            nodes.update(tok[1:5] if tok[0][0].upper() == "N" else tok[1:3])
    return sorted(n for n in nodes if n.lower() not in CP_PORTS)


def cp_op_deck(header, netlist, vdd, nodes):
    """cp alone at its idle operating point; prints every node to reuse as .ic."""
    d = common(header, netlist, vdd, "{vdd/2}", "{vdd/2}")
    d += ("Vup up 0 0\nVdn dn 0 0\nVen en 0 {vdd}\n"
          "Xcp up dn en ibias vcp vcn vdd 0 cp\n.control\nop\n")
    names = ["ic_ibias"] + [f"ic_{i}" for i in range(len(nodes))]
    d += "let ic_ibias = v(ibias)\necho ic_ibias = $&ic_ibias\n"
    for i, n in enumerate(nodes):
        d += f"let ic_{i} = v(xcp.{n})\necho ic_{i} = $&ic_{i}\n"
    d += "echo romsa_run_finished\n.endc\n.end\n"
    return d, names


def sweep_deck(header, netlist, vdd, skews, tag, ic=""):
    """All skews in one transient: BIAS_NS with the PFD's en low (the cp's
    bias and its bypass capacitors settle), then one slot of SLOT_PS a skew.
    In each slot ref and div rise once (the earlier at T0_PS into the slot,
    the other |skew| later) and both fall at FALL_PS: the PFD is reset and
    idle again before the next slot.  Charge into vcp and vcn is integrated
    over each slot.  The WARMUP slots come first and are not measured: the
    uic start leaves the nodes between the cp's switches and mirrors far
    below their idle level (about 0.1 V instead of vdd/2), and the first
    pulse of each side would carry that start-up error."""
    d = common(header, netlist, vdd, "{vdd/2}", "{vdd/2}", ic)
    t_en = BIAS_NS * 1000 - 200
    rpts, dpts = ["0 0"], ["0 0"]
    meas = ""
    for i, sk in enumerate(WARMUP + list(skews)):
        b = BIAS_NS * 1000 + i * SLOT_PS
        tr = b + T0_PS + max(0, -sk)
        td = b + T0_PS + max(0, sk)
        for pts, t in ((rpts, tr), (dpts, td)):
            pts += [f"{t}p 0", f"{t + VEDGE_PS}p {{vdd}}",
                    f"{b + FALL_PS}p {{vdd}}", f"{b + FALL_PS + VEDGE_PS}p 0"]
        if i < len(WARMUP):
            continue
        j = i - len(WARMUP)
        meas += (f"meas tran qp_{tag}{j} integ i(Vp) from={b}p to={b + SLOT_PS}p\n"
                 f"meas tran qn_{tag}{j} integ i(Vn) from={b}p to={b + SLOT_PS}p\n")
    tend = BIAS_NS * 1000 + (len(WARMUP) + len(skews)) * SLOT_PS
    d += (f"Vepfd enp 0 pwl(0 0 {t_en}p 0 {t_en + 10}p {{vdd}})\n"
          "Vecp enc 0 {vdd}\n.ic v(enc)={vdd}\n"
          f"Vref ref 0 pwl({' '.join(rpts)})\n"
          f"Vdiv div 0 pwl({' '.join(dpts)})\n"
          "Xpfd ref div enp up dn fll_active vdd 0 pfd_dz\n"
          "Xcp up dn enc ibias vcp vcn vdd 0 cp\n"
          ".control\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 1p {tend}p 0 1p uic\n{meas}"
          f"wrdata {tag}.txt v(up) v(dn)\n"
          "echo romsa_run_finished\n.endc\n.end\n")
    return d


def fll_deck(header, netlist, vdd, edges_ns, skews_ps, en_rise_ns, tend_ns, ic=""):
    d = common(header, netlist, vdd, "{vdd/2}", "{vdd/2}", ic)
    # ref: pulseb-like, low 60 ps before each rising edge
    low_ps = 60
    pts = ["0 {vdd}"]
    for e in edges_ns:
        t = e * 1000
        pts += [f"{t - low_ps - VEDGE_PS}p {{vdd}}", f"{t - low_ps}p 0",
                f"{t}p 0", f"{t + VEDGE_PS}p {{vdd}}"]
    dpts = ["0 0"]
    for e, s in zip(edges_ns, skews_ps):
        t = e * 1000 + s
        dpts += [f"{t}p 0", f"{t + VEDGE_PS}p {{vdd}}",
                 f"{t + 2000}p {{vdd}}", f"{t + 2000 + VEDGE_PS}p 0"]
    en = en_rise_ns * 1000
    d += (f"Vref ref 0 pwl({' '.join(pts)})\n"
          f"Vdiv div 0 pwl({' '.join(dpts)})\n"
          f"Ven en 0 pwl(0 0 {en}p 0 {en + VEDGE_PS}p {{vdd}})\n"
          "Xpfd ref div en up dn fll_active vdd 0 pfd_dz\n"
          "Xcp up dn en ibias vcp vcn vdd 0 cp\n"
          ".control\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 1p {tend_ns}n 0 1p uic\n"
          "wrdata fll.txt v(up) v(dn) v(fll_active) v(en) i(Vdd)\n"
          "echo romsa_run_finished\n.endc\n.end\n")
    return d


def dc_deck(header, netlist, vdd):
    """cp alone: static up / dn and leakage, vcp and vcn at three levels."""
    d = common(header, netlist, vdd, "{vdd/2}", "{vdd/2}")
    d += ("Vup up 0 0\nVdn dn 0 0\nVen en 0 {vdd}\n"
          "Xcp up dn en ibias vcp vcn vdd 0 cp\n.control\n")
    cases = [("idle", 0, 0, 1), ("up", 1, 0, 1), ("dn", 0, 1, 1), ("off", 0, 0, 0)]
    levels = [("m", 0.0), ("l", -0.15), ("h", 0.15)]
    for name, u, dn_, en in cases:
        d += (f"alter Vup dc = {u * vdd}\nalter Vdn dc = {dn_ * vdd}\n"
              f"alter Ven dc = {en * vdd}\n")
        for lv, dv in levels:
            d += (f"alter Vp dc = {vdd / 2 + dv}\nalter Vn dc = {vdd / 2 - dv}\nop\n"
                  f"let ip_{name}_{lv} = i(Vp)\nlet in_{name}_{lv} = i(Vn)\n"
                  f"echo ip_{name}_{lv} = $&ip_{name}_{lv}\n"
                  f"echo in_{name}_{lv} = $&in_{name}_{lv}\n")
    d += "echo romsa_run_finished\n.endc\n.end\n"
    names = [f"{s}_{c}_{lv}" for c, *_ in cases for lv, _ in levels for s in ("ip", "in")]
    return d, names


def read_table(path):
    if not Path(path).is_file():
        raise SimError(f"{path}: waveform file missing")
    rows = []
    lines = Path(path).read_text().split("\n")
    for line in lines[1:]:
        if line.strip():
            rows.append([float(x) for x in line.split()])
    if not rows:
        raise SimError(f"{path}: no waveform data")
    return rows


def coincident(rows, vhalf, t_from):
    return sum(1 for r in rows if r[0] >= t_from and r[1] > vhalf and r[2] > vhalf)


def dz_edges(curve):
    """curve: sorted list of (skew_ps, q_fc).  Interpolated skews where |q|
    first exceeds Q_THR going outward from the smallest |skew|."""
    pos = [(s, q) for s, q in curve if s >= 0]
    neg = sorted([(s, q) for s, q in curve if s <= 0], reverse=True)
    out = []
    for side, sgn in ((pos, 1), (neg, -1)):
        edge = None
        for (s0, q0), (s1, q1) in zip(side, side[1:]):
            if sgn * q0 <= Q_THR_FC < sgn * q1:
                edge = s0 + (Q_THR_FC - sgn * q0) / (sgn * q1 - sgn * q0) * (s1 - s0)
                break
        if edge is None:
            raise SimError("the charge never leaves zero on one side of the sweep")
        out.append(edge)
    return out


def main():
    header, netlist, folder = env()
    p = corner_params(header)
    vdd = p["vdd"]
    vhalf = vdd / 2
    coinc = 0
    for stale in list(folder.glob("[cf]*.txt")):
        stale.unlink()          # waveform files are read back: never a stale one

    # ---- cp operating point, the transients' initial condition for the cp ----
    nodes = cp_nodes(netlist)
    deck, names = cp_op_deck(header, netlist, vdd, nodes)
    op = run(deck, folder, "cp_op", want=names)
    # the source-driven nodes too: a uic start from zero would step them
    # and kick the cp's bias nodes through their capacitances
    ic = (f".ic v(vdd)={vdd} v(vcp)={vdd / 2} v(vcn)={vdd / 2} v(ibias)={op['ic_ibias']:.6g} " +
          " ".join(f"v(xcp.{n})={op[f'ic_{i}']:.6g}" for i, n in enumerate(nodes)) + "\n")

    # ---- sweep, coarse ----
    coarse = list(range(-300, 301, 10))
    vals = run(sweep_deck(header, netlist, vdd, coarse, "c", ic), folder, "sweep_coarse",
               want=[f"qp_c{i}" for i in range(len(coarse))] +
                    [f"qn_c{i}" for i in range(len(coarse))])
    curve = {}
    for i, s in enumerate(coarse):
        curve[s] = (vals[f"qp_c{i}"] * 1e15, vals[f"qn_c{i}"] * 1e15)
    coinc += coincident(read_table(folder / "c.txt"), vhalf, SETTLE_PS * 1e-12)
    # ---- sweep, 2 ps inside the intervals where the charge leaves zero ----
    fine = []
    for sgn in (1, -1):
        side = sorted((s for s in coarse if sgn * s >= 0), key=abs)
        for s0, s1 in zip(side, side[1:]):
            if sgn * curve[s0][0] <= Q_THR_FC < sgn * curve[s1][0]:
                fine += [s0 + sgn * k for k in (2, 4, 6, 8)]
                break
    if len(fine) != 8:
        raise SimError("could not bracket both edges of the dead zone in the coarse sweep")
    vals = run(sweep_deck(header, netlist, vdd, fine, "f", ic), folder, "sweep_fine",
               want=[f"qp_f{i}" for i in range(len(fine))] +
                    [f"qn_f{i}" for i in range(len(fine))])
    for i, s in enumerate(fine):
        curve[s] = (vals[f"qp_f{i}"] * 1e15, vals[f"qn_f{i}"] * 1e15)
    coinc += coincident(read_table(folder / "f.txt"), vhalf, SETTLE_PS * 1e-12)
    pts = sorted(curve.items())
    with open(folder / "charge_vs_skew.csv", "w") as f:
        f.write("skew_ps,q_vcp_fc,q_vcn_fc,q_cm_fc\n")
        for s, (qp, qn) in pts:
            f.write(f"{s},{qp:.5f},{qn:.5f},{qp + qn:.5f}\n")
    dz_pos, dz_neg = dz_edges([(s, q[0]) for s, q in pts])

    # ---- fll_active at 250 MHz ----
    edges = [1 + 4 * k for k in range(6)]
    skews = [150, 150, 20, -250, 20, 20]
    en_rise = 2.5
    tend = edges[-1] + 2.5
    run(fll_deck(header, netlist, vdd, edges, skews, en_rise, tend, ic), folder, "fll")
    rows = read_table(folder / "fll.txt")
    coinc += coincident(rows, vhalf, SETTLE_PS * 1e-12)

    def window_pulsed(t0, t1):
        return any(t0 <= r[0] < t1 and (r[1] > vhalf or r[2] > vhalf) for r in rows)

    def sample(t, col):
        best = min(rows, key=lambda r: abs(r[0] - t))
        return best[col]

    ok = True
    pattern = []
    for k, e in enumerate(edges):
        t_edge = e * 1e-9
        prev = (edges[k - 1] if k else 0) * 1e-9
        want = 1 if (k and window_pulsed(prev, t_edge)) else 0
        if e < en_rise:
            want = 0
        got = 1 if sample(t_edge + 2e-9, 3) > vhalf else 0
        pattern.append(got)
        ok = ok and (got == want)
    intended = [0, 0, 1, 1, 1, 0]
    en_low_ok = int(all(r[1] < vhalf and r[2] < vhalf and r[3] < vhalf
                        for r in rows if SETTLE_PS * 1e-12 <= r[0] < en_rise * 1e-9))
    if pattern != intended:
        print(f"# note: fll_active per cycle {pattern}, intended schedule {intended}")
    # power: vdd current (Vdd's current is negative when it sources)
    def avg_power(t0, t1):
        seg = [r for r in rows if t0 <= r[0] <= t1]
        e = sum((b[0] - a[0]) * (a[5] + b[5]) / 2 for a, b in zip(seg, seg[1:]))
        return -e / (t1 - t0) * vdd
    p_lock = avg_power(edges[4] * 1e-9 - 0.5e-9, edges[5] * 1e-9 - 0.5e-9)
    p_fll = avg_power(edges[1] * 1e-9 - 0.5e-9, edges[2] * 1e-9 - 0.5e-9)

    # ---- dc: pump current and leakage ----
    deck, names = dc_deck(header, netlist, vdd)
    dc = run(deck, folder, "dc", want=names)
    i_up = dc["ip_up_m"]            # into vcp (positive)
    i_dn = -dc["ip_dn_m"]           # out of vcp (positive)
    icp = (i_up + i_dn) / 2
    mism = 100 * (i_up - i_dn) / icp
    pump = [abs(dc[f"{s}_{c}_{lv}"]) for s in ("ip", "in") for c in ("up", "dn")
            for lv in ("m", "l", "h")]
    leak = max(abs(dc[f"{s}_{c}_{lv}"]) for s in ("ip", "in") for c in ("idle", "off")
               for lv in ("m", "l", "h"))

    print(f"# note: corner header {header}, vdd {vdd}, Q_THR {Q_THR_FC} fC")
    print(f"dz_pos_ps = {dz_pos:.2f}")
    print(f"dz_neg_ps = {dz_neg:.2f}")
    print(f"dz_center_ps = {(dz_pos + dz_neg) / 2:.2f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"icp_mismatch_pct = {mism:.3f}")
    print(f"icp_min_ua = {min(pump) * 1e6:.3f}")
    print(f"icp_max_ua = {max(pump) * 1e6:.3f}")
    print(f"q_at_p300_fc = {curve[300][0]:.4f}")
    print(f"q_at_n300_fc = {curve[-300][0]:.4f}")
    q_cm_p = curve[300][0] + curve[300][1]
    q_cm_n = curve[-300][0] + curve[-300][1]
    print(f"q_cm_p300_fc = {q_cm_p:.4f}")
    print(f"q_cm_n300_fc = {q_cm_n:.4f}")
    print(f"q_cm_max_fc = {max(abs(q_cm_p), abs(q_cm_n)):.4f}")
    print(f"coincident_pulses = {coinc}")
    print(f"leak_na = {leak * 1e9:.4f}")
    print(f"fll_active_ok = {int(ok)}")
    print(f"en_low_ok = {en_low_ok}")
    print(f"pfd_cp_power_uw = {p_lock * 1e6:.3f}")
    print(f"pfd_cp_power_fll_uw = {p_fll * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
