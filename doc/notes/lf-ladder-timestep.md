# bias bench: "Timestep too small" within 15 ps of a vsel edge

**Failed.** With the ladder's larger filter, transients of the bias bench
stopped with "Timestep too small" 14 to 15 ps into a vsel edge (the edge
is 20 ps), the trouble node a static node of a logic driver (hsrcb,
s2srcb): the ladder deck at tt in 6 of its 21 steps (2026-12-22 03:06
UTC), and the hold deck at ff at its 100 ns edge (`signoff sim
signoff/romsa.toml bias --corner ff -j 1 --out build/s/bias-ff`, 03:17
UTC).  The two-bit filter in the same hold deck, with one more static
driver (vsel2's), stopped at the same point, so the filter's size only
tipped a fragile step.

**Tried, no change** (ngspice on copies of the ff hold deck): reltol 1e-4,
abstol 1e-10, vntol 1e-5 and 1e-4, gmin 1e-10, rshunt 1e9 and 1e12, KLU,
pivtol, pivrel, itl4 100, maxord 1 (stopped earlier), and 50 ps edges
(the ladder deck then stopped in all 21 steps at ff).  trap ran the hold
deck but not the ladder deck (2 of 21 stopped at ff); rshunt 1e7 ran, at a
cost in leakage no bench of the filter can carry.

**Fix.** chgtol 1e-16 (the charge tolerance of ngspice's step control,
1e-14 by default) in the hold and ladder decks: every step ran at tt, ss
and ff (bias bench, commit 20565d8, 2026-12-22 03:29 to 03:34 UTC), and
the settling agreed with the earlier runs that finished to 0.05 ns.  The
cause inside the simulator is not known; a bench that stops is never a
figure (the bench reads "Timestep too small" in the whole log).
