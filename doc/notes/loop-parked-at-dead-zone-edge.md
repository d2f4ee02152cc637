# loop: first whole runs on the present deck, not locked at tt and ss

**Runs** (the loop bench on the deck of commit 080e439, which the
later commits of 2026-12-20/21 leave unchanged in analog/; 389 ns at a
1 ps step, N = 16, trim 8, filter preset at mid, divider released and FLL
enabled at 5.1 ns):

- **M-tt**: `signoff sim signoff/romsa.toml loop --corner tt` (with the
  loop bench's time-out then at 300 minutes), 2026-12-20 22:17 to
  2026-12-21 01:36 UTC, 33 steps a second;
- **M-ss**, **M-ff**: the same bench functions (`loop.choose_band`,
  `loop.simulate`) run from a build-folder script with the corner
  headers of signoff/romsa.limits.toml, 22:17 to 01:32 and 01:46 UTC, 34
  and 32 steps a second.

The machine ran up to twelve simulations at once in that time.

| | tt | ss | ff |
|---|---|---|---|
| band chosen (tune at Vc = 0) | 12 (4.062 GHz) | 7 (3.907 GHz) | 23 (3.972 GHz) |
| locked | 0 | 0 | 0 |
| fll_active quiet from cycle | never (high from cycle 4) | never (high from cycle 3) | 53, quiet to the end (43 cycles) |
| f_out over the last 32 cycles | 3.999 GHz | 4.007 GHz | 4.001 GHz |
| Vc over the last 32 cycles | -34.6 mV | 153.9 mV | 24.6 mV |
| divided edge against the sampling instant, last cycle | -56 ps | +224 ps, closing 5 ps a cycle | -15 ps |
| ph0's rising crossing against it, last cycle | -52 ps | -44 ps | +4 ps |
| the bench's lock_offset_ps / sample_offset_ps (means over the last 32 cycles) | -66.1 / -62.2 | 319.8 / 5.2 | -6.3 / 12.4 |
| power | 3.09 mW | 2.32 mW | 4.23 mW |
| spur_dbc (last 32 cycles) | -48.3 | -41.5 | -53.4 |

(The sampling instant here is the replica pulser's pulseb rising, which
the main pulser's pulseb follows by 6.0 / 8.1 / 4.7 ps at tt / ss / ff:
build-folder probe of the same deck, 9.5 ns, 2026-12-21 01:46 UTC.)

**ff works.** The FLL pulled the divided edge in from one ring cycle out,
let go at +35 ps (dead zone 34 ps at ff), and the sampling loop then
pulled ph0's crossing from +50 to +4 ps in about 30 cycles, the divided
edge settling at -15 ps (the divider tap's design value is -18 ps).  It
fails the criterion only for want of time: 43 quiet cycles of the 64.

**tt parks at the edge of the dead zone (DR-2's failure).** The FLL
slipped the ring one cycle (15 ring cycles at 253 ns) and brought the
divided edge toward the dead zone from outside; it approaches -54 ps (the
pfd_cp bench's dead zone at tt) ever more slowly and sits at -56 ps after
389 ns, with fll_active high in every cycle.  The divider tap is right
(the divided edge stays 4 ps ahead of ph0's crossing, its design value);
what is wrong is that ph0's crossing rests 52 ps ahead of the sampling
instant, where the sub-sampling loop, whose own bench puts its lock point
within 2.5 ps of the instant, should have pulled it in and so carried
the divided edge inside the dead zone.  Cause not yet found.  Seen: the
control rises slowly through the approach (net charge toward a faster
ring) while both the FLL (divided edge early) and the sampler (crossing
early) ask for a slower one, so a third current, or a sign the block
benches do not test, is at work.  The bench saves neither the sampler's
held outputs nor up/dn; the next run must.

**ss acquires too slowly.** In the loop the ring at band 7 needs about
150 mV for 4.0 GHz, where the tune said 81 mV (3.907 GHz at Vc = 0 and
1.15 GHz/V): in the loop it runs about 75 MHz slower than in the tune.
Cause: the tune deck loads each phase with one cml2cmos only, while in
the loop ph0 also carries the sampler (a 48-fin PMOS switch a side with
its half-size dummy, and about 14 fF held while it tracks), so the band the search takes is not
the loop's.  The FLL, starting 170 MHz slow, let the divided edge run
935 ps late before it turned, and was still 224 ps out at 389 ns.

**Run P** (build-folder run of the same deck at tt, 80 ns, the filter
preset at Vc = -34.6 mV, the 4 GHz point of M-tt, saving the sampler's
held outputs and up/dn; 2026-12-21 01:49 to 02:31 UTC): the divided edge
came in at +65 ps, the FLL fired (runt up pulses, 0.7 V down to 0.1 V
peak) until it was at +43 ps, then stayed quiet; ph0's crossing, 69 ps
late, drew a held sp - sn of +114 to +195 mV, the right sign (raise Vc),
and moved in by about 2.5 ps a ref cycle (from +69 to +19 ps in 19
cycles), the control rising by 2 mV.  So the sampling loop has the right
sign at tt but, with the held voltage saturated near the ring's swing,
it pulls with only about 0.4 uA (1.6 fC a ref cycle at Gm = 2.13 uS),
the size of what a barely qualified FLL pulse, or its switches'
feed-through, can put on the filter.  The lead for the fix: the pfd_cp
bench counts charge only where it passes its threshold, so a small
charge of either sign just outside +-D is not yet measured.

**Fix, open (issue 2 stays open).**
1. Find the current that holds ph0's crossing 52 ps early at tt: the
   pump's charge a cycle just outside +-D (sign and size, with runt
   pulses), against the sampling loop's 1.6 fC a cycle; the loop bench
   should save the held outputs and up/dn.
2. Load ph0 in the tune deck (benches/lib/ringtune.py) exactly as in the
   loop: the sampler and its pulser on ph0.
3. DR-2's cure, a loop that cannot rest at the dead zone's edge: the
   lock offset (divided edge against the sampling instant) must sit well
   inside the dead zone at every corner, and the sampling loop must win
   over a barely qualified FLL pulse.
4. The run needs more than 97 cycles when the FLL acts for 53 (ff): the
   bench may run to its 0.6 us limit.
