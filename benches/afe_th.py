# SPDX-License-Identifier: Apache-2.0
"""The afe_th block bench: the front end and the four track-and-holds at the transmitter's full swing, in
transistors at the corner, and each slice's held value at each of its strobes (model/held.py fits the model's
held response to them).

A block bench whose deck Python writes (its PRBS7 comes from the bench transmitter, its sampling instant from
the other block benches): benches/corner.py runs it at the corner after the ctle, th and clk benches (model/
blocks.py's BLOCK_BENCHES and DECK_INPUTS), for the model bench and the lane bench alike, with nominal devices
in both (the lane's mismatch reaches the model through the comparators that the lane bench measures, each
slice's follower offsets with them).

Deck (`deck`):
  - the bench transmitter (benches/txgen.py: 0.8 Vppd, 15 ps edges, 50 ohm and 150 fF a leg, 10 nF AC
    coupling), the long channel (channels/chan_long.sp) and rx_afe in the long setting (pad, termination, the
    CTLE on the termination's taps, bias_gen: its ports are the lane's, the taps inside it), with rx_lane's
    wires on the CTLE outputs and the follower bias;
  - four slices as adc_slice has them, without the flash: each a th_slice (its 80-fin followers) whose ck and
    ckb come from a clk_buf on its bench phase, a second clk_buf on the phase 270 degrees later for its strobe
    (each bench phase's source then feeds two buffers, as in rx_lane), adc_slice's wires on its clock, strobe
    and hold nets;
  - each slice's seven StrongARMs as far as they load its hold pair and its strobe (flash_front): each one's
    clock inverter (the strobe buffer's load), tail switch, four input devices and the two reset devices of
    its input pairs' drains, as circuits/strongarm.sp draws them, with its wires on those nets, comparator i
    against taps t(i+1), t(7-i) of the real ref_ladder at the reset span code, as adc_slice connects them. They
    follow the strobe as the whole comparator does: strobe low (from one UI before a sample to one UI after it)
    the tail switch is off and the reset devices hold xa and xb at 0, which is the load while the slice
    samples; strobe high the tail switch is on and the drains rise to the tail (the whole comparator's latch
    takes them to vdd too). The latch, the output inverters and the trim varactors are left out: they touch
    neither the hold pair nor the strobe but through these devices. An exploratory run of this deck at tt with
    four whole adc_slices (every comparator and latch) in place of these slices (schematic, nominal devices,
    before the tapped front end, not kept) held every fitted symbol within 0.015 mV of this deck's (0.006 mV
    rms), for about 1.4 times the transient's CPU seconds;
  - the calibration pair idle (cal = 0) as the ctle bench holds it: bench sources at 0.50 V through 15 kOhm with
    1 pF, and rx_lane's wires on it.
Clocks: benches/corner.py's clock_sources, the lane's: four 2 GHz phases, 20 ps edges, through 100 ohm each,
every phase high at t = 0 (the operating point tracks), placed by model/blocks.py's bench_clock_fall_s so that
slice n mod 4 holds the linear model's sample of symbol n at PHASE after the symbol's launch (the lane deck's
placement): PHASE is the peak of the linear model's hold-node pulse in the long setting on the long channel
(sampling_phase_s: the model's start phase, phase code 0, from the ctle and th benches' ac files). Unlike the
lane's, the phases stay high (every slice tracking, every comparator strobed) until CLOCK_LEAD_PERIODS clock
periods (1 ns) before the first sample's fall, and run from there (clock_sources' t_start): the first sample
comes PHASE (about 3.5 ns) after the first launch, and the clocked front end's time points before it cost
about a quarter of the run. An exploratory run at tt (schematic, 70 symbols, the 2.5 ps step) held every fitted
symbol within 0.08 mV (0.03 mV rms) of the same deck with the phases running from t = 0, in 6019 time points
against 8119 (198 against 243 CPU s on the shared machine).
Record: N_SETTLE + N_FIT + N_TAIL symbols of PRBS7 (lanespec.PRBS_SEED_LANE, the lane's), the first launched at
T0; the N_FIT in the middle are the fit's; the settling symbols give each slice its first sample (the model's
linear values of the record start from zeros before it, as the bench's transmitter does, so no longer settling
is needed for them), and the tail sends the last fitted symbol's pre-cursor. Counted by symbols: the transient
stops 1.5 UI after the last symbol's sample (its strobe is one UI after it). The count is set by the CPU
budget (about 150 CPU s a corner, on the lane's critical path in the model's and the lane's block step; 108
fitted symbols at the lane's clocks and step took 364 CPU s at tt, the model bench at 043e3c2) and by the fit:
N_FIT = 48, 12 a slice (model/held.py's MIN_SAMPLES), the fewest of this record at which every slice holds
every level. Against runs of 108 fitted symbols (exploratory, schematic: tt at the lane's clocks and 2.5 ps
step, ss and ff with this deck's), the fit of their first 48 kept the same terms at every corner as the fit
of all 108 (the odd cubic and the cursor terms, P 1e-16 to 1e-43; no delay, P 1.0; no even terms, P 0.05 to
0.87; one set for the four slices, P 0.24 to 0.89), with rms residuals of 0.90 / 0.93 / 0.48 mV against
1.04 / 1.12 / 0.73 mV at tt / ss / ff, g3 within 3 %, the cursor terms within 0.13 mV a unit of symbol, and
the model's flash eye from either within 1.5 / 0.3 / 0.9 mV at phase codes -4 to -1.
Simulation control: the lane's (.options klu method=trap, its output step, the saved vectors only) but for the
step ceiling, TMAX = 2.75 ps against the lane's 2.5 ps: on the exploratory 70-symbol run at tt the held values
moved by at most 0.29 mV (0.15 mV rms) from the 2.5 ps run's, in 5519 time points against 6019; at 3 ps by up
to 0.59 mV and at 4 ps by up to 1.77 mV, beyond the fit's 0.5 mV (model/held.py's KEEP_TOL_V). The operating
point goes straight to source stepping (OP_STEPPING).
Cost: 169 / 125 / 127 CPU s at tt / ss / ff (`signoff sim signoff/idryx.toml model --corner C` at 9b6a746,
schematic, cpu_s_afe_th), and 147 / 127 / 143 CPU s for the same deck at c3ec5e8: the shared machine's load
moves it by some 15 %.
Read (`held_samples`): each slice's held differential v(hp) - v(hn) at each of its strobe instants, the 50 %
rising crossing of its strobe buffer's output after the sample (the comparators decide from there: the held
value they see), for every symbol of the record, written to afe_th_held.txt (AFE_TH_FILE, generated by this
bench; columns: symbol n, its level index, its slice, held V, 1 where the model fits it).
Figures: afe_th_done (the deck's), afe_th_phase_ps (PHASE), afe_th_symbols, afe_th_fitted,
afe_th_strobe_after_ps (the strobe instants' mean delay after the samples) and afe_th_strobe_spread_ps (their
largest less their smallest), afe_th_hold_cm_v (the held common mode's mean at the strobes). Its CPU seconds
are printed by the bench that runs it (benches/corner.py's phase afe_th: cpu_s_afe_th in the model and lane
benches). Every step that fails raises BenchError.
"""
import os

import numpy as np

from benchlib import spice
from benches import txgen
from benches.corner import BenchError, clock_sources, run_ngspice
from model import blocks, frontend, lanespec, measure, prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UI = lanespec.UI
N_SETTLE = 4                  # symbols before the fitted ones (each slice samples one first)
N_FIT = 48                    # the fitted symbols: 12 a slice (model/held.py's MIN_SAMPLES; see the module)
N_TAIL = 2                    # after the fitted ones: the last one's pre-cursor (the model checks its reach)
T0 = 200e-12                  # the first symbol's launch (the lane deck's)
CLOCK_LEAD_PERIODS = 2        # the bench phases start this many clock periods before the first sample's
TMAX = 2.75e-12               # the transient's step ceiling (the lane's 2.5 ps; see the module)
SPAN = lanespec.SPAN_RESET    # the ladder's span code for the comparators' reference gates
# The operating point goes to source stepping at once (no gmin stepping): on this deck gmin stepping fails at
# every corner tried, and at the lane's 1000 iterations a step it took about 150 CPU s before source stepping
# completed (tt); with it left out the same operating point takes about 10 s (1070 iterations, tt).
OP_STEPPING = "gminsteps=0"
FIGURES = ("afe_th_phase_ps", "afe_th_symbols", "afe_th_fitted", "afe_th_strobe_after_ps",
           "afe_th_strobe_spread_ps", "afe_th_hold_cm_v")
PROBES = tuple(f"v({n}{s})" for s in range(4) for n in ("hp", "hn", "stb"))

# The seven StrongARMs of a slice as far as they load its hold pair and its strobe (FLASH_FRONT): each
# comparator's clock inverter NPC/NNC (gates on the strobe: the strobe buffer's whole load), tail switch NPT and
# reset devices NR1, NR2 (gates on its ckb), input devices NP1 (inp), NP2 (refn), NP3 (inn), NP4 (refp), drawn
# as circuits/strongarm.sp draws them, with its wires on inp, inn, ck, ckb, tail, xa and xb; comparator i reads
# t(i+1) as refp and t(7-i) as refn (circuits/adc_slice.sp). Left out: the latch, the output inverters, the
# trim varactors and NR3, NR4, which load neither the hold pair nor the strobe directly.
_J = "l=20n asej={{jn_area({n})}} adej={{jn_area({n})}} psej={{jn_perim({n})}} pdej={{jn_perim({n})}}"


def _dev(name, d, g, s, b, model, n):
    return f"{name} {d} {g} {s} {b} {model} nfin={n} " + _J.format(n=n)


def flash_front():
    """The bench subcircuit afe_th_flash_front hp hn stb t1 .. t7 vdd vss (see FLASH_FRONT's comment)."""
    rows = [".subckt afe_th_flash_front hp hn stb t1 t2 t3 t4 t5 t6 t7 vdd vss"]
    for i in range(7):
        refp, refn, ckb = f"t{i + 1}", f"t{7 - i}", f"ckb{i}"
        rows += [_dev(f"NPC{i}", ckb, "stb", "vdd", "vdd", "pmos_lvt", 3),
                 _dev(f"NNC{i}", ckb, "stb", "vss", "vss", "nmos_lvt", 3),
                 _dev(f"NPT{i}", f"tail{i}", ckb, "vdd", "vdd", "pmos_slvt", 10),
                 _dev(f"NP1{i}", f"xa{i}", "hp", f"tail{i}", "vdd", "pmos_slvt", 4),
                 _dev(f"NP2{i}", f"xa{i}", refn, f"tail{i}", "vdd", "pmos_slvt", 4),
                 _dev(f"NP3{i}", f"xb{i}", "hn", f"tail{i}", "vdd", "pmos_slvt", 4),
                 _dev(f"NP4{i}", f"xb{i}", refp, f"tail{i}", "vdd", "pmos_slvt", 4),
                 _dev(f"NR1{i}", f"xa{i}", ckb, "vss", "vss", "nmos_lvt", 1),
                 _dev(f"NR2{i}", f"xb{i}", ckb, "vss", "vss", "nmos_lvt", 1)]
        rows += [f"CW{n}{i} {node} vss {{cwire}}" for n, node in
                 (("p", "hp"), ("n", "hn"), ("k", "stb"), ("c", ckb), ("t", f"tail{i}"), ("a", f"xa{i}"),
                  ("b", f"xb{i}"))]
    rows.append(".ends afe_th_flash_front")
    return "\n".join(rows)


def sampling_phase_s(folders):
    """PHASE (s): the linear model's start phase, the peak of its hold-node pulse in the long setting on the
    long channel (model/frontend.py's FrontEnd), from the ctle and th benches' ac files in their folders."""
    where = {"afe_long": "ctle", "afe_short": "ctle", "th": "th"}
    try:
        blk = {key: blocks.read_ac(os.path.join(folders[where[key]], name))
               for key, name in blocks.AC_FILES.items()}
        return float(frontend.FrontEnd(blk, "long").peak_s["long"])
    except (KeyError, ValueError, FileNotFoundError) as exc:
        raise BenchError(f"the afe_th bench's sampling phase: {exc}") from exc


def record():
    """The record's level indices 0..3 (PRBS7, the lane's seed) and which of them are fitted (bool)."""
    n = N_SETTLE + N_FIT + N_TAIL
    sym = np.asarray(prbs.prbs7_symbols(n, lanespec.PRBS_SEED_LANE))
    fitted = np.zeros(n, dtype=bool)
    fitted[N_SETTLE:N_SETTLE + N_FIT] = True
    return sym, fitted


def tstop(n_symbols, phase):
    """The transient's end: 1.5 UI after the last symbol's sample."""
    return T0 + (n_symbols - 1) * UI + phase + 1.5 * UI


def deck(symbols, phase, figures, vdd, pre):
    """The deck (see the module) for the level indices `symbols`, sampled at `phase` (s) after each launch;
    `figures`: the clk and th benches' (bench_clock_fall_s); `pre`: the corner's header and cells (.include
    lines). Returns (text, the first symbol's sampling instant, tstop)."""
    n = len(symbols)
    t_stop = tstop(n, phase)
    t_sample0 = T0 + phase
    t_fall0 = blocks.bench_clock_fall_s(t_sample0, figures)
    t_clocks = t_fall0 - CLOCK_LEAD_PERIODS * lanespec.N_SLICES * UI
    s0 = "vsup" if SPAN & 1 else "0"
    s1 = "vsup" if SPAN & 2 else "0"
    rows = []
    for s in range(4):
        rows += [f"Xck{s} ck{s} sck{s} sckb{s} vsup 0 clk_buf",
                 f"Xstb{s} ck{(s + 3) % 4} stb{s} stbb{s} vsup 0 clk_buf",
                 f"Xth{s} cp cn sck{s} sckb{s} hp{s} hn{s} 0 nbth vsup 0 calp caln th_slice",
                 f"Xff{s} hp{s} hn{s} stb{s} t1 t2 t3 t4 t5 t6 t7 vsup 0 afe_th_flash_front"]
        rows += [f"Cw_{net}{s} {net}{s} 0 {{cwire}}" for net in ("sck", "sckb", "stb", "stbb", "hp", "hn")]
    slices = "\n".join(rows)
    text = f"""* Idryx afe_th block bench: the bench TX, the long channel, rx_afe and four track-and-holds, PRBS7
{pre}.include {ROOT}/channels/chan_long.sp
.include {ROOT}/circuits/rx_afe.sp
{flash_front()}
Vsup vsup 0 {{vdd}}
{txgen.tx_netlist(list(prbs.symbol_levels(symbols)), ui=UI, t0=T0)}
Xch txp txn padp padn chan_long
{clock_sources(t_fall0, vdd, t_start=t_clocks)}
* rx_afe's last port pchg (the CTLE's precharge at power-up) at 0: the front end in use, from its operating point
Xafe padp padn cp cn vsup nbth vsup 0 0 rx_afe
Cw_cp cp 0 {{cwire}}
Cw_cn cn 0 {{cwire}}
Cw_nbth nbth 0 {{cwire}}
Xlad t1 t2 t3 t4 t5 t6 t7 {s0} {s1} 0 vsup 0 ref_ladder
Cw_t1 t1 0 {{cwire}}
Cw_t2 t2 0 {{cwire}}
Cw_t3 t3 0 {{cwire}}
Cw_t4 t4 0 {{cwire}}
Cw_t5 t5 0 {{cwire}}
Cw_t6 t6 0 {{cwire}}
Cw_t7 t7 0 {{cwire}}
Vcalp calps 0 0.5
Vcaln calns 0 0.5
Rcalp calps calp 15k
Rcaln calns caln 15k
Ccalp calp 0 1p
Ccaln caln 0 1p
Cw_calp calp 0 {{cwire}}
Cw_caln caln 0 {{cwire}}
{slices}
.options klu method=trap {spice.OP_OPTIONS} {OP_STEPPING}
.tran {spice.TSTEP:.3e} {t_stop:.6e} 0 {TMAX:.3e}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(PROBES)}
run
linearize
wrdata afe_th_wave.txt {' '.join(PROBES)}
echo "afe_th_done = 1"
.endc
"""
    return text, t_sample0, t_stop


def rising_crossing(t, y, level, t_from, t_to):
    """The first rising crossing of `level` by y(t) in [t_from, t_to) (linear between samples); BenchError
    when there is none."""
    k = np.flatnonzero((t[:-1] >= t_from) & (t[:-1] < t_to) & (y[:-1] < level) & (y[1:] >= level))
    if k.size == 0:
        raise BenchError(f"no rising crossing of {level:.3f} V between {t_from:.4e} and {t_to:.4e} s")
    i = int(k[0])
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def held_samples(t, wave, t_sample0, n_symbols, vdd):
    """Each symbol's strobe instant and its slice's held differential and common mode there, from the run's
    waveforms (t; wave (points, 12): hp, hn, stb of slices 0..3): symbol n is sampled by slice n mod 4 at
    t_sample0 + n UI, and its strobe is the first rising crossing of vdd/2 by that slice's strobe within the
    two UI after. Returns (strobe instants, held V, common mode V), one a symbol."""
    t = np.asarray(t, float)
    wave = np.asarray(wave, float)
    if t.ndim != 1 or wave.shape != (t.size, 12) or not np.all(np.isfinite(wave)):
        raise BenchError("the afe_th waveforms must be 12 finite columns on the time axis")
    t_strobe, held, cm = np.empty(n_symbols), np.empty(n_symbols), np.empty(n_symbols)
    for n in range(n_symbols):
        s = n % 4
        ts = t_sample0 + n * UI
        t_strobe[n] = rising_crossing(t, wave[:, 3 * s + 2], vdd / 2, ts, ts + 2 * UI)
        hp = np.interp(t_strobe[n], t, wave[:, 3 * s])
        hn = np.interp(t_strobe[n], t, wave[:, 3 * s + 1])
        held[n], cm[n] = hp - hn, (hp + hn) / 2
    return t_strobe, held, cm


def write_held(path, symbols, held, fitted):
    """afe_th_held.txt: one row a symbol (n, level index, slice, held V, fitted 0/1), after a header line."""
    with open(path, "w") as fh:
        fh.write("# afe_th held samples, generated by benches/afe_th.py: n level slice held_v fitted\n")
        for n, (lv, h, f) in enumerate(zip(symbols, held, fitted)):
            fh.write(f"{n} {int(lv)} {n % 4} {h:.9e} {int(f)}\n")


def run(folder, figures, folders, pre, vdd):
    """The bench in `folder`: its deck from the ctle, th and clk benches' results (`figures` with
    th_track_delay_ps, `folders` by bench name), run (benches/corner.py's run_ngspice), read and written to
    AFE_TH_FILE. Returns its figures (FIGURES and the deck's afe_th_done)."""
    phase = sampling_phase_s(folders)
    symbols, fitted = record()
    text, t_sample0, t_stop = deck(symbols, phase, figures, vdd, pre)
    out = run_ngspice(folder, text, blocks.BLOCK_FIGURES["afe_th"])
    path = os.path.join(folder, "afe_th_wave.txt")
    try:
        t, wave = measure.read_wrdata(path, len(PROBES))
    except (ValueError, FileNotFoundError) as exc:
        raise BenchError(str(exc)) from exc
    if t[-1] < t_stop - 1.5 * spice.TSTEP:
        raise BenchError(f"the afe_th transient stopped at {t[-1]:.4e} s, short of {t_stop:.4e} s")
    t_strobe, held, cm = held_samples(t, wave, t_sample0, len(symbols), vdd)
    if np.min(cm) < 0.15 * vdd:
        raise BenchError(f"a slice holds a common mode of {np.min(cm):.4f} V at a strobe: not biased")
    write_held(os.path.join(folder, blocks.AFE_TH_FILE), symbols, held, fitted)
    after = t_strobe - (t_sample0 + np.arange(len(symbols)) * UI)
    out.update({"afe_th_phase_ps": phase * 1e12, "afe_th_symbols": int(len(symbols)),
                "afe_th_fitted": int(np.sum(fitted)), "afe_th_strobe_after_ps": float(np.mean(after)) * 1e12,
                "afe_th_strobe_spread_ps": float(np.ptp(after)) * 1e12, "afe_th_hold_cm_v": float(np.mean(cm))})
    return out
