// rnm_pfd_dz -- analog/pfd_dz.sp: PFD with a dead zone, the FLL helper.
// Two flip-flops (U on ref, D on div) fire at their rising edges.  The one
// that fires first leads; if the other has not fired D = pfd_d(band) later,
// the lead is qualified and up (ref first: divided edge late) or dn goes
// high, and stays high until the reset, pfd_min_pulse after the other edge.
// So a qualified pulse lasts |x| - D + pfd_min_pulse, x the skew of the
// divided edge against ref, and pfd_min_pulse is the shortest one (at the
// dead zone's edge); |x| < D gives no pulse.  Without a pulse the reset also
// follows the second edge by pfd_min_pulse.  Edges while a flip-flop is set
// do nothing, so a missing divided edge keeps up high over several cycles
// (the frequency detector).
// ref is the replica pulser's pulseb: its rising edge is the sampling
// instant plus pfd_offset (rnm_pulser), so x = t_div - s_k - pfd_offset.
// fll_active: high through [ref edge k, ref edge k+1) exactly when up or dn
// was high at some time in [ref edge k-1, ref edge k).
// en (fll_en) low: both flip-flops reset, no pulses, fll_active low.
// st_fll: fll_active's value before the first reference edge (a start
// state, tb_romsa_step; 0 for a cold start), taken at its rise.
`timescale 1ps/1fs
// Delays are times the model computes at run time (a few may be 0).
/* verilator lint_off ZERODLY */
module rnm_pfd_dz (
  input  logic       ref_clk,
  input  logic       div,
  input  logic       en,
  input  logic [4:0] band,
  input  logic       st_fll,
  output logic       up,
  output logic       dn,
  output logic       fll_active
);
  import rnm_pkg::*;
  `include "rnm_time.svh"
  logic qu = 0, qd = 0, resetting = 0, seen = 0;
  real  t_dec = 1e30, t_rst = 1e30;     // due times (ps) of the decision and the reset
  logic wake_dec = 0, wake_rst = 0;

  bit   started = 0;
  initial begin up = 0; dn = 0; fll_active = 0; end
  always @(posedge st_fll) if (!started) fll_active = 1'b1;

  task automatic clear();
    qu = 0; qd = 0; up = 0; dn = 0; resetting = 0;
    t_dec = 1e30; t_rst = 1e30;
  endtask

  // the first edge: time the dead zone from now
  task automatic lead();
    t_dec = now_ps() + ($isunknown(band) ? pfd_d_s[0] : pfd_d_s[band]) * 1e12;
    fork begin
      #(t_dec > now_ps() ? t_dec - now_ps() : 0.0);
      wake_dec = 1'b1;
    end join_none
  endtask

  // the second edge: no decision any more; reset pfd_min_pulse later
  task automatic second();
    t_dec = 1e30;
    resetting = 1;
    t_rst = now_ps() + pfd_min_pulse * 1e12;
    fork begin
      #(t_rst > now_ps() ? t_rst - now_ps() : 0.0);
      wake_rst = 1'b1;
    end join_none
  endtask

  always @(posedge ref_clk) if (loaded) begin
    // capture: report the cycle that ends here
    if (en === 1'b1) started = 1;
    fll_active = (en === 1'b1) && seen;
    seen = up | dn;
    if (en === 1'b1 && !qu && !resetting) begin
      qu = 1;
      if (qd) second(); else lead();
    end
  end

  always @(posedge div) if (loaded && en === 1'b1 && !qd && !resetting) begin
    qd = 1;
    if (qu) second(); else lead();
  end

  always @(posedge wake_dec) begin
    wake_dec = 1'b0;
    if (now_ps() > t_dec - 1e-3 && now_ps() < t_dec + 1e-3) begin
      t_dec = 1e30;
      if (qu && !qd) up = 1;
      if (qd && !qu) dn = 1;
      seen = 1;
    end
  end

  always @(posedge wake_rst) begin
    wake_rst = 1'b0;
    if (now_ps() > t_rst - 1e-3 && now_ps() < t_rst + 1e-3) clear();
  end

  // an edge: Verilator runs a level-sensitive block as logic, at any time
  always @(negedge en) begin
    clear();
    seen = 0;
    fll_active = 0;
  end
endmodule
