# romsa

romsa is the general clock generator of a system on chip: an integer-N
sub-sampling PLL with a four-stage differential ring of interpolating delay
cells. It takes a 250 MHz reference and delivers 3.5 to 4.5 GHz in 250 MHz
steps (N = 14 to 18) with a 10 MHz loop bandwidth, on ASAP7 FinFETs at
0.7 V ±5 %, −40 to 125 °C. It is a pre-layout design on the kit's predictive
models; every circuit is a hand-written SPICE subcircuit for ngspice 45.
It is judged by `signoff`, the machine's sign-off command (`signoff run
signoff/romsa.toml`); only a last line of `SIGNOFF PASS` is signed off.

```
 ref 250M ─┬─► pulser ─► sampler ─► gm (trim[3:0], CMFB) ──► i_ss ─┐
           │       samples ring ph0 ▲        │ bias line         ▼
           │                        │        ▼          loop_filter: R, C1, C2 (differential)
           ├─► replica pulser ─► pfd_dz ─► cp ────► i_fll ────────► vcp / vcn
           │     (dummy sampler)  ▲ div_clk, band[4:0] (D ≈ T_vco/4) │
           │        divider (TSPC 2/3 chain with range extension)   ▼
           │          ▲ cml2cmos (tap: phase 6 of 8)                ring: 4 × delay_cell,
           │          └──────────────────────────────────────────── band[4:0], vcp/vcn
           │                                                        └─► cml2cmos ─► clk_out, 30 fF
           ▼
 control logic (rtl/, ref domain): sequencer · band search · gm trim · lock monitor · APB
 cgm_bias: constant-gm current for the gm's bias line, which the pump copies
 swing_bias: I = k·VDD/R for the ring tails
```

The sampler reads the ring's phase directly at each reference edge, so the
loop has no divider in its path; the dead-zone PFD and charge pump only pull
the ring in from outside the sampler's basin. The pump copies the gm's own
bias line, so the pump current stays about 90 times the gm's saturated output
at every corner and trim code, and the PFD's dead zone is an RC whose
capacitor follows the ring's band code, so it stays near a quarter of the
ring's period at every N.

The control logic (`rtl/`, clocked by the reference) brings the PLL up by
itself after a start: the ring's band by a search that counts the divided
clock with the filter held at mid, the gm's trim from the count difference
between the filter's two trim points (the loop gain goes as N times that
difference), a move to the next slower band when that one locks nearer mid
(doc/notes/logic-band-nearest.md), then the loop closed from the trim point
nearest the lock control, and locked after 64 quiet cycles of the PFD; a
band set by hand whose lock control lies past the trim points is refused
with band_fail; a loss of lock (the PFD
active in 4 of 8 cycles) clears it and, with auto-relock, reruns the
sequence. NDIV is taken only by a new start. Its ports, registers and
timing are in `doc/interfaces.md`. The real-number model (`model/`, one
module a block, events at the edges and closed-form states between them,
`doc/model.md`) carries the logic unchanged; `model/fit.py` fits its
parameters at a corner from transistor runs of the blocks.

## Sign-off

romsa needs `signoff`, the machine's sign-off command: `signoff run
signoff/romsa.toml` judges every row of the specification from the
project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands on the
open list, `signoff/pending`, with its reason.

Lock is judged by two runs, as the specification allows where a whole
transistor settle takes over 30 minutes a corner:

- the settling run (bench `loop`): the ring and the divider path are measured
  on transistors at the corner, then replaced by behavioural views fitted to
  them (`benches/views/`), and every other block stays transistors; the loop
  starts with the control 2.5 MHz fast and the divided edge 30 ps outside the
  dead zone on the early side, and is judged settled as it runs;
- ten reference cycles of the whole transistor deck (bench `hold`), started
  in lock with +10 ps of phase error: 16 ring cycles in each, fll_active low,
  and a correction of the right sign; power and spur come from this run. The
  start in lock is measured, not assumed: a pre-run of the deck gives the
  ring's frequency and phase, two calibration cycles from its state give
  the phase the sampler's charge takes from the ring each cycle, which C1
  makes up in lock, and the hold run starts from the same state with the
  control that gives it back.

## Results

Runs named in the tables:

- **C1**, **C2**: `bash .ci/run` on clean clones of commits 5077824 and
  04d77db (2026-12-21, 07:36 to 08:17 and 08:40 to 09:21 UTC, 40.5 and 40.3
  minutes). Their block figures (ring, sampler, pfd_cp, divider, bias) are
  the ones below: those benches have not changed since. Their loop and hold
  figures came from earlier forms of those benches (doc/notes/).
- **C3**: `bash .ci/run` on a clean clone of commit 74e94bd with an empty
  HOME and a copy of the shared folder beside it, 2026-12-21 11:17:52 to
  12:02:08 UTC (44.3 minutes, with three other tasks on the machine:
  Verilator and Icarus builds and one ngspice run): 108 unit tests OK,
  `SIGNOFF FAIL`, CI exit 2. Every bench printed its figures, but signoff
  voided the hold bench at ff because the bench first tried a 2 ps step,
  which stops there, and fell back to 1.5 ps. Commit ae042ce fixes the step
  by corner and changes nothing else; the hold run at ff took 1.5 ps in
  both.
- **C4**: the same on commit ae042ce, 2026-12-21: `SIGNOFF OPEN`, CI exit
  0: 108 unit tests OK, 28 of 39 specification items passed and every
  failure on the open list; 12:05:03 to 12:46:30
  UTC, 41.5 minutes, with one or two other tasks on the machine. Its
  figures equal C3's.
- **C5**: the same on commit 0ad57f2 (the logic, the model, benches model
  and logic), 2026-12-21 13:23:26 to 14:00:39 UTC (37.2 minutes; the
  whole-deck settle, the one other run, was paused while CI used seven or
  more cores): 149
  unit tests OK, `SIGNOFF OPEN` (31 of 39 specification items passed, every
  failure on the open list), CI exit 0. Its loop figures and its hold
  figures at tt and ss equal C4's; at ff the hold bench ran at 1.8 ps.
- **C6**: the same on commit 2028cb9 (one corner step table for the hold
  bench and the model fit, the typical fit replaced by C5's), 2026-12-21
  14:10:20 to 14:42:36 UTC (32.3 minutes, nothing else running): 150 unit
  tests OK, `SIGNOFF OPEN` (31 of 39 items passed, every failure on the
  open list), CI exit 0. Its figures equal C5's (lock time at ff 2.762 µs
  against 2.766, the fit's kick runs at 1.8 ps).
- **C7**: the same on commit 3fd3e8d (the band move, the model's start
  state and the DR-2 sweep, the hold bench's model comparison, the sampler
  bench driven by the ring, the manual-band refusal), 2026-12-21 17:51:59
  to 18:34:56 UTC (42.9 minutes; the whole-deck settle, the one other run,
  was stopped for the whole run): 213 unit tests OK, `SIGNOFF OPEN` (31 of
  39 items passed, every failure on the open list), CI exit 0. Its hold,
  sampler, model and logic figures equal those of the single runs of the
  same benches named in the notes (hold and sampler 16:28 to 17:47 UTC).
- **C8**: the same on commit 4cbccab (the ring's tune moved into
  benches/lib, one helper for the logic tests' planted bugs), 2026-12-21
  18:52:17 to 19:34:05 UTC (41.8 minutes, nothing else running): 213 unit
  tests OK, `SIGNOFF OPEN` (31 of 39 items passed, every failure on the
  open list), CI exit 0. Every figure equals C7's; only run times differ.
- **S10-model-C**: the model bench at one corner (`python3 tools/handrun.py
  model C --out build/s10/model-C`), 2026-12-21 12:45 to 13:22 UTC; its
  figures equal C5's.
- **S3-loop-C**, **S5-hold-C**: single runs of the present benches at one
  corner (`python3 tools/handrun.py BENCH C --out build/s3|s5/BENCH-C`),
  2026-12-21 10:30 to 11:14 UTC, five or six at a time on 8 cores; their
  figures equal C3's.

All figures are of the schematic (ASAP7 predictive models, estimated wire
loads, no layout).

| row (specification) | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| range_low: slowest band, window's low end | ≤ 3.5 GHz | 1.932 | 1.436 | 2.840 | C1, C3 | met |
| range_high: fastest band, window's high end | ≥ 4.5 GHz | 8.459 | 6.272 | 12.03 | C1, C3 | met |
| band_overlap | ≥ 20 % | 120.7 | 58.3 | 182.2 | C1, C3 | met |
| wire ×2 (stretch): range_low / range_high / overlap | as above | 1.928 / 8.242 / 131.3 | 1.433 / 6.094 / 68.8 | 2.835 / 11.76 / 188.1 | C1, C3 | met |
| static_phase: 3σ, 50 seeds, gm held at Vc = 0, ±0.12 V, driven by the transistor ring (LR-3) | ≤ 5 ps | 4.21 | 6.21 | 3.63 | C7 | **not met** at ss (below) |
| static_phase_wire2 (stretch) | ≤ 5 ps | 4.56 | 6.83 | 3.86 | C7 | printed; over at ss |
| gm_rout (own row) | ≥ 20 | 31.2 | 22.8 | 31.4 | C7 | met |
| lock_tt / lock: settling run | = 1 | 1 | 1 | 1 | C3, C7 | met |
| hold_tt / hold: ten transistor cycles | = 1 | 1 | 1 | 1 | C3, C7 | met |
| ref_spur | ≤ −32 dBc | −49.5 | −46.0 | −53.0 | C3, C7 | met |
| power at 4 GHz (whole deck in the hold run) | ≤ 20 mW | 3.07 | 2.36 | 4.19 | C3, C7 | met |
| bandwidth: after trim, farthest of N = 14, 16, 18 (model) | 7 to 13 MHz | 8.17 | 8.54 | 8.41 | C7 | met |
| peaking (model) | ≤ 2 dB | 1.22 | 0.96 | 1.60 | C7 | met |
| lock_time: reset release to lock flag, largest over N (model) | ≤ 3 µs | 2.79 | 2.64 | 2.71 | C7 | met |
| logic_bench: failed checks (no corner) | 0 | 0 | | | C7 | met |
| bandwidth_untrimmed (stretch, printed): trim code 8, farthest of N (spread over N) | | 8.53 (0.59) | 6.83 (1.05) | 11.65 (1.99) | C7 | printed |
| model_agreement: model against the ten transistor cycles (hold) | ≤ 20 % | 5.51 | 48.27 | 3.57 | C7 | **not met** at ss (below) |
| jitter, jitter_check | | | | | | not built (noise) |
| bringup, flow_setup, flow_hold, flow_drc | | | | | | not built |

The sampler bench now runs the transistor ring at the band nearest 4 GHz,
measures its waveform and output impedance (255 / 274 / 214 Ω a side) and
drives the 50 seeds' copies through them (doc/notes/ssp-ring-drive.md);
its slew at the crossing is 4.54 / 3.70 / 5.00 mV/ps against the ideal
sine's 6.3, so static_phase grew from 2.79 / 3.83 / 2.59 ps (C1, ideal sine)
to 4.21 / 6.21 / 3.63 ps (C7), as LR-3 foresaw. At ss the worst case is
Vc = −0.12 V: |mean| 2.60 ps (1.5 ps of it the gm holding the control
through Gm·Rout = 22.8) plus 3σ 3.61 ps (the gm's offset 13.9 mV against its
12 mV budget); a cascoded gm output and a wider first pair are the fixes,
not built (row static_phase open). The bench also prints the sampler's
kick on the ring, 0.80 / 1.17 / 0.52 ps a sample, and C_hold 13.5 / 14.1 /
13.1 fF (C7).

The loop's own rules and block rows (C3, equal to C1's):

| row (own) | limit | tt | ss | ff |
|---|---|---|---|---|
| icp_isat_min / icp_isat_max: I_cp/I_sat over trim codes 0, 8, 15 | 80 to 110 | 83.7 / 88.6 | 82.1 / 106.9 | 88.8 / 91.0 |
| dz_margin: D − \|o\|, least over N = 14, 16, 18 | ≥ 25 ps | 54.3 | 37.5 | 40.6 |
| dz_upper_margin: 5·T_vco/12 − (D + \|o\|) | ≥ 0 ps | 30.1 | 7.7 | 23.1 |
| pfd_whole_pulse: shortest qualified pulse | ≥ 20 ps | 56.8 | 67.4 | 41.8 |
| pfd_coincident / fll_active_def | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| cp_leak | ≤ 1 nA | 0.37 | 0.53 | 0.35 |
| div_count / div_count_fast (errors, N = 14..18) | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| clkout_duty | 45 to 55 % | 49.8 | 49.6 | 50.0 |
| bias_current | 8 to 12 µA | 9.94 | 10.55 | 10.34 |
| bias_settle / bias_startup | ≤ 50 ns / 1 | 0.31 / 1 | 0.35 / 1 | 0.27 / 1 |
| swing_ir | ±5 % | −1.08 | −1.48 | −0.13 |
| filter_leak | ≤ 1 nA | 0.19 | 0.96 | 0.30 |
| hold_settle | ≤ 64 ns | 35.0 | 50.1 | 21.4 |

The settling run (C3; C7 gives the same figures), N = 16, control preset 2.5 MHz fast, divided edge
started 30 ps outside the dead zone on the early side:

| | tt | ss | ff |
|---|---|---|---|
| band; control at lock (fitted) | 12; −29.5 mV | 6; −63.3 mV | 23; +25.6 mV |
| fitted Kvco, swing, crossing slew | 1.46 GHz/V, 190 mV, 4.93 mV/ps | 1.41 GHz/V, 157 mV, 4.02 mV/ps | 1.35 GHz/V, 206 mV, 5.36 mV/ps |
| dead zone D (late side) | 62.3 ps | 64.3 ps | 60.4 ps |
| crossing time (cycles to the last qualified pulse) | 9 | 7 | 12 |
| settled at cycle (limit 76) | 44 | 54 | 44 |
| lock_offset_ps; sample_offset_ps | −9.8; −0.6 | +8.5; −3.1 | −20.5; +3.5 |
| wall time (C7) | 13.4 min | 16.1 min | 15.9 min |

The ten transistor cycles (C5; C7 the same, with the lock control at ff +26.7 mV), started with ph0's crossing 10 ps after the
sampling instant, from the state of a pre-run of the same deck with the
control set to give back the sampler's kick:

| | tt | ss | ff |
|---|---|---|---|
| band; lock control | 12; −28.8 mV | 6; −63.6 mV | 23; +26.4 mV |
| time step | 2 ps | 2 ps | 1.8 ps |
| sampler's kick on ph0 (second calibration cycle) | +1.19 ps | +1.11 ps | +0.86 ps |
| phase error at the first and the eleventh sampling instant | +10.5 → +1.9 ps | +11.2 → −1.3 ps | +10.3 → +1.8 ps |
| 16 ring cycles in each; fll_active low | yes; yes | yes; yes | yes; yes |
| held sample (mean); control's motion | +36.6 mV; +0.65 mV | +28.1 mV; +0.49 mV | +41.5 mV; +0.77 mV |
| held | 1 | 1 | 1 |
| power; spur | 3.07 mW; −49.5 dBc | 2.36 mW; −46.0 dBc | 4.19 mW; −53.0 dBc |
| the model from the same state (C7), its own fit: phase error at the first and the eleventh instant | +10.5 → +1.6 ps | +11.2 → +4.1 ps | +10.3 → +1.6 ps |
| step_error_pct (largest gap over the ten cycles, share of the start error); limit 20 % | 5.51 | **48.27** | 3.57 |
| wall time (C7, fit and model included) | 16.1 min | 16.1 min | 20.4 min |

At ff, C3 and C4 ran at 1.5 ps and gave +10.3 → +1.9 ps, +42.0 mV and
+0.78 mV, with the same power and spur.

The error falls 12 to 14 % a cycle at tt and ff, near the plan's
proportional 16 %; at ss it falls slowly at first and faster later (the loop
gain at ss is about half the plan's, LR-5). The first cycle's error grows by
about 1 ps: the first reference edge after the pre-run's quiet stretch
carries a start-up transient of its own (doc/notes/hold-ff-overshoot.md);
the model takes that first cycle's kick from the bench's calibration
(kick0), and without it step_error_pct is 11.1 / 48.1 / 18.4 % (single
runs, doc/notes/hold-model-agreement.md). At ss the model misses: the
transistor ring runs 0.1 to 1.4 MHz above its table over the ten cycles,
with or without the step, while the control trajectories agree within
0.2 mV; the ring's floating band plates are still settling from their
preset (keys model_agreement, ring_creep). The recorded tt case
(tests/cases/hold_model_tt/) reproduces 5.51 % in the unit tests and gives
43.1 % with the gm doubled in a copy of its parameters.

The model bench (C7): the fit at the corner, the real-number model's
lock from reset release at N = 14, 16 and 18 with the logic inside, and the
closed loop's |H| (hold delay included) at the band and trim code the logic
chose:

| | tt | ss | ff |
|---|---|---|---|
| bandwidth after trim, N = 14 / 16 / 18 (MHz) | 11.35 / 9.67 / 8.17 | 8.75 / 8.54 / 8.78 | 10.48 / 8.90 / 8.41 |
| bw_mhz (farthest from 10 MHz); limit 7 to 13 | 8.17 | 8.54 | 8.41 |
| peaking_db (largest); limit 2 | 1.22 | 0.96 | 1.60 |
| bandwidth at trim code 8 (spread over N) | 8.53 (0.59) | 6.83 (1.05) | 11.65 (1.99) |
| bandwidth two codes below / above the chosen one (least / largest over N) | 7.42 / 11.70 | 8.08 / 9.33 | 7.31 / 11.30 |
| lock_us (largest, reset release to the lock flag); limit 3 | 2.79 | 2.64 | 2.71 |
| band / trim code at N = 14, 16, 18 | 15/14, 12/10, 10/7 | 8/15 (trim_fail), 6/15, 4/11 | 27/10, 23/6, 19/2 |
| bench wall time (C7) | 10.2 min | 11.5 min | 14.0 min |

In C5 and C6 the band search ended on the last band still fast at mid
control, and at ff, N = 16 that band (22) locked at -54 mV where the ring's
gain is 1.9 GHz/V against the chord the trim measures: 13.10 MHz, over the
limit. The logic now moves to the next slower band when that one locks
between mid and half a trim step above it (doc/notes/logic-band-nearest.md),
which took N = 18 at tt and N = 16 and 18 at ff to the nearer band. At ss
the trim reaches its end (code 15, trim_fail at N = 14): the ring's swing
and Gm*R are low there, and the trim counts only the ring's gain (LR-5).
What the trim holds and what it cannot see, and the choice left open, are
in doc/trim.md (key trim_bandwidth).

The DR-2 sweep on the model (`make model-sweep`, outside CI, 2026-12-21
17:01 UTC on the committed fits): 1296 cold starts (N = 14, 16, 18; 16
start phases of the ring; lock offset 0 and ±10 ps; the logic's own start
and manual bands either side of the target), none parked, late or failing a
lock check, the slowest lock 2.814 µs; 219 starts in a manual band whose
lock control lies past the trim points are refused with band_fail, as the
logic now does (doc/notes/model-dr2-slow-band.md).

The logic bench (C7, no corner, the typical fit model/fit_tt.params):
cold starts at N = 14, 16 and 18 (band and trim read back over APB and
checked against the band table and the trim's formula), lock at 14 then
NDIV = 18 and a new start (relock in a new band), writes of NDIV, BAND and
TRIM while busy (PSLVERR, nothing changes), invalid NDIV, a reference phase
jump that loses lock and the auto-relock, a Kvco out of the trim's reach
both ways (trim_fail, code clamped), equal count differences at N = 14 and
18 giving Gm in the ratio of N, the band move to the nearer band and its
absence where the next band is far, and a manual band out of reach refused
with band_fail; with the reset test in Icarus: `failures = 0`.

Block figures behind them (C1, C3):

| figure | tt | ss | ff |
|---|---|---|---|
| window the gm holds (input error ≤ 10 mV); CMFB common mode at its ends | ±0.274 V; 0.251 V | ±0.215 V; 0.274 V | ±0.289 V; 0.244 V |
| ring swing per side at Vc = 0 / window's high end (band nearest 4 GHz) | 189 / 152 mV | 157 / 126 mV | 208 / 166 mV |
| gm: Gm at code 8; I_sat at code 8; pump current | 2.09 µS; 160 nA; 13.5 µA | 1.68 µS; 170 nA; 14.8 µA | 2.80 µS; 161 nA; 14.4 µA |
| divider path (CML crossing to div_clk); clk_out buffer into 30 fF | 62.4 ps; 47.6 ps | 84.7 ps; 64.5 ps | 46.5 ps; 35.2 ps |
| ring's fastest point (divider bench's top clock) | 8.62 GHz | 6.37 GHz | 12.28 GHz |
| pulse width; ref pin to sampling instant | 56.3 ps; 83.0 ps | 74.4 ps; 112.1 ps | 45.9 ps; 65.7 ps |

Wall time of each bench at a corner in C8 (minutes, eight at a time on 8
cores, nothing else running; tt / ss / ff): ring 4.7 / 5.5 / 8.5 (×2: 4.9 /
5.9 / 6.7), sampler 9.8 / 10.1 / 12.0 (×2: 10.4 / 9.8 / 11.7), model 8.4 /
10.2 / 13.8 (×2: stops at once, not built), loop 13.6 / 16.8 / 16.6, hold
17.6 / 17.3 / 21.3, pfd_cp 5.3 / 5.5 / 5.2, divider 3.8 / 4.8 / 6.6, bias
1.3 / 1.3 / 1.4, logic 2.3. Every bench is within the 25 minutes a bench may
take and the settling run within its 20; the whole run (41.8 minutes; C7
42.9) is within the 45 allowed but over the 30 aimed at (key bench_time in
signoff/pending). C6 took 32.3 minutes; since then the sampler bench runs
the ring and drives its seeds through it (about 21 more core-minutes over
its six runs) and the hold bench fits and runs the model (about 3 more
minutes a corner), and the hold run at ff, the last to start, ends the
sign-off.

The corner crossings (`make crossings`, outside CI, 2026-12-21 15:35 to
16:25 UTC; doc/crossings.md): every block's shortest bench at ss −40 °C and
ff 125 °C, both at 0.665 V, each with fast and with slow passives. The
ring meets every row at every crossing. The bias current leaves 8 to
12 µA (6.10 µA at ss cold with slow passives, 16.34 µA at ff hot with fast:
the constant-gm current goes as T/R), swing_ir reaches +9.2 % and the
filter leaks 2.2 nA at ff hot, gm_rout falls to 18.8 at ff hot, the pump
leaks 4.4 to 4.6 nA and I_cp/I_sat reaches 112.9 at ff hot (by hand: the
pfd_cp bench stops there), and the divider miscounts at its fastest band at
ss cold with fast passives; some benches stop at a crossing (the bias
bench's operating point at ss cold, the pfd_cp bench's divider path at ff
hot, one sampler seed of the ideal-sine form). None of these is mended yet;
each is listed (key crossings) with its note (doc/notes/crossing-*.md).

Plots (drawn by `tools/plots.py`): `doc/plots/tuning_tt.png` (ring tuning
over the window, C1) and `doc/plots/lock_tt.png` (the settling run at tt,
C5).

## What it needs

- `signoff`, the machine's sign-off command (above).
- ngspice 45 with the ASAP7 models and their compiled BSIM-CMG model under
  `$PDK_ROOT/asap7` (signoff writes the corner headers and `.spiceinit`).
- Python 3 with numpy 2 (`.ci/run` installs it); matplotlib for `make plots`
  only.
- Icarus Verilog (the logic's reset test, 4-state), Verilator 5 (the
  real-number model and the logic inside it, 0.1 to 1 s a lock run) and
  Yosys with `read_slang` (the logic's synthesis check).

## Use

| command | what it does |
|---|---|
| `make` | the settling run at tt (about 20 minutes) and the lock-transient plot drawn from it |
| `make test` | what CI runs: the Python known-answer tests, then `signoff run signoff/romsa.toml`, which must end `SIGNOFF OPEN` or better |
| `make loop-whole` | the whole transistor deck's settle at tt, outside the sign-off (about 3.3 hours); its 97 cycles are too short to see lock from a start at mid (run of 2026-12-21: doc/notes/loop-whole-run-length.md) |
| `make model-sweep` | DR-2 on the model: 1296 cold starts over start phase, lock offset, both signs of frequency error and N at the three committed fits (about 3 minutes) |
| `make crossings` | every block's shortest bench at the corner crossings (LR-7), outside the sign-off (about 50 minutes on two cores); writes `doc/crossings.md` |
| `signoff sim signoff/romsa.toml BENCH --corner tt` | one bench at one corner while designing |
| `python3 benches/logic.py --params model/fit_tt.params --work DIR` | the logic bench by hand (about a minute) |
| `make -C tests/logic` | the logic's reset test and stand-in bench in Icarus |
| `python3 tools/handrun.py BENCH CORNER` | one command bench at one corner with signoff's corner header and cells, no time-out (not a sign-off) |
| `bash .ci/run` | CI: installs what the project uses, then `make test` |

## Layout of the repository

| path | holds |
|---|---|
| `rtl/` | the control logic, SystemVerilog, one module a file: `romsa_ctrl` (top), `apb_regs`, `seq`, `band_search`, `trim_cal`, `lock_mon`, `div_count`, `sync2`; ports and registers in `doc/interfaces.md` |
| `model/` | the real-number model, one module a block (`rnm_*.sv`), `romsa_core` (the blocks wired), the top `romsa_model` (`romsa_core` with `romsa_ctrl`), its lock bench and its step bench (`tb_romsa_step`: the loop from a given state), `sim.py` (lock and step runs), `fit.py` (the per-corner fit), `sweep.py` (the DR-2 sweep) and `fit_tt.params`, `fit_ss.params`, `fit_ff.params` (fits of runs C5 and C6, generated by `fit.py`); equations in `doc/model.md` |
| `analog/` | one subcircuit a file: the leaves `delay_cell`, `swing_bias`, `cml2cmos`, `div23`, `div_ctl`, `pulser`, `sampler`, `gm`, `cgm_bias`, `loop_filter`, `pfd_dz`, `cp`; the parents `ring`, `divider`, `loop_core` and `romsa_pll` only wire them |
| `benches/` | command benches (`ring`, `sampler`, `pfd_cp`, `divider`, `bias`, `loop`, `hold`, `model`, `logic`), their decks (`*.sp`), the whole-deck settle (`whole.py`), the settling run's behavioural views (`views/`) and the shared helpers (`lib/`) |
| `signoff/` | `romsa.limits.toml` (the locked limits, an exact copy), `romsa.toml` (cells, benches, own rows), `pending` (the open list) |
| `doc/` | `design_review.rst` (the review table), `interfaces.md` (block contract, the logic's ports and registers), `model.md` (the model's equations and parameters), `trim.md` (the trim and the loop gain, DR-5 and LR-5), `crossings.md` (the corner crossings, generated by `tools/crossings.py`), `notes/` (a note for each design failure met), `plots/` |
| `tests/` | known-answer tests of the benches' measurements, the runner, the loop response and the model's parameter file; the logic's reset test and stand-in bench (`tests/logic/`); `tests/cases/` holds their inputs |
| `tools/` | `plots.py` (the committed plots), `handrun.py` (a bench outside signoff), `crossings.py` (the crossings' runs and their page) |
