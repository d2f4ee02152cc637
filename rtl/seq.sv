// Start-up sequencer.
// A start (CTRL.start, a loss of lock with auto-relock, or the reference's
// return after the watchdog tripped, with auto-relock) takes the macro
// through bias and ring start, the band search and the gm trim with the loop
// held open, then closes the loop and waits for the lock monitor. CTRL's
// manual bits are taken at the start, like NDIV. A band whose lock control
// lies past a trim point ends the sequence as a failed search does
// (range_fail): past either with BAND manual, past +dV in the automatic path
// (trim_cal says why). ACQUIRE gives up after
// ACQUIRE_LIMIT cycles (acquire_fail, no retry). busy covers the run up to
// lock or a failure, and the cycle a start is taken; clearing enable stops
// it.
// clear (the reference watchdog) resets the sequence at once, without a
// reference edge: the state to IDLE, the loop held open; en and n stay.
// The loop closes on one edge (hold falls, the divider is released) and the
// PFD starts half a cycle later, so its first reference edge is the one the
// first divided edge belongs to.
module seq #(
  // Cycles from the loop's closing to locked before ACQUIRE gives up: twice
  // the slowest the DR-2 sweep measured (romsa_ctrl sets it).
  parameter int ACQUIRE_LIMIT = 702
) (
  input  logic       pclk,
  input  logic       presetn,
  input  logic       clear,
  input  logic       enable,
  input  logic       start,
  input  logic       auto_relock,
  input  logic       band_manual_in,
  input  logic       trim_manual_in,
  input  logic [4:0] ndiv,
  input  logic       band_done,
  input  logic       band_fail,
  input  logic       trim_done,
  input  logic       range_fail,
  input  logic       locked,
  input  logic       lost,
  output logic       en,
  output logic       hold,
  output logic       fll_en,
  output logic       closing,
  output logic [4:0] n,
  output logic       load,
  output logic       band_manual,
  output logic       trim_manual,
  output logic       band_run,
  output logic       trim_run,
  output logic       busy,
  output logic       active,
  output logic       acquire_fail
);
  // Four cycles of bias and ring start before the band search's own settle
  // of four: cgm_bias settles in under 1 ns and the ring's swing in about
  // 10 ns, so its first count starts 32 ns after en.
  localparam logic [3:0] WARM_CYCLES = 4'd3;
  localparam int         AW = $clog2(ACQUIRE_LIMIT + 1);
  localparam logic [AW-1:0] ACQUIRE_LAST = AW'(ACQUIRE_LIMIT - 1);

  typedef enum logic [2:0] {IDLE, WARM, BAND, TRIM, ACQUIRE, LOCKED, FAILED} state_t;
  state_t        state, next;
  logic [3:0]    timer;
  logic [AW-1:0] acquire_time;
  logic          restart, closed_half, take_n, timed_out, relock_due;
  logic          rst_n;

  // the watchdog's clear acts as a reset of the sequence
  assign rst_n = presetn && !clear;

  // Auto-relock keeps n; only CTRL.start takes a new NDIV.
  assign restart = enable && (start
                   || (auto_relock && ((state == LOCKED && lost) || (state == IDLE && relock_due))));

  assign timed_out = state == ACQUIRE && acquire_time == ACQUIRE_LAST;

  always_comb begin
    next = state;
    if (!enable) next = IDLE;
    else if (restart) next = WARM;
    else case (state)
      WARM:
        if (timer == 4'd0) begin
          if (band_manual) next = TRIM;
          else             next = BAND;
        end
      BAND:
        if (band_done) begin
          if (band_fail)        next = FAILED;
          else if (!trim_manual) next = TRIM;
          else                  next = ACQUIRE;
        end
      TRIM:
        if (trim_done) begin
          if (range_fail) next = FAILED;
          else            next = ACQUIRE;
        end
      ACQUIRE:
        if (locked)         next = LOCKED;
        else if (timed_out) next = FAILED;
      default: ;
    endcase
  end

  // closing: the divider's release and the end of hold share one edge
  assign closing  = next == ACQUIRE || next == LOCKED;
  assign band_run = state == BAND;
  assign trim_run = state == TRIM;
  assign busy     = restart || state == WARM || state == BAND || state == TRIM || state == ACQUIRE;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      acquire_time <= '0;
      hold         <= 1'b1;
      load         <= 1'b0;
      take_n       <= 1'b0;
      active       <= 1'b0;
      acquire_fail <= 1'b0;
    end else begin
      state        <= next;
      hold         <= !closing;
      load         <= restart;
      active       <= next != IDLE && next != FAILED;
      acquire_fail <= state == ACQUIRE && next == FAILED;
      // n moves a cycle after the start, with locked low and the divider
      // already held in reset
      take_n       <= enable && start;
      if (restart)            timer <= WARM_CYCLES;
      else if (timer != 4'd0) timer <= timer - 4'd1;
      if (state == ACQUIRE && next == ACQUIRE) acquire_time <= acquire_time + 1'b1;
      else                                     acquire_time <= '0;
    end

  // reset by presetn only: the macro stays enabled and keeps its N through
  // a watchdog trip, and the manual bits of the last start stay readable
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      en          <= 1'b0;
      n           <= 5'd16;
      band_manual <= 1'b0;
      trim_manual <= 1'b0;
      relock_due  <= 1'b0;
    end else begin
      en <= enable;
      if (take_n) n <= ndiv;
      if (restart) begin
        band_manual <= band_manual_in;
        trim_manual <= trim_manual_in;
      end
      // clear is high on the reference edges before its release, so the
      // first cycle out of it sees relock_due
      relock_due <= clear;
    end

  // PFD enable
  // Enabled with the divider's release, the PFD would take that edge's own
  // reference pulse (73 ps later) against the first divided edge, a cycle
  // on, and pump a 4 ns pulse the wrong way. fll_en still falls with hold.
  always_ff @(negedge pclk or negedge rst_n)
    if (!rst_n) closed_half <= 1'b0;
    else        closed_half <= !hold;

  assign fll_en = closed_half && !hold;
endmodule
