#!/usr/bin/env python3
"""Divider bench: cml2cmos (ideal CML source) -> divider, and the clk_out buffer.

Each case is one transient: an ideal differential CML sine (high = vdd,
low = vdd - 0.25 V) drives two cml2cmos copies, one loaded by 30 fF (the
clk_out buffer), one feeding the divider; the divider's n[4:0] is held, rst is
high for the first cycles and falls half a cycle away from the clock's falling
edge. Cases: N = 14..18 at 4 GHz and at the corner's fastest ring band
(tt 7.5, ss 5.5, ff 10.5 GHz), the corner told by the header's vdd.

A divided period is right when exactly N divider-clock rising edges lie
between two div_clk rising edges; the first div_clk rise after release must
come on the N-th clk rising edge after the first clk falling edge that follows
the release. Every wrong period and a wrong (or missing) first edge count in
div_errors. Figures (4 GHz, N = 16 case): div_delay_ps (divider clk crossing
to div_clk rising), div_power_mw (divider supply), buf_power_mw,
buf_duty_pct and buf_delay_ps (CML crossing to out, mean of both edges) of the
30 fF copy, buf_cin_ff (small-signal input capacitance at 4 GHz at the
self-bias point, the larger of the two inputs). No mismatch: fixed, seedless.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.ngspice import SimError, corner_params, env, run  # noqa: E402

# the parent only wires leaves; signoff's netlist holds the leaves
PARENT = Path(__file__).resolve().parent.parent / "analog" / "divider.sp"
FAST_GHZ = {"tt": 7.5, "ss": 5.5, "ff": 10.5}
N_LIST = (14, 15, 16, 17, 18)
PERIODS = 3          # divided periods checked after the first edge
C_DIV_LOAD = "3f"    # PFD input and band counter on div_clk (estimate)


def corner_of(params):
    vdd = params["vdd"]
    if vdd < 0.69:
        return "ss"
    if vdd > 0.71:
        return "ff"
    return "tt"


def deck(header, netlist, f, n, data, with_ac):
    T = 1.0 / f
    bits = [(n >> i) & 1 for i in (4, 3, 2, 1, 0)]
    # rst falls at a clk rising edge (CML crossing + ~45 ps of buffer), i.e.
    # half a cycle from the falling edge on which the divider retimes it
    t_rel = 4 * T + 45e-12
    t_stop = t_rel + (n * (PERIODS + 1) + 3) * T
    ac = ""
    if with_ac:
        ac = f"""ac lin 1 {f:g} {f:g}
let cinp = -imag(i(vp))/(2*pi*{f:g})
echo "cinp = $&cinp"
alter @vp[acmag] = 0
alter @vn[acmag] = 1
ac lin 1 {f:g} {f:g}
let cinn = -imag(i(vn))/(2*pi*{f:g})
echo "cinn = $&cinn"
"""
    return f"""* divider bench: N={n} f={f/1e9:g} GHz
.include {header}
.include {netlist}
.include {PARENT}
.option rshunt=1e9
Vb vddb 0 {{vdd}}
Vc vddc 0 {{vdd}}
Vd vddd 0 {{vdd}}
Vp inp 0 sin({{vdd-0.125}} 0.125 {f:g}) ac 1
Vn inn 0 sin({{vdd-0.125}} -0.125 {f:g}) ac 0
Vrst rst 0 pwl(0 {{vdd}} {t_rel:.6e} {{vdd}} {t_rel+10e-12:.6e} 0)
V4 n4 0 {{{bits[0]}*vdd}}
V3 n3 0 {{{bits[1]}*vdd}}
V2 n2 0 {{{bits[2]}*vdd}}
V1 n1 0 {{{bits[3]}*vdd}}
V0 n0 0 {{{bits[4]}*vdd}}
* clk_out copy, 30 fF
Xbuf inp inn clkout vddb 0 cml2cmos
Cout clkout 0 30f
* divider copy
Xdrv inp inn clk vddc 0 cml2cmos
Xdiv clk n4 n3 n2 n1 n0 rst divclk vddd 0 divider
Cdl divclk 0 {C_DIV_LOAD}
.control
{ac}tran 1p {t_stop:.6e} 0
meas tran ib avg i(vb) from={t_rel:.6e} to={t_stop:.6e}
meas tran id avg i(vd) from={t_rel:.6e} to={t_stop:.6e}
meas tran ic avg i(vc) from={t_rel:.6e} to={t_stop:.6e}
wrdata {data} v(inp) v(inn) v(clk) v(divclk) v(clkout)
echo "tstop = {t_stop:.6e}"
echo "trel = {t_rel:.6e}"
echo romsa_run_finished
.endc
.end
"""


def crossings(t, v, level, rising):
    a, b = v[:-1], v[1:]
    idx = np.where((a < level) & (b >= level))[0] if rising else np.where((a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])


def check(t, clk, div, vdd, t_rel, n):
    """Count wrong divided periods; return (errors, list of div rises)."""
    h = vdd / 2
    cr = crossings(t, clk, h, True)
    cf = crossings(t, clk, h, False)
    dr = crossings(t, div, h, True)
    dr = dr[dr > t_rel]
    errors = 0
    fall0 = cf[cf > t_rel]
    if len(fall0) == 0:
        return PERIODS + 1, dr
    after = cr[cr > fall0[0]]
    if len(dr) == 0 or len(after) < n + 1:
        return PERIODS + 1, dr
    # first edge: launched by the N-th clk rise after the first fall
    if not (after[n - 1] < dr[0] < after[n]):
        errors += 1
    for k in range(PERIODS):
        if k + 1 >= len(dr):
            errors += 1
            continue
        inside = np.sum((cr > dr[k]) & (cr <= dr[k + 1]))
        if inside != n:
            errors += 1
    return errors, dr


def main():
    header, netlist, folder = env()
    params = corner_params(header)
    vdd = params["vdd"]
    corner = corner_of(params)
    print(f"# note: corner {corner} (vdd {vdd} V), fastest band {FAST_GHZ[corner]} GHz")
    errors = 0
    figures = {}
    for f in (4e9, FAST_GHZ[corner] * 1e9):
        for n in N_LIST:
            name = f"div_{f/1e9:g}g_n{n}".replace(".", "p")
            data = folder / f"{name}.txt"
            main_case = (f == 4e9 and n == 16)
            want = ["ib", "id", "ic", "tstop", "trel"] + (["cinp", "cinn"] if main_case else [])
            vals = run(deck(header, netlist, f, n, data.name, main_case), folder, name, want=want)
            d = np.loadtxt(data)
            t = d[:, 0]
            inp, inn, clk, div, out = (d[:, k] for k in (1, 3, 5, 7, 9))
            if t[-1] < 0.99 * vals["tstop"]:
                raise SimError(f"{name}: transient stopped at {t[-1]:.3e} s")
            err, dr = check(t, clk, div, vdd, vals["trel"], n)
            errors += err
            print(f"# note: {name}: {err} wrong of {PERIODS + 1}, div_clk rises at "
                  + " ".join(f"{x*1e9:.4f}" for x in dr[:PERIODS + 1]) + " ns")
            if not main_case:
                continue
            T = 1 / f
            h = vdd / 2
            # divider delay: its clk rising crossing to the div_clk rising edge
            cr = crossings(t, clk, h, True)
            delays = [x - cr[cr < x][-1] for x in dr]
            if not delays:
                raise SimError(f"{name}: no div_clk edge for the delay")
            figures["div_delay_ps"] = np.mean(delays) * 1e12
            cml_r = crossings(t, inp - inn, 0.0, True)
            path = [x - cml_r[cml_r < x][-1] for x in dr]
            figures["div_power_mw"] = -vals["id"] * vdd * 1e3
            figures["buf_power_mw"] = -vals["ib"] * vdd * 1e3
            # buffer, measured over the steady part (after 3 cycles)
            sel = t > 3 * T
            orr = crossings(t[sel], out[sel], h, True)
            off = crossings(t[sel], out[sel], h, False)
            cmr = crossings(t[sel], (inp - inn)[sel], 0.0, True)
            cmf = crossings(t[sel], (inp - inn)[sel], 0.0, False)
            if len(orr) < 4 or len(off) < 4:
                raise SimError(f"{name}: clk_out does not toggle")
            highs = [fo - ro for ro in orr for fo in off[off > ro][:1]]
            figures["buf_duty_pct"] = 100 * np.mean(highs) / T
            dl = [ro - cmr[cmr < ro][-1] for ro in orr if np.any(cmr < ro)]
            dl += [fo - cmf[cmf < fo][-1] for fo in off if np.any(cmf < fo)]
            figures["buf_delay_ps"] = np.mean(dl) * 1e12
            figures["buf_cin_ff"] = max(vals["cinp"], vals["cinn"]) * 1e15
            print(f"# note: cml2cmos input capacitance inp {vals['cinp']*1e15:.3f} fF, "
                  f"inn {vals['cinn']*1e15:.3f} fF")
            print(f"# note: CML crossing to div_clk rising through the divider's "
                  f"cml2cmos copy: {np.mean(path)*1e12:.1f} ps; that copy draws "
                  f"{-vals['ic']*vdd*1e3:.4f} mW")
    print(f"div_errors = {errors}")
    for k in ("div_delay_ps", "div_power_mw", "buf_power_mw", "buf_duty_pct",
              "buf_delay_ps", "buf_cin_ff"):
        if k not in figures:
            raise SimError(f"no value for {k}")
        print(f"{k} = {figures[k]:.4g}")
    return 0


if __name__ == "__main__":
    from lib.ngspice import bench_main
    bench_main(main)
