# DR-2 on the model: a manual band whose lock control lies past the trim points

## What failed
The DR-2 sweep on the model (`python3 model/sweep.py --workdir
build/h2a/model-sweep`, the C6 fits at tt, ss and ff, 2026-12-21 16:30 UTC,
168 s wall with the build) locks all 432 automatic starts (2.098 to 2.834 µs from reset
release, fll_active quiet after lock) and all 432 starts closed from mid
control in the band just faster than the target. Of the 432 starts closed
from mid control in the band just slower than the target, 144 fail, in three
cases, each at every start phase and lock offset:

| case | slow band, f at vc = 0 | lock control | result |
|---|---|---|---|
| tt, N = 16 | 13, 3.8706 GHz (−129.4 MHz) | +180.6 mV | 42 lock, then slip a ring cycle (15 ring cycles in a locked cycle), 6 lock, then the pump fires |
| ss, N = 16 | 7, 3.8364 GHz (−163.6 MHz) | past the grid (band 7 reaches 3.9886 GHz at +215 mV) | 48 lock, with the control at +321.6 mV on the way |
| ss, N = 18 | 5, 4.3338 GHz (−166.2 MHz) | +213.8 mV | 48 lock, with the control at +292.5 mV on the way |

The slow bands that pass have their lock control within the trim points
(|vc| ≤ dV ≈ 0.1 V): tt N = 14 (+98.3 mV, lock in 2.0 µs), tt N = 18
(+40.0 mV), ss N = 14 (+69.1 mV), ff N = 14, 16, 18 (+49.4, +26.3, +0.7 mV).
So does every fast band (lock controls −27 to −97 mV), where the ring keeps
its gain. At the review's own N = 14 and 18 the count is 864 runs, 0 parked,
0 late, 0 checks, 48 off the grid (ss N = 18).

## Why (tt, N = 16, band 13)
Trace of `sim.lock('/work/params/c6/romsa_tt.params', 16, ..., max_cycles=3000,
plusargs=['+ctrl=27', '+band=13', '+trim=10', '+rnm_no_lock_checks',
'+hold_cycles=1000', '+trace=...'])`, Verilator, 2026-12-21 16:16 UTC, the
model as in the sweep:
- The ring compresses at the fast end: band 13's table gives 1.20 GHz/V
  between 0 and +50 mV but 0.24 GHz/V between +100 and +274 mV, where its
  lock control (+181 mV) lies. The SSPD's loop gain there is a fifth of the
  one the trim set (at band 12, Kvco about 1.3 GHz/V), and so is its
  bandwidth.
- The FLL pulls the −129 MHz in about 0.4 µs, but the divided edge has by
  then fallen about 1.5 ns (six ring cycles) behind. The PFD goes on pumping
  to win that phase back, so the ring overshoots to +24 MHz (vc about +295 mV
  near 0.7 µs) and the frequency rings about the target for 3 µs, the divided
  edge sweeping ±2 ns.
- At 3.8 µs the edge comes into the dead zone (2D ≈ 130 ps) drifting at
  about +1.3 ps a cycle (the ring 1 MHz slow of the kick's lock point). The
  weak SSPD does not stop it within 64 cycles, so the lock monitor's quiet
  count runs out and locked rises at 3.98 µs. The edge leaves the dead zone
  at +80 ps (the pump fires again, 4.2 µs) and ph0's phase error passes
  half a ring period: one ring cycle slips (4.01 µs). The loop settles by
  about 6 µs.
- At ss the same overshoot carries the control to +292 and +322 mV, past the
  window the fit measured (±215 mV at ss) and past the ±0.3 V of the
  interfaces page; the model extends the table's end segment there, so those
  locks are not to be trusted. Band 7 cannot reach 4 GHz at ss inside the
  window at all.

## What the logic now does
1. A start with BAND manual runs the trim's two windows at +dV and -dV
   whatever TRIM says (a manual TRIM keeps its written code; only the
   counts are used). The counts place the lock control: in trim_cal's half
   counts (2C + 1 with no divided edge in a window's last half cycle, 2C
   with one), h + 1/2 estimates 2 W f / (N f_ref), 2 W at the target, so on
   the chord's line vc_L = dV (4W − 1 − h+ − h−) / (h+ − h−), and for
   h+ > h− vc_L > +dV exactly when 2 h+ < 4W − 1, vc_L < −dV exactly when
   2 h− > 4W − 1 (4W − 1 = 383 is odd: no tie). Either way the logic
   refuses the band: band_fail (sticky in STATUS), busy falls, locked never
   rises, the loop stays held open at mid, BAND and TRIM read what they
   held. Otherwise the loop closes from the trim point nearest the lock
   control, as the automatic path does. The automatic path is unchanged:
   the 432 automatic runs of the sweep below print the same lines (band,
   trim, lock time, frequency error and edge skews) as on the logic of
   commit c593ac8 (same sweep, 2026-12-21 17:04 UTC, workdir
   build/h5/orig/sweep).
2. Cost: with TRIM manual a manual band start now spends 240 to 249
   reference cycles (0.96 to 1.00 µs) in the trim before the loop closes;
   with TRIM automatic it spent them already.
3. Not done: the lock monitor still counts 64 quiet cycles. A divided edge
   drifting through the dead zone at up to 2D/64 ≈ 2 ps a cycle passes that
   test before the SSPD holds it; a longer count (128) would cost 0.26 µs on
   every start, which the automatic start cannot afford. With the refusal no
   start of the sweep meets that case.

Run: `python3 model/sweep.py --workdir build/h5/sweep`, the C6 fits
(model/fit_{tt,ss,ff}.params), Verilator, 2026-12-21 17:01 UTC, 171 s wall
with the build; repeated in a fresh workdir (build/h5/sweep2) at
17:09 UTC, 163 s, with the same 1296 run lines. "Before" is the same sweep on the
logic of commit c593ac8 at 17:04 UTC (157 s), judged by that commit's
script (no refusals).

| figure | before, all | now, all | now, N = 14, 18 only |
|---|---|---|---|
| dr2_runs | 1296 | 1296 | 864 |
| dr2_parked | 6 | 0 | 0 |
| dr2_late | 0 | 0 | 0 |
| dr2_check | 42 | 0 | 0 |
| dr2_off_grid | 96 | 0 | 0 |
| dr2_refused | – | 219 | 123 |
| dr2_wrong_refusal | – | 0 | 0 |
| dr2_not_refused | – | 0 | 0 |
| dr2_slowest_us | 2.814 | 2.814 | 2.814 |
| frequency error at closing > 0 / < 0 | 624 / 624 | 531 / 546 | 387 / 354 |
| dr2_failed_auto / fast / slow | 0 / 0 / 144 | 0 / 0 / 0 | 0 / 0 / 0 |
| auto: locked, µs | 432, 2.098 to 2.814 | unchanged | 288, 2.098 to 2.814 |
| fast: locked, µs | 432, 0.762 to 1.098 | 384, 1.634 to 2.050 | 240, 1.634 to 1.922 |
| slow: locked, µs | 384, 0.354 to 2.214 | 261, 1.350 to 2.370 | 213, 1.350 to 2.370 |

The refusals, each of 48 runs (16 start phases, 3 lock offsets); the
sweep judges each against the file's own table (the band's frequency at
±lf_dv against N × 250 MHz, within half a count, 1/384 of f, either
reading accepted):

| case | band, f at −dV / +dV against the target | refused |
|---|---|---|
| tt N = 16 slow | 13, −6.95 / −0.49 % (lock control +180.6 mV) | 48 |
| ss N = 16 slow | 7, −7.05 / −1.85 % (off the grid) | 48 |
| ss N = 18 slow | 5, −6.64 / −1.48 % (+213.8 mV) | 48 |
| ss N = 14 fast | 8, +0.18 / +5.80 % (−97.0 mV, dV 92.9 mV) | 48 |
| tt N = 14 slow | 16, −6.40 / +0.04 % (+98.3 mV, dV 99.7 mV) | 27 |

- The three failing cases of the table at the top are refused at every
  start (0.98 µs after it in the logic bench).
- ss N = 14, band 8, lies 4 mV past −dV, within the counts' half count. A
  manual start there is refused at every start, but the automatic start
  locks in it (closing from −dV, with trim_fail: the top code). Past −dV
  the gain rises to 1.25 to 1.4 of the chord rather than falling, so this
  refusal is stricter than the failure needs. The rule was set symmetric;
  refusing only past +dV, or past −dV by a margin, would keep this band.
- tt N = 14, band 16, lies 1.4 mV inside +dV: its count at +dV reads
  either side of 383 with the ring's phase at the divider's release, so it
  is refused at 9 of the 16 start phases (at every lock offset) and locks,
  from +dV, at the other 7.

The logic bench (`python3 benches/logic.py --params model/fit_tt.params
--work build/h5/logic`, 2026-12-21 17:08 UTC, failures = 0) runs a manual
band 13 at N = 16 on the tt fit: refused with band_fail 244 cycles after
the start, no PSLVERR, locked never, then a start with BAND automatic locks
in band 12 in 2.530 µs; a manual band 12 with TRIM automatic locks in
1.766 µs from mid.

## Model limits seen here
The model has no rails on vc: the gm's output stage and the filter's
window are not modelled, so a control past the ring_f grid runs on the
table's extended end segment. The sweep reports such runs as off_grid rather
than as locked.
