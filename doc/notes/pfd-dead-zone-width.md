# pfd_dz: dead zone width off target

What failed: the first qualifier delay line (12 inverters, Dq about 59 ps at
tt) gave a dead zone of only about 4 ps; the second (22 inverters) gave
+68 / -70 ps (pfd_cp sweep, tt).

Cause: the reset pulse t_rst of the flip-flop PFD is about 55 ps at tt, not
the 30 ps estimated by hand (NAND, two delay inverters, NAND with en, a
2-fin driver into eight gates, then the flip-flop's own two stages). The dead
zone is D = Dq - t_rst, so the line has to cover t_rst as well. The charge
pump also needs about 10 ps of qualified pulse before any charge shows up.

Fix: 18 inverters (Dq about 88 ps), which leaves D near 50 ps at tt. D is a
difference of gate delays, so it scales with the corner's gate speed and
stays inside the 20..91 ps window the plan sets (|o| < D < T_vco/2 - |o|).

Later: the inverter lines were replaced by an RC qualifier (note "pfd_dz:
204 FinFETs, a quarter of the loop deck"); D is now 54 ps at tt.
