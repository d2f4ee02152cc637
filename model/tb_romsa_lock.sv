// tb_romsa_lock -- cold start to lock on the model: program N through APB,
// start the sequence, wait for locked at most +max_cycles reference cycles
// from reset release, then read BAND, TRIM and STATUS back.
// After lock it runs +hold_cycles (32) more cycles, so the model's checks
// on a locked loop see it.
// Plusargs: +params=FILE (the corner), +n=N (16), +max_cycles=C (750),
// +trace=FILE (one line a reference cycle: t, vc, f, phase error, ring
// count, fll_active, divided edge minus sampling instant; SI units).
// Last line: "ROMSA_LOCK locked=.. lock_us=.. band=.. trim=.. trim_fail=..
// band_fail=.. n=.. errors=.." (model/sim.py reads it).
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
  real         t_rel, t_lock = -1.0;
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
  always @(posedge div_clk) begin
    t_now = $realtime;
    skew = (t_now - t_samp < T_REF_PS / 2 ? t_now - t_samp : t_now - t_samp - T_REF_PS) * 1e-12;
  end
  always @(posedge ref_clk) if (tf != 0) begin
    t_now = $realtime;
    $fwrite(tf, "%.6e %.6e %.6e %.6e %0d %0d %.6e\n", t_now * 1e-12, vc, freq, phase_err,
            ring_count, dut.fll_active, skew);
  end

  initial begin
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    if ($value$plusargs("trace=%s", trace)) tf = $fopen(trace, "w");
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    presetn = 1;
    t_rel = $realtime;
    fork
      begin
        apb_write(8'h04, n);              // NDIV
        apb_write(8'h00, 32'h3);          // CTRL: enable, start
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
      $display("ROMSA_LOCK locked=1 lock_us=%.6f band=%0d trim=%0d trim_fail=%0d band_fail=%0d n=%0d errors=%0d",
               (t_lock - t_rel) * 1e-6, rd_band[4:0], rd_trim[3:0], rd_status[2], rd_status[3], n,
               dut.n_errors);
    else
      $display("ROMSA_LOCK locked=0 lock_us=none band=%0d trim=%0d trim_fail=%0d band_fail=%0d n=%0d errors=%0d",
               rd_band[4:0], rd_trim[3:0], rd_status[2], rd_status[3], n, dut.n_errors);
    $finish;
  end
endmodule
