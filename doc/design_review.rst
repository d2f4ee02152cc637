=====================
romsa design review
=====================

The plan was reviewed six times by reviewers who had no part in it: once
before any circuit existed (DR-1 to DR-8), once on the first transistor
loop (LR-1 to LR-7), once on the two-run lock plan (TR-1 to TR-5), once
at the corners after the logic and model landed (CR-1 to CR-13), once on
the plan as changed for those (PR-1 to PR-5), and once on the corners'
landing (RV-1 to RV-5).  A second reading of the first plan added one
case of its own.  Each finding is entered here with its failing case,
its severity, the fix, the test or run that covers it, and where it
stands.  "Built" means the test runs in
``signoff run signoff/romsa.toml``; "pending" means its row or key stands
in ``signoff/pending`` with its reason.  Runs are named as in the README.

Severity: *high* blocks a binding row, *medium* can move a binding row
past its limit at some corner, *low* costs margin or a figure's honesty.

First review of the plan
========================

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-1
     - Loop shape: f_c 8 MHz, zero 2 MHz, pole 32 MHz with the hold's
       2 ns delay give -3 dB at 13.8 MHz at tt and 2.24 dB peaking at ff.
     - high
     - Gm*R 0.020; R 10 kOhm, C1 16 pF, C2 0.6 pF (built in
       ``loop_filter``).
     - Model rows ``bandwidth`` and ``peaking`` at every corner and N with
       the hold delay, trim codes +-2 off; a known-answer test of the magnitude
       of the closed-loop response.
     - Built: bench ``model`` (the fit at the corner, the model's lock at
       N = 14, 16, 18, and the magnitude of H with the hold delay at the trim code the
       logic chose; rows ``bandwidth``, ``peaking``); known answers in
       ``tests/test_model_loop.py`` (a factor of 2 in the loop gain, the
       hold delay left out).  Figures in the README.  The bench also
       prints the bandwidth with the trim code two below and two above the
       one the logic chose (``bw_trim_m2_mhz``, ``bw_trim_p2_mhz``;
       doc/trim.md): 7.31 to 11.70 MHz on the C6 fits.
   * - DR-2
     - The FLL's dead zone (+-155 to +-185 ps) is wider than the SSPD's
       basin; the loop parks at its edge with the pump firing every cycle.
     - high
     - Dead zone by qualifying pulses, D about T_vco/4; lock offset by the
       divider's tap; I_cp/I_sat 80 to 110 (LR-2).
     - ``pfd_cp`` bench (charge against skew on a 2 ps grid around +-D,
       fll_active onset, coincident pulses; rows ``dz_margin``,
       ``dz_upper_margin``, ``pfd_coincident``, ``pfd_whole_pulse``); the
       settling run (``loop``) logs fll_active a cycle.
     - Built (see LR-2).  The model's sweep (``make model-sweep``,
       ``model/sweep.py``, outside CI): 1296 cold starts over the ring's
       start phase, lock offset 0 and +-10 ps, both signs of frequency
       error, N = 14, 16, 18, at the three fits: none parked or late, the
       slowest 2.814 us; manual bands whose lock control lies past the trim
       points are refused with band_fail (doc/notes/model-dr2-slow-band.md).
       The transistor far-side settle at ss, N = 18 is pending (key
       ``model_sweep``).
   * - DR-3
     - Band plan narrower than the corner spread: range_low fails at ff,
       range_high at ss.
     - high
     - Bands span 2.2 to 7 GHz at tt; the divider divides up to each
       corner's fastest band.
     - ``ring`` bench rows ``range_low``, ``range_high``,
       ``band_overlap`` (and wire x2), over the window the gm holds
       (LR-4); ``divider`` bench at the ring's fastest band measured in
       the same run (rows ``div_count``, ``div_count_fast``).
     - Built.
   * - DR-4
     - Ring tails from the constant-gm bias move the swing -15 % to +30 %,
       which a frequency-count trim cannot see.
     - medium
     - ``swing_bias``: I = k*VDD/R for the ring tails.
     - ``ring`` bench prints the swing against control per corner;
       ``bias`` bench row ``swing_ir``.
     - Built; the static I*R holds, the oscillation swing does not (LR-5).
   * - DR-5
     - The trim measures Kvco, not the loop gain; N = 14 and 18 get one
       code.
     - high
     - Loop gain proportional to N*dC; code from the ratio; trim_fail on
       clamping.
     - Logic bench known answers; model bandwidth at N = 14, 16, 18.
     - Built: rho = N*dC counted in half counts, code by a 4-step
       search, trim_fail on clamping (``rtl/trim_cal.sv``); the logic
       bench's DR-5 case (equal count differences at N = 14 and 18 give
       Gm in the ratio of N) and the model bench's bandwidth at every N.
       The band whose lock control is nearest mid is taken
       (doc/notes/logic-band-nearest.md), so the trim's chord holds the
       local gain within 12 %.  The trim is now five bits on the
       transconductor's stage-2 tail (CR-4), with the chosen code at least
       4 codes from either end at every corner and N (row
       ``trim_margin``); the swing it cannot see is still not held (CR-2).
   * - DR-6
     - A change of N or a loss of lock has no way back.
     - high
     - NDIV double-buffered; PSLVERR while busy; auto-relock.
     - Logic bench, model and bring-up cases.
     - Built in the logic and its bench around the model (lock at 14,
       NDIV 18, relock in a new band; writes while busy; auto-relock after
       a loss; a manual band out of reach refused with band_fail).  The
       bring-up case is pending (key ``bringup``).
   * - DR-7
     - A 3 mV gm offset needs 800 fins a side and a 65-90 fF hold node;
       the spur fails.
     - medium
     - gm 12 mV, sampler 6 mV, systematic 10 mV at 3 sigma; C_s plus gm
       input <= 15 fF.
     - ``sampler`` bench (``static_phase``, ``c_hold_ff``); ``hold`` bench
       spur at every corner (``ref_spur``).
     - Built.  The sampler bench, driven by the ring, prints C_hold and
       the per-sample kick on the ring (``kick_ps``, from the ring's
       crossings around a sample: 0.80 / 1.17 / 0.52 ps at tt / ss / ff,
       single runs of 2026-12-21); the hold bench's calibration measures
       it in the whole deck (1.19 / 1.11 / 0.86 ps).  The gm's offset at
       ss is 13.9 mV against its 12 mV budget (LR-3).
   * - DR-8
     - The benches do not fit 1 ps steps and CI's time.
     - high
     - Measure steps a second first; lock by two runs (LR-1).
     - The deck's speed (note loop-deck-speed); each bench prints its
       budget; CI timed (README).
     - Built (see LR-1 and the README's times).

Second reading of the plan
==========================

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - At lock the control can sit half a band step from mid (0.12 V at
       ss), so the gm drives its own output resistance with a steady
       input error; with the outputs held at +-0.12 V the lock point moved
       +1.65 / -2.95 ps at ss and Gm*Rout was 17.5 (run S2).
     - medium
     - gm with more stage-1 gain and a CMFB replica; rvt sampler switches;
       the loop takes the nearer band.
     - ``sampler`` bench holds the gm outputs at 0 and +-0.12 V; own row
       ``gm_rout`` (Gm*Rout >= 20).
     - Built; since RV-2 the bench holds them at the lock span's ends, and
       gm_rout's gate is 30 (CR-3).

Review of the first transistor loop
===================================

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - LR-1
     - The whole deck runs at 33 to 40 steps a second, so 389 ns take
       about 3 hours a corner; CI stopped the loop bench at 60 minutes and
       lock_tt could never be met there.
     - high
     - The specification's two runs: the settling run with the ring and
       divider behavioural and fitted at the corner (bench ``loop``), and
       ten transistor cycles started in lock (bench ``hold``).  The whole
       deck's settle is ``make loop-whole``.
     - Rows ``lock_tt``, ``lock`` (settling run); ``hold_tt``, ``hold``,
       ``ref_spur``, ``power`` (ten cycles).
     - Built and met in C3, C4 and C5: the settling run settled at every corner
       (crossing in 9 / 7 / 12 cycles at tt / ss / ff); the ten transistor
       cycles held at every corner (+10.5 to +1.9, +11.2 to -1.3, +10.3 to
       +1.9 ps), 3.07 mW at tt, spur -46.0 dBc at worst (README).  The
       whole deck's settle (``make loop-whole``) is recorded in the README
       once it has run (key ``loop_whole``).
   * - LR-2
     - Outside +-D the pump gives 12.5 nA a ps of skew while the
       saturated sampling loop gives 0.2 to 0.4 uA, so the FLL's null sits
       at the dead zone's edge and the edge crawls for hundreds of ns.
     - high
     - Pump biased from the gm's bias line, I_cp/I_sat 80 to 110 at every
       trim code; dead zone timed from the ring's band; a qualifier that
       latches, so the pump sees a whole pulse or none.
     - ``pfd_cp`` rows ``icp_isat_min``, ``icp_isat_max``,
       ``pfd_whole_pulse``; the settling run from outside the dead zone at
       every corner.
     - Built and met in C1: I_cp/I_sat 82 to 107, shortest qualified pulse
       42 to 67 ps; the settling run crosses the dead zone's edge in 8 to
       14 cycles at every corner (it took 35 with the first, weaker gm).
   * - LR-3
     - The sampler bench drives an ideal 0.25 V sine; the ring gives 4.7
       mV/ps at tt and 3.8 at ss through about 300 ohm, so the static
       phase error is near its limit at ss.
     - medium
     - Drive the sampler and the divider's buffer from the transistor ring.
     - ``static_phase`` on that bench.
     - Built: the sampler bench runs the transistor ring at the band
       nearest 4 GHz, measures its waveform and output impedance in the
       same run and drives the 50 seeds' copies through them, with a check
       of slew and sampled value against the ring itself
       (doc/notes/ssp-ring-drive.md).  static_phase 4.21 / 6.21 / 3.63 ps
       at tt / ss / ff: missed at ss (row ``static_phase`` pending), as
       the finding predicted.
   * - LR-4
     - The ring bench credits +-0.3 V of control at a common mode pinned at
       vdd/2, with one buffer on ph0; the loop at ss needed 150 mV where
       the tune said 81 mV.
     - high
     - Range and overlap over the window the gm holds (input error within
       10 mV), at the CMFB's common mode, ph0 loaded by the sampler and
       pulser; the loop and hold benches search their band on the same
       loading.
     - ``ring`` rows (their wording in the limits says so).
     - Built and met in C1: window +-0.274 / +-0.215 / +-0.289 V at tt / ss
       / ff, overlap 121 / 58 / 188 %.
   * - LR-5
     - The oscillation swing is 188 / 152 / 208 mV at tt / ss / ff, so the
       loop gain is 0.82 / 0.52 / 1.07 of the plan's, past what the trim
       can correct at ss.
     - high
     - Hold the oscillation swing, or a trim that measures the loop gain.
     - Ring bench prints the swing against control; the model's bandwidth
       rows after trim.
     - Pending (keys ``ring_swing``, ``trim_bandwidth``): neither fix is
       built; the choice and its reasons are in doc/trim.md.  The model
       bench shows the spread it leaves (README: untrimmed 6.8 MHz at ss,
       the trim clamped at ss, N = 14) and the bandwidth two codes off.
   * - LR-6
     - Benches that pass what they should not: spur and power of unlocked
       runs, a fallback to an ideal bias, no rows for pfd_cp, divider and
       bias, a typed-in top band.
     - medium
     - No figure from a failed or unlocked run; the fallback is an error;
       own rows; the divider's top band from the ring in the same run;
       buffered reference edges; known-answer tests.
     - Rows of ``pfd_cp``, ``divider`` and ``bias``; the unit tests.
     - Built.
   * - LR-7
     - ss at -40 C and 0.665 V, and ff at 125 C, are never simulated.
     - medium
     - Each block's shortest bench once at the specification's crossings.
     - ``make crossings`` (``tools/crossings.py``, doc/crossings.md),
       outside CI.
     - Run once (four crossings at 0.665 V, five block benches): the ring
       meets every row; the bias, sampler, pfd_cp and divider benches miss
       rows or stop at some crossing (``doc/notes/crossing-*.md``); not mended, listed
       (key ``crossings``).

Review of the two-run plan
==========================

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - TR-1
     - A +10 ps start tests only a sign, and the settling run uses the
       fitted ring, so a whole-deck swing 20 % low passes both runs.
     - high
     - model_agreement on the hold bench: the model from the same state
       over the same ten cycles against the transistors.
     - Row ``model_agreement`` (``hold.step_error_pct``: the hold bench fits
       the model from its own runs, starts it from the transistor run's
       state and compares the ten cycles); ``tests/test_model_agreement.py``
       (the recorded tt case reproduces its figure, a gm doubled in a copy
       of its parameters moves it to 43 %).
     - Built.  With the plate keepers (CR-1) and the hold's settled
       start (CR-11): 11.03 / 17.52 / 6.80 % at tt / ss / ff (single runs
       of 2026-12-21; 48.27 % at ss before, the ring creeping from its
       floating plates).
   * - TR-2
     - A fixed pump cannot hold I_cp/I_sat in 80 to 110 across trim and N.
     - high
     - The gm's stage 2 saturates on one tail that copies the gm's bias
       line, which the pump copies too, so the ratio is set by fins.
     - ``pfd_cp`` rows ``icp_isat_min``, ``icp_isat_max`` at codes 0, 8,
       15 and every corner.
     - Built and met in C1: 83.7-88.6 / 82.1-106.9 / 88.8-91.0 at tt / ss /
       ff (ss has 3 % of margin at code 15).
   * - TR-3
     - A gate-delay dead zone spreads 2.2:1 and cannot fit its window (ff
       had 14 ps of margin, ss 95 ps of reach).
     - high
     - D from an RC whose capacitor follows the ring's band code, the
       reset path kept out of it: D about T_vco/4.
     - ``pfd_cp`` rows ``dz_margin``, ``dz_upper_margin`` at the bands of
       N = 14, 16, 18.
     - Built and met in C1: D - \|o\| >= 54 / 37 / 41 ps, upper margin 30 / 7.7
       / 23 ps at tt / ss / ff.
   * - TR-4
     - The benches overrun the time budget (410 to 530 core-minutes
       against 360).
     - high
     - Settling run within 20 minutes a corner; each bench prints its
       budget; the ring bench reads only the window's ends.
     - CI's wall time and each bench's (README).
     - Built: in C6 every bench kept within 25 minutes a corner (at most
       14.8) and the settling run within 20 (11.9 to 13.6); the whole run
       took 32.3 minutes (limit 45), over the 30 aimed at (key
       ``bench_time``).
   * - TR-5
     - The settled criterion passes a loop 12 ps off the SSPD's null with
       its integrator held.
     - high
     - Also ph0's crossing within 5 ps of the sampling instant over the
       last 8 cycles; the control preset 2 to 5 MHz off; tau = R*C1 at the
       corner.
     - The settling run's judgement and its known-answer tests
       (``tests/test_loop_measures.py``).
     - Built.

Review of the corners
=====================

Figures are of run C11, the whole sign-off on a clean clone (README; run C12 on e3361f8 gave every figure the same), after the logic and ladder of the next issue; where they moved from run C10 (the ff bandwidth, 10.40 to 10.91 MHz, the logic's 6-unit band move; model_agreement by under 0.1 %), the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - CR-1
     - Off band plates float, so the ring creeps about 1.8 MHz over ten
       cycles at ss (model_agreement 48.27 %).
     - high
     - A 200 kOhm keeper from every ring plate to vdd (160 kOhm at ff) and
       from pfd_dz's plates to vss; the benches' plate presets go.
     - Own row ``ring_band_drift`` (ring bench: frequency 16 ns after a
       band change against 200 ns after); row ``model_agreement``.
     - Built: drift 0.0004 / 0.0008 / 0.0002 % at tt / ss / ff (limit
       0.1 %); model_agreement 11.05 / 17.56 / 6.73 %, met at every
       corner.
   * - CR-2
     - The oscillation swing is 189 / 157 / 208 mV a side against a replica
       I*R of 252 / 239 / 265 mV; the crossing slew at ss is 3.70 mV/ps.
     - high
     - A swing_bias target with a PTAT term (three attempts), set once and
       never moved; no amplitude loop.
     - Figure ``ring.swing_err_pct`` (the swing at the band nearest 4 GHz
       and its neighbours over -dV..+dV against 0.205 V).
     - Pending (key ``ring_swing``): the three attempts met +-5 % at every
       corner, but that ring moved the model's bandwidth and lock time past
       their limits at ss, so it is left out; the landed ring gives -11.09
       / -27.07 / +2.57 % (doc/notes/ring-swing-hold.md).
   * - CR-3
     - Gm*Rout 22.8 at ss and 18.8 at ff hot; offset 13.9 mV at 3 sigma.
     - high
     - Stage-2 pair at l = 80 nm in identical degenerated slices, stage 1
       with a fixed 85 kOhm leg, the CMFB on current-source tails.
     - Own row ``gm_rout`` at 30 (was 20); row ``static_phase``.
     - Built: Gm*Rout 85.0 / 33.4 / 104.8, static_phase 3.02 / 4.36 / 2.81
       ps, gm offset 11.0 / 11.2 / 10.9 mV at
       3 sigma (doc/notes/gm-stage2-trim.md).
   * - CR-4
     - The 4-bit trim clamps at code 15 at ss, N = 14 and 15 (trim_fail in
       normal operation).
     - high
     - trim[4:0]: Gm = Gm0 (13 + code) / 22 by switching stage-2 slices;
       the pump copies the trimmed tail (ibcp); the logic's code from the
       new law.
     - Own rows ``trim_margin`` (model bench, least distance of the chosen
       code from either end over N = 14..18 and the ring table x0.94, 1,
       1.06) and ``gm_trim_law`` (sampler bench, law error <= 3 %); pfd_cp
       rows at codes 0, 16, 31.
     - Built: trim_margin 7 / 11 / 4 codes, no trim_fail; law error 0.05 /
       0.63 / 0.01 %; I_cp/I_sat 83 to 105 .
   * - CR-5
     - Every N was judged at N = 14, 16 and 18 only; N = 17 at tt gave 7.41
       MHz.
     - medium
     - The model bench runs N = 14..18.
     - Rows ``bandwidth``, ``peaking``, ``lock_time``.
     - Built: 8.03 / 8.56 / 10.91 MHz, farthest from 10 MHz over N = 14..18
       (run C11; 10.40 at ff in C10, before the move's 6-unit excess).
   * - CR-6
     - Lock time has 0.2 us in hand; 9 of 59 starts exceed 3 us at the ss-
       cold crossing's bias.
     - medium
     - 16-cycle search windows (32 for bit 0); the loop closed from the
       step of the vsel[2:0] ladder nearest the predicted lock control
       (+dV/4 after a band move); the band above an odd band probed on 32
       cycles, since bit 0 then never tried it; the move on an excess over
       6 units (doc/notes/logic-limits.md).
     - Own row ``lock_time_target`` (2.5 us, model bench, N = 14..18);
       ``make model-sweep``; the model on a fit at the ss-cold crossing
       with slow passives.
     - Built: lock_time 2.426 / 2.246 / 2.418 us and own row
       ``lock_time_target`` met in run C11; at the ss-cold crossing with
       slow passives N = 17 fires the PFD once after the flag (OR-8).
   * - CR-7
     - A stopped reference leaves ``locked`` high.
     - high
     - A watchdog on the ring / 16 (since RV-1 the macro's ring_div16,
       which only en holds; before it a divider in the logic)
       counts reference edges in 3-bit Gray code; 8 quiet cycles clear
       locked, the quiet count and the sequence at once and set the sticky
       ``ref_lost``; with auto-relock the sequence reruns when the
       reference returns (rtl/ref_watchdog.sv).
     - Logic bench cases: reference stopped in lock, restarted with
       auto-relock, stopped with div_rst high, 1 % slow and fast.
     - Built: locked and busy fall 42.4 to 43.2 ns after the last edge;
       relock 2.280 us after it returns; no trip at +-1 % (logic bench,
       2026-12-22 03:52 UTC; the logic bench met in run C11).
   * - CR-8
     - No way out of a wrong band in the automatic path: no ACQUIRE time-
       out, the reach check only with BAND manual.
     - high
     - ACQUIRE time-out of 702 cycles (twice the sweep's slowest
       acquisition, 351) with the sticky ``acquire_fail`` and no retry;
       the reach check in the automatic path past +dV; CTRL's manual bits
       taken at a start; busy high in the cycle a start is taken.
     - Logic bench cases (a loop that never locks, then a new start; a
       CTRL write while busy); ``make model-sweep``.
     - Built, but the automatic path refuses past +dV only: past -dV it
       would refuse 8 of 30 normal tt and ss starts, since at ss the band
       step is about 2 dV (key ``reach_auto``).
   * - CR-9
     - The sampler's 50 seed decks bias the gm by ideal sources; the ring-
       drive check runs on the mid copy only.
     - medium
     - Each copy biased by its own cgm_bias, mismatched with its seed; the
       drive check on every copy.
     - Row ``static_phase``.
     - Built: the worst copy within 0.9 % of slew, 0.55 ps of sample and
       0.21 ps of static phase (doc/notes/gm-stage2-trim.md).
   * - CR-10
     - The pfd_cp bench takes its bands by corner name (dz_margin 23.29 ps
       with ss's bands at a crossing).
     - medium
     - The bench tunes the transistor ring for N x 250 MHz at the corner
       and reads the swing there.
     - pfd_cp rows.
     - Built: bands from the bench's own tune; every pfd_cp row met at tt,
       ss and ff .
   * - CR-11
     - The hold run's first cycle is not in lock; the model is handed that
       cycle's kick (kick0).
     - medium
     - The hold starts from the calibration's state after its second cycle;
       kick0 is dropped from the model.  Four settle cycles come first, and
       the kick comes from a fit of ph0's crossings, because the control's
       common mode settles from its preset over the first cycles
       (doc/notes/hold-cm-settle.md).
     - Row ``model_agreement``; ``tests/test_hold_measures.py``
       (free_and_kick known answers).
     - Built: 11.05 / 17.56 / 6.73 % (run C11).
   * - CR-12
     - ``make`` on a fresh clone stops at the lock plot: nothing installs
       matplotlib.
     - low
     - ``make`` and ``make plots`` install numpy and matplotlib by pip
       where missing (target ``pydeps``).
     - A first run on a clean clone with an empty HOME.
     - Built: ``make`` on a clean clone of 24e7763, empty HOME, 10.3
       minutes, locked = 1, the plot drawn (2026-12-22 04:06 to 04:16 UTC;
       doc/notes/ci-cost.md).
   * - CR-13
     - CI repeats work: the ring's tune in several benches, the Verilated
       model built seven times.
     - low
     - ``make model-build`` builds the Verilated model and the logic
       bench once, before the sign-off; the benches refuse a missing or
       stale build.  At doubled wire loads the ring and the sampler make
       only what the stretch rows read; ring tunes at the corner's step
       with their plates guessed.  Batching the sampler's seeds was
       measured and saves nothing (two seeds in one deck 36.4 s against
       14.7 + 15.0 s).
     - CI's time (doc/notes/ci-cost.md).
     - Built in part: run C11 took 39.9 minutes of sign-off and 278.7 CPU
       minutes, run C12 41.7 and 287.6, over the 200 allowed (key
       ``bench_time``).

Review of the changed plan
==========================


.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - PR-1
     - A one-fin PMOS keeper loads the ring (band 6's swing 157 to 125 mV
       at ss).
     - high
     - A 200 kOhm resistor (>= 160 kOhm at ff) holds each plate, and the
       logic's 16 ns settle is long enough for it.
     - Own row ``ring_band_drift``.
     - Built (see CR-1).
   * - PR-2
     - The ring tail is a frequency control 7 times stronger than Vc; a
       continuous amplitude loop would corrupt the search and the trim.
     - high
     - No amplitude loop; a static target (see CR-2).
     - Figure ``ring.swing_err_pct``.
     - Pending with CR-2 (key ``ring_swing``).
   * - PR-3
     - A 1 us ACQUIRE time-out would cut the measured pull-in.
     - medium
     - A time-out of twice the sweep's slowest acquisition (702 cycles),
       no retry; the vsel[2:0] ladder in loop_filter: mid, +-dV, -3dV/4,
       +-dV/4, +-dV/2 (three bits cannot hold nine levels; +3dV/4, which
       only a manual band could ask for, is left out).
     - Logic bench; model bench; own rows ``hold_settle`` (every step)
       and ``ladder_ratio`` (bias bench).
     - Built: hold_settle 37.48 / 57.36 / 22.78 ns, ladder_ratio within
       0.001 % (run C11); the time-out fires in the logic bench.
   * - PR-4
     - Sixteen-cycle search windows switch off the band move.
     - medium
     - 16 cycles for bits 4..1, 32 for bit 0; where the search ends on an
       odd band, bit 0 never tried the band above, so the trim probes it
       on 32 cycles.
     - Model bench bandwidth at ff, N = 16 and 18.
     - Built: the move still fires at ff, N = 16 (band 22 to 23); at N =
       18 the search ends on band 19 as before (hand runs of the model,
       2026-12-22 03:14 to 03:25 UTC).
   * - PR-5
     - At 1.9 Gm0 one half count is +-13 % of loop gain; stage-1
       degeneration cannot reach 2 Gm0; the pump ratio reaches 125 at ss.
     - high
     - Stage-2 slice trim that the pump copies (CR-4); the trim's windows
       doubled to 192 cycles under 10 half counts.
     - Logic bench known answers (7.5 half counts doubled); pfd_cp rows at
       codes 0, 16, 31.
     - Built; the doubled windows cost 1.70 us, so a start that doubles
       misses lock_time; none doubled on the committed fits (key
       ``trim_double``).

Review of the corners' landing
==============================

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - RV-1
     - The watchdog's ring-side divider runs at 12.5 GHz in standard
       cells (69 to 90 ps clock-to-Q in the slow library), and the macro
       has no ring-clock pin.
     - high
     - A leaf ring_div16 in the macro, its output a pin; the watchdog on
       that pin.
     - Own row ``div16_count_fast`` (the divider bench counts ring_div16
       behind a cml2cmos at its fastest point, band 0 at the control's
       high end, every corner); the logic bench's stopped-reference case;
       a unit test that nothing but the output buffer is on clk_out.
     - Built (analog/ring_div16.sp, 50 FinFETs, on the ph1 dummy tap,
       doc/notes/watchdog-ring-div16.md): div16_errors_fast 0 at tt / ss /
       ff (8.717 / 6.438 / 12.419 GHz; run C15 and single divider runs,
       2026-12-23 01:54 to 02:03 UTC); the stopped reference clears locked
       within 45.5 ns (logic bench on C15's typical fit, 05:29 UTC).
   * - RV-2
     - static_phase is judged with the gm held at 0 and +-0.12 V, short
       of where the loop locks at ss (about -0.19 V after a skipped move).
     - medium
     - The sampler bench's negative copy one band step (or 2 dV) below
       mid, the positive one at +dV.
     - Row ``static_phase`` (and ``static_phase_wire2``) at the new
       controls at every corner; the model bench prints each N's lowest
       and highest control after the loop closes and fails where the
       settled one lies outside the span from its own fit; make
       model-sweep the same over its starts (known-answer tests in
       tests/test_sampler_measures.py and tests/test_model_span.py).
     - Built: controls -199.5 / +99.7, -185.7 / +92.9, -211.1 / +105.5 mV
       at tt / ss / ff (2 dV the larger everywhere); at 80 nm the gm's
       stage-2 pair left Gm*Rout 30 at -0.19 V and ss missed (5.42 ps);
       the pair at 160 nm (doc/notes/gm-stage2-length.md; 240 nm cost
       model_agreement at tt, 23.83 %) gives static_phase 2.964 / 4.656 /
       2.851 ps, wire x2 3.087 / 4.977 / 2.894 (run C15, the same in C17);
       gm_rout read at the span's worse end 85.90 / 40.36 / 107.26 (run
       C17; 88.33 / 42.96 / 108.3 between +-0.12 V in C15); settled lock controls -60.7 to +20.9, -121.7 to
       -80.1, -32.8 to +19.1 mV, inside the spans; make model-sweep on
       C15's fits: none off its span.
   * - RV-3
     - The model's R, C1 and C2 were typed constants: nothing on vcp/vcn
       and no slip in loop_filter.sp moved a model row.
     - high
     - An AC run of the filter loaded as in loop_core (hold low, the gm
       and the idle pump on vcp/vcn), R, C1, C2 and a parallel conductance
       fitted to Zd from 10 kHz to 1 GHz; the fit fails past 2 % residual
       or R Gp past 1 % (doc/notes/model-filter-ac-fit.md).
     - Known-answer tests (tests/test_lf_fit.py); the model and hold
       benches' fits; a copy with C1 = 8 pF at tt.
     - Built: the copy's bandwidth predicted 8.613 MHz, measured 8.613,
       and its peaking (2.344 dB) misses the peaking row, so a C1 slip is
       caught.
   * - RV-4
     - CI's CPU leaves no room: 287.6 CPU minutes in run C12 against 200.
     - high
     - Cuts that change how a figure is computed, not which.
     - CPU minutes of the whole CI on a clean clone, per bench (each
       bench's ``# cpu:`` line); each cut by its bench's figures before and
       after at one corner, within a stated tolerance
       (doc/notes/ci-cost.md and the notes it names).
     - Pending after a third round of cuts (key ``bench_time``): run C15
       took 266.8 CPU minutes (C14 330.2) and 44.0 minutes, its sign-off
       37.9 (45 met, 30 missed); C17 292.7 and 47.3, its sign-off 41.1,
       on a slower boot; left is the work the rows read (the
       sampler's seed transients, the hold's two ten-cycle runs, the
       loop's settling run). Budgets for the noise budget, flow and faults
       are written in doc/notes/ci-cost.md.
   * - RV-5
     - The hold bench judged a +10 ps start only; a -10 ps start gave
       30.04 % at tt. The common part (up to -1.87 ps) is the control's
       common mode, which rises with the held sample's square (the gm's
       CMFB does not hold it) and which the ring follows at 0.2 to 0.4
       GHz/V; at ss the start moved the control 2.6 mV from the
       calibration's. Past +-20 ps the sampler keeps 84 to 89 % of a step
       in one pulse, for either sign, and its capture has an even part.
     - high
     - The bench runs both signs from one calibrated state and judges the
       worse; the calibration starts at the settle's lock control; the
       model carries the common-mode path (ring_cm_gain, gm_cm_k, cm_tau,
       measured by the hold bench) and the sampler's acquisition
       (samp_acq_up, samp_acq_dn, samp_acq_even, measured by the model and
       hold benches). No circuit mend was landed: a stiffer CMFB halves the
       rise at best and moves the common mode 30 to 70 mV; 16 fF hold
       capacitors and a doubled pulseb driver were screened and left
       (doc/notes/hold-both-signs.md,
       doc/notes/ssp-acquisition-large-step.md).
     - Row ``model_agreement`` (the worse sign); ``make hold-pm20``.
     - Built: model_agreement 12.95 / 14.00 / 18.25 % (the worse sign at
       tt / ss / ff, run C14; the minus run 12.95 / 4.84 / 13.01). At
       +-20 ps the reversing part is 33.46 / 10.86 / 17.46 % of the step
       (make hold-pm20, 2026-12-22 23:03 UTC): missed at tt after three
       recorded attempts (key ``hold_pm20``); the circuit's common-mode
       path stays open (keys ``cm_gain``, ``cm_model``).

Findings of the project's own runs
==================================

Faults the project's runs found after the reviews, entered the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 24 20 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - OR-1
     - The band search ended on the last band still fast at mid control;
       at ff, N = 16 it locked at -54 mV where the ring's gain is 1.9
       GHz/V against the trim's chord: bandwidth 13.10 MHz (runs C5, C6).
     - high
     - Move to the next slower band when it locks between mid and half a
       trim step above (doc/notes/logic-band-nearest.md).
     - Row ``bandwidth``; the logic bench's band-move cases.
     - Built and met in C7: 8.17 / 8.54 / 8.41 MHz at tt / ss / ff.
   * - OR-2
     - A band set by hand whose lock control lies past the trim points
       closed from mid, locked and then slipped a ring cycle (tt, N = 16)
       or left the control window (ss) in the model's DR-2 sweep.
     - medium
     - The trim's two windows run for a manual band too; a lock control
       past +-dV gives band_fail (doc/notes/model-dr2-slow-band.md).
     - The logic bench's manual-band case; ``make model-sweep``.
     - Built: 219 such starts refused, none wrongly, none parked.
   * - OR-3
     - The transistor ring creeps up to +1.4 MHz over ten cycles from its
       band plates' preset, so the model's fixed table misses the hold
       run at ss (step_error_pct 48.27 %).
     - medium
     - Preset the floating plates where a long run leaves them, or plates
       that do not float.
     - Row ``model_agreement`` at ss; own row ``ring_band_drift``.
     - Built: plates with keepers (CR-1).
   * - OR-4
     - At the corner crossings (LR-7) the bias current leaves 8 to 12 uA,
       swing_ir, filter_leak, gm_rout and the pump's leakage miss at ff
       hot, and the divider miscounts at its fastest band at ss cold.
     - medium
     - Per block, in ``doc/notes/crossing-*.md``; none built.
     - ``make crossings`` (doc/crossings.md).
     - Pending (key ``crossings``).
   * - OR-5
     - The whole deck's settle (``make loop-whole``) at tt ran 97 cycles
       from mid control with the ring 1 % fast and printed locked = 0: the
       FLL was still pulling the divided edge in (-870 ps at cycle 39,
       -221 ps at cycle 95); the model needs 106 cycles of FLL from the
       same start.
     - low
     - A run of about 190 cycles (doc/notes/loop-whole-run-length.md).
     - ``make loop-whole``, outside CI.
     - Pending (key ``loop_whole``).
   * - OR-6
     - The 2-bit filter's trim step (+dV to -dV) was never judged: at ss
       it took 65.0 ns against the 64 the logic waits (bias bench on the
       first ladder, 2026-12-22 03:11 UTC).
     - medium
     - Filter switches resized (Sp 16, Sx 88 fins), the mux at 512 fins;
       ``hold_settle`` takes the worst over every step the logic can ask
       (doc/notes/lf-ladder-trim-step.md).
     - Own row ``hold_settle``.
     - Built: 57.36 ns at ss in run C11.
   * - OR-7
     - With 16-cycle search windows, a search ending on an odd band never
       measured the band above, so the band move was lost: tt, N = 18
       stayed in band 9 at -117 mV, 6.16 MHz.
     - high
     - The trim probes the band above an odd band on 32 cycles.
     - Row ``bandwidth``; model bench.
     - Built: 8.25 MHz there (doc/notes/logic-limits.md).
   * - OR-8
     - The model on a fit at the ss-cold crossing with slow passives
       (-40 C, 0.665 V, R x1.2, C x1.15): N = 17 locks at 2.474 us and the
       PFD fires once after the lock flag (the model's check stops the
       run); N = 14 takes 2.634 us, over the 2.5 us target and within 3.
     - medium
     - Not built.
     - ``signoff sim signoff/romsa.toml model --corner ss --at temp=-40
       --at vdd=0.665 --at res_scale=1.2 --at cap_scale=1.15`` (2026-12-22
       04:26 to 04:44 UTC).
     - Pending (key ``crossing_lock``).
   * - OR-9
     - At the corner crossings the pfd_cp bench, now tuning its own ring,
       measures nothing: at ss -40 C no operating point for cgm_bias
       (node xcgm.enb), at ff 125 C none for the divider path.
     - medium
     - The model's gm table found its point at a 1 GOhm node floor and now
       runs again so; the pfd_cp decks not mended
       (doc/notes/crossing-pfd_cp.md).
     - ``make crossings`` (2026-12-22 03:00 to 04:22 UTC).
     - Pending (key ``crossings``).
   * - OR-10
     - No user document said what static phase is measured against, nor
       that the trim holds only at its start's temperature and supply.
     - low
     - Stated in the README, interfaces and trim pages.
     - None: documents only.
     - Mended in the documents.
