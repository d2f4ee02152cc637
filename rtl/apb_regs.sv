// APB register block.
// No wait states: a write takes effect on the edge that closes its access
// phase, and one that is refused (an unlisted address, NDIV outside 14..18,
// NDIV, BAND or TRIM while busy) raises pslverr in that phase and changes
// nothing. prdata and pslverr are decoded from the registers and the bus
// directly, so busy is judged as of the edge that would commit the write.
module apb_regs #(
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

  output logic        enable,
  output logic        start,
  output logic        auto_relock,
  output logic        band_manual,
  output logic        trim_manual,
  output logic [4:0]  ndiv,
  output logic [4:0]  band_written,
  output logic [4:0]  trim_written,
  output logic [7:0]  quiet_cycles,
  output logic [3:0]  loss_count,
  output logic [15:0] rho_target,

  input  logic [4:0]  band_in_use,
  input  logic [4:0]  trim_in_use,
  input  logic        locked,
  input  logic        busy,
  input  logic        lost_lock_set,
  input  logic        trim_fail_set,
  input  logic        band_fail_set,
  input  logic        ref_lost_set,
  input  logic        acquire_fail_set
);
  localparam logic [7:0] ADDR_CTRL    = 8'h00;
  localparam logic [7:0] ADDR_NDIV    = 8'h04;
  localparam logic [7:0] ADDR_BAND    = 8'h08;
  localparam logic [7:0] ADDR_TRIM    = 8'h0c;
  localparam logic [7:0] ADDR_STATUS  = 8'h10;
  localparam logic [7:0] ADDR_LOCKCFG = 8'h14;
  localparam logic [7:0] ADDR_TRIMCFG = 8'h18;

  logic        access, known, held, ndiv_bad, refused, write;
  logic        sel_ctrl, sel_ndiv, sel_band, sel_trim, sel_status, sel_lockcfg, sel_trimcfg;
  logic        lost_lock, trim_fail, band_fail, ref_lost, acquire_fail;
  logic [4:0]  sticky_clear;
  logic [31:0] read_value;

  assign access      = psel && penable;
  assign sel_ctrl    = paddr == ADDR_CTRL;
  assign sel_ndiv    = paddr == ADDR_NDIV;
  assign sel_band    = paddr == ADDR_BAND;
  assign sel_trim    = paddr == ADDR_TRIM;
  assign sel_status  = paddr == ADDR_STATUS;
  assign sel_lockcfg = paddr == ADDR_LOCKCFG;
  assign sel_trimcfg = paddr == ADDR_TRIMCFG;
  assign known = sel_ctrl || sel_ndiv || sel_band || sel_trim
              || sel_status || sel_lockcfg || sel_trimcfg;

  // A start still on its way to the sequencer already counts as busy.
  assign held     = busy || start;
  assign ndiv_bad = pwdata < 32'd14 || pwdata > 32'd18;
  assign refused  = !known
                 || (pwrite && sel_ndiv && ndiv_bad)
                 || (pwrite && (sel_ndiv || sel_band || sel_trim) && held);
  assign write    = access && pwrite && !refused;

  // outputs gated by presetn: zero while in reset, whatever the bus does
  assign pready  = 1'b1;
  assign pslverr = presetn && access && refused;
  assign prdata  = (presetn && access && !pwrite && known) ? read_value : '0;

  always_comb begin
    read_value = '0;
    case (paddr)
      ADDR_CTRL:    read_value[4:0]  = {trim_manual, band_manual, auto_relock, 1'b0, enable};
      ADDR_NDIV:    read_value[4:0]  = ndiv;
      ADDR_BAND:    read_value[4:0]  = band_in_use;
      ADDR_TRIM:    read_value[4:0]  = trim_in_use;
      ADDR_STATUS:  read_value[6:0]  = {acquire_fail, ref_lost, held, band_fail, trim_fail, lost_lock, locked};
      ADDR_LOCKCFG: read_value[11:0] = {loss_count, quiet_cycles};
      ADDR_TRIMCFG: read_value[15:0] = rho_target;
      default: ;
    endcase
  end

  // STATUS bits 1..3 and 5..6 (bit 4, busy, is not sticky)
  assign sticky_clear = (write && sel_status) ? {pwdata[6:5], pwdata[3:1]} : 5'b00000;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      enable       <= 1'b0;
      start        <= 1'b0;
      auto_relock  <= 1'b0;
      band_manual  <= 1'b0;
      trim_manual  <= 1'b0;
      ndiv         <= 5'd16;
      band_written <= 5'd16;
      trim_written <= 5'd9;
      quiet_cycles <= 8'd64;
      loss_count   <= 4'd4;
      rho_target   <= RHO_TARGET;
      lost_lock    <= 1'b0;
      trim_fail    <= 1'b0;
      band_fail    <= 1'b0;
      ref_lost     <= 1'b0;
      acquire_fail <= 1'b0;
    end else begin
      start <= write && sel_ctrl && pwdata[1];
      if (write && sel_ctrl) begin
        enable      <= pwdata[0];
        auto_relock <= pwdata[2];
        band_manual <= pwdata[3];
        trim_manual <= pwdata[4];
      end
      if (write && sel_ndiv) ndiv         <= pwdata[4:0];
      if (write && sel_band) band_written <= pwdata[4:0];
      if (write && sel_trim) trim_written <= pwdata[4:0];
      if (write && sel_lockcfg) begin
        quiet_cycles <= pwdata[7:0];
        loss_count   <= pwdata[11:8];
      end
      if (write && sel_trimcfg) rho_target <= pwdata[15:0];

      // an event in the same cycle as its clear wins
      lost_lock <= lost_lock_set || (lost_lock && !sticky_clear[0]);
      trim_fail <= trim_fail_set || (trim_fail && !sticky_clear[1]);
      band_fail <= band_fail_set || (band_fail && !sticky_clear[2]);
      ref_lost  <= ref_lost_set || (ref_lost && !sticky_clear[3]);
      acquire_fail <= acquire_fail_set || (acquire_fail && !sticky_clear[4]);
    end
endmodule
