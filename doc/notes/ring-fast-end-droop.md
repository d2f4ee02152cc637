# ring: frequency fell at the fast end of the control

**Failed.** Band 12 at tt: 4.28, 4.39, 4.43, 4.41 GHz at Vc = 0, 0.1, 0.2,
0.3 V (ringtune, 2026-12-20). The tuning curve was not monotonic at the top.
The swing fell from 186 to 155 mV p-p.

**Cause.** Near full steering, one pair carries all the current at twice the
density. Its gm/I drops, the small-signal gain at the 45 deg point falls, the
amplitude shrinks, and the last of the steering adds no speed. The tail sum
also fell at the ends (see ring-steering-headroom).

**Fix.** Fixed floor devices (32 fins lvt, gate itail) on each tail keep
~18 % of the current in each pair. The weights then stay within 0.18-0.82.
Band 12 is now monotonic, 3.76 to 4.35 GHz over Vc = -0.3 to +0.3 V, and
R_g went from 330 to 400 ohm to win back the span. The top remains concave:
the slope is 1.36 GHz/V at mid and lower near +0.3 V.
