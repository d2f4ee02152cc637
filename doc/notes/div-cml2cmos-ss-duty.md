# cml2cmos: duty 42 % at ss with the first driver

**What failed.** First cml2cmos (stages 2/2, 3/3, driver 8/8 fins into 30 fF):
duty 47 % at tt but 42 % at ss (4 GHz), with clk_out peaking at 0.56 V of
0.665 V.

**Cause.** At ss (125 C, 0.665 V) a PMOS fin gives ~17 uA into the load; the
8-fin driver slewed 30 fF in ~110 ps, so the output never settled and the
weaker pull-up shortened the high time.

**Fix.** A fourth stage and a 30/24-fin driver (taper 2 -> 4 -> 10/8 -> 30/24,
P a little wider): duty 49.7-50.1 % at tt, ss, ff (4 GHz), full swing up to
10.5 GHz at ff, still ~0.1 mW.
