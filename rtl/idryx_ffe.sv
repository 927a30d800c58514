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
// How: no multiplier. With the code's bits b2 b1 b0 (c = 4 b2 + 2 b1 + b0) and sigma_k = 2 b_k - 1 = +-1,
//   v = 2c - 7 = 4 sigma_2 + w, w = 2 sigma_1 + sigma_0 in {-3, -1, 1, 3}: |w| = 3 when b1 = b0, else 1,
//   and w < 0 when b1 = 0. So a product is 4 * (+-tap) + (+-tap or +-3 tap): two operands, each an
//   inversion of the tap or of a 2:1 selection between the tap and 3 tap (registered with the taps by
//   idryx_sslms, `taps3`); the +1 of an inverted w operand goes into bit 0 of the 4 tap operand, which is
//   0, and the +2s of the inverted 4 tap operands are summed into an eleventh, and y_j is that sum (a
//   carry-save tree of full adders and a ripple-carry adder). Each signed operand is taken as unsigned with
//   its top bit inverted (x + 512) and one constant takes the ten 512s back.
//   Why: the first cut's 80 multipliers sat between the tap accumulators and the DFE in one cycle; the next
//   form, a 4:1 selection of a tap's four odd multiples and an inversion a product (five operands), took
//   about 5 cells a product bit for its selections (the FFE's AND-OR cells in the flow's hierarchical
//   synthesis, 4 795 for 80 products of 11 bits), against a 2:1 selection and two inversions here (the
//   design-failure note "Logic: the cells of the flow's synthesis").
// Pipeline: on each clk with `valid` (a new word on `codes`) the registered word moves on: hist_q <= the
//   last three codes of cur_q, cur_q <= codes (each as sel_of gives it: {b2, b1, b1 == b0}). The current
//   word's y is computed from cur_q, hist_q, the incoming word's symbol 0 and the taps in force in that
//   cycle, and registered on the same clock (y, with y_valid <= cur_valid_q & valid). Registered with it,
//   for the stages after: the word's DFE tap (d1_w, d3_w = 3*d1) and its outer-level flag (outer_w), taken
//   in the same cycle as the FFE's taps, so that every tap of one word comes from the same update of
//   idryx_sslms; and the signs of the window (v_nz, v_neg) that the LMS reads.
//   Latency: the word on `codes` in cycle t has its y registered at the end of cycle t+1.
// Reset: cur_zero_q and hist_zero_q: the history before the first word is v = 0 (model/equaliser.py's
//   "values outside the record are 0"); cur_valid_q, y_valid 0. The codes and the outputs are data and
//   have no reset: nothing reads them before y_valid.
// Widths: taps 8-bit signed (-127..127), 3 tap 10-bit signed (|3t| <= 381); an operand 10 bits, the sum
//   |y| <= 5*127*7 = 4445 the 14-bit signed y (y[14*j +: 14]), taken modulo 2^14. v_nz[k], v_neg[k]:
//   v_{k-3} nonzero, negative, k = 0..19 (v_{-3}..v_{16}).
module idryx_ffe (
  input  logic         clk,          // clk_word
  input  logic         rst_n,
  input  logic [47:0]  codes,        // the incoming word, codes[3*j +: 3]
  input  logic         valid,        // codes holds a new word this cycle
  input  logic [39:0]  taps,         // tap_i = taps[8*i +: 8], signed, the taps in force
  input  logic [49:0]  taps3,        // 3 * tap_i = taps3[10*i +: 10], signed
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
  // a code as the products read it: {b2, b1, b1 == b0} (the sign of 4 sigma_2, the sign of w, |w| = 3),
  // taken before the word's register, so that the selections that a code drives start at a flop and not
  // behind its decode (a decode there sat on the FFE's worst path after placement)
  function automatic logic [2:0] sel_of(input logic [2:0] c);
    return {c[2], c[1], c[1] == c[0]};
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
  // bit: the tree's five levels and 14 bits of carry chain fit the 2 ns word cycle. In the flow's synthesis
  // a plain '+' for the final adder took 815 more cells (the earlier five-operand form), and a plain sum
  // of the operands, left to Yosys, more cells and a path beyond the cycle.
  function automatic logic [13:0] rip14(input logic [13:0] a, input logic [13:0] b);
    logic [13:0] sm;
    logic        c;
    c = 1'b0;
    for (int i = 0; i < 14; i++) begin
      sm[i] = a[i] ^ b[i] ^ c;
      c     = (a[i] & b[i]) | (a[i] & c) | (b[i] & c);
    end
    return sm;
  endfunction

  // a 3:2 carry-save step: a + b + c = sum + carry (modulo 2^14), {carry, sum}
  function automatic logic [27:0] csa14(input logic [13:0] a, input logic [13:0] b, input logic [13:0] c);
    return {((a[12:0] & b[12:0]) | (a[12:0] & c[12:0]) | (b[12:0] & c[12:0])), 1'b0, a ^ b ^ c};
  endfunction

  // the ten operands' offset: each is taken as unsigned with its top bit (bit 9) inverted, x + 512, so
  // that no operand is sign-extended; -10 * 512 = -5120 = 11264 modulo 2^14 (bits 10, 11 and 13), which
  // lies in bits that the first operand leaves 0
  localparam logic [13:0] OFFSET = 14'd11264;

  logic signed [13:0] y_c [16];
  always_comb
    for (int j = 0; j < 16; j++) begin
      logic [13:0] op [11];
      logic [4:0]  oa;               // the +2 of each negated 4 * tap (below)
      logic [27:0] r;
      logic [13:0] l1 [8];
      logic [13:0] l2 [6];
      logic [13:0] l3 [4];
      logic [13:0] l4 [3];
      for (int i = 0; i < 5; i++) begin
        logic [2:0] c;
        logic [7:0] t;
        logic [9:0] mb, b10;
        logic [8:0] a9;              // bits 9..1 of the 4 tap operand (its bit 0 is 0)
        logic       ob;
        c  = wc[j + 4 - i];
        t  = taps[8*i +: 8];
        mb = c[0] ? taps3[10*i +: 10] : 10'($signed(t));     // |w| t
        if (wz[j + 4 - i]) begin
          a9    = 9'd0;
          b10   = 10'd0;
          oa[i] = 1'b0;
          ob    = 1'b0;
        end else begin
          // 4 sigma_2 t: 4t, or -4t = {~t, 1, 0} + 2 (the +2 through oa)
          a9    = c[2] ? {t, 1'b0} : {~t, 1'b1};
          oa[i] = !c[2];
          // w t: |w| t, or -|w| t = ~(|w| t) + 1 (the +1 in bit 0 of the first operand, which is 0)
          b10   = c[1] ? mb : ~mb;
          ob    = !c[1];
        end
        op[2*i]     = {4'd0, a9 ^ 9'h100, ob};
        op[2*i + 1] = {4'd0, b10 ^ 10'h200};
      end
      op[0]  = op[0] | OFFSET;
      op[10] = {10'd0, 3'(oa[0]) + 3'(oa[1]) + 3'(oa[2]) + 3'(oa[3]) + 3'(oa[4]), 1'b0};   // the +2s
      // the tree: 11 -> 8 -> 6 -> 4 -> 3 -> 2 operands
      for (int k = 0; k < 3; k++) begin
        r = csa14(op[3*k], op[3*k + 1], op[3*k + 2]);
        l1[2*k]     = r[13:0];
        l1[2*k + 1] = r[27:14];
      end
      l1[6] = op[9];
      l1[7] = op[10];
      for (int k = 0; k < 2; k++) begin
        r = csa14(l1[3*k], l1[3*k + 1], l1[3*k + 2]);
        l2[2*k]     = r[13:0];
        l2[2*k + 1] = r[27:14];
      end
      l2[4] = l1[6];
      l2[5] = l1[7];
      for (int k = 0; k < 2; k++) begin
        r = csa14(l2[3*k], l2[3*k + 1], l2[3*k + 2]);
        l3[2*k]     = r[13:0];
        l3[2*k + 1] = r[27:14];
      end
      r = csa14(l3[0], l3[1], l3[2]);
      l4[0] = r[13:0];
      l4[1] = r[27:14];
      l4[2] = l3[3];
      r = csa14(l4[0], l4[1], l4[2]);
      y_c[j] = rip14(r[13:0], r[27:14]);
    end

  always_ff @(posedge clk) begin
    for (int j = 0; j < 16; j++) y[14*j +: 14] <= y_c[j];
    for (int k = 0; k < 20; k++) begin
      v_nz[k]  <= !wz[k];
      v_neg[k] <= !wz[k] && !wc[k][2];           // codes 0..3: b2 = 0
    end
    d1_w    <= d1;
    d3_w    <= d3;
    outer_w <= outer_rule;
  end
endmodule
