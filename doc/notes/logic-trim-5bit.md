# control logic and model: the 5-bit trim (CR-4, CR-5, CR-11, PR-5)

**What changed.** trim[3:0] became trim[4:0] everywhere in rtl/ and model/.
The gm is built to Gm0 (13 + code) / 22 (code 0..31) and the pump copies
its trimmed tail. trim_cal's four-step search on rho (68 + 4 code) became
a five-step one on rho (25 + 2 code) < 44 rho_target, which picks the code
nearest 22 rho_target / rho − 13 and sets trim_fail when it clamps. TRIM
became 5 bits, with reset value 9 for the code in use and for the written
manual code. Under 10 half counts between the first pair of windows, both
windows are counted again over 192 cycles. div_count's counter grew to 10
bits and its timer to 8 bits for this. The model's tables have 32 codes. A
16-code file is refused with its reason, by rnm_pkg and by
fit.check_params. The model bench runs N = 14..18 and prints
trim_margin_codes. kick0 is no longer an input of the step run.

**Failed: the doubled windows break the lock time.** Where the windows
double, the trim takes 2 × 212 = 424 more reference cycles (1.70 µs).
CR-6 leaves 0.2 µs in hand. Two hand runs (2026-12-21 21:53 and 21:57 UTC)
showed it:

- The logic bench (`python3 benches/logic.py --params build/fit32_tt.params
  --work build/logic`, 21:52 to 21:53 UTC) ran the trim_fail case at Kvco
  × 0.4. The windows doubled, and the loop locked 4.258 µs after reset
  release.
- model/sim.py lock ran on the tt file with Kvco × 0.6 (21:57 UTC). It
  doubled at N = 14, 16 and 18 and locked in 4.11, 4.26 and 4.21 µs (code
  31 with trim_fail, 26 and 22).

Cause: PR-5's fix adds whole windows after the first pair, because the
count difference is known only when both windows are read. No
re-arrangement brings the cost under 0.2 µs:

- Always counting 192 cycles costs 192 cycles (0.77 µs).
- Running the −dV window on to 192 cycles when its 96-cycle reading is
  short, then counting +dV again over 192, costs 308 cycles (1.23 µs).
- The half count is the counter's finest reading: it comes from pclk's two
  edges. A finer one would need the divider's own state, which the macro
  does not bring out.

Fix: none built. The doubling stays as the plan gives it (PR-5;
rtl/trim_cal.sv, parameter DOUBLE_BELOW = 10; 0 turns it off). On the
three fits re-coded by the law (below) no start doubled (every lock within
2.95 µs), so the model bench's lock_us does not show the cost there. Where
a ring does double, PR-5 and CR-6 cannot both be met. The open list gets
this conflict.

**Found: slips after lock at ff, from an isat that falls with the code.**
The ff fit was re-coded by the law (build/fit32_ff.params, isat and cp_i
times (13 + code) / 22 like Gm). On it the model lost lock at ff:

- The margin run with every ring_f × 1.06 at N = 15 locked at 2.166 µs.
  At 2.230 µs the lock check saw 16 ring cycles in a reference cycle
  (code 9, band 27; benches/model.py's steps by hand, 21:57 UTC).
- The DR-2 sweep (`python3 model/sweep.py build/fit32_{tt,ss,ff}.params
  --n 14 15 16 17 18 --workdir build/model-sweep32`, 22:09 to 22:11 UTC)
  made 2160 starts. None parked and none were late; the slowest lock took
  2.838 µs, and 363 manual bands were refused, none wrongly. 5 ff starts
  stopped on the same check, after the lock flag: N = 14 fast band 27 code
  11 (once), and N = 18 codes 4 (four times, auto and slow band 19).

Cause: the isat that goes with the code. The same sweep on the ff file at
N = 14 and 18 tells it (22:12 to 22:13 UTC):

| ff file | starts stopped on a lock check |
|---|---|
| 4-bit model and fit (tree of 248dbfa) | 0 of 288 |
| re-coded, isat held at its Gm0 value | 0 of 288 |
| re-coded, cp_i held | 4 of 288 |

With the tail trimmed, isat falls to 17/22 of Gm0's at code 4, where ff
sits at N = 17 and 18. The loop then slews slower when it pulls in, and
after the lock flag it can still slip a ring cycle.

Fix: not built, and not the logic's to build. The gm's saturated current
should not fall below about its Gm0 value at the low codes (a tail floor,
or isat set apart from the trimmed Gm). Otherwise rho_target can be raised
so that ff's codes sit higher. Both are to be judged on the regenerated ff
fit. The model bench now prints a lock check from its margin runs and reads
the code from a rerun without the lock checks. A lock check in the
unscaled runs still gives no figure.

**Found: the ring start-phase test was exact by luck.** In
tests/test_model_sim.py, test_ring_start_phase asked for traces equal to
the character at ring phase 0 and 1.0. With the 32-code typical file, the
two runs part at 1.89 µs: vc −1.253482 against −1.253504 mV, one phase a
cycle larger and so rounded differently. The check is now every trace value
within 1e-4 of itself, plus equal summary lines. Half a cycle must still
give another run (21:55 UTC).

**The hold bench's recorded case without kick0.** The case
tests/cases/hold_model_tt was taken with the 4-bit gm at code 8, and the
model was handed kick0. Three things changed:

- kick0 is removed from start_state.txt.
- The case's parameter file is re-coded to 32 codes. The run's code-8 g,
  isat and cp_i sit at code 9, the state's code now, and the law gives the
  rest from them. The model so runs the same loop.
- The expected figure is what the model gives from that state:
  step_error_pct 11.14 %. The recorded run printed 11.1 % for its own
  comparison without the start-up kick, and 5.51 % with kick0. This came
  from the model/sim.py step on the case at 21:59 UTC, and from
  tests.test_model_agreement at 22:00 UTC, which also gives 45.23 % with
  the loop gain doubled.

The test reads the state by the model's keys, so it does not depend on
benches/hold.py's STATE_KEYS.

**Figures on build-only files.** model/fit_{tt,ss,ff}.params still hold
16 codes. They are regenerated from the model bench once the new gm exists
(doc/model.md). The figures in doc/trim.md come from copies re-coded by
the law (tests/model_params.py's recode_by_law, written to build/, never
committed), not from fits.

### Run C7, the 4-bit trim: codes two off

The closed loop (benches/model.py, |H| with the hold delay) at the band and
code the logic chose, and at codes two below and two above (clamped to 0
and 15), as the model bench printed them in run C7 (CI, 2026-12-21 17:52
to 18:35 UTC; its fits equal C6's, and the same figures came from the C6
fits with the present logic at 16:04 UTC, doc/notes/logic-band-nearest.md).
The code nearest 10 MHz, worked out on the same fits with benches/model.py's
figures_at at every code, is the one whose bandwidth is nearest 10 MHz at
that band.

| corner, N | band | code chosen: MHz | code −2: MHz | code +2: MHz | code nearest 10 MHz |
|---|---|---|---|---|---|
| tt 14 | 15 | 14: 11.35 | 12: 10.64 | 15: 11.70 | 10 (9.90) |
| tt 16 | 12 | 10: 9.66 | 8: 8.91 | 12: 10.39 | 11 (10.03) |
| tt 18 | 10 | 7: 8.17 | 5: 7.42 | 9: 8.89 | 12 (9.94) |
| ss 14 | 8 | 15: 8.75 | 13: 8.28 | 15: 8.75 | 15 (8.75) |
| ss 16 | 6 | 15: 8.54 | 13: 8.08 | 15: 8.54 | 15 (8.54) |
| ss 18 | 4 | 11: 8.78 | 9: 8.19 | 13: 9.33 | 15 (9.85) |
| ff 14 | 27 | 10: 10.48 | 8: 9.66 | 12: 11.30 | 9 (10.07) |
| ff 16 | 23 | 6: 8.90 | 4: 8.04 | 8: 9.76 | 9 (10.18) |
| ff 18 | 19 | 2: 8.41 | 0: 7.31 | 4: 9.50 | 5 (10.04) |

Two codes off the chosen one, the bandwidth stays inside 7 to 13 MHz at
every corner and N (7.31 to 11.70 MHz). The chosen code is up to five codes
from the one nearest 10 MHz (tt and ff, N = 18): the trim's target holds
N·Kvco·Gm, and the swing and the chord's error move the rest. The model
bench prints the same two figures at each corner (bw_trim_m2_mhz,
bw_trim_p2_mhz, no row judges them); the README gives them for its run.

**On the committed fits.** The fits of the 5-bit gm (model/fit_{tt,ss,ff}.params,
from the model bench on these blocks, 2026-12-21 23:31 to 23:53 UTC) set no
doubled window in the model bench (lock_us 2.602 / 2.514 / 2.746) or in
`make model-sweep` (2026-12-22 00:01 UTC: 1296 starts at N = 14, 16, 18, 0
parked, 0 late, slowest 2.766 us), and no start slipped after lock there.
N = 15 and 17 at ff were not swept.
