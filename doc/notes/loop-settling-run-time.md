# loop settling run: over 20 minutes at ss

**Failed.** The settling run at ss (L-loop-ss, `python3 tools/handrun.py
loop ss`, 2026-12-21 from 08:10 UTC, control preset 3.5 MHz fast) settled
only at cycle 74 of its 76 and took 23.1 minutes (the settle 18.3), over
the 20 minutes the bench may take at a corner.

**Cause.** After the edge crosses into the dead zone (cycle 8) the loop
still carries the preset's frequency error on C1, and the integrator sheds
it with the loop's slow mode, tau = R*C1 = 221 ns at ss: the test
|x| + tau*|dx/dt| <= D - 10 ps held only from cycle 56, and ph0 came within
5 ps of the sampling instant at cycle 74.  Both tails scale with the
frequency error the loop starts with.

**Fix.** The preset goes to 2.5 MHz, inside the 2 to 5 MHz the
specification's settling run allows (the divided edge still starts 30 ps
outside the dead zone on the early side).  Runs of 2026-12-21
(`python3 tools/handrun.py loop C --out build/s3/loop-C`, three at a time
with other runs on 8 cores):

| | tt | ss | ff |
|---|---|---|---|
| crossing time (cycles) | 9 | 7 | 12 |
| settled at cycle | 44 | 54 | 44 |
| lock_offset_ps; sample_offset_ps | -9.80; -0.56 | +8.53; -3.12 | -20.52; +3.46 |
| wall time (settle) | 15.3 min (10.3) | 18.3 min (14.0) | 18.0 min (9.8) |
