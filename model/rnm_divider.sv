// rnm_divider -- analog/divider.sp: div_clk rises div_delay after every N-th
// rising edge of its clock (N = n for n >= 8, else n + 8).  After rst falls
// the count starts at the clock's first falling edge, so the first rise
// comes div_delay after the N-th rising edge that follows it; div_clk is high
// while rst holds the divider and falls div_delay after the 2nd rising edge
// of each period (high two clock cycles).
// clk is the ring's tap (ph2 inverted, rising at frac(p) = 3/4); div_delay
// covers the CML crossing to div_clk (cml2cmos and the retiming flop).
`timescale 1ps/1fs
// Delays are times the model computes at run time (a few may be 0).
/* verilator lint_off ZERODLY */
module rnm_divider (
  input  logic       clk,
  input  logic [4:0] n,
  input  logic       rst,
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

  always @(posedge clk) if (run) begin
    nd = $isunknown(n) ? 16 : (n >= 8 ? int'(n) : int'(n) + 8);
    cnt++;
    if (cnt == 2) q = 1'b0;
    if (cnt >= nd) begin
      q = 1'b1;
      cnt = 0;
    end
  end
endmodule
