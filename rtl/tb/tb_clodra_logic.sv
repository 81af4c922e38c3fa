// Smoke testbench of the whole logic around a coarse behavioural loop.
`timescale 1ns/1ps

module tb_clodra_logic;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n;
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

  // LOOP MODEL
  // Bands fall by 7.5% a code, each spanning 1.55:1 over vint 0.28 to 0.67 V.
  real band_top0    = 1000.0;  // MHz
  real band_ratio   = 0.925;
  real span         = 1.55;
  real pump_volts   = 0.0;     // V a code a cycle, set per case
  bit  ring_dead    = 1'b0;
  bit  always_dirty = 1'b0;
  real vint         = 0.0;
  real vcontrol     = 0.0;
  real theta        = 0.0;     // fb minus ref, reference cycles
  real f_mhz        = 0.0;
  real f_limit      = 0.0;     // highest frequency seen with the output on
  real kp           = 0.25;
  real ki           = 0.02;

  function automatic real ring_mhz(input int b, input real v);
    real top, bottom, x;
    top    = band_top0 * (band_ratio ** b);
    bottom = top / span;
    x      = (v - 0.28) / 0.39;
    return bottom + (top - bottom) * x;
  endfunction

  function automatic real slope_mhz_per_v(input int b);
    real top;
    top = band_top0 * (band_ratio ** b);
    return (top - top / span) / 0.39;
  endfunction

  always @(posedge clk) begin
    #1;
    if (!ring_en || !bias_en || ring_dead) begin
      f_mhz = 0.0;
    end else begin
      if (pre_hi) vint = 0.67;
      else if (pre_mid) vint = 0.47;
      else if (pre_lo) vint = 0.28;
      if (rup) vint = vint + pump_volts * code;
      if (rdn) vint = vint - pump_volts * code;
      if (pfd_en && !pre_hi && !pre_mid && !pre_lo) begin
        vcontrol = vint - (bw_lo ? kp / 4.0 : kp) * theta / (slope_mhz_per_v(band) * PERIOD * 1.0e-3 / n);
        vint     = vint - (bw_lo ? ki / 4.0 : ki) * theta / (slope_mhz_per_v(band) * PERIOD * 1.0e-3 / n);
        f_mhz    = ring_mhz(band, vcontrol);
        theta    = theta + f_mhz * PERIOD * 1.0e-3 / n - 1.0;
      end else begin
        f_mhz = ring_mhz(band, vint);
        theta = 0.0;
      end
    end
    if (out_en && f_mhz > f_limit) f_limit = f_mhz;
  end

  // PFD flags for the comparison at this edge, on the pins 12 ns later.
  always @(posedge clk) begin
    #12;
    pol  = pfd_en && theta > 0.0;
    lwin = pfd_en && (always_dirty || theta > 0.2 || theta < -0.2);
  end

  // Both tap edges at f/4 of the ring.
  initial begin
    forever begin
      if (f_mhz > 1.0) #(2000.0 / f_mhz) tap = ~tap;
      else #1;
    end
  end

  // SCOREBOARD
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // Lock and output stay low with the loop open or preset.
  always @(posedge clk) begin
    #2;
    if (rst_n === 1'b1 && (!pfd_en || pre_lo || pre_mid || pre_hi)) begin
      checks++;
      if (lock || out_en) begin
        failures++;
        $display("FAIL at %0d ns: lock or out_en with the loop open", $time);
      end
    end
  end

  // The output comes on only with lock.
  logic out_en_last = 1'b0;

  always @(posedge clk) begin
    #2;
    if (out_en && !out_en_last) begin
      checks++;
      if (!lock) begin
        failures++;
        $display("FAIL at %0d ns: output enabled without lock", $time);
      end
    end
    out_en_last = out_en;
  end

  // The divider holds the destination once a ramp has ended.
  int         hold = 0;
  logic [4:0] destination;

  always @(posedge clk) begin
    #2;
    if (dut.ramp_done) begin
      destination = dut.ramp_n_int;
      hold = 12;
    end else if (hold > 0) begin
      hold--;
      checks++;
      if (n !== destination) begin
        failures++;
        $display("FAIL at %0d ns: n %0d after a ramp to %0d", $time, n, destination);
      end
    end
  end

  // BUS
  task automatic write(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] a, input bit clear, output logic [7:0] d);
    @(negedge clk);
    addr = a; re = clear;
    #1 d = rdata;
    @(negedge clk);
    re = 1'b0;
  endtask

  task automatic wait_output(input int limit_cycles, output int cycles);
    cycles = 0;
    while (!(out_en && lock) && cycles < limit_cycles) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  task automatic wait_idle(input int limit_cycles, output int cycles);
    logic [7:0] status;
    cycles = 0;
    do begin
      repeat (10) @(posedge clk);
      cycles += 10;
      read(4'd8, 1'b0, status);
    end while (status[5] && cycles < limit_cycles);
  endtask

  task automatic reset_dut();
    @(negedge clk) rst_n = 1'b0;
    ring_dead    = 1'b0;
    always_dirty = 1'b0;
    band_top0    = 1000.0;
    f_limit      = 0.0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // CASES
  logic [7:0] status, value;
  int cycles;
  real band_top, band_bottom;

  initial begin
    rst_n = 1'b0;
    pump_volts = 0.0;
    repeat (5) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // Cold start to 800 MHz
    wait_output(1000, cycles);
    check(out_en && lock, "cold start reaches lock with the output on");
    $display("cold start: %0d cycles (%.2f us), band %0d, f %.2f MHz", cycles, cycles * 0.02, band, f_mhz);
    check(cycles * 0.02 < 8.0, "cold start within 8 us");
    band_top    = band_top0 * (band_ratio ** band);
    band_bottom = band_top / span;
    check(band_top >= 800.0 * 1.08 + 16.25, "band top holds 800 MHz with g");
    check(band_bottom <= 750.0 * 0.92 - 16.25, "band bottom holds 750 MHz with g");
    check(band_top0 * (band_ratio ** (band + 1)) < 800.0 * 1.08 + 10.0, "next slower band falls short");
    read(4'd8, 1'b1, status);
    check(status[0] && !status[1] && !status[2], "status after cold start");

    // Adjacent move: first use calibrates with the output off
    pump_volts = 50.0 / (slope_mhz_per_v(band) * 25 * 60);  // ideal code 60 at L = 25
    write(4'd1, 8'd15);
    repeat (3) @(posedge clk);
    check(!bw_lo && out_en, "first ramp held after bias enable");
    wait (bw_lo);
    #1 check(!out_en, "output off for calibration");
    wait_idle(20000, cycles);
    wait_output(1000, cycles);
    check(n == 15 && out_en, "at 750 MHz with the output on after calibration");
    write(4'd4, 8'd7);
    read(4'd5, 1'b0, value);
    $display("trim entry 7 after calibration: %0d (ideal 60), f %.2f MHz", value, f_mhz);
    check(value >= 8'd50 && value <= 8'd70, "trim entry 7 near its ideal");
    write(4'd4, 8'd6);
    read(4'd5, 1'b0, value);
    check(value == 8'd43, "trim entry 6 still at its seed");

    // Ramp back with the output on
    write(4'd1, 8'd16);
    wait_idle(2000, cycles);
    check(n == 16 && out_en, "ramp 750 to 800 MHz with the output on");
    $display("highest frequency with the output on: %.2f MHz", f_limit);

    // Refused writes
    read(4'd8, 1'b1, status);
    write(4'd1, 8'd17);
    read(4'd8, 1'b1, status);
    check(status[4], "target 17 refused");
    read(4'd1, 1'b0, value);
    check(value == 8'd16, "target unchanged after refusal");
    write(4'd2, 8'd3);
    read(4'd8, 1'b1, status);
    check(status[4], "length 3 refused");
    write(4'd3, 8'd2);
    read(4'd8, 1'b1, status);
    check(status[4], "band write outside manual mode refused");
    read(4'd8, 1'b1, status);
    check(!status[4], "refused clears on read");

    // Non-adjacent move needs a search
    write(4'd1, 8'd8);
    repeat (5) @(posedge clk);
    check(!out_en && !pfd_en, "search opens the loop with the output off");
    wait_output(1000, cycles);
    $display("800 to 400 MHz: %0d cycles (%.2f us), band %0d", cycles, cycles * 0.02, band);
    check(out_en && n == 8 && cycles * 0.02 < 4.0, "800 to 400 MHz within 4 us");

    // Dead ring: one restart, then no_band
    ring_dead = 1'b1;
    write(4'd1, 8'd16);
    wait_idle(2000, cycles);
    read(4'd8, 1'b1, status);
    check(status[2] && !out_en, "dead ring ends in no_band");
    ring_dead = 1'b0;
    write(4'd1, 8'd16);
    wait_output(1000, cycles);
    check(out_en && n == 16, "recovers after a target write");

    // Loss of lock after lock
    always_dirty = 1'b1;
    repeat (4) @(posedge clk);
    always_dirty = 1'b0;
    repeat (4) @(posedge clk);
    read(4'd8, 1'b1, status);
    check(status[1] && !status[0], "dirty cycles set loss_of_lock");
    wait_output(200, cycles);
    read(4'd8, 1'b1, status);
    check(status[0] && !status[1], "lock again, loss_of_lock cleared by the read");

    // Ramp lengths
    write(4'd2, 8'd50);
    write(4'd1, 8'd15);
    wait_idle(4000, cycles);
    write(4'd4, 8'd7);
    read(4'd5, 1'b0, value);
    $display("L = 50: code %0d for entry %0d", code, value);
    check(code >= value / 2 - 1 && code <= value / 2 + 1, "code scaled by 25/50");
    write(4'd2, 8'd12);
    read(4'd5, 1'b0, value);
    write(4'd1, 8'd16);
    wait_idle(4000, cycles);
    $display("L = 12: code %0d for entry %0d", code, value);
    check(code >= value * 25 / 12 - 1 && code <= value * 25 / 12 + 1, "code scaled by 25/12");
    read(4'd8, 1'b1, status);
    write(4'd2, 8'd5);
    read(4'd8, 1'b1, status);
    read(4'd2, 1'b0, value);
    check(status[4] && value == 8'd12, "length 5 refused, needs a code above 255");
    write(4'd2, 8'd25);

    // Every band too slow
    reset_dut();
    band_top0 = 700.0;
    wait_idle(2000, cycles);
    read(4'd8, 1'b1, status);
    check(status[2] && !out_en && band == 4'd0, "every band too slow ends in no_band at band 0");

    // Relock never locks
    reset_dut();
    always_dirty = 1'b1;
    wait_idle(2000, cycles);
    read(4'd8, 1'b1, status);
    check(status[2] && !out_en && !lock, "relock that never locks ends in no_band");
    $display("no lock: no_band after %0d cycles", cycles);

    // Trim pinned at 255
    reset_dut();
    wait_output(1000, cycles);
    pump_volts = 50.0 / (slope_mhz_per_v(band) * 25 * 400);
    read(4'd8, 1'b1, status);
    write(4'd1, 8'd15);
    wait_idle(40000, cycles);
    read(4'd8, 1'b1, status);
    write(4'd4, 8'd7);
    read(4'd5, 1'b0, value);
    check(status[3] && value == 8'd255, "pinned entry sets eor");
    $display("pinned: entry %0d, status %b", value, status);

    // Calibration of every pair
    reset_dut();
    wait_output(1000, cycles);
    pump_volts = 50.0 / (slope_mhz_per_v(band) * 25 * 60);
    write(4'd0, 8'b0000_1011);
    wait_idle(200000, cycles);
    read(4'd0, 1'b0, value);
    check(value[1] == 1'b0 && n == 16, "calibrate clears itself and returns to the target");
    $display("calibration of every pair: %.1f us", cycles * 0.02);
    for (int p = 0; p < 8; p++) begin
      write(4'd4, 8'(p));
      read(4'd5, 1'b0, value);
      $display("  pair %0d entry %0d", p, value);
    end
    wait_output(1000, cycles);
    check(out_en, "output on after calibration");

    // Manual band
    write(4'd0, 8'b0000_1101);
    write(4'd3, 8'd2);
    wait_idle(2000, cycles);
    wait_output(1000, cycles);
    check(band == 4'd2 && out_en && n == 16, "manual band 2 holds 800 MHz");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
