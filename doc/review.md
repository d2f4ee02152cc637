# romsa design review table

The project's own record of the plan's review findings: each finding of the
design review of the plan (DR-1 to DR-8), with the test or run that shows
it and where it stands. "Built" means the
test exists and runs in `signoff run signoff/romsa.toml`; its figures are in
that run's report (`build/signoff/romsa/report.json`) and in the README's
table, which names the run. "Pending" means the test is not built yet; its
row or key is in `signoff/pending`, and the issue that will build it is
named.

## First review (findings DR-1 to DR-8)

| finding | test or run that shows it | status |
|---|---|---|
| DR-1 loop shape: bandwidth and peaking over the R·C corners | model rows `bandwidth`, `peaking` at every corner and N, hold delay in the model, trim ±2 codes; known-answer test of the \|H\| computation | pending: the model and noise budget are not built (`model` in `signoff/pending`); the filter values of the fix (R 10 kΩ, C1 16 pF, C2 0.6 pF) are built in `analog/loop_filter.sp` |
| DR-2 FLL dead zone parks the loop at its edge | `pfd_cp` bench: net charge against ref–div skew over ±300 ps, zero only inside ±D, no coincident pulses (`dz_pos_ps`, `dz_neg_ps`, `coincident_pulses`); `loop` bench logs fll_active a cycle; the model sweep of lock offset and start phase | built: `pfd_cp` bench, dead zone +54.1/−54.4 ps at tt, +75.1/−76.4 ss, +34.5/−34.5 ff, no coincident pulses (README run H2); lock offset set by the divider tap (phase 6 of 8) to −4/+16/−18 ps from the divider bench's delays; the loop bench logs fll_active a cycle; **the failure is seen in the transistor loop at tt**: run M-tt parks with the divided edge at −56 ps, just outside the dead zone, fll_active high every cycle, while ff locks with it at −15 ps (doc/notes/loop-parked-at-dead-zone-edge.md; `lock_tt`, `lock` in `signoff/pending`); pending: the fix and the model sweep (`model_sweep`) |
| DR-3 band plan narrower than the corner spread | `ring` bench: ff slowest band at control low (`range_low`), ss fastest band at control high (`range_high`), wire ×1 and ×2; `divider` bench at each corner's fastest band | built and met: range_low 1.96 tt / 1.43 ss / 2.87 ff GHz, range_high 8.70 / 6.47 / 12.3 GHz, overlap ≥ 90 %; wire ×2 at tt 1.95 / 8.48 GHz; divider 0 errors at each corner's fastest band (README runs S1, H) |
| DR-4 swing not held; the trim cannot see it | `ring` bench prints the swing per side at each corner (`swing_p_mv`, `swing_n_mv`), from `swing_bias`; sampler bench prints the slew `ks_mv_per_ps`; the model prints the untrimmed spread | built, not met: the static I·R is held within 3.5 % but the oscillation swing is 188 mV at tt, −19 % at ss and +11 % at ff (`ring_swing` in `signoff/pending`); the sampler bench prints the slew; pending: the model's untrimmed spread (`model`) |
| DR-5 the trim measures the wrong gain | logic bench known answers (codes in the ratio of N; ρ = 0.7 sets trim_fail); model `bw_mhz` at N = 14, 16, 18 with Kvco ±25% | pending: logic and model (`logic`, `model`); the gm's trim law Gm0·(0.70 + 0.04·code) is built in `analog/gm.sp` and printed by the sampler bench (`gm_us_code0/8/15`) |
| DR-6 a change of N or a loss of lock has no way back | logic bench and model: lock at 14, write 18, relock; PSLVERR on busy writes; bring-up case | pending: `logic`, `model`, `bringup` |
| DR-7 a 3 mV gm offset swamps the sampler | sampler bench: C_hold and the 50-seed offset with the gm outputs held (`c_hold_ff`, `offset_mv_3sigma`, `spe_3sigma_ps`); loop bench spur at every corner (`ref_spur`) | built: sampler bench (README run H3): C_hold 13.2–14.0 fF; sampler and pulser offset 2.5–3.5 mV at 3σ (6 mV share); gm offset 11.6–11.8 mV but 12.5 mV at ss against its 12 mV share, the total (14.3 mV) inside the 18 mV of both shares; static_phase 2.5–3.7 ps; the loop's `spur_dbc` is printed at tt; pending: the per-sample kick (`ring_kick`) |
| DR-8 benches do not fit 1 ps steps and the CI limit | the full deck's steps a second over 20 ns at tt and ss (doc/notes/loop-deck-speed.md); the loop bench starts from a chosen band, trim 8 and the held filter and lasts ≤ 0.6 µs; whole check timed on 8 cores | built, finding stands: the full deck runs at 39 (tt) and 41 (ss) steps a second, and no simulator setting changes its 3.2 iterations a point; a 2 ps step is 1.6 times faster and 3 ps fails; so the loop bench's 389 ns take about 2.7 hours a corner, over CI's 2 hours for everything. signoff stops the loop bench at 60 minutes in CI; its rows are judged by whole runs outside it (M-tt, M-ss, M-ff) and stay in `signoff/pending` (`loop_speed`) |

## Second review

The second review's cases, with the run that showed each, its fix and the
check that keeps it, are entered in the review document the second review
asked for, "romsa: cases from the second review" (doc/design_review.rst).
Case 1 (static phase error and the gm's output resistance) is fixed; the
project row `gm_rout` keeps it.
