// Written by the project for the constraints bench's tests (tests/test_constraints_bench.py): a small
// structural netlist in the kit's asap7 cells with the ports and the instance names of the synthesised
// logic that flow/constraint.sdc names (top idryx_rx; the capture stage flattened into the top as the
// flow's synthesis leaves it, u_cap.word_q, u_cap.full_q, u_cap.raw and u_cap.kbit_q registers; the
// calibration kept as the instance u_cal, in the word domain, but for its select register u_cal.ksel,
// flattened as the multicycle path names it; the net clk_word driven by one cell). Not the logic: a
// divide-by-4 counter and one register in each place that a constraint names.
module idryx_offset_cal_small (clk_word, d, q);
  input clk_word;
  input d;
  output q;
  wire qn;
  DFFHQNx1_ASAP7_75t_R cal_q_reg (.CLK(clk_word), .D(d), .QN(qn));
  INVx1_ASAP7_75t_R cal_out (.A(qn), .Y(q));
endmodule

module idryx_rx (clk_cap, rst_n, therm, clk_word, ctle_long, span, ladder_zero, th_cal, trim, cal_ksel,
                 phase_code, train_done, train_fail, reg_en, reg_we, reg_addr, reg_wdata, reg_rdata);
  input clk_cap;
  input rst_n;
  input [27:0] therm;
  output clk_word;
  output ctle_long;
  output [1:0] span;
  output ladder_zero;
  output th_cal;
  output [167:0] trim;
  output [6:0] cal_ksel;
  output [7:0] phase_code;
  output train_done;
  output train_fail;
  input reg_en;
  input reg_we;
  input [7:0] reg_addr;
  input [15:0] reg_wdata;
  output [15:0] reg_rdata;
  wire c0_qn, c1_qn, c0_d, c1_d, word_qn, full_qn, raw_qn, cal_q, word_d, ksel_qn, kbit_qn;
  // the divider: a 2-bit counter on clk_cap, its top bit inverted onto clk_word
  DFFHQNx1_ASAP7_75t_R \u_cap.cnt_q_reg[0] (.CLK(clk_cap), .D(c0_qn), .QN(c0_qn));
  XNOR2xp5_ASAP7_75t_R \u_cap.cnt_x (.A(c0_qn), .B(c1_qn), .Y(c1_d));
  DFFHQNx1_ASAP7_75t_R \u_cap.cnt_q_reg[1] (.CLK(clk_cap), .D(c1_d), .QN(c1_qn));
  INVx1_ASAP7_75t_R \u_cap.clk_word_inv (.A(c1_qn), .Y(clk_word));
  // the capture word and its full flag, on clk_cap, read on clk_word
  DFFHQNx1_ASAP7_75t_R \u_cap.word_q_reg[0] (.CLK(clk_cap), .D(therm[0]), .QN(word_qn));
  DFFHQNx1_ASAP7_75t_R \u_cap.full_q_reg (.CLK(clk_cap), .D(therm[1]), .QN(full_qn));
  NAND2xp5_ASAP7_75t_R word_in (.A(word_qn), .B(full_qn), .Y(word_d));
  DFFHQNx1_ASAP7_75t_R word_reg (.CLK(clk_word), .D(word_d), .QN(reg_rdata[0]));
  // the raw word, on clk_cap, read by the calibration on clk_word
  DFFHQNx1_ASAP7_75t_R \u_cap.raw[0]$_DFFE_PN0N_  (.CLK(clk_cap), .D(therm[2]), .QN(raw_qn));
  // the calibration, one register, its trim and select out and a flag
  idryx_offset_cal_small u_cal (.clk_word(clk_word), .d(raw_qn), .q(cal_q));
  // the calibration's comparator select (a word-domain register, flattened into the top) and the capture
  // register that it selects into (clk_cap)
  DFFHQNx1_ASAP7_75t_R \u_cal.ksel[0]$_DFFE_PN0P_  (.CLK(clk_word), .D(cal_q), .QN(ksel_qn));
  DFFHQNx1_ASAP7_75t_R \u_cap.kbit_q[0]$_DFF_P_  (.CLK(clk_cap), .D(ksel_qn), .QN(kbit_qn));
  INVx1_ASAP7_75t_R ksel_out (.A(cal_q), .Y(cal_ksel[0]));
  DFFHQNx1_ASAP7_75t_R flag_reg (.CLK(clk_word), .D(cal_q), .QN(train_done));
  INVx1_ASAP7_75t_R trim_out (.A(cal_q), .Y(trim[0]));
endmodule
