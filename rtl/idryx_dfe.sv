`timescale 1ps/1ps
// idryx_dfe: the one-tap look-ahead decision-feedback equaliser, unrolled over the 16 symbols of a word
// (model/equaliser.py: lookahead_dfe, bit-exact).
//
// Function: for each symbol j and each possible previous decision s' in {-3,-1,+1,+3} (index p = 0..3),
//   z_j(p) = y_j - d1 * s'  is sliced at 0 and +-2G (G = 128): z >= 256 -> index 3, 0 <= z < 256 -> 2,
//   -256 <= z < 0 -> 1, else 0 (a value on a threshold goes up). The four slices are computed in parallel;
//   the previous symbol's decision selects one (symbol 0 is selected by the last decision of the word
//   before, prev_q), so the serial part is a chain of 16 four-way selections of 2 bits.
//   Outputs, combinational for the LMS of the same cycle: dec_now (index a symbol), z_now (the selected z,
//   14-bit signed), prev_dec (= prev_q, s_{-1} of the current word). Registered on each `valid`: dec, z,
//   y_q (the word's FFE outputs, for the timing detector), dec_valid.
// Latency: y of the current word in cycle t -> dec, z, y_q in cycle t+1.
// Reset: prev_q = index 0 (s = -3, model/equaliser.py RESET_PREV_INDEX); the output registers 0.
// Widths: d1 8-bit signed (-127..127); d1*s' (d1 and 3*d1 negated or not, computed once a word) fits 10 bits; |z| <= 4445 + 381 = 4826 fits the
//   14-bit signed z; decisions 2 bits a symbol (dec[2*j +: 2], level index, s = 2*index - 3).
module idryx_dfe (
  input  logic         clk,          // clk_word
  input  logic         rst_n,
  input  logic [223:0] y,            // y_j = y[14*j +: 14], signed
  input  logic         valid,        // y holds a word this cycle
  input  logic [7:0]   d1,           // signed
  output logic [31:0]  dec_now,      // combinational decisions of the current word
  output logic [223:0] z_now,        // combinational selected z
  output logic [1:0]   prev_dec,     // the previous word's last decision
  output logic [31:0]  dec,          // registered decisions
  output logic [223:0] z,            // registered selected z
  output logic [223:0] y_q,          // registered y
  output logic         dec_valid
);
  logic [1:0]  prev_q;
  logic [1:0]  cand [16][4];

  function automatic logic [1:0] slice(input logic signed [14:0] zz);
    if (zz >= 15'sd256)       return 2'd3;
    else if (zz >= 15'sd0)    return 2'd2;
    else if (zz >= -15'sd256) return 2'd1;
    else                      return 2'd0;
  endfunction

  logic signed [13:0] zc [16][4];    // z_j(p), |z| <= 4826
  logic signed [9:0]  ds [4];        // d1 * s' for the four s', shared by the 16 symbols: -381..381

  always_comb begin
    logic signed [9:0] d, d3;
    d  = 10'($signed(d1));
    d3 = d + (d <<< 1);
    ds[0] = -d3;
    ds[1] = -d;
    ds[2] = d;
    ds[3] = d3;
  end

  always_comb
    for (int j = 0; j < 16; j++)
      for (int p = 0; p < 4; p++) begin
        logic signed [14:0] zz;
        zz = 15'($signed(y[14*j +: 14])) - 15'(ds[p]);
        zc[j][p]   = zz[13:0];
        cand[j][p] = slice(zz);
      end

  // the selection chain, and the selected z
  always_comb begin
    logic [1:0] p;
    p = prev_q;
    for (int j = 0; j < 16; j++) begin
      dec_now[2*j +: 2] = cand[j][p];
      z_now[14*j +: 14] = zc[j][p];
      p = cand[j][p];
    end
  end

  assign prev_dec = prev_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prev_q    <= 2'd0;
      dec       <= 32'd0;
      z         <= 224'd0;
      y_q       <= 224'd0;
      dec_valid <= 1'b0;
    end else begin
      dec_valid <= valid;
      if (valid) begin
        prev_q <= dec_now[31:30];
        dec    <= dec_now;
        z      <= z_now;
        y_q    <= y;
      end
    end
endmodule
