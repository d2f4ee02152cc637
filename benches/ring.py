"""Ring bench: the transistor ring over every band, across the control window
the transconductor holds, at the corner signoff gives.

The window: the gm (trim code 8, biased by cgm_bias) must hold the control
with an input error within the systematic share of the static phase budget,
10 mV at the gm's input (5 ps at the ss slew is about 28 mV; gm 12, sampler
6, systematic 10).  A DC sweep of the gm alone (outputs held by a floating
source at Vc, common mode left to its own CMFB) finds the input needed for
zero output current at each Vc; the window ends where that input reaches
10 mV.  With analog/gm.sp as of 2026-12-21 07:07 UTC it is (gm window
sweeps of that day):

  corner   window      common mode at the ends   at Vc = 0
  tt       +-0.274 V   0.251 V                   0.345 V
  ss       +-0.215 V   0.274 V                   0.326 V
  ff       +-0.289 V   0.244 V                   0.358 V

The common mode sags by 50 to 115 mV towards the window's ends, and the
ring's swing falls with it (at ss 207 mV p-p at Vc = 0, 173 mV at the high
end); the swing row is judged over the trim points' span only.

The ring (benches/lib/ringtune.py, deck benches/ringtune.sp) runs loaded
as in the loop: ph0 drives the output buffer and the sampler (pulser on a
250 MHz reference through a source impedance, gm on the hold nodes), ph1 to
ph3 one buffer each; the control sits at the common mode the CMFB gives at
that Vc.  Runs:
  1. every band (0..31) at the window's two ends;
  2. the three bands around 4 GHz at Vc = 0, for the band nearest 4 GHz;
  3. that band in one run: the window's low end, the trim points -dV, 0
     and +dV (dV from the loop filter's ladder at the corner) and the high
     end, each held six periods before its swing is read; its two
     neighbours likewise at -dV, 0 and +dV; that band again at Vc = 0 with
     the common mode CM_STEP either side of the gm's;
  4. band changes (benches/ringdrift.sp, a buffer on every phase, Vc = 0):
     of the two pairs of adjacent bands around 4 GHz, the one whose changes
     switch off more band capacitance (an off plate is the only slow node,
     an on switch settles at once), its one change that switches off more
     units; the frequency 16 ns after it (the logic counts from four
     reference cycles after a change), against the settled ring's at the
     new band: a run from the operating point at that band, where every
     band plate sits at its DC value, its mean frequency 6 to 10 ns in
     (ringtune.drift; it stands for the frequency 200 ns after the change,
     which a 203 ns run read before, within 0.0005 %: the note "The ring
     and pfd_cp benches' CPU", section 1).
At a doubled wire load (wire_scale 2) the rows read f_low_ghz, f_high_ghz
and overlap_pct only (range_low_wire2, range_high_wire2,
band_overlap_wire2), which come from the window and run 1: runs 2, 3 and
4 are not made there (runs 2 and 3 were 142 of the 387 s of the bench at
that load at tt, ring-tt, 2026-12-22 03:08 UTC; the drift run was already
left out), and their figures (band_4ghz, the swings, trim_dv_v, swing_*,
drift_pct, cm_gain_ghz_per_v, f_4ghz_mid_ghz, kvco_ghz_per_v,
band_step_mhz_4ghz, ring_power_mw) are not printed there.
Prints (figures, `name = value`):
  window_low_v, window_high_v      the window's ends (Vc, V)
  window_cm_low_v, window_cm_high_v  the CMFB's common mode there
  f_low_ghz            slowest band (31) at the window's low end (range_low)
  f_high_ghz           fastest band (0) at the window's high end (range_high)
  overlap_pct          least over adjacent bands of f_hi(slower) - f_lo(faster),
                       as % of the step between their mids (mean of the ends)
  band_4ghz            band nearest 4 GHz at Vc = 0
  swing_p_mv_low, swing_p_mv_mid, swing_p_mv_high (and _n_): peak-to-peak of
                       ph0p, ph0n in that band at the low end, Vc = 0, high end
  swing_err_pct        the largest swing/SET - 1 (signed, %) over both sides
                       of the band nearest 4 GHz and its neighbours at -dV,
                       0 and +dV; SET = SWING_SET a side, peak to peak
  swing_min_mv, swing_max_mv  the least and largest of those swings
  trim_dv_v            dV
  drift_pct            |f(16 ns) / f(settled) - 1| of run 4's change (%)
  cm_gain_ghz_per_v    the band nearest 4 GHz at Vc = 0: its frequency's
                       slope against the control's common mode, from runs
                       at the gm's common mode +-CM_STEP
  f_4ghz_mid_ghz       that band's frequency at Vc = 0 (run 2)
  kvco_ghz_per_v       its chord over the window (run 1)
  band_step_mhz_4ghz   mean step to its neighbours at Vc = 0
  ring_power_mw        ring + swing_bias supply power at Vc = 0
and writes tuning.csv (band, vc, f_ghz, swing_p_mv, swing_n_mv, vcm) in
$SIGNOFF_DIR.  Any failed run or missing measure exits non-zero with no figure.
"""
import csv
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
from lib import ngspice, ringtune  # noqa: E402

SKIP_SWING = 6        # whole periods before the swing is read (against 10 at tt: the
                      # held swings within 0.05 mV, the window's ends within 0.2 mV)
SWING_SET = 0.205     # the oscillation swing a side, peak to peak (V)
CM_STEP = 0.010       # the control's common mode about the gm's, for cm_gain (V)


def finfets(netlist):
    """FinFET instances in the tuning deck: four delay cells, swing_bias,
    four buffers, pulser, sampler and gm."""
    count, cur = {}, None
    for line in Path(netlist).read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            cur = low.split()[1]
            count[cur] = 0
        elif low.startswith(".ends"):
            cur = None
        elif cur and low.startswith("n"):
            count[cur] += 1
    use = {"delay_cell": 4, "swing_bias": 1, "cml2cmos": 4, "pulser": 1, "sampler": 1, "gm": 1}
    return sum(n * count.get(c, 0) for c, n in use.items())


def off_capacitance(a, b):
    """Band units switched off going from code A to code B."""
    return sum(1 << k for k in range(5) if (a >> k) & 1 and not (b >> k) & 1)


def drift_pair(band):
    """Of the pairs (band - 1, band) and (band, band + 1) within 0..31, the
    one whose two changes switch off more band units (the earlier on a tie)."""
    pairs = [(a, a + 1) for a in (band - 1, band) if 0 <= a and a + 1 <= 31]
    if not pairs:
        raise ValueError(f"band {band} has no neighbour")
    return max(pairs, key=lambda p: off_capacitance(*p) + off_capacitance(p[1], p[0]))


def swing_error(rows, target):
    """The largest swing / TARGET - 1 in % (signed) over both sides of ROWS
    (dicts with swing_p_mv and swing_n_mv), with the least and largest swing."""
    if not rows or not target > 0:
        raise ValueError("swing_error: no rows or no target")
    sw = [r[k] for r in rows for k in ("swing_p_mv", "swing_n_mv")]
    if not all(s > 0 for s in sw):
        raise ValueError("swing_error: a swing is not positive")
    err = max((100.0 * (s * 1e-3 / target - 1.0) for s in sw), key=abs)
    return err, min(sw), max(sw)


def interpolated_period(f_ends, f_mid, vc, lo, hi):
    """A period hint at VC from a band's frequencies at LO, 0 and HI (GHz)."""
    f_end, end = (f_ends[0], lo) if vc < 0 else (f_ends[1], hi)
    return 1e-9 / (f_mid + (f_end - f_mid) * vc / end)


def full_run(params):
    """Runs 2 to 4 are made at the corner's own wire loads only (wire_scale
    1, or none given): at a doubled load no row reads them."""
    return params.get("wire_scale", 1.0) == 1.0


def write_table(folder, rows):
    """tuning.csv in FOLDER from tune ROWS, by band and control."""
    out = Path(folder) / "tuning.csv"
    with out.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vc", "f_ghz", "swing_p_mv", "swing_n_mv", "vcm"])
        for r in sorted(rows, key=lambda r: (r["band"], r["vc"])):
            w.writerow([r["band"], f"{r['vc']:.4f}", f"{r['f_ghz']:.5f}",
                        f"{r['swing_p_mv']:.2f}", f"{r['swing_n_mv']:.2f}", f"{r['vcm']:.4f}"])
    return out


def print_range(win, fig):
    """The window's and run 1's figures."""
    print(f"window_low_v = {win.low_v:.4f}")
    print(f"window_high_v = {win.high_v:.4f}")
    print(f"window_cm_low_v = {win.cm_low_v:.4f}")
    print(f"window_cm_high_v = {win.cm_high_v:.4f}")
    print(f"f_low_ghz = {fig['f_low_ghz']:.4f}")
    print(f"f_high_ghz = {fig['f_high_ghz']:.4f}")
    print(f"overlap_pct = {fig['overlap_pct']:.2f}")


def main():
    start = time.time()
    header, netlist, folder = ngspice.env()
    p = ngspice.corner_params(header)
    print(f"# note: corner header {header}, vdd {p.get('vdd')}, res_scale {p.get('res_scale')}, "
          f"cap_scale {p.get('cap_scale')}, wire_scale {p.get('wire_scale')}")
    fins = finfets(netlist)
    step = ngspice.corner_step()
    if full_run(p):
        print(f"# note: budget 69 runs of about 2.3 ring periods, one of about 45 and two of "
              f"about 27 (about 70 ns at tt, 95 ns at ss), {fins} FinFETs, at "
              f"{step * 1e12:g} ps: 40k to 55k steps; then the drift runs, 19 ns and 10 ns of "
              f"the ring and its buffers, about {29e-9 / step / 1e3:.0f}k steps")
    else:
        print(f"# note: budget 64 runs of about 2.3 ring periods (the band ends only), {fins} "
              f"FinFETs, at {step * 1e12:g} ps: about 20k steps (ring-tt-after, 2026-12-22 "
              f"04:02 UTC: 4 minutes on one thread beside other runs)")

    win = ringtune.window(header, netlist, folder, name="gm_window")
    lo, hi = win.low_v, win.high_v
    print(f"# note: the gm holds Vc from {lo:+.4f} to {hi:+.4f} V within "
          f"{ringtune.HOLD_ERROR_V * 1e3:.0f} mV of input; output common mode "
          f"{win.cm_low_v:.4f} V at the low end, {win.cm(0.0):.4f} V at 0, "
          f"{win.cm_high_v:.4f} V at the high end")
    inside = [f"{vc:+.2f} V: {e * 1e3:+.2f} mV, cm {c:.4f} V" for vc, e, c in win.rows
              if e is not None and abs(vc) in (0.1, 0.2, 0.3)]
    print("# note: gm input for zero current at " + "; ".join(inside))

    ends = ringtune.tune(header, netlist, folder, bands=range(32), vcs=(lo, hi),
                         name="ring_ends", vcm=win)
    try:
        fig = ringtune.range_figures(ends, lo, hi)
    except ValueError as err:
        raise ngspice.SimError(str(err))

    f = {(r["band"], r["vc"]): r["f_ghz"] for r in ends}
    if not full_run(p):
        # wire loads doubled: the rows read the range figures only
        write_table(folder, ends)
        print_range(win, fig)
        a, b = fig["least_pair"]
        print(f"# note: wire_scale {p.get('wire_scale')}: the window and the band ends only "
              f"(no row reads runs 2 to 4 here); least overlap between bands {a} and {b}; band "
              f"0 spans {f[(0, lo)]:.3f}..{f[(0, hi)]:.3f} GHz, band 31 "
              f"{f[(31, lo)]:.3f}..{f[(31, hi)]:.3f} GHz; wall time {time.time() - start:.0f} s")
        return 0
    mid = {b: 0.5 * (f[(b, lo)] + f[(b, hi)]) for b in range(32)}
    guess = min(range(32), key=lambda b: abs(mid[b] - 4.0))
    near = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 31]
    centre = ringtune.tune(header, netlist, folder, bands=near, vcs=(0.0,), name="ring_4ghz",
                           vcm=win, period_hint={0.0: 1e-9 / mid[near[0]]})
    at0 = {r["band"]: r for r in centre}
    b4 = min(near, key=lambda b: abs(at0[b]["f_ghz"] - 4.0))
    steps = [abs(at0[b4]["f_ghz"] - at0[n]["f_ghz"]) * 1e3 for n in near if abs(n - b4) == 1]
    if not steps:
        raise ngspice.SimError("no neighbour band around 4 GHz")

    dv_pos, dv_neg = fit.measure_lf_dv(header, netlist, folder, p["vdd"])
    dv = round(0.5 * (dv_pos - dv_neg), 4)
    if not 0 < dv < min(-lo, hi):
        raise ngspice.SimError(f"trim points +-{dv:.4f} V lie outside the window")
    swing, held = [], []
    around = [b for b in (b4 - 1, b4, b4 + 1) if 0 <= b <= 31]
    for b in around:
        # a band outside run 2 takes the mean of its two ends as its hint
        f_ends = (f[(b, lo)], f[(b, hi)])
        f_mid = at0[b]["f_ghz"] if b in at0 else mid[b]
        vcs = (lo, -dv, 0.0, dv, hi) if b == b4 else (-dv, 0.0, dv)
        hint = {vc: interpolated_period(f_ends, f_mid, vc, lo, hi) if vc else 1e-9 / f_mid
                for vc in vcs}
        rows = ringtune.swing(header, netlist, folder, b, vcs, hint, name=f"ring_swing_b{b}",
                              vcm=win, skip=SKIP_SWING)
        swing += rows
        held += [r for r in rows if abs(r["vc"]) <= dv + 1e-9]
    at = {r["vc"]: r for r in swing if r["band"] == b4}
    err, sw_min, sw_max = swing_error(held, SWING_SET)
    kvco = (f[(b4, hi)] - f[(b4, lo)]) / (hi - lo)

    # the control's common mode +-CM_STEP about the gm's at Vc = 0
    cm0 = win.cm(0.0)
    f_cm = [ringtune.tune(header, netlist, folder, bands=[b4], vcs=(0.0,), vcm=cm0 + s,
                          name=f"ring_cm{k}", period_hint={0.0: 1e-9 / at0[b4]["f_ghz"]})[0]
            for k, s in enumerate((-CM_STEP, CM_STEP))]
    cm_gain = (f_cm[1]["f_ghz"] - f_cm[0]["f_ghz"]) / (2 * CM_STEP)

    # the drift runs: the one change of the pair that switches off more band
    # units, and the ring settled at its new band
    low, high = drift_pair(b4)
    if off_capacitance(high, low) > off_capacitance(low, high):
        low, high = high, low
    drift = ringtune.drift(header, netlist, folder, low, high, win.cm(0.0))

    out = write_table(folder, ends + centre + swing)
    print_range(win, fig)
    print(f"band_4ghz = {b4}")
    for tag, vc in (("low", lo), ("mid", 0.0), ("high", hi)):
        print(f"swing_p_mv_{tag} = {at[vc]['swing_p_mv']:.2f}")
        print(f"swing_n_mv_{tag} = {at[vc]['swing_n_mv']:.2f}")
    print(f"trim_dv_v = {dv:.4f}")
    print(f"swing_err_pct = {err:.2f}")
    print(f"swing_min_mv = {sw_min:.2f}")
    print(f"swing_max_mv = {sw_max:.2f}")
    print(f"drift_pct = {abs(drift['drift_pct']):.4f}")
    print(f"cm_gain_ghz_per_v = {cm_gain:.4f}")
    print(f"f_4ghz_mid_ghz = {at0[b4]['f_ghz']:.4f}")
    print(f"kvco_ghz_per_v = {kvco:.4f}")
    print(f"band_step_mhz_4ghz = {sum(steps) / len(steps):.2f}")
    print(f"ring_power_mw = {at0[b4]['p_ring_mw']:.4f}")
    a, b = fig["least_pair"]
    print(f"# note: least overlap between bands {a} and {b}; band 0 spans "
          f"{f[(0, lo)]:.3f}..{f[(0, hi)]:.3f} GHz, band 31 {f[(31, lo)]:.3f}..{f[(31, hi)]:.3f} GHz")
    print(f"# note: band {b4} swing against control (ph0p/ph0n, mV p-p): "
          + ", ".join(f"{vc:+.3f} V {at[vc]['swing_p_mv']:.1f}/{at[vc]['swing_n_mv']:.1f} "
                      f"at {at[vc]['f_ghz']:.4f} GHz" for vc in (lo, 0.0, hi)))
    for b in around:
        print(f"# note: band {b} swing at -dV / 0 / +dV (ph0p/ph0n, mV p-p, SET {SWING_SET * 1e3:.0f}): "
              + ", ".join(f"{r['swing_p_mv']:.1f}/{r['swing_n_mv']:.1f}" for r in swing
                          if r["band"] == b and abs(r["vc"]) <= dv + 1e-9))
    print(f"# note: band {drift['from']} -> {drift['to']}: {drift['f_after_ghz']:.5f} GHz 16 ns "
          f"after, {drift['f_settled_ghz']:.5f} GHz settled ({drift['drift_pct']:+.4f} %)")
    print(f"# note: tuning table in {out}; wall time {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
