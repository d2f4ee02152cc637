// Band search.
// A five-step successive approximation from the top bit down, with the loop
// held open at mid control. Each step tries the code found so far with the
// next bit set and counts divided edges over a window from a divider reset:
// 16 reference cycles for bits 4..1, 32 for bit 0 (long_step). A count of
// the window's cycles or more means that divided edge came before the
// window's closing edge (the synchroniser's sample at that edge decides a
// near tie), so the ring is fast at that code and the bit stays; band 0 is
// the fastest, so a higher code is slower. The reading is a sign, whether
// the window's last divided edge came before its close, so the shorter
// window costs only the divider's start-up against 64 ns instead of 128.
// The search tests both neighbours of the boundary it ends on: the band found
// (fast, or band 0 untested) and the band above it (slow), so the trim can
// tell whether that band lies nearer the target (move_up). Where the band
// found is even, bit 0's trial was the band above, and we keep its 32-cycle
// count in half counts (slow_half, slow_valid), as the trim reads its
// windows. Where it is odd, the band above was tried on a 16-cycle window,
// too coarse (1/32 of f a half count) for the move's rule; when that window
// read it within 1/32 of f slow (half count 31, above_near), the trim may
// measure it again on 32 cycles (its probe: move_up, then move_back if the
// count says no).
module band_search (
  input  logic       pclk,
  input  logic       presetn,
  input  logic       load,
  input  logic       band_manual,
  input  logic [4:0] band_written,
  input  logic       run,
  input  logic       meas_done,
  input  logic [9:0] meas_count,
  input  logic       meas_late,
  input  logic       move_up,
  input  logic       move_back,
  output logic       measure,
  output logic       long_step,
  output logic [4:0] band,
  output logic [10:0] slow_half,
  output logic       slow_valid,
  output logic       above_near,
  output logic       done,
  output logic       fail
);
  localparam logic [9:0] COUNT_SHORT = 10'd16;
  localparam logic [9:0] COUNT_LONG  = 10'd32;

  logic       active, fast, end_fail;
  logic [2:0] bit_index;
  logic [4:0] code, kept;

  assign long_step = bit_index == 3'd0;
  assign fast      = meas_count >= (long_step ? COUNT_LONG : COUNT_SHORT);
  assign kept     = fast ? band : code;
  assign end_fail = (kept == 5'd0 && !fast) || (kept == 5'd31 && fast);

  // slow_valid: the band in use came from this sequence's search and the
  // band above it was measured (every search that does not fail); a load
  // (a new sequence) or a move clears it.

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      band       <= 5'd16;
      slow_half  <= '0;
      slow_valid <= 1'b0;
      code       <= '0;
      bit_index  <= 3'd4;
      above_near <= 1'b0;
      active     <= 1'b0;
      measure    <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
      if (load) begin
        band       <= band_manual ? band_written : 5'd16;
        slow_valid <= 1'b0;
        above_near <= 1'b0;
      end
      // one band slower, asked by the trim (a move, or its probe of the band
      // above an odd band); never past band 31; and back after a probe
      if (move_up && (slow_valid || above_near) && band != 5'd31) begin
        band       <= band + 5'd1;
        slow_valid <= 1'b0;
        above_near <= 1'b0;
      end
      if (move_back && band != 5'd0) band <= band - 5'd1;

      if (!run) begin
        active <= 1'b0;
      end else if (!active) begin
        active    <= 1'b1;
        code      <= '0;
        bit_index <= 3'd4;
        band      <= 5'b10000;
        measure   <= 1'b1;
      end else if (meas_done) begin
        // each slow step lowers the upper end, so the last is the band above
        if (!fast) slow_half <= {meas_count, !meas_late};
        if (bit_index == 3'd0) begin
          // Band 0 is never tried itself: ending there means band 1 was
          // already slow, far beyond any corner's spread.
          band <= kept;
          done <= 1'b1;
          fail       <= end_fail;
          slow_valid <= !end_fail && !fast;
          above_near <= !end_fail && fast && slow_half == 11'(2 * COUNT_SHORT - 1);
        end else begin
          code      <= kept;
          bit_index <= bit_index - 3'd1;
          band      <= kept | (5'd1 << (bit_index - 3'd1));
          measure   <= 1'b1;
        end
      end
    end
endmodule
