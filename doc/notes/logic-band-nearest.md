# control logic: the band search's band locked far from mid

**Failed.** In the model bench of runs C5 and C6 the band the logic chose
locked far below mid. On the C6 fits (`romsa_{tt,ss,ff}.params`, fitted on
transistors at each corner) at ff, N = 16 locked in band 22 at -54.4 mV,
where Kvco is 1.89 GHz/V, and the bandwidth came to 13.10 MHz against the
13 MHz limit. Band 23 would lock at +26.3 mV (1.35 GHz/V). At ff N = 18,
band 18 locked at -77.2 mV, while band 19 would lock at +0.7 mV. At tt
N = 18, band 9 locked at -90.6 mV, while band 10 would lock at +40.0 mV.

**Cause.** The search ends on the slowest band that is still fast at mid.
That band locks anywhere from a band step below mid up to mid. In control, a
band step is 72 to 91 mV at ff, 117 to 146 mV at tt and 178 to 229 mV at ss.
That is 0.7 to 2.3 dV, with dV = 93 / 100 / 106 mV the trim points (lf_dv)
at ss / tt / ff. The trim sets the code from the chord between -dV and +dV.
The loop runs at the local slope at its lock control. In the fitted tables
the ratio of local slope to chord is:

- 1.24 from -dV to -dV/2;
- 1.03 to 1.06 from -dV/2 to 0;
- 0.88 from 0 to dV/2;
- 0.75 from dV/2 to dV;
- 0.2 to 0.4 beyond +dV (the fast pair saturates);
- 1.25 to 1.4 beyond -dV.

So a lock below -dV/2 raises the bandwidth by a quarter. At ff that lifts
it past 13 MHz.

**Why the threshold is not a fixed half step.** Over the bands that reach
3.5 to 4.5 GHz, the band step is 2.6 to 3.4 % of f at ff, 3.9 to 5.0 % at tt
and 5.2 to 6.6 % at ss. A fixed half-step threshold (1.3 to 3.3 % of f)
fails one way or the other:

- set for ss, it leaves ff N = 16 at 13.1 MHz;
- set for ff, it moves ss N = 14 to band 9. Band 9 locks at +69 mV, where
  the ring's gain is 0.76 of the chord, and with the top code the loop falls
  to 4.4 MHz.

The band found also cannot be weighed against the band above by the trim's
counts alone, since those say nothing of the band step.

**Fix** (`band_search.sv`, `trim_cal.sv`). The fix needs no extra window.
The search has already counted the band above the one it ends on, because a
successive approximation tests both neighbours of its boundary. The search
now keeps that count in half counts (h1, 32 cycles at mid, as the trim reads
its own windows). After a search, the trim moves one band slower, to B + 1,
when all of these hold:

- h1 = 63: B + 1 runs 0 to 1/64 of f slow at mid, 0 to 6 units of the
  window sum S = h+ + h- (384 units are N f_ref, so one unit is 0.26 % of f).
- h+ - h- > 12: on B's chord D, the most B + 1 can be short (6 units) is
  less than dV/2 of control. B + 1 then locks between mid and dV/2, where
  the gain holds. At ss the chord is 10 to 11 half counts, so ss never moves
  there.
- S - (4 x 96 - 1) > 3: B runs fast at mid by more than 3 units, the middle
  of B + 1's bin. This reads B to +-1 unit and B + 1 only to its 6-unit bin.

On a move, BAND changes as the last window closes and the filter is held at
mid, the trim point nearest B + 1's lock control. The loop closes 16 cycles
later, as after any change of trim point. The code stays the one that B's
measured chord gives. B + 1's own chord is smaller by the band step, about
one code. Correcting for it would break DR-5's rule that Gm goes as
1/(N x count difference), so the logic does not. A manual band is kept.
Band 31 is never passed: a search that ends there has already failed with
band_fail.

**Result.** The table below comes from two runs on the C6 fits, at each
corner and N = 14, 16, 18. Each run is a driver (not committed) around
`model/sim.py`'s `lock(params, n, workdir)` and `benches/model.py`'s
`figures_at(p, band, trim, n)`. "Before" was run on the logic of commit
93b7004 on 2026-12-21 at 15:34 UTC; "after" on this logic at 16:04 UTC. The
columns are: band, lock control (mV), trim code, trim_fail, lock time (µs),
-3 dB bandwidth (MHz) and peaking (dB).

| corner, N | before | after |
|---|---|---|
| tt 14 | 15, -55.0, 14, 0, 2.582, 11.35, 1.02 | unchanged |
| tt 16 | 12, -28.4, 10, 0, 2.566, 9.66, 1.11 | unchanged |
| tt 18 | 9, -90.6, 7, 0, 2.438, 12.30, 0.98 | 10, +40.0, 7, 0, 2.806, 8.17, 1.22 |
| ss 14 | 8, -97.0, 15, 1, 2.282, 8.75, 0.94 | unchanged |
| ss 16 | 6, -63.3, 15, 0, 2.638, 8.54, 0.96 | unchanged |
| ss 18 | 4, -78.7, 11, 0, 2.562, 8.78, 0.94 | unchanged |
| ff 14 | 27, -27.0, 10, 0, 2.662, 10.48, 1.40 | unchanged |
| ff 16 | 22, -54.4, 6, 0, 2.762, 13.10, 1.23 | 23, +26.3, 6, 0, 2.714, 8.90, 1.54 |
| ff 18 | 18, -77.2, 2, 0, 2.562, 12.10, 1.29 | 19, +0.7, 2, 0, 2.134, 8.41, 1.60 |

After the fix, every case is within 7 to 13 MHz, under 2 dB and under 3 µs.
tt at N = 18 now closes from mid, 40 mV short of lock, where it used to
close from -dV, 10 mV away. That costs 0.37 µs of pull-in.

A second check swept every ring_f of each fit by one factor from 0.95 to
1.06 in steps of 0.005, at N = 14 to 18: 115 runs a corner. It used the same
driver, "before" at 16:07 UTC and "after" at 16:05 UTC on 2026-12-21.

| corner | bandwidth before | bandwidth after | lock control before | after | slowest lock before / after |
|---|---|---|---|---|---|
| tt | 9.20 to 12.50 MHz | 7.25 to 12.26 | -125 to -1 mV | -80 to +48 | 2.590 / 2.858 µs |
| ss | 6.21 to 11.49 (12 under 7) | unchanged | -170 to -1 | unchanged | 2.834 / 2.834 |
| ff | 9.46 to 13.89 (25 over 13) | 7.88 to 11.29 | -77 to 0 | -41 to +47 | 2.886 / 2.890 |

**Not fixed here.**

1. At ss a lock near mid gives 6.2 MHz even on the top code. That is the
   design review's LR-5, the gm's range at ss. ss passed only because its
   lock controls lie low, on the steep part of the curve. The move rule does
   not change ss.
2. The lock flag can rise while the sub-sampling detector is still pulling
   in. This happens when the loop closes within about 0.05 % of its
   frequency, the FLL stays quiet and the phase starts near the detector's
   unstable null. The gm is then slew-limited, and the phase reaches T/4 and
   pulls in over 0.5 µs. While it does, the ring's tap edges cross the
   sampling instant, and the model's check "ring cycles in a reference cycle
   while locked" stops the run. The phase never slipped, and the loop
   settled by 2.4 µs (tt, ring_f x 1.05, N = 15). In the sweep this stopped
   1 run before the fix and 3 after: a move closes from mid more often, near
   the exact frequency. None of the C6 cases is affected.
