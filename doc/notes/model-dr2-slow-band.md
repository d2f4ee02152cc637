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

## What the logic should do (rtl/ is not changed here)
1. With BAND manual the sequence closes the loop from mid control whatever
   the band's error, and with TRIM manual it measures nothing. The trim's two
   counts at ±dV place the lock control: vc_L = dV (4W − 1 − h+ − h−) /
   (h+ − h−) in trim_cal's half counts, so vc_L > +dV exactly when
   2 h+ < 4W − 1 and vc_L < −dV when 2 h− > 4W − 1. Run the counts also for a
   manual band (keeping a manual trim code) and set band_fail when the lock
   control lies past ±dV: there the ring's gain is a fraction of its mid
   value and the loop rings, slips or leaves the control window. Closing
   from the nearest trim point (as the automatic path does) also shortens
   the FLL's pull-in.
2. The lock monitor counts 64 quiet cycles; a divided edge drifting through
   the dead zone at up to 2D/64 ≈ 2 ps a cycle (a 0.05 % frequency error)
   passes that test before the SSPD holds it. A longer count (128: 1 ps a
   cycle) costs 0.26 µs on every start, which the automatic start cannot
   afford (its slowest lock is 2.834 µs of 3 µs), so the check of item 1 is
   the fix; a longer count only when the band is manual is the fallback.

## Model limits seen here
The model has no rails on vc: the gm's output stage and the filter's
window are not modelled, so a control past the ring_f grid runs on the
table's extended end segment. The sweep reports such runs as off_grid rather
than as locked.
