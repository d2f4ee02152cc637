# ring: the tail current fell 13 % at the control's ends

**Failed.** The cell's settled swing (DC, inputs switched) was 0.249 V at
Vc = 0 and 0.213 V at Vc = +-0.3 V (operating-point sweep, tt, 2026-12-20).
In the ring, the swing fell 20 % and the frequency flattened on the fast side.

**Cause.** Two causes. First, the steering pair's gates sit at vdd/2 +- 0.15 V,
so on the low side the source falls to ~0.05 V and the split tail leaves
saturation. Second, the PMOS mirror's diode had |Vgs| ~0.4 V while its output
had only vdd - V(bf) ~ 0.3 V. At 20 nm DIBL, the mirror lost ~10 % at high
current.

**Fix.** The steering pair went to 32 fins (sources +20 mV), the PMOS mirrors
to 24 fins, and the NMOS diodes and tails to slvt, so the diode and output
Vds are close. Rdeg is 6 k with floors (below). The sum now falls 1.7 % at
Vc = +-0.1 V and 6.6 % at +-0.3 V. Not fixed: the ends keep that drop. The
loop locks near Vc = 0 after band search, so Ks holds where it matters.
