// romsa_model -- romsa's real-number model: the blocks of analog/romsa_pll.sp
// (loop_core's blocks inlined) as their equations, wired as there, with the
// control logic romsa_ctrl inside it.  Event-driven: reference edges,
// sampling instants, ring tap edges, divided-clock edges and the pump's
// pulse edges; between events every state moves by its closed form.
// Folded away: swing_bias (into the ring's en), cgm_bias (into the gm's,
// pulsers' and pump's en), the cml2cmos buffers (the divider's clock is ph2
// inverted, its buffer delay is in div_delay; clk_out is not modelled).
// Parameters: +params=FILE (doc/model.md), read at time 0.
// Plusarg +rnm_no_lock_checks turns off the checks made while locked (for
// benches that disturb a locked loop on purpose).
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
  logic [3:0] trim;
  logic [1:0] vsel;
  // ---- analog nets ----
  logic pulse, pulseb, pref, prefb, ph2, dclk, up, dn, fll_active;
  real  vc_t0, vc0, vc_slope, vc_exp, vc_tau;
  real  ph0_p, ph0_f, ph0_a, vs, i_gm, i_cp;

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "romsa_model: no parameter file: give +params=FILE");
    read_params(file);
  end

  romsa_ctrl u_ctrl (
    .pclk(ref_clk), .presetn(presetn),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .en(en), .band(band), .trim(trim), .n(n), .hold(hold), .vsel(vsel),
    .fll_en(fll_en), .div_rst(div_rst), .div_clk(div_clk),
    .fll_active(fll_active), .locked(locked));

  // loop_core
  rnm_pulser #(.REPLICA(0)) u_pul (.ref_clk(ref_clk), .en(en), .pulse(pulse), .pulseb(pulseb));
  rnm_pulser #(.REPLICA(1)) u_rep (.ref_clk(ref_clk), .en(en), .pulse(pref), .pulseb(prefb));
  rnm_sampler u_sam (.ph0_p(ph0_p), .ph0_f(ph0_f), .ph0_a(ph0_a), .vs(vs), .phase_err(phase_err));
  rnm_gm u_gm (.vs(vs), .trim(trim), .en(en), .i_gm(i_gm));
  rnm_loop_filter u_lf (.i_gm(i_gm), .i_cp(i_cp), .hold(hold), .vsel(vsel),
    .vc_t0(vc_t0), .vc0(vc0), .vc_slope(vc_slope), .vc_exp(vc_exp), .vc_tau(vc_tau), .vc(vc));
  rnm_pfd_dz u_pfd (.ref_clk(prefb), .div(div_clk), .en(fll_en), .band(band),
    .up(up), .dn(dn), .fll_active(fll_active));
  rnm_cp u_cp (.up(up), .dn(dn), .en(fll_en), .trim(trim), .i_cp(i_cp));
  // ring, its tap buffer (Xbdiv: ph2n, ph2p) and the divider
  rnm_ring u_ring (.vc_t0(vc_t0), .vc0(vc0), .vc_slope(vc_slope), .vc_exp(vc_exp), .vc_tau(vc_tau),
    .band(band), .en(en), .samp(pulse),
    .ph0_p(ph0_p), .ph0_f(ph0_f), .ph0_a(ph0_a), .ph2(ph2), .freq(freq));
  assign dclk = ~ph2;
  rnm_divider u_div (.clk(dclk), .n(n), .rst(div_rst), .div_clk(div_clk));

  // ---- ring cycles a reference cycle: tap edges between sampling instants
  // (in lock they sit T/4 before them, so the count does not jitter) ----
  initial begin ring_cycles = 0; ring_count = 0; end
  always @(posedge dclk) ring_cycles++;
  always @(negedge pulse) begin
    ring_count  = ring_cycles;
    ring_cycles = 0;
  end

  // ---- checks ----
  int   n_errors = 0;
  bit   lock_checks = 1;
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
    if (t_prev >= 0.0 && (t_edge - t_prev - t_ref > 1e-12 || t_prev - t_edge + t_ref > 1e-12))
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
