# The model's loop filter: fitted from an AC run, not typed in (RV-3)

**Fault.** The model bench's fit and the hold bench's fit set lf_r, lf_c1
and lf_c2 to 10 kOhm, 16 pF and 0.6 pF times the header's res_scale and
cap_scale. Nothing on vcp/vcn (the filter's switches, the gm's outputs,
its CMFB, the pump) and no change to loop_filter's own elements moved a
model row, so a slip in the filter could not be caught by one.

**Fix.** An AC run of loop_filter loaded as in loop_core with hold low
(vsel 000): the gm at its trim code with both inputs at the held sample's
level (ph0's crossing level) and its bias from cgm_bias, the pump on the
gm's ibcp line with fll_en, up and dn low, every block's wire loads, at the
corner's header (benches/model/lf_ac.sp). An ideal AC current of 1 A, 0 A
DC, goes into vcp and out of vcn, so the operating point is the loop's
(the control's common mode is the gm's CMFB's, 0.349 V at tt) and the probe
adds no admittance of its own. Zd = v(vcp) − v(vcn) is read at 26 points,
10 kHz to 1 GHz, five a decade, and fitted (fit_lf in the model's fit) to
Zd = 1 / (s C2 + Gp + 1 / (R + 1/(s C1))): a start from Levy's
linearisation, then Levenberg-Marquardt on Z_fit/Z − 1, 60 steps.

Decisions:
- Gp, the parallel conductance of the gm's output and the off switches and
  pump, is fitted as a fourth term (so it does not bend R, C1 and C2) and
  left out of the model (no new parameter): the fit fails when R·Gp passes
  1 %, where leaving it out would move Zd near the loop's bandwidth (about
  R there) by over 1 %. At tt R·Gp is 2.5e-4 (24.9 nS at code 9, 8.3 to
  24.8 nS over the codes).
- The fit fails when the worst |Z_fit/Z − 1| at any point passes 2 %:
  the loop gain goes as Zd, so 2 % of Zd moves the bandwidth by about 2 %
  (0.16 MHz at 8 MHz), a sixth of the 1.03 MHz the bandwidth row keeps
  from its lower limit at tt, its least margin in C12; past it vcp/vcn
  carry something the three elements do not describe. At tt the worst point is 0.075 % (at 1 GHz).
- It fails on an AC file that is missing, lacks a column, holds a field
  that is not a finite number, has a short row or fewer rows than the
  sweep (a cut run), fewer than ten points, or points that do not reach a
  decade below the zero and above the pole.
- The model bench fits at trim code 9 (the reset code) and prints codes 0
  and 31 beside it; the hold bench fits at its own code. C2 moves by
  0.1 fF over the codes.

The typed constants are gone; the fit starts from the points alone.

**Figures at tt** (`signoff sim signoff/romsa.toml model --corner tt --out
build/s/model-tt`, 2026-12-22 21:26 to 21:33 UTC, 442 s, beside the hold
run): R 10.0000 kOhm, C1 16.0004 pF, C2 0.6070 pF (the drawn 0.6 pF plus
7 fF of the gm, switches and pump), Gp 24.88 nS, control −0.21 mV at the
operating point. The model bench before (run C12, as the project's results
give it) and after:

| figure | before (C12) | after |
|---|---|---|
| bw_mhz | 8.0320 | 8.0415 |
| peaking_db | 1.2370 | 1.2398 |
| lock_us | 2.4260 | 2.4260 |
| trim_margin_codes | 7 | 7 |
| bw_trim_m2_mhz / bw_trim_p2_mhz | 7.3007 / 11.8300 | 7.3091 / 11.8384 |

At ss and ff (`signoff sim signoff/romsa.toml model --corner ss --out
build/s/model-ss`, 22:01 to 22:09 UTC, and `--corner ff --out
build/s/model-ff`, 22:01 to 22:11 UTC, the two side by side): the fit gave
R 11.9981 / 7.9999 kOhm, C1 18.4002 / 13.6000 pF, C2 0.6967 / 0.5174 pF, Gp
46.5 / 27.9 nS, worst residual 0.068 / 0.089 %:

| figure | ss before (C12) | ss after | ff before (C12) | ff after |
|---|---|---|---|---|
| bw_mhz | 8.5620 | 8.5664 | 10.9110 | 10.9258 |
| peaking_db | 0.9553 | 0.9580 | 1.4357 | 1.4394 |
| lock_us | 2.2460 | 2.2460 | 2.4180 | 2.4180 |
| trim_margin_codes | 11 | 11 | 4 | 4 |

The hold bench (`signoff sim signoff/romsa.toml hold --corner tt --out
build/s/hold-tt`, 21:26 to 21:38 UTC) took the same fit at code 9 (R
9.99995 kOhm, C1 16.0004 pF, C2 0.6070 pF, worst residual 0.075 %):
step_error_pct 11.19 against 11.05 in C12; the model's phase error at the
first and eleventh instants +11.02 → +2.95 ps, as in C12; every transistor
figure as in C12.

**C1 halved, on a copy.** A copy of the project in build/c1half with C1 =
8 pF in loop_filter (its first lines say it is a deliberate test change;
nothing in the product changes).

Expected: the trim counts divided edges with the filter held at ±dV, so
it sees N·Kvco and not C1, and chooses the same codes; above the zero the
loop gain (Ks·Gm·R·Kvco/N) is unchanged, so the crossover stays, but the
zero moves from 1 to 2 MHz: less phase margin, more peaking and a somewhat
higher −3 dB point. The trim does not correct a slip in C1.

Predicted (21:36 UTC, before the copy's run, from the model bench's |H|,
benches/model.py loop_figures, on the tt fit above with lf_c1 halved, at the
bands and codes the logic chose there): bw_mhz 8.613 MHz (N = 15; the five
N 8.61 to 11.31 MHz against 8.04 to 10.93), peaking 2.34 dB (against 1.24),
phase margin 55° (against 64°).

Measured (`signoff sim signoff/romsa.toml model --corner tt --out
build/s/model-tt-c1` in build/c1half, 2026-12-22 21:49 to 21:57 UTC, 439 s;
its first try at 21:35 stopped on the copy's model build, older than its
sources, and was run again after `make model-build` there): the fit read
C1 8.0004 pF (R 10.0003 kOhm, C2 0.6070 pF); the logic chose the same
bands and codes at every N; bw_mhz 8.6130 MHz (N = 15; 8.613 to 11.315
over N), peaking 2.344 dB, phase margin 54.9 to 55.4°, lock_us 2.322,
trim_margin_codes 7. Predicted and measured agree to 0.001 MHz and
0.001 dB. On the copy the peaking row is missed (2.344 dB against 2 dB at
most): a slip in C1 now moves a model row and is caught; the bandwidth
row alone would not have caught it (8.61 MHz, inside 7 to 13).

**Tests.** tests/test_lf_fit.py (make unit), inputs in tests/cases/lf_ac/:
a synthetic Zd of known R, C1, C2 returns them to 1 %; C1 halved and C1 and
C2 swapped come back as such; a parallel conductance of 0.5 uS is fitted
and R, C1, C2 stay within 1 %, one of 2 uS fails; one point 5 % off, at
either end, and a network with 1 kOhm in series with C2 fail on the
residual; a sweep short of a decade below the zero fails; a missing file,
a cut row, cut rows, a non-numeric field, a missing column and six points
fail with their reasons; the deck is filled whole.
