// rnm_loop_filter -- analog/loop_filter.sp: C2 across vcp - vcn, R in series
// with C1 across it (differential values), fed by the gm and the pump.
// With a constant current i between events, and q = C2 vc + C1 u (u on C1),
// w = vc - u:
//   q(t) = q0 + i s
//   w(t) = w_inf + (w0 - w_inf) exp(-s/tau2),  w_inf = i R C1/(C1+C2),
//                                             tau2 = R C1 C2/(C1+C2)
//   vc   = (q + C1 w)/(C1+C2)
//        = vc0 + i/(C1+C2) s + C1 (w_inf - w0)/(C1+C2) (1 - exp(-s/tau2))
// The last line is the trajectory the ring integrates (ports vc_*).
// hold = 1 forces vc to the preset ladder's level and empties R (u = vc);
// the gm and pump currents then go into the switches. vsel[2:0]: 000 mid,
// 001 +dV, 010 -dV, 011 -3dV/4, 100 +dV/4, 101 +dV/2, 110 -dV/4, 111 -dV/2,
// with dV = lf_dv, the trim point the fit measured (the mean of its two
// sides): the ladder is a resistor string, so each level is its ratio of
// the trim point's.
// The hold's settling (tens of ns) is folded away.
// Start state (tb_romsa_step): st_t > 0 places vc = st_vc and C1's voltage
// u = st_vc1 at time st_t (s).  Until then, at every event, q and w are set
// so that the current the filter now has brings them there at st_t:
//   q = q_a - i (st_t - t),  w = w_inf + (w_a - w_inf) exp((st_t - t)/tau2)
// (q_a = C2 st_vc + C1 st_vc1, w_a = st_vc - st_vc1); st_t < 0: none.
`timescale 1ps/1fs
module rnm_loop_filter (
  input  real        i_gm,
  input  real        i_cp,
  input  logic       hold,
  input  logic [2:0] vsel,
  input  real        st_t, st_vc, st_vc1,
  output real        vc_t0, vc0, vc_slope, vc_exp, vc_tau,
  output real        vc
);
  import rnm_pkg::*;
  `include "rnm_time.svh"
  real t_f = 0.0, q = 0.0, w = 0.0, i = 0.0;
  real ct, tau2, s, w_inf, vh;

  // the ladder's level in units of dV; an unknown code gives mid
  function automatic real ladder(input logic [2:0] code);
    case (code)
      3'b001:  return  1.0;
      3'b010:  return -1.0;
      3'b011:  return -0.75;
      3'b100:  return  0.25;
      3'b101:  return  0.5;
      3'b110:  return -0.25;
      3'b111:  return -0.5;
      default: return  0.0;
    endcase
  endfunction

  initial begin
    vc_t0 = 0.0; vc0 = 0.0; vc_slope = 0.0; vc_exp = 0.0; vc_tau = 1.0; vc = 0.0;
  end

  always @(i_gm or i_cp or hold or vsel) if (loaded) begin
    ct   = lf_c1 + lf_c2;
    tau2 = lf_r * lf_c1 * lf_c2 / ct;
    // to now, on the current that flowed since the last event
    s = now_s() - t_f;
    w_inf = i * lf_r * lf_c1 / ct;
    q += i * s;
    w  = w_inf + (w - w_inf) * $exp(-s / tau2);
    t_f = now_s();
    if (hold === 1'b1) begin
      vh = ladder(vsel) * lf_dv;
      q = ct * vh;
      w = 0.0;
      i = 0.0;
    end else begin
      i = i_gm + i_cp;
      if (st_t > 0.0 && t_f < st_t) begin
        s = st_t - t_f;
        w_inf = i * lf_r * lf_c1 / ct;
        q = lf_c2 * st_vc + lf_c1 * st_vc1 - i * s;
        w = w_inf + (st_vc - st_vc1 - w_inf) * $exp(s / tau2);
      end
    end
    w_inf    = i * lf_r * lf_c1 / ct;
    vc       = (q + lf_c1 * w) / ct;
    vc_slope = i / ct;
    vc_exp   = lf_c1 * (w_inf - w) / ct;
    vc_tau   = tau2;
    vc0      = vc;
    vc_t0    = t_f;
  end
endmodule
