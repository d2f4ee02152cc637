# The trim and the loop gain (DR-5, LR-5)

The loop's gain is Ks·Gm·R·Kvco/N (architecture, "Loop design"): Ks the
sampled slope (the ring's differential amplitude times its slew ratio), Gm
the transconductor at its trim code, R the filter's resistor, Kvco the
ring's gain at the lock control. The trim (rtl/trim_cal.sv) holds the
filter at +dV and at -dV, counts divided edges in a window at each, and sets
the gm's code from rho = N·(C+ − C−), which goes as N·Kvco: Gm·Kvco·N is
held, so the loop gain is held to the extent that Ks and R do not move.

## What the trim cannot see

The oscillation swing, and with it Ks, is not held (LR-5: 189 / 157 /
208 mV a side at tt / ss / ff at Vc = 0, runs C1 and C3), and Gm·R moves
−6.5 / +13.5 % with the corner's resistors. Neither shows in a frequency
count. The fitted tables add one more error (doc/notes/logic-band-nearest.md):
the trim measures the chord of f(vc) between ±dV, and the loop runs at the
local slope at its lock control, 0.75 to 1.24 of the chord over the window.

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

What remains is open in signoff/pending (key trim_bandwidth): at ss the
trim is near the top of its range (code 15 at N = 14 and 16, trim_fail at
N = 14), and a lock control near mid there would give about 6.2 MHz even
at code 15 (a study on the C6 tables, doc/notes/logic-band-nearest.md); ss
meets its floor because its bands lock below mid, where the local slope is
above the chord.

## The model with trim codes two off

The closed loop (benches/model.py, |H| with the hold delay) at the band and
code the logic chose, and at codes two below and two above (clamped to 0
and 15), as the model bench printed them in run C7 (CI, 2026-12-21 17:52
to 18:35 UTC; its fits equal C6's, and the same figures came from the C6
fits with the present logic at 16:04 UTC, doc/notes/logic-band-nearest.md).
The code nearest 10 MHz, worked out on the same fits with benches/model.py's
figures_at at every code, is the one whose bandwidth is nearest 10 MHz at
that band.

| corner, N | band | code chosen: MHz | code −2: MHz | code +2: MHz | code nearest 10 MHz |
|---|---|---|---|---|---|
| tt 14 | 15 | 14: 11.35 | 12: 10.64 | 15: 11.70 | 10 (9.90) |
| tt 16 | 12 | 10: 9.66 | 8: 8.91 | 12: 10.39 | 11 (10.03) |
| tt 18 | 10 | 7: 8.17 | 5: 7.42 | 9: 8.89 | 12 (9.94) |
| ss 14 | 8 | 15: 8.75 | 13: 8.28 | 15: 8.75 | 15 (8.75) |
| ss 16 | 6 | 15: 8.54 | 13: 8.08 | 15: 8.54 | 15 (8.54) |
| ss 18 | 4 | 11: 8.78 | 9: 8.19 | 13: 9.33 | 15 (9.85) |
| ff 14 | 27 | 10: 10.48 | 8: 9.66 | 12: 11.30 | 9 (10.07) |
| ff 16 | 23 | 6: 8.90 | 4: 8.04 | 8: 9.76 | 9 (10.18) |
| ff 18 | 19 | 2: 8.41 | 0: 7.31 | 4: 9.50 | 5 (10.04) |

Two codes off the chosen one, the bandwidth stays inside 7 to 13 MHz at
every corner and N (7.31 to 11.70 MHz). The chosen code is up to five codes
from the one nearest 10 MHz (tt and ff, N = 18): the trim's target holds
N·Kvco·Gm, and the swing and the chord's error move the rest. The model
bench prints the same two figures at each corner (bw_trim_m2_mhz,
bw_trim_p2_mhz, no row judges them); the README gives them for its run.
