# hold at +-20 ps: the reversing part misses its 20 % at tt

**Failed.** `make hold-pm20` runs the hold bench with a +20 and a -20 ps
start from one calibrated state at tt, ss and ff (held samples of 60 to
120 mV, past the small-signal range). Its goal is that the part of the
transistor-minus-model difference that reverses with the step stays
within 20 % of the step (reversing_part_pct). At tt it does not.

Run: `make hold-pm20` on commit 57e069f (the merged acquisition law,
common-mode path and filter fit), 2026-12-22 23:03:53 to 23:23:24 UTC, the
three corners at once beside one hold bench at tt, on the 8-core machine.
make exited with an error: the tt bench exits 1 because its -20 ps run is
not held (error grew).

| corner | step_error_pct + / - (%) | common part (ps) | reversing part (ps) | reversing_part_pct | held + / - |
|---|---|---|---|---|---|
| tt | 9.12 / 59.95 | -4.72 | +6.60 | **33.46** | 1 / 0 |
| ss | 6.02 / 17.64 | -1.72 | +2.15 | 10.86 | 1 / 1 |
| ff | 13.69 / 24.84 | -2.23 | +3.45 | 17.46 | 1 / 1 |

Phase error at the eleven sampling instants, tt (ps):

| run | trajectory |
|---|---|
| +20 transistors | +20.55 +18.73 +15.94 +13.18 +10.87 +9.07 +7.70 +6.57 +5.63 +4.80 +4.05 |
| +20 model | +20.55 +19.48 +17.37 +14.89 +12.36 +9.95 +7.78 +5.91 +4.38 +3.14 +2.18 |
| -20 transistors | -18.88 -19.67 -20.51 -21.11 -21.47 -21.61 -21.56 -21.35 -20.97 -20.43 -19.75 |
| -20 model | -18.88 -18.74 -18.26 -17.45 -16.43 -15.27 -14.01 -12.69 -11.30 -9.88 -8.43 |

ss: +20 transistors +19.13 to +7.59, model +19.13 to +6.43; -20
transistors -20.48 to -11.22, model -20.48 to -8.15. ff: +20 transistors
+21.38 to +6.50, model +21.38 to +3.58; -20 transistors -18.19 to -8.88,
model -18.19 to -4.90 (every instant is in the run's log,
build/hold-pm20/CORNER.log).

**Cause.** After the -20 ps start at tt the transistors' error grows for
five cycles and is still -19.75 ps after ten; the held sample stands at
-84 to -88 mV throughout. The gm's output common mode rises with the held
sample's square, whatever its sign, and the ring follows it at 0.32 GHz/V
(doc/notes/hold-both-signs.md): with a large negative sample the ring runs
fast, which holds the error negative, which keeps the sample large. The
model carries that path from a 40 mV step of the held sample (gm_cm_k,
cm_tau); at 85 mV it gives too little of it, and its loop corrects.

**Attempts at tt** (reversing_part_pct against 20 %):

1. The model as reviewed (no acquisition law, no common-mode path), copies
   of the bench at +-20 ps, 21:38 to 22:03 UTC: 36.2 %
   (doc/notes/ssp-acquisition-large-step.md).
2. With the sampler's acquisition law, the same runs: 36.3 %.
3. With the law, the common-mode path and the filter fit (this run):
   33.46 %.

The mend is in the circuit: a ring that does not follow the control's
common mode, or a CMFB that holds it against the held sample (keys
cm_gain, cm_window). Until then the miss stands in the open list (key
hold_pm20). ss and ff meet the goal.
