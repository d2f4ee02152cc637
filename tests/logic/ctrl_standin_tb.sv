`timescale 1ns / 1fs
// Unit bench of romsa_ctrl around the crude stand-in PLL (pll_standin).
module ctrl_standin_tb;
  localparam logic [7:0] CTRL = 8'h00, NDIV = 8'h04, BAND = 8'h08, TRIM = 8'h0c;
  localparam logic [7:0] STATUS = 8'h10, LOCKCFG = 8'h14, TRIMCFG = 8'h18;
  localparam int ENABLE = 1, START = 2, AUTO_RELOCK = 4, BAND_MANUAL = 8, TRIM_MANUAL = 16;
  localparam int LOCKED = 1, LOST_LOCK = 2, BAND_FAIL = 8, BUSY = 16, REF_LOST = 32, ACQUIRE_FAIL = 64;
  localparam int LOCK_BUDGET = 750;   // cycles, 3 us at 250 MHz
  localparam real F_REF = 250.0e6;
  localparam real RHO_TARGET = 114.0;
  localparam logic [2:0] ACQUIRE = 3'd4;   // sequencer state: loop closed, not yet locked
  localparam int ACQUIRE_LIMIT = 702;      // romsa_ctrl's time-out, cycles

  logic        pclk = 1'b0, presetn = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic        en, hold, fll_en, div_rst, div_clk, fll_active, locked, ring_div16;
  logic [4:0]  band, n;
  logic [4:0]  trim;
  logic [2:0]  vsel;
  logic        pll_fll_active, fll_forced = 1'b0, fll_forced_value = 1'b0;

  assign fll_active = fll_forced ? fll_forced_value : pll_fll_active;

  // the reference; ref_on = 0 stops it (at its low level)
  bit  ref_on = 1'b1;
  real ref_half = 2.0;
  always #(ref_half) if (ref_on || pclk) pclk = ~pclk;

  // busy must be high in the cycle any start is taken (an auto-relock too)
  int start_not_busy = 0;
  always @(posedge pclk) if (dut.u_seq.restart && !dut.busy) start_not_busy++;

  romsa_ctrl dut (.*);

  pll_standin pll (
    .ref_clk(pclk), .en, .band, .trim, .n, .hold, .vsel, .fll_en, .div_rst,
    .div_clk, .fll_active(pll_fll_active), .ring_div16
  );

  int failures = 0;
  int band_cycles = 0, trim_cycles = 0;
  logic [2:0] preset_vsel = 3'b000;
  int searched = -1;

  // the trim's probe of the band above an odd band (32 cycles at mid)
  int probe_cycles = 0;
  always @(posedge pclk) begin
    band_cycles += dut.band_run;
    trim_cycles += dut.trim_run;
    probe_cycles += dut.u_trim.probe;
  end

  // band search cycles: 4 steps of 24, one of 40
  function automatic int search_cycles_formula();
    return 4 * 24 + 40 + 2;
  endfunction

  // the trim point the loop closes from, and the band the search ended on
  always @(negedge hold) preset_vsel = vsel;
  always @(posedge dut.trim_run) searched = band;

  // the first pair's half counts (96 cycles), which place the trim point and
  // decide the band move; doubled windows then replace them in the trim
  localparam int TRIM_MINUS = 2;   // trim_cal's state MINUS
  int hp96 = 0, hm96 = 0;
  always @(posedge pclk)
    if (dut.u_trim.state == TRIM_MINUS && dut.u_trim.meas_done) begin
      hp96 = dut.u_trim.half_plus;
      hm96 = dut.u_trim.half_count;
    end

  // trim cycles: two windows of 116, two more of 212 when doubled, or a
  // probe of 52 (16 + 32 + 4) at mid, then 9 cycles to closing where the
  // filter already is (-dV, the last window's point, or mid after a probe)
  // or 17 when it must settle at a new step
  function automatic int trim_cycles_formula(input logic [2:0] vsel_closed, input bit doubled);
    bit probed, there;
    probed = probe_cycles > 0;
    there  = probed ? vsel_closed == 3'b000 : vsel_closed == 3'b010;
    return 2 * 116 + (doubled ? 2 * 212 : 0) + (probed ? 52 : 0) + (there ? 9 : 17);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) $display("ok    %s", what);
    else begin
      failures++;
      $display("FAIL  %s", what);
    end
  endtask

  // bus
  task automatic apb(input bit write, input logic [7:0] addr, input logic [31:0] data,
                     output logic [31:0] rdata, output logic err);
    @(negedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = write; paddr = addr; pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    #1;
    rdata = prdata;
    err   = pslverr;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] addr, input logic [31:0] data, output logic err);
    logic [31:0] unused;
    apb(1'b1, addr, data, unused, err);
  endtask

  task automatic read_reg(input logic [7:0] addr, output logic [31:0] data);
    logic err;
    apb(1'b0, addr, 32'd0, data, err);
  endtask

  task automatic write_ok(input logic [7:0] addr, input logic [31:0] data);
    logic err;
    write_reg(addr, data, err);
    if (err) check(1'b0, $sformatf("write 0x%08h to 0x%02h accepted", data, addr));
  endtask

  // a fresh part: reset, stand-in to its defaults
  task automatic power_up();
    presetn = 1'b0;
    pll.f_mult   = 1.0;
    pll.kvco_rel = 0.365;
    pll.kvco_abs = 0.0;
    repeat (3) @(negedge pclk);
    band_cycles = 0;
    trim_cycles = 0;
    probe_cycles = 0;
    presetn = 1'b1;
    repeat (2) @(negedge pclk);
  endtask

  // cycles until locked, or -1
  task automatic wait_locked(input int limit, output int cycles);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge pclk);
      if (locked) begin
        cycles = i + 1;
        return;
      end
    end
  endtask

  // cycles until the sequencer reaches a state
  task automatic wait_state(input int limit, input logic [2:0] state, output int cycles);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge pclk);
      if (dut.u_seq.state == state) begin
        cycles = i + 1;
        return;
      end
    end
  endtask

  // the trim's code for a count difference delta2 (half counts of 96-cycle
  // windows, or of 192-cycle ones when doubled) at N: Gm0 (13 + code) / 22
  // nearest Gm0 rho_target / rho, a tie to the lower code
  function automatic int code_formula(input int n_value, input int delta2, input bit doubled);
    real rho, ideal;
    if (delta2 <= 0) return 31;
    rho   = n_value * delta2 / (doubled ? 4.0 : 2.0);
    ideal = 22.0 * RHO_TARGET / rho - 13.0;
    ideal = $ceil(ideal - 0.5);
    if (ideal < 0.0) return 0;
    if (ideal > 31.0) return 31;
    return int'(ideal);
  endfunction

  // The trim's band move (rtl/trim_cal.sv): after a search, one band slower
  // when that band read within one half count of its target on 32 cycles
  // (half count 63 of 64: the search's bit 0, or the trim's probe), the
  // chord D = h+ - h- exceeds 12 half counts and the band found lies more
  // than 6 units (of 384) above the target.
  int probe_half = -1;
  always @(posedge pclk) if (dut.u_trim.state == 4'd9 && dut.u_trim.meas_done) probe_half = dut.u_trim.half_count;
  function automatic bit move_formula(input int half_plus, input int half_minus, input int slow_half);
    return slow_half == 63 && half_plus - half_minus > 12 && half_plus + half_minus - (4 * 96 - 1) > 6;
  endfunction

  // the ladder step (dV/4 steps, no +3dV/4) nearest the lock control
  // x = (4 W - 1 - h+ - h-) / (h+ - h-) in dV, from the two windows' half
  // counts (W = 96); after a move x = 3 / (h+ - h-), the middle of the band
  // above's 6 units
  function automatic logic [2:0] preset_formula(input int half_plus, input int half_minus, input bit moved);
    real x;
    if (half_plus <= half_minus) return 3'b000;
    x = moved ? 3.0 / (half_plus - half_minus)
              : (4.0 * 96 - 1 - half_plus - half_minus) / (half_plus - half_minus);
    if (x < -0.875) return 3'b010;
    if (x < -0.625) return 3'b011;
    if (x < -0.375) return 3'b111;
    if (x < -0.125) return 3'b110;
    if (x <= 0.125) return 3'b000;
    if (x <= 0.375) return 3'b100;
    if (x < 0.75)   return 3'b101;
    return 3'b001;
  endfunction

  function automatic bit moved_by_formula();
    return move_formula(hp96, hm96, probe_cycles > 0 ? probe_half : dut.u_band.slow_half);
  endfunction

  // the band the search should end on: slowest band still at or above target
  // (the band move reads only bit 0's 32-cycle count: the band found even)
  function automatic bit band_right(input int code, input int n_value);
    real target, margin;
    target = n_value * F_REF;
    margin = 0.005 * target;  // the divider's delay against a 64 ns window
    return (code == 0 || pll.band_freq(code) >= target - margin)
        && (code == 31 || pll.band_freq(code + 1) <= target + margin);
  endfunction

  // the band in use: the searched one, or after a move the one above it,
  // whose lock control lies within dV/2 above mid and nearer mid
  function automatic bit band_in_use_right(input int code, input int n_value);
    if (code == searched) return band_right(code, n_value);
    return code == searched + 1 && band_right(searched, n_value)
        && pll.lock_control(code) >= 0.0 && pll.lock_control(code) <= pll.dv / 2.0
        && pll.lock_control(code) <= -pll.lock_control(searched);
  endfunction

  // ---- cold start at N ----
  task automatic cold_start(input int n_value);
    int cycles, delta2, want_trim;
    logic [31:0] value;
    power_up();
    write_ok(NDIV, n_value);
    write_ok(CTRL, ENABLE | START);
    wait_locked(1200, cycles);
    check(cycles > 0 && cycles <= LOCK_BUDGET,
          $sformatf("N = %0d: locked %0d cycles after start (budget %0d)", n_value, cycles, LOCK_BUDGET));
    check(n == n_value, $sformatf("N = %0d: n output %0d", n_value, n));
    // A cycle into each stage and one out of it. The trim closes 8 cycles
    // after its last window when the loop starts from -dV, where that window
    // held the filter, and 17 when the filter must first settle at a new
    // trim point.
    want_trim = trim_cycles_formula(preset_vsel, dut.u_trim.doubled);
    check(band_cycles == search_cycles_formula() && trim_cycles == want_trim,
          $sformatf("N = %0d: band search %0d cycles (%0d), trim %0d (%0d, vsel %b)",
                    n_value, band_cycles, search_cycles_formula(), trim_cycles, want_trim, preset_vsel));
    check(preset_vsel == preset_formula(hp96, hm96, band != searched),
          $sformatf("N = %0d: closed from vsel %b, formula %b", n_value, preset_vsel,
                    preset_formula(hp96, hm96, band != searched)));
    check((band != searched) == moved_by_formula() && band_in_use_right(band, n_value),
          $sformatf("N = %0d: search %0d brackets %0.3f GHz (%0.3f .. %0.3f), band in use %0d (move %0b, formula %0b; lock control %+0.3f V, above %+0.3f V)",
                    n_value, searched, n_value * F_REF / 1e9, pll.band_freq(searched) / 1e9,
                    pll.band_freq(searched + 1) / 1e9, band, band != searched, moved_by_formula(),
                    pll.lock_control(searched), pll.lock_control(searched + 1)));
    delta2 = hp96 - hm96;
    check(delta2 / 2.0 - pll.ideal_delta(searched) <= 0.5 && pll.ideal_delta(searched) - delta2 / 2.0 <= 0.5,
          $sformatf("N = %0d: count difference %0.1f against %0.2f", n_value, delta2 / 2.0, pll.ideal_delta(searched)));
    check(dut.u_trim.doubled == (delta2 < 10),
          $sformatf("N = %0d: windows doubled %0b for %0d half counts", n_value, dut.u_trim.doubled, delta2));
    check(trim == code_formula(n_value, dut.u_trim.delta2, dut.u_trim.doubled),
          $sformatf("N = %0d: trim %0d, formula %0d", n_value, trim,
                    code_formula(n_value, dut.u_trim.delta2, dut.u_trim.doubled)));
    read_reg(STATUS, value);
    check(value == LOCKED, $sformatf("N = %0d: STATUS 0x%02h (locked only)", n_value, value));
    read_reg(BAND, value);
    check(value == band, $sformatf("N = %0d: BAND reads %0d", n_value, value));
    read_reg(TRIM, value);
    check(value == trim, $sformatf("N = %0d: TRIM reads %0d", n_value, value));
    check(hold == 1'b0 && fll_en == 1'b1 && div_rst == 1'b0 && vsel == 3'b000,
          $sformatf("N = %0d: loop closed (hold 0, fll_en 1, div_rst 0, vsel 000)", n_value));
  endtask

  // ---- register writes while busy ----
  task automatic writes_while_busy();
    logic err;
    logic [31:0] value;
    int cycles;
    power_up();
    // a write right behind the start is refused too
    write_ok(CTRL, ENABLE | START);
    write_reg(NDIV, 14, err);
    check(err, "NDIV write in the cycle after start gives PSLVERR");
    repeat (40) @(negedge pclk);
    check(dut.busy, "busy during band search");
    write_reg(NDIV, 15, err);
    check(err, "NDIV write while busy gives PSLVERR");
    write_reg(BAND, 3, err);
    check(err, "BAND write while busy gives PSLVERR");
    write_reg(TRIM, 2, err);
    check(err, "TRIM write while busy gives PSLVERR");
    read_reg(NDIV, value);
    check(value == 16, $sformatf("NDIV still 16 (reads %0d)", value));
    check(dut.u_regs.band_written == 16 && dut.u_regs.trim_written == 9,
          "manual BAND and TRIM unchanged");
    write_reg(LOCKCFG, 32'h440, err);
    check(!err, "LOCKCFG write while busy accepted");
    wait_locked(1200, cycles);
    check(cycles > 0 && n == 16, "the sequence goes on to lock at N = 16");
    write_reg(NDIV, 15, err);
    check(!err, "NDIV write once locked accepted");
    check(n == 16, "n keeps 16 until a start");
  endtask

  // ---- invalid NDIV and unlisted addresses ----
  task automatic bad_writes();
    logic err;
    logic [31:0] value;
    logic [31:0] bad [5] = '{32'd13, 32'd19, 32'd0, 32'h30, 32'hffff_fff0};
    logic [7:0]  unlisted [4] = '{8'h1c, 8'h02, 8'h11, 8'h80};
    power_up();
    foreach (bad[i]) begin
      write_reg(NDIV, bad[i], err);
      read_reg(NDIV, value);
      check(err && value == 16, $sformatf("NDIV = 0x%0h: PSLVERR %0b, NDIV reads %0d", bad[i], err, value));
    end
    write_reg(NDIV, 14, err);
    read_reg(NDIV, value);
    check(!err && value == 14 && n == 16, "NDIV = 14 accepted, n stays 16 until a start");
    foreach (unlisted[i]) begin
      write_reg(unlisted[i], 32'hffff_ffff, err);
      check(err, $sformatf("write to 0x%02h gives PSLVERR", unlisted[i]));
      apb(1'b0, unlisted[i], 32'd0, value, err);
      check(err && value == 0, $sformatf("read of 0x%02h gives PSLVERR and 0", unlisted[i]));
    end
    check(dut.u_regs.enable == 0 && dut.u_regs.quiet_cycles == 64 && dut.u_regs.rho_target == 114,
          "refused writes changed no register");
    read_reg(LOCKCFG, value);
    check(value == 32'h440, $sformatf("LOCKCFG reset 0x%03h", value));
    read_reg(TRIMCFG, value);
    check(value == 114, $sformatf("TRIMCFG reset %0d", value));
  endtask

  // ---- loss of lock, with and without auto-relock ----
  task automatic loss_of_lock(input bit relock);
    int cycles, old_band;
    logic [31:0] value;
    power_up();
    write_ok(CTRL, ENABLE | START | (relock ? AUTO_RELOCK : 0));
    wait_locked(1200, cycles);
    check(cycles > 0, $sformatf("auto_relock %0b: first lock", relock));
    old_band = band;
    // the ring jumps 8 % fast, as a supply step would make it
    repeat (20) @(negedge pclk);
    pll.f_mult = 1.08;
    for (cycles = 0; cycles < 40 && locked; cycles++) @(posedge pclk);
    check(!locked, $sformatf("auto_relock %0b: locked clears %0d cycles after the step", relock, cycles));
    @(negedge pclk);
    check(dut.u_regs.lost_lock, $sformatf("auto_relock %0b: lost_lock set", relock));
    if (relock) begin
      check(dut.busy && hold, "auto-relock reruns the sequence (busy, loop held)");
      wait_locked(1200, cycles);
      check(cycles > 0 && cycles <= LOCK_BUDGET, $sformatf("relocked %0d cycles after the loss", cycles));
      check(band > old_band && band_in_use_right(band, 16),
            $sformatf("relock in a slower band code (%0d, was %0d)", band, old_band));
    end else begin
      repeat (4) @(negedge pclk);
      check(!dut.busy && fll_en && !hold, "without auto-relock the loop stays closed, not busy");
    end
    write_ok(STATUS, LOST_LOCK);
    read_reg(STATUS, value);
    check((value & LOST_LOCK) == 0, "lost_lock clears on a write of 1");
  endtask

  // ---- LOCKCFG: quiet count and the loss window ----
  // fll_active is forced in patterns of period 3 (at most 3 in any 8 cycles)
  // and then of period 2 (4 in any 8)
  task automatic lock_window();
    int cycles;
    power_up();
    write_ok(LOCKCFG, 32'h400 | 100);
    write_ok(BAND, 15);
    write_ok(CTRL, ENABLE | START | BAND_MANUAL | TRIM_MANUAL);
    while (!fll_en) @(negedge pclk);
    wait_locked(600, cycles);
    check(cycles >= 100 + 2 && cycles < 140, $sformatf("quiet 100: locked %0d cycles after closing", cycles));
    fll_forced = 1'b1;
    for (int i = 0; i < 30; i++) begin
      fll_forced_value = (i % 3 == 0);
      @(negedge pclk);
    end
    fll_forced_value = 1'b0;
    repeat (3) @(negedge pclk);
    check(locked && !dut.u_regs.lost_lock, "3 of 8 cycles active: still locked");
    for (cycles = 0; cycles < 20 && locked; cycles++) begin
      fll_forced_value = (cycles % 2 == 0);
      @(negedge pclk);
    end
    fll_forced = 1'b0;
    @(negedge pclk);
    check(!locked && dut.u_regs.lost_lock && cycles <= 10,
          $sformatf("4 of 8 cycles active: lock lost after %0d cycles", cycles));
  endtask

  // ---- a new N through a start (lock at 14, write 18) ----
  task automatic new_n();
    int cycles, old_band;
    power_up();
    write_ok(NDIV, 14);
    write_ok(CTRL, ENABLE | START);
    wait_locked(1200, cycles);
    check(cycles > 0 && n == 14, "locked at N = 14");
    old_band = band;
    write_ok(NDIV, 18);
    repeat (10) @(negedge pclk);
    check(n == 14 && locked, "NDIV = 18 written: n stays 14, still locked");
    write_ok(CTRL, ENABLE | START);
    @(negedge pclk);
    check(!locked && dut.busy, "start: locked clears, busy, in the next cycle");
    wait_locked(1200, cycles);
    check(cycles > 0 && cycles <= LOCK_BUDGET && n == 18,
          $sformatf("start: relocked at N = 18 after %0d cycles", cycles));
    check(band != old_band && band_in_use_right(band, 18),
          $sformatf("in a new band (%0d, was %0d)", band, old_band));
  endtask

  // ---- trims that cannot succeed ----
  task automatic trim_failure(input real kvco_rel, input int want_code, input string what);
    int cycles;
    power_up();
    pll.kvco_rel = kvco_rel;
    // without gain the band found must run clearly fast (the stand-in's
    // band 15 lies within half a count of N = 16's target: a ring with no
    // gain there reads slow even at +dV on 96 cycles and is refused)
    if (kvco_rel == 0.0) pll.f_mult = 1.003;
    write_ok(CTRL, ENABLE | START);
    wait_state(1200, ACQUIRE, cycles);
    check(cycles > 0, $sformatf("%s: trim finished", what));
    check(dut.u_regs.trim_fail && trim == want_code,
          $sformatf("%s: trim_fail %0b, code %0d (want 1, %0d)", what, dut.u_regs.trim_fail, trim, want_code));
  endtask

  // ---- band searches that cannot succeed ----
  task automatic band_failure(input real f_mult, input int want_band, input string what);
    power_up();
    pll.f_mult = f_mult;
    write_ok(CTRL, ENABLE | START);
    repeat (16 + 4 * 24 + 40 + 4) @(negedge pclk);
    check(dut.u_regs.band_fail && band == want_band && !dut.busy && hold && !fll_en,
          $sformatf("%s: band_fail %0b, band %0d, busy %0b", what, dut.u_regs.band_fail, band, dut.busy));
  endtask

  // ---- known count differences ----
  // Kvco is set for a count difference of exactly delta (a multiple of half
  // a count) and the manual band 15 put where both 96-cycle windows end an
  // eighth of a divided cycle past a half (and so doubled ones a quarter),
  // so the reading is exact. Under 10 half counts the windows double.
  task automatic known_trim(input int n_value, input real delta, input int want_code,
                            input bit want_fail, output int code);
    int cycles, delta2, want_cycles;
    bit want_double;
    real offset;
    power_up();
    want_double  = 2.0 * delta < 10.0;
    offset       = 0.125 - delta / 2.0 - 0.5 * $floor((0.125 - delta / 2.0) / 0.5);
    pll.f_mult   = n_value * F_REF * (1.0 + offset / 96.0) / pll.band_freq(15);
    pll.kvco_abs = delta * n_value * F_REF / (96.0 * 2.0 * pll.dv);
    write_ok(BAND, 15);
    write_ok(NDIV, n_value);
    write_ok(CTRL, ENABLE | START | BAND_MANUAL);
    wait_state(1200, ACQUIRE, cycles);
    delta2 = dut.u_trim.delta2;
    code   = trim;
    want_cycles = trim_cycles_formula(preset_vsel, want_double);
    check(delta2 == int'((want_double ? 4.0 : 2.0) * delta) && dut.u_trim.doubled == want_double
          && (hp96 - hm96) / 2.0 - delta <= 0.25 && delta - (hp96 - hm96) / 2.0 <= 0.25
          && trim_cycles == want_cycles
          && code == want_code && code == code_formula(n_value, delta2, want_double)
          && dut.u_regs.trim_fail == want_fail,
          $sformatf("N = %0d, count difference %0.2f (read %0.1f, windows doubled %0b, %0d trim cycles of %0d), rho %0.2f: code %0d, trim_fail %0b (want %0d, %0b)",
                    n_value, delta, (hp96 - hm96) / 2.0, dut.u_trim.doubled, trim_cycles, want_cycles,
                    n_value * delta2 / (want_double ? 4.0 : 2.0), code,
                    dut.u_regs.trim_fail, want_code, want_fail));
  endtask

  // ---- the trim point the loop closes from ----
  // Band 15 placed so that the lock control is at `control` (V).
  task automatic preset_point(input real control, input logic [2:0] want_vsel);
    int cycles, want_trim;
    power_up();
    pll.f_mult = 16 * F_REF / (pll.band_freq(15) * (1.0 + pll.kvco_rel * control));
    write_ok(BAND, 15);
    write_ok(CTRL, ENABLE | START | BAND_MANUAL);
    wait_locked(800, cycles);
    want_trim = trim_cycles_formula(want_vsel, dut.u_trim.doubled);
    check(cycles > 0 && preset_vsel == want_vsel && trim_cycles == want_trim,
          $sformatf("lock control %+0.3f V: closed from vsel %b (want %b), trim %0d cycles (%0d), locked %0d",
                    control, preset_vsel, want_vsel, trim_cycles, want_trim, cycles));
  endtask

  // ---- the band move after a search ----
  // At N = 16 the ring is scaled so that band low + 1 runs at the target at
  // control c_up (V); the search ends on band low, which locks about a band
  // step (104 mV) below that. kvco_rel sets the trim's chord D. An even low
  // is bit 0's trial; an odd low takes the search's extra 32-cycle step.
  task automatic band_move(input int low, input real c_up, input real kvco_rel, input bit want_move);
    int cycles;
    logic [2:0] want_vsel;
    power_up();
    pll.kvco_rel = kvco_rel;
    pll.f_mult   = 16 * F_REF / (pll.band_freq(low + 1) * (1.0 + kvco_rel * c_up));
    write_ok(CTRL, ENABLE | START);
    wait_locked(1200, cycles);
    want_vsel = preset_formula(hp96, hm96, want_move);
    check(searched == low && band == (want_move ? low + 1 : low) && moved_by_formula() == want_move
          && preset_vsel == want_vsel && cycles > 0 && cycles <= LOCK_BUDGET && !dut.u_regs.band_fail
          && band_cycles == search_cycles_formula() && trim_cycles == trim_cycles_formula(preset_vsel, 1'b0)
          && (probe_cycles > 0) == (low % 2 == 1 && hp96 - hm96 > 12 && hp96 + hm96 - 383 > 6),
          $sformatf("band %0d locking at %+0.3f V, band %0d at %+0.3f V, D %0d half counts, excess %0d, search half count %0d (probe %0b, half count %0d; trim %0d cycles): search %0d, band %0d (want %0d), closed from vsel %b (want %b), locked %0d cycles",
                    low + 1, pll.lock_control(low + 1), low, pll.lock_control(low), hp96 - hm96, hp96 + hm96 - 383,
                    dut.u_band.slow_half, probe_cycles > 0, probe_half, trim_cycles, searched, band,
                    want_move ? low + 1 : low, preset_vsel, want_vsel, cycles));
  endtask

  // ---- both manual ----
  // The trim's windows still run (the written code is kept) and the loop
  // closes from the ladder step nearest the lock control: band 15 placed at
  // +0.06 V closes from +dV/2.
  task automatic manual_codes();
    int cycles;
    power_up();
    pll.f_mult = 16 * F_REF / (pll.band_freq(15) * (1.0 + pll.kvco_rel * 0.06));
    write_ok(BAND, 15);
    write_ok(TRIM, 5);
    write_ok(CTRL, ENABLE | START | BAND_MANUAL | TRIM_MANUAL);
    repeat (10) @(negedge pclk);
    check(band == 15 && trim == 5 && hold && dut.trim_run,
          "manual band and trim: the trim's windows run after the bias start, codes as written");
    wait_locked(800, cycles);
    check(cycles > 0 && trim == 5 && preset_vsel == 3'b101 && trim_cycles == 2 * 116 + 17
          && !dut.u_regs.trim_fail && !dut.u_regs.band_fail,
          $sformatf("manual band and trim: trim %0d kept, %0d cycles of windows, closed from vsel %b (want 101, +dV/2), locked after %0d cycles",
                    trim, trim_cycles, preset_vsel, cycles));
    write_ok(CTRL, 0);
    repeat (2) @(negedge pclk);
    check(!en && hold && div_rst && !fll_en && !locked && !dut.busy, "enable cleared: macro off, loop held");
  endtask

  // ---- a manual band the loop cannot hold ----
  // Band 15 placed with its lock control at `control` (V), past a trim point
  // (dV = 0.1 V): refused with band_fail after the two windows, codes kept,
  // loop held at mid; a start with BAND automatic then locks.
  task automatic band_refused(input real control, input bit trim_manual);
    int cycles, band_seen;
    logic [31:0] status;
    bit ever_locked;
    power_up();
    pll.f_mult = 16 * F_REF / (pll.band_freq(15) * (1.0 + pll.kvco_rel * control));
    write_ok(BAND, 15);
    write_ok(TRIM, 5);
    write_ok(CTRL, ENABLE | START | BAND_MANUAL | (trim_manual ? TRIM_MANUAL : 0));
    ever_locked = 1'b0;
    repeat (2 * 116 + 40) begin
      @(negedge pclk);
      ever_locked |= locked;
    end
    read_reg(STATUS, status);
    check(status == 32'h8 && !ever_locked && band == 15 && trim == (trim_manual ? 5 : 9)
          && hold && !fll_en && vsel == 3'b000 && trim_cycles == 2 * 116 + 2,
          $sformatf("lock control %+0.3f V, TRIM %s: STATUS 0x%02h (band_fail only), band %0d, trim %0d, hold %b, vsel %b, %0d trim cycles",
                    control, trim_manual ? "manual" : "automatic", status, band, trim, hold, vsel, trim_cycles));
    write_ok(STATUS, 8);
    write_ok(CTRL, ENABLE | START);
    wait_locked(1200, cycles);
    band_seen = band;
    read_reg(STATUS, status);
    check(cycles > 0 && band_seen != 15 && status == LOCKED,
          $sformatf("then BAND automatic: locked after %0d cycles in band %0d, STATUS 0x%02h", cycles, band_seen, status));
  endtask

  // ---- ACQUIRE's time-out ----
  // fll_active held high from the closing: the loop never locks; after
  // ACQUIRE_LIMIT cycles acquire_fail, busy low, loop held; then a start
  // without the fault locks
  task automatic acquire_timeout();
    int cycles;
    logic [31:0] status;
    bit ever_locked;
    power_up();
    write_ok(CTRL, ENABLE | START);
    while (hold) @(negedge pclk);
    fll_forced = 1'b1;
    fll_forced_value = 1'b1;
    ever_locked = 1'b0;
    for (cycles = 0; cycles < ACQUIRE_LIMIT + 20 && dut.busy; cycles++) begin
      @(negedge pclk);
      ever_locked |= locked;
    end
    read_reg(STATUS, status);
    check(!ever_locked && status == ACQUIRE_FAIL && hold && !fll_en && cycles >= ACQUIRE_LIMIT - 2
          && cycles <= ACQUIRE_LIMIT + 2,
          $sformatf("never locks: busy falls %0d cycles after closing (limit %0d), STATUS 0x%02h (acquire_fail only), hold %b",
                    cycles, ACQUIRE_LIMIT, status, hold));
    repeat (50) @(negedge pclk);
    check(!dut.busy && hold && !locked, "no retry: the sequence stays stopped");
    fll_forced = 1'b0;
    write_ok(STATUS, ACQUIRE_FAIL);
    write_ok(CTRL, ENABLE | START);
    wait_locked(1200, cycles);
    read_reg(STATUS, status);
    check(cycles > 0 && cycles <= LOCK_BUDGET && status == LOCKED,
          $sformatf("a new start locks after %0d cycles, STATUS 0x%02h", cycles, status));
  endtask

  // ---- CTRL's manual bits while busy ----
  // taken at the start: set in the band search, they change nothing of the
  // running sequence (the search and the automatic trim go on)
  task automatic manual_bits_while_busy();
    int cycles, want;
    power_up();
    write_ok(CTRL, ENABLE | START);
    repeat (30) @(negedge pclk);
    write_ok(CTRL, ENABLE | BAND_MANUAL | TRIM_MANUAL);
    wait_locked(1200, cycles);
    want = code_formula(16, dut.u_trim.delta2, dut.u_trim.doubled);
    check(cycles > 0 && band_cycles == search_cycles_formula() && trim == want && band_in_use_right(band, 16)
          && dut.u_regs.band_manual && dut.u_regs.trim_manual,
          $sformatf("manual bits written in the search: search %0d cycles, band %0d, trim %0d (formula %0d), locked after %0d cycles",
                    band_cycles, band, trim, want, cycles));
  endtask

  // ---- a band gone out of reach in the automatic path ----
  // the ring falls 12 % slow after the search: slow even at +dV, the band is
  // refused (band_fail), busy falls
  task automatic auto_out_of_reach();
    logic [31:0] status;
    power_up();
    write_ok(CTRL, ENABLE | START);
    while (!dut.trim_run) @(negedge pclk);
    pll.f_mult = 0.88;
    while (dut.busy) @(negedge pclk);
    read_reg(STATUS, status);
    check(status == BAND_FAIL && hold && !fll_en && !locked,
          $sformatf("automatic band slow past +dV after its search: STATUS 0x%02h (band_fail only), hold %b", status, hold));
  endtask

  // ---- the reference stops ----
  // in lock: locked falls within 100 ns without a reference edge; back on,
  // ref_lost reads set and (with auto-relock) the loop relocks; stopped in
  // the band search with the divider held, busy falls
  task automatic reference_stops(input bit relock, input bit in_search);
    int cycles;
    logic [31:0] status;
    real t_stop, t_fall;
    power_up();
    write_ok(CTRL, ENABLE | START | (relock ? AUTO_RELOCK : 0));
    if (in_search) begin
      while (!dut.band_run) @(negedge pclk);
      repeat (30) @(negedge pclk);
      while (!div_rst) @(negedge pclk);
    end else begin
      wait_locked(1200, cycles);
      repeat (20) @(negedge pclk);
    end
    @(posedge pclk);
    ref_on = 1'b0;
    t_stop = $realtime;
    t_fall = -1.0;
    while ($realtime - t_stop < 1000.0) begin
      #0.1;
      if (t_fall < 0.0 && !locked && !dut.busy) t_fall = $realtime;
    end
    check(t_fall > 0.0 && t_fall - t_stop <= 100.0 && hold && !fll_en,
          $sformatf("reference stopped (%s, div_rst %b): locked and busy low %0.1f ns after its last edge, loop held %b",
                    in_search ? "band search" : "locked", div_rst, t_fall - t_stop, hold));
    ref_on = 1'b1;
    repeat (4) @(negedge pclk);
    read_reg(STATUS, status);
    check((status & REF_LOST) != 0, $sformatf("reference back: STATUS 0x%02h has ref_lost", status));
    if (relock) begin
      wait_locked(1200, cycles);
      check(cycles > 0 && cycles <= LOCK_BUDGET, $sformatf("auto-relock: relocked %0d cycles after", cycles));
    end else begin
      repeat (100) @(negedge pclk);
      check(!dut.busy && !locked, "no auto-relock: the sequence stays stopped");
    end
    write_ok(STATUS, REF_LOST);
    read_reg(STATUS, status);
    check((status & REF_LOST) == 0, "ref_lost clears on a write of 1");
  endtask

  // ---- a reference 1 % slow and 1 % fast: no trip ----
  // the period changes once locked (the stand-in's loop, which assumes 4 ns,
  // may then lose lock: only the watchdog is judged)
  task automatic reference_off_by(input real share);
    int cycles;
    bit ever_lost;
    power_up();
    write_ok(CTRL, ENABLE | START | AUTO_RELOCK);
    wait_locked(1200, cycles);
    ref_half = 2.0 * (1.0 + share);
    ever_lost = 1'b0;
    repeat (500) begin
      @(negedge pclk);
      ever_lost |= dut.clear;
    end
    ref_half = 2.0;
    check(!ever_lost && !dut.u_regs.ref_lost,
          $sformatf("reference period %+0.0f %% for 500 cycles: no trip", share * 100.0));
  endtask

  initial begin
    int code14, code18, code;
    real gm_ratio;

    $display("# cold starts");
    cold_start(14);
    cold_start(16);
    cold_start(18);

    $display("# registers");
    writes_while_busy();
    bad_writes();

    $display("# loss of lock and a new N");
    loss_of_lock(1'b1);
    loss_of_lock(1'b0);
    lock_window();
    new_n();

    $display("# failures of calibration");
    trim_failure(0.02, 31, "Kvco 25 times low");
    trim_failure(2.0, 0, "Kvco 5.5 times high");
    trim_failure(0.0, 31, "no Kvco");
    band_failure(3.0, 31, "ring 3 times fast");
    band_failure(0.3, 0, "ring 3 times slow");

    $display("# known count differences");
    // equal differences at N = 14 and 18: ideal codes 9.39 and 4.42, so 9
    // and 4, Gm in the ratio of N (22 / 17 against 18 / 14)
    known_trim(14, 8.0, 9, 1'b0, code14);
    known_trim(18, 8.0, 4, 1'b0, code18);
    // either side of the doubling at N = 16: 10 half counts stay at 96
    // cycles (ideal 18.35), 9 double to 18 half counts of 192 (ideal 21.83);
    // the case of PR-5, 7.5 half counts (1.9 Gm0), doubles to 15 (28.80)
    known_trim(16, 5.0, 18, 1'b0, code);
    known_trim(16, 4.5, 22, 1'b0, code);
    known_trim(16, 3.75, 29, 1'b0, code);
    // past the top clamp (31.79, doubled), either side of the bottom one
    // (-0.46, -0.94) at N = 16
    known_trim(16, 3.5, 31, 1'b1, code);
    known_trim(16, 12.5, 0, 1'b0, code);
    known_trim(16, 13.0, 0, 1'b1, code);
    gm_ratio = (13.0 + code14) / (13.0 + code18);
    check(gm_ratio > 18.0 / 14.0 - 1.0 / (13.0 + code18) && gm_ratio < 18.0 / 14.0 + 1.0 / (13.0 + code18),
          $sformatf("Gm(N = 14) / Gm(N = 18) = %0.3f against 18/14 = %0.3f", gm_ratio, 18.0 / 14.0));

    $display("# trim point at closing");
    preset_point(-0.095, 3'b010);
    preset_point(-0.075, 3'b011);
    preset_point(-0.050, 3'b111);
    preset_point(-0.025, 3'b110);
    preset_point(0.0, 3'b000);
    preset_point(0.025, 3'b100);
    preset_point(0.050, 3'b101);
    preset_point(0.090, 3'b001);

    $display("# band move");
    band_move(14, 0.010, 0.365, 1'b1);   // band 15 nearer, within dV/2: move, close from mid
    band_move(14, 0.060, 0.365, 1'b0);   // band 15 2.2 % slow at mid, past the search's 1/64
    band_move(14, 0.095, 0.365, 1'b0);   // band 14 itself near mid
    band_move(14, 0.010, 0.250, 1'b0);   // chord D under 12: 1/64 of f could lie past dV/2
    band_move(15, 0.010, 0.365, 1'b1);   // odd: the extra step reads band 16, move
    band_move(15, 0.060, 0.365, 1'b0);   // odd: band 16 past 1/64 on the extra step

    $display("# manual codes");
    manual_codes();
    band_refused(0.15, 1'b1);
    band_refused(-0.15, 1'b1);
    band_refused(0.15, 1'b0);
    auto_out_of_reach();

    $display("# limits: time-out, manual bits, the reference watchdog");
    acquire_timeout();
    manual_bits_while_busy();
    reference_stops(1'b0, 1'b0);
    reference_stops(1'b1, 1'b0);
    reference_stops(1'b0, 1'b1);
    reference_off_by(0.01);
    reference_off_by(-0.01);
    check(start_not_busy == 0, $sformatf("busy high in the cycle every start is taken (%0d cycles not)", start_not_busy));

    $display("failures = %0d", failures);
    $finish(0);
  end

  // whole-run guard
  initial begin
    #400000;
    $display("FAIL  bench timed out");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end
endmodule
