# sampler bench: the seed transients' length (tried, not kept) and the seeds' gm operating point

**What cost.** In run C14 the sampler bench was the dearest bench, about 92
bench-minutes over its six runs (tt, ss, ff, each at wire loads x1 and x2).
Each of its 50 seeds runs one transient of three copies (447 FinFETs) for
E1 + 4 ring periods + WIN_LEAD + one reference period of mean current:
5.39 ns, 2694 steps of 2 ps (3593 of 1.5 ps at ff). The seeds took 655 s
of C14's 848 s at tt.

**What the current does in a reference period.** Probe runs (scripts in
/tmp, not committed, on the bench's own lock decks from `signoff sim signoff/romsa.toml sampler --corner tt`,
2026-12-23 01:49 UTC, rerun with the mean of every ring period after
E2 + WIN_LEAD added; tt, the nominal run c and twelve seeds; ss, the
nominal and six seeds of the run at 02:01 UTC, run to the old length):

| ring period after E2 + 0.2 ns | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | ... 14 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt nominal, mid copy (nA) | +105.2 | +18.0 | +3.72 | -0.17 | -1.45 | -1.90 | -2.06 | -2.01 | -2.15 | -2.15 |
| ss nominal, mid copy (nA) | +140.9 | +26.6 | +6.13 | +0.51 | -1.42 | -2.15 | -2.44 | -2.56 | -2.61 | -2.63 |

The held current is not flat once the sample settles at 0.2 ns: the gm's
output settles with about 0.25 ns (tt) to 0.3 ns (ss), and the lock's
slope is 9.7 nA/ps at tt and 5.9 at ss, so a mean over the held part alone
(two ring periods from E2 + 0.2 ns) is 50 nA, some 5 ps, off the period's.

**First cut (tried, withdrawn).** A reference period's mean current (and
the gm's output common mode, the supply and bias currents, which the bench
averages the same way) was taken from the sample's window, from one ring
period before E2 + WIN_LEAD to SETTLE_PERIODS = 6 after it (the tracking,
the sample and the settling), and one held ring period after it, standing
for the rest of the period's 16. Every lock deck ended there: 3.14 ns,
1569 steps at tt and ss (0.58 of before). A first version with five
settling periods (commit 0cfa2e6) was run at ss (02:01 UTC); the probe runs
above showed the tail still 0.5 nA off at ss, and six were taken (commit
8b056aa).

Which figure, seed, corner and copy is judged does not change. What
changes is the sample's history: the old window's sample (at E3) followed a
whole reference period of hold, the new one (at E2) 1 ns of it after E1.
The probe runs put the difference at 2 to 23 nA on the sample's window
(largest on a seed far from the nominal lock), up to 0.16 ps on a seed's
lock; the lock's slope, from the same windows, takes part of it back.

**Before and after, tt, the same seeds, the same controls, the same gm.**
Before: `signoff sim signoff/romsa.toml sampler --corner tt --out
build/s/tt_before` (commit 021a276, the new controls and the whole period's
mean; 2026-12-23 01:49:46 to 02:09:36 UTC). After: `python3
tools/handrun.py sampler tt --out build/h/tt_cut_oldgm` (commit 8b056aa,
the gm before its change; 02:13:40 to 02:22:34 UTC). Both beside other
benches on the machine (three of mine at a time, load 8 to 11).

| figure | before | after | after - before |
|---|---|---|---|
| spe_3sigma_ps (row static_phase, limit 5) | 2.972 | 3.019 | +0.047 |
| mid / pos / neg, \|mean\| + 3 sigma (ps) | 2.721 / 2.972 / 2.733 | 2.765 / 3.019 / 2.745 | +0.044 / +0.047 / +0.012 |
| spe_ps_mid / pos / neg, nominal (ps) | 0.494 / 0.756 / -0.052 | 0.514 / 0.782 / -0.042 | +0.020 / +0.026 / +0.010 |
| each seed's lock, after - before (ps), mid / pos / neg: mean, sigma, largest | | | +0.022, 0.036, +0.148 / +0.026, 0.037, +0.137 / +0.014, 0.037, +0.167 (seed 25) |
| offset_mv_3sigma | 12.108 | 12.199 | +0.091 |
| sampler_offset_mv_3sigma (printed) | 4.708 | 4.377 | -0.331 (it divides by the lock's slope: 9.692 to 9.499 nA/ps) |
| ssp_power_uw (printed) | 30.89 | 30.42 | -0.47 |
| gm_cm_mv_mid (printed) | 349.68 | 349.28 | -0.40 |
| gm_rout, gm_law_err_pct, kick_ps, ks_mv_per_ps, c_hold_ff, drive_* | | | unchanged (drive_slew_err_pct within 0.002 %) |
| CPU, the bench's `# cpu` line (s) | 921.3 | 534.6 | 0.58 |
| wall (s): seeds / whole | 961 / 1190 | 366 / 534 | |

(The per-seed locks are each seed's (tl - ts) - iq / slope from its own
log and the bench's slopes; for the before-run they give the bench's
2.721 / 2.972 / 2.733 to the last digit.)

**Tolerance.** A tenth of the row's margin at the corner: tt's margin is
5 - 2.972 = 2.03 ps, so 0.20 ps on spe_3sigma_ps. The change of
|mean| + 3 sigma is bounded by |mean change| + 3 sigma of the per-seed
changes: 0.026 + 3 x 0.037 = 0.14 ps, and was +0.047 ps. Met at tt.

**At ss it is not met.** The same before and after at ss, on the gm of the
static-phase note's fix (before: `python3 tools/handrun.py sampler ss --out
build/h/ss_oldwin_gm --command "python3 /tmp/rv2old/benches/sampler.py"`,
the bench of commit 021a276 exported beside the worktree's cells,
2026-12-23 02:44 to 02:58 UTC; after: `signoff sim signoff/romsa.toml
sampler --corner ss -j 2 --out build/s/ss_gm`, commit 7da0f41, 02:14 to
02:23 UTC):

| figure | before | after | after - before |
|---|---|---|---|
| spe_3sigma_ps | 4.450 | 4.579 | +0.129 |
| mid / pos / neg, \|mean\| + 3 sigma (ps) | 3.118 / 3.584 / 4.451 | 3.226 / 3.522 / 4.579 | +0.108 / -0.062 / +0.128 |
| spe_ps_mid / pos / neg (ps) | 0.255 / 0.826 / -0.997 | 0.173 / 0.754 / -1.099 | -0.082 / -0.072 / -0.102 |
| each seed's lock, mid / pos / neg: mean, sigma, largest (ps) | | | -0.088, 0.039, -0.251 / -0.081, 0.040, -0.256 / -0.102, 0.038, -0.243 (seed 17) |
| CPU (s) | 815.4 | 535.0 | 0.66 |

ss's margin is 5 - 4.450 = 0.55 ps, a tenth of it 0.055; the cut moved the
figure by +0.129. Cause: besides the gm's 0.3 ns settling, its output
common mode settles over 4 to 5 ns (the gm's netlist: no common-mode capacitor, a 1/e
settling of 4 to 5 ns), and the held sample's square moves it, so the held current
drifts over the whole period (seed 0 at tt: -4.76 to -4.52 nA over 2 ns)
and the sample at E2, after 1 ns of hold, is not the sample at E3. No
shorter run reproduces the period without simulating it; the cut is
withdrawn (commit f1599d7) and the lock decks run their whole reference
period as before.

**CPU of the first cut.** 921.3 to 534.6 s at tt x1 (0.58). The machine's load moved between
the two runs (identical ring decks took 55 and 36 s), so the seed decks'
work is also given by their steps: 1569 against 2694 (0.58). The whole
bench does not halve: tune (50 to 70 s with the lock span's 3 to 4 points),
the ring runs (36 to 55 s), the gm deck of the 50 seeds (48 to 61 s, an
operating point found by gmin stepping) and the nominal lock runs stay.

**The step, by a convergence run: not cut.** The lock decks run at the
corner's step (2 ps at tt and ss, 1.5 at ff). 2 ps is the largest a deck of
this kit takes here (3 ps stops with "Timestep too small"), and at ff a
deck holding the pulser and the sampler stops at 2 ps and at 1.9 ps, ran at
1.8 ps only until the sliced gm (the comment on the corner step in the benches' simulator library, and the note "hold: a 2 ps step stops at ff"):
no larger step runs, so none was tried.

**Cut kept: the seeds' gm operating point.** The DC deck of the 50 seeds'
gm copies (their offsets) found its operating point by dynamic gmin
stepping: 48 s at ss (build/s/ss_after) and 49 s at tt (build/s/tt_gm), 61 s in build/s/tt_before. It now starts every
copy at the nominal gm's operating point (.nodeset, read from the nominal
gm deck's `print all` at the same point, code 9 and zero input): a probe of
the ss deck took 9.5 s against 48, with the 50 currents within 0.3 pA
(0.0002 mV at the input). Before and after at tt, the same commit's bench
but for this (before: build/s/tt_gm, commit 7da0f41; after: `python3
tools/handrun.py sampler tt --out build/h/tt_final`, commit 19bb533,
2026-12-23 02:48 to 02:56 UTC): every figure the bench prints is the same
to its last digit (gm_offset_mv_3sigma 10.985, sampler_offset_mv_3sigma
and the rest); the seeds' deck took 8 s against 49 (gm_dc.log to
gm_seeds.log). Tolerance: none needed, nothing moved.

**What the bench costs now** (commit f1599d7, the runs of the static-phase
note's last table, 2026-12-23 03:01 to 03:34 UTC, three at a time beside
other benches): CPU s tt 756.8 / 834.8 (x1 / x2), ss 830.8 / 834.1, ff
1020.0 / 1011.1: 5287.6 s, 88.1 CPU minutes over the six runs, against
about 92 bench-minutes of wall time in C14 (its CPU per bench was not
recorded). The tt pair before the gm's seeds cut, at the new controls and
the old gm, was 921.3 + 872.7 s (build/s/tt_before, 01:49 to 02:09 UTC,
under a heavier load). The bench's CPU is not halved: the seed transients
(50 x 2694 steps, 3593 at ff) are 75 to 80 % of it and keep their length.
