# loop: the settling run

The whole transistor deck runs at 33 to 40 steps a second, so a settle
takes hours a corner (loop-deck-speed.md).  The loop bench therefore
settles analog/loop_core.sp, every block but the ring and the divider, in
transistors, with the ring and the divider path as behavioural views
fitted at the corner in the same run.  The ten-cycle run on the whole
transistor deck is the hold bench.

## What the bench does

1. Band and tuning, on the transistor ring loaded as in the loop
   (benches/lib/ringtune.py: sampler, pulser, gm and buffers on the
   phases, control common mode from the gm's CMFB).  A 5-bit search at
   Vc = 0 as the logic does, the nearer of the two bands that border
   4 GHz, then f(Vc) at five points 50 mV apart about the control that
   the band's mid frequency points to, inside the window the gm holds.  A
   cubic through them is the view's f(Vc), and its span the window that
   the control must stay in.
2. The fit deck (benches/loop_fit.sp, 5.6 ns at 1 ps): the ring at that
   band and at the cubic's 4 GHz control, loaded as in the macro (four
   cml2cmos, the sampler and its pulser into the gm, the replica pulser),
   the transistor divider clocked from ph2n - ph2p, and one delay cell
   held at its crossing with 10 uA into one output.  It gives the
   frequency there (the cubic is moved by the difference), the swing,
   common mode and crossing slew of ph0p - ph0n, the output resistance,
   the divider path's delay and rise time, and the sampling instant
   (replica pulseb rising) after the reference edge.
3. The views (benches/views/): a phase integrator for the ring, each
   phase a shaped sine through the output resistance into the node
   capacitance, and div_clk read from the same phase 16 cycles at a time
   with the measured delay (see their headers).  The views alone then run
   as long as the settle with the control held (benches/views/check.sp):
   the frequency at the start and at the end, and the divided edge
   against ph0's crossing, which corrects the view's delay.
4. D from benches/lib/deadzone.py at the corner; the preset (control
   3.5 MHz fast on the cubic, C1 charged by .ic of vcp, vcn and the
   filter's x node); the ring's initial phase so that the first divided
   edge comes D + 30 ps before the first sampling instant.
5. The settling deck (benches/loop.sp): N = 16, trim 8, FLL on, trap,
   2 ps.  ngspice runs on its standard input: it stops every two ref
   cycles from cycle 34, writes its raw file, and the bench judges the
   trace so far; the run ends when it has settled, or fails at 76 ref
   cycles.

## Settled

The trace has one row a ref cycle, centred on the sampling instant.  A
cycle holds a qualified pulse when up or dn passes vdd/2 in it; fll_active
is read 0.3 ns before the cycle ends, so it reports the pulse of its own
cycle or of the one before.  The run has settled when:

| condition | from |
|---|---|
| no qualified pulse and fll_active low for 32 cycles after the last pulse | the trace |
| 16 ring cycles in each of those cycles (counted between ph0's rising crossings, in the cycle shifted by half a ring period) | the trace |
| \|x\| + tau \|dx/dt\| <= D - 10 ps, x the divided edge against the sampling instant in the last cycle, dx/dt its slope over the last 8, tau = R C1 = 10 kOhm res_scale 16 pF cap_scale | the trace, the corner |
| ph0's rising crossing within 5 ps of the sampling instant in each of the last 8 cycles | the trace |

The bench also fails a run whose control left the fitted window.
crossing_cycles counts the cycles up to the last qualified pulse.
tests/test_loop_measures.py holds the known answers.

## Phase state of the ring view

A node that integrated the whole 4 GHz would hold about 1000 cycles after
250 ns, and ngspice's relative tolerance (1e-3) would then blur the phase
by about a cycle.  The view integrates only f(Vc) - 4 GHz, which stays
within a few cycles; 4 GHz times `time` is computed in the sources.  The
view check of run loop-tt-c (`python3 tools/handrun.py loop tt --out
build/h4/loop-tt-c`, 2026-12-21 06:21 UTC) held the control at the preset
for 253 ns: the frequency over the last 20 ns was within 0.0001 MHz of that
over the first 20 ns (view_drift_mhz = 0.0000), and within 0.0003 MHz of
what the fit gives.

## Cost

The settling deck holds loop_core's FinFETs (300 in loop-tt-c; the bench
counts and prints them with the budget) and the views' B-sources.  In loop-tt-c, on the shared machine (load about 7 on 8 cores),
the measurements took 333 s and the settle 969 s at 131 steps a second,
126 000 steps for the 62 cycles: 21.7 minutes in all, over the 20 minutes
a corner that the plan allows.  On a quiet core the blocks ran at about
180 steps a second (20 ns at 2 ps in 55 s), which gives about 17 minutes.
