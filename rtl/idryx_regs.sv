// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_regs: the register block of the receive slice (clk_word domain), on the top's register port.
//
// Port: reg_en, reg_we, reg_addr (8 bits), reg_wdata (16 bits) are sampled on the rising edge of clk_word.
// A write (reg_en = 1, reg_we = 1) takes effect on that edge. A read (reg_en = 1, reg_we = 0) loads
// reg_rdata on that edge: the value is there from the edge on and held until the next read. Unused
// addresses and unused bits read 0; writes to them and to read-only registers are ignored.
//
// Map (address, field, reset value, access); signed values read sign-extended to 16 bits:
//   0x00 CTRL        [0] ctle_long 1, [2:1] span 3, [3] span_force 0, [4] cal 0 (th_cal forced to 1),
//                    [5] zero 0 (ladder_zero forced to 1), [6] trim_override 0 (calibration is skipped:
//                    the trims written to TRIM0..27 stay in use), [7] tap_freeze 0 (no adaptation),
//                    [8] leak 1 (the LMS leak toward the reset taps)                                   rw
//   0x01 CMD         [0] restart: the sequencer starts again from its first step; [1] tap_load: the
//                    equaliser loads TAPW0..4 and D1W (one-word pulses; reads 0)                        w
//   0x02 MM_K        [3:0] K of the Mueller-Muller loop, 8 (0 acts as 1)                                rw
//   0x03 CAL_WINDOW  [9:0] W, counted capture cycles of a calibration window, 64 (0 acts as 1)         rw
//   (each step's time-out is at least the longest duration that its own settings give it: idryx_train)
//   0x04 TO_CAL      time-out of the calibration step, words, 1024                                     rw
//   0x05 TO_PHASE    time-out of the phase lock, words, 2048                                           rw
//   0x06 TO_SPAN     time-out of the span step, words, 512                                             rw
//   0x07 ADAPT_WORDS duration of adaptation, words, 1024                                               rw
//   0x08 TO_LOCK     time-out of the PRBS lock, words, 256                                             rw
//   0x09 TO_CHECK    time-out of the error-free check, words, 3072                                     rw
//   0x0A PHASE_WIN   window of the phase lock test, words, 64                                          rw
//   0x0B SPAN_WORDS  words counted at each span code, 32                                               rw
//   0x0C CHECK_WORDS words of the error-free check window (32 bits a word), 1024                       rw
//   0x0D SCAN_WIN    the phase scan's window, signed offsets from the lock (UI/64): [7:0] lo -56,
//                    [15:8] hi +56                                                                     rw
//   0x0E SCAN_CFG    [11:0] words counted a scan position, 16 (0 acts as 1); [15:12] codes between
//                    positions, 2 (0 acts as 1)                                                        rw
//   0x0F TO_SCAN     time-out of the phase scan (its lock wait included), words, 2048                  rw
//   0x10 STATUS      [3:0] step, [4] done, [5] fail, [6] calibration done, [7] calibration failed,
//                    [8] PRBS lock, [10:9] span in use, [12] the check restored the reset taps,
//                    [11] calibration running (the calibration
//                    block's flags are live: done and failed read 1 only until the sequencer leaves the
//                    step; the sequencer's cause and index keep the result)                            r
//   0x11 CAUSE       [3:0] failure cause, [8:4] unreachable comparator's index (cause 1)               r
//   0x12 UNREACH_LO  [15:0] unreachable mask, comparators 0..15                                        r
//   0x13 UNREACH_HI  [11:0] unreachable mask, comparators 16..27                                       r
//   0x14 ERR_LO, 0x15 ERR_HI    the checker's bit errors, 32 bits                                      r
//   0x16 BITS_LO, 0x17 BITS_HI  the checker's bits compared, 32 bits                                   r
//   0x18 PHASE       phase_code (signed)                                                               r
//   0x19 WORDS_LO, 0x1A WORDS_HI  words from reset (or restart) to done or failure                     r
//   0x1B MM_ACC      the Mueller-Muller loop's accumulator (signed)                                     r
//   0x1C MM_M_LO, 0x1D MM_M_HI  the last word's detector sum M (8-bit signed, sign-extended)             r
//   0x1E SCAN_OFF    the scan's phase offset in use (signed; phase_code = the loop's code + it)         r
//   0x1F SCAN_RUN    [8:0] the last scan's longest run of clean positions                               r
//   0x20..0x24 TAP0..TAP4  the FFE taps in use (signed)                                                r
//   0x25 D1          the DFE tap in use (signed)                                                       r
//   0x26 LOST_LO, 0x27 LOST_HI  the checker's lost-lock words: words seen unlocked after its first lock
//                    (since reset or the last clear; their errors are in neither ERR nor BITS), 32 bits  r
//   0x30..0x34 TAPW0..TAPW4  [7:0] FFE tap values for tap_load: 0, 64, 0, 0, 0                         rw
//   0x35 D1W         [7:0] DFE tap value for tap_load, 0                                               rw
//   0x40..0x5B TRIM0..TRIM27  read: the trim code in use (signed); write: [5:0] the code, written into
//                    the calibration's code register of that comparator (the one trim register: there
//                    is no second set) and in use from that edge; ignored while the calibration runs. With
//                    trim_override = 1 the sequencer skips the calibration and the written codes stay; with
//                    trim_override = 0 the next calibration (a restart) replaces them. Reset 0.         rw
//
// Reset: every register to its value in the map above, the command pulses 0 and reg_rdata 0. Each of them
// matters from reset on: the settings drive the lane, the sequencer and the datapath, the host reads them
// back, and reg_rdata is an output of the top. The block has no flop without a reset.
//
// Widths: the trim write is a 28-bit one-hot strobe and a 6-bit code; time-outs and durations 16 bits;
// counts 32 bits.
// Reset values of the scan (57 positions, -56..+56 at a step of 2; 8 + 16 words each): 1368 words, 21 888
// symbols. Why: the lock may sit at either edge of the eye (about 22 codes from its centre on the short
// setting, early at ss and late at tt), and the window must reach the far edge too, some 45 to 55 codes
// away; but it must stay below one UI (64 codes) on each side, so that a clean run in the neighbouring
// symbol's eye (the checker locks again on the stream shifted by one symbol) is always shorter than the
// run of the eye that holds the lock (for an eye W codes wide and a lock at its edge, the neighbour's run
// in a window of +-h is W + h - 64 codes long). 16 words (512 bits) a position put the run's ends where
// the bit error ratio reaches about 1/512. Time-out: the 1368 words and 680 for the checker's lock.
module idryx_regs (
  input  logic        clk,            // clk_word
  input  logic        rst_n,          // clk_word-domain reset, active low
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [7:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // settings
  output logic        ctle_long,
  output logic [1:0]  span_host,
  output logic        span_force,
  output logic        cal_force,
  output logic        zero_force,
  output logic        trim_ovr,
  output logic        tap_freeze,
  output logic        leak_en,
  output logic        restart,        // one-word pulse
  output logic        tap_load,       // one-word pulse
  output logic [3:0]  mm_k,
  output logic [9:0]  cal_window,
  output logic [15:0] to_cal,
  output logic [15:0] to_phase,
  output logic [15:0] to_span,
  output logic [15:0] adapt_words,
  output logic [15:0] to_lock,
  output logic [15:0] to_check,
  output logic [15:0] phase_win,
  output logic [15:0] span_words,
  output logic [15:0] check_words,
  output logic signed [7:0] scan_lo,
  output logic signed [7:0] scan_hi,
  output logic [11:0] scan_words,
  output logic [3:0]  scan_step,
  output logic [15:0] to_scan,
  output logic [39:0] tapw,           // tapw[8*i +: 8] = TAPWi
  output logic [7:0]  d1w,
  output logic [27:0] trim_we,        // a host write of TRIMc this edge (one-hot, from the port itself)
  output logic [5:0]  trim_wdata,     // its code
  // status
  input  logic [3:0]  step,
  input  logic        done,
  input  logic        fail,
  input  logic [3:0]  cause,
  input  logic [4:0]  fail_index,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        cal_busy,
  input  logic        restored,
  input  logic [27:0] unreach,
  input  logic        prbs_lock,
  input  logic [1:0]  span_used,
  input  logic [31:0] err_count,
  input  logic [31:0] bit_count,
  input  logic [31:0] lost_count,
  input  logic signed [7:0] phase_code,
  input  logic signed [7:0] ph_off,
  input  logic [8:0]  scan_run,
  input  logic [31:0] words,
  input  logic signed [4:0]  mm_acc,
  input  logic signed [7:0]  mm_m,
  input  logic [39:0] taps,           // taps[8*i +: 8] = tap i in use
  input  logic [7:0]  d1,
  input  logic [167:0] trim_used
);
  wire wr = reg_en && reg_we;
  wire rd = reg_en && !reg_we;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctle_long   <= 1'b1;
      span_host   <= 2'd3;
      span_force  <= 1'b0;
      cal_force   <= 1'b0;
      zero_force  <= 1'b0;
      trim_ovr    <= 1'b0;
      tap_freeze  <= 1'b0;
      leak_en     <= 1'b1;
      restart     <= 1'b0;
      tap_load    <= 1'b0;
      mm_k        <= 4'd8;
      cal_window  <= 10'd64;
      to_cal      <= 16'd1024;
      to_phase    <= 16'd2048;
      to_span     <= 16'd512;
      adapt_words <= 16'd1024;
      to_lock     <= 16'd256;
      to_check    <= 16'd3072;
      phase_win   <= 16'd64;
      span_words  <= 16'd32;
      check_words <= 16'd1024;
      scan_lo     <= -8'sd56;
      scan_hi     <= 8'sd56;
      scan_words  <= 12'd16;
      scan_step   <= 4'd2;
      to_scan     <= 16'd2048;
      tapw        <= {8'd0, 8'd0, 8'd0, 8'd64, 8'd0};
      d1w         <= 8'd0;
    end else begin
      restart  <= 1'b0;
      tap_load <= 1'b0;
      if (wr) begin
        case (reg_addr)
          8'h00: begin
            ctle_long  <= reg_wdata[0];
            span_host  <= reg_wdata[2:1];
            span_force <= reg_wdata[3];
            cal_force  <= reg_wdata[4];
            zero_force <= reg_wdata[5];
            trim_ovr   <= reg_wdata[6];
            tap_freeze <= reg_wdata[7];
            leak_en    <= reg_wdata[8];
          end
          8'h01: begin
            restart  <= reg_wdata[0];
            tap_load <= reg_wdata[1];
          end
          8'h02: mm_k        <= reg_wdata[3:0];
          8'h03: cal_window  <= reg_wdata[9:0];
          8'h04: to_cal      <= reg_wdata;
          8'h05: to_phase    <= reg_wdata;
          8'h06: to_span     <= reg_wdata;
          8'h07: adapt_words <= reg_wdata;
          8'h08: to_lock     <= reg_wdata;
          8'h09: to_check    <= reg_wdata;
          8'h0A: phase_win   <= reg_wdata;
          8'h0B: span_words  <= reg_wdata;
          8'h0C: check_words <= reg_wdata;
          8'h0D: begin
            scan_lo <= reg_wdata[7:0];
            scan_hi <= reg_wdata[15:8];
          end
          8'h0E: begin
            scan_words <= reg_wdata[11:0];
            scan_step  <= reg_wdata[15:12];
          end
          8'h0F: to_scan     <= reg_wdata;
          8'h30, 8'h31, 8'h32, 8'h33, 8'h34: tapw[8*(reg_addr[2:0]) +: 8] <= reg_wdata[7:0];
          8'h35: d1w <= reg_wdata[7:0];
          default: ;                            // 0x40..0x5B: the trim write below
        endcase
      end
    end
  end

  // the trim write: decoded from the port and taken by the calibration's code registers on the same edge
  always_comb
    for (int c = 0; c < 28; c++) trim_we[c] = wr && (reg_addr == 8'(8'h40 + c));
  assign trim_wdata = reg_wdata[5:0];

  // read multiplexer. The trims in use are the top's trim bus (the calibration's code registers, clk_word
  // registers): each code is gated by its own decode of
  // the read (rd and its address, both early in the word cycle), the 28 gated codes are ORed and the result
  // is ORed into reg_rdata's next value after its hold multiplexer, so that the trim bus meets an AND, an OR
  // tree and one OR (kept from when the bus was a clk_cap register read as a one-capture-cycle crossing; the
  // first cut's selection went through the address case and the read enable, 0.55 ns)
  logic [27:0] trim_hit;
  logic [5:0]  trim_sel;
  always_comb begin
    trim_sel = 6'd0;
    for (int c = 0; c < 28; c++) begin
      trim_hit[c] = rd && (reg_addr == 8'(8'h40 + c));
      trim_sel = trim_sel | (trim_used[6*c +: 6] & {6{trim_hit[c]}});
    end
  end

  logic [15:0] rmux;
  always_comb begin
    rmux = 16'd0;
    case (reg_addr)
      8'h00: rmux = {7'd0, leak_en, tap_freeze, trim_ovr, zero_force, cal_force, span_force, span_host,
                     ctle_long};
      8'h02: rmux = {12'd0, mm_k};
      8'h03: rmux = {6'd0, cal_window};
      8'h04: rmux = to_cal;
      8'h05: rmux = to_phase;
      8'h06: rmux = to_span;
      8'h07: rmux = adapt_words;
      8'h08: rmux = to_lock;
      8'h09: rmux = to_check;
      8'h0A: rmux = phase_win;
      8'h0B: rmux = span_words;
      8'h0C: rmux = check_words;
      8'h0D: rmux = {scan_hi, scan_lo};
      8'h0E: rmux = {scan_step, scan_words};
      8'h0F: rmux = to_scan;
      8'h10: rmux = {3'd0, restored, cal_busy, span_used, prbs_lock, cal_failed, cal_done, fail, done, step};
      8'h11: rmux = {7'd0, fail_index, cause};
      8'h12: rmux = unreach[15:0];
      8'h13: rmux = {4'd0, unreach[27:16]};
      8'h14: rmux = err_count[15:0];
      8'h15: rmux = err_count[31:16];
      8'h16: rmux = bit_count[15:0];
      8'h17: rmux = bit_count[31:16];
      8'h18: rmux = {{8{phase_code[7]}}, phase_code};
      8'h19: rmux = words[15:0];
      8'h1A: rmux = words[31:16];
      8'h1B: rmux = {{11{mm_acc[4]}}, mm_acc};
      8'h1C: rmux = {{8{mm_m[7]}}, mm_m};
      8'h1D: rmux = {16{mm_m[7]}};
      8'h1E: rmux = {{8{ph_off[7]}}, ph_off};
      8'h1F: rmux = {7'd0, scan_run};
      8'h20, 8'h21, 8'h22, 8'h23, 8'h24: rmux = sext8(taps[8*(reg_addr[2:0]) +: 8]);
      8'h25: rmux = sext8(d1);
      8'h26: rmux = lost_count[15:0];
      8'h27: rmux = lost_count[31:16];
      8'h30, 8'h31, 8'h32, 8'h33, 8'h34: rmux = sext8(tapw[8*(reg_addr[2:0]) +: 8]);
      8'h35: rmux = sext8(d1w);
      default: rmux = 16'd0;                    // 0x40..0x5B: trim_sel, ORed in below
    endcase
  end

  function automatic logic [15:0] sext8(input logic [7:0] x);
    return {{8{x[7]}}, x};
  endfunction

  function automatic logic [15:0] sext6(input logic [5:0] x);
    return {{10{x[5]}}, x};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= 16'd0;
    else        reg_rdata <= (rd ? rmux : reg_rdata) | sext6(trim_sel);
  end
endmodule
