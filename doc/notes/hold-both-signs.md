# hold: model and transistors agreed for one sign of the step only

**Failed.** The hold bench judged a +10 ps start only. With a −10 ps start
from the same calibrated state the model missed model_agreement at tt:
step_error_pct 11.05 (+) and 30.04 % (−) (run T1 below). Split into the part
of the transistor-minus-model difference that reverses with the step (half
the difference of the two runs) and the part that does not (half the sum):
0.777 ps reversing, −1.867 ps common, at its largest, against a 10 ps step.

**Diagnosis (T1 and a hand sweep).**

- The start is a state the loop holds. The calibration ends in lock: the
  control's common mode at its three sampling instants 341.89, 341.79,
  341.80 mV, 343.18 to 343.32 mV mid-cycle; the hold moves the control by
  +0.059 mV only (T1, tt). The settle run's common mode falls from the
  pre-run's preset (344.87 to 341.87 mV at its five instants), and is
  settled before the calibration, as the note on the calibration's common
  mode planned.
- The common mode moves with the held sample, not with the start. Cycle
  means in the +10 ps run: 344.21, 344.91, 344.81, 344.39, 343.95, 343.62,
  343.41, 343.30, 343.27, 343.27 mV against 343.19 in lock, with held
  samples of +48.4 to +12.8 mV; in the −10 ps run it rises too (342.60 to
  342.96 mV at the instants, held −33.6 to −39.5 mV). Inside a cycle it is
  flat (the sampling pulse's dip is the same as in lock). A fit of the +10
  ps run's cycle means gives about 0.64 V/V² on the held sample squared.
- The gm's output common mode is even in its input: a DC sweep of the gm
  with its outputs on a floating 0 V source (benches/model/gm_table.sp's
  deck, code 9, tt) gives 350.03 mV at 0, 351.03 / 351.07 mV at −50 / +50 mV
  of input (input common mode 0.596 V), 1.3 mV at 0.576 V; with the pump's
  outputs on the gm's, the same (hand decks, 2026-12-22 about 21:22 UTC). The
  CMFB does not hold it. The ring follows the common mode at 0.32 GHz/V at
  the lock control (two ring tunes at ±10 mV, tt), so 1.6 mV for 20 ns is
  about 2 ps: the common part.

**A stiffer CMFB, tried on the gm alone.** The same DC sweep with the
CMFB's y-to-w mirror made stronger (hand decks of gm.sp, tt, pump on the
outputs, 21:42 UTC): the common mode at −50 / 0 / +50 mV of input

| Npw fins, Rpw | −50 mV | 0 | +50 mV | rise at 50 mV |
|---|---|---|---|---|
| 4, 800 kΩ (as landed) | 350.95 | 349.94 | 350.98 | 1.04 mV |
| 4, 400 kΩ | 320.75 | 320.12 | 320.77 | 0.65 mV |
| 8, 400 kΩ | 310.22 | 309.56 | 310.24 | 0.68 mV |
| 8, 200 kΩ | 292.67 | 292.17 | 292.68 | 0.51 mV |
| 16, 200 kΩ | 280.02 | 279.47 | 280.03 | 0.56 mV |

Four times the mirror's gain halves the rise at best and moves the common
mode 30 to 70 mV down, which the ring follows (about 10 to 20 MHz at
0.3 GHz/V) and which the CMFB's reference would have to take back: a
re-centred gm, not a sizing change, and not landed here.

**Fix chosen.** The circuit's mends (a ring that does not follow the common
mode; a stiffer CMFB in the gm) change the ring, sampler, pfd_cp and model
benches' rows at every corner, more than the time allowed to verify. The
model carries the path instead (doc/model.md: ring_cm_gain, gm_cm_k,
cm_tau): the ring's frequency takes ring_cm_gain times the common mode,
which moves first-order towards gm_cm_k (isat/g tanh(g x/isat))², x the
held sample past the gm's offset. The hold bench measures them at its
corner: ring_cm_gain by two ring tunes at the lock control, gm_cm_k and
cm_tau from a short whole-deck run (cm_step) from the hold's start state
with the held sample 40 mV from lock's, the pump off and no sampling for
4 ns, beside the two hold runs. The committed fits of the model bench do not
carry the path (key cm_gain).

## Attempts

| # | model | tt + / − (%) | common / reversing (ps) | ss + / − | ff + / − |
|---|---|---|---|---|---|
| T1 | no common-mode path | 11.05 / 30.04 | −1.867 / 0.777 | | |
| A | path from the gm's DC sweep (0.616 V/V², tanh form) and its step with the filter and pump (0.84 ns), ring 0.323 GHz/V | 6.05 / 19.12 | −0.732 / 0.988 | | |
| B | path from the whole deck (cm_step: +1.313 mV for a held sample 5.50 → 45.50 mV, τ 1.72 ns, gm_cm_k 0.824 V/V²), ring 0.323 GHz/V | 8.31 / 14.98 | −0.391 / 0.990 | @SS@ | @FF@ |

Runs: T1 `signoff sim signoff/romsa.toml hold --corner tt --out
build/s/two-tt` (commit of the two-sign bench, 2026-12-22 21:25 to 21:40
UTC); A is the model of T1's own runs and start states with the path's
parameters of `model/fit.py` (a measurement since replaced) from T1's header,
run by hand at 21:37 UTC (not a bench run). Attempt A left a −0.73 ps
common part: the gm alone gives 1.0 to 1.3 mV at 50 mV where the whole deck
gives about 1.6, so the path is now measured on the whole deck.
B: `signoff sim signoff/romsa.toml hold --corner tt --out build/s/b-tt`
(commit f2a99d8, 2026-12-22 21:41:52 to 21:55:40 UTC, 13.8 minutes, beside
nothing else of this branch); @SSRUN@; @FFRUN@.

Run B at tt, phase error at the sampling instants (ps):

| run | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| + transistors | +11.01 | +10.45 | +9.35 | +8.11 | +6.92 | +5.88 | +5.00 | +4.26 | +3.65 | +3.13 | +2.69 |
| + model | +11.02 | +10.42 | +9.23 | +7.88 | +6.57 | +5.39 | +4.37 | +3.51 | +2.80 | +2.23 | +1.77 |
| − transistors | −8.63 | −8.63 | −8.39 | −7.88 | −7.16 | −6.27 | −5.28 | −4.23 | −3.16 | −2.10 | −1.11 |
| − model | −8.63 | −8.38 | −7.80 | −6.98 | −6.02 | −5.01 | −3.99 | −3.00 | −2.07 | −1.22 | −0.46 |
| common part | 0 | −0.10 | −0.23 | −0.33 | −0.39 | −0.39 | −0.33 | −0.24 | −0.13 | +0.01 | +0.13 |
| reversing part | 0 | +0.14 | +0.36 | +0.56 | +0.74 | +0.87 | +0.96 | +0.99 | +0.97 | +0.89 | +0.78 |

held = 1 in both runs, power 3.1581 mW and spur −49.41 dBc (the + run, as
before). The reversing part grew from 0.78 to 0.99 ps: with the common
part taken out, what is left is mostly the loop's own response, the model's
transistor-minus-model difference growing with the step's sign (the model
corrects a little faster than the transistors in both runs).

**Both signs placed.** The −10 ps run starts at −8.63 ps at tt (the + run at
+11.02): both sit about +1.2 ps from where they were placed, so the −
run's figure is taken against a smaller start. The placement is the
bench's as reviewed; it is not corrected here.
