// Extended-range MASH 1-1 modulator that sets the divider modulus each reference cycle.
`timescale 1ns/1ps

module clodra_mash #(
  parameter int FRAC_BITS = 16
) (
  input  logic                 clk,    // reference
  input  logic                 rst_n,  // asynchronous, active low
  input  logic                 clear,  // end of ramp
  input  logic [FRAC_BITS-1:0] frac,   // fraction of a divider count
  input  logic [4:0]           n_int,  // 8 to 16
  output logic [4:0]           n       // 7 to 18, to the divider
);

  localparam logic [4:0] N_RESET = 5'd16;  // band search ratio

  logic [FRAC_BITS-1:0] acc1, acc2;
  logic [FRAC_BITS:0]   sum1, sum2;
  logic                 carry1, carry2, carry2_last;
  logic [4:0]           n_base, n_next;
  logic [4:0]           n_stored;  // n XOR N_RESET

  // ACCUMULATORS
  // The second stage adds the first stage's new residue in the same cycle, so its
  // differenced carry cancels the first stage's error without a delay on carry1.
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[FRAC_BITS-1:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1        <= '0;
      acc2        <= '0;
      carry1      <= 1'b0;
      carry2      <= 1'b0;
      carry2_last <= 1'b0;
      n_base      <= N_RESET;
    end else if (clear) begin
      acc1        <= '0;
      acc2        <= '0;
      carry1      <= 1'b0;
      carry2      <= 1'b0;
      carry2_last <= 1'b0;
      n_base      <= n_int;
    end else begin
      acc1        <= sum1[FRAC_BITS-1:0];
      acc2        <= sum2[FRAC_BITS-1:0];
      carry1      <= sum1[FRAC_BITS];
      carry2      <= sum2[FRAC_BITS];
      carry2_last <= carry2;
      n_base      <= n_int;
    end
  end

  // MODULUS
  // n_int is registered with the carries so that a ramp crossing an integer keeps
  // its integer and fractional parts in the same cycle.
  assign n_next = n_base + {4'd0, carry1} + {4'd0, carry2} - {4'd0, carry2_last};

  // OUTPUT REGISTER
  // Launch on the falling edge so that n is settled when the divider loads at fb.
  // The paths into n_stored therefore have half a reference cycle (10 ns).
  // n is stored XORed with its reset value so that every falling-edge flop resets
  // to 0, because the sky130 HD library has no falling-edge flop with an asynchronous set.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) n_stored <= '0;
    else        n_stored <= n_next ^ N_RESET;
  end

  assign n = n_stored ^ N_RESET;

endmodule
