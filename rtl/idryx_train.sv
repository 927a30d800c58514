// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_train: the training sequencer from reset (clk_word domain, 500 MHz, one step of its timers a word).
//
// Steps (the `step` field of the status register) and why in this order:
//   0 IDLE   one word after reset or a restart.
//   1 CAL    offset calibration of each comparator at its own reference (idryx_offset_cal, this clock
//            domain; th_cal = 1, the ladder at the span in use, ksel from the block), at the span in use
//            (the host's, 3 at reset, or the forced one; cal_span keeps it).
//            First, because every later step reads the comparators' decisions, and an untrimmed offset of
//            33 mV sigma moves a threshold by a large part of a ladder step. Skipped when the host has set
//            the trim override (its trims are then in use). Ends when the calibration block reports done;
//            fails with cause 1 (the unreachable comparator's index latched) when it reports failed, or with
//            cause 2 when neither comes within the step's time-out (`to_cal` words, or the longest calibration at
//            the window in use when that is longer: see the time-outs below). The block's own flags are ignored for the
//            first 4 words of the step (the block's start). Run again after the second span pass when that
//            pass keeps a span other than cal_span (the thresholds, and so the codes, move with the span),
//            then straight on to LOCK; the first pass's choice is used by the scan with the codes of
//            cal_span (at most two calibrations; why no bank of codes a span is kept: the logic page, "Idryx
//            logic: control, registers, top and the self-checking bench", section "Offset calibration").
//   2 PHASE  Mueller-Muller phase lock with the reset taps (the equaliser is loaded with main 64, the others
//            0 on entry, and does not adapt): the sampling instant sets the level at the flash, which the
//            span step measures, and the phase detector needs only the data decisions, which the reset taps
//            and the default span already give on an open eye. Locked when, in a window of `phase_win`
//            words, the phase code moved by at most 2 (max - min <= 2), judged from the second window on
//            (the first lets the codes settle after calibration). Fails with cause 3 after `to_phase` words (at
//            least three windows).
//   3 SPAN   the ladder span code from code statistics, with the phase loop held: for each code 0..3 in
//            turn, 4 words to settle, then `span_words` words in which the symbols with code 0 or 7 are
//            counted. When the outer comparator (+-6 delta) sits on the outer PAM4 level, half of the outer
//            symbols fall beyond it: a share of 1/8 + 1/8 = 1/4 of all symbols. The target is
//            span_words * 16 / 4. Kept: at the first pair of successive codes whose counts lie on either
//            side of the target, the nearer of the two (the lower on a tie); when no pair crosses, code 3 if
//            the counts lie above the target (the outer level beyond every code's outer threshold), else
//            code 0. Why the crossing: when the outer level lies between
//            two codes' outer thresholds the counts sit on a plateau near 1/2 below it and near 0 above it,
//            so "nearest" alone picks among the plateau's codes by their noise (seen: counts 253, 254, 254
//            and 2 of 512 chose code 0, whose data slicers then lie inside the inner level). Skipped when
//            the host forces the span (the register's span is then in use). Fails with cause 4 after
//            `to_span` words (at least the four codes' words and 4 more, so it can't fire on a legal setting).
//            After the phase: the span changes the level that the comparators see, not the sampling
//            instant, and before adaptation, because sign-sign LMS takes its error signs from the
//            comparators at +-2 and +-6 delta, which must ride on the data levels.
//   8 SCAN   the phase scan, with the Mueller-Muller loop held at its lock L (entered after the first pass
//            of the span step, or straight after the phase lock when the span is forced). It waits for the
//            PRBS7 checker's lock, then steps a signed phase offset p over scan_lo, scan_lo + scan_step, ..
//            up to scan_hi (scan_lo alone when scan_hi < scan_lo; the top adds p to the loop's code: the
//            lane samples at L + p). At each position:
//            SCAN_SETTLE words not counted, then scan_words words; the position is clean when in those
//            words the checker stayed locked and counted no new bit error. A decision error is a code more
//            than one code from the sent level (|v - 2s| >= 3 in the equaliser's units with s the sent
//            level): with the reset taps every code lies within one code of its own decision, so the
//            eye-opening proxy needs the sent symbols, which the checker predicts. The offset then goes to
//            the centre of the longest run of clean positions ((first + last) / 2, rounded toward minus
//            infinity; the earlier run on a tie) and stays there: the loop is held from here on (also after
//            done). Why: on the short setting the equalised pulse has no pre-cursor and a flat post-cursor
//            across the open eye, so the type-A detector's only rest point is at an eye edge, and a loop
//            running again would pull the phase back there; the bench clocks carry no frequency offset, so
//            a held phase stays where the scan put it. Fails with cause 8 when no position is clean (the
//            offset goes back to 0), with cause 9 after to_scan words (the lock wait included), or, when
//            later, after `to_lock` words of lock wait and the positions begun.
//            Then the span step runs once more (its second pass), since the level at the flash, which the
//            span matches, depends on the sampling instant that the scan has just moved; then LOCK and
//            CHECK with the reset taps (main 64, the others 0) first.
//   Reset taps first: when the reset taps pass the error-free check, training is done and the LMS never
//            runs; their first error in the check (or no checker lock within `to_lock`) starts ADAPT, then
//            LOCK and CHECK again with the adapted taps. Why: with a 3-bit flash the reset taps decide with
//            the flash's own comparators at 0 and +-4 delta, whose margins are the eye's; sign-sign LMS on
//            the coarse codes settles its taps inside a dead band (a post-cursor tap at about twice the
//            residual cursor, the main tap below 64) that can pass the check on the model and still move
//            symbols across a slicer where the eye at the flash is smaller (seen on the transistor lane at
//            ss: the design-failure note on the lane at ss with the taps adapted on the model). So the LMS
//            is used where the reset taps fail, as on the long channel under the short setting.
//   4 ADAPT  sign-sign LMS for `adapt_words` words with the phase loop held (its duration is its
//            time-out); fails with cause 5 when a tap sits at its saturation limit (+-127) at the end. The
//            taps are frozen from the end of this step on.
//   5 LOCK   the PRBS7 checker's lock; fails with cause 6 after `to_lock` words.
//   6 CHECK  a window of `check_words` words (32 bits a word) with no new error and the lock held; a word
//            with an error or without lock restarts the window; fails with cause 7 after `to_check` words
//            (at least one window).
//            The first error seen after an adaptation also loads the reset taps (main 64, the others 0),
//            once (`restored` = 1): adaptation is kept only when it gives an error-free window first.
//            Why: with 3-bit codes the data decisions are the flash's own comparators at 0 and +-4 delta
//            whatever the main tap is, so the reset taps are a sound equaliser whenever the CTLE leaves
//            the eye open, and sign-sign LMS on the coarse codes can move the taps (the main tap above
//            all) to where the sum of tap terms crosses a slicer for some patterns.
//   7 DONE   train_done; the checker's counts are cleared on entry, so that they count only after training;
//            the phase loop stays held at the scan's centre.
// Order of the steps: 0, 1, 2, 3, 8, 3, 5, 6, 7, or 0, 1, 2, 3, 8, 3, 5, 6, 4, 5, 6, 7 when the reset taps
// make an error, with a calibration (1) after the second span step (3) when it keeps a span other than the
// one calibrated at (the scan is step 8 so that the numbers of the other steps stay those of the first cut).
// A failure sets `fail`, keeps `step` at the failed step and holds until reset or a restart; `cause` and
// `fail_index` say why. `words` counts words from reset (or the last restart) and stops at DONE or a
// failure: the sequencer's own measure of the training time (symbols = 16 * words).
//
// Reset: the idle step with no failure (step, fail, cause, fail_index), the timers and counters (timer, sub,
// words), the steps' flags (first_win, span_try, span_have, span_crossed, scan_wait, scan_dirty, adapted,
// fixed_try, restored, scanned, span_chosen, recal), the span chosen and the span calibrated at (span_sel 3,
// cal_span 3), the pulses 0, the scan's offset and result (ph_off, scan_run 0): the control, the outputs and
// what the register block reads. No reset on the steps' data, as each is written in every word before the
// step that reads it (or on its entry) and read only in that step: the phase window's extremes (ph_min,
// ph_max), the span step's count and comparison (span_cnt, prev_above, prev_dist, cross_sel), the error
// count's snapshot (err_snap), the scan's position, runs and deadline (scan_pos, run_len, best_len,
// run_start, best_start, best_end, scan_dl; the scan reads run_start, best_start and best_end only after a
// clean position has written them), and the time-outs' bounds d_cal, d_phase and d_span (registered in the
// idle step's word that follows reset, and read from the calibration step on).
//
// Widths: time-outs and durations are 16-bit words (the registers); the step timer is 21 bits and saturates
// (the longest scan: 256 positions of 8 + 4095 words and a 65 535-word lock wait, 1 115 903 words); the
// window counter `sub` is 17 bits (the span's SPAN_SETTLE + span_words reaches 65 539);
// the span count is 20 bits (at most 16 * 65535 symbols); `words` is 32 bits (saturating). Scan: the
// window's ends are 8-bit signed offsets (the phase code's own width) and the position is 9-bit signed, so
// that scan_hi + scan_step (at most 127 + 15) does not wrap; scan_step is 4 bits (0 acts as 1); scan_words
// is 12 bits (4095 words a position, beyond any training budget); a window holds at most 256 positions, so
// the run lengths are 9 bits; the centre is a 10-bit sum shifted by one (it lies inside the window, so it
// fits the 8-bit offset).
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
  input  logic [9:0]  cal_window,      // the calibration's window W (capture cycles; 0 acts as 1)
  input  logic [15:0] to_phase,
  input  logic [15:0] to_span,
  input  logic [15:0] adapt_words,
  input  logic [15:0] to_lock,
  input  logic [15:0] to_check,
  input  logic [15:0] phase_win,
  input  logic [15:0] span_words,
  input  logic [15:0] check_words,
  input  logic signed [7:0] scan_lo,   // the scan window's ends, phase offsets from the lock (UI/64)
  input  logic signed [7:0] scan_hi,
  input  logic [3:0]  scan_step,       // codes between positions (0 acts as 1)
  input  logic [11:0] scan_words,      // words counted a position (0 acts as 1)
  input  logic [15:0] to_scan,
  // calibration (idryx_offset_cal, clk_word domain)
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic [4:0]  cal_first,
  // datapath
  input  logic [47:0] codes,           // the current word's 16 codes
  input  logic signed [7:0] phase_code,  // the Mueller-Muller loop's code (before the scan's offset)
  input  logic        taps_sat,        // a tap at +-127
  input  logic        prbs_lock,
  input  logic [31:0] err_count,       // the checker's bit errors (any change is an error)
  // controls
  output logic        cal_run,         // to idryx_offset_cal
  output logic        cal_mode,        // th_cal (the ladder stays at the span in use)
  output logic        mm_en,
  output logic        lms_en,
  output logic        tap_reset,       // one-word pulse: load the reset taps
  output logic        prbs_clear,      // one-word pulse: clear the checker's counts
  output logic [1:0]  span,
  output logic signed [7:0] ph_off,    // the scan's phase offset, added to the loop's code by the top
  output logic [8:0]  scan_run,        // the longest clean run of the last scan, positions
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
                         C_CHECK_TIMEOUT = 4'd7, C_SCAN_NONE = 4'd8, C_SCAN_TIMEOUT = 4'd9;
  localparam logic [3:0] ST_SCAN = 4'd8;
  localparam logic [20:0] CAL_IGNORE = 21'd4;   // words before the calibration flags are read
  localparam logic [15:0] SPAN_SETTLE = 16'd4;  // words after a span change before counting
  // words after a phase offset change before counting: the offset is registered here, the lane samples
  // at it from the next capture cycle, its codes reach the word (about 1.5 words), the FFE (1), the DFE
  // register (1) and the checker (1); after a closed position the checker needs two clean words more to
  // lock again (load, then one matching word): 8 covers both
  localparam logic [15:0] SCAN_SETTLE = 16'd8;

  // symbols of this word with code 0 or 7, counted as a tree (a chain of 16 adds did not fit the cycle)
  logic [4:0] outer_n;
  always_comb begin
    logic [15:0] o;
    logic [1:0]  s1 [8];
    logic [2:0]  s2 [4];
    logic [3:0]  s3 [2];
    for (int j = 0; j < 16; j++) o[j] = (codes[3*j +: 3] == 3'd0) || (codes[3*j +: 3] == 3'd7);
    for (int k = 0; k < 8; k++) s1[k] = {1'b0, o[2*k]} + {1'b0, o[2*k + 1]};
    for (int k = 0; k < 4; k++) s2[k] = {1'b0, s1[2*k]} + {1'b0, s1[2*k + 1]};
    for (int k = 0; k < 2; k++) s3[k] = {1'b0, s2[2*k]} + {1'b0, s2[2*k + 1]};
    outer_n = {1'b0, s3[0]} + {1'b0, s3[1]};
  end

  logic [20:0] timer;                 // words in this step (saturating)
  logic [20:0] timer_n;               // min(timer + 1, 2^21 - 1), written with the timer
  logic [16:0] sub;                   // words in this window (phase, span, scan position, check): the span's
                                      // SPAN_SETTLE + span_words reaches 65 539
  logic        first_win;             // phase: the first window
  logic signed [7:0] ph_min, ph_max;
  logic [1:0]  span_try, span_sel;
  logic [19:0] span_cnt;
  logic        span_have;             // a span code has been measured
  logic        span_crossed;          // the count has crossed the target between two codes
  logic        prev_above;            // the previous code's count was above the target
  logic [19:0] prev_dist;             // the previous code's distance from the target
  logic [1:0]  cross_sel;             // the nearer code of the first crossing
  logic [31:0] err_snap;
  logic        adapted;               // the adaptation step ran with the LMS enabled
  logic        fixed_try;             // lock and check with the reset taps, before any adaptation
  logic        scanned;               // the scan has run: the next span pass is the second
  logic        span_chosen;           // a span search has chosen span_sel (in force from then on)
  logic [1:0]  cal_span;              // the span at which the trims in use were found
  logic        recal;                 // this calibration follows the second span pass (then the lock)
  logic        scan_wait;             // scan: waiting for the checker's lock
  logic        scan_dirty;            // scan: this position has seen an error or a lost lock
  logic signed [8:0] scan_pos;        // scan: the offset on trial
  logic [8:0]  run_len, best_len;     // scan: the current clean run and the longest, positions
  logic signed [8:0] run_start, best_start, best_end;

  wire [19:0] span_target = {2'b00, span_words, 2'b00};        // span_words * 16 / 4
  wire [19:0] span_dist   = (span_cnt > span_target) ? span_cnt - span_target : span_target - span_cnt;
  wire        span_above  = (span_cnt > span_target);
  // the first pair of successive codes whose counts lie on either side of the target: the nearer of the
  // two (the lower on a tie)
  wire        cross_now   = span_have && !span_crossed && (span_above != prev_above);
  wire [1:0]  cross_pick  = (prev_dist <= span_dist) ? span_try - 2'd1 : span_try;
  // the span code that this pass keeps, read at its last code's end (span_try = 3)
  // When no pair crosses, every count lies on the side of the last code's (code 3, where the choice is
  // taken): all above the target means the outer level lies beyond even code 3's outer threshold, so code
  // 3; all below, code 0. (Taking the count nearest the target there picked among the codes of a plateau
  // near 1/2 by their noise: the short channel at ss, counts near 1/2 at every code, chose code 1, whose
  // data slicers then lie inside the outer level's spread.)
  wire [1:0]  span_pick   = span_crossed ? cross_sel : cross_now ? cross_pick : span_above ? 2'd3 : 2'd0;
  wire signed [8:0] ph_spread = 9'(ph_max) - 9'(ph_min);
  // timer_next = the timer's next count, min(timer + 1, 2^21 - 1), kept in a register of its own (timer_n,
  // written with the timer: 1 where the timer is cleared, its own saturating increment where the timer takes
  // it), so that the time-outs' compares read a register and no 21-bit increment stands ahead of them
  wire [20:0] timer_next  = timer_n;
  // phase: the window ends with this word; locked when the spread of the phase codes seen in it
  // (registered up to the word before) is at most 2, from the second window on
  wire        win_end      = (sub + 17'd1 >= {1'b0, phase_win});
  wire        phase_locked = win_end && !first_win && (ph_spread <= 9'sd2);
  wire        span_end     = (sub >= {1'b0, SPAN_SETTLE} + {1'b0, span_words});
  // scan: this position's last counted word, its verdict, the runs and the centre after it
  wire [11:0] scan_n       = (scan_words == 12'd0) ? 12'd1 : scan_words;
  wire [3:0]  scan_inc     = (scan_step == 4'd0) ? 4'd1 : scan_step;
  wire        scan_bad     = !prbs_lock || (err_count != err_snap);
  wire        pos_end      = (sub + 17'd1 >= {1'b0, SCAN_SETTLE} + {5'd0, scan_n});
  wire        pos_clean    = !scan_dirty && !scan_bad;
  wire [8:0]  run_len_n    = pos_clean ? run_len + 9'd1 : 9'd0;
  wire signed [8:0] run_start_n = (pos_clean && run_len == 9'd0) ? scan_pos : run_start;
  wire        run_better   = pos_clean && (run_len_n > best_len);
  wire [8:0]  best_len_n   = run_better ? run_len_n : best_len;
  wire signed [8:0] best_start_n = run_better ? run_start_n : best_start;
  wire signed [8:0] best_end_n   = run_better ? scan_pos : best_end;
  // the centre lies between two positions of the window, so its top bits are the sign (not used)
  /* verilator lint_off UNUSEDSIGNAL */
  wire signed [9:0] centre_sum   = 10'(best_start_n) + 10'(best_end_n);
  wire signed [9:0] centre       = centre_sum >>> 1;
  /* verilator lint_on UNUSEDSIGNAL */
  wire signed [8:0] scan_next    = scan_pos + $signed({5'd0, scan_inc});
  wire        scan_last    = (scan_next > 9'(scan_hi));

  // ---- the time-outs against the steps' programmed durations. A step fails on its time-out only when
  // its timer has reached both the register's value and the longest duration that the step's own
  // settings give it on an input on which it succeeds without delay (d_*, 21-bit words, from the same
  // register fields), so that no legal setting of a duration makes a step time out where it would succeed:
  //   cal   the longest calibration (idryx_offset_cal: seven comparator indices, each a settle of 10 words,
  //         the first trial's N counted words, five more trials and the extra window at code -32 of 3
  //         settle words and N counted words each, and the choice's word), its start, its end and the word
  //         in which its flag is read, 7 (10 + 6 * 3 + 1 + 7 N) + 4 = 207 + 49 N words, and 4 words of
  //         margin: d_cal = 211 + 49 N words, N = ceil(W / 4) the counted words a window (W = CAL_WINDOW,
  //         0 read as 1): 995 at W = 64, 12 755 at W = 1023. It is registered from the register in every
  //         word except in the calibration step after its first word, the word in which the block reads
  //         the window too, so that the bound and the calibration in progress read the same W
  //   phase a lock is judged at a window's end from the second window on; one window more lets the loop
  //         come to rest: d_phase = 3 PHASE_WIN (0 read as 1)
  //   span  four codes of SPAN_SETTLE + SPAN_WORDS + 1 words each, and 4 words of margin:
  //         d_span = 4 (SPAN_WORDS + 6)
  //   scan  the wait for the checker's lock is allowed TO_LOCK words (the lock step's own allowance), and
  //         each position's SCAN_SETTLE + SCAN_CFG.words words are added to the deadline scan_dl as it starts
  //         (the positions' number follows SCAN_WIN and SCAN_CFG.step: counted, not divided)
  //   check one whole window: d_check = CHECK_WORDS
  // Adaptation's duration is its own time-out (ADAPT_WORDS); the lock step has no programmed duration.
  // The defaults' d_* (995, 192, 152, 256 + 57 x 24 = 1 624, 1 024) lie below the registers' reset values
  // (1 024, 2 048, 512, 2 048, 3 072), so the time-outs at the defaults are the registers'. The d_* are
  // registered (the settings are static while a step runs; a change is in force one word later) and each
  // is at most a few adds of the fields; the scan's deadline is one add a position.
  logic [20:0] d_cal, d_phase, d_span;
  logic [20:0] scan_dl;               // scan: the deadline so far (the lock wait's allowance and the
                                      // positions begun)
  wire  [9:0]  cal_w1         = (cal_window == 10'd0) ? 10'd1 : cal_window;
  wire  [7:0]  cal_w1_q       = 8'((cal_w1 - 10'd1) >> 2);              // (W - 1) / 4
  wire  [8:0]  cal_n          = {1'b0, cal_w1_q} + 9'd1;                 // N = ceil(W / 4), 1..256
  wire  [15:0] phase_w1       = (phase_win == 16'd0) ? 16'd1 : phase_win;
  wire  [20:0] scan_pos_words = 21'(SCAN_SETTLE) + 21'(scan_n);
  // (no reset: registered in every word from the idle step on, before any step reads them)
  always_ff @(posedge clk) begin
    if (!(step == ST_CAL && timer != 21'd0))
      d_cal <= 21'd211 + 21'({cal_n, 5'd0}) + 21'({cal_n, 4'd0}) + 21'(cal_n);   // 211 + 49 N
    d_phase <= 21'({phase_w1, 1'b0}) + 21'(phase_w1);
    d_span  <= 21'({span_words, 2'b00}) + 21'd24;
  end
  wire to_cal_hit   = (timer_next >= 21'(to_cal))   && (timer_next >= d_cal);
  wire to_phase_hit = (timer_next >= 21'(to_phase)) && (timer_next >= d_phase);
  wire to_span_hit  = (timer_next >= 21'(to_span))  && (timer_next >= d_span);
  wire to_scan_hit  = (timer_next >= 21'(to_scan))  && (timer_next >= scan_dl);
  wire to_check_hit = (timer_next >= 21'(to_check)) && (timer_next >= 21'(check_words));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= ST_IDLE;
      fail       <= 1'b0;
      cause      <= C_NONE;
      fail_index <= '0;
      timer      <= '0;
      timer_n    <= 21'd1;
      sub        <= '0;
      first_win  <= 1'b1;
      span_try   <= '0;
      span_sel   <= 2'd3;
      span_have  <= 1'b0;
      span_crossed <= 1'b0;
      words      <= '0;
      tap_reset  <= 1'b0;
      prbs_clear <= 1'b0;
      adapted    <= 1'b0;
      fixed_try  <= 1'b0;
      restored   <= 1'b0;
      scanned    <= 1'b0;
      span_chosen <= 1'b0;
      cal_span   <= 2'd3;
      recal      <= 1'b0;
      scan_wait  <= 1'b0;
      scan_dirty <= 1'b0;
      ph_off     <= '0;
      scan_run   <= '0;
    end else begin
      tap_reset  <= 1'b0;
      prbs_clear <= 1'b0;
      timer      <= timer_next;
      timer_n    <= (&timer_n) ? timer_n : timer_n + 21'd1;
      if (!(fail || step == ST_DONE) && words != 32'hFFFF_FFFF) words <= words + 32'd1;
      if (restart) begin
        step  <= ST_IDLE;
        fail  <= 1'b0;
        cause <= C_NONE;
        fail_index <= '0;
        timer <= '0;
        timer_n <= 21'd1;
        words <= '0;
        ph_off <= '0;
        span_chosen <= 1'b0;
      end else if (!fail) begin
        case (step)
          ST_IDLE: begin
            timer    <= '0;
            timer_n  <= 21'd1;
            adapted  <= 1'b0;
            fixed_try <= 1'b0;
            restored <= 1'b0;
            scanned  <= 1'b0;
            span_chosen <= 1'b0;
            recal    <= 1'b0;
            cal_span <= span;
            ph_off   <= '0;
            step  <= trim_ovr ? ST_PHASE : ST_CAL;
            if (trim_ovr) begin
              tap_reset <= 1'b1;
              sub <= '0;
              first_win <= 1'b1;
            end
          end
          ST_CAL: begin
            if (timer >= CAL_IGNORE && cal_failed) begin
              fail       <= 1'b1;
              cause      <= C_CAL_UNREACH;
              fail_index <= cal_first;
            end else if (timer >= CAL_IGNORE && cal_done && recal) begin
              // the calibration at the span of the second span pass: on to the lock with the reset taps
              step      <= ST_LOCK;
              fixed_try <= 1'b1;
              timer     <= '0;
              timer_n   <= 21'd1;
            end else if (timer >= CAL_IGNORE && cal_done) begin
              step      <= ST_PHASE;
              timer     <= '0;
              timer_n   <= 21'd1;
              tap_reset <= 1'b1;
              sub       <= '0;
              first_win <= 1'b1;
            end else if (to_cal_hit) begin
              fail  <= 1'b1;
              cause <= C_CAL_TIMEOUT;
            end
          end
          ST_PHASE: begin
            sub <= sub + 17'd1;
            if (phase_locked) begin
              step      <= span_force ? ST_SCAN : ST_SPAN;
              timer     <= '0;
              timer_n   <= 21'd1;
              sub       <= '0;
              span_try  <= 2'd0;
              span_have <= 1'b0;
              span_crossed <= 1'b0;
              scan_wait <= 1'b1;
            end else if (to_phase_hit) begin
              fail  <= 1'b1;
              cause <= C_PHASE_TIMEOUT;
            end else if (win_end) begin
              sub       <= '0;
              first_win <= 1'b0;
            end
          end
          ST_SPAN: begin
            sub <= sub + 17'd1;
            if (span_end) begin
              // span_cnt holds this code's count: compare, then the next code
              if (cross_now) span_crossed <= 1'b1;
              span_have <= 1'b1;
              sub       <= '0;
              if (span_try == 2'd3) begin
                // the second pass's choice differs from the span the trims were found at: calibrate
                // there first (the thresholds move with the span), then the lock
                if (scanned && !trim_ovr && span_pick != cal_span) begin
                  step     <= ST_CAL;
                  recal    <= 1'b1;
                  cal_span <= span_pick;
                end else begin
                  step      <= scanned ? ST_LOCK : ST_SCAN;
                  fixed_try <= scanned;
                end
                timer     <= '0;
                timer_n   <= 21'd1;
                scan_wait <= 1'b1;
                span_sel  <= span_pick;
                span_chosen <= 1'b1;
              end else begin
                span_try <= span_try + 2'd1;
              end
            end else if (to_span_hit) begin
              fail  <= 1'b1;
              cause <= C_SPAN_TIMEOUT;
            end
          end
          ST_SCAN: begin
            if (scan_wait) begin
              if (prbs_lock) begin
                scan_wait  <= 1'b0;
                sub        <= '0;
                scan_dirty <= 1'b0;
                ph_off     <= scan_lo;
              end
            end else begin
              sub <= sub + 17'd1;
              if (sub >= {1'b0, SCAN_SETTLE} && scan_bad) scan_dirty <= 1'b1;
              if (pos_end) begin
                sub        <= '0;
                scan_dirty <= 1'b0;
                if (scan_last) begin
                  scan_run <= best_len_n;
                  if (best_len_n == 9'd0) begin
                    fail   <= 1'b1;
                    cause  <= C_SCAN_NONE;
                    ph_off <= '0;
                  end else begin
                    ph_off    <= centre[7:0];
                    scanned   <= 1'b1;
                    step      <= span_force ? ST_LOCK : ST_SPAN;
                    fixed_try <= span_force;
                    timer     <= '0;
                    timer_n   <= 21'd1;
                    span_try  <= 2'd0;
                    span_have <= 1'b0;
                    span_crossed <= 1'b0;
                  end
                end else begin
                  ph_off   <= scan_next[7:0];
                end
              end
            end
            if (!(pos_end && !scan_wait && scan_last) && to_scan_hit) begin
              fail   <= 1'b1;
              cause  <= C_SCAN_TIMEOUT;
              ph_off <= '0;
            end
          end
          ST_ADAPT: begin
            if (!tap_freeze) adapted <= 1'b1;
            if (timer_next >= 21'(adapt_words)) begin
              if (taps_sat) begin
                fail  <= 1'b1;
                cause <= C_TAP_SAT;
              end else begin
                step  <= ST_LOCK;
                timer <= '0;
                timer_n <= 21'd1;
              end
            end
          end
          ST_LOCK: begin
            if (prbs_lock) begin
              step     <= ST_CHECK;
              timer    <= '0;
              timer_n  <= 21'd1;
              sub      <= '0;
            end else if (timer_next >= 21'(to_lock)) begin
              if (fixed_try) begin           // the reset taps can't even lock the checker: adapt
                fixed_try <= 1'b0;
                step      <= ST_ADAPT;
                timer     <= '0;
                timer_n   <= 21'd1;
              end else begin
                fail  <= 1'b1;
                cause <= C_LOCK_TIMEOUT;
              end
            end
          end
          ST_CHECK: begin
            if (fixed_try && err_count != err_snap) begin
              // the reset taps made an error: adapt, then lock and check again with the adapted taps
              fixed_try <= 1'b0;
              step      <= ST_ADAPT;
              timer     <= '0;
              timer_n   <= 21'd1;
            end else if (err_count != err_snap || !prbs_lock) begin
              sub      <= '0;
              // the first error after adaptation: back to the reset taps (once), then check again
              if (err_count != err_snap && adapted && !restored) begin
                tap_reset <= 1'b1;
                restored  <= 1'b1;
              end
            end else begin
              sub <= sub + 17'd1;
            end
            if (fixed_try && err_count != err_snap) begin
              // (handled above)
            end else if (err_count == err_snap && prbs_lock && sub + 17'd1 >= {1'b0, check_words}) begin
              step       <= ST_DONE;
              prbs_clear <= 1'b1;
            end else if (to_check_hit) begin
              fail  <= 1'b1;
              cause <= C_CHECK_TIMEOUT;
            end
          end
          default: ;   // ST_DONE holds
        endcase
      end
    end
  end

  // ---- the steps' data: no reset (see Reset in the header). Each is written in every word before the step
  // that reads it, or on its entry, under the same conditions as the step's control above (`advance`: no
  // restart and no failure).
  wire advance = !restart && !fail;

  // phase: the extreme codes of the window, from the code of the word before the step on
  always_ff @(posedge clk)
    if (step != ST_PHASE) begin
      ph_min <= phase_code;
      ph_max <= phase_code;
    end else if (advance) begin
      if (win_end && !phase_locked && !to_phase_hit) begin
        ph_min <= phase_code;
        ph_max <= phase_code;
      end else begin
        if (phase_code < ph_min) ph_min <= phase_code;
        if (phase_code > ph_max) ph_max <= phase_code;
      end
    end

  // span: this code's count (0 outside the step and at each code's end), and at each code's end the
  // comparison that the next code's reads (cross_now needs span_have, cross_sel is read with span_crossed)
  always_ff @(posedge clk)
    if (step != ST_SPAN) span_cnt <= '0;
    else if (advance) begin
      if (span_end) begin
        span_cnt   <= '0;
        prev_above <= span_above;
        prev_dist  <= span_dist;
        if (cross_now) cross_sel <= cross_pick;
      end else if (sub >= {1'b0, SPAN_SETTLE}) span_cnt <= span_cnt + 20'(outer_n);
    end

  // the error count's snapshot: the count of the word before, outside the check (the scan compares each
  // word with it, and the check starts from the count at its entry); in the check, at each word with an
  // error or without the lock (the window starts again from it)
  always_ff @(posedge clk)
    if (step != ST_CHECK || (advance && !(fixed_try && err_count != err_snap) &&
                             (err_count != err_snap || !prbs_lock)))
      err_snap <= err_count;

  // scan: the lock wait's allowance outside the step; in it the position, the runs and the deadline, from
  // the checker's lock on
  always_ff @(posedge clk)
    if (step != ST_SCAN) scan_dl <= 21'(to_lock);
    else if (advance) begin
      if (scan_wait) begin
        if (prbs_lock) begin
          scan_pos <= 9'(scan_lo);
          scan_dl  <= scan_dl + scan_pos_words;
          run_len  <= '0;
          best_len <= '0;
        end
      end else if (pos_end) begin
        run_len    <= run_len_n;
        run_start  <= run_start_n;
        best_len   <= best_len_n;
        best_start <= best_start_n;
        best_end   <= best_end_n;
        if (!scan_last) begin
          scan_pos <= scan_next;
          scan_dl  <= scan_dl + scan_pos_words;
        end
      end
    end

  assign done     = (step == ST_DONE) && !fail;
  assign cal_run  = (step == ST_CAL) && !fail;
  assign cal_mode = cal_run;
  // the loop runs only in the phase step: held in the span search, the scan and after (see SCAN)
  assign mm_en    = !fail && (step == ST_PHASE);
  assign lms_en   = !fail && !tap_freeze && (step == ST_ADAPT);
  // the span in use: the host's when forced or before the search has chosen; the code on trial in SPAN
  always_comb begin
    if (span_force)                                   span = span_host;
    else if (step == ST_SPAN && !fail)                span = span_try;
    else if (span_chosen)                             span = span_sel;
    else                                              span = span_host;
  end
endmodule
