# bias bench: 6.5 minutes a corner, and trap ringing at a longer step

**Failed.** The bias bench took about 6.5 minutes a corner against a budget
of 3, most of it in the hold run (305 ns of loop_filter at 1 ps). With the
largest step raised to 10 ps and trap kept, `signoff sim
build/h3/romsa-h3.toml bias --corner tt -j 1 --out build/h3/bias-tt`
(2026-12-21, 05:20 UTC) stopped with "bias_en: an output never settled
within 2 %": every cgm_bias output current alternated between 9.69 and
10.18 uA from one time point to the next to the end of the run.

**Cause.** The bench stepped at 1 ps through circuits whose nodes move over
hundreds of picoseconds or more (cgm_bias settles in about 0.3 ns, the hold
in tens of ns). At a 10 ps step, trap's known ringing on a node without its
own capacitance (the diode current behind its 0 V meter) was no longer
damped by the short steps.

**Fix.** Every deck of the bench takes at most 10 ps (20 ps on the 1 us
supply ramp) and integrates with gear, which damps the ringing and settles
to the same current (9.936 uA at tt either way). The bench then took
1 min 25 s at tt (2026-12-21, 05:21 UTC), with figures close to those of
the 1 ps runs: 9.94 uA, settling 0.31 ns (0.29 ns before, with an ideal en
edge), hold settling 35.0 ns, filter leakage 0.19 nA. The same runs added a swing_bias deck (four delay cells on
its tail line, I*RL read against k*vdd) and buffered logic edges on en,
hold and vsel. An en transient of that deck at 10 ps stopped with
"Timestep too small" at ff (1 ps ran, in 3 min 48 s), so it is an
operating point with en high.

Final runs, `signoff sim build/h3/romsa-h3.toml bias --corner C -j 1 --out
build/h3/bias-C` (2026-12-21, 06:04 to 06:08 UTC; the configuration adds
swing_bias and delay_cell to the bench's cells):

| corner | tt | ss | ff |
|---|---|---|---|
| cgm_bias output, settling to 2 % | 9.94 uA, 0.31 ns | 10.55 uA, 0.35 ns | 10.34 uA, 0.27 ns |
| start-up at 1 ns and 1 us ramps | yes | yes | yes |
| swing_bias I*RL against k*vdd | 249.3 mV, -1.08 % | 235.9 mV, -1.48 % | 264.2 mV, -0.13 % |
| filter leakage, hold low | 0.19 nA | 0.96 nA | 0.30 nA |
| hold settling, 0.1 V step to 1 mV | 35.0 ns | 50.1 ns | 21.4 ns |
| wall time | 1 min 9 s | 1 min 15 s | 1 min 40 s |

