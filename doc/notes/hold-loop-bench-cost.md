# Hold and loop benches: CPU cuts

**Aim.** The hold and loop benches each a third or more off in CPU,
every figure they print kept within a stated tolerance (the CI's 200 CPU
minutes; run C14, a clean clone of fc35b41 on 2026-12-22 23:26 to
2026-12-23 00:18 UTC, took 330.2).

**Result.** The loop bench: its fit run (benches/loop_fit.sp, the ring and
divider path) takes the corner's step instead of 1 ps, about 25 CPU s a
corner at tt and ss and 10 at ff, 3 to 4 % of the bench; the settling run,
70 to 78 % of it, is the run the rows read and ends at the cycle the judge
settles on. The hold bench: at ff the runs from a state (settle, cal, the
two hold runs, cm_step) take 1.8 ps instead of 1.5, the whole chain at one
step, 17 % fewer of their steps (about 210 CPU s of the ff bench's
1750, 12 % there and about 5 % of the hold over its three corners); tt
and ss are unchanged. The
settle and calibration stay, the two hold runs stay whole, and what is
left that the hold's model never reads sits in model/fit.py (gm table,
acquisition), listed at the end. Neither bench reaches a third.

## Where the CPU goes

Run C14's files (build folder of that run, file times; eight benches at
once on 8 cores, so wall seconds under load):

| bench, corner | parts (s) |
|---|---|
| loop tt (530 s) | settling run 378 (44 cycles, 181 ns of 411 FinFETs at 2 ps); tune 61 (gm window 11, three band runs 24, five controls 26); fit run 56 (1 ps); dead zone 27; view check 7 |
| loop ss (652 s) | settling run 511 (56 cycles) |
| loop ff (568 s) | settling run 395 (44 cycles); fit run 59 (1 ps) |
| hold tt (1058 s wall, three ngspice processes at once in the middle) | hold 533 and hold_neg 557 (beside each other); acquisition (model/fit.py acq_params, three 28.8 ns pairs of 403 FinFETs) 427 beside them; settle 135; cal 70; cm_step 70; pre 45; tune 46; the fit 205: gm table 135, ring points 26, dead zone 32, common-mode gain 8, filter 3 |

Summed, the hold at tt is about 2090 CPU s: the two hold runs 52 %, the
acquisition 20 %, the gm table 6 %, settle and cal 10 %.

## The loop bench's fit run at the corner's step (cut)

The fit run measured the loaded ring at 1 ps while the tune that sets the
view's f(Vc) ran at the corner's step, so load_shift_mhz carried trap's
phase error between the two steps. Convergence runs: benches/loop.py
fit_ring on run C14's inputs (its header, cells, band and control),
back to back on one core, 2026-12-23 01:50 to 01:53 UTC (tt) and 02:01 to
02:04 UTC (ff), beside other work (load 9 on 8 cores):

| figure | tt 1 ps | tt 1.5 ps | tt 2 ps | ff 1 ps | ff 1.5 ps |
|---|---|---|---|---|---|
| ring (GHz) | 4.000332 | 3.999973 | 3.999472 | 4.000211 | 3.999761 |
| divider's edge against ph0 (ps) | 0.866 | 0.980 | 1.187 | -15.690 | -15.565 |
| tap to div_clk (ps) | 63.21 | 63.33 | 63.55 | 46.77 | 46.90 |
| slew (mV/ps) | 4.934 | 4.931 | 4.954 | 5.414 | 5.383 |
| div_clk rise (ps) | 13.52 | 13.52 | 13.58 | 8.26 | 8.35 |
| ref to sampling instant (ps) | 89.43 | 89.47 | 89.51 | 72.67 | 72.71 |
| wall s (one core) | 54.8 | 41.8 | 30.1 | 78.7 | 68.3 |

The 1 ps runs give run C14's printed figures to the digit. The ring's
frequency falls as the step squared (-0.29 MHz/ps² at tt), the same error
the 2 ps tune carries, so at the corner's step the view's f(Vc) and the
loaded ring are read alike.

Before and after, the whole bench at tt (`signoff sim signoff/romsa.toml
loop --corner tt --out build/s/loop-tt-before` on commit 8a5c8fc,
2026-12-23 01:50:26 to 02:01:08 UTC, and `--out build/s/loop-tt-after` with
the fit run at 2 ps as commit 7f3b1e7 runs it, 02:01:19 to 02:11:09 UTC,
each beside other runs, load 9):

| figure | before (= C14) | after |
|---|---|---|
| locked, lock_tt, lock | 1, met, met | 1, met, met |
| settled at (cycles, ns) | 44, 181.1 | 44, 181.1 |
| crossing_cycles | 8 | 8 |
| ring cycles a cycle | 16 in all 44 | 16 in all 44 |
| fll_active a cycle | 0111111110 then 0 | the same |
| projected_ps (\|x\| + tau \|dx/dt\|, limit 54.3) | 40.337 | 40.920 |
| lock_offset_ps | -10.064 | -9.800 |
| sample_offset_ps | -0.918 | -0.986 |
| vc_lock_mv, load_shift_mhz | -44.636, +0.332 | -44.064, -0.528 |
| div_offset_ps, div_delay_ps | 0.87, 63.21 | 1.19, 63.55 |
| slew_mv_per_ps, div_rise_ps | 4.934, 13.52 | 4.954, 13.58 |
| band, kvco, d_ps, start_x_ps, preset_mhz | 12, 1.5052, 64.31, -94.31, 2.500 | 12, 1.5039, 64.31, -94.31, 2.500 |
| `# cpu:` (s) | 559.2 | 547.4 |

Tolerance: the judged figures the same (locked, the settled cycle,
crossing_cycles, 16 ring cycles in every cycle), projected_ps within 1 ps
of a 14 ps margin, lock and sample offsets within 0.5 ps, the divider path
within 0.5 ps; every figure is inside it. The bench's `# cpu:` fell by
11.8 s, less than the cut, because the load moved more: the identical
settling deck ran at 187.2 steps a second in the before-run and 223.9 in
the after-run. The cut is sized by the back-to-back fit runs above: 24.7 s
at tt (4.4 % of 559 s), 10.4 s at ff (1.5 ps); at ss (2 ps, as tt) not
measured.

model/fit.py runs loop.fit_ring for the model bench's divider path at
FIT_STEP (1 ps), which stays fit_ring's default, so the model bench is
unchanged; it could pass the corner's step likewise (not done here).

## The loop's settling run (not cut)

It runs until the judge settles (32 quiet cycles after the last pulse,
then |x| + tau |dx/dt| and ph0's crossing), checked every two cycles after
the 34th: at tt the verdict came at cycle 44, and the chunks after the
first ran at the same steps a second as the first (17 to 19 s for 8 ns in
run C14), so the chunking costs nothing. Its step is the plan's 2 ps; the
views cost about 1 % of a step (the view check, 309 ns of views alone,
takes 7 s). What it simulates is what lock_tt and lock read.

## The step at ff in the hold bench (cut)

First, runs of run C14's ff hold deck from its own state (the
calibration's end, made at 1.5 ps) at other steps, one ngspice process
each (build/conv/ff2):

| step | UTC | result |
|---|---|---|
| 2 ps | 01:50:24 | stopped 28.6 ps in, "Timestep too small", node rb |
| 1.8 ps | 01:52:07 to 01:59:37 | ran (22 628 points, 383.8 CPU s); error +11.73 → +5.42 ps, held sample mean 47.0 mV, control +0.807 mV, power 4.4317 mW, spur -53.21 dBc |
| 1.5 ps (C14) | | +11.73 → +3.45 ps, 40.3 mV, +0.606 mV, 4.4310 mW, -53.03 dBc |
| 1.2 ps | 02:00:31 to 02:10:21 | ran (33 886 points, 549.5 CPU s); +11.79 → +1.83 ps, 35.1 mV, +0.429 mV, 4.4305 mW, -52.94 dBc |

The end error moves as the step squared (about 2.0 ps per ps²). The same
at tt, run C14's tt hold deck from its state at 1.5 ps instead of 2
(build/conv/tt15, 02:12:56 to 02:19:31 UTC, 395.2 CPU s): +11.08 → -0.41
ps against +11.02 → +2.69, the first cycle already 0.47 ps lower. Cause:
trap's phase error slows the ring by about 0.29 MHz/ps² (the fit runs of
the loop bench above), and the state's lock control was calibrated at the
run's own step: at 1.5 ps the ring runs about 0.5 MHz faster than the 2 ps
state expects, 0.5 ps a reference cycle. So a run "from the same state at
two steps" cannot show a step converged on this bench; the whole chain
(settle, cal and the hold runs) at each step can, since the calibration
takes the ring's frequency at the step it runs. The pre-run, from the
operating point, stops above 1.5 ps at ff (note "hold: a 2 ps step stops
at ff") and keeps it; it only places the runs after it.

Then the whole bench at ff with the runs from a state at 1.8 ps
(`signoff sim signoff/romsa.toml hold --corner ff --out build/s/hold-ff18`,
2026-12-23 02:36:44 to 02:52:08 UTC, the bench with that one change) against
run C14's ff (1.5 ps):

| figure | C14 (1.5 ps) | 1.8 ps chain |
|---|---|---|
| held | 1 | 1 |
| + run, phase error at the eleven instants (ps) | +11.73 +11.12 +9.95 +8.72 +7.64 +6.73 +5.95 +5.24 +4.60 +4.00 +3.45 | +11.70 +11.11 +9.98 +8.80 +7.75 +6.85 +6.08 +5.39 +4.75 +4.16 +3.62 |
| − run (ps) | -7.99 -7.83 -7.20 -6.22 -5.01 -3.69 -2.34 -1.05 +0.13 +1.13 +1.96 | -8.03 -7.86 -7.20 -6.19 -4.95 -3.61 -2.25 -0.94 +0.24 +1.25 +2.07 |
| + model (ps) | +11.73 ... +1.86 +1.35 | +11.70 ... +2.01 +1.50 |
| step_error_pct_pos / neg, step_error_pct | 18.25 / 13.01, 18.25 | 18.35 / 12.23, 18.35 |
| common_part_ps, reversing_part_ps, reversing_part_pct | 1.570, 0.775, 7.86 | 1.547, 0.799, 8.10 |
| held_sample_mv + / − | 40.32 / -23.30 | 40.58 / -22.80 |
| control_motion_mv + / − | 0.606 / -0.381 | 0.599 / -0.387 |
| start / end error + (ps) | 11.733 / 3.451 | 11.703 / 3.618 |
| start / end error − (ps) | -7.991 / 1.955 | -8.028 / 2.074 |
| power_mw, spur_dbc | 4.4310, -53.03 | 4.4314, -53.02 |
| lock control (mV), kick (ps) | 17.689, +0.587 | 17.948, +0.590 |
| points: settle, cal, hold, hold_neg, cm_step | 11 061, 5 693, 27 123, 27 123, 2 691 | 9 224, 4 752, 22 628, 22 629, 2 244 |

Tolerance: held the same; each transistor phase error within 0.3 ps of a
10 ps step (3 % of it, against the 20 % model_agreement allows),
step_error_pct within 1 point, the common and reversing parts
within 0.1 ps, power within 0.1 %, spur within 0.5 dB. The largest moves:
0.17 ps (+ run, eighth to eleventh instants), 0.78 points (neg), 0.03 ps,
0.01 %, 0.01 dB. The lock control moves by 0.26 mV, the ring's own trap
error at the new step, which the chain takes in and no figure reads.

CPU at ff, the bench before the cut (`signoff sim signoff/romsa.toml hold
--corner ff --out build/s/hold-ff-before` on commit 7f3b1e7, 2026-12-23
02:54:15 to 03:12:07 UTC: every figure equal to run C14's ff), the trial
above, and the committed bench (`--out build/s/hold-ff-after` on commit
d538316, 03:14 to 03:31:04 UTC: every figure equal to the trial's), each
beside other work on the machine (load 4 to 9):

| run | `# cpu:` (s) | wall (s) | points of the runs from a state | their wall (s): settle, cal, hold, hold_neg, cm_step | acquisition wall (s) |
|---|---|---|---|---|---|
| before | 1748.1 | 1072 | 73 691 | 158, 90, 486, 486, 41 | 453 |
| trial | 1601.8 | 924 | 61 477 | 150, 74, 335, 342, 30 | |
| committed | 1811.3 | 1019 | 61 477 | 162, 86, 403, 393, 39 | 389 |

The load moved the bench's CPU by more than the cut (the committed run's
`# cpu:` is above the before-run's with 12 214 fewer points of 841
FinFETs), so the cut is sized by the work it removes: 16.6 % of the
points of the runs from a state, which took 1261 s of process time in
the before-run (their walls, one process each), so about 210 s, 12 % of
the ff bench; the before-run's 17.9 ms a point of the hold runs (486 s
for 27 123) against the committed run's 17.8 (403 s for 22 628) shows no
dearer step.

## The hold's settle and calibration (not cut)

Four settle cycles, then two calibration cycles at the settle's lock
control. The control's common mode at each sampling instant in run C14:
tt 344.87 343.12 342.41 342.03 341.87 | 341.89 341.79 341.80 mV; ss 322.09
320.44 319.36 318.74 318.49 | 318.47 317.63 317.39; ff 364.79 362.66 362.15
362.02 362.05 | 362.07 362.00 362.07. At ss it still falls 0.24 mV in the
calibration's last cycle, and the settle's lock control was 0.38 mV from
the calibration's (its control moved 2.1 mV between them), so neither run
is longer than what it settles; a settle cycle is 2.5 % of the bench.

## What the hold's model never reads (owned by model/fit.py)

The hold's model runs at trim 9, band 12 (tt), hold low and vsel 000
(model/tb_romsa_step.sv), so of the fit it never reads: the gm table at
the 31 other codes (fit.measure_gm runs all 32, 301 DC points each; 135 s
of C14's hold at tt, about 6 %), lf_dv (3 s), and the neighbour band's ring
points (about 18 s), which model/fit.py's check_params and fill_bands need
for the file's form. A gm table at code 9 alone needs fit.py to accept the
codes and a parameter file with one code. The acquisition (20 % of the
bench) is the model's parameter on every pulse, and its length is that
file's owner's.

## The hold bench at tt today

`signoff sim signoff/romsa.toml hold --corner tt --out build/s/hold-tt` on
commit 7f3b1e7 (the hold bench as at 8a5c8fc but for its docstring),
2026-12-23 02:19:37 to 02:31:14 UTC, beside other runs: every figure and
trajectory equal to run C14's tt; `# cpu:` 1281.2 s (697.5 s wall). Its
runs: hold 292 s and hold_neg 293 s wall (beside each other), the
acquisition about 269 s beside them, settle 116, cal 56, pre 45, cm_step
30, the fit 135 (gm table 80, dead zone 29, ring points 17, common-mode
gain 7, filter 3). STATE_STEP is set at ff only, so tt and ss run as they did.
