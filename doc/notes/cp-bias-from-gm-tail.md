# cp: a fixed pump cannot hold I_cp/I_sat; the pump copies the gm's tail line

**What failed (TR-2, LR-2).** The rule is I_cp/I_sat between 80 and 110 at
every corner, N and trim code, I_sat being the gm's output with its input
at +- the ring's sampled swing (0.19 / 0.15 / 0.21 V differential at tt /
ss / ff).  With the gm of commit 65d4238 (stage-2 tails of 700 kOhm
resistors, 450 kOhm between the sources) I_sat moved with the trim code:
0.159 / 0.183 / 0.194 uA at codes 0 / 8 / 15 at tt, 0.132 / 0.165 / 0.180
at ss, 0.188 / 0.215 / 0.228 at ff (gm alone, DC, build/h1/env/gmsat.py,
2026-12-21 06:08 UTC), 1.21-1.36x within a corner against a window of
1.375x, and the 50 uA pump from cgm_bias put the ratio at 220-380.

**Cause.** Stage 1 is not saturated at the sampled swing: its output grows
with the trim code (A1 0.7x to 1.3x), and a resistor tail's current grows
as the conducting PMOS's source falls with it.

**Fix.**
- gm: stage 2 is one undegenerated PMOS pair on one tail current source,
  I_T = 148/12300 of a 1:1 copy of the gm's bias line (l = 200 nm, sram
  flavour).  The pair steers its whole tail once its input exceeds about
  4 n Ut, which stage 1 gives at the sampled swing even at code 0
  (tanh(2) = 0.96 at ss), so I_sat = I_T/2 at every code.  Gm2 = I_T/(4 n
  Ut) with I_T from cgm_bias (~n Ut ln K / R): Gm ~ 1/R as before.  The
  tail's mismatch is common mode only.  The CMFB's sink replica went from
  1/20 to 1/40 of y (the sinks carry I_T/2, 0.08 uA).  The gm's ports are
  unchanged.
- cp: no diode of its own; its ibias port is a gate input on the gm's bias
  line (loop_core joins the cp's ibias to ibias_gm; cgm_bias's ibias_cp
  output is left unused).  Mirrors 125 fins at the line's 50 nA/fin
  (7.3 uA at tt), switches 10 + 10 fins.
- An ideal source never biases the pump in the benches: pfd_cp and
  `benches/lib/deadzone.py` build cgm_bias -> gm -> cp as loop_core does.

**Failed on the way.**
- 4-fin switches degenerated the cp's mirrors by 20 %, and by 8 % more at
  ss than at tt (ss ratio 73); 10-fin switches.
- The tail and its diode at l = 100 nm gave ss 72.7-77.9 (the tail's Vsd
  is 0.18 V at ss against 0.11 at tt); 200 nm.
- A 1-fin copy of a 10-fin diode and a 26-fin tail (first cut) moved the
  sampler bench at ss: static_phase 5.19 ps against 3.70 with the old gm
  on the same bench and seeds (`signoff sim signoff/romsa.toml sampler
  --corner ss -j 1 --out build/h1/sampler-ss`, 06:00-06:12 UTC, and the
  same bench by hand with the old gm, build/h1/sampler-ss-oldgm, 06:14-06:23
  UTC); the sampler's share of the offset read 15.8 mV against 4.2.
  Cause: the seeds draw sigma 20 mV/sqrt(nfin) on every FinFET, so the
  1-fin copy spread I_T, and Gm, by tens of per cent a seed, which the
  bench's linearization (one nominal slope) reads as offset; the real
  loop would carry that Gm spread too.  Fix: diode and copy 200 fins,
  tail 148 fins against a 12300-fin diode (about 3-4 % a seed).
- At ~1 nA/fin an lvt PMOS diode's Vsg fell under 3 Ut at ss hot, where it
  no longer saturates, and the tail ran 47 % high against tt (ratio 65 at
  ss); the sram flavour keeps the diode's Vsg up.

**Figures** (DC, cgm_bias -> gm -> cp, build/h1/env/ratio.py and gmrout.py,
2026-12-21 06:24 UTC; the pfd_cp and sampler runs are in
pfd-cp-loop-rules.md):

| | tt | ss | ff |
|---|---|---|---|
| I_sat at codes 0 / 8 / 15, nA | 74.4 / 75.4 / 75.8 | 84.8 / 89.6 / 90.9 | 74.6 / 75.4 / 75.8 |
| I_cp (up = dn), uA | 7.26 | 7.96 | 7.78 |
| I_cp / I_sat | 95.8-97.7 | 87.6-93.9 | 102.6-104.2 |
| Gm at code 8, uS (before) | 2.09 (2.13) | 1.69 (1.66) | 2.76 (3.02) |
| Gm x Rout (before) | 36.7 (35.8) | 28.8 (25.1) | 36.1 (36.4) |
| output CM at Vc = 0, V (before) | 0.341 (0.344) | 0.300 (0.339) | 0.356 (0.365) |

**Still open.** The output common mode at ss is 32 mV under vdd/2 (it was
6 mV over): the CMFB's y-to-sink ratio does not follow I_T's rise at ss
hot.  The sinks keep 0.15 V at Vc = -0.12 V and Gm x Rout rose, but the
ring's steering pair sits on vcp/vcn; the ring bench at the gm's CM should
be read with it.

**The 28 mV operating point** (the whole deck with hold low and no .ic
puts vcp and vcn near 28 mV at tt).  Not a second state of the CMFB: the
gm with the loop filter and the cp, inputs at vdd - 0.125 V, returns to a
CM of 0.342 V from a 30 mV nodeset, old and new gm alike.  With the gm's
inputs at 0 V the CM is 31 mV (old gm 30 mV): stage 1 is off, its loads
pull x1/x2 to z, the stage-2 pair is off and only the sinks are left.  The
sampler's hold nodes, the gm's inputs, float through off switches in the
operating point and land near 0 V there.  The cure belongs to the deck:
an .ic or .nodeset on the hold nodes at vdd - 0.125 V, as the sampler
bench does (build/h1/env/cmfb2.py, cmfb3.py, 2026-12-21 05:35 UTC, on the
gm of 05:20).

**Superseded figures (2026-12-21).** The stage-2 tail is now 320/12300 of
the line with 122 k source resistors, and the pump 229 fins with 20 + 20
fin switches: I_sat 0.15-0.18 uA, I_cp 13.5-14.8 uA, ratio 82-107 (note
ssp-gm-isat-raise).  The bias scheme above is unchanged.
