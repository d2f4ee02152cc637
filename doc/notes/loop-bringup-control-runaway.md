# loop bring-up: control driven to -3 V at the operating point

**Failed.** In the behavioural loop the operating point put vcp - vcn at
-3 V, the ring model at 41 MHz, and the run then stalled.

**Cause.** At DC the filter's C1 is open, so the control is the gm's
current into its output resistance: Gm Rout (about 20) times a sampled
input of up to 0.25 V.  Nothing bounded it, in the model or the deck.

**Fix.** The loop bench holds the filter at mid (hold high, vsel 00)
while the biases and the ring start, as the sequencer does, and the ring
model clamps its control to the span the transistor ring has (+-0.3 V).
