// rnm_divider -- analog/divider.sp: div_clk rises div_delay after every N-th
// rising edge of its clock (N = n for n >= 8, else n + 8).  After rst falls
// the count starts at the clock's first falling edge, so the first rise
// comes div_delay after the N-th rising edge that follows it; div_clk is high
// while rst holds the divider and falls div_delay after the 2nd rising edge
// of each period (high two clock cycles).
// clk is the ring's tap (ph2 inverted, rising at frac(p) = 3/4); div_delay
// covers the CML crossing to div_clk (cml2cmos and the retiming flop).
// Start state (tb_romsa_step): st_edge > 0 (s) runs the divider without a
// reset and places its count so that div_clk rises at the clock edge
// nearest st_edge - div_delay: at each clock edge until that one, the
// edges still to come are counted from the last clock period and the
// count set from them; div_clk stays low up to that edge, which so is the
// first divided edge.  st_edge < 0: none.
`timescale 1ps/1fs
// Delays are times the model computes at run time (a few may be 0).
/* verilator lint_off ZERODLY */
module rnm_divider (
  input  logic       clk,
  input  logic [4:0] n,
  input  logic       rst,
  input  real        st_edge,
  output logic       div_clk
);
  import rnm_pkg::*;
  `include "rnm_time.svh"
  logic q = 1'b1;       // div_clk before the path's delay
  logic q_out = 1'b1;
  bit   armed = 0, run = 0;
  int   cnt = 0, nd;
  real  t_out = 1e30;   // when q reaches div_clk (ps)
  logic wake = 0;
  bit   placed = 0;
  real  t_clk = -1.0;   // the last clock edge (s), while placing
  int   kk;

  initial div_clk = 1'b1;
  // the path's delay: q reaches div_clk div_delay later (q changes at most
  // once in two clock cycles, far more than div_delay, so one slot does)
  always @(q) if (loaded) begin
    q_out = q;
    t_out = now_ps() + div_delay * 1e12;
    fork begin
      #(t_out > now_ps() ? t_out - now_ps() : 0.0);
      wake = 1'b1;
    end join_none
  end

  always @(posedge wake) begin
    wake = 1'b0;
    if (now_ps() > t_out - 1e-3 && now_ps() < t_out + 1e-3) div_clk = q_out;
  end

  // edges, not levels: Verilator runs a level-sensitive block as logic,
  // at times of its own, and would re-arm the count
  always @(posedge rst) begin
    run = 0;
    armed = 0;
    q = 1'b1;
  end

  always @(negedge rst) armed = 1;

  always @(negedge clk) if (armed) begin
    armed = 0;
    run = 1;
    cnt = 0;
  end

  // a start state: the edges still to come to the placed one, kk, from
  // the last clock period; the count then makes the kk-th edge from now
  // the N-th (cnt reaches nd there)
  task automatic place();
    real t, per;
    t = now_s();
    if (t_clk > 0.0 && t - t_clk > 1e-12) begin
      per = t - t_clk;
      kk = int'($floor((st_edge - div_delay - t) / per + 0.5));
      if (kk < 0)
        $fatal(1, "rnm_divider: the divided edge to place at %g s comes before the ring's second tap edge", st_edge);
      cnt = ((nd - kk - 1) % nd + nd) % nd;
      run = 1;
      if (kk == 0) placed = 1;
    end
    t_clk = t;
  endtask

  always @(posedge clk) begin
    nd = $isunknown(n) ? 16 : (n >= 8 ? int'(n) : int'(n) + 8);
    if (st_edge > 0.0 && !placed && rst !== 1'b1) place();
    if (run) begin
      cnt++;
      if (cnt == 2) q = 1'b0;
      if (cnt >= nd) begin
        q = 1'b1;
        cnt = 0;
      end
      if (st_edge > 0.0 && !placed) q = 1'b0;      // the placed edge is the first
    end
  end
endmodule
