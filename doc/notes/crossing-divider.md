# divider: slow cold logic under the fastest ring of fast passives

**What failed.** The divider bench at ss, −40 °C, 0.665 V with fast
passives (R × 0.8, C × 0.85; `make crossings`, `signoff sim
signoff/romsa.toml divider --corner ss --at temp=-40 --at vdd=0.665 --at
res_scale=0.8 --at cap_scale=0.85 --at wire_scale=1`, 2026-12-21 16:15 UTC,
3.4 minutes): div_errors_fast = 6 against 0 (row div_count_fast). The ring
in the same run put band 0 at Vc = +0.3 V at 11.94 GHz (84 ps). N = 15 and
17 divided right; N = 14, 16 and 18 gave a first div_clk rise 0.24 ns after
the release and then periods of N − 1 clocks (1.087, 1.255 and 1.422 ns).
At 4 GHz every ratio was right, and the other three crossings had no error
(top clocks 6.80, 11.11 and 6.48 GHz).

**Cause.** The ring's speed follows R·C, the divider's follows the
transistors. The sign-off corners never pair the fastest ring with the
slowest logic: ff (12.03 GHz) has ff logic, and ss hot has a 6.27 GHz top.
Here slow, cold TSPC cells meet a ring almost as fast as ff's, and the even
ratios lose one clock each period; which path of div23 or div_ctl is too
slow at 84 ps has not been traced. The band search never tries band 0 but
does try band 1 at the middle control, near 10.7 GHz at this crossing (from
the run's tune), so the divider must count there for the search to read
the right band.

**Mend (proposed, not made).** A faster first 2/3 cell and modulus path
(slvt or more fins in div23's first stage and in div_ctl's end-of-cycle
gate, once the slow path is found), checked at this crossing up to its top
clock; the case stays as a crossing row until it holds.
