# hold: a start "in lock" from a free-running tune drifts away

**Run H1** (`python3 tools/handrun.py hold tt --out build/h5/hold-tt`, tt,
2026-12-21 05:06 to 05:21 UTC, deck of commit 65d4238; first form of the
bench: band and control from the tune, then pre-runs with the reference
held low until the ring was within 1 MHz of 4 GHz, band plates and all
but ph0 left at their operating point).

| | |
|---|---|
| band, control | 12, -35.18 mV (tune said -43.77 mV; first pre-run 12.1 MHz slow there) |
| placement | first sampling instant 4.149 ns, ph0's crossing +10.05 ps after it, divided edge +6.3 ps |
| error a sampling instant (ps) | +10.05 +12.80 +14.81 +16.75 +18.50 +20.03 +21.35 +22.46 +23.36 +24.06 +24.58 |
| held sample, mean | +143 mV (right sign: raise Vc) |
| control motion | +2.0 mV (right sign) |
| ring cycles | 16 in each of the ten |
| held | 0: the error grew; fll_active high until 24 ps into cycle 1 |

**Failed.** The correction had the right sign, but the crossing walked
away from the sampling instant by 2.8 ps in the first cycle and less in each
after: the ring ran slower in the run than in the pre-run that set its
control.

**Cause.** Two things the pre-run did not see.
1. The off band switches' bottom plates start at 0 V from the operating
   point; the ring's swing then charges them over tens of ns and the
   frequency creeps (the same effect benches/lib/ringtune.py describes for
   the tune).  The pre-run's frequency, fitted over 1 to 4.7 ns, was not the
   one ten cycles later.
2. Each reference cycle the sampler's switches connect ph0 to the hold
   capacitors (about 14 fF a side); the charge shared delays ph0 by a fixed
   amount each cycle.  A ring free-running at exactly 4 GHz therefore loses
   phase every cycle, and in lock C1 carries the control that makes this
   up.  A control tuned with the reference held low does not.

**Fix.** The deck's initial state charges every off plate to the swing's
low level (where a long run leaves it), and kicks all eight phases, not
ph0 alone; the pre-run then shows the same frequency in its first and
second halves.  A one-cycle calibration run of the real deck from the
pre-run's placement measures the error's change over the cycle; less the
ring's frequency error (pre-run frequency plus the gain times the
control's mean change) it is the kick a cycle, and the lock control is the
one at which the free ring gains that back.  The hold run starts there,
with the pre-run's crossing times scaled to the new frequency.

Second form of the bench, deck of commit 65d4238
(`python3 tools/handrun.py hold tt --out build/h5/hold-tt-head2` from a copy
of that commit carrying the bench, tt, 2026-12-21 05:26 UTC): pre-run
3.98380 then 3.98370 GHz in its two halves (no creep), 16.2 MHz slow at the
tuned -42.85 mV; calibration: +10.04 to +27.32 ps over one cycle, the
control +0.28 mV, so a kick of +1.43 ps a cycle; lock control -30.59 mV
(ring free at 4.00143 GHz).
The hold run from there (same command, wall 05:26:35 to 05:46:11 UTC
with the machine loaded, 29.7 steps a second): error +10.53 ps at the
first sampling instant, then +10.74 +8.88 +6.60 +4.14 +1.69 -0.60 -2.67
-4.51 -6.09 -7.36 ps; 16 ring cycles in each; fll_active low in every
cycle's report; held sample +90 mV falling to +16 mV; control +0.92 mV;
held = 1, power 3.084 mW, spur -50.2 dBc.  The error passes through zero
in cycle 6 and reaches -7.4 ps, its change slowing from -2.5 to -1.3 ps a
cycle.

On the present deck (pfd_dz timed from the band, the cp on the gm's bias
line; the tune loaded as in the loop), `python3 tools/handrun.py hold tt
--out build/h5/hold-tt`, tt, 2026-12-21 06:38:49 to 06:58:06 UTC: band 12,
tuned control -25.79 mV, pre-run 4.00345 GHz (+3.45 MHz: the loaded tune
is within 4 MHz of the whole deck), kick +1.61 ps a cycle, lock control
-27.05 mV; error +9.90 ps to -6.53 ps over the ten cycles, 16 ring cycles
in each, fll_active low, held sample +59 mV mean, control +0.65 mV;
held = 1, power 3.064 mW, spur -49.9 dBc.

**Since.** The calibration runs two cycles from the pre-run's state and keeps
the second (the first carries a start-up transient of its own:
doc/notes/hold-ff-overshoot.md).
