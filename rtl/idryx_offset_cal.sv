// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_offset_cal: the offset calibration of the 28 flash comparators, each at its own reference
// (clk_word domain, 500 MHz, one step a word).
//
// What the lane does meanwhile. While the sequencer runs this block (`run` = 1) the top holds th_cal = 1 and
// ladder_zero = 0: every track-and-hold's followers take the calibration pair instead of the CTLE's output,
// the ladder stays at the span in use, and `ksel` (one-hot, line k = comparator index i = k) puts the pair at
// comparator k's own threshold at that span (cal_ref: V_k(N) = T_k(N) / G0 at the slice input). Comparator k
// of every slice then decides its held pair against its own reference, through everything that the signal
// passes in use after the CTLE, and its decision says on which side of the pair its threshold lies.
//
// The search. For k = 0..6 in turn, comparator k of all four slices is searched at once (four balance
// counters shared across k), a successive-approximation search of its 6-bit code from the sign bit down,
// one window a trial bit. In offset binary u = code + 32 (the code with its sign bit inverted) the trial of
// bit b sets bit b of u over the bits already decided; the window's majority decides it:
//   - majority ones (bal > 0, bal = ones - zeros) means the threshold lies below the pair, so the code must
//     rise (a positive trim code raises the threshold): bit b is kept; a tie (bal = 0) or majority zeros
//     clears it;
//   - the balance's magnitude |bal| of the last kept trial is held as mag_lo, of the last cleared one as
//     mag_hi. After the six bits u is the largest code whose threshold lies below the pair (noise-free), and
//     the last kept trial was at u itself (its lowest set bit's trial), the last cleared one at u + 1 (its
//     lowest clear bit's trial): both neighbours around the target have been measured;
//   - the nearer code: u + 1 when mag_hi < mag_lo (its balance is nearer 50 %, with the comparator's own
//     noise as dither), else u (the SAR's code, also on a tie, as without noise both read |bal| = W);
//   - the ends: u = 63 (code +31) was kept, so its decision still asks for a higher code: unreachable (its
//     mask bit is set, the code stays +31). u = 0 (code -32) was never measured: one more window at -32 for
//     the slices that need it (the others hold their chosen codes and are not counted); majority zeros
//     there (bal < 0) is unreachable at -32, else the nearer of -32 (|bal|) and -31 (mag_hi), -32 on a tie.
// When k = 6 is done the block ends in `done` (none unreachable) or `failed` (one or more: `unreach` is the
// mask, `unreach_first` the lowest index), one word after the last evaluation. The other comparators keep
// their codes while k is not theirs: the codes of a comparator not yet searched in this pass are those of the
// last pass (0 after reset).
//
// Windows, in words. A window is SETTLE words not counted, then N = ceil(W / 4) counted words (W = `window`,
// the decisions counted a comparator a window, 0 read as 1; the four capture cycles of a word give each
// comparator four decisions; in the last counted word only its first W - 4 (N - 1) capture cycles count);
// the window is evaluated in its last counted word (the balance with that word's increment, its majority,
// |bal| and the next trial code: a few adds in a 2 ns cycle). SETTLE:
//   - SETTLE_K = 10 words after a change of ksel (and at the start, when th_cal has just switched the
//     followers to the pair): the pair's recovery after a ksel change is about 15 ns (cal_ref's 1 pF behind
//     at most about 15 kOhm of tap and switches). A code or ksel written at a word edge E is in force at the
//     lane from E on; the raw word that this block registers at edge E + n holds the decisions sampled 4n - 5.5
//     to 4n - 2.5 capture cycles after E (idryx_capture: the latch bits, the word buffer, raw_q one capture
//     cycle before clk_word rises), and it is counted at E + n + 1. So the first word counted after SETTLE
//     words holds decisions sampled from 4 SETTLE - 5.5 capture cycles on: 34.5 cycles, 17 ns, for SETTLE_K;
//   - the raw word is comparator k's decisions only: the capture stage selects them at 2 GHz with this
//     block's ksel register, which changes only with k, at a comparator's end (and to 1 at a calibration's
//     start, to 0 at its end or at run = 0). A ksel written at edge E selects the whole raw word registered
//     here from E + 2 on (its latch bits taken 3 capture cycles after E and later; idryx_capture), and the
//     SETTLE_K words that follow every change of ksel are not counted, so every counted word holds the
//     decisions of comparator k, the same as if the selection were made here from all 28 latch bits;
//   - SETTLE_T = 3 words after a trim change alone: a trim code reaches the latches within a capture cycle or
//     two; the first counted decision is sampled 6.5 capture cycles (3.25 ns) after the change, and the raw
//     word that mixes the old and the new code (n = 1: two decisions of each) is never counted.
// The longest calibration (every comparator's search ending at u = 0 and its extra window) is, from the
// sequencer's step entry (one word before `run` is seen) to the word in which the sequencer reads done,
//   7 (SETTLE_K + 6 SETTLE_T + 1 + 7 N) + 4 = 207 + 49 N words: 991 at W = 64, 12 751 at W = 1023
// (the choice's word a comparator index; idryx_train's d_cal, its time-out of the step, is this bound and
// 4 words);
// without extra windows it is 7 (SETTLE_K + 5 SETTLE_T + 1 + 6 N) + 3 = 857 words at W = 64.
// `window` is read when the calibration starts (a change is in force at the next calibration).
// `run` = 0 returns the block to idle (flags cleared, codes and mask held, ksel 0); a new `run` after idle
// starts from k = 0 with every trial from code 0.
// The code registers are the design's only trim registers: outside a calibration (run = 0) the host's TRIM
// write (host_we one-hot, host_code) loads comparator c's code on that edge; while run = 1 it is ignored.
//
// Reset: idle, with the search's control (state, phase, k, bitn, xwin, left) reset, ksel 0 (so that the
// capture stage selects no latch bit until a calibration), the mask 0 and every code 0 (the trims are in use
// from reset on: the top's trim output and the TRIM reads). The data have no reset, as each is written
// before any word that reads it: sel_q in every word (the raw word as the capture stage selected it, read in
// counted words only); n_last, w_rem and need_x at the start (need_x again at each choice and extra window);
// the balances in every settle word, with which every window begins; mag_lo and mag_hi at each trial's
// evaluation (the choice reads a slice's two only when its search kept one trial and cleared another, u
// neither 0 nor 63, and the extra window reads mag_hi, which a search ending at u = 0 has written at every
// trial); unreach_first at the start (0) and at the end, read with `failed` only.
//
// Widths: W 10 bits (1..1023), N - 1 8 bits (0..255), the word counter `left` 8 bits (at most N - 1 = 255
// and SETTLE_K - 1); bal 11-bit signed (|bal| <= W <= 1023), mag_lo / mag_hi 10 bits; codes 6-bit two's
// complement -32..31, trim[6*c +: 6] for comparator c = 7*s + i; the mask 28 bits, its first index 5 bits;
// raw and sel_q 16 bits = 4 capture cycles x 4 slices (comparator k's decisions, [4*t + s]).
module idryx_offset_cal (
  input  logic         clk,            // clk_word
  input  logic         rst_n,          // clk_word-domain reset, active low
  input  logic         run,            // 1: calibrate (from idle), 0: idle
  input  logic [9:0]   window,         // W, counted decisions a comparator a window
  input  logic [15:0]  raw,            // the capture stage's raw word, comparator k's decisions raw[4*t + s]
                                       // (clk_cap register, selected there with ksel)
  input  logic [27:0]  host_we,        // the host writes comparator c's code this edge (ignored while busy)
  input  logic [5:0]   host_code,      // the code written
  output logic [167:0] trim,           // codes, trim[6*c +: 6]
  output logic [6:0]   ksel,           // the calibration pair's one-hot comparator lines (0 when idle)
  output logic         busy,           // calibrating
  output logic         done,           // finished, every comparator reached
  output logic         failed,         // finished with one or more unreachable comparators
  output logic [27:0]  unreach,        // mask of unreachable comparators
  output logic [4:0]   unreach_first   // lowest unreachable index, with failed (0 when none; unknown from
                                       // reset to the first run)
);
  localparam int NC = 28;
  localparam int NS = 4;
  localparam logic [7:0] SETTLE_K = 8'd10;
  localparam logic [7:0] SETTLE_T = 8'd3;
  // The two-cycle path needs SETTLE_K >= 2: a ksel written at edge E selects the whole raw word registered
  // here from E + 2 on (idryx_capture; flow/constraint.sdc times the path from ksel to the capture stage's
  // kbit_q over two capture cycles), and the first word counted after a change of ksel is the one
  // registered at E + SETTLE_K. Checked at elaboration: a smaller value stops Icarus, Verilator and Yosys
  // (read_slang), and so the flow.
  if (SETTLE_K < 8'd2) begin : g_settle_k_check
    $fatal(1, "idryx_offset_cal: SETTLE_K below 2, the raw word's two-word latency after a change of ksel");
  end

  localparam logic [2:0] S_IDLE = 3'd0, S_RUN = 3'd1, S_END = 3'd2, S_DONE = 3'd3, S_FAIL = 3'd4;
  localparam logic [1:0] P_SETTLE = 2'd0, P_COUNT = 2'd1, P_CHOOSE = 2'd2;
  logic [2:0] state;
  logic [1:0] phase;
  logic [2:0] k;                        // the comparator index under search
  logic [2:0] bitn;                     // the trial bit (5..0)
  logic       xwin;                     // the window on trial is the extra one at -32
  logic [7:0] left;                     // words left in the settle or count part, after this one
  logic       left_z;                   // left == 0, registered with it (so that no compare of left stands
                                        // ahead of the balance's sum: the evaluation is one 2 ns cycle)
  logic [7:0] n_last;                   // N - 1
  logic [2:0] w_rem;                    // counted capture cycles of the last counted word, 1..4
  logic [15:0] sel_q;                   // comparator k's decisions of the raw word, sel_q[4*t + s]
  logic signed [5:0]  code [NC];
  logic signed [10:0] bal [NS];
  logic [9:0]  mag_lo [NS];
  logic [9:0]  mag_hi [NS];
  logic [NS-1:0] need_x;                // the slice's search ended at u = 0: the extra window at -32

  // ---- comparator k of each slice: its code, in offset binary
  logic [5:0] u_cur [NS];
  always_comb
    for (int s = 0; s < NS; s++) begin
      u_cur[s] = 6'd0;
      for (int i = 0; i < 7; i++)
        if (k == 3'(i)) u_cur[s] = code[7*s + i] ^ 6'h20;
    end

  // ---- this word's balance increment a slice: +1 a one, -1 a zero, over the counted capture cycles
  logic signed [3:0] inc [NS];
  always_comb
    for (int s = 0; s < NS; s++) begin
      inc[s] = 4'sd0;
      for (int t = 0; t < 4; t++)
        if (!left_z || 3'(t) < w_rem) inc[s] = inc[s] + (sel_q[4*t + s] ? 4'sd1 : -4'sd1);
    end

  // ---- the evaluation, in the window's last counted word: the window's balance with this word's
  // increment, its majority, its sign and |bal| a slice
  logic signed [10:0] bal_f [NS];
  logic [NS-1:0] maj, neg;
  logic [9:0]    mag [NS];
  always_comb
    for (int s = 0; s < NS; s++) begin
      bal_f[s] = bal[s] + 11'(inc[s]);
      maj[s]   = !bal_f[s][10] && (bal_f[s] != 11'sd0);
      neg[s]   = bal_f[s][10];
      mag[s]   = bal_f[s][10] ? 10'(-bal_f[s]) : bal_f[s][9:0];
    end

  // ---- the next code of comparator k a slice (offset binary), in each evaluation word:
  //   u_bit  after a trial: bit bitn kept (majority ones) or cleared, then the next bit's trial set
  //   u_near after the six bits: u + 1 when its balance is the nearer 50 %, else u (the ends stay)
  //   u_x    after the extra window at -32: -31 (u = 1) when its balance is the nearer, else -32 (u = 0)
  // and the slices that need the extra window (u = 0) or are unreachable at an end
  logic [5:0]    u_bit [NS];
  logic [5:0]    u_near [NS];
  logic [5:0]    u_x [NS];
  logic [NS-1:0] at_top, at_bottom, x_unr;
  always_comb
    for (int s = 0; s < NS; s++) begin
      u_bit[s] = u_cur[s];
      if (!maj[s]) u_bit[s][bitn] = 1'b0;
      if (bitn != 3'd0) u_bit[s][bitn - 3'd1] = 1'b1;
      at_top[s]    = (u_cur[s] == 6'd63);
      at_bottom[s] = (u_cur[s] == 6'd0);
      u_near[s]    = (!at_top[s] && !at_bottom[s] && mag_hi[s] < mag_lo[s]) ? u_cur[s] + 6'd1 : u_cur[s];
      x_unr[s]     = need_x[s] && neg[s];
      u_x[s]       = (need_x[s] && !neg[s] && mag_hi[s] < mag[s]) ? 6'd1 : u_cur[s];
    end

  // the code that an evaluation word writes to comparator k of each slice (two's complement): after a trial
  // u_bit, after the extra window u_x, at the choice u_near; and the words that write it (a window's last
  // counted word, the choice's word). One selection a slice and one write a comparator: with the three
  // writes in the search's steps (as the first cut had them), each comparator's code took a selection of
  // its own among the three, about 1 000 cells more in the flow's synthesis.
  logic [5:0] nc [NS];
  always_comb
    for (int s = 0; s < NS; s++)
      nc[s] = ((phase == P_CHOOSE) ? u_near[s] : xwin ? u_x[s] : u_bit[s]) ^ 6'h20;
  wire nc_we = (state == S_RUN) && ((phase == P_COUNT && left_z) || phase == P_CHOOSE);

  // the lowest set index of a mask (0 when none)
  function automatic logic [4:0] first_set(input logic [NC-1:0] m);
    logic [4:0] idx;
    idx = 5'd0;
    for (int c = NC - 1; c >= 0; c--)
      if (m[c]) idx = 5'(c);
    return idx;
  endfunction

  wire [9:0] w1   = (window == 10'd0) ? 10'd1 : window;
  wire [9:0] w_m1 = w1 - 10'd1;
  // the evaluation word that ends comparator k's search: the choice without an extra window, or the extra
  // window's evaluation; the next index (the pair moves: the long settle) or the end follows
  wire last_word = (state == S_RUN) && (phase == P_COUNT) && left_z;
  wire k_end = (state == S_RUN) && ((phase == P_CHOOSE && !(|at_bottom)) || (last_word && xwin));

  // comparator k's 16 decisions of the raw word (four capture cycles, four slices; the capture stage
  // selects them with ksel), copied as they are: the register keeps the raw word's latency to the count at
  // one word, which the settle words above are counted from; data, no reset (read only in counted words)
  always_ff @(posedge clk)
    sel_q <= raw;

  // the search's data, no reset (see Reset in the header): each is written before any word that reads it
  always_ff @(posedge clk)
    if (run && state == S_IDLE) begin
      n_last <= w_m1[9:2];
      w_rem  <= {1'b0, w_m1[1:0]} + 3'd1;
      need_x <= '0;
      unreach_first <= '0;
    end else if (run && state == S_END) begin
      unreach_first <= first_set(unreach);
    end else if (run && state == S_RUN) begin
      if (phase == P_SETTLE)
        for (int s = 0; s < NS; s++) bal[s] <= '0;
      else if (phase == P_COUNT) begin
        for (int s = 0; s < NS; s++) bal[s] <= bal_f[s];
        if (left_z && !xwin)
          for (int s = 0; s < NS; s++)
            if (maj[s]) mag_lo[s] <= mag[s];
            else        mag_hi[s] <= mag[s];
        if (left_z && xwin) need_x <= '0;
      end else if (phase == P_CHOOSE)
        need_x <= at_bottom;
    end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      phase   <= P_SETTLE;
      k       <= '0;
      bitn    <= 3'd5;
      xwin    <= 1'b0;
      left    <= '0;
      left_z  <= 1'b1;
      ksel    <= '0;
      unreach <= '0;
      for (int c = 0; c < NC; c++) code[c] <= '0;
    end else begin
      if (!run) begin
        state <= S_IDLE;
        ksel  <= '0;
        // the host's trim writes, outside a calibration (its code registers are the design's one trim register)
        for (int c = 0; c < NC; c++)
          if (host_we[c] && state != S_RUN && state != S_END) code[c] <= $signed(host_code);
      end else if (state == S_IDLE) begin
        // start: comparator 0 of every slice, the trial of the sign bit (code 0), the pair at its target
        state   <= S_RUN;
        phase   <= P_SETTLE;
        left    <= SETTLE_K - 8'd1;
        left_z  <= (SETTLE_K == 8'd1);
        k       <= '0;
        bitn    <= 3'd5;
        xwin    <= 1'b0;
        ksel    <= 7'd1;
        unreach <= '0;
        for (int s = 0; s < NS; s++) code[7*s] <= '0;
      end else if (state == S_END) begin
        state <= (|unreach) ? S_FAIL : S_DONE;
      end else if (state == S_RUN) begin
        case (phase)
          P_SETTLE: begin
            if (left_z) begin
              phase  <= P_COUNT;
              left   <= n_last;
              left_z <= (n_last == 8'd0);
            end else begin
              left   <= left - 8'd1;
              left_z <= (left == 8'd1);
            end
          end
          P_COUNT: begin
            if (!left_z) begin
              left   <= left - 8'd1;
              left_z <= (left == 8'd1);
            end else if (!xwin) begin
              // the trial of bit bitn decided in each slice (the code: below); then the next bit's trial, or
              // the choice
              if (bitn != 3'd0) begin
                bitn  <= bitn - 3'd1;
                phase  <= P_SETTLE;
                left   <= SETTLE_T - 8'd1;
                left_z <= (SETTLE_T == 8'd1);
              end else phase <= P_CHOOSE;
            end else begin
              // the extra window at -32 of the slices that need it
              for (int s = 0; s < NS; s++)
                for (int i = 0; i < 7; i++)
                  if (k == 3'(i) && x_unr[s]) unreach[7*s + i] <= 1'b1;
              xwin   <= 1'b0;
            end
          end
          P_CHOOSE: begin
            // after the six bits: the nearer code, the top end unreachable, the bottom end's extra window
            for (int s = 0; s < NS; s++)
              for (int i = 0; i < 7; i++)
                if (k == 3'(i) && at_top[s]) unreach[7*s + i] <= 1'b1;
            if (|at_bottom) begin
              xwin   <= 1'b1;
              phase  <= P_SETTLE;
              left   <= SETTLE_T - 8'd1;
              left_z <= (SETTLE_T == 8'd1);
            end
          end
          default: ;
        endcase
        // comparator k's code in each slice (nc, nc_we above)
        if (nc_we)
          for (int s = 0; s < NS; s++)
            for (int i = 0; i < 7; i++)
              if (k == 3'(i)) code[7*s + i] <= $signed(nc[s]);
        if (k_end) begin
          if (k == 3'd6) begin
            state <= S_END;
            ksel  <= '0;
          end else begin
            k     <= k + 3'd1;
            ksel  <= ksel << 1;
            bitn  <= 3'd5;
            phase  <= P_SETTLE;
            left   <= SETTLE_K - 8'd1;
            left_z <= (SETTLE_K == 8'd1);
            for (int s = 0; s < NS; s++)
              for (int i = 1; i < 7; i++)
                if (k == 3'(i - 1)) code[7*s + i] <= '0;
          end
        end
      end
    end
  end

  always_comb
    for (int c = 0; c < NC; c++) trim[6*c +: 6] = code[c];

`ifndef SYNTHESIS
  // Simulation only (the flow's synthesis reads the RTL with SYNTHESIS defined, so that neither it nor the
  // flow sees this): ksel changes only on entry to a comparator's settle step (the start, and the next
  // index: state S_RUN, phase P_SETTLE, left = SETTLE_K - 1, entered from another phase or state, ksel then
  // comparator k's line) or to 0 outside the run (at the end, S_END, or at run = 0, S_IDLE). The count
  // relies on it: the SETTLE_K words after each change of ksel are never counted (the capture stage's
  // two-cycle path). A change elsewhere stops the simulation ($fatal), which fails the bench that ran it.
  // The registers here hold the values before the last edge; a change made at edge E is checked at E + 1
  // against the state that E wrote. Nothing is checked before the block's first reset (chk_reset_seen, the
  // one variable here with an initial value): before it every register may hold anything (Verilator's
  // --x-initial unique draws them, and its --x-initial-edge gives edges at time 0).
  /* verilator lint_off PROCASSINIT */  // its initial value is its point: it holds until the first reset
  logic       chk_reset_seen = 1'b0;
  /* verilator lint_on PROCASSINIT */
  logic       chk_armed;
  logic [6:0] chk_ksel;
  logic [2:0] chk_state;
  logic [1:0] chk_phase;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      chk_armed      <= 1'b0;
      chk_reset_seen <= 1'b1;
    end else begin
      if (chk_reset_seen && chk_armed && ksel != chk_ksel &&
          !((ksel == 7'd0 && state != S_RUN) ||
            (state == S_RUN && phase == P_SETTLE && left == SETTLE_K - 8'd1 &&
             !(chk_state == S_RUN && chk_phase == P_SETTLE) && ksel == (7'd1 << k))))
        $fatal(1, "idryx_offset_cal: ksel changed from %b to %b neither on entry to a comparator's settle step nor to 0 outside the run (state %0d, phase %0d, left %0d, k %0d)",
               chk_ksel, ksel, state, phase, left, k);
      chk_armed <= chk_reset_seen;
      chk_ksel  <= ksel;
      chk_state <= state;
      chk_phase <= phase;
    end
`endif

  assign busy   = (state == S_RUN) || (state == S_END);
  assign done   = (state == S_DONE);
  assign failed = (state == S_FAIL);
endmodule
