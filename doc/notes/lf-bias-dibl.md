# cgm_bias: the hand-sized resistor gave 2.7x the current

**Failed.** The beta-multiplier resistor was sized from the weak-inversion law,
I*R = n*Vt*ln K with K = 8: R = 4.6 k for 10 uA. At tt it gave 27 uA
(operating-point run, 2026-12-20).

**Cause.** At 27 uA the 2-fin reference diode N1 sits in moderate inversion at
Vds 0.44 V, while N2 (16 fins) has only 0.14 V across it. At 20 nm, DIBL makes
the threshold depend on Vds. That adds tens of mV to dVgs, a term that does not
depend on R.

**Fix.** R was set by simulation to 9.8 k (10 uA at tt). At 10 uA the two Vds
are closer (0.34 V and 0.29 V). The current is 9.9-10.6 uA over the three
corners. I*R (ib_r_product) is not constant: it is PTAT plus DIBL, from 8.3 at
ff to 12.7 at ss. What tracks 1/R is the gm of a device matched to the core
(gm = I/(n*Vt) ~ ln K / R), or a degenerated transconductor's Gm ~ 1/R_deg. The
integrator should rely on the second.
