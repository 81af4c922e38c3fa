// Band search by frequency count of the divider tap, with the closing preset.
`timescale 1ns/1ps

module clodra_search #(
  parameter int G_PERMILLE    = 65,
  parameter int PRESET_WAIT   = 5,   // cycles, 0.1 us
  parameter int COARSE_WINDOW = 8,
  parameter int COUNT_WIDTH   = 10
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   abort,
  input  logic                   start,
  input  logic                   preset_only,   // manual band: close at the given band
  input  logic [3:0]             manual_band,
  input  logic [2:0]             pair,          // {8+pair, 9+pair}
  input  logic [4:0]             target,
  input  logic [6:0]             window,        // 8 to 64
  input  logic [COUNT_WIDTH-1:0] rise_count,
  input  logic [COUNT_WIDTH-1:0] fall_count,
  output logic                   closing,       // divider may go to the target
  output logic                   done,
  output logic                   found,
  output logic                   dead,          // zero count
  output logic [3:0]             band,
  output logic                   count_en,
  output logic                   counter_clear,
  output logic                   pre_lo,
  output logic                   pre_mid,
  output logic                   pre_hi,
  output logic [7:0]             last_count
);

  localparam int CW = COUNT_WIDTH + 1;

  // A count at W is f W / 100 with f in MHz. The top must reach f_hi (1 + g) + 10 MHz
  // and the bottom f_lo (1 - g) - 10 MHz, each with one count to spare, so the limits
  // are (N_hi (1000 + g) + 200) W / 2000 and (N_lo (1000 - g) - 200) W / 2000.
  localparam int TOP_BASE    = 9 * (1000 + G_PERMILLE) + 200;
  localparam int TOP_STEP    = 1000 + G_PERMILLE;
  localparam int BOTTOM_BASE = 8 * (1000 - G_PERMILLE) - 200;
  localparam int BOTTOM_STEP = 1000 - G_PERMILLE;

  // The coarse limits are halves of the reach at twice the coarse window, because the
  // divider has not finished the reach at W when the first coarse count ends.
  function automatic int reach_double(input int index);
    reach_double = ((TOP_BASE + index * TOP_STEP) * 2 * COARSE_WINDOW + 1999) / 2000 + 1;
  endfunction

  function automatic int coarse_pass(input int index);
    coarse_pass = (reach_double(index) + 1) / 2 + 1;
  endfunction

  function automatic int coarse_recount(input int index);
    coarse_recount = reach_double(index) / 2;
  endfunction

  typedef enum logic [2:0] {
    IDLE, TOP_PRESET, COUNT, GAP, BOTTOM_PRESET, CHOOSE, CLOSE_PRESET
  } state_t;

  localparam logic [2:0] STEP_BAND0  = 3'd4;
  localparam logic [2:0] STEP_BOTTOM = 3'd5;

  state_t                 state;
  logic [7:0]             timer;
  logic [2:0]             step;         // 0 to 3 binary steps, then band 0, then bottom
  logic [3:0]             best;
  logic                   reached;
  logic [2:0]             pair_q;
  logic [4:0]             target_q;
  logic [6:0]             window_q;
  logic [COUNT_WIDTH-1:0] rise_snapshot, fall_snapshot;
  logic [CW-1:0]          top_count, bottom_count;
  logic                   top_coarse;
  logic                   recount;      // coarse band counted again at W

  // COUNT
  // The counters stop two or three tap edges after count_en falls. They are read
  // two reference cycles later, which holds for a ring above 300 MHz, and three
  // after the bottom count, where the ring is slowest, which holds above 200 MHz.
  logic [COUNT_WIDTH-1:0] rise_window, fall_window;
  logic [CW-1:0]          count;
  logic                   coarse;
  logic [6:0]             step_window;

  assign rise_window = rise_count - rise_snapshot;
  assign fall_window = fall_count - fall_snapshot;
  assign count       = {1'b0, rise_window} + {1'b0, fall_window};

  assign coarse      = step < 3'd2 && !recount;
  assign step_window = coarse ? 7'(COARSE_WINDOW) : window_q;

  // THRESHOLDS
  // The coarse ones are constants. A coarse count passes or fails only with a whole
  // count to spare either way, and one between is counted again at W. The two at W are
  // divided by 2000 while the first coarse counts run, one restoring step a cycle.
  logic [CW-1:0] coarse_reach, coarse_low, fine_reach, bottom_limit;
  logic          reaches, ambiguous, bottom_ok, limits_ready;

  always_comb begin
    case (pair_q)
      3'd0:    begin coarse_reach = CW'(coarse_pass(0)); coarse_low = CW'(coarse_recount(0)); end
      3'd1:    begin coarse_reach = CW'(coarse_pass(1)); coarse_low = CW'(coarse_recount(1)); end
      3'd2:    begin coarse_reach = CW'(coarse_pass(2)); coarse_low = CW'(coarse_recount(2)); end
      3'd3:    begin coarse_reach = CW'(coarse_pass(3)); coarse_low = CW'(coarse_recount(3)); end
      3'd4:    begin coarse_reach = CW'(coarse_pass(4)); coarse_low = CW'(coarse_recount(4)); end
      3'd5:    begin coarse_reach = CW'(coarse_pass(5)); coarse_low = CW'(coarse_recount(5)); end
      3'd6:    begin coarse_reach = CW'(coarse_pass(6)); coarse_low = CW'(coarse_recount(6)); end
      default: begin coarse_reach = CW'(coarse_pass(7)); coarse_low = CW'(coarse_recount(7)); end
    endcase
  end

  assign reaches   = count >= (coarse ? coarse_reach : fine_reach);
  assign ambiguous = coarse && !reaches && count >= coarse_low;
  assign bottom_ok = count != '0 && count <= bottom_limit;

  // SHARED MULTIPLIER
  // It feeds the divider at the start, and in the bottom preset it scales the top
  // count and the target to W for the closing preset.
  typedef enum logic [1:0] {DIVIDE_NONE, DIVIDE_TOP, DIVIDE_BOTTOM} divide_t;

  divide_t     divide_job;
  logic        scale_top, scale_target;
  logic [14:0] factor;
  logic [21:0] product;

  assign scale_top    = state == BOTTOM_PRESET && timer == 8'(PRESET_WAIT - 1);
  assign scale_target = state == BOTTOM_PRESET && timer == 8'(PRESET_WAIT - 2);

  always_comb begin
    if (scale_top)                        factor = 15'(top_count);
    else if (scale_target)                factor = 15'(target_q);
    else if (divide_job == DIVIDE_BOTTOM) factor = 15'(BOTTOM_BASE + int'(pair_q) * BOTTOM_STEP);
    else                                  factor = 15'(TOP_BASE + int'(pair_q) * TOP_STEP);
  end

  assign product = 22'(factor) * 22'(window_q);

  // DIVIDER BY 2000
  logic        divide_load, dividing;
  logic [3:0]  divide_count;
  logic [9:0]  quotient;
  logic [10:0] remainder, low_bits;
  logic [11:0] shifted;
  logic        fits;

  assign shifted = {remainder, low_bits[10]};
  assign fits    = shifted >= 12'd2000;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide_job   <= DIVIDE_NONE;
      dividing     <= 1'b0;
      divide_count <= '0;
      quotient     <= '0;
      remainder    <= '0;
      low_bits     <= '0;
      fine_reach   <= '1;
      bottom_limit <= '0;
    end else if (state == IDLE && start && !preset_only) begin
      divide_job <= DIVIDE_TOP;
      dividing   <= 1'b0;
    end else if (divide_load) begin
      dividing     <= 1'b1;
      divide_count <= 4'd10;
      quotient     <= '0;
      remainder    <= product[21:11];
      low_bits     <= product[10:0];
    end else if (dividing) begin
      quotient  <= {quotient[8:0], fits};
      remainder <= fits ? 11'(shifted - 12'd2000) : shifted[10:0];
      low_bits  <= {low_bits[9:0], 1'b0};
      if (divide_count != '0) begin
        divide_count <= divide_count - 1'b1;
      end else begin
        dividing <= 1'b0;
        if (divide_job == DIVIDE_TOP) begin
          fine_reach <= {quotient[9:0], fits} + 11'((fits ? 11'(shifted - 12'd2000) : shifted[10:0]) != '0) + 1'b1;
          divide_job <= DIVIDE_BOTTOM;
        end else begin
          bottom_limit <= {quotient[9:0], fits} - 1'b1;
          divide_job   <= DIVIDE_NONE;
        end
      end
    end
  end

  assign divide_load = !dividing && divide_job != DIVIDE_NONE && !(state == IDLE);

  // A count at W is decided only once the divider has its limit.
  assign limits_ready = coarse || (step == STEP_BOTTOM ? divide_job == DIVIDE_NONE : divide_job != DIVIDE_TOP);

  // CLOSING PRESET
  // The band is taken as linear in vint between the bottom and top counts, and the
  // preset nearest the target is chosen. All terms are four times a count at W.
  logic [16:0] top_scaled, target_term, lower_edge, upper_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      top_scaled  <= '0;
      target_term <= '0;
    end else if (scale_top) begin
      top_scaled <= top_coarse ? 17'(product >> 3) : 17'(top_count);
    end else if (scale_target) begin
      target_term <= 17'(product << 1);
    end
  end

  assign lower_edge = 17'(bottom_count) * 17'(3) + top_scaled;
  assign upper_edge = 17'(bottom_count) + top_scaled * 17'(3);

  // SEARCH
  logic [3:0] next_best, next_trial;

  always_comb begin
    next_best  = (reaches && step < STEP_BAND0) ? band : best;
    next_trial = next_best | (4'b0100 >> step);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      step          <= '0;
      best          <= '0;
      reached       <= 1'b0;
      pair_q        <= '0;
      target_q      <= 5'd16;
      window_q      <= 7'd16;
      rise_snapshot <= '0;
      fall_snapshot <= '0;
      top_count     <= '0;
      bottom_count  <= '0;
      top_coarse    <= 1'b0;
      recount       <= 1'b0;
      closing       <= 1'b0;
      done          <= 1'b0;
      found         <= 1'b0;
      dead          <= 1'b0;
      band          <= '0;
      count_en      <= 1'b0;
      counter_clear <= 1'b1;
      pre_lo        <= 1'b0;
      pre_mid       <= 1'b0;
      pre_hi        <= 1'b0;
      last_count    <= '0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state         <= IDLE;
        closing       <= 1'b0;
        count_en      <= 1'b0;
        counter_clear <= 1'b1;
        pre_lo        <= 1'b0;
        pre_mid       <= 1'b0;
        pre_hi        <= 1'b0;
      end else begin
        if (timer != '0) timer <= timer - 1'b1;

        case (state)
          IDLE: if (start) begin
            found    <= 1'b0;
            dead     <= 1'b0;
            pair_q   <= pair;
            target_q <= target;
            window_q <= window;
            timer    <= 8'(PRESET_WAIT - 1);
            if (preset_only) begin
              band    <= manual_band;
              pre_mid <= 1'b1;
              closing <= 1'b1;
              state   <= CLOSE_PRESET;
            end else begin
              band          <= 4'b1000;
              best          <= '0;
              reached       <= 1'b0;
              recount       <= 1'b0;
              step          <= '0;
              rise_snapshot <= '0;
              fall_snapshot <= '0;
              counter_clear <= 1'b1;
              pre_hi        <= 1'b1;
              state         <= TOP_PRESET;
            end
          end

          TOP_PRESET, BOTTOM_PRESET: begin
            if (timer == 8'd1) counter_clear <= 1'b0;
            if (timer == '0) begin
              count_en <= 1'b1;
              timer    <= 8'(step_window) - 1'b1;
              state    <= COUNT;
            end
          end

          COUNT: if (timer == '0) begin
            count_en <= 1'b0;
            timer    <= (step == STEP_BOTTOM) ? 8'd2 : 8'd1;
            state    <= GAP;
          end

          // The next window opens at the same edge as the band changes.
          GAP: if (timer == '0 && limits_ready) begin
            rise_snapshot <= rise_count;
            fall_snapshot <= fall_count;
            last_count    <= (count > CW'(255)) ? 8'd255 : count[7:0];

            if (count == '0) begin
              dead          <= 1'b1;
              done          <= 1'b1;
              counter_clear <= 1'b1;
              pre_hi        <= 1'b0;
              pre_lo        <= 1'b0;
              state         <= IDLE;
            end else if (ambiguous) begin
              recount  <= 1'b1;
              count_en <= 1'b1;
              timer    <= 8'(window_q) - 1'b1;
              state    <= COUNT;
            end else if (step < STEP_BAND0) begin
              recount <= 1'b0;
              best    <= next_best;
              if (reaches) begin
                reached    <= 1'b1;
                top_count  <= count;
                top_coarse <= coarse && (window_q != 7'(COARSE_WINDOW));
              end
              if (step != 3'd3) begin
                band     <= next_trial;
                step     <= step + 1'b1;
                count_en <= 1'b1;
                timer    <= ((step + 1'b1) < 3'd2 ? 8'(COARSE_WINDOW) : 8'(window_q)) - 1'b1;
                state    <= COUNT;
              end else if (reached || reaches) begin
                band   <= next_best;
                step   <= STEP_BOTTOM;
                pre_hi <= 1'b0;
                pre_lo <= 1'b1;
                timer  <= 8'(PRESET_WAIT - 1);
                state  <= BOTTOM_PRESET;
              end else begin
                // Four failed counts cannot tell band 0 from no band.
                band     <= 4'd0;
                step     <= STEP_BAND0;
                count_en <= 1'b1;
                timer    <= 8'(window_q) - 1'b1;
                state    <= COUNT;
              end
            end else if (step == STEP_BAND0) begin
              if (reaches) begin
                top_count  <= count;
                top_coarse <= 1'b0;
                best       <= 4'd0;
                step       <= STEP_BOTTOM;
                pre_hi     <= 1'b0;
                pre_lo     <= 1'b1;
                timer      <= 8'(PRESET_WAIT - 1);
                state      <= BOTTOM_PRESET;
              end else begin
                done          <= 1'b1;
                counter_clear <= 1'b1;
                pre_hi        <= 1'b0;
                state         <= IDLE;
              end
            end else begin
              pre_lo        <= 1'b0;
              counter_clear <= 1'b1;
              bottom_count  <= count;
              if (bottom_ok) begin
                closing <= 1'b1;
                state   <= CHOOSE;
              end else begin
                done  <= 1'b1;
                state <= IDLE;
              end
            end
          end

          CHOOSE: begin
            pre_lo  <= target_term <= lower_edge;
            pre_hi  <= target_term >= upper_edge;
            pre_mid <= (target_term > lower_edge) && (target_term < upper_edge);
            timer   <= 8'(PRESET_WAIT - 1);
            state   <= CLOSE_PRESET;
          end

          CLOSE_PRESET: if (timer == '0) begin
            pre_lo  <= 1'b0;
            pre_mid <= 1'b0;
            pre_hi  <= 1'b0;
            closing <= 1'b0;
            found   <= 1'b1;
            done    <= 1'b1;
            state   <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
