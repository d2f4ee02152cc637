# cgm_bias: the en-low operating point did not converge at ff

**Failed.** The .op with en low returned NaN on every node at ff (-40 C)
("trouble with node enb"). With the series output switches in rvt, it failed
even at abstol 1e-14.

**Cause.** Each output node o1..o3 sits between two off PMOS (the mirror and the
en switch). With en low these nodes float, defined only by fA leakage at -40 C,
and the Newton iterations diverge.

**Fix.** A one-fin PMOS, gated by en, holds each node at vdd while en is low. The
off current is then set by the single rvt switch: 4.3 nA at ss and 0.07 nA at
tt. The bias bench runs its en-low .op at abstol 1e-14, because these currents
are far below the default 1 pA.
