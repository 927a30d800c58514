// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_rx: the top of the receive slice's logic, joining the datapath and its control.
//
// Clocks: clk_cap (2 GHz) registers the 28 latch bits and assembles the words (idryx_capture, the only
// logic at 2 GHz); clk_word (500 MHz) is clk_cap divided by 4 inside idryx_capture and clocks everything else,
// the offset calibration included (it counts the capture stage's raw word: comparator k's latch bits of each
// slice, selected there at 2 GHz with the calibration's ksel, cal_ksel). Resets: rst_n asserts
// asynchronously everywhere and is released synchronously in each domain by a two-flop synchroniser
// (rst_cap_n on clk_cap, then rst_word_n on clk_word, which starts to toggle once the divider is out of
// reset).
// Datapath (clk_word), a registered pipeline with one word a clock: idryx_capture (codes, word_valid) ->
// idryx_ffe (y registered, one word of latency for the pre-cursor first) -> idryx_dfe (three registers: the
// slices, the look-ahead maps, then the decisions dec and the selected error signs) -> idryx_prbs7's checker and
// idryx_mm (phase_code, from the decisions and error signs) on the registered word, and idryx_sslms (delayed
// sign-sign LMS: gradient sums, accumulators, then the taps in force and 3 times each, which the FFE reads;
// a word's update is in force LMS_DELAY = 6 words after the next). Control: idryx_train (the sequencer),
// idryx_offset_cal (each comparator at its own reference), idryx_regs (the register port). The PRBS7
// generator of idryx_prbs7 is held still: this top has no transmit pin.
// Outputs to the analog lane:
//   th_cal      = the calibration step (or the host's cal bit): the followers take the calibration pair
//   cal_ksel    = the calibration pair's one-hot comparator lines (cal_ref's ksel0..6), 0 outside the
//                 calibration
//   ladder_zero = the host's zero bit only (the calibration keeps the ladder at the span in use)
//   trim        = the calibration's code registers (clk_word), the one trim register: the calibration writes
//                 them, and so does the host's TRIM write outside a calibration (trim_override = 1 skips
//                 the calibration, so that the host's codes stay)
//   span        = the sequencer's span (the host's when forced)
//   ctle_long   = the host's channel mode (reset 1, long)
//   phase_code  = the Mueller-Muller loop's code plus the sequencer's scan offset, saturated to 8 bits
//                 signed (the loop itself is held from the scan on, so the sum moves only with the offset)
// Widths: as the contract's ports; taps 5 x 8 bits and d1 8 bits (signed), y 16 x 14 bits; three times each
// tap, taps3, 5 x 10 bits and three times d1, d3, 10 bits (signed, registered by idryx_sslms: each of the
// FFE's products is two operands, four times the tap and the tap or its triple, each signed by the code's
// bits, so the FFE selects between a tap and its triple and multiplies nothing; the DFE's candidates take
// d1 and its triple).
module idryx_rx (
  input  logic         clk_cap,
  input  logic         rst_n,
  input  logic [27:0]  therm,
  output logic         clk_word,
  output logic         ctle_long,
  output logic [1:0]   span,
  output logic         ladder_zero,
  output logic         th_cal,
  output logic [6:0]   cal_ksel,
  output logic [167:0] trim,
  output logic signed [7:0] phase_code,
  output logic         train_done,
  output logic         train_fail,
  input  logic         reg_en,
  input  logic         reg_we,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  output logic [15:0]  reg_rdata
);
  // ---------------------------------------------------------------- resets
  logic [1:0] rst_cap_q, rst_word_q;
  logic       rst_cap_n, rst_word_n;
  always_ff @(posedge clk_cap or negedge rst_n)
    if (!rst_n) rst_cap_q <= 2'b00;
    else        rst_cap_q <= {rst_cap_q[0], 1'b1};
  assign rst_cap_n = rst_cap_q[1];
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) rst_word_q <= 2'b00;
    else        rst_word_q <= {rst_word_q[0], 1'b1};
  assign rst_word_n = rst_word_q[1];

  // ---------------------------------------------------------------- signals
  logic [47:0]   codes;
  logic [223:0]  y;                   // 16 x 14-bit FFE outputs
  logic [31:0]   dec;                 // 16 x 2-bit level indices
  logic [39:0]   taps;
  logic [7:0]    d1;
  logic          prbs_lock;
  logic [31:0]   err_count, bit_count, lost_count;
  logic [167:0]  cal_trim;
  logic [15:0]   raw;                 // the capture stage's raw word, comparator k's decisions (u_cap.raw_q,
                                      // clk_cap register)
  logic          cal_busy, cal_done, cal_failed;
  logic [27:0]   cal_unreach;
  logic [4:0]    cal_first;
  // registers
  logic          reg_ctle_long, span_force, cal_force, zero_force, trim_ovr, tap_freeze, leak_en, restart,
                 tap_load;
  logic [1:0]    span_host;
  logic [3:0]    mm_k;
  logic [9:0]    cal_window;
  logic [15:0]   to_cal, to_phase, to_span, adapt_words, to_lock, to_check, phase_win, span_words,
                 check_words;
  logic [39:0]   tapw;
  logic [7:0]    d1w;
  logic [27:0]   trim_we;
  logic [5:0]    trim_wdata;
  // sequencer
  logic          cal_run, cal_mode, mm_en, lms_en, tap_reset, prbs_clear;
  logic [1:0]    span_seq;
  logic [3:0]    step, cause;
  logic          seq_done, seq_fail;
  logic [4:0]    fail_index;
  logic          restored;
  logic [31:0]   words;
  logic signed [7:0] scan_lo, scan_hi, ph_off, mm_phase;
  logic [11:0]   scan_words;
  logic [3:0]    scan_step;
  logic [15:0]   to_scan;
  logic [8:0]    scan_run;

  // the equaliser's load: the reset taps when the sequencer starts its phase lock, else the host's
  localparam logic [39:0] TAPS_RESET = {8'd0, 8'd0, 8'd0, 8'd64, 8'd0};
  wire         taps_load   = tap_reset | tap_load;
  wire [39:0]  taps_value  = tap_reset ? TAPS_RESET : tapw;
  wire [7:0]   d1_value    = tap_reset ? 8'd0 : d1w;
  logic        taps_sat;
  always_comb begin
    taps_sat = (d1 == 8'h7F) || (d1 == 8'h81) || (d1 == 8'h80);
    for (int i = 0; i < 5; i++)
      if (taps[8*i +: 8] == 8'h7F || taps[8*i +: 8] == 8'h81 || taps[8*i +: 8] == 8'h80) taps_sat = 1'b1;
  end

  // ---------------------------------------------------------------- datapath
  logic          word_valid, y_valid, dec_valid;
  logic [49:0]   taps3;
  logic [9:0]    d3, d3_w;
  logic [7:0]    d1_w;
  logic          outer_rule, outer_w, outer_d;
  logic [19:0]   v_nz_w, v_neg_w, v_nz_d, v_neg_d;
  logic [15:0]   e_nz, e_neg;
  logic [1:0]    prev_dec;
  logic signed [4:0]  mm_acc;
  logic signed [7:0]  mm_m;
  // outputs of the datapath that this top does not use
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0]   gen_unused;
  /* verilator lint_on UNUSEDSIGNAL */

  idryx_capture u_cap (
    .clk_cap (clk_cap), .rst_n (rst_cap_n), .rst_word_n (rst_word_n), .therm (therm), .ksel (cal_ksel),
    .clk_word (clk_word), .codes (codes),
    .word_valid (word_valid), .raw (raw)
  );

  idryx_ffe u_ffe (
    .clk (clk_word), .rst_n (rst_word_n), .codes (codes), .valid (word_valid), .taps (taps), .taps3 (taps3),
    .d1 (d1), .d3 (d3), .outer_rule (outer_rule), .y (y), .y_valid (y_valid), .d1_w (d1_w), .d3_w (d3_w),
    .outer_w (outer_w), .v_nz (v_nz_w), .v_neg (v_neg_w)
  );

  idryx_dfe u_dfe (
    .clk (clk_word), .rst_n (rst_word_n), .y (y), .valid (y_valid), .d1_w (d1_w), .d3_w (d3_w),
    .outer_w (outer_w), .v_nz_w (v_nz_w), .v_neg_w (v_neg_w), .dec (dec), .dec_valid (dec_valid),
    .e_nz (e_nz), .e_neg (e_neg), .prev_dec (prev_dec), .outer (outer_d), .v_nz (v_nz_d), .v_neg (v_neg_d)
  );

  idryx_sslms u_lms (
    .clk (clk_word), .rst_n (rst_word_n), .valid (dec_valid), .en (lms_en), .freeze (1'b0), .leak_en (leak_en),
    .load (taps_load), .load_taps (taps_value), .load_d1 (d1_value), .dec (dec), .e_nz (e_nz), .e_neg (e_neg),
    .prev_dec (prev_dec), .outer (outer_d), .v_nz (v_nz_d), .v_neg (v_neg_d), .taps (taps), .d1 (d1), .d3 (d3),
    .taps3 (taps3), .outer_rule (outer_rule)
  );

  // the generator has no pin on this top (the bench transmitter is the model's): it is held still
  idryx_prbs7 u_prbs (
    .clk (clk_word), .rst_n (rst_word_n), .gen_en (1'b0), .gen_load (1'b0), .gen_seed (7'h7F),
    .gen_sym (gen_unused), .chk_valid (dec_valid), .chk_sym (dec), .clear (prbs_clear), .lock (prbs_lock),
    .err_count (err_count), .bit_count (bit_count), .lost_count (lost_count)
  );

  idryx_mm u_mm (
    .clk (clk_word), .rst_n (rst_word_n), .valid (dec_valid), .en (mm_en), .k (mm_k), .dec (dec),
    .e_nz (e_nz), .e_neg (e_neg), .phase_code (mm_phase), .acc (mm_acc), .m_word (mm_m)
  );

  // ---------------------------------------------------------------- control
  idryx_offset_cal u_cal (
    .clk (clk_word), .rst_n (rst_word_n), .run (cal_run), .window (cal_window), .raw (raw),
    .host_we (trim_we), .host_code (trim_wdata), .trim (cal_trim), .ksel (cal_ksel), .busy (cal_busy),
    .done (cal_done), .failed (cal_failed),
    .unreach (cal_unreach), .unreach_first (cal_first)
  );

  idryx_train u_train (
    .clk (clk_word), .rst_n (rst_word_n), .restart (restart),
    .trim_ovr (trim_ovr), .span_force (span_force), .span_host (span_host), .tap_freeze (tap_freeze),
    .to_cal (to_cal), .cal_window (cal_window), .to_phase (to_phase), .to_span (to_span), .adapt_words (adapt_words),
    .to_lock (to_lock), .to_check (to_check), .phase_win (phase_win), .span_words (span_words),
    .check_words (check_words),
    .scan_lo (scan_lo), .scan_hi (scan_hi), .scan_step (scan_step), .scan_words (scan_words), .to_scan (to_scan),
    .cal_done (cal_done), .cal_failed (cal_failed), .cal_first (cal_first),
    .codes (codes), .phase_code (mm_phase), .taps_sat (taps_sat), .prbs_lock (prbs_lock),
    .err_count (err_count),
    .cal_run (cal_run), .cal_mode (cal_mode), .mm_en (mm_en), .lms_en (lms_en), .tap_reset (tap_reset),
    .prbs_clear (prbs_clear), .span (span_seq), .ph_off (ph_off), .scan_run (scan_run),
    .step (step), .done (seq_done), .fail (seq_fail), .cause (cause), .fail_index (fail_index),
    .restored (restored), .words (words)
  );

  idryx_regs u_regs (
    .clk (clk_word), .rst_n (rst_word_n),
    .reg_en (reg_en), .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
    .ctle_long (reg_ctle_long), .span_host (span_host), .span_force (span_force), .cal_force (cal_force),
    .zero_force (zero_force), .trim_ovr (trim_ovr), .tap_freeze (tap_freeze), .leak_en (leak_en),
    .restart (restart),
    .tap_load (tap_load), .mm_k (mm_k), .cal_window (cal_window),
    .to_cal (to_cal), .to_phase (to_phase), .to_span (to_span), .adapt_words (adapt_words),
    .to_lock (to_lock), .to_check (to_check), .phase_win (phase_win), .span_words (span_words),
    .check_words (check_words), .scan_lo (scan_lo), .scan_hi (scan_hi), .scan_words (scan_words),
    .scan_step (scan_step), .to_scan (to_scan), .tapw (tapw), .d1w (d1w), .trim_we (trim_we), .trim_wdata (trim_wdata),
    .step (step), .done (seq_done), .fail (seq_fail), .cause (cause), .fail_index (fail_index),
    .cal_done (cal_done), .cal_failed (cal_failed), .cal_busy (cal_busy), .restored (restored),
    .unreach (cal_unreach), .prbs_lock (prbs_lock),
    .span_used (span), .err_count (err_count), .bit_count (bit_count), .lost_count (lost_count),
    .phase_code (phase_code),
    .ph_off (ph_off), .scan_run (scan_run), .words (words), .mm_acc (mm_acc), .mm_m (mm_m), .taps (taps), .d1 (d1),
    .trim_used (trim)
  );

  // ---------------------------------------------------------------- outputs to the lane
  // the sampling phase: the loop's code plus the scan's offset (9-bit sum), saturated to -128..127
  wire signed [8:0] phase_sum = 9'(mm_phase) + 9'(ph_off);
  assign phase_code = (phase_sum > 9'sd127) ? 8'sd127 : (phase_sum < -9'sd128) ? -8'sd128 : phase_sum[7:0];
  assign ctle_long   = reg_ctle_long;
  assign span        = span_seq;
  assign th_cal      = cal_mode | cal_force;
  assign ladder_zero = zero_force;
  assign train_done  = seq_done;
  assign train_fail  = seq_fail;

  // the trims: the calibration's code registers, the design's one trim register (clk_word), which the host's
  // TRIM writes load outside a calibration; trim_override = 1 makes the sequencer skip the calibration
  assign trim = cal_trim;
endmodule
