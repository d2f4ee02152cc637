// romsa control logic: APB registers, start-up sequencer, band search, gm
// trim (which may move the band found one band slower, and refuses a band it
// cannot lock in), lock monitor, the divided-clock counter and the reference
// watchdog. Everything runs on pclk, the 250 MHz reference, except the
// counter's own div_clk flops and the watchdog's ring side (on ring_div16,
// the macro's ring / 16). Into pclk cross: the divided count (Gray code, two flops,
// in div_count), fll_active (two flops, in lock_mon), div_clk's reset, which
// is a pclk flop whose release the divider itself makes safe, and the
// watchdog's clear (set at once, released on two pclk edges). Out of pclk
// cross the reference edges' Gray count and the watchdog's arm (two flops on
// the watchdog's clock). Two flops take pclk's falling edge: the count's
// half-cycle sample and the FLL enable, which must come half a cycle after
// the divider's release.
module romsa_ctrl #(
  // At tt, Kvco is about 1.46 GHz/V and dV = vdd/7 = 0.1 V, so the trim's
  // count difference is 96 x 1.46e9 x 0.2 / (N x 250e6), about 112/N, and
  // rho = N x delta about 112; Gm0 x 114 / 112 wants code 22 x 1.02 - 13 =
  // 9.4, so 9 (Gm0).
  parameter logic [15:0] RHO_TARGET = 16'd114,
  // ACQUIRE's time-out, reference cycles from the loop's closing: twice the
  // slowest acquisition (closing to locked) of the DR-2 sweep on the
  // committed fits, 351 cycles (ff, N = 18, the band just slower than the
  // target, BAND manual, lock offset +10 ps; the slowest automatic start
  // took 179, ss N = 14): `make model-sweep`, 2026-12-22 03:30 UTC. A guard
  // against a hang (PR-3), not a retry.
  parameter int ACQUIRE_LIMIT = 702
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
  output logic [2:0]  vsel,
  output logic        fll_en,
  output logic        div_rst,
  input  logic        div_clk,
  input  logic        fll_active,
  input  logic        ring_div16,
  output logic        locked
);
  // reference cycles a trim window counts, and a band search step (div_count):
  // 16 for bits 4..1, 32 for bit 0, whose count the band move reads
  localparam int TRIM_WINDOW   = 96;
  localparam int SEARCH_WINDOW = 16;
  localparam int SEARCH_LONG   = 32;

  // registers
  logic        enable, start, auto_relock, band_manual, trim_manual;
  logic [4:0]  ndiv, band_written;
  logic [4:0]  trim_written;
  logic [3:0]  loss_count;
  logic [7:0]  quiet_cycles;
  logic [15:0] rho_target;

  // sequence
  logic       busy, load, closing, band_run, trim_run, active, clear, acquire_fail;
  logic       band_manual_run, trim_manual_run, long_step;
  logic       band_measure, band_done, band_fail;
  logic       trim_measure, trim_done, trim_fail, range_fail;
  logic       move_up, move_back, probe, slow_valid, above_near, double_window;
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
    .band_fail_set(band_fail || range_fail),
    .ref_lost_set(clear), .acquire_fail_set(acquire_fail)
  );

  seq #(.ACQUIRE_LIMIT(ACQUIRE_LIMIT)) u_seq (
    .pclk, .presetn, .clear, .enable, .start, .auto_relock,
    .band_manual_in(band_manual), .trim_manual_in(trim_manual),
    .ndiv, .band_done, .band_fail, .trim_done, .range_fail, .locked, .lost,
    .en, .hold, .fll_en, .closing, .n, .load,
    .band_manual(band_manual_run), .trim_manual(trim_manual_run),
    .band_run, .trim_run, .busy, .active, .acquire_fail
  );

  ref_watchdog u_watch (
    .pclk, .presetn, .en, .arm(active), .ring_div16, .clear
  );

  band_search u_band (
    .pclk, .presetn, .load, .band_manual(band_manual_run), .band_written, .run(band_run),
    .meas_done, .meas_count, .meas_late, .move_up, .move_back,
    .measure(band_measure), .long_step, .band, .slow_half, .slow_valid, .above_near,
    .done(band_done), .fail(band_fail)
  );

  trim_cal #(.WINDOW(TRIM_WINDOW), .SEARCH_WINDOW(SEARCH_LONG)) u_trim (
    .pclk, .presetn, .load, .trim_manual(trim_manual_run), .trim_written,
    .band_manual(band_manual_run), .run(trim_run),
    .meas_done, .meas_count, .meas_late, .n, .rho_target, .slow_half, .slow_valid,
    .above_near, .measure(trim_measure), .double_window, .move_up, .move_back, .probe, .trim, .vsel, .done(trim_done), .fail(trim_fail),
    .range_fail
  );

  div_count #(.TRIM_WINDOW(TRIM_WINDOW), .SEARCH_WINDOW(SEARCH_WINDOW),
              .SEARCH_LONG(SEARCH_LONG)) u_count (
    .pclk, .presetn, .div_clk,
    .release_div(closing), .abort(!(band_run || trim_run)),
    .measure(band_measure || trim_measure), .long_window(trim_run),
    .search_long(long_step), .probe_window(probe), .double_window,
    .div_rst, .done(meas_done), .count(meas_count), .late(meas_late)
  );

  lock_mon u_lock (
    .pclk, .presetn, .clear, .fll_active, .arm(closing),
    .quiet_cycles, .loss_count, .locked, .lost
  );
endmodule
