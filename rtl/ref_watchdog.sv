// Reference watchdog.
// Every other flop of the logic runs on the reference, so a reference that
// stops would leave locked high while the ring runs away. We watch it from
// the ring's side: the macro's ring_div16 (the ring divided by 16 in TSPC
// stages that only the macro's en resets, never div_rst; no standard cell
// runs at the ring's 12.5 GHz) clocks a watchdog that samples a Gray count
// of reference edges; its flops are held in reset by presetn or en low and
// released on ring_div16. When the count stands still for QUIET watchdog
// cycles while armed (a sequence running or locked), trip rises and stays
// until the count moves again. clear follows trip at once (an asynchronous
// set: the reference may have stopped) and falls two reference edges after
// trip does (a synchronous release); it clears the sequencer and the lock
// monitor.
// Sizes: a watchdog cycle is 16 ring cycles from the macro, 4.6 ns at
// 3.5 GHz, so a trip comes about 3 + 8 = 11 cycles, 50 ns, after the last
// reference edge (70 ns if the ring falls to 2.5 GHz); at the fastest band
// (about 10 GHz at ff, 12.5 GHz at the window's end) it is 1.28 ns, the
// clock the flow constrains, so a 4.04 ns reference period (1 % slow) spans
// at most 4 watchdog cycles of the 8. Three Gray bits alias only a whole 8
// reference edges a watchdog cycle (a 500 MHz ring), far below any band.
module ref_watchdog #(
  parameter int QUIET = 8       // watchdog cycles without a reference edge
) (
  input  logic pclk,
  input  logic presetn,
  input  logic en,         // macro enable (pclk domain): low holds the ring side
  input  logic arm,        // pclk flop: a sequence running or locked
  input  logic ring_div16, // the macro's ring / 16 (0.78 GHz at most)
  output logic clear       // to the sequencer and lock monitor: async set, sync release
);
  // reference domain: edges counted in Gray code
  logic [2:0] ref_bin, ref_bin_next, ref_gray;

  assign ref_bin_next = ref_bin + 3'd1;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      ref_bin  <= '0;
      ref_gray <= '0;
    end else begin
      ref_bin  <= ref_bin_next;
      ref_gray <= ref_bin_next ^ (ref_bin_next >> 1);
    end

  // watchdog domain: reset asserted with presetn or en low, released on
  // ring_div16 through two flops, so every flop below leaves reset a whole
  // watchdog cycle before its next edge.
  logic       ring_run_n;
  logic [1:0] wd_rst_sync;
  logic       wd_rst_n;

  assign ring_run_n = presetn && en;

  always_ff @(posedge ring_div16 or negedge ring_run_n)
    if (!ring_run_n) wd_rst_sync <= '0;
    else             wd_rst_sync <= {wd_rst_sync[0], 1'b1};

  assign wd_rst_n = wd_rst_sync[1];

  // quiet counts watchdog cycles without a reference edge while armed and
  // stays at QUIET, once there, until the reference moves again.
  logic [2:0] gray_meta, gray_seen, gray_last;
  logic       arm_meta, arm_wd, trip;
  logic [3:0] quiet, quiet_next;

  always_comb
    if (gray_seen != gray_last)   quiet_next = '0;
    else if (quiet == 4'(QUIET))  quiet_next = quiet;
    else if (!arm_wd)             quiet_next = '0;
    else                          quiet_next = quiet + 4'd1;

  always_ff @(posedge ring_div16 or negedge wd_rst_n)
    if (!wd_rst_n) begin
      gray_meta <= '0;
      gray_seen <= '0;
      gray_last <= '0;
      arm_meta  <= 1'b0;
      arm_wd    <= 1'b0;
      quiet     <= '0;
      trip      <= 1'b0;
    end else begin
      gray_meta <= ref_gray;
      gray_seen <= gray_meta;
      gray_last <= gray_seen;
      arm_meta  <= arm;
      arm_wd    <= arm_meta;
      quiet     <= quiet_next;
      trip      <= quiet_next == 4'(QUIET);
    end

  // into the reference domain: set at once, released on two reference edges
  logic [1:0] clear_sync;

  always_ff @(posedge pclk or posedge trip)
    if (trip) clear_sync <= 2'b11;
    else      clear_sync <= {clear_sync[0], 1'b0};

  assign clear = clear_sync[1];
endmodule
