// Edge counter of the divider tap, clocked by the tap itself.
`timescale 1ns/1ps

module clodra_tap_counter #(
  parameter int WIDTH = 10
) (
  input  logic             tap,
  input  logic             clear,       // asynchronous, from a reference-domain flop
  input  logic             enable,      // count window, reference domain
  output logic [WIDTH-1:0] rise_count,
  output logic [WIDTH-1:0] fall_count
);

  logic rise_sync1, rise_sync2;
  logic fall_sync1, fall_sync2;

  // RISING EDGES
  always_ff @(posedge tap or posedge clear) begin
    if (clear) begin
      rise_sync1 <= 1'b0;
      rise_sync2 <= 1'b0;
      rise_count <= '0;
    end else begin
      rise_sync1 <= enable;
      rise_sync2 <= rise_sync1;
      if (rise_sync2) rise_count <= rise_count + 1'b1;
    end
  end

  // FALLING EDGES
  always_ff @(negedge tap or posedge clear) begin
    if (clear) begin
      fall_sync1 <= 1'b0;
      fall_sync2 <= 1'b0;
      fall_count <= '0;
    end else begin
      fall_sync1 <= enable;
      fall_sync2 <= fall_sync1;
      if (fall_sync2) fall_count <= fall_count + 1'b1;
    end
  end

endmodule
