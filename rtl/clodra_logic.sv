// Digital top of CLODRA, clocked by the 50 MHz reference.
`timescale 1ns/1ps

module clodra_logic #(
  parameter int G_PERMILLE     = 65,  // drift guard g
  parameter int DEFAULT_LENGTH = 25,
  parameter int DEFAULT_WINDOW = 16,
  parameter int DEFAULT_DELAY  = 0
) (
  input  logic       clk,      // 50 MHz reference
  input  logic       rst_n,    // asynchronous, active low
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  input  logic       re,
  output logic [7:0] rdata,
  input  logic       tap,      // divider tap, both edges counted
  input  logic       pol,
  input  logic       lwin,     // high on a dirty cycle
  output logic       bias_en,
  output logic       ring_en,
  output logic       pfd_en,
  output logic       bw_lo,
  output logic       pre_lo,
  output logic       pre_mid,
  output logic       pre_hi,
  output logic       rup,
  output logic       rdn,
  output logic       out_en,
  output logic [7:0] code,
  output logic [3:0] band,
  output logic [4:0] n,
  output logic       lock
);

  localparam int COUNT_WIDTH = 10;

  // REGISTER FIELDS
  logic       start, calibrate, manual_band, out_request;
  logic [4:0] target;
  logic       target_written;
  logic [7:0] ramp_length;
  logic [3:0] band_request;
  logic       band_written;
  logic [2:0] trim_select;
  logic       trim_write;
  logic [6:0] window;
  logic [3:0] delay;

  // SEQUENCER
  logic       abort, opening, busy, calibrate_clear, no_band_set, no_band_state;
  logic [4:0] seq_n_int;
  logic       search_start, search_preset_only;
  logic [2:0] search_pair;
  logic [4:0] search_target;
  logic       ramp_start, ramp_up;
  logic [2:0] ramp_pair;
  logic [4:0] ramp_from;
  logic       cal_begin, cal_end, calibrating;

  // SEARCH AND COUNTER
  logic                   search_closing, search_done, search_found, search_dead;
  logic                   count_en, counter_clear;
  logic [COUNT_WIDTH-1:0] rise_count, fall_count;
  logic [7:0]             last_count;

  // RAMP AND TRIM
  logic        ramp_ready, ramp_active, ramp_done, ahead, behind;
  logic [4:0]  ramp_n_int;
  logic [15:0] ramp_frac;
  logic        mash_clear;
  logic [7:0]  pair_entry, select_entry, max_entry, trimmed;
  logic [1:0]  reversals;
  logic        pinned, eor_set;

  // LOCK
  logic loss_set;

  clodra_regs #(
    .DEFAULT_LENGTH (DEFAULT_LENGTH),
    .DEFAULT_WINDOW (DEFAULT_WINDOW),
    .DEFAULT_DELAY  (DEFAULT_DELAY)
  ) regs (
    .clk             (clk),
    .rst_n           (rst_n),
    .addr            (addr),
    .wdata           (wdata),
    .we              (we),
    .re              (re),
    .rdata           (rdata),
    .start           (start),
    .calibrate       (calibrate),
    .manual_band     (manual_band),
    .out_request     (out_request),
    .target          (target),
    .target_written  (target_written),
    .ramp_length     (ramp_length),
    .band_request    (band_request),
    .band_written    (band_written),
    .trim_select     (trim_select),
    .trim_write      (trim_write),
    .window          (window),
    .delay           (delay),
    .calibrate_clear (calibrate_clear),
    .busy            (busy),
    .max_entry       (max_entry),
    .band            (band),
    .select_entry    (select_entry),
    .count           (last_count),
    .lock            (lock),
    .loss_set        (loss_set),
    .no_band_set     (no_band_set),
    .no_band_state   (no_band_state),
    .eor_set         (eor_set),
    .output_on       (out_en)
  );

  clodra_sequencer sequencer (
    .clk                (clk),
    .rst_n              (rst_n),
    .start              (start),
    .calibrate          (calibrate),
    .manual_band        (manual_band),
    .out_request        (out_request),
    .target             (target),
    .target_written     (target_written),
    .band_request       (band_request),
    .band_written       (band_written),
    .lock               (lock),
    .band               (band),
    .search_done        (search_done),
    .search_found       (search_found),
    .search_dead        (search_dead),
    .search_closing     (search_closing),
    .ramp_ready         (ramp_ready),
    .ramp_done          (ramp_done),
    .trimmed            (trimmed),
    .reversals          (reversals),
    .pinned             (pinned),
    .bias_en            (bias_en),
    .ring_en            (ring_en),
    .pfd_en             (pfd_en),
    .out_en             (out_en),
    .n_int              (seq_n_int),
    .abort              (abort),
    .opening            (opening),
    .search_start       (search_start),
    .search_preset_only (search_preset_only),
    .search_pair        (search_pair),
    .search_target      (search_target),
    .ramp_start         (ramp_start),
    .ramp_up            (ramp_up),
    .ramp_pair          (ramp_pair),
    .ramp_from          (ramp_from),
    .cal_begin          (cal_begin),
    .cal_end            (cal_end),
    .calibrate_clear    (calibrate_clear),
    .no_band_set        (no_band_set),
    .no_band_state      (no_band_state),
    .busy               (busy),
    .calibrating        (calibrating)
  );

  clodra_tap_counter #(.WIDTH(COUNT_WIDTH)) tap_counter (
    .tap        (tap),
    .clear      (counter_clear),
    .enable     (count_en),
    .rise_count (rise_count),
    .fall_count (fall_count)
  );

  clodra_search #(
    .G_PERMILLE  (G_PERMILLE),
    .COUNT_WIDTH (COUNT_WIDTH)
  ) search (
    .clk           (clk),
    .rst_n         (rst_n),
    .abort         (abort),
    .start         (search_start),
    .preset_only   (search_preset_only),
    .manual_band   (band_request),
    .pair          (search_pair),
    .target        (search_target),
    .window        (window),
    .rise_count    (rise_count),
    .fall_count    (fall_count),
    .closing       (search_closing),
    .done          (search_done),
    .found         (search_found),
    .dead          (search_dead),
    .band          (band),
    .count_en      (count_en),
    .counter_clear (counter_clear),
    .pre_lo        (pre_lo),
    .pre_mid       (pre_mid),
    .pre_hi        (pre_hi),
    .last_count    (last_count)
  );

  clodra_lock_detect lock_detect (
    .clk       (clk),
    .rst_n     (rst_n),
    .lwin      (lwin),
    .pfd_en    (pfd_en),
    .opening   (opening || !start),
    .preset_on (pre_lo || pre_mid || pre_hi),
    .quiet     (calibrating),
    .lock      (lock),
    .loss      (loss_set)
  );

  clodra_ramp #(.DEFAULT_LENGTH(DEFAULT_LENGTH)) ramp (
    .clk        (clk),
    .rst_n      (rst_n),
    .abort      (abort),
    .start      (ramp_start),
    .up         (ramp_up),
    .n_from     (ramp_from),
    .length     (ramp_length),
    .entry      (pair_entry),
    .delay      (delay),
    .pol        (pol),
    .ready      (ramp_ready),
    .active     (ramp_active),
    .done       (ramp_done),
    .ahead      (ahead),
    .behind     (behind),
    .n_int      (ramp_n_int),
    .frac       (ramp_frac),
    .mash_clear (mash_clear),
    .rup        (rup),
    .rdn        (rdn),
    .bw_lo      (bw_lo),
    .code       (code)
  );

  clodra_trim trim (
    .clk          (clk),
    .rst_n        (rst_n),
    .write        (trim_write),
    .select       (trim_select),
    .wdata        (wdata),
    .pair         (ramp_pair),
    .update       (ramp_done),
    .up           (ramp_up),
    .ahead        (ahead),
    .behind       (behind),
    .cal_begin    (cal_begin),
    .cal_end      (cal_end),
    .code_full    (code == 8'd255),
    .pair_entry   (pair_entry),
    .select_entry (select_entry),
    .max_entry    (max_entry),
    .trimmed      (trimmed),
    .reversals    (reversals),
    .pinned       (pinned),
    .eor          (eor_set)
  );

  // MODULATOR
  // The sequencer holds the divider outside ramps. It takes the new modulus one
  // cycle after the ramp ends, so the ramp keeps the divider through its done cycle.
  logic ramp_drives;

  assign ramp_drives = ramp_active || ramp_done;

  clodra_mash mash (
    .clk   (clk),
    .rst_n (rst_n),
    .clear (mash_clear),
    .frac  (ramp_drives ? ramp_frac : 16'd0),
    .n_int (ramp_drives ? ramp_n_int : seq_n_int),
    .n     (n)
  );

endmodule
