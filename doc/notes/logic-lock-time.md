# control logic: lock took over 3 µs at N = 17 and 18

**Failed.** On the hand-written typical parameters
(`tests/cases/model_tt_typical.txt`), `model/sim.py`'s `lock()` gave
2.734, 2.954, 2.970, 3.178 and 3.202 µs from reset release to the lock flag
at N = 14 to 18. The specification allows 3 µs. The loop closed 1.93 µs
after release, so acquisition and the 64 quiet cycles took 0.8 to 1.3 µs.

**Causes.** There were three.

1. The PFD took the wrong first pair of edges. fll_en rose on the same
   reference edge that released the divider. The PFD's reference is the
   replica pulser, 73 ps after that edge, so the PFD's first reference
   edge came 73 ps after enable. The first divided edge comes N ring
   cycles after the release, about one reference cycle later. The PFD read
   this as a divided edge 3.9 ns late and pumped up for the whole cycle. At
   N = 16 the control jumped from 0 to +0.12 V in three cycles, although the
   lock control is -0.027 V. The FLL then slipped cycles for about 150
   cycles before it came back. The transistor PFD behaves the same way.
2. The loop closed from vc = 0. The band search ends on the slowest band
   that is still fast at vc = 0, so the lock control lies between about
   -0.13 V (a band step) and 0. At N = 17 and 18 it was -0.10 and -0.074 V.
   The FLL needed 200 to 320 cycles to pull that in.
3. The waits were longer than the analog needs. The bias and ring start
   took 16 cycles, although cgm_bias settles in 0.3 ns (bias_settle) and the
   ring's swing in about 10 ns. The code search took 16 cycles after the last
   count.

**Fix.**

1. fll_en rises on the falling reference edge after the divider's release
   (`seq.sv`) and falls with hold as before. The PFD's first reference edge
   is then the one the first divided edge belongs to. The lock monitor
   arms one cycle later to match.
2. The trim's two counts also place the lock control, at
   dV (4W − 1 − h+ − h−)/(h+ − h−) in half counts h over W = 96 cycles. The
   trim leaves the filter held at the nearest trim point (−dV, 0 or +dV,
   `trim_cal.sv`) and the loop closes from there. The filter presets C1's
   plate with hold, so the FLL starts within 0.05 V of lock. When the point
   differs from −dV (the last window's), the loop closes 16 cycles after
   vsel changes, the filter's hold settling that the hold_settle row allows.
3. The start wait is 8 cycles. A four-step successive approximation replaces
   the 16-step code search, so the loop closes 7 cycles after the last
   count when it starts from −dV.

**Result.** Lock time from reset release with `lock()` on the same file (µs).
The rows are cumulative.

| logic | N = 14 | 15 | 16 | 17 | 18 |
|---|---|---|---|---|---|
| before | 2.734 | 2.954 | 2.970 | 3.178 | 3.202 |
| PFD enabled half a cycle later | 2.662 | 2.850 | 2.662 | 3.106 | 2.966 |
| and closed from the nearest trim point | 2.650 | 2.590 | 2.662 | 2.182 | 2.654 |
| and the shorter waits | 2.558 | 2.518 | 2.618 | 2.170 | 2.566 |

With every ring_f of the file scaled by 0.98 to 1.045, the slowest lock is
2.874 µs (scale 1.04, N = 18, lock control −0.053 V, closed from 0). The
logic before the fix took 3.218 µs there. The residue is the FLL's pull-in
of up to 0.05 V, about 2 % of the frequency, and it takes 120 to 250 cycles.
A shorter band-search window (16 cycles instead of 32) would save another
80 cycles. That would change the architecture's budget, so it was not made.
