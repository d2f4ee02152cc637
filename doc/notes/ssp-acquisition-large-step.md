# sampler: a large step is acquired in part, and the capture has an even part

**Failed.** Past the small-signal range model and transistors parted at the
sampler (design review "Review of the corners' landing", RV-5): with a
−20 ps start of the hold bench the first held sample was 73 to 75 % of the
model's (tt −66.3 against −89.0 mV) and built up over two or three pulses;
with +20 ps it was 94 to 102 %. The model took the whole sample at every
pulse.

**Measurement** (as first built: benches/model/samp_acq.sp, model/fit.py
`measure_acq`; since the note on the model bench's cost, the kick's deck and
two six-pulse pairs, without the (+12, -12) pair). The
ring and swing_bias at the band and control of N = 16, loaded as in the loop,
the real pulser, sampler and gm (cgm_bias, trim code 9) on ph0, the reference
a PWL of placed edges. A free run (one edge in the start-up) gives ph0's
crossings and the source-to-instant delay; three placed runs from the same
start then sample ph0 at offsets (ph0's crossing minus the instant) of a, a,
b, b, b, a, a with (a, b) = (0, +25), (0, −25) and (+12, −12) ps, 16 ring
periods apart as in lock: held samples from −110 to +128 mV at tt, steps of
both signs up to 120 mV. The held sample sp − sn is read half a reference
cycle before and after each pulse (the hold bench's mid-cycle reading).

Runs (each `python3 tools/handrun.py model CORNER --out build/acq/CORNER
--command "python3 build/acq_explore.py"`, a script that calls measure_acq at
the committed fit's N = 16 band and lock control, the gm window run first):
tt 2026-12-22 21:25 to 21:31 UTC, ss 21:35 to 21:42, ff 21:35 to 21:43; about
100 s a placed run at tt.

Per pulse at tt (mV; "50 ps" and "0.5 ns" after the pulse's fall):

| offset | before | 50 ps | 0.5 ns | mid-cycle | mid-cycle's share of the step to 50 ps |
|---|---|---|---|---|---|
| +25.2 ps | +8.1 | +127.8 | +117.5 | +116.4 | 0.91 |
| −24.1 ps | +8.1 | −95.8 | −82.2 | −80.9 | 0.86 |
| −1.5 ps | +125.1 | −8.9 | +7.0 | +8.8 | 0.87 |
| −3.4 ps | −104.6 | −26.6 | −30.0 | −30.7 | 0.95 |
| −11.3 ps | +67.4 | −50.8 | −35.5 | −33.9 | 0.86 |
| +10.3 ps | −55.7 | +43.5 | +36.7 | +35.7 | 0.92 |

**Cause.** Two parts, neither of them the direction of the step:

1. *The held value relaxes back after the switches open.* Within about 1 ns
   (time constant about 0.2 ns) it moves back towards the last held value
   by 5 to 14 % of the step, for steps of either sign (table). The tracking
   itself is whole: the hold nodes meet ph0 about 20 ps after the switches
   close, 35 ps before the pulse falls (tt, x = +25.2 ps: sp 654.8 against
   ph0n 658.1 mV, sn 494.8 against ph0p 490.4 mV 20 ps after the pulse's
   rise), so the pulse width is not the cause. The time constant is that of
   the gm's first stage: its 150-fin input pair's sources s1, s2 sit on
   34.2 kΩ each (with 85 kΩ across them); a step of the gate moves them
   through Cgs, and as they settle the floating hold node, coupled by the
   same Cgs (about 3.3 fF of its 14 fF), follows part of the way back.
2. *The capture has an even part.* 50 ps after the pulse the held value is
   +127.8 mV at +25.2 ps and −95.8 mV at −24.1 ps, where the ring's own
   differential sine gives about ±116 mV: both captures sit 10 to 20 mV
   positive of it. At the pulse's fall, in both signs, the node following
   the rising side of ph0 (sn on ph0p) lags it by 11 to 14 mV (494.7 against
   508.8 mV at +25.2 ps, 607.6 against 618.6 mV at −24.1 ps) while the other
   node is within 3.3 mV, and the switches go on tracking until pulseb's 50 %
   rise 7.0 ps after the pulse's fall, while ph0 moves by 21 to 35 mV. The rvt
   PMOS switches are driven with Vsg at the hold node's level (about 0.49 V
   on the low node against 0.64 V on the high one at pulseb = 0); this is
   consistent with the lag, but no run here isolates it.

In the hold bench's −20 ps start both parts add: from the held +32 mV the
capture is about −89 + 12 = −77 mV and the relaxation gives back about 14 %
of the 109 mV step, −62 mV against the −66.3 measured; after +20 ps they
part (+96 + 14 = 110, less 14 % of 78: +99 against +94.4).

**Fit.** `acq_fit` fits, over every pulse,
after = before + α (w − before), w = u + e u², u = c sin(2π f x) + d,
α = samp_acq_up where w > before, samp_acq_dn below; e = samp_acq_even; c and
d (the run's own sampled amplitude and offset) are not model parameters.

| corner | samp_acq_up | samp_acq_dn | samp_acq_even (1/V) | c (mV) | model's r a (mV) | largest residue |
|---|---|---|---|---|---|---|
| tt | 0.8514 | 0.8626 | 1.506 | 198.9 | 196.1 | 7.5 % of a step |
| ss | 0.8774 | 0.8941 | 1.465 | 153.8 | 159.8 | 1.6 % |
| ff | 0.8399 | 0.8414 | 1.476 | 223.4 | 213.6 | 7.8 % |

The shares are equal within 0.02 at every corner: the sampler acquires a
large step of either sign alike; what made the −20 ps start short is the
even part (it pulls a negative capture towards zero and pushes a positive one
out) on top of the relaxation.

**Mend in the circuit: two attempts, neither carried on.** Each was first
screened with the same acquisition runs at tt on a copy of the netlist
(the script's substitution in the run folder's cells, never committed):

1. Hold capacitors 8 → 16 fF a side (more charge against the gm input's
   coupling): shares 0.8907 up, 0.9105 down, even part 1.674 /V (residue
   3.4 %) against 0.8514, 0.8626 and 1.506; run build/acq/tt_cs16, 21:45 to
   21:51 UTC. The relaxation falls by about a third, the even part grows by
   11 %, and the −20 ps start's first sample would move from about −62 to
   about −65 mV of a −89 mV target. It would double the sampler's charge on
   ph0 (the kick, about 0.9 ps at tt) and its input budget (C_s + gm input
   ≤ 15 fF, the sampler's own sizing), which static_phase (ss 4.357 of 5 ps)
   and the hold bench's kick rest on. Not carried on, and the sampler bench
   was not run on it.
2. The pulseb driver doubled (9/7 → 18/14 fins: a sharper turn-off, so a
   smaller spread of the two switches' turn-off instants): shares 0.8495 up,
   0.8627 down, even part 1.466 /V (residue 6.3 %); run build/acq/tt_pb2,
   21:57 to 22:02 UTC. The even part moves by 3 %: the turn-off edge is not
   its cause. Not carried on.

A third attempt was not made. The relaxation's cause is in the gm's first
stage (its degenerated input pair), which gm_rout and gm_trim_law judge
and another part of the work changes; slvt switches, which would narrow the
two nodes' drive difference, were left for their droop at ss hot (the note
"sampler: held value droops through the off switches at ss hot"). So the
whole effect is carried in the model, and the sampler bench was not rerun:
no circuit changed.

**In the model.** model/rnm_sampler.sv takes the law above with the three
parameters (doc/model.md); model/fit.py measures them in the model bench
after the kick, and the hold bench's fit from its own runs. A share under 1
is a memory of one reference cycle in the sampler (a pole at z = 1 − α,
about 0.14): the held sample in lock sits at its fixed point w = v, so the
lock point and the steady control do not move, and the loop's phase margin
loses a little (below).

**The small-signal loop.** With the shares' mean (0.857 at tt) as a
memory G·α/(1 − (1 − α)e^(−sT)) on the model bench's own |H| (its formula
does not carry the sampler's memory; a script on the fit of the run below):
at N = 14..18 the −3 dB frequency rises by 0.20 to 0.31 MHz, peaking by 0.025
to 0.030 dB (largest 1.263 dB at N = 15 against 1.237) and the phase margin
falls by 1.2 to 1.6 degrees (61.5 to 63.5); bw_mhz (farthest from 10 MHz)
would read 8.233 against 8.032. Every figure stays inside its limit.

**The model bench at tt** (`signoff sim signoff/romsa.toml model --corner tt
--out build/s/model_tt`, 21:51 to 22:04 UTC, the acquisition inside it):
bw_mhz 8.032, peaking_db 1.237, lock_us 2.426, trim_margin 7, as before
(bw and peaking come from the formula above, which does not see the law).
Its fit measured shares 0.8514 / 0.8626 and even part 1.506 /V, the same as
the run of 21:25. The model's lock on that fit at N = 14..18 with the law
and without it (shares 1, no even part; model/sim.py lock, 22:05 UTC):
2.426 / 2.426, 2.230 / 2.222, 2.298 / 2.298, 1.990 / 1.986, 2.374 / 2.370 µs.
The bench took 750 s, of which the acquisition 290 s (C12: 8.2 minutes).

**The hold bench at ±20 ps, tt.** Two copies of benches/hold.py in build/
(START_PS +20 and −20, the −20 copy's pre-run state taken where the +20
copy's is, so both calibrate alike; never committed), `python3
tools/handrun.py hold tt --out build/hold-pm20/tt_p20 --command "python3
build/holdcopy/hold_p20.py"` 21:38 to 21:56 UTC and the same with tt_m20
and hold_m20.py 21:45 to 22:03 UTC; both from a start state with vc
−43.06 / −43.10 mV and vs +5.50 mV. Phase error at the eleven instants
(ps):

| | |
|---|---|
| transistors, +20 | +20.55 +18.73 +15.94 +13.17 +10.87 +9.07 +7.69 +6.57 +5.63 +4.80 +4.04 |
| model with the law, +20 | +20.55 +20.12 +19.03 +17.58 +15.94 +14.21 +12.46 +10.74 +9.07 +7.50 +6.05 |
| model without it, +20 | +20.55 +20.12 +19.05 +17.65 +16.08 +14.45 +12.79 +11.17 +9.60 +8.10 +6.71 |
| transistors, −20 | −18.88 −19.67 −20.51 −21.11 −21.47 −21.62 −21.57 −21.36 −20.98 −20.45 −19.77 |
| model with the law, −20 | −18.88 −18.29 −17.04 −15.41 −13.61 −11.74 −9.87 −8.05 −6.33 −4.72 −3.25 |
| model without it, −20 | −18.88 −18.22 −16.83 −15.07 −13.15 −11.18 −9.24 −7.38 −5.64 −4.05 −2.64 |

Held samples (mV, transistors at mid-cycle; model): +20: transistors +94.4
+99.7 +86.7 +71.2 +57.6 +46.8 +38.4 +31.7 +26.3 +21.7, model with the law
+94.7 +105.9 +102.4 +95.0 +86.1 …, without it +96.2 +94.4 +89.8 …; −20:
transistors −66.3 −79.2 −83.5 −85.7 −87.0 −87.6 −87.6 −86.9 −85.8 −84.1,
model with the law −65.7 −73.8 −71.4 −66.3 −60.0 …, without it −89.0 −86.1
−79.9 …. The first held sample now agrees within 0.6 mV in both signs.

step_error_pct: +20 25.01 (26.16 without the law), −20 87.51 (90.75
without; the review's 90.76); held = 1 at +20, 0 at −20 ("error grew").
Reversing part, ½((t − m)₊ − (t − m)₋): +0.00 −0.01 +0.19 +0.65 +1.40 +2.37
+3.47 +4.57 +5.61 +6.51 +7.26 ps, largest 7.26 ps = **36.3 % of the 20 ps
step, against the goal of 20 %: not met** (36.2 % without the law). Common
part: −0.00 −1.38 −3.28 −5.05 −6.46 −7.51 −8.24 −8.73 −9.05 −9.22 −9.26 ps.

**The same at ss** (copies as above, `--out build/hold-pm20/ss_p20` and
`ss_m20`, both 22:04 to 22:21 UTC; start states vc −80.31 / −80.34 mV, vs
+13.04 mV). Phase error (ps): transistors +20: +19.24 +18.26 +16.97 +15.54
+14.14 +12.82 +11.63 +10.54 +9.57 +8.69 +7.89; model +19.24 +18.76 +17.87
+16.72 +15.41 +14.04 +12.65 +11.29 +9.98 +8.74 +7.59; transistors −20:
−20.29 −20.61 −20.79 −20.48 −19.76 −18.69 −17.36 −15.81 −14.09 −12.26 −10.36;
model −20.29 −20.05 −19.20 −17.95 −16.46 −14.84 −13.17 −11.50 −9.86 −8.29
−6.80. First held sample: +69.7 against the model's +73.6 (+74.1 without
the law), −58.2 against −60.3 (−77.8 without). step_error_pct +20 6.61 (7.59
without), −20 21.24 (24.85 without; both as the review's); held = 1 in both.
Reversing part +0.00 +0.03 +0.34 +0.68 +1.01 +1.32 +1.58 +1.78 +1.91 +1.96
+1.93 ps, largest 1.96 ps = **9.8 % of the step: met** (10.4 % without the
law); common part at most −2.61 ps. The control's common mode moves by 1.5
mV at most here (317.7 → 319.2 with +20, 317.2 → 317.7 → 316.4 with −20).
The −20 run's step_error_pct still misses model_agreement's 20 %.

**The same at ff** (`--out build/hold-pm20/ff_p20`, 22:10 to 22:33 UTC,
and `ff_m20`, 22:24 to 22:46 UTC; start states vc +17.64 / +17.60 mV, vs
+8.34 mV). Phase error (ps): transistors +20: +21.37 +19.76 +17.52 +15.47
+13.75 +12.30 +11.02 +9.82 +8.65 +7.52 +6.45; model +21.37 +20.90 +19.82
+18.47 +17.00 +15.45 +13.85 +12.23 +10.59 +8.96 +7.37; transistors −20:
−18.20 −18.70 −18.82 −18.53 −17.89 −16.94 −15.74 −14.32 −12.71 −10.93 −9.00;
model −18.20 −17.46 −16.01 −14.26 −12.37 −10.45 −8.54 −6.68 −4.91 −3.26
−1.78. First held sample: +110.8 against +107.8 (+109.0 without the law),
−69.0 against −66.7 (−94.1 without). step_error_pct +20 15.21 (15.52
without), −20 42.87 (45.28 without); held = 1 in both. Reversing part
largest 3.15 ps = **15.8 % of the step: met** (15.7 % without the law);
common part at most −5.02 ps; the control's common mode 364.1 → 371.1 with
+20, 362.4 → 366.7 with −20.

Summary of the ±20 ps runs: the reversing part is 36.3 / 9.8 / 15.8 % of
the step at tt / ss / ff (goal 20 %: met at ss and ff, not at tt); the law
moves it by under 0.6 points at any corner, while it brings the first held
sample of the −20 ps start from 73 to 75 % of the transistors' to within
4 %. What remains is the common-mode path below, even in the step, which at
tt holds the −20 ps run's error up and so does not cancel.

**What is left: the control's common mode.** In both runs the transistor
ring runs fast against the model. The control's common mode (vcp + vcn)/2 at
each instant (mV): +20: 343.6 348.5 349.1 347.7 346.0 344.8 344.0 343.6
343.5 343.5 343.6; −20: 342.2 344.7 345.8 346.1 346.0 345.8 345.5 345.3
345.1 344.9 344.7. It rises with the held sample's size, of either sign: the
gm's DC sweep with its outputs on a floating source (the CMFB as in the
loop; the fit's gm_table deck at code 9, build/gmchk/tt2, 22:04 UTC) puts the
outputs' common mode at 349.06 mV at zero input and 349.50, 350.66, 352.06
and 353.21 mV at ±30, ±60, ±90 and ±120 mV, alike for both signs to 0.08 mV
(at Vc = −43.7 mV: 348.61 to 353.35). At the ring's 0.28 GHz/V (key
cm_gain) 3 to 5 mV is 1 to 1.4 ps a cycle: the common part. In the −20 run
it feeds itself: the faster ring holds the error at −21 ps, the held sample
stays at −87 mV and the common mode stays up, so this run's share of it does
not cancel against the +20 run's, and the reversing part grows with it.
The model has no common-mode path; carrying it (the gm's output common mode
against |vs|, the CMFB's response and the ring's cm_gain) is the start
transient's part of the same review item, outside the sampler.

**The gm's differential transfer** (the same deck and code, build/gmchk/tt,
21:43 UTC): the model's
isat·tanh(g·v/isat) against the transistors' at Vc = 0: 0.983 at ±30 mV,
0.959 at ±60, 0.957 at ±90 and 0.971 at ±120 mV; at the lock control −43.7 mV
0.955 to 0.984, and the Vc = 0 fit used there 0.951 to 0.976. The tanh's
knee is softer than the pair's: the model's current is 2 to 5 % low over
the held samples of the ±20 ps starts, alike for both signs. The same check
at ss and ff (build/gmchk/ss and ff, 22:08 to 22:09 UTC):

| corner, outputs at | ±60 mV | ±90 mV | ±120 mV | output common mode at 0 / +120 / −120 mV |
|---|---|---|---|---|
| ss, Vc = 0 | 0.965 / 0.965 | 0.942 / 0.942 | 0.931 / 0.931 | 328.87 / 329.81 / 329.81 |
| ss, Vc = −82.2 mV (lock) | 0.952 / 0.977 | 0.924 / 0.962 | 0.908 / 0.956 | 326.54 / 329.09 / 325.17 |
| ss, the Vc = 0 fit at the lock control | 0.929 / 1.014 | | 0.909 / 0.972 | |
| ff, Vc = 0 | 0.955 / 0.956 | 0.978 / 0.978 | 0.995 / 0.995 | 367.89 / 370.89 / 370.89 |
| ff, Vc = +17.1 mV (lock) | 0.956 / 0.955 | 0.979 / 0.977 | 0.996 / 0.993 | 367.85 / 370.94 / 370.95 |

(model over transistors, + / − input.) At ss at its lock control the gm is
no longer odd: the model's current is 9 % low at +120 mV and 4 % at −120,
and the outputs' common mode moves with the input's sign (+2.55 / −1.37 mV
at ±120 mV), a path into the ring through cm_gain (0.31 GHz/V at ss) that
the model lacks. Not mended here: the fit takes the gm's table with its
outputs at Vc = 0 (model/fit.py measure_gm, called so by the model bench and
by the hold bench's fit, whose gm line is not this change's), and a law with
an even part in Vc and the common-mode path are the same open item as the
start transient above.
