# ring: a fixed slow-path RC gave a 1:5 tuning range

**Failed.** With the slow pair behind a fixed gate RC (2 k x 20 fF, ~45 ps),
band 0 at tt ran 2.2 GHz at Vc = -0.3 V, 4.3 GHz at 0, and 11 GHz at
+0.3 V (ringtune, tt, 2026-12-20). With 500 ohm x 10 fF it still spanned
5.9-9.1 GHz. The target is about +-10 % of f.

**Cause.** The ring's frequency on the slow pair alone is set by
atan(w tau_L) + atan(w tau_g) = 45 deg, so the tuning ratio depends on
tau_g/tau_L. A fixed tau_g gives a ratio that changes with the band: too
large at the fast bands and nearly nothing at the slow ones.

**Fix.** The slow pair's gate network carries its own binary band caps
(0.65 fF unit, switched by the same band bits). tau_g = 400 ohm x C_gate
stays near 0.13 of the load's R*C in every band, which gives a ratio of about
1.2. tt now spans 7.40-8.70 GHz in band 0 and 1.96-2.28 GHz in band 31.
