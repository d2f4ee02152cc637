# pfd_dz: 204 FinFETs, a quarter of the loop deck

**What failed (DR-8).** The whole transistor deck runs at about 40 steps a
second because every FinFET is evaluated every Newton iteration (see the
note "loop: the whole transistor deck runs at about 40 steps a second").
pfd_dz had 204 of the deck's FinFETs: two qualifier chains of 18 one-fin
inverters (72), a 7-inverter clear-pulse chain and a two-latch capture
flip-flop with its own clock inverter for fll_active (64), and flip-flops of
18 devices plus clock complements (42).

**Cause.** The qualifier delay Dq (about 115 ps) and the clear pulse were
made of gate delays, one inverter pair per 5 ps.

**Fix.** pfd_dz rebuilt with the same ports, dead zone and fll_active
definition, 98 FinFETs:
- qualifier: ud = qu through R1 C1 (40 k, 2 fF) into the NAND that forms
  up = qu and ud; the NAND's threshold on the slow ramp sets Dq.  Dq follows
  R*C, t_rst the gate speed, and D = Dq - t_rst stays inside the plan's
  window at every corner.
- flip-flops of 16 devices, no clock complement: an "armed" latch set while
  the clock is low and cleared by rst, and an output latch q = a and
  (clk or q) cleared through a.  The reset is one AOI (with not en) and one
  inverter.
- fll_active: the flag gate takes upb and dnb straight from the qualifier
  NANDs (no separate OR); the clear pulse is clr = not(refb or xc), with xc
  ref delayed by R2 C2 (11 k, 2 fF) and reset fast while ref is low; the
  capture master's pull-up is gated by ref itself, so it shuts at the edge,
  three gate delays before the clear can drop the flag.  div drives a dummy
  inverter of the same gate load as ref's extra gates.

**Figures** (pfd_cp bench, build/work/pfd2/run_{tt,ss,ff}, 2026-12-20
18:29-18:44 UTC; before: the same bench on the 204-device cell, 16:24-16:41
UTC):

| figure | tt | ss | ff | before tt / ss / ff |
|---|---|---|---|---|
| dz_pos_ps | 54.1 | 75.1 | 34.5 | 48.6 / 72.9 / 32.7 |
| dz_neg_ps | -54.4 | -76.4 | -34.5 | -50.4 / -76.5 / -34.4 |
| coincident_pulses | 0 | 0 | 0 | 0 |
| fll_active_ok | 1 | 1 | 1 | 1 |
| pfd_cp_power_uw | 15.5 | 12.7 | 20.1 | 16.8 / 13.9 / 21.6 |

Cost: the bench's 24 ns fll deck (pfd_dz and cp, tt, 23654 time points,
2026-12-20 18:46 UTC, two other simulations on the machine) took 51.6 s
against 127.6 s with the old cell, for the same Newton iteration count.

The clear ends at least 20 ps before a straddling dn pulse at every corner
(13-57 ps after ref's edge at tt, 17-87 at ss, 10-38 at ff, against dn ends
of 79, 111 and 58 ps), and fll_active stays right with ref low for only
40 ps at ss and ff (build-folder probes of the bench's fll deck).
