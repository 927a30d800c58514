// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_ffe: the five-tap feed-forward equaliser across a 16-symbol word and its neighbours
// (model/equaliser.py's formats, bit-exact), registered: the first stage of the word pipeline.
//
// Function:
//   v = 2*code - 7 (odd, -7..7) for every symbol of the incoming word;
//   y_j = sum_{i=0..4} tap_i * v_{j+1-i}, j = 0..15 of the current word: tap_0 the pre-cursor (it needs
//   v_{16}, the next word's symbol 0, so the current word is the one registered on the previous valid
//   word), tap_1 the main, tap_2..4 the post-cursors 1..3 (they reach back to v_{-3}, the last three
//   symbols of the word before).
// How: no multiplier. |v| is 1, 3, 5 or 7 (the code's low bits, inverted for the lower half) and v < 0 for
//   codes 0..3, so a product is one of the tap's four odd multiples, negated or not. idryx_sslms registers
//   the multiples t, 3t, 5t, 7t of each tap with the taps in force (`mults`), once for the 16 symbols (and
//   off the path from the taps to y); here each product is a 4:1 selection and a conditional inversion,
//   the +1 of each negated product goes into a carry-in of the carry-save tree, and y_j is a five-operand
//   sum.
//   Why: the 80 multipliers of the first cut sat between the tap accumulators and the DFE in one cycle.
// Pipeline: on each clk with `valid` (a new word on `codes`) the registered word moves on: hist_q <= the
//   last three codes of cur_q, cur_q <= codes (each as sel_of gives it). The current word's y is computed
//   from cur_q, hist_q, the incoming word's symbol 0 and the multiples in force in that cycle, and
//   registered on the same clock (y, with y_valid <= cur_valid_q & valid). Registered with it, for the stages after: the word's DFE tap
//   (d1_w, d3_w = 3*d1) and its outer-level flag (outer_w), taken in the same cycle as the FFE's multiples,
//   so that every tap of one word comes from the same update of idryx_sslms; and the signs of the window
//   (v_nz, v_neg) that the LMS reads.
//   Latency: the word on `codes` in cycle t has its y registered at the end of cycle t+1.
// Reset: cur_zero_q and hist_zero_q: the history before the first word is v = 0 (model/equaliser.py's
//   "values outside the record are 0"); cur_valid_q, y_valid 0. The codes and the outputs are data and
//   have no reset: nothing reads them before y_valid.
// Widths: the multiples 11-bit signed (|7t| <= 889); a product fits 11 bits, the sum of five
//   |y| <= 5*127*7 = 4445 the 14-bit signed y (y[14*j +: 14]). v_nz[k], v_neg[k]: v_{k-3} nonzero,
//   negative, k = 0..19 (v_{-3}..v_{16}).
module idryx_ffe (
  input  logic         clk,          // clk_word
  input  logic         rst_n,
  input  logic [47:0]  codes,        // the incoming word, codes[3*j +: 3]
  input  logic         valid,        // codes holds a new word this cycle
  input  logic [219:0] mults,        // tap i's multiples: mults[44*i + 11*m +: 11] = (2m+1) * tap_i, signed
  input  logic [7:0]   d1,           // the DFE tap in force (signed)
  input  logic [9:0]   d3,           // 3 * d1 (signed)
  input  logic         outer_rule,   // the main tap in force is below 64 (idryx_sslms)
  output logic [223:0] y,            // y_j = y[14*j +: 14], signed, of the registered word
  output logic         y_valid,
  output logic [7:0]   d1_w,         // the word's d1 and 3*d1
  output logic [9:0]   d3_w,
  output logic         outer_w,      // the word's outer-level flag
  output logic [19:0]  v_nz,         // v_{k-3} != 0
  output logic [19:0]  v_neg         // v_{k-3} < 0
);
  // a code as the products read it: {v < 0, m} with |v| = 2m + 1 (codes 0..3 negative, m their low bits
  // inverted), taken before the word's register, so that the 55 selections that a code drives start at a
  // flop and not behind its decode (the decode sat on the FFE's worst path after placement)
  function automatic logic [2:0] sel_of(input logic [2:0] c);
    return {!c[2], c[1:0] ^ {2{!c[2]}}};
  endfunction

  logic [2:0]  cur_q [16];           // the registered word's codes, as sel_of gives them
  logic [2:0]  hist_q [3];           // hist_q[k]: the code of v_{k-3}, as sel_of gives it
  logic        cur_zero_q, hist_zero_q, cur_valid_q;
  logic [2:0]  wc [20];              // wc[k]: the code of v_{k-3}, as sel_of gives it
  logic        wz [20];              // v_{k-3} = 0 (history after reset)

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cur_zero_q  <= 1'b1;
      hist_zero_q <= 1'b1;
      cur_valid_q <= 1'b0;
      y_valid     <= 1'b0;
    end else begin
      y_valid <= cur_valid_q & valid;
      if (valid) begin
        hist_zero_q <= cur_zero_q;
        cur_zero_q  <= 1'b0;
        cur_valid_q <= 1'b1;
      end
    end

  always_ff @(posedge clk)
    if (valid) begin
      for (int k = 0; k < 3; k++) hist_q[k] <= cur_q[13 + k];
      for (int j = 0; j < 16; j++) cur_q[j] <= sel_of(codes[3*j +: 3]);
    end

  always_comb begin
    for (int k = 0; k < 3; k++) begin
      wc[k] = hist_q[k];
      wz[k] = hist_zero_q;
    end
    for (int j = 0; j < 16; j++) begin
      wc[3 + j] = cur_q[j];
      wz[3 + j] = 1'b0;              // y_valid needs cur_valid_q: the current word is always a word
    end
    wc[19] = sel_of(codes[2:0]);     // used only with valid (y_valid)
    wz[19] = 1'b0;
  end

  // y_j = sum_i tap_i * v_{j+1-i}: v_{j+1-i} = win[j + 4 - i]
  // ---- arithmetic written out: each y_j is a carry-save tree of full adders (the flow's adder map,
  // flow/adders.v, puts each on the kit's full-adder cell) ending in a ripple-carry adder, a full adder a
  // bit: the tree and 14 bits of carry chain fit the 2 ns word cycle. In the flow's synthesis a plain '+'
  // there (Yosys's carry chain and ABC) took 815 more cells, and the Kogge-Stone adder of the first cut
  // about 400 more (with the platform's adder map).
  function automatic logic [23:0] rip24(input logic [23:0] a, input logic [23:0] b, input logic cin);
    logic [23:0] sm;
    logic        c;
    c = cin;
    for (int i = 0; i < 24; i++) begin
      sm[i] = a[i] ^ b[i] ^ c;
      c     = (a[i] & b[i]) | (a[i] & c) | (b[i] & c);
    end
    return sm;
  endfunction

  // a 3:2 carry-save step with a carry-in: a + b + c + cin = s + k (the carry vector's bit 0, which no
  // column's carry fills, takes cin)
  function automatic logic [47:0] csa24(input logic [23:0] a, input logic [23:0] b, input logic [23:0] c,
                                        input logic cin);
    logic [23:0] sm, cy;
    sm = a ^ b ^ c;
    cy = {((a[22:0] & b[22:0]) | (a[22:0] & c[22:0]) | (b[22:0] & c[22:0])), cin};
    return {cy, sm};
  endfunction

  // the sum of five operands and five single +1s (two's complement, 24 bits): the operands through a
  // carry-save tree of three levels (x0..x2 and x3, x4 side by side, then two steps), each +1 in a carry-in
  // that the tree leaves free (the four carry vectors' bit 0 and the final adder's carry-in), so that the
  // negations' +1s cost no operand and no adder of their own
  function automatic logic [23:0] sum5(input logic [23:0] x0, input logic [23:0] x1, input logic [23:0] x2,
                                       input logic [23:0] x3, input logic [23:0] x4, input logic [4:0] one);
    logic [47:0] r1, r2, r3, r4;
    r1 = csa24(x0, x1, x2, one[0]);
    r2 = csa24(x3, x4, 24'd0, one[1]);
    r3 = csa24(r1[23:0], r1[47:24], r2[23:0], one[2]);
    r4 = csa24(r3[23:0], r3[47:24], r2[47:24], one[3]);
    return rip24(r4[23:0], r4[47:24], one[4]);
  endfunction

  logic signed [13:0] y_c [16];
  always_comb
    for (int j = 0; j < 16; j++) begin
      logic [14:0] p [5];
      logic [4:0]  one;              // the +1 of each negated product
      for (int i = 0; i < 5; i++) begin
        logic [2:0] c;
        logic [1:0] m;
        logic       neg;
        c      = wc[j + 4 - i];
        neg    = c[2];                                   // codes 0..3: v < 0
        m      = c[1:0];                                 // |v| = 2m + 1
        p[i]   = 15'($signed(mults[44*i + 11*m +: 11]));
        one[i] = 1'b0;
        if (wz[j + 4 - i]) p[i] = 15'd0;
        else if (neg) begin
          p[i]   = ~p[i];                                // -p = ~p + 1: the 1 goes to a carry-in
          one[i] = 1'b1;
        end
      end
      // the five products through the carry-save tree and the ripple-carry adder
      y_c[j] = 14'(sum5(24'($signed(p[0])), 24'($signed(p[1])), 24'($signed(p[2])), 24'($signed(p[3])),
                        24'($signed(p[4])), one));
    end

  always_ff @(posedge clk) begin
    for (int j = 0; j < 16; j++) y[14*j +: 14] <= y_c[j];
    for (int k = 0; k < 20; k++) begin
      v_nz[k]  <= !wz[k];
      v_neg[k] <= !wz[k] && wc[k][2];
    end
    d1_w    <= d1;
    d3_w    <= d3;
    outer_w <= outer_rule;
  end
endmodule
