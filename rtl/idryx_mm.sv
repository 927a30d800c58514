// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_mm: the Mueller-Muller (type A) baud-rate timing detector and its loop (contract "Mueller-Muller
// timing"; model/timing.py, bit-exact).
//
// Function, for each word with `valid` (a word of y and decisions from idryx_dfe's registers):
//   m_n = y_n * s_{n-1} - y_{n-1} * s_n for n = 0..15 (s = 2*dec - 3; for n = 0 the previous word's last
//   y and s, prev_y_q and prev_s_q, both 0 after reset); M = sum of the 16 m_n. M > 0: sampling early.
//   prev_y_q, prev_s_q <= the word's last y and s on every valid word, enabled or not.
//   While en: acc' = sat5(acc + sign(M)); if acc' >= K: phase_code += 1 (saturating at +127), acc = 0;
//   else if acc' <= -K: phase_code -= 1 (saturating at -128), acc = 0; else acc = acc'.
//   K = k (1..15); k = 0 is taken as K = 1.
// How: M = -y_{-1}*s_0 + sum_{n=0..14} y_n*(s_{n-1} - s_{n+1}) + y_15*s_14 (the same integer, each y once):
//   s_{n-1} - s_{n+1} = 2h with h in -3..3, so a term is 2*(0, y, 2y or 3y), negated or not (3y one adder
//   a symbol; a negation is an inversion and a +1 counted beside); after reset (s_{-1} = 0) the first
//   term is y_0 * (-s_1) instead. Stage 1 (registered on every clock)
//   sums the 17 terms in four groups; stage 2 adds the four partial sums (M); stage 3 updates acc and
//   phase_code.
//   Why: the first cut summed the 32 products in one serial chain and updated the loop in the same cycle.
// Latency: word w's y and decisions are registered in idryx_dfe at the end of cycle t; its partial sums at
//   the end of t+1, its M at the end of t+2; m_word, acc and phase_code at the end of t+3. en and k are
//   read in t+3.
//   prev_y_q, prev_p_q (the word's last y and s, for the next word) are registered at the end of t+1.
// Reset: acc 0, phase_code 0, prev_y 0, prev_s 0 (prev_zero_q), m_word 0, the valid flags 0; the partial
//   sums and M are data (read only with their valid flags).
// Widths: y 14-bit signed; 3y 16 bits; a term |2*3*y| <= 49152 fits 17 bits signed; a group of five terms
//   and its +1s fits 20 bits; M of 16 fits the 21-bit signed m_word (|M| <= 786432 < 2^20), the sum 22;
//   acc 5-bit signed (-16..15); phase_code 8-bit signed (steps of UI/64, positive = later); k 4 bits.
module idryx_mm (
  input  logic               clk,        // clk_word
  input  logic               rst_n,
  input  logic               valid,      // y and dec hold a word (idryx_dfe's dec_valid)
  input  logic               en,         // the loop runs
  input  logic [3:0]         k,          // the loop's threshold K
  input  logic [223:0]       y,          // y_n = y[14*n +: 14], signed (idryx_dfe's y_q)
  input  logic [31:0]        dec,        // level index a symbol (idryx_dfe's dec)
  output logic signed [7:0]  phase_code,
  output logic signed [4:0]  acc,
  output logic signed [20:0] m_word      // the last word's M, for observation
);
  logic signed [13:0] prev_y_q;
  logic [1:0]         prev_p_q;       // the previous word's last decision (index)
  logic               prev_zero_q;    // 1 after reset: the previous s is 0
  logic signed [21:0] msum;

  // level s = 2p - 3 of index p, 4 bits signed
  function automatic logic signed [3:0] level(input logic [1:0] p);
    return $signed({1'b0, p, 1'b0}) - 4'sd3;
  endfunction

  // v * (0, 1, 2, 3) by |h|, with v1 = v and v3 = 3v given (18 bits signed)
  function automatic logic signed [17:0] times_mag(input logic signed [17:0] v1, input logic signed [17:0] v3,
                                                   input logic [1:0] m);
    case (m)
      2'd0:    return 18'sd0;
      2'd1:    return v1;
      2'd2:    return v1 <<< 1;
      default: return v3;
    endcase
  endfunction

  // ---- arithmetic written out (the same in idryx_ffe, idryx_dfe and idryx_mm): the stock flow maps a
  // '+' of the synthesised netlist to a ripple chain of full-adder cells, so the word pipeline's sums are
  // carry-save trees ending in this Kogge-Stone adder (24 bits; callers extend and truncate)
  function automatic logic [23:0] add24(input logic [23:0] a, input logic [23:0] b, input logic cin);
    logic [23:0] g, p, gg, pp;
    g  = a & b;
    p  = a ^ b;
    gg = {g[23:1], g[0] | (p[0] & cin)};
    pp = p;
    for (int d = 1; d < 24; d = 2 * d) begin         // the prefix levels, a whole vector at a time
      gg = gg | (pp & (gg << d));
      pp = pp & ((pp << d) | ~(24'hFFFFFF << d));
    end
    return p ^ {gg[22:0], cin};                        // the carry into each bit
  endfunction

  // a 3:2 carry-save step: a + b + c = s + k
  function automatic logic [47:0] csa24(input logic [23:0] a, input logic [23:0] b, input logic [23:0] c);
    logic [23:0] sm, cy;
    sm = a ^ b ^ c;
    cy = {((a[22:0] & b[22:0]) | (a[22:0] & c[22:0]) | (b[22:0] & c[22:0])), 1'b0};
    return {cy, sm};
  endfunction

  // the sum of six operands (two's complement, 24 bits)
  function automatic logic [23:0] sum6(input logic [23:0] x0, input logic [23:0] x1, input logic [23:0] x2,
                                       input logic [23:0] x3, input logic [23:0] x4, input logic [23:0] x5);
    logic [47:0] r1, r2, r3, r4;
    r1 = csa24(x0, x1, x2);
    r2 = csa24(x3, x4, x5);
    r3 = csa24(r1[23:0], r1[47:24], r2[23:0]);
    r4 = csa24(r3[23:0], r3[47:24], r2[47:24]);
    return add24(r4[23:0], r4[47:24], 1'b0);
  endfunction

  // the 17 terms, each as (value or its inversion) with its +1 counted apart
  logic signed [17:0] term [17];
  logic               inv  [17];
  always_comb begin
    for (int n = 0; n < 17; n++) begin
      logic signed [17:0] v1, v3, mag;
      logic signed [3:0]  h;                             // the term's multiple of v: 2h or s
      logic [1:0]         m;
      logic               ng;
      if (n == 0 && prev_zero_q) begin
        // after reset s_{-1} = 0: y_0 * (0 - s_1)
        h  = -level(dec[3:2]);
        v1 = 18'($signed(y[13:0]));
      end else if (n < 15) begin
        // y_n * (s_{n-1} - s_{n+1}) = 2 * h * y_n (both levels odd)
        logic signed [3:0] sp, sn;
        sp = (n == 0) ? level(prev_p_q) : level(dec[2*n - 2 +: 2]);
        sn = level(dec[2*n + 2 +: 2]);
        h  = (sp - sn) >>> 1;
        v1 = 18'($signed(y[14*n +: 14])) <<< 1;
      end else if (n == 15) begin
        // y_15 * s_14
        h  = level(dec[28 +: 2]);
        v1 = 18'($signed(y[210 +: 14]));
      end else begin
        // -y_{-1} * s_0 (0 after reset)
        h  = prev_zero_q ? 4'sd0 : -level(dec[1:0]);
        v1 = 18'(prev_y_q);
      end
      v3  = 18'(add24(24'(v1), 24'(v1 <<< 1), 1'b0));
      ng  = h[3];
      m   = ng ? 2'(-h) : h[1:0];
      mag = times_mag(v1, v3, m);
      term[n] = ng ? ~mag : mag;
      inv[n]  = ng && (m != 2'd0);
      if (ng && m == 2'd0) term[n] = 18'sd0;
    end
  end

  // stage 1: four partial sums (each its terms and its +1s through a carry-save tree and one fast adder)
  function automatic logic [23:0] ones_of(input int first, input int count);
    logic [2:0] o;
    o = 3'd0;
    for (int n = first; n < first + count; n++) o = o + {2'b00, inv[n]};
    return {21'd0, o};
  endfunction

  logic signed [21:0] part_q [4];
  logic               valid_1;
  always_ff @(posedge clk) begin
    part_q[0] <= 22'(sum6(24'(term[0]), 24'(term[1]), 24'(term[2]), 24'(term[3]), 24'(term[4]), ones_of(0, 5)));
    part_q[1] <= 22'(sum6(24'(term[5]), 24'(term[6]), 24'(term[7]), 24'(term[8]), 24'(term[9]), ones_of(5, 5)));
    part_q[2] <= 22'(sum6(24'(term[10]), 24'(term[11]), 24'(term[12]), 24'(term[13]), 24'(term[14]),
                          ones_of(10, 5)));
    part_q[3] <= 22'(sum6(24'(term[15]), 24'(term[16]), ones_of(15, 2), 24'd0, 24'd0, 24'd0));
  end
  // stage 2: M
  logic valid_2;
  always_ff @(posedge clk) begin
    logic [47:0] r1, r2;
    r1 = csa24(24'(part_q[0]), 24'(part_q[1]), 24'(part_q[2]));
    r2 = csa24(r1[23:0], r1[47:24], 24'(part_q[3]));
    msum <= 22'(add24(r2[23:0], r2[47:24], 1'b0));
  end

  logic [3:0]        k_eff;
  logic signed [5:0] acc_p;          // acc + sign(M), before saturation: -17..16
  logic signed [4:0] acc_s;
  assign k_eff = (k == 4'd0) ? 4'd1 : k;
  always_comb begin
    // sign(M) from its bits (a compare would be a carry chain): negative, or nonzero
    acc_p = 6'(acc) + (msum[21] ? -6'sd1 : (|msum) ? 6'sd1 : 6'sd0);
    acc_s = (acc_p > 6'sd15) ? 5'sd15 : (acc_p < -6'sd16) ? -5'sd16 : acc_p[4:0];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prev_y_q    <= 14'sd0;
      prev_p_q    <= 2'd0;
      prev_zero_q <= 1'b1;
      valid_1     <= 1'b0;
      valid_2     <= 1'b0;
      acc         <= 5'sd0;
      phase_code  <= 8'sd0;
      m_word      <= 21'sd0;
    end else begin
      valid_1 <= valid;
      valid_2 <= valid_1;
      if (valid) begin
        prev_y_q    <= $signed(y[223:210]);
        prev_p_q    <= dec[31:30];
        prev_zero_q <= 1'b0;
      end
      if (valid_2) begin
        m_word <= msum[20:0];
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
