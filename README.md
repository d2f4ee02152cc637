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
 ref 250M ─┬─► pulser ─► sampler ─► gm (trim[4:0], CMFB) ──► i_ss ─┐
           │       samples ring ph0 ▲        │ ibcp (trimmed)    ▼
           │                        │        ▼          loop_filter: R, C1, C2 (differential)
           ├─► replica pulser ─► pfd_dz ─► cp ────► i_fll ────────► vcp / vcn
           │     (dummy sampler)  ▲ div_clk, band[4:0] (D ≈ T_vco/4) │
           │        divider (TSPC 2/3 chain with range extension)   ▼
           │          ▲ cml2cmos (tap: phase 6 of 8)                ring: 4 × delay_cell,
           │          └──────────────────────────────────────────── band[4:0], vcp/vcn
           │                                                        ├─► cml2cmos ─► clk_out, 30 fF
           │                                                        └─► cml2cmos (ph1 dummy) ─► ring_div16 (÷16, en) ─► pin ring_div16
           ▼
 control logic (rtl/, ref domain): sequencer · band search · gm trim · lock monitor · APB
 reference watchdog (rtl/): clocked by the macro's ring_div16 (≤ 0.78 GHz; the flow's clock 1.28 ns)
 cgm_bias: constant-gm current for the gm's bias line
 swing_bias: I = k·VDD/R for the ring tails
```

The sampler reads the ring's phase directly at each reference edge, so the
loop has no divider in its path; the dead-zone PFD and charge pump only pull
the ring in from outside the sampler's basin. The gm's second stage is built
of identical slices, 13 always on and 1, 2, 4, 8 and 16 switched by
trim[4:0], so its Gm goes as Gm0 (13 + code) / 22 (0.59 to 2.0 Gm0). The
pump copies a replica of the same switched tail, so the pump current stays
83 to 105 times the gm's saturated output at every corner and trim code.
Every band capacitor's plate has a 200 kΩ keeper, so no plate floats and
the ring does not creep after a band change. The PFD's dead zone is an RC
whose
capacitor follows the ring's band code, so it stays near a quarter of the
ring's period at every N.

The control logic (`rtl/`, clocked by the reference) brings the PLL up by
itself after a start: the ring's band by a search that counts the divided
clock with the filter held at mid (16-cycle windows for bits 4..1, 32 for
bit 0), the gm's 5-bit trim from the count difference between the filter's
two trim points (the loop gain goes as N times that difference; the windows
double where the difference is under 10 half counts), a move to the next
slower band when that one locks nearer mid (the trim probes the band above
where the search never tried it; doc/notes/logic-limits.md), then the loop
closed from the step of the filter's preset ladder (`vsel[2:0]`: mid, ±dV,
±dV/4, ±dV/2 and −3dV/4) nearest the lock control that the trim's counts
predict, and locked after 64 quiet cycles of the PFD. A band whose lock
control lies past the trim points is refused with band_fail (past +dV in the
automatic path, past either with BAND manual); ACQUIRE gives up after 702
cycles with the sticky acquire_fail; a loss of lock (the PFD active in 4 of
8 cycles) clears locked and, with auto-relock, reruns the sequence. A
watchdog clocked from the ring (the macro's ring_div16, the ring divided by
16 in TSPC stages, which the reference domain cannot hold in reset) clears locked within about 45 ns when the reference
stops and sets the sticky ref_lost. NDIV and CTRL's manual bits are taken
only by a new start. Its ports, registers and timing are in
`doc/interfaces.md`. The real-number model (`model/`, one module a block,
events at the edges and closed-form states between them, `doc/model.md`)
carries the logic unchanged; `model/fit.py` fits its parameters at a corner
from transistor runs of the blocks (the filter's R, C1 and C2 from an AC run
of the filter as the loop loads it; the sampler's share of a large step kept
in one pulse, each direction, and its capture's even part); the hold bench's
fit adds the control's common-mode path into the ring (the gm's output
common mode rises with the held sample's square, and the ring follows it);
`make model-build` builds it once, before the sign-off.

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
  in lock with +10 ps of phase error and, from the same state, with -10 ps
  (two runs at once): in each, 16 ring cycles a cycle, fll_active low, and
  a correction of the right sign; power and spur come from the +10 ps run.
  The start in lock is measured, not assumed: a pre-run of the deck gives
  the ring's phase, four cycles in lock let the control's common mode
  settle from its preset and give a first lock control, two calibration
  cycles at that control give the ring's free frequency and the phase the
  sampler's charge takes from the ring each cycle (a fit of ph0's
  crossings), which C1 makes up in lock, and both hold runs start from the
  calibration's end state with the control that gives it back
  (doc/notes/hold-cm-settle.md, doc/notes/hold-both-signs.md). The model
  runs from each run's own start state, on a fit from the bench's own runs;
  model_agreement takes the worse sign, and the bench prints the part of
  the difference common to both signs and the part that reverses with the
  step.

## Results

The figures below are of run **C14**: `bash .ci/run` on a clean clone of commit fc35b41 with an empty HOME and a copy of the shared folder beside it, 2026-12-22 23:26:18 to 2026-12-23 00:18:26 UTC (52.1 minutes in all, of which `signoff run` 46.1; 330.2 CPU minutes, user and system time by `/usr/bin/time -v`; nothing else running). Its verdict was `SIGNOFF OPEN` (38 of 44 specification items passed); every failure it printed stands in `signoff/pending`. It is the first run with the hold bench's two signs, the filter's AC fit and the model's acquisition law and common-mode path; every figure of the ring, sampler, loop, pfd_cp, divider and bias benches equals that of run C12 (a clean clone of e3361f8, 2026-12-22 06:01 to 06:49 UTC, 47.2 minutes, 287.6 CPU minutes), which changed no circuit since. All figures are of the schematic (ASAP7 predictive models, estimated wire loads, no layout). Commits after fc35b41 change documents, the open list and the committed fits (model/fit_*.params, copied from C14's own model bench; the logic bench and make model-sweep were run on them), and three changes of form from a review of the change, none of which moves a figure: the gm's output common mode computed in rnm_gm rather than beside it in romsa_core, the hold bench's lock control in one function for the settle and the calibration, and one writer of the placed reference edges in model/fit.py for the kick and acquisition decks. After them the model from each of C14's six hold start states gave C14's model trajectories to the femtosecond, the hold bench at tt alone (`signoff sim signoff/romsa.toml hold --corner tt`, 2026-12-23 00:30 to 00:42 UTC) printed every figure and trajectory of C14's, and the 295 unit tests and the logic bench passed; the whole CI was not run again. Earlier runs are in the history of this file.

| row (specification) | limit | tt | ss | ff |
|---|---|---|---|---|
| range_low: slowest band, window's low end | ≤ 3.5 GHz | 1.937 | 1.424 | 2.855 |
| range_high: fastest band, window's high end | ≥ 4.5 GHz | 8.705 | 6.392 | 12.44 |
| band_overlap | ≥ 20 % | 148.1 | 86.11 | 221.8 |
| ring_band_drift (own): 16 ns after a band change against the settled ring at the new band | ≤ 0.1 % | 0.0004 | 0.0008 | 0.0002 |
| static_phase: 3σ, 50 seeds, driven by the transistor ring | ≤ 5 ps | 3.024 | 4.357 | 2.876 |
| static_phase_wire2 (stretch) | ≤ 5 ps | 3.148 | 4.687 | 2.912 |
| gm_rout (own) | ≥ 30 | 85.01 | 33.42 | 104.8 |
| gm_trim_law (own): Gm(code) against Gm0 (13 + code) / 22 | ≤ 3 % | 0.049 | 0.629 | 0.008 |
| lock_tt / lock: settling run | = 1 | 1 | 1 | 1 |
| hold_tt / hold: ten transistor cycles | = 1 | 1 | 1 | 1 |
| ref_spur | ≤ −32 dBc | −49.41 | −46.2 | −53.03 |
| power at 4 GHz (whole deck in the hold run) | ≤ 20 mW | 3.158 |  |  |
| model_agreement: model against the ten transistor cycles, worse of +10 and −10 ps | ≤ 20 % | 12.95 | 14.00 | 18.25 |
| bandwidth: after trim, farthest of N = 14..18 (model) | 7 to 13 MHz | 8.042 | 8.566 | 10.93 |
| bandwidth_untrimmed (stretch, printed): trim code 9 |  | 7.309 | 5.709 | 13.58 |
| peaking (model) | ≤ 2 dB | 1.240 | 0.9580 | 1.439 |
| lock_time: reset release to lock flag, largest over N (model) | ≤ 3 µs | 2.426 | 2.250 | 2.418 |
| lock_time_target (own, CR-6): the same figure's design target | ≤ 2.5 µs | 2.426 | 2.250 | 2.418 |
| trim_margin (own): the chosen code's distance from either end | ≥ 2 codes | 7 | 11 | 4 |
| logic_bench: failed checks (no corner) | 0 | 0 | | |

The ten transistor cycles of the hold bench, started in lock with about +10 ps and, from the same calibrated state, about −10 ps of phase error (after four settle cycles and two calibration cycles at the settle's lock control):

| | tt | ss | ff |
|---|---|---|---|
| band | 12 | 6 | 23 |
| lock control (mV) | -43.024 | -80.295 | 17.689 |
| the hold's start moves the control by (mV) | +0.074 | +0.514 | +0.055 |
| sampler's kick on ph0 (calibration's last cycle) | +0.882 ps | +1.280 ps | +0.587 ps |
| held sample, mean, + / − run (mV) | 32.01 / −29.78 | 29.58 / −26.13 | 40.32 / −23.30 |
| control's motion, + / − run (mV) | 0.433 / −0.553 | 0.392 / −0.533 | 0.606 / −0.381 |
| power, + run (mW) | 3.1581 | 2.4287 | 4.4310 |
| step_error_pct, + / − run (%) | 11.37 / 12.95 | 14.00 / 4.84 | 18.25 / 13.01 |
| part common to both signs, largest (ps) | +0.377 | +0.932 | +1.570 |
| reversing part, largest (ps; % of the mean start) | +1.068 (10.87) | +0.588 (5.89) | +0.775 (7.86) |
| the fit's common-mode path: ring_cm_gain (GHz/V), common mode's rise for 40 mV of held sample (mV), τ (ns) | 0.32, +1.318, 1.720 | 0.38, +0.489, 1.469 | 0.19, +1.815, 1.220 |
| the fit's filter: R (kΩ), C1 (pF), C2 (pF), worst residual | 10.000, 16.000, 0.6070, 0.075 % | 11.998, 18.400, 0.6967, 0.068 % | 8.000, 13.600, 0.5174, 0.089 % |
| the fit's acquisition: share kept up / down, even part (1/V) | 0.851 / 0.863, 1.51 | 0.877 / 0.894, 1.46 | 0.840 / 0.842, 1.49 |

The phase error at the eleven sampling instants (ps; transistors, then the model from the same state):

| corner, run | trajectory |
|---|---|
| tt, +10 transistors | +11.02 +10.45 +9.35 +8.11 +6.92 +5.88 +5.00 +4.26 +3.65 +3.13 +2.68 |
| tt, +10 model | +11.02 +10.47 +9.27 +7.84 +6.43 +5.16 +4.07 +3.17 +2.45 +1.88 +1.43 |
| tt, −10 transistors | −8.63 −8.62 −8.39 −7.88 −7.15 −6.27 −5.28 −4.23 −3.16 −2.10 −1.11 |
| tt, −10 model | −8.63 −8.37 −7.82 −7.04 −6.14 −5.16 −4.17 −3.19 −2.25 −1.39 −0.61 |
| ss, +10 transistors | +9.79 +9.61 +9.32 +8.90 +8.42 +7.91 +7.41 +6.92 +6.47 +6.05 +5.67 |
| ss, +10 model | +9.79 +9.60 +9.12 +8.50 +7.82 +7.13 +6.47 +5.84 +5.27 +4.75 +4.29 |
| ss, −10 transistors | −10.19 −10.02 −9.64 −8.95 −8.01 −6.93 −5.75 −4.54 −3.33 −2.15 −1.05 |
| ss, −10 model | −10.19 −9.96 −9.40 −8.60 −7.63 −6.59 −5.52 −4.46 −3.43 −2.45 −1.54 |
| ff, +10 transistors | +11.73 +11.12 +9.95 +8.72 +7.64 +6.73 +5.95 +5.24 +4.60 +4.00 +3.45 |
| ff, +10 model | +11.73 +11.10 +9.82 +8.34 +6.87 +5.51 +4.33 +3.33 +2.51 +1.86 +1.35 |
| ff, −10 transistors | −7.99 −7.83 −7.20 −6.22 −5.01 −3.69 −2.34 −1.05 +0.13 +1.13 +1.96 |
| ff, −10 model | −7.99 −7.59 −6.78 −5.75 −4.63 −3.51 −2.42 −1.41 −0.51 +0.27 +0.92 |

The −10 ps starts sit at −8.63 / −10.19 / −7.99 ps as placed (key cm_model). At ff the common part grows late in the run (+1.57 ps at the eleventh instant), where the transistors' common mode falls back to lock's while the held sample still stands.

The model bench at each corner (the fit, the model's lock at N = 14..18 with the logic inside, |H| at the band and code the logic chose):

| | tt | ss | ff |
|---|---|---|---|
| bw_mhz (farthest from 10 MHz over N) | 8.0415 | 8.5664 | 10.9258 |
| peaking_db | 1.2398 | 0.9580 | 1.4394 |
| lock_us (largest over N; the lock runs carry the sampler's acquisition law) | 2.4260 | 2.2500 | 2.4180 |
| bandwidth two codes below the chosen one (least over N) | 7.3091 | 7.8899 | 8.8396 |
| bandwidth two codes above the chosen one (largest over N) | 11.8384 | 9.7170 | 11.9699 |
| trim_margin_codes | 7 | 11 | 4 |

The model bench's bandwidth and peaking come from its closed-form |H|, which leaves out the sampler's one-cycle memory (key samp_memory_bw), and its fit does not measure the common-mode path, which only the hold bench's fit carries (key cm_model).

The ring bench (band nearest 4 GHz):

| | tt | ss | ff |
|---|---|---|---|
| band | 12 | 6 | 23 |
| swing_err_pct against 0.205 V (not held, key ring_swing) | -11.09 | -27.07 | 2.57 |
| cm_gain_ghz_per_v (key cm_gain) | 0.2791 | 0.3118 | 0.1937 |
| kvco_ghz_per_v (chord over the window) | 0.8523 | 1.0824 | 0.7419 |
| ring power (mW) | 2.8650 | 2.1553 | 4.0846 |

The loop's rules and the block rows (own rows; I_cp/I_sat at trim codes 0, 16 and 31):

| row (own) | limit | tt | ss | ff |
|---|---|---|---|---|
| icp_isat_min | ≥ 80 | 83.05 | 92.02 | 85.98 |
| icp_isat_max | ≤ 110 | 87.72 | 104.1 | 91.13 |
| dz_margin | ≥ 25 ps | 56.18 | 39.95 | 42.68 |
| dz_upper_margin | ≥ 0 ps | 29.87 | 6.22 | 23.1 |
| pfd_whole_pulse | ≥ 20 ps | 31.4 | 40.9 | 48.1 |
| pfd_coincident | 0 | 0 | 0 | 0 |
| fll_active_def | 1 | 1 | 1 | 1 |
| cp_leak | ≤ 1 nA | 0.3825 | 0.5537 | 0.3785 |
| div_count | 0 | 0 | 0 | 0 |
| div_count_fast | 0 | 0 | 0 | 0 |
| clkout_duty | 45 to 55 % | 49.84 | 49.62 | 49.97 |
| bias_current | 8 to 12 µA | 9.936 | 10.55 | 10.34 |
| bias_settle | ≤ 50 ns | 0.305 | 0.345 | 0.265 |
| bias_startup | 1 | 1 | 1 | 1 |
| swing_ir | ±5 % | -1.798 | -2.314 | -0.7938 |
| filter_leak | ≤ 1 nA | 0.1925 | 0.9629 | 0.2974 |
| hold_settle: worst step of the vsel[2:0] ladder | ≤ 64 ns | 37.48 | 57.36 | 22.78 |
| ladder_ratio: the ladder's level farthest from k/4 of dV | ±5 % | −9.3e-09 | −0.00086 | −0.00057 |

Wall time of each bench at a corner in C14 (minutes from its first file to its log's last line, eight benches at a time on 8 cores; tt / ss / ff, wire ×2 in brackets): ring 12.6 / 12.1 / 14.7 (2.8 / 3.4 / 2.8), sampler 14.1 / 14.4 / 18.0 (13.4 / 13.9 / 18.6), hold 17.6 / 17.2 / 21.4, model 12.1 / 11.9 / 18.1, loop 8.8 / 10.9 / 9.5, pfd_cp 7.0 / 7.4 / 9.7, divider 3.4 / 3.8 / 5.0, bias 2.2 / 2.3 / 2.1, logic under 0.1; 311.2 bench-minutes in all against 282.6 in C12. The hold bench now runs three ngspice processes at once (its two hold runs and the sampler's acquisition runs, then the common mode's step run), so its CPU is above its wall time; the model bench's fit gained the acquisition runs (about 5 minutes a corner) and the filter's AC runs (seconds). Every bench kept within 25 minutes a corner (the largest the hold at ff, 21.4), but the sign-off took 46.1 minutes against the 45 allowed and 30 aimed at, and the whole CI 330.2 CPU minutes against 200: a 2-core machine would need about 165 minutes against CI's 120 (key bench_time). The sign-off started the hold benches 21 to 25 minutes into its run, after the ring, sampler, model and loop benches, so the hold sets its end.

`make hold-pm20` (commit 57e069f, 2026-12-22 23:03:53 to 23:23:24 UTC, the three corners at once beside a hold bench at tt; doc/notes/hold-pm20.md), the hold bench at +20 and −20 ps:

| | tt | ss | ff |
|---|---|---|---|
| step_error_pct, + / − run (%) | 9.12 / 59.95 | 6.02 / 17.64 | 13.69 / 24.84 |
| part common to both signs, largest (ps) | −4.72 | −1.72 | −2.23 |
| reversing part, largest (ps) | +6.60 | +2.15 | +3.45 |
| reversing_part_pct (goal ≤ 20 %) | **33.46** | 10.86 | 17.46 |
| held, + / − run | 1 / 0 | 1 / 1 | 1 / 1 |
| +20 transistors, first → eleventh instant (ps) | +20.55 → +4.05 | +19.13 → +7.59 | +21.38 → +6.50 |
| +20 model (ps) | +20.55 → +2.18 | +19.13 → +6.43 | +21.38 → +3.58 |
| −20 transistors (ps) | −18.88 → −19.75 | −20.48 → −11.22 | −18.19 → −8.88 |
| −20 model (ps) | −18.88 → −8.43 | −20.48 → −8.15 | −18.19 → −4.90 |

At tt the −20 ps run is not held: its error grows for five cycles, the held sample stands at −84 to −88 mV, and the gm's output common mode, which rises with the held sample's square, speeds the ring up; the make target exits with an error for it. The goal is met at ss and ff and missed at tt after three recorded attempts (key hold_pm20).

Runs outside the sign-off for the logic at its limits (each named in doc/notes/logic-limits.md and doc/notes/ci-cost.md):

- The logic bench (`signoff sim signoff/romsa.toml logic -j 1`, 2026-12-22 03:52 UTC): failures = 0. With the reference stopped 1 µs in lock, locked and busy fall 42.4 to 43.2 ns after its last edge; with auto-relock the PLL relocks 2.280 µs after the reference returns; stopped in the band search (div_rst high), ref_lost is set and busy falls; a reference 1 % slow or fast never trips the watchdog; a loop that never locks ends with acquire_fail after 702 cycles and a new start then locks; a CTRL write while busy changes nothing.
- `make model-sweep` on the committed fits of run C14 (2026-12-23 00:23 to 00:25 UTC): 1296 starts, 0 parked, 0 late, no automatic start refused, 240 manual bands refused where their lock control lies past the trim points, none wrongly; slowest lock 2.478 µs, slowest acquisition 354 cycles (the ACQUIRE time-out is 702). The logic bench on the committed typical fit of C14 (`python3 benches/logic.py --params model/fit_tt.params`, 00:23 UTC): failures = 0; with the reference stopped, locked and busy fall 42.7 ns after its last edge. The logic bench run in the line above (03:52 UTC) is on the fits before C14; the runs below are of 2026-12-22 as named.
- The model on a fit at the ss-cold crossing with slow passives (−40 °C, 0.665 V, R ×1.2, C ×1.15; `signoff sim signoff/romsa.toml model --corner ss --at temp=-40 --at vdd=0.665 --at res_scale=1.2 --at cap_scale=1.15`, 04:26 to 04:44 UTC): N = 14, 15, 16 lock in 2.634, 1.862 and 2.482 µs (N = 18 in 2.458 µs by a hand run of the same fit), within 3 µs; N = 17 locks at 2.474 µs, but its phase error still sits at about 50 ps, near the dead zone's edge, when the flag rises, and the PFD fires once 44 ns later, which the model's check stops on (key crossing_lock).
- `make` on a clean clone with an empty HOME (04:06 to 04:16 UTC): 10.3 minutes, locked = 1, matplotlib installed by pip, the lock plot drawn.
- The preset ladder (bias bench, tt / ss / ff, 03:48 to 03:55 UTC on the ladder's branch): every level within 0.001 % of k/4 of the trim point; the slowest step, +dV to −dV, settles in 37.5 / 57.4 / 22.8 ns against the 64 the logic waits; the old 2-bit filter took 65.0 ns for that step at ss, a miss no row had judged (doc/notes/lf-ladder-trim-step.md).

The held swing is not in this ring (key ring_swing; doc/notes/ring-swing-hold.md): three attempts with a swing_bias target that carries a PTAT term met ±5 % at every corner (best +2.80 / −2.41 / +3.60 %), but moved the model's bandwidth and lock time at ss past their limits, so the landed swing_bias still holds I·R at 0.36 vdd.

The plots (`doc/plots/tuning_tt.png`, ring tuning over the window, C1; `doc/plots/lock_tt.png`, the settling run at tt, C5) are of earlier blocks and were not drawn again for this commit (a `make` on a fresh clone draws the lock plot anew in its own build).

## What it needs

- `signoff`, the machine's sign-off command (above).
- ngspice 45 with the ASAP7 models and their compiled BSIM-CMG model under
  `$PDK_ROOT/asap7` (signoff writes the corner headers and `.spiceinit`).
- Python 3 with numpy 2 and, for the plots, matplotlib (`make` and `make
  plots` install both by pip where missing; `.ci/run` installs numpy).
- Icarus Verilog (the logic's reset test, 4-state), Verilator 5 (the
  real-number model and the logic inside it, 0.1 to 1 s a lock run) and
  Yosys with `read_slang` (the logic's synthesis check).

## Use

| command | what it does |
|---|---|
| `make` | installs numpy and matplotlib by pip where missing, then runs the settling run at tt and draws the lock-transient plot from it (10.3 minutes on a clean clone of 24e7763 with an empty HOME, 2026-12-22 04:06 to 04:16 UTC, beside other runs on the 8-core machine; doc/notes/ci-cost.md) |
| `make model-build` | the Verilated model (lock and step benches) and the logic bench, built once into `build/model-build`; the model, hold and logic benches and `make model-sweep` use that build and stop, saying so, where it is missing or older than its sources (about 3 minutes) |
| `make test` | what CI runs: `make model-build`, the Python known-answer tests, then `signoff run signoff/romsa.toml`, which must end `SIGNOFF OPEN` or better |
| `make loop-whole` | the whole transistor deck's settle at tt, outside the sign-off (about 3.3 hours); its 97 cycles are too short to see lock from a start at mid (run of 2026-12-21: doc/notes/loop-whole-run-length.md) |
| `make hold-pm20` | the hold bench started at +20 and -20 ps (held samples of 60 to 120 mV) at tt, ss and ff at once, each in build/hold-pm20/CORNER; its goal is reversing_part_pct, the reversing part of model against transistors, within 20 % of the step; it exits with an error where a run is not held (about 20 minutes) |
| `make model-sweep` | DR-2 on the model: 1296 cold starts over start phase, lock offset, both signs of frequency error and N at the three committed fits (about 2 minutes after the build) |
| `make crossings` | every block's shortest bench at the corner crossings (LR-7), outside the sign-off (about 50 minutes on two cores); writes `doc/crossings.md` (its last run, 2026-12-22, is of the blocks before the ladder, key crossings) |
| `signoff sim signoff/romsa.toml BENCH --corner tt` | one bench at one corner while designing |
| `python3 benches/logic.py --params model/fit_tt.params --work DIR` | the logic bench by hand (about a minute) |
| `make -C tests/logic` | the logic's reset test and stand-in bench in Icarus |
| `python3 tools/handrun.py BENCH CORNER` | one command bench at one corner with signoff's corner header and cells, no time-out (not a sign-off) |
| `bash .ci/run` | CI: installs what the project uses, then `make test` |

## Layout of the repository

| path | holds |
|---|---|
| `rtl/` | the control logic, SystemVerilog, one module a file: `romsa_ctrl` (top), `apb_regs`, `seq`, `band_search`, `trim_cal`, `lock_mon`, `div_count`, `ref_watchdog`, `sync2`; ports and registers in `doc/interfaces.md` |
| `model/` | the real-number model, one module a block (`rnm_*.sv`), `romsa_core` (the blocks wired), the top `romsa_model` (`romsa_core` with `romsa_ctrl`), its lock bench and its step bench (`tb_romsa_step`: the loop from a given state), `sim.py` (lock and step runs), `fit.py` (the per-corner fit), `sweep.py` (the DR-2 sweep) and `fit_tt.params`, `fit_ss.params`, `fit_ff.params` (the model bench's fits of run C14 at tt, ss and ff, generated by `fit.py`; `make -C model fits` makes them again); equations in `doc/model.md` |
| `analog/` | one subcircuit a file: the leaves `delay_cell`, `swing_bias`, `cml2cmos`, `div23`, `div_ctl`, `pulser`, `sampler`, `gm`, `cgm_bias`, `loop_filter`, `pfd_dz`, `cp`; the parents `ring`, `divider`, `loop_core` and `romsa_pll` only wire them |
| `benches/` | command benches (`ring`, `sampler`, `pfd_cp`, `divider`, `bias`, `loop`, `hold`, `model`, `logic`), their decks (`*.sp`), the whole-deck settle (`whole.py`), the settling run's behavioural views (`views/`) and the shared helpers (`lib/`) |
| `signoff/` | `romsa.limits.toml` (the locked limits, an exact copy), `romsa.toml` (cells, benches, own rows), `pending` (the open list) |
| `doc/` | `design_review.rst` (the review table), `blocks.md` (how the leaf blocks work), `interfaces.md` (block contract, the logic's ports and registers), `model.md` (the model's equations and parameters), `trim.md` (the trim and the loop gain, DR-5 and LR-5), `crossings.md` (the corner crossings, generated by `tools/crossings.py`), `notes/` (a note for each design failure met), `plots/` |
| `tests/` | known-answer tests of the benches' measurements, the runner, the loop response and the model's parameter file; the logic's reset test and stand-in bench (`tests/logic/`); `tests/cases/` holds their inputs |
| `tools/` | `plots.py` (the committed plots), `handrun.py` (a bench outside signoff), `crossings.py` (the crossings' runs and their page) |
