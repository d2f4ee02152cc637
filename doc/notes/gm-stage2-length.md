# gm: the stage-2 pair's length, between static phase at ss and model agreement at tt

**Failed.** With static phase judged at the lock span's low end (one band
step or 2 dV below mid, -0.186 V at ss; the note on static phase at the lock
span), ss missed 5 ps with the stage-2 pair at l = 80 nm (5.416 ps with the
shortened seed decks, about 5.29 with the whole period): the gm's Gm*Rout
falls to 30 there. The stage-2 pair at l = 240 nm (degeneration 0.88 of
80 nm's) met it (spe_3sigma_ps 4.450, wire x2 4.756 at ss; the sampler
bench's runs named in that note), but the hold bench at tt on the merged
tree (`signoff sim signoff/romsa.toml hold --corner tt --out
build/s/int2-hold-tt`, 2026-12-23 03:51 to 04:09 UTC) missed
model_agreement: step_error_pct 7.10 (+10 ps) and 23.83 % (-10 ps), against
20; common part -0.673 ps, reversing part 14.21 % (C14 at 80 nm: 11.37 /
12.95 %, +0.377 ps, 10.87 %). ss (11.68 %) and ff (17.78 %) held (the same
tree, 03:51 to 04:18 UTC).

**Cause.** The longer pair has about three times the gate capacitance on
stage 1's output, so the gm answers a new held sample more slowly, and its
output common mode follows the held sample harder (the hold fit's gm_cm_k
0.824 -> 1.176 /V, cm_tau 1.72 -> 2.60 ns at tt): the transistors' minus run
ended at -3.72 ps against the model's -1.79. The model's sampler
acquisition was not the cause: the model run from the same six states with
C14's samp_acq_up / dn / even moved by 0.01 ps at most; with C14's
common-mode constants the plus run ended at 1.21 ps and the minus at -1.05.

**Fix.** The pair at l = 160 nm, its degeneration 0.93 of 80 nm's (a unit's
2.68 MOhm a side to 2.49). On a worktree of the merged tree with that gm
only (2026-12-23 04:23 to 04:41 UTC): the hold bench at tt met
model_agreement at 17.96 % (+10 ps 8.87 %, common part -0.419 ps,
reversing part 12.25 %); the sampler bench at ss static_phase 4.656 ps,
static_phase_wire2 4.977 ps, gm_rout 42.96, gm_trim_law 0.544 %; at tt
2.964 / 3.087 ps, gm_rout 88.33, gm_trim_law 0.061 %. Every corner's
figures are those of the whole CI run that follows it (the README). The
margins left are thin: 2.04 points of model_agreement at tt and 0.02 ps of
the stretch row static_phase_wire2 at ss.
