`timescale 1ps/1ps
// idryx_train: the training sequencer from reset (clk_word domain, 500 MHz, one step of its timers a word).
//
// Steps (the `step` field of the status register) and why in this order:
//   0 IDLE   one word after reset or a restart.
//   1 CAL    offset calibration (idryx_offset_cal runs in the clk_cap domain; th_cal = ladder_zero = 1).
//            First, because every later step reads the comparators' decisions, and an untrimmed offset of
//            33 mV sigma moves a threshold by a large part of a ladder step. Skipped when the host has set
//            the trim override (its trims are then in use). Ends when the calibration block reports done;
//            fails with cause 1 (the unreachable comparator's index latched) when it reports failed, or with
//            cause 2 when neither comes within `to_cal` words. The block's own flags are ignored for the
//            first 4 words of the step (their two-flop synchroniser and the block's start).
//   2 PHASE  Mueller-Muller phase lock with the reset taps (the equaliser is loaded with main 64, the others
//            0 on entry, and does not adapt): the sampling instant sets the level at the flash, which the
//            span step measures, and the phase detector needs only the data decisions, which the reset taps
//            and the default span already give on an open eye. Locked when, in a window of `phase_win`
//            words, the phase code moved by at most 2 (max - min <= 2), judged from the second window on
//            (the first lets the codes settle after calibration). Fails with cause 3 after `to_phase` words.
//   3 SPAN   the ladder span code from code statistics, with the phase loop held: for each code 0..3 in
//            turn, 4 words to settle, then `span_words` words in which the symbols with code 0 or 7 are
//            counted. When the outer comparator (+-6 delta) sits on the outer PAM4 level, half of the outer
//            symbols fall beyond it: a share of 1/8 + 1/8 = 1/4 of all symbols. The code whose count is
//            nearest span_words * 16 / 4 is kept (the lower code on a tie). Skipped when the host forces the
//            span (the register's span is then in use). Fails with cause 4 after `to_span` words.
//            After the phase: the span changes the level that the comparators see, not the sampling
//            instant, and before adaptation, because sign-sign LMS takes its error signs from the
//            comparators at +-2 and +-6 delta, which must ride on the data levels.
//   4 ADAPT  sign-sign LMS for `adapt_words` words with the phase loop tracking (its duration is its
//            time-out); fails with cause 5 when a tap sits at its saturation limit (+-127) at the end. The
//            taps are frozen from the end of this step on.
//   5 LOCK   the PRBS7 checker's lock; fails with cause 6 after `to_lock` words.
//   6 CHECK  a window of `check_words` words (32 bits a word) with no new error and the lock held; a word
//            with an error or without lock restarts the window; fails with cause 7 after `to_check` words.
//            The first error seen after an adaptation also loads the reset taps (main 64, the others 0),
//            once (`restored` = 1): adaptation is kept only when it gives an error-free window first.
//            Why: with 3-bit codes the data decisions are the flash's own comparators at 0 and +-4 delta
//            whatever the main tap is, so the reset taps are a sound equaliser whenever the CTLE leaves
//            the eye open, and sign-sign LMS on the coarse codes can move the taps (the main tap above
//            all) to where the sum of tap terms crosses a slicer for some patterns.
//   7 DONE   train_done; the checker's counts are cleared on entry, so that they count only after training;
//            the phase loop keeps tracking.
// A failure sets `fail`, keeps `step` at the failed step and holds until reset or a restart; `cause` and
// `fail_index` say why. `words` counts words from reset (or the last restart) and stops at DONE or a
// failure: the sequencer's own measure of the training time (symbols = 16 * words).
//
// Widths: time-outs and durations are 16-bit words (the registers); the step timer is 16 bits and saturates;
// the span count is 20 bits (at most 16 * 65535 symbols); `words` is 32 bits (saturating).
module idryx_train (
  input  logic        clk,             // clk_word
  input  logic        rst_n,           // clk_word-domain reset, active low
  input  logic        restart,         // one-word pulse from the registers
  // host settings
  input  logic        trim_ovr,        // the host's trims are in use: no calibration
  input  logic        span_force,      // the host's span is in use: no span search
  input  logic [1:0]  span_host,
  input  logic        tap_freeze,      // the host holds the taps (no adaptation)
  input  logic [15:0] to_cal,
  input  logic [15:0] to_phase,
  input  logic [15:0] to_span,
  input  logic [15:0] adapt_words,
  input  logic [15:0] to_lock,
  input  logic [15:0] to_check,
  input  logic [15:0] phase_win,
  input  logic [15:0] span_words,
  input  logic [15:0] check_words,
  // calibration (clk_cap domain, quasi-static flags, synchronised here)
  input  logic        cal_done_a,
  input  logic        cal_failed_a,
  input  logic [4:0]  cal_first_a,
  // datapath
  input  logic [47:0] codes,           // the current word's 16 codes
  input  logic signed [7:0] phase_code,
  input  logic        taps_sat,        // a tap at +-127
  input  logic        prbs_lock,
  input  logic [31:0] err_count,       // the checker's bit errors (any change is an error)
  // controls
  output logic        cal_run,         // to idryx_offset_cal
  output logic        cal_mode,        // th_cal and ladder_zero
  output logic        mm_en,
  output logic        lms_en,
  output logic        tap_reset,       // one-word pulse: load the reset taps
  output logic        prbs_clear,      // one-word pulse: clear the checker's counts
  output logic [1:0]  span,
  // status
  output logic [3:0]  step,
  output logic        done,
  output logic        fail,
  output logic [3:0]  cause,
  output logic [4:0]  fail_index,
  output logic        restored,        // the check restored the reset taps
  output logic [31:0] words
);
  localparam logic [3:0] ST_IDLE = 4'd0, ST_CAL = 4'd1, ST_PHASE = 4'd2, ST_SPAN = 4'd3, ST_ADAPT = 4'd4,
                         ST_LOCK = 4'd5, ST_CHECK = 4'd6, ST_DONE = 4'd7;
  localparam logic [3:0] C_NONE = 4'd0, C_CAL_UNREACH = 4'd1, C_CAL_TIMEOUT = 4'd2, C_PHASE_TIMEOUT = 4'd3,
                         C_SPAN_TIMEOUT = 4'd4, C_TAP_SAT = 4'd5, C_LOCK_TIMEOUT = 4'd6,
                         C_CHECK_TIMEOUT = 4'd7;
  localparam logic [15:0] CAL_IGNORE = 16'd4;   // words before the calibration flags are read
  localparam logic [15:0] SPAN_SETTLE = 16'd4;  // words after a span change before counting

  // two-flop synchronisers of the calibration flags
  logic [1:0] cal_done_s, cal_failed_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_done_s   <= '0;
      cal_failed_s <= '0;
    end else begin
      cal_done_s   <= {cal_done_s[0], cal_done_a};
      cal_failed_s <= {cal_failed_s[0], cal_failed_a};
    end
  end

  // symbols of this word with code 0 or 7
  logic [4:0] outer_n;
  always_comb begin
    outer_n = '0;
    for (int j = 0; j < 16; j++)
      if (codes[3*j +: 3] == 3'd0 || codes[3*j +: 3] == 3'd7) outer_n = outer_n + 5'd1;
  end

  logic [15:0] timer;                 // words in this step
  logic [15:0] sub;                   // words in this window (phase, span, check)
  logic        first_win;             // phase: the first window
  logic signed [7:0] ph_min, ph_max;
  logic [1:0]  span_try, span_best, span_sel;
  logic [19:0] span_cnt, best_dist;
  logic        span_have;             // a span code has been measured
  logic [31:0] err_snap;
  logic        adapted;               // the adaptation step ran with the LMS enabled

  wire [19:0] span_target = {2'b00, span_words, 2'b00};        // span_words * 16 / 4
  wire [19:0] span_dist   = (span_cnt > span_target) ? span_cnt - span_target : span_target - span_cnt;
  wire signed [8:0] ph_spread = 9'(ph_max) - 9'(ph_min);
  wire [15:0] timer_next  = (timer == 16'hFFFF) ? timer : timer + 16'd1;
  // phase: the window ends with this word; locked when the spread of the phase codes seen in it
  // (registered up to the word before) is at most 2, from the second window on
  wire        win_end      = ({1'b0, sub} + 17'd1 >= {1'b0, phase_win});
  wire        phase_locked = win_end && !first_win && (ph_spread <= 9'sd2);
  wire        span_end     = ({1'b0, sub} >= {1'b0, SPAN_SETTLE} + {1'b0, span_words});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= ST_IDLE;
      fail       <= 1'b0;
      cause      <= C_NONE;
      fail_index <= '0;
      timer      <= '0;
      sub        <= '0;
      first_win  <= 1'b1;
      ph_min     <= '0;
      ph_max     <= '0;
      span_try   <= '0;
      span_best  <= 2'd3;
      span_sel   <= 2'd3;
      span_cnt   <= '0;
      best_dist  <= '0;
      span_have  <= 1'b0;
      err_snap   <= '0;
      words      <= '0;
      tap_reset  <= 1'b0;
      prbs_clear <= 1'b0;
      adapted    <= 1'b0;
      restored   <= 1'b0;
    end else begin
      tap_reset  <= 1'b0;
      prbs_clear <= 1'b0;
      timer      <= timer_next;
      if (!(fail || step == ST_DONE) && words != 32'hFFFF_FFFF) words <= words + 32'd1;
      if (restart) begin
        step  <= ST_IDLE;
        fail  <= 1'b0;
        cause <= C_NONE;
        fail_index <= '0;
        timer <= '0;
        words <= '0;
      end else if (!fail) begin
        case (step)
          ST_IDLE: begin
            timer    <= '0;
            adapted  <= 1'b0;
            restored <= 1'b0;
            step  <= trim_ovr ? ST_PHASE : ST_CAL;
            if (trim_ovr) begin
              tap_reset <= 1'b1;
              sub <= '0;
              first_win <= 1'b1;
              ph_min <= phase_code;
              ph_max <= phase_code;
            end
          end
          ST_CAL: begin
            if (timer >= CAL_IGNORE && cal_failed_s[1]) begin
              fail       <= 1'b1;
              cause      <= C_CAL_UNREACH;
              fail_index <= cal_first_a;
            end else if (timer >= CAL_IGNORE && cal_done_s[1]) begin
              step      <= ST_PHASE;
              timer     <= '0;
              tap_reset <= 1'b1;
              sub       <= '0;
              first_win <= 1'b1;
              ph_min    <= phase_code;
              ph_max    <= phase_code;
            end else if (timer_next >= to_cal) begin
              fail  <= 1'b1;
              cause <= C_CAL_TIMEOUT;
            end
          end
          ST_PHASE: begin
            if (phase_code < ph_min) ph_min <= phase_code;
            if (phase_code > ph_max) ph_max <= phase_code;
            sub <= sub + 16'd1;
            if (phase_locked) begin
              step      <= span_force ? ST_ADAPT : ST_SPAN;
              timer     <= '0;
              sub       <= '0;
              span_try  <= 2'd0;
              span_cnt  <= '0;
              span_have <= 1'b0;
            end else if (timer_next >= to_phase) begin
              fail  <= 1'b1;
              cause <= C_PHASE_TIMEOUT;
            end else if (win_end) begin
              sub       <= '0;
              first_win <= 1'b0;
              ph_min    <= phase_code;
              ph_max    <= phase_code;
            end
          end
          ST_SPAN: begin
            sub <= sub + 16'd1;
            if (sub >= SPAN_SETTLE) span_cnt <= span_cnt + 20'(outer_n);
            if (span_end) begin
              // span_cnt holds this code's count: compare, then the next code
              if (!span_have || span_dist < best_dist) begin
                best_dist <= span_dist;
                span_best <= span_try;
              end
              span_have <= 1'b1;
              span_cnt  <= '0;
              sub       <= '0;
              if (span_try == 2'd3) begin
                step     <= ST_ADAPT;
                timer    <= '0;
                span_sel <= (!span_have || span_dist < best_dist) ? span_try : span_best;
              end else begin
                span_try <= span_try + 2'd1;
              end
            end else if (timer_next >= to_span) begin
              fail  <= 1'b1;
              cause <= C_SPAN_TIMEOUT;
            end
          end
          ST_ADAPT: begin
            if (!tap_freeze) adapted <= 1'b1;
            if (timer_next >= adapt_words) begin
              if (taps_sat) begin
                fail  <= 1'b1;
                cause <= C_TAP_SAT;
              end else begin
                step  <= ST_LOCK;
                timer <= '0;
              end
            end
          end
          ST_LOCK: begin
            if (prbs_lock) begin
              step     <= ST_CHECK;
              timer    <= '0;
              sub      <= '0;
              err_snap <= err_count;
            end else if (timer_next >= to_lock) begin
              fail  <= 1'b1;
              cause <= C_LOCK_TIMEOUT;
            end
          end
          ST_CHECK: begin
            if (err_count != err_snap || !prbs_lock) begin
              sub      <= '0;
              err_snap <= err_count;
              // the first error after adaptation: back to the reset taps (once), then check again
              if (err_count != err_snap && adapted && !restored) begin
                tap_reset <= 1'b1;
                restored  <= 1'b1;
              end
            end else begin
              sub <= sub + 16'd1;
            end
            if (err_count == err_snap && prbs_lock && sub + 16'd1 >= check_words) begin
              step       <= ST_DONE;
              prbs_clear <= 1'b1;
            end else if (timer_next >= to_check) begin
              fail  <= 1'b1;
              cause <= C_CHECK_TIMEOUT;
            end
          end
          default: ;   // ST_DONE holds
        endcase
      end
    end
  end

  assign done     = (step == ST_DONE) && !fail;
  assign cal_run  = (step == ST_CAL) && !fail;
  assign cal_mode = cal_run;
  assign mm_en    = !fail && (step == ST_PHASE || step == ST_ADAPT || step == ST_LOCK ||
                              step == ST_CHECK || step == ST_DONE);
  assign lms_en   = !fail && !tap_freeze && (step == ST_ADAPT);
  // the span in use: the host's when forced or before the search has chosen; the code on trial in SPAN
  always_comb begin
    if (span_force)                                   span = span_host;
    else if (step == ST_SPAN && !fail)                span = span_try;
    else if (step > ST_SPAN && step != ST_IDLE)       span = span_sel;
    else                                              span = span_host;
  end
endmodule
