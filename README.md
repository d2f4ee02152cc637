# romsa

romsa is the general clock generator of a system on chip: an integer-N
sub-sampling PLL with a four-stage differential ring of interpolating delay
cells. It takes a 250 MHz reference and delivers 3.5 to 4.5 GHz in 250 MHz
steps (N = 14 to 18) with a 10 MHz loop bandwidth, on ASAP7 FinFETs at
0.7 V ±5 %, −40 to 125 °C. It is a pre-layout design on the kit's predictive
models; every circuit is a hand-written SPICE subcircuit for ngspice 45.

```
 ref 250M ─┬─► pulser ─► sampler ─► gm (trim[3:0], CMFB) ──► i_ss ─┐
           │       samples ring ph0 ▲                               ▼
           │                        │              loop_filter: R, C1, C2 (differential)
           ├─► replica pulser ─► pfd_dz ─► cp ────► i_fll ────────► vcp / vcn
           │                      ▲ div_clk                         │
           │        divider (TSPC 2/3 chain with range extension)   ▼
           │          ▲ cml2cmos (tap: phase 6 of 8)                ring: 4 × delay_cell,
           │          └──────────────────────────────────────────── band[4:0], vcp/vcn
           │                                                        └─► cml2cmos ─► clk_out, 30 fF
           ▼
 control logic (ref domain; not built yet): sequencer · band search · gm trim · lock monitor · APB
 cgm_bias: constant-gm currents (gm, cp)      swing_bias: I = k·VDD/R for the ring tails
```

## Results

Runs named in the tables:

- **R**: `bash .ci/run` on a clean clone of commit b29c466 (the whole
  `signoff run signoff/romsa.toml`), 2026-12-21 from 00:56 UTC, on this
  8-core machine with four other simulations running: `SIGNOFF OPEN`
  (5 of 20 specification items passed, every other one on the open list
  `signoff/pending`), CI exit 0 after 98 minutes. signoff stops the loop
  bench at 60 minutes in CI (doc/notes/loop-deck-speed.md), so R gives no
  loop figure. Later commits change only the docs, the open list's
  reasons, the plot script and the loop bench's trace output and analysis
  code (its figures re-read from the raw output of runs M-tt and M-ff came
  out identical); the whole of CI was not run again on them.
- **M-tt**: `signoff sim signoff/romsa.toml loop --corner tt` on the same
  circuits (the loop bench then allowed 300 minutes), 2026-12-20 22:17 to
  2026-12-21 01:36 UTC. **M-ss**, **M-ff**: the loop bench's own functions
  at ss and ff from a build-folder script with the same corner headers,
  22:17 to 01:32 and 01:46 UTC (doc/notes/loop-parked-at-dead-zone-edge.md).
- **H2**, **H3**: the pfd_cp and sampler benches run by hand with the corner
  headers on the present circuits (2026-12-20, 18:29–18:44 and 18:28–18:59
  UTC); **S1**, **H**: the block benches at tt under `signoff sim` and at ss
  and ff by hand (2026-12-20, 16:05–17:30 UTC). The pfd_cp, divider and
  bias benches have no row of their own, so `signoff run` does not run
  them; their figures come from these runs.

| row (specification) | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| range_low: lowest band, control low | ≤ 3.5 GHz | 1.957 | 1.428 | 2.870 | R | met |
| range_high: highest band, control high | ≥ 4.5 GHz | 8.701 | 6.474 | 12.33 | R | met |
| band_overlap | ≥ 20 % | 133.7 | 90.3 | 205.2 | R | met |
| wire ×2 (stretch): range_low / range_high / overlap | as above | 1.953 / 8.478 / 143.6 | 1.425 / 6.293 / 102.1 | 2.865 / 12.05 / 210.2 | R | met |
| static_phase: 3σ, 50 seeds, gm held at Vc = 0, ±0.12 V | ≤ 5 ps | 2.50 | 3.68 | 2.47 | R | met |
| static_phase_wire2 (stretch) | ≤ 5 ps | 2.74 | 3.96 | 2.33 | R | met |
| gm_rout (own row, second review case 1) | ≥ 20 | 35.8 | 25.1 | 36.4 | R | met |
| lock_tt / lock: transistor loop at 4 GHz | = 1 | 0 | 0 | 0 | M-tt, M-ss, M-ff | **not met**: tt parks at the dead zone's edge, ss acquires too slowly, ff locks but too late for 64 quiet cycles |
| ref_spur | ≤ −32 dBc | −48.3 | −41.5 | −53.4 | M-tt, M-ss, M-ff | figures of unlocked runs at tt and ss |
| power at 4 GHz | ≤ 20 mW | 3.09 | | | M-tt | met in M-tt; open in R (bench stopped) |
| bandwidth, peaking, lock_time, jitter, jitter_check, model_agreement | | | | | | not built (model, noise) |
| logic_bench, bringup, flow_setup, flow_hold, flow_drc | | | | | | not built |

The transistor loop at tt (run M-tt; `doc/plots/lock_tt.png`): the FLL
pulls the ring back from 62 MHz fast and slips it one cycle, the control
settles at −34.6 mV (3.999 GHz), and the divided edge comes to rest at
−56 ps from the sampling instant, just outside the 54 ps dead zone, with
fll_active high in every cycle (the design review's finding DR-2). At ff
the same loop locks: FLL quiet from cycle 53, ph0's crossing 4 ps and the
divided edge −15 ps from the sampling instant.

Block figures behind them:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| ring swing per side (p / n) | 188 / 189 mV | 152 / 155 mV | 208 / 209 mV | R |
| Kvco at the band nearest 4 GHz | 1.36 GHz/V | 1.15 GHz/V | 1.41 GHz/V | S1, H |
| band taken for 4 GHz (tune at Vc = 0) | 12, 4.062 GHz | 7, 3.907 GHz | 23, 3.972 GHz | M-tt, M-ss, M-ff |
| ring + swing_bias power at 4 GHz | 2.78 mW | 2.08 mW | 3.86 mW | S1, H |
| pulse width | 56.3 ps | 74.4 ps | 45.9 ps | H3 |
| C_hold; Gm at codes 0 / 8 / 15 | 13.5 fF; 1.42 / 2.13 / 2.62 µS | 14.0 fF; 1.14 / 1.66 / 1.99 µS | 13.2 fF; 1.98 / 3.02 / 3.77 µS | H3 |
| offset at 3σ: gm (12 mV budget); sampler and pulser (6 mV budget) | 11.8 mV; 2.7 mV | **12.5 mV**; 3.5 mV | 11.6 mV; 2.5 mV | H3 |
| dead zone (skew where charge leaves zero) | +54.1 / −54.4 ps | +75.1 / −76.4 ps | +34.5 / −34.5 ps | H2 |
| charge pump current; up/dn mismatch; coincident up/dn | 49.8 µA; 0.18 %; 0 | 41.4 µA; 0.35 %; 0 | 62.6 µA; 0.36 %; 0 | H2 |
| charge-pump leakage (≤ 1 nA); common-mode charge a pulse at ±300 ps | 0.074 nA; 0.033 fC | 0.49 nA; 0.029 fC | 0.017 nA; 0.052 fC | H2 |
| divider errors, N = 14..18 at 4 GHz and at the corner's fastest band | 0 | 0 | 0 | S1, H |
| divider clk to div_clk; buffer delay into 30 fF | 25.3 ps; 44.4 ps | 35.8 ps; 58.1 ps | 18.6 ps; 33.5 ps | S1, H |
| constant-gm bias outputs; settling | 9.94 µA; 0.29 ns | 10.55 µA; 0.33 ns | 10.34 µA; 0.27 ns | S1, H |
| whole deck, steps a second (1 ps step) | 33 | 34 | 32 | M-tt, M-ss, M-ff (up to twelve runs on 8 cores) |

Plots: `doc/plots/tuning_tt.png` (ring tuning, run S1) and
`doc/plots/lock_tt.png` (the loop at tt, run M-tt; its trace re-read
from the run's raw output by `python3 benches/loop.py --retrace`), drawn
by `tools/plots.py`.


## What it needs

- `signoff`, the machine's sign-off command: it judges every row of the
  specification from the project's benches (`signoff run
  signoff/romsa.toml`). Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the open list, `signoff/pending`.
- ngspice 45 with the ASAP7 models and their compiled BSIM-CMG model under
  `$PDK_ROOT/asap7` (signoff writes the corner headers and `.spiceinit`).
- Python 3 with numpy, scipy and matplotlib (`.ci/run` installs them).

## Use

| command | what it does |
|---|---|
| `make` | the main job: the loop bench at tt, the whole transistor PLL at 4 GHz, run whole by `tools/handrun.py` outside signoff's time-out (about 2.7 hours; prints its figures), then the lock plot |
| `make test` | what CI runs: the Python known-answer tests, then `signoff run signoff/romsa.toml`, which must end `SIGNOFF OPEN` or better |
| `signoff sim signoff/romsa.toml BENCH --corner tt` | one bench at one corner while designing |
| `bash .ci/run` | CI: installs what the project uses, then `make test` |

| `python3 tools/handrun.py BENCH CORNER` | one command bench at one corner with signoff's corner header and cells, no time-out (not a sign-off) |

The loop bench is long: the whole transistor deck runs at about 40 steps a
second, so a corner takes about 2.7 hours (doc/notes/loop-deck-speed.md).
CI allows 2 hours for everything, so in `signoff run` the loop bench is
stopped at 60 minutes and its rows stay open in `signoff/pending`.

## Layout of the repository

| path | holds |
|---|---|
| `analog/` | one subcircuit a file: the leaves `delay_cell`, `swing_bias`, `cml2cmos`, `div23`, `div_ctl`, `pulser`, `sampler`, `gm`, `cgm_bias`, `loop_filter`, `pfd_dz`, `cp`; the parents `ring`, `divider`, `romsa_pll` only wire them |
| `benches/` | command benches (`ring`, `sampler`, `loop`, `pfd_cp`, `divider`, `bias`) and their shared runner (`benches/lib/`) |
| `signoff/` | `romsa.limits.toml` (the locked limits, an exact copy), `romsa.toml` (cells, benches, own rows), `pending` (the open list) |
| `doc/` | `interfaces.md` (block contract), `review.md` (review findings and their tests), `notes/` (a note for each design failure met), `plots/` |
| `tests/` | known-answer tests of the benches' measurements |
| `tools/plots.py` | draws the committed plots from the last tt runs |
| `tools/handrun.py` | runs a command bench at one corner outside signoff |
| `doc/design_review.rst` | the second review's cases, with their runs and fixes |
