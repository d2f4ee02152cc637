// romsa_core -- the blocks of analog/romsa_pll.sp (loop_core's inlined) as
// their equations, wired as there, with the control logic's outputs as
// inputs: romsa_model is this core with romsa_ctrl driving it, and
// tb_romsa_step drives it with fixed codes from a start state.
// Event-driven: reference edges, sampling instants, ring tap edges,
// divided-clock edges and the pump's pulse edges; between events every
// state moves by its closed form.
// Folded away: swing_bias (into the ring's en), cgm_bias (into the gm's,
// pulsers' and pump's en), the cml2cmos buffers (the divider's clock is ph2
// inverted, its buffer delay is in div_delay; clk_out is not modelled).
// Parameters: +params=FILE (doc/model.md), read at time 0.
// Start state (st_*): each < 0 (st_fll 0) leaves its block as a cold start
// has it; tb_romsa_step sets them (doc/model.md, "Start state").
// PH0 = 1 makes ph0's edges events and drives ph0 (an observation).
`timescale 1ps/1fs
module romsa_core #(parameter bit PH0 = 0) (
  input  logic        ref_clk,        // 250 MHz reference
  // the logic's outputs
  input  logic        en,
  input  logic        hold,
  input  logic [2:0]  vsel,
  input  logic        fll_en,
  input  logic        div_rst,
  input  logic [4:0]  band,
  input  logic [4:0]  trim,
  input  logic [4:0]  n,
  // start state (times in s of simulation time, voltages differential)
  input  real         ring_p0,        // ring phase (cycles) at en's rise
  input  real         st_cross,       // a rising crossing of ph0 to place
  input  real         st_samp,        // the first sampling instant
  input  real         st_vc,          // vc at st_samp
  input  real         st_vc1,         // C1's voltage at st_samp
  input  real         st_vs,          // the held sample before st_samp
  input  real         st_div,         // a divided rising edge to place
  input  logic        st_fll,         // fll_active before the first reference edge
  // to the logic
  output logic        div_clk,
  output logic        fll_active,
  // observations
  output logic        pulse,          // the main pulser's pulse (falls at the sampling instant)
  output logic        dclk,           // the divider's clock, ph2 inverted
  output logic        ring_div16,     // the ring's phase / 16 (the watchdog's clock)
  output logic        ph0,            // ph0p > ph0n (PH0 = 1 only)
  output logic        up,
  output logic        dn,
  output real         vs,             // V: the held sample
  output real         phase_err,      // s: ph0's crossing minus the last sampling instant
  output real         vc,             // V: vcp - vcn at the filter's last event
  output real         freq,           // Hz: ring frequency at the ring's last event
  output int          ring_cycles,    // ring cycles since the last sampling instant
  output int          ring_count      // ring cycles in the last whole reference cycle
);
  import rnm_pkg::*;

  logic pulseb, pref, prefb, ph2;
  real  vc_t0, vc0, vc_slope, vc_exp, vc_tau;
  real  ph0_p, ph0_f, ph0_a, i_gm, i_cp;
  real  cm_tgt;                     // V: the control's common mode's target (rnm_gm)

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "romsa_model: no parameter file: give +params=FILE");
    read_params(file);
  end

  // loop_core
  rnm_pulser #(.REPLICA(0)) u_pul (.ref_clk(ref_clk), .en(en), .pulse(pulse), .pulseb(pulseb));
  rnm_pulser #(.REPLICA(1)) u_rep (.ref_clk(ref_clk), .en(en), .pulse(pref), .pulseb(prefb));
  rnm_sampler u_sam (.ph0_p(ph0_p), .ph0_f(ph0_f), .ph0_a(ph0_a), .st_vs(st_vs), .vs(vs),
    .phase_err(phase_err));
  rnm_gm u_gm (.vs(vs), .trim(trim), .en(en), .i_gm(i_gm), .cm_tgt(cm_tgt));
  rnm_loop_filter u_lf (.i_gm(i_gm), .i_cp(i_cp), .hold(hold), .vsel(vsel),
    .st_t(st_samp), .st_vc(st_vc), .st_vc1(st_vc1),
    .vc_t0(vc_t0), .vc0(vc0), .vc_slope(vc_slope), .vc_exp(vc_exp), .vc_tau(vc_tau), .vc(vc));
  rnm_pfd_dz u_pfd (.ref_clk(prefb), .div(div_clk), .en(fll_en), .band(band), .st_fll(st_fll),
    .up(up), .dn(dn), .fll_active(fll_active));
  rnm_cp u_cp (.up(up), .dn(dn), .en(fll_en), .trim(trim), .i_cp(i_cp));
  // ring, its tap buffer (Xbdiv: ph2n, ph2p) and the divider
  rnm_ring #(.PH0(PH0)) u_ring (.vc_t0(vc_t0), .vc0(vc0), .vc_slope(vc_slope), .vc_exp(vc_exp),
    .vc_tau(vc_tau), .band(band), .en(en), .samp(pulse),
    .p_start(ring_p0), .st_cross(st_cross), .st_samp(st_samp), .cm_tgt(cm_tgt),
    .ph0_p(ph0_p), .ph0_f(ph0_f), .ph0_a(ph0_a), .ph0(ph0), .ph2(ph2), .freq(freq));
  assign dclk = ~ph2;
  rnm_divider u_div (.clk(dclk), .n(n), .rst(div_rst), .st_edge(st_div), .div_clk(div_clk));

  // ring_div16 (analog/ring_div16.sp): four toggle stages that en low holds
  // at 0 and that step at each ring cycle, so the first cycle sets them all
  // and out rises; out is high for 8 ring cycles of 16. The leaf sits on a
  // dummy tap (ph1, rising 1/8 of a cycle after ph0); here it steps at
  // dclk's rise (ph2 inverted, 3/4 of a cycle): a fixed offset of 3/8 of a
  // ring cycle, which no watchdog figure reads, and no event of its own.
  logic [3:0] rd16;
  always @(posedge dclk or negedge en)
    if (!en) rd16 <= 4'd0;
    else     rd16 <= rd16 - 4'd1;
  assign ring_div16 = rd16[3];

  // ---- ring cycles a reference cycle: tap edges between sampling instants
  // (in lock they sit T/4 before them, so the count does not jitter) ----
  initial begin ring_cycles = 0; ring_count = 0; end
  always @(posedge dclk) ring_cycles++;
  always @(negedge pulse) begin
    ring_count  = ring_cycles;
    ring_cycles = 0;
  end
endmodule
