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

**Probed again** (build/s3/probe, 2026-12-21 10:10 to 10:30 UTC, the
pre-run deck at ff with a 2 ps step, 1 ns): with `.option method=gear`,
`xmu=0.3`, `abstol=1e-10`, `vntol=1e-5`, `reltol=1e-4` it still stopped
between 0.23 and 0.30 ns; with the reference buffer replaced by a 2 kOhm
resistor the trouble moved to node ref; with the divider's release at
0.2 or 0.5 ns it stopped at 0.23 and 0.30 ns.  With `chgtol=1e-16` it ran
the whole 5.25 ns, but 2992 points in 123 s, no faster than the 1.5 ps
step (3520 points in 121 s), so nothing is won.  A 1.5 ps run saving every
vector shows what happens at 0.29 ns: the supply current jumps from 6 to
30 mA as the output buffers' (cml2cmos) drivers and the TSPC divider
switch for the first time; their AC-coupled first stages start at their
own switching point.  Giving those coupling nodes an initial state moved
the stop to 0.09 ns.

**Since.** The calibration and hold runs continue from the pre-run's
state (every node's voltage 0.2 ns before their first reference edge), so
they skip the pre-run's 4.2 ns again; they try 2 ps first.  At ff a
2 ps step stops there too (within seconds: build/s4/hold-ff), and the
runs keep 1.5 ps.

**Again with the sliced gm.** The hold run at ff, from the calibration's
state, stopped with "Timestep too small" 12.2 ns into its ten cycles at
1.8 ps (`signoff sim signoff/romsa.toml hold --corner ff`, scratch branch,
2026-12-21 23:40 UTC). The corner's step is now 1.5 ps, which C3 and C4
ran before; it is chosen ahead for every run of the bench and the model's
fit at ff.

**Since.** The runs from a saved state at ff (settle, cal, hold, hold_neg,
cm_step) take 1.8 ps as one chain, and all again at 1.5 ps where ngspice
stops on it; the pre-run and the tune keep 1.5 ps (the note on the hold and
loop benches' cost, with the whole-chain runs that set it).
