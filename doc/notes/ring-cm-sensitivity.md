# ring: the frequency followed the control's common mode

**Failed.** In the hold bench at ss the control's common mode drifted down
by about 0.7 mV over the ten cycles while the gm's CMFB settled, and the
ring's frequency fell with it, at about 0.7 to 1.3 GHz/V against a
differential gain of 1.3 GHz/V, so the transistor loop barely corrected a
phase step and model_agreement missed (whole-deck runs on a scratch branch
with the new gm, 2026-12-21 22:10 to 22:26 UTC). Hand decks (`build/p/sw.py`,
ring with one buffer a phase, ss, band 7, Vc = -56 mV, the common mode at
0.3127 and 0.3327 V; 22:40 UTC) give 0.895 GHz/V for the cell of note
ring-swing-hold, attempt 2.

**Cause.** The split tails (Nta, Ntb) sit at the steering pair's sources,
which follow the control's common mode one for one. With the 32-fin
steering pair those sources are only 0.13 to 0.18 V above vss at ss, so the
split tails' current moves with their drain voltage: +2 % (Nta) and
+1.1 % (Ntb) for +10 mV of common mode (operating point, `build/p/cmop.sp`).
The big tails copy them at x8, and the tail is a strong frequency control
(about 8.7 GHz/V on itail at ss), so f moves by about 0.9 GHz/V of common
mode.

**Tried (same decks, f against common mode):**

| change | sa / sb at ss | split tail | floor | GHz/V |
|---|---|---|---|---|
| as before (steering 32 fins, split tails l = 20 nm) | 0.133 / 0.169 V | 29.8 uA | 140 uA | 0.895 |
| split tails and replica l = 40 nm | | | | 0.725 |
| split tails and replica l = 60 nm | | | | 0.612 |
| steering pair and replica 96 fins | 0.186 / 0.225 V | 30.7 uA | 135 uA | 0.493 |
| 96 fins, split tails l = 60 nm, 8 fins | 0.201 / 0.237 V | 22.4 uA | 198 uA | 0.361 |
| 96 fins, split tails l = 40 nm, 10 fins | | 28.2 uA | 154 uA | 0.444 |
| 96 fins, split tails l = 60 nm, 11 fins | | 25.9 uA | 171 uA | 0.410 |
| 96 fins, split tails l = 60 nm, 14 fins (23:01 UTC) | | 28.6 uA | 151 uA | 0.442 |
| 96 fins, split tails l = 100 nm, 20 fins (23:01 UTC) | | 27.9 uA | 156 uA | 0.405 |

The longer split tails carry less for the same itail, so the floors' share
grows (48 % of the tail with l = 60 nm and 8 fins) and the tuning range
shrinks; sized back to their current they add little beyond the wider
steering pair (0.49 to 0.41 GHz/V even at l = 100 nm). With the 96-fin
pair, +20 mV of common mode still raises the big tails by 1.5 %
(operating point, `build/p/cmop2.sp`), and by 1.2 % with split tails of
l = 100 nm: the split tails' output conductance in weak inversion at
0.17 to 0.19 V of Vds hardly depends on their length on this kit.

**Fix.** The steering pair (and the replica's Nrs) went from 32 to 96 fins.
In weak inversion its gm, and so the steering, is unchanged, but its
sources sit about 45 mV higher, where the split tails are further into
saturation: 0.49 GHz/V at ss in the hand deck, about 40 % of the
differential gain. The ring bench prints the figure as `cm_gain_ghz_per_v`
(band nearest 4 GHz, Vc = 0, the common mode 10 mV either side of the
gm's). A cascode on the split tails has no headroom at 0.665 V, and the rest
of the sensitivity goes only with a common mode that does not move, which
is the gm's CMFB to give.

**The band plates' level.** At ss the off plates sit at about 0.47 V at the
operating point (their switches leak against the 240 kOhm keepers at 125 C)
and rise towards 0.65 V once the ring runs. That does not move f: in the
drift run at ss (band 8 -> 7, `build/p/d3.sp`, 21:48 UTC) the plate of bit 4,
off throughout, went from 0.608 V at 16 ns to 0.646 V at 200 ns while f
stayed within 0.001 %, and the ring bench's drift run, which starts from
the operating point, reads 0.0031 % at ss.

**Landed without the swing target.** The 96-fin steering pair (and the
replica's Nrs) is in the landed ring, with swing_bias's replica still
holding I*RL at 0.36 vdd: the swing target of note ring-swing-hold moved the
model's bandwidth and lock time at ss past their limits and stays out. With
this cell the model bench at ss gives 8.56 MHz, 2.514 us and a trim margin
of 11 codes (`signoff sim signoff/romsa.toml model --corner ss -j 1`, scratch
branch, 2026-12-21 23:30 UTC), and the ring bench meets its rows at tt and
ss (23:30 UTC). The rest of the sensitivity, about 0.4 GHz/V, is a path for
any common-mode disturbance into the ring (key cm_gain).
