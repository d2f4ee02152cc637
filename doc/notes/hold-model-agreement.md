# hold: the model against the whole transistor deck (model_agreement)

The hold bench fits the real-number model from its own runs at its corner,
runs it from the transistor run's state at the first sampling instant over
the same ten reference cycles, and prints `step_error_pct`: the largest
difference of the two phase-error trajectories over the ten instants after
the start, as a share of the start error (about +10 ps).

## Method

The parameter file (`romsa_<corner>_hold.params` in the run folder) takes
every value from the bench's runs at the corner or from the corner's header.
Its head and the comment above each name say which run.

| parameter | from |
|---|---|
| ring_f, ring_amp | ringtune points at the hold's band and its neighbour, at -80, 0 and +80 mV (the bench's tune) and at the lock control ±15 mV; every value then scaled by the pre-run's whole-deck frequency (and amplitude) over the table's at the pre-run's control. The other bands come from `fill_bands` of model/fit.py. |
| ring_slew_ratio | pre-run: slew at ph0's crossings over 2πfa |
| samp_delay | pre-run: ref pin to the main pulser's fall |
| samp_kick | calibration run, second cycle |
| div_delay | hold run: div_clk against ph0's nearest crossing, ten edges, plus T/4 |
| gm, gm_offset, cp_i | DC sweep of gm and pump (model/fit.py measure_gm), input at the pre-run's crossing level |
| lf_dv | operating points of the filter (measure_lf_dv) |
| lf_r, lf_c1, lf_c2 | header's res_scale and cap_scale |
| pfd_d, pfd_offset, pfd_min_pulse | dead-zone sweeps at the hold's band (measure_pfd); pfd_d holds that value at every band |

The start state is read from the hold run at its first sampling instant:
ph0's crossing against it, vcp − vcn, C1's voltage (v(x1.xcore.xlf.x) −
v(x1.vcn)), the held sample before the pulse that takes the first sample,
and the divided edge. One more state value, kick0, is the phase the next
pulse takes from ph0. The first cycle after the pre-run's quiet reference
carries a start-up transient of its own (doc/notes/hold-ff-overshoot.md),
and the calibration run, which starts from the same state, measures it in
its first cycle. It belongs to the bench's start, not to the loop's response,
so the model takes it as part of the state. The bench also prints the
figure without it.

## Results

Runs (`signoff sim signoff/romsa.toml hold --corner C -j 1 --out
build/h2b/final-C`, 2026-12-21 UTC, two at a time on a shared machine):
tt 16:28:45 to 16:43:59 (15.2 min), ss 16:28:46 to 16:43:41 (14.9 min),
ff 16:45:26 to 17:04:28 (19.0 min). The fit and the model (build included)
added 127, 131 and 228 s.

| corner | step_error_pct | without kick0 | held | power_mw | spur_dbc |
|---|---|---|---|---|---|
| tt | 5.51 | 11.14 | 1 | 3.0695 | −49.47 |
| ss | **48.27** | 48.06 | 1 | 2.3571 | −46.02 |
| ff | 3.57 | 18.43 | 1 | 4.1887 | −53.00 |

Phase error at the sampling instants (ps), transistors and model:

| corner | | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | transistors | +10.52 | +11.31 | +10.24 | +8.96 | +7.67 | +6.41 | +5.26 | +4.21 | +3.30 | +2.53 | +1.90 |
| tt | model | +10.52 | +11.67 | +10.75 | +9.54 | +8.22 | +6.89 | +5.62 | +4.44 | +3.37 | +2.43 | +1.61 |
| ss | transistors | +11.20 | +10.85 | +10.27 | +9.43 | +8.36 | +7.10 | +5.66 | +4.06 | +2.34 | +0.53 | −1.32 |
| ss | model | +11.20 | +11.12 | +10.61 | +9.89 | +9.04 | +8.15 | +7.26 | +6.39 | +5.56 | +4.79 | +4.09 |
| ff | transistors | +10.33 | +11.82 | +10.70 | +9.36 | +7.99 | +6.69 | +5.49 | +4.40 | +3.42 | +2.57 | +1.83 |
| ff | model | +10.33 | +12.01 | +10.99 | +9.71 | +8.36 | +7.02 | +5.74 | +4.54 | +3.44 | +2.47 | +1.61 |

At tt and ff the model's samples follow the transistors' mid-cycle held
sample within 3 mV (tt) and 6 mV (ff) after the first cycle. With the gm
table's g and isat doubled (twice the loop gain, tests/test_model_agreement.py
on the recorded tt case tests/cases/hold_model_tt/) the model's error falls
through zero by the seventh instant and the figure is 43.1 %.

## The model's kick, as first built

The first form of the model's step run took the sample before the kick
(the ring gave ph0 to the sampler at the pulse's fall and lost samp_kick
after it). In the transistor deck the kick comes when the switches close, at
the start of the pulse, about 60 ps before the sampling instant at tt, so
the held sample sees the kicked phase. At tt the hold run's mid-cycle held
sample is a line through zero at +0.1 ps of error, where the model's was
zero at +samp_kick (+1.19 ps). The model's lock point therefore sat one kick
late, and its phase error jumped by one kick whenever the error crossed
zero. The model now applies the kick at the pulse's start (doc/model.md,
"Sampler and gm").

## What the model does not carry

**ss misses (48.27 % against 20 %).** The gap grows steadily to +5.4 ps at
the tenth instant. The control trajectories agree within 0.2 mV, so the
difference is not in the loop's gain. It is the ring itself. Read between
the kicks (crossings from 30 ps after one instant to 100 ps before the
next), the transistor ring runs faster than the table at its own control by
+0.13 MHz in the first cycle and +1.38 MHz in the tenth. A run of the same
deck from the same state with no step (the first instant on ph0's crossing,
as in the calibration; a hand run at ss from the pre-run and calibration of
build/h2b/final-ss, 16:48 to 16:57 UTC) shows the same creep, +0.11 to
+1.39 MHz, with the held sample within ±12 mV and the error drifting from
+1.6 to −5.0 ps by itself. The ring alone on the tune's deck at band 6 and
−63.5 mV (ringtune points read after 0, 40, 80 and 160 periods, a hand run
at ss, 16:57 to 17:10 UTC) gives 4.001035 GHz in its second period,
4.001441 after 40 periods, 4.002081 after 80 and 4.003042 after 160
(40 ns). So the ring's frequency creeps for tens of ns after its kicked
start at ss. The likely source is the off band capacitors' floating
bottom plates, preset from a 0.25 V swing where the ring swings 0.157 V at
ss. In the pre-run they still fall at 3.8 mV/ns at its end (0.5 mV/ns at
tt). A preset from a 0.157 V swing was tried (the pre-run alone, a hand run
at ss, 16:24 UTC) and the ring crept faster (+0.5 MHz across the pre-run's
two halves), so no preset from the swing alone fixes it. The model's ring_f is
taken from the same kicked starts and holds no drift, so the ten cycles at
ss compare the loop with the loop plus a 1.4 MHz ramp. The hold row's own
verdict at ss carries the same ramp, which helps its correction.

Fixes, none built: a start state with the plates where a long run leaves
them (a ring-only run of about 100 ns at the corner, a few minutes), or
plates that do not float (a design change in the delay cell).

**tt and ff meet, partly by cancellation.** At tt the ring between kicks
runs 0.16 to 0.61 MHz below its table, and the phase step across each
instant is 0.63 to 0.93 ps against samp_kick's 1.19 ps (ff: −0.23 to
−0.47 MHz, 0.35 to 0.64 ps against 0.86). The two act in opposite
directions and nearly cancel over a cycle. The step across an instant grows
as the held sample falls, so part of the kick depends on the held voltage
(about 0.003 ps a mV at tt and 0.005 at ss), which the model's constant
samp_kick does not carry.

**The first cycle.** Without kick0 the model runs 1.2 ps (tt) and 1.9 ps
(ff) early after the first cycle (11.14 % at tt and 18.43 % at ff, largest
gap at instant 1). The calibration's first cycle loses 2.72 ps at tt and
2.95 ps at ff against 1.19 and 0.86 in its second. At ss the two agree
(1.17 and 1.11).
