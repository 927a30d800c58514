// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_mm: the Mueller-Muller (type A, sign-sign) baud-rate timing detector and its loop (contract
// "Mueller-Muller timing"; model/timing.py, bit-exact).
//
// Function, for each word with `valid` (a word of decisions and error signs from idryx_dfe's registers):
//   e_n = sign(z_n - G*s_n) in {-1, 0, +1}, the DFE's selected error sign (e_nz: nonzero, e_neg: negative;
//   the signs that idryx_sslms reads), s_n = 2*dec_n - 3;
//   m_n = e_n * s_{n-1} - e_{n-1} * s_n for n = 0..15 (for n = 0 the previous word's last e and s,
//   prev_e and prev_s_q, both 0 after reset); M = sum of the 16 m_n. M > 0: sampling early.
//   prev_e, prev_s_q <= the word's last e and s on every valid word, enabled or not.
//   While en: acc' = sat5(acc + sign(M)); if acc' >= K: phase_code += 1 (saturating at +127), acc = 0;
//   else if acc' <= -K: phase_code -= 1 (saturating at -128), acc = 0; else acc = acc'.
//   K = k (1..15); k = 0 is taken as K = 1.
// Why the error signs and not the FFE outputs y: the loop runs only in the training's phase step
//   (idryx_train: mm_en only in PHASE), with the reset taps (main 64, the others 0, d1 = 0) loaded on
//   entry. There y = 64*v with v = 2*code - 7 odd, so z = y = 128*s + 64*e exactly with e = +-1, and the
//   y-based detector's sum of y_n s_{n-1} - y_{n-1} s_n (the first cut's, on 14-bit y) is 64 times this M:
//   sign(M), and so the loop, is the same word by word. The words that the pipeline holds when the step
//   begins (equalised with the taps in force before the load) are the exception. With other taps this is
//   the sign-sign form of the detector, whose mean is a saturating function of the timing error
//   (docs/equaliser.md, section "Mueller-Muller timing"). The first cut summed the 14-bit y in a 21-bit
//   M over three registers and needed idryx_dfe to carry three 224-bit copies of y to align it.
// How: M = -e_{-1}*s_0 + sum_{n=0..14} e_n*(s_{n-1} - s_{n+1}) + e_15*s_14 (the same integer, each e
//   once): 17 terms of at most 6, summed as a balanced tree of small adders (5, 6, 7 and 8 bits) in the
//   cycle after idryx_dfe's registers (msum_1); the loop's update reads it two registers later.
//   Why two: the terms, the tree, the accumulator, the compare with K and the phase code's step are each a
//   carry chain of the kit's full-adder cells, 2.6 ns in one cycle at the slow corner after the flow's
//   synthesis; the second register keeps the loop's latency that of the first cut (three words), so that
//   the closed loop of training moves as it did with the y-based detector.
// Latency: word w's decisions and error signs are registered in idryx_dfe at the end of cycle t; its M at
//   the end of t+1 (msum_1) and t+2 (msum_2); m_word, acc and phase_code at the end of t+3. en and k are
//   read in t+3.
//   prev_e, prev_s_q (the word's last e and s, for the next word) are registered at the end of t+1.
// Reset: acc 0, phase_code 0, prev_e 0, prev_s 0, m_word 0, the valid flags 0; msum_1 and msum_2 are data
//   (read only with their valid flags).
// Widths: an error sign 2 bits ({nonzero, negative}; a negative without nonzero is no encoding the DFE
//   makes and counts as 0); s 4 bits signed; a term |e*(s - s')| <= 6 fits 4 bits signed; M of 17 terms
//   |M| <= 15*6 + 3 + 3 = 96 fits the 8-bit signed m_word; acc 5-bit signed (-16..15); phase_code 8-bit
//   signed (steps of UI/64, positive = later); k 4 bits.
module idryx_mm (
  input  logic               clk,        // clk_word
  input  logic               rst_n,
  input  logic               valid,      // dec, e_nz, e_neg hold a word (idryx_dfe's dec_valid)
  input  logic               en,         // the loop runs
  input  logic [3:0]         k,          // the loop's threshold K
  input  logic [31:0]        dec,        // level index a symbol (idryx_dfe's dec)
  input  logic [15:0]        e_nz,       // error sign of symbol j nonzero (idryx_dfe's e_nz)
  input  logic [15:0]        e_neg,      // error sign of symbol j negative (idryx_dfe's e_neg)
  output logic signed [7:0]  phase_code,
  output logic signed [4:0]  acc,
  output logic signed [7:0]  m_word      // the last word's M, for observation
);
  logic signed [3:0]  prev_s_q;       // the previous word's last s (0 after reset)
  logic               prev_nz_q, prev_neg_q;   // and its error sign (0 after reset)

  // level s = 2p - 3 of index p, 4 bits signed
  function automatic logic signed [3:0] level(input logic [1:0] p);
    return $signed({1'b0, p, 1'b0}) - 4'sd3;
  endfunction

  // e * x for an error sign {nz, neg} and a 4-bit signed x (|x| <= 6)
  function automatic logic signed [3:0] times_e(input logic nz, input logic neg, input logic signed [3:0] x);
    if (!nz)     return 4'sd0;
    else if (neg) return -x;
    else         return x;
  endfunction

  // the 17 terms
  logic signed [3:0] term [17];
  always_comb begin
    for (int n = 0; n < 15; n++) begin
      logic signed [3:0] sp, sn;
      sp = (n == 0) ? prev_s_q : level(dec[2*n - 2 +: 2]);      // s_{n-1}
      sn = level(dec[2*n + 2 +: 2]);                            // s_{n+1}
      term[n] = times_e(e_nz[n], e_neg[n], sp - sn);            // |s - s'| <= 6
    end
    term[15] = times_e(e_nz[15], e_neg[15], level(dec[29:28]));          // e_15 * s_14
    term[16] = times_e(prev_nz_q, prev_neg_q, -level(dec[1:0]));         // -e_{-1} * s_0
  end

  // their sum as a balanced tree, each level one bit wider
  logic signed [4:0] l1 [9];
  logic signed [5:0] l2 [5];
  logic signed [6:0] l3 [3];
  logic signed [7:0] msum;
  logic signed [7:0] msum_1, msum_2;  // msum registered once and twice
  always_comb begin
    for (int i = 0; i < 8; i++) l1[i] = 5'(term[2*i]) + 5'(term[2*i + 1]);
    l1[8] = 5'(term[16]);
    for (int i = 0; i < 4; i++) l2[i] = 6'(l1[2*i]) + 6'(l1[2*i + 1]);
    l2[4] = 6'(l1[8]);
    l3[0] = 7'(l2[0]) + 7'(l2[1]);
    l3[1] = 7'(l2[2]) + 7'(l2[3]);
    l3[2] = 7'(l2[4]);
    msum  = 8'(l3[0]) + 8'(l3[1]) + 8'(l3[2]);
  end

  logic [3:0]        k_eff;
  logic signed [5:0] acc_p;          // acc + sign(M), before saturation: -17..16
  logic signed [4:0] acc_s;
  assign k_eff = (k == 4'd0) ? 4'd1 : k;
  always_comb begin
    // sign(M) from its bits (a compare would be a carry chain): negative, or nonzero
    acc_p = 6'(acc) + (msum_2[7] ? -6'sd1 : (|msum_2) ? 6'sd1 : 6'sd0);
    acc_s = (acc_p > 6'sd15) ? 5'sd15 : (acc_p < -6'sd16) ? -5'sd16 : acc_p[4:0];
  end

  // the word's M, registered twice (data)
  always_ff @(posedge clk) begin
    msum_1 <= msum;
    msum_2 <= msum_1;
  end

  logic valid_1, valid_2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prev_s_q   <= 4'sd0;
      prev_nz_q  <= 1'b0;
      prev_neg_q <= 1'b0;
      valid_1    <= 1'b0;
      valid_2    <= 1'b0;
      acc        <= 5'sd0;
      phase_code <= 8'sd0;
      m_word     <= 8'sd0;
    end else begin
      valid_1 <= valid;
      valid_2 <= valid_1;
      if (valid) begin
        prev_s_q   <= level(dec[31:30]);
        prev_nz_q  <= e_nz[15];
        prev_neg_q <= e_neg[15];
      end
      if (valid_2) begin
        m_word <= msum_2;
        if (en) begin
          if (6'(acc_s) >= $signed({2'b00, k_eff})) begin
            acc <= 5'sd0;
            if (phase_code != 8'sd127) phase_code <= phase_code + 8'sd1;
          end else if (6'(acc_s) <= -$signed({2'b00, k_eff})) begin
            acc <= 5'sd0;
            if (phase_code != -8'sd128) phase_code <= phase_code - 8'sd1;
          end else
            acc <= acc_s;
        end
      end
    end
endmodule
