// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_capture: the 2 GHz capture of the 28 latch bits, bubble correction to 3-bit codes, 4:1 assembly into
// 16-symbol words, and the divide-by-4 word clock.
//
// Function (contract "Time and words"):
//   - every rising edge of clk_cap takes the latch bits therm[27:0] (therm[7*s+i]: slice s = symbol 4m+s,
//     comparator i, bit 0 the lowest threshold), with the capture cycle index c = ph (0..3) at that edge:
//     their codes' half-sums into half_q (below) and comparator k's bit of each slice into kbit_q (the raw
//     word, below);
//   - each slice's 7 bits become a code 0..7 by the 3-input-majority bubble correction of
//     model/measure.py:therm_to_code: m_i = maj(b_{i-1}, b_i, b_{i+1}), b_{-1} = 1, b_7 = 0, code = sum m_i
//     (the sum is a full-adder tree split at the register: the majority and the tree's first level are
//     taken ahead of it and registered in half_q; its last level is taken in the word domain, between word_q
//     and codes);
//   - the four slices' half-sums of cycle c are symbols 4c..4c+3 of the word; after cycle 3 the whole word
//     of half-sums is copied into word_q (clk_cap domain), which then holds still for four clk_cap cycles;
//   - clk_word = ph[1], the top bit of the 2-bit cycle counter (a flop output, 50 % duty, 500 MHz). It rises
//     one clk_cap cycle after word_q is written and three before the next write, so the clk_word flops
//     that read word_q see it settled (one 500 ps cycle of set-up, three of hold);
//   - codes (clk_word domain) <= the codes of word_q's 16 half-sums (the tree's last level) on each rising
//     clk_word; word_valid goes high with the first word
//     assembled after reset and stays high (every clk_word cycle carries a new word).
//   - the raw word: of the same four capture cycles' latch bits, uncoded, only the ones that the offset
//     calibration (idryx_offset_cal, clk_word domain) counts, comparator k's decision of each slice. ksel is
//     that block's one-hot comparator register (line k; 0 when idle, and then every selected bit is 0); each
//     edge takes kbit_q[s] = |(therm[7*s +: 7] & ksel) with half_q, the word buffer keeps capture cycles
//     0..2 in rbuf_q, and raw_q takes the whole word with word_q (raw_q[4*t + s]: comparator k's decision of
//     slice s in capture cycle t = 0..3 of the word), so that the calibration counts comparator k's four
//     decisions of a word in each slice. raw_q is a clk_cap register read only by clk_word flops, with
//     word_q's timing (written one capture cycle before clk_word rises, then held for four capture cycles).
//     ksel is a clk_word register read here at 2 GHz: a ksel written at a word edge E is in force at kbit_q
//     from the next clk_cap edge on in simulation, and from the second one on in the routed design (the
//     word clock's tree lies behind the divider; flow/constraint.sdc gives this crossing two capture
//     cycles of setup), so every raw word that the calibration registers from E + 2 on is selected with it
//     alone (its latch bits taken 3 capture cycles after E and later). The calibration
//     changes ksel only together with its k, at a comparator's end, and counts no word in the SETTLE_K = 10
//     words after that change, far more than this path's latency; so the words that it counts hold the
//     same decisions as a selection of comparator k from all 28 latch bits in the word domain.
// Latency: the therm of capture cycle 0 of a word (the first clk_cap edge after reset is cycle 0 of word 0)
// reaches `codes` at the sixth clk_cap edge after it (edge E: half_q; E+1..E+3: the word buffer; E+4:
// word_q; E+5: clk_word rises and codes is written); its selected bits reach raw_q at E+4 the same way (E:
// kbit_q; E+1: rbuf_q; E+4: raw_q).
// Reset: rst_n is the clk_cap domain's reset (asynchronous assert; its release synchronous to clk_cap,
// done by the top's synchroniser): it resets the control flops of the 2 GHz side (ph, slot_q, run_q,
// full_q). rst_word_n is the clk_word domain's reset (released synchronously to clk_word by the top's
// synchroniser): it resets word_valid, the one clk_word control flop here, so that no reset path crosses
// between the two clocks. The data flops (half_q, kbit_q, the word buffers, word_q, raw_q and codes) have
// no reset: nothing reads them before the flag that says they hold a word (full_q, word_valid) and the word
// domain leaves reset only after codes holds a captured word (clk_word is held low in reset and first rises two
// clk_cap cycles after the release of rst_n; rst_word_n follows two clk_word cycles later). ksel is 0 from
// the reset until a calibration (idryx_offset_cal's reset clears it), and with it every selected bit.
// Widths: therm 28 = 4 slices x 7 comparators; codes 48 = 16 symbols x 3 bits (codes[3*j +: 3] symbol j);
// ph 2 bits (four cycles a word); half_q 20 bits (5 a slice); buf_q 60 bits = the half-sums of symbols 0..11
// of the word being assembled; word_q 80 bits = the word's 16 half-sums; ksel 7 bits (one a comparator
// index); kbit_q 4 bits (one a slice); rbuf_q 12 bits = the selected bits of capture cycles 0..2 of that
// word; raw 16 bits = 4 capture cycles x 4 slices.
module idryx_capture (
  input  logic        clk_cap,     // 2 GHz capture clock
  input  logic        rst_n,       // clk_cap-domain reset, active low
  input  logic        rst_word_n,  // clk_word-domain reset, active low
  input  logic [27:0] therm,       // SR-latch bits, therm[7*s + i]
  input  logic [6:0]  ksel,        // the calibration's one-hot comparator lines (clk_word register, 0 idle)
  output logic        clk_word,    // clk_cap / 4
  output logic [47:0] codes,       // the word's 16 codes (clk_word domain)
  output logic        word_valid,  // codes holds a word captured after reset (clk_word domain)
  output logic [15:0] raw          // comparator k's bits of the word, raw[4*t + s] (clk_cap register raw_q)
);
  logic [1:0]  ph;                 // cycle counter: the capture cycle index of the edge's therm
  logic [3:0]  slot_q;             // the cycle index of half_q and kbit_q, one-hot (slot_q[c]: cycle c)
  logic        run_q;              // slot_q counts from the second edge after reset (it follows ph)
  logic [19:0] half_q;             // the latch bits' codes' half-sums (for the codes)
  logic [3:0]  kbit_q;             // comparator k's bit of each slice, taken with half_q (the raw word)
  logic [59:0] buf_q;              // half-sums, buf_q[5*j +: 5] symbol j
  logic [79:0] word_q;             // the word's half-sums, word_q[5*j +: 5] symbol j
  logic [11:0] rbuf_q;             // the selected bits of capture cycles 0..2 of the word being assembled
  logic [15:0] raw_q;              // the whole word's selected bits, written with word_q
  logic        full_q;             // word_q holds a whole word

  // the 3-input majority bubble correction of one slice's latch bits (ahead of the register)
  function automatic logic [6:0] therm_maj(input logic [6:0] b);
    logic [8:0] e;                 // e[0] = b_{-1} = 1, e[1..7] = b_0..b_6, e[8] = b_7 = 0
    logic [6:0] m;
    e = {1'b0, b, 1'b1};
    for (int i = 1; i <= 7; i++) m[i-1] = (e[i-1] & e[i]) | (e[i-1] & e[i+1]) | (e[i] & e[i+1]);
    return m;
  endfunction

  // the number of ones of the seven majority bits, as a tree of full adders written out, split at the
  // register: the first two full adders (m0..m2 and m3..m5 side by side) ahead of it, with the majority,
  // where the latch bits leave 60 % of the capture cycle and the capture clock's tree delay; one full adder
  // on their sums and the seventh bit and one on the three carries in the word domain, between word_q and
  // codes. The registered half-sum is {m6, c2, s2, c1, s1}; the word buffer takes it as it is. Why the last
  // level is not at 2 GHz: after the word buffer's write it was two of the kit's full-adder cells (the flow's
  // adder map) and their weak outputs, -13 ps at the slow corner after placement; the crossing from word_q
  // to codes has a capture cycle of set-up and about 760 ps of slack there.
  function automatic logic [4:0] ones7_first(input logic [6:0] m);
    logic s1, c1, s2, c2;
    s1 = m[0] ^ m[1] ^ m[2];
    c1 = (m[0] & m[1]) | (m[0] & m[2]) | (m[1] & m[2]);
    s2 = m[3] ^ m[4] ^ m[5];
    c2 = (m[3] & m[4]) | (m[3] & m[5]) | (m[4] & m[5]);
    return {m[6], c2, s2, c1, s1};
  endfunction

  function automatic logic [2:0] ones7_last(input logic [4:0] h);
    logic s1, c1, s2, c2, m6, c3;
    {m6, c2, s2, c1, s1} = h;
    c3 = (s1 & s2) | (s1 & m6) | (s2 & m6);
    return {(c1 & c2) | (c1 & c3) | (c2 & c3), c1 ^ c2 ^ c3, s1 ^ s2 ^ m6};
  endfunction

  logic [19:0] half;               // the half-sums of the latch bits now at the port, half[5*s +: 5]
  always_comb
    for (int s = 0; s < 4; s++)
      half[5*s +: 5] = ones7_first(therm_maj(therm[7*s +: 7]));

  logic [3:0]  kbit;               // comparator k's latch bit of each slice now at the port (0 when ksel = 0)
  always_comb
    for (int s = 0; s < 4; s++)
      kbit[s] = |(therm[7*s +: 7] & ksel);

  // control (clk_cap domain)
  always_ff @(posedge clk_cap or negedge rst_n)
    if (!rst_n) begin
      ph      <= 2'd0;
      slot_q  <= 4'b0001;
      run_q   <= 1'b0;
      full_q  <= 1'b0;
    end else begin
      ph      <= ph + 2'd1;
      // slot_q = ph one edge late, counted on its own so that no data path reads ph[1], the word clock;
      // kept one-hot (a ring of four flops), so that each of the word buffer's write enables is a flop's
      // output and no decode stands between the counter and the 40 to 160 flops that it enables (the
      // binary counter's decode, fanning out to them, was the worst setup path at the slow corner)
      run_q   <= 1'b1;
      slot_q  <= run_q ? {slot_q[2:0], slot_q[3]} : 4'b0001;
      if (slot_q[3]) full_q <= 1'b1;        // the first slot 3 after reset closes word 0
    end

  // data (clk_cap domain, no reset)
  always_ff @(posedge clk_cap) begin
    half_q  <= half;
    kbit_q  <= kbit;
    if (slot_q[0]) begin buf_q[19:0]  <= half_q; rbuf_q[3:0]  <= kbit_q; end
    if (slot_q[1]) begin buf_q[39:20] <= half_q; rbuf_q[7:4]  <= kbit_q; end
    if (slot_q[2]) begin buf_q[59:40] <= half_q; rbuf_q[11:8] <= kbit_q; end
    if (slot_q[3]) begin
      word_q <= {half_q, buf_q};
      raw_q  <= {kbit_q, rbuf_q};
    end
  end

  assign clk_word = ph[1];
  assign raw      = raw_q;

  // clk_word domain: the word (data, no reset) and its flag (control, the word domain's reset)
  always_ff @(posedge clk_word)
    for (int j = 0; j < 16; j++) codes[3*j +: 3] <= ones7_last(word_q[5*j +: 5]);

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) word_valid <= 1'b0;
    else             word_valid <= full_q;
endmodule
