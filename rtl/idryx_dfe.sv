// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_dfe: the one-tap look-ahead decision-feedback equaliser, unrolled over the 16 symbols of a word
// (model/equaliser.py: dfe_decide, its decisions and error signs, bit-exact), as three registered stages
// with one 4:1 selection between words.
//
// Function: for each symbol j and each possible previous decision s' in {-3,-1,+1,+3} (index p = 0..3),
//   z_j(p) = y_j - d1 * s'  is sliced at 0 and +-2G (G = 128): z >= 256 -> index 3, 0 <= z < 256 -> 2,
//   -256 <= z < 0 -> 1, else 0 (a value on a threshold goes up). The decision of symbol j is the slice of
//   the actual previous decision: dec_j = c_j(dec_{j-1}), dec_{-1} the last decision of the word before.
//   The error sign, for the LMS (idryx_sslms) and the timing detector (idryx_mm), is that of
//   z_j(dec_{j-1}) - G*s_j (sign(0) = 0).
// How: each c_j is a map from the previous decision to this one (a table of four 2-bit entries). Stage 1a
//   computes the 64 slices and their 64 error signs from the word's y and d1 (carried with the word from
//   idryx_ffe, with 3*d1); stage 1b composes the 16 maps as a log-depth (Sklansky) prefix:
//   C_j = c_j o c_{j-1} o .. o c_0, so that dec_j = C_j(dec_{-1}). Stage 2 selects with the previous
//   word's last decision, prev_q: dec_j = C_j(prev_q), then each error sign with dec_{j-1}, and
//   prev_q <= C_15(prev_q). That one 4:1 selection of 2 bits is the only recurrence from word to word.
//   Why: the first cut's chain of 16 selections after the FFE's multipliers closed the tap loop in one
//   cycle, about twice too long; the maps and the error signs do not depend on the previous word, so they
//   are computed feed-forward, and the 14-bit z is not carried (only its two error bits a candidate). The
//   slices and the prefix have a register each: together they were 2.1 ns at the slow corner (synthesis
//   with pre-placement buffering, no wires) against the 1.5 ns aimed at.
// Outputs, registered at the end of stage 2 (valid with dec_valid): dec (level index a symbol), the
//   selected error signs (e_nz, e_neg: for the LMS and the timing detector, idryx_sslms and idryx_mm), and
//   for the LMS the word's previous decision (prev_dec), the word's outer-level flag and the window's
//   signs. Neither y nor the selected z leaves the block: the timing detector works on the error signs
//   (idryx_mm), and a bench that wants z computes it from y and the decisions (y_j - d1 * s_{j-1}).
// Latency: y registered (idryx_ffe) at the end of cycle t -> stage 1a at the end of t+1, 1b at t+2 -> dec
//   at the end of t+3: three words after the FFE's register.
// Reset: prev_q = index 0 (s = -3, model/equaliser.py RESET_PREV_INDEX); the valid flags 0. The stage
//   registers are data and have no reset: nothing reads them before their valid flag.
// Widths: d1 8-bit signed (-127..127), 3*d1 10 bits; |z| <= 4445 + 381 = 4826 fits 14 bits signed (15 for
//   the slice); decisions 2 bits a symbol (dec[2*j +: 2], level index, s = 2*index - 3); a map 8 bits
//   (map[2*p +: 2] = the decision after previous index p).
module idryx_dfe (
  input  logic         clk,          // clk_word
  input  logic         rst_n,
  input  logic [223:0] y,            // y_j = y[14*j +: 14], signed (idryx_ffe's register)
  input  logic         valid,        // y holds a word (idryx_ffe's y_valid)
  input  logic [7:0]   d1_w,         // the word's d1 and 3*d1 (signed)
  input  logic [9:0]   d3_w,
  input  logic         outer_w,      // the word's outer-level flag
  input  logic [19:0]  v_nz_w,       // the word's window signs (idryx_ffe)
  input  logic [19:0]  v_neg_w,
  output logic [31:0]  dec,          // decisions
  output logic         dec_valid,
  output logic [15:0]  e_nz,         // error sign of symbol j nonzero
  output logic [15:0]  e_neg,        // error sign of symbol j negative
  output logic [1:0]   prev_dec,     // dec_{-1} of the word (the previous word's last decision)
  output logic         outer,        // the word's outer-level flag
  output logic [19:0]  v_nz,         // the word's window signs
  output logic [19:0]  v_neg
);
  // ------------------------------------------------------------------ stage 1: slices, error signs, maps
  function automatic logic [1:0] slice(input logic signed [14:0] zz);
    if (zz >= 15'sd256)       return 2'd3;
    else if (zz >= 15'sd0)    return 2'd2;
    else if (zz >= -15'sd256) return 2'd1;
    else                      return 2'd0;
  endfunction

  // sign(z - G*s) for s = slice(z), as {nonzero, negative}: the targets 384, 128, -128, -384
  function automatic logic [1:0] err_sign(input logic signed [14:0] zz);
    if (zz >= 15'sd256)       return {zz != 15'sd384, zz < 15'sd384};
    else if (zz >= 15'sd0)    return {zz != 15'sd128, zz < 15'sd128};
    else if (zz >= -15'sd256) return {zz != -15'sd128, zz < -15'sd128};
    else                      return {zz != -15'sd384, zz < -15'sd384};
  endfunction

  // (g o f)(p) = g(f(p))
  function automatic logic [7:0] compose(input logic [7:0] g, input logic [7:0] f);
    logic [7:0] r;
    for (int p = 0; p < 4; p++) r[2*p +: 2] = g[2*f[2*p +: 2] +: 2];
    return r;
  endfunction

  // stage 1a: z_j(p) = y_j - d1 * s'_p, as y + 3d1, y + d1, y - d1, y - d3 (no negation first). Each of the
  // 64 sums is a plain '+' or '-', which the flow's synthesis builds with Yosys's own carry chains and ABC:
  // fewer cells than a ripple of the kit's full-adder cells (613 of the flow's synthesis) or the Kogge-Stone
  // adder written out in the first cut, and well within the 2 ns word cycle with the slice.
  logic [7:0] cmap [16];             // cmap[j][2*p +: 2]: the slice of symbol j after previous index p
  logic [7:0] emap [16];             // emap[j][2*p +: 2]: {nz, neg} of symbol j after previous index p
  always_comb
    for (int j = 0; j < 16; j++)
      for (int p = 0; p < 4; p++) begin
        logic signed [14:0] yy, zz, d;
        yy = 15'($signed(y[14*j +: 14]));
        d  = (p == 0 || p == 3) ? 15'($signed(d3_w)) : 15'($signed(d1_w));
        zz = (p < 2) ? yy + d : yy - d;                               // |zz| <= 4826: no overflow
        cmap[j][2*p +: 2] = slice(zz);
        emap[j][2*p +: 2] = err_sign(zz);
      end

  logic [7:0]   smap_q [16], emap_1 [16];
  logic         outer_1;
  logic [19:0]  v_nz_1, v_neg_1;
  always_ff @(posedge clk) begin
    for (int j = 0; j < 16; j++) begin
      smap_q[j] <= cmap[j];
      emap_1[j] <= emap[j];
    end
    outer_1 <= outer_w;
    v_nz_1  <= v_nz_w;
    v_neg_1 <= v_neg_w;
  end

  // stage 1b: the prefix of the maps (Sklansky), C_j = c_j o .. o c_0
  logic [7:0] pm [5][16];            // the prefix's levels; pm[4][j] = C_j
  always_comb begin
    for (int j = 0; j < 16; j++) pm[0][j] = smap_q[j];
    for (int l = 0; l < 4; l++)
      for (int j = 0; j < 16; j++)
        if (((j >> l) & 1) == 1) pm[l + 1][j] = compose(pm[l][j], pm[l][((j >> l) << l) - 1]);
        else                     pm[l + 1][j] = pm[l][j];
  end

  logic [7:0]   cmap_q [16], emap_q [16];
  logic         outer_2, valid_1, valid_2;
  logic [19:0]  v_nz_2, v_neg_2;
  always_ff @(posedge clk) begin
    for (int j = 0; j < 16; j++) begin
      cmap_q[j] <= pm[4][j];
      emap_q[j] <= emap_1[j];
    end
    outer_2 <= outer_1;
    v_nz_2  <= v_nz_1;
    v_neg_2 <= v_neg_1;
  end

  // ------------------------------------------------------------------ stage 2: the selection
  logic [1:0] prev_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid_1   <= 1'b0;
      valid_2   <= 1'b0;
      dec_valid <= 1'b0;
      prev_q    <= 2'd0;
    end else begin
      valid_1   <= valid;
      valid_2   <= valid_1;
      dec_valid <= valid_2;
      if (valid_2) prev_q <= cmap_q[15][2*prev_q +: 2];
    end

  logic [31:0] dec_c;
  logic [15:0] enz_c, eneg_c;
  always_comb
    for (int j = 0; j < 16; j++) begin
      logic [1:0] pp, ee;
      dec_c[2*j +: 2] = cmap_q[j][2*prev_q +: 2];
      pp = (j == 0) ? prev_q : cmap_q[j - 1][2*prev_q +: 2];
      ee = emap_q[j][2*pp +: 2];
      enz_c[j]  = ee[1];
      eneg_c[j] = ee[0];
    end

  always_ff @(posedge clk) begin
    dec      <= dec_c;
    e_nz     <= enz_c;
    e_neg    <= eneg_c;
    prev_dec <= prev_q;
    outer    <= outer_2;
    v_nz     <= v_nz_2;
    v_neg    <= v_neg_2;
  end
endmodule
