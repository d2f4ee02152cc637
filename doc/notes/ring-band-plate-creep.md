# ring: the frequency creeps after every start

**Failed.** Band 10 at Vc = 0, tt, started from the operating point with the
usual kick (ph0 and ph1 high, ph2 and ph3 low): 4.4848 GHz in the first
period, 4.4574 GHz after 2.2 ns, 4.4490 GHz after 11.6 ns, and still
falling. The swing grew from 179 to 189.5 mV over the same time (hand deck
`build/h2/probe/lg_tt.sp`, ring with the loop's loads, ngspice 45, tt,
2026-12-21 05:11 UTC). The ring bench read the second and third period
after such a start, so its figures sat up to 0.8 % fast, a quarter of a
band step.

**Cause.** A band capacitor whose switch is off has a floating bottom plate.
The operating point leaves it at 0 V, because the off switch is its only DC
path. Once the ring swings, the plate follows its node, so it dips to about
-0.19 V on every low half-cycle. There the off NMOS switch conducts in
reverse (gate at 0 V, its source now the plate), which loads the node and
slowly pumps the plate up. In the run above the plate's mean rose from
-0.108 V to -0.055 V in 5.6 ns, and the frequency followed it. Band 31 has
every switch on and shows no creep; the creep differs band by band, so it
also moves the overlap of neighbouring bands. In the loop the plate keeps
charging for microseconds after a band change.

**Fix in the bench.** Every run of `benches/lib/ringtune.py` sets each off
plate by `.ic` to where the long run leaves it: its capacitor charged to the
swing's low level (plate = node's initial value - (vdd - 0.25 V)). The
switch then stays off, and the first whole period is within 0.02 % of the
settled frequency: 4.4455 GHz in the first period, then 4.4461 to
4.4466 GHz out to 5.6 ns (hand deck `build/h2/probe/pl_tt.sp`, tt,
2026-12-21 05:16 UTC). `ringtune.plates()` gives the same `.ic` lines for
the macro's ring (`x1.xring`), so the loop's decks can start from the same
state.

**Fixed in the cell (replaces the bench's presets).** Every band plate of
`delay_cell` now has a 200 kOhm keeper to vdd, so an off plate rests at vdd
and swings around it, never below vss; its switch never conducts backwards.
200 kOhm stays at or above 160 kOhm at ff (res_scale 0.8) and loads the
300 Ohm node by under 0.2 %; a keeper of a one-fin PMOS had cost 20 to 30 %
of the swing, because an off plate is nearly a short at 4 GHz. The keeper's
RC is up to 26 ns (band 4, ss), but only the first few ns matter: once the
plate's lowest point is above vss, where it sits after about 0.2 RC, the
frequency no longer depends on the plate's level. Measured with a band
change in the transient (band bits through 1 kOhm, 20 ps edges), hand decks
`build/p/d*.sp`, ring with one buffer a phase, Vc = 0 (2026-12-21, 21:46 to
21:49 UTC):

| corner | change (bit switched off) | 1 ns after | 16 ns after | 200 ns after |
|---|---|---|---|---|
| tt | 11 -> 12 (bits 0, 1) | 4.06695 GHz | 4.06685 GHz | (run to 20 ns) |
| tt | 16 -> 15 (bit 4, 96 fF) | 3.58144 GHz | 3.58070 GHz | 3.58071 GHz |
| ss | 8 -> 7 (bit 3, 48 fF) | 3.88284 GHz | 3.88149 GHz | 3.88144 GHz |
| ff | 24 -> 23 (bit 3) | 3.97525 GHz | 3.97528 GHz | 3.97522 GHz (60 ns) |

16 ns after the change the ring is within 0.002 % of its value at 200 ns,
against 0.1 % allowed; the logic's 16 ns wait is long enough and needs no
hard pull while a band settles. The ring bench now prints this as
`drift_pct` (run 4 of `benches/ring.py`). The plates of `pfd_dz` got
2 MOhm keepers to vss, where ud and dd rest, so an off plate holds no
charge at all; the pfd_cp bench still meets every row at tt with them
(`signoff sim signoff/romsa.toml pfd_cp --corner tt`, 21:50 UTC: dz_margin
56.24 ps, icp_isat 83.72 to 88.56). The `.ic` plate presets of ringtune,
the hold bench and the settling run's ring fit are gone: the operating
point places every plate.

The hold bench at ss, the case that showed the creep, run on this cell and
the swing_bias of note ring-swing-hold (`signoff sim signoff/romsa.toml hold
--corner ss`, 22:26 to 22:28 UTC): band 7, the phase error falls from
10.99 to 4.27 ps over the ten cycles, and the model from the same start
agrees within 12.29 % (model_agreement, 20 allowed; 48.27 % with the
floating plates). With the 96-fin steering pair of note
ring-cm-sensitivity (22:46 to 22:48 UTC): 10.99 to 3.03 ps and 6.44 %; at
tt 3.54 % (22:49 to 22:51 UTC) and at ff 2.37 % (22:56 to 22:59 UTC).
Those hold runs had the held-swing swing_bias of note ring-swing-hold,
which is not in the landed ring. With the landed ring (keepers, the 96-fin
steering pair, the replica at 0.36 vdd) and the hold bench's settle and
calibration of note hold-cm-settle, model_agreement is 11.03 / 17.52 /
6.80 % at tt / ss / ff (`signoff sim signoff/romsa.toml hold --corner C`,
2026-12-21 23:50 to 23:57 UTC).
