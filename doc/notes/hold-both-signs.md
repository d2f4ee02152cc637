# hold: model and transistors agreed for one sign of the step only

**Failed.** The hold bench judged a +10 ps start only. With a −10 ps start
from the same calibrated state the model missed model_agreement at tt:
step_error_pct 11.05 (+) and 30.04 % (−) (run T1 below). Split into the part
of the transistor-minus-model difference that reverses with the step (half
the difference of the two runs) and the part that does not (half the sum):
0.777 ps reversing, −1.867 ps common, at its largest, against a 10 ps step.

**Diagnosis (T1 and a hand sweep).**

- At tt the start is a state the loop holds (at ss it was not: below,
  attempt C). The calibration ends in lock: the
  control's common mode at its three sampling instants 341.89, 341.79,
  341.80 mV, 343.18 to 343.32 mV mid-cycle; the hold moves the control by
  +0.059 mV only (T1, tt); at ss it moved it by +2.608 mV (run b-ss). The settle run's common mode falls from the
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
4 ns, after the two hold runs. And the calibration now starts at the lock
control that the settle's own kick and free ring give, so the hold's start
is a state the loop holds at every corner (attempt C). The committed fits of the model bench do not
carry the path (key cm_gain).

## Attempts

step_error_pct of each sign (the row takes the worse), and the largest
common and reversing parts (transistors less model), at each corner run:

| # | change | tt + / − (%) | ss + / − | ff + / − | common / reversing (ps), tt · ss · ff |
|---|---|---|---|---|---|
| T1 | none (both signs judged) | 11.05 / 30.04 | 17.56 / 11.76 ‡ | 6.73 / 17.50 ‡ | −1.87 / 0.78 · +1.46 / 0.56 ‡ · −1.09 / 0.34 ‡ |
| A | model: path from the gm's DC sweep (0.616 V/V², tanh form), its step with the filter and pump (0.84 ns), ring 0.323 GHz/V | 6.05 / 19.12 ‡ | | | −0.73 / 0.99 ‡ |
| B | model: path from the whole deck (cm_step) | 8.31 / 14.98 | **23.31** / 17.67 | 14.77 / 12.10 | −0.39 / 0.99 · +2.04 / 0.53 · +1.34 / 0.71 |
| C | B, and the calibration started at the settle's lock control | 8.33 / 14.94 | 11.74 / 5.07 | 15.02 / 12.48 | −0.39 / 0.99 · +0.72 / 0.63 · +1.37 / 0.71 |

‡ not a bench run: the model run by hand (model/sim.py step, 21:37 to
22:40 UTC) from a run folder's start states and trajectories. T1 at ss and
ff: b-ss's and b-ff's transistor runs (the same decks as T1's bench) with
the path's gain set to 0; A: two-tt's runs with A's parameters.

Runs (`signoff sim signoff/romsa.toml hold --corner C --out build/s/NAME`,
2026-12-22 UTC, one to three benches of this branch at a time):

| NAME | commit | corner | from | to | minutes |
|---|---|---|---|---|---|
| base-tt (the bench before this change: + only) | a0cb243 | tt | 21:09:12 | 21:22:12 | 13.0 |
| two-tt (T1) | c63daf2 | tt | 21:25:43 | 21:38:07 | 12.4 |
| b-tt (B) | f2a99d8 | tt | 21:41:53 | 21:55:26 | 13.6 |
| b-ff (B) | 7176a40 | ff | 21:56:08 | 22:14:12 | 18.1 |
| b-ss (B) | 7176a40 | ss | 22:06:00 | 22:19:07 | 13.1 |
| c-ss (C) | f00ecee | ss | 22:21:46 | 22:34:28 | 12.7 |
| c-ff (C) | f00ecee | ff | 22:21:46 | 22:39:16 | 17.5 |
| c-tt (C) | f00ecee | tt | 22:35:36 | 22:48:19 | 12.7 |

A's parameters came from a hand measurement (the gm deck and two ring
tunes on T1's header, 21:30 UTC). A left a −0.73 ps common part: the gm
alone gives 1.0 to 1.3 mV at 50 mV where the whole deck gives about 1.6, so
B measures the path on the whole deck. cm_step gave, for a held sample
40 mV from lock's, +1.313 / +0.650 / +1.773 mV of common mode with
τ 1.72 / 1.65 / 1.22 ns (gm_cm_k 0.824 / 0.301 / 1.253 V/V²), and the
ring's gain at the lock control is 0.323 / 0.378 / 0.186 GHz/V (tt / ss /
ff, runs b-tt, b-ss, b-ff).

**B at ss, and the start.** B missed at ss (23.31 %) with a common part
that grew by about 0.2 ps a cycle in both runs. The hold moved the control
by +2.608 mV at its start at ss (+0.059 at tt, −0.031 at ff): the
calibration ran at the tuned control, not at the lock control, so the start
was not a state the loop holds, and over those 2.6 mV the model's table
slope and the common mode's own response to the move both enter. C starts
the calibration at the lock control that the settle's own kick and free
ring give (no extra cycles); the hold's move at ss is then +0.514 mV, and
the drift is gone: 11.74 / 5.07 %. Without the common-mode path C's runs
would give 4.94 / 11.01 % at ss and 6.70 / 17.36 % at ff (‡): the path
helps at tt and ff and costs a little at ss, where the common mode rises
only 0.3 mV in the hold runs.

Run C at tt, phase error at the sampling instants (ps):

| run | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| + transistors | +11.02 | +10.45 | +9.35 | +8.11 | +6.92 | +5.88 | +5.00 | +4.26 | +3.65 | +3.13 | +2.68 |
| + model | +11.02 | +10.42 | +9.22 | +7.88 | +6.57 | +5.39 | +4.37 | +3.51 | +2.80 | +2.23 | +1.77 |
| − transistors | −8.63 | −8.62 | −8.39 | −7.88 | −7.15 | −6.27 | −5.28 | −4.23 | −3.16 | −2.10 | −1.11 |
| − model | −8.63 | −8.38 | −7.80 | −6.98 | −6.03 | −5.01 | −3.99 | −3.00 | −2.07 | −1.22 | −0.46 |
| common part | 0 | −0.10 | −0.23 | −0.33 | −0.39 | −0.38 | −0.33 | −0.23 | −0.12 | +0.01 | +0.14 |
| reversing part | 0 | +0.14 | +0.36 | +0.56 | +0.74 | +0.87 | +0.96 | +0.99 | +0.97 | +0.89 | +0.78 |

held = 1 in both runs at every corner of C; power and spur (the + run) as
before the change: 3.1581 / 2.4287 / 4.4310 mW, −49.41 / −46.19 / −53.03
dBc. At tt the hold's move is +0.074 mV and cm_step gives +1.318 mV,
τ 1.720 ns.

The reversing part is the loop's own response: the model corrects a little
faster than the transistors in both runs (0.6 to 1.0 ps of a 10 ps step).
At ff the common part turns positive late in the run (+1.37 ps at the
eleventh instant), where the transistors' common mode has fallen back to
lock's while the held sample still stands at 30 mV: the path is not a
function of the held sample alone there.

**Both signs placed.** The −10 ps runs start at −8.63 / −10.19 / −7.99 ps
(tt / ss / ff, C) and the + runs at +11.02 / +9.79 / +11.73: at tt and ff
both sit 1.0 to 2.0 ps from where they were placed, so the − run's figure
is taken against a smaller start. The placement is the bench's as
reviewed; it is not corrected here.

**Cost.** The second hold run runs beside the first, one ngspice process
each, and cm_step after them (about 40 s at tt, 42 s at ff): the bench took
12.7 to 18.1 minutes a corner here against 13.0 for the one-signed bench at
tt on the same machine (base-tt), plus the fit's two ring tunes (about
10 s).
