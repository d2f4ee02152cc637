// Gm trim.
// The loop gain goes as N times the count difference between the control's
// trim points, so we hold the filter at +dV and then at -dV, count divided
// edges over 96 reference cycles from a divider reset at each, and set
// code = round((rho_target / rho - 0.70) / 0.04) with rho = N (C+ - C-).
// Rather than divide, a four-step successive approximation finds the largest
// code whose midpoint with the code below, rho (68 + 4 code), is still under
// 100 rho_target; a tie so goes to the lower code.
// The same two counts place the lock control, so we leave the filter held at
// the trim point nearest it (-dV, 0 or +dV) and the loop closes from there.
module trim_cal #(
  parameter int WINDOW = 96
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        load,
  input  logic        trim_manual,
  input  logic [3:0]  trim_written,
  input  logic        run,
  input  logic        meas_done,
  input  logic [8:0]  meas_count,
  input  logic        meas_late,
  input  logic [4:0]  n,
  input  logic [15:0] rho_target,
  output logic        measure,
  output logic [3:0]  trim,
  output logic [1:0]  vsel,
  output logic        done,
  output logic        fail
);
  localparam logic [1:0] VSEL_MID   = 2'b00;
  localparam logic [1:0] VSEL_PLUS  = 2'b01;
  localparam logic [1:0] VSEL_MINUS = 2'b10;

  // 2 (4 W - 1) for div_count's trim window of W cycles
  localparam logic [11:0] LOCK_SUM = 12'(2 * (4 * WINDOW - 1));

  // The filter's hold settles in 64 ns (16 cycles) after vsel changes. hold
  // falls two edges after this count runs out.
  localparam logic [3:0] PRESET_WAIT = 4'd14;

  typedef enum logic [2:0] {IDLE, PLUS, MINUS, PRODUCT, SEARCH, FINISH, HALT} state_t;
  state_t state;

  // in half counts: rho2 = 2 rho, and target2 = 200 rho_target to match
  // rho2 (70 + 4 code)
  logic        [9:0]  half_count, half_plus;
  logic signed [10:0] delta2;
  logic signed [15:0] rho2;
  logic        [23:0] target2;
  logic        [3:0]  code, trial;
  logic        [1:0]  bit_index;
  logic        [7:0]  midpoint;      // 68 + 4 x 15 = 128 needs 8 bits
  logic signed [25:0] trial_product, target_wide;
  logic               below, above;
  logic        [11:0] sum_minus, sum_plus;
  logic        [3:0]  settle;

  // Each window is read in half counts, 2C + 1 with no divided edge in its
  // last half cycle and 2C with one, so C+ - C- errs by half a count where
  // whole counts err by one: 7 % of rho at N = 16 (about 7 counts) instead of
  // 14 %, against a code step of 4 %.
  assign half_count = {meas_count, !meas_late};

  // Nearest trim point. A window of W cycles holds W divided edges at lock,
  // and h + 1/2 estimates twice a window's count from its half counts h, so
  // the lock control is dV (4 W - 1 - h+ - h-) / (h+ - h-). It lies below
  // -dV/2 when h+ + 3 h- > 2 (4 W - 1), above +dV/2 when 3 h+ + h- is less.
  // With no gain (h+ <= h-) we stay at 0.
  assign sum_minus = 12'(half_plus) + 12'(half_count) * 12'd3;
  assign sum_plus  = 12'(half_plus) * 12'd3 + 12'(half_count);

  // code search
  assign trial         = code | (4'd1 << bit_index);
  assign midpoint      = 8'd68 + {2'b00, trial, 2'b00};
  assign target_wide   = $signed({2'b00, target2});
  assign trial_product = 26'(rho2) * $signed({18'd0, midpoint});

  // half a code below 0 and above 15: rho x 68 and rho x 132
  assign below = 26'(rho2) * 26'sd68 > target_wide;
  assign above = 26'(rho2) * 26'sd132 < target_wide;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      state     <= IDLE;
      trim      <= 4'd8;
      vsel      <= VSEL_MID;
      measure   <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      half_plus <= '0;
      delta2    <= '0;
      rho2      <= '0;
      target2   <= '0;
      code      <= '0;
      bit_index <= '0;
      settle    <= '0;
    end else begin
      measure <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
      if (load) trim <= trim_manual ? trim_written : 4'd8;
      if (settle != 4'd0) settle <= settle - 4'd1;

      if (!run) begin
        state <= IDLE;
        vsel  <= VSEL_MID;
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
            delta2 <= $signed({1'b0, half_plus}) - $signed({1'b0, half_count});
            if (half_plus > half_count && sum_minus > LOCK_SUM) begin
              vsel <= VSEL_MINUS;
            end else if (half_plus > half_count && sum_plus < LOCK_SUM) begin
              vsel   <= VSEL_PLUS;
              settle <= PRESET_WAIT;
            end else begin
              vsel   <= VSEL_MID;
              settle <= PRESET_WAIT;
            end
            state <= PRODUCT;
          end
        PRODUCT: begin
          rho2      <= 16'($signed({1'b0, n})) * 16'(delta2);
          target2   <= 24'(rho_target) * 24'd200;
          code      <= '0;
          bit_index <= 2'd3;
          state     <= SEARCH;
        end
        SEARCH: begin
          if (trial_product < target_wide) code <= trial;
          if (bit_index == 2'd0) state <= FINISH;
          else                   bit_index <= bit_index - 2'd1;
        end
        // A clamped code, or no gain seen, fails; with no gain we take 15,
        // where rho_target / rho goes as rho falls to zero.
        FINISH:
          if (settle == 4'd0) begin
            trim  <= (delta2 > 0) ? code : 4'd15;
            fail  <= (delta2 <= 0) || below || above;
            done  <= 1'b1;
            state <= HALT;
          end
        default: ;
      endcase
    end
endmodule
