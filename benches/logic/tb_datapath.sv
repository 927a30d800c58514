// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// tb_datapath: the word-clock datapath for the cocotb bench (benches/logic/test_datapath.py): idryx_ffe ->
// idryx_dfe -> idryx_mm, with idryx_sslms closing the taps' loop, wired as the top is to wire them.
// Bench-only wrapper (not part of the IP): it adds nothing but the wiring. Its outputs are the FFE's
// registered y (a word each clock, y_valid with it), the DFE's decisions and selected error signs, the taps
// in force and the Mueller-Muller loop's registers.
module tb_datapath (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [47:0]        codes,
  input  logic               valid,
  input  logic               lms_en,
  input  logic               freeze,
  input  logic               leak_en,
  input  logic               load,
  input  logic [39:0]        load_taps,
  input  logic [7:0]         load_d1,
  input  logic               mm_en,
  input  logic [3:0]         mm_k,
  output logic [223:0]       y,
  output logic               y_valid,
  output logic [31:0]        dec,
  output logic               dec_valid,
  output logic [15:0]        e_nz,
  output logic [15:0]        e_neg,
  output logic [39:0]        taps,
  output logic [7:0]         d1,
  output logic signed [7:0]  phase_code,
  output logic signed [4:0]  mm_acc,
  output logic signed [7:0]  mm_m
);
  logic         outer_rule, outer_w, outer_d;
  logic [49:0]  taps3;
  logic [9:0]   d3, d3_w;
  logic [7:0]   d1_w;
  logic [19:0]  v_nz_w, v_neg_w, v_nz_d, v_neg_d;
  logic [1:0]   prev_dec;

  idryx_ffe u_ffe (.clk, .rst_n, .codes, .valid, .taps, .taps3, .d1, .d3, .outer_rule, .y, .y_valid, .d1_w, .d3_w,
                   .outer_w, .v_nz (v_nz_w), .v_neg (v_neg_w));
  idryx_dfe u_dfe (.clk, .rst_n, .y, .valid (y_valid), .d1_w, .d3_w, .outer_w, .v_nz_w, .v_neg_w, .dec,
                   .dec_valid, .e_nz, .e_neg, .prev_dec, .outer (outer_d), .v_nz (v_nz_d), .v_neg (v_neg_d));
  idryx_sslms u_lms (.clk, .rst_n, .valid (dec_valid), .en (lms_en), .freeze, .leak_en, .load, .load_taps,
                     .load_d1, .dec, .e_nz, .e_neg, .prev_dec, .outer (outer_d), .v_nz (v_nz_d), .v_neg (v_neg_d),
                     .taps, .d1, .d3, .taps3, .outer_rule);
  idryx_mm u_mm (.clk, .rst_n, .valid (dec_valid), .en (mm_en), .k (mm_k), .dec, .e_nz, .e_neg,
                 .phase_code, .acc (mm_acc), .m_word (mm_m));
endmodule
