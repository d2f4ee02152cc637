# sampler: held value droops through the off switches at ss hot

**Failed.** At ss the lock slope (mean gm current per ps of input shift)
was 65% of Gm*Ks, 90-100% at tt and ff, so every current error at the gm
output (its offset, Vc over Rout) moved the lock point 1.5x what the DC
Gm*Rout predicted: Vc = +-0.12 V moved the ss lock point twice the DC
estimate.

**Cause.** Between samples each hold node leaks through its off slvt PMOS
switch toward the mean of its input; both inputs have the same mean, so the
held difference decays toward zero. At 125 C the slvt switch (gate at vdd,
source within 0.125 V of it) lost 18% of the held difference over the
3.9 ns hold (droop probe, ss).

**Fix.** rvt switches and dummies (48 and 24 fins, for about the old Ron):
0.8% droop at ss; lock slope 90% of Gm*Ks at ss. Hold capacitance 13.5 ->
14 fF (C_s + gm input <= 15 fF).
