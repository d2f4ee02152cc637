# control logic: three faults its first bench found

The stand-in bench (tests/logic/ctrl_standin_tb.sv with the crude PLL of
tests/logic/pll_standin.sv, run by tests/test_logic_rtl.py) failed three
times while the logic was written:

1. **locked stayed high for two cycles after a new start.** The lock
   monitor was cleared by the sequencer's registered state, one cycle after
   the start reached it, and its own output register added one more.
   Fix: the monitor is armed and cleared from the sequencer's next state.
2. **STATUS.busy missed a start still on its way to the sequencer.** A write
   to NDIV in the cycle after CTRL.start was accepted. Fix: busy includes a
   start that has been written but not yet taken by the sequencer.
3. **A count difference set to a whole number read half a count low.** With
   the stand-in's frequencies chosen so that both trim windows ended exactly
   on a divided edge, the half-count sample (the Gray count read on the
   reference's falling edge half a cycle before the window ends) fell on a
   tie in both windows. This was the bench's choice of numbers, not the
   logic's: the bench's band frequencies are offset a quarter count.

The trim windows are 116 reference cycles each (16 to settle after vsel
changes, 96 counted, 4 to read), not the plan's 104: the filter's hold
takes up to 64 ns to settle (doc/notes/lf-hold-settling.md), so 8 cycles
were too short.

**A fourth, found by the logic bench around the fitted model** (benches/logic.py
with model/fit_tt.params, 2026-12-21 12:55 UTC): at N = 14 the trim gave
code 15 where its own count difference (6.5, rho 91) gives 14. The code
search compares rho (68 + 4 code) against 100 rho_target, and the midpoint
68 + 4 x 15 = 128 overflowed its 7-bit signal to 0, so code 15 always
passed the comparison once 14 had. The hand-written typical parameters
never reached code 15. Fix: the midpoint is 8 bits.
