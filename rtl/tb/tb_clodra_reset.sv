// Reset test of the whole logic: no output may be unknown on any clock phase, before or after a reset.
`timescale 1ns/1ps

module tb_clodra_reset;

  localparam real PERIOD       = 20.0;
  localparam int  RESET_CYCLES = 10;
  localparam int  SECOND_RUN   = 1500;  // after the reset in mid-run, past the pump wait again
  localparam int  PUMP_WAIT    = 800;

  // REGISTER MAP
  localparam logic [3:0] CONTROL = 4'd0, TARGET = 4'd1, RAMP_LENGTH = 4'd2, BAND = 4'd3, TRIM_SELECT = 4'd4,
                         TRIM_CODE = 4'd5, WINDOW = 4'd6, STATUS = 4'd8, DELAY = 4'd9;
  localparam logic [7:0] START = 8'h01, CALIBRATE = 8'h02, MANUAL_BAND = 8'h04, OUTPUT_REQUEST = 8'h08;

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

  // RING
  // An ideal ring: band tops fall by 5% a code with a span of 1.6 down to the lower preset,
  // and the closed loop sits at n x 50 MHz. lwin stays clean, so the logic locks and ramps.
  real f_mhz = 800.0;

  always @* begin
    if (pre_hi)                 f_mhz = 1000.0 * (0.95 ** band);
    else if (pre_mid)           f_mhz = 1000.0 * (0.95 ** band) / 1.265;
    else if (pre_lo)            f_mhz = 1000.0 * (0.95 ** band) / 1.6;
    else if (pfd_en && n > 5'd0) f_mhz = 50.0 * n;
  end

  always begin
    if (ring_en === 1'b1) #(2000.0 / f_mhz) tap = ~tap;  // f/4, both edges
    else #1;
  end

  // pol from a 7-bit LFSR, so that the trim sees both signs
  logic [6:0] lfsr = 7'h5b;

  always @(posedge clk) begin
    lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    pol  <= #11 lfsr[0];
  end

  // SAMPLING
  int unknowns = 0;
  int samples = 0;
  int cycles = 0;
  int bias_cycles = 0;
  int longest_bias = 0;
  int ramp_cycles = 0;
  int lock_cycles = 0;
  int resets = 0;

  task automatic sample();
    logic [47:0] outputs;
    outputs = {rdata, code, band, n, bias_en, ring_en, pfd_en, bw_lo, pre_lo,
               pre_mid, pre_hi, rup, rdn, out_en, lock};
    samples++;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) begin
        unknowns++;
        if (unknowns <= 10) $display("unknown output bit %0d at %0.1f ns", i, $realtime);
      end
  endtask

  always @(posedge clk) begin
    #1 sample();
    cycles++;
    bias_cycles = (bias_en === 1'b1) ? bias_cycles + 1 : 0;
    if (bias_cycles > longest_bias) longest_bias = bias_cycles;
    if (rup === 1'b1 || rdn === 1'b1) ramp_cycles++;
    if (lock === 1'b1) lock_cycles++;
  end

  always @(negedge clk) #1 sample();

  // BUS
  // Every cycle without a write reads the next address; status reads clear its sticky bits.
  task automatic write(input logic [3:0] where, input logic [7:0] value);
    @(negedge clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    re    = 1'b0;
    @(negedge clk);
    we    = 1'b0;
  endtask

  task automatic reads(input int count);
    repeat (count) begin
      @(negedge clk);
      addr = (addr == 4'd15) ? 4'd0 : addr + 1'b1;
      re   = 1'b1;
    end
    @(negedge clk) re = 1'b0;
  endtask

  task automatic apply_reset();
    #7 rst_n = 1'b0;  // between edges, with the logic running
    resets++;
    repeat (RESET_CYCLES * 4) begin
      addr = addr + 1'b1;
      #(PERIOD / 4.0);
      sample();
    end
    @(negedge clk) rst_n = 1'b1;
  endtask

  initial begin
    // FIRST RESET
    rst_n = 1'b0;
    resets = 1;
    #1;
    repeat (RESET_CYCLES * 4) begin
      sample();
      addr = addr + 1'b1;
      #(PERIOD / 4.0);
    end
    @(negedge clk) rst_n = 1'b1;

    // COLD START, CALIBRATION BEFORE FIRST USE, BAND CHANGE
    reads(10);
    write(RAMP_LENGTH, 8'd30);
    write(WINDOW, 8'd24);
    write(DELAY, 8'd1);
    write(TRIM_SELECT, 8'd7);
    write(TRIM_CODE, 8'd45);   // refused while the cold start is busy
    reads(400);
    write(TARGET, 8'd15);      // pair 7 untrimmed, so calibration ramps once the pump wait is over
    reads(800);
    write(TARGET, 8'd8);       // another band
    reads(300);
    write(CONTROL, START | MANUAL_BAND | OUTPUT_REQUEST);
    write(BAND, 8'd12);
    reads(200);
    write(TARGET, 8'd9);
    reads(250);

    // RESET IN MID-RUN
    apply_reset();

    // CALIBRATION OF EVERY PAIR FROM RESET
    reads(5);
    write(CONTROL, START | CALIBRATE | OUTPUT_REQUEST);
    write(WINDOW, 8'd64);
    write(DELAY, 8'd2);
    reads(SECOND_RUN);

    $display("reset_resets = %0d", resets);
    $display("reset_cycles = %0d", cycles);
    $display("reset_longest_bias = %0d", longest_bias);
    $display("reset_ramp_cycles = %0d", ramp_cycles);
    $display("reset_lock_cycles = %0d", lock_cycles);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);

    // A run that never passed the pump wait with ramps proves nothing about the outputs there.
    if (longest_bias <= PUMP_WAIT || ramp_cycles == 0 || lock_cycles == 0)
      $fatal(1, "the reset test did not reach the ramps after the pump wait");
    if (unknowns != 0)
      $fatal(1, "%0d output bits unknown", unknowns);
    $finish;
  end

endmodule
