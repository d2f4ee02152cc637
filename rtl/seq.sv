// Start-up sequencer.
// A start (CTRL.start, or a loss of lock with auto-relock) takes the macro
// through bias and ring start, the band search and the gm trim with the loop
// held open, then closes the loop and waits for the lock monitor. With BAND
// manual the trim's two windows run whatever TRIM says, and a band whose
// lock control lies past a trim point ends the sequence as a failed search
// does (range_fail). busy covers the run up to lock or a failed band;
// clearing enable stops it.
// The loop closes on one edge (hold falls, the divider is released) and the
// PFD starts half a cycle later, so its first reference edge is the one the
// first divided edge belongs to.
module seq (
  input  logic       pclk,
  input  logic       presetn,
  input  logic       enable,
  input  logic       start,
  input  logic       auto_relock,
  input  logic       band_manual,
  input  logic       trim_manual,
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
  output logic       band_run,
  output logic       trim_run,
  output logic       busy
);
  // Eight cycles of bias and ring start before the band search's own settle:
  // cgm_bias settles in under 1 ns and the ring's swing in about 10 ns.
  localparam logic [3:0] WARM_CYCLES = 4'd7;

  typedef enum logic [2:0] {IDLE, WARM, BAND, TRIM, ACQUIRE, LOCKED, FAILED} state_t;
  state_t     state, next;
  logic [3:0] timer;
  logic       restart, closed_half, take_n;

  // Auto-relock keeps n; only CTRL.start takes a new NDIV.
  assign restart = enable && (start || (state == LOCKED && lost && auto_relock));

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
        if (locked) next = LOCKED;
      default: ;
    endcase
  end

  // closing: the divider's release and the end of hold share one edge
  assign closing  = next == ACQUIRE || next == LOCKED;
  assign band_run = state == BAND;
  assign trim_run = state == TRIM;
  assign busy     = state == WARM || state == BAND || state == TRIM || state == ACQUIRE;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      state  <= IDLE;
      timer  <= '0;
      en     <= 1'b0;
      hold   <= 1'b1;
      n      <= 5'd16;
      load   <= 1'b0;
      take_n <= 1'b0;
    end else begin
      state  <= next;
      en     <= enable;
      hold   <= !closing;
      load   <= restart;
      // n moves a cycle after the start, with locked low and the divider
      // already held in reset
      take_n <= enable && start;
      if (take_n) n <= ndiv;
      if (restart)           timer <= WARM_CYCLES;
      else if (timer != 4'd0) timer <= timer - 4'd1;
    end

  // PFD enable
  // Enabled with the divider's release, the PFD would take that edge's own
  // reference pulse (73 ps later) against the first divided edge, a cycle
  // on, and pump a 4 ns pulse the wrong way. fll_en still falls with hold.
  always_ff @(negedge pclk or negedge presetn)
    if (!presetn) closed_half <= 1'b0;
    else          closed_half <= !hold;

  assign fll_en = closed_half && !hold;
endmodule
