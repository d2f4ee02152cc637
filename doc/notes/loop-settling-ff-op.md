# loop settling run: no operating point at ff

**Failed.** The settling run at ff (build/h4/loop-ff-a, 2026-12-21
06:50 UTC, and build/h4/loop-ff-b, 07:06 UTC, -40 C) stopped at the
settling deck's operating point: gmin and source stepping failed and
ngspice reported "Timestep too small; initial timepoint: trouble with node
ref".  The bench stopped with that message and printed no lock figure.
The measurements before it ran (band 23, D 60.5 ps).

**Cause, in part.** Reduced decks at ff (build/h4/opff: loop_core with ph0
and div_clk held by sources, `.option rshunt=1e12`):

| deck | operating point |
|---|---|
| bias, pulsers and samplers only | fails |
| the same with an .ic on the four sampler hold nodes | found |
| every block, hold nodes' .ic | fails |
| every block but pfd_dz and cp, hold nodes' .ic | found |
| every block but cp, hold nodes' .ic | fails |

So the samplers' hold nodes, which float behind their off switches, are
one cause, and the dead-zone PFD with its band-switched qualifier
capacitors is a second; ref is only where ngspice gave up.  The pfd_cp
bench's dead-zone sweep starts from an operating point of the bias and
pump without the PFD, so it does not meet this.

**Fix.** pfd_dz alone has no operating point at ff with 1e12 ohm to
ground on every node: the plate between a band capacitor and its off
switch (xu3, band bit 3 low at band 23) goes to nan.  With 1 GOhm (0.6 nA
on a hold node, common mode; the earlier whole-deck bench used the same)
both pfd_dz alone and the whole settling deck find their operating point at
ff (build/lead/opff, f3 and a2, 2026-12-21 07:30 UTC).  The settling deck
keeps the .ic on the hold nodes.  A weak pull on each off plate, in
pfd_dz and in the ring's delay cell alike, would remove the cause.
