# Idryx equaliser and timing recovery: formats, word pipeline, sign-sign LMS, Mueller-Muller

The datapath of the logic, from the 28 latch bits to the decisions, the taps and the sampling phase. The
arithmetic is defined once, in Python (`model/equaliser.py` and `model/timing.py`, their docstrings are
the reference); the RTL in `rtl/` is bit-exact with it, word by word, and the cocotb bench
`benches/logic/test_datapath.py` checks that on every output. Control, registers and the top are in
`docs/logic.md`.

## Formats (integers throughout)

| Quantity | Format | Range | Note |
|---|---|---|---|
| code `c` | 3 bits | 0..7 | thermometer count after the 3-input-majority bubble correction (`model/measure.py:therm_to_code`) |
| value `v = 2c − 7` | 4-bit signed | −7..7, odd | ladder steps Δ; 0 only for "before the record" (reset history) |
| FFE taps `tap0..tap4` | 8-bit signed, 64 = 1.0 | −127..127 | `tap0` pre-cursor, `tap1` main (reset 64), `tap2..4` post-cursors 1..3 |
| `y_n = Σ tap_i · v_{n+1−i}` | 14-bit signed | \|y\| ≤ 4445 | units of Δ/64 |
| DFE tap `d1` | 8-bit signed | −127..127 | Δ/64 per level unit |
| `z(s') = y − d1·s'` | 14-bit signed | \|z\| ≤ 4826 | s' ∈ {−3, −1, 1, 3}, sliced at 0 and ±2G, G = 128 |
| decision `s` | 2-bit level index | 0..3 | s = 2·index − 3; the previous decision resets to index 0 (s = −3) |
| tap accumulators | 13-bit signed, 5 fractional bits | ±4064 (±127·32) | tap = (a + 16) >> 5 |
| error sign `e` | {nonzero, negative} bits | −1, 0, 1 | `sign(z − G·s)` of the selected z, the DFE's (`e_nz`, `e_neg`) |
| MM detector `m_n` | 4-bit signed | \|m\| ≤ 6 | `e_n·s_{n−1} − e_{n−1}·s_n` |
| MM word sum `M_w` | 8-bit signed | \|M\| ≤ 96 | 16 symbols |
| MM `acc` | 5-bit signed | −16..15 | |
| `phase_code` | 8-bit signed | −128..127 | UI/64 = 1.953125 ps a step, positive = later |

## Word pipeline and latencies (RTL)

Everything after the capture runs on `clk_word` (500 MHz, `clk_cap`/4), 16 symbols a word, one word a clock
(`word_valid` stays high once up); every stage below is a register, and the pipeline moves every clock.

| Stage | Module | Register | Latency |
|---|---|---|---|
| latch bits → codes | `idryx_capture` | `half_q` (clk_cap), 4:1 buffer, `word_q`, then `codes` on clk_word | the first capture cycle of a word reaches `codes` at the 6th clk_cap edge after it (edge E: `half_q`; E+4: `word_q`; E+5: clk_word rises). The first clk_cap edge after reset is cycle 0 of word 0; `word_valid` rises with word 0 |
| FFE | `idryx_ffe` | `cur_q`, `hist_q` (the current word's codes, three of the word before), then `y` | one word for the pre-cursor (the next word's symbol 0), then y registered. A product is two operands, v = 4σ₂ + w with σₖ = 2bₖ − 1 from the code's bits and w = 2σ₁ + σ₀ ∈ {±1, ±3}: ±4t and ±t or ±3t (3t registered with the taps in force by `idryx_sslms`), each an inversion with its +1 in a free bit; y is the ten operands' carry-save sum ending in a ripple-carry adder. Registered with y: the word's d1 and 3·d1, its outer-level flag and its window's signs |
| DFE slices | `idryx_dfe` | `smap_q`, `emap_1` | the 64 slices z(s') and their 64 error signs |
| DFE maps | `idryx_dfe` | `cmap_q` | the 16 maps composed as a log-depth (Sklansky) prefix: C_j maps the previous word's last decision to decision j |
| DFE selection | `idryx_dfe` | `prev_q`, `dec`, the selected error signs | dec_j = C_j(prev_q), prev_q ← C_15(prev_q): the only recurrence from word to word, one 4:1 selection of 2 bits |
| LMS gradient | `idryx_sslms` | `grad_q` | the six gradient sums as balanced counts of the ±1 products |
| LMS accumulators | `idryx_sslms` | `acc_q` | a ← sat(a + G − leak): its own one-cycle recurrence |
| taps in force | `idryx_sslms` | `taps`, `d1`, `d3`, `taps3`, `outer_rule` | tap = (a + 16) >> 5 and 3 times each, read by the FFE in the next cycle |
| MM | `idryx_mm` | `msum_1`, `msum_2`, then `m_word`, `acc`, `phase_code` (and the previous word's last e and s) | M from the decisions and error signs (each e once, by the coefficient s_{n−1} − s_{n+1}: 17 terms of at most 6 in a tree of small adders), registered twice, then the loop's update |

So word w's decisions are registered four clk_word cycles after the cycle in which the FFE computes its
y (which is one word after its codes, for the pre-cursor); its phase update three cycles later, as with the
first cut's detector on y (whose sums of 14-bit values took two registers; the sign-sign sum is registered
twice so that the loop's latency, and so the closed loop of training, stays the same: in one cycle, sum and
loop were 2.6 ns at the slow corner after the flow's synthesis with the kit's full-adder cells). The taps'
loop taps → y → decisions → error signs → gradient → accumulators → taps in force spans seven registers:
word w's update is in force from word w + 1 + D, D = `LMS_DELAY` = 6 (`rtl/idryx_sslms.sv`,
`model/equaliser.py`):

    taps(w) = the taps after the updates of words 0 .. w − 1 − D          (the start taps for w ≤ D)

and word w's gradient is added to the accumulators as they stand after word w − 1 (the leak reads them
there too), with the outer-level flag of taps(w)'s main tap. The first cut closed that loop in one clk_word
cycle (D = 0), which the first estimate put at 3.6 ns at TT against the 2 ns cycle. A load (`tap_load`,
`tap_reset`) sets the accumulators, is in force for the FFE from the second cycle after it, and drops the
gradients that reach the accumulators in the D cycles after it (those of words equalised with the old
taps); `en` and `freeze` are read when a word's gradient reaches the accumulators, so the taps stop in the
cycle that `en` falls. The fixed delay of the datapath as the closed-loop driver reads it (the lane's
capture cycle to the DFE's registered decisions) is 92 symbols (`model/cosim.py` DATAPATH_DELAY_SYMBOLS; 44
with the first cut). The transistor lane's replay (`benches/replay.py`) counts words from the DFE's first
valid word, so its latency in that count stays 0.
Each module's header gives its widths and reset values; Verilator `--lint-only -Wall` is clean on the top.

## The error slicer

The sign-sign LMS error of symbol n is `e_n = sign(z_n − G·s_n)`: the equalised, selected z against the
target of its own decision (±128, ±384 in Δ/64). At the reset taps `z = 64·v` and the target sits on the
boundary between the two codes that a level reads, so `e_n` is exactly the bit of the flash comparator at
±2Δ or ±6Δ: the comparators that sit on the data levels when the span puts the levels on them
(`docs/architecture.md`, section "Flash thresholds and the ladder span"). With other taps the boundary moves
with them. No extra comparator is used. The main tap adapts too, so that the targets follow the levels when
the span leaves the outer level inside or outside its comparator (the long channel with the long CTLE at
tt: main 64 → 76, the outer level sits inside the 240 mV threshold).

## Sign-sign LMS (`model/equaliser.py:train`, `rtl/idryx_sslms.sv`)

Where the training sequencer uses it: only when the reset taps (main 64, the others 0) make an error in
its error-free check (`docs/logic.md`, "Why the reset taps are tried first"): on a 3-bit flash the reset taps
decide with the flash's own comparators, and the taps that this loop settles on can pass a check on the
model and still cost margin on the transistors' smaller eye at the flash. On the long and short channels in
their own CTLE settings the reset taps pass at every corner; the case below, where they fail, is the one
that the adaptation is for.

Each word: the 16 sign products of the word are summed, `G_1 = −Σ_j e_j·sign(v_j)` for the main tap,
`G_i = −Σ_j k_j·e_j·sign(v_{j+1−i})` for the other four FFE taps and `G_d = Σ_j k_j·e_j·sign(s_{j−1})` for
d1, and each tap's accumulator moves by its sum (at most ±16) in units of 1/32 LSB: `a ← sat(a + G − leak)`.
`k_j` is the outer-level rule: 0 when symbol j is decided at an outer level (s = ±3) while the main tap
in use is below 64, else 1 (section "The outer levels beyond the flash", below). The leak is one accumulator LSB a word toward the
reset taps (main 64, the others and d1 0) when the register enables it (CTRL.leak, reset 1). The first cut (one update
a word from its first symbol, 1-LSB steps, a leak of 1 LSB every second update) random-walked ±5 to ±10 LSB
and left the taps where the decisions fail (design-failure note "Model: one-symbol sign-sign LMS with 1-LSB
steps"). Summing the word's 16 products and the 1/32-LSB step average the error bit's noise over many
symbols: the taps now hold within ±2 LSB of their settled values once converged. The leak is 1/16 of the
largest gradient step, so it pins a tap only when its error-sign correlation is below 1/16.

### The adaptation case: the long channel with the CTLE in its short setting

Model (the link model's linear lane, `model/responses.py`, from the typical corner's block data in
`tests/cases/blocks_tt/`): bench TX, the long channel, the CTLE's short-setting response, the track-and-hold,
sampled at the first-cut phase, span 1; Gaussian noise of 2 mV rms at the hold node and 0.02 UI rms jitter
(the case's own choice: it is about ISI). Codes stored in `tests/cases/eq_long_ctle_short/` (60 000
training symbols, PRBS7 seed 0x15, noise seed 21; 40 000 check symbols, seed 0x2A, noise seed 22), written by
`.venv/bin/python -m benches.logic.eq_case --write`; figures printed by `.venv/bin/python -m benches.logic.eq_case`:

| Case (model, tt block data) | Cursors −1..+4 at the flash (mV) | Reset taps: symbol errors in 39 980 | Adapted over 20 000 symbols | Errors after |
|---|---|---|---|---|
| long channel, CTLE short (the case) | 1.4, **50.9**, 10.2, 4.8, 2.9, 1.9 (the stored codes: 0.7, 47.3, 9.2, 4.4, 2.6, 1.8) | **777** | FFE 0, 65, −13, −1, −1; d1 3 (D = 0: 0, 65, −12, 0, 0; 2) | **0** |
| short channel, CTLE long (over-equalised) | 0.1, **111.8**, −28.8, −2.4, 0.3, 0.5 | 5 038 | FFE 0, 52, 8, 2, 0; d1 −8 (D = 0: 0, 52, 8, 1, 0; −8) | 0 |
| long channel, CTLE long (the lane's setting), first-cut phase | 0.1, **77.2**, −4.5, −1.6, 1.1, 1.2 | 0 | FFE 0, 65, 11, 1, 0; d1 −3 | 910 (D = 0: 900; a listed miss, below) |
| short channel, CTLE short | 0.0, **74.5**, 1.6, 2.2, 1.3, 0.8 | 0 | FFE 0, 78, 0, 0, 0; d1 0 (D = 0: 0, 77, −1, 0, 0; 1) | 0 |

The adapted taps are those of the delayed update (D = `LMS_DELAY` = 6 words, the RTL's registered loop),
from `.venv/bin/python -m benches.logic.eq_case` at the branch that made the delay; the first cut's update
(D = 0) in brackets. That run printed cursors within 0.4 mV of the table's. The cursors are those of
today's block data in `tests/cases/blocks_tt/` (after the CTLE was reshaped);
the stored case's codes were written from the block data before it and are kept, so that the case does not
move with the link model (its cursors then in brackets). The case learns its first post-cursor (10.2 of
50.9 mV, 0.2 of the main: `tap2` = −12 is 0.19·64) and stays error-free at most points where it is stopped (D = 0: after
10 000, 20 000, 40 000, 60 000 training symbols: 0, 0, 0, 0 errors; with D = 6: 0, 0, 180, 0, and at the
twelve points 5 000, 10 000, .. 60 000 it makes 180 errors at three with D = 6 and at one, 55 000, with
D = 0; over every stop from 10 000 on, 416 of 3 126 make 180 or 65 errors with D = 6 and 399 with D = 0: the
loop's random walk near the edge of the case's decisions, not the delay, a listed miss,
`tests/test_equaliser.py::test_lms_keeps_the_case_error_free_wherever_it_is_stopped`, design-failure note
"Model: the adaptation case's errors depend on where the LMS is stopped"; the taps range over −1..0, 64..65,
−14..−10, −2..0, −1..0 and d1 −1..6 after 10 000 with D = 6 (d1 0..6 with D = 0)). The first cut on the same codes: 777, 777, 180, 741 errors
at the same points. `tests/test_equaliser.py` holds the case (three disjoint 20 000-symbol training
records, 0 errors each), the first cut's failure, the over-equalised short channel and its flash's
clipping; the RTL bench runs the case's first 20 000 codes through the RTL's training and compares every
tap after every word with the model, then checks the trained RTL on 20 000 check symbols (0 errors).

### The outer levels beyond the flash: the over-equalised short channel

The short channel under the CTLE's long setting overdrives the flash: the inner level is 111.8 mV at the
flash, the outer 335 mV, and the largest span's outermost threshold is 240 mV (`span` 3; no code gives
more). Of 20 000 training symbols, the outer level reads code 7 in 4 929 of 5 039 and code 6 in 110; the
inner level reads codes 4, 5, 6 in 1 627, 2 153, 1 262 (the 1 262 after a −3, whose −28.8 mV post-cursor
lifts it). Code 6 holds mostly inner symbols, so the reset taps (inner/outer boundary at the code 5/6
boundary) make 5 038 errors in 39 980, and the DFE must learn the post-cursor to decide code 6.

Before the rule the loop stopped at FFE 0, 55, 0, 0, 0 and d1 0 with the same 5 038 errors (in all three
records of 20 000). A clipped outer symbol reads code 7 whatever its ISI, so its
`z = 7·tap1 − d1·s_{n−1}` varies with the DFE term alone: the main tap held where `7·tap1` meets the outer
target 384 (tap1 = 55), and there the error sign of the outer level followed `sign(s_{n−1})`, which pushed
d1 back toward 0 before it could reach the −8 that decides the inner level's code 6 right. The mean word
drift (model, frozen taps, 20 000 symbols, per symbol) at tap1 55: d1 −0.12 at d1 = 0 but +0.38 at d1 = −2,
−4 and −6; the taps where no symbol fails (e.g. tap1 54, tap2 0, d1 −6; a grid of frozen taps gives 0
errors for tap1 from about 44 to 72 with a large enough negative d1 − 2·tap2) were never reached.

The rule (`model/equaliser.py`, `rtl/idryx_sslms.sv`, bit-exact): while the main tap in use is below 64, a
symbol decided at an outer level (±3) adapts the main tap only; its products are left out of the
pre-cursor, post-cursor and DFE sums. In units of z the outermost thresholds sit at ±6·tap1: from tap1 = 64
up they lie at or beyond the outer targets ±384, and the outer level's error bit is the outermost
comparator's, the error slicer that the span is chosen for; below 64 the targets lie beyond the flash's
range, the outer level reads the clipped code 0 or 7 whatever its ISI (or 1 or 6 when the ISI pulls it
in), and only the inner levels' comparators still see both sides of their levels. With the rule the
over-equalised case trains to FFE 0, 52, 8, 1, 0 and d1 −8 and makes 0 errors (three training records, and
three noise seeds of 60 000 symbols each with 0 errors wherever the taps were stopped after 5 000, 10 000,
20 000, 40 000 and 60 000); the stored case and the other two rows of the table train to the same taps as
without it (their main tap stays at 64 or above); the RTL bench's training on the case and on random codes
stays bit-exact. The model bench's closed loops (RTL trained around the model, `signoff sim
signoff/idryx.toml model`, schematic block data): at ss the long channel's training used to stop at FFE 0,
57, 2, 4, 0 and d1 −2 (SER estimate 2.9e-7); with the rule FFE 0, 64, 0, 0, 0 and d1 0 (1.5e-15, 75 280
training symbols against 70 240). Two first forms were not kept: the same exclusion for clipped codes
(0 and 7) only, instead of every outer decision, corrected the over-equalised case but left the ss long
channel at FFE 0, 60, 2, 10, 1 (SER estimate 9.9e-5), because the outer symbols that the ISI pulls inside
the outermost threshold then teach the ISI taps alone, a sample chosen by its own ISI; and that form
without the main-tap condition moved the synthetic flat front end of `tests/test_link.py` one phase step
off its eye centre. A listed miss that the rule makes (`tests/test_equaliser.py::test_over_equalised_short_channel_is_corrected_
with_a_wider_flash`, xfail; with today's block data the taps walk between FFE 0, 58, 13, 4..5, 0 and d1 −13,
315 errors, and main 59, none, and 698 of the 939 stops from 5 000 symbols on make errors with D = 6, 609
with D = 0: design-failure note "Model: the wider-flash over-equalised case is a listed miss again"): with the
flash's thresholds scaled by 1.2 (288 mV outermost, which no span code gives) the outer level still lies
beyond them, the ISI taps learn from the inner levels alone and over-correct for the clipped outer level
(FFE 0, 58, 14, 4, 0 and d1 −14, 630 errors; without the rule 0, 59, 8, 1, 0 and −8, 0 errors).
Tried before it and not kept (each on the same three records):
dropping a clipped code's error only when it says "below the target" (1 401, 0 and 5 038 errors: the main
tap can still stall at 54); dropping it unless the code's lower bound proves it (5 038 in all three: the
main tap stalls at 63); dropping clipped symbols from every tap, the main included (5 038 in all three, the
main tap rising to 67, the gain then unset by the outer level); the leak off (5 038, or 6 929 to 8 192 with
the first of these); a digital dither of the error target (5 038). A sampling phase 8/64 UI later, where
the main cursor is 101.5 mV, learned it without the rule (one record; at 4/64 UI later and at earlier
phases down to −24/64 UI it did not).
Design-failure note "Model: sign-sign LMS on a clipped flash".

### What three bits cost: a listed miss

The loop learns ISI that moves the codes. ISI far smaller than a code step but larger than the noise is
seen sharply by the comparators on the levels: the error sign then correlates strongly with a neighbour
while the quantised `z` does not move with the taps, so the loop runs to the edge of the ±64 band, which is
also the edge of correct decisions. Seen (model, synthetic codes, `tests/test_equaliser.py::
test_small_isi_with_sharp_comparators_keeps_the_decisions`, xfail): levels on the comparators, noise 0.015
level units, a cursor of ±0.00625 level units: the reset taps make 0 errors, the adapted taps 527 to 580 in
20 000 (design-failure note "Model: sign-sign LMS against small ISI with sharp comparators"). A finer error
slicer (a dithered threshold on the ±2Δ comparators through their trim, or comparators at ±1Δ) would give the
loop its gain back; it is not built. The same on real codes: the long channel under the CTLE's long setting
at the first-cut phase (`tests/test_equaliser.py::test_long_channel_long_ctle_at_the_first_cut_phase_keeps_
the_decisions`, xfail): a post-cursor of −4.5 mV against a 77.2 mV main, the outer neighbours' 13.5 mV far
above the 2 mV of noise and far below the 80 mV code step; the reset taps make 0 errors, the loop runs
tap2 to 11 and d1 to −3 (d1 − 2·tap2 = −25 where about −7 would cancel it) and leaves 900 errors in 39 980
(the same without the outer-level rule: its main tap stays at 64 or above). The lane does not train
there: its phase is the Mueller-Muller lock's, where the RTL's training left FFE 0, 77, 0, 0, 0 (README,
results).

## Mueller-Muller timing (`model/timing.py`, `rtl/idryx_mm.sv`)

Baud-rate detector type A in its sign-sign (error-based) form, on what the DFE gives with its decisions:
`m_n = e_n·s_{n−1} − e_{n−1}·s_n`, with s the decision and `e_n = sign(z_n − G·s_n)` ∈ {−1, 0, 1} the DFE's
selected error sign (the same signs that the LMS reads, `idryx_dfe`'s `e_nz`, `e_neg`; `model/equaliser.py`'s
`dfe_decide`); across the word boundary the previous word's last e and s (0 and 0 after reset). `M_w` is the
word's sum, \|M\| ≤ 96 (8 bits signed). M > 0 means the post-cursor's ISI outweighs the pre-cursor's: the
sampling is early and the loop moves it later. Loop, while enabled: `acc ← sat5(acc + sign(M_w))`; at
`acc ≥ K` the phase code steps +1 and `acc` returns to 0, at `acc ≤ −K` it steps −1 and returns to 0; K = 8
at reset, 1..15 from the MM_K register (0 acts as 1); `phase_code` saturates at −128 and +127. While disabled
`acc` and the phase code hold and the detector's previous e and s still follow every word. The RTL sums
`−e_{−1}·s_0 + Σ_{n=0..14} e_n·(s_{n−1} − s_{n+1}) + e_15·s_14` (the same integer, each e once) and
updates the loop in the cycle after the DFE's registers: m_word, acc and the phase code one word after the
decisions.

Why the error signs are enough: the loop runs only in the training's PHASE step (`rtl/idryx_train.sv`:
`mm_en` only in ST_PHASE), with the reset taps (main 64, the others 0, d1 = 0) loaded on entry. There
`y = 64·v` with `v = 2c − 7` odd, so `z = y = 128·s + 64·e` exactly with e = ±1 (the target G·s lies on the
boundary between the two codes of a level), and the first cut's detector on the FFE outputs,
`y_n·s_{n−1} − y_{n−1}·s_n`, equals `64·(e_n·s_{n−1} − e_{n−1}·s_n)`: its word sum is 64 times this one
(the previous word's last y and s carry the same identity, and both forms are 0 across the reset), so
sign(M) and every step of the loop are the same, word by word. `tests/test_timing.py` checks it on the model
(600 words of random 3-bit codes through the reset taps: the y-based word sum is 64 times the new one on
every word, and the loop takes the same steps). The exception: the words already in the pipeline when the
step begins were equalised with the taps in force before the load (the reset taps themselves after a reset;
other taps only after a restart that follows an adaptation); the step's lock test starts from its second
window. What the first cut cost: the 21-bit sum of 14-bit y over three registers and three 224-bit copies
of y in `idryx_dfe` only to align it (5 965 cells of the flow's synthesis without an adder map, 8c8f04d against 93d5f00).

Gain and noise: with the reset taps the loop's decisions are identical to the first cut's (the same sign
every word, so the same acc and phase code, and the same noise in them): e_n is then the bit of the
data-level comparator (±2Δ or ±6Δ) under symbol n, and the y-based detector was already reading those bits
times 64. With other taps (not used by the loop in this design) it is the sign-sign detector, whose mean is
a saturating function of the timing error: e_n follows the sign of the residual ISI against the noise, so
the mean grows with the cursors' difference only while that ISI is small against the sample's spread, and
stops at E\|s\| = 2 a symbol once one neighbour's ISI sets e_n alone (the y-based form's mean,
`5·(g(+1) − g(−1))`, grows linearly); the noise sets its slope near the rest point, and d1 enters through z
(the detector then reads the ISI that the DFE leaves). `model/link.py`'s `mm_detector_mean` gives that mean
with the decisions right, the samples Gaussian through the comparators and the FFE's PMF convolved
(`tests/test_link.py`: known answers with and without noise and a DFE tap, against a count of 10^6 drawn
symbols at other taps). Where trained taps leave a plateau the two forms can rest at different edges: the
model's own run (`model/README.md`, the `model.link` command on `tests/cases/blocks_tt/`, short channel,
FFE −2, 55, −2, −2, 0 and d1 2 after its training) gives the detector's rest point at those taps at +19.7
with the first cut's form and −10.2 with this one (the y-based mean +10 to +17 across phase codes −8 to
+16, the sign-sign mean −0.07 to −0.17), its lock, taps and SER the same (the lock runs at the reset taps);
the long channel's is −13.3 in both.

The model bench before and after the change, `signoff sim signoff/idryx.toml model --corner tt` on commit
8c8f04d (the y-based detector) and on commit da11386 (this detector, its sum registered twice so that the
loop's latency is the first cut's three words; the tree of the second run had uncommitted changes in
`docs/` only) (bench "model", corner tt; the RTL trains itself around the model's lane): every printed
figure is the same but the bench's CPU seconds, among them for phase, lock and training: long channel
`training_done_long` 1, `training_symbols_long` 59 872, `span_code_long` 3, `phase_code_long` −3,
`phase_ps_long` 3541.0 ps, `mm_minus_eye_centre_ps_long` +15.6 ps; short channel `training_symbols_short`
58 848, `phase_code_short` 3, `phase_ps_short` 1470.7 ps, `mm_minus_eye_centre_ps_short` −5.9 ps;
`ser_long` 6.22e-21, `ser_short` 1.46e-56, 0 RTL bit errors in 2 400 on each. In `model_out.json` the two
runs' co-simulations (the RTL's locks, scans, taps and training traces) are the same in every entry; what
differs is the model's own diagnostic of the detector's mean over the phase codes (`mm_detector_scan_mean`,
now in units of the error signs, about 0.8 against about 540) and its rule's text, and the rest points
read from it (`mm_detector_zero_code`): long −12.39 before and after; short −3.92 from phase code 0 and
+19.42 from the phase in hand, before and after (equal to eight significant digits or more: the noise now
enters through the error sign's probability). A run with the loop's update in the cycle after the DFE's
registers (one word of latency, not three) locked the short channel's loop one code later in the phase step
(+2 against +1) and the scan then chose the same final code; the three-word latency kept is also the one
that fits the word cycle (next paragraph).

Size and timing (the stock flow's synthesis alone, one thread, `synth_stat.txt`, with the design's adder map
of `flow/config.mk`): `idryx_mm` 627 cells in the hierarchical synthesis of da11386 (`docs/logic.md`,
section "Lint and synthesis"), against 5 757 in the design review's count of the first cut; `idryx_dfe`
648 flops against 1 284 without the copies of y. With the sum, the accumulator, the compare with K and the
phase code's step in one cycle after the DFE's registers the path was 2.6 ns at the slow corner after
synthesis (OpenSTA on the synthesised netlist: SS libraries, the design's SDC with its derate and
uncertainty, `repair_design -pre_placement`, ideal clocks, no wires): −650 ps against the 2 ns word
clock, every carry chain of it on the kit's full-adder cells. With the sum registered twice the word
clock's worst path after synthesis is +200 ps, elsewhere (the calibration); the flow's routed figures are
the flow bench's (`docs/logic.md`).

`tests/test_timing.py` has the known answers (unequal products on both sides of each term, for both orders
of the previous word's neighbours), that a swapped sign, a term taken with its own decision or the next
neighbour gives another answer there, the reset-tap equivalence, the sign on pulses with a larger pre- or
post-cursor and the saturation of the mean, the threshold, the 8-bit bound and the saturation at both ends,
and garbled inputs refused (a sign of 2 or 0.5, a y value where a sign goes, bits for signs, a previous
sign after reset, a negative error bit without its nonzero bit).

## PRBS7 (`rtl/idryx_prbs7.sv`)

Generator: `model/prbs.py`'s LFSR (x^7 + x^6 + 1), 32 steps a word, bits MSB first into the Gray map;
reset seed 0x7F, loadable. Checker: loads its state from the received bits (the word's last seven), locks on
the first later word whose 32 predicted bits all match from a nonzero state (an all-zero stream never
locks), then predicts from its own state, so one wrong bit counts once; a word with more than 8 of 32 wrong
bits drops the lock. Error and bit counters are 32 bits, saturating, counting only while locked.

## Checks and how to run them

- Model: `.venv/bin/python -m pytest -q tests/test_equaliser.py tests/test_timing.py`.
- RTL against the model (Icarus 13, cocotb 2.1.0, one build a top in `build/work/rtl_datapath/`):
  `.venv/bin/python -m pytest -q tests/test_rtl_datapath.py` (about 30 s). It runs:
  2 997 words of random codes under three sets of random frozen taps (the FFE's y, the decisions, the
  selected error signs and the MM loop's M, acc and phase code every word, K random, the loop disabled in
  stretches); the case's 1 249 training words
  with the leak (decisions and all six taps after every word) and 1 249 check words with the trained taps
  (0 symbol errors in 19 964); 599 + 399 words that saturate the taps (±127 reached); `idryx_mm` alone on
  1 500 words that drive the phase code to +127 and −128 with K = 1, 0 (as 1) and 15, then 200 at
  \|M\| = 96 of either sign with K = 4 (words without valid and the loop disabled in stretches); `idryx_capture` on
  400 words of random latch bits (every 7-bit pattern, bubbles included) against `therm_to_code`, word 0 at
  the documented edge, and its raw word (comparator k's latch bit of each slice in each capture cycle,
  selected with ksel) on 152 words of random latch bits against its definition for ksel 0 and every line
  k = 0..6, every one of the 16 slots seen at 0 and at 1 for each line: ksel changed after a word edge as
  the calibration's register changes it (the word then being assembled takes its first two capture cycles
  with the old selection and its last two with the new, which the case's latch bits tell apart from either
  alone, and every later word the new selection's alone) and at the other three capture edges of a word;
  the PRBS7 generator against `model/prbs.py` (seeds 0x7F, 0x15, 0x01), the checker's
  lock, 120 injected symbol errors counted as their exact bit count in 19 200 bits, the loss of lock on
  the first word of random data (its wrong bits against the prediction counted, none after it) and the
  relock on the second PRBS word (the first loads the state); the lost-lock words: a burst (12, 6 and 3
  wrong symbols in three words, and one later) that drops the lock, each word's injected bits either added to the error count (a word seen
  locked) or inside a word that the lost-lock count adds (seen unlocked after the first lock), none in
  the seed and lock words or in a clean run, the count zeroed by clear and saturating at 2^32 - 1. Two planted bugs (the leak's sign in `idryx_sslms`, `>=` for `>` in the MM
  threshold) each made the tests fail; so did, in copies of `idryx_sslms`, the outer-level rule always on,
  always off, and its condition read as `<= 64` (2, 1 and 2 of the three `tb_datapath` tests failed:
  the taps differed from the model's after words 1 and 9, 480, and 1 and 9). With the detector on the error
  signs, two planted bugs in `idryx_mm` were run again: `>` in place of the loop's `>=` against K, and the
  term −e_{−1}·s_0 with its sign lost; each made the `tb_datapath` and `idryx_mm` tests fail (the second
  at the second word: RTL M 38, the model's 32). A failed datapath test now counts as a failure in the
  logic bench (`benches/logic/test_datapath.py`'s `run_top`); before, it stopped the bench with an
  AttributeError from cocotb's results reader.
