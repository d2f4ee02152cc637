// tb_romsa_step -- the loop from a given state: romsa_core with the logic's
// outputs fixed (en = 1, hold = 0, div_rst = 0; fll_en, band, trim, n
// given), every state placed at the first sampling instant t0, then K
// sampling instants.
// Plusargs (SI units: s, V; all required, no defaults):
//   +params=FILE  the corner's parameter file
//   +cycles=K     sampling instants to report (1..4095)
//   +band=B +trim=T +n=N +fll_en=0|1   the logic's codes
//   +t0=S         the first sampling instant; the reference edge before it
//                 comes samp_delay earlier, and one every 4 ns on
//   +phase_err=S  ph0's rising crossing nearest t0, minus t0 (> 0: the
//                 crossing late), as the ring has it at t0: the kick of t0's
//                 own pulse (at the pulse's start, samp_delay before t0) is
//                 part of the state, and the sample at t0 sees this phase
//   +vc=V         vcp - vcn at t0
//   +vc1=V        C1's voltage at t0 (the R-C1 branch; vc1 = vc: no current in R)
//   +vs=V         the held sample (the gm's input) before t0
//   +div=S        the first divided rising edge, minus t0: the divider's
//                 count is placed on the ring's tap edge nearest it
//   +fll_active=0|1  fll_active before the first reference edge
// Every pulse after t0 takes samp_kick: the state is one a cycle of the
// loop's own has left (the transistor run's third instant or later), so no
// first-cycle kick is an input (+kick0 is refused).
// Times in the run are the given frame: model time is shifted so that the
// first instant is at t0 (the ring starts one reference cycle before the
// first reference edge, on the start state's trajectory).
// One line an instant k = 0..K-1:
//   ROMSA_STEP k t_k pe_k vc_k vs_k fll_k cycles_k div_k
// t_k the instant (s); pe_k ph0's rising crossing nearest t_k minus t_k
// (s); vc_k vcp - vcn at t_k (V); vs_k the sample taken at t_k (V); fll_k
// fll_active's report of the cycle from t_k (its level half a cycle after
// t_k+1); cycles_k ring cycles (tap edges) in [t_k, t_k+1); div_k the
// divided rising edge nearest t_k, within half a reference cycle, minus
// t_k (s), or "none".  Last line: ROMSA_STEP_END cycles=K.
`timescale 1ps/1fs
module tb_romsa_step;
  import rnm_pkg::*;
  localparam real T_REF_PS = 4000.0;     // 250 MHz
  localparam real T_EN_PS  = 4000.0;     // en rises, the ring starts
  localparam real E0_PS    = 8000.0;     // the first reference edge
  localparam int  MAXK     = 4096;

  logic       ref_clk = 0, en = 0, hold = 1, fll_en = 0, div_rst = 0;
  logic [2:0] vsel = 3'b000;
  logic [4:0] band = 0, n = 16;
  logic [4:0] trim = 9;
  real        ring_p0 = 0.0, st_cross = -1.0, st_samp = -1.0;
  real        st_vc = 0.0, st_vc1 = 0.0, st_vs = 0.0, st_div = -1.0;
  logic       st_fll = 0;
  logic       div_clk, fll_active, pulse, dclk, ph0, up, dn;
  real        vs, phase_err, vc, freq;
  int         ring_cycles, ring_count;

  romsa_core #(.PH0(1)) dut (
    .ref_clk(ref_clk), .en(en), .hold(hold), .vsel(vsel), .fll_en(fll_en), .div_rst(div_rst),
    .band(band), .trim(trim), .n(n),
    .ring_p0(ring_p0), .st_cross(st_cross), .st_samp(st_samp), .st_vc(st_vc), .st_vc1(st_vc1),
    .st_vs(st_vs), .st_div(st_div), .st_fll(st_fll),
    .div_clk(div_clk), .fll_active(fll_active),
    .pulse(pulse), .dclk(dclk), .ring_div16(), .ph0(ph0), .up(up), .dn(dn), .vs(vs),
    .phase_err(phase_err), .vc(vc), .freq(freq), .ring_cycles(ring_cycles), .ring_count(ring_count));

  // ---- the state's plusargs: every one required, each a plain number ----
  function automatic real arg_real(input string key);
    string s;
    if (!$value$plusargs({key, "=%s"}, s))
      $fatal(1, "tb_romsa_step: missing state key '%s' (give +%s=VALUE)", key, key);
    if (!is_real_token(s))
      $fatal(1, "tb_romsa_step: state key '%s': '%s' is not a number", key, s);
    return to_real(s);
  endfunction

  function automatic int arg_int(input string key, input int lo, input int hi);
    string s;
    int v;
    if (!$value$plusargs({key, "=%s"}, s))
      $fatal(1, "tb_romsa_step: missing state key '%s' (give +%s=VALUE)", key, key);
    if (!is_int_token(s))
      $fatal(1, "tb_romsa_step: state key '%s': '%s' is not a whole number", key, s);
    v = int'(to_real(s));
    if (v < lo || v > hi)
      $fatal(1, "tb_romsa_step: state key '%s' = %0d out of %0d..%0d", key, v, lo, hi);
    return v;
  endfunction

  real t0, pe0, div0, t0m, shift;
  int  cycles;

  // ---- reference: first rising edge at E0_PS ----
  initial begin
    #(E0_PS);
    forever begin
      ref_clk = 1'b1;
      #(T_REF_PS / 2);
      ref_clk = 1'b0;
      #(T_REF_PS / 2);
    end
  end

  initial begin
    real f0;
    cycles = arg_int("cycles", 1, MAXK - 1);
    #1;                                   // the core has read its parameters
    if (!loaded) $fatal(1, "tb_romsa_step: the parameter file was not read");
    if (t_ref - T_REF_PS * 1e-12 > 1e-12 || T_REF_PS * 1e-12 - t_ref > 1e-12)
      $fatal(1, "tb_romsa_step: t_ref %g s, the bench runs a 4 ns reference", t_ref);
    band   = 5'(arg_int("band", 0, 31));
    trim   = 5'(arg_int("trim", 0, 31));
    n      = 5'(arg_int("n", 14, 18));
    fll_en = 1'(arg_int("fll_en", 0, 1));
    st_fll = 1'(arg_int("fll_active", 0, 1));
    t0     = arg_real("t0");
    pe0    = arg_real("phase_err");
    st_vc  = arg_real("vc");
    st_vc1 = arg_real("vc1");
    st_vs  = arg_real("vs");
    div0   = arg_real("div");
    if ($test$plusargs("kick0="))
      $fatal(1, "tb_romsa_step: +kick0 is no input: start from a state after the loop's own first cycles");
    // the first instant in model time, as the pulser's delay lands (fs)
    t0m   = E0_PS + $floor(samp_delay * 1e15 + 0.5) * 1e-3;
    shift = t0 - t0m * 1e-12;
    f0 = ring_freq(int'(band), st_vc);
    if (f0 <= 0.0) $fatal(1, "tb_romsa_step: ring frequency %g Hz at band %0d, vc %g V", f0, band, st_vc);
    if (pe0 >= 0.5 / f0 || pe0 <= -0.5 / f0)
      $fatal(1, "tb_romsa_step: phase_err = %g s is not the crossing nearest t0 (half a ring period is %g s)",
             pe0, 0.5 / f0);
    if (div0 <= -T_REF_PS * 0.5e-12 || div0 >= 2.0 * T_REF_PS * 1e-12)
      $fatal(1, "tb_romsa_step: div = %g s: the first divided edge must lie in (-2 ns, 8 ns) of t0", div0);
    st_samp  = t0m * 1e-12;
    st_cross = st_samp + pe0;
    st_div   = st_samp + div0;
    #(T_EN_PS - 1.0);
    // the macro on and the loop closed: the filter's release is its first
    // event, which places its state
    en   = 1'b1;
    hold = 1'b0;
  end

  // ---- records, one an instant ----
  real t_s [MAXK], vc_s [MAXK], vs_s [MAXK];
  real x_prev [MAXK], x_next [MAXK], d_prev [MAXK], d_next [MAXK];
  int  cyc [MAXK], fll_s [MAXK];
  int  k = 0, count = 0, want_x = -1, want_d = -1, k_fork, j_vs, j_rep;
  real last_x = -1.0, last_d = -1.0, t_now;

  always @(posedge ph0) begin
    last_x = $realtime;
    if (want_x >= 0) begin x_next[want_x] = last_x; want_x = -1; end
  end
  always @(posedge div_clk) if (en === 1'b1) begin
    last_d = $realtime;
    if (want_d >= 0) begin d_next[want_d] = last_d; want_d = -1; end
  end
  always @(posedge dclk) count++;

  // the nearest of two edges to t (ps): s, or 1e30 when neither is within lim
  function automatic real nearest(input real t, input real a, input real b, input real lim);
    real da, db;
    da = a >= 0.0 ? t - a : 1e30;
    db = b >= 0.0 ? b - t : 1e30;
    if (da <= db && da <= lim) return -da * 1e-12;
    if (db < da && db <= lim) return db * 1e-12;
    return 1e30;
  endfunction

  task automatic write_line(input int j);
    real pe, dv;
    pe = nearest(t_s[j], x_prev[j], x_next[j], 1e29);
    dv = nearest(t_s[j], d_prev[j], d_next[j], T_REF_PS / 2);
    if (pe > 1e29) $fatal(1, "tb_romsa_step: no ph0 crossing around instant %0d", j);
    if (dv > 1e29)
      $display("ROMSA_STEP %0d %.12e %.9e %.12e %.12e %0d %0d none", j, t_s[j] * 1e-12 + shift, pe,
               vc_s[j], vs_s[j], fll_s[j], cyc[j]);
    else
      $display("ROMSA_STEP %0d %.12e %.9e %.12e %.12e %0d %0d %.9e", j, t_s[j] * 1e-12 + shift, pe,
               vc_s[j], vs_s[j], fll_s[j], cyc[j], dv);
  endtask

  always @(negedge pulse) if (en === 1'b1) begin
    t_now = $realtime;
    if (k > 0) begin
      cyc[k-1] = count;
      if (want_x >= 0) $fatal(1, "tb_romsa_step: no ph0 crossing in the cycle after instant %0d", want_x);
    end
    count = 0;
    if (k < MAXK) begin
      t_s[k]    = t_now;
      // vc at the instant from the filter's trajectory (it is continuous, so
      // the same before and after the sample's own event)
      vc_s[k]   = traj_v(dut.u_lf.vc0, dut.u_lf.vc_slope, dut.u_lf.vc_exp, dut.u_lf.vc_tau,
                         t_now * 1e-12 - dut.u_lf.vc_t0);
      x_prev[k] = last_x;
      x_next[k] = -1.0;
      d_prev[k] = last_d;
      d_next[k] = -1.0;
      want_x = k;
      want_d = k;
    end
    // the children start once this block has run on (k is then k + 1), so
    // they take the instant from k_fork before their first delay
    k_fork = k;
    fork
      begin
        j_vs = k_fork;
        #1;                    // the sampler has taken this instant
        if (j_vs < MAXK) vs_s[j_vs] = vs;
      end
      begin
        j_rep = k_fork - 1;
        #(T_REF_PS / 2);       // fll_active has reported the cycle before
        if (j_rep >= 0 && j_rep < MAXK) begin
          fll_s[j_rep] = (fll_active === 1'b1) ? 1 : 0;
          write_line(j_rep);
        end
        if (j_rep == cycles - 1) begin
          $display("ROMSA_STEP_END cycles=%0d", cycles);
          $finish;
        end
      end
    join_none
    k++;
  end
endmodule
