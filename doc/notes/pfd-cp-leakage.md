# cp: idle leakage above 1 nA at ss

What failed: with rvt switches (5 fins) the idle leakage into vcp and vcn
was 2.8 nA at ss (125 C), and 2.0 nA with en low (DC run at vdd/2).

Cause: an off rail-side switch passes its whole off current through the
still-biased mirror device: the node between them drifts to the output level,
so there is no stack effect. pmos_rvt leaks about 0.8 nA a fin at ss and
0.35 V, three times nmos_rvt, so the PMOS leakage into each output was not
balanced by the NMOS leakage out of it. Two switches in series cut this only
by about 2.4 (1.1 nA with sram flavour), and cost headroom.

Fix: switch flavours that leak alike at ss, pmos_sram and nmos_rvt (both
about 0.26 nA a fin at 0.35 V), 10 fins each, so the two leakages on each
output cancel: < 0.5 nA over vdd/2 +- 0.15 V at ss, pA at tt and ff.
The cancellation rests on the n/p leakage ratio: at a skewed (fast n / slow
p) process it would not hold; the kit's corners here are tt, ss, ff only.
