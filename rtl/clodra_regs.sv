// Register block on the 8-bit synchronous bus.
`timescale 1ns/1ps

module clodra_regs #(
  parameter int DEFAULT_LENGTH = 25,
  parameter int DEFAULT_WINDOW = 16,
  parameter int DEFAULT_DELAY  = 0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  input  logic       re,
  output logic [7:0] rdata,

  output logic       start,
  output logic       calibrate,
  output logic       manual_band,
  output logic       out_request,
  output logic [4:0] target,
  output logic       target_written,
  output logic [7:0] ramp_length,
  output logic [3:0] band_request,
  output logic       band_written,
  output logic [2:0] trim_select,
  output logic       trim_write,
  output logic [6:0] window,        // 64 at most
  output logic [3:0] delay,

  input  logic       calibrate_clear,
  input  logic       busy,
  input  logic [7:0] max_entry,
  input  logic [3:0] band,
  input  logic [7:0] select_entry,
  input  logic [7:0] count,
  input  logic       lock,
  input  logic       loss_set,
  input  logic       no_band_set,
  input  logic       no_band_state,
  input  logic       eor_set,
  input  logic       output_on
);

  localparam logic [3:0] A_CONTROL = 4'd0;
  localparam logic [3:0] A_TARGET  = 4'd1;
  localparam logic [3:0] A_LENGTH  = 4'd2;
  localparam logic [3:0] A_BAND    = 4'd3;
  localparam logic [3:0] A_SELECT  = 4'd4;
  localparam logic [3:0] A_TRIM    = 4'd5;
  localparam logic [3:0] A_WINDOW  = 4'd6;
  localparam logic [3:0] A_COUNT   = 4'd7;
  localparam logic [3:0] A_STATUS  = 4'd8;
  localparam logic [3:0] A_DELAY   = 4'd9;

  // Control is start (bit 0), calibrate, manual band and output request (bit 3),
  // and resets to start with the output requested. Status is lock (bit 0),
  // loss_of_lock, no_band, eor, refused, busy and output_on (bit 6), of which
  // loss_of_lock, no_band, eor and refused are sticky.
  localparam int MIN_LENGTH = 4;
  localparam int MIN_WINDOW = 8;
  localparam int MAX_WINDOW = 64;

  logic loss_of_lock, no_band, eor, refused;

  // WRITE CHECKS
  // A length or trim write is refused where an entry scaled by 25/L passes code 255. One
  // comparison serves both, as the two writes go to different addresses. The largest entry
  // times 25 is registered, so the length check is short, and a trim write goes into it at
  // once because the largest entry follows the write two edges later. The write's product
  // is chosen after its multiplier, so a bus write passes one multiplier, not two.
  logic [12:0] code_need, trim_need, entry_need, need;
  logic [7:0]  length_operand;
  logic [15:0] code_bound;
  logic        scale_ok, length_ok;

  assign entry_need = 13'(max_entry) * 13'd25;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code_need <= '0;
    else        code_need <= (trim_write && wdata > max_entry) ? trim_need : entry_need;
  end

  assign trim_need      = 13'(wdata) * 13'd25;
  assign need           = (addr == A_TRIM) ? trim_need : code_need;
  assign length_operand = (addr == A_TRIM) ? ramp_length : wdata;
  assign code_bound     = {length_operand, 8'd0} - 16'(length_operand);
  assign scale_ok       = 16'(need) <= code_bound;
  assign length_ok      = wdata >= 8'(MIN_LENGTH) && scale_ok;

  logic write_control, write_target, write_length, write_band, write_select, write_window, write_delay;
  logic refuse;

  assign write_control = we && addr == A_CONTROL && !(busy && wdata[2] != manual_band);
  assign write_target  = we && addr == A_TARGET  && wdata >= 8'd8 && wdata <= 8'd16;
  assign write_length  = we && addr == A_LENGTH  && length_ok;
  assign write_band    = we && addr == A_BAND    && manual_band && !busy && wdata < 8'd16;
  assign write_select  = we && addr == A_SELECT  && wdata < 8'd8;
  assign trim_write    = we && addr == A_TRIM    && !busy && scale_ok;
  assign write_window  = we && addr == A_WINDOW  && wdata >= 8'(MIN_WINDOW) && wdata <= 8'(MAX_WINDOW);
  assign write_delay   = we && addr == A_DELAY   && wdata < 8'd16;

  assign refuse = we && !(write_control || write_target || write_length || write_band
                          || write_select || trim_write || write_window || write_delay);

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b1;
      calibrate      <= 1'b0;
      manual_band    <= 1'b0;
      out_request    <= 1'b1;
      target         <= 5'd16;
      target_written <= 1'b0;
      ramp_length    <= 8'(DEFAULT_LENGTH);
      band_request   <= '0;
      band_written   <= 1'b0;
      trim_select    <= '0;
      window         <= 7'(DEFAULT_WINDOW);
      delay          <= 4'(DEFAULT_DELAY);
    end else begin
      target_written <= write_target;
      band_written   <= write_band;
      if (calibrate_clear) calibrate <= 1'b0;

      // Manual mode starts from the band in use.
      if (!manual_band) band_request <= band;

      if (write_control) begin
        start       <= wdata[0];
        calibrate   <= wdata[1];
        manual_band <= wdata[2];
        out_request <= wdata[3];
      end
      if (write_target) target       <= wdata[4:0];
      if (write_length) ramp_length  <= wdata;
      if (write_band)   band_request <= wdata[3:0];
      if (write_select) trim_select  <= wdata[2:0];
      if (write_window) window       <= wdata[6:0];
      if (write_delay)  delay        <= wdata[3:0];
    end
  end

  // STATUS
  // A flag set in the same cycle as the clearing read stays set.
  logic status_read;

  assign status_read = re && addr == A_STATUS;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_of_lock <= 1'b0;
      no_band      <= 1'b0;
      eor          <= 1'b0;
      refused      <= 1'b0;
    end else begin
      loss_of_lock <= loss_set    || (loss_of_lock && !status_read);
      no_band      <= no_band_set || (no_band && !status_read);
      eor          <= eor_set     || (eor && !status_read);
      refused      <= refuse || (refused && !status_read);
    end
  end

  // READ
  always_comb begin
    case (addr)
      A_CONTROL: rdata = {4'd0, out_request, manual_band, calibrate, start};
      A_TARGET:  rdata = {3'd0, target};
      A_LENGTH:  rdata = ramp_length;
      A_BAND:    rdata = {4'd0, band};
      A_SELECT:  rdata = {5'd0, trim_select};
      A_TRIM:    rdata = select_entry;
      A_WINDOW:  rdata = {1'b0, window};
      A_COUNT:   rdata = count;
      A_STATUS:  rdata = {1'b0, output_on, busy, refused, eor,
                          no_band || no_band_state, loss_of_lock, lock};
      A_DELAY:   rdata = {4'd0, delay};
      default:   rdata = 8'd0;
    endcase
  end

endmodule
