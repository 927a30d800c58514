// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// tb_reset: the logic's reset test (plain SystemVerilog, no cocotb), run in Icarus and in Verilator by
// benches/logic_bench.py (run_reset_test): every output bit of idryx_rx is 0 or 1 from reset on, while the
// training sequencer goes through every one of its steps to train_done, twice.
//
// The register words and addresses come from tb_reset_host.svh, which the bench writes from the register
// map's one source, model/regmap.py, into the build folder (include path): A_<register> (addresses),
// W_CTRL_SEARCH, W_CTRL_FORCED, W_RESTART and SETTINGS (N_SETTINGS writes {addr, word}, the
// durations shortened so that the test stays short: the time-outs keep their reset values).
//
// Inputs before reset are unknown: therm and the register port at X until the reset is asserted at 1 ns,
// rst_n itself X until 999 ps, then 1 for one picosecond and 0 from 1 ns on (a falling edge in both
// simulators: Verilator draws each X as 0 or 1, and from a 0 there would be no edge to assert the reset).
// The capture clock's edges fall at 125 ps + k 250 ps, none on an event of the bench's own timeline, so
// that no two processes race at one instant (Icarus and Verilator order them differently). rst_n is held
// low for RESET_CYCLES capture cycles with therm and the register inputs still X, then released on a
// falling edge of clk_cap, by the process that drives therm. From then on:
//   therm: a PAM4 PRBS7 stream (model/prbs.py: x^7 + x^6 + 1 from seed 0x7F, bits paired MSB first, Gray
//     map 00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3), four symbols a capture cycle, symbol 4m + s on slice s
//     (therm[7*s +: 7], idryx_capture's order), each as the thermometer code of its level (bit i = 1 for
//     i < code, no bubble): levels 1 and 2 give codes 2 and 5; the outer levels 0 and 3 give codes 0 and 7
//     while the span in use (the top's span output) is 0 or 1, and 1 and 6 at span 2 or 3 (as if the outer
//     level lay between the outer thresholds of span codes 1 and 2), so that the span search meets a
//     crossing. Every code lies inside its level's decision interval with the reset taps, so the stream
//     is clean: no decision error. The stream does not follow phase_code (no lane model: the loop and the
//     scan move the code, the decisions stay).
//   host (the register port, on the falling edges of clk_word): pass 1 from reset, where trim_override is
//     0, so the sequencer enters the calibration step; the host writes SETTINGS and CTRL = W_CTRL_SEARCH
//     (trim_override 1, the span searched), then CMD.restart, so the calibration is left for the phase
//     lock; then TRIM0..27 with codes of its own (host_trim), which must stay (trim_override = 1). The
//     sequencer runs phase, span, scan, span, lock and check to train_done. After train_done the checker
//     counts AFTER_DONE_WORDS words, then the host reads STATUS, CAUSE, ERR, BITS and LOST. Pass 2: CTRL =
//     W_CTRL_FORCED (trim_override 1, the span forced), CMD.restart: idle, phase, scan, lock and
//     check; INJECT_AFTER words into that check one symbol is sent one level off (one bit error), so that
//     the reset taps fail their check and the sequencer adapts (the LMS runs), locks, checks and ends in
//     train_done; the same reads. Between its own reads and writes the port reads every address in turn.
//   A pass that has not reached train_done within PASS_WORDS words (or that fails) is given up.
// Observed (from the reset's assertion, 1 ns, to the end):
//   - every output bit 1 ps after the assertion and 100 ps after every edge of clk_cap; a bit that is ever
//     X or Z is counted once;
//   - the trace: the 207 output bits in hex, one line a capture cycle, 100 ps after its rising edge, into
//     the file named by +trace=PATH (required): the bench compares the traces of Icarus and of Verilator's
//     seeds line by line;
//   - the sequencer's step (u_train.step, a hierarchical reference) on every falling edge of clk_word: the
//     steps visited and each pass's sequence of steps (a new entry at each change).
// Prints (`name = value`; the bench judges them):
//   output_bits, unknown_outputs_after_reset, reset_test_steps (9: steps 0..8), reset_test_steps_visited,
//   reset_test_sequence_P (the steps of pass P, in order), and for each pass P: reset_test_done_P,
//   reset_test_fail_P (the top's outputs when the pass ended), reset_test_status_P, reset_test_cause_P,
//   reset_test_err_P, reset_test_bits_P, reset_test_lost_P (the register words, ERR, BITS and LOST as
//   32-bit counts), reset_test_trims_kept_P (of 28 comparators, the trim output equal to the host's code);
//   reset_test_injected_errors (the checker's error count when pass 2's first check ended).
module tb_reset;
  `include "tb_reset_host.svh"

  localparam int RESET_CYCLES = 16;
  localparam int NBITS = 1 + 1 + 2 + 1 + 1 + 7 + 168 + 8 + 1 + 1 + 16;
  localparam int NSTEPS = 9;
  localparam int SEQ_MAX = 24;
  localparam int PASS_WORDS = 3000;       // words a pass may take to train_done (a limit by count)
  localparam int AFTER_DONE_WORDS = 64;   // words the checker counts after each train_done
  localparam int INJECT_AFTER = 8;        // words into pass 2's first check before the symbol sent off level
  localparam logic [3:0] ST_CHECK = 4'd6; // the sequencer's check step (idryx_train)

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

  // the capture clock's edges at 125 ps + k 250 ps (see the header)
  initial begin
    #125;
    forever #250 clk_cap = ~clk_cap;
  end

  wire [NBITS-1:0] outs = {clk_word, ctle_long, span, ladder_zero, th_cal, cal_ksel, trim, phase_code, train_done,
                           train_fail, reg_rdata};

  // ---------------------------------------------------------------- unknown outputs and the trace
  logic [NBITS-1:0] seen_unknown = '0;
  logic checking = 1'b0;
  int   trace_fd = 0;

  task automatic check_outputs();
    for (int b = 0; b < NBITS; b++)
      if (outs[b] !== 1'b0 && outs[b] !== 1'b1) seen_unknown[b] = 1'b1;
  endtask

  always @(clk_cap) begin
    #100;
    if (checking) check_outputs();
  end

  always @(posedge clk_cap) begin
    #100;
    if (checking) $fwrite(trace_fd, "%h\n", outs);
  end

  // ---------------------------------------------------------------- the stream on therm
  logic [6:0] tx_state = 7'h7F;
  logic       inject_pending = 1'b0;
  logic       injected = 1'b0;

  function automatic logic [2:0] code_of(input logic [1:0] level, input logic [1:0] sp);
    case (level)
      2'd0:    return (sp < 2'd2) ? 3'd0 : 3'd1;
      2'd1:    return 3'd2;
      2'd2:    return 3'd5;
      default: return (sp < 2'd2) ? 3'd7 : 3'd6;
    endcase
  endfunction

  function automatic logic [6:0] therm_of(input logic [2:0] code);
    return 7'((8'd1 << code) - 8'd1);
  endfunction

  // the reset's release and the stream, both on the falling edges of clk_cap from the reset's assertion on
  // (one process, so that the stream's first symbols and the release fall on the same edge in both
  // simulators)
  int cap_n = 0;
  always @(negedge clk_cap)
    if (checking) begin
      logic [27:0] t;
      if (cap_n == RESET_CYCLES) begin
        reg_en = 1'b0;
        reg_we = 1'b0;
        reg_addr = 8'd0;
        reg_wdata = 16'd0;
        rst_n = 1'b1;
      end
      if (cap_n >= RESET_CYCLES) begin
        for (int s = 0; s < 4; s++) begin
          logic b0, b1;
          logic [1:0] level;
          b0 = tx_state[6] ^ tx_state[5];
          tx_state = {tx_state[5:0], b0};
          b1 = tx_state[6] ^ tx_state[5];
          tx_state = {tx_state[5:0], b1};
          level = {b0, b0 ^ b1};                      // Gray: (msb, lsb) -> {msb, msb ^ lsb}
          if (inject_pending && s == 0) begin
            level = (level == 2'd3) ? 2'd2 : level + 2'd1;   // one level off: one bit of the Gray pair
            inject_pending = 1'b0;
            injected = 1'b1;
          end
          t[7*s +: 7] = therm_of(code_of(level, span));
        end
        therm = t;
      end
      cap_n++;
    end

  // ---------------------------------------------------------------- the sequencer's steps
  int         pass = 1;
  logic [15:0] visited = '0;
  logic [3:0] seq [2][SEQ_MAX];
  int         seq_n [2];
  logic [3:0] last_step = 4'hF;
  int         check_words_seen = 0;
  logic [31:0] injected_errors = 32'hFFFF_FFFF;
  logic       watching = 1'b0;

  always @(negedge clk_word)
    if (watching) begin
      logic [3:0] st;
      st = dut.u_train.step;
      visited[st] = 1'b1;
      if (st != last_step) begin
        if (pass == 2 && last_step == ST_CHECK && injected && injected_errors == 32'hFFFF_FFFF)
          injected_errors = dut.err_count;
        if (seq_n[pass - 1] < SEQ_MAX) seq[pass - 1][seq_n[pass - 1]] = st;
        seq_n[pass - 1]++;
        last_step = st;
      end
      if (pass == 2 && st == ST_CHECK && !injected) begin
        check_words_seen++;
        if (check_words_seen == INJECT_AFTER) inject_pending = 1'b1;
      end
    end

  // ---------------------------------------------------------------- the host
  logic [7:0] sweep = 8'd0;

  task automatic port_write(input logic [7:0] a, input logic [15:0] d);
    reg_en = 1'b1;
    reg_we = 1'b1;
    reg_addr = a;
    reg_wdata = d;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  task automatic port_read(input logic [7:0] a, output logic [15:0] d);
    reg_en = 1'b1;
    reg_we = 1'b0;
    reg_addr = a;
    @(negedge clk_word);
    d = reg_rdata;
  endtask

  task automatic port_sweep();
    logic [15:0] d;
    port_read(sweep, d);
    sweep = sweep + 8'd1;
  endtask

  function automatic logic [5:0] host_trim(input int c);
    return 6'((c * 23 + 5) % 64);
  endfunction

  // the end of a pass: train_done (or train_fail, or PASS_WORDS words), the checker's words, the reads
  task automatic end_of_pass(input int p);
    logic [15:0] status, cause, err_lo, err_hi, bits_lo, bits_hi, lost_lo, lost_hi;
    int w, kept, done_at_end, fail_at_end;
    w = 0;
    while (!train_done && !train_fail && w < PASS_WORDS) begin
      port_sweep();
      w++;
    end
    if (train_done)
      for (int i = 0; i < AFTER_DONE_WORDS; i++) port_sweep();
    done_at_end = int'(train_done);
    fail_at_end = int'(train_fail);
    port_read(A_STATUS, status);
    port_read(A_CAUSE, cause);
    port_read(A_ERR_LO, err_lo);
    port_read(A_ERR_HI, err_hi);
    port_read(A_BITS_LO, bits_lo);
    port_read(A_BITS_HI, bits_hi);
    port_read(A_LOST_LO, lost_lo);
    port_read(A_LOST_HI, lost_hi);
    kept = 0;
    for (int c = 0; c < 28; c++) if (trim[6*c +: 6] === host_trim(c)) kept++;
    $display("reset_test_done_%0d = %0d", p, done_at_end);
    $display("reset_test_fail_%0d = %0d", p, fail_at_end);
    $display("reset_test_status_%0d = %0d", p, status);
    $display("reset_test_cause_%0d = %0d", p, cause);
    $display("reset_test_err_%0d = %0d", p, {err_hi, err_lo});
    $display("reset_test_bits_%0d = %0d", p, {bits_hi, bits_lo});
    $display("reset_test_lost_%0d = %0d", p, {lost_hi, lost_lo});
    $display("reset_test_trims_kept_%0d = %0d", p, kept);
  endtask

  initial begin
    string trace_path;
    int n;
    seq_n[0] = 0;
    seq_n[1] = 0;
    if (!$value$plusargs("trace=%s", trace_path)) begin
      $display("tb_reset: no +trace=PATH given");
      $finish;
    end
    trace_fd = $fopen(trace_path, "w");
    if (trace_fd == 0) begin
      $display("tb_reset: can't open the trace file %s", trace_path);
      $finish;
    end
    rst_n = 1'bx;
    therm = 'x;
    reg_en = 1'bx;
    reg_we = 1'bx;
    reg_addr = 'x;
    reg_wdata = 'x;
    // a falling edge of rst_n at 1 ns that both simulators see: Verilator draws the X as 0 or 1, and from 0
    // there would be no edge, so rst_n is 1 for the last picosecond before it (no clock edge in between)
    #999 rst_n = 1'b1;
    #1 rst_n = 1'b0;
    checking = 1'b1;
    #1 check_outputs();                       // 1 ps after the assertion, then after every edge
    // the release (by the stream's process): polled on the edges of clk_cap, not awaited as an event of
    // rst_n, which this process has just assigned (in Verilator 5.046 a process that waits on a signal right
    // after assigning it hides that assignment's edge from the other processes: the reset's assertion was
    // lost)
    while (rst_n !== 1'b1) @(negedge clk_cap);
    watching = 1'b1;
    // pass 1: the calibration entered from reset, left by the restart with trim_override set
    repeat (2) @(negedge clk_word);
    for (int i = 0; i < N_SETTINGS; i++) port_write(SETTINGS[24*i + 16 +: 8], SETTINGS[24*i +: 16]);
    port_write(A_CTRL, W_CTRL_SEARCH);
    port_write(A_CMD, W_RESTART);
    repeat (2) port_sweep();
    for (int c = 0; c < 28; c++) port_write(8'(A_TRIM0 + c), 16'(host_trim(c)));
    end_of_pass(1);
    // pass 2: the span forced, one symbol error in the first check
    pass = 2;
    port_write(A_CTRL, W_CTRL_FORCED);
    port_write(A_CMD, W_RESTART);
    repeat (2) port_sweep();
    end_of_pass(2);
    watching = 1'b0;
    n = 0;
    for (int b = 0; b < NBITS; b++) if (seen_unknown[b]) n++;
    $display("output_bits = %0d", NBITS);
    $display("unknown_outputs_after_reset = %0d", n);
    if (n != 0) $display("unknown bits (index in {clk_word..reg_rdata}, MSB first): %b", seen_unknown);
    n = 0;
    for (int s = 0; s < NSTEPS; s++) if (visited[s]) n++;
    $display("reset_test_steps = %0d", NSTEPS);
    $display("reset_test_steps_visited = %0d", n);
    for (int p = 0; p < 2; p++) begin
      $write("reset_test_sequence_%0d =", p + 1);
      for (int i = 0; i < seq_n[p] && i < SEQ_MAX; i++) $write(" %0d", seq[p][i]);
      if (seq_n[p] > SEQ_MAX) $write(" ...");
      $write("\n");
    end
    $display("reset_test_injected_errors = %0d", injected_errors);
    $fclose(trace_fd);
    $finish;
  end
endmodule
