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

**Not fixed.** The cell still leaves the plates floating. Tying each off
plate to vdd through a small switch driven by the inverted band bit (or a
large resistor) would give it a defined level in every band and after every
band change; that changes `delay_cell`.
