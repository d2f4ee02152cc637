# The ring and pfd_cp benches' CPU (CR-13)

**What failed.** In run C14 the ring bench took 12.6 / 12.1 / 14.7 wall
minutes at tt / ss / ff (plus 2.8 / 3.4 / 2.8 at wire_scale 2) and the
pfd_cp bench 7.0 / 7.4 / 9.7, in a CI of 330.2 CPU minutes against 200.

**Cause.** Over half of the ring bench was one run: 203 ns of the ring
and its buffers, read 16 ns and 200 ns after a band change, for the row
ring_band_drift. In the pfd_cp bench a third was the ring's tune: its band
search and swing runs ran two to three times longer than their readings
need, each sized from a guess of band 0's period with a slack of 1.6.

**Fix.** Four cuts, below, each shown by the bench's figures before and
after at one corner. Every run named here is
`signoff sim signoff/romsa.toml BENCH --corner C --out build/s/NAME` from
the commit named, or a `tools/handrun.py` run of an experiment script (not
committed) with the bench's cells; CPU is the bench's last line (`# cpu:`,
user + system of the bench and its simulations), one line for the run at
wire_scale 1 and one at wire_scale 2, which signoff runs at the same time.
The machine was shared (load 7 to 10) and its speed moved: the ring's band
ends at wire_scale 2, the same decks in every ring run here, took 147.4 s
(ring-tt-before), 183.3 s (ring-tt-A) and 147.5 s (ring-ff-C) of CPU; each
after-figure is given raw and, where the speed moved, divided by that
factor.

## 1. The ring's drift row: the settled frequency from the operating point

drift_pct = |f(16 ns after the change) / f(settled) - 1|. The settled
ring at the new band has every band plate at its DC value (the keepers
hold an off plate at vdd, an on switch its plate at vss), which the
operating point at that band gives at once. So `ringtune.drift` now makes
two runs of the same deck (benches/ringdrift.sp): the change run, from the
operating point at the old band, changed at 2 ns, stopped 1 ns after the
period read 16 ns after the change (19 ns, the 203 ns run's first 19 ns:
same step, same breakpoints); and the settled run, from the operating
point at the new band, its mean frequency over the whole periods from 6
to 10 ns (10 ns run).

The settled run, at tt, band 12 to 11 (build/exp/tt, 01:49 to 01:51 UTC,
26 ns from the operating point at band 11, periods read one by one): the
kick has died by 4 ns; one period read alone scatters by 7.6e-6 (its
crossings interpolated on the 2 ps grid); the mean over 4 ns spans is
4.269914 (4-8 ns), 4.269915 (8-12), 4.269923 (12-16), 4.269935 (16-20)
and 4.269937 GHz (20-25): a creep of 5e-6 over 20 ns, where the plates'
mean under the swing leaves their DC value. The 200 ns reading of the old
run is 4.26993 GHz.

| ring, tt (band 12 -> 11) | before: ring-tt-before | after: ring-tt-A |
|---|---|---|
| run | 8a5c8fc, 01:48:59 to 02:02:41 UTC | 1d2be06, 02:03:08 to 02:10:05 UTC |
| f 16 ns after the change (GHz) | 4.26995 | 4.26995 |
| f settled (GHz) | 4.26993 (200 ns after) | 4.26992 (6 to 10 ns from the operating point) |
| drift_pct (row ring_band_drift, at most 0.1 %) | 0.0004 | 0.0007 |
| every other figure, wire_scale 1 and 2 | | equal to the last printed digit |
| drift runs (wall) | 523 s | 38 s + 21 s |
| CPU, wire_scale 1 | 726.6 s | 389.2 s (313.8 s at the before-run's speed) |
| CPU, wire_scale 2 (no drift run) | 147.4 s | 183.3 s (the same decks: speed factor 1.24) |

**Tolerance: 0.002 % on drift_pct** (2 % of the row's limit): the settled
frequency from the operating point came within 2.3e-6 of the 200 ns
reading here, and one period read alone scatters by 7.6e-6. At ff (table
of cut 2) drift_pct is 0.0008 against C14's 0.0002.

## 2. The ring at ff: 1.7 ps instead of 1.5 ps

The corner's 1.5 ps at ff (benches/lib/ngspice.py) is set by the hold
bench's 12 ns run with the sliced gm. For the ring bench's own runs:
2 ps stopped the drift deck at 0.11 ns ("trouble with node band4",
build/exp/ff2); 1.8 ps ran the drift deck's settled run (build/exp/ff18,
10 ns) but stopped the bench's first band-end point (band 0 at the
window's low end, from the kick) at 0.443 ns at node xsb.enb (ring-ff-B,
97a28cb, 02:12 UTC; the bench went on at 1 ps and was stopped). That
point's deck alone (build/exp/ffstep) ran at 1.7, 1.6 and 1.5 ps, its
period 99.0625, 99.0528 and 99.0315 ps. The bench now runs its tune,
swing and drift runs at ff at 1.7 ps (ring.py's STEP); every one of its
132 runs at ff ran (ring-ff-C: 130 at 1.7 ps, two at 1.2 ps where 50 steps
a period ask for it). A run that stops at a bench's own step all the same
runs again at the corner's (ringtune.finer), never at 1 ps for the rest.

| ring, ff | C14 (1.5 ps, 203 ns drift run) | ring-ff-A (1.5 ps, cut 1) | ring-ff-C (1.7 ps, cut 1) |
|---|---|---|---|
| run | | 1d2be06, 02:22 UTC | 0003ad8, 02:15:53 to 02:21:51 UTC |
FFTABLE

**Tolerance: 0.01 % on a frequency, 1 % on overlap_pct and on the two
figures that are differences of near frequencies (cm_gain_ghz_per_v,
band_step_mhz_4ghz), 0.05 mV on a swing.**

## 3. The ring's swing runs: six periods at each control instead of ten

SWING
## 4. pfd_cp: the band search and the swing run sized from measured bands

`ringtune.band_finder(..., hinted=True)` (the pfd_cp bench only; every
other caller as before) gives each band after the first a period hint
from the nearest band measured, by the period's law in the band code
(band_hint: (12 + band) / (12 + b0), times 1.1; the law missed by 2 to 4 %
between bands 16 and 28 at ff and 16 and 8 at ss in C14); the swing run
takes the hint of its own band's measured period. The run is the same
deck with the same step up to a shorter end, so its readings are the
same: band runs of 0.74 to 0.96 ns instead of 1.73 to 2.22 ns at tt, the
swing run 3.38 ns instead of 7.97 ns. The first band (16) keeps its guess.

| pfd_cp, tt | before: pfd-tt-before | after: pfd-tt-A |
|---|---|---|
| run | export of 8a5c8fc, 01:53:41 to 01:59:25 UTC | export of 1d2be06, 02:00:20 to 02:05:19 UTC |
| every figure and every table line | | equal to the last printed digit (bands 16 / 12 / 10, dz_margin 56.18, d_div 58.78 / 58.20 / 57.62 ps, ...) |
| tune (wall, from file times) | 91 s | 62 s |
| CPU | 287.0 s | 259.3 s (-9.7 %) |

**Tolerance: none needed**; every figure is equal.

**The divider path stays at 1 ps.** A convergence run at tt (build/exp/div_tt,
02:07 to 02:12 UTC; the bench's divider deck at four steps, the ring's
swing 0.18835 V): d_div at N = 14 / 16 / 18 is 58.686 / 58.115 / 57.515 ps
at 0.5 ps, 58.775 / 58.203 / 57.622 at 1 ps (51.4 s CPU), 58.902 / 58.332 /
57.819 at 1.5 ps (34.3 s), 59.158 / 58.591 / 57.952 at 2 ps (31.3 s). The
error grows about as the step: 1 ps is within 0.11 ps of 0.5 ps, 1.5 ps
within 0.30 ps. 17 s of CPU for 0.13 to 0.20 ps more on dz_margin and
dz_upper_margin (6.22 ps at ss) is not taken.

**Measured and not cut in pfd_cp.** The fine sweep's pads (2 ps either
side of the coarse bracket) carry the edge where the fine sweep's charge
at the bracket's lower point differs from the coarse one's (ff, N = 18:
the edge at 54.36 ps between the pad at 54 and the bracket's 56, C14); a
narrower coarse range would move the bracket where the coarse charge sits
near the threshold. The first band of the search keeps its guess (2.31 ns;
0.61 to 1.23 ns would do, but a short guess costs a rerun at ss).

## What is met

NOTMET
