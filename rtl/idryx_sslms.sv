// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_sslms: delayed sign-sign LMS of the five FFE taps and the DFE tap d1, word by word
// (model/equaliser.py: train with delay = LMS_DELAY, bit-exact).
//
// Function, for every word w that leaves idryx_dfe (`valid`), from what the word carries: its selected
//   error signs e_j = sign(z_j - G*s_j), its decisions s_j = 2*dec_j - 3, the signs of its FFE window
//   v_{-3}..v_{16}, its previous decision s_{-1} and the outer-level flag of the main tap it was equalised
//   with:
//   G_1 = -sum_j e_j * sign(v_j) (the main tap), G_i = -sum_j k_j * e_j * sign(v_{j+1-i}) (i = 0, 2, 3, 4;
//   v = 0 gives 0), G_d = sum_j k_j * e_j * sign(s_{j-1}), with k_j = 0 when symbol j is decided at an
//   outer level (dec_j = 0 or 3) while the word's flag is set (its main tap below 64), else 1: the outer
//   targets +-3G then lie beyond the outermost thresholds (6*tap1 < 384) and the outer level's error no
//   longer measures its ISI, so it adapts the main tap only (the outer-level rule, docs/equaliser.md);
//   a_i <= sat(a_i + G_i - leak_i), a_d <= sat(a_d + G_d - leak_d), with leak = sign(a - reset) when
//   leak_en (one accumulator LSB a word toward main 64, the others 0).
//   The taps are tap = (a + 16) >>> 5 (5 fractional bits, rounded).
// The delay: word w's update is in force from word w + 1 + LMS_DELAY on:
//     taps(w) = the taps after the updates of words 0 .. w - 1 - LMS_DELAY        (LMS_DELAY = 6)
//   The words are those of idryx_ffe's clock cycles, one a clock (idryx_rx: word_valid stays high once
//   up), and the pipeline moves every clock: word w is equalised (FFE) in cycle c, its y registered at the
//   end of c, its slices at the end of c+1, its maps at the end of c+2, its decisions and error signs at
//   the end of c+3 (idryx_dfe), its gradient sums here at the end of c+4 (stage G), the accumulators at
//   the end of c+5 (stage A), the taps in force and 3 times each at the end of c+6 (stage T), which word
//   w+7 is the first to use.
//   Why: the first cut updated the accumulators from the same cycle's FFE and DFE, a loop about twice a
//   word cycle long; each of these stages is a fraction of it, and the only recurrences left are the
//   accumulators' own add (stage A) and the DFE's 4:1 selection. A sign-sign step is 1/32 LSB a
//   product, so six words of delay are small against the loop's time constant (docs/equaliser.md).
// Controls, with words in flight:
//   en = 1 and freeze = 0 in the cycle when a word's gradient reaches stage A: applied; else dropped (so the
//     taps stop moving in the cycle that en falls, and the first gradients after en rises are those of
//     words equalised just before: with the same taps, as en changes only while the taps are still).
//   load (priority over everything): a <= load value << 5 in that cycle; the gradients that reach stage A
//     in the LMS_DELAY cycles after it are dropped (hold_q): they are those of the words equalised before
//     the loaded taps were in force. The loaded taps are in force from the second cycle after the load.
//   Reset: as a load of the reset taps with nothing in flight.
// Reset: a_1 = 64 << 5, the others 0; the taps in force and d1 the same (taps 0, 64, 0, 0, 0 and d1 = 0),
//   as the register block reads them (TAP0..4, D1) in any word from reset on; hold_q 0, the valid
//   flag 0. No reset on the data: the gradient register, and 3t of each tap, 3*d1 and the outer-level flag
//   (taps3, d3, outer_rule), which only idryx_ffe reads, into its word registers: they take the reset
//   taps' values on the first clock after reset, and the first word that idryx_ffe marks valid (y_valid,
//   on the same reset) is registered on the second clock at the earliest, from the values of the first.
//   The low bit of 3t and of 3*d1 is that of the taps register and of d1.
// (The DFE's registers counted in PIPE_DELAY: its three stages and idryx_ffe's y register.)
// Widths: accumulators 13-bit signed, saturating at +-127*32 = +-4064 (so the rounded taps stay in
//   -127..127); a word's gradient |G| <= 16 fits 6 bits signed (7 here); 3t and 3*d1 10 bits signed.
module idryx_sslms (
  input  logic         clk,          // clk_word
  input  logic         rst_n,
  input  logic         valid,        // the DFE's outputs hold a word (its dec_valid)
  input  logic         en,           // adapt
  input  logic         freeze,       // hold the taps (e.g. after training)
  input  logic         leak_en,      // the leak toward the reset taps
  input  logic         load,         // load the taps from load_taps / load_d1
  input  logic [39:0]  load_taps,    // tap_i = load_taps[8*i +: 8], signed, -127..127
  input  logic [7:0]   load_d1,
  input  logic [31:0]  dec,          // the word's decisions, 2 bits each (idryx_dfe)
  input  logic [15:0]  e_nz,         // its error signs: nonzero, negative
  input  logic [15:0]  e_neg,
  input  logic [1:0]   prev_dec,     // its previous decision
  input  logic         outer,        // its outer-level flag
  input  logic [19:0]  v_nz,         // its window's signs, v_{k-3}
  input  logic [19:0]  v_neg,
  output logic [39:0]  taps,         // the taps in force
  output logic [7:0]   d1,
  output logic [9:0]   d3,           // 3 * d1
  output logic [49:0]  taps3,        // 3 * tap_i at taps3[10*i +: 10] (signed)
  output logic         outer_rule    // tap_1 in force < 64
);
  localparam int LMS_DELAY = 6;                          // words (see above); stages G, A, T and the
  localparam int PIPE_DELAY = 6;                         // DFE's four registers give 6
  localparam logic signed [12:0] AMAX = 13'sd4064;       // 127 << 5

  // the extra gradient registers when LMS_DELAY > PIPE_DELAY (none at 6)
  localparam int EXTRA = LMS_DELAY - PIPE_DELAY;
  if (EXTRA < 0) begin : g_delay_check
    $error("LMS_DELAY below the pipeline's own delay");
  end

  function automatic logic signed [7:0] to_tap(input logic signed [12:0] a);
    logic signed [12:0] r;
    r = a + 13'sd16;                                     // |a| <= 4064: no overflow
    return 8'(r >>> 5);                                  // in -127..127 after saturation
  endfunction

  function automatic logic signed [12:0] sat(input logic signed [14:0] x);
    if (x > 15'(AMAX))       return AMAX;
    else if (x < -15'(AMAX)) return -AMAX;
    else                     return x[12:0];
  endfunction

  // the number of ones in 16 bits, as a balanced tree
  function automatic logic [4:0] ones16(input logic [15:0] b);
    logic [1:0] s1 [8];
    logic [2:0] s2 [4];
    logic [3:0] s3 [2];
    for (int k = 0; k < 8; k++) s1[k] = {1'b0, b[2*k]} + {1'b0, b[2*k + 1]};
    for (int k = 0; k < 4; k++) s2[k] = {1'b0, s1[2*k]} + {1'b0, s1[2*k + 1]};
    for (int k = 0; k < 2; k++) s3[k] = {1'b0, s2[2*k]} + {1'b0, s2[2*k + 1]};
    return {1'b0, s3[0]} + {1'b0, s3[1]};
  endfunction

  // ------------------------------------------------------------------ stage G: the gradient sums
  // Each sign product is +1 (up), -1 (dn) or 0; G = ones(up) - ones(dn).
  logic [15:0] up [6], dn [6];
  always_comb begin
    for (int i = 0; i < 6; i++) begin
      up[i] = '0;
      dn[i] = '0;
    end
    for (int j = 0; j < 16; j++) begin
      logic k_out, prev_neg;
      k_out = outer && (dec[2*j] == dec[2*j + 1]);       // dec_j = 0 or 3 with the rule on
      for (int i = 0; i < 5; i++)
        // G_i -= e_j * sign(v_{j+1-i}): v = 0 (history after reset) gives 0; an outer symbol j (rule on)
        // only for the main tap
        if (e_nz[j] && v_nz[j + 4 - i] && (i == 1 || !k_out)) begin
          up[i][j] = e_neg[j] ^ v_neg[j + 4 - i];
          dn[i][j] = !(e_neg[j] ^ v_neg[j + 4 - i]);
        end
      prev_neg = (j == 0) ? !prev_dec[1] : !dec[2*j - 1];   // sign(s_{j-1}) < 0: index 0 or 1
      if (e_nz[j] && !k_out) begin                      // G_d += e_j * sign(s_{j-1})
        up[5][j] = !(e_neg[j] ^ prev_neg);
        dn[5][j] = e_neg[j] ^ prev_neg;
      end
    end
  end

  logic signed [6:0] grad_g [6];
  always_comb
    for (int i = 0; i < 6; i++) grad_g[i] = 7'($signed({2'b00, ones16(up[i])})) - 7'($signed({2'b00, ones16(dn[i])}));

  // only the sign of the previous decision is used: its low bit is not
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_prev_lsb;
  assign unused_prev_lsb = prev_dec[0];
  /* verilator lint_on UNUSEDSIGNAL */

  logic signed [6:0] grad_q [EXTRA + 1][6];
  logic              gvalid_q [EXTRA + 1];
  always_ff @(posedge clk)
    for (int k = 0; k <= EXTRA; k++)
      for (int i = 0; i < 6; i++) grad_q[k][i] <= (k == 0) ? grad_g[i] : grad_q[k == 0 ? 0 : k - 1][i];
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) for (int k = 0; k <= EXTRA; k++) gvalid_q[k] <= 1'b0;
    else        for (int k = 0; k <= EXTRA; k++) gvalid_q[k] <= (k == 0) ? valid : gvalid_q[k == 0 ? 0 : k - 1];

  // ------------------------------------------------------------------ stage A: the accumulators
  logic signed [12:0] acc_q [6];                         // 0..4 FFE taps, 5 = d1
  logic [2:0]         hold_q;                            // cycles left in which gradients are dropped

  function automatic logic signed [12:0] acc_reset(input int i);
    return (i == 1) ? 13'sd2048 : 13'sd0;                // main 64 << 5
  endfunction

  // the accumulators after the word's update: gradient, then the leak (sign of the old distance to reset)
  logic signed [12:0] acc_next [6];
  always_comb
    for (int i = 0; i < 6; i++) begin
      logic signed [14:0] nxt;
      logic signed [1:0]  lk;
      lk = !leak_en ? 2'sd0 : (acc_q[i] > acc_reset(i)) ? 2'sd1 : (acc_q[i] < acc_reset(i)) ? -2'sd1 : 2'sd0;
      nxt = 15'(acc_q[i]) + 15'(grad_q[EXTRA][i]) - 15'(lk);
      acc_next[i] = sat(nxt);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 6; i++) acc_q[i] <= acc_reset(i);
      hold_q <= 3'd0;
    end else if (load) begin
      for (int i = 0; i < 5; i++) acc_q[i] <= {load_taps[8*i +: 8], 5'b00000};
      acc_q[5] <= {load_d1, 5'b00000};
      hold_q <= 3'(LMS_DELAY);
    end else begin
      if (hold_q != 3'd0) hold_q <= hold_q - 3'd1;
      else if (gvalid_q[EXTRA] && en && !freeze)
        for (int i = 0; i < 6; i++) acc_q[i] <= acc_next[i];
    end

  // ------------------------------------------------------------------ stage T: the taps in force
  logic signed [7:0] t [6];
  always_comb
    for (int i = 0; i < 6; i++) t[i] = to_tap(acc_q[i]);

  // the taps in force and d1: the register block reads them (TAP0..4, D1) in any word from reset on, so they
  // reset to the reset taps
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 5; i++) taps[8*i +: 8] <= (i == 1) ? 8'sd64 : 8'sd0;
      d1 <= 8'sd0;
    end else begin
      for (int i = 0; i < 5; i++) taps[8*i +: 8] <= t[i];
      d1 <= t[5];
    end

  // 3t, 3*d1 and the outer-level flag: only idryx_ffe reads them, into its word registers, which are data
  // until its y_valid; they hold the reset taps' values from the first clock after reset, and y_valid rises
  // on the second clock with a word at the earliest: no reset. 3t has the low bit of t, so its low bit and
  // 3*d1's are those of the taps register and d1 (one flop a bit for the FFE's sums to share)
  logic signed [9:1] m3_q [5];                           // m3_q[i] = (3 * tap_i) >> 1
  logic signed [9:1] d3_q;
  always_ff @(posedge clk) begin
    for (int i = 0; i < 5; i++) m3_q[i] <= 9'((10'(t[i]) + (10'(t[i]) <<< 1)) >>> 1);
    d3_q       <= 9'((10'(t[5]) + (10'(t[5]) <<< 1)) >>> 1);
    outer_rule <= t[1] < 8'sd64;
  end
  assign d3 = {d3_q, d1[0]};

  always_comb
    for (int i = 0; i < 5; i++) taps3[10*i +: 10] = {m3_q[i], taps[8*i]};
endmodule
