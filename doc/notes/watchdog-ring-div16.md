# The watchdog's clock: ring_div16 in the macro (RV-1)

**What failed.** The reference watchdog (rtl/ref_watchdog.sv) divided the
ring's clock by 16 in standard cells: a 4-bit counter and a two-flop reset
synchroniser on ring_clk, constrained at the fastest band, 12.5 GHz (80 ps).
An ASAP7 flop has 47 to 90 ps of clock-to-Q, so the flow could close neither
setup nor minimum pulse width there (design review, "Review of the corners'
landing", RV-1). The macro had no ring-clock pin, so that clock would have
hung on clk_out, which is judged into 30 fF only; and the model fed ring_clk
from the divided clock's tap, so no bench saw the counter run at the ring's
rate.

**Fix.** A leaf `analog/ring_div16.sp` (pins `clk en out vdd vss`, 50
FinFETs): four TSPC toggle stages, the first sized as div23 (which divides
right at 12.4 GHz at ff), the others at 1 fin; en low (the macro's en, never
div_rst) blocks each q's pull-up and pulls it to 0, so every node is static
in reset, and the first clock rise after en (or en itself, released while
the clock is high) sets all four stages and out rises, then once every 16
clock rises; two inverters keep the pin's wire off the last toggle node.
romsa_pll hangs it on the ph1 dummy buffer's output (Xbd1, renamed net
tap1), a new pin `ring_div16`: the ring's phases and the divider's tap keep
their loads (the buffer's input is unchanged), and only Xbout is on
clk_out. The watchdog runs on that pin: its ring-side divider is gone; the
Gray-code crossing, the reset by presetn or en only (released on
ring_div16 through two flops) and QUIET = 8 stay; a watchdog cycle is 16
ring cycles from the macro, 1.28 ns at 12.5 GHz, the clock the flow
constrains. romsa_ctrl's port is `ring_div16`. The model gives the logic
the ring's phase divided by 16 (romsa_core: four toggles on the ring's tap
edges, held at 0 while en is low, so it rises at the first ring cycle as the
leaf does; a fixed 3/8-cycle offset from the leaf's ph1 tap, which no
watchdog figure reads).

The whole deck (benches/hold.sp, romsa_pll) carries the 50 FinFETs: 841 to
891 (+5.9 %). A 2 ns run of the whole deck at tt from its operating point
(`python3 tools/handrun.py hold tt --command "python3 <a 2 ns copy of the
hold deck's run>"`, twice each from an export of the commit before and from
this one, 2026-12-23 02:00 to 02:03 UTC, the machine loaded) took 25.5 and
25.7 s CPU before, 26.1 and 22.8 s after: the difference is inside the
machine's noise; by the FinFET count the hold bench's simulations cost
about 6 % more.

## Runs and figures

Divider bench, `signoff sim signoff/romsa.toml divider --corner C --out
build/s/div-C`; the new case (benches/divider_div16.sp) is ring_div16 on a
cml2cmos at the bench's top clock (band 0 at Vc = +0.3 V, from the bench's
own ring run), en raised 2.37 clock periods in, 6 divided periods judged;
figure div16_errors_fast, row div16_count_fast (max 0):

| corner | top clock (GHz) | div16_errors_fast | divided rises judged (over clk rises after en) | ring_div16 power (mW) | bench CPU (s) | bench wall (min), C14's |
|---|---|---|---|---|---|---|
| tt (01:54 to 01:58 UTC) | 8.7171 | 0 | 7 (101) | 0.0087 | 128.2 | 4.2, 3.4 |
| ss (01:54 to 01:59 UTC) | 6.4376 | 0 | 7 (101) | 0.0060 | 155.2 | 4.7, 3.8 |
| ff (01:59 to 02:03 UTC) | 12.4186 | 0 | 7 (101) | 0.0137 | 220.0 | 4.0, 5.0 |

Every other figure of the divider bench at every corner equals run C14's.
C14 printed no CPU line, so its wall minutes stand beside; the case alone
costs about 10 s of CPU a corner (a hand run of it at ff, 12.42 GHz, where
the 2 ps step collapses and it runs again at 1 ps: 10.3 s); the rest of
the bench's CPU is the same runs as C14's, on a machine shared by five
benches at a time.

Margin, by hand runs of the same case with the fast point's swing
(2026-12-23 02:11 UTC): 0 errors at 15 GHz at ff (1.21 times the top
clock) and at 8.5 GHz at ss (1.32 times). A copy of the leaf whose output
follows the third stage (a divide by 8, a deliberate test bug in an export
of the commit, not in the project) gives div16_errors_fast = 8 at tt.

At the slowest bands, where a TSPC stage's dynamic node holds longest,
hand runs of the same case (`python3 tools/handrun.py divider C --command
CMD`, CMD a short script outside the project that calls the bench's
case_div16 at a given clock and swing; 2026-12-23 01:53 UTC): ss at 1.424 GHz (125 C, the window's low end
at ss) and ff at 2.855 GHz gave 0 errors over 101 clock rises. These are
not in the bench.

Logic bench, `signoff sim signoff/romsa.toml logic --out build/s/logic`
(2026-12-23 02:00 UTC, after `make model-build`): failures = 0 (170 checks
around the model, 28360 in the reset test); the stopped-reference cases
clear locked and busy 44.5 (locked, no relock), 44.5 (auto-relock) and
41.0 ns (in the band search) after the reference's last edge (C14: 42.7,
42.4, 43.2, in the same order), printed as watchdog_clear_ns = 44.5; CPU
1.8 s.

The model's lock on run C14's own model-bench fits (romsa_C.params in
C14's model folders) at N = 14..18, every corner, through model/sim.py's
lock on the new build (2026-12-23 02:11 UTC): the 15 lock times, bands
and trim codes equal C14's model bench's to the printed digit (tt 2.426,
2.23, 2.298, 1.99, 2.374 us; the watchdog never trips in a cold start).

Loads: the dummy buffer's input is AC-coupled through 2 fF and three
inverter stages stand between it and its output, so the ring's phase sees
the same input whether the output drives nothing, ring_div16's first stage
or clk_out's 30 fF (the clk_out buffer's input, 30 fF on its output:
0.597 fF at tt in the divider bench above). The settling run's deck (the
loop bench's loop_fit.sp) still leaves Xbd1's output unloaded.

Unit tests, `python3 -m unittest discover -s tests -p 'test_*.py'`
(2026-12-23 02:03 to 02:07 UTC): 308 tests, OK.

The stand-in bench and the reset test (Icarus) pass on the new port; a
planted copy of the watchdog that divides ring_div16 by 16 once more fails
the stand-in bench (its stopped-reference case allows 100 ns).
