`timescale 1ns / 1fs
// Crude behavioural stand-in for the PLL macro, for developing the control
// logic: a ring whose frequency follows band and control, a divider with
// reset, and a linear phase loop whose fll_active flags a divided edge more
// than a dead zone from its reference edge. It is not the project's model.
module pll_standin (
  input  logic       ref_clk,
  input  logic       en,
  input  logic [4:0] band,
  input  logic [4:0] trim,
  input  logic [4:0] n,
  input  logic       hold,
  input  logic [2:0] vsel,
  input  logic       fll_en,
  input  logic       div_rst,
  output logic       div_clk,
  output logic       fll_active,
  output logic       ring_div16
);
  // ring: bands geometric from 7 GHz (band 0) down to 2.2 GHz (band 31)
  real f_top     = 7.0e9;
  real f_bottom  = 2.2e9;
  real f_mult    = 1.0;     // scale of every band (disturbances, set-ups)
  real kvco_rel  = 0.365;   // Kvco / f, 1/V: 1.46 GHz/V at 4 GHz
  real kvco_abs  = 0.0;     // Hz/V, used instead of kvco_rel when not zero
  real dv        = 0.1;     // trim points, V
  real t_ref     = 4.0;     // ns
  real div_delay = 0.08;    // ns, ring crossing to div_clk
  real dead_zone = 0.062;   // ns, a quarter of a 4 GHz period

  // Loop: at each divided edge x (ns) is its skew from its reference edge,
  // vc_int += ki gm x and vc_prop = kp gm x, with gm the trim's Gm / Gm0.
  // At 4 GHz and code 9 (Gm0) the loop poles sit near 0.93 a cycle.
  real ki = 0.0067;         // V/ns
  real kp = 0.094;          // V/ns
  real vc_int  = 0.0;
  real vc_prop = 0.0;

  localparam real STEP = 0.05;  // ns, longest integration step

  real phase     = 0.0;     // ring cycles at t_phase
  real t_phase   = 0.0;     // ns
  real f_phase   = 0.0;     // Hz, the frequency since t_phase
  real next_edge = 0.0;     // ring phase of the next divided edge
  real t_open    = 0.0;     // ns, the reference edge the divider left reset on
  int  edges     = 0;
  bit  running   = 1'b0;

  function automatic real band_freq(input int code);
    return f_mult * f_top * ((f_bottom / f_top) ** (code / 31.0));
  endfunction

  function automatic real kvco(input int code);
    return (kvco_abs != 0.0) ? kvco_abs : kvco_rel * band_freq(code);
  endfunction

  // the filter's preset ladder, in units of dV
  function automatic real ladder();
    case (vsel)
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

  function automatic real control();
    if (hold) return ladder() * dv;
    return vc_int + vc_prop;
  endfunction

  function automatic real ring_freq();
    real f;
    if (en !== 1'b1) return 0.0;
    f = band_freq(band) + kvco(band) * control();
    return (f > 0.0) ? f : 0.0;
  endfunction

  // the count difference the trim should see on a band, in counts
  function automatic real ideal_delta(input int code);
    return 96.0 * kvco(code) * 2.0 * dv / (n * 1.0e9 / t_ref);
  endfunction

  // the control at which a band runs at N x f_ref (V)
  function automatic real lock_control(input int code);
    return (n * 1.0e9 / t_ref - band_freq(code)) / kvco(code);
  endfunction

  always @(posedge div_rst) begin
    running = 1'b0;
    div_clk = 1'b0;
  end

  // The divider counts ring crossings from its release; the first divided
  // edge is the n-th.
  always @(negedge div_rst) begin
    running   = 1'b1;
    next_edge = $floor(phase + f_phase * ($realtime - t_phase) * 1.0e-9) + n;
    t_open    = $realtime;
    edges     = 0;
  end

  // the filter's hold presets C1, so the loop starts from the held control
  always @(posedge hold) begin
    vc_int  = 0.0;
    vc_prop = 0.0;
  end

  always @(negedge hold) begin
    vc_int  = ladder() * dv;
    vc_prop = 0.0;
  end

  always @(negedge fll_en) fll_active = 1'b0;

  task automatic divided_edge();
    real x, gm, period;
    period = n / ring_freq() * 1.0e9;
    div_clk <= #(div_delay) 1'b1;
    div_clk <= #(div_delay + 0.4 * period) 1'b0;
    edges = edges + 1;
    if (fll_en === 1'b1) begin
      x  = $realtime + div_delay - (t_open + edges * t_ref);
      gm = (13.0 + trim) / 22.0;
      // a late divided edge raises the control and speeds the ring
      vc_int     = vc_int + ki * gm * x;
      vc_prop    = kp * gm * x;
      fll_active = (x > dead_zone) || (x < -dead_zone);
    end
  endtask

  // the macro's ring_div16: the ring at the frequency of the moment,
  // divided by 16, held low while en is low
  initial begin
    real f;
    ring_div16 = 1'b0;
    forever begin
      f = ring_freq();
      if (en === 1'b1 && f > 0.0) begin
        #(8.0e9 / f);
        ring_div16 = en === 1'b1 ? ~ring_div16 : 1'b0;
      end else begin
        ring_div16 = 1'b0;
        #(STEP);
      end
    end
  end

  initial begin
    real f, dt;
    div_clk    = 1'b0;
    fll_active = 1'b0;
    forever begin
      f       = ring_freq();
      f_phase = f;
      t_phase = $realtime;
      if (running && f > 0.0 && (next_edge - phase) / f * 1.0e9 <= STEP) begin
        dt = (next_edge - phase) / f * 1.0e9;
        #(dt);
        phase = next_edge;
        divided_edge();
        next_edge = next_edge + n;
      end else begin
        #(STEP);
        phase = phase + f * STEP * 1.0e-9;
      end
    end
  end
endmodule
