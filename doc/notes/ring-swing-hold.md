# ring: the oscillation swing was not held

**Failed, and not merged.** With swing_bias holding the settled I*R at 0.36 vdd, the swing a
side in the band nearest 4 GHz at Vc = 0 was 189 / 157 / 208 mV p-p at tt / ss
/ ff (ring bench, 2026-12-21), against I*R = 252 / 239 / 265 mV. The row asks
for one set value between 0.20 and 0.25 V, within +-5 % at every corner and
over the trim points' span -dV..+dV (dV = 0.0997 / 0.0929 / 0.1055 V, the
loop filter's ladder).

**Cause.** At 4 GHz the cell never settles to I*R, and how close it gets
depends on the pairs' small-signal gain. The pairs sit in weak inversion, so
gm*R = I*R / (2 n Vt) falls as the temperature rises: the ratio of swing to
I*R was 0.65 at ss (125 C), 0.75 at tt and 0.78 at ff (-40 C). A target
proportional to vdd also moves 5 % each way with the supply, and the supply
is lowest at ss, where the swing was already smallest.

**How the target was found.** Hand decks (`build/p/sw.py`, the ring with one
buffer a phase, Vc = 0, common mode as the gm gives it; 2026-12-21 21:52 to
21:54 UTC) swept swing_bias's fraction k at the band nearest 4 GHz:

| corner | k = 0.36 | 0.40 | 0.44 | 0.48 | I*R for 0.20 V |
|---|---|---|---|---|---|
| tt (band 12) | 187.9 mV | 211.4 | 234.0 | 256.1 | 0.266 V |
| ss (band 6) | 154.8 | 179.3 | 201.9 | 223.2 | 0.290 V |
| ff (band 23) | 207.3 | 231.3 | 255.2 | 278.9 | 0.256 V |

The swing is close to proportional to I*R at each corner, so the tail needs
a target that rises with temperature. The I*R drop of a weak-inversion
beta multiplier (the circuit of cgm_bias, measured 0.0810 / 0.0990 /
0.1311 V at ff / tt / ss) fits it: I*R = 0.236 vdd + 1.02 V(rs) is within
0.2 % of the three values above.

**Attempt 1: a target that does not follow vdd alone.** swing_bias gets its
own beta multiplier (N1 2 fins, N2 16 fins, 9.8 kOhm, 10 uA at tt); a 1-fin
copy of its diode sinks about 5 uA from the reference tap, whose string
(25.8 k over 84.7 k) carries the vdd share. The replica then holds the cells'
I*R at about 0.276 / 0.297 / 0.269 V at tt / ss / ff (the sink's own DIBL at
its 0.42 V drain adds to the fitted values). The set value is 0.205 V p-p a
side. The cell is unchanged. Ring bench
(`signoff sim signoff/romsa.toml ring --corner C --out build/s/ring-C -j 1`,
started 21:59 (tt, ss) and 22:06 UTC (ff); drift_pct 0.0009 / 0.0018 /
0.0032 %):

| corner | band | swing at -dV / 0 / +dV, band b4-1, b4, b4+1 (mV) | swing_err_pct | f at Vc = 0 | ring power |
|---|---|---|---|---|---|
| tt | 13 | 205.8 / 207.1 / 197.9, 205.6 / 206.9 / 197.7, 206.1 / 207.5 / 198.2 | -3.58 | 3.949 GHz | 3.18 mW |
| ss | 7 | 203.7 / 204.8 / 197.1, 203.6 / 204.6 / 196.8, 202.5 / 203.5 / 195.7 | -4.55 | 4.059 GHz | 2.72 mW |
| ff | 23 | 206.0 / 208.8 / 197.2, 206.3 / 209.1 / 197.5, 206.8 / 209.6 / 198.0 (bands 21, 22, 23) | -3.81 | 3.979 GHz | 4.13 mW |

The swing is now flat over the corners to about +-3 %; what is left is the
fall at +dV, where the fast pair carries more of the tail and the ring runs
about 5 % faster, so it settles less (about 4 % below Vc = 0 at every
corner). The window's ends are not part of the row and still lose 10 to
20 % (tt: 183.6 at -0.274 V, 165.6 mV at +0.274 V), where the gm's common mode
has fallen by 94 mV. The tail is about 6 % larger at tt (ring 3.18 mW
against 2.85) and 21 % larger at ss, so the ring runs 2 to 4 % faster in a
band; the band nearest 4 GHz moved from 12 to 13 at tt and from 6 to 7 at
ss. The range rows keep wide margins (tt 1.958 to 8.645 GHz, overlap 123 %;
ss 1.496 to 6.555 GHz, overlap 56 %).

**Attempt 2: the target centred on the set value.** Attempt 1 met the row
at every corner, but every figure sat below the set value (195.7 to
209.6 mV, centre 202.7 mV), because the hand decks that chose the target
read Vc = 0 only. Rsa went from 25.8 to 26.2 kOhm, which raises the
target by 1.2 %: vdd - V(ref) = 0.279 / 0.301 / 0.272 V at tt / ss / ff
(operating point of swing_bias with the four cells' tails). Ring bench
(`signoff sim signoff/romsa.toml ring --corner C --out build/s2/ring-C -j 1`,
started 22:17 (tt, ss) and 22:25 UTC (ff)); the swing is now read in the
band nearest 4 GHz and its two neighbours:

| corner | band | swing at -dV / 0 / +dV, band b4-1, b4, b4+1 (mV) | swing_err_pct | drift_pct | f at Vc = 0 | ring power |
|---|---|---|---|---|---|---|
| tt | 13 | 208.0 / 209.4 / 200.0, 208.6 / 210.0 / 200.6, 208.8 / 210.3 / 200.9 | +2.59 | 0.0039 | 3.957 GHz | 3.22 mW |
| ss | 7 | 206.3 / 207.4 / 199.6, 206.2 / 207.3 / 199.4, 205.1 / 206.2 / 198.3 | -3.29 | 0.0031 | 4.069 GHz | 2.75 mW |
| ff | 23 | 208.6 / 211.5 / 199.8, 209.2 / 212.1 / 200.4, 208.6 / 211.5 / 199.7 | +3.47 | 0.0027 | 3.984 GHz | 4.17 mW |

Every corner meets the row, with 1.5 % or more in hand (wire loads doubled
at tt: +2.77 %). What is left is the fall at +dV, about a third of it from
the control's common mode (see below).

**Attempt 3: the wider steering pair (note ring-cm-sensitivity).** Made for
the ring's sensitivity to the control's common mode; the 96-fin steering
pair also keeps the split tails in saturation at +dV, so the fall there is
smaller. Ring bench (`signoff sim signoff/romsa.toml ring --corner C --out
build/s3/ring-C -j 1`, started 22:39 (tt, ss) and 22:46 UTC (ff)); the range
rows keep their margins (tt 1.967 to 8.709 GHz, overlap 131 %; ss 1.510 to
6.604 GHz, 55 %; ff 2.850 to 12.25 GHz, 195 %):

| corner | band | swing at -dV / 0 / +dV, band b4-1, b4, b4+1 (mV) | swing_err_pct | wire x2 | drift_pct | cm_gain_ghz_per_v | ring power |
|---|---|---|---|---|---|---|---|
| tt | 13 | 210.0 / 209.6 / 201.8, 210.5 / 210.2 / 202.4, 210.7 / 210.5 / 202.7 | +2.80 | +2.99 | 0.0024 | 0.29 | 3.23 mW |
| ss | 7 | 208.1 / 207.8 / 201.4, 208.0 / 207.7 / 201.2, 206.9 / 206.6 / 200.1 | -2.41 | +2.04 | 0.0028 | 0.40 | 2.77 mW |
| ff | 23 | 210.9 / 211.8 / 201.8, 211.5 / 212.4 / 202.4, 210.9 / 211.7 / 201.8 | +3.60 | +3.67 | 0.0004 | 0.15 | 4.18 mW |

**The control's common mode.** The gm's CMFB lets the common mode fall from
0.345 V at Vc = 0 to 0.329 V at +-dV and 0.251 V at the window's ends (tt).
Hand decks at tt, band 13 (`build/p/sw.py`, 22:14 UTC) separate the two
causes of the fall: at Vc = +0.274 V the swing is 186.1 mV with the common
mode held at 0.345 V and 165.8 mV at 0.251 V; at -0.274 V, 205.1 and
183.8 mV; at +dV, 201.5 and 198.4 mV. So the sagging common mode costs
about 10 % of the swing at the window's ends and 1.5 % at +dV, through the
split tails (Nta, Ntb) that leave saturation as the steering pair's sources
fall; the rest of the fall at +dV comes from the faster ring itself. The
cell was not changed for it: the window rows hold with wide margins, and
a common mode that does not move with the control is the gm's to give.

The static check of the bias bench (`swing_ir`, the cells' I*R against
0.36 vdd) no longer describes swing_bias: the target is now
vdd - V(ref) = 0.233 vdd + the PTAT term, and the bench must compare the
cells' I*R with that.

**Why none of the three swing targets is in the landed ring.** The held swing comes from a
larger tail at ss (about 21 % more than the 0.36 vdd replica gives), which
makes the ring 2 to 5 % faster in a band and its tuning less even at ss.
With the new transconductor and the 5-bit trim, the model bench at ss
(`signoff sim signoff/romsa.toml model --corner ss -j 1`, on scratch
branches, 2026-12-21 23:00 to 23:15 UTC) then gave:

| ring | bw_mhz (limit 7 to 13) | lock_us (limit 3) | trim_margin_codes |
|---|---|---|---|
| attempt 3 (96-fin steering, swing target of attempt 2) | 14.56 | 4.29 | 8 |
| attempt 2 (32-fin steering) | 15.16 | 4.43 | 8 |
| the cell and swing_bias as before, keepers only | 8.55 | 2.51 | 8 |
| 96-fin steering, swing_bias at 0.36 vdd (the landed ring) | 8.56 | 2.51 | 11 |

At N = 14 the band search ends on band 9, whose lock control
(-113 mV) lies past the trim point -dV (-93 mV), where the ring's gain is
1.32 GHz/V against the 0.92 GHz/V chord the trim measured in band 10, so
the trimmed bandwidth is 14.6 to 15.2 MHz. At N = 16 (attempt 3) and
N = 17, 18 (attempt 2) the count difference fell under 10 half counts and
the trim's doubled windows added 1.7 us. Both bandwidth and lock time
are binding rows met before, so the swing stays open (key ring_swing)
until the automatic path refuses a band whose lock control lies past a
trim point (CR-8) and the loop closes from a preset ladder nearer its lock
control (PR-3); neither is built yet. The bias bench now compares the
cells' I*R with swing_bias's own target, vdd - v(ref), which holds for
either form of swing_bias.
