`timescale 1ps/1ps
// idryx_mm: the Mueller-Muller (type A) baud-rate timing detector and its loop (contract "Mueller-Muller
// timing"; model/timing.py, bit-exact).
//
// Function, on each clock with `valid` (a word of y and decisions from idryx_dfe's registers):
//   m_n = y_n * s_{n-1} - y_{n-1} * s_n for n = 0..15 (s = 2*dec - 3; for n = 0 the previous word's last
//   y and s, prev_y_q and prev_s_q, both 0 after reset); M = sum of the 16 m_n. M > 0: sampling early.
//   prev_y_q, prev_s_q <= the word's last y and s on every valid word, enabled or not.
//   While en: acc' = sat5(acc + sign(M)); if acc' >= K: phase_code += 1 (saturating at +127), acc = 0;
//   else if acc' <= -K: phase_code -= 1 (saturating at -128), acc = 0; else acc = acc'.
//   K = k (1..15); k = 0 is taken as K = 1.
// Latency: M, acc and phase_code of word w are registered on the clock that sees word w's decisions.
// Reset: acc 0, phase_code 0, prev_y 0, prev_s 0 (prev_zero_q), m_word 0.
// Widths: y 14-bit signed; y*s (+-y or +-3y, no multiplier) fits 17 bits signed, m_n fits 18 bits
//   (|m| <= 2*8192*3 = 49152); M of 16 fits the 21-bit signed m_word (|M| <= 786432 < 2^20);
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

  // y * s for s = 2p - 3 in {-3, -1, 1, 3}, without a multiplier: +-y or +-(y + 2y); 17 bits signed
  function automatic logic signed [16:0] times_level(input logic signed [13:0] yy, input logic [1:0] p);
    logic signed [16:0] y1, y3;
    y1 = 17'(yy);
    y3 = y1 + (y1 <<< 1);
    case (p)
      2'd0:    return -y3;
      2'd1:    return -y1;
      2'd2:    return y1;
      default: return y3;
    endcase
  endfunction

  // y * s for the previous s, which is 0 after reset (ps_zero)
  function automatic logic signed [16:0] times_prev(input logic signed [13:0] yy, input logic [1:0] p,
                                                    input logic zero);
    return zero ? 17'sd0 : times_level(yy, p);
  endfunction

  always_comb begin
    logic signed [13:0] py;
    logic [1:0]         pp;
    logic               pz;
    py = prev_y_q;
    pp = prev_p_q;
    pz = prev_zero_q;
    msum = 22'sd0;
    for (int n = 0; n < 16; n++) begin
      logic signed [13:0] yn;
      logic [1:0]         pn;
      yn = $signed(y[14*n +: 14]);
      pn = dec[2*n +: 2];
      // m_n = y_n * s_{n-1} - y_{n-1} * s_n
      msum = msum + 22'(times_prev(yn, pp, pz)) - 22'(times_level(py, pn));
      py = yn;
      pp = pn;
      pz = 1'b0;
    end
  end

  logic [3:0]        k_eff;
  logic signed [5:0] acc_p;          // acc + sign(M), before saturation: -17..16
  logic signed [4:0] acc_s;
  assign k_eff = (k == 4'd0) ? 4'd1 : k;
  always_comb begin
    acc_p = 6'(acc) + ((msum > 0) ? 6'sd1 : (msum < 0) ? -6'sd1 : 6'sd0);
    acc_s = (acc_p > 6'sd15) ? 5'sd15 : (acc_p < -6'sd16) ? -5'sd16 : acc_p[4:0];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prev_y_q   <= 14'sd0;
      prev_p_q    <= 2'd0;
      prev_zero_q <= 1'b1;
      acc        <= 5'sd0;
      phase_code <= 8'sd0;
      m_word     <= 21'sd0;
    end else if (valid) begin
      prev_y_q <= $signed(y[223:210]);
      prev_p_q    <= dec[31:30];
      prev_zero_q <= 1'b0;
      m_word   <= msum[20:0];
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
endmodule
