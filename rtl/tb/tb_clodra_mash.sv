// Self-checking testbench of the MASH 1-1 modulator.
`timescale 1ns/1ps

module tb_clodra_mash;

  localparam int  FRAC_BITS = 16;
  localparam int  MODULUS   = 1 << FRAC_BITS;
  localparam int  FRAC_MAX  = MODULUS - 1;
  localparam real PERIOD    = 20.0;  // 50 MHz reference
  localparam int  MEAN_RUN  = 8192;  // cycles a fixed fraction
  localparam int  SWEEP_RUN = 4096;  // cycles a random fraction
  localparam int  N_RESET   = 16;

  logic                 clk = 1'b0;
  logic                 rst_n;
  logic                 clear;
  logic [FRAC_BITS-1:0] frac;
  logic [4:0]           n_int;
  logic [4:0]           n;

  clodra_mash #(.FRAC_BITS(FRAC_BITS)) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .clear (clear),
    .frac  (frac),
    .n_int (n_int),
    .n     (n)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // SCOREBOARD
  int     checks = 0;
  int     failures = 0;
  int     reset_unknowns = 0;
  bit     reset_seen = 1'b0;
  integer seed = 1729;
  integer scramble_seed = 97;  // inputs between capture edges
  int     y_count [-1:2];  // offsets seen, by value
  int     n_min = 31;
  int     n_max = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic int random_below(input int limit);
    return ($random(seed) & 32'h7fff_ffff) % limit;
  endfunction

  // REFERENCE MODEL
  int model_acc1, model_acc2, model_carry2_last;
  longint phase;  // sum of (y * MODULUS - frac) since reset or clear

  function automatic void model_reset();
    model_acc1 = 0;
    model_acc2 = 0;
    model_carry2_last = 0;
    phase = 0;
  endfunction

  function automatic int model_step(input int fraction, input bit clr);
    int sum1, sum2, carry1, carry2, y;
    if (clr) begin
      model_reset();
      return 0;
    end
    sum1 = model_acc1 + fraction;
    carry1 = sum1 / MODULUS;
    model_acc1 = sum1 % MODULUS;
    sum2 = model_acc2 + model_acc1;
    carry2 = sum2 / MODULUS;
    model_acc2 = sum2 % MODULUS;
    y = carry1 + carry2 - model_carry2_last;
    model_carry2_last = carry2;
    return y;
  endfunction

  // OUTPUT MONITORS
  // An output that changes while the reference is high would move n under the
  // divider's load at the fb edge.
  always @(n) begin
    if (reset_seen && $isunknown(n)) reset_unknowns++;
    if (reset_seen) check(!$isunknown(n), "n changed to unknown");
    if (reset_seen && rst_n === 1'b1)
      check(clk === 1'b0, "n changed outside the falling reference edge");
  end

  // ONE REFERENCE CYCLE
  // Inputs are set 1 ns before a rising edge, and n is read 1 ns before the next one,
  // which is where the divider loads it. In between, the inputs are scrambled as the
  // ramp logic's own registers would move them just after the edge, so that nothing
  // but the rising-edge sample of an input can reach n.
  task automatic step(input int fraction, input int base, input bit clr, output int y);
    int expected;
    frac  = fraction[FRAC_BITS-1:0];
    n_int = base[4:0];
    clear = clr;
    @(posedge clk);
    expected = model_step(fraction, clr);
    #1.0;
    frac  = FRAC_BITS'($random(scramble_seed));
    n_int = 5'(8 + (($random(scramble_seed) & 32'h7fff_ffff) % 9));
    clear = $random(scramble_seed) & 1;
    #(PERIOD - 2.0);

    if ($isunknown(n)) begin
      reset_unknowns++;
      check(1'b0, "n unknown");
      y = 0;
      return;
    end
    y = int'(n) - base;
    if (!clr) phase += longint'(y) * MODULUS - fraction;
    if (y >= -1 && y <= 2) y_count[y]++;
    if (int'(n) < n_min) n_min = int'(n);
    if (int'(n) > n_max) n_max = int'(n);

    check(y >= -1 && y <= 2, $sformatf("offset %0d outside -1 to +2", y));
    check(y == expected, $sformatf("offset %0d, model %0d", y, expected));
    check(phase > -MODULUS && phase <= MODULUS,
          $sformatf("phase error %0d/%0d outside one count", phase, MODULUS));
  endtask

  task automatic apply_reset();
    @(posedge clk);
    #5.0;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1.0;
    if ($isunknown(n)) reset_unknowns++;
    check(n === 5'(N_RESET), "n at reset assertion");
    check(dut.acc1 === '0 && dut.acc2 === '0 && dut.carry2_last === 1'b0 &&
          dut.n_base === 5'(N_RESET), "state at reset assertion, before any edge");

    // Inputs are unknown while reset is held.
    frac  = 'x;
    n_int = 'x;
    clear = 1'bx;
    repeat (3) begin
      @(posedge clk);
      #(PERIOD - 1.0);
      if ($isunknown(n)) reset_unknowns++;
      check(n === 5'(N_RESET), "n held during reset");
    end

    @(posedge clk);
    #5.0;
    frac  = '0;
    n_int = 5'(N_RESET);
    clear = 1'b0;
    rst_n = 1'b1;
    #(PERIOD - 6.0);
    if ($isunknown(n)) reset_unknowns++;
    check(n === 5'(N_RESET), "n after reset release");
    check(dut.acc1 === '0 && dut.acc2 === '0, "accumulators after reset");
    model_reset();
  endtask

  task automatic apply_clear(input int base);
    int y;
    step(random_below(MODULUS), base, 1'b1, y);
    check(y == 0, "offset in the clear cycle");
    check(dut.acc1 === '0 && dut.acc2 === '0 && dut.carry1 === 1'b0 &&
          dut.carry2 === 1'b0 && dut.carry2_last === 1'b0, "state after clear");
  endtask

  // Runs a constant fraction and holds the mean offset to it. Over L cycles the sum
  // of the offsets differs from L times the fraction by less than two counts (one
  // residue and one differenced carry), so the mean must lie within 2/L.
  task automatic mean_run(input int fraction, input int base, input int cycles, input string label);
    int  y;
    longint sum_y;
    real mean, error;
    sum_y = 0;
    for (int k = 0; k < cycles; k++) begin
      step(fraction, base, 1'b0, y);
      sum_y += y;
    end
    mean  = real'(sum_y) / cycles;
    error = mean - real'(fraction) / MODULUS;
    if (error < 0.0) error = -error;
    check(error <= 2.0 / cycles,
          $sformatf("%s: mean %.7f for fraction %.7f over %0d cycles", label, mean,
                    real'(fraction) / MODULUS, cycles));
    $display("%-12s fraction %.6f  n_int %2d  mean %.6f  error %.2e  (tolerance %.2e)",
             label, real'(fraction) / MODULUS, base, real'(sum_y) / cycles, error,
             2.0 / cycles);
  endtask

  // STIMULUS
  int fixed_fractions [7] = '{0, 2621, 16384, 32768, 62915, FRAC_MAX, 1};  // 0 to max, 1/25, 0.96
  int sequence_after_reset [64];
  int y;
  int cycles;

  initial begin
    foreach (y_count[i]) y_count[i] = 0;
    frac  = '0;
    n_int = 5'(N_RESET);
    clear = 1'b0;
    rst_n = 1'b1;
    #3.0;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1.0;
    if ($isunknown(n)) reset_unknowns++;
    check(n === 5'(N_RESET), "n at power-on reset");
    check(dut.acc1 === '0 && dut.acc2 === '0 && dut.carry2_last === 1'b0 &&
          dut.n_base === 5'(N_RESET), "state at power-on reset, before any edge");
    apply_reset();

    // Integer ratio idles
    for (int base = 8; base <= 16; base += 4) begin
      for (int k = 0; k < 100; k++) begin
        step(0, base, 1'b0, y);
        check(n === 5'(base), "n constant at an integer ratio");
      end
    end

    // Mean of fixed fractions
    for (int i = 0; i < 7; i++) begin
      if (i % 2 == 0) apply_reset();
      else            apply_clear(12);
      mean_run(fixed_fractions[i], 12, MEAN_RUN, "fixed");
    end

    // Extremes of the range
    apply_reset();
    n_min = 31;
    n_max = 0;
    for (int i = 0; i < 16; i++) begin
      apply_clear(8);
      mean_run(random_below(MODULUS), 8, 256, "low end");
    end
    check(n_min == 7, $sformatf("lowest n %0d at n_int 8", n_min));
    n_min = 31;
    n_max = 0;
    for (int i = 0; i < 16; i++) begin
      apply_clear(16);
      mean_run(random_below(MODULUS), 16, 256, "high end");
    end
    check(n_max == 18, $sformatf("highest n %0d at n_int 16", n_max));
    apply_clear(16);
    n_min = 31;
    n_max = 0;
    mean_run(FRAC_MAX, 16, 1024, "max at 16");
    check(n_max == 18 && n_min >= 15, "max fraction at n_int 16 stays in 15 to 18");

    // Random fraction sweep
    for (int i = 0; i < 24; i++) begin
      if (i % 3 == 0) apply_reset();
      else            apply_clear(8 + random_below(9));
      mean_run(random_below(MODULUS), 8 + random_below(9), SWEEP_RUN, "sweep");
    end

    // Fraction and ratio changing every cycle
    apply_clear(12);
    for (int k = 0; k < 4096; k++) step(random_below(MODULUS), 8 + random_below(9), 1'b0, y);

    // Ramps of 25 cycles over one count, up and down, ending in a clear
    for (int pair = 8; pair < 16; pair++) begin
      for (int direction = 0; direction < 2; direction++) begin
        apply_clear(pair + direction);
        for (int k = 1; k <= 25; k++) begin
          int ratio;
          ratio = pair * MODULUS + (direction == 0 ? (k * MODULUS + 12) / 25
                                                   : MODULUS - (k * MODULUS + 12) / 25);
          step(ratio % MODULUS, ratio / MODULUS, 1'b0, y);
        end
        for (int k = 0; k < 8; k++) step(0, pair + 1 - direction, 1'b0, y);
        apply_clear(pair + 1 - direction);
        for (int k = 0; k < 32; k++) begin
          step(0, pair + 1 - direction, 1'b0, y);
          check(n === 5'(pair + 1 - direction), "n constant after the ramp's clear");
        end
      end
    end

    // Clear restarts the sequence as reset does
    for (int trial = 0; trial < 8; trial++) begin
      int fraction_b;
      fraction_b = 1 + random_below(FRAC_MAX);
      apply_reset();
      for (int k = 0; k < 64; k++) begin
        step(fraction_b, 12, 1'b0, y);
        sequence_after_reset[k] = y;
      end
      cycles = 100 + random_below(900);
      for (int k = 0; k < cycles; k++) step(random_below(MODULUS), 12, 1'b0, y);
      apply_clear(12);
      for (int k = 0; k < 64; k++) begin
        step(fraction_b, 12, 1'b0, y);
        check(y == sequence_after_reset[k], "sequence after clear matches the one after reset");
      end

      // Clear held for several cycles
      for (int k = 0; k < 4; k++) apply_clear(13);
      check(n === 5'd13, "n while clear is held");
    end

    // Reset in the middle of a run, asserted while the reference is high
    for (int trial = 0; trial < 4; trial++) begin
      cycles = 50 + random_below(50);
      for (int k = 0; k < cycles; k++) step(random_below(MODULUS), 8 + random_below(9), 1'b0, y);
      apply_reset();
      for (int k = 0; k < 64; k++) step(32768, 16, 1'b0, y);
    end

    // Offsets over the whole run
    check(y_count[-1] > 0 && y_count[2] > 0, "offsets -1 and +2 both used");
    $display("offsets seen: -1 %0d, 0 %0d, +1 %0d, +2 %0d",
             y_count[-1], y_count[0], y_count[1], y_count[2]);

    $finish(0);
  end

  // SUMMARY
  // Printed from a final block so that the closing line comes last on a failing run too.
  final begin
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("mash: %0d passed, %0d failed", checks - failures, failures);
  end

endmodule
