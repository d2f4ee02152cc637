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
only by a new start. The band and trim are set at a start and kept. The
bandwidth after trim is that of the temperature and supply at the start, so
a part whose temperature or supply moves across the range afterwards must be
started again to trim anew. Its ports, registers and timing are in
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

The figures below are of run **C17**: `bash .ci/run` on a clean clone of commit 919770d with an empty HOME and a read-only copy of the shared folder beside it, 2026-12-23 07:06:32 to 07:53:50 UTC (47.3 minutes in all, of which `signoff run` 41.1; 292.7 CPU minutes, user and system time by `/usr/bin/time -v`; nothing else running). Its verdict was `SIGNOFF OPEN` (39 of 45 specification items passed, the row div16_count_fast among them; 348 unit tests passed); every failure it printed stands in `signoff/pending`. It carries issue 21's work: the macro's ring_div16 and the watchdog on it (RV-1), static phase judged at the ends of the span where the loop locks and the gm's stage-2 pair at 160 nm that holds it there at ss (RV-2; doc/notes/gm-stage2-length.md), the model bench's check of each N's lock control against that span, and the third round of CI cuts (RV-4; doc/notes/ci-cost.md). Against run C15 (a clean clone of 4c936d7, 2026-12-23 04:41:35 to 05:25:34 UTC, 44.0 minutes, 266.8 CPU minutes) and run C16 (a clean clone of 50f785d, 06:01:59 to 06:52:24 UTC, 50.4 minutes, 305.4 CPU minutes), both with the same verdict, one figure moved: gm_rout, which a review of the change found still read between ±0.12 V and which now reads Rout where the sampler's copies are held, at the span's worse end (88.33 / 42.96 / 108.3 before, 85.90 / 40.36 / 107.26 now; doc/notes/ssp-static-phase-lock-span.md); every other printed figure of C15, C16 and C17 is the same to its last digit. The same decks took 10 to 38 % more CPU in C16 and C17 than in C15 (the machines of those boots were slower; see the time table below). All figures are of the schematic (ASAP7 predictive models, estimated wire loads, no layout). The committed fits (model/fit_*.params) are C15's own model bench's, which C16 and C17 reproduce; the logic bench and make model-sweep were run on them. Earlier runs are in the history of this file.

| row (specification) | limit | tt | ss | ff |
|---|---|---|---|---|
| range_low: slowest band, window's low end | ≤ 3.5 GHz | 1.935 | 1.416 | 2.854 |
| range_high: fastest band, window's high end | ≥ 4.5 GHz | 8.680 | 6.393 | 12.43 |
| band_overlap | ≥ 20 % | 144.5 | 95.00 | 220.1 |
| ring_band_drift (own): 16 ns after a band change against the settled ring at the new band | ≤ 0.1 % | 0.0015 | 0.0005 | 0.0006 |
| static_phase: 50 seeds, driven by the transistor ring, gm held at −max(band step, 2 dV) and at +dV. Static phase error is ph0's crossing against the sampling instant in lock, \|mean\| + 3σ over the seeds. The delay from the ref pin to the sampling instant is an insertion delay, and its mismatch spread is not in this figure. | ≤ 5 ps | 2.964 | 4.656 | 2.851 |
| static_phase_wire2 (stretch) | ≤ 5 ps | 3.087 | 4.977 | 2.894 |
| gm_rout (own): Gm·Rout at the span's worse end | ≥ 30 | 85.90 | 40.36 | 107.26 |
| gm_trim_law (own): Gm(code) against Gm0 (13 + code) / 22 | ≤ 3 % | 0.061 | 0.544 | 0.010 |
| lock_tt / lock: settling run | = 1 | 1 | 1 | 1 |
| hold_tt / hold: ten transistor cycles | = 1 | 1 | 1 | 1 |
| ref_spur | ≤ −32 dBc | −49.36 | −46.16 | −53.02 |
| power at 4 GHz (whole deck in the hold run) | ≤ 20 mW | 3.159 |  |  |
| model_agreement: model against the ten transistor cycles, worse of +10 and −10 ps | ≤ 20 % | 17.96 | 12.26 | 18.05 |
| bandwidth: after trim, farthest of N = 14..18 (model) | 7 to 13 MHz | 7.941 | 8.466 | 11.02 |
| bandwidth_untrimmed (stretch, printed): trim code 9 |  | 7.220 | 5.426 | 13.74 |
| peaking (model) | ≤ 2 dB | 1.249 | 0.9643 | 1.433 |
| lock_time: reset release to lock flag, largest over N (model) | ≤ 3 µs | 2.378 | 2.242 | 2.422 |
| lock_time_target (own, CR-6): the same figure's design target | ≤ 2.5 µs | 2.378 | 2.242 | 2.422 |
| trim_margin (own): the chosen code's distance from either end | ≥ 2 codes | 7 | 11 | 4 |
| logic_bench: failed checks (no corner) | 0 | 0 | | |

The ten transistor cycles of the hold bench, started in lock with about +10 ps and, from the same calibrated state, about −10 ps of phase error (after four settle cycles and two calibration cycles at the settle's lock control):

| | tt | ss | ff |
|---|---|---|---|
| band | 12 | 6 | 23 |
| lock control (mV) | -42.364 | -79.443 | 18.096 |
| sampler's kick on ph0 (calibration's last cycle) | +0.874 ps | +1.281 ps | +0.589 ps |
| held sample, mean, + / − run (mV) | 29.67 / −32.24 | 28.99 / −27.74 | 39.73 / −23.19 |
| control's motion, + / − run (mV) | 0.383 / −0.616 | 0.385 / −0.589 | 0.581 / −0.400 |
| power, + run (mW) | 3.1591 | 2.4300 | 4.4345 |
| step_error_pct, + / − run (%) | 8.87 / 17.96 | 12.26 / 8.37 | 18.05 / 12.57 |
| part common to both signs, largest (ps) | −0.419 | +0.364 | +1.543 |
| reversing part, largest (ps; % of the mean start) | +1.203 (12.25) | +0.905 (9.06) | +0.797 (8.08) |
| the fit's common-mode path: ring_cm_gain (GHz/V), common mode's rise for 40 mV of held sample (mV), τ (ns) | 0.33, +1.575, 2.071 | 0.39, +0.557, 1.695 | 0.19, +2.263, 1.349 |
| the fit's filter: R (kΩ), C1 (pF), C2 (pF) | 10.000, 16.000, 0.6070 | 11.998, 18.400, 0.6967 | 8.000, 13.600, 0.5174 |
| the fit's acquisition: share kept up / down, even part (1/V) | 0.856 / 0.863, 1.53 | 0.879 / 0.894, 1.48 | 0.847 / 0.846, 1.49 |

The phase error at the eleven sampling instants (ps; transistors, then the model from the same state):

| corner, run | trajectory |
|---|---|
| tt, +10 transistors | +11.02 +10.40 +9.17 +7.78 +6.45 +5.29 +4.33 +3.56 +2.95 +2.47 +2.07 |
| tt, +10 model | +11.02 +10.43 +9.11 +7.56 +6.05 +4.72 +3.61 +2.73 +2.04 +1.50 +1.10 |
| tt, −10 transistors | −8.63 −8.67 −8.55 −8.18 −7.64 −6.96 −6.15 −5.26 −4.30 −3.32 −2.33 |
| tt, −10 model | −8.63 −8.40 −7.92 −7.25 −6.44 −5.55 −4.63 −3.71 −2.81 −1.95 −1.16 |
| ss, +10 transistors | +9.79 +9.60 +9.28 +8.83 +8.31 +7.77 +7.23 +6.72 +6.24 +5.81 +5.41 |
| ss, +10 model | +9.79 +9.60 +9.12 +8.48 +7.78 +7.07 +6.39 +5.76 +5.18 +4.67 +4.21 |
| ss, −10 transistors | −10.19 −10.06 −9.76 −9.19 −8.41 −7.48 −6.46 −5.37 −4.27 −3.18 −2.12 |
| ss, −10 model | −10.19 −9.96 −9.42 −8.63 −7.69 −6.66 −5.60 −4.55 −3.52 −2.55 −1.64 |
| ff, +10 transistors | +11.70 +11.09 +9.91 +8.67 +7.59 +6.66 +5.88 +5.19 +4.56 +3.99 +3.47 |
| ff, +10 model | +11.70 +11.06 +9.75 +8.26 +6.78 +5.43 +4.26 +3.28 +2.50 +1.87 +1.39 |
| ff, −10 transistors | −8.03 −7.87 −7.23 −6.25 −5.05 −3.74 −2.39 −1.07 +0.13 +1.17 +2.03 |
| ff, −10 model | −8.03 −7.63 −6.81 −5.78 −4.66 −3.51 −2.41 −1.38 −0.45 +0.35 +1.02 |

The −10 ps starts sit at −8.63 / −10.19 / −8.03 ps as placed (key cm_model). At ff the common part grows late in the run (+1.54 ps at the eleventh instant), where the transistors' common mode falls back to lock's while the held sample still stands.

The model bench at each corner (the fit, the model's lock at N = 14..18 with the logic inside, |H| at the band and code the logic chose):

| | tt | ss | ff |
|---|---|---|---|
| bw_mhz (farthest from 10 MHz over N) | 7.9411 | 8.4659 | 11.0228 |
| peaking_db | 1.2491 | 0.9643 | 1.4332 |
| lock_us (largest over N; the lock runs carry the sampler's acquisition law) | 2.3780 | 2.2420 | 2.4220 |
| bandwidth two codes below the chosen one (least over N) | 7.2201 | 7.6969 | 8.9282 |
| bandwidth two codes above the chosen one (largest over N) | 11.9274 | 10.8976 | 12.0782 |
| static-phase span, −max(band step, 2 dV) to +dV (mV) | −199.46 to +99.73 | −185.74 to +92.87 | −211.05 to +105.52 |
| settled lock control, lowest to highest over N = 14..18 (mV) | −60.74 to +20.90 | −121.68 to −80.11 | −32.78 to +19.06 |
| trim_margin_codes | 7 | 11 | 4 |

The model bench's bandwidth and peaking come from its closed-form |H|, which leaves out the sampler's one-cycle memory (key samp_memory_bw), and its fit does not measure the common-mode path, which only the hold bench's fit carries (key cm_model).

The ring bench (band nearest 4 GHz):

| | tt | ss | ff |
|---|---|---|---|
| band | 12 | 6 | 23 |
| swing_err_pct against 0.205 V (not held, key ring_swing) | -11.37 | -27.24 | 2.37 |
| cm_gain_ghz_per_v (key cm_gain) | 0.2854 | 0.3146 | 0.1971 |
| kvco_ghz_per_v (chord over the window) | 0.8910 | 1.0271 | 0.7582 |
| ring power (mW) | 2.8609 | 2.1530 | 4.0823 |

The sampler bench's controls (its own tune and the filter's trim point at the corner; wire ×1):

| | tt | ss | ff |
|---|---|---|---|
| one band step below mid (mV) | −111.50 | −163.49 | −77.61 |
| dV (mV) | 99.73 | 92.87 | 105.52 |
| the copies: neg / pos (mV) | −199.46 / +99.73 | −185.74 / +92.87 | −211.05 / +105.52 |
| nominal static phase error, mid / pos / neg (ps) | 0.501 / 0.752 / −0.021 | 0.251 / 0.887 / −1.184 | 0.676 / 0.870 / 0.279 |

The loop's rules and the block rows (own rows; I_cp/I_sat at trim codes 0, 16 and 31):

| row (own) | limit | tt | ss | ff |
|---|---|---|---|---|
| icp_isat_min | ≥ 80 | 84.01 | 92.74 | 86.62 |
| icp_isat_max | ≤ 110 | 88.71 | 102.8 | 91.84 |
| dz_margin | ≥ 25 ps | 56.16 | 39.93 | 42.68 |
| dz_upper_margin | ≥ 0 ps | 29.89 | 6.19 | 23.11 |
| pfd_whole_pulse | ≥ 20 ps | 31.3 | 40.9 | 48.1 |
| pfd_coincident | 0 | 0 | 0 | 0 |
| fll_active_def | 1 | 1 | 1 | 1 |
| cp_leak | ≤ 1 nA | 0.3748 | 0.5380 | 0.3741 |
| div_count | 0 | 0 | 0 | 0 |
| div_count_fast | 0 | 0 | 0 | 0 |
| div16_count_fast (own, RV-1): ring_div16 at the fastest point | 0 | 0 | 0 | 0 |
| clkout_duty | 45 to 55 % | 49.84 | 49.62 | 49.97 |
| bias_current | 8 to 12 µA | 9.936 | 10.55 | 10.34 |
| bias_settle | ≤ 50 ns | 0.305 | 0.345 | 0.265 |
| bias_startup | 1 | 1 | 1 | 1 |
| swing_ir | ±5 % | -1.798 | -2.314 | -0.7938 |
| filter_leak | ≤ 1 nA | 0.1925 | 0.9629 | 0.2974 |
| hold_settle: worst step of the vsel[2:0] ladder | ≤ 64 ns | 37.48 | 57.36 | 22.78 |
| ladder_ratio: the ladder's level farthest from k/4 of dV | ±5 % | −9.3e-09 | −0.00086 | −0.00057 |

CPU and wall time of each bench, before (C14) and after (C15) the cuts of RV-4 (doc/notes/ci-cost.md). C14 printed no CPU time a bench, so its figure is the bench-minutes under the sign-off's load (from its first file to its log's last line, eight benches at a time on 8 cores), which came to 311.2 for 330.2 CPU minutes in all; C15's CPU is each bench's own last line (`# cpu:`, user plus system time of the bench and its simulations), tt / ss / ff with wire ×2 in brackets:

| bench | C14 bench-minutes | C15 CPU seconds | C15 CPU minutes | C15 wall minutes (tt / ss / ff) |
|---|---|---|---|---|
| sampler | 92.4 | 772 / 777 / 1021 (773 / 828 / 1006) | 86.2 | 12.9 / 12.9 / 17.0 (12.9 / 13.8 / 17.2) |
| hold | 56.2 (three processes at once: more CPU than wall) | 1309 / 1257 / 1570 | 68.9 | 15.5 / 15.0 / 18.2 |
| model | 42.1 | 566 / 572 / 740 | 31.3 | 9.5 / 9.6 / 14.0 |
| loop | 29.2 | 495 / 565 / 511 | 26.1 | 8.9 / 11.1 / 10.4 |
| ring | 48.4 | 313 / 330 / 350 (160 / 189 / 155) | 24.9 | 5.2 / 5.5 / 5.8 (2.7 / 3.2 / 2.6) |
| pfd_cp | 24.1 | 217 / 229 / 232 | 11.2 | 5.0 / 5.4 / 4.9 |
| divider | 12.2 | 110 / 130 / 196 | 7.2 | 2.4 / 2.8 / 3.9 |
| bias | 6.6 | 81 / 81 / 92 | 4.2 | 1.8 / 1.7 / 1.6 |
| logic | under 0.1 | 1.4 | under 0.1 | under 0.1 |
| all benches | 311.2 | | 260.0 | |

The build, the unit tests and pip took the other 6.8 of C15's 266.8 CPU minutes. The cuts took 63.4 CPU minutes off C14's 330.2 (the ring half, pfd_cp a sixth, the model a quarter, the hold's acquisition two fifths; the hold's deck grew 6 % with ring_div16's 50 FinFETs), and the sign-off 8.2 minutes off its 46.1, within the 45 allowed but not the 30 aimed at; the whole CI stays over its 200 CPU minutes, and a 2-core machine would need about 135 minutes against CI's 120 (key bench_time). What is left is the work the rows read: the sampler's 300 seed transients, the hold's two ten-cycle runs of the whole deck and the loop's settling run. Every bench kept within 25 minutes a corner (the largest the hold at ff, 18.2).

Runs C16 and C17 made the same work on later boots and took more: C16 305.4 CPU minutes (benches 297.7), 50.4 minutes in all, its sign-off 43.1; C17 292.7 CPU minutes (benches 286.2: sampler 94.9, hold 75.8, model 35.0, loop 28.0, ring 26.9, pfd_cp 12.4, divider 7.9, bias 4.8; the build, unit tests and pip 6.5), 47.3 minutes in all, its sign-off 41.1, the largest bench at a corner the hold at ff at 19.5 minutes. Run C18 (a clean clone of da936ce, which changed documents only, 2026-12-23 19:12:55 to 20:03:26 UTC, nothing else running) printed every figure of the results table above as C17 did (each compared with its bench log at its corner) and took 306.7 CPU minutes (benches 299.9: sampler 92.6, hold 87.0, model 33.9, loop 29.6, ring 27.3, pfd_cp 15.0, divider 9.3, bias 5.1; the build, unit tests and pip 6.8), 50.5 minutes in all, its sign-off 44.0, the largest bench at a corner the hold at ff at about 22.5 minutes (its run folder's first file to its log's last write). The sign-off stays within 45 minutes and every bench within 25; the CPU stays over 200 (key bench_time), and the speed of the machine moves it by as much as a round of cuts.

`make hold-pm20` (commit 57e069f, 2026-12-22 23:03:53 to 23:23:24 UTC, the three corners at once beside a hold bench at tt; doc/notes/hold-pm20.md), the hold bench at +20 and −20 ps; it was not run again on the gm's 160 nm stage-2 pair or the cut acquisition runs of C15:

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
- `make model-sweep` on the committed fits of run C15 (2026-12-23 05:30 to 05:31 UTC): 1296 starts, 0 parked, 0 late, none off the static-phase span (the settled lock control over every locked run −122.1 to +94.0 mV, each inside its corner's span), no automatic start refused, 240 manual bands refused where their lock control lies past the trim points, none wrongly; slowest lock 2.474 µs; run again after the review's change to model/sweep.py (07:04 to 07:06 UTC) with the same counts and figures. The logic bench on the committed typical fit of C15 (`python3 benches/logic.py --params model/fit_tt.params`, 05:29 UTC): failures = 0; with the reference stopped, the watchdog on ring_div16 clears locked within 45.5 ns of its last edge. The runs below are of 2026-12-22 as named, on the circuits before RV-1, RV-2 and RV-4.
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
| `model/` | the real-number model, one module a block (`rnm_*.sv`), `romsa_core` (the blocks wired), the top `romsa_model` (`romsa_core` with `romsa_ctrl`), its lock bench and its step bench (`tb_romsa_step`: the loop from a given state), `sim.py` (lock and step runs), `fit.py` (the per-corner fit), `sweep.py` (the DR-2 sweep) and `fit_tt.params`, `fit_ss.params`, `fit_ff.params` (the model bench's fits of run C15 at tt, ss and ff, generated by `fit.py`; `make -C model fits` makes them again); equations in `doc/model.md` |
| `analog/` | one subcircuit a file: the leaves `delay_cell`, `swing_bias`, `cml2cmos`, `div23`, `div_ctl`, `ring_div16`, `pulser`, `sampler`, `gm`, `cgm_bias`, `loop_filter`, `pfd_dz`, `cp`; the parents `ring`, `divider`, `loop_core` and `romsa_pll` only wire them |
| `benches/` | command benches (`ring`, `sampler`, `pfd_cp`, `divider`, `bias`, `loop`, `hold`, `model`, `logic`), their decks (`*.sp`), the whole-deck settle (`whole.py`), the settling run's behavioural views (`views/`) and the shared helpers (`lib/`) |
| `signoff/` | `romsa.limits.toml` (the locked limits, an exact copy), `romsa.toml` (cells, benches, own rows), `pending` (the open list) |
| `doc/` | `design_review.rst` (the review table), `blocks.md` (how the leaf blocks work), `interfaces.md` (block contract, the logic's ports and registers), `model.md` (the model's equations and parameters), `trim.md` (the trim and the loop gain, DR-5 and LR-5), `crossings.md` (the corner crossings, generated by `tools/crossings.py`), `notes/` (a note for each design failure met), `plots/` |
| `tests/` | known-answer tests of the benches' measurements, the runner, the loop response and the model's parameter file; the logic's reset test and stand-in bench (`tests/logic/`); `tests/cases/` holds their inputs |
| `tools/` | `plots.py` (the committed plots), `handrun.py` (a bench outside signoff), `crossings.py` (the crossings' runs and their page) |
