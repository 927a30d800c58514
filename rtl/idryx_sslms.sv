`timescale 1ps/1ps
// idryx_sslms: sign-sign LMS of the five FFE taps and the DFE tap d1, word by word (model/equaliser.py:
// train, bit-exact).
//
// Function, on each clock with `valid` (the FFE and DFE hold a word) and en = 1, freeze = 0:
//   for every symbol j of the current word, e_j = sign(z_j - G*s_j) (the error slicer: z_j the DFE's
//   selected z, s_j = 2*dec_j - 3, G = 128; sign(0) = 0);
//   G_1 = -sum_j e_j * sign(v_j) (the main tap), G_i = -sum_j k_j * e_j * sign(v_{j+1-i}) (i = 0, 2, 3, 4;
//   v from the FFE's window; v = 0 gives 0), G_d = sum_j k_j * e_j * sign(s_{j-1}) (s_{-1} = the previous
//   word's last decision), with k_j = 0 when symbol j is decided at an outer level (dec_j = 0 or 3, s = -3
//   or +3) while the main tap in use is below 64, else 1: the outer targets +-3G then lie beyond the
//   outermost thresholds (6*tap1 < 384) and the outer level's error no longer measures its ISI, so it
//   adapts the main tap only (the outer-level rule of model/equaliser.py, docs/equaliser.md);
//   a_i <= sat(a_i + G_i - leak_i), a_d <= sat(a_d + G_d - leak_d), with
//   leak = sign(a - reset) when leak_en (one accumulator LSB a word toward main 64, the others 0).
//   The taps in use are tap = (a + 16) >>> 5 (5 fractional bits, rounded). They change at the end of the
//   cycle, so the next word's y and decisions use them: an update from word w is in force from word w+1.
//   load = 1 (priority over everything): a <= load value << 5, from the registers; freeze = 1 or en = 0:
//   the accumulators hold.
// Reset: a_1 = 64 << 5, the others 0 (taps 0, 64, 0, 0, 0 and d1 = 0).
// Widths: accumulators 13-bit signed, saturating at +-127*32 = +-4064 (so the rounded taps stay in
//   -127..127); a word's gradient |G| <= 16 fits 6 bits signed; z 14-bit signed, G*s fits 10 bits.
module idryx_sslms (
  input  logic         clk,          // clk_word
  input  logic         rst_n,
  input  logic         valid,        // the FFE/DFE hold a word this cycle (the FFE's y_valid)
  input  logic         en,           // adapt
  input  logic         freeze,       // hold the taps (e.g. after training)
  input  logic         leak_en,      // the leak toward the reset taps
  input  logic         load,         // load the taps from load_taps / load_d1
  input  logic [39:0]  load_taps,    // tap_i = load_taps[8*i +: 8], signed, -127..127
  input  logic [7:0]   load_d1,
  input  logic [79:0]  v_win,        // the FFE's v_{-3}..v_{16}, 4-bit signed each
  input  logic [223:0] z_now,        // the DFE's selected z, 14-bit signed each
  input  logic [31:0]  dec_now,      // the DFE's decisions, 2 bits each
  input  logic [1:0]   prev_dec,     // the DFE's previous-word decision
  output logic [39:0]  taps,
  output logic [7:0]   d1
);
  localparam logic signed [12:0] AMAX = 13'sd4064;       // 127 << 5
  logic signed [12:0] acc_q [6];                         // 0..4 FFE taps, 5 = d1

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

  // the error signs and the word's gradient sums. A sign is kept as (nonzero, negative); a product of two
  // signs is nonzero when both are, negative when exactly one is.
  logic        e_nz [16], e_neg [16];
  logic        outer [16];                               // dec_j = 0 or 3 (s = -3, +3) with the rule on
  logic        outer_rule;                               // the main tap in use is below 64
  assign outer_rule = $signed(to_tap(acc_q[1])) < 8'sd64;
  logic signed [6:0] grad [6];
  always_comb begin
    for (int j = 0; j < 16; j++) begin
      logic signed [14:0] diff, gs;
      logic [1:0] p;
      p = dec_now[2*j +: 2];
      case (p)                                           // G*s: -384, -128, 128, 384
        2'd0:    gs = -15'sd384;
        2'd1:    gs = -15'sd128;
        2'd2:    gs = 15'sd128;
        default: gs = 15'sd384;
      endcase
      diff = 15'($signed(z_now[14*j +: 14])) - gs;
      e_nz[j]  = (diff != 15'sd0);
      e_neg[j] = diff[14];
      outer[j] = outer_rule && (p[0] == p[1]);
    end
    for (int i = 0; i < 5; i++) begin
      grad[i] = 7'sd0;
      for (int j = 0; j < 16; j++) begin
        logic [3:0] vv;
        vv = v_win[4*(j + 4 - i) +: 4];
        // G_i -= e_j * sign(v): v = 0 (history after reset) gives 0; an outer symbol j (rule on) only for
        // the main tap
        if (e_nz[j] && vv != 4'd0 && (i == 1 || !outer[j]))
          grad[i] = (e_neg[j] ^ vv[3]) ? grad[i] + 7'sd1 : grad[i] - 7'sd1;
      end
    end
    grad[5] = 7'sd0;
    for (int j = 0; j < 16; j++) begin
      logic prev_neg;                                    // sign(s_{j-1}) < 0: level index 0 or 1
      prev_neg = (j == 0) ? !prev_dec[1] : !dec_now[2*j - 1];
      if (e_nz[j] && !outer[j])
        grad[5] = (e_neg[j] ^ prev_neg) ? grad[5] - 7'sd1 : grad[5] + 7'sd1;
    end
  end

  // only the sign of the previous decision is used: its low bit is not
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_prev_lsb;
  assign unused_prev_lsb = prev_dec[0];
  /* verilator lint_on UNUSEDSIGNAL */

  // reset values of the accumulators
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
      nxt = 15'(acc_q[i]) + 15'(grad[i]) - 15'(lk);
      acc_next[i] = sat(nxt);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 6; i++) acc_q[i] <= acc_reset(i);
    end else if (load) begin
      for (int i = 0; i < 5; i++) acc_q[i] <= {load_taps[8*i +: 8], 5'b00000};
      acc_q[5] <= {load_d1, 5'b00000};
    end else if (valid && en && !freeze) begin
      for (int i = 0; i < 6; i++) acc_q[i] <= acc_next[i];
    end

  always_comb begin
    for (int i = 0; i < 5; i++) taps[8*i +: 8] = to_tap(acc_q[i]);
    d1 = to_tap(acc_q[5]);
  end
endmodule
