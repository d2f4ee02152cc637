# model fit: two runs that stopped at ff

**Failed.** The model bench at ff (`python3 tools/handrun.py model ff`,
2026-12-21) stopped twice in the fit (model/fit.py):

1. build/s9/model-ff, 12:39 UTC: the ring tune's second point (band 0,
   control -0.10 V) failed its operating point ("Transient solution
   failed" at time 0). The tune stepped through the controls at one band,
   each point starting from the last point's running state with a control
   0.05 to 0.17 V away.
2. build/s10/model-ff, 13:01 UTC: the kick run (ring, pulser, sampler and
   gm with two placed reference edges) stopped with "Timestep too small"
   at 0.49 ns, in swing_bias; it ran at 2 ps.

**Cause.** (1) At -40 C and 0.735 V the state of another control is too
far from the new one for the operating point's Newton steps; the ring
bench's tunes, which step through the bands at one control, never met it.
(2) The same limit as the hold bench's (doc/notes/hold-ff-step.md): at ff
a 2 ps step stops in the first nanosecond of a deck that holds the
pulser and the sampler.

**Fix.** (1) The fit runs one tune a control, each stepping through the
bands as the ring bench does. (2) The kick runs take their step from the
corner, chosen ahead, from the one table the hold bench uses too
(benches/lib/ngspice.py, corner_step: 2 ps at tt and ss, 1.8 ps at ff;
both kick runs of build/s10/model-ff2 ran again at 1.8 ps in build/s11). The bench then
ran at ff (build/s10/model-ff2, 13:06 to 13:22 UTC, 952 s): bandwidth
10.48 to 13.10 MHz over N = 14, 16, 18, peaking 1.40 dB, lock 2.77 us.
