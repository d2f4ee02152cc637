# pfd_cp: bands by corner name, a latch in the operating point, and the pump's leakage hot

**What failed.** The pfd_cp bench at the corner crossings (`make
crossings`, `signoff sim signoff/romsa.toml pfd_cp --corner C --at ...`,
2026-12-21 16:10 to 16:15 UTC):

| case | result | nearest sign-off corner (run C6) |
|---|---|---|
| ss, −40 °C, 0.665 V, R 0.8, C 0.85 | dz_margin 23.29 ps against ≥ 25; every other row met | 37.46 (ss) |
| ss, −40 °C, 0.665 V, R 1.2, C 1.15 | every row met (dz_margin 43.19, dz_upper_margin 8.95 ps) | |
| ff, 125 °C, 0.665 V, R 0.8, C 0.85 | no figure: the divider path's operating point stops | |
| ff, 125 °C, 0.665 V, R 1.2, C 1.15 | no figure: the divider path's operating point stops | |

**Cause, bench.** Two things keep the bench from judging a crossing:
- It takes the bands of N = 14, 16, 18 and the ring's swing from tables
  keyed by the corner's name (BANDS, SWING_V: ss 9, 7, 5 and ff 27, 23, 19).
  At a crossing the ring is another ring: the ring bench of the same case
  puts 3.5, 4 and 4.5 GHz at bands 27, 22, 19 at ss −40 °C with fast
  passives, 26, 22, 18 at ff 125 °C with fast passives, and 9, 7, 5 with
  slow passives at either. So the first case's miss was measured at bands
  whose dead zone is far shorter than the loop would use. The dead zone's
  coarse sweep (0.8 to 1.25 of the quarter period expected from R·C) also
  misses the edge at ss −40 °C, where the dead zone is longer than R·C
  alone predicts.
- The divider path's three cml2cmos latches start the operating point at
  their balanced point (AC-coupled, self-biased inputs), and at ff 125 °C
  the solver stops there ("trouble with node xb14.cp").

**With the bench mended by hand** (a patched copy on the crossing's header:
the ring bench's bands and swing of that case, the coarse sweep up to 1.8
times the quarter period, and a `.nodeset` low on cp and high on cn of each
divider-path latch):
- ss, −40 °C, fast passives (16:32 to 16:37 UTC): every row met:
  dz_margin 59.33 ps, dz_upper_margin 9.41 ps, I_cp/I_sat 82.07 to 85.27,
  shortest pulse 54.2 ps, leakage 0.14 nA, no coincident pulses,
  fll_active right.
- ff, 125 °C, slow passives (16:43 to 16:48 UTC): dz_margin 49.56 ps,
  dz_upper_margin 37.73 ps, shortest pulse 49.5 ps, no coincident pulses
  and fll_active right, but **I_cp/I_sat 88.28 to 112.85** against 80 to
  110 and **leakage 4.36 nA** against 1.
- ff, 125 °C, fast passives: with the nodeset alone the operating point
  still stops, now at the CML input node ip14. With rshunt 1e10 in place of
  1e9 on the divider-path deck as well (16:56 to 17:01 UTC): dz_margin
  54.05 ps, dz_upper_margin 34.76 ps, shortest pulse 45.3 ps, no
  coincident pulses, fll_active right, I_cp/I_sat 83.93 to 109.74, and
  **leakage 4.62 nA** against 1. The solver is on an edge in that deck, as
  it is for the sampler's seeds at ss cold (note crossing-sampler).

**Cause, cp.** The pump cancels its switches' off currents on each output
by matching pmos_sram against nmos_rvt, which leak alike per fin at ss
hot. At ff hot both leak several times more and no longer alike, so
4.36 nA (slow passives) and 4.62 nA (fast) are left on an output. The
ratio window's upper end moves from 106.85 (ss) to 112.85 with slow
passives, the pump's 16.9 µA against the gm's saturated output of 150 to
192 nA over the trim codes; its cause is not traced.

**Mend (proposed, not made).**
- benches/pfd_cp.py: take the bands and the swing from a ring tune at the
  run's own conditions (as the divider bench runs the ring first), widen
  the coarse sweep, and put a `.nodeset` on the divider path's latches
  and rshunt 1e10 on that deck; then rerun the four crossings.
- cp: balance the leakage at ff hot as well as at ss hot (switch fins per
  flavour chosen at both, or a stacked switch with the middle node held to
  the output's voltage while off), and recentre the ratio window so that
  ff hot with slow passives stays under 110.

**Run of 2026-12-22 (make crossings on the blocks of commit 6f61732, 03:00 to
04:22 UTC).** The bench now tunes its own ring (CR-10), but it measured
nothing at any of the four crossings:
- ss, −40 °C, 0.665 V (both passive cases): the DC deck (dc.sp) found no
  operating point; ngspice names node xcgm.enb, cgm_bias's enable inverter.
  The model bench's gm table stopped the same way at ss −40 °C with slow
  passives, at trim code 10 only, and found its point with every node's floor
  at 1 GOhm instead of 100 GOhm (model/fit.py runs it again so, and says so).
  The same retry is the likely mend here; not made.
- ff, 125 °C, 0.665 V (both cases): the divider path's transient (divpath.sp)
  found no initial point (node ip14), the cml2cmos latch start described
  above; not mended.
