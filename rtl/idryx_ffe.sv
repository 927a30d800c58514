`timescale 1ps/1ps
// idryx_ffe: the five-tap feed-forward equaliser across a 16-symbol word and its neighbours
// (model/equaliser.py's formats, bit-exact).
//
// Function:
//   v = 2*code - 7 (4-bit signed, odd, -7..7) for every symbol of the incoming word;
//   y_j = sum_{i=0..4} tap_i * v_{j+1-i}, j = 0..15 of the current word: tap_0 the pre-cursor (it needs
//   v_{16}, the next word's symbol 0, so the current word is the one registered on the previous valid
//   word), tap_1 the main, tap_2..4 the post-cursors 1..3 (they reach back to v_{-3}, the last three
//   symbols of the word before).
// Pipeline: on each clk with `valid` (a new word on `codes`) the registered word moves on: hist_q <= the
//   last three v of cur_q, cur_q <= v(codes). y is combinational from cur_q, hist_q, the incoming word's
//   symbol 0 and the taps, so the taps in force when y is computed are the taps of that clock cycle
//   (idryx_sslms updates them at the end of the cycle: the word pipeline of the contract).
//   y_valid = cur_valid_q & valid: y is the current word's, and the next word is there.
//   Latency: the word on `codes` in cycle t has its y in cycle t+1 (one word, the pre-cursor's).
// Reset: cur_q, hist_q to v = 0 (model/equaliser.py's "values outside the record are 0").
// Widths: taps 5 x 8-bit signed (taps[8*i +: 8] = tap_i, -127..127); v 4-bit signed; a product 8 x 4 bits
//   fits 12 bits, the sum of five |y| <= 5*127*7 = 4445 fits the 14-bit signed y (y[14*j +: 14]).
//   v_win[4*k +: 4] = v_{k-3}, k = 0..19 (v_{-3}..v_{16}), the window that the LMS reads.
module idryx_ffe (
  input  logic         clk,          // clk_word
  input  logic         rst_n,
  input  logic [47:0]  codes,        // the incoming word, codes[3*j +: 3]
  input  logic         valid,        // codes holds a new word this cycle
  input  logic [39:0]  taps,         // tap_i = taps[8*i +: 8], signed
  output logic [223:0] y,            // y_j = y[14*j +: 14], signed, of the current word
  output logic         y_valid,
  output logic [79:0]  v_win         // v_{-3}..v_{16} of the current word
);
  logic signed [3:0] cur_q [16];
  logic signed [3:0] hist_q [3];     // hist_q[k] = v_{k-3}
  logic              cur_valid_q;
  logic signed [3:0] win [20];       // win[k] = v_{k-3}

  function automatic logic signed [3:0] code_v(input logic [2:0] c);
    return 4'($signed({1'b0, c, 1'b0})) - 4'sd7;       // 2c - 7
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int j = 0; j < 16; j++) cur_q[j] <= 4'sd0;
      for (int k = 0; k < 3; k++) hist_q[k] <= 4'sd0;
      cur_valid_q <= 1'b0;
    end else if (valid) begin
      for (int k = 0; k < 3; k++) hist_q[k] <= cur_q[13 + k];
      for (int j = 0; j < 16; j++) cur_q[j] <= code_v(codes[3*j +: 3]);
      cur_valid_q <= 1'b1;
    end

  always_comb begin
    for (int k = 0; k < 3; k++) win[k] = hist_q[k];
    for (int j = 0; j < 16; j++) win[3 + j] = cur_q[j];
    win[19] = valid ? code_v(codes[2:0]) : 4'sd0;
  end

  always_comb
    for (int k = 0; k < 20; k++) v_win[4*k +: 4] = win[k];

  // y_j = sum_i tap_i * win[j + 4 - i]; each product 8 x 4 bits signed at its own 12 bits
  always_comb
    for (int j = 0; j < 16; j++) begin
      logic signed [14:0] acc;
      acc = 15'sd0;
      for (int i = 0; i < 5; i++) begin
        logic signed [11:0] prod;
        prod = $signed(taps[8*i +: 8]) * win[j + 4 - i];
        acc = acc + 15'(prod);
      end
      y[14*j +: 14] = acc[13:0];
    end

  assign y_valid = cur_valid_q & valid;
endmodule
