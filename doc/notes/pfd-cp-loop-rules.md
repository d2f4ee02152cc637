# pfd_cp: the loop's rules at every corner and N (bench runs)

The pfd_cp bench (benches/pfd_cp.py, deck benches/pfd_cp.sp) checks the
rules of the FLL helper against the sampling loop: I_cp/I_sat 80..110 at
trim codes 0, 8, 15; D - |o| >= 25 ps and D + |o| <= 5 T_vco/12 at the
bands of N = 14, 16, 18, with o = d_div - T_vco/4 from the divider path it
runs itself; a qualifier that gives whole pulses or none; up and dn never
together.  The cp is biased as loop_core biases it (cgm_bias -> gm -> cp);
ref and div enter through CMOS buffers.

**Runs** (2026-12-21, each corner on one thread, with one or two other
simulations on the machine; cells of analog/ at that time, header and
.spiceinit as tools/handrun.py writes them.  The signoff configuration's
pfd_cp cell list does not yet hold gm, cgm_bias and the divider's cells,
so the bench was run by hand:
`SIGNOFF_HEADER=build/h1/final4_C/header.spice SIGNOFF_NETLIST=build/h1/final4_C/cells.spice
SIGNOFF_DIR=build/h1/final4_C SIGNOFF_CORNER=C python3 benches/pfd_cp.py`):
tt 06:46:30-06:53:03 UTC (393 s), ss 06:46:33-06:53:24 (411 s), ff
06:53:09-07:00:10 (421 s).

| corner | N | band | dz_pos / dz_neg, ps | d_div, ps | o, ps | D - \|o\|, ps | 5T/12 - (D + \|o\|), ps |
|---|---|---|---|---|---|---|---|
| tt | 14 | 16 | 76.4 / -78.5 | 58.7 | -12.8 | 65.7 | 29.9 |
| tt | 16 | 12 | 62.4 / -64.4 | 58.1 | -4.4 | 60.0 | 37.4 |
| tt | 18 | 10 | 56.5 / -58.5 | 57.5 | 2.0 | 54.5 | 32.2 |
| ss | 14 | 9 | 78.3 / -80.3 | 80.5 | 9.0 | 69.2 | 29.7 |
| ss | 16 | 7 | 66.3 / -68.4 | 79.3 | 16.8 | 49.5 | 19.0 |
| ss | 18 | 5 | 60.3 / -62.4 | 78.3 | 22.7 | 37.6 | 7.5 |
| ff | 14 | 27 | 68.4 / -68.6 | 43.7 | -27.7 | 40.9 | 22.9 |
| ff | 16 | 23 | 60.4 / -62.5 | 43.7 | -18.8 | 43.7 | 24.9 |
| ff | 18 | 19 | 54.4 / -56.5 | 43.6 | -11.9 | 44.5 | 26.3 |

(D - |o| is the lesser of dz_pos - o and o - dz_neg, the upper margin uses
the greater.)

| figure | tt | ss | ff |
|---|---|---|---|
| icp_isat_min / max | 95.9 / 97.7 | 87.6 / 93.9 | 102.6 / 104.2 |
| isat_na code 0 / 8 / 15 | 74.4 / 75.4 / 75.8 | 84.8 / 89.6 / 90.9 | 74.6 / 75.4 / 75.8 |
| icp_ua | 7.26 | 7.96 | 7.78 |
| coincident_pulses | 0 | 0 | 0 |
| fll_on_pos / neg, ps (N = 16) | 64 / -66 | 68 / -70 | 62 / -64 |
| min_pulse_ps (least qualified pulse) | 59.1 | 72.6 | 44.9 |
| leak_na | 0.211 | 0.315 | 0.202 |
| fll_active_ok | 1 | 1 | 1 |
| gm_cm_v | 0.341 | 0.300 | 0.356 |
| pfd_cp_power_uw (whole deck: pfd, cp, buffers, gm, cgm_bias) | 58.2 | 59.0 | 65.5 |

The charge steps from |q| <= 0.026 fC to a whole pulse (0.35 fC or more)
between neighbouring 2 ps grid points on every side and band (the table
lines the bench prints); fll_active rises at the first grid point past
each edge.

**Failed on the way.**
- Short pulses at the edge: before the reset was lengthened (two
  inverters, +20 ps at tt), the grid point next to the edge at ss gave
  13.8 ps of pump current, with 0.214 fC into vcn against 0.053 fC out of
  vcp (the NMOS switch hardly turned on): a latch decision that resolves
  late leaves little time before the reset.  After: 45-73 ps
  (build/h1/final3_ss against final4_ss).
- Carry-over: the pump's bias lines recover for about a slot after a
  pulse, and the first point of each side read a tenth of a fC of the
  other side's sign (at ss).  The fine sweep now starts each side with an
  idle slot; residues inside the dead zone are 0.026 fC or less.
- The first gm (1-fin bias copy) moved the sampler bench: note
  cp-bias-from-gm-tail.

**Sampler bench after the gm change** (`signoff sim signoff/romsa.toml
sampler --corner ss -j 1 --out build/h1/sampler-ss2`, 2026-12-21
06:25-06:37 UTC, 703 s with the wire x2 variant): static_phase
spe_3sigma_ps 3.159 (limit 5; the old gm on the same bench and seeds
3.704, build/h1/sampler-ss-oldgm by hand, 06:14-06:23 UTC), gm_rout 28.78
(at least 20; old 25.13), gm_us_code8 1.687 (old 1.656), gm_offset
12.97 mV (old 12.54).  static_phase_wire2 gave no value: seed 20261224's
lock moved -14.09 ps, outside the bench's linear range; the old gm does
the same at wire x2 (-12.20 ps, build/h1/sampler-ssw2-oldgm, 06:40-06:42
UTC), so it is not this change.

**Bands.** From a ring tune at Vc = 0 of the corner (benches/lib/ringtune.py,
cml2cmos loads, 05:11-05:15 UTC): the nearest band to N x 250 MHz.  The
loop's own search, with the sampler on ph0, may take a neighbour; one band
moves D by 2.8 ps.  The tightest case is ss at N = 18 (upper margin 7.4 ps):
band 5 runs 4.41 GHz at Vc = 0, so D is 7 ps above T_vco/4 there.

**Step.** The dead zone at 2 ps steps against 1 ps (the old cell, tt,
build/h1/dz_v1_tt and dz_v1_tt2, 05:06-05:10 UTC): +52.58 / -54.49 against
+52.59 / -54.53 ps.  The divider-path deck needs 1 ps: at ff it stops with
"Timestep too small" at 2 ps.

**Time.** 6.5 to 7.0 minutes a corner on one thread with one or two other
simulations on the machine (the divider path about 2.5 minutes of it at
1 ps), against an aim of 6.  `benches/lib/deadzone.measure` alone: 58 s
at tt band 12 (+62.44 / -64.49 ps) and 57 s at ff band 23 (+60.48 /
-62.47), build/h1/dzm4_tt and dzm4_ff, 06:53-06:55 UTC.
