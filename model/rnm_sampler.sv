// rnm_sampler -- analog/sampler.sp: track and hold of ph0.
//   u_k = r a sin(2 pi (m - p(s_k))),  r = ring_slew_ratio,
//   w_k = u_k + e u_k^2,  e = samp_acq_even (the capture's even part: the
//   switch on the lower hold node opens first),
//   v_k = v_k-1 + alpha (w_k - v_k-1),  alpha = samp_acq_up (w_k > v_k-1)
//   or samp_acq_dn (the held value relaxes back towards the last one after
//   the switches open; model/fit.py, measure_acq),
// m the whole number of ring cycles nearest p(s_k): positive when ph0's
// rising crossing comes after the sampling instant (inp takes ph0n in
// loop_core).  The value is held until the next sample: the zero-order hold
// that gives the loop its half-cycle delay.
// ph0_* come from the ring at the sampling instant (its pulse's fall).
// phase_err (observation): ph0's crossing minus the sampling instant (s),
// (m - p)/f at the sampled frequency.
// st_vs: the value held before the first sample (a start state,
// tb_romsa_step; 0 for a cold start).
`timescale 1ps/1fs
module rnm_sampler (
  input  real ph0_p, ph0_f, ph0_a,
  input  real st_vs,
  output real vs,
  output real phase_err
);
  import rnm_pkg::*;
  real m, u, w;
  bit  sampled = 0;
  initial begin vs = 0.0; phase_err = 0.0; end
  always @(st_vs) if (!sampled) vs = st_vs;

  always @(ph0_p or ph0_f or ph0_a) if (loaded && ph0_f > 0.0) begin
    sampled = 1;
    m = $floor(ph0_p + 0.5);
    u = ring_slew_ratio * ph0_a * $sin(2.0 * 3.14159265358979323846 * (m - ph0_p));
    w = u + samp_acq_even * u * u;
    vs = vs + (w > vs ? samp_acq_up : samp_acq_dn) * (w - vs);
    phase_err = (m - ph0_p) / ph0_f;
  end
endmodule
