# sampler bench: an ideal bias stood in when cgm_bias failed

**Failed.** When the nominal lock deck with cgm_bias did not run (seen at ff
before the hold nodes got their .ic), the sampler bench reran it with an
ideal 10 uA/res_scale current into the gm and said so only in a note line.
Its figures, static_phase among them, then passed with a bias the loop does
not have. The reference entered each pulser as an ideal 10 ps edge into the
pulser's one-fin input inverter.

**Cause.** The fallback was meant to keep the figures coming while the
operating point was mended, and it stayed after the mend.

**Fix.** A failed nominal run with cgm_bias, or a netlist without cgm_bias,
now stops the bench with its reason and no figure. The seed runs still feed
the gm an ideal current, equal to what cgm_bias gave in the nominal run, as
the bench's method states. The reference now comes from a PWL source with
20 ps edges through two inverters (2/2, then 4/4 fins) over a 5 fF route
estimate, one buffer for each copy, and each buffer also drives the input
stage of the replica pulser that shares the reference in the loop.

With the buffered reference, `signoff sim signoff/romsa.toml sampler
--corner C -j 1 --out build/h3/sampler-C` (2026-12-21) gave:

| corner (start, UTC) | tt (05:21) | ss (06:09) | ff (06:20) |
|---|---|---|---|
| spe_3sigma_ps, wire x1 / x2 | 2.50 / 2.74 | **5.19** / no value | 4.42 / **5.10** |
| sampler and pulser offset, 3 sigma | 2.95 mV | 15.8 mV | 13.2 mV |
| gm offset, 3 sigma | 11.8 mV | 14.0 mV | 15.0 mV |
| t_insert_ps (ref pin of the pulser) | 83.0 | 112.1 | 65.7 |
| wall time, wire x1 and x2 | 16 min 30 s | 11 min 19 s | 18 min 22 s |

The tt run used the gm of 04:44 UTC; the ss and ff runs the gm rebuilt at
05:53 UTC (stage 2 on one tail copied from ibias), so the two sets differ
by that change as well as by the reference. With the buffered reference
and the old gm the sampler and pulser's share at tt stayed near its
earlier 2.7 mV (2.95 mV); with the new gm, `python3 tools/handrun.py
sampler tt --out build/h3/sampler-tt-gm2` (07:02 UTC, wire x1, 9 min 19 s)
gave 4.68 mV, gm 12.5 mV and spe_3sigma_ps 2.60, and the ss and ff shares
grew fivefold. That points at the gm change or at the share's split (it
subtracts the gm's own DC output current over the seed's slope), not at
the reference, which moved the tt share by 0.25 mV. At ss with wires doubled, seed 20261224 moved its lock
11.6 ps, outside the bench's 8 ps linear range, and the bench stopped. At
ss, seed 29's pulseb crossed vdd/2 twice around the first (start-up)
pulse, so its pulseb_lag (the second rising crossing) read -1990 ps and
pulseb_lag_sigma_ps read 283 ps; the lock figures do not use it.
