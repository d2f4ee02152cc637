# loop settling run: ph0 rests 10 ps before the replica's pulseb rising

**Failed.** A settling run on the blocks of commit 65d4238 (pump of
50 uA, gm saturating near 0.4 uA; build/h4/probe-s3, tt, 2026-12-21 05:31
to 05:47 UTC, with the tt fit of that morning typed in and D taken as
54 ps) went through the dead zone's edge in 7 cycles and then settled on a
frequency: the control ended at -36.50 mV against a fitted lock value of
-36.47 mV, and the divided edge and ph0 moved less than 0.1 ps a cycle over
the last 8 cycles.  It failed only on ph0's crossing, which rested at
-10.1 to -10.5 ps from the sampling instant.

The settling run on the blocks of 07:09 UTC (pump and gm resized;
`python3 tools/handrun.py loop tt --out build/h4/loop-tt-d`, 2026-12-21
07:09 to 07:30 UTC) met every other condition: the FLL let go after 10
cycles, 16 ring cycles in each of the 52 quiet ones, |x| 9.0 ps with
almost no slope.  ph0 rested at -8.7 ps with the held sample at -0.8 mV,
so the loop stood at its null, and the replica's pulse fell at -8.8 ps.
The bench printed `locked = 0`, reason "ph0 crosses -9.2 ps from the
sampling instant".

**Cause.** The settled criterion takes the replica pulser's pulseb rising
as the sampling instant (it is also the PFD's reference edge).  The
sampler's own lock point sits at its pulse's falling edge: the switches
open on pulseb's ramp, and the tracking lag moves the held value earlier
(analog/pulser.sp and the sampler bench, which measures the static phase
error from pulse falling).  In the settling runs at tt the replica's pulse
falls 8.8 ps before its pulseb rises, and the main pulser's pulseb rises
2.0 ps before the replica's (loop-tt-c, the bench's diagnostic line).  If the
main pulser's pulse leads its pulseb as the replica's does, its pulse falls
about 10.8 ps before the instant, within a picosecond of where ph0 rested.
So a loop at its null rests about 10 ps early by this criterion, outside
the 5 ps it allows.

**Fix.** The bench reads ph0's crossing against the sampling instant as
the rest of the project defines it (analog/pulser.sp, doc/interfaces.md,
the sampler bench): the main pulser's pulse falling through vdd/2.  The
divided edge is still read against the PFD's reference edge (the replica's
pulseb rising), which is what the dead zone D is measured from.  With the
figures of loop-tt-d, ph0 then rests about +2 ps from the instant, near the
sampler bench's static phase error at tt.  The bench prints the replica's
pulse falling and the main pulser's pulseb against the reference edge in
every run.
