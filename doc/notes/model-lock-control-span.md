# The model's lock control against the span where static phase is judged (RV-2)

**What was missing.** The sampler bench judged static phase at the gm held
at 0 and +-0.12 V, while the logic ends on the band that is fast at mid and
the band step at ss is about 2 dV: the model locked N = 14 at ss at
-121.6 mV, and no bench compared where the model's loop rests with the
controls static phase was judged at (the design review's "Review of the
corners' landing", RV-2).

**Check.** The model bench now reads, for each N = 14..18 of its own lock
runs, the lock bench's trace (one line a reference cycle, model/sim.py
`read_trace`) and prints:

- `vc_low_mv_nN`, `vc_high_mv_nN`: the control's extremes from the hold's
  release at the ladder step to the end of the run (the lock bench's vc_lo
  and vc_hi, read at the reference edges). The first overshoot is in: the
  loop closes at the ladder step nearest the predicted lock control and the
  control swings past the lock point on its way there (at tt, N = 14 from
  -47.5 to -68.0 mV before it rests at -61.8).
- `vc_lock_low_mv_nN`, `vc_lock_high_mv_nN`: the same from the lock flag to
  the end of the run (the 32 cycles the lock bench runs in lock), where the
  loop rests (fit.lock_controls; a trace with fewer lines from the flag on,
  or none, stops the bench).
- `static_span_low_mv`, `static_span_high_mv`: from the bench's own fit,
  [-max(band step, 2 dV), +dV], dV the fit's lf_dv, the band step the
  control below mid at which the band nearest 4 GHz at mid runs as fast as
  the next slower band (by frequency at mid) does at mid (fit.static_span;
  the sampler bench uses the same definition).

The sampler bench judges static phase where the loop rests, so the gate is
on the settled lock control: a `vc_lock_*` outside the span exits non-zero
with the N and the figure, after every figure has printed. An extreme after
the closing outside the span is printed as a comment, not gated.
`make model-sweep` applies the same check to every locked start (status
off_span, counted as a failure).

**Runs.** `signoff sim signoff/romsa.toml model --corner tt` and `--corner
ff` (37c6982, 03:23 to 03:33 and 03:36 UTC), `--corner ss` (03:34 to 03:44
UTC):

| | tt | ss | ff |
|---|---|---|---|
| span (mV) | -199.46 to +99.73 | -185.74 to +92.87 | -211.05 to +105.52 |
| band step (band, next slower) | 124.98 mV (12, 13) | 179.08 mV (6, 7) | 77.97 mV (23, 24) |
| settled lock control over N (mV) | -61.8 to +20.3 | -121.4 to -81.0 | -33.1 to +18.9 |
| after the closing, over N (mV) | -68.0 to +24.9 | -126.4 to -75.5 | -36.1 to +27.1 |

Every settled lock control lies inside its span at every corner. `make
model-sweep` on the committed fits (fbdffe0, 03:01 to 03:03 UTC, 1296 starts, 87 s):
dr2_off_span = 0, settled lock controls -121.6 to +92.9 mV over all starts
(spans: tt -199.46 to +99.73, ss -185.74 to +92.87, ff -211.05 to
+105.52 mV), and every other figure as before (0 parked, 0 late, 240
refused where they should be, slowest lock 2.478 us, slowest acquisition
354 cycles).
