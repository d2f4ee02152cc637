# ring bench: range credited over a control the gm cannot hold

**Failed.** The ring bench swept the control over +-0.3 V with its common
mode pinned at vdd/2, and loaded ph0 with one buffer only. At ss the gm
needs 12.8 mV of input to hold 0.24 V and 25 mV to hold 0.30 V, and its
output common mode sags from 0.339 to 0.281 V, so the bench credited range
that the loop cannot use, at a common mode the loop never has. The loop at
ss needed 150 mV of control where the bench's tuning said 81 mV. The bench
also took 18 minutes a corner (`signoff sim signoff/romsa.toml ring --corner
tt -j 1`, 2026-12-21 04:56 to 05:14 UTC), against about 8 for its share of
CI, and read the second period after each start, before the floating band
plates had settled (note ring-band-plate-creep).

**Cause.** The bench described the ring on its own. The control range the
loop has is set by the gm: its input error must stay within the systematic
share of the static phase budget (10 mV at its input: 5 ps at the ss slew
is about 28 mV, of which the gm takes 12, the sampler 6 and systematic
errors 10). Its CMFB sets the common mode, which falls as the outputs
spread.

**Fix.** The bench first sweeps the gm alone at the corner (trim code 8,
biased by cgm_bias on the line it shares with the pump, outputs held by a
floating source at Vc): the window ends where the input needed for zero
output current reaches 10 mV. It then runs every band at the window's two
ends, at the common mode the CMFB gives there, with ph0 loaded by the
output buffer and the sampler (pulser clocked by a 250 MHz reference
through 1 kOhm with 20 ps edges, gm on the hold nodes) and ph1 to ph3 by
one buffer each. Each point reads a settled period (note
ring-band-plate-creep and `benches/lib/ringtune.py`), and the band nearest
4 GHz is held ten periods at the low end, at Vc = 0 and at the high end
before its swing is read.

**Also failed on the way.** At ff (-40 C) every ring run stopped with
"Timestep too small" at a 2 ps step, and the gm sweep did not converge with
the pump on the gm's bias line; the bench now halves the step for the rest
of the corner after such a stop, and the sweep leaves the pump out (it
copies the bias line by its gates only). A fixed 2 ps step read the 10 GHz
band 0.16 % slow against 1 ps.

**Result.** `signoff sim build/h2/romsa.toml ring --corner C -j 1` (the
project's configuration with the ring bench's cells grown by pulser,
sampler, gm and cgm_bias), 2026-12-21. The gm changed during the day: tt
and ff ran with analog/gm.sp of 05:53 UTC, ss with that of 07:07 UTC, whose
window sweeps give +-0.274 V at tt and +-0.289 V at ff (common mode 0.251 and
0.244 V at the ends).

| corner | window (Vc) | common mode, ends / 0 | f_low | f_high | overlap | swing ph0p, low / 0 / high | wall time |
|---|---|---|---|---|---|---|---|
| tt (05:55 UTC) | +-0.312 V | 0.232 / 0.341 V | 1.926 GHz | 8.460 GHz | 124 % | 168 / 189 / 150 mV | 382 s |
| tt, wire x2 | +-0.312 V | 0.232 / 0.341 V | 1.923 GHz | 8.246 GHz | 135 % | 168 / 189 / 150 mV | 372 s |
| ss (07:08 UTC) | +-0.215 V | 0.274 / 0.326 V | 1.436 GHz | 6.272 GHz | 58 % | 142 / 157 / 126 mV | 435 s |
| ss, wire x2 | +-0.215 V | 0.274 / 0.326 V | 1.433 GHz | 6.094 GHz | 69 % | 143 / 157 / 127 mV | 423 s |
| ff (06:57 UTC) | +-0.329 V | 0.225 / 0.356 V | 2.840 GHz | 12.04 GHz | 183 % | 183 / 207 / 166 mV | 570 s |

Every range row holds with a wide margin. The swing is read in the band
nearest 4 GHz (12 at tt, 6 at ss, 23 at ff): it falls about 20 % from
Vc = 0 to the window's high end, where the control's common mode has sagged
by 50 to 130 mV. At ff every run needed a 1 ps step, which is why that
corner takes longest.
