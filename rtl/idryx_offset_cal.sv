`timescale 1ps/1ps
// idryx_offset_cal: per-comparator offset calibration of the 28 flash comparators (clk_cap domain, 2 GHz).
//
// What it does. While `run` is 1 the sequencer holds th_cal = 1 and ladder_zero = 1, so every comparator
// sees a shorted input against a zero threshold and its decision is the sign of its own offset plus its
// trim. All 28 comparators are calibrated in parallel, in windows of SETTLE + W + 2 capture cycles:
//   - SETTLE = 4 cycles are not counted (a new trim code reaches the latches, the input register and this
//     counter within two cycles; four leave margin);
//   - W cycles (the `window` register) are counted: bal = (ones) - (zeros) of the comparator's registered
//     latch bit, an up/down counter;
//   - two evaluation cycles (split so that each fits one 500 ps cycle: first maj = (bal > 0) and
//     bal <= |bal|, then the code update), where each comparator still running decides on maj (a tie
//     reads as zeros). Majority ones means the threshold sits below the input, so the code must rise (a
//     positive trim code raises the threshold); majority zeros means it must fall.
// The first window (every code 0) fixes each comparator's direction. Each later window either continues in
// that direction or, when the majority changes sign, ends that comparator at its flip: it keeps the better
// of the two codes around the flip, the one whose |bal| is smaller (the one nearer a 50 % split of ones),
// the code after the flip on a tie. A comparator that is still on the first side after its window at the end
// of the range (31 going up, -32 going down) is unreachable: its mask bit is set and it stays at that end.
// When no comparator is running the block ends in `done` (none unreachable) or `failed` (one or more;
// `unreach` is the mask, `unreach_first` the lowest index). The longest calibration is 33 windows
// (code 0 to -32), 33 * (W + 6) capture cycles: 578 words at W = 64; the sequencer's time-out is counted in
// words on top of this.
// `run` = 0 returns the block to idle (flags cleared, codes and mask held); a rising `run` restarts from
// code 0. `run` comes from the word domain, which is clocked by clk_cap divided by 4, so it changes only on
// clk_cap edges and needs no synchroniser here; done, failed and the mask are quasi-static flags that the
// word domain synchronises.
//
// Timing (500 ps at the slow corner): the window's parts are a registered phase (settle, count, the two
// evaluation cycles) and a 10-bit down-counter of the cycles left in the settle and count parts, loaded
// with SETTLE - 1 and W - 1, so that no compare against a cycle count lies between a register and the 28
// comparators' counters (the first cut compared an 11-bit count with SETTLE + W, a sum, in every cycle).
// W is read (through a register, w_last = W - 1, as `window` comes from the word domain) when a count part
// starts: a change of `window` takes effect from the next window (the host sets it before the calibration
// step; the sequencer does not change it). unreach_first is a register, written with the mask, so that the
// word domain reads a flop.
// Widths: W is 10 bits (1..1023 cycles; 0 is read as 1). bal is 11-bit signed (|bal| <= W <= 1023), and
// so is the previous window's |bal|. The down-counter is 10 bits (at most W - 1 = 1022). Codes
// are 6-bit two's complement, -32..31, trim[6*c +: 6] for comparator c = 7*s + i (the contract's therm
// index). The mask is 28 bits, the index of the first unreachable comparator 5 bits (0..27).
module idryx_offset_cal (
  input  logic         clk_cap,        // 2 GHz capture clock
  input  logic         rst_n,          // clk_cap-domain reset, active low (asynchronous assert)
  input  logic         run,            // 1: calibrate (rising edge restarts), 0: idle
  input  logic [9:0]   window,         // W, counted capture cycles a window
  input  logic [27:0]  therm,          // the SR-latch bits, therm[7*s+i]
  output logic [167:0] trim,           // codes, trim[6*c +: 6]
  output logic         busy,           // calibrating
  output logic         done,           // every comparator flipped
  output logic         failed,         // finished with one or more unreachable comparators
  output logic [27:0]  unreach,        // mask of unreachable comparators
  output logic [4:0]   unreach_first   // lowest unreachable index (0 when none)
);
  localparam int NC = 28;
  localparam int SETTLE = 4;
  localparam logic signed [5:0] CODE_MAX = 6'sd31;
  localparam logic signed [5:0] CODE_MIN = -6'sd32;

  localparam logic [1:0] S_IDLE = 2'd0, S_RUN = 2'd1, S_DONE = 2'd2, S_FAIL = 2'd3;
  logic [1:0] state;

  logic [27:0]        therm_q;          // the latch bits, registered on clk_cap
  localparam logic [1:0] P_SETTLE = 2'd0, P_COUNT = 2'd1, P_E1 = 2'd2, P_E2 = 2'd3;
  logic [1:0]         phase;            // the part of the window
  logic [9:0]         left;             // cycles left in the settle or count part, after this one
  logic               first;            // the window at code 0
  logic signed [5:0]  code [NC];
  logic signed [10:0] bal  [NC];
  logic signed [10:0] mag_prev [NC];    // |bal| of the window before (non-negative)
  logic [NC-1:0]      up;               // direction: 1 = code rises
  logic [NC-1:0]      fin;              // comparator finished (flipped or unreachable)
  logic               run_q;

  logic [NC-1:0]      maj;              // the window's majority (bal > 0), registered in E1

  // W - 1 (W = 0 read as 1), registered: `window` comes from the word domain's registers
  logic [9:0] w_last;
  always_ff @(posedge clk_cap or negedge rst_n)
    if (!rst_n) w_last <= 10'd63;
    else        w_last <= (window == 10'd0) ? 10'd0 : window - 10'd1;

  // after the evaluation, is every comparator finished?
  logic [NC-1:0] fin_next;
  logic [NC-1:0] unr_next;

  always_comb begin
    for (int c = 0; c < NC; c++) begin
      fin_next[c] = fin[c];
      unr_next[c] = unreach[c];
      if (!fin[c] && !first) begin
        if (maj[c] != up[c]) fin_next[c] = 1'b1;
        else if (up[c] ? (code[c] == CODE_MAX) : (code[c] == CODE_MIN)) begin
          fin_next[c] = 1'b1;
          unr_next[c] = 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk_cap or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      therm_q  <= '0;
      phase    <= P_SETTLE;
      left     <= 10'(SETTLE - 1);
      first    <= 1'b1;
      up       <= '0;
      fin      <= '0;
      unreach  <= '0;
      unreach_first <= '0;
      run_q    <= 1'b0;
      maj      <= '0;
      for (int c = 0; c < NC; c++) begin
        code[c]     <= '0;
        bal[c]      <= '0;
        mag_prev[c] <= '0;
      end
    end else begin
      therm_q <= therm;
      run_q   <= run;
      if (!run) begin
        state <= S_IDLE;
      end else if (!run_q || state == S_IDLE) begin
        // start (or restart): every code at 0
        state   <= S_RUN;
        phase   <= P_SETTLE;
        left    <= 10'(SETTLE - 1);
        first   <= 1'b1;
        fin     <= '0;
        unreach <= '0;
        unreach_first <= '0;
        for (int c = 0; c < NC; c++) begin
          code[c]     <= '0;
          bal[c]      <= '0;
          mag_prev[c] <= '0;
        end
      end else if (state == S_RUN) begin
        if (phase == P_SETTLE) begin
          // not counted: the new codes reach the latches
          if (left == 10'd0) begin
            phase <= P_COUNT;
            left  <= w_last;
          end else left <= left - 10'd1;
        end else if (phase == P_COUNT) begin
          if (left == 10'd0) phase <= P_E1;
          else               left  <= left - 10'd1;
          for (int c = 0; c < NC; c++)
            bal[c] <= therm_q[c] ? bal[c] + 11'sd1 : bal[c] - 11'sd1;
        end else if (phase == P_E1) begin
          // evaluation, first cycle: the majority, and bal becomes |bal|
          phase <= P_E2;
          for (int c = 0; c < NC; c++) begin
            maj[c] <= (bal[c] > 0);
            bal[c] <= abs11(bal[c]);
          end
        end else begin
          // evaluation, second cycle (bal holds |bal|)
          phase <= P_SETTLE;
          left  <= 10'(SETTLE - 1);
          first <= 1'b0;
          fin     <= fin_next;
          unreach <= unr_next;
          unreach_first <= first_set(unr_next);
          for (int c = 0; c < NC; c++) begin
            bal[c] <= '0;
            if (!fin[c]) begin
              if (first) begin
                up[c]       <= maj[c];
                code[c]     <= maj[c] ? code[c] + 6'sd1 : code[c] - 6'sd1;
                mag_prev[c] <= bal[c];
              end else if (fin_next[c] && !unr_next[c]) begin
                // flipped: keep the better of the two codes around the flip
                if (bal[c] > mag_prev[c])
                  code[c] <= up[c] ? code[c] - 6'sd1 : code[c] + 6'sd1;
              end else if (!fin_next[c]) begin
                code[c]     <= up[c] ? code[c] + 6'sd1 : code[c] - 6'sd1;
                mag_prev[c] <= bal[c];
              end
            end
          end
          if (&fin_next) state <= (|unr_next) ? S_FAIL : S_DONE;
        end
      end
    end
  end

  // |x|, x in -1023..1023 (bal never reaches -1024), as a non-negative 11-bit signed value
  function automatic logic signed [10:0] abs11(input logic signed [10:0] x);
    return x[10] ? -x : x;
  endfunction

  always_comb begin
    for (int c = 0; c < NC; c++) trim[6*c +: 6] = code[c];
  end

  // the lowest set index of a mask (0 when none), as a tree of pairs (a chain of 28 priorities did not
  // fit the capture cycle behind the mask's next value)
  function automatic logic [4:0] first_set(input logic [NC-1:0] m);
    logic [31:0] any1;
    logic [4:0]  idx [32];
    for (int c = 0; c < 32; c++) begin
      any1[c] = (c < NC) ? m[c] : 1'b0;
      idx[c]  = 5'(c);
    end
    for (int w = 1; w < 32; w = 2 * w)
      for (int c = 0; c < 32; c += 2 * w)
        if (!any1[c]) begin                              // the lower half is empty: take the upper
          any1[c] = any1[c + w];
          idx[c]  = idx[c + w];
        end
    return any1[0] ? idx[0] : 5'd0;
  endfunction

  assign busy   = (state == S_RUN);
  assign done   = (state == S_DONE);
  assign failed = (state == S_FAIL);
endmodule
