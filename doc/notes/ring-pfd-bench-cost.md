# The ring and pfd_cp benches' CPU (CR-13)

**What failed.** In run C14 the ring bench took 12.6 / 12.1 / 14.7 wall
minutes at tt / ss / ff (plus 2.8 / 3.4 / 2.8 at wire_scale 2) and the
pfd_cp bench 7.0 / 7.4 / 9.7, in a CI of 330.2 CPU minutes against 200.

**Cause.** Over half of the ring bench was one run: 203 ns of the ring
and its buffers, read 16 ns and 200 ns after a band change, for the row
ring_band_drift. In the pfd_cp bench a third was the ring's tune: its band
search and swing runs ran two to three times longer than their readings
need, each sized from a guess of band 0's period with a slack of 1.6.

**Fix.** Three cuts in the ring bench and two in the pfd_cp bench, below,
each shown by the bench's figures before and after at one corner; a fourth
for the ring (1.7 ps at ff) ran but saved nothing and was not taken.
Every run named here is `signoff sim signoff/romsa.toml BENCH --corner C --out build/s/NAME` from
the commit named, or a `tools/handrun.py` run of an experiment script (not
committed) with the bench's cells; CPU is the bench's last line (`# cpu:`,
user + system of the bench and its simulations), one line for the run at
wire_scale 1 and one at wire_scale 2, which signoff runs at the same time.
The machine was shared (load 4 to 10) and its speed moved: the ring's
bench at wire_scale 2 at tt, the same decks in every tt run here, took
147.4 s (ring-tt-before), 183.3 s (ring-tt-A) and 149.6 s (ring-tt-D) of
CPU; each ring after-figure is given raw and divided by that speed factor.
The pfd_cp benches before and after ran side by side, started together,
so both saw the same load.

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
reading here (ff: 3.97836 against C14's 3.97837 GHz, 2.5e-6; drift_pct
0.0005 against 0.0002, ring-ff-A below), and one period read alone
scatters by 7.6e-6.

## 2. The ring at ff: 1.7 ps instead of 1.5 ps (ran, not taken)

The corner's 1.5 ps at ff (benches/lib/ngspice.py) is set by the hold
bench's 12 ns run with the sliced gm. For the ring bench's own runs:
2 ps stopped the drift deck at 0.11 ns ("trouble with node band4",
build/exp/ff2); 1.8 ps ran the drift deck's settled run (build/exp/ff18,
10 ns) but stopped the bench's first band-end point (band 0 at the
window's low end, from the kick) at 0.443 ns at node xsb.enb (ring-ff-B,
97a28cb, 02:12 UTC; the bench went on at 1 ps and was stopped). That
point's deck alone (build/exp/ffstep) ran at 1.7, 1.6 and 1.5 ps, its
period 99.0625, 99.0528 and 99.0315 ps. With the
bench's tune, swing and drift runs at 1.7 ps at ff (ring-ff-C, at 0003ad8,
where the bench had a step of its own), every one of its 132 runs ran (130
at 1.7 ps, two at 1.2 ps where 50 steps a period ask for it).

| ring, ff | C14 (1.5 ps, the 203 ns drift run) | ring-ff-A (1.5 ps, cut 1) | ring-ff-C (1.7 ps, cut 1) |
|---|---|---|---|
| run | | 1d2be06, 02:22:10 to 02:28:22 UTC | 0003ad8, 02:15:53 to 02:21:51 UTC |
| f_low_ghz, f_high_ghz | 2.8549, 12.4434 | 2.8549, 12.4434 | 2.8549, 12.4434 |
| overlap_pct | 221.83 | 221.83 | 220.25 (-0.71 %) |
| swings (12 figures), swing_err_pct | | equal | within 0.03 mV; 2.57 |
| drift_pct (f 16 ns after; settled, GHz) | 0.0002 (3.97838; 3.97837) | 0.0005 (3.97838; 3.97836) | 0.0008 (3.97816; 3.97812) |
| cm_gain_ghz_per_v | 0.1937 | 0.1937 | 0.1933 (-0.21 %) |
| f_4ghz_mid_ghz, kvco_ghz_per_v | 3.9751, 0.7419 | 3.9751, 0.7419 | 3.9748, 0.7417 |
| band_step_mhz_4ghz | 121.60 | 121.60 | 121.64 |
| at wire_scale 2: f_low_ghz, f_high_ghz, overlap_pct | 2.8497, 12.1611, 232.66 | the same | 2.8496, 12.1611, 232.94 |
| band ends; swing runs; drift runs (wall, file times) | 164 s; 165 s; 538 s | 127 s; 157 s; 67 s | 132 s; 146 s; 60 s |
| CPU, wire_scale 1 / 2 | | 372.3 s / 139.7 s | 357.0 s / 147.5 s |

**Not taken.** At 1.7 ps the band ends took no less time (a band-end
point is 2.2 periods from a saved state: its operating point and start
weigh as much as its steps), the swing and drift runs 7 to 10 % less, the
bench's CPU within the machine's scatter, while overlap_pct moved 0.7 %
and cm_gain 0.2 %. The bench keeps the corner's 1.5 ps at ff; 1.7 ps is
the largest step that ran every run of this bench there.

## 3. The ring's swing runs: six periods at each control instead of ten

Each control of the swing runs (the band nearest 4 GHz at the window's
ends, -dV, 0 and +dV, its neighbours at -dV, 0 and +dV) was held ten whole
periods before its swing was read; now six. A run of band 12 at tt at
three holds (build/exp/swing_tt, 02:18 to 02:21 UTC, the bench's own
schedule and hints): ten periods gave the bench's figures to the last
digit (183.78/183.80, 190.05/190.06, 188.35/188.34, 182.27/182.26,
163.57/163.59 mV at the window's low end, -dV, 0, +dV and the high end)
in 53.3 s of CPU; six periods 183.77/183.75, 190.02/190.02, 188.34/188.35,
182.27/182.26, 163.76/163.79 mV in 36.9 s; four periods 183.76/183.74,
190.00/189.99, 188.32/188.34, 182.27/182.26, 163.62/163.63 mV in 28.7 s.
The held swings (within +-dV, which swing_err_pct reads) move by 0.05 mV
at most; the high end, 0.31 V from +dV, by 0.2 mV, as much as the read's
place against the reference's kicks moves it (four periods: 0.05 mV).

| ring, tt | before: ring-tt-before | cuts 1 and 3: ring-tt-D |
|---|---|---|
| run | 8a5c8fc, 01:48:59 to 02:02:41 UTC | 1fd6fc1, 02:28:33 to 02:33:32 UTC |
| swing_err_pct (row ring_swing, open), swing_min_mv | -11.09, 182.26 | -11.09, 182.26 |
| swing_max_mv | 190.54 | 190.53 |
| swing_p/n_mv_low, _mid | 183.78/183.80, 188.35/188.34 | 183.77/183.75, 188.34/188.35 |
| swing_p/n_mv_high (printed, no row) | 163.57/163.59 | 163.76/163.79 |
| drift_pct | 0.0004 | 0.0007 |
| every other figure, wire_scale 1 and 2 | | equal to the last printed digit |
| swing runs (wall) | 125 s | 80 s |
| CPU, wire_scale 1 | 726.6 s | 299.2 s (294.8 s at the before-run's speed) |
| CPU, wire_scale 2 (the same decks) | 147.4 s | 149.6 s |
| CPU, the bench at tt | 874.0 s | 448.8 s (51.4 %; 50.5 % at the same speed) |

**Tolerance: 0.1 points on swing_err_pct (0 moved here), 0.25 mV on a
printed swing.**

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

And the gm's window: the pfd_cp bench reads the common mode at Vc = 0
only, where all its tune runs are, so `band_finder(..., centre=True)`
sweeps the gm's input at Vc = 0 alone (101 DC points for 12 221). Its
common mode against the whole sweep's (build/exp/win_tt, win_ss, win_ff,
02:31 UTC): 0.349036412 / 0.349036718 V at tt, 0.328653215 / 0.328653289
at ss, 0.368191131 / 0.368191500 at ff (the DC solutions' own scatter,
0.3 uV at most; at tt the tune decks' control moves by 1 uV in its sixth
decimal), in 0.3 to 0.4 s of CPU for 10.8 to 13.3 s.

| pfd_cp | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| run (started together, by pairs) | pfd-tt-before2, export of 8a5c8fc, 02:44:30 to 02:48:42 UTC | pfd-tt-E2, export of c06432e, 02:44:30 to 02:48:04 UTC | pfd-ff-before, export of 8a5c8fc, 02:38:29 to 02:43:55 UTC | pfd-ff-E, export of c06432e, 02:38:29 to 02:42:26 UTC |
| every figure and every table line | C14's | equal to the last printed digit | C14's | equal to the last printed digit |
| tune (wall, file times) | 84 s | 40 s | 155 s | 56 s |
| CPU | 250.5 s | 212.6 s (-15.1 %) | 325.0 s | 236.0 s (-27.4 %) |

Earlier single runs at tt, one after the other: pfd-tt-before (export of
8a5c8fc, 01:53:41 to 01:59:25 UTC) 287.0 s; pfd-tt-A (export of 1d2be06,
the band hints only, 02:00:20 to 02:05:19) 259.3 s; pfd-tt-E (c06432e,
02:33:29 to 02:37:00, the machine quieter) 210.8 s; all three with every
figure and table line equal.

**Tolerance: none needed**; every figure and table line is equal, and the
decks of every run after the tune are the same.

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

## The last commit at ss

Both benches at ss from an export of the cuts (ring-ss-F, bcf80b1, 02:49:47
to 02:55:16 UTC; pfd-ss-F, 4684585, 02:54:33 to 02:58:15 UTC), against
C14's figures at ss (no before-run's CPU at ss here):

- ring: drift_pct 0.0007 against 0.0008 (4.38063 GHz 16 ns after in both;
  settled 4.38060 against 4.38059 at 200 ns); swing_err_pct -27.08 against
  -27.07, swing_min_mv 149.49 against 149.50, swing_max_mv 157.17 against
  157.20, the window's ends' swings within 0.03 mV; every other figure at
  wire_scale 1 and 2 equal. CPU 327.9 s at wire_scale 1 (329 s of wall
  time, the drift runs 50 s), 197.0 s at wire_scale 2.
- pfd_cp: every figure and table line equal to C14's; CPU 221.0 s.

## What is met

- The ring bench at tt: 874.0 s of CPU before, 448.8 s after (wire_scale
  1: 726.6 to 299.2 s, 41 %; wire_scale 2 untouched, 147.4 s): half of the
  bench within 1 %, the run at wire_scale 1 well under half. The drift
  runs take 59 s of wall time at tt (523 s before), 50 s at ss and 67 s
  at ff (388 s and 538 s in C14).
- pfd_cp: 27.4 % of its CPU off at ff, 15.1 % at tt (no before-run at ss),
  short of a third. What is left
  is the divider path at 1 ps (kept: above), the coarse and fine sweeps
  and the fll run, whose decks the rows read as they are (above).
- Every row's figure is equal before and after, but drift_pct (0.0004 to
  0.0007 % at tt, 0.0008 to 0.0007 % at ss, 0.0002 to 0.0005 % at ff,
  limit 0.1 %) and the swings (within 0.05 mV where swing_err_pct reads
  them; swing_err_pct -27.07 to -27.08 at ss).
