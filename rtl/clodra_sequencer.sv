// Start-up and move sequencer of the loop.
`timescale 1ns/1ps

module clodra_sequencer #(
  parameter int BIAS_WAIT     = 50,   // 1 us
  parameter int RING_WAIT     = 5,    // 0.1 us
  parameter int RELOCK_LIMIT  = 200,  // 4 us from closure
  parameter int SETTLE_CYCLES = 64,   // least wait after a ramp with the output off
  parameter int CAL_RAMPS     = 255   // calibration ramps a pair at most, seed to either end
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       start,
  input  logic       calibrate,
  input  logic       manual_band,
  input  logic       out_request,
  input  logic [4:0] target,
  input  logic       target_written,
  input  logic [3:0] band_request,
  input  logic       band_written,
  input  logic       lock,
  input  logic [3:0] band,

  input  logic       search_done,
  input  logic       search_found,
  input  logic       search_dead,
  input  logic       search_closing,
  input  logic       ramp_ready,
  input  logic       ramp_done,
  input  logic [7:0] trimmed,
  input  logic [1:0] reversals,
  input  logic       pinned,

  output logic       bias_en,
  output logic       ring_en,
  output logic       pfd_en,
  output logic       out_en,
  output logic [4:0] n_int,
  output logic       abort,
  output logic       opening,            // pfd_en falls at the next edge
  output logic       search_start,
  output logic       search_preset_only,
  output logic [2:0] search_pair,
  output logic [4:0] search_target,
  output logic       ramp_start,
  output logic       ramp_up,
  output logic [2:0] ramp_pair,
  output logic [4:0] ramp_from,
  output logic       cal_begin,
  output logic       cal_end,
  output logic       calibrate_clear,
  output logic       no_band_set,
  output logic       no_band_state,
  output logic       busy,
  output logic       calibrating
);

  typedef enum logic [3:0] {
    OFF, BIAS, RING, RESTART, DECIDE, OPEN, SEARCH, RELOCK, LOCKED, RAMP, SETTLE, NO_BAND
  } state_t;

  localparam int PUMP_WAIT = 800;  // 16 us, the ramp pump is within 1% of full current after 12.7 us

  state_t     state;
  logic [7:0] timer;
  logic [6:0] settle;
  logic [4:0] n_now;
  logic       cold;          // no operating point yet
  logic       restarted;     // ring restarted once in this search
  logic       cal_all;
  logic       cal_taken;     // calibrate bit seen, until it is cleared
  logic [2:0] cal_pair;
  logic [7:0] cal_count;
  logic [4:0] cal_origin;
  logic [7:0] band_valid;
  logic [7:0][3:0] band_table;

  // MOVE DECISION
  logic       moving_up, adjacent, pair_holds, cal_in_pair, cal_pair_holds;
  logic [2:0] ramp_pair_next, head_pair;
  logic [4:0] cal_low;

  assign moving_up      = cold || target > n_now;
  assign adjacent       = !cold && ((target == n_now + 5'd1) || (target + 5'd1 == n_now));
  assign ramp_pair_next = 3'((moving_up ? n_now : target) - 5'd8);
  assign head_pair      = moving_up ? ((target == 5'd16) ? 3'd7 : 3'(target - 5'd8))
                                    : ((target == 5'd8)  ? 3'd0 : 3'(target - 5'd9));
  assign pair_holds     = manual_band ? (band == band_request)
                                      : (band_valid[ramp_pair_next] && band_table[ramp_pair_next] == band);

  assign cal_low        = 5'd8 + 5'(cal_pair);
  assign cal_in_pair    = !cold && (n_now == cal_low || n_now == cal_low + 5'd1);
  assign cal_pair_holds = manual_band ? (band == band_request)
                                      : (band_valid[cal_pair] && band_table[cal_pair] == band);

  // RAMP PUMP START
  // A ramp is started only once the pump has had PUMP_WAIT cycles of bias, because its
  // reference settles far slower than the rest of the bias. Searches are not held.
  logic [9:0] pump_count;
  logic       pump_ready, ramp_go;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)           pump_count <= '0;
    else if (!bias_en)    pump_count <= '0;
    else if (!pump_ready) pump_count <= pump_count + 1'b1;
  end

  assign pump_ready = pump_count == 10'(PUMP_WAIT);
  assign ramp_go    = ramp_ready && pump_ready;

  logic cal_finished, cal_request, pending, failed;
  logic held_off;   // a calibration ended pinned, output off until the next command

  assign cal_finished = (reversals >= 2'd2 || pinned || cal_count >= 8'(CAL_RAMPS - 1))
                     && (cal_all || n_now != cal_origin);
  assign cal_request  = calibrate && !cal_taken;
  assign pending      = target != n_now || cal_request || (manual_band && band != band_request);

  assign failed = (state == SEARCH && search_done && !search_found && !(search_dead && !restarted))
               || (state == RELOCK && !lock && timer == '0)
               || (state == SETTLE && !(settle == '0 && lock) && timer == '0);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= OFF;
      timer              <= '0;
      settle             <= '0;
      n_now              <= 5'd16;
      cold               <= 1'b1;
      restarted          <= 1'b0;
      cal_all            <= 1'b0;
      cal_taken          <= 1'b0;
      cal_pair           <= '0;
      calibrating        <= 1'b0;
      cal_count          <= '0;
      cal_origin         <= 5'd16;
      band_valid         <= '0;
      for (int i = 0; i < 8; i++) band_table[i] <= '0;
      bias_en            <= 1'b0;
      ring_en            <= 1'b0;
      pfd_en             <= 1'b0;
      out_en             <= 1'b0;
      n_int              <= 5'd16;
      abort              <= 1'b0;
      opening            <= 1'b0;
      search_start       <= 1'b0;
      search_preset_only <= 1'b0;
      search_pair        <= 3'd7;
      search_target      <= 5'd16;
      ramp_start         <= 1'b0;
      ramp_up            <= 1'b1;
      ramp_pair          <= 3'd7;
      ramp_from          <= 5'd16;
      cal_begin          <= 1'b0;
      cal_end            <= 1'b0;
      calibrate_clear    <= 1'b0;
      no_band_set        <= 1'b0;
      held_off           <= 1'b0;
    end else begin
      abort           <= 1'b0;
      opening         <= 1'b0;
      search_start    <= 1'b0;
      ramp_start      <= 1'b0;
      cal_begin       <= 1'b0;
      cal_end         <= 1'b0;
      calibrate_clear <= 1'b0;
      no_band_set     <= 1'b0;
      if (timer != '0) timer <= timer - 1'b1;
      if (settle != '0) settle <= settle - 1'b1;
      if (!calibrate) cal_taken <= 1'b0;
      if (target_written || cal_request) held_off <= 1'b0;

      if (!start) begin
        if (state != OFF) abort <= 1'b1;
        state       <= OFF;
        bias_en     <= 1'b0;
        ring_en     <= 1'b0;
        pfd_en      <= 1'b0;
        out_en      <= 1'b0;
        n_int       <= 5'd16;
        cold        <= 1'b1;
        restarted   <= 1'b0;
        cal_all     <= 1'b0;
        calibrating <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            bias_en <= 1'b1;
            timer   <= 8'(BIAS_WAIT - 1);
            state   <= BIAS;
          end

          BIAS: if (timer == '0) begin
            ring_en <= 1'b1;
            timer   <= 8'(RING_WAIT - 1);
            state   <= RING;
          end

          RING: if (timer == '0) state <= DECIDE;

          // Ring held off once after a zero count, then started again.
          RESTART: if (timer == '0) begin
            ring_en <= 1'b1;
            timer   <= 8'(RING_WAIT - 1);
            state   <= RING;
          end

          // The trim marks a pair trimmed one cycle after cal_end, so nothing is
          // decided in that cycle.
          DECIDE: if (!cal_end) begin
            if (cal_request && !cal_all && !calibrating) begin
              cal_all   <= 1'b1;
              cal_taken <= 1'b1;
              cal_pair  <= '0;
            end else if (cal_all && !calibrating) begin
              if (cal_in_pair && cal_pair_holds) begin
                if (ramp_go) begin
                  out_en      <= 1'b0;
                  calibrating <= 1'b1;
                  cal_count   <= '0;
                  cal_origin  <= n_now;
                  cal_begin   <= 1'b1;
                  ramp_pair   <= cal_pair;
                  ramp_up     <= n_now == cal_low;
                  ramp_from   <= n_now;
                  ramp_start  <= 1'b1;
                  state       <= RAMP;
                end
              end else begin
                out_en             <= 1'b0;
                opening            <= 1'b1;
                search_preset_only <= manual_band;
                search_pair        <= cal_pair;
                search_target      <= cal_low;
                state              <= OPEN;
              end
            end else if (cold || (manual_band && band != band_request)
                         || (target != n_now && !(adjacent && pair_holds))) begin
              out_en             <= 1'b0;
              opening            <= 1'b1;
              search_preset_only <= manual_band;
              search_pair        <= head_pair;
              search_target      <= target;
              state              <= OPEN;
            end else if (target != n_now) begin
              if (ramp_go) begin
                if (!trimmed[ramp_pair_next]) begin
                  out_en      <= 1'b0;
                  calibrating <= 1'b1;
                  cal_count   <= '0;
                  cal_origin  <= n_now;
                  cal_begin   <= 1'b1;
                end
                ramp_pair  <= ramp_pair_next;
                ramp_up    <= moving_up;
                ramp_from  <= n_now;
                ramp_start <= 1'b1;
                state      <= RAMP;
              end
            end else begin
              state <= LOCKED;
            end
          end

          // One cycle ahead of pfd_en, so that lock falls with it.
          OPEN: begin
            pfd_en       <= 1'b0;
            search_start <= 1'b1;
            state        <= SEARCH;
          end

          SEARCH: begin
            n_int <= search_closing ? search_target : 5'd16;
            if (search_done) begin
              if (search_found) begin
                pfd_en    <= 1'b1;
                n_now     <= search_target;
                n_int     <= search_target;
                cold      <= 1'b0;
                restarted <= 1'b0;
                timer     <= 8'(RELOCK_LIMIT - 1);
                state     <= RELOCK;
                if (!search_preset_only) begin
                  band_valid[search_pair] <= 1'b1;
                  band_table[search_pair] <= band;
                end
              end else if (search_dead && !restarted) begin
                restarted <= 1'b1;
                ring_en   <= 1'b0;
                timer     <= 8'(RING_WAIT - 1);
                state     <= RESTART;
              end else begin
                state <= NO_BAND;
              end
            end
          end

          RELOCK: begin
            if (lock) state <= DECIDE;
            else if (timer == '0) state <= NO_BAND;
          end

          // The output follows lock, so a slip turns it off until the detector counts
          // its clean cycles again.
          LOCKED: begin
            out_en <= out_request && lock && !held_off;
            if (pending) state <= DECIDE;
          end

          RAMP: if (ramp_done) begin
            n_now <= ramp_up ? ramp_from + 5'd1 : ramp_from - 5'd1;
            n_int <= ramp_up ? ramp_from + 5'd1 : ramp_from - 5'd1;
            if (calibrating) cal_count <= cal_count + 1'b1;
            if (calibrating || !out_en) begin
              settle <= 7'(SETTLE_CYCLES);
              timer  <= 8'(RELOCK_LIMIT - 1);
              state  <= SETTLE;
            end else begin
              state <= LOCKED;
            end
          end

          // After a ramp with the output off, the loop settles before anything else.
          // Calibration ramps alternate until the code has reversed twice. Before a
          // pair's first use they end at the far side, which is the move's target,
          // so the output comes on there.
          SETTLE: begin
            if (settle == '0 && lock) begin
              if (!calibrating) begin
                state <= LOCKED;
              end else if (cal_finished) begin
                calibrating <= 1'b0;
                cal_end     <= 1'b1;
                if (pinned) held_off <= 1'b1;
                if (cal_all) begin
                  cal_pair <= cal_pair + 1'b1;
                  if (cal_pair == 3'd7) begin
                    cal_all         <= 1'b0;
                    calibrate_clear <= 1'b1;
                  end
                  state <= DECIDE;
                end else begin
                  state <= LOCKED;
                end
              end else if (ramp_go) begin
                ramp_up    <= !ramp_up;
                ramp_from  <= n_now;
                ramp_start <= 1'b1;
                state      <= RAMP;
              end
            end else if (timer == '0) begin
              state <= NO_BAND;
            end
          end

          NO_BAND: begin
            if (target_written || band_written || cal_request) begin
              cold  <= 1'b1;
              state <= DECIDE;
            end
          end

          default: state <= OFF;
        endcase

        if (failed) begin
          no_band_set <= 1'b1;
          pfd_en      <= 1'b0;
          out_en      <= 1'b0;
          n_int       <= 5'd16;
          cold        <= 1'b1;
          restarted   <= 1'b0;
          calibrating <= 1'b0;
          if (cal_all) begin
            cal_all         <= 1'b0;
            calibrate_clear <= 1'b1;
          end
        end
      end
    end
  end

  assign no_band_state = state == NO_BAND;
  assign busy          = !(state == OFF || state == NO_BAND || (state == LOCKED && !pending));

endmodule
