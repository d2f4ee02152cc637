# div23: charge sharing flipped a flop in the 2/3 cell

**What failed.** First transistor run of the divider (tt, 4 GHz, ideal clock,
N = 16): divided periods of 20 and 18 clk cycles instead of 16. The last cell's
q rose during a long high phase of its clock without a clock edge.

**Cause.** In the q flop's first stage, aq = ~(q | e & p), the pull-down
stack had e next to aq and p at the bottom. With p = 0, the node between them
kept charge from an earlier cycle; when e rose while the cell's clock was high,
that charge moved onto aq (then floating low) and lifted it to ~0.26 V, enough
for the second stage to discharge slowly and q to rise ~100 ps later.

**Fix.** The static program bit p sits next to aq and e below it: with p = 0
the stack is cut at aq. All N = 14..18 then divide right at 4 GHz and at the
fastest band of tt, ss and ff with an ideal clock.
