# hold: a 2 ps step stops at ff

**Failed.** The hold bench's pre-run at ff (`python3 tools/handrun.py hold
ff --out build/h5/hold-ff-head2`, from a copy of commit 65d4238 carrying
the bench, 2026-12-21 05:26 UTC) stopped at 0.297 ns with "Timestep too
small" (ngspice names node rb, the reference buffer's, which was idle).
Build-folder probes of the same deck (build/h5/hold-ff-head2/probe*.sp,
05:33 to 05:40 UTC): with the reference buffer's node at 1 fF, with the
divider's release moved from 0.3 to 0.5 ns, without the band plates'
initial state, and with a resistor for the buffer, it still stopped at
0.30 to 0.36 ns; with a 1 ps step it ran, and with 1.5 ps it ran to 1.5 ns.
At tt the same deck runs at 2 ps (kit notes: 3 ps stops there).

**Cause.** Not found in a block: the step, not the circuit, decides
(the fast corner's shortest time constants, cold and at 0.735 V).

**Fix.** The bench tries 2, 1.5 and 1 ps in turn on the pre-run, which
fails within seconds of starting when the step is too large, and keeps
the step that ran for the calibration and hold runs (the same deck up to
the first reference edge).  It prints `step_ps`.  ff at 1.5 ps takes
29 800 steps for the hold run instead of 22 300.
