// Self-checking bench of the control logic with its loops closed around the
// real-number model (romsa_model). +run=main, loss, trim_fail, band_move,
// band_manual or limits picks the cases; +params=FILE is the model's corner.
`timescale 1ps/1fs
module tb_romsa_logic;
  import rnm_pkg::*;

  localparam real T_REF_PS    = 4000.0;   // 250 MHz
  localparam real F_REF       = 250.0e6;
  localparam int  LOCK_BUDGET = 750;      // cycles, 3 us
  localparam int  HOLD_CYCLES = 32;       // held after lock for the model's checks

  localparam logic [7:0] CTRL = 8'h00, NDIV = 8'h04, BAND = 8'h08, TRIM = 8'h0c;
  localparam logic [7:0] STATUS = 8'h10, TRIMCFG = 8'h18;
  localparam int ENABLE = 1, START = 2, AUTO_RELOCK = 4, BAND_MANUAL = 8, TRIM_MANUAL = 16;
  localparam int LOCKED = 1, LOST_LOCK = 2, TRIM_FAIL = 4, BAND_FAIL = 8, BUSY = 16;
  localparam int REF_LOST = 32, ACQUIRE_FAIL = 64;


  logic        ref_clk = 1'b0, presetn = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr, locked, div_clk;
  real         phase_err, vc, freq;
  int          ring_cycles, ring_count;

  romsa_model dut (
    .ref_clk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .pslverr, .locked, .div_clk, .phase_err, .vc, .freq, .ring_cycles, .ring_count);

  // reference, with a phase jump on request (the next edge comes late), a
  // period scaled by ref_scale, or stopped (ref_on = 0, at its low level)
  real jump_ps = 0.0, ref_scale = 1.0;
  bit  ref_on = 1'b1;

  initial begin
    real half;
    forever begin
      half    = T_REF_PS * ref_scale / 2.0 + jump_ps;
      jump_ps = 0.0;
      #(half);
      if (ref_on || ref_clk) ref_clk = ~ref_clk;
    end
  end

  // the trim point the loop closed from, and the band the search ended on
  logic [2:0] preset_vsel = 3'b000;
  int         searched = -1;
  always @(negedge dut.hold) preset_vsel = dut.vsel;
  always @(posedge dut.u_ctrl.trim_run) searched = int'(dut.band);

  // the first pair's half counts (96 cycles): they place the trim point and
  // decide the band move; under 10 half counts apart, doubled windows then
  // give the code (rtl/trim_cal.sv)
  localparam int TRIM_MINUS = 2;   // trim_cal's state MINUS
  int hp96 = 0, hm96 = 0;
  always @(posedge ref_clk)
    if (dut.u_ctrl.u_trim.state == TRIM_MINUS && dut.u_ctrl.u_trim.meas_done) begin
      hp96 = dut.u_ctrl.u_trim.half_plus;
      hm96 = dut.u_ctrl.u_trim.half_count;
    end

  // checks
  int    checks = 0, failures = 0, case_checks, case_failures, errors_at_case;
  string case_name;

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (ok) $display("ok    %s: %s", case_name, what);
    else begin
      failures++;
      case_failures++;
      $display("FAIL  %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name      = name;
    case_checks    = 0;
    case_failures  = 0;
    errors_at_case = dut.n_errors;
  endtask

  // model checks that fired in the case, less those the case caused itself
  task automatic end_case(input int expected_model_errors);
    int fired;
    fired = dut.n_errors - errors_at_case;
    check(fired == expected_model_errors,
          $sformatf("%0d model checks fired (%0d expected)", fired, expected_model_errors));
    $display("CASE  %s: %s, %0d of %0d checks failed", case_name,
             case_failures == 0 ? "pass" : "FAIL", case_failures, case_checks);
  endtask

  // bus: set-up phase, then access phase, driven on the falling edge
  task automatic apb(input bit write, input logic [7:0] addr, input logic [31:0] data,
                     output logic [31:0] rdata, output logic err);
    @(negedge ref_clk);
    psel = 1'b1; penable = 1'b0; pwrite = write; paddr = addr; pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    @(posedge ref_clk);
    rdata = prdata;
    err   = pslverr;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] addr, input logic [31:0] data, output logic err);
    logic [31:0] unused;
    apb(1'b1, addr, data, unused, err);
  endtask

  task automatic read_reg(input logic [7:0] addr, output int value);
    logic        err;
    logic [31:0] data;
    apb(1'b0, addr, 32'd0, data, err);
    value = int'(data);
  endtask

  task automatic write_ok(input logic [7:0] addr, input int data);
    logic err;
    write_reg(addr, data, err);
    check(!err, $sformatf("write 0x%0h to 0x%02h accepted", data, addr));
  endtask

  // A fresh part: reset, then release on a falling edge. The model's checks
  // see only reference edges with presetn high, so a later reset comes after
  // the macro is disabled (locked low) and lies between two edges.
  real t_release;

  task automatic power_up();
    logic err;
    if (presetn === 1'b1) begin
      write_reg(CTRL, 0, err);
      repeat (2) @(posedge ref_clk);
      #(T_REF_PS / 4.0);
      presetn = 1'b0;
    end else begin
      repeat (4) @(posedge ref_clk);
    end
    @(negedge ref_clk);
    presetn   = 1'b1;
    t_release = $realtime;
  endtask

  // reference cycles until locked (at most limit), or -1
  task automatic wait_locked(input int limit, output int cycles);
    cycles = -1;
    for (int i = 1; i <= limit; i++) begin
      @(posedge ref_clk);
      if (locked === 1'b1) begin
        cycles = i;
        return;
      end
    end
  endtask

  function automatic real since_us(input real t0);
    return ($realtime - t0) * 1e-6;
  endfunction

  // the band search ends on the slowest band still at or above the target at
  // vc = 0; 0.5 % allows for the count's start-up against its 128 ns window
  function automatic bit band_right(input int code, input int n_value);
    real target, margin;
    target = n_value * F_REF;
    margin = 0.005 * target;
    return (code == 0 || ring_freq(code, 0.0) >= target - margin)
        && (code == 31 || ring_freq(code + 1, 0.0) <= target + margin);
  endfunction

  // the control (V) at which a band runs at N x f_ref, by bisection on the
  // model's table (f rises with vc); outside +-0.3 V it returns the end
  function automatic real lock_control(input int code, input int n_value);
    real lo, hi, mid, target;
    target = n_value * F_REF;
    lo = -0.3;
    hi = 0.3;
    repeat (60) begin
      mid = (lo + hi) / 2.0;
      if (ring_freq(code, mid) < target) lo = mid;
      else hi = mid;
    end
    return (lo + hi) / 2.0;
  endfunction

  // The trim's band move (rtl/trim_cal.sv), from the logic's own counts:
  // after a search, one band slower when that band read within one half
  // count of its target on 32 cycles (63 of 64: the search's bit 0 where the
  // band found is even, the trim's probe where it is odd), the chord h+ - h-
  // exceeds 12 half counts, and the band found lies more than 6 units (of
  // 384) above.
  localparam int TRIM_PROBE = 9;   // trim_cal's state PROBE
  int probe_half = -1;
  always @(posedge ref_clk) begin
    if (dut.u_ctrl.u_trim.state == TRIM_MINUS && dut.u_ctrl.u_trim.meas_done) probe_half = -1;
    if (dut.u_ctrl.u_trim.state == TRIM_PROBE && dut.u_ctrl.u_trim.meas_done)
      probe_half = dut.u_ctrl.u_trim.half_count;
  end
  function automatic bit move_formula();
    int h_plus, h_minus, h_above;
    h_plus  = hp96;
    h_minus = hm96;
    h_above = searched % 2 == 1 ? probe_half : int'(dut.u_ctrl.u_band.slow_half);
    return h_above == 63 && h_plus - h_minus > 12 && h_plus + h_minus - (4 * 96 - 1) > 6;
  endfunction

  // the ladder step after a move: nearest 3 / D dV (+dV/4 under D = 24)
  function automatic logic [2:0] moved_step();
    return (8 * 3 <= hp96 - hm96) ? 3'b000 : 3'b100;
  endfunction

  // The band in use: the one the search ended on, or after a move the band
  // above it, whose lock control then lies between mid and dV/2 and nearer
  // mid. The move must follow the formula.
  function automatic bit band_in_use_right(input int code, input int n_value);
    real above, found;
    if ((code != searched) != move_formula()) return 1'b0;
    if (code == searched) return band_right(code, n_value);
    above = lock_control(code, n_value);
    found = lock_control(searched, n_value);
    return code == searched + 1 && band_right(searched, n_value)
        && above >= 0.0 && above <= lf_dv / 2.0 && above <= -found;
  endfunction

  function automatic string band_story(input int code, input int n_value);
    return $sformatf("search %0d (%0.3f GHz at vc 0, lock control %0.4f V), band in use %0d (lock control %0.4f V), move %0b, formula %0b",
                     searched, ring_freq(searched, 0.0) * 1e-9, lock_control(searched, n_value), code,
                     lock_control(code, n_value), code != searched, move_formula());
  endfunction

  // rho = N x delta2 / 2 from 96-cycle windows, / 4 from doubled ones
  function automatic real rho_of(input int n_value, input int delta2, input bit doubled);
    return n_value * delta2 / (doubled ? 4.0 : 2.0);
  endfunction

  // the trim's code, as the logic computes it: Gm0 (13 + code) / 22 nearest
  // Gm0 rho_target / rho, a tie to the lower code, clamped to 0..31
  function automatic int code_formula(input int n_value, input int delta2, input int rho_target,
                                      input bit doubled);
    real ideal;
    if (delta2 <= 0) return 31;
    ideal = $ceil(22.0 * rho_target / rho_of(n_value, delta2, doubled) - 13.0 - 0.5);
    if (ideal < 0.0) return 0;
    if (ideal > 31.0) return 31;
    return int'(ideal);
  endfunction

  function automatic real gm_relative(input int code);
    return (13.0 + code) / 22.0;
  endfunction

  // the filter's preset ladder (vsel[2:0]) in volts
  function automatic real vsel_volts(input logic [2:0] code);
    case (code)
      3'b001:  return  lf_dv;
      3'b010:  return -lf_dv;
      3'b011:  return -0.75 * lf_dv;
      3'b100:  return  0.25 * lf_dv;
      3'b101:  return  0.5 * lf_dv;
      3'b110:  return -0.25 * lf_dv;
      3'b111:  return -0.5 * lf_dv;
      default: return  0.0;
    endcase
  endfunction

  // The ladder step the loop closed from against the control at lock: within
  // half a step (dV/8) plus the estimate's error, about a half count in each
  // window (2 dV / D); past -dV from -dV; after a band move from mid, B+1's
  // lock control within dV/2 above it.
  function automatic bit preset_near(input real control, input bit moved);
    real tolerance, preset;
    preset = vsel_volts(preset_vsel);
    if (moved) return preset_vsel == moved_step() && control >= -0.01 && control <= lf_dv / 2.0 + 0.01;
    tolerance = lf_dv / 8.0 + 2.0 * lf_dv / (hp96 - hm96 > 1 ? hp96 - hm96 : 1);
    if (preset_vsel == 3'b010 && control < preset) return 1'b1;
    return control - preset <= tolerance && preset - control <= tolerance;
  endfunction

  // A fresh part started at N (and manual band band_value, none if negative)
  // with CTRL = ctrl: the lock within 3 us of reset release is a check; then
  // held HOLD_CYCLES for the model's checks. Returns the lock time (-1: none)
  // and the control after the hold.
  task automatic start_and_lock(input int n_value, input int band_value, input int ctrl,
                                output real lock_us, output real control);
    int cycles;
    power_up();
    write_ok(NDIV, n_value);
    if (band_value >= 0) write_ok(BAND, band_value);
    write_ok(CTRL, ctrl);
    wait_locked(LOCK_BUDGET + 100, cycles);
    lock_us = cycles > 0 ? since_us(t_release) : -1.0;
    check(cycles > 0 && lock_us <= 3.0,
          $sformatf("locked %0.3f us after reset release (at most 3)", lock_us));
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    control = vc;
  endtask

  // ---- cold start at N ----
  real cold_rho [19];
  int cold_trim [19];
  int cold_band [19];

  task automatic cold_start(input int n_value);
    int  band_read, trim_read, status, ndiv_read, rho_target, delta2;
    real lock_us, control, tolerance;
    begin_case($sformatf("cold_n%0d", n_value));
    start_and_lock(n_value, -1, ENABLE | START, lock_us, control);
    read_reg(BAND, band_read);
    read_reg(TRIM, trim_read);
    read_reg(STATUS, status);
    read_reg(NDIV, ndiv_read);
    read_reg(TRIMCFG, rho_target);
    delta2 = dut.u_ctrl.u_trim.delta2;
    check(dut.u_ctrl.u_trim.doubled == (hp96 - hm96 < 10),
          $sformatf("windows doubled %0b at %0d half counts apart (under 10 doubles)",
                    dut.u_ctrl.u_trim.doubled, hp96 - hm96));
    check(band_read == int'(dut.band) && trim_read == int'(dut.trim),
          $sformatf("BAND reads %0d, TRIM %0d: the codes the macro has (%0d, %0d)",
                    band_read, trim_read, dut.band, dut.trim));
    check(status == LOCKED, $sformatf("STATUS 0x%02h: locked only", status));
    check(ndiv_read == n_value && int'(dut.n) == n_value,
          $sformatf("NDIV reads %0d, n %0d", ndiv_read, dut.n));
    check(band_in_use_right(band_read, n_value), band_story(band_read, n_value));
    check(trim_read == code_formula(n_value, delta2, rho_target, dut.u_ctrl.u_trim.doubled),
          $sformatf("trim %0d for a count difference of %0.2f (rho %0.2f): formula %0d", trim_read,
                    delta2 / (dut.u_ctrl.u_trim.doubled ? 4.0 : 2.0),
                    rho_of(n_value, delta2, dut.u_ctrl.u_trim.doubled),
                    code_formula(n_value, delta2, rho_target, dut.u_ctrl.u_trim.doubled)));
    check(preset_near(control, band_read != searched),
          $sformatf("closed from %0.4f V (vsel %b), the ladder step nearest the lock control %0.4f V",
                    vsel_volts(preset_vsel), preset_vsel, control));
    cold_rho[n_value]    = rho_of(n_value, delta2, dut.u_ctrl.u_trim.doubled);
    cold_trim[n_value]   = trim_read;
    cold_band[n_value]   = band_read;
    $display("#     N %0d: lock %0.3f us, band %0d, trim %0d, count difference %0.1f (windows doubled %0b), closed from vsel %b, control at lock %0.4f V",
             n_value, lock_us, band_read, trim_read, (hp96 - hm96) / 2.0, dut.u_ctrl.u_trim.doubled,
             preset_vsel, control);
    end_case(0);
  endtask

  // ---- DR-5: Gm goes as 1 / (N x count difference) ----
  // Kvco goes as the band's frequency, so the cold starts at 14 and 18
  // normally read equal count differences and the ratio is 18 / 14. A half
  // count apart, the ratio follows the two readings.
  task automatic gain_ratio();
    real ratio, ideal, tolerance, rho14, rho18, step;
    begin_case("trim_ratio");
    rho14 = cold_rho[14];
    rho18 = cold_rho[18];
    if (rho14 / 14.0 == rho18 / 18.0)
      $display("#     equal count differences at N 14 and 18 (%0.2f)", rho14 / 14.0);
    else
      $display("#     count differences %0.2f at N 14 and %0.2f at N 18", rho14 / 14.0, rho18 / 18.0);
    ratio = gm_relative(cold_trim[14]) / gm_relative(cold_trim[18]);
    ideal = rho18 / rho14;
    // each code is within half a step (1/44 of Gm0) of the ideal Gm
    step = 0.5 / 22.0;
    tolerance = step * (1.0 + ideal) / (gm_relative(cold_trim[18]) - step);
    check(ratio > ideal - tolerance && ratio < ideal + tolerance,
          $sformatf("Gm(code %0d) / Gm(code %0d) = %0.3f, N x count difference 18 / 14 gives %0.3f (+-%0.3f)",
                    cold_trim[14], cold_trim[18], ratio, ideal, tolerance));
    end_case(0);
  endtask

  // ---- DR-6: lock at 14, then NDIV = 18 and a start ----
  task automatic new_n();
    int  cycles, band14, band18, status, ndiv_read;
    bit  steady;
    real t_start;
    begin_case("new_n");
    power_up();
    write_ok(NDIV, 14);
    write_ok(CTRL, ENABLE | START);
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0 && int'(dut.n) == 14, $sformatf("locked at N 14 after %0d cycles", cycles));
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    read_reg(BAND, band14);
    write_ok(NDIV, 18);
    steady = 1'b1;
    repeat (16) begin
      @(posedge ref_clk);
      steady &= locked === 1'b1 && int'(dut.n) == 14;
    end
    read_reg(NDIV, ndiv_read);
    check(steady && ndiv_read == 18, $sformatf("NDIV 18 written (reads %0d): n stays 14, still locked", ndiv_read));
    write_ok(CTRL, ENABLE | START);
    t_start = $realtime;
    read_reg(STATUS, status);
    check((status & (LOCKED | BUSY)) == BUSY, $sformatf("after the start STATUS 0x%02h: busy, not locked", status));
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0 && since_us(t_start) <= 3.0,
          $sformatf("relocked %0.3f us after the start (at most 3)", cycles > 0 ? since_us(t_start) : -1.0));
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    read_reg(BAND, band18);
    check(int'(dut.n) == 18 && band18 != band14 && band_in_use_right(band18, 18),
          $sformatf("at N %0d in band %0d (was %0d at N 14): %s", dut.n, band18, band14, band_story(band18, 18)));
    end_case(0);
  endtask

  // ---- writes while busy are refused and change nothing ----
  task automatic busy_writes();
    int   cycles, band_auto, trim_auto, value, band_read, trim_read;
    logic err_n, err_b, err_t;
    begin_case("busy_writes");
    power_up();
    write_ok(CTRL, ENABLE | START);
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0, "first lock at N 16");
    read_reg(BAND, band_auto);
    read_reg(TRIM, trim_auto);
    // manual codes set while not busy
    write_ok(BAND, band_auto);
    write_ok(TRIM, trim_auto);

    write_ok(CTRL, ENABLE | START);
    repeat (60) @(posedge ref_clk);
    write_reg(NDIV, 15, err_n);
    write_reg(BAND, 3, err_b);
    write_reg(TRIM, 2, err_t);
    check(err_n && err_b && err_t && dut.u_ctrl.u_seq.band_run,
          $sformatf("in the band search: PSLVERR on NDIV %b, BAND %b, TRIM %b", err_n, err_b, err_t));
    while (!dut.u_ctrl.u_seq.trim_run) @(posedge ref_clk);
    repeat (100) @(posedge ref_clk);
    write_reg(NDIV, 15, err_n);
    write_reg(BAND, 3, err_b);
    write_reg(TRIM, 2, err_t);
    check(err_n && err_b && err_t && dut.u_ctrl.u_seq.trim_run,
          $sformatf("in the trim: PSLVERR on NDIV %b, BAND %b, TRIM %b", err_n, err_b, err_t));
    while (dut.hold !== 1'b0) @(posedge ref_clk);
    write_reg(NDIV, 15, err_n);
    write_reg(BAND, 3, err_b);
    write_reg(TRIM, 2, err_t);
    check(err_n && err_b && err_t && locked !== 1'b1,
          $sformatf("loop closed, not yet locked: PSLVERR on NDIV %b, BAND %b, TRIM %b", err_n, err_b, err_t));
    wait_locked(LOCK_BUDGET + 100, cycles);
    read_reg(NDIV, value);
    read_reg(BAND, band_read);
    read_reg(TRIM, trim_read);
    check(cycles > 0 && value == 16 && int'(dut.n) == 16 && band_read == band_auto && trim_read == trim_auto,
          $sformatf("locked again at N 16 (NDIV reads %0d), band %0d, trim %0d as before", value, band_read, trim_read));

    // the manual codes kept what was written before
    write_ok(CTRL, ENABLE | START | BAND_MANUAL | TRIM_MANUAL);
    repeat (4) @(posedge ref_clk);
    read_reg(BAND, band_read);
    read_reg(TRIM, trim_read);
    check(band_read == band_auto && trim_read == trim_auto,
          $sformatf("manual start: BAND %0d, TRIM %0d (written %0d, %0d before the refused 3, 2)",
                    band_read, trim_read, band_auto, trim_auto));
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0, $sformatf("manual band and trim lock (%0d cycles)", cycles));
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    end_case(0);
  endtask

  // ---- NDIV outside 14..18 ----
  task automatic bad_ndiv();
    int   value, cycles;
    logic err;
    int   bad [4] = '{13, 19, 0, 31};
    begin_case("bad_ndiv");
    power_up();
    write_ok(NDIV, 14);
    foreach (bad[i]) begin
      write_reg(NDIV, bad[i], err);
      read_reg(NDIV, value);
      check(err && value == 14, $sformatf("NDIV %0d: PSLVERR %b, NDIV reads %0d (14)", bad[i], err, value));
    end
    write_ok(CTRL, ENABLE | START);
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0 && int'(dut.n) == 14, $sformatf("the start takes N %0d", dut.n));
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    end_case(0);
  endtask

  // ---- loss of lock: a reference phase jump ----
  // The model counts the jump's one long period as a check that fired.
  task automatic lose_lock(input real jump, output int cycles);
    jump_ps = jump;
    cycles = -1;
    for (int i = 1; i <= 200; i++) begin
      @(posedge ref_clk);
      if (locked !== 1'b1) begin
        cycles = i;
        return;
      end
    end
  endtask

  task automatic loss_of_lock(input real jump);
    int  cycles, status;
    bit  idle;
    real t_loss;
    begin_case("loss_relock");
    power_up();
    write_ok(CTRL, ENABLE | START | AUTO_RELOCK);
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0, "first lock at N 16, auto-relock on");
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    lose_lock(jump, cycles);
    t_loss = $realtime;
    check(cycles > 0, $sformatf("a %0.0f ps reference phase jump: locked clears after %0d cycles", jump, cycles));
    read_reg(STATUS, status);
    check((status & (LOST_LOCK | BUSY | LOCKED)) == (LOST_LOCK | BUSY),
          $sformatf("STATUS 0x%02h: lost_lock, busy (the sequence reruns)", status));
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0 && since_us(t_loss) <= 3.0 && int'(dut.n) == 16,
          $sformatf("relocked at N %0d %0.3f us after the loss (at most 3)", dut.n,
                    cycles > 0 ? since_us(t_loss) : -1.0));
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    read_reg(STATUS, status);
    check(status == (LOCKED | LOST_LOCK), $sformatf("STATUS 0x%02h: locked, lost_lock kept", status));
    write_ok(STATUS, LOST_LOCK);
    read_reg(STATUS, status);
    check(status == LOCKED, $sformatf("lost_lock cleared by a write of 1 (STATUS 0x%02h)", status));
    end_case(1);

    begin_case("loss_no_relock");
    write_ok(CTRL, ENABLE);
    lose_lock(jump, cycles);
    check(cycles > 0, $sformatf("auto-relock off: locked clears after %0d cycles", cycles));
    idle = 1'b1;
    repeat (20) begin
      @(posedge ref_clk);
      idle &= dut.u_ctrl.u_seq.busy === 1'b0 && dut.hold === 1'b0;
    end
    read_reg(STATUS, status);
    check(idle && (status & (LOST_LOCK | BUSY)) == LOST_LOCK,
          $sformatf("no rerun: loop kept closed, STATUS 0x%02h (lost_lock, not busy)", status));
    end_case(1);
  endtask

  // ---- a trim that cannot succeed ----
  task automatic trim_fail(input int want_code);
    int cycles, status, trim_read;
    begin_case($sformatf("trim_fail_code%0d", want_code));
    power_up();
    write_ok(CTRL, ENABLE | START);
    cycles = 0;
    // with doubled windows the trim ends about 900 cycles after the start
    while (dut.hold !== 1'b0 && cycles < 2 * LOCK_BUDGET) begin
      @(posedge ref_clk);
      cycles++;
    end
    repeat (4) @(posedge ref_clk);
    read_reg(STATUS, status);
    read_reg(TRIM, trim_read);
    check(dut.u_ctrl.u_trim.doubled == (hp96 - hm96 < 10),
          $sformatf("windows doubled %0b at %0d half counts apart (under 10 doubles)",
                    dut.u_ctrl.u_trim.doubled, hp96 - hm96));
    check(dut.hold === 1'b0 && (status & TRIM_FAIL) != 0 && trim_read == want_code,
          $sformatf("trim_fail set (STATUS 0x%02h), code clamped at %0d (reads %0d), loop closed",
                    status, want_code, trim_read));
    check((status & BAND_FAIL) == 0, "band search unaffected");
    wait_locked(LOCK_BUDGET, cycles);
    if (cycles > 0)
      $display("#     %s: the loop locked %0.3f us after reset release with the clamped code",
               case_name, since_us(t_release));
    else
      $display("#     %s: the loop did not lock in 3 us with the clamped code", case_name);
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    end_case(0);
  endtask

  // ---- the band move ----
  // The bench scales the ring (every ring_f) so that at N = n_value the band
  // above the one the search ends on runs at the target at a control the
  // bench chose: near mid (the search's band then locks about a band step
  // below mid, past half of it: the logic must move) or past the search's
  // 1/64 of f (it must not).
  task automatic band_move(input int n_value, input int want_searched, input int want_band);
    int  band_read;
    real lock_us, control, want_control, tolerance, found;
    begin_case($sformatf("band_move_n%0d_%0d_to_%0d", n_value, want_searched, want_band));
    start_and_lock(n_value, -1, ENABLE | START, lock_us, control);
    read_reg(BAND, band_read);
    found        = lock_control(searched, n_value);
    want_control = lock_control(want_band, n_value);
    check(searched == want_searched && band_read == want_band && band_in_use_right(band_read, n_value),
          $sformatf("want search %0d, band %0d: %s", want_searched, want_band, band_story(band_read, n_value)));
    if (want_band != want_searched)
      check(found < -want_control, $sformatf("band %0d locks at %0.4f V, beyond half the step to band %0d at %0.4f V",
                                             searched, found, want_band, want_control));
    // after a move the loop closes from mid; otherwise from the nearest point
    check(want_band == want_searched || preset_vsel == moved_step(),
          $sformatf("closed from vsel %b (after a move %b)", preset_vsel, moved_step()));
    check(preset_near(control, want_band != want_searched),
          $sformatf("closed from %0.4f V, the ladder step nearest the lock control %0.4f V", vsel_volts(preset_vsel), control));
    check(control - want_control < 0.01 && want_control - control < 0.01,
          $sformatf("control at lock %0.4f V, band %0d's lock control %0.4f V", control, band_read, want_control));
    $display("#     band move: search %0d, band %0d, closed from vsel %b, control at lock %0.4f V, lock %0.3f us",
             searched, band_read, preset_vsel, control, lock_us);
    end_case(0);
  endtask

  // ---- a manual band ----
  // far: a band whose lock control lies past +dV (the bench's script picks
  // it from the table). BAND and TRIM manual: the logic runs the trim's two
  // windows, refuses the band with band_fail and never closes the loop; the
  // written codes stay. A start with BAND automatic then locks.
  task automatic band_manual_far(input int n_value, input int far, input int code);
    int  cycles, status, band_read, trim_read;
    bit  ever_locked, ever_closed;
    real lock_us, t_start;
    begin_case($sformatf("band_manual_far_n%0d_band%0d", n_value, far));
    power_up();
    write_ok(NDIV, n_value);
    write_ok(BAND, far);
    write_ok(TRIM, code);
    write_ok(CTRL, ENABLE | START | BAND_MANUAL | TRIM_MANUAL);
    ever_locked = 1'b0;
    ever_closed = 1'b0;
    // the start reaches the sequencer a cycle after the write
    cycles = 0;
    while (dut.u_ctrl.u_seq.busy !== 1'b1 && cycles < 8) begin
      @(posedge ref_clk);
      cycles++;
    end
    while (dut.u_ctrl.u_seq.busy !== 1'b0 && cycles < LOCK_BUDGET) begin
      @(posedge ref_clk);
      cycles++;
      ever_locked |= locked === 1'b1;
      ever_closed |= dut.hold === 1'b0;
    end
    // and a while after: nothing more happens
    repeat (100) begin
      @(posedge ref_clk);
      ever_locked |= locked === 1'b1;
      ever_closed |= dut.hold === 1'b0;
    end
    read_reg(STATUS, status);
    read_reg(BAND, band_read);
    read_reg(TRIM, trim_read);
    check(cycles < LOCK_BUDGET && status == BAND_FAIL && !ever_locked && !ever_closed,
          $sformatf("band %0d (lock control %0.4f V, dV %0.4f V): refused after %0d cycles, STATUS 0x%02h (band_fail only), locked never, loop never closed",
                    far, lock_control(far, n_value), lf_dv, cycles, status));
    check(band_read == far && trim_read == code && dut.hold === 1'b1 && dut.vsel == 3'b000,
          $sformatf("BAND reads %0d, TRIM %0d (written %0d, %0d); filter held at mid", band_read, trim_read, far, code));
    write_ok(STATUS, BAND_FAIL);
    write_ok(CTRL, ENABLE | START);
    t_start = $realtime;
    wait_locked(LOCK_BUDGET + 100, cycles);
    lock_us = cycles > 0 ? since_us(t_start) : -1.0;
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    read_reg(STATUS, status);
    read_reg(BAND, band_read);
    check(cycles > 0 && lock_us <= 3.0 && status == LOCKED && band_in_use_right(band_read, n_value),
          $sformatf("then BAND automatic: locked %0.3f us after the start (at most 3), STATUS 0x%02h; %s", lock_us,
                    status, band_story(band_read, n_value)));
    end_case(0);
  endtask

  // near: a band whose lock control lies within the trim points, BAND
  // manual and TRIM automatic: it locks, from the ladder step nearest its
  // lock control, with the trim's code.
  task automatic band_manual_near(input int n_value, input int near);
    int  band_read, trim_read, status, rho_target, delta2;
    real lock_us, control, tolerance, want_control;
    begin_case($sformatf("band_manual_near_n%0d_band%0d", n_value, near));
    start_and_lock(n_value, near, ENABLE | START | BAND_MANUAL, lock_us, control);
    read_reg(STATUS, status);
    read_reg(BAND, band_read);
    read_reg(TRIM, trim_read);
    read_reg(TRIMCFG, rho_target);
    delta2 = dut.u_ctrl.u_trim.delta2;
    want_control = lock_control(near, n_value);
    check(status == LOCKED && band_read == near,
          $sformatf("STATUS 0x%02h (locked only), BAND reads %0d (%0d)", status, band_read, near));
    check(trim_read == code_formula(n_value, delta2, rho_target, dut.u_ctrl.u_trim.doubled),
          $sformatf("trim %0d, formula %0d", trim_read,
                    code_formula(n_value, delta2, rho_target, dut.u_ctrl.u_trim.doubled)));
    check(preset_near(control, 1'b0) && control - want_control < 0.01 && want_control - control < 0.01,
          $sformatf("closed from %0.3f V (vsel %b); control at lock %0.4f V, the table's %0.4f V",
                    vsel_volts(preset_vsel), preset_vsel, control, want_control));
    $display("#     manual band %0d: lock %0.3f us, trim %0d, closed from vsel %b, control at lock %0.4f V",
             near, lock_us, trim_read, preset_vsel, control);
    end_case(0);
  endtask

  // ---- the reference stops (the watchdog on the ring's clock) ----
  // How long locked and busy stay up after the reference's last edge (ns),
  // polled every 0.1 ns while it is stopped; -1: never fell.
  real fall_ns;

  task automatic stop_reference(input real stop_ns);
    real t_stop;
    @(posedge ref_clk);
    ref_on  = 1'b0;
    t_stop  = $realtime;
    fall_ns = -1.0;
    while ($realtime - t_stop < stop_ns * 1000.0) begin
      #100.0;
      if (fall_ns < 0.0 && locked !== 1'b1 && dut.u_ctrl.busy !== 1'b1)
        fall_ns = ($realtime - t_stop) * 1e-3;
    end
    // back on, its low half first: the edges keep their phase
    ref_on = 1'b1;
  endtask

  // stopped 1 us after lock: locked falls within 100 ns; back on, ref_lost is
  // set, and the sequence reruns with auto-relock or stays stopped without
  task automatic reference_stops(input bit relock);
    int  cycles, status;
    real t_back;
    begin_case(relock ? "ref_stop_relock" : "ref_stop_locked");
    power_up();
    write_ok(CTRL, ENABLE | START | (relock ? AUTO_RELOCK : 0));
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0, "first lock at N 16");
    repeat (250) @(posedge ref_clk);
    check(locked === 1'b1, "locked 1 us on");
    stop_reference(1000.0);
    check(fall_ns >= 0.0 && fall_ns <= 100.0 && dut.hold === 1'b1 && dut.fll_en === 1'b0,
          $sformatf("reference stopped 1 us: locked and busy low %0.1f ns after its last edge (at most 100), loop held open",
                    fall_ns));
    @(posedge ref_clk);
    t_back = $realtime;
    read_reg(STATUS, status);
    check((status & REF_LOST) != 0 && (status & LOCKED) == 0,
          $sformatf("reference back: STATUS 0x%02h (ref_lost, not locked)", status));
    if (relock) begin
      wait_locked(LOCK_BUDGET + 100, cycles);
      check(cycles > 0 && since_us(t_back) <= 3.0,
            $sformatf("auto-relock: locked again %0.3f us after the reference came back (at most 3)",
                      cycles > 0 ? since_us(t_back) : -1.0));
      repeat (HOLD_CYCLES) @(posedge ref_clk);
      read_reg(STATUS, status);
      check(status == (LOCKED | REF_LOST), $sformatf("STATUS 0x%02h: locked, ref_lost kept", status));
    end else begin
      repeat (100) @(posedge ref_clk);
      read_reg(STATUS, status);
      check(status == REF_LOST && locked !== 1'b1 && dut.hold === 1'b1,
            $sformatf("no auto-relock: the sequence stays stopped, STATUS 0x%02h (ref_lost only)", status));
    end
    write_ok(STATUS, REF_LOST);
    read_reg(STATUS, status);
    check((status & REF_LOST) == 0, $sformatf("ref_lost cleared by a write of 1 (STATUS 0x%02h)", status));
    // the stop's one long reference period
    end_case(1);
  endtask

  // stopped in the band search with the divider held (div_rst high): ref_lost
  // is set and busy falls
  task automatic reference_stops_in_search();
    int status;
    bit held;
    begin_case("ref_stop_search");
    power_up();
    write_ok(CTRL, ENABLE | START);
    while (dut.u_ctrl.band_run !== 1'b1) @(posedge ref_clk);
    repeat (30) @(posedge ref_clk);
    while (dut.div_rst !== 1'b1) @(posedge ref_clk);
    held = dut.div_rst === 1'b1 && dut.u_ctrl.band_run === 1'b1;
    stop_reference(1000.0);
    check(held && fall_ns >= 0.0 && fall_ns <= 100.0 && dut.hold === 1'b1,
          $sformatf("stopped in the band search, divider held %b: busy low %0.1f ns after the last edge", held, fall_ns));
    @(posedge ref_clk);
    read_reg(STATUS, status);
    check(status == REF_LOST, $sformatf("reference back: STATUS 0x%02h (ref_lost only)", status));
    write_ok(STATUS, REF_LOST);
    end_case(1);
  endtask

  // a reference 1 % slow or fast for 2 us in lock: the watchdog never trips
  task automatic reference_off(input real scale);
    int  cycles, status;
    bit  tripped;
    begin_case($sformatf("ref_period_x%0.2f", scale));
    power_up();
    write_ok(CTRL, ENABLE | START);
    wait_locked(LOCK_BUDGET + 100, cycles);
    check(cycles > 0, "first lock at N 16");
    dut.ref_period_check = 1'b0;
    ref_scale = scale;
    tripped = 1'b0;
    repeat (500) begin
      @(posedge ref_clk);
      tripped |= dut.u_ctrl.clear === 1'b1;
    end
    ref_scale = 1.0;
    // the half period already under way keeps the old scale
    repeat (2) @(posedge ref_clk);
    #1.0;
    dut.ref_period_check = 1'b1;
    read_reg(STATUS, status);
    check(!tripped && (status & REF_LOST) == 0,
          $sformatf("reference period x%0.2f for 500 cycles: no trip, STATUS 0x%02h", scale, status));
    end_case(0);
  endtask

  // ---- a loop that never locks: ACQUIRE's time-out ----
  // fll_active forced high from the closing; busy falls with acquire_fail
  // after the time-out, no retry; then a start without the fault locks
  task automatic acquire_timeout();
    int  cycles, status, limit;
    bit  ever_locked;
    begin_case("acquire_timeout");
    limit = dut.u_ctrl.u_seq.ACQUIRE_LIMIT;
    power_up();
    write_ok(CTRL, ENABLE | START);
    while (dut.hold !== 1'b0) @(posedge ref_clk);
    force dut.fll_active = 1'b1;
    ever_locked = 1'b0;
    for (cycles = 0; cycles < limit + 20 && dut.u_ctrl.busy === 1'b1; cycles++) begin
      @(posedge ref_clk);
      ever_locked |= locked === 1'b1;
    end
    release dut.fll_active;
    read_reg(STATUS, status);
    check(!ever_locked && status == ACQUIRE_FAIL && dut.hold === 1'b1 && cycles >= limit - 2 && cycles <= limit + 2,
          $sformatf("never locks: busy falls %0d cycles after the closing (time-out %0d), STATUS 0x%02h (acquire_fail only), loop held",
                    cycles, limit, status));
    repeat (100) @(posedge ref_clk);
    check(dut.u_ctrl.busy !== 1'b1 && locked !== 1'b1 && dut.hold === 1'b1, "no retry: the sequence stays stopped");
    write_ok(STATUS, ACQUIRE_FAIL);
    write_ok(CTRL, ENABLE | START);
    wait_locked(LOCK_BUDGET + 100, cycles);
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    read_reg(STATUS, status);
    check(cycles > 0 && status == LOCKED,
          $sformatf("then a new start locks after %0d cycles, STATUS 0x%02h", cycles, status));
    end_case(0);
  endtask

  // ---- CTRL's manual bits written while busy: taken only at a start ----
  task automatic manual_bits_busy();
    int  cycles, band_read, trim_read, rho_target, status;
    begin_case("manual_bits_busy");
    power_up();
    write_ok(BAND, 3);
    write_ok(TRIM, 2);
    write_ok(CTRL, ENABLE | START);
    repeat (40) @(posedge ref_clk);
    check(dut.u_ctrl.band_run === 1'b1, "in the band search");
    write_ok(CTRL, ENABLE | BAND_MANUAL | TRIM_MANUAL);
    wait_locked(LOCK_BUDGET + 100, cycles);
    repeat (HOLD_CYCLES) @(posedge ref_clk);
    read_reg(BAND, band_read);
    read_reg(TRIM, trim_read);
    read_reg(TRIMCFG, rho_target);
    read_reg(STATUS, status);
    check(cycles > 0 && status == LOCKED && band_read != 3 && band_in_use_right(band_read, 16)
          && trim_read == code_formula(16, dut.u_ctrl.u_trim.delta2, rho_target, dut.u_ctrl.u_trim.doubled),
          $sformatf("manual bits set in the search: the automatic sequence goes on, band %0d (%s), trim %0d (formula), STATUS 0x%02h",
                    band_read, band_story(band_read, 16), trim_read, status));
    end_case(0);
  endtask

  // ---- the run ----
  initial begin
    string run;
    int    want_code, want_searched, want_band, n_move, far, near;
    real   jump;
    if (!$value$plusargs("run=%s", run)) run = "main";
    if (!$value$plusargs("want_code=%d", want_code)) want_code = 31;
    if (!$value$plusargs("want_searched=%d", want_searched)) want_searched = -1;
    if (!$value$plusargs("want_band=%d", want_band)) want_band = -1;
    if (!$value$plusargs("n=%d", n_move)) n_move = 16;
    if (!$value$plusargs("jump_ps=%f", jump)) jump = 1000.0;
    if (run == "main") begin
      cold_start(14);
      cold_start(16);
      cold_start(18);
      gain_ratio();
      new_n();
      busy_writes();
      bad_ndiv();
    end else if (run == "loss") begin
      loss_of_lock(jump);
    end else if (run == "trim_fail") begin
      trim_fail(want_code);
    end else if (run == "band_manual") begin
      if (!$value$plusargs("far=%d", far) || !$value$plusargs("near=%d", near))
        $fatal(1, "tb_romsa_logic: band_manual needs +far and +near");
      band_manual_far(n_move, far, want_code);
      band_manual_near(n_move, near);
    end else if (run == "limits") begin
      reference_stops(1'b0);
      reference_stops(1'b1);
      reference_stops_in_search();
      reference_off(0.99);
      reference_off(1.01);
      acquire_timeout();
      manual_bits_busy();
    end else if (run == "band_move") begin
      if (want_searched < 0 || want_band < 0) $fatal(1, "tb_romsa_logic: band_move needs +want_searched and +want_band");
      band_move(n_move, want_searched, want_band);
    end else begin
      $fatal(1, "tb_romsa_logic: unknown +run=%s", run);
    end
    $display("LOGIC_RUN %s checks=%0d failures=%0d model_errors=%0d", run, checks, failures, dut.n_errors);
    $finish;
  end

  // a run that hangs is a failed check, not a crash
  initial begin
    #(200.0e6);
    $display("FAIL  %s: the run did not finish in 200 us", case_name);
    $display("LOGIC_RUN timeout checks=%0d failures=%0d model_errors=%0d", checks + 1, failures + 1, dut.n_errors);
    $finish;
  end
endmodule
