# bias: the ss-cold crossing stopped in bias_en's operating point

**Failed.** At the crossing ss, -40 °C, 0.665 V, fast passives (`signoff
sim signoff/romsa.toml bias --corner ss -j 1 --out build/s/bias-xss --at
temp=-40 --at vdd=0.665 --at res_scale=0.8 --at cap_scale=0.85`,
2026-12-22 03:34 UTC) the bench still stopped before any figure: bias_en's
operating point with en low failed ("Timestep too small", node ensrcb;
"Transient solution failed"), as in the run of the crossings recorded in
the note on the crossings' bias.

**Cause.** bias_en set `abstol = 1e-14` for that operating point, which ff
at -40 °C once needed, before cgm_bias held its en-low nodes with one-fin
PMOS.  At ss cold with fast passives that tolerance stops the solver.

**Fix.** bias_en takes the default abstol (1 pA).  Its decks at tt, ss and
ff give the same off currents to three digits (70.8 pA, 4.252 nA,
0.944 pA) and the same output currents (ngspice on copies of the corners'
decks, 03:37 UTC).  The whole bench then ran at the crossing (03:38 to
03:40 UTC, 1.5 minutes): bias_current 10.83 µA, settle 0.49 ns,
start-up 1, filter_leak 0.117 nA, hold_settle 46.3 ns (the trim step
+dV -> -dV), ladder levels within 0.001 % of K/4 of the trim points;
swing_ir -6.14 % misses its ±5 % there, swing_bias's known shortfall at
this crossing (the note on the crossings' bias).
