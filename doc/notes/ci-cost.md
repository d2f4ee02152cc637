# CI cost: the sign-off's CPU minutes (CR-13) and a first run that works (CR-12)

**What failed.** Run C10 (`bash .ci/run` on a clean clone of ab0f55d,
2026-12-22 01:12 to 01:55 UTC) took 42.4 minutes and 269 CPU minutes on the
8-core machine, against 30 aimed at and 200 allowed (a 2-core machine must
end CI within 120 minutes). `make` on a fresh clone stopped at the lock
plot: nothing installed matplotlib.

**Cause.** Most of the CPU is in runs that each bench needs for its rows:
the sampler's 50 seed transients at six corner settings (a third of C10),
the ring's drift run and band ends, the hold bench's ten transistor cycles.
Around them: runs at doubled wire loads that no row there reads, tune runs
at ff at 1 ps, operating points of ring runs found by gmin stepping.

**Fix.** The cuts below, each leaving the figures the rows read as they
were. Estimated whole sign-off after them: about 243 CPU minutes, still
over 200 (see the end); `make` installs what it imports.

## How it was measured

Each bench once at tt, one core: `/usr/bin/time -f '%e s wall %U+%S s cpu'
signoff sim signoff/romsa.toml BENCH --corner tt -j 1 --out build/s/NAME`
(a bench with stretch rows runs at wire_scale 1 and 2 in one call; the
sampler's x2 before-run was `--at wire_scale=2`), three at a time beside
other work on the machine (load 7 to 9). Runs named *-base ran from an
export of 6f61732 (before this work); ring-tt, hold-tt and sampler-tt ran in
the worktree at 6f61732 (the sampler's x2 half there loaded c7fd74c's
ringtune, so sampler-w2-base stands for it). Runs named *-after ran from
an export of 4b287f9 with 24e7763's ringtune.

The machine's speed moved by up to 1.6 times over these runs: identical
decks took 13.96 s (the sampler's seed runs, mean of 50, 03:17 UTC) and
20.28 s (04:05), the ring's drift run 482 s (03:15) and 681 s (03:55), and
one 380 ps ring deck 1.4 to 3.5 s of user CPU in eight runs back to back
(03:54, load 7.5). So a cut is sized by the work it removes (runs left out,
Newton iterations from ngspice's `rusage`), and each after-run is also
given divided by its speed factor: a deck the same in both runs, after
against before.

## Before: single runs at tt

| bench (run) | UTC | wall s | CPU s | where the time goes |
|---|---|---|---|---|
| ring (ring-tt) | 03:01-03:22 | 1239 | 1160 | x1 850 s: drift run 482, 64 band-end points 207, three swing runs 128; x2 387 s: band ends 231, swing runs 126 |
| ring at ff (ring-ff-base) | 03:22-03:57 | 2064 | 1948 | x1 1365 s: drift 732, swing runs 283 and band ends 267 at 1 ps; x2 698 s |
| sampler (sampler-tt, x1) | 03:01-03:17 | 894 | | 50 seed runs 698 (14.0 s each), gm deck of the 50 seeds 56, tune 51, nominal lock runs 44, ring runs 43 |
| sampler x2 (sampler-w2-base) | 04:12-04:29 | 1045 | 1046 | 50 seed runs 797 (15.9 s each), gm deck of the seeds 85 |
| hold (hold-tt) | 03:01-03:16 | 831 | 790 | hold run 358, settle 130, cal 61, pre 51, tune 45 |
| model (model-tt-base) | 03:24-03:33 | 527 | 515 | fit 500 s: ring table 207, gm 92, pfd 71, divider path 64 (1 ps), kick 54; x2 stops at once (not built) |
| loop (loop-tt-base) | 03:33-03:43 | 598 | 541 | settling run 442, loop_fit 56 (1 ps), tune 47 |
| pfd_cp (pfd_cp-tt-base) | 03:16-03:21 | 306 | 277 | tune 79, fine sweep 66, fll 59, divider path 56 (1 ps), coarse sweep 39 |
| divider (divider-tt-base) | 03:21-03:23 | 123 | 119 | ten cases 98, ring 23 |
| bias (bias-tt-base) | 03:23-03:24 | 45 | 46 | |

sampler-tt as a whole (x1, then x2 on c7fd74c's ringtune): 1864 s wall,
1775 s CPU.

## What was cut, and why the judged figures stay

1. **The ring at doubled wire loads: the window and the band ends only.**
   The rows there read f_low_ghz, f_high_ghz and overlap_pct (range_low_wire2,
   range_high_wire2, band_overlap_wire2), all from those runs. The runs
   around 4 GHz, the swing runs and the common-mode runs (142 of ring-tt's
   387 s at x2) are not made there and their figures are not printed (the
   ring bench's docstring). ring-tt-after at x2: f_low 1.9329 GHz, f_high
   8.4827 GHz, overlap 164.43 %, the window's ends, each equal to ring-tt's.
2. **The sampler at doubled wire loads: no gm or hold-capacitance decks.**
   The row there reads spe_3sigma_ps (static_phase_wire2). The gm DC decks
   (58 to 87 s, nearly all the one operating point of 50 seed copies) and
   the AC deck feed gm_rout and gm_trim_law, which are read at wire x1.
   sampler-tt-after at x2 against sampler-w2-base: every figure printed by
   both equal (spe_3sigma_ps 3.148 ps, spe_ps_mid 0.530 ps, ring_f_ghz
   4.00141); the seven gm figures and c_hold_ff not printed.
3. **ringtune runs at the corner's step** (ngspice.corner_step: 2 ps at tt
   and ss, 1.5 ps at ff). At ff every tune call's first run stopped at 2 ps
   and the call went on at 1 ps (one swing run at 0.5 ps); now a run that
   stops at a step over 1 ps runs again at 1 ps (`finer`). In ring-ff-after
   the 136 tune runs took 1.5 ps (two 1.2 ps, where 50 steps a period ask
   for it) and none stopped. Two band-end points at ff: 769 and 1392 Newton
   iterations against 1091 and 2024 at 1 ps. Figures against ring-ff-base,
   x1: f_low 2.8549 / 2.8551 GHz (-0.007 %), f_high 12.4434 / 12.4475 GHz
   (-0.033 %), overlap 221.83 / 222.01 % (-0.08 %), drift_pct 0.0002 /
   0.0002 %; x2: f_low -0.007 %, f_high -0.021 %, overlap 232.66 / 232.58 %.
   The printed figures no row reads moved as little, except the two that
   are differences of nearby frequencies (band_step_mhz_4ghz -0.12 %,
   cm_gain_ghz_per_v -0.21 %). At tt and ss the step is 2 ps before and
   after.
4. **ringtune guesses the band plates for the operating point** of a run
   that starts from a running ring (`plate_guess`: an on switch's plate at
   vss, an off one at vdd). The solution is the same (every other ring node
   is held by .ic); only the Newton search is shorter: 6 of 767 iterations
   for a band-end point at tt, against 132 of 893 by gmin stepping. Every
   figure of ring-tt-after at x1 is equal to ring-tt's to its last printed
   digit (drift_pct 0.0004 %, f_4ghz_mid 4.0640 GHz, the swings); the model
   bench's parameter file from model-tt-after is equal to model-tt-base's
   line for line (its header lines aside), and so are its figures.

Each bench still fails where it cannot measure: a run, measure or figure
that is missing raises SimError as before, and no figure is printed for
what was not measured.

## Measured and not cut

- **Batching the sampler's seeds.** A seed run costs 0.44 s before its
  transient (parse, the operating point from the nominal state) of 12 to
  15 s, and its transient takes 2731 points at 2 ps, 2.2 Newton iterations
  each, none rejected. Two seeds in one deck (six copies) took 36.4 s
  against 14.7 + 15.0 s for the two apart, run beside it (iq within 4 pA,
  0.0004 ps); one copy alone 4.9 s against 14.6 s for three. The cost goes
  with FinFETs and steps, so batching saves nothing; one deck a seed stays.
- **The pfd_cp bench's divider path at 2 ps** (it runs at 1 ps): d_div
  moved by +0.33 to +0.39 ps at tt (N = 14, 16, 18), which dz_margin would
  carry; kept at 1 ps.
- **Two settle cycles in the hold bench instead of four.** The control's
  common mode settles with a time constant of about 5 ns (the note "hold:
  the calibration counted the control's common mode as kick"); the
  calibration would then see about 9 % of the step instead of 2 %. Kept.
- At tt and ss every transistor run of these benches that starts from a
  saved state (ringtune's later points, the hold's settle, cal and hold
  runs, the sampler's seeds) already takes 2 ps, the kit's largest.

## After: single runs

| bench (run) | UTC | wall s | CPU s | speed factor (deck) | wall / factor | before wall |
|---|---|---|---|---|---|---|
| ring x1 (ring-tt-after) | 03:42-04:01 | 1142 | | 1.41 (drift run) | 809 | 850 |
| ring x2 (ring-tt-after) | 04:01-04:06 | 253 | | 1.41 | 179 | 387 |
| ring, both (ring-tt-after) | 03:42-04:06 | 1397 | 1345 | | | 1239 |
| ring x2 at ff (ring-ff-after) | 03:57-04:01 | 257 | | 0.82 (drift run at x1) | 312 | 698 |
| ring x1 at ff (ring-ff-after) | 04:01-04:19 | 1083 | | 0.82 | 1315 | 1365 |
| ring at ff, both (ring-ff-after) | 03:57-04:19 | 1341 | 1342 | | | 2064 |
| sampler x2 (sampler-tt-after) | 03:33-03:50 | 1016 | | 1.11 (seeds) | 917 | 1045 |
| sampler x1 (sampler-tt-after) | 03:50-04:12 | 1315 | | 1.45 (seeds) | 905 | 894 |
| sampler, both (sampler-tt-after) | 03:33-04:12 | 2332 | 2230 | | | 1864 |
| model (model-tt-after) | 04:16-04:25 | 541 | 542 | 1.09 (gm table) | 494 | 527 |
| loop (loop-tt-after) | 04:20-04:30 | 611 | 611 | 1.03 (settling run) | 594 | 598 |
| hold (hold-tt-after) | 04:25-04:40 | 877 | 878 | 1.04 (pre, settle, cal and hold runs) | 845 | 831 |

Every figure of each after-run equals its before-run's to the last printed
digit (ring, sampler, model, loop and hold at tt; the sampler at x2 where
both print it), but for the ring at ff (cut 3) and the wall times the loop
bench prints.

The speed factor of one deck is itself noisy (ring-ff-after's band ends
took 220 s against 267 at ff for a third fewer iterations), so the
estimate below sizes each cut by the work it removes.

## The whole sign-off

Each C10 bench-minute (8 at a time on 8 cores: ring 67.6, sampler 91.5,
model 27.8, loop 26.3, hold 38.3, pfd_cp 14.9, divider 6.7, bias 1.7,
logic 1.3; 276 in all for 269 CPU minutes) scaled by the share of its work
left:

| bench | C10 | after | how |
|---|---|---|---|
| ring | 67.6 | 49.4 | x1 tt and ss 0.97 (plates on the band ends), x1 ff 0.85 (1.5 ps on 584 of 1365 s), x2 tt and ss 0.55 (runs 2 and 3 out, plates), x2 ff 0.23 |
| sampler | 91.5 | 87.5 | x2 0.93 (gm decks out), ff tune at 1.5 ps |
| model | 27.8 | 25.5 | ring table: plates at tt and ss, 1.5 ps at ff |
| hold, loop, pfd_cp, divider | 86.2 | 84.2 | their tunes at ff at 1.5 ps |
| bias, logic | 3.0 | 3.0 | |
| all | 276 | 250 | about 243 CPU minutes, 38 minutes on 8 cores, 122 on 2 |

Still over 200. What is left is the work the rows read: the sampler's 300
seed transients (about 70 CPU minutes), the ring's three drift runs (about
24), the hold's transistor cycles. The next sizes, for their owners:
loop.fit_ring at 1 ps runs in the loop and the model bench at every
corner (56 to 64 s a run at tt; at 2 ps the pfd_cp divider path moved
0.4 ps, so it needs its own check); the Verilated model built once before
the sign-off (CR-13); at wire x1, the ring's swing runs (15 % of the ring
bench) and the sampler's 50-copy gm deck (56 to 75 s) feed printed figures
that no row reads.

## A first run that works (CR-12)

`make` and `make plots` now first run `pydeps`, which installs numpy and
matplotlib by pip where the Python in use lacks them. On a clean clone of
24e7763 (`git clone` of the branch, the shared folder copied beside it)
with an empty HOME, `env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT"
FLOW_HOME="$FLOW_HOME" PYTHON_EXE="$PYTHON_EXE" HOME=/tmp/fresh/home make`
ran from 2026-12-22 04:06:02 to 04:16:20 UTC: 618 s wall, 617 s CPU,
exit 0, beside two other runs of this work and the other helpers' on the
8-core machine. pip installed matplotlib 3.11.2 (numpy was there); the
settling run at tt locked; `doc/plots/lock_tt.png` was drawn from its
loop_trace.csv (the one file the run changes in the clone).

## Budgets for what comes next (kept by the noise budget, the flow, the bring-up and the faults)

The specification's check allows 200 CPU minutes for the whole of CI (the
build, the unit tests and every bench at every corner) once the noise
budget, the flow and the four faults are in, so that a 2-core machine ends
CI within its 120 minutes. What the present CI uses is measured on a clean
clone (the section on RV-4's cuts, below); what is still to come is held to
these budgets, each measured by its bench's `# cpu:` line (user plus system
time of the bench and its simulations, benches/lib/ngspice.py) or, for a
command that is not a bench, by `/usr/bin/time -v`:

| part | budget | what it covers |
|---|---|---|
| noise budget (run by the model bench) | 5 CPU minutes a corner, 15 in all | the ISF's kick transient, the `.noise` runs at the cycle's bias points, the shaping and integration in Python, and the sqrt(tau) check's seeded transient (0.1 us at most, the ring alone) |
| each planted fault aimed at a bench | under 6 CPU minutes a corner (under 18 in all) | a fault reruns its row at every corner, so it aims at a short bench (divider, pfd_cp, bias, logic) or at a short copy of a row's run |
| the fault that must move a model row | the model bench's own cost a corner (the one exception) | it reruns the model bench, whose cost is the first reason to keep that bench short |
| the flow (Yosys and OpenROAD on the logic, slow and fast corners) | 10 minutes | one command bench with no corners |
| the bring-up (C++ against the Verilated model) | inside the logic bench's 2 minutes' class | one command bench with no corners |

Sum of the budgets: 15 + 3 x 18 + one model bench (about 31 in run C15) +
10 + 2, about 110 CPU minutes at most, so the present CI would have to come
down to about 90 to keep the whole within 200. Run C15 took 266.8 (the
section below), so the whole would reach about 380: the open list carries
this under key bench_time, and each part still to come is held to its own
line here so that it adds no more than that.

## RV-4: the third round of cuts (review of the corners' landing)

**What failed.** Run C14 (`bash .ci/run` on a clean clone of fc35b41,
2026-12-22 23:26 to 2026-12-23 00:18 UTC) took 330.2 CPU minutes and 52.1
minutes (its sign-off 46.1), against 200 CPU minutes and 45 minutes (30
aimed at); the hold bench's second sign and the model's acquisition runs had
added about 40 since C12 (287.6).

**How it was measured.** Each cut by its bench at one corner, before and
after on the same seeds, the same deck and circuit, from `signoff sim
signoff/romsa.toml BENCH --corner C` (or `tools/handrun.py` on the bench's
own decks), the figures compared digit by digit; CPU from the bench's last
line, `# cpu:` (user plus system time of the bench and of every simulation
it waited for; benches/lib/ngspice.py, added for this round), which C14 did
not print, so C14's figures are the before-figures and its bench-minutes
under load the before-cost. The machine was shared by up to five such runs
(load 4 to 11), and the same deck's CPU moved by up to 1.24 times between
runs; where that matters the figure is given at the before-run's speed. The
notes named below hold every run, its UTC time and every figure.

| cut (note) | bench | before -> after (figures) | tolerance, and why | CPU at the corner, before -> after |
|---|---|---|---|---|
| the drift row's settled frequency from a 10 ns run at the new band from its operating point, beside the first 19 ns of the change run (ring-pfd-bench-cost) | ring, tt | drift_pct 0.0004 -> 0.0007 %; the 16 ns figure 4.26995 GHz in both; settled 4.26993 (200 ns) -> 4.26992 GHz | 0.002 % on drift_pct (2 % of its 0.1 % limit): one period read alone scatters by 7.6e-6, and the settled ring creeps by 5e-6 over 20 ns | drift runs 523 -> 59 s wall |
| the ring's swing runs hold each control six periods instead of ten (ring-pfd-bench-cost) | ring, tt | swing_err_pct -11.09 -> -11.09; swing_max 190.54 -> 190.53 mV; the window's high end +0.2 mV (no row) | 0.1 point on swing_err_pct, 0.25 mV on a printed swing (the read's place against the reference's kicks moves it 0.2 mV) | the ring at tt with both: 874.0 -> 448.8 s (51.4 %) |
| pfd_cp's band search and swing run sized from the bands measured before them; the gm's window swept at Vc = 0 only, where its tunes are (ring-pfd-bench-cost) | pfd_cp, tt and ff | every figure and table line equal | none needed: the same decks at the same step to a shorter end; the window's common mode within 0.3 uV of the whole sweep's | tt 250.5 -> 212.6 s, ff 325.0 -> 236.0 s (side by side) |
| the loop's fit run (the loaded ring and divider path) at the corner's step, as its tune, instead of 1 ps (hold-loop-bench-cost) | loop, tt | judged figures equal (locked, settled cycle 44, 16 ring cycles a cycle); projected_ps 40.337 -> 40.920 (limit 54.3); div_offset 0.87 -> 1.19 ps | 1 ps on projected_ps, 0.5 ps on the offsets: the tune that sets the view's f(Vc) runs at that step, so both now carry the same trap error (the ring -0.29 MHz/ps² at tt) | about -25 s at tt, -10 s at ff (back-to-back fit runs) |
| the hold's runs from a saved state at ff (settle, cal, both holds, cm_step) at 1.8 ps as one chain, all again at 1.5 ps where ngspice stops (hold-loop-bench-cost) | hold, ff | held 1; step_error_pct +/- 18.25 / 13.01 -> 18.35 / 12.23 %; common / reversing part 1.570 / 0.775 -> 1.547 / 0.799 ps; power, spur equal within 0.01 % and 0.01 dB | 0.3 ps an instant, 1 point of step_error_pct, 0.1 ps on each part: a whole chain at one step (a state moved to another step runs off lock by 0.5 ps a cycle, so only the whole chain is a fair test) | the runs' points -16.6 %, about -210 of 1750 s |
| the sampler's kick and acquisition from one deck (the ring tune's with the replica) and two six-pulse pairs, the +-12 ps pair dropped; samp_acq.sp gone (model-bench-cost) | model, tt, ss, ff; hold (the same fit.acq_params) | bandwidth, peaking, lock_us, trim margin, every N's band and code equal; samp_acq_up / dn / even 0.8514 / 0.8626 / 1.506 -> 0.8555 / 0.8624 / 1.521 at tt (largest change +0.0065, ff); kick -0.6 % | loop figures 0.5 %, codes equal, kick 2 %, shares 0.015 (a fifth of the law's own worst residue, 7.5 % in C14), even part 0.4 /V (the spread of C14's own fit over subsets of its pulses) | the model at tt 744.1 -> 564.3 s; kick and acquisition 418 -> 194 s; the hold's acquisition 89.6 -> 52.9 simulated ns |
| the 50 seeds' gm DC deck from the nominal gm's operating point (.nodeset) instead of gmin stepping (ssp-bench-cost) | sampler, tt | every figure equal to the last digit | none needed: the same DC solution | 49 to 61 -> 8 s |

**Tried and not kept.** The sampler's seed transients ended after the
sample's window and one held ring period (0.58 of the steps, 921 -> 535 s
at tt): within tolerance at tt (spe_3sigma_ps +0.047 ps against 0.20) but
+0.129 ps at ss against 0.055 (a tenth of the margin there), because the
gm's output common mode settles over 4 to 5 ns after the sample; the whole
reference period stays. The ring at ff at 1.7 ps (every run ran; nothing
saved, overlap_pct -0.71 %); the model's gm table read at fewer points or
with the pump in the sweep (its cost is its 96 operating points, none
faster than the 101 s of today); one chained ten-pulse acquisition run (the
kicks moved later pulses off their offsets and the fit failed at ff). The
pfd_cp divider path at 1.5 or 2 ps (0.13 to 0.44 ps on the dead-zone rows
for 17 to 20 s) and larger steps at ff where 1.8 to 2 ps stop (the ring's
band-end points, the sampler's and pulser's decks) were measured and left.

**What is left.** The runs the rows read, at the kit's 2 ps (1.5 at ff):
the sampler's 300 seed transients (75 to 80 % of a bench of 757 to 1020 s
a run), the hold's two ten-cycle runs of the whole deck (52 % of the hold),
the loop's settling run (70 to 78 % of the loop). The whole CI after the
cuts is the project's run C15 (`bash .ci/run` on a clean clone of 4c936d7,
2026-12-23 04:41 to 05:25 UTC, nothing else running): 266.8 CPU minutes
against C14's 330.2, 44.0 minutes in all, its sign-off 37.9 against 46.1.
By bench (CPU minutes, each bench's `# cpu:` line): sampler 86.2, hold
68.9, model 31.3, loop 26.1, ring 24.9, pfd_cp 11.2, divider 7.2, bias 4.2;
the build, unit tests and pip 6.8. C15 also carries the macro's ring_div16
(50 FinFETs more in the hold's deck, 6 %) and the gm's 160 nm stage-2 pair,
which the before-runs above did not. It stays over 200, so the open list
carries it under key bench_time, this being its third recorded round.
Run C16 (the same on a clean clone of 50f785d, 2026-12-23 06:01 to 06:52
UTC, nothing else running) printed every figure of C15 unchanged and took
305.4 CPU minutes (benches 297.7 against 260.0), 50.4 minutes in all and
43.1 for the sign-off: each bench took 10 to 38 % more CPU on the same decks,
so the machine's speed moves this figure by as much as a round of cuts.
Run C17 (a clean clone of 919770d, 07:06 to 07:53 UTC, one figure moved by a
review mend, gm_rout) took 292.7 CPU minutes (benches 286.2), 47.3 minutes in
all and 41.1 for the sign-off.
