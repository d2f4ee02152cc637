# hold: at ff the error overshoots past its start (deck of commit 65d4238)

**Run** (`python3 tools/handrun.py hold ff --out build/h5/hold-ff-head3`
from a copy of commit 65d4238 carrying the bench, ff, 2026-12-21 05:40 to
06:01 UTC, 1.5 ps step): band 23, tuned control +20.39 mV, pre-run ring
3.99470 GHz, calibration +9.99 to +16.87 ps over one cycle (kick +2.08 ps
a cycle), lock control +25.80 mV.

| | |
|---|---|
| error a sampling instant (ps) | +10.07 +9.79 +6.78 +3.49 +0.17 -2.94 -5.92 -8.61 -10.87 -12.72 -14.22 |
| held sample (mV) | +89 +104 +90 +69 +48 +29 +12 -3 -15 -24 |
| control (mV, mean a cycle) | +26.17 +26.78 +27.05 +27.13 +27.08 +26.92 +26.67 +26.37 +26.07 +25.80 |
| ring cycles, fll_active | 16 in each; low in every report |
| held | 0: \|end error\| 14.2 ps > \|start error\| 10.1 ps |

**What the run shows.** The ring's frequency between kicks (crossings from
20 ps after one sampling instant to 80 ps before the next) follows the
control as the tune's gain says: 4.00189 GHz in cycle 10 at +25.80 mV, the
lock control, for 4.00208 GHz planned.  There the error still fell by
1.5 ps a cycle, so the kick a cycle was about +0.4 ps, not the +2.08 ps of
the calibration's first cycle; at tt (run hold-tt-head2) the same reading
gives about +0.9 ps against +1.43 ps.  Likely cause (not yet separated by a
run of its own): the kick is the charge the hold
capacitors share with ph0 when the switches close, and it depends on the
voltage they hold: in the calibration's first cycle they hold zero (as in
lock), in the hold run the sample of a late crossing (+90 mV), which is
nearer to ph0 at the moment the switches close.  So the kick shrinks as
the error grows: a second, proportional correction through the sampler's
own charge, beside the gm's.  With both, the loop at ff turns the +10 ps
step around in five cycles and overshoots.

**Open.** This is the loop's gain, not the bench's: TR-1's case (the
whole deck's gain unlike the blocks') in the transistor loop.  The model
should carry the kick (the sampler's charge on ph0 as a function of the
held voltage) before model_agreement can hold, and the loop's damping at
ff wants a look with it.

**Since.** On the present deck (gm and cp of 2026-12-21 06:25 UTC, band-timed
pfd_dz) ff holds: error +10.09 to -2.16 ps, kick +2.00 ps a cycle in the
calibration (build/h5/hold-ff-snap, 06:33 to 07:00 UTC; the tune there from
the unloaded ringtune of commit 65d4238, whose loaded form did not run at
ff that morning).

**On the final blocks** (gm with the 2.1x tail and the 13.5 uA pump, the
error read against the main pulser's falling edge; `signoff sim
signoff/romsa.toml hold --corner C -j 1`, 2026-12-21 from 08:10 UTC): ss
holds (+11.2 to -0.8 ps, kick +1.02 ps a cycle), tt does not (+10.4 to
-7.0 ps, kick +2.19 ps a cycle: the error crosses zero in cycle 6, the held
sample turns negative in cycle 7 and the control ends 0.08 mV below its
start, so the control's motion reads the wrong sign).  The same mechanism:
the preset gives back the kick measured with the held sample at zero,
while during the step the held sample is +40 to +50 mV and the kick
smaller.  The earlier form of the bench, which read the error against the
PFD's reference edge 10 ps after the sampling instant, started these runs
at +20 ps in truth and overshot further (run C1: tt +9.9 to -10.8 ps, ff
+9.9 to -18.6 ps as it read them).  Fix, open: a preset that gives back the
kick at the held voltage of the step, or a model of the kick in the loop's
design (the model bench).

**Cause, found since.** Not the held voltage: a calibration placed with no
error (the sampling instant on ph0's crossing, the held sample at zero)
measured the same +2.31 ps at tt, and the held nodes' preset already sat
at ph0's crossing level (576.3 mV against 575).  Run over two cycles
(`python3 tools/handrun.py hold tt --out build/s3/hold-tt`, 2026-12-21
10:27 UTC) the calibration gave +2.31 ps in its first cycle and +0.78 ps
in its second (ff, build/s3/hold-ff: +3.70 then +1.47 ps).  The first
reference cycle after the quiet pre-run carries a start-up transient of
its own, about +1.5 ps at tt and +2.2 ps at ff, that the cycles after it
do not repeat; a preset that gave it back every cycle left the ring about
1.5 MHz fast, and the error ran on through zero.

**Fix.** The calibration runs two cycles from the lock state (no error,
the held nodes at ph0's crossing level as the pre-run measures it) and
keeps the second cycle's kick.  With it, on the same deck: tt holds,
+10.32 to +1.82 ps, the error falling 12 to 14 % a cycle with no
overshoot, held sample +35.8 mV, control +0.64 mV, 3.07 mW, -49.5 dBc
(build/s3/hold-tt, 10:27 to 10:41 UTC); ff holds, +12.10 to -1.04 ps
(its placement 2.6 ps late from a common-mode move), 4.18 mW, -53.1 dBc
(build/s3/hold-ff, 10:15 to 10:50 UTC).  The bench's later form runs the
calibration and hold runs from the pre-run's state (doc/notes/hold-ff-step.md).
