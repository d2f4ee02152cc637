# loop: the whole transistor deck runs at about 40 steps a second

**Measured (DR-8).** The full deck (analog/romsa_pll.sp with every leaf
cell, about 800 FinFETs), trap, 1 ps maximum step, one ngspice thread,
20 ns from the operating point, band 12, run on 2026-12-20 by
build-folder probes of the loop bench's deck (`loop.make_deck`):

| corner | time points | wall | steps a second |
|---|---|---|---|
| tt | 20068 | 515.8 s | 39 |
| ss | 20068 | 493.1 s | 41 |

The machine was running five other single-thread simulations at the
time.  ngspice's own account of a 2 ns tt run: 6453 Newton iterations for
2014 time points (3.2 an accepted point) and 41.9 s of 47.8 s spent
loading the matrix, i.e. evaluating the BSIM-CMG devices (about 8 us a
FinFET an iteration).  `.option bypass=1` changed nothing (the compiled
model is evaluated every iteration); a 5 ps maximum step took 29
iterations a point and saved only half.

**What it means.** The plan assumed a few hundred steps a second.  At 40,
the loop bench's 389 ns (97 ref cycles: about 32 to acquire, then 64
judged) is 389 000 steps, about 2.7 hours a corner on one core, and 0.6
us would be over 4 hours.  The three corners run side by side on 8 cores,
so the whole check takes about 3 hours on 8 cores and over 8 on 2: far
over the plan's 45 and 120 minutes.

**Fix, open.** The cost is the number of FinFETs evaluated each
iteration.  The lever is a leaner deck.  Done: pfd_dz from 204 to 98
FinFETs (qualifier and clear pulse from RC delays), taking the deck from
about 800 to about 694 (a 13 % cut; its own bench ran 2.5 times faster).
Still to do: dummy phase loads that copy only the buffer's input stage,
and the loop run kept to the 97 cycles the lock criterion needs.  Listed
in `signoff/pending` (`loop_speed`) until the bench fits.
