"""Tuning table of the transistor ring: frequency over bands and control.

tune(header, netlist, folder, bands=None, vcs=(-0.3, 0.0, 0.3), name="ringtune",
     timeout=None) -> list of dict

    header   corner header (models, .temp, .param vdd res_scale cap_scale wire_scale)
    netlist  the listed leaf cells (delay_cell, swing_bias, cml2cmos, ...);
             the parent analog/ring.sp is included from the repository
    folder   run folder (deck and log are written there)
    bands    band codes to visit (default: all, 0..31)
    vcs      differential control values Vc = vcp - vcn in volts, common
             mode vdd/2
    Returns one row a (band, vc) point, in the order visited:
      band, vc, f_ghz          frequency over the last cycles of the window
      swing_p_mv, swing_n_mv   peak-to-peak of ph0p and of ph0n over those cycles
      i_ring_ma, p_ring_mw     supply of ring + swing_bias (the loads have
                               their own supply), averaged over whole cycles
    Raises SimError if the run does not finish or a point has no measure
    (for example a ring that does not oscillate).

The deck is one ngspice run: ring + swing_bias (en high), each of the eight
phases loaded by one cml2cmos (ph k p/n into one instance), the control from
two sources at vdd/2 +- Vc/2, the band bits from CMOS-level sources.  The
control block visits the points in a snake order (band by band, control up
then down) so that neighbouring points are close in frequency; each point is
its own transient (trap, 1 ps step) from an operating point with a kicked
initial state, lasting a number of periods of the previous point's measured
period: SETTLE periods for start-up, then MEAS periods measured between
rising crossings of ph0p - ph0n.
"""
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parents[2]
RING = ROOT / "analog" / "ring.sp"

SETTLE = 2.0          # periods allowed for start-up from the kicked state
MEAS = 2              # periods measured (2 and 3 after 2 and 6 agree within 0.2 %)
MARGIN = 1.2          # window slack for a point slower than its neighbour
FIRST_PERIOD = 0.2e-9 # period assumed for band 0 at the first point (slow-corner guess)
BAND_C0 = 12.0        # fixed node capacitance in band units (for the window guess)


def _first(points):
    band = points[0][0] if points else 0
    return FIRST_PERIOD * (BAND_C0 + band) / BAND_C0


def _deck(header, netlist, points, vdd):
    lo = vdd - 0.25
    hi = vdd
    # kicked state: ph0 +, ph1 +, ph2 -, ph3 - (a snapshot of the ring mode)
    ic = {"ph0p": hi, "ph0n": lo, "ph1p": hi, "ph1n": lo,
          "ph2p": lo, "ph2n": hi, "ph3p": lo, "ph3n": hi}
    lines = [
        "* ringtune: ring + swing_bias, every phase loaded by one cml2cmos",
        f".include {header}",
        f".include {netlist}",
        f".include {RING}",
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vvc vc 0 0",
        "Evcp vcp 0 vol='vdd/2 + v(vc)/2'",
        "Evcn vcn 0 vol='vdd/2 - v(vc)/2'",
    ]
    for b in range(5):
        lines.append(f"Vb{b} b{b} 0 0")
    lines += [
        "Xsb en itail vdd 0 swing_bias",
        "Xr vcp vcn b4 b3 b2 b1 b0 itail ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd 0 ring",
    ]
    for k in range(4):
        lines.append(f"Xl{k} ph{k}p ph{k}n o{k} vddl 0 cml2cmos")
    lines.append(".ic " + " ".join(f"v({n})={v:.4f}" for n, v in ic.items()))
    lines += [".options method=trap", ".control", f"set tper = {_first(points):.4e}"]
    win = SETTLE + MEAS + 1.5
    prev = points[0][0] if points else 0
    for i, (band, vc) in enumerate(points):
        p = f"p{i}"
        # period guess: the last measured one, scaled by the band's share of
        # node capacitance (about BAND_C0 units fixed, one unit a code step)
        scale = (BAND_C0 + band) / (BAND_C0 + prev)
        prev = band
        for b in range(5):
            lines.append(f"alter vb{b} dc = {vdd if (band >> b) & 1 else 0.0}")
        lines += [
            f"alter vvc dc = {vc}",
            f"let {p}_stop = {win * MARGIN * scale:.5g}*$tper",
            f"let {p}_from = {p}_stop - {(MEAS + 1.2) * MARGIN * scale:.5g}*$tper",
            f"set tstop = \"$&{p}_stop\"",
            f"set tfrom = \"$&{p}_from\"",
            "tran 1p $tstop",
            f"meas tran {p}_ta when v(ph0p)=v(ph0n) rise=1 from=$tfrom",
            f"meas tran {p}_tb when v(ph0p)=v(ph0n) rise={MEAS + 1} from=$tfrom",
            f"set ta = \"$&{p}_ta\"",
            f"set tb = \"$&{p}_tb\"",
            f"meas tran {p}_pmax max v(ph0p) from=$ta to=$tb",
            f"meas tran {p}_pmin min v(ph0p) from=$ta to=$tb",
            f"meas tran {p}_nmax max v(ph0n) from=$ta to=$tb",
            f"meas tran {p}_nmin min v(ph0n) from=$ta to=$tb",
            f"meas tran {p}_idd avg i(vdd) from=$ta to=$tb",
            f"let {p}_per = ({p}_tb - {p}_ta)/{MEAS}",
            f"set tper = \"$&{p}_per\"",
            f"print {p}_ta {p}_tb {p}_pmax {p}_pmin {p}_nmax {p}_nmin {p}_idd",
        ]
    lines += ["echo romsa_run_finished", ".endc", ".end", ""]
    return "\n".join(lines)


def snake(bands, vcs):
    """Visit order: band by band, the control up on one band and down on the next."""
    pts = []
    for j, band in enumerate(bands):
        order = list(vcs) if j % 2 == 0 else list(reversed(vcs))
        pts += [(band, vc) for vc in order]
    return pts


def tune(header, netlist, folder, bands=None, vcs=(-0.3, 0.0, 0.3), name="ringtune",
         timeout=None):
    """Run the ring over BANDS x VCS in one deck; see the module docstring."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    bands = list(range(32)) if bands is None else [int(b) for b in bands]
    if any(b < 0 or b > 31 for b in bands):
        raise ValueError("band codes are 0..31")
    vdd = ngspice.corner_params(header)["vdd"]
    points = snake(bands, [float(v) for v in vcs])
    want = []
    for i in range(len(points)):
        want += [f"p{i}_{q}" for q in ("ta", "tb", "pmax", "pmin", "nmax", "nmin", "idd")]
    res = ngspice.run(_deck(header, netlist, points, vdd), folder, name, want=want,
                      timeout=timeout)
    rows = []
    for i, (band, vc) in enumerate(points):
        g = lambda q: res[f"p{i}_{q}"]
        dt = g("tb") - g("ta")
        if not dt > 0:
            raise ngspice.SimError(f"{name}: point {i} (band {band}, vc {vc}) has no period")
        idd = -g("idd")
        rows.append({
            "band": band, "vc": vc,
            "f_ghz": MEAS / dt / 1e9,
            "swing_p_mv": (g("pmax") - g("pmin")) * 1e3,
            "swing_n_mv": (g("nmax") - g("nmin")) * 1e3,
            "i_ring_ma": idd * 1e3,
            "p_ring_mw": idd * vdd * 1e3,
        })
    return rows
