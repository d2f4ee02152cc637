// rnm_ring -- the ring (analog/ring.sp with swing_bias folded in) as its phase.
//   p: ring phase in cycles, dp/dt = f(band, vc(t)); p is whole at ph0's
//   rising crossing (ph0p - ph0n = a sin(2 pi p)).
//   vc(t) is the loop filter's trajectory, vc0 + vc_slope u + vc_exp (1 -
//   exp(-u/vc_tau)), u = t - vc_t0, so p over any interval is exact
//   (rnm_pkg::ring_phase).
// Ports at this level:
//   vc_*        the control vcp - vcn as the filter's trajectory (from its
//               last event on)
//   band, en    band code (0 fastest); en starts the ring at p = p_start
//               (the swing_bias settling, a few ns, is folded away)
//   p_start     the ring's phase (cycles) at en's rise: 0 for a cold start
//               from today's reset, any value to sweep the start phase
//   st_cross    a start state (tb_romsa_step): the time (s) of a rising
//               crossing of ph0 to place; < 0 for none.  Until then, at
//               every event the phase is set so that p is whole at st_cross
//               on the trajectory it has (so the filter's start, the pump,
//               the first instant's own kick or anything else before it
//               cannot move the crossing)
//   st_samp     the first sampling instant (s) of a start state
//   samp        the sampler's pulse, its load on ph0: at its rising edge
//               (the track switches close) ph0 loses samp_kick of ring
//               time to the sampler's charge; at its falling edge (the
//               sampling instant) the ring gives ph0, so the held sample
//               sees the phase after the kick
//   ph0_p/f/a   ph0 at the last sampling instant: phase (after the kick),
//               frequency (Hz), amplitude a of ph0p - ph0n (V)
//   ph0         ph0p > ph0n (frac(p) in [0, 1/2)), an observation with
//               PH0 = 1 (its edges are then events too); 0 with PH0 = 0
//   ph2         ph2p > ph2n: high for frac(p) in [1/4, 3/4) (ph2 lags ph0 by
//               T/4); the divider's clock is its complement (romsa_pll's
//               Xbdiv takes ph2n, ph2p), rising at frac(p) = 3/4
//   freq        ring frequency (Hz) at the last event
//   cm_tgt      the control's common mode's target (V, relative to lock;
//               romsa_core: rnm_pkg::cm_target of the held sample); the
//               common mode cm moves to it first-order (cm_tau) and adds
//               ring_cm_gain cm to the frequency (rnm_pkg::cm_phase); it
//               starts at its target when en rises (a start in lock, or
//               from a state whose held sample has stood)
// Each ph2 edge is an event: its time solves p(t) = target (Newton, 1e-16 s)
// and is re-solved whenever the trajectory changes.
`timescale 1ps/1fs
// Delays are times the model computes at run time (a few may be 0).
/* verilator lint_off ZERODLY */
module rnm_ring #(parameter bit PH0 = 0) (
  input  real        vc_t0, vc0, vc_slope, vc_exp, vc_tau,
  input  logic [4:0] band,
  input  logic       en,
  input  logic       samp,
  input  real        p_start,
  input  real        st_cross,
  input  real        st_samp,
  input  real        cm_tgt,
  output real        ph0_p, ph0_f, ph0_a,
  output logic       ph0,
  output logic       ph2,
  output real        freq
);
  import rnm_pkg::*;
  `include "rnm_time.svh"

  // state: phase p_r at time t_r (s); the trajectory re-based at t_r
  real t_r = 0.0, p_r = 0.0;
  real rv0 = 0.0, rb = 0.0, rc = 0.0, rtau = 1.0;
  real cm_r = 0.0, cm_t = 0.0;  // common mode at t_r and its target (V)
  int  rband = 0;
  bit  on = 0;
  real target = 0.25;           // phase of the next edge (ph2; ph0 too with PH0)
  real t_due = 1e30;            // its time (ps); 1e30: none
  logic wake = 0;
  real t_on = -1.0;             // when en rose (s)

  initial begin
    ph0 = 0;
    ph2 = 0;
    freq = 0.0;
    ph0_p = 0.0; ph0_f = 0.0; ph0_a = 0.0;
  end

  // move the state to time t on the trajectory it has
  task automatic advance(input real t);
    real d;
    d = t - t_r;
    if (on && d > 0.0) begin
      p_r += ring_phase(rband, rv0, rb, rc, rtau, d) + cm_phase(cm_r, cm_t, d);
      rv0  = traj_v(rv0, rb, rc, rtau, d);
      rc   = rc * $exp(-d / rtau);
      cm_r = cm_at(cm_r, cm_t, d);
    end
    t_r = t;
    if (on) freq = ring_freq(rband, rv0) + ring_cm_gain * cm_r;
  endtask

  // the next edge above p_r and the levels at p_r (at en's rise)
  task automatic place_edges();
    real fr;
    fr = p_r - $floor(p_r);
    ph2 = (fr >= 0.25 && fr < 0.75);
    ph0 = PH0 && fr < 0.5;
    if (PH0) target = $floor(p_r * 4.0) / 4.0 + 0.25;
    else     target = $floor((p_r - 0.25) * 2.0) / 2.0 + 0.75;
  endtask

  // the start state: p whole at st_cross on the present trajectory; at en's
  // rise the edges follow
  task automatic anchor();
    p_r = -ring_phase(rband, rv0, rb, rc, rtau, st_cross - t_r)
          - cm_phase(cm_r, cm_t, st_cross - t_r);
    if (t_r == t_on) place_edges();
  endtask

  // wake-up at t_due (ps): a stale wake (the time moved since) does nothing
  task automatic reschedule();
    real need;
    if (!on) begin
      t_due = 1e30;
      return;
    end
    need  = target - p_r;
    t_due = (t_r + ring_solve(rband, rv0, rb, rc, rtau, need, cm_r, cm_t)) * 1e12;
    fork
      begin
        if (t_due < 1e29) begin
          #(t_due > now_ps() ? t_due - now_ps() : 0.0);
          wake = 1'b1;
        end
      end
    join_none
  endtask

  // the filter's trajectory, the band or en changed
  always @(vc_t0 or vc0 or vc_slope or vc_exp or vc_tau or band or en) if (loaded) begin
    advance(now_s());
    // take the new trajectory, re-based at now
    rtau = vc_tau > 0.0 ? vc_tau : 1.0;
    rv0  = traj_v(vc0, vc_slope, vc_exp, rtau, t_r - vc_t0);
    rb   = vc_slope;
    rc   = vc_exp * $exp(-(t_r - vc_t0) / rtau);
    if (!$isunknown(band)) rband = int'(band);
    if (en === 1'b1 && !on) begin
      on = 1;
      t_on = t_r;
      cm_r = cm_t;
      p_r = p_start;
      place_edges();
    end else if (en !== 1'b1 && on) begin
      on = 0;
      freq = 0.0;
    end
    if (on && st_cross > 0.0 && t_r < st_cross) anchor();
    if (on) freq = ring_freq(rband, rv0) + ring_cm_gain * cm_r;
    reschedule();
  end

  // the common mode's target moved (the held sample changed)
  always @(cm_tgt) if (loaded) begin
    advance(now_s());
    cm_t = cm_tgt;
    if (!on) cm_r = cm_t;
    if (on && st_cross > 0.0 && t_r < st_cross) anchor();
    reschedule();
  end

  // the track switches close: the sampler's kick
  always @(posedge samp) if (loaded && on) begin
    advance(now_s());
    p_r -= samp_kick * freq;
    if (st_cross > 0.0 && t_r < st_cross) anchor();
    reschedule();
  end

  // sampling instant: ph0 to the sampler
  always @(negedge samp) if (loaded && on) begin
    advance(now_s());
    ph0_f = freq;
    ph0_a = ring_ampl(rband, rv0);
    ph0_p = p_r;
  end

  // ph2 edge (or ph0's with PH0)
  real fr;
  always @(posedge wake) begin
    wake = 1'b0;
    if (on && now_ps() > t_due - 1e-3 && now_ps() < t_due + 1e-3) begin
      advance(now_s());
      fr = target - $floor(target);
      if (fr == 0.25 || fr == 0.75) ph2 = fr == 0.25;   // 1/4: rising, 3/4: falling
      else ph0 = fr == 0.0;                            // 0: rising, 1/2: falling
      target += PH0 ? 0.25 : 0.5;
      reschedule();
    end
  end
endmodule
