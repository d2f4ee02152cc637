// rnm_gm -- analog/gm.sp: transconductor, its output into the filter.
//   i = isat tanh(g (vs + gm_offset) / isat),  g, isat at the trim code
//   (0..31; the gm is built to Gm0 (13 + code) / 22, the table holds what
//   the fit measured at each code)
// i > 0 flows into vcp and out of vcn (raises vc).  cgm_bias is folded in:
// en low, no current.  The current changes only when the held sample does,
// so the filter sees it constant between sampling instants.
// cm_tgt: the outputs' common mode's target (V, relative to lock), even in
// the input, which the CMFB does not hold (rnm_pkg::cm_target); the ring
// follows it.
`timescale 1ps/1fs
module rnm_gm (
  input  real        vs,
  input  logic [4:0] trim,
  input  logic       en,
  output real        i_gm,
  output real        cm_tgt
);
  import rnm_pkg::*;
  real x;
  initial begin i_gm = 0.0; cm_tgt = 0.0; end

  always @(vs or trim or en) if (loaded) begin
    if (en !== 1'b1 || $isunknown(trim)) begin
      i_gm = 0.0;
      cm_tgt = 0.0;
    end else begin
      x = gm_g[trim] * (vs + gm_offset) / gm_isat[trim];
      i_gm = gm_isat[trim] * $tanh(x);
      cm_tgt = cm_target(vs, int'(trim));
    end
  end
endmodule
