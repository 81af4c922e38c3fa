// Ramp profile to the modulator, slicer to the ramp pump, and the pump code.
`timescale 1ns/1ps

module clodra_ramp #(
  parameter int DEFAULT_LENGTH = 25
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        start,
  input  logic        up,
  input  logic [4:0]  n_from,
  input  logic [7:0]  length,
  input  logic [7:0]  entry,        // trim entry of the pair, in codes at L = 25
  input  logic [3:0]  delay,        // extra pump delay, reference cycles
  input  logic        pol,
  output logic        ready,
  output logic        active,
  output logic        done,         // one cycle, votes valid
  output logic        ahead,        // fb led over the voting half
  output logic        behind,
  output logic [4:0]  n_int,
  output logic [15:0] frac,
  output logic        mash_clear,
  output logic        rup,
  output logic        rdn,
  output logic        bw_lo,
  output logic [7:0]  code
);

  localparam int          ONE         = 1 << 16;
  localparam logic [15:0] RESET_STEP  = 16'(ONE / DEFAULT_LENGTH);
  localparam logic [7:0]  RESET_REM   = 8'(ONE % DEFAULT_LENGTH);
  localparam logic [14:0] RESET_SCALE = 15'((25 * (ONE / DEFAULT_LENGTH) + 24) / 16);
  localparam int          POL_LAG     = 3;  // pump cycle to the flop holding its comparison

  logic running;

  // STEP SIZE
  // q and r of 2^16 / L by restoring division, rerun whenever the length changes. A length
  // that changes as a ramp starts waits for the next ramp, because the start pulse comes a
  // cycle before active.
  logic [7:0]  length_q;
  logic [15:0] step_q;
  logic [7:0]  step_rem;
  logic [14:0] code_scale;   // 25/L in units of 2^-12
  logic        dividing;
  logic        scale_pending;
  logic [4:0]  div_count;
  logic [16:0] div_quotient;
  logic [8:0]  div_shifted;
  logic        div_fits;
  logic [7:0]  div_next;
  logic [7:0]  div_rem;

  assign div_shifted = {div_rem, div_quotient[16]};
  assign div_fits    = div_shifted >= {1'b0, length_q};
  assign div_next    = div_fits ? 8'(div_shifted - {1'b0, length_q}) : div_shifted[7:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      length_q     <= 8'(DEFAULT_LENGTH);
      step_q       <= RESET_STEP;
      step_rem     <= RESET_REM;
      code_scale   <= RESET_SCALE;
      dividing     <= 1'b0;
      div_count    <= '0;
      div_quotient <= '0;
      div_rem      <= '0;
    end else if (dividing) begin
      div_quotient <= {div_quotient[15:0], div_fits};
      div_rem      <= div_next;
      div_count    <= div_count - 1'b1;
      if (div_count == '0) begin
        dividing <= 1'b0;
        step_q   <= {div_quotient[14:0], div_fits};
        step_rem <= div_next;
      end
    end else if (scale_pending) begin
      // 25 q / 16 stands for 102400 / L. The 24 makes it exact at L = 25 and
      // keeps it within one part in 400 elsewhere.
      code_scale <= 15'((20'(step_q) * 20'd25 + 20'd24) >> 4);
    end else if (length != length_q && length != '0 && !active && !start) begin
      length_q     <= length;
      dividing     <= 1'b1;
      div_count    <= 5'd16;
      div_quotient <= 17'(ONE);
      div_rem      <= '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) scale_pending <= 1'b0;
    else        scale_pending <= dividing && div_count == '0;
  end

  assign ready = !dividing && !scale_pending && length == length_q;

  // PUMP CODE
  logic [10:0] code_scaled;

  assign code_scaled = 11'((23'(entry) * 23'(code_scale) + 23'(1 << 11)) >> 12);

  // PROFILE
  // profile holds floor(k 2^16 / L) at step k, made from q and r without a divider.
  logic        up_q;
  logic [4:0]  from_q;
  logic [7:0]  index;
  logic [16:0] profile;
  logic [7:0]  profile_rem;
  logic [8:0]  rem_sum;
  logic        rem_carry;
  logic [16:0] next_profile;
  logic [20:0] position;

  assign rem_sum      = {1'b0, profile_rem} + {1'b0, step_rem};
  assign rem_carry    = rem_sum >= {1'b0, length_q};
  assign next_profile = profile + {1'b0, step_q} + 17'(rem_carry);

  always_comb begin
    if (up_q) position = {from_q, 16'd0} + {4'd0, next_profile};
    else      position = {from_q, 16'd0} - {4'd0, next_profile};
  end

  logic [2:0] slice;  // {rup, rdn, voting half} of step k

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      up_q        <= 1'b1;
      from_q      <= 5'd16;
      index       <= '0;
      profile     <= '0;
      profile_rem <= '0;
      n_int       <= 5'd16;
      frac        <= '0;
      mash_clear  <= 1'b0;
      slice       <= '0;
      code        <= '0;
    end else begin
      mash_clear <= 1'b0;
      slice      <= '0;

      // A stopped ramp leaves its fraction in the modulator, so it is cleared as at the end.
      if (abort) begin
        running    <= 1'b0;
        mash_clear <= 1'b1;
      end else if (start && !active) begin
        running     <= 1'b1;
        up_q        <= up;
        from_q      <= n_from;
        index       <= '0;
        profile     <= '0;
        profile_rem <= '0;
        n_int       <= n_from;
        frac        <= '0;
        code        <= (code_scaled > 11'd255) ? 8'd255 : code_scaled[7:0];
      end else if (running) begin
        index       <= index + 1'b1;
        profile     <= next_profile;
        profile_rem <= rem_carry ? 8'(rem_sum - {1'b0, length_q}) : rem_sum[7:0];
        slice       <= {up_q, !up_q, (index + 1'b1) > (length_q >> 1)};
        n_int       <= position[20:16];
        frac        <= position[15:0];
        if (index + 1'b1 == length_q) begin
          running    <= 1'b0;
          mash_clear <= 1'b1;
        end
      end
    end
  end

  // SLICER AND ALIGNMENT
  logic [15:0][2:0] line;
  logic [3:0]       delay_q;
  logic [2:0]       tapped;
  logic [POL_LAG:0] vote_pipe;
  logic [8:0]       votes;
  logic             pol_q;
  logic [4:0]       tail;

  assign tapped = (delay_q == '0) ? slice : line[delay_q - 1'b1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) line[i] <= '0;
      delay_q   <= '0;
      rup       <= 1'b0;
      rdn       <= 1'b0;
      vote_pipe <= '0;
      votes     <= '0;
      pol_q     <= 1'b0;
      tail      <= '0;
      bw_lo     <= 1'b0;
      active    <= 1'b0;
      done      <= 1'b0;
      ahead     <= 1'b0;
      behind    <= 1'b0;
    end else begin
      done  <= 1'b0;
      pol_q <= pol;

      if (abort) begin
        for (int i = 0; i < 16; i++) line[i] <= '0;
      end else begin
        line[0] <= slice;
        for (int i = 1; i < 16; i++) line[i] <= line[i-1];
      end
      rup       <= tapped[2] && !abort;
      rdn       <= tapped[1] && !abort;
      vote_pipe <= {vote_pipe[POL_LAG-1:0], tapped[0]};

      if (start && !active) votes <= '0;
      else if (vote_pipe[POL_LAG]) votes <= pol_q ? votes + 1'b1 : votes - 1'b1;

      if (abort) begin
        active <= 1'b0;
        bw_lo  <= 1'b0;
      end else if (start && !active) begin
        active  <= 1'b1;
        bw_lo   <= 1'b1;
        delay_q <= delay;
        tail    <= 5'(delay) + 5'(POL_LAG + 2);
      end else if (active && !running && slice == '0) begin
        if (tail == '0) begin
          active <= 1'b0;
          bw_lo  <= 1'b0;
          done   <= 1'b1;
          ahead  <= !votes[8] && votes != '0;
          behind <= votes[8];
        end else begin
          tail <= tail - 1'b1;
        end
      end
    end
  end

endmodule
