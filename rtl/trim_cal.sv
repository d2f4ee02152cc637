// Gm trim.
// The loop gain goes as N times the count difference between the control's
// trim points, so we hold the filter at +dV and then at -dV, count divided
// edges over 96 reference cycles from a divider reset at each, and set the
// code nearest 22 rho_target / rho - 13 with rho = N (C+ - C-): the gm is
// Gm0 (13 + code) / 22, code 0..31.
// Rather than divide, a five-step successive approximation finds the largest
// code whose midpoint with the code below, rho (25 + 2 code) / 2, is still
// under 22 rho_target; a tie so goes to the lower code.
// Where the two windows differ by under 10 half counts (a weak ring, where
// the code asked is high), one half count is more than 5 % of rho, so both
// windows are counted again over 192 cycles and the code is taken from
// those (rho in quarter counts of a 96-cycle window).
// The same two counts place the lock control. After a band search they also
// say whether the band above, whose count the search kept, locks nearer mid
// (below); if so we move to it. We leave the filter held at the step of the
// preset ladder (vsel, steps of dV/4) nearest the lock control of the band
// in use, and the loop closes from there. The code stays the one the
// measured rho gives.
// With BAND manual the sequence runs both windows whatever TRIM says (a
// manual code is kept; only the counts are used, never doubled). With BAND
// manual or automatic, a band whose lock control lies past a trim point is
// refused (range_fail): beyond +dV the ring's gain falls to 0.2 to 0.4 of
// the chord and the loop rings, slips a ring cycle or leaves the control
// window.
module trim_cal #(
  parameter int WINDOW        = 96,
  parameter int SEARCH_WINDOW = 32,   // the search's bit-0 window, which the move reads
  // count difference (half counts of WINDOW) under which both windows are
  // counted again over 2 WINDOW
  parameter int DOUBLE_BELOW  = 10
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        load,
  input  logic        trim_manual,
  input  logic [4:0]  trim_written,
  input  logic        band_manual,
  input  logic        run,
  input  logic        meas_done,
  input  logic [9:0]  meas_count,
  input  logic        meas_late,
  input  logic [4:0]  n,
  input  logic [15:0] rho_target,
  input  logic [10:0] slow_half,
  input  logic        slow_valid,
  input  logic        above_near,
  output logic        measure,
  output logic        double_window,
  output logic        move_up,
  output logic        move_back,
  output logic        probe,
  output logic [4:0]  trim,
  output logic [2:0]  vsel,
  output logic        done,
  output logic        fail,
  output logic        range_fail
);
  // The preset ladder (loop_filter): the held control in units of dV, the
  // trim point. Codes 000, 001 and 010 are mid and the trim points.
  localparam logic [2:0] VSEL_MID     = 3'b000;   //  0
  localparam logic [2:0] VSEL_PLUS    = 3'b001;   // +dV
  localparam logic [2:0] VSEL_MINUS   = 3'b010;   // -dV
  localparam logic [2:0] VSEL_M3Q     = 3'b011;   // -3dV/4
  localparam logic [2:0] VSEL_P1Q     = 3'b100;   // +dV/4
  localparam logic [2:0] VSEL_PHALF   = 3'b101;   // +dV/2
  localparam logic [2:0] VSEL_M1Q     = 3'b110;   // -dV/4
  localparam logic [2:0] VSEL_MHALF   = 3'b111;   // -dV/2

  // Band move. Units of the window sum S = h+ + h-: 4 W = 384 units are
  // N fref, so one unit is 0.26 % of f.
  // The band step is 2.6 to 3.4 % of f at ff, 3.9 to 5.0 % at tt and 5.2 to
  // 6.6 % at ss over the bands that reach 3.5 to 4.5 GHz (ring_f of the fits
  // of run C6; 2.5 to 8.2 % over all bands). A fixed half step, 1.3 to
  // 3.3 %, would move too often at ss or too seldom at ff, so we read both
  // sides: band B's excess at mid from the trim, S - (4 W - 1), to +-1 unit,
  // and band B+1's shortfall from the search's half count h1 over 32 cycles,
  // 3 (127 - 2 h1), known only to its bin of 6 units (1/64 of f).
  // We move when
  //   h1 = 63     B+1 runs 0 to 1/64 of f slow at mid (0 to 6 units), on
  //               the search's bit-0 window (B even) or on the trim's probe
  //               of B+1 (B odd, its 16-cycle window read within 1/32);
  //   D > 12      its lock control, at most 6/D dV above mid on B's chord
  //               D = h+ - h-, then lies within dV/2, where the ring's gain
  //               holds (0.88 of the chord in the C6 fits; 0.75 from dV/2
  //               to dV and 0.2 to 0.4 beyond, which at ss, on the top code,
  //               would give 4.4 MHz);
  //   excess > 6  B runs above the target by more than B+1's whole bin:
  //               B+1 is the nearer. (At 3, the bin's middle, as before the
  //               ladder, a move from B between -6/D and -3/D dV gained no
  //               bandwidth, B lying within dV/2 where the gain holds, and
  //               cost a probe and a pull-in: ff N = 14 locked at 2.58 us
  //               against 2.11; doc/notes/logic-limits.md.)
  // B+1's lock control then lies between mid and dV/2: the loop closes from
  // mid (below). The code stays the one B's chord gives (B+1's own chord
  // is smaller by the band step, about one code).
  localparam int UNIT_RATIO = WINDOW / SEARCH_WINDOW;               // 3
  localparam logic [10:0]        SLOW_NEAR   = 11'(2 * SEARCH_WINDOW - 1);
  localparam logic signed [11:0] MOVE_DELTA  = 12'(4 * UNIT_RATIO);  // 12
  localparam logic signed [13:0] MOVE_EXCESS = 14'(2 * UNIT_RATIO);  // 6
  localparam logic signed [13:0] LOCK_HALF   = 14'(4 * WINDOW - 1);
  localparam logic signed [11:0] DOUBLE_DELTA = 12'(DOUBLE_BELOW);

  // Reach of a band. h + 1/2 estimates 2 W f / (N f_ref), 2 W at the
  // target, so with the chord's line the lock control lies past +dV exactly
  // when 2 h+ < 4 W - 1 (the ring slow even at +dV) and past -dV when
  // 2 h- > 4 W - 1 (fast even at -dV); 4 W - 1 is odd, so there is no tie.
  localparam logic [11:0] LOCK_ODD = 12'(4 * WINDOW - 1);

  // The filter's hold settles in 64 ns (16 cycles) after vsel changes. hold
  // falls two edges after this count runs out.
  localparam logic [3:0] PRESET_WAIT = 4'd14;

  typedef enum logic [3:0] {IDLE, PLUS, MINUS, PLUS2, MINUS2, PRODUCT, SEARCH, FINISH, HALT, PROBE} state_t;
  state_t state;

  // rho2 = N delta2 is 2 rho in half counts of 96-cycle windows and 4 rho
  // in half counts of doubled ones; target2 = 88 or 176 rho_target matches
  // it in rho2 (25 + 2 code) < target2
  logic        [10:0] half_count, half_plus;
  logic signed [11:0] delta2;
  logic signed [17:0] rho2;
  logic        [23:0] target2;
  logic        [4:0]  code, trial;
  logic        [2:0]  bit_index;
  logic        [6:0]  midpoint;      // 25 + 2 x 31 = 87 needs 7 bits
  logic signed [27:0] trial_product, target_wide;
  logic               below, above;
  logic        [3:0]  settle;
  logic signed [11:0] delta_now;
  logic signed [13:0] excess;
  logic               move, probe_due, out_of_reach;
  logic        [2:0]  vsel_pick;     // the ladder step the first pair places
  logic        [2:0]  vsel_moved;    // the step after a move
  logic        [2:0]  vsel_near;     // the same, kept over doubled windows
  logic               doubled;       // delta2 is from the doubled windows

  // Each window is read in half counts, 2C + 1 with no divided edge in its
  // last half cycle and 2C with one, so C+ - C- errs by half a count where
  // whole counts err by one: 7 % of rho at N = 16 (about 7 counts) instead of
  // 14 %, against a code step of 2.3 to 7.7 % (1 / (13 + code)). Half a
  // count is 1 / delta2 of rho: 10 % at 10 half counts; under 10 (13 % at
  // the 7.5 of 1.9 Gm0 at N = 16) the doubled windows halve it.
  assign half_count = {meas_count, !meas_late};

  // Nearest ladder step. A window of W cycles holds W divided edges at
  // lock, and h + 1/2 estimates twice a window's count from its half counts
  // h, so the lock control is x = (4 W - 1 - S) / D in units of dV, S = h+ +
  // h-, D = h+ - h-. We take the step nearest x, comparing 8 (4 W - 1 - S)
  // with the midpoints between steps, -7, -5, -3, -1, 1, 3 and 6 times D
  // (+3dV/4 is not a step: from +dV/2 to +dV the midpoint is 3/4). With no
  // gain (D <= 0) we stay at 0. After a move, band B+1 runs 0 to 6 units
  // slow at mid, so on B's chord its lock control lies at 0 to 6 / D, under
  // dV/2: we take the step nearest the middle, 3 / D (+dV/4 for D under 24).
  function automatic logic [2:0] ladder_step(input logic signed [13:0] lead,
                                             input logic signed [11:0] d);
    logic signed [17:0] l8, d1, d3, d5, d6, d7;
    l8 = 18'(lead) * 18'sd8;
    d1 = 18'(d);
    d3 = 18'(d) * 18'sd3;
    d5 = 18'(d) * 18'sd5;
    d6 = 18'(d) * 18'sd6;
    d7 = 18'(d) * 18'sd7;
    if (d <= 12'sd0)   return VSEL_MID;
    else if (l8 < -d7) return VSEL_MINUS;
    else if (l8 < -d5) return VSEL_M3Q;
    else if (l8 < -d3) return VSEL_MHALF;
    else if (l8 < -d1) return VSEL_M1Q;
    else if (l8 <= d1) return VSEL_MID;
    else if (l8 <= d3) return VSEL_P1Q;
    else if (l8 < d6)  return VSEL_PHALF;
    else               return VSEL_PLUS;
  endfunction

  // as the MINUS window closes, and after a move (on the stored D)
  assign vsel_pick  = ladder_step(move ? 14'sd3
                                       : LOCK_HALF - $signed({3'b000, half_plus}) - $signed({3'b000, half_count}),
                                  delta_now);
  assign vsel_moved = ladder_step(14'sd3, delta2);

  // band move, as the MINUS window closes (half_count is then h-)
  assign delta_now = $signed({1'b0, half_plus}) - $signed({1'b0, half_count});
  assign excess    = $signed({3'b000, half_plus}) + $signed({3'b000, half_count}) - LOCK_HALF;
  assign move      = slow_valid && slow_half == SLOW_NEAR
                  && delta_now > MOVE_DELTA && excess > MOVE_EXCESS;
  // B odd: the same, with B+1's count still to take (the probe)
  assign probe_due = above_near && delta_now > MOVE_DELTA && excess > MOVE_EXCESS;

  // A band out of reach, as the MINUS window closes. Past +dV (slow even at
  // +dV) with BAND manual or automatic: a search ends on a band fast at mid,
  // so in the automatic path this is a band gone wrong since its search.
  // Past -dV (fast even at -dV) only with BAND manual: the search's band
  // lies a band step or less below mid, and at ss the band step is about
  // 2 dV, so the band it finds locks past -dV in normal operation (ss, N =
  // 14 and 18, at -1.3 and -1.1 dV in the committed fits; the loop closes
  // from -dV, where the ring's gain is 1.25 to 1.4 of the chord, not less).
  // After a move the band in use is B+1, within dV/2 by the move's rule.
  assign out_of_reach = !move && !probe_due
                     && ({half_plus, 1'b0} < LOCK_ODD || (band_manual && {half_count, 1'b0} > LOCK_ODD));

  // code search
  assign trial         = code | (5'd1 << bit_index);
  assign midpoint      = 7'd25 + {1'b0, trial, 1'b0};
  assign target_wide   = $signed({4'b0000, target2});
  assign trial_product = 28'(rho2) * $signed({21'd0, midpoint});

  // half a code below 0 and above 31: rho2 x 25 and rho2 x 89
  assign below = 28'(rho2) * 28'sd25 > target_wide;
  assign above = 28'(rho2) * 28'sd89 < target_wide;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      state     <= IDLE;
      trim      <= 5'd9;
      vsel      <= VSEL_MID;
      vsel_near <= VSEL_MID;
      measure   <= 1'b0;
      double_window <= 1'b0;
      doubled   <= 1'b0;
      move_up   <= 1'b0;
      move_back <= 1'b0;
      probe     <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      range_fail <= 1'b0;
      half_plus  <= '0;
      delta2    <= '0;
      rho2      <= '0;
      target2   <= '0;
      code      <= '0;
      bit_index <= '0;
      settle    <= '0;
    end else begin
      measure   <= 1'b0;
      move_up   <= 1'b0;
      move_back <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      range_fail <= 1'b0;
      if (load) trim <= trim_manual ? trim_written : 5'd9;
      if (settle != 4'd0) settle <= settle - 4'd1;

      if (!run) begin
        state         <= IDLE;
        vsel          <= VSEL_MID;
        double_window <= 1'b0;
        probe         <= 1'b0;
      end else case (state)
        IDLE: begin
          vsel    <= VSEL_PLUS;
          measure <= 1'b1;
          state   <= PLUS;
        end
        PLUS:
          if (meas_done) begin
            half_plus <= half_count;
            vsel      <= VSEL_MINUS;
            measure   <= 1'b1;
            state     <= MINUS;
          end
        MINUS:
          if (meas_done) begin
            delta2  <= delta_now;
            doubled <= 1'b0;
            if (out_of_reach) begin
              // refused: the filter back to mid, the code as it was
              range_fail <= 1'b1;
              done       <= 1'b1;
              vsel       <= VSEL_MID;
              state      <= HALT;
            end else begin
              vsel_near <= vsel_pick;
              if (probe_due) begin
                // B+1 at mid on 32 cycles (16 to settle: the filter from
                // -dV, the band)
                move_up <= 1'b1;
                probe   <= 1'b1;
                vsel    <= VSEL_MID;
                measure <= 1'b1;
                state   <= PROBE;
              end else if (!trim_manual && !move && delta_now < DOUBLE_DELTA) begin
                // too few half counts for the code: both windows again, doubled
                double_window <= 1'b1;
                vsel          <= VSEL_PLUS;
                measure       <= 1'b1;
                state         <= PLUS2;
              end else begin
                // after a move the band and vsel settle together; the filter
                // is already at -dV from this window
                move_up <= move;
                vsel    <= vsel_pick;
                if (vsel_pick != VSEL_MINUS) settle <= PRESET_WAIT;
                state   <= PRODUCT;
              end
            end
          end
        // B+1 within 1/64 slow: keep it, closing from the step after a move;
        // else back to B, closing from its own step
        PROBE:
          if (meas_done) begin
            probe <= 1'b0;
            if (half_count == SLOW_NEAR) begin
              vsel <= vsel_moved;
              if (vsel_moved != VSEL_MID) settle <= PRESET_WAIT;
            end else begin
              move_back <= 1'b1;
              vsel      <= vsel_near;
              settle    <= PRESET_WAIT;
            end
            state <= PRODUCT;
          end
        PLUS2:
          if (meas_done) begin
            half_plus <= half_count;
            vsel      <= VSEL_MINUS;
            measure   <= 1'b1;
            state     <= MINUS2;
          end
        // the code from the doubled windows, the trim point from the first
        // pair (its rules are set for 96 cycles)
        MINUS2:
          if (meas_done) begin
            delta2        <= delta_now;
            doubled       <= 1'b1;
            double_window <= 1'b0;
            vsel          <= vsel_near;
            if (vsel_near != VSEL_MINUS) settle <= PRESET_WAIT;
            state         <= PRODUCT;
          end
        PRODUCT: begin
          rho2      <= 18'($signed({1'b0, n})) * 18'(delta2);
          target2   <= 24'(rho_target) * (doubled ? 24'd176 : 24'd88);
          code      <= '0;
          bit_index <= 3'd4;
          state     <= SEARCH;
        end
        SEARCH: begin
          if (trial_product < target_wide) code <= trial;
          if (bit_index == 3'd0) state <= FINISH;
          else                   bit_index <= bit_index - 3'd1;
        end
        // A clamped code, or no gain seen, fails; with no gain we take 31,
        // where rho_target / rho goes as rho falls to zero. A manual code
        // is kept and does not fail.
        FINISH:
          if (settle == 4'd0) begin
            if (!trim_manual) begin
              trim <= (delta2 > 0) ? code : 5'd31;
              fail <= (delta2 <= 0) || below || above;
            end
            done  <= 1'b1;
            state <= HALT;
          end
        default: ;
      endcase
    end
endmodule
