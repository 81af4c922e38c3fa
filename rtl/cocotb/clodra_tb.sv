// Testbench top that plays the loop model's pins into clodra_logic under cocotb.
`timescale 1ns/1ps

module clodra_tb #(
  parameter int G_PERMILLE = 80
) ();

  localparam int SLOTS = 16;  // tap toggles a reference cycle

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic       re = 1'b0;
  logic [7:0] rdata;
  logic       tap = 1'b0;
  logic       pol = 1'b0;
  logic       lwin = 1'b0;

  logic bias_en, ring_en, pfd_en, bw_lo, pre_lo, pre_mid, pre_hi, rup, rdn, out_en, lock;
  logic [7:0] code;
  logic [3:0] band;
  logic [4:0] n;

  clodra_logic #(.G_PERMILLE(G_PERMILLE)) dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .addr    (addr),
    .wdata   (wdata),
    .we      (we),
    .re      (re),
    .rdata   (rdata),
    .tap     (tap),
    .pol     (pol),
    .lwin    (lwin),
    .bias_en (bias_en),
    .ring_en (ring_en),
    .pfd_en  (pfd_en),
    .bw_lo   (bw_lo),
    .pre_lo  (pre_lo),
    .pre_mid (pre_mid),
    .pre_hi  (pre_hi),
    .rup     (rup),
    .rdn     (rdn),
    .out_en  (out_en),
    .code    (code),
    .band    (band),
    .n       (n),
    .lock    (lock)
  );

  // Assert reset in an initial block so that the flops see a falling edge at time 0.
  initial rst_n = 1'b0;

  // OUTPUTS, ONE WORD
  logic [27:0] outputs;
  assign outputs = {lock, n, band, code, out_en, rdn, rup, pre_hi, pre_mid, pre_lo, bw_lo, pfd_en, ring_en, bias_en};

  // PROBES
  // Sequencer modulus, whether the ramp drives the modulator, and the no_band state.
  logic [6:0] probes;
  assign probes = {dut.sequencer.no_band_state, dut.ramp_drives, dut.seq_n_int};

  // MODEL FEED
  // cocotb writes the feed once a cycle, 1 ns after the rising edge. It holds the tap
  // toggle times in ps from the cycle start, their count, pol, lwin and a bit that flips
  // every cycle so that each write is an event. Every tap toggle is played 1 ns late,
  // because the model's cycle has already begun when its step returns.
  logic [SLOTS*16+7:0] feed = '0;
  logic [15:0]         tap_shift_ps = '0;  // extra tap delay for phase sweeps
  logic                tap_next = 1'b0;

  always @(feed) begin
    for (int i = 0; i < SLOTS; i++) begin
      if (i < feed[7:3]) begin
        tap_next = ~tap_next;
        tap <= #((feed[8 + 16*i +: 16] + tap_shift_ps) / 1000.0) tap_next;
      end
    end
    pol  <= #11 feed[2];
    lwin <= #11 feed[1];
  end

endmodule
