# loop_filter: the trim step settled in 65 ns at ss against 64

**Failed.** The first ladder (vsel[2:0]: the two-bit filter's switches and
256-fin mux, the string's middle split into 8 units) was judged on every
step the logic can ask.  The trim's own step, +dV -> -dV (0.19 V at ss),
settled to 1 mV in 64.96 ns at ss against the logic's 16-cycle wait of
64 ns; every other step was within 62.6 ns (`signoff sim
signoff/romsa.toml bias --corner ss -j 1 --out build/s/bias-ss`,
2026-12-22 03:11 UTC, 1.3 minutes).  The bench had judged only the 0.1 V
step mid -> +dV (50.1 ns at ss in run C10), so the two-bit filter carried
the same 65 ns in its trim step unseen.

**Cause.** C1's charge flows through Sx, the mux, the string and Sn in
series.  Operating points at ss with 100 uA pushed through (code 001):
Sx 295, mux 60 + 43, string 124, Sn 163 Ohm, 0.69 k in all, so
tau = 0.69 k x 18.4 pF = 12.6 ns and ln(190 mV / 1 mV) tau = 66 ns.
Sx (72 fins, gate at vdd, source near vdd/2 + 0.05 V) was the largest
part.  Sx and Sn cannot grow: the leakage limit (1 nA at ss, a node at
0.2 V) allows about 108 lvt fins a side, and the vcp side (Sp + Sx) had 104.

**Fix.** Fins moved from Sp to Sx (16 + 88: the vcp side keeps 104 fins,
so its leakage, 0.96 nA at ss); Sp carries only the gm's sub-uA current
and C2's charge.  The mux doubled to 512 fins a switch (off the filter
nodes, so no leakage cost; its line drivers doubled with it).  Variants
of the step alone at ss (ngspice on the bench's ladder deck, about 03:14 UTC):

| variant | +dV -> -dV at ss |
|---|---|
| as first built | 64.96 ns |
| mux 512 only | 59.81 ns |
| Sp 16, Sx 88 only | 60.56 ns |
| both (landed) | 57.41 ns |
| both, Sn 104 (vcn side at 0.96 nA) | 55.46 ns |
| both, string current doubled | 54.31 ns |
| landed, string at 0.55 mA | 63.61 ns |
| landed, string at 0.42 mA | 69.86 ns |

The string's current stays 0.83 mA (tt) while hold is high: less leaves no
margin.  Sn stays 96 fins, so neither side's leakage moved.  The held
levels under the bench's 5 uA disturbance moved with the smaller Sp
(tt: mid 2.97 -> 4.62 mV, +dV 104.25 -> 106.98, -dV -96.30 -> -95.10 mV);
the levels without it, which the model fits, did not (99.73 mV at tt).
Landed, the slowest step is 37.5 / 57.4 / 22.8 ns at tt / ss / ff (bias
bench, commit 20565d8, 2026-12-22 03:29 to 03:34 UTC).
