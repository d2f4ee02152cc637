# ring bench: the drift run did not finish under the sign-off's load

**Failed.** In run C9 (`bash .ci/run` on a clean clone of 375647e,
2026-12-22 00:03 to 01:01 UTC) the ring bench stopped at its 20-minute
time-out at every corner and wire load, so its rows had no value and the
sign-off ended `SIGNOFF FAIL`. Alone on a quiet core the same bench took
3.5 to 4.6 minutes (single runs, 2026-12-21 23:29 to 23:58 UTC), its drift
run 2.5 of them.

**Cause.** The drift run holds the ring and its buffers for 405 ns at a
2 ps step (about 200k steps), one change up and one back, and it ran at
all six of the bench's corners and wire loads at once, among the
sampler's and the model's runs: the part before it took 7 minutes in C9
against 1.5 alone, and the drift run did not end in the 13 minutes left.

**Fix.** One change only, the one of the pair that switches off more band
capacitance (an off plate is the only slow node), 203 ns, and no drift run
at a doubled wire load, where no row reads it; the bench's time-out is 25
minutes. In run C10 the bench took 13.2 / 12.9 / 16.9 minutes at tt / ss /
ff (6.4 / 6.8 / 11.4 with the wire loads doubled), drift_pct 0.0004 /
0.0008 / 0.0002 %.
