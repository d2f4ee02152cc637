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
