# loop: the whole transistor deck runs at about 40 steps a second

**Measured (DR-8).** The full deck (analog/romsa_pll.sp with every leaf
cell, about 800 FinFETs then), trap, 1 ps maximum step, one ngspice thread,
20 ns from the operating point, band 12, run on 2026-12-20 by
build-folder probes of the loop bench's deck (`loop.make_deck`):

| corner | time points | wall | steps a second |
|---|---|---|---|
| tt | 20068 | 515.8 s | 39 |
| ss | 20068 | 493.1 s | 41 |

The machine was running five other single-thread simulations at the
time.  ngspice's own account of a 2 ns tt run: 6453 Newton iterations for
2014 time points (3.2 an accepted point) and 41.9 s of 47.8 s spent
loading the matrix, i.e. evaluating the BSIM-CMG devices (about 8 us a
FinFET an iteration).  `.option bypass=1` changed nothing (the compiled
model is evaluated every iteration); a 5 ps maximum step took 29
iterations a point and saved only half.

**Second probe, simulator options** (698 FinFETs after the pfd_dz cut;
3 ns at tt, band 12, seven probes side by side, 2026-12-20 22:13 UTC,
ngspice's `rusage all`):

| options | iterations / points | load time | steps a second |
|---|---|---|---|
| defaults (reltol 1e-3, vntol 1 uV, abstol 1 pA) | 9661 / 3014 | 69.3 s | 36 |
| abstol 1e-10 | 9616 / 3014 | 58.9 s | 42 |
| vntol 1e-5 | 9648 / 3014 | 66.5 s | 37 |
| reltol 2e-3 | 9570 / 3014 | 67.1 s | 37 |
| KLU | 9661 / 3014 | 64.9 s | 39 |
| sparse | 9661 / 3014 | 66.0 s | 37 |
| gear | 9728 / 3014 | 66.1 s | 38 |

Every option left 3.2 iterations a point; the spread of the load time is
the machine's, not the option's.  Only tolerances far too loose for this
loop (reltol 1e-2, vntol 1 mV, abstol 1 uA, 1.5 ns probe) brought it to
2.4 a point, while the gm holds the control with 57 nA.  The cost is
about 10 us a FinFET an iteration with the machine loaded, and nothing in
the simulator's settings moves it.

**Third probe, the step** (3 ns at tt, band 12, three probes side by side
with four loop runs, 2026-12-20 23:35 UTC): a 1 ps maximum step gave 3014
points, 3.2 iterations a point, 0.035 ns simulated a second; 2 ps gave
1514 points, 3.6 a point, 0.056 ns a second (1.6 times faster); 3 ps
stopped at 2.88 ns with "Timestep too small" at the constant-gm bias's
enable node.  So the step cannot grow past 2 ps on this kit, and at 2 ps
the 389 ns would still take about 1.9 hours.

**What it means.** The lock criterion needs 64 ref cycles with the FLL
quiet and about 20 to 30 more to acquire: 340 to 390 ns, 340 000 to
390 000 steps of 1 ps, 2.4 to 2.7 hours a corner at 40 steps a second.
CI allows 2 hours for everything (the previous stop, of 2026-12-20, was
refused because its CI run, with the loop bench allowed 300 minutes a
corner, had not ended after 7200 s).  To judge lock within 60 minutes the bench would
need about 100 steps a second, i.e. a deck of about 290 FinFETs: less
than half of today's 698 (ring 152, divider 166, pfd_dz 98, four cml2cmos 88, two
pulsers 52, loop_filter 49, cp 26, cgm_bias 24, swing_bias 20, gm 19,
sampler 4).  The leaner leaves still open (dummy phase loads that copy
only the buffer's input stage, the PFD fed from the sampling pulser, a
smaller filter decoder, differential band switches) come to about 150
FinFETs, not 400.

**Fix, partly.** The loop bench keeps its 389 ns at 1 ps steps, and CI
keeps its 2 hours: in `signoff/romsa.toml` signoff stops the loop bench
at 60 minutes, so its rows (lock_tt, lock, power,
ref_spur) fail in CI and stand in `signoff/pending` with the figures of
the whole runs made outside signoff (`make loop-tt`, tools/handrun.py,
which gives the bench the same header and cells with no time-out).
The whole CI run on a clean clone with this setting (run R of the README,
2026-12-21 00:56 to 02:34 UTC, with four other simulations on the
machine) ended `SIGNOFF OPEN` after 98 minutes; the loop's runs started
31 to 38 minutes in, once the ring's and sampler's runs had freed cores.
`loop_speed` in `signoff/pending` stays until the bench fits.

**Fix.** Lock is now judged by the specification's two runs: the settling
run (bench loop: analog/loop_core.sp in transistors, about 300 FinFETs,
with the ring and the divider path as views fitted at the corner) at 140
to 160 steps a second at 2 ps, 16 to 23 minutes a corner; and ten
reference cycles of the whole deck (bench hold), 16 to 26 minutes a
corner (doc/notes/loop-settling-run.md; the README's runs C1 and L).  The
whole deck's settle stays a make target (`make loop-whole`).
