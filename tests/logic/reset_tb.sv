`timescale 1ns / 1fs
// Reset test of romsa_ctrl: every output known, and at its reset value, from
// the moment presetn falls; every output still known after release, with
// random bus traffic, divided clock and fll_active, and a second reset
// asserted between clock edges.
module reset_tb;
  logic        pclk = 1'b0, presetn = 1'b1;
  logic        psel, penable, pwrite, div_clk, fll_active, ring_div16;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr, en, hold, fll_en, div_rst, locked;
  logic [4:0]  band, n;
  logic [4:0]  trim;
  logic [2:0]  vsel;

  romsa_ctrl dut (.*);

  int  failures = 0, checks = 0, busy_cycles = 0, trim_cycles = 0;
  bit  in_reset = 1'b0;
  bit  running = 1'b1;

  // outputs, and their values in reset
  wire [69:0] outputs = {prdata, pready, pslverr, en, band, trim, n, hold, vsel,
                         fll_en, div_rst, locked};
  wire [69:0] reset_values = {32'd0, 1'b1, 1'b0, 1'b0, 5'd16, 5'd9, 5'd16, 1'b1,
                              3'b000, 1'b0, 1'b1, 1'b0};

  task automatic judge(input string when);
    checks++;
    if ((^outputs) === 1'bx) begin
      failures++;
      if (failures <= 10) $display("FAIL  %s at %0.3f ns: unknown output %b", when, $realtime, outputs);
    end else if (in_reset && outputs !== reset_values) begin
      failures++;
      if (failures <= 10) $display("FAIL  %s at %0.3f ns: %h, reset values %h", when, $realtime,
                                   outputs, reset_values);
    end
  endtask

  // random inputs
  task automatic randomise_bus();
    psel    = $urandom_range(0, 1);
    penable = $urandom_range(0, 1);
    pwrite  = $urandom_range(0, 1);
    // mostly listed addresses, so that writes reach the registers
    paddr   = ($urandom_range(0, 3) != 0) ? 8'($urandom_range(0, 6) * 4) : 8'($urandom);
    pwdata  = $urandom;
    if (paddr == 8'h04 && $urandom_range(0, 1)) pwdata = $urandom_range(14, 18);
  endtask

  always #2 pclk = ~pclk;

  always @(posedge pclk) begin
    busy_cycles += dut.busy;
    trim_cycles += dut.trim_run;
  end

  always @(negedge pclk) if (running) begin
    randomise_bus();
    fll_active = $urandom_range(0, 1);
  end

  // the macro's ring_div16, 0.64 to 4.8 ns a half period (a ring of 12.5
  // down to 1.67 GHz)
  initial begin
    ring_div16 = 1'b0;
    while (running) begin
      #($urandom_range(640, 4800) / 1000.0);
      ring_div16 = ~ring_div16;
    end
  end

  initial begin
    div_clk = 1'b0;
    while (running) begin
      #($urandom_range(300, 3000) / 1000.0);
      div_clk = ~div_clk;
    end
  end

  // judged 1 ps after every change of an output, once the time step has
  // settled, and every 0.25 ns
  always @(outputs) if (running && $realtime > 1.0) begin
    #0.001;
    judge("change");
  end
  initial begin
    #1.1;
    while (running) begin
      judge("sample");
      #0.25;
    end
  end

  initial begin
    randomise_bus();
    fll_active = 1'b0;

    // first reset, between clock edges
    #1.0;
    presetn  = 1'b0;
    in_reset = 1'b1;
    #80.3;
    in_reset = 1'b0;
    presetn  = 1'b1;

    // random traffic; now and then start a sequence
    repeat (4) begin
      repeat (400) begin
        @(negedge pclk);
        if ($urandom_range(0, 40) == 0) begin
          @(negedge pclk);
          psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = 8'h00;
          pwdata = 32'h3 | ($urandom_range(0, 7) << 2);
          @(negedge pclk);
          penable = 1'b1;
        end
      end
      // a second reset, mid-cycle
      #1.7;
      presetn  = 1'b0;
      in_reset = 1'b1;
      #41.1;
      in_reset = 1'b0;
      presetn  = 1'b1;
    end

    running = 1'b0;
    #5;
    $display("reset test: %0d checks; busy %0d cycles, in trim %0d", checks, busy_cycles, trim_cycles);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
