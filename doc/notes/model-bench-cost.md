# The model bench's cost: one sampling deck, the kick read from the acquisition (RV-4)

**What cost.** Run C14's model bench took 12.1 / 11.9 / 18.1 wall minutes
(tt / ss / ff) under the sign-off's load. Its fit times at tt (C14's log):
ring 153 s, divider path 62, kick 45, acquisition 282, gm 88, dead zone 77,
725 in all. The sampler's kick and its acquisition ran two decks (the kick on
the ring tune's deck with the replica pulser, the acquisition on
`samp_acq.sp`, a copy of the same ring, buffers, reference and sampling path
without the replica) and four free-plus-placed runs: kick 3.5 + 9.7 ns,
acquisition 3.5 + 3 x 28.7 ns of 403 to 409 FinFETs. The hold bench calls
the same acquisition (fit.acq_params).

**What the fit reads.** Fitting subsets of C14's own acquisition pulses
(its raw files, read again: dropping runs off their ends reproduces a
shorter run exactly) showed where the information is: each pair's seventh
pulse (a second settled pulse after the step back) moves the shares by 0.001
at most and the even part by 0.02 /V; the third pulse at the far offset
likewise; a held offset's second pulse is settled within about 15 % of its
step, which is what pins the capture's target (acq_fit's c, d and even
part). Dropping a whole pair moves the shares by up to 0.008 and the even
part by up to 0.44 /V (1.34 to 1.89 /V at tt over the three two-pair
subsets): the even part is the loosest figure of the fit.

**First attempt: one placed run of ten pulses.** The same deck, the free
run, then one run at offsets 0, 0, -25, -25, -12, -12, +12, +12, +25, +25
ps (40.7 ns; 44.2 with the free run, 43 % of the kick's and acquisition's
102.8 ns). At tt (fbdffe0, 02:59 to 03:08 UTC) and ss (02:59 to 03:08) every
loop figure came out as C14's to the last digit, the bench's CPU fell from
744.1 to 507.4 s at tt (-31.8 %) and 520.6 s at ss, samp_acq_up / dn / even
moved by -0.001 / +0.011 / +0.09 /V at tt and +0.003 / +0.006 / +0.08 at ss.
At ff (03:09 to 03:16 UTC) the fit stopped: the law left 11.8 % of a step
(at most 10 %) on the second pulse at -25 ps, a settle of 20.4 mV that the
fit counts as a step (20 mV and up) and misses by 2.4 mV. Cause: the chained
run lets the kicks move later instants off their offsets (+25 ps landed at
+17.6, +12 at +5.8), and with only two steps down a settle of the size of
ACQ_MIN_STEP weighs as a step. Not kept.

**Cut.** One deck for both (model/fit.py `_placed_run`: the ring tune's
deck with placed reference edges and the replica, as the kick's was), the
free ring (3.5 ns), and C14's first two acquisition pairs each cut to six
pulses (0, 0, +-25, +-25, +-25, 0 ps; 24.7 ns each); the kick is read from
the first pair's first two instants, on the crossing 16 periods apart as
before, its fit reading ph0's crossings up to half a period before the third
instant (15.5 periods after the second, against 12 before). 52.9 ns in all
against 102.8 (51 %); in the hold bench's acquisition 52.9 against 89.6
(59 %). `benches/model/samp_acq.sp` is gone (the open list's acq_deck).
C14's own pulses, fitted on these subsets (exact: a run cut at its end is
the same run), give (up / dn / even, against C14's whole fit):

| | tt | ss | ff |
|---|---|---|---|
| C14, three pairs of seven | 0.8514 / 0.8626 / 1.506 | 0.8774 / 0.8941 / 1.465 | 0.8398 / 0.8415 / 1.476 |
| C14's pulses, pairs 0 and 1 of six | 0.8554 / 0.8620 / 1.523 | 0.8788 / 0.8941 / 1.488 | 0.8464 / 0.8448 / 1.472 |
| largest residue | 7.5 -> 1.5 % | 1.6 -> 0.7 % | 7.8 -> 1.9 % |

The dropped pair (+-12 ps) held the steps the law fitted worst.

**Before and after** (`signoff sim signoff/romsa.toml model --corner C`;
before: the worktree at 8a5c8fc, tt 01:48 to 02:02 UTC, figures equal to
C14's to the last digit; after: 37c6982, tt and ff 03:23 to 03:33 / 03:36 UTC, ss 03:34 to 03:44 UTC; the machine shared
with other work, load 2 to 9):

| | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| bench CPU (its `# cpu` line) | 744.1 s | 564.3 s (-24.2 %) | 595.4 s | 733.5 s |
| bench wall | 818 s | 568 s (-31 %) | 596 s | 736 s (C14: 1086) |
| kick + acquisition (fit's `# time`) | 50 + 368 s | 194 s (-54 %) | 173 s (C14 43 + 268) | 241 s (C14 62 + 393) |
| bw_mhz, peaking_db | 8.0415, 1.2398 | the same | 8.5664, 0.9580 (C14's) | 10.9258, 1.4394 (C14's) |
| bw_trim_m2 / p2_mhz | 7.3091 / 11.8384 | the same | 7.8899 / 9.7170 (C14's) | 8.8396 / 11.9699 (C14's) |
| lock_us, trim_margin_codes | 2.4260, 7 | the same (N = 17: 1.990 -> 1.998 us) | 2.2500, 11, every N as C14 | 2.4180, 4, every N as C14 |
| samp_kick | 0.9908 ps | 0.9846 ps (-0.6 %) | 1.3614 ps (C14 1.3663, -0.4 %) | 0.6605 ps (C14 0.6613, -0.1 %) |
| samp_delay | 80.83 ps | 80.83 ps | 105.98 ps (C14's) | 65.51 ps (C14's) |
| samp_acq_up / dn | 0.8514 / 0.8626 | 0.8555 / 0.8624 | 0.8788 / 0.8941 (C14 0.8774 / 0.8941) | 0.8463 / 0.8451 (C14 0.8398 / 0.8415) |
| samp_acq_even | 1.506 /V | 1.521 /V | 1.489 (C14 1.465) | 1.469 (C14 1.476) |
| largest residue of the law | 7.5 % | 1.5 % | 0.7 % (C14 1.6) | 1.9 % (C14 7.8) |

The acquisition figures match the fits of C14's own pulses on the same
subsets (the table above) to 0.0004 in the shares and 0.003 /V in the even
part: the replica on the reference moves nothing there. Every change lies
inside the tolerance below; the largest, +0.0065 in samp_acq_up at ff. The
model bench's CPU falls by 24 % at tt, short of the third aimed at; the
acquisition by 54 % at tt (half of today's in the model bench) and, in the
hold bench, from 89.6 to 52.9 ns of simulated time (59 %, more than half).

**Tolerance.** The loop figures the rows read (bandwidth, peaking, lock
time, trim margin) within 0.5 % and the codes the same: the acquisition law
reaches them only through the lock runs. The kick within 2 % (a tenth of a
picosecond of the lock point). The acquisition shares within 0.015 and the
even part within 0.4 /V: a share 0.011 off moves a one-pulse step by 1.3 %
of that step, under a fifth of the law's own worst residue in C14 (7.5 % at
tt), and 0.4 /V is the spread of C14's own fit over subsets of its pulses
(1.34 to 1.89 /V at tt over the three two-pair subsets).

**The hold bench** calls the same fit.acq_params, so its acquisition drops
from 3.5 + 86.1 ns to 3.5 + 49.4 ns of simulated time; its three parameters move as above,
and its model_agreement was not run again here.

**Not cut.** The gm table (88 s at tt, 234 s at ff in C14): its cost is its
operating points, not its DC points. The deck's log shows dynamic gmin
stepping for each of its 96 analyses (a sweep and two pump operating points
a code); three tries in model/fit.py, each run at tt beside the benches
(`python3 tools/handrun.py model tt --command ...`, 01:51 to 02:58 UTC),
gave the same table (Gm within 2.6e-4, isat within 1e-5, the pump within
4e-6 of C14's, the difference being the 0.1 mV rounding of the input level
the run was given) and none was cheaper than the table as it stands (101 s
in the before run): only the points the table reads (736, as three sweeps a
code) took 200 s with 160 gmin steppings; the pump's two points inside one
sweep a code 138 s, 128 (each switch of the pump failed to continue and
fell back to a full operating point); the same with the pump ramped over 8
points 176 s, 160. The table is as it was. The step at ff (1.5 ps, chosen
from runs that stopped at 1.8 to 2 ps, the note on the hold bench's step at
ff) was not set by a convergence run: not done.
