# loop bring-up on behavioural blocks, and where it stopped

**What ran.** The loop bench's deck with every block behavioural
(benches/behavioural/, run by benches/behavioural/run_loop.py at tt,
band 11 of the model ring, 3.953 GHz at mid control).  Over 150 ns the
sub-sampling loop pulled the ring to 16 cycles a ref cycle from the
first cycles after hold fell, and the control settled at +42 mV (the
model ring needs +36 mV for 4.000 GHz).

**Failed.** fll_active never went quiet: the model divider (XSPICE
d_fdiv) has no reset, so its edge sat at an arbitrary ring cycle from the
sampling instant and the dead-zone PFD kept pumping.  Swapping in the
transistor divider (which has the reset) then stopped the run at 49 ns,
"timestep too small" in the model ring's output sources, once the
transistor buffers' AC-coupled inputs loaded them.

**Cause.** The models were the wrong place to spend the time: the model
divider cannot do what the bench needs (a reset released on a ref edge),
and the model ring's ideal sources do not drive a capacitive load well.

**Fix.** The bring-up went on with transistor blocks: each block's own
bench first, then the whole transistor deck (loop bench).  The
behavioural blocks are removed from the repository, as no bench uses them
(see the history of benches/behavioural/).
