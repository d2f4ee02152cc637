// Lock monitor.
// With the loop closed (arm), locked sets after quiet_cycles consecutive
// reference cycles without fll_active, and clears when fll_active is seen in
// loss_count or more of the last eight cycles; lost pulses then. fll_active
// comes from the PFD's own latch, so it is synchronised here. arm rises a
// cycle and a half before fll_en, and samples taken before the report of
// the PFD's first cycle are not counted; locked clears on the edge where arm
// falls. clear (the reference watchdog) resets it at once, without a
// reference edge: locked and the quiet count to zero.
module lock_mon (
  input  logic       pclk,
  input  logic       presetn,
  input  logic       clear,
  input  logic       fll_active,
  input  logic       arm,
  input  logic [7:0] quiet_cycles,
  input  logic [3:0] loss_count,
  output logic       locked,
  output logic       lost
);
  logic       active, counting;
  logic [3:0] armed;
  logic [7:0] quiet_run;
  logic [6:0] history;
  logic [3:0] ones, loss_limit;
  logic       rst_n;

  assign rst_n = presetn && !clear;

  sync2 u_sync (.clk(pclk), .rst_n(rst_n), .d(fll_active), .q(active));

  // A loss count of 0 would drop lock at once; read it as 1.
  assign loss_limit = (loss_count == 4'd0) ? 4'd1 : loss_count;

  assign counting = armed[3];

  always_comb begin
    ones = {3'b000, active};
    for (int i = 0; i < 7; i++) ones = ones + {3'b000, history[i]};
  end

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      locked    <= 1'b0;
      lost      <= 1'b0;
      quiet_run <= '0;
      history   <= '0;
      armed     <= '0;
    end else begin
      lost  <= 1'b0;
      armed <= arm ? {armed[2:0], 1'b1} : 4'b0000;
      if (!arm) begin
        locked    <= 1'b0;
        quiet_run <= '0;
        history   <= '0;
      end else if (!counting) begin
        quiet_run <= '0;
      end else if (locked) begin
        history <= {history[5:0], active};
        if (ones >= loss_limit) begin
          locked    <= 1'b0;
          lost      <= 1'b1;
          quiet_run <= '0;
          history   <= '0;
        end
      end else if (active) begin
        quiet_run <= '0;
      end else begin
        if (quiet_run != 8'hff) quiet_run <= quiet_run + 8'd1;
        if ({1'b0, quiet_run} + 9'd1 >= {1'b0, quiet_cycles}) locked <= 1'b1;
      end
    end
endmodule
