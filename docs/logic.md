# Idryx logic: control, registers, top and the self-checking bench

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, listed in dependency order in
`rtl/files.f`. This page covers the control and the top: `idryx_offset_cal`, `idryx_train`, `idryx_regs`,
`idryx_rx`, the co-simulation driver `model/cosim.py` and the command bench `logic` (`benches/logic_bench.py`).
The datapath (capture, FFE, DFE, sign-sign LMS, PRBS7, Mueller-Muller) is described in
`docs/equaliser.md` and in each module's header.

## Top `idryx_rx`: ports and clocks

| Port | Dir | Width | Clock | What |
|---|---|---|---|---|
| `clk_cap` | in | 1 | | 2 GHz capture clock (500 ps) |
| `rst_n` | in | 1 | async | reset, active low |
| `therm` | in | 28 | clk_cap | SR-latch bits, `therm[7*s+i]` = slice s, comparator i (bit 0 the lowest threshold) |
| `clk_word` | out | 1 | | clk_cap / 4, 500 MHz, made in `idryx_capture` |
| `ctle_long` | out | 1 | clk_word | CTLE setting (register CTRL, reset 1 = long) |
| `span` | out | 2 | clk_word | ladder span code: the sequencer's choice, or the host's when forced |
| `ladder_zero` | out | 1 | clk_word | 1 only when the host sets CTRL.zero (the calibration keeps the ladder at the span in use) |
| `th_cal` | out | 1 | clk_word | 1 during calibration (or when the host sets CTRL.cal): the track-and-holds' followers take the calibration pair |
| `cal_ksel` | out | 7 | clk_word | the calibration pair's one-hot comparator lines (cal_ref's ksel0..6): line k puts the pair at comparator k's own target at the span in use; 0 outside the calibration |
| `trim` | out | 168 | clk_word | `trim[6*c +: 6]`, c = 7*s+i, two's complement: the calibration's code registers, the one trim register (the calibration and the host's TRIM writes load it) |
| `phase_code` | out | 8 signed | clk_word | the sampling phase, UI/64 steps, positive = later: the Mueller-Muller loop's code plus the phase scan's offset (SCAN_OFF), saturated to -128..127 |
| `train_done` | out | 1 | clk_word | the sequencer passed its error-free check |
| `train_fail` | out | 1 | clk_word | a step failed (cause in the CAUSE register) |
| `reg_en`, `reg_we`, `reg_addr[7:0]`, `reg_wdata[15:0]` | in | | clk_word | register port, sampled on the rising edge of clk_word |
| `reg_rdata` | out | 16 | clk_word | loaded on the rising edge that samples a read (reg_en = 1, reg_we = 0), held until the next read |

Resets: `rst_n` asserts asynchronously everywhere and is released through a two-flop synchroniser in each
domain (clk_cap first; clk_word starts to toggle when the divider leaves reset, then its own synchroniser
releases the word domain). Each domain's control flops take their own domain's reset, the capture stage's
word-domain flag `word_valid` included, so no reset path crosses between the clocks; the pure data flops
(the capture stage's latch, half-sum, word and raw registers, `codes`, and the word pipeline's data
registers) have none, since nothing reads them before their valid flag (the reset test: no output unknown
after reset in Icarus, none that differs from Icarus's in Verilator at eight seeds). Nor do the data of the control and of the LMS, each written before anything reads it
(each module's header, paragraph "Reset", names them): the calibration's selected decisions, balances and
magnitudes, the sequencer's window extremes, span counts, error snapshot, scan runs and time-out bounds,
the PRBS7 checker's state, and 3t of each tap, 3*d1 and the outer-level flag. The taps in
force and d1 keep their reset, as the register block may read them (TAP0..4, D1) in the first word after
reset; the reset test reads those registers only after the host's first writes, some 70 words after the
release of `rst_n`, so it does not see them (the taps' reset taken out in a trial with the earlier reset test,
which read them some 32 words after the release: 0 unknown outputs). The calibration's codes (the trims), the
register block's settings and `reg_rdata`, the sequencer's control, flags and outputs keep theirs; a planted
bug takes the codes' reset out (`tests/faults/offset_cal_trims_without_reset.patch`, applied to a copy of
`rtl/` by `tests/test_fault_patches.py`), and the reset test then counts 168 unknown outputs, the trim bits
(the earlier reset test counted 184, the 16 of `reg_rdata` too; the present one reads TRIM0..27 only after
the host has written them), and in Verilator 172 output bits differ from Icarus's. The capture stage (`idryx_capture`) is the only logic at 2 GHz: it passes the
word's raw latch bits to `idryx_offset_cal`, which runs in the word domain: only comparator k's bit of each
slice, selected at 2 GHz with the calibration's one-hot `cal_ksel` (4 a capture cycle, four cycles: `raw_q`, a
clk_cap register written with the word's codes and held for four capture cycles; all 0 while `cal_ksel` is 0).
The calibration changes `cal_ksel` only with k and counts no word in the 10 settle words after each change,
so every word that it counts holds the decisions that a selection of comparator k from all 28 latch bits in
the word domain would give. The capture stage's code sum is split at its first register (the majority and
the first full adders ahead of it, where the latch bits leave time; the design-failure note "Logic: the
capture stage's code sum at 2 GHz after ABC's area mapping").

## Register map (`rtl/idryx_regs.sv`)

Signed values read sign-extended to 16 bits; unused addresses and bits read 0; writes to read-only
registers are ignored. The map's one source is `model/regmap.py`: the table below is generated from it
(`make regmap`), the co-simulation and the cocotb tests take their addresses and fields from it, and
`tests/test_regmap.py` checks the RTL's decode, read multiplexer and reset values, this table and the Python
users against it.

<!-- generated register map: begin -->
Generated by `docs/make_regmap.py` from `model/regmap.py`, the one source of the register map (`make regmap`); do not edit by hand.

| Address | Name | Fields: reset value | Access | Description |
|---|---|---|---|---|
| 0x00 | CTRL | [0] ctle_long (1: the CTLE's long setting): 1; [2:1] span (the host's span code): 3; [3] span_force (the host's span is in use: no span search): 0; [4] cal (th_cal forced to 1): 0; [5] zero (ladder_zero forced to 1): 0; [6] trim_override (the calibration is skipped: the codes written to TRIM0..27 stay in use): 0; [7] tap_freeze (no adaptation): 0; [8] leak (the LMS leak toward the reset taps): 1 | rw | the lane's and the sequencer's settings |
| 0x01 | CMD | [0] restart (the sequencer starts again from its first step): 0; [1] tap_load (the equaliser loads TAPW0..4 and D1W): 0 | w | one-word pulses; reads 0 |
| 0x02 | MM_K | [3:0] mm_k (0 acts as 1): 8 | rw | K of the Mueller-Muller loop |
| 0x03 | CAL_WINDOW | [9:0] cal_window (0 acts as 1): 64 | rw | W, counted capture cycles of a calibration window |
| 0x04 | TO_CAL | [15:0] to_cal (words): 1024 | rw | time-out of the calibration step (each step's time-out is at least the longest duration that its own settings give it) |
| 0x05 | TO_PHASE | [15:0] to_phase (words): 2048 | rw | time-out of the phase lock |
| 0x06 | TO_SPAN | [15:0] to_span (words): 512 | rw | time-out of the span step |
| 0x07 | ADAPT_WORDS | [15:0] adapt_words (words): 1024 | rw | duration of adaptation (its time-out) |
| 0x08 | TO_LOCK | [15:0] to_lock (words): 256 | rw | time-out of the PRBS lock |
| 0x09 | TO_CHECK | [15:0] to_check (words): 3072 | rw | time-out of the error-free check |
| 0x0A | PHASE_WIN | [15:0] phase_win (words): 64 | rw | window of the phase lock test |
| 0x0B | SPAN_WORDS | [15:0] span_words (words): 32 | rw | words counted at each span code |
| 0x0C | CHECK_WORDS | [15:0] check_words (words of 32 bits): 1024 | rw | the error-free check's window |
| 0x0D | SCAN_WIN | [7:0] lo (signed): -56; [15:8] hi (signed): 56 | rw | the phase scan's window: signed offsets from the lock, UI/64 |
| 0x0E | SCAN_CFG | [11:0] words (words counted a scan position, 0 acts as 1): 16; [15:12] step (codes between positions, 0 acts as 1): 2 | rw | the phase scan's positions |
| 0x0F | TO_SCAN | [15:0] to_scan (words): 2048 | rw | time-out of the phase scan, the wait for the checker's lock included |
| 0x10 | STATUS | [3:0] step (the sequencer's step); [4] done; [5] fail; [6] cal_done (calibration done); [7] cal_failed (calibration failed); [8] prbs_lock; [10:9] span_used (the span in use); [11] cal_busy (calibration running); [12] restored (the check restored the reset taps) | r | the sequencer's state; the calibration flags are the calibration block's live flags |
| 0x11 | CAUSE | [3:0] cause (the failure cause); [8:4] fail_index (the unreachable comparator's index, cause 1) | r | why training failed |
| 0x12, 0x13 | UNREACH_LO, _HI | UNREACH_LO: [15:0] unreach (comparators 0..15); UNREACH_HI: [11:0] unreach (comparators 16..27) | r | unreachable mask |
| 0x14, 0x15 | ERR_LO, _HI | ERR_LO: [15:0] lo; ERR_HI: [15:0] hi | r | the PRBS7 checker's bit errors, 32 bits |
| 0x16, 0x17 | BITS_LO, _HI | BITS_LO: [15:0] lo; BITS_HI: [15:0] hi | r | the checker's bits compared, 32 bits |
| 0x18 | PHASE | [7:0] phase_code (signed) | r | the phase code in use: the loop's code + SCAN_OFF |
| 0x19, 0x1A | WORDS_LO, _HI | WORDS_LO: [15:0] lo; WORDS_HI: [15:0] hi | r | words from reset (or restart) to done or failure |
| 0x1B | MM_ACC | [4:0] mm_acc (signed) | r | the Mueller-Muller loop's accumulator |
| 0x1C, 0x1D | MM_M_LO, _HI | MM_M_LO: [7:0] m (signed); MM_M_HI: [15:0] m_sign (every bit: the sign of M) | r | the last word's detector sum M (8-bit signed, \|M\| <= 96), sign-extended to 32 bits |
| 0x1E | SCAN_OFF | [7:0] ph_off (signed) | r | the scan's phase offset in use: PHASE = the loop's code + it |
| 0x1F | SCAN_RUN | [8:0] scan_run | r | the last scan's longest run of clean positions |
| 0x20..0x24 | TAP0..TAP4 | [7:0] tap (signed) | r | the FFE taps in use (TAP1 the main tap, 64 = 1.0) |
| 0x25 | D1 | [7:0] d1 (signed) | r | the DFE tap in use |
| 0x26, 0x27 | LOST_LO, _HI | LOST_LO: [15:0] lo; LOST_HI: [15:0] hi | r | the checker's lost-lock words, 32 bits, saturating: words seen unlocked after its first lock since reset or the last clear, whose errors are in neither ERR nor BITS |
| 0x30..0x34 | TAPW0..TAPW4 | [7:0] tapw (signed): 0, 64, 0, 0, 0 | rw | FFE tap values for tap_load |
| 0x35 | D1W | [7:0] d1w (signed): 0 | rw | the DFE tap value for tap_load |
| 0x40..0x5B | TRIM0..TRIM27 | [5:0] trim (signed) | rw | read: comparator c's trim code in use; write: the code, into the calibration's code register of that comparator (the one trim register, reset 0), in use from that edge; ignored while the calibration runs |
<!-- generated register map: end -->

The calibration flags in STATUS ([6], [7], [11]) are the calibration block's live flags: they read 1 only
while its step runs. The result stays in CAUSE, UNREACH and the TRIM registers. CTRL.cal forces th_cal = 1
with cal_ksel at 0 (the pair then has no line selected); CTRL.zero collapses the ladder (ladder_zero = 1):
both are the host's, the calibration uses neither.

The host's trims (TRIM0..27, CTRL.trim_override): there is one trim register, the calibration's code
registers (clk_word). A host write of TRIMc loads comparator c's code on that edge and it is in use at once;
while the calibration runs, such a write is ignored. With trim_override = 1 the sequencer skips every
calibration (the first and the one at a new span), so the host's codes stay, one set for every span; with it
cleared, the next calibration (a restart, or a new span) replaces them. There is no second set to go back
to: the first cut's separate override registers and their 168-bit multiplexer are gone (cocotb tests
`trim_writes_and_override` on idryx_rx and `trims_write_strobe_and_read_back` on idryx_regs).

## Offset calibration (`rtl/idryx_offset_cal.sv`)

Each comparator is trimmed at its own reference (the design note "Calibration of each comparator at its own
reference"): while the sequencer calibrates, th_cal = 1 (the track-and-holds' followers take the calibration
pair instead of the CTLE's output), ladder_zero = 0 (the ladder at the span in use) and `cal_ksel` one-hot at
k puts the pair at comparator k's target at that span, V_k(N) = T_k(N) / G0 at the slice input. Comparator k
then decides the pair against its own reference through everything that the signal passes after the CTLE,
and its decision says on which side of the pair its threshold lies. The block runs in the word domain on the
capture stage's raw word (four decisions a word of comparator k of each slice, which the capture stage
selects with `cal_ksel`), so the capture stage is the only 2 GHz logic.

- For k = 0..6 in turn, comparator k of all four slices is searched at once, with four balance counters
  shared across k (bal = ones − zeros of each slice's comparator k over a window): a successive-approximation
  search of the 6-bit code from the sign bit down, one window a trial bit. In offset binary u = code + 32 the
  trial of bit b sets bit b over the bits already decided; majority ones (bal > 0) means the threshold lies
  below the pair, so the code must rise (a positive code raises the threshold): the bit is kept; majority
  zeros or a tie clears it.
- The nearer code: |bal| of the last kept trial (which is at the search's code u) and of the last cleared
  trial (at u + 1) are kept; after the six bits the block keeps u + 1 when its |bal| is smaller (its
  balance nearer 50 %, the comparator's noise as dither), else u (also on a tie; without noise both read
  |bal| = W). No extra window is needed, as both neighbours of the target were trials, except at the
  bottom end: u = 0 (code −32) is never a trial, so one more window at −32 is counted for the slices that
  need it (the others hold their codes).
- The ends: u = 63 (+31) kept means its decision still asks for a higher code: unreachable (mask bit set,
  code +31). At −32, majority zeros (bal < 0) in the extra window is unreachable (code −32); otherwise the
  nearer of −32 and −31. When k = 6 is done the block ends in `done` or `failed` with the mask and the
  lowest unreachable index, as before (the logic bench's case where calibration can't succeed).
- Windows, in words: settle words, not counted, then N = ceil(W / 4) counted words (W = CAL_WINDOW keeps its
  meaning: W decisions a comparator a window; of the last word only its first W − 4 (N − 1) capture cycles
  count); the window is evaluated in its last counted word. Settle: 10 words after a ksel change (and at the
  start, when th_cal has just switched the followers), because cal_ref's pair recovers in about 15 ns after
  a ksel change (its 1 pF behind at most about 15 kΩ; the cal_ref header), and the first counted decision
  is then sampled 34.5 capture cycles (17 ns) after the change; 3 words after a trim change alone (a code
  reaches the latches within a capture cycle or two; the first counted decision is sampled 6.5 capture
  cycles after it, and the raw word that mixes old and new codes is never counted). The raw word registered
  n words after a change holds decisions sampled 4n − 5.5 to 4n − 2.5 capture cycles after it (the latch
  register, the word buffer, raw_q one capture cycle before clk_word rises).
- Its own checks. The capture stage selects the raw word with ksel over a two-cycle path (the flow's
  constraints give it two capture cycles of setup), so a ksel written at a word edge selects the whole raw
  word registered from the second word edge after it on, and the first word counted after a change of ksel
  is the one registered SETTLE_K words after it: SETTLE_K must be at least 2. A generate-time `$fatal` stops
  the elaboration on a smaller value in Icarus, Verilator and Yosys (read_slang, with the stock flow's own
  options too). In simulation only (guarded by `ifndef SYNTHESIS`, which the stock flow's read_slang
  defines: its synthesised netlist is the same with the check as without, but for the source lines that its
  attributes name), ksel may change only on entry to a comparator's settle step (the start and each next
  index, to comparator k's line) or to 0 outside the run (the end, run = 0); a change elsewhere stops the
  simulation with a `$fatal`, and the cocotb suite that ran it counts its tests failed
  (`tests/test_offset_cal_checks.py` plants both faults on copies of `rtl/`).
- Duration at W = 64 (N = 16): a comparator index takes 10 + 16 + 5 (3 + 16) + 1 = 122 words, 857 words
  for the seven (13 712 symbols, as the closed loop below measured: from 48 to 13 760); the longest, every
  search with its extra window, 7 (10 + 6·3 + 1 + 7N) + 4 = 207 + 49N words from the step's entry:
  991 at W = 64, 12 751 at W = 1023 (the cocotb test at W = 1023 measured 12 751).
- The other comparators keep their codes while k is not theirs; a comparator not yet searched in a pass
  keeps its code of the last pass (0 after reset).
- Size: the 28 code registers (168 flops), four 11-bit balance counters, four pairs of 10-bit magnitudes,
  the 16 selected decisions of the word, the mask and its index, the 7 ksel lines and the window's counters:
  387 flip-flops and 4 239 generic gates in Yosys's own generic synthesis of the block alone
  (`yosys -p "read_slang rtl/idryx_offset_cal.sv; synth -top idryx_offset_cal -flatten; stat"`; not the kit's
  cells, not the flow), in the word domain, in place of the 28 engines at 2 GHz that it replaces (7 688 cells
  and 989 flops in the design review's mapping); the capture stage gains the raw word's 4 + 12 + 16 flops at
  2 GHz (comparator k's bit of each slice, selected there with ksel, its word buffer and `raw_q`).

**A new span.** The thresholds, and so the codes, move with the span. The sequencer calibrates at the span in
use when it starts (the host's, 3 at reset, or the forced one) and again after the second span pass when that
pass keeps a span other than the one calibrated at; the first pass's choice is used by the phase scan with the
codes found at the reset span. So training calibrates at most twice, and a return to the calibrated span
(3 → 2 → 3) needs no second calibration. Why not a bank of codes a span: a bank saves a calibration only on a
return to a span calibrated before; with the calibration at the final choice only, no sequence needs more
calibrations than a bank would (3 → A → B: one calibration when B = 3, two otherwise; a bank needs two for
3 → 2 → 2 too, and three for 3 → 2 → 1), and a bank costs 168 flops a span. The price is that the scan runs at
the first pass's span with the reset span's codes (a code or so apart in the design note's exploration at span
codes 2 and 3), where the first cut ran everything on codes found with the ladder collapsed.

**Training time with it** (RTL in Icarus around the model's lane, long channel, typical corner's block data):
one calibration at W = 64 is 857 words (13 712 symbols). The logic bench's closed loop (lane seed 0x1D2, the
run in the table below) kept span 3, so it calibrated once, and reached train_done at symbol 59 872; the model
bench at tt (`signoff sim signoff/idryx.toml model --corner tt --out build/model`, at commit 733cc3e, its
block simulations at tt, schematic) trained in 59 872 symbols on the long channel and 58 848 on the short
(both span 3), against the specification's 100 000. With a second calibration: the closed loop of the test
`test_closed_loop_calibrates_again_at_a_new_span` (the model's ladder scaled by 1.25, lane seed 7; run
while designing through `model.cosim.run_closed_loop` with the test's inputs; the test itself,
`.venv/bin/python -m pytest -q tests/test_logic.py -k calibrates_again_at_a_new_span`, checks the steps
and the 100 000 symbols and prints no symbol count) kept span 2, calibrated again
from symbol 44 496 to 58 208 and reached train_done at symbol 74 736, error-free. Before the calibration at
the references the logic bench's loop trained in 53 216 to 54 880 symbols.

**The Python procedure** (`model/calibration.py`): the same search, bit-exact (the same trials in the same
order, the same use of the balances, the same codes and mask), on a caller's measurement of the balances,
with the RTL's window words and durations (`longest_words`, `derived_timeout_words`, `step_timeout_words`).
The cocotb tests compare the RTL with it on the block alone (`benches/logic/test_offset_cal.py`) and on
idryx_rx itself (`benches/logic/test_cal_top.py`): a stand-in lane that gives each comparator, while ksel
selects it, m ones (0..4) in the first m capture cycles of every word by its trim code's distance to a
crossing point (on the top the other six latch bits of each slice give the complement of comparator k's, so
that a capture stage that took any other bit than comparator k's counts other decisions), for a set of
crossing points near both ends of the range (reachable and not), on either side
of the middle between two codes (the nearer code in both orders) and at a 50 % balance at an end, with two
unreachable comparators (slice 0's k = 5 at the top and k = 6 at the bottom): the trims, the mask, the
sequencer's cause 1 and index, the ksel steps 0..6 in order and every trial in order agree, at W = 64 and at
W = 13 (a partial last word, which fixes which capture cycles the raw word's slots are).

## Training sequencer (`rtl/idryx_train.sv`)

Time-outs and durations are counted in words (16 symbols) from each step's entry. A step's time-out is
its register's value or, when that is longer, the longest duration that the step's own settings give it on
an input on which it succeeds without delay, derived in the RTL from the same register fields (so that no
legal setting of a duration makes a step time out where it would succeed; the design-failure note "Logic:
fixed time-outs against programmable step durations"):

| Step | Time-out: the longer of | Derived bound | At the reset values |
|---|---|---|---|
| 1 cal | TO_CAL | 211 + 49 N words, N = ceil(W / 4), W = CAL_WINDOW (0 as 1): the longest calibration (seven comparator indices, each 10 settle words, six trials and the extra window of N counted words, 3 settle words before each but the first, one word of choice; its start, end and the word its flag is read: 207 + 49 N) and 4 words; held from the step's first word on, as the block reads W then | 1024 (derived 995; 12 755 at W = 1023) |
| 2 phase | TO_PHASE | 3 PHASE_WIN (0 as 1): the lock is judged from the second window on, one more for the loop to rest | 2048 (derived 192) |
| 3 span | TO_SPAN | 4 (SPAN_WORDS + 6): four codes of 4 + SPAN_WORDS + 1 words, 4 words more | 512 (derived 152) |
| 8 scan | TO_SCAN | TO_LOCK for the lock wait, plus 8 + SCAN_CFG.words for each position, added as it starts | 2048 (derived 256 + 57 x 24 = 1 624) |
| 6 check | TO_CHECK | CHECK_WORDS: one whole window | 3072 (derived 1024) |

Adaptation's duration is its own time-out (ADAPT_WORDS); the lock step has no programmed duration
(TO_LOCK). The step timer is 21 bits (the longest scan with the longest lock wait, 1 115 903 words).
At the longest settings each step ends without a time-out although it outlasts its register's (the
sequencer's cocotb tests: phase 131 070 words, span 262 160, scan 1 050 368, check 65 535; the calibration
at W = 1023 on idryx_rx, every search the longest, 12 751 words against its derived 12 755; and a
calibration that never ends times out at the derived 995 words at W = 64 with TO_CAL = 300, and at 12 755 at
W = 1023). The order is calibrate,
phase lock with the reset taps, span, phase scan, span again (and calibrate again when it keeps a span other
than the one calibrated at), PRBS lock and check with the reset taps, and,
only where the reset taps make an error in that check (or can't lock the checker), adapt, PRBS lock and check
again (step numbers 0, 1, 2, 3, 8, 3, 5, 6, 7, or 0, 1, 2, 3, 8, 3, 5, 6, 4, 5, 6, 7, with a 1 after the
second 3 when the span changed: the scan is step 8 so that the others keep their first-cut numbers):

| Step | What it does | Ends | Fails (cause) |
|---|---|---|---|
| 0 idle | one word after reset or a restart | | |
| 1 cal | th_cal = 1, the ladder at the span in use, cal_ksel from the block: each comparator at its own reference (skipped with trim_override); at the span in use at the start, and again after the second span pass when it keeps another span (then on to 5 lock) | the block's done, read from the 5th word on | 1: the block's failed, with the unreachable comparator's index; 2: the time-out |
| 2 phase | the equaliser is loaded with the reset taps (64 main, the others 0), the Mueller-Muller loop runs | in a PHASE_WIN window, from the second window on, the phase code moved by at most 2 | 3: the time-out |
| 3 span | the phase loop is held; for each span code 0..3: 4 words to settle, SPAN_WORDS words counting the symbols coded 0 or 7; the target is SPAN_WORDS x 16 / 4; keeps, at the first pair of successive codes whose counts lie on either side of the target, the nearer of the two (the lower code on a tie), or, when no pair crosses, code 3 when the counts lie above the target and code 0 when below; skipped when the host forces the span; runs twice, before and after the scan | after code 3 | 4: the time-out |
| 8 scan | the phase loop is held at its lock L; waits for the PRBS7 checker's lock, then steps the phase offset over SCAN_WIN.lo, lo + step, .. up to hi (lo alone when hi < lo); at each position 8 words to settle and SCAN_CFG.words words counted; a position is clean when the checker stayed locked and counted no new bit error in them; the offset goes to the centre of the longest run of clean positions ((first + last) / 2, rounded down; the earlier run on a tie) and stays there | after the last position | 8: no clean position; 9: the time-out (the offset goes back to 0 on both) |
| 4 adapt | sign-sign LMS, the phase loop held; entered only from the reset taps' check (their first error) or lock (no lock in TO_LOCK words) | after ADAPT_WORDS words; the taps are frozen from here on | 5: a tap at +-127 at the end |
| 5 lock | the PRBS7 checker synchronises | checker locked | 6: TO_LOCK words (with the reset taps: adapt instead) |
| 6 check | a CHECK_WORDS window with no new error and the lock held; an error or a lost lock restarts the window. The first error after an adaptation also loads the reset taps, once (STATUS[12]) | a whole window error-free | 7: the time-out |
| 7 done | train_done; the checker's counts are cleared on entry (they then count only after training); the phase loop stays held at the scan's centre | | |

Why this order: every later step reads the comparators, and an untrimmed comparator offset is a large part
of a ladder step (33 mV sigma in the model's draw, `lanespec.CMP_OFFSET_SIGMA_V`, the first cut's estimate;
39.9 mV sigma at zero reference measured in transistors at tt, the StrongARM header's "Range"; untrimmed
errors at the references up to 159.8 mV at tt, the lane bench in the sign-off run of bcee8d2, on the
comparator-offsets page), so calibration comes first. The sampling instant sets the level at the flash that
the span must match, and the phase detector needs only data decisions and their error signs (at the reset
taps the bits of the comparators at +-2 and +-6 delta, the same that the first cut's detector on y read,
times 64: `docs/equaliser.md`, section "Mueller-Muller timing"), which the reset taps and the default span
give on an open eye: so the phase lock comes before the span. The span comes before the
adaptation because sign-sign LMS takes its error signs from the comparators at +-2 and +-6 delta, which
must sit on the data levels. The span statistic: when the outer comparator sits on the outer PAM4 level,
half of the outer symbols (half of all symbols) fall beyond it, a share of 1/4 of all symbols coded 0 or 7.

Why the phase scan (design-failure note "Logic: the Mueller-Muller loop locks at an edge of the short
setting's eye"): the type-A detector rests where the equalised pulse's first pre- and post-cursors are
equal. In the short setting the pulse has no pre-cursor and a flat post-cursor across the open eye, so the
detector's only rest point is at an edge of the eye (late at tt, early at ss). The scan measures the eye
instead: a symbol is in error when its code lies more than one code from the sent level (|v - 2s| >= 3 in
the equaliser's units, s the sent level), which is a decision error, counted by the checker against the
PRBS7 that it predicts. With the reset taps every code lies within one code of its own decision, so the same
test against the decisions would count nothing: the sent symbols are needed, and the checker has them. It
comes after the span search, since the decisions need a span that puts the data slicers between the levels,
and the span search runs again after it, since the level at the flash depends on the sampling instant that
the scan has moved (model, tt, short channel: the hold node's eye is 121 mV at the centre, 83.5 mV at the
edge where the loop locked).
The window's reset values reach an edge some 55 codes from the lock on either side and stay below one UI
(64 codes) a side: the checker locks again on the stream one symbol over, and a run in the neighbouring
symbol's eye (W + h - 64 codes for an eye W codes wide, a lock at its edge and a window of +-h) then stays
shorter than the run of the eye that holds the lock. 16 words (512 bits) a position put the run's ends where
the bit error ratio reaches about 1/512. Reset values: 57 positions of 24 words, 1368 words (21 888 symbols).

Why the loop stays held after the scan: run again, it would pull the phase back to the eye's edge on the
short setting (its rest point). The bench clocks carry no frequency offset, so a held phase stays where the
scan put it; a link with a frequency offset between the ends would need the loop to track around the scan's
centre (not built, see "Not done").

Why the span rule takes the crossing: the share of outer codes falls with the span code, from about 1/2 while
the outer level lies beyond the outer threshold to about 0 once it lies inside. When the level lies between
two codes' thresholds the counts of the codes below sit on a plateau near 1/2, and "nearest to 1/4" alone
chose among the plateau's codes by their noise (design-failure note "Logic: the span search chose a code on
the plateau").

Why the reset taps are tried first: with a 3-bit flash the reset taps decide with the flash's own
comparators at 0 and +-4 delta, whose margins are the eye's, while sign-sign LMS on the coarse codes settles
its taps inside a dead band (a post-cursor tap at about twice the residual cursor, the main tap below 64)
that can pass the error-free check on the model and still move symbols across a slicer where the eye at the
flash is smaller: on the transistor lane at ss the taps adapted on the model (0, 59, 1, 8, 0, d1 -1) made
8 symbol errors in 192 where the reset taps made none (design-failure note "Lane at ss: the taps that the
logic adapts on the model flip decisions of the transistor lane"). So adaptation is used where the reset
taps fail, as on the long channel under the short setting (`docs/equaliser.md`).

Why the reset taps are restored at the first error after adaptation: with 3-bit codes the data decisions
are the flash's comparators at 0 and +-4 delta whatever the main tap is, so the reset taps are a sound
equaliser whenever the CTLE opens the eye, while sign-sign LMS on the coarse codes can move the taps to where
the sum of the tap terms crosses a slicer for some patterns (design-failure note "Logic: adapted taps made
errors in the closed loop"). The adapted taps stay when their first check window is error-free.

A failure sets train_fail, keeps the step field at the failed step and holds until reset or CMD.restart.

## Co-simulation (`model/cosim.py`)

`run_closed_loop(blk_folder, figures, corner_params, channel, offsets, trim_curve, seed, max_words, out_json,
build_dir, lane=..., words_after_done=..., reg_writes=..., prbs_seed=...)` builds idryx_rx from
`rtl/files.f` (`iverilog -g2012` through `cocotb_tools.runner.get_runner("icarus")`) in the caller's folder
and runs the cocotb test `closed_loop` of the same module, which writes its results to `out_json`. On every
falling edge of clk_cap the test reads the RTL's controls (registered on a rising edge before), calls
`LaneModel.cycle(long, span, zero, cal, trims, phase_code, ksel=cal_ksel)` of `model/frontend.py` once, and
drives `therm`,
which the RTL registers on the next rising edge. While the RTL calibrates, the model's lane holds the
calibration pair at comparator k's target at the span on the RTL's `span` (the ksel line k high, the
ladder not collapsed), so the RTL's search sees each comparator at its own reference. Symbols are counted from the release of rst_n, four a
capture cycle. Each word it records the sequencer's step; after train_done it also reads the DFE's registered
decisions, and compares them with the symbols that the lane sent at the one delay that fits (92 symbols,
`DATAPATH_DELAY_SYMBOLS`, fixed by the RTL's registers; 44 with the first cut's datapath;
the bench requires exactly that delay and the same bit-error count as the RTL's checker). At the end it
reads the status registers through the register port (SCAN_OFF and SCAN_RUN among them, as `scan_offset`
and `scan_run`, and LOST_LO/HI as `lost_words`, which the bench requires to be 0 after training); the step names are indexed by step number, the scan being step 8.

## The logic bench (`benches/logic_bench.py`, command bench `logic`)

`.venv/bin/python benches/logic_bench.py` (RTL in Icarus 13, cocotb 2.1; the lane is the model's, with the
typical corner's block data committed in `tests/cases/blocks_tt/`; no analog corner). It counts as a
failure every failed cocotb test and every failed check below, and exits non-zero when a part cannot run:
a suite whose cocotb module or source file is missing (the datapath's included) fails it before any suite
runs, never skipped.

1. cocotb tests of `idryx_offset_cal` (8: the trims, mask and trials in order against `model/calibration.py`
   at W = 64 and W = 13, known codes with the nearer code in both orders and both ends of the range, a tie
   between the two codes around the target (the SAR's code kept),
   done with every comparator reachable, unreachable comparators named in both index orders, idle and a new
   run, the settle words between trials), `idryx_train`
   (37: every step in order, a second calibration at a new span and none on a return to the calibrated span,
   the forced span calibrated once, no calibration with the trim override, the span choice with shares in both orders and at a crossing past a plateau
   in both orders and with no crossing, above and below the target and below in the other order (these two
   crossings and three cases without one each checked on the sequencer's own counts of both passes, on
   which the nearest count would choose another code), the span search's codes in both searches, forced span and trim override, each of the
   nine failure causes or its time-out (the phase, adaptation, lock, check and scan steps' words to the
   failure within one word of what their settings give), a restarted check window (its words within one),
   the restored taps once and not when
   frozen, restart after a failure; the phase scan on a stand-in lane whose clean phase codes are known:
   the centre of a known window with every position visited in order, the longer of two runs in both
   orders, the step register, no clean position (cause 8), no checker lock (cause 9); each of phase, span,
   scan and check at its longest setting, ending without a time-out past its register's, and the
   calibration time-out at the derived bound at W = 64 and W = 1023) and `idryx_regs` (9: reset values,
   every unused address, every writable field's bits and every read-only register's input bits against
   `model/regmap.py`, read-back (the lost-lock count among it), the scan registers' fields, read-only
   fields, signed taps and the command pulses, trims), the calibration on `idryx_rx` against its Python procedure and the trim
   override (`test_cal_top.py`, 3; the other comparators' latch bits the complement of comparator k's),
   the calibration step on `idryx_rx` at CAL_WINDOW = 1023
   (`test_cal_timeout.py`: every search the longest, 12 751 words, past TO_CAL, no time-out), then the
   datapath's cocotb
   tests (`benches/logic/test_datapath.py`, its `run_all`; described in `docs/equaliser.md`);
2. the closed loop, long channel: offsets `model.offsets.draw_offsets()` (28 values, seed
   `lanespec.RNG_CMP_OFFSETS`, sigma 33 mV, `lanespec.CMP_OFFSET_SIGMA_V`, the first cut's estimate: drawn,
   not measured), trim curve
   `model.offsets.trim_curve(figures)` (the comparator bench's thresholds), noise 2 mV rms and jitter
   0.02 UI rms (the tt corner's parameters), lane seed 0x1D2; training from reset, then 3200 words checked;
3. the case where calibration can't succeed: comparator 11's offset put 50 mV beyond what code -32 cancels;
   the failure must come within the step's time-out from reset (the longer of TO_CAL and the derived
   bound at the reset window: 1024 words);
4. the reset test `benches/logic/tb_reset.sv` (plain SystemVerilog, no cocotb; `run_reset_test`): therm and
   the register port are X until reset; from the release on, therm carries a clean PAM4 PRBS7 stream (each
   level as one thermometer code inside its decision interval; the outer levels' codes move from 0 and 7 to
   1 and 6 between span codes 1 and 2, so that the span search meets a crossing; no lane model), and the
   host, its register words from `model/regmap.py`, carries the training through every step twice: pass 1
   from reset (the calibration entered, left by a restart with trim_override = 1, then the host's TRIM
   codes, which stay; phase, span search, scan, span, lock, check, done: steps 0 1 0 2 3 8 3 5 6 7), pass 2
   after a restart with the span forced to 2 (0 2 8 5 6, one symbol sent one level off in the check, so the
   reset taps fail and the LMS adapts, then 4 5 6 7), the durations shortened (phase windows of 32 words,
   16 words a span code, a scan of 7 positions, checks of 64 words, 64 words of adaptation; the time-outs
   at their reset values); between its writes and reads the port reads every address in turn. In Icarus
   every output bit is sampled 1 ps after the reset's assertion and 100 ps after every edge of clk_cap; a
   bit ever X or Z counts once. Checked: no unknown output, the 9 steps visited in that order, each pass in
   train_done without failure, STATUS, CAUSE, and after each train_done 64 words of the checker with no
   error, no lost-lock word and its bits counted, the host's trims kept, the injected error counted once.
   The same bench is then built in Verilator (`--x-initial unique --x-assign unique --x-initial-edge`) and
   run at the fixed seeds 1 to 8 (`+verilator+seed+N +verilator+rand+reset+2`: every flop without a reset,
   and every X that the bench assigns, drawn anew); each seed's run must pass the same checks, and its
   trace, the 207 output bits each capture cycle from the reset's assertion on, must equal Icarus's:
   `reset_output_differences` counts the output bits that differ in any cycle (unreset state that reaches
   an output, where Icarus's X may take an `if`'s else branch). A simulator that can't build or run fails
   the bench. Three planted bugs, each a patch that `tests/test_fault_patches.py` applies to a copy of
   `rtl/`, show what it catches: the calibration's trims without reset (unknown outputs), the scan's runs
   not cleared (`tests/faults/train_scan_runs_not_cleared.patch`: 24 unknown outputs, 28 that differ), the
   checker's lock before its state is loaded (`tests/faults/prbs7_lock_before_priming.patch`: no unknown
   output, but Icarus's checker never locks and every output bit differs from the seeds', which train).

The reset test of part 4 as it stands, in the sign-off run of `bash .ci/run` on a clean clone of 45481d5 (the
logic bench, RTL): `unknown_outputs_after_reset` 0 of `output_bits` 207, `reset_test_steps_visited` 9 of 9,
`reset_test_passes_done` 2, `reset_verilator_seeds` 8, `reset_output_differences` 0; the reset test took 20.9
CPU s of the bench's 171.6. In a run of the same bench on the tree that brought it in (`signoff sim
signoff/idryx.toml logic --corner tt`, not committed then): pass 1 at span code 1, pass 2 at the forced span 2,
0 errors in 2 144 bits after each train_done; of the reset test's 19.9 CPU s, Icarus about 5, the Verilator
build about 15, each seed about 0.15, where the earlier reset test took about 5.

Figures of one run (`signoff sim signoff/idryx.toml logic --out build/logic` at commit 6959217, which runs
`.venv/bin/python benches/logic_bench.py`; RTL with the calibration at each comparator's reference, model
lane, typical corner's block data; about 4 minutes on this machine, beside a pytest run on a second core):

| Figure | Value |
|---|---|
| `failures` | 0 (59 cocotb tests: 7 + 34 + 6 of the control modules, 3 + 1 of the calibration on the top, 8 of the datapath; and the checks of parts 2 to 4) |
| `closed_loop_bit_errors` | 0 (and no lost-lock word) |
| `closed_loop_bits_checked` | 102 752 (the driver's own comparison: 0 errors in 102 432 bits at the 92-symbol delay) |
| `cal_unreachable_flagged` | 1 (train_fail, cause 1, index 11, mask bit 11 only, at symbol 14 064, time-out 1024 words) |
| `unknown_outputs_after_reset` | 0 of 207 output bits |

In that run the calibration took symbols 48 to 13 760 (857 words), and train_done came at symbol 59 872, at
phase_code -6 and span code 3 (the reset span, so no second calibration), with the reset taps (the LMS did
not run). The figures below are of runs before the calibration at the references (the calibration with the
ladder collapsed, 28 engines at 2 GHz).

The run at commit d0bb80f (the registered word pipeline, the calibration with the ladder collapsed): 49
cocotb tests, 0 failures, 0 errors in 102 752 bits, the unreachable comparator flagged at symbol 9 344, 0 of
200 output bits unknown. In that run train_done came at symbol 53 216, at phase_code -6 and span code 3, with the reset taps (the
LMS did not run). The same closed loop and unreachable case run at the commit before the time-outs were
derived and the lost-lock count added (28b75eb, `model.cosim.run_closed_loop` with the bench's inputs) gave
the same 53 216 and 9 344 symbols; the table's earlier 53 200 and 9 328 came from a run at an older commit. The figures below are of runs before the registered pipeline (the 44-symbol delay).

The closed loop of a later run of the same bench (`.venv/bin/python benches/logic_bench.py`, after the
reset taps were made the first choice): train_done at symbol 54 880; the loop's phase and the scan gave
phase_code -4, span code 3; the reset taps passed their check, so the LMS did not run (taps 0, 64, 0, 0, 0,
d1 0; STATUS[12] = 0); then 0 errors in 102 752 bits (the driver's own count: 0 in 102 432 at the 44-symbol
delay). So `training_symbols` = 54 880 symbols from reset to the first error-free check (RTL around the
model, long channel, typical corner's block data); the specification's training row asks for at most
100 000. Before that change the same loop adapted, made an error in its first check, restored the reset
taps and reached done at symbol 71 360; the first cut's sequencer (no scan, the loop tracking) at 48 016,
at phase_code -16, keeping its adapted taps (0, 55, 0, 1, 0).

The pytest `tests/test_logic.py` runs each module's cocotb tests, the reset test, a small closed loop
(train_done within 100 000 symbols, then 400 words error-free) and the bench's own checks on known answers.

## Lint and synthesis

- `verilator --lint-only -Wall -Irtl -f rtl/files.f --top-module idryx_rx` (Verilator 5.046): no warning
  (`make rtl`, which also elaborates the top in Yosys with read_slang: every construct synthesisable).
- The mapping to the kit's cells, placement and routing are the stock flow's (next section).
- Timing estimates after the stock flow's synthesis (`make -C $FLOW_HOME DESIGN_CONFIG=<the design's
  flow/config.mk> IDRYX_ROOT=$ROOT synth`, asap7, SS libraries), then OpenROAD outside the flow: the SS
  liberty files, `read_sdc` of the design's SDC, `repair_design -pre_placement -buffer_gain 4` (buffers only:
  the raw netlist's worst path is an unbuffered net of about 1 250 loads), ideal clocks, no wires. Worst
  setup slack, with the 5 % late derate and 10 ps of uncertainty, each column its own netlist (the first one
  flat synthesis, the last two the hierarchical synthesis of `flow/config.mk`; the steps are the design-failure note "Logic: setup slack at the slow corner in the stock OpenROAD flow"):

  | | first cut | registered pipeline | capture domain restructured | adders left to ABC |
  |---|---|---|---|---|
  | cells after synthesis | 42 529 (2 316 flops) | 38 507 (4 105 flops) | 41 789 | 51 198 |
  | clk_word (2000 ps) | −5 025 ps (the tap loop) | −48 ps (the TRIM read) | −122 ps (the detector's sums) | −36 ps (the register read) |
  | clk_cap (500 ps) | −694 ps (calibration) | −395 ps (calibration's evaluation) | −357 ps (calibration's down-counter) | −97 ps (calibration's balance counters) |

  In the registered pipeline the tap loop's stages have +329 ps (FFE), +881 ps (DFE) and +437 ps (LMS).
- Size in the stock flow's own synthesis (its step 1_2_yosys in `flow/run.sh` on a clean clone of commit
  9632b9b: flat, SS libraries, ABC at 2000 ps, the design's adder map; `synth_stat.txt`, and the netlist's
  cells counted by type): **25 802 cells, 3 427 µm²** (962 µm² sequential), of them **2 603 flops** (923
  with an asynchronous set and reset, DFFASRHQNx1) and 1 692 buffer cells, most of them ABC's on the nets of
  large fanout. At 08b73e7 the same step gave 28 776 cells (2 880 flops); at 8c8f04d 39 716 cells,
  5 068 µm², 3 527 flops (1 435 with a set or reset). By block, from the same command with
  `SYNTH_HIERARCHICAL=1 SYNTH_MINIMUM_KEEP_SIZE=0` on the same tree (each block synthesised apart, 27 586
  cells in all: the flat synthesis shares and removes about 1 800 more across the blocks' ports):

  | block | cells | µm² |
  |---|---|---|
  | FFE (`idryx_ffe`) | 7 821 | 990 |
  | DFE (`idryx_dfe`) | 5 700 | 801 |
  | sequencer (`idryx_train`) | 3 640 | 465 |
  | offset calibration (`idryx_offset_cal`) | 3 138 | 412 |
  | LMS (`idryx_sslms`) | 2 397 | 316 |
  | registers (`idryx_regs`) | 2 265 | 282 |
  | PRBS7 checker (`idryx_prbs7`) | 984 | 132 |
  | capture (`idryx_capture`) | 861 | 146 |
  | Mueller-Muller (`idryx_mm`) | 627 | 79 |
  | top (`idryx_rx`: the reset synchronisers, the phase sum, the tap saturation flags) | 153 | 14 |

  The aim was at most 27 000 cells after the flow's synthesis: 25 802 meets it.
  What moved it from 39 716 (each step's figure in the design-failure note "Logic: the cells of the flow's
  synthesis"): the Mueller-Muller detector on the DFE's error signs and the DFE without its three copies of y
  (`docs/equaliser.md`, section "Mueller-Muller timing"); the design's adder map (`flow/adders.v`: full adders
  on the kit's full-adder cell, half adders left to ABC) with Yosys's Brent-Kung carries; ripple-carry sums
  of full adders at the end of the FFE's trees and plain sums in the DFE's 64 candidates and the checker's
  bit count; no reset on 511 data flops (each module's header, paragraph "Reset"); then, for the timing
  after placement, 579 cells back (the capture's last level of the code sum in the word domain, the FFE's
  codes decoded before its register and the checker's count as one multi-operand sum). Then 2 974 fewer:
  the FFE's products as two operands from the code's bits (±4t, and ±t or ±3t by a 2:1 selection) in a
  ten-operand carry-save sum, in place of a 4:1 selection of four odd multiples and an inversion (the LMS
  registers 3t only); the calibration's code written from one selection a slice in one place; and the raw
  word of latch bits selected in the capture stage (16 bits a word for 112). What is left is the
  datapath's own: 160 operands a word and 16 ten-operand sums, 64 candidate sums with their slices and
  error signs, and the 16-symbol prefix of the DFE's maps; and the control blocks' counters, compares and
  registers.

## The stock OpenROAD flow (`flow/`, the flow bench)

`flow/run.sh WORK_DIR [CORES]` runs the kit's stock OpenROAD flow (`$FLOW_HOME`, platform asap7) on
`rtl/files.f` from synthesis to the routed, filled and reported design, with the design's settings in
`flow/config.mk` and its constraints in `flow/constraint.sdc` (ps and fF). What the settings are and why:

- Synthesis through the flow's slang front end, mapped to the slow (SS) libraries (`CORNER = WC`), flat
  (`SYNTH_HIERARCHICAL = 0`: the whole logic one netlist, so that the outputs that this top leaves unread,
  the PRBS generator held still, go with their logic); ABC's delay target the word clock's 2000 ps, which
  is why the capture stage's code sum is split at its register (the design-failure note "Logic: the capture
  stage's code sum at 2 GHz after ABC's area mapping"). The design's adder map (`flow/adders.v`): the full
  adders that Yosys's extract_fa finds go on the kit's full-adder cell, the half adders stay plain gates for
  ABC (the kit's half-adder cell, one weak drive with inverted outputs, made the control logic's counters
  chains of it); `SYNTH_OPERATIONS_ARGS` only names the top, so that the stock flow's Kogge-Stone carry map
  is not added and the remaining adders take Yosys's own Brent-Kung carries.
- Floorplan at 40 % core utilisation and placement density 0.62 (the kit's own asap7 designs use 25 to
  40 %), cells padded by two sites in global and one in detailed placement, the global placement
  timing-driven but not routability-driven: on today's netlist these took the detailed route to 661 s and
  4 619 CPU s against 761 s and 5 335 CPU s with the kit's own asap7 designs' settings (no padding,
  routability-driven), two runs of the same netlist on an idle machine, the two settings changed together
  (the design-failure note "Logic: the cells of the flow's synthesis"); no IR-drop analysis
  (`PWR_NETS_VOLTAGES` and `GND_NETS_VOLTAGES` empty: no row reads it).
- Timing and repair at two corners in one session, `CORNERS = slow fast` with the SS and FF libraries;
  30 ps of setup and of hold margin at repair, so that the routed design keeps 20 ps of each. Eight threads
  (`flow/run.sh`'s and the flow bench's default).
- Clocks: `clk_cap` 500 ps at its port; `clk_word` generated on the cell that drives the net `clk_word`,
  divided by 4 from `clk_cap`. A generated clock there stops the flow's tree builder (signal 11 in
  `clock_tree_synthesis`, with the clock on the divider's output, on its inverter, with `-edges` or with
  `-master_clock`, with one corner or two: seen on a small test design), so `flow/cts_pre.tcl` takes it out
  and names its net to the tree builder as a root, and `flow/cts_post.tcl` reads the SDC again after the
  trees are built and runs the flow's timing repair then (`SKIP_CTS_REPAIR_TIMING = 1`). `cts_post.tcl` stops
  the step with an error unless `clk_word` is back on the pin that `cts_pre.tcl` found, clocking as many
  registers as before. The cell that drives the word clock's net (the divider's output inverter) is the
  tree's root driver, which neither the tree builder nor the repair steps size: `cts_pre.tcl` takes an
  inverter or buffer there to drive 4 (at the smallest drive the root's edge was 341 ps and its delay 197 ps
  at the slow corner). Inputs are
  buffered, outputs not (`BUFFER_PORTS_ARGS = -inputs`): a buffer on the word clock's port would stand
  between the divider and its tree.
- Every object pattern of the SDC (`get_cells`, `get_pins`, `get_nets`, `get_ports`, `get_clocks`) goes
  through one proc, `idryx_objects`, which looks each pattern up alone and stops the reading with an error
  when one matches nothing (OpenSTA alone only warns); the word clock's net must have exactly one driver.
- A 5 % on-chip-variation derate on every late and early path (`set_timing_derate -late 1.05` and
  `-early 0.95`), 10 ps of clock uncertainty; the capture-to-word crossing's hold is checked against the
  next write of the word buffer (`idryx_capture` holds it three capture cycles after clk_word rises); the
  one word-to-capture crossing, the calibration's comparator select `ksel` into the capture stage's
  `kbit_q`, has two capture cycles of setup (it changes only at a comparator's start or end, ten words
  before any counted word; the word clock's tree starts behind the divider, about 470 ps after the capture
  clock's: the design-failure note "Logic: the calibration's comparator select crossing into the capture
  clock") and its hold checked as a one-cycle path's, against the capture edge at the word clock's own
  launch edge (`set_multicycle_path -hold -end 1`: the hold multiplier counted in the capture clock's
  cycles; without `-end` OpenSTA counts it in the word clock's, and the check sat 1.5 ns before the launch
  edge); `rst_n` reaches only the two reset synchronisers and is not timed; input and output delays of 20 % (40 %
  for the latch bits) of their clock's cycle.
- `flow/final_report.tcl` runs in the flow's final report step (its `POST_FINAL_REPORT_TCL`): the worst slack
  of every path group at each corner apart (the stock report gives each check at its worst corner only),
  the hold slack of the ksel path alone at each corner (`u_cal.ksel*` to `u_cap.kbit_q*`), the units and the
  clocks, and the constraints in force (`write_sdc`). The report's sections are written by
  the procs of `flow/sta_report.tcl` (found through `IDRYX_STA_REPORT_TCL`, which `flow/config.mk` exports),
  which the constraints bench's OpenSTA session sources too; `benches/flow.py` holds the one reader of both
  reports.

The flow bench (`benches/flow.py`, command bench `flow` in the sign-off configuration, `make flow` alone)
runs it and prints the flow rows' figures from the flow's own reports: the detailed router's violations (its
metrics), the worst setup and hold slack at each corner, the ksel path's hold slack at each corner
(`ksel_hold_slack_slow_ns`, `ksel_hold_slack_fast_ns`; recorded, no row), the derate and the clock periods as
constrained,
the cell count and areas, and each stage's wall and CPU seconds from the flow's step logs with the detailed
route's CPU seconds a cell; and, recorded with no row, the detailed router's violations after each of its
iterations from the route step's log (route_violations_iter_N, with route_iterations and route_runs), the last
of which must equal the metrics' count. A report or step log that is missing or can't be read fails it.
`make flow` then draws `docs/layout.png` from the routed GDS with klayout (`flow/layout_png.py`). In the
clean-clone CI run at commit 1076b17 (`signoff run --release`, the flow bench beside the lane benches on 8
cores; the flow's routed result with its own extraction): 0 route violations after 5 iterations of the
detailed router (5 991, 747, 390, 15, 0); worst setup slack +0.126 ns at the slow corner and +0.231 ns at
the fast one, worst hold +0.067 ns and +0.028 ns, the 5 % derate in force; 26 544 cells, 3 543 µm² of
cells on a 9 323 µm² die; 1 292 s of wall time and 4 689 CPU s by its step logs, the detailed route 599 s
and 3 439 CPU s (0.130 a cell). `flow/run.sh` on a clean clone of 2821197 (the RTL and flow settings of
1076b17; the machine idle) gave the same routed figures in 1 233 s, the detailed route 519 s, about 10 GiB
at its peak. The flow bench alone at 049e537 (`signoff sim signoff/idryx.toml flow`, eight threads on a
machine shared with other runs, a clean tree), with the ksel path's hold checked at its launch edge: the same
route iterations, slacks and cells as at 1076b17, the ksel path's hold slack +0.379 ns at the slow corner and
+0.246 ns at the fast one, 2 007 s of wall time and 5 443 CPU s. In the CI run at d223266 (28 776 cells
after synthesis) the same bench gave 29 272 cells and
1 360 s, with +0.076 ns of setup and +0.029 ns of hold slack; at 8491fbb 40 044 cells and 4 938 s, with
+0.036 ns of setup and +0.012 ns of hold slack. The attempts that led there: the design-failure notes "Logic: setup slack at the slow corner in
the stock OpenROAD flow" and "Logic: the cells of the flow's synthesis".

The constraints bench (`benches/constraints.py` with `benches/constraints.tcl`, `make constraints`; in the
sign-off configuration, read by the rows flow_derate, flow_word_clock and flow_capture_clock) runs the
stock flow's own synthesis step (`make ... synth` with `flow/config.mk`, one thread), then OpenSTA (`sta`)
on its netlist with the flow's slow and fast libraries as its two corners and `flow/constraint.sdc` itself,
and prints the derate in force (from OpenSTA's `write_sdc`: the smaller of late − 1 and 1 − early over cell
and net delays of clock and data paths), the two clocks' periods as OpenSTA holds them, and its CPU
seconds; a step that stops, a missing section, an unread line or a missing clock fails it. The fault
`sdc_derate_left_out` (the SDC without its derate lines) is aimed at it, so that it reruns this bench, not
the flow. `signoff sim signoff/idryx.toml constraints --out build/constraints` (corner tt, the rows' one;
synthesised netlist, no placement): derate 5 %, clk_word 2.0 ns, clk_cap 0.5 ns, 198 CPU seconds in 202 s
on one core (Yosys 177 s of them, OpenSTA about 6 s).

## Not done

- A change of CTRL.span by the host after training is not calibrated (the codes stay those of the span
  calibrated); CTRL.cal alone forces th_cal with no ksel line high.
- The trims hold at the temperature and supply at which the calibration ran. The logic calibrates only in
  training (step 1 cal), and nothing calibrates again in use, while the scale of the comparators' thresholds
  against their references moves with temperature and supply (the errors grow with |k| and change sign with
  k): codes found at 25 °C miss the specification's 12 mV at 100 °C and 0.665 V, and codes found at one end
  of the temperature range miss it at the other. The training is to be restarted (CMD.restart with
  CTRL.trim_override at 0, or a reset) after the temperature or the supply has moved; the link carries no
  traffic while the lane trains, as the training needs the far end's PRBS7. A calibration in the background
  is not built (the design-failure note "The trims hold only at the temperature and supply at which the
  calibration ran").

- The phase loop does not track after the scan. With a frequency offset between the far end and the bench
  clocks the phase would drift; a loop that tracks around the scan's centre (its detector's output taken
  relative to its value at the centre, or a scan repeated now and then) is not built, and no bench has a
  frequency offset.
- The scan's centre is the middle of the run of positions with no error in 512 bits, not the phase of the
  largest eye. On the long channel it lands 6 to 14 ps later than the model's eye centre (the loop alone
  had landed within 4 ps of it), with a smaller eye: tt 103 mV at the flash against 114 mV with the loop
  tracking, ss 108 against 115 mV; the model's SER estimates stay below 1e-6 (figures in the design-failure
  note "Logic: the Mueller-Muller loop locks at an edge of the short setting's eye"). More words a position
  would put the run's ends on a lower error ratio, at the cost of training time.

- The span search tries the four codes one after the other with the phase loop held; the outer level at the
  typical corner sits about midway between codes 2 and 3 (192 and 240 mV outer thresholds), so the
  statistic is near a tie there.
- The PRBS7 generator of `idryx_prbs7` has no pin on this top (the bench transmitter is the model's); held
  still, it leaves the flat netlist in synthesis.
- The long channel with the CTLE in its short setting (CTRL = 0x106, run while designing with
  `model.cosim.run_closed_loop`, lane seed 5) does not close: span code 1, the phase loop locked at
  phase_code +19, the check restored the reset taps after its first error and ended in cause 7 (check
  time-out; 5199 bit errors counted in 129 632 bits from the lock on); 4000 adaptation words or K = 15 gave
  the same. The model alone (model.equaliser.train over 20 000 symbols of the same lane's codes at span 1)
  leaves 7 to 380 symbol errors in 20 000 at phase codes -10 to +19, so the lane, not the sequencer, sets
  this; but the restore rule then keeps the worse taps (the reset taps made 1032 to 6443 errors in 40 000):
  it compares no error rates.
