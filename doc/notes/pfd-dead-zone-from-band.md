# pfd_dz: a gate-delay dead zone cannot fit its window; D from the ring's band

**What failed (TR-3, LR-2).** The rule is D - |o| >= 25 ps and
D + |o| <= 5 T_vco/12 at every corner and N = 14..18, with o the divided
edge against the sampling instant at lock (o = d_div - T_vco/4, the
divider on phase 6 of 8).  The old qualifier gave D = Dq - t_rst, an RC
delay less the PFD's reset path: 54 / 75 / 35 ps at tt / ss / ff (pfd_cp
bench, 2026-12-20).  With d_div 59 / 78 / 45 ps, ff at N = 14 has
|o| = 26 ps and needs D >= 51 ps; ss at N = 18 has |o| = 22 ps and needs
D <= 70 ps.  A gate-delay D spreads 2.2:1 over the corners and cannot meet
both; ff had 34.5 - 18 = 16.5 ps of margin.  The NAND qualifier also passed
runt pulses near the edge (loop run P at tt: up pulses peaking 0.1 to 0.7 V).

**Cause.** D was a difference of an RC delay and gate delays, while the
window scales with the ring's period, which is almost wholly
R x C x C_node(band): the ring tune of 2026-12-21 gives T = 121.5 ps at
band 0 and 464 ps at band 31 at tt, 87.7 / 312.7 ps at ff, 161.4 / 643.9 ps
at ss (`benches/lib/ringtune.py`, Vc = 0, 05:11-05:15 UTC).

**Fix.** The qualifier is timed from the ring's band (pfd_dz takes
band4..band0):
- lead = qu and not qd (a NOR of qub and qd) charges R1u (30 kOhm) into a
  band-switched capacitance (0.25 fF fixed, binary units of 0.128 fF), so
  the lead must last D before the pulse is qualified.  The lead ends when
  the other flip-flop fires, not at the reset: the two flip-flops' clock to
  output delays cancel and the reset path takes no part.  D follows R x C
  and the band, as the ring's period does: D ~ T_vco/4.
- up = qu and (ud or up): once qualified the pulse holds itself until the
  PFD resets, so the pump sees a whole pulse or none.  The lagging side's
  lead is high only between the two flip-flops' resets (a few ps), so up
  and dn are never high together.
- The reset gained two inverters (~20 ps): the pulse near the edge lasts
  from the latch's decision to the reset, and at ss a late decision had
  left 13.8 ps of pump current with the NMOS switch hardly on.
- First cut: a 4-high NMOS stack (qu, ud, qdb, da) as the qualifier gate
  gave D of 120-160 ps at tt band 12 (its threshold sat high on the slow
  ramp, and the race against qdb was lost); the NOR-driven lead replaced it.

**Figures** (pfd_cp bench, the runs of `pfd-cp-loop-rules.md`,
2026-12-21 06:46-07:00 UTC): dead zone +62.4 / -64.4 ps at tt band 12
(T/4 = 61.5), +66.3 / -68.4 at ss band 7 (64), +60.4 / -62.5 at ff band 23
(63); tt band 31 gave +110.1 / -114.1 (116; deadzone.measure, build/h1/p12,
05:20 UTC, before the cp's bias change).  D - |o| is 37.6 ps or more and
the upper margin 7.5 ps or more at every corner and N = 14, 16, 18; no
coincident pulses; the least qualified pulse is 45 ps of pump current
(after the reset was lengthened by two inverters: 13.8 ps at ss before).

**Still open.** The band chosen by the search sets D; a band one step off
moves D by 2.8 ps, and at ss N = 18 the upper margin is 7.5 ps.
