# loop settling run: the ring view let the sampler kick ph0 by 12 ps

**Failed.** In the first settling runs at tt (build/h4/probe-s2, 2026-12-21
05:12 to 05:27 UTC, the deck of commit 65d4238) ph0's rising crossing jumped
by 12 ps against the divided edge from one ref cycle to the next whenever it
fell inside the sampler's tracking pulse, and four cycles counted 17 ring
cycles.  Both edges come from the same phase in the views, so they should
move together.

**Cause.** The first ring view drove each phase node from an ideal source
through the measured output resistance (278 ohm) alone.  When the sampler's
switches close, its hold capacitors (about 14 fF, still at the last sample)
share charge with ph0 through some 250 ohm, and against a node of about
1 fF half of their difference appeared on ph0 at once.  Near a crossing
that moved it by ten picoseconds or more and made ph0p - ph0n cross twice.
The transistor ring's node carries about 140 fF, so the same charge moves
it by a tenth as much.

**Fix.** Each phase node of the view now has the ring's node capacitance
as well: cnode = 1 / (2 pi f rout), the value at which each of the four
stages turns 45 degrees (144 fF at tt, band 12).  The source leads the
node by rout cnode (it adds that time constant times the wave's
derivative), so the unloaded node still has the measured swing, slew and
phase.  With it the offsets of ph0 and of the divided edge move together
(build/h4/probe-s3).
