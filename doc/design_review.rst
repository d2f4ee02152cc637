=====================================
romsa: cases from the second review
=====================================

The second review of the plan read the specification and the plan and
simulated nothing.  Each case that held for the plan is entered here in
brief, with the shortest run that showed it, its fix and the check that
keeps it.  The first review's findings (DR-1 to DR-8) stand in the
project's review table, doc/review.md.

Case 1: static phase error and the transconductor's output resistance
=====================================================================

What held
   The band search stops on one side of the target, so at lock the
   control can sit up to about half a band step from mid: at ss about
   0.12 V with the nearer band taken (0.17 V with the lower one).  The gm
   must then drive its own output resistance with a steady input error,
   and a sampler bench that holds the gm outputs balanced never sees it.

Shortest run that showed it
   Sampler bench at every corner under ``signoff sim`` (run S2,
   2026-12-20, 17:24 to 17:46 UTC) with the gm outputs held at
   Vc = +-0.12 V: the lock point moved +1.65 / -2.95 ps at ss, and
   Gm*Rout was 17.5 there.

Causes and fixes
   At ss and hot, the bias current starved the gm's second stage; the
   sampler's switches leaked the held value; the bench forced the common
   mode that the gm's own CMFB should set.  Fixed in ``analog/gm.sp``,
   ``analog/sampler.sp`` and ``benches/sampler.py``; the loop bench takes
   the nearer of the two bands that border the target.  Afterwards
   (run H3, 2026-12-20): Gm*Rout 35.8 / 25.1 / 36.4 and static phase
   error 2.50 / 3.68 / 2.47 ps at tt / ss / ff, against 5 ps.

Check that keeps it
   The sampler bench holds the gm outputs at Vc = 0 and +-0.12 V and
   prints ``spe_ps_pos``, ``spe_ps_neg`` and ``gm_rout``; the project's
   own row ``gm_rout`` in ``signoff/romsa.toml`` asks Gm*Rout >= 20 at
   every corner.

Status
   Fixed.
