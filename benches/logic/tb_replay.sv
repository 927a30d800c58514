// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// tb_replay: bench (not IP) that passes captured latch bits through the logic's receive datapath in Icarus:
// idryx_capture -> idryx_ffe -> idryx_dfe -> idryx_prbs7's checker, with frozen taps, as idryx_rx wires them
// (the taps in force as idryx_sslms registers them: the odd multiples of each tap, 3*d1 and the flag).
// It is how the transistor lane's codes reach the RTL: benches/lane.py writes the SR latches' bits of each
// capture cycle, benches/replay.py runs this bench and reads what it writes.
//
// Plusargs: +therm=FILE   one line a capture cycle, the 28 latch bits as 7 hex digits (therm[7*s+i])
//           +cycles=N     capture cycles in FILE (at most MAX_CYCLES)
//           +out=FILE     results (below)
//           +tap0=.. +tap4=.. +d1=..   the frozen taps (signed decimal)
//           +chk_first=A +chk_last=B   the words (counted as the "dec" lines) that the checker reads: the
//                                      counted window; words outside it (settling, the pipeline's flush)
//                                      never reach the checker
// Clock and reset: clk_cap 500 ps; rst_n falls at 100 ps and is released on the eighth falling edge; the first rising
// edge after the release is capture cycle 0 of word 0, and therm changes on falling edges only.
// After the last cycle the bench runs FLUSH_WORDS more words of the last cycle's bits (so the pipeline
// empties), then writes one line a word that the DFE decided ("dec W HEX", W counted from 0, HEX the
// 16 level indices dec[2*j +: 2]) and a last line "chk LOCK ERRORS BITS LOST" from the checker (LOST: the
// words it saw unlocked after its first lock, whose errors ERRORS does not hold).
module tb_replay;
  localparam int MAX_CYCLES = 65536;
  localparam int FLUSH_WORDS = 8;   // the datapath holds up to 6 words after the capture (the FFE's word and
                                    // y register, the DFE's three registers): the last word's decisions are out
  logic clk_cap = 1'b0;
  logic rst_n = 1'b1;               // dropped at 100 ps: an edge, so every asynchronous reset acts
  logic [27:0] therm = '0;
  logic [27:0] mem [MAX_CYCLES];
  logic clk_word, word_valid, y_valid, dec_valid, lock;
  logic [47:0] codes;
  logic [223:0] y;
  logic [31:0] dec, err_count, bit_count, lost_count, gen_unused;
  logic [39:0] taps;
  logic [7:0] d1, d1_w;
  logic [9:0] d3, d3_w;
  logic [49:0] taps3;
  logic outer_rule, outer_w, outer_d;
  logic [19:0] v_nz_w, v_neg_w, v_nz_d, v_neg_d;
  logic [15:0] e_nz, e_neg;
  logic [1:0] prev_dec;
  integer t0, t1, t2, t3, t4, dd, ncyc, fd, nword, chk_first, chk_last;
  logic chk_valid;
  string therm_file, out_file;

  always #250 clk_cap = ~clk_cap;

  // no calibration here: ksel 0 (the raw word, left open, selects no latch bit)
  idryx_capture u_cap (.clk_cap(clk_cap), .rst_n(rst_n), .rst_word_n(rst_n), .therm(therm), .ksel(7'd0),
                       .clk_word(clk_word), .codes(codes), .word_valid(word_valid));
  idryx_ffe u_ffe (.clk(clk_word), .rst_n(rst_n), .codes(codes), .valid(word_valid), .taps(taps), .taps3(taps3),
                   .d1(d1), .d3(d3), .outer_rule(outer_rule), .y(y), .y_valid(y_valid), .d1_w(d1_w), .d3_w(d3_w),
                   .outer_w(outer_w), .v_nz(v_nz_w), .v_neg(v_neg_w));
  idryx_dfe u_dfe (.clk(clk_word), .rst_n(rst_n), .y(y), .valid(y_valid), .d1_w(d1_w), .d3_w(d3_w),
                   .outer_w(outer_w), .v_nz_w(v_nz_w), .v_neg_w(v_neg_w), .dec(dec),
                   .dec_valid(dec_valid), .e_nz(e_nz), .e_neg(e_neg), .prev_dec(prev_dec),
                   .outer(outer_d), .v_nz(v_nz_d), .v_neg(v_neg_d));
  idryx_prbs7 u_prbs (.clk(clk_word), .rst_n(rst_n), .gen_en(1'b0), .gen_load(1'b0), .gen_seed(7'h7F),
                      .gen_sym(gen_unused), .chk_valid(chk_valid), .chk_sym(dec), .clear(1'b0), .lock(lock),
                      .err_count(err_count), .bit_count(bit_count),
                      .lost_count(lost_count));

  assign chk_valid = dec_valid && rst_n && (nword >= chk_first) && (nword <= chk_last);

  always @(posedge clk_word) begin
    if (rst_n && dec_valid) begin
      $fdisplay(fd, "dec %0d %08h", nword, dec);
      nword = nword + 1;
    end
  end

  initial begin
    if (!$value$plusargs("therm=%s", therm_file) || !$value$plusargs("out=%s", out_file)
        || !$value$plusargs("cycles=%d", ncyc) || !$value$plusargs("tap0=%d", t0)
        || !$value$plusargs("tap1=%d", t1) || !$value$plusargs("tap2=%d", t2)
        || !$value$plusargs("tap3=%d", t3) || !$value$plusargs("tap4=%d", t4)
        || !$value$plusargs("d1=%d", dd) || !$value$plusargs("chk_first=%d", chk_first)
        || !$value$plusargs("chk_last=%d", chk_last)) begin
      $display("tb_replay: FAILED: missing plusargs");
      $finish;
    end
    if (ncyc < 1 || ncyc > MAX_CYCLES) begin
      $display("tb_replay: FAILED: cycles out of range");
      $finish;
    end
    taps = {t4[7:0], t3[7:0], t2[7:0], t1[7:0], t0[7:0]};
    d1 = dd[7:0];
    // the frozen taps in force as idryx_sslms registers them: each tap, 3 times each, 3*d1, the flag
    for (int i = 0; i < 5; i++)
      taps3[10*i +: 10] = 10'($signed(taps[8*i +: 8]) * 3);
    d3 = 10'($signed(d1) * 3);
    outer_rule = $signed(taps[15:8]) < 64;
    $readmemh(therm_file, mem, 0, ncyc - 1);
    fd = $fopen(out_file, "w");
    nword = 0;
    #100 rst_n = 1'b0;
    repeat (8) @(negedge clk_cap);
    rst_n = 1'b1;
    for (int c = 0; c < ncyc; c++) begin
      if ($isunknown(mem[c])) begin
        $display("tb_replay: FAILED: cycle %0d of the input is unknown", c);
        $finish;
      end
      therm = mem[c];
      @(negedge clk_cap);
    end
    repeat (4 * FLUSH_WORDS) @(negedge clk_cap);
    $fdisplay(fd, "chk %0d %0d %0d %0d", lock, err_count, bit_count, lost_count);
    $fclose(fd);
    $display("tb_replay: done");
    $finish;
  end
endmodule
