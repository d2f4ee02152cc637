# The trim and the loop gain (DR-5, LR-5, CR-4, PR-5)

The loop's gain is Ks·Gm·R·Kvco/N (architecture, "Loop design"): Ks the
sampled slope (the ring's differential amplitude times its slew ratio), Gm
the transconductor at its trim code, R the filter's resistor, Kvco the
ring's gain at the lock control. The trim (rtl/trim_cal.sv) holds the
filter at +dV and at -dV, counts divided edges in a window at each, and sets
the gm's code from rho = N·(C+ − C−), which goes as N·Kvco: Gm·Kvco·N is
held, so the loop gain is held to the extent that Ks and R do not move.

## The law (trim[4:0])

The gm is built to Gm(code) = Gm0 (13 + code) / 22, code 0..31: 0.59 Gm0
at 0, Gm0 at 9 (the reset code), 2.0 Gm0 at 31, linear in the code; its
stage-2 tail is the trimmed part and the pump copies it, so I_cp goes as
(13 + code) too and I_cp/I_sat is a mirror ratio. The code is the one
nearest 22·rho_target/rho − 13, clamped to 0..31, and trim_fail is set when
it clamps (or when no gain is seen, code 31). A five-step successive
approximation finds the largest code whose midpoint with the code below
lies under the target, rho·(25 + 2 code) < 44·rho_target, so a tie goes to
the lower code; no divider. rho_target stays 114 (TRIMCFG's reset): at tt
rho is about 112, which asks code 9.4, so 9.

One code is 1/(13 + code) of Gm: 7.7 % at code 0, 4.5 % at 9, 2.3 % at 31.
The 4-bit trim (0.70 + 0.04 code, code 0..15) clamped at 15 with trim_fail
at ss, N = 14 and 15 (CR-4); the 5-bit range reaches 2.0 Gm0.

## Doubled windows (PR-5) and what they cost

Each window is read in half counts, so rho errs by half a count in
delta2 = h+ − h− half counts, 1/delta2 of the loop gain: 10 % at 10 half
counts, 13 % at the 7.5 where 1.9 Gm0 is asked at N = 16. Where the first
pair (96 cycles each) reads under 10 half counts apart, with TRIM automatic
and no band move, the logic counts both windows again over 192 cycles and
takes the code from those (rho2 = N·delta2 then 4 rho, the target 176
rho_target); the trim point and the band move still come from the first
pair, whose rules are set for 96 cycles. Known answers in the stand-in
bench (tests/logic/ctrl_standin_tb.sv): at N = 16, 10 half counts stay at
96 cycles (code 18), 9 double to 18 (code 22), the 7.5 of PR-5 double to 15
(code 29), 7 double to 14 and clamp (31, trim_fail).

The cost is 2 × 212 = 424 reference cycles, 1.70 µs. With the 16-cycle
search windows and the closing from the preset ladder (CR-6,
doc/notes/logic-limits.md) the lock takes at most 2.48 µs on the committed
fits (N = 14..18, ring ×0.94 to ×1.06, no window doubled; hand runs of
model/sim.py, 2026-12-22 03:25 to 03:28 UTC), so where the windows double
the lock still misses its 3 µs. On the model with the ring's Kvco scaled 0.6 (tt fit re-coded by the
law, build only; 2026-12-21 21:57 UTC) the windows doubled at N = 14, 16
and 18 and lock took 4.11, 4.26 and 4.21 µs; the logic bench's
trim_fail case at Kvco × 0.4 locked at 4.26 µs. On the three fits re-coded
by the law (tt, ss, ff; N = 14..18 and the ring ×0.94, ×1.06) no start
doubled: every one locked within 2.95 µs, where a doubled pair alone adds
1.70 µs. The conflict
between PR-5 and the lock time is open (doc/notes/logic-trim-5bit.md).

## What the trim cannot see

The oscillation swing, and with it Ks, is not held (LR-5: 189 / 157 /
208 mV a side at tt / ss / ff at Vc = 0, runs C1 and C3), and Gm·R moves
−6.5 / +13.5 % with the corner's resistors. Neither shows in a frequency
count. The fitted tables add one more error (doc/notes/logic-band-nearest.md):
the trim measures the chord of f(vc) between ±dV, and the loop runs at the
local slope at its lock control, 0.75 to 1.24 of the chord over the window.

The band and trim are set at a start and kept. The bandwidth after trim is
that of the temperature and supply at the start, so a part whose temperature
or supply moves across the range afterwards must be started again to trim
anew.

## The choice

Of the two fixes the design review names (hold the oscillation swing in
the ring, or a trim that measures the loop gain itself), neither is built.
The trim stays a count of the ring's gain with the ratio of N (DR-5), and
the band whose lock control is nearest mid is taken (doc/notes/logic-band-nearest.md), which
keeps the lock control inside ±dV/2 where the chord and the local slope
agree within 12 %. The reasons:

- a held swing needs more gain margin in the delay cell (a cross-coupled
  load pair) or an amplitude loop on the ring's tails, a change of the cell
  that every block's bench and both lock runs rest on;
- a trim that measures the loop gain must see the sampler and the gm,
  which means a phase step or a known charge in closed loop and a phase
  reading finer than the dead-zone PFD gives;
- with the nearest band, the model's bandwidth after trim is inside 7 to
  13 MHz at every corner and N (run C7, below), so the row is met while
  the cause stays open.

What remains open in signoff/pending (key trim_bandwidth) is the swing and
Gm·R spread the trim cannot see. With the 4-bit trim the code clamped at
ss (code 15 and trim_fail at N = 14, run C7); the fifth bit lifts that
(CR-4), and the model bench judges the margin (below).

## The margin and the model's figures

The model bench (benches/model.py) runs every N = 14..18 (CR-5) and prints
trim_margin_codes: the chosen code's distance from the nearer end of
0..31, least over N and over the fitted ring table scaled 0.94, 1.00 and
1.06 (every ring_f times the factor), −1 for a run that set trim_fail or
band_fail. Row trim_margin asks at least 2. The bandwidth, peaking and lock
time stay those of the unscaled table, every N.

The fits are regenerated once the 5-bit gm exists (doc/model.md). On the
committed 16-code fits re-coded by the law (build only, NOT fits: the gm
and pump tables at old code 7.5 times (13 + code)/22; benches/model.py's
steps after the fit run by hand, 2026-12-21 21:56 to 21:57 UTC):

| corner | codes at N = 14..18 | trim_margin_codes | bw after trim (MHz) | peaking (dB) | lock (µs) |
|---|---|---|---|---|---|
| tt | 15, 13, 11, 8, 8 | 8 | 7.53 to 11.78 | 1.29 | 2.82 |
| ss | 20, 20, 15, 14, 12 | 11 | 8.79 to 10.80 | 0.94 | 2.61 |
| ff | 11, 9, 8, 5, 4 | 4 | 8.33 to 10.39 | 1.61 | 2.80 |

At ff with the ring ×1.06, N = 15, the model locked at 2.166 µs and then
slipped a ring cycle at 2.230 µs (a lock check: 16 ring cycles in a
reference cycle); the bench prints such a check and reads the code from a
rerun without the lock checks (no row of this bench judges it). The DR-2
sweep at N = 14..18 on the same re-coded files stopped 5 of its 720 ff
starts on that check. The cause is the gm's isat, which falls with the
code when the tail is trimmed (17/22 of Gm0's at code 4, where ff sits at
N = 17 and 18). With isat held, no start stopped
(doc/notes/logic-trim-5bit.md). The
4-bit trim's table of codes two off (run C7) is in
doc/notes/logic-trim-5bit.md.
