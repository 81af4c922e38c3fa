// Lock and loss-of-lock detection from the PFD lock window.
`timescale 1ns/1ps

module clodra_lock_detect #(
  parameter int CLEAN_CYCLES = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic lwin,        // high on a dirty cycle
  input  logic pfd_en,
  input  logic opening,     // pfd_en falls at the next edge
  input  logic preset_on,
  input  logic quiet,       // calibration ramps, output off
  output logic lock,
  output logic loss         // one cycle, on a dirty cycle once armed
);

  localparam int CW = $clog2(CLEAN_CYCLES + 1);

  logic          lwin_q;
  logic          closed_q, closed_q2;
  logic          armed;
  logic [CW-1:0] clean;

  // The PFD is still held reset at the first reference edge after pfd_en rises,
  // so the window of that cycle is skipped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lwin_q    <= 1'b0;
      closed_q  <= 1'b0;
      closed_q2 <= 1'b0;
      armed     <= 1'b0;
      clean     <= '0;
      lock      <= 1'b0;
      loss      <= 1'b0;
    end else begin
      lwin_q    <= lwin;
      closed_q  <= pfd_en && !preset_on;
      closed_q2 <= closed_q;
      loss      <= 1'b0;

      if (!pfd_en || opening || preset_on || !closed_q || !closed_q2) begin
        clean <= '0;
        lock  <= 1'b0;
        armed <= 1'b0;
      end else begin
        if (lwin_q) begin
          clean <= '0;
          lock  <= 1'b0;
          loss  <= armed && !quiet;
        end else if (clean == CW'(CLEAN_CYCLES - 1)) begin
          clean <= CW'(CLEAN_CYCLES);
          lock  <= 1'b1;
          armed <= !quiet;
        end else if (!lock) begin
          clean <= clean + 1'b1;
        end

        // Calibration ramps with an untrimmed code are expected to slip, so they
        // disarm loss of lock until the loop is locked again.
        if (quiet) armed <= 1'b0;
        else if (lock) armed <= 1'b1;
      end
    end
  end

endmodule
