// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// tb_reset: the logic's reset test in Icarus (no cocotb): every output bit of idryx_rx must be 0 or 1 from
// reset on.
//
// Inputs before reset are unknown (therm and the register port at X until the reset is asserted at 1 ns,
// rst_n itself X until then). rst_n is held low for RESET_CYCLES capture cycles with therm and the register
// inputs still X (the analog lane has not settled; the register bus is idle but undriven), then released
// on a falling edge of clk_cap; from then on therm carries pseudo-random bits (a fixed-seed LFSR) and the
// register port reads every address 0x00..0xFF in turn. From the assertion of reset (1 ns + 1 ps) to the
// end, every output bit is sampled on every edge of clk_cap, and a bit that is ever X or Z is counted once.
// Prints `unknown_outputs_after_reset = N` (N of the 207 output bits) and `output_bits = 207`.
module tb_reset;
  localparam int RESET_CYCLES = 16;
  localparam int RUN_CYCLES = 4096;
  localparam int NBITS = 1 + 1 + 2 + 1 + 1 + 7 + 168 + 8 + 1 + 1 + 16;

  logic         clk_cap = 1'b0;
  logic         rst_n;
  logic [27:0]  therm;
  logic         clk_word, ctle_long, ladder_zero, th_cal, train_done, train_fail;
  logic [1:0]   span;
  logic [6:0]   cal_ksel;
  logic [167:0] trim;
  logic signed [7:0] phase_code;
  logic         reg_en, reg_we;
  logic [7:0]   reg_addr;
  logic [15:0]  reg_wdata, reg_rdata;

  idryx_rx dut (
    .clk_cap, .rst_n, .therm, .clk_word, .ctle_long, .span, .ladder_zero, .th_cal, .cal_ksel, .trim, .phase_code,
    .train_done, .train_fail, .reg_en, .reg_we, .reg_addr, .reg_wdata, .reg_rdata
  );

  always #250 clk_cap = ~clk_cap;

  wire [NBITS-1:0] outs = {clk_word, ctle_long, span, ladder_zero, th_cal, cal_ksel, trim, phase_code, train_done,
                           train_fail, reg_rdata};
  logic [NBITS-1:0] seen_unknown = '0;
  logic checking = 1'b0;
  logic [30:0] lfsr = 31'h1234_5678;

  always @(clk_cap) begin
    if (checking) begin
      for (int b = 0; b < NBITS; b++)
        if (outs[b] !== 1'b0 && outs[b] !== 1'b1) seen_unknown[b] = 1'b1;
    end
  end

  initial begin
    int n;
    rst_n = 1'bx;
    therm = 'x;
    reg_en = 1'bx;
    reg_we = 1'bx;
    reg_addr = 'x;
    reg_wdata = 'x;
    #1000 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk_cap);
    reg_en = 1'b0;
    reg_we = 1'b0;
    reg_addr = 8'd0;
    reg_wdata = 16'd0;
    therm = 28'd0;
    rst_n = 1'b1;
    for (int c = 0; c < RUN_CYCLES; c++) begin
      @(negedge clk_cap);
      for (int k = 0; k < 28; k++) lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
      therm = lfsr[27:0];
      reg_en = 1'b1;
      reg_addr = 8'(c / 4);
    end
    n = 0;
    for (int b = 0; b < NBITS; b++) if (seen_unknown[b]) n++;
    $display("output_bits = %0d", NBITS);
    $display("unknown_outputs_after_reset = %0d", n);
    if (n != 0) $display("unknown bits (index in {clk_word..reg_rdata}, MSB first): %b", seen_unknown);
    $finish;
  end
endmodule
