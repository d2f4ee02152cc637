# romsa real-number model

The model (`model/`, SystemVerilog) is romsa's loop as equations, one module
a block with the ports of its subcircuit, run event by event at the
reference edges, the sampling instants, the ring's tap edges, the divided
clock's edges and the pump's pulse edges; between events every state moves
by its closed-form solution, so there is no time step. The control logic
(`rtl/`) runs inside it unchanged. Its parameters come from block benches at
one corner (`model/fit.py`), one file a corner.

## Parameter file
A file of the 4-bit trim (gm and cp_i at codes 0..15) is refused, by the
model and by `fit.read_params`, with that reason. The committed fits
`model/fit_{tt,ss,ff}.params` are the model bench's own files
(`$SIGNOFF_DIR/romsa_CORNER.params`), copied once a bench run at that
corner has measured the gm's 32 codes:

    signoff sim signoff/romsa.toml model --corner tt --out build/s/model-tt
    cp build/s/model-tt/spec/model/tt/romsa_tt.params model/fit_tt.params

and the same with ss and ff (about 12 to 15 minutes a corner, one core).
Until then the model's unit tests run on a copy of fit_tt.params re-coded
by the law (tests/model_params.py, said so in their output), never on a
committed one.

`name value ...` a line, `#` starts a comment. Tables repeat the name with
their keys first. Units are SI. Every name below is required (the three of
the common-mode path only together) (tables at
every band 0..31 or code 0..31, the 5-bit trim's); an unknown name, a missing one, a line that
does not parse (a field that is not a plain number, a wrong field count, a
key out of range, a repeated entry) or a value the equations cannot take
stops the run with `$fatal` and names the file, the line and the field.

| name | values | meaning (and where the fit takes it) |
|---|---|---|
| t_ref | s | reference period, 4e-9 (the bench drives the reference; the model checks its period against t_ref to 1 ps) |
| ring_f | band vc f | ring frequency (Hz) at band 0..31 and control vc (V); a grid of at least three vc a band (at most 16); the model interpolates linearly in vc between grid points and extends the end segments (ring tune, loaded as in the loop) |
| ring_amp | band vc a | peak a (V) of ph0p − ph0n, so ph0p − ph0n = a sin(2π p): the swing of one side, peak to peak; linear in vc on its own grid (the fit uses ring_f's), held at the grid's ends |
| ring_slew_ratio | r | slew at the crossing over the sine's (about 1.03) |
| samp_delay | s | reference pin to sampling instant (the main pulser's pulse falling) |
| samp_kick | s | phase ph0 loses at each sample (the sampler's charge), in s of ring time |
| samp_acq_up, samp_acq_dn | share | share of a step up (down) that the held sample keeps half a reference cycle after its pulse: it relaxes back towards the last held value after the switches open (model/fit.py measure_sampling: one placed run of the ring tune's deck with the sampling path, offsets ACQ_PAIRS) |
| samp_acq_even | 1/V | the captured value's even-order part, w = u + e·u² (the switch on the lower hold node opens first); same runs |
| gm | code g isat | small-signal Gm (S) and saturated output (A) at trim code 0..31 (the gm is built to Gm0 (13 + code) / 22, its tail with it; the table holds what the fit measured); the output is isat·tanh(g·v/isat) |
| gm_offset | v | the gm's input offset (V) |
| lf_r, lf_c1, lf_c2 | value | the filter's differential R (Ohm), C1, C2 (F), fitted at the corner to its differential impedance as the loop loads it: an AC run of loop_filter with hold low (vsel 000), the gm (inputs balanced at the held sample's level, cgm_bias's bias) and the idle pump on vcp/vcn, 10 kHz to 1 GHz at five points a decade (benches/model/lf_ac.sp, fit.measure_lf_ac); Zd = 1 / (s C2 + Gp + 1 / (R + 1/(s C1))), the parallel conductance Gp (the gm's output, the off switches and pump) fitted beside them and left out of the model; the fit fails past 2 % worst residual, R Gp past 1 %, a sweep not a decade beyond the zero and the pole, or an AC file that is missing, cut, garbled or under ten points; C2 so holds the gm's, switches' and pump's capacitance; the model bench fits at trim code 9, the hold bench at its own code |
| lf_dv | v | the trim points' control, ±dV (V), with hold = 1 and vsel 001 / 010; the ladder's other levels are its ratios |
| pfd_d | band d | dead zone D (s) at each band: the lead a flip-flop must keep for its pulse to qualify |
| pfd_offset | s | lock offset: divided edge against the sampling instant at the pump's null |
| pfd_min_pulse | s | shortest qualified pulse the pump passes whole, the one at the dead zone's edge (a qualified pulse lasts from the decision to the reset) |
| cp_i | code i | pump current (A) at trim code 0..31 (it copies the gm's trimmed stage-2 tail, so it goes as 13 + code) |
| div_delay | s | the divider's clock crossing (ph2 inverted, 3/4 of a ring cycle after ph0's) to div_clk's rising edge |
| ring_cm_gain | Hz/V | optional, with gm_cm_k and cm_tau (all three or none; none: no common-mode path): the ring's frequency against the control's common mode at the lock control (two ring tunes at the gm's common mode ±10 mV) |
| gm_cm_k | V/V² | the control's common mode against the held sample x past the gm's zero-output point, cm(x) − cm(0) = gm_cm_k·(isat/g·tanh(g·x/isat))² at the trim code: the hold bench's cm_step run (the whole deck from the hold's start state with the held sample 40 mV from lock's, the pump off, no sampling for 4 ns), its rise over the law's x² difference |
| cm_tau | s | the common mode's first-order time constant: the same run, a first-order fit of its rise |

## Equations
- Ring: phase p (ring cycles), whole at ph0's rising crossing, with
  dp/dt = f(band, vc(t)); f linear in vc on each grid segment, so p over an
  interval is exact for the filter's vc(t): the interval is cut where vc
  crosses an inner grid point and at vc's one extremum, and each piece is
  f_j·Δt + k_j·∫(vc − vc_j)dt in closed form. The ring starts at p = p0
  when en rises (swing_bias's few ns of settling folded away); p0 is 0
  unless the plusarg `+ring_p0=P` (cycles) gives it, which the DR-2 sweep
  uses to move the ring's phase at the divider's release over a ring
  period. f ≤ 0 at a reached vc stops the run.
- The control's common mode (with ring_cm_gain, gm_cm_k and cm_tau): cm,
  relative to lock, moves first-order towards cmt = gm_cm_k·(isat/g·
  tanh(g·(vs + gm_offset)/isat))², the gm's even-order response to its held
  sample (its CMFB does not hold it), with time constant cm_tau, and the
  ring runs at f(band, vc) + ring_cm_gain·cm; the phase it adds over an
  interval is ring_cm_gain·(cmt·Δt + (cm0 − cmt)·cm_tau·(1 − e^(−Δt/cm_tau)))
  (rnm_pkg's cm_phase). cm starts at its target when en rises (a start
  state's held sample has stood). Only the hold bench's fit measures it;
  the committed fits carry no common-mode path.
- Divider: its clock is ph2 inverted (romsa_pll's Xbdiv takes ph2n, ph2p):
  rising edges at p = k + 3/4. div_clk rises div_delay after every N-th
  rising edge (N = n for n ≥ 8, else n + 8) and falls div_delay after the
  2nd; it is high while div_rst holds the divider, and after div_rst falls
  the count starts at the clock's first falling edge (analog/divider.sp).
  Each tap edge's time solves p(t) = k + 1/4 or k + 3/4 by Newton steps
  on the phase (slope f), kept in a bracket, to 1e-16 s; it is solved again
  whenever vc's trajectory changes.
- Sampler and gm: at each sampling instant s_k = ref edge + samp_delay, the
  sample u_k = r·a·sin(2π(m − p(s_k))), with m the nearest whole
  number of ring cycles, a = ring_amp(band, vc(s_k)) and
  r = ring_slew_ratio: positive when ph0's rising crossing comes after the
  sampling instant (late), which raises vc and speeds the ring (the sign
  loop_core.sp sets); the capture w_k = u_k + samp_acq_even·u_k², and the
  held value v_k = v_k−1 + α·(w_k − v_k−1), α = samp_acq_up where
  w_k > v_k−1, samp_acq_dn where below (a share under 1 is a memory of one
  cycle: a pole at z = 1 − α in the sampler; known answers of the law and
  its fit: tests/test_samp_acq.py); the gm drives i_k = isat·tanh(g·(v_k + gm_offset)/isat)
  into the filter from s_k until s_k+1 (the hold: a zero-order hold, the
  half-cycle delay). The sampler's charge takes samp_kick·f cycles
  (samp_kick/T_vco) from the ring's phase when its track switches close, at
  the pulse's rising edge (the reference edge, samp_delay before s_k), so
  the held sample sees the phase after the kick.
- Filter: C2 on vc = vcp − vcn; R in series with C1 across it. With a
  constant current i between events, q = C2·vc + C1·u (u on C1) and
  w = vc − u:
  q(t) = q0 + i·s, w(t) = w∞ + (w0 − w∞)·e^(−s/τ2), w∞ = i·R·C1/(C1+C2),
  τ2 = R·C1·C2/(C1+C2), so
  vc(t) = vc0 + i/(C1+C2)·s + C1·(w∞ − w0)/(C1+C2)·(1 − e^(−s/τ2)).
  i is the gm's current plus the pump's. hold = 1 forces vc to the preset
  ladder's level, vsel[2:0] 000 → 0, 001 → +lf_dv, 010 → −lf_dv,
  011 → −3/4·lf_dv, 100 → +1/4·lf_dv, 101 → +1/2·lf_dv, 110 → −1/4·lf_dv,
  111 → −1/2·lf_dv (the ladder is a resistor string, so each level is its
  ratio of the trim point; the fit keeps one lf_dv, the mean of the two
  sides it measures), and empties R (u = vc); the gm and pump then drive
  the switches, not the filter; the hold's settling (tens of ns) is folded
  away.
- PFD and pump: the PFD's reference edge is the replica pulser's, at
  s_k + pfd_offset, so its skew is x = (divided edge) − s_k − pfd_offset.
  The flip-flop that fires first leads; if the other has not fired
  D = pfd_d(band) later, its pulse qualifies: up (x > 0: a late divided
  edge, raises vc) or dn goes high from that decision until the reset,
  pfd_min_pulse after the other edge, so it lasts |x| − D + pfd_min_pulse;
  |x| < D gives no pulse. The pump drives cp_i(trim) into the filter while
  up (out while dn) is high: the charge is q = cp_i·(|x| − D + pfd_min_pulse).
  Edges while a flip-flop is set do nothing, so a missing divided edge
  keeps up high over several cycles (the frequency detector).
  fll_active is high through the PFD's reference cycle [edge k, edge k+1)
  exactly when up or dn was high in [edge k−1, edge k) (analog/pfd_dz.sp),
  so it is 1 for a cycle in which the pump had a qualified pulse.
  fll_en low resets the PFD and stops the pump.

Changes from the first wording of this page: the pump's charge flows as a
constant current from the PFD's decision to its reset, not as a packet at
the decision. The filter takes constant currents in closed form, so this is
exact and needs no forecast of the later edge, which a packet at the
decision (before that edge) would. The charge is cp_i·(|x| − D +
pfd_min_pulse), not cp_i·(|x| − D), since the qualifier regenerates to a
whole pulse ending at the reset (pfd_min_pulse is that pulse at |x| = D).
ring_amp's a is the peak of ph0p − ph0n, the swing of one side (0.19 V at
tt: 2π·f·a·r = 4.93 mV/ps, the crossing slew of the settling run), not
twice it.

The sampler's kick first came at the sampling instant, after the sample, so
the model's sample read zero one kick late (at a crossing +1.19 ps after
the instant at tt) and its phase error jumped by a kick as the crossing
passed the instant. In the whole transistor deck the kick comes when the
switches close, at the pulse's start: the hold bench's held sample against
the crossing error is a line through zero at +0.1 ps (tt, 2026-12-21,
hold run of 15:41 to 16:01 UTC). The kick now comes at the pulse's rising
edge; the lock point, the steady control (f = N/(T − samp_kick)) and the
kick's share of the control are as before, the phase error's jump sits at
−samp_delay, far from lock.

## Blocks (model/)
| file | module | subcircuit | ports at this level |
|---|---|---|---|
| rnm_pkg.sv | package rnm_pkg | — | the parameters, the file reader, vc's trajectory, ring_phase and ring_solve |
| rnm_ring.sv | rnm_ring | ring (+ swing_bias) | vc trajectory (vc_t0, vc0, vc_slope, vc_exp, vc_tau), band, en, samp (the sampler's pulse: its load on ph0), the start (p_start, st_cross, st_samp), cm_tgt (the common mode's target) → ph0 at the sampling instant (phase, f, a), ph0 (PH0 = 1), ph2, freq |
| rnm_pulser.sv | rnm_pulser | pulser (main; REPLICA = 1 the PFD's) | ref_clk, en → pulse, pulseb |
| rnm_sampler.sv | rnm_sampler | sampler | ph0 (phase, f, a), st_vs → vs (outp − outn), phase_err |
| rnm_gm.sv | rnm_gm | gm (+ cgm_bias) | vs, trim, en → i_gm, cm_tgt (its outputs' common mode's target, to the ring) |
| rnm_loop_filter.sv | rnm_loop_filter | loop_filter | i_gm, i_cp, hold, vsel, the start (st_t, st_vc, st_vc1) → vc trajectory, vc |
| rnm_pfd_dz.sv | rnm_pfd_dz | pfd_dz | ref_clk (the replica's pulseb), div, en (fll_en), band, st_fll → up, dn, fll_active |
| rnm_cp.sv | rnm_cp | cp | up, dn, en (fll_en), trim (its bias is the gm's trimmed line) → i_cp |
| rnm_divider.sv | rnm_divider | divider | clk (ph2 inverted), n, rst, st_edge → div_clk |
| romsa_core.sv | romsa_core | romsa_pll without the logic | the logic's outputs (en, hold, vsel, fll_en, div_rst, band, trim, n) and the start state → div_clk, fll_active and the observations |
| romsa_model.sv | romsa_model | romsa_pll | romsa_core driven by romsa_ctrl, and the checks; ports below |
| tb_romsa_lock.sv | tb_romsa_lock | — | the lock bench: a cold start |
| tb_romsa_step.sv | tb_romsa_step | — | the step bench: the core from a start state |

Folded away: swing_bias into the ring's en, cgm_bias into the gm's, the
pulsers' and the pump's enables, the cml2cmos buffers (the divider's tap
buffer's delay is in div_delay; clk_out and the dummy buffers are not
modelled). Currents are in A into vcp (out of vcn); voltages are
differential. `rnm_time.svh` holds the time helpers each module includes.

romsa_model's ports: `ref_clk` (the 250 MHz reference, a logic input the
bench drives; its rising edge is the reference edge and pclk; `ref` is a
SystemVerilog keyword), `presetn` and the APB bus (`psel penable pwrite
paddr pwdata prdata pready pslverr`, to romsa_ctrl), `locked`, `div_clk`,
and observations: `phase_err` (real, s: ph0's crossing minus the last
sampling instant, (m − p)/f), `vc` (real, V, at the filter's last event),
`freq` (real, Hz, at the ring's last event), `ring_cycles` (int: ring
cycles, counted at the divider's clock, since the last sampling instant)
and `ring_count` (int: those in the last whole reference cycle). The counts
run between sampling instants, not reference edges: in lock the tap edges
sit T/4 before the sampling instant, so the count cannot flicker there.
Its plusargs: `+params=FILE`, `+rnm_no_lock_checks` (below) and
`+ring_p0=P`, the ring's phase at en's rise in cycles (0 unless given).

## Events and time
`timescale 1ps/1fs`: times are reals in s inside the model, delays are
realtime. A block that waits for a computed time keeps it (t_due), forks a
delay to it and acts at the wake only if t_due is still that time, so a
re-solved edge simply leaves a stale wake that does nothing. No
intra-assignment delays (Verilator 5.046 reads their right-hand side late
and loses events), no level-sensitive handlers with side effects (Verilator
runs them as logic, at times of its own: edges only there).

## Checks (romsa_model)
At each reference edge, `$error` (counted in `n_errors`) when the
reference period differs from t_ref by over 1 ps, and when, in a
reference cycle wholly inside lock: fll_active is high; ring_count is not N;
the band differs from the band at lock. Register behaviour the model can
see: n changes only at a sequence start, i.e. not while locked, and with
the divider held in reset in the cycle it changes or the next. The plusarg
`+rnm_no_lock_checks` turns off the three lock checks for benches that
disturb a locked loop on purpose. Verilator stops at the first `$error`;
Icarus goes on and the bench prints the count.

## Start state (tb_romsa_step)
`romsa_core` takes the logic's outputs as inputs; `romsa_model` is the core
with `romsa_ctrl` driving it, and `tb_romsa_step` drives it with fixed
codes (en = 1, hold = 0, div_rst = 0; band, trim, n and fll_en given) from
a state given at the first sampling instant t0. Its plusargs, all required
(SI units): `+params`, `+cycles=K`, `+band`, `+trim`, `+n`, `+fll_en`,
`+t0` (the first sampling instant), `+phase_err` (ph0's rising crossing
nearest t0 minus t0; > 0: the crossing late), `+vc` (vcp − vcn at t0),
`+vc1` (C1's voltage at t0), `+vs` (the held sample, the gm's input, before
t0), `+div` (the first divided rising edge minus t0), `+fll_active` (its
level before the first reference edge). Every pulse after t0 takes
samp_kick: the state must be one that the loop's own cycles left (the hold
bench takes it after the calibration's second cycle, CR-11), so no
first-cycle kick is an input; `+kick0`, or a key kick0 in `sim.step`'s
state, is refused.

Timeline: the model runs in its own time, shifted so that its first
instant prints as t0. The ring starts one reference cycle before the first
reference edge (which comes samp_delay before t0); the filter's release is
its first event. How each block takes its state (the `st_*` ports; each
left at −1, 0 for st_fll, in `romsa_model`):
- the filter: at every event before t0, q and w are set so that the
  current it now has brings them to the given vc and vc1 at t0 (q = q_a −
  i·(t0 − t), w = w∞ + (w_a − w∞)·e^((t0 − t)/τ2)), so vc's trajectory
  before t0 is the one that arrives there;
- the ring: at every event before the crossing t0 + phase_err (the
  filter's start, t0's own kick at its pulse's start, a pump pulse), the
  phase is set so that p is whole at that time on the trajectory it has;
  the crossing is so the actual one, t0's kick inside it, and the sample at
  t0 sees exactly phase_err;
- the sampler holds vs until its first sample; the PFD shows fll_active
  until its first reference edge;
- the divider runs without a reset: at each tap edge until the placed one,
  the edges still to come to t0 + div − div_delay are counted from the last
  tap period and the count set so that the tap edge nearest it is the N-th;
  div_clk stays low up to it. The divided edge so lands on the ring's tap
  edge nearest the one asked (row 0's div says where).
One line an instant k: `ROMSA_STEP k t phase_err vc vs fll_active
ring_cycles div` (the crossing nearest the instant minus the instant, from
ph0's own edges, the core built with PH0 = 1; vc from the filter's
trajectory at the instant; the sample taken there; fll_active's report of
the cycle from the instant; tap edges to the next instant; the divided
rising edge nearest the instant, within 2 ns, minus it, or none), then
`ROMSA_STEP_END cycles=K`. A missing or garbled plusarg, a phase_err past
half a ring period or a divided edge outside (−2, 8) ns of t0 stops the run
with `$fatal` naming it.

Known answers (tests/test_model_step.py, Icarus): open loop (g = 0, FLL
off) the crossing and the divided edge move by N/f − T + samp_kick a cycle
to 0.01 ps, and vc relaxes through R as e^(−t/τ2) from vc1 ≠ vc to 1 nV; a
+10 ps start samples u = r·a·sin(2π f·10 ps), by the sampler's law from the held vs; the divided edge lands on the
tap edge nearest the one asked, div_delay after it, to 0.01 ps; a divided
edge 200 ps late pumps vc up and fll_active reports the cycle (neither with
the FLL off); from zero error at the table's
lock control the loop ends at the table's control for f = N/(T −
samp_kick), to 1 % of the kick's share (0.67 mV at tt), its phase error
peaking at 6.2 kicks.

## Simulators
Both run the same sources: Icarus Verilog 13 (`iverilog -g2012`) and
Verilator 5.046 (`verilator --binary --timing --build-jobs 1`, with
`--timescale 1ps/1fs` for the logic's files, which carry no timescale).
The benches should use **Verilator**: a 3 µs cold start to lock takes 0.1 to
0.2 s there against about 6 s in Icarus (both on the typical case, the
machine loaded), so a sweep over N and corners costs the build (about 45 s,
one job) and then nothing; the bring-up code builds against it too.
Icarus is for X: it is 4-state, so an unreset flop of the logic reaches
the model as X (the model's blocks take X on en or a code as off, and an X
band as band 0), where Verilator's 2-state build shows 0. The logic's reset
test runs under Icarus.
Constructs both take: real ports, a package of reals and real arrays,
`$fgets` and string methods (`len`, `substr`, indexing), `$sscanf` of one
token, `fork`/`join_none` delays. Avoided: `$sscanf` return counts (they
differ), string `case` and `"\r"` (Icarus), associative arrays and array
`ref` arguments (Icarus), `$realtime` in a package function (Icarus), the
system time scaled in place (Verilator drops the fraction of a ps).

## Running it
The build. `make model-build` (`python3 model/sim.py --build` and `python3
benches/logic.py --build`) builds the lock bench, the step bench and the
logic bench once, one Verilator job each, into `build/model-build/` (about
2 minutes), and `make test` runs it before the sign-off starts. The
benches that run the model (benches/model.py, benches/hold.py through
model/sim.py, benches/logic.py, model/sweep.py) use that build and never
build it themselves: a missing build, or one older than its sources (the
digest of every source file in build.stamp, step.stamp and the logic
bench's build.stamp), stops them with that reason and the command. With
`ROMSA_MODEL_BUILD=workdir` each workdir builds its own (the unit tests,
in their temporary folders, and `python3 model/sim.py PARAMS`).

The logic's ring_div16 (the reference watchdog's clock) is romsa_core's
ring_div16: the ring's tap edges divided by 16, held at 0 while en is low,
as analog/ring_div16.sp does on the ph1 dummy tap (a fixed 3/8-cycle
offset); clk_out is not modelled. romsa_model's `ref_period_check` (a bit a bench may
clear) turns off the reference-period check, for a bench that runs the
reference off 250 MHz on purpose.

`model/sim.py`: `lock(params_file, n, workdir, max_cycles=750, ring_p0=0.0,
plusargs=(), trace=None)` runs one cold start (with `trace`, a file name, it
also returns the bench's trace, one line a reference cycle, read by
`read_trace`; the model bench and `make model-sweep` read where the loop
rests from it, `fit.lock_controls`, and judge it against the span at which
static phase is judged, `fit.static_span`) and returns locked, lock_us (reset release to the lock flag), band, trim,
trim_fail, band_fail, f_close and vc_close (where the loop closes),
fll_tail (fll_active cycles in the run's last 64), skew_close and
skew_pulse (the first divided edge after the closing, and the one of the
last cycle with a pump pulse, against their sampling instants), vc_lo and
vc_hi (the control's extremes after the closing), acquire_cycles
(reference cycles from the loop's last closing to locked, -1 without a
lock), acquire_fail and ref_lost (STATUS) and the run's wall time;
plusargs reach tb_romsa_lock (`+ctrl`, `+band`, `+trim` for the manual
codes, `+hold_cycles`). `step(params_file, state, cycles, workdir)` runs
tb_romsa_step and
returns one dict an instant (its docstring lists the keys and units). Both
raise `sim.SimError` with the simulator's message on a failed build, a
stopped run, a failed check, a bad state or a missing or garbled output
line, and on a missing or stale build. `ROMSA_MODEL_SIM=icarus` picks Icarus. `make -C model` runs N = 16 on
the hand-written typical parameters (`tests/cases/model_tt_typical.txt`,
not a fit), `make -C model sweep` N = 14..18, `make -C model trace` writes
the per-cycle trace; `tests/test_model_sim.py` is the smoke test (with the
start phase: a whole cycle gives the same run, half a cycle another one).

## DR-2 sweep (model/sweep.py)
`python3 model/sweep.py --workdir build/model-sweep [PARAMS ...]` (the
three C6 fits unless files are given): at each file, N = 14, 16 and 18 (the
review asks 14 and 18; 16 is its failing case), lock offset pfd_offset and
±10 ps (changed copies of the file in the workdir, named in the output),
three ways to close the loop and 16 ring start phases each (+ring_p0 = j/16,
which moves the ring's phase at the divider's release over a ring period,
the first divided edges so landing all around the dead zone):
- auto: the logic's own start (band search, trim, closing at the preset
  ladder's step nearest the lock control);
- fast, slow: BAND and TRIM manual (CTRL 0x1B) in the band just faster,
  and just slower, than N × 250 MHz at vc = 0, at the trim code the
  automatic run chose: the logic runs the trim's two windows (keeping that
  code), refuses the band with band_fail when its counts place the lock
  control past ±dV, and otherwise closes the loop from the ladder step
  nearest the lock control. Both signs of frequency error at every corner
  and N, through the logic's own registers and its whole start-up (a
  step-bench start state would skip the logic that "locked" and
  "fll_active quiet" are read from).
Each run has 6 µs to lock and 128 cycles after it under the model's lock
checks. ok: locked within 3 µs of reset release and quiet after; late;
parked (never locked, or fll_active high after lock); check (another lock
check, e.g. a ring cycle slipped after lock); off_grid (the control left its
band's ring_f grid, where the model only extends the table); refused
(band_fail on a manual band whose lock control the file's own table puts
past ±lf_dv: a clear error, not a failure); wrong_refusal (band_fail on a
band the table puts inside the trim points, or in an automatic run);
not_refused (a band out of reach by the table that was not refused). Within
half a count of a trim window (1/384 of f) of a trim point's frequency
either reading is accepted. One line a run, then `dr2_runs`, `dr2_parked`,
`dr2_late`, `dr2_check`, `dr2_off_grid`, `dr2_refused`,
`dr2_wrong_refusal`, `dr2_not_refused`, `dr2_slowest_us`, the runs by the
sign of the frequency error at closing and the runs neither ok nor refused
by mode, and `dr2_slowest_acquire_cycles` (reference cycles from the
loop's closing to locked; ACQUIRE's time-out is twice it). It runs the
build of `make model-build` and stops without it, or with one older than
its sources. A run that fails to run stops the sweep with its reason
(exit 1). Known answers of its pieces: tests/test_model_sweep.py.

Run (C6 fits, `python3 model/sweep.py --workdir build/h5/sweep`,
Verilator, 2026-12-21 17:01 UTC, 171 s wall with the build):

| figure | all | N = 14, 18 only |
|---|---|---|
| dr2_runs | 1296 | 864 |
| dr2_parked | 0 | 0 |
| dr2_late | 0 | 0 |
| dr2_check | 0 | 0 |
| dr2_off_grid | 0 | 0 |
| dr2_refused | 219 | 123 |
| dr2_wrong_refusal | 0 | 0 |
| dr2_not_refused | 0 | 0 |
| dr2_slowest_us (of the runs that locked) | 2.814 | 2.814 |
| frequency error at closing > 0 / < 0 | 531 / 546 | 387 / 354 |
| dr2_failed_auto / fast / slow | 0 / 0 / 0 | 0 / 0 / 0 |

Every automatic start (432, 2.098 to 2.814 µs, the same runs as before the
refusal) locks and stays quiet, and so does every manual start the logic
does not refuse (fast 384, 1.634 to 2.050 µs; slow 261, 1.350 to 2.370 µs:
the two trim windows cost about 0.9 µs against closing from mid). The
refusals: the three slow bands whose lock control lies past +dV (tt N = 16
band 13, ss N = 16 band 7, ss N = 18 band 5), which before locked and then
slipped a ring cycle (tt) or drove the control off the grid (ss), at every
start; ss N = 14's fast band 8, 4 mV past −dV, at every start; tt N = 14's
slow band 16, 1.4 mV inside +dV, at 9 of 16 start phases. The cause, the
fix and the run before it: the note "DR-2 on the model: a manual band whose
lock control lies past the trim points".

Run on the committed fits (model/fit_{tt,ss,ff}.params) with the logic of
the preset ladder, the 16/32-cycle search windows, the probe of the band
above an odd band and the automatic reach check (`make model-sweep`,
Verilator, 2026-12-22 03:30:37 to 03:31:47 UTC, 70 s wall, one core):
1296 runs; dr2_parked 0, dr2_late 0, dr2_check 0, dr2_off_grid 0,
dr2_wrong_refusal 0, dr2_not_refused 0, dr2_failed_auto / fast / slow
0 / 0 / 0; dr2_refused 240, all manual bands out of reach by the table (tt
N = 18 fast band 9, ss N = 14 fast band 8, ss N = 16 slow band 7, ss N = 18
fast band 4 and slow band 5, 48 of 48 each); no automatic start refused;
dr2_slowest_us 2.466 (automatic 2.042 to 2.438 µs, fast 1.514 to 1.774,
slow 1.406 to 2.466); dr2_slowest_acquire_cycles 351 (ff N = 18, slow band,
lock offset +10 ps; the slowest automatic start 179 cycles, ss N = 14),
which sets ACQUIRE's time-out at 702 cycles (rtl/romsa_ctrl.sv); frequency
error at closing > 0 / < 0: 960 / 96.

For a C++ harness (bring-up): build romsa_model (not the bench) with
`verilator --cc --exe --build --timing --build-jobs 1 --timescale 1ps/1fs
-Imodel --top-module romsa_model`, the files in sim.py's order but
`tb_romsa_lock.sv`; the real ports are `double` members. The model has
delays of its own, so the harness moves time through the model's events
(`while (eventsPending() && nextTimeSlot() <= t) { time(nextTimeSlot());
eval(); }`) up to each of its own edges. Context time counts the model's
precision, fs (a reference cycle is 4,000,000); the model's period check
stops a harness that gets this wrong. `+params=FILE` goes in through
`commandArgs(argc, argv)`. Checked with a scratch harness: lock at N = 16
in 2.96 µs of model time, 0.09 s of wall time.
