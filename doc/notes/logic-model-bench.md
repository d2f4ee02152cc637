# control logic: what the bench around the model found

The logic bench (`benches/logic.py`, with `benches/logic/tb_romsa_logic.sv`
around `romsa_model`) found one fault in the logic. It also needs two
workarounds for the model's own checks.

**n moved on the edge where locked fell.** Locked at N = 14 with NDIV = 18,
a start cleared locked and loaded n on the same reference edge. The model's
register check saw n change while its last sample of locked was still high
and reported "n changed from 14 to 18 while locked". Fix: n is loaded one
cycle after the start (`seq.sv`). Locked is low by then and the divider is
already held in reset, so the divider never sees its modulus change while
it counts.

**A reset in the middle of a run.** The model's checks keep their state
across a reset. A reset held over a reference edge shows up as one long
reference period ("reference period 2e-08 s"). A reset while locked shows
up as "n changed while locked", because the reset returns n to 16. The bench
therefore disables the macro (CTRL = 0) before each later reset, so locked
is low, and keeps presetn low for 1 ns between two reference edges. The model
would need to clear its previous edge time, its last locked sample and its
last n while presetn is low. Then a bench could reset it freely.

**The loss-of-lock stimulus.** The bench delays one reference edge by 1 ns.
The model counts that one long period as a check that fired, so the two
loss cases expect exactly one each. They run with `+rnm_no_lock_checks`,
because the checks on a locked loop would fire before the lock monitor
drops the flag.
