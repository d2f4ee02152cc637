# pfd_dz: fll_active rose at enable with no pulse

**What failed.** Seen by the hold bench (note hold-fll-active-at-enable):
with fll_en rising while the PFD's ref (the replica pulser's pulseb) was
high, fll_active went high 23 ps later and stayed high through the first
ref cycle, though up and dn never rose.  Reproduced on pfd_dz alone
(build/h1/env/enprobe.py, tt, operating point with en low, ref high, div
low, en rising at 0.3 ns; 2026-12-21 06:13 UTC): the capture's master node
mb sat at 0 V in the operating point and fll_active reached 0.70 V before
the first ref edge.

**Cause.** With en low the flag is held low, but the capture flip-flop's
master only reads it while ref is low; with ref high since the start its
keeper held whichever state the operating point chose, and en rising then
released fll_active = not(sb) onto that state.

**Fix.** A 2-fin PMOS pulls mb high while en is low (the master reads "no
pulse" whatever ref does); it overturns the keeper's two 1-fin NMOS in
series and is off with en high.  Same probe after the fix: fll_active at
most 1 uV (tt) and 46 uV (ss) before the first ref edge; mb 0.70 / 0.665 V
in the operating point.  (At ff the PFD's operating point does not
converge in ngspice 45, as before; the benches start it with uic.)  The
pfd_cp bench at tt after the fix gave the same figures as before it
(build/h1/final2_tt against final_tt, 2026-12-21).
