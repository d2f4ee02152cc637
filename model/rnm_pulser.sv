// rnm_pulser -- analog/pulser.sp: pulse high from each ref rising edge to the
// sampling instant, ref + samp_delay (the sampler holds at pulse's fall).
// The replica pulser of loop_core (REPLICA = 1) clocks the PFD; its edge is
// placed at samp_delay + pfd_offset, so the PFD's null is where the divided
// edge lands pfd_offset after the sampling instant (doc/model.md).
// pulseb is pulse's complement (its rising edge is the sampling instant).
// The pulse's own start (~27 ps after ref) does not matter here and is taken
// at the ref edge.  cgm_bias is folded in: en low, no pulses.
`timescale 1ps/1fs
// Delays are times the model computes at run time (a few may be 0).
/* verilator lint_off ZERODLY */
module rnm_pulser #(parameter bit REPLICA = 0) (
  input  logic ref_clk,
  input  logic en,
  output logic pulse,
  output logic pulseb
);
  import rnm_pkg::*;
  `include "rnm_time.svh"
  real  t_fall = 1e30;  // the sampling instant (ps)
  logic wake = 0;
  initial pulse = 1'b0;
  assign pulseb = ~pulse;

  always @(posedge ref_clk) if (loaded && en === 1'b1) begin
    pulse  = 1'b1;
    t_fall = now_ps() + (REPLICA ? samp_delay + pfd_offset : samp_delay) * 1e12;
    fork begin
      #(t_fall > now_ps() ? t_fall - now_ps() : 0.0);
      wake = 1'b1;
    end join_none
  end

  always @(posedge wake) begin
    wake = 1'b0;
    if (now_ps() > t_fall - 1e-3 && now_ps() < t_fall + 1e-3) pulse = 1'b0;
  end
endmodule
