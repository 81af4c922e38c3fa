// Reset test of the whole logic: counts unknown outputs during and after reset.
`timescale 1ns/1ps

module tb_clodra_reset;

  localparam real PERIOD        = 20.0;
  localparam int  RESET_CYCLES  = 10;
  localparam int  RUN_CYCLES    = 400;  // past bias wait and the first counts

  logic       clk = 1'b0;
  logic       rst_n;  // X to 0 at time 0 is the asserting edge
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic       re = 1'b0;
  logic       tap = 1'b0;
  logic       pol = 1'b0;
  logic       lwin = 1'b0;

  logic [7:0] rdata, code;
  logic [3:0] band;
  logic [4:0] n;
  logic       bias_en, ring_en, pfd_en, bw_lo, pre_lo, pre_mid, pre_hi;
  logic       rup, rdn, out_en, lock;

  clodra_logic dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;
  always #(2.5) tap = ring_en ? ~tap : tap;  // 800 MHz ring at N = 16

  int unknowns = 0;
  int samples = 0;

  task automatic sample();
    logic [47:0] outputs;
    outputs = {rdata, code, band, n, bias_en, ring_en, pfd_en, bw_lo, pre_lo,
               pre_mid, pre_hi, rup, rdn, out_en, lock};
    samples++;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) begin
        unknowns++;
        if (unknowns <= 10) $display("unknown output bit %0d at %0d ns", i, $time);
      end
  endtask

  initial begin
    // DURING RESET
    rst_n = 1'b0;
    #1;
    repeat (RESET_CYCLES * 4) begin
      sample();
      addr = addr + 1'b1;
      #(PERIOD / 4.0);
    end

    // AFTER RELEASE
    @(negedge clk) rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(posedge clk) #1;
      sample();
      addr = addr + 1'b1;
      @(negedge clk) #1;
      sample();
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
