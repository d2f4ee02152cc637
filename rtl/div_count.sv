// Counts divided-clock edges over a window of reference cycles.
// We hold the divider in reset for a settle time, release it on a pclk edge,
// which opens the window, and sample the count at the edge that closes it.
// The count crosses from div_clk in Gray code through two flops, so a sample
// taken as it moves is the old or the new value, and a second sample half a
// cycle before the end tells whether the last divided edge fell in the
// window's last half cycle (late).
module div_count #(
  // 192 cycles at the fastest band and N = 14 is about 550 edges
  parameter int WIDTH = 10,
  parameter int TRIM_WINDOW = 96,
  parameter int SEARCH_WINDOW = 16,
  parameter int SEARCH_LONG   = 32
) (
  input  logic             pclk,
  input  logic             presetn,
  input  logic             div_clk,
  input  logic             release_div,
  input  logic             abort,
  input  logic             measure,
  input  logic             long_window,
  input  logic             search_long,
  input  logic             probe_window,
  input  logic             double_window,
  output logic             div_rst,
  output logic             done,
  output logic [WIDTH-1:0] count,
  output logic             late
);
  // Band search 4 + 16 + 4 = 24 cycles a step for bits 4..1 and 4 + 32 + 4
  // = 40 for bit 0 (search_long), trim 16 + 96 + 4 = 116 a window, or 16 +
  // 192 + 4 = 212 doubled (double_window with long_window); the trim's probe
  // of the band above, 16 + 32 + 4 = 52 (probe_window with long_window).
  // The filter's hold needs 16 cycles after a vsel change before we count; a
  // band change only needs the band switches to settle.
  localparam logic [7:0] SETTLE_SHORT  = 8'd4;
  localparam logic [7:0] WINDOW_SHORT  = 8'(SEARCH_WINDOW);
  localparam logic [7:0] WINDOW_SLONG  = 8'(SEARCH_LONG);
  localparam logic [7:0] SETTLE_LONG   = 8'd16;
  localparam logic [7:0] WINDOW_LONG   = 8'(TRIM_WINDOW);
  localparam logic [7:0] WINDOW_DOUBLE = 8'(2 * TRIM_WINDOW);

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
    for (int i = 0; i < WIDTH; i++) gray_to_binary[i] = ^(gray >> i);
  endfunction

  // div_clk domain.
  // div_rst is a pclk flop that also holds the divider itself, so after its
  // release the first div_clk edge is N ring cycles away (1.4 ns at the
  // fastest band and N = 14): the release needs no synchroniser here.
  logic [WIDTH-1:0] binary_div, binary_next, gray_div;

  assign binary_next = binary_div + 1'b1;

  always_ff @(posedge div_clk or posedge div_rst)
    if (div_rst) begin
      binary_div <= '0;
      gray_div   <= '0;
    end else begin
      binary_div <= binary_next;
      gray_div   <= binary_next ^ (binary_next >> 1);
    end

  // into pclk: rising-edge sample, and falling-edge sample realigned
  logic [WIDTH-1:0] gray_rise, gray_fall_meta, gray_fall, gray_fall_aligned;

  sync2 #(.WIDTH(WIDTH)) u_sync_rise (
    .clk(pclk), .rst_n(presetn), .d(gray_div), .q(gray_rise)
  );

  // Half a cycle for the first flop to resolve is ample at 250 MHz.
  always_ff @(negedge pclk or negedge presetn)
    if (!presetn) gray_fall_meta <= '0;
    else          gray_fall_meta <= gray_div;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      gray_fall         <= '0;
      gray_fall_aligned <= '0;
    end else begin
      gray_fall         <= gray_fall_meta;
      gray_fall_aligned <= gray_fall;
    end

  // window
  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, TAIL} phase_t;
  phase_t           phase;
  logic [7:0]       timer, window;
  logic [WIDTH-1:0] start_count;

  assign window = !long_window ? (search_long ? WINDOW_SLONG : WINDOW_SHORT)
                : double_window ? WINDOW_DOUBLE
                : probe_window  ? WINDOW_SLONG : WINDOW_LONG;

  // Counting from the opening edge E0: the window closes at E(window),
  // gray_rise holds the sample of E(k) from E(k+1) on, so the start sample
  // is read at E2 and the end sample at E(window+2).
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      phase       <= IDLE;
      timer       <= '0;
      div_rst     <= 1'b1;
      start_count <= '0;
      count       <= '0;
      late        <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase   <= IDLE;
        div_rst <= !release_div;
      end else case (phase)
        IDLE: begin
          div_rst <= !release_div;
          if (measure) begin
            phase   <= SETTLE;
            timer   <= (long_window ? SETTLE_LONG : SETTLE_SHORT) - 8'd1;
            div_rst <= 1'b1;
          end
        end
        SETTLE:
          if (timer == 0) begin
            phase   <= WINDOW;
            timer   <= window - 8'd1;
            div_rst <= 1'b0;
          end else begin
            timer <= timer - 8'd1;
          end
        WINDOW: begin
          if (timer == window - 8'd2) start_count <= gray_to_binary(gray_rise);
          if (timer == 0) begin
            phase <= TAIL;
            timer <= 8'd1;
          end else begin
            timer <= timer - 8'd1;
          end
        end
        TAIL:
          if (timer == 0) begin
            phase <= IDLE;
            count <= gray_to_binary(gray_rise) - start_count;
            late  <= gray_rise != gray_fall_aligned;
            done  <= 1'b1;
          end else begin
            timer <= timer - 8'd1;
          end
        default: phase <= IDLE;
      endcase
    end
endmodule
