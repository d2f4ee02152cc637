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
 control logic (ref domain; not built yet): sequencer · band search · gm trim · lock monitor · APB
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

- **C1**: `bash .ci/run` on a clean clone of commit 5077824 with an empty
  HOME and a copy of the shared folder beside it, 2026-12-21 07:36:23 to
  08:16:53 UTC (40.5 minutes; the machine otherwise idle until 08:09,
  then running up to five of the L runs):
  `SIGNOFF FAIL`, CI exit 2. It failed on two bench faults that later
  commits mend: the ring bench's swing run at ff stopped with "Timestep
  too small" (its step now halves twice), and the hold bench read the
  phase error against the PFD's reference edge, 10 ps after the sampling
  instant (it now reads it against the main pulser's falling edge, as the
  sampler and settling-run benches do). The settling run's cycle limit
  also went from 62 to 76 after C1 (tt and ff had settled before cycle 62).
  Every other figure below from C1 comes from benches that those commits
  leave unchanged.
- **L-ring-ff**, **L-hold-tt/ss/ff**, **L-loop-ss**: the mended benches at
  one corner each, `signoff sim signoff/romsa.toml BENCH --corner C -j 1`
  (the loop at ss by `tools/handrun.py` with its cycle limit at 76),
  2026-12-21 from 08:10 UTC, four to five at a time on 8 cores.
- **C2**: `bash .ci/run` on a clean clone of commit 04d77db (the final
  circuits, benches and open list) with an empty HOME and a copy of the
  shared folder beside it, 2026-12-21 08:40:18 to 09:20:33 UTC (40.3
  minutes, nothing else running): 108 unit tests OK, `SIGNOFF OPEN` (24 of
  39 specification items passed, every failure on the open list), CI exit
  0. Its figures equal those of C1 and L in the tables below (lock_offset
  at tt -11.06 ps against C1's -11.07, from the later cycle limit); later
  commits change only the README, doc/interfaces.md and a note.

All figures are of the schematic (ASAP7 predictive models, estimated wire
loads, no layout).

| row (specification) | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| range_low: slowest band, window's low end | ≤ 3.5 GHz | 1.932 | 1.436 | 2.840 | C1, L-ring-ff | met |
| range_high: fastest band, window's high end | ≥ 4.5 GHz | 8.459 | 6.272 | 12.03 | C1, L-ring-ff | met |
| band_overlap | ≥ 20 % | 120.7 | 58.3 | 182.2 | C1, L-ring-ff | met |
| wire ×2 (stretch): range_low / range_high / overlap | as above | 1.928 / 8.242 / 131.3 | 1.433 / 6.094 / 68.8 | 2.835 / 11.76 / 188.1 | C1 | met |
| static_phase: 3σ, 50 seeds, gm held at Vc = 0, ±0.12 V | ≤ 5 ps | 2.79 | 3.83 | 2.59 | C1 | met |
| static_phase_wire2 (stretch) | ≤ 5 ps | 3.03 | no value | 2.54 | C1 | ss: one seed's lock moves −12.5 ps, outside the bench's linear range |
| gm_rout (own row) | ≥ 20 | 31.2 | 23.2 | 31.5 | C1 | met |
| lock_tt / lock: settling run | = 1 | 1 | 1 | 1 | C1, L-loop-ss | met (ss settled at cycle 74 of its 76) |
| hold_tt / hold: ten transistor cycles | = 1 | 0 | 1 | 0 | L-hold | **not met** at tt and ff: the error overshoots (below) |
| ref_spur | ≤ −32 dBc | no figure | −46.0 | no figure | L-hold | met at ss; no figure where the run did not hold |
| power at 4 GHz | ≤ 20 mW | no figure | | | L-hold-tt | open: the tt run did not hold (2.36 mW at ss) |
| bandwidth, peaking, lock_time, jitter, jitter_check, model_agreement | | | | | | not built (model, noise) |
| logic_bench, bringup, flow_setup, flow_hold, flow_drc | | | | | | not built |

The loop's own rules and block rows (all met in C1):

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

The settling run (C1; L-loop-ss at ss), N = 16, control preset 3.5 MHz
fast, divided edge started 30 ps outside the dead zone on the early side:

| | tt | ss | ff |
|---|---|---|---|
| band; control at lock (fitted) | 12; −29.5 mV | 6; −63.3 mV | 23; +25.6 mV |
| fitted Kvco, swing, crossing slew | 1.46 GHz/V, 190 mV, 4.93 mV/ps | 1.41 GHz/V, 157 mV, 4.02 mV/ps | 1.35 GHz/V, 206 mV, 5.36 mV/ps |
| dead zone D (late side) | 62.3 ps | 64.3 ps | 60.4 ps |
| crossing time (cycles to the last qualified pulse) | 10 | 8 | 14 |
| locked; lock_offset_ps; sample_offset_ps | 1; −11.1; −1.9 | 1 (at cycle 74, L-loop-ss); +7.8; −3.9 | 1; −23.7; +0.1 |
| wall time, of it the settle | 16.1 min, 11.6 | 23.1 min, 18.3 (L-loop-ss) | 17.3 min, 9.9 |

At ss the loop crosses the dead zone's edge in 8 cycles but then settles
slowly: ph0's crossing closes on the sampling instant at about 1 ps a cycle
from cycle 60 (the loop gain at ss is about half the plan's, the design
review's LR-5), and the run settles at cycle 74. In C1, whose limit was 62
cycles, ss stopped at −11.5 ps on the same path.

The ten transistor cycles (L-hold), started with ph0's crossing 10 ps after
the sampling instant:

| | tt | ss | ff |
|---|---|---|---|
| band; lock control (preset with the kick given back) | 12; −27.8 mV | 6; −63.6 mV | 23; +28.8 mV |
| sampler's kick on ph0, calibration cycle | +2.19 ps | +1.02 ps | +2.04 ps |
| phase error at the first and the eleventh sampling instant | +10.4 → −7.0 ps | +11.2 → −0.8 ps | +10.2 → −15.9 ps |
| 16 ring cycles in each; fll_active low | yes; yes | yes; yes | yes; yes |
| held sample (mean); control's motion | +13.8 mV; −0.08 mV | +29.0 mV; +0.52 mV | −1.6 mV; −0.74 mV |
| held | 0 | 1 | 0 |
| power; spur | not printed | 2.36 mW; −46.0 dBc | not printed |
| wall time (five runs at a time) | 17.0 min | 17.8 min | 28.1 min |

At tt and ff the error overshoots: the preset gives back the sampler's kick
as measured with the held sample at zero, but during the step the held
sample is 40 to 100 mV and the kick smaller, which adds a second
proportional correction (doc/notes/hold-ff-overshoot.md). At tt the end
error is smaller than the start, but the control has turned back by then;
at ff the error ends larger. These rows stay open in `signoff/pending`.

Block figures behind them (C1):

| figure | tt | ss | ff |
|---|---|---|---|
| window the gm holds (input error ≤ 10 mV); CMFB common mode at its ends | ±0.274 V; 0.251 V | ±0.215 V; 0.274 V | ±0.289 V; 0.244 V |
| ring swing per side at Vc = 0 / window's high end (band nearest 4 GHz) | 189 / 152 mV | 157 / 126 mV | 208 / 166 mV |
| gm: Gm at code 8; I_sat at code 8; pump current | 2.09 µS; 160 nA; 13.5 µA | 1.68 µS; 170 nA; 14.8 µA | 2.80 µS; 161 nA; 14.4 µA |
| divider path (CML crossing to div_clk); clk_out buffer into 30 fF | 62.4 ps; 47.6 ps | 84.7 ps; 64.5 ps | 46.5 ps; 35.2 ps |
| ring's fastest point (divider bench's top clock) | 8.62 GHz | 6.37 GHz | 12.28 GHz |
| pulse width; ref pin to sampling instant | 56.3 ps; 83.0 ps | 74.4 ps; 112.1 ps | 45.9 ps; 65.7 ps |

Wall time of each bench at a corner in C1 (minutes, eight at a time on 8
cores): ring 5.6 / 6.3 / 7.9 (×2: 5.7 / 6.6 / 8.3), sampler 8.7 / 8.5 /
8.9 (×2: 8.6 / 2.2 / 8.7), loop 16.1 / 17.9 / 17.3, hold 15.6 / 16.0 /
26.2, pfd_cp 4.9 / 5.6 / 4.8, divider 3.3 / 4.4 / 6.5, bias 1.0 / 1.1 /
1.1 (tt / ss / ff). The hold bench at ff runs at a 1.5 ps step (2 ps stops
at the start) and is over the 25 minutes a bench may take.

Plots (drawn by `tools/plots.py`): `doc/plots/tuning_tt.png` (ring tuning
over the window, C1) and `doc/plots/lock_tt.png` (the settling run at tt,
C1).


## What it needs

- `signoff`, the machine's sign-off command (above).
- ngspice 45 with the ASAP7 models and their compiled BSIM-CMG model under
  `$PDK_ROOT/asap7` (signoff writes the corner headers and `.spiceinit`).
- Python 3 with numpy 2 (`.ci/run` installs it); matplotlib for `make plots`
  only.

## Use

| command | what it does |
|---|---|
| `make` | the settling run at tt (about 20 minutes) and the lock-transient plot drawn from it |
| `make test` | what CI runs: the Python known-answer tests, then `signoff run signoff/romsa.toml`, which must end `SIGNOFF OPEN` or better |
| `make loop-whole` | the whole transistor deck's settle at tt, outside the sign-off (about 2.7 hours) |
| `signoff sim signoff/romsa.toml BENCH --corner tt` | one bench at one corner while designing |
| `python3 tools/handrun.py BENCH CORNER` | one command bench at one corner with signoff's corner header and cells, no time-out (not a sign-off) |
| `bash .ci/run` | CI: installs what the project uses, then `make test` |

## Layout of the repository

| path | holds |
|---|---|
| `analog/` | one subcircuit a file: the leaves `delay_cell`, `swing_bias`, `cml2cmos`, `div23`, `div_ctl`, `pulser`, `sampler`, `gm`, `cgm_bias`, `loop_filter`, `pfd_dz`, `cp`; the parents `ring`, `divider`, `loop_core` and `romsa_pll` only wire them |
| `benches/` | command benches (`ring`, `sampler`, `pfd_cp`, `divider`, `bias`, `loop`, `hold`), their decks (`*.sp`), the whole-deck settle (`whole.py`), the settling run's behavioural views (`views/`) and the shared helpers (`lib/`) |
| `signoff/` | `romsa.limits.toml` (the locked limits, an exact copy), `romsa.toml` (cells, benches, own rows), `pending` (the open list) |
| `doc/` | `design_review.rst` (the review table), `interfaces.md` (block contract), `notes/` (a note for each design failure met), `plots/` |
| `tests/` | known-answer tests of the benches' measurements and the runner; `tests/cases/` holds their inputs |
| `tools/` | `plots.py` (the committed plots), `handrun.py` (a bench outside signoff) |
