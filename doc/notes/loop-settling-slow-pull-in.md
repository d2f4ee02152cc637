# loop settling run: not settled at tt and ss within 62 cycles

**Failed.** The settling run at tt (`python3 tools/handrun.py loop tt
--out build/h4/loop-tt-c`, 2026-12-21 06:21 to 06:43 UTC, on the pump
biased from the gm's tail, I_cp/I_sat about 93) did not settle within its
62 ref cycles.  Band 12, D 62.6 ps late and 64.7 ps early, the divided
edge started at -94.7 ps, the control preset 3.5 MHz fast (-25.9 mV
against a lock value of -28.2 mV, Kvco 1.47 GHz/V).

| cycles | what the trace shows (loop-tt-c) |
|---|---|
| 0 to 4 | the ring is still fast: the edge moves out to -98.4 ps while the FLL pumps down |
| 4 to 35 | the edge comes in at 1.0 to 1.8 ps a cycle, a qualified dn pulse in every cycle; the control falls to -29.4 mV (1.7 MHz slow) |
| 35 | last qualified pulse, the edge at -62.0 ps |
| 36 to 61 | fll_active low, 16 ring cycles in each; ph0 crosses 45 to 61 ps before the sampling instant and the held sample is saturated (sp - sn about -156 mV); after the filter's C2 has settled (cycle 41) the control falls 0.017 mV a cycle and the edge comes in at 0.5 to 1.0 ps a cycle, to -42.8 ps (ph0 -45.3 ps) at cycle 61 |

The bench ends with `locked = 0`, crossing_cycles 36, reason "26 cycles
since the last qualified pulse (cycle 35), 32 needed".  loop-tt-b, on the
same blocks a few minutes earlier, gave the same path within 1 ps.

At ss (`python3 tools/handrun.py loop ss --out build/h4/loop-ss-a`,
2026-12-21 06:43 to 07:06 UTC; band 6, D 64.4 ps, lock offset +25 ps) the
FLL let go after 14 cycles with the edge at -62 ps, and the edge then came
in at 0.2 to 0.6 ps a cycle to -51.0 ps (ph0 -76.6 ps, held sample
-147 mV) at cycle 61: `locked = 0`, crossing_cycles 14, reason
"|x| + tau |dx/dt| = 51.0 + 34.1 ps > D - 10 ps = 54.4 ps".

**Cause.** Both loops pull with about a sixth of the plan's current.  The
pump gives I_cp of about 7 uA (the plan: 40 to 55 uA), so a qualified pulse
of 30 ps outside the dead zone moves about 0.2 fC, and the FLL needed 34
cycles to bring the edge from 30 ps outside the dead zone to its edge
(having first let it run 4 ps further out).
Inside the dead zone the saturated sampling loop gives I_sat of about 70 nA
(the control's slope after cycle 41: 16 pF x 0.017 mV / 4 ns = 68 nA; the
plan: 0.4 to 0.6 uA).  Through R that moves the ring by at most
Kvco I_sat R = 1.47 GHz/V x 70 nA x 10 kOhm = 1.0 MHz, or 1 ps a ref cycle,
and C1 integrates it at 0.025 MHz a cycle.  Holding I_cp/I_sat at 93 keeps
the FLL's null inside the dead zone (LR-2), but with both currents about
six to seven times below the plan the pull-in from the dead zone's edge
takes longer than the run.  The edge's path is smooth and the count is right in
every cycle, so nothing but the pull's strength is at fault.

**Longer run.** The settling deck that loop-tt-b wrote, run on with a
later stop (build/h4/long-tt, 2026-12-21 06:19 to 06:50 UTC, judged every
8 cycles by the bench's own trace and judgement), settled: the criterion
holds first with 103 cycles of trace (about 415 ns).  crossing_cycles 35,
lock_offset_ps -5.0, sample_offset_ps -4.7, |x| + tau |dx/dt| 6.4 ps
against 52.6, the control at -28.19 mV against the fitted -28.22 mV.  The
edge came in from -62 ps at 1.0 to 1.4 ps a cycle until cycle 81, where
ph0 (-18 ps) brought the sampling loop out of saturation and the control
turned, and then settled within about 20 cycles.

**Fix, open.** Either the saturated sampling loop gets the plan's size
(I_sat of 0.4 to 0.6 uA, and the pump at the same ratio), which would
bring the pull-in within the 62 cycles, or the run's limit grows to about
110 cycles (440 ns), which at 130 steps a second is 28 minutes of settle
alone and does not fit in 20 minutes a corner.

With the pump and gm resized at 07:09 UTC the pull-in took 10 cycles at tt
(build/h4/loop-tt-d); that run failed only on the sampling instant
(loop-settling-sampling-instant.md).
