// rnm_cp -- analog/cp.sp: the FLL helper's pump.
//   i = cp_i(trim) (up - dn)
// up drives current into vcp and out of vcn (raises vc).  Its bias is the
// gm's line: it copies the trimmed stage-2 tail, so cp_i follows the trim
// code (0..31) as the gm's isat does (the ibias port here is trim).
// en (fll_en) low: no current.
`timescale 1ps/1fs
module rnm_cp (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic [4:0] trim,
  output real        i_cp
);
  import rnm_pkg::*;
  initial i_cp = 0.0;

  always @(up or dn or en or trim) if (loaded) begin
    if (en !== 1'b1 || $isunknown(trim)) i_cp = 0.0;
    else i_cp = cp_i_a[trim] * ((up === 1'b1 ? 1.0 : 0.0) - (dn === 1'b1 ? 1.0 : 0.0));
  end
endmodule
