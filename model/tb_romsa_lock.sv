// tb_romsa_lock -- cold start to lock on the model: program N through APB,
// start the sequence, wait for locked at most +max_cycles reference cycles
// from reset release, then read BAND, TRIM and STATUS back.
// After lock it runs +hold_cycles (32) more cycles, so the model's checks
// on a locked loop see it.
// Plusargs: +params=FILE (the corner), +n=N (16), +max_cycles=C (750),
// +hold_cycles=H (32), +trace=FILE (one line a reference cycle: t, vc, f,
// phase error, ring count, fll_active, divided edge minus sampling
// instant; SI units), +ring_p0=P (the ring's phase at en's rise, cycles;
// 0), +ctrl=V (CTRL's value for the start, decimal: 3 enable and start,
// 27 = 0x1B adds band_manual and trim_manual), +band=B and +trim=T (written to BAND and
// TRIM before the start when given: the manual codes).
// Last line: "ROMSA_LOCK locked=.. lock_us=.. band=.. trim=.. trim_fail=..
// band_fail=.. n=.. errors=.. f_close=.. vc_close=.. fll_tail=..
// skew_close=.. skew_pulse=.. vc_lo=.. vc_hi=.." (model/sim.py reads it):
// f_close and
// vc_close are the ring's frequency (Hz) and the control (V) where the loop
// closes (hold's fall; 0 if it never does), fll_tail the cycles with
// fll_active high in the last 64 of the run, skew_close the first divided
// edge after the closing minus its sampling instant (s), skew_pulse the same
// in the last cycle with a pump pulse after the closing (none: no pulse),
// vc_lo and vc_hi the control's extremes after the closing (V, read at the
// reference edges); then "acquire_cycles=.. acquire_fail=.. ref_lost=..":
// reference cycles from the last closing to locked (-1: no lock),
// STATUS's two bits, and "searched=..": the band the search ended on (-1:
// no search, BAND manual).
`timescale 1ps/1fs
module tb_romsa_lock;
  localparam real T_REF_PS = 4000.0;     // 250 MHz
  logic        ref_clk = 0, presetn = 0;
  logic        psel = 0, penable = 0, pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic        pready, pslverr, locked, div_clk;
  real         phase_err, vc, freq;
  int          ring_cycles, ring_count;
  int          n = 16, max_cycles = 750, hold_cycles = 32, cycles = 0, tf = 0;
  int          ctrl = 3, man_band = -1, man_trim = -1;
  real         f_close = 0.0, vc_close = 0.0;
  bit          fll_hist [64];
  int          fll_at = 0;
  real         t_rel, t_lock = -1.0, t_close = -1.0;
  int          searched = -1;
  logic [31:0] rd_band, rd_trim, rd_status;
  string       trace;

  romsa_model dut (
    .ref_clk(ref_clk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .locked(locked), .div_clk(div_clk), .phase_err(phase_err), .vc(vc), .freq(freq),
    .ring_cycles(ring_cycles), .ring_count(ring_count));

  always #(T_REF_PS / 2) ref_clk = ~ref_clk;

  // APB: set-up phase then access phase, driven on the falling edge
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(negedge ref_clk);
    psel = 1; pwrite = 1; paddr = a; pwdata = d; penable = 0;
    @(negedge ref_clk);
    penable = 1;
    @(posedge ref_clk);
    if (pslverr) $fatal(1, "tb: APB write of 0x%08x to 0x%02x refused (PSLVERR)", d, a);
    @(negedge ref_clk);
    psel = 0; penable = 0; pwrite = 0;
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
    @(negedge ref_clk);
    psel = 1; pwrite = 0; paddr = a; penable = 0;
    @(negedge ref_clk);
    penable = 1;
    @(posedge ref_clk);
    d = prdata;
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  // trace of the loop, one line a sampling instant
  // skew of the divided edge against the sampling instant of its cycle
  real t_now, t_samp = 0.0, skew = 0.0;
  always @(negedge dut.pulse) t_samp = $realtime;
  // after the loop closes: the first divided edge's skew, and the skew of
  // the last cycle with a pump pulse (dn follows its divided edge, up
  // comes before it)
  bit  closed = 0, first_div = 0, up_due = 0, pulsed = 0;
  real skew_close = 0.0, skew_pulse = 0.0, vc_lo = 0.0, vc_hi = 0.0;
  always @(posedge div_clk) begin
    t_now = $realtime;
    skew = (t_now - t_samp < T_REF_PS / 2 ? t_now - t_samp : t_now - t_samp - T_REF_PS) * 1e-12;
    if (closed && !first_div) begin first_div = 1; skew_close = skew; end
    if (up_due) begin up_due = 0; skew_pulse = skew; end
  end
  function automatic string pulse_text();
    string t;
    t = "none";
    if (pulsed) t = $sformatf("%.6e", skew_pulse);
    return t;
  endfunction
  always @(posedge dut.up) if (closed) begin up_due = 1; pulsed = 1; end
  always @(posedge dut.dn) if (closed) begin skew_pulse = skew; pulsed = 1; end
  // where the loop closes, and fll_active over the run's last 64 cycles
  always @(posedge dut.u_ctrl.trim_run) if (dut.u_ctrl.band_manual_run !== 1'b1) searched = int'(dut.u_ctrl.band);
  always @(negedge dut.hold) begin
    t_close  = $realtime;
    f_close  = freq;
    vc_close = vc;
    vc_lo    = vc;
    vc_hi    = vc;
    closed   = 1;
  end
  always @(posedge ref_clk) begin
    fll_hist[fll_at % 64] = dut.fll_active === 1'b1;
    fll_at++;
    if (closed) begin
      if (vc < vc_lo) vc_lo = vc;
      if (vc > vc_hi) vc_hi = vc;
    end
  end
  function automatic int fll_tail();
    int c = 0;
    for (int i = 0; i < 64; i++) if (i < fll_at && fll_hist[i]) c++;
    return c;
  endfunction

  always @(posedge ref_clk) if (tf != 0) begin
    t_now = $realtime;
    $fwrite(tf, "%.6e %.6e %.6e %.6e %0d %0d %.6e\n", t_now * 1e-12, vc, freq, phase_err,
            ring_count, dut.fll_active, skew);
  end

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("ctrl=%d", ctrl));
    void'($value$plusargs("band=%d", man_band));
    void'($value$plusargs("trim=%d", man_trim));
    if ($value$plusargs("trace=%s", trace)) tf = $fopen(trace, "w");
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    presetn = 1;
    t_rel = $realtime;
    fork
      begin
        apb_write(8'h04, n);              // NDIV
        if (man_band >= 0) apb_write(8'h08, man_band);   // BAND (manual)
        if (man_trim >= 0) apb_write(8'h0C, man_trim);   // TRIM (manual)
        apb_write(8'h00, ctrl);           // CTRL: enable, start (and the manual bits)
      end
      begin
        while (locked !== 1'b1 && cycles < max_cycles) begin
          @(posedge ref_clk);
          cycles++;
        end
        if (locked === 1'b1) begin
          t_lock = $realtime;
          repeat (hold_cycles) @(posedge ref_clk);
        end
      end
    join
    apb_read(8'h08, rd_band);
    apb_read(8'h0C, rd_trim);
    apb_read(8'h10, rd_status);
    if (tf != 0) $fclose(tf);
    if (t_lock >= 0.0)
      $display("ROMSA_LOCK locked=1 lock_us=%.6f band=%0d trim=%0d trim_fail=%0d band_fail=%0d n=%0d errors=%0d f_close=%.6e vc_close=%.6e fll_tail=%0d skew_close=%.6e skew_pulse=%s vc_lo=%.6e vc_hi=%.6e",
               (t_lock - t_rel) * 1e-6, rd_band[4:0], rd_trim[4:0], rd_status[2], rd_status[3], n,
               dut.n_errors, f_close, vc_close, fll_tail(), skew_close,
               pulse_text(), vc_lo, vc_hi);
    else
      $display("ROMSA_LOCK locked=0 lock_us=none band=%0d trim=%0d trim_fail=%0d band_fail=%0d n=%0d errors=%0d f_close=%.6e vc_close=%.6e fll_tail=%0d skew_close=%.6e skew_pulse=%s vc_lo=%.6e vc_hi=%.6e",
               rd_band[4:0], rd_trim[4:0], rd_status[2], rd_status[3], n, dut.n_errors,
               f_close, vc_close, fll_tail(), skew_close,
               pulse_text(), vc_lo, vc_hi);
    $display("ROMSA_ACQUIRE acquire_cycles=%0d acquire_fail=%0d ref_lost=%0d searched=%0d",
             t_lock >= 0.0 && t_close >= 0.0 ? int'((t_lock - t_close) / T_REF_PS) : -1,
             rd_status[6], rd_status[5], searched);
    $finish;
  end
endmodule
