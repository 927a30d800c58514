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
//   - two evaluation cycles (split so that each fits one 500 ps cycle: first maj = (bal > 0), the
//     comparison of |bal| with the last window's |bal|, the flag of a code at the end of its range and
//     bal <= |bal|, all registered; then the code update from those flags), where each comparator still
//     running decides on maj (a tie reads as zeros). Majority ones means the threshold sits below the input, so the code must rise (a
//     positive trim code raises the threshold); majority zeros means it must fall.
// The first window (every code 0) fixes each comparator's direction. Each later window either continues in
// that direction or, when the majority changes sign, ends that comparator at its flip: it keeps the better
// of the two codes around the flip, the one whose |bal| is smaller (the one nearer a 50 % split of ones),
// the code after the flip on a tie. A comparator that is still on the first side after its window at the end
// of the range (31 going up, -32 going down) is unreachable: its mask bit is set and it stays at that end.
// When no comparator is running the block ends in `done` (none unreachable) or `failed` (one or more;
// `unreach` is the mask, `unreach_first` the lowest index), one capture cycle after the last evaluation
// (the cycle in which unreach_first is formed from the registered mask). The longest calibration is 33 windows
// (code 0 to -32), 33 * (W + 6) capture cycles: 578 words at W = 64, 8 489 at W = 1023; the sequencer's
// time-out of the step is never shorter than this at the window in use (idryx_train's d_cal).
// `run` = 0 returns the block to idle (flags cleared, codes and mask held); a rising `run` restarts from
// code 0. `run` comes from the word domain, which is clocked by clk_cap divided by 4, so it changes only on
// clk_cap edges and needs no synchroniser here; it is registered (run_q, and from it idle_q = !run_q and
// start_q = its rise), and the block acts on these flops one capture cycle after `run` changes, so that
// the word domain's decode of `run` ends at three flops instead of fanning out to every counter in the
// same cycle. done, failed and the mask are quasi-static flags that the word domain synchronises.
//
// Timing (500 ps at the slow corner): the window's parts are a registered phase (settle, count, the two
// evaluation cycles) and a 10-bit down-counter of the cycles left in the settle and count parts, loaded
// with SETTLE - 1 and W - 1, so that no compare against a cycle count lies between a register and the 28
// comparators' counters (the first cut compared an 11-bit count with SETTLE + W, a sum, in every cycle).
// The counters are cleared in the settle part. Every +1 or -1 (bal, the codes, the down-counters) is
// written as a prefix of ANDs, |bal| as a prefix increment of its ones' complement, and |bal| > mag_prev
// as one prefix carry (the stock flow maps '+', '-' and '>' to ripple chains of adder cells). The 10-bit
// decrements of `left` and w_last still come out of synthesis as chains of half adder cells.
// W is read (through a register, w_last = W - 1, as `window` comes from the word domain) when a count part
// starts: a change of `window` takes effect from the next window (the host sets it before the calibration
// step; the sequencer does not change it). unreach_first is a register, written one cycle after the mask
// (with done or failed), so that the word domain reads a flop and its tree of pairs starts at a register.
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
  logic               ending;           // the last evaluation is over: done or failed next
  logic signed [5:0]  code [NC];
  logic signed [10:0] bal  [NC];
  logic signed [10:0] mag_prev [NC];    // |bal| of the window before (non-negative)
  logic [NC-1:0]      up;               // direction: 1 = code rises
  logic [NC-1:0]      fin;              // comparator finished (flipped or unreachable)
  logic               run_q;            // run, registered
  logic               idle_q;           // !run_q
  logic               start_q;          // run_q rose at this edge: (re)start

  logic [NC-1:0]      maj;              // the window's majority (bal > 0), registered in E1
  logic [NC-1:0]      gt;               // |bal| > mag_prev, registered in E1
  logic [NC-1:0]      lim;              // the code sits at the end of its direction, registered in E1

  // ---- counting written out: the stock flow maps a '+' or '-' to a ripple chain of adder cells. Here
  // a step of +1 or -1 flips bit i when every bit below it is 1 (up) or 0 (down), as a prefix of ANDs.
  function automatic logic [10:0] step11(input logic [10:0] x, input logic dn);
    logic [10:0] y, f;
    y = x ^ {11{dn}};                                  // down-counting: the lower bits all 0
    f[0] = 1'b1;
    for (int i = 1; i < 11; i++) f[i] = &(y | ~11'((1 << i) - 1));     // &y[i-1:0]
    return x ^ f;
  endfunction
  function automatic logic [9:0] dec10(input logic [9:0] x);
    logic [9:0] f;
    f[0] = 1'b1;
    for (int i = 1; i < 10; i++) f[i] = ~|(x & 10'((1 << i) - 1));    // ~|x[i-1:0]
    return x ^ f;
  endfunction
  function automatic logic [5:0] step6(input logic [5:0] x, input logic dn);
    logic [5:0] y, f;
    y = x ^ {6{dn}};
    f[0] = 1'b1;
    for (int i = 1; i < 6; i++) f[i] = &(y | ~6'((1 << i) - 1));       // &y[i-1:0]
    return x ^ f;
  endfunction
  // |x| of x in -1023..1023: the ones' complement of a negative x plus one (a prefix increment)
  function automatic logic [10:0] abs11(input logic [10:0] x);
    logic [9:0] a, f;
    a = x[9:0] ^ {10{x[10]}};
    f[0] = x[10];
    for (int i = 1; i < 10; i++) f[i] = x[10] & (&(a | ~10'((1 << i) - 1)));
    return {1'b0, a ^ f};
  endfunction
  // |x| > m for x in -1023..1023 and m in 0..1023, without forming |x|: with a = x's ones' complement
  // when x < 0 (|x| - 1), |x| > m is a > m (x >= 0) or a >= m (x < 0): the carry out of a + ~m + (x < 0),
  // a prefix of generate and propagate
  function automatic logic abs_gt(input logic [10:0] x, input logic [9:0] m);
    logic [9:0] a, b, g, p;
    a = x[9:0] ^ {10{x[10]}};
    b = ~m[9:0];
    g = a & b;
    p = a | b;
    g[0] = g[0] | (p[0] & x[10]);
    for (int d = 1; d < 10; d = 2 * d) begin
      g = g | (p & (g << d));
      p = p & ((p << d) | ~(10'h3FF << d));
    end
    return g[9];
  endfunction

  // W - 1 (W = 0 read as 1), registered: `window` comes from the word domain's registers
  logic [9:0] w_last;
  always_ff @(posedge clk_cap or negedge rst_n)
    if (!rst_n) w_last <= 10'd63;
    else        w_last <= (window == 10'd0) ? 10'd0 : dec10(window);

  // the evaluation's second cycle: is each comparator finished, unreachable (from registered flags only)
  logic [NC-1:0] fin_next;
  logic [NC-1:0] unr_next;
  always_comb
    for (int c = 0; c < NC; c++) begin
      fin_next[c] = fin[c] | (!first & ((maj[c] != up[c]) | lim[c]));
      unr_next[c] = unreach[c] | (!fin[c] & !first & (maj[c] == up[c]) & lim[c]);
    end

  always_ff @(posedge clk_cap or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      therm_q  <= '0;
      phase    <= P_SETTLE;
      left     <= 10'(SETTLE - 1);
      first    <= 1'b1;
      ending   <= 1'b0;
      up       <= '0;
      fin      <= '0;
      unreach  <= '0;
      unreach_first <= '0;
      run_q    <= 1'b0;
      idle_q   <= 1'b1;
      start_q  <= 1'b0;
      maj      <= '0;
      gt       <= '0;
      lim      <= '0;
      for (int c = 0; c < NC; c++) begin
        code[c]     <= '0;
        bal[c]      <= '0;
        mag_prev[c] <= '0;
      end
    end else begin
      therm_q <= therm;
      run_q   <= run;
      idle_q  <= !run;
      start_q <= run && !run_q;
      // the counters: cleared while the codes settle, counted in the count part, |bal| in E1
      for (int c = 0; c < NC; c++)
        if (phase == P_SETTLE)     bal[c] <= '0;
        else if (phase == P_COUNT) bal[c] <= $signed(step11(bal[c], !therm_q[c]));
        else if (phase == P_E1)    bal[c] <= $signed(abs11(bal[c]));
      if (phase == P_E1)
        for (int c = 0; c < NC; c++) begin
          maj[c] <= !bal[c][10] && (|bal[c][9:0]);
          gt[c]  <= abs_gt(bal[c], mag_prev[c][9:0]);
          lim[c] <= up[c] ? (code[c] == CODE_MAX) : (code[c] == CODE_MIN);
        end
      if (idle_q) begin
        state <= S_IDLE;
      end else if (start_q) begin
        // start (or restart): every code at 0
        state   <= S_RUN;
        phase   <= P_SETTLE;
        left    <= 10'(SETTLE - 1);
        first   <= 1'b1;
        ending  <= 1'b0;
        fin     <= '0;
        unreach <= '0;
        unreach_first <= '0;
        for (int c = 0; c < NC; c++) code[c] <= '0;
      end else if (state == S_RUN) begin
        if (ending) begin
          // every comparator finished in the last evaluation: the index of the first unreachable one
          state         <= (|unreach) ? S_FAIL : S_DONE;
          unreach_first <= first_set(unreach);
        end
        if (phase == P_SETTLE) begin
          // not counted: the new codes reach the latches
          if (left == 10'd0) begin
            phase <= P_COUNT;
            left  <= w_last;
          end else left <= dec10(left);
        end else if (phase == P_COUNT) begin
          if (left == 10'd0) phase <= P_E1;
          else               left  <= dec10(left);
        end else if (phase == P_E1) begin
          // evaluation, first cycle: the majority, |bal| against the last window's, bal becomes |bal|
          phase <= P_E2;
        end else begin
          // evaluation, second cycle (bal holds |bal|)
          phase <= P_SETTLE;
          left  <= 10'(SETTLE - 1);
          first <= 1'b0;
          fin     <= fin_next;
          unreach <= unr_next;
          ending  <= &fin_next;
          for (int c = 0; c < NC; c++) begin
            if (!fin[c]) begin
              if (first) begin
                up[c]       <= maj[c];
                code[c]     <= $signed(step6(code[c], !maj[c]));
                mag_prev[c] <= bal[c];
              end else if (maj[c] != up[c]) begin
                // flipped: keep the better of the two codes around the flip
                if (gt[c]) code[c] <= $signed(step6(code[c], up[c]));
              end else if (!lim[c]) begin
                code[c]     <= $signed(step6(code[c], !up[c]));
                mag_prev[c] <= bal[c];
              end
            end
          end
        end
      end
    end
  end

  always_comb begin
    for (int c = 0; c < NC; c++) trim[6*c +: 6] = code[c];
  end

  // the lowest set index of a mask (0 when none), as a tree of pairs (a chain of 28 priorities did not
  // fit the capture cycle)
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
