// romsa control logic: APB registers, start-up sequencer, band search, gm
// trim (which may move the band found one band slower, and refuses a manual
// band it cannot lock in), lock monitor and the divided-clock counter.
// Everything runs on pclk, the 250 MHz reference, except the counter's own
// div_clk flops. Three things cross into pclk: the divided count (Gray code,
// two flops, in div_count), fll_active (two flops, in lock_mon) and div_clk's
// reset, which is a pclk flop whose release the divider itself makes safe.
// Two flops take pclk's falling edge: the count's half-cycle sample and the
// FLL enable, which must come half a cycle after the divider's release.
module romsa_ctrl #(
  // At tt, Kvco is about 1.46 GHz/V and dV = vdd/7 = 0.1 V, so the trim's
  // count difference is 96 x 1.46e9 x 0.2 / (N x 250e6), about 112/N, and
  // rho = N x delta about 112; Gm0 x 114 / 112 wants code 22 x 1.02 - 13 =
  // 9.4, so 9 (Gm0).
  parameter logic [15:0] RHO_TARGET = 16'd114
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        en,
  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic [4:0]  n,
  output logic        hold,
  output logic [1:0]  vsel,
  output logic        fll_en,
  output logic        div_rst,
  input  logic        div_clk,
  input  logic        fll_active,
  output logic        locked
);
  // reference cycles a trim window counts, and a band search step (div_count)
  localparam int TRIM_WINDOW   = 96;
  localparam int SEARCH_WINDOW = 32;

  // registers
  logic        enable, start, auto_relock, band_manual, trim_manual;
  logic [4:0]  ndiv, band_written;
  logic [4:0]  trim_written;
  logic [3:0]  loss_count;
  logic [7:0]  quiet_cycles;
  logic [15:0] rho_target;

  // sequence
  logic       busy, load, closing, band_run, trim_run;
  logic       band_measure, band_done, band_fail;
  logic       trim_measure, trim_done, trim_fail, range_fail;
  logic       move_up, slow_valid, double_window;
  logic [10:0] slow_half;
  logic       lost;

  // measurement
  logic       meas_done, meas_late;
  logic [9:0] meas_count;

  apb_regs #(.RHO_TARGET(RHO_TARGET)) u_regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata, .pready, .pslverr,
    .enable, .start, .auto_relock, .band_manual, .trim_manual,
    .ndiv, .band_written, .trim_written, .quiet_cycles, .loss_count, .rho_target,
    .band_in_use(band), .trim_in_use(trim), .locked, .busy,
    .lost_lock_set(lost), .trim_fail_set(trim_fail),
    .band_fail_set(band_fail || range_fail)
  );

  seq u_seq (
    .pclk, .presetn, .enable, .start, .auto_relock, .band_manual, .trim_manual,
    .ndiv, .band_done, .band_fail, .trim_done, .range_fail, .locked, .lost,
    .en, .hold, .fll_en, .closing, .n, .load, .band_run, .trim_run, .busy
  );

  band_search u_band (
    .pclk, .presetn, .load, .band_manual, .band_written, .run(band_run),
    .meas_done, .meas_count, .meas_late, .move_up,
    .measure(band_measure), .band, .slow_half, .slow_valid,
    .done(band_done), .fail(band_fail)
  );

  trim_cal #(.WINDOW(TRIM_WINDOW), .SEARCH_WINDOW(SEARCH_WINDOW)) u_trim (
    .pclk, .presetn, .load, .trim_manual, .trim_written, .band_manual, .run(trim_run),
    .meas_done, .meas_count, .meas_late, .n, .rho_target, .slow_half, .slow_valid,
    .measure(trim_measure), .double_window, .move_up, .trim, .vsel, .done(trim_done), .fail(trim_fail),
    .range_fail
  );

  div_count #(.TRIM_WINDOW(TRIM_WINDOW), .SEARCH_WINDOW(SEARCH_WINDOW)) u_count (
    .pclk, .presetn, .div_clk,
    .release_div(closing), .abort(!(band_run || trim_run)),
    .measure(band_measure || trim_measure), .long_window(trim_run), .double_window,
    .div_rst, .done(meas_done), .count(meas_count), .late(meas_late)
  );

  lock_mon u_lock (
    .pclk, .presetn, .fll_active, .arm(closing),
    .quiet_cycles, .loss_count, .locked, .lost
  );
endmodule
