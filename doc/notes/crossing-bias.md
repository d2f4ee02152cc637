# bias: the constant-gm current, the swing loop and the filter switches at the crossings

**What failed.** The bias bench at the corner crossings (`make crossings`,
tools/crossings.py, `signoff sim signoff/romsa.toml bias --corner C --at
temp=T --at vdd=0.665 --at res_scale=R --at cap_scale=K --at wire_scale=1`,
2026-12-21 15:35 to 16:25 UTC, one run a case):

| case | row | figure | limit | nearest sign-off corner (run C6) |
|---|---|---|---|---|
| ss, -40 °C, R 0.8, C 0.85 | every row | no figure: bias_en's operating point stops ("Timestep too small", node ensrcb) | | |
| ss, -40 °C, R 1.2, C 1.15 | bias_current | 6.10 µA | 8 to 12 | 10.55 (ss) |
| ff, 125 °C, R 0.8, C 0.85 | bias_current | 16.34 µA | 8 to 12 | 10.34 (ff) |
| ff, 125 °C, R 0.8, C 0.85 | filter_leak | 2.19 nA | ≤ 1 | 0.30 (ff) |
| ff, 125 °C, R 1.2, C 1.15 | swing_ir | +9.22 % | ±5 | −0.13 (ff) |
| ff, 125 °C, R 1.2, C 1.15 | filter_leak | 2.23 nA | ≤ 1 | 0.30 (ff) |

The other rows were met wherever the bench ran (doc/crossings.md).

**Cause, bench.** bias_en sets `abstol = 1e-14` for the operating point
with en low, which ff cold once needed. At ss −40 °C with fast passives that
tolerance stops the solver. The same deck with the default abstol (1 pA)
converges both there and at the sign-off ff corner, with the same currents
(ngspice on copies of the two bias_en decks, 2026-12-21 16:26 UTC). The
whole bench with that line removed (a patched copy run on the crossing's
header, 16:28 UTC) gives 10.83 µA, settle 0.49 ns, start-up 1, filter
leakage 0.12 nA, hold settle 41.4 ns, and swing_ir −5.10 %, which misses.

**Cause, cgm_bias.** The core is a weak-inversion beta multiplier,
I·R ≈ n·Vt·ln 8, so its current goes as T/R. The sign-off corners pair heat
with large resistors (ss) and cold with small ones (ff), which cancel:
T/R is 332, 298 and 291 K at ss, tt and ff. The crossings reach 194 K
(cold, R × 1.2) and 498 K (hot, R × 0.8), and the current follows,
6.10 to 16.34 µA (2.68 : 1 against the 2.56 of T/R). This is what a
constant-gm reference does, and the blocks that use it take ratios (the
gm's Gm ∝ 1/R, I_cp/I_sat), which held at the crossings. The absolute
±20 % row cannot hold on this core over −40 to 125 °C.

**Cause, swing_bias.** The OTA loop has too little gain. Its input error
x − ref follows the tail gate voltage it must hold: +15.7 mV at itail
0.376 V (ss, −40 °C, R × 0.8), +8.1 mV at 0.346 V (ss, −40 °C, R × 1.2),
−0.4 mV at 0.291 V (ff, 125 °C, R × 0.8) and −19.7 mV at 0.265 V (ff,
125 °C, R × 1.2). Over the first three that is a gain of about 5 (20 nm
devices in a single stage); below 0.29 V the output device Nob enters
triode (the OTA's tail sits at 0.187 V) and the gain falls to about 1. The
replica then carries the error: +8.2 % at ff hot with slow passives (+9.2 %
at the cells), −6.5 % at ss cold with fast passives (−5.1 %). Operating
points of the bench's swing deck with the OTA's nodes printed, 2026-12-21
16:38 to 16:46 UTC.

**Cause, loop_filter.** Its switches Sp, Sx and Sn are lvt, sized for 1 nA
at ss hot. At ff hot the leakage at Vc = ±0.3 V (one node near 0.18 V) is
2.2 nA; at Vc = 0 it is 0.04 nA. rvt switches of the same fins give 0.31 nA
at ff 125 °C, but at ss −40 °C their on-resistance moves the held preset
under the bench's 5 µA disturbance from +103/−90 mV to +119/−72 mV (leak
and hold decks on a copy with rvt switches, 16:39 UTC), so rvt alone trades
one row for another.

**Mend (proposed, not made).**
- benches/bias.py: drop `.option abstol=1e-14` from bias_en (checked at ff
  and at the ss −40 °C crossing; tt and ss still to run).
- swing_bias: an OTA with gain in the tens (longer devices, or a second
  stage with its own compensation) and an output that reaches 0.25 V (a
  lower tail node, or rvt tail mirrors in the replica and the cells so that
  itail sits higher at ff hot); rerun the bias bench at the four crossings.
- loop_filter: a T switch (two lvt switches in series, the middle node
  tied to the tap while off) keeps the on-resistance at twice the fins and
  removes the leakage path from the filter nodes.
- bias_current: the row's ±20 % is a design value of a PTAT reference. It
  stays listed with these figures until the lead decides between a
  near-zero-TC current (which would give up constant gm) and a row on what
  the users need (Gm·R, I_cp/I_sat), which the crossings met.
