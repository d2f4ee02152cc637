# control logic: the logic at its limits (CR-6, CR-7, CR-8, PR-3, PR-4)

What was built: the reference watchdog on the ring's clock, ACQUIRE's
time-out, the reach check in the automatic path, CTRL's manual bits taken
at a start, busy in the cycle a start is taken, search windows of 16 and 32
cycles, and the closing from the vsel[2:0] preset ladder
(doc/interfaces.md). Four things failed on the way.

The runs below are hand runs of `model/sim.py`'s `lock()` on the committed
fits (model/fit_{tt,ss,ff}.params) at N = 14..18, with every ring_f scaled
0.94, 1.00 and 1.06 as the model bench scales it (a driver in build/, not
committed; Verilator, 2026-12-22 03:04 to 03:28 UTC, one core a corner).
"lock" is reset release to the lock flag.

**1. The reach check refused normal automatic starts.** With the check of
both trim points in the automatic path, as the plan has it, 8 of the 30 tt
and ss starts ended with band_fail (03:05 UTC): tt N = 18 (x1.00), tt N = 14
(x0.94), ss N = 14 and 18 (x1.00 and x0.94), ss N = 14 (x1.06). Cause: the
search's band lies up to a band step below mid, and the band step is 0.7 to
2.3 dV over the corners (about 2 dV at ss), so the band found lies past -dV
(-1.1 to -1.5 dV) in normal operation; the loop locks there from -dV (the
ring's gain past -dV is 1.25 to 1.4 of the chord, not less). Fix: the
automatic path refuses a band past +dV only (slow even at +dV, which a
search cannot leave: a band gone wrong since its search); the manual path
refuses both sides as before. With that, every one of the 45 starts locked.

**2. The 16-cycle windows lost the band move where the band found is odd.**
The move reads the band above's 32-cycle count. A successive approximation
tries that band at bit 0 only when the band found is even; when it is odd,
the band above was tried at a higher bit, on 16 cycles (1/32 of f a half
count, too coarse for the move's 1/64). On the committed fits this lost the
move at tt N = 18 (band 9 kept at -117 mV; bandwidth 6.16 MHz against the 7
to 13 MHz row, benches/model.py's figures_at, 03:16 UTC), tt N = 15 and ff
N = 14. A first fix measured the band above again at the end of every
search whose band was odd and whose 16-cycle window read within 1/32
(40 cycles): it cost every such start, and ss x1.06 N = 14, which never
moves (its chord is under 12 half counts), locked at 2.518 us (03:19 UTC).
Fix: the trim probes the band above (52 cycles at mid: 16 to settle, 32
counted) only where the move's other conditions hold on its own counts
(the chord over 12 half counts and the excess over 6 units), and moves back
when the probe reads past 1/64.

**3. Closing from mid after a move pulled in slowly.** After a move the band
above's lock control lies 0 to 6/D dV above mid (D the chord). From mid,
tt x0.94 N = 17 locked at 2.698 us and ff N = 14 at 2.642; from +dV/4, the
step nearest the middle of that range, 2.450 and 2.582 (03:19 to 03:23 UTC,
the two variants side by side). From +dV/4 the worst case over the three
corners, N and ring scales was 2.582 us against 2.698 from mid; the ladder
now closes from +dV/4 after a move.

**4. A move on an excess of 3 units gained nothing and cost the lock
time.** ff N = 14: band 27 locks at -0.32 dV, band 28 at +0.39 dV; the rule
(excess over 3, the middle of the band above's bin) moved, paid the probe
and a pull-in from +dV/4, and locked at 2.58 us against 2.10 without the
move. Where the excess is 6 units or less and the chord over 12, the band
found lies within dV/2 of mid, where the ring's gain is 1.03 to 1.06 of
the chord: the move buys no bandwidth there. Fix: the excess threshold is 6
units (the whole of the band above's bin), so the move is made only where
the band above is the nearer for certain.

**Result** (03:25 to 03:28 UTC, the logic of this note): every start locked
with the band and code below; lock times in us, the largest of the 45 runs
2.482 (tt x1.06 N = 16).

| corner | x0.94 | x1.00 | x1.06 |
|---|---|---|---|
| tt | 1.862 to 2.474 | 1.986 to 2.426 | 2.082 to 2.482 |
| ss | 1.954 to 2.198 | 1.830 to 2.246 | 1.830 to 2.314 |
| ff | 1.862 to 2.426 | 2.102 to 2.434 | 1.862 to 2.458 |

The move fires where it did before the ladder on the committed ff fit:
N = 16 (search 22, band 23), N = 15 (24 to 25), N = 17 (20 to 21); at
N = 18 the search ends on band 19 itself (-0.11 dV), before as now (the
logic of commit 6f61732 gives band 19 there too, 03:14 UTC); at N = 14 the
logic of 6f61732 moved 27 to 28 (excess about 4 units) and this logic keeps
band 27 (item 4).

**The logic bench's own two.** The reference 1 % slow or fast: the model's
check of the reference period fires on every such edge, so the case turns
it off (romsa_model's ref_period_check) and back on two edges after the
period returns, the half period under way keeping the old one. The
stand-in's "no Kvco" case: band 15 lies within half a count of N = 16's
target, so a ring without gain read slow even at +dV on 96 cycles and was
refused (band_fail) where the case wants trim_fail; the stand-in now runs
that case 0.3 % fast.

**The loop's figures on this logic.** Bandwidth and peaking after trim at
the band and code the logic chose, N = 14..18, ring table unscaled:

- tt, the model bench refitted from transistors (`signoff sim
  signoff/romsa.toml model --corner tt -j 1`, 2026-12-22 03:40:35 to
  03:50:53 UTC, 10.3 minutes wall and CPU): bw_mhz 8.032 (8.032 to 10.916
  over N), peaking_db 1.237, lock_us 2.426, trim_margin_codes 7;
- ss and ff, benches/model.py's figures_at on the committed fits (hand
  runs, 03:28 to 03:32 UTC): ss 8.562 to 9.039 MHz, peaking at most
  0.955 dB; ff 9.978 to 10.892 MHz, at most 1.437 dB.

Before the probe (item 2) tt N = 18 gave 6.16 MHz; with it, 8.25.
