// Two-point gain trim, one sign-LMS entry per adjacent pair.
`timescale 1ns/1ps

module clodra_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,          // register write, already accepted
  input  logic [2:0] select,
  input  logic [7:0] wdata,
  input  logic [2:0] pair,           // pair of the ramp in progress
  input  logic       update,         // ramp done
  input  logic       up,
  input  logic       ahead,
  input  logic       behind,
  input  logic       cal_begin,
  input  logic       cal_end,
  input  logic       code_full,      // the ramp ran at code 255
  output logic [7:0] pair_entry,
  output logic [7:0] select_entry,
  output logic [7:0] max_entry,
  output logic [7:0] trimmed,        // one bit a pair
  output logic [1:0] reversals,      // since cal_begin, saturating
  output logic       pinned,         // pushed past 0 or 255 since cal_begin
  output logic       eor             // with the update, so status shows it as busy falls
);

  // SEEDS
  // 74 at 400/450, scaled as 1/f at the middle of each pair and rounded.
  localparam logic [63:0] SEEDS = {8'd41, 8'd43, 8'd47, 8'd50, 8'd55, 8'd60, 8'd66, 8'd74};

  logic [7:0][7:0] entry;
  logic       last_up;       // direction of the last nonzero step
  logic       stepped;

  assign pair_entry   = entry[pair];
  assign select_entry = entry[select];

  // The largest entry only bounds the ramp length, so it may lag a cycle. A write is taken
  // into it at once.
  logic [7:0] largest;

  function automatic logic [7:0] larger_of(input logic [7:0] a, input logic [7:0] b);
    larger_of = (a > b) ? a : b;
  endfunction

  logic [7:0] larger01, larger23, larger45, larger67;

  assign larger01 = larger_of(entry[0], entry[1]);
  assign larger23 = larger_of(entry[2], entry[3]);
  assign larger45 = larger_of(entry[4], entry[5]);
  assign larger67 = larger_of(entry[6], entry[7]);
  assign largest  = larger_of(larger_of(larger01, larger23), larger_of(larger45, larger67));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) max_entry <= SEEDS[7:0];
    else        max_entry <= (write && wdata > largest) ? wdata : largest;
  end

  // UPDATE
  // Behind on an up ramp and ahead on a down ramp both ask for more pump current,
  // so a static phase offset cancels over alternating ramps. A raise at code 255 cannot
  // raise the current, whatever the entry, so it is an end of range too.
  logic raise, lower;

  assign raise = update && ((up && behind) || (!up && ahead));
  assign lower = update && ((up && ahead) || (!up && behind));
  assign eor   = !write && ((raise && (pair_entry == 8'd255 || code_full)) || (lower && pair_entry == 8'd0));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) entry[i] <= SEEDS[8*i +: 8];
      trimmed   <= '0;
      reversals <= '0;
      pinned    <= 1'b0;
      last_up   <= 1'b0;
      stepped   <= 1'b0;
    end else begin
      if (write) begin
        entry[select]   <= wdata;
        trimmed[select] <= 1'b1;
      end else if (eor) begin
        pinned <= 1'b1;
      end else if (raise) begin
        entry[pair] <= entry[pair] + 1'b1;
      end else if (lower) begin
        entry[pair] <= entry[pair] - 1'b1;
      end

      if (raise || lower) begin
        stepped <= 1'b1;
        last_up <= raise;
        if (stepped && last_up != raise && reversals != 2'd3) reversals <= reversals + 1'b1;
      end

      if (cal_begin) begin
        reversals <= '0;
        pinned    <= 1'b0;
        stepped   <= 1'b0;
      end

      if (cal_end) trimmed[pair] <= 1'b1;
    end
  end

endmodule
