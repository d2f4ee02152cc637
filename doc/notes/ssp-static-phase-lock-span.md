# static phase: judged at the lock span, and the gm's Gm*Rout at its low end

**Change.** The sampler bench held its three copies at Vc = 0 and
+-0.12 V, "the largest lock voltage when the band search takes the nearer
band". The logic does not end on the nearer band: the search ends on the
band that is fast at mid, and the move to the next slower band is made
only where that band is the nearer for certain, so a normal lock lies
between one band step below mid and mid (the model locks N = 14 at ss near
-0.12 V), and a start the move skips near -0.19 V at ss (review of the
corners' landing, RV-2). The bench now holds the copies at the ends of the
lock span, from its own tune at the corner:

- dV, the loop filter's trim point (hold = 1, vsel 01 less vsel 10,
  halved), measured as the model's fit measures lf_dv (the same function
  and deck);
- one band step below mid: on the bench's band (nearest 4 GHz at mid), the
  control at which the ring runs as fast as the next slower band does at
  mid, linear between two tune points of the band 30 mV apart that bracket
  it (the bench runs them beside the tune's -80, 0 and +80 mV);
- neg = -max(one band step, 2 dV), pos = +dV.

The bench prints band_step_mv, dv_mv, vc_neg_mv and vc_pos_mv, and fails
where the gm's control window does not hold both controls. The sampler
bench's cell list has no loop_filter, so the bench reads it from the
repository's leaf (it says so in its log); the cell list is not changed here.

| | tt | tt, wire x2 | ss |
|---|---|---|---|
| band, next slower band at mid (GHz) | 12, 3.8917 | 12, 3.8580 | 6, 3.8801 |
| band step (mV) | -112.92 | -105.77 | -164.53 |
| dV (mV) | 99.73 | 99.73 | 92.87 |
| neg, pos (mV) | -199.46, +99.73 | -199.46, +99.73 | -185.74, +92.87 |

(tt: `signoff sim signoff/romsa.toml sampler --corner tt --out
build/s/tt_before`, 2026-12-23 01:49 to 02:09 UTC, commit 021a276, the
whole reference period's mean; ss: `... --corner ss -j 1 --out
build/s/ss_after`, 02:01 to 02:11 UTC, commit 0cfa2e6, with the shortened
lock decks of five settling periods that were later withdrawn, the bench's
cost note.) 2 dV
is the larger at every corner run; at ss the band step comes within 21 mV
of it.

**Result before the gm's change.**

| | tt | tt, wire x2 | ss |
|---|---|---|---|
| spe_3sigma_ps (limit 5) | 2.972 | 3.094 | **5.416** |
| nominal spe mid / pos / neg (ps) | 0.494 / 0.756 / -0.052 | 0.530 / 0.798 / -0.014 | 0.148 / 0.985 / -1.854 |
| neg: seeds' mean, sigma (ps) | -0.272, 0.820 | -0.305, 0.870 | -2.221, 1.065 |

At C14's +-0.12 V ss gave 4.357 (neg mean -1.243 ps). ss misses at the
span's low end. (The ss column is of the shortened decks, which read
+0.13 ps high at ss with the new gm; with the whole period it would lie
near 5.29 ps, still a miss. No ss run of the old gm with the whole period
at the new controls was made.)

**Cause.** Gm*Rout falls with the control: a DC sweep of the gm at ss (the
bench's own gm deck, code 9, input at the ring's crossing level, the bias
of the nominal lock run) needs 3.63 mV of input for zero output current at
-0.12 V, 6.19 mV at -0.186 V and 6.76 mV at -0.2 V (Gm*Rout 33.1, 30.1 and
29.6); at +0.093 V 2.69 mV. 6.19 mV over the ring's 3.71 mV/ps at ss is
1.67 ps; the lock transient shows 2.0 ps between the neg and mid copies.
The offset part (3 sigma 3.2 ps, the gm's own 11.2 mV) is unchanged from
C14. The output resistance is set by the stage-2 PMOS pair at the high
output: sinks at l = 80 nm instead of 40 (and their replica) made it worse
(Gm*Rout 24.8 at -0.186 V: the sinks lose headroom); the pair at l = 160,
240 and 320 nm gave 39.5, 44.1 and 46.5, with Gm 3.5 to 5.4 % lower at ss
and 7 to 10 % lower at tt.

**Fix (analog/gm.sp).** The stage-2 pair at l = 240 nm, its degeneration
resistors 0.88 of before (a unit's 2.68 MOhm a side to 2.36), which brings
Gm back: DC decks as the bench's (probe runs in /tmp, 2026-12-23 02:05 to
02:13 UTC, same decks, inputs and bias as the bench's runs named above; the
old gm reproduced the bench's gm_rout and gm_law_err_pct to the last
digit):

| | tt old / new | ss old / new | ff old / new |
|---|---|---|---|
| Gm at code 9 (uS) | 2.0823 / 2.0412 (-2.0 %) | 1.6690 / 1.7008 (+1.9 %) | 2.8287 / 2.8505 (+0.8 %) |
| gm_law_err_pct (limit 3) | 0.047 / 0.065 | 0.630 / 0.634 | 0.009 / 0.014 |
| gm_rout at +-0.12 V (limit 30) | 85.00 / 88.97 | 33.42 / 47.91 | 104.78 / 108.68 |
| input for zero current at neg (mV) | -2.391 / -2.308 | -6.176 / -4.228 (-0.19 V) | -2.000 / -1.935 (-0.21 V) |
| at pos (mV) | +1.163 / +1.111 | +2.689 / +1.904 | +0.993 / +0.956 |

(ff: the header and the bias current of C14's ff run, read only, at
-0.21 / +0.105 V, a guess of its span.)

The gm's change moves the whole loop: Gm by -2.0 / +1.9 / +0.8 % at
tt / ss / ff (the trim takes it up, trim_margin 7 / 11 / 4 codes in C14), and
the pair's gate capacitance grows about three times (its pole at the stage-1
outputs comes later). The tail, the pump's replica and the sinks are
unchanged, so I_cp / I_sat is unchanged by construction. The ring, pfd_cp,
hold, loop and model benches were not run on the new gm here.

**Result after the gm's change** (commit f1599d7, the lock decks' whole
reference period, the seeds' gm from the nominal's operating point:
`signoff sim signoff/romsa.toml sampler --corner ff -j 2 --out
build/s/ff_final`, 2026-12-23 03:01 to 03:19 UTC; `--corner tt -j 1 --out
build/s/tt_final`, 03:01 to 03:28; `--corner ss -j 2 --out
build/s/ss_final`, 03:20 to 03:34):

| | tt | tt, x2 | ss | ss, x2 | ff | ff, x2 |
|---|---|---|---|---|---|---|
| band; band step (mV) | 12; -110.33 | 12; -103.52 | 6; -162.33 | 6; -150.20 | 23; -77.35 | 23; -83.50 |
| dV (mV); neg, pos (mV) | 99.73; -199.46, +99.73 | same | 92.87; -185.74, +92.87 | same | 105.52; -211.05, +105.52 | same |
| spe_3sigma_ps (limit 5) | 2.964 | 3.090 | **4.450** | **4.756** | 2.857 | 2.907 |
| mid / pos / neg, \|mean\| + 3 sigma (ps) | 2.725 / 2.964 / 2.689 | 2.845 / 3.090 / 2.848 | 3.118 / 3.584 / 4.450 | 3.401 / 3.567 / 4.756 | 2.674 / 2.857 / 2.290 | 2.723 / 2.907 / 2.336 |
| neg: seeds' mean, sigma (ps) | -0.237, 0.817 | -0.258, 0.863 | -1.329, 1.040 | -1.497, 1.087 | +0.037, 0.751 | +0.027, 0.770 |
| gm_rout (limit 30) | 88.98 | | 47.87 | | 108.69 | |
| gm_law_err_pct (limit 3) | 0.066 | | 0.632 | | 0.013 | |
| gm_us_code9 | 2.0423 | | 1.7005 | | 2.8511 | |
| gm_window_low_mv | -371.8 | | -305.5 | | -463.2 | |
| gm_cm_mv mid / pos / neg | 343.98 / 335.87 / 301.15 | | 324.48 / 320.03 / 300.90 | | 366.08 / 357.47 / 315.70 | |
| CPU, `# cpu` line (s) | 756.8 | 834.8 | 830.8 | 834.1 | 1020.0 | 1011.1 |

C14 at +-0.12 V with the old gm: 3.024 / 3.148 / 4.357 / 4.687 / 2.876 /
2.912. The same runs with the shortened lock decks (withdrawn, the bench's
cost note) gave 3.007 / 3.093 / 4.579 / 4.694 / 2.915 / 2.948
(build/s/tt_gm, ss_gm, ff_gm, ff_w2_fix, 02:14 to 02:53 UTC).

ss meets 5 ps at the span with 0.55 ps in hand (0.24 at wire loads x2).

**What else the gm's change moved** (the sampler bench's own figures, old
gm at C14 / new): the gm's window shrank at tt (+-412.7 to +-371.8 mV) and
ff (+-492.3 to +-463.2) and grew at ss (+-271.9 to +-305.5); its output
common mode at mid fell 6.3 / 4.7 / 3.0 mV at tt / ss / ff (349.68 to
343.36, 328.85 to 324.16, 368.59 to 365.59), and at the span's low end it
now lies 43 / 24 / 50 mV below mid's at tt / ss / ff, where the old gm's lay
25 / 19 mV below at tt / ss (build/s/tt_before, build/s/ss_after); the ring's control for 4 GHz moved
-43.26 to -41.46 mV at tt (the ring follows the common mode). The hold
bench's fit of the common-mode path, the model's gm table, the loop's
settling and the pump's ratio were not run on it here.

**ff at wire loads x2.** A run with the shortened lock decks
(build/s/ff_gm, 02:33 UTC) stopped: the nominal lock run c's first
transient solution went to nan (its runs a and b had needed gmin
stepping). The bench now runs such a nominal run once more from run a's
operating point, every node held while it is solved, as its seeds start
from run c's, and says so in its log (commit a67dfc6; `signoff sim
signoff/romsa.toml sampler --corner ff --at wire_scale=2 -j 1 --out
build/s/ff_w2_fix`, 02:42 to 02:53 UTC, reran run c so). The whole-period
decks of build/s/ff_final found every operating point without it.

**Since.** The stage-2 pair at 240 nm cost model_agreement at tt (23.83 %
against 20); the landed pair is 160 nm, its degeneration 0.93 of 80 nm's,
with static_phase 2.964 / 4.656 / 2.851 ps and static_phase_wire2 3.087 /
4.977 / 2.894 ps at tt / ss / ff in run C15 (doc/notes/gm-stage2-length.md).

**gm_rout at the span (review of the change).** The row gm_rout asks that
the gm hold the control at its largest lock voltage with little input
error, but the bench still read Rout between +-0.12 V, the old controls,
after its copies had moved to the span: 88.33 / 42.96 / 108.3 in runs C15
and C16, where the gm.sp comment called the ss figure the span's. The
bench now reads it where its copies are held: the chord from Vc = 0 to
each end of the span, the lower (benches/sampler.py span_rout). On C16's
own gm decks at each corner (its `gm_dc.sp` with the two Vc points moved to
the run's printed vc_neg_mv and vc_pos_mv, ngspice by hand in /tmp,
2026-12-23 07:25 UTC; and gm_measure itself on the ss deck, the seeds'
deck stubbed, 07:35 UTC):

| | tt | ss | ff |
|---|---|---|---|
| Gm*Rout, chord to +dV | 88.62 | 44.01 | 108.35 |
| Gm*Rout, chord to the low end | 85.91 | 40.36 | 107.26 |
| gm_rout now (the lower; limit 30) | 85.91 | 40.36 | 107.26 |
| gm_rout before (+-0.12 V) | 88.33 | 42.96 | 108.3 |

The limit holds with 10 in hand at ss; no other figure reads this deck's
Rout. Run C17 (the whole CI on a clean clone of 919770d, 2026-12-23 07:06
to 07:53 UTC) printed gm_rout 85.90 / 40.36 / 107.26 and rout_mohm 41.561 /
23.858 / 37.672 (tt's 85.90 against the hand run's 85.91: the hand run took
the controls as printed, to 0.01 mV); every other figure equal to C16's.
