// rnm_gm -- analog/gm.sp: transconductor, its output into the filter.
//   i = isat tanh(g (vs + gm_offset) / isat),  g, isat at the trim code
//   (0..31; the gm is built to Gm0 (13 + code) / 22, the table holds what
//   the fit measured at each code)
// i > 0 flows into vcp and out of vcn (raises vc).  cgm_bias is folded in:
// en low, no current.  The current changes only when the held sample does,
// so the filter sees it constant between sampling instants.
`timescale 1ps/1fs
module rnm_gm (
  input  real        vs,
  input  logic [4:0] trim,
  input  logic       en,
  output real        i_gm
);
  import rnm_pkg::*;
  real x;
  initial i_gm = 0.0;

  always @(vs or trim or en) if (loaded) begin
    if (en !== 1'b1 || $isunknown(trim)) i_gm = 0.0;
    else begin
      x = gm_g[trim] * (vs + gm_offset) / gm_isat[trim];
      i_gm = gm_isat[trim] * $tanh(x);
    end
  end
endmodule
