// SPDX-License-Identifier: Apache-2.0
`timescale 1ps/1ps
// idryx_prbs7: PAM4 PRBS7 generator (16 symbols a word) and self-synchronising checker, on clk_word.
//
// PRBS7 as model/prbs.py: Fibonacci LFSR x^7 + x^6 + 1, state bit 6 the oldest; a step outputs
// b = state[6] ^ state[5] and shifts it in at bit 0. Bits pair up MSB first into symbols, 32 bits a word
// (symbol j = bits 2j, 2j+1 of the word), Gray map 00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3, i.e. the level index
// is {msb, msb ^ lsb} and back msb = idx[1], lsb = idx[1] ^ idx[0].
// Generator: gen_sym = the next 16 symbols from gen_state_q; on each clock with gen_en the state advances
//   32 steps. gen_load puts gen_seed (nonzero) into the state. Reset state 0x7F (model/prbs.py's default
//   seed), so gen_sym after reset is prbs7_symbols(16)[...] of seed 0x7F, word by word.
// Checker, on each clock with chk_valid (a word of 16 decisions on chk_sym): r = the word's 32 bits;
//   p = the 32 bits predicted from chk_state_q; mism = popcount(p ^ r).
//   Unlocked: it loads its state from the received bits (the LFSR state after r[25..31]:
//     state = {r25, r26, ..., r31}, bit 6 = r25) and locks on the first later word whose 32 predicted bits
//     all match, from a nonzero state (an all-zero input can't lock it).
//   Locked: it predicts from its own state (errors are not fed back, so one wrong bit counts once), adds
//     mism to err_count and 32 to bit_count (both saturating), and drops the lock on a word with more than
//     LOSS = 8 wrong bits of 32 (a random stream gives 16), reloading from that word.
//   Lost lock: a word that it sees (chk_valid) while unlocked after it has been locked once is counted in
//   lost_count (saturating), since its errors reach neither err_count nor bit_count: the words after the
//   one that drops the lock, up to and including the word on which it locks again. So every wrong bit of
//   the stream from the first lock on is either in err_count or inside a word that lost_count counts; a
//   zero lost_count means that err_count and bit_count cover every word from the first lock on. The words
//   before the first lock (its seed and lock words) are not lost-lock words.
//   clear zeroes the three counters (the lock stays) and restarts "locked once" from the lock in force.
// Reset: gen state 0x7F, unlocked, not primed, not locked once, counters 0. The checker's state has no
//   reset: it is data, loaded from the received bits on the first word after reset (not primed), before
//   any word reads it.
// Widths: state 7 bits; a word 32 bits (16 symbols x 2); mism 0..32 fits 6 bits; err_count, bit_count and
//   lost_count 32 bits (bit_count saturates after 4.29e9 bits, 0.27 s at 16 Gb/s). lost_count's increment
//   is a prefix of ANDs from its own register (no adder chain), in parallel with the checker's count.
module idryx_prbs7 (
  input  logic        clk,           // clk_word
  input  logic        rst_n,
  // generator
  input  logic        gen_en,
  input  logic        gen_load,
  input  logic [6:0]  gen_seed,
  output logic [31:0] gen_sym,       // 16 level indices, gen_sym[2*j +: 2]
  // checker
  input  logic        chk_valid,
  input  logic [31:0] chk_sym,       // 16 decided level indices
  input  logic        clear,
  output logic        lock,
  output logic [31:0] err_count,
  output logic [31:0] bit_count,
  output logic [31:0] lost_count     // words seen unlocked after the first lock (since reset or clear)
);
  localparam logic [5:0] LOSS = 6'd8;

  // 32 steps of the LFSR: the bits and the state after
  function automatic logic [38:0] run32(input logic [6:0] st);   // {state after, bits[31:0] (bit 0 first)}
    logic [6:0]  s;
    logic [31:0] b;
    s = st;
    for (int n = 0; n < 32; n++) begin
      b[n] = s[6] ^ s[5];
      s = {s[5:0], b[n]};
    end
    return {s, b};
  endfunction

  function automatic logic [31:0] bits_to_sym(input logic [31:0] b);
    logic [31:0] o;
    for (int j = 0; j < 16; j++) o[2*j +: 2] = {b[2*j], b[2*j] ^ b[2*j + 1]};
    return o;
  endfunction

  function automatic logic [31:0] sym_to_bits(input logic [31:0] s);
    logic [31:0] o;
    for (int j = 0; j < 16; j++) begin
      o[2*j]     = s[2*j + 1];                     // msb
      o[2*j + 1] = s[2*j + 1] ^ s[2*j];            // lsb
    end
    return o;
  endfunction

  // ---------------------------------------------------------------- generator
  logic [6:0]  gen_state_q;
  logic [38:0] gen_run;
  assign gen_run = run32(gen_state_q);
  assign gen_sym = bits_to_sym(gen_run[31:0]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        gen_state_q <= 7'h7F;
    else if (gen_load) gen_state_q <= gen_seed;
    else if (gen_en)   gen_state_q <= gen_run[38:32];

  // ---------------------------------------------------------------- checker
  logic [6:0]  chk_state_q;
  logic        primed_q;
  logic        seen_q;             // locked once since reset or the last clear
  logic [31:0] rbits;
  logic [38:0] chk_run;
  logic [5:0]  mism;
  logic [6:0]  loaded;
  assign rbits   = sym_to_bits(chk_sym);
  assign chk_run = run32(chk_state_q);
  // mism: the number of ones of the 32 mismatches, as a balanced tree (the first cut's serial count set
  // the checker's cycle), for the loss of the lock (more than LOSS); the lock and the count read the
  // mismatches themselves (below)
  always_comb begin
    logic [31:0] x;
    logic [1:0]  s1 [16];
    logic [2:0]  s2 [8];
    logic [3:0]  s3 [4];
    logic [4:0]  s4 [2];
    x = chk_run[31:0] ^ rbits;
    for (int k = 0; k < 16; k++) s1[k] = {1'b0, x[2*k]} + {1'b0, x[2*k + 1]};
    for (int k = 0; k < 8; k++)  s2[k] = {1'b0, s1[2*k]} + {1'b0, s1[2*k + 1]};
    for (int k = 0; k < 4; k++)  s3[k] = {1'b0, s2[2*k]} + {1'b0, s2[2*k + 1]};
    for (int k = 0; k < 2; k++)  s4[k] = {1'b0, s3[2*k]} + {1'b0, s3[2*k + 1]};
    mism = {1'b0, s4[0]} + {1'b0, s4[1]};
    for (int i = 0; i < 7; i++) loaded[6 - i] = rbits[25 + i];
  end

  // err_count + mism: the low six bits and the 32 mismatches as one sum of 33 operands (Yosys's multi-operand
  // adder: a carry-save tree with the six bits in it and one short final adder), its carry out picking the
  // upper 26 bits or their increment, formed from the register alone (a prefix of ANDs) beside the sum.
  // Why one sum: the popcount first and then a six-bit adder put two carry chains in series, 10 of the
  // kit's full-adder cells deep (the flow's adder map) after the DFE's register, -15 ps at the slow corner
  // after the global route (the first cut's 32-bit adder, before, was a chain of half-adder cells, 2.3 ns).
  function automatic logic [25:0] inc26(input logic [25:0] x);
    logic [25:0] f;
    f[0] = 1'b1;
    for (int i = 1; i < 26; i++) f[i] = &(x | ~26'((1 << i) - 1));   // &x[i-1:0]
    return x ^ f;
  endfunction
  function automatic logic [31:0] inc32(input logic [31:0] x);
    logic [31:0] f;
    f[0] = 1'b1;
    for (int i = 1; i < 32; i++) f[i] = &(x | ~32'((64'd1 << i) - 64'd1));   // &x[i-1:0]
    return x ^ f;
  endfunction
  logic [31:0] err_next;
  logic [6:0]  err_lo;
  always_comb begin
    logic [31:0] x;
    x = chk_run[31:0] ^ rbits;
    err_lo = 7'(err_count[5:0]);
    for (int i = 0; i < 32; i++) err_lo = err_lo + 7'(x[i]);
  end
  assign err_next = {err_lo[6] ? inc26(err_count[31:6]) : err_count[31:6], err_lo[5:0]};

  // unlocked: this word locks it (all 32 bits predicted from a nonzero state); locked: this word drops it
  wire lock_now = primed_q && (chk_run[31:0] == rbits) && chk_state_q != 7'd0;    // mism = 0
  wire loss_now = mism > LOSS;

  // the checker's state: data (see Reset in the header), no reset
  always_ff @(posedge clk)
    if (chk_valid) begin
      if (!lock) chk_state_q <= lock_now ? chk_run[38:32] : loaded;
      else       chk_state_q <= loss_now ? loaded : chk_run[38:32];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      primed_q    <= 1'b0;
      lock        <= 1'b0;
      err_count   <= 32'd0;
      bit_count   <= 32'd0;
      lost_count  <= 32'd0;
      seen_q      <= 1'b0;
    end else begin
      // locked once: from a word seen locked on (clear restarts it from the lock in force)
      seen_q <= clear ? lock : (seen_q | lock);
      if (chk_valid) begin
        if (!lock) begin
          if (lock_now) lock <= 1'b1;
          primed_q <= 1'b1;
        end else if (loss_now)
          lock <= 1'b0;
      end
      if (clear) begin
        err_count <= 32'd0;
        bit_count <= 32'd0;
      end else if (chk_valid && lock) begin
        // saturating: a count above 2^32 - 33 (bits 31..5 all ones) goes to all ones
        err_count <= (&err_count[31:5]) ? 32'hFFFF_FFFF : err_next;
        bit_count <= (&bit_count[31:5]) ? 32'hFFFF_FFFF : bit_count + 32'd32;
      end
      if (clear)
        lost_count <= 32'd0;
      else if (chk_valid && !lock && seen_q && !(&lost_count))
        lost_count <= inc32(lost_count);
    end
endmodule
