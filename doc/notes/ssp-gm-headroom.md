# gm: stage headroom over temperature

**Failed.** First two-stage cut (stage-1 loads to vdd, 0.25 V drop; stage 2 a
PMOS pair on a 0.3 uA PMOS tail): at ss the stage-1 pair sat at Vds 0.06 V
and the stage-2 PMOS source fell below its gate, so the lock slope was a
tenth of tt's and Vc = +-0.12 V moved the lock by +-65 ps (sampler bench, ss).

**Cause.** The stage-2 PMOS runs in deep weak inversion (1.5 nA a fin); its
Vsg moves ~0.1 V from ff cold to ss hot, and the stage-1 pair's source rises
at ss hot, while a resistor load puts x1/x2 at a fixed drop below vdd.

**Fix.** Stage-1 loads hang from z, a 1600-fin slvt PMOS diode below vdd
whose Vsg moves with temperature like the stage-2 Vsg; stage-2 tails are
resistors (no saturation headroom). Pair Vds >= 0.13 V and stage-2 Vsd
>= 0.1 V at every corner with the outputs at vdd/2 +- 0.06 V.

**Still short.** Gm*Rout is 17.5 at ss (26 at tt): the stage-2 PMOS has the
least Vsd there. Stacking it (two devices in series) to raise Rout was
tried and failed: the lower device went into triode at the high output and
Rout fell to ~1 MOhm; reverted.

**Failed again (2026-12-20, ss).** The sampler bench's DC decks fed the gm
10 uA/res_scale (8.3 uA at ss) while cgm_bias gave it 10.9 uA in the lock
runs. At that current the stage-1 load drop grew by 47 mV, the stage-2
PMOS had 0.067 V Vsd and the sinks 0.081 V Vds at the output extremes, so the
real Gm*Rout at ss was 12.5, not the 17.5 printed, and Vc = +-0.12 V moved
the ss lock point by +-2.3 ps.

**Cause.** A constant-gm current is ~T/R (I*R ~ n*Ut*ln K): 31% above
10 uA/res_scale at 125 C. Any drop made of it across a resistor moves with
temperature, and the stage-2 headroom at ss hot had no margin for it.

**Fix.** Stage 1 runs on a resistor tail: its current is (vdd - 0.125 V -
Vgs1)/R, ~1/R at every corner, so the load drop is a fixed 0.18 V. The
loads went from 30 k to 45 k (A1 x1.4) and stage 2 from lvt to rvt (its
larger Vsg takes the extra drop), Rd2 250 k -> 450 k to keep Gm ~2.1 uS at
tt. The bench's DC decks now use the current cgm_bias gives. Sampler
bench, hand runs of 2026-12-20 (ss 18:28, tt 18:36, ff 18:43 UTC): Gm*Rout
25.1 ss, 35.8 tt, 36.4 ff; Vc = +-0.12 V moves the lock point +0.88/-0.89 ps
at ss (0.76 ps from Gm*Rout and Ks; the rest is the 90% lock slope, note
ssp-hold-droop).

**Moved again (2026-12-21, I_sat raise, note ssp-gm-isat-raise).** With
the stage-2 tail at 2.2x and 122 k source resistors, the loads went from
45 k to 35 k (load drop 0.14 V): at 45 k the falling side's stage-1
device reached Vds 0.01 V at the sampled swing and compressed the output.
The stage-2 pair went from rvt to lvt to give the tail back its Vsd.  At
Vc = 0 with the output at vdd/2 + 0.06 V (DC, build/h1b/env/head.py,
07:07 UTC): tail Vsd 0.097 tt / 0.149 ss / 0.095 ff, stage-2 Vsd 0.175 /
0.096 / 0.198, stage-1 Vds 0.157 / 0.137 / 0.133.  The sinks went to
l = 40 nm for Rout (Gm*Rout 31 / 23 / 31).
