"""Dead zone of the FLL helper (pfd_dz driving cp) on transistors.

measure(header, netlist, folder, band=None) -> {"dz_pos_ps": .., "dz_neg_ps": ..}

    header   corner header (models, .temp, .param vdd res_scale cap_scale wire_scale)
    netlist  the listed cells; must hold pfd_dz, cp and cgm_bias (and gm,
             when analog/loop_core.sp biases the cp from the gm's line)
    folder   run folder (decks, logs and waveforms are written there)
    band     ring band code 0..31 for a pfd_dz with band ports (its dead zone
             is timed from the ring's band); None for a pfd_dz without them
    Returns the signed skews (div edge less ref edge, ps) where the pump's
    charge a ref cycle first leaves zero on the positive and the negative
    side, each interpolated between sweep points 2 ps apart.
    Raises SimError when a run fails or an edge is not bracketed.

The deck is benches/pfd_cp.sp, filled here: one transient a sweep, one slot
a skew (SLOT_PS: ref and div rise once, the earlier T0_PS into the slot,
and fall again at FALL_PS, so the PFD is idle and armed at each slot's
start).  The charge into vcp and vcn is integrated over each slot.  Before
the measured slots the PFD's en is low for BIAS_PS and WARMUP slots make one
up and one dn pulse each (the uic start leaves the nodes between the cp's
switches and mirrors away from their idle level).  The bias path is read
from analog/loop_core.sp: the cp's ibias on the gm's ibcp line (cgm_bias ->
the gm, whose trimmed tail's replica sets the ibcp diode the cp copies; the
gm's inputs at their lock common mode and outputs at vdd/2, trim code 9),
or on a cgm_bias output.

measure() runs two sweeps: COARSE_PS apart over the expected range, then
2 ps apart inside the interval where the charge leaves zero, on each side.
The pfd_cp bench uses sweep() and edges() for its table.
"""
import re
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "pfd_cp.sp"

Q_THR_FC = 0.1        # "charge leaves zero": a tenth of a fC in one ref cycle
VEDGE_PS = 20         # 0-to-vdd edge of the PWL drive (the buffers then shape it)
BIAS_PS = 2500        # PFD en low: the pump's bias settles
SLOT_PS = 600         # one skew a slot
T0_PS = 150           # the earlier edge, into its slot
FALL_PS = 450         # ref and div fall, into the slot (ref then low >= 280 ps);
                      # a pulse ends T0 + |skew| + reset (< 90 ps) in: |skew| <= 200
WARMUP = [250, -250]  # unmeasured slots: one up and one dn pulse
STEP_PS = 2           # largest time step (against 1 ps: edges within 0.04 ps, note
                      # pfd-cp-loop-rules.md)
COARSE_PS = 8         # first sweep's spacing
FINE_PS = 2           # second sweep's spacing (the bench's grid)
RANGE_PS = (16, 112)  # first sweep's |skew| range when the band is not known


def _ports(netlist, cell):
    """Port names of subckt CELL in NETLIST (lower case), or None."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", text, re.I | re.M)
    if not m:
        return None
    line = (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()
    return [p.lower() for p in line]


def _nodes(netlist, cell):
    """Internal nodes of subckt CELL (device terminals that are not ports)."""
    ports = set(_ports(netlist, cell) or ())
    inside, nodes = False, set()
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if inside and tok[0][0].upper() in "NRC":
            nodes.update(t.lower() for t in (tok[1:5] if tok[0][0].upper() == "N" else tok[1:3]))
    return sorted(n for n in nodes if n not in ports and n not in ("0", "vss", "vdd"))


def has_band(netlist):
    ports = _ports(netlist, "pfd_dz")
    if ports is None:
        raise ngspice.SimError(f"{netlist}: no pfd_dz subcircuit")
    return "band0" in ports


LOOP_CORE = ROOT / "analog" / "loop_core.sp"


def _instance(text, name):
    """Tokens of instance NAME in a netlist text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == name.lower():
            return [t.lower() for t in tok]
    raise ngspice.SimError(f"no instance {name} in {LOOP_CORE}")


def gm_biased(loop_core=LOOP_CORE):
    """True when loop_core feeds the cp's ibias from the gm's ibcp line
    (the replica of its trimmed stage-2 tail), False when from a cgm_bias
    output."""
    text = Path(loop_core).read_text()
    cp_ib = _instance(text, "Xcp")[4]        # up dn en ibias ...
    gm_ib = _instance(text, "Xgm")[11]       # inp inn trim4..0 ibias ioutp ioutn ibcp
    cgm = _instance(text, "Xcgm")[2:5]       # en ibias_gm ibias_cp ibias_pul
    if cp_ib == gm_ib:
        return True
    if cp_ib in cgm:
        return False
    raise ngspice.SimError(f"{loop_core}: the cp's ibias ({cp_ib}) comes from neither "
                           "the gm's ibcp line nor cgm_bias")


def _bias_text(netlist, trim=9):
    """The pump's bias path as loop_core wires it, and the instances whose
    nodes take their operating point as the transient's initial condition.
    cgm_bias (en high) always feeds it; no ideal source stands in."""
    if _ports(netlist, "cgm_bias") is None:
        raise ngspice.SimError("cgm_bias must be in the netlist: it biases the pump")
    lines = ["* the loop's bias path (analog/loop_core.sp)",
             "Vcgen cgen 0 {vdd}",
             "Xcgm cgen ibgm ibcpx ibpul vdd 0 cgm_bias",
             # at ff (-40 C) cgm_bias's operating point needs a hint off its
             # zero-current state (a nodeset only: the solution is its own)
             ".nodeset v(xcgm.ng)=0.3",
             # cgm_bias's other outputs end in diodes, as the pulser's does
             "Nlp ibpul ibpul 0 0 nmos_lvt l=20n nfin=10"]
    if not gm_biased():
        lines += ["Vib ibcpx ibias 0", "Nlg ibgm ibgm 0 0 nmos_lvt l=20n nfin=10"]
        return "\n".join(lines), [("xcp", "cp"), ("xcgm", "cgm_bias")]
    if _ports(netlist, "gm") is None:
        raise ngspice.SimError("the cp is biased from the gm's ibcp line: gm must be in the netlist")
    t = [(trim >> b) & 1 for b in (4, 3, 2, 1, 0)]
    lines += ["Nlc ibcpx ibcpx 0 0 nmos_lvt l=20n nfin=10",
              "* gm: inputs at the sampler's common mode, outputs at vdd/2",
              "Vgi gip 0 {vdd-0.125}", "Vgn gin 0 {vdd-0.125}",
              "Vgo gop 0 {vdd/2}", "Vgq gon 0 {vdd/2}"]
    for b, v in zip((4, 3, 2, 1, 0), t):
        lines.append(f"Vtr{b} tr{b} 0 {'{vdd}' if v else 0}")
    lines += ["Xgm gip gin tr4 tr3 tr2 tr1 tr0 ibgm gop gon ibcp vdd 0 gm",
              "Vib ibcp ibias 0"]
    return "\n".join(lines), [("xcp", "cp"), ("xgm", "gm"), ("xcgm", "cgm_bias")]


def _fill(header, netlist, vals):
    """The deck with its parameters filled (comment lines are left as they are)."""
    vals = dict(vals, HEADER=str(header), NETLIST=str(netlist))
    out = []
    for line in DECK.read_text().splitlines():
        if not line.startswith("*"):
            for k, v in vals.items():
                line = line.replace(f"@{k}@", v)
            if "@" in line:
                raise ngspice.SimError(f"{DECK}: parameter left unfilled in '{line}'")
        out.append(line)
    return "\n".join(out) + "\n"


def _band_text(band, netlist):
    if not has_band(netlist):
        if band is not None:
            raise ngspice.SimError("pfd_dz has no band ports: call with band=None")
        return "", ""
    if band is None or not 0 <= int(band) <= 31:
        raise ngspice.SimError("pfd_dz takes the band code: give band 0..31")
    src = "\n".join(f"Vbd{b} bd{b} 0 {'{vdd}' if (int(band) >> b) & 1 else 0}"
                    for b in range(5))
    return src, "bd4 bd3 bd2 bd1 bd0"


def operating_point(header, netlist, folder, name, band=None, trim=9):
    """The bias and pump nodes at their idle operating point (en high,
    up = dn = 0, vcp = vcn = vdd/2): the .ic line of the transients."""
    bias, insts = _bias_text(netlist, trim)
    lines = [f"* {name}: bias and pump at idle", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vp vcp 0 {vdd/2}", "Vn vcn 0 {vdd/2}", bias,
             "Vup up 0 0", "Vdn dn 0 0", "Vec enc 0 {vdd}",
             "Xcp up dn enc ibias vcp vcn vdd 0 cp",
             # a floor on every node for the idle pump at ff (-40 C)
             ".option rshunt=1e11 gmin=1e-15", ".control", "op"]
    names = []
    # the pump's line and the gm's own bias line (cgm_bias's output): with
    # uic, a line left at 0 V starts the gm's tails, and the pump's line
    # that copies them, off for tens of ns
    probes = ["ibias", "ibgm"]
    for inst, cell in insts:
        probes += [f"{inst}.{n}" for n in _nodes(netlist, cell)]
    for i, n in enumerate(probes):
        lines += [f"let ic_{i} = v({n})", f"echo ic_{i} = $&ic_{i}"]
        names.append(f"ic_{i}")
    lines += ["echo romsa_run_finished", ".endc", ".end", ""]
    vals = ngspice.run("\n".join(lines), folder, name, want=names)
    return (".ic v(vdd)={vdd} v(vcp)={vdd/2} v(vcn)={vdd/2} " +
            " ".join(f"v({n})={vals[f'ic_{i}']:.6g}" for i, n in enumerate(probes)))


def sweep_deck(header, netlist, skews, tag, ic, band=None, trim=9, wave=True, bands=None):
    """One transient, one slot a skew (see the module docstring).  BANDS,
    if given, is a band code a skew: the band sources step between slots
    (the caps' nodes sit at vss there), so one run serves several bands."""
    bias, _ = _bias_text(netlist, trim)
    bsrc, bports = _band_text(band if bands is None else bands[0], netlist)
    if bands is not None and bports:
        if len(bands) != len(skews):
            raise ngspice.SimError("sweep_deck: one band a skew")
        seq = [bands[0]] * len(WARMUP) + list(bands)
        lines = []
        for bit in range(5):
            pts = []
            for i, code in enumerate(seq):
                v = "{vdd}" if (int(code) >> bit) & 1 else "0"
                t = BIAS_PS + i * SLOT_PS
                pts += [f"{max(t - 10, 0)}p {v}" if i else f"0 {v}", f"{t + SLOT_PS - 20}p {v}"]
            lines.append(f"Vbd{bit} bd{bit} 0 pwl({' '.join(pts)})")
        bsrc = "\n".join(lines)
    rpts, dpts, meas = ["0 0"], ["0 0"], []
    for i, sk in enumerate(WARMUP + list(skews)):
        b = BIAS_PS + i * SLOT_PS
        tr = b + T0_PS + max(0, -sk)
        td = b + T0_PS + max(0, sk)
        for pts, t in ((rpts, tr), (dpts, td)):
            pts += [f"{t}p 0", f"{t + VEDGE_PS}p {{vdd}}",
                    f"{b + FALL_PS}p {{vdd}}", f"{b + FALL_PS + VEDGE_PS}p 0"]
        if i >= len(WARMUP):
            j = i - len(WARMUP)
            meas += [f"meas tran qp_{tag}{j} integ i(Vp) from={b}p to={b + SLOT_PS}p",
                     f"meas tran qn_{tag}{j} integ i(Vn) from={b}p to={b + SLOT_PS}p"]
    tend = BIAS_PS + (len(WARMUP) + len(skews)) * SLOT_PS
    t_en = BIAS_PS - 200
    return _fill(header, netlist, {
        "BIAS": bias, "BANDSRC": bsrc, "BANDPORTS": bports,
        "REF": " ".join(rpts), "DIV": " ".join(dpts),
        "EN": f"0 0 {t_en}p 0 {t_en + VEDGE_PS}p {{vdd}}",
        "IC": ic, "TSTOP": f"{tend}p", "STEP": f"{STEP_PS}p",
        "MEAS": "\n".join(meas),
        "WR": f"wrdata {tag}.txt v(up) v(dn) v(fll_active)" if wave else ""})


def coincident(path, vhalf, t_from):
    """Time points (after T_FROM) with up and dn both above VHALF."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimError(f"{path}: waveform file missing")
    n, rows = 0, 0
    for line in path.read_text().split("\n")[1:]:
        if not line.strip():
            continue
        t, up, dn = (float(x) for x in line.split()[:3])
        rows += 1
        if t >= t_from and up > vhalf and dn > vhalf:
            n += 1
    if rows == 0:
        raise ngspice.SimError(f"{path}: no waveform data")
    return n


def sweep(header, netlist, folder, skews, tag, ic, band=None, trim=9, bands=None):
    """Charge (fC into vcp, into vcn) a slot for each skew, and the count of
    time points with up and dn high together (from the first measured slot)."""
    vals = ngspice.run(sweep_deck(header, netlist, skews, tag, ic, band, trim, bands=bands), folder,
                       f"sweep_{tag}",
                       want=[f"qp_{tag}{i}" for i in range(len(skews))] +
                            [f"qn_{tag}{i}" for i in range(len(skews))])
    vdd = ngspice.corner_params(header)["vdd"]
    t0 = (BIAS_PS + len(WARMUP) * SLOT_PS) * 1e-12
    co = coincident(Path(folder) / f"{tag}.txt", vdd / 2, t0)
    curve = {s: (vals[f"qp_{tag}{i}"] * 1e15, vals[f"qn_{tag}{i}"] * 1e15)
             for i, s in enumerate(skews)}
    return curve, co


def edges(curve, q_thr=Q_THR_FC):
    """curve: iterable of (skew_ps, q_fc), q the charge into vcp.  Returns
    (pos, neg): on each side, going outward from the smallest |skew|, the
    skew where the signed charge first exceeds q_thr (positive side: q >
    q_thr; negative side: -q > q_thr), by linear interpolation between the
    two points that bracket it.  Raises SimError if a side has fewer than
    two points, is not bracketed, or holds a value that is not a number."""
    pts = []
    for s, q in curve:
        try:
            s, q = float(s), float(q)
        except (TypeError, ValueError):
            raise ngspice.SimError(f"dead-zone curve holds a value that is not a number: {q!r}")
        if s != s or q != q or abs(q) == float("inf"):
            raise ngspice.SimError("dead-zone curve holds a value that is not a number")
        pts.append((s, q))
    out = []
    for sgn in (1, -1):
        side = sorted(((s, q) for s, q in pts if sgn * s >= 0), key=lambda p: abs(p[0]))
        if len(side) < 2:
            raise ngspice.SimError("dead-zone curve: fewer than two points on one side")
        edge = None
        for (s0, q0), (s1, q1) in zip(side, side[1:]):
            a, b = sgn * q0, sgn * q1
            if a <= q_thr < b:
                edge = s0 + (q_thr - a) / (b - a) * (s1 - s0)
                break
        if edge is None:
            raise ngspice.SimError("the charge never leaves zero on one side of the sweep")
        out.append(edge)
    return tuple(out)


def bracket(curve, q_thr=Q_THR_FC):
    """For each side, the pair of neighbouring skews between which the
    charge leaves zero (the fine sweep goes between them)."""
    out = []
    for sgn in (1, -1):
        side = sorted(((s, q) for s, (q, _) in curve.items() if sgn * s >= 0),
                      key=lambda p: abs(p[0]))
        pair = None
        for (s0, q0), (s1, q1) in zip(side, side[1:]):
            if sgn * q0 <= q_thr < sgn * q1:
                pair = (s0, s1)
                break
        if pair is None:
            raise ngspice.SimError("could not bracket the dead zone's edge in the coarse sweep")
        out.append(pair)
    return out


def expected_range(band, rc=1.0):
    """|skew| range of the first sweep: RANGE_PS without a band; with one,
    0.8 to 1.25 times a quarter of the ring's period at that band (about
    10.4 ps x (11.7 + band) at tt, scaled by R*C: ring tune of
    2026-12-21, doc/notes/pfd-dead-zone-from-band.md)."""
    if band is None:
        return RANGE_PS
    d = 0.25 * 10.4 * (11.7 + band) * rc
    lo = max(COARSE_PS, int(0.8 * d) // COARSE_PS * COARSE_PS)
    return lo, int(1.25 * d) + COARSE_PS


def measure(header, netlist, folder, band=None):
    """Dead zone at the corner (see the module docstring)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tag = "b%02d" % band if band is not None else "nb"
    ic = operating_point(header, netlist, folder, f"dz_op_{tag}", band)
    p = ngspice.corner_params(header)
    lo, hi = expected_range(band, p.get("res_scale", 1.0) * p.get("cap_scale", 1.0))
    grid = list(range(lo, hi + 1, COARSE_PS))
    coarse = grid + [-s for s in grid]
    curve, _ = sweep(header, netlist, folder, coarse, f"dzc{tag}", ic, band)
    fine = []
    for s0, s1 in bracket(curve):
        sgn = 1 if s1 > 0 else -1
        fine += [s0 + sgn * k for k in range(FINE_PS, COARSE_PS, FINE_PS)]
    more, _ = sweep(header, netlist, folder, fine, f"dzf{tag}", ic, band)
    curve.update(more)
    pos, neg = edges([(s, q[0]) for s, q in curve.items()])
    return {"dz_pos_ps": pos, "dz_neg_ps": neg}
