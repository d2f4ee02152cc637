// romsa_model -- romsa's real-number model: romsa_core (the blocks of
// analog/romsa_pll.sp as their equations) driven by the control logic
// romsa_ctrl, as in the macro, and the model's checks. The logic's
// ring_div16 is the core's: the ring's phase divided by 16 (clk_out is not
// modelled; it carries the same ring).
// Parameters: +params=FILE (doc/model.md), read at time 0.
// Plusarg +rnm_no_lock_checks turns off the checks made while locked (for
// benches that disturb a locked loop on purpose); ref_period_check = 0 (a
// bench's own variable) turns off the check of the reference's period, for
// a bench that runs it off 250 MHz on purpose; +ring_p0=P sets the
// ring's phase at en's rise to P cycles (0 unless given: a sweep of the
// start phase).
`timescale 1ps/1fs
module romsa_model (
  input  logic        ref_clk,        // 250 MHz reference; pclk of the logic
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        locked,
  output logic        div_clk,
  output real         phase_err,      // s: ph0's crossing minus the last sampling instant
  output real         vc,             // V: vcp - vcn at the filter's last event
  output real         freq,           // Hz: ring frequency at the ring's last event
  output int          ring_cycles,    // ring cycles since the last sampling instant
  output int          ring_count      // ring cycles in the last whole reference cycle
);
  import rnm_pkg::*;
  `include "rnm_time.svh"

  // ---- the logic's outputs ----
  logic       en, hold, fll_en, div_rst;
  logic [4:0] band, n;
  logic [4:0] trim;
  logic [2:0] vsel;
  // ---- from the core ----
  logic pulse, dclk, ph0, up, dn, fll_active, ring_div16;
  real  vs;
  real  ring_p0 = 0.0;

  initial begin
    string s;
    if ($value$plusargs("ring_p0=%s", s)) begin
      if (!is_real_token(s)) $fatal(1, "romsa_model: +ring_p0=%s is not a number", s);
      ring_p0 = to_real(s);
    end
  end

  romsa_ctrl u_ctrl (
    .pclk(ref_clk), .presetn(presetn),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .en(en), .band(band), .trim(trim), .n(n), .hold(hold), .vsel(vsel),
    .fll_en(fll_en), .div_rst(div_rst), .div_clk(div_clk),
    .fll_active(fll_active), .ring_div16(ring_div16), .locked(locked));

  romsa_core u_core (
    .ref_clk(ref_clk), .en(en), .hold(hold), .vsel(vsel), .fll_en(fll_en), .div_rst(div_rst),
    .band(band), .trim(trim), .n(n),
    .ring_p0(ring_p0), .st_cross(-1.0), .st_samp(-1.0), .st_vc(0.0), .st_vc1(0.0), .st_vs(0.0),
    .st_div(-1.0), .st_fll(1'b0),
    .div_clk(div_clk), .fll_active(fll_active),
    .pulse(pulse), .dclk(dclk), .ring_div16(ring_div16), .ph0(ph0), .up(up), .dn(dn), .vs(vs),
    .phase_err(phase_err), .vc(vc), .freq(freq), .ring_cycles(ring_cycles), .ring_count(ring_count));

  // ---- checks ----
  int   n_errors = 0;
  bit   lock_checks = 1;
  bit   ref_period_check = 1;
  logic locked_q = 0;
  logic [4:0] band_lock, n_q;
  int   nd, n_wait = 0;
  initial if ($test$plusargs("rnm_no_lock_checks")) lock_checks = 0;

  task automatic fail(input string msg);
    real t;
    t = now_ps();
    n_errors++;
    $error("romsa_model check at %0.3f ns: %s", t * 1e-3, msg);
  endtask

  real  t_edge = -1.0, t_prev;
  always @(posedge ref_clk) if (presetn === 1'b1) begin
    // the bench's reference against t_ref (the PFD and sampler assume it)
    t_prev = t_edge;
    t_edge = now_s();
    if (ref_period_check && t_prev >= 0.0 && (t_edge - t_prev - t_ref > 1e-12 || t_prev - t_edge + t_ref > 1e-12))
      fail($sformatf("reference period %.4g s, t_ref %.4g s", t_edge - t_prev, t_ref));
    nd = n >= 8 ? int'(n) : int'(n) + 8;
    if (lock_checks && locked_q === 1'b1 && locked === 1'b1) begin
      if (fll_active !== 1'b0)
        fail("fll_active high while locked");
      if (ring_count != nd)
        fail($sformatf("%0d ring cycles in a reference cycle while locked at N = %0d", ring_count, nd));
      if (band !== band_lock)
        fail($sformatf("band moved from %0d to %0d while locked", band_lock, band));
    end
    // n changes only at a sequence start: the loop not locked, and the
    // divider held in reset within the cycle it changes or the next
    if (n !== n_q && !$isunknown(n_q)) begin
      if (locked_q === 1'b1) fail($sformatf("n changed from %0d to %0d while locked", n_q, n));
      n_wait = 2;
    end
    if (n_wait > 0) begin
      if (div_rst === 1'b1) n_wait = 0;
      else if (--n_wait == 0) fail($sformatf("n changed to %0d without a divider reset (not at a sequence start)", n));
    end
    if (locked === 1'b1 && locked_q !== 1'b1) band_lock = band;
    locked_q = locked;
    n_q = n;
  end
endmodule
