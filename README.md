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

Figures of the transistor benches, 2026-12-20. Runs: **S1** = `signoff sim
signoff/romsa.toml BENCH --corner tt` for ring, pfd_cp, divider and bias
(17:07–17:30 UTC); **S2** = `signoff sim signoff/romsa.toml sampler`, every
corner (17:24–17:46 UTC); **H** = the block bench run by hand with the
signoff corner headers while the block was designed (16:05–16:47 UTC; for
the ring at ss and ff, before swing_bias's compensation capacitor went from
2 pF to 0.5 pF, a change that moved tt by 0.01 %); **H2** = the pfd_cp bench
run the same way on the present pfd_dz and cp (18:29–18:44 UTC); **H3** = the
sampler bench run the same way on the present pulser, sampler and gm
(18:28–18:59 UTC, ff with wire loads doubled included); **L** = the loop bench's
deck at tt (see below). No full `signoff run` has been made yet: its
verdict is not claimed here.

| row (specification) | limit | tt | ss | ff | run | state |
|---|---|---|---|---|---|---|
| range_low: lowest band, control low | ≤ 3.5 GHz | 1.957 | 1.428 | 2.870 | S1, H | met |
| range_high: highest band, control high | ≥ 4.5 GHz | 8.701 | 6.475 | 12.33 | S1, H | met |
| band_overlap | ≥ 20 % | 133.7 | 90.3 | 205.2 | S1, H | met |
| wire ×2 (stretch): range_low / range_high / overlap | as above | 1.953 / 8.478 / 143.6 | | | S1 | met at tt |
| static_phase: 3σ, 50 seeds, gm held at Vc = 0, ±0.12 V | ≤ 5 ps | 2.50 | 3.68 | 2.47 | H3 | met |
| static_phase_wire2 (stretch) | ≤ 5 ps | | | 2.33 | H3 | met at ff |
| gm_rout (own row, second review case 1) | ≥ 20 | 35.8 | 25.1 | 36.4 | H3 | met |
| lock_tt / lock: transistor loop at 4 GHz | = 1 | not finished | not run | not run | L | open |
| ref_spur | ≤ −32 dBc | not finished | not run | not run | L | open |
| power at 4 GHz | ≤ 20 mW | not finished | | | L | open (3.03 mW over the first 60 ns, run C) |
| bandwidth, peaking, lock_time, jitter, jitter_check, model_agreement | | | | | | not built (model, noise) |
| logic_bench, bringup, flow_setup, flow_hold, flow_drc | | | | | | not built |

Block figures behind them:

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| ring swing per side (p / n) | 188 / 189 mV | 152 / 155 mV | 208 / 209 mV | S1, H |
| Kvco at the band nearest 4 GHz | 1.36 GHz/V | 1.15 GHz/V | 1.41 GHz/V | S1, H |
| band nearest 4 GHz, band step there | 12, 188 MHz | 7, 229 MHz | 23, 117 MHz | S1, H |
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
| whole deck, steps a second (1 ps step, 20 ns) | 39 | 41 | | probe, docs/notes/loop-deck-speed.md |

**Run L**: the loop bench's deck (`benches/loop.py`, `make_deck`) at tt,
run from the build folder on the deck of commit 55a1a62, 2026-12-20
17:05 UTC onward: band 12 (4.067 GHz at mid control, from the ring's
tuning measured that day), trim 8, N = 16, filter preset at mid, divider
reset released and FLL enabled at 5.1 ns, 389 ns at a 1 ps step.
The run had not reached its end (389 ns) when the session that started it
stopped, after about 3 hours at about 40 steps a second, so it gives no
figure. A 60 ns run of the same deck (run C, docs/notes/loop-first-runs.md)
showed the loop acquiring: the FLL pulling the ring back from 67 MHz fast,
the control moving the right way, 3.03 mW drawn.
pfd_dz, cp, gm, sampler and pulser have changed since that deck (commits
48203a4 and ead59c1); the loop bench has not yet run on the present deck.

Plots: `docs/plots/tuning_tt.png` (ring tuning, run S1) and
`docs/plots/lock_tt.png` (the loop at tt, run L), drawn by `tools/plots.py`.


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
| `make` | the main job: the loop bench at tt (the whole transistor PLL locking at 4 GHz; prints its figures), then the plots |
| `make test` | what CI runs: the Python known-answer tests, then `signoff run signoff/romsa.toml`, which must end `SIGNOFF OPEN` or better |
| `signoff sim signoff/romsa.toml BENCH --corner tt` | one bench at one corner while designing |
| `bash .ci/run` | CI: installs what the project uses, then `make test` |

The loop bench is long: the whole transistor deck runs at about 40 steps a
second, so a corner takes about 2.7 hours (docs/notes/loop-deck-speed.md).

## Layout of the repository

| path | holds |
|---|---|
| `analog/` | one subcircuit a file: the leaves `delay_cell`, `swing_bias`, `cml2cmos`, `div23`, `div_ctl`, `pulser`, `sampler`, `gm`, `cgm_bias`, `loop_filter`, `pfd_dz`, `cp`; the parents `ring`, `divider`, `romsa_pll` only wire them |
| `benches/` | command benches (`ring`, `sampler`, `loop`, `pfd_cp`, `divider`, `bias`) and their shared runner (`benches/lib/`) |
| `signoff/` | `romsa.limits.toml` (the locked limits, an exact copy), `romsa.toml` (cells, benches, own rows), `pending` (the open list) |
| `docs/` | `interfaces.md` (block contract), `review.md` (review findings and their tests), `notes/` (a note for each design failure met), `plots/` |
| `tests/` | known-answer tests of the benches' measurements |
| `tools/plots.py` | draws the committed plots from the last tt runs |
