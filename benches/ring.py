"""Ring bench: the transistor ring over every band, at the corner signoff gives.

Runs ring + swing_bias with each phase loaded by one cml2cmos (benches/lib/
ringtune.py), in two decks:
  1. every band (0..31) at the control's ends, Vc = -0.3 and +0.3 V;
  2. the three bands around 4 GHz at Vc = -0.05, 0, +0.05 V.
Prints (figures, `name = value`):
  f_low_ghz            band 31 at Vc = -0.3 V (range_low: at most 3.5)
  f_high_ghz           band 0 at Vc = +0.3 V (range_high: at least 4.5)
  overlap_pct          least over adjacent bands of f_hi(slower) - f_lo(faster),
                       as % of the step between their mid frequencies
                       (mid = mean of the two ends)
  swing_p_mv, swing_n_mv   peak-to-peak of ph0p, ph0n, band nearest 4 GHz, Vc = 0
  kvco_ghz_per_v       slope over Vc = +-0.05 V, same band
  band_4ghz            band whose Vc = 0 frequency is nearest 4 GHz
  band_step_mhz_4ghz   mean frequency step to its neighbours at Vc = 0
  ring_power_mw        ring + swing_bias supply power there
and writes tuning.csv (band, vc, f_ghz) in $SIGNOFF_DIR.  Any failed run or
missing measure exits non-zero.
"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import ngspice, ringtune  # noqa: E402

VC_END = 0.3
VC_MID = 0.05


def main():
    header, netlist, folder = ngspice.env()
    p = ngspice.corner_params(header)
    print(f"# note: corner header {header}, vdd {p.get('vdd')}, res_scale {p.get('res_scale')}, "
          f"cap_scale {p.get('cap_scale')}, wire_scale {p.get('wire_scale')}")

    ends = ringtune.tune(header, netlist, folder, bands=range(32), vcs=(-VC_END, VC_END),
                         name="ring_ends")
    f = {(r["band"], r["vc"]): r["f_ghz"] for r in ends}
    lo = {b: f[(b, -VC_END)] for b in range(32)}
    hi = {b: f[(b, VC_END)] for b in range(32)}
    mid = {b: 0.5 * (lo[b] + hi[b]) for b in range(32)}

    worst = None
    for b in range(31):
        step = mid[b] - mid[b + 1]
        if not step > 0:
            raise ngspice.SimError(f"bands {b} and {b + 1} are not in order: "
                                   f"mid {mid[b]:.4f} and {mid[b + 1]:.4f} GHz")
        pct = 100.0 * (hi[b + 1] - lo[b]) / step
        if worst is None or pct < worst[0]:
            worst = (pct, b)

    guess = min(range(32), key=lambda b: abs(mid[b] - 4.0))
    near = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 31]
    centre = ringtune.tune(header, netlist, folder, bands=near, vcs=(-VC_MID, 0.0, VC_MID),
                           name="ring_4ghz")
    rows = {(r["band"], r["vc"]): r for r in centre}
    b4 = min(near, key=lambda b: abs(rows[(b, 0.0)]["f_ghz"] - 4.0))
    r4 = rows[(b4, 0.0)]
    kvco = (rows[(b4, VC_MID)]["f_ghz"] - rows[(b4, -VC_MID)]["f_ghz"]) / (2 * VC_MID)
    steps = [abs(rows[(b4, 0.0)]["f_ghz"] - rows[(n, 0.0)]["f_ghz"]) * 1e3
             for n in near if n != b4 and abs(n - b4) == 1]
    if not steps:
        raise ngspice.SimError("no neighbour band around 4 GHz")

    out = Path(folder) / "tuning.csv"
    with out.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vc", "f_ghz"])
        for r in sorted(ends + centre, key=lambda r: (r["band"], r["vc"])):
            w.writerow([r["band"], f"{r['vc']:.3f}", f"{r['f_ghz']:.5f}"])

    print(f"f_low_ghz = {lo[31]:.4f}")
    print(f"f_high_ghz = {hi[0]:.4f}")
    print(f"overlap_pct = {worst[0]:.2f}")
    print(f"swing_p_mv = {r4['swing_p_mv']:.2f}")
    print(f"swing_n_mv = {r4['swing_n_mv']:.2f}")
    print(f"kvco_ghz_per_v = {kvco:.4f}")
    print(f"band_4ghz = {b4}")
    print(f"band_step_mhz_4ghz = {sum(steps) / len(steps):.2f}")
    print(f"ring_power_mw = {r4['p_ring_mw']:.4f}")
    print(f"# note: least overlap between bands {worst[1]} and {worst[1] + 1}; "
          f"band {b4} at Vc = 0 runs at {r4['f_ghz']:.4f} GHz; "
          f"band 0 spans {lo[0]:.3f}..{hi[0]:.3f} GHz, band 31 {lo[31]:.3f}..{hi[31]:.3f} GHz; "
          f"tuning table in {out}")
    return 0


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
