# SPDX-License-Identifier: Apache-2.0
"""The lane's analog front end in the model: responses, hold-node noise, sample tables, the 28 comparators,
and `LaneModel`, the lane that the co-simulation drives one capture cycle at a time.

Responses (model/responses.py's equations): for each CTLE setting (long, short)
  H_in   = H_tx * S21 * H_afe            source EMF -> track-and-hold input (CTLE output)
  H_hold = H_in * H_th                   source EMF -> hold node (the flash's input)
and their pulse responses p_in, p_hold (with p_hold's first and second time derivatives).

Noise at the hold node (the sampler aliases all the noise within its bandwidth)
  The specification's input noise, noise_rms (2 mV rms), is taken as white at the pad over 0..4 GHz
  (NOISE_BAND_HZ), so its one-sided density is S = noise_rms^2 / 4 GHz. The pad-to-hold gain of a
  matched pad is 2 * H_afe * H_th (H_afe is measured from a 50 ohm a leg EMF, which a matched pad halves),
  and the held sample carries all of it, from 0 to the end of the measured data and beyond with the
  model's high-band extension (|H| falling as f^-2 above each measured response's last point):
      sigma_hold^2 = S * integral_0^inf |2 H_afe(f) H_th(f)|^2 df
  = noise_rms^2 * (noise bandwidth of 2 H_afe H_th) / 4 GHz. The integral runs on the measured data's
  own span (log grid, 0 to the lowest point held flat) and on a log grid from there to 1000 times the
  last point (the extension's tail, under 0.1 % of the total for the measured front end).

Samples of a periodic pattern (the TX sends its PRBS7 forever: 127 symbols a period)
  For symbols a_m (volts of EMF) of period P and a sampling instant tau after each symbol's launch:
      mu_m    = sum_j a_{(m-j) mod P} p(tau + j UI)       (the noise-free sample of symbol m)
      slope_m = sum_j a_{(m-j) mod P} p'(tau + j UI),   curv_m = the same with p''
  A sample with jitter delta ~ N(0, (jitter_ui UI)^2) and noise w ~ N(0, sigma_hold^2), both independent
  from symbol to symbol, is r = mu + delta*slope + delta^2/2*curv + w (second-order Taylor in delta).

Comparators (model/offsets.py)
  Comparator c = 7 s + i (slice s, comparator i, k = i - 3) decides 1 when
      r + n_c > theta_c,   theta_c = T_k(N) + off_c(N) + a_c * shift(trim_c),   n_c ~ N(0, CMP_NOISE_RMS_V^2)
  with T_k(N) the ladder's measured threshold t(4+k) - t(4-k) at span code N (0 for every k with
  zero = 1), off_c(N) the comparator's offset at that reference (one value for every span, or one a span
  code where the offset and lane benches measured it at the references), a_c its trim scale (1 unless a
  bench measured it: the comparator's own threshold shift a code over the comparator bench's) and shift the
  trim curve from the comparator bench. Symbol n is sampled and decided by slice n mod 4.
  cal = 1 disconnects the slice inputs from the CTLE: the followers take the calibration pair (cal_ref), so
  the front end's noise is absent and only the comparator noise remains. With ksel one-hot at line j the
  pair at the slice input is the target of comparator j, V_j(N) = T_j(N) / CAL_G0 (cal_ref's unit is the
  ladder's over the track-and-hold's design gain, a ratio of resistors as the ladder's taps are), and every
  slice holds r_s = g_s * V_j(N), g_s the slice's gain from its input to the hold node (pair_gains: the
  lane bench's measured gain a slice, by default the track-and-hold bench's gain at DC). With no
  ksel line (or more than one) high the pair is taken as 0 (the legacy short, the RTL's first cut).
Held response (model/held.py): where the block data hold the afe_th bench's samples (model/blocks.py's
load_inputs fits them: fit_held), the hold node's tables of the long setting on the long channel, the case that
the bench measures, are the held ones, slice s's held value f_s of the linear value d after the instant
(compression, the hold's own gain and effects, a lag d of the full swing where the data keep one) plus the
cursor terms, where the large-signal pulse's neighbouring cursors differ from the small-signal one's; the
short setting's, and the other channels', stay linear (not measured). The track-and-hold input's tables of
that case take the same d (linear, not compressed): a lag at the full swing is the CTLE's as much as the
hold's, and the input's eye is read where the held value's is. Each slice then has its own samples, so the
pattern of a table is one of whole capture cycles: FrontEnd.pattern(levels) repeats a PRBS7 period to 508
symbols (entry m sampled by slice m mod 4), and every user of the tables takes its levels from it.
One convention for the comparators' input: the slice's held value, in held volts. The signal is the linear
hold-node value through the held response, which is fitted to the transistor slices' own held values (their
compression, the hold's gain over the track mode's |H_th(0)| and its delay); the ladder's thresholds and the
comparators' offsets are at the hold node already; a voltage measured at the slice input (a threshold that the
lane bench measures there, the calibration pair) enters times the track-and-hold's own gain from its input to
its held value: each slice's measured gain g_s where the lane bench's slice decks measure it (pair_gains), and
|H_th(0)|, the th bench's track gain, where nothing measures the held gain (the model bench's default pair
gains). The held response's linear term g1 is not that gain: fitted over the full swing, it carries what
compression there is.
Not modelled: kickback, metastability, the interleaving's gain, offset and timing mismatch (the held response
is fitted to nominal devices), the track-and-hold's aperture averaging and droop beyond what the held response
holds, the calibration pair's common mode (the pair is ideal here), the short setting's held response.
"""
import numpy as np

from model import blocks, held as held_mod, lanespec, offsets as offs, responses
from model.prbs import prbs7_symbols, PRBS7_PERIOD

UI = lanespec.UI
SETTINGS = ("long", "short")
N_EXT_DECADES = 3                  # the noise integral's tail: to 1000 times the last measured point


def noise_bandwidth(h_afe, h_th, f_lo, f_hi, n=4000):
    """integral_0^inf |2 H_afe H_th|^2 df (Hz, times the DC gain squared) with the model's extensions:
    flat below f_lo (the lowest measured point), the measured data to f_hi, the high-band extension
    beyond it to 10^N_EXT_DECADES * f_hi."""
    if not (0 < f_lo < f_hi):
        raise ValueError("the noise integral needs 0 < f_lo < f_hi")
    f_mid = np.logspace(np.log10(f_lo), np.log10(f_hi), n)
    f_top = np.logspace(np.log10(f_hi), np.log10(f_hi) + N_EXT_DECADES, n // 4)

    def g2(f):
        return np.abs(2 * h_afe(f) * h_th(f)) ** 2

    low = float(g2(np.array([f_lo]))[0]) * f_lo
    return low + float(np.trapezoid(g2(f_mid), f_mid)) + float(np.trapezoid(g2(f_top), f_top))


def hold_noise(noise_rms, h_afe, h_th, f_lo, f_hi, band=lanespec.NOISE_BAND_HZ):
    """sigma_hold (V rms) for noise_rms (V rms) white at the pad over 0..band (see the module)."""
    if not noise_rms >= 0:
        raise ValueError("noise_rms must be >= 0")
    return float(noise_rms * np.sqrt(noise_bandwidth(h_afe, h_th, f_lo, f_hi) / band))


def periodic_samples(period_v, pulse, tau, dt=None):
    """Noise-free samples of a periodic pattern: sum_j a_{(m-j) mod P} pulse(tau + j UI), m = 0..P-1.

    period_v: one period of the symbols in volts of EMF; pulse: samples on a uniform grid of step dt
    (responses.DT) whose last responses.T_NEG stand for negative time (model/responses.py's window)."""
    dt = responses.DT if dt is None else dt
    a = np.asarray(period_v, dtype=float)
    j0, c = responses.cursors(pulse, tau, dt=dt)
    j = j0 + np.arange(c.size)
    m = np.arange(a.size)
    return a[(m[:, None] - j[None, :]) % a.size] @ c


def check_span(span):
    """A span code 0..N_SPANS-1 (an integer value), else ValueError."""
    if int(span) != span or not 0 <= span < lanespec.N_SPANS:
        raise ValueError(f"span must be 0..{lanespec.N_SPANS - 1}")


def ladder_for(thresholds, span, zero):
    """The seven differential thresholds T_k (V) at a span code, or all 0 with zero = 1."""
    thr = np.asarray(thresholds, dtype=float)
    if thr.shape != (lanespec.N_SPANS, 7):
        raise ValueError(f"ladder thresholds are ({lanespec.N_SPANS} span codes, 7 comparators)")
    check_span(span)
    return np.zeros(7) if zero else thr[int(span)].copy()


def check_offsets(offsets_v):
    """28 offsets (V, the same at every span code) or (4 span codes, 28); returns the float array."""
    off = np.asarray(offsets_v, dtype=float)
    n, spans = lanespec.N_CMP, lanespec.N_SPANS
    if off.shape not in ((n,), (spans, n)) or not np.all(np.isfinite(off)):
        raise ValueError(f"offsets are {n} finite volts, or {spans} span codes of {n}")
    return off


def offsets_at(offsets_v, span):
    """The 28 offsets at span code `span` (0..3) of check_offsets' form."""
    off = check_offsets(offsets_v)
    check_span(span)
    return off if off.ndim == 1 else off[int(span)]


def positive_values(values, n, what):
    """n positive finite numbers as a float array, else ValueError naming `what`."""
    a = np.asarray(values, dtype=float)
    if a.shape != (n,) or not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise ValueError(f"{what} are {n} positive finite numbers")
    return a


def check_scale(trim_scale):
    """None (every comparator's trim scale 1) or 28 positive finite scales."""
    if trim_scale is None:
        return np.ones(lanespec.N_CMP)
    return positive_values(trim_scale, lanespec.N_CMP, "trim scales")


def comparator_thresholds(ladder, offsets_v, trims, curve, trim_scale=None):
    """theta (4 slices, 7 comparators), V: T_k + off_c + a_c * shift(trim_c), c = 7 s + i (offsets_v: 28)."""
    off = np.asarray(offsets_v, dtype=float)
    if off.shape != (lanespec.N_CMP,) or not np.all(np.isfinite(off)):
        raise ValueError(f"offsets are {lanespec.N_CMP} finite volts")
    sh = offs.trim_shift(curve, offs.check_trims(trims)) * check_scale(trim_scale)
    return (np.asarray(ladder, dtype=float)[None, :] + (off + sh).reshape(4, 7))


def pair_index(ksel):
    """The calibration pair's comparator index 0..6 from the one-hot ksel lines (int 0..127), or None when no
    line or more than one is high."""
    if isinstance(ksel, bool) or int(ksel) != ksel or not 0 <= int(ksel) < 128:
        raise ValueError(f"ksel must be an integer 0..127, got {ksel!r}")
    k = int(ksel)
    if k == 0 or k & (k - 1):
        return None
    return k.bit_length() - 1


def flash_therm(r, slices, theta, cmp_noise, rng):
    """Thermometer bits (N, 7): r + n > theta[slice], n ~ N(0, cmp_noise^2) a comparator a decision."""
    r = np.asarray(r, dtype=float)
    th = np.asarray(theta)[np.asarray(slices)]
    x = r[:, None] - th
    if cmp_noise > 0:
        x = x + rng.normal(0.0, cmp_noise, x.shape)
    return (x > 0).astype(np.int64)


HELD_CHANNEL = "long"               # the channel and the CTLE setting that the afe_th bench measures
HELD_SETTING = "long"
PRE_CURSOR_FRACTION = 1e-3          # fit_held: a pre-cursor counts down to this fraction of the main cursor
                                    # (below it, at the window's negative-time end, lies the wrapped tail of
                                    # the pulse, about 1e-4 of the main cursor at tt)


class FrontEnd:
    """The pulse responses of one channel through both CTLE settings, and their sample tables.

    blk: model.blocks.load_inputs(...) (its 'held', a model.held.HeldResponse, if any: the long setting's on the
    long channel, HELD_CHANNEL); channel: one of lanespec.CHANNELS (short, mid6, mid8, long); s21: a callable
    standing in for the fitted channel (tests), else channels.rlgc's fit of `channel`.
    """

    def __init__(self, blk, channel, s21=None):
        lanespec.check_channel(channel)
        self.channel = channel
        h_ch = responses.channel_response(s21 if s21 is not None else responses.load_s21(channel))
        f_th = blk["th"][0]
        self.h_th = responses.measured_response(*blk["th"])
        # the track-and-hold's tracking delay: the held sample at tau holds the input of tau - track_delay_s
        # (model/blocks.py's track_delay_s on block data; zero for an ideal, flat track-and-hold)
        self.track_delay_s = blocks.group_delay_s(*blk["th"])
        if not self.track_delay_s > -1e-15:
            raise ValueError(f"the track-and-hold's group delay is {self.track_delay_s:.3e} s: not a delay")
        self.track_delay_s = max(self.track_delay_s, 0.0)
        self.p_in, self.p_hold, self.dp_hold, self.d2p_hold = {}, {}, {}, {}
        self.h_afe, self.noise_bw, self.peak_s = {}, {}, {}
        for st in SETTINGS:
            h_afe = responses.measured_response(*blk["afe_" + st])
            f_afe = blk["afe_" + st][0]
            self.h_afe[st] = h_afe

            def h_in(f, h_afe=h_afe):
                return responses.tx_response(f) * h_ch(f) * h_afe(f)

            _, self.p_in[st], _, _ = responses.pulse_response(h_in)
            _, p, dp, d2p = responses.pulse_response(lambda f, h_in=h_in: h_in(f) * self.h_th(f))
            responses.check_settled(self.p_in[st], f"the CTLE output's ({st} setting)")
            responses.check_settled(p, f"the hold node's ({st} setting)")
            self.p_hold[st], self.dp_hold[st], self.d2p_hold[st] = p, dp, d2p
            self.noise_bw[st] = noise_bandwidth(h_afe, self.h_th, max(f_afe[0], f_th[0]),
                                                min(f_afe[-1], f_th[-1]))
            self.peak_s[st] = float(np.argmax(p) * responses.DT)
        self.held = {st: None for st in SETTINGS}
        if blk.get("held") is not None:
            if not isinstance(blk["held"], held_mod.HeldResponse):
                raise ValueError("the block data's held response must be a model.held.HeldResponse")
            if channel == HELD_CHANNEL:
                self.held[HELD_SETTING] = blk["held"]
        self.th_dc_gain = float(np.abs(self.h_th(np.array([1.0]))[0]))
        self._tables = {}

    def pattern(self, levels):
        """One period of a periodic pattern as the tables index it: `levels` itself while one signal serves the
        four slices (no held response), else repeated to lcm(P, 4) symbols, whole capture cycles, so that
        entry m is sampled by slice m mod 4 (a pattern of the same symbols: every figure over it is the
        figure over `levels`)."""
        lev = np.asarray(levels)
        if lev.ndim != 1 or lev.size == 0:
            raise ValueError("a pattern is a non-empty 1-d array of level indices")
        if all(h is None for h in self.held.values()):
            return lev
        return np.tile(lev, int(np.lcm(lev.size, lanespec.N_SLICES)) // lev.size)

    def hold_noise(self, noise_rms, setting):
        """sigma_hold for the setting (see the module)."""
        if not noise_rms >= 0:
            raise ValueError("noise_rms must be >= 0")
        return float(noise_rms * np.sqrt(self.noise_bw[setting] / lanespec.NOISE_BAND_HZ))

    def tables(self, setting, tau, period_levels, node="hold"):
        """(mu, slope, curv), each of the period's length, at sampling instant tau (s), for one period of
        level indices 0..3 (volts of EMF per model/responses.py). node 'hold' (the held values where the
        setting has a held response: then the period must be whole capture cycles, pattern()) or 'in' (the
        track-and-hold input, linear, at tau plus the held response's delay where there is one; no derivatives:
        zeros)."""
        if setting not in SETTINGS:
            raise ValueError(f"setting must be long or short, not {setting}")
        lev = np.asarray(period_levels)
        key = (setting, node, round(float(tau) / responses.DT * 16), lev.tobytes())
        if key not in self._tables:
            a = responses.symbols_to_volts(lev)
            if node == "hold":
                out = tuple(periodic_samples(a, p, tau) for p in
                            (self.p_hold[setting], self.dp_hold[setting], self.d2p_hold[setting]))
                h = self.held[setting]
                if h is not None:
                    if h.delay_s:
                        out = tuple(periodic_samples(a, p, tau + h.delay_s) for p in
                                    (self.p_hold[setting], self.dp_hold[setting], self.d2p_hold[setting]))
                    out = h.tables(*out, levels=lev)
            elif node == "in":
                h = self.held[setting]
                t_in = tau if h is None else tau + h.delay_s
                out = (periodic_samples(a, self.p_in[setting], t_in), np.zeros(a.size), np.zeros(a.size))
            else:
                raise ValueError("node must be hold or in")
            if len(self._tables) > 4096:
                self._tables.clear()
            self._tables[key] = out
        return self._tables[key]


def record_neighbours(levels):
    """(N, len(model.held.CURSORS)): each symbol's neighbours' symbol values s_(n-j) (-3, -1, 1, 3) in a record
    of level indices, 0 beyond its ends (the bench's transmitter sits at the mid level before the record; past
    its end fit_held's reach check keeps the fitted symbols away)."""
    s = held_mod.symbol_values(levels)
    n = np.arange(s.size)
    cols = []
    for j in held_mod.CURSORS:
        k = n - j
        cols.append(np.where((k >= 0) & (k < s.size), s[np.clip(k, 0, s.size - 1)], 0.0))
    return np.stack(cols, axis=1)


def fit_held(blk, samples, phase_s, s21=None):
    """The held response fitted to the afe_th bench's samples (model/held.py's fit): x_n, the linear model's
    hold-node value of each symbol of the bench's record at phase_s after its launch in the long setting on the
    long channel (the bench's; s21 stands in for the channel in tests), from the record's own symbols only
    (zero before the first: the bench's transmitter sits at the mid level before it), against the held values
    of the rows fitted, with each fitted symbol's neighbours (record_neighbours) for the cursor terms. blk: the
    ac responses (model/blocks.py's load_inputs); samples: blocks.read_held's.
    A fitted symbol whose pre-cursors reach past the record's end raises. Returns the Fit, with the figures
    held_outer_ratio (the fit's outer level spacing over the inner one, isolated levels) and the smallest eyes
    of the fitted samples, slice by slice, of the bench's held values, of the linear model's and of the fit's
    (held_eye_bench_mv, held_eye_linear_mv, held_eye_fit_mv) and the bench's instant (held_phase_ps)."""
    from model import measure

    fe = FrontEnd({k: blk[k] for k in ("afe_long", "afe_short", "th")}, HELD_CHANNEL, s21)
    st = HELD_SETTING
    lev, n = np.asarray(samples["level"]), np.asarray(samples["n"])
    fitted = np.asarray(samples["fitted"], dtype=bool)
    last = int(n[fitted].max())

    def x_at(d):
        """The linear values of the fitted symbols d after the bench's instant; the last fitted symbol's
        pre-cursors (those next to the main cursor down to PRE_CURSOR_FRACTION of the largest) must lie in the
        record (past it the bench's transmitter holds its last level where the model's record holds 0)."""
        j0, c = responses.cursors(fe.p_hold[st], phase_s + d)
        main = int(np.argmax(np.abs(c)))
        reach = 0
        while main - reach - 1 >= 0 and abs(c[main - reach - 1]) >= PRE_CURSOR_FRACTION * abs(c[main]):
            reach += 1
        if last + (main + j0) + reach >= n.size:
            raise ValueError(f"the last fitted symbol's pre-cursors ({reach}) reach past the record's {n.size} "
                             "symbols")
        return responses.sampled(lev, fe.p_hold[st], fe.dp_hold[st], fe.d2p_hold[st], phase_s + d)[fitted]

    y, sl = np.asarray(samples["held"])[fitted], np.asarray(samples["slice"])[fitted]
    z = record_neighbours(lev)[fitted]
    out = held_mod.fit_delayed(x_at, y, sl, lev[fitted], z)
    d = out.response.delay_s
    x = x_at(d)
    t_main = np.arange(responses.NFFT) * responses.DT
    main = float(np.interp(phase_s + d, t_main, fe.p_hold[st])) * responses.LEVEL_V
    y_fit = out.response.value(x, sl) + out.response.cursor_terms(z)
    eye = {name: float(np.min(measure.slice_eye_heights(v, lev[fitted], sl))) * 1e3 for name, v in
           (("bench", y), ("linear", x_at(0.0)), ("fit", y_fit))}
    out.extra = {"held_outer_ratio": out.outer_ratio(main), "held_eye_bench_mv": eye["bench"],
                 "held_eye_linear_mv": eye["linear"], "held_eye_fit_mv": eye["fit"],
                 "held_phase_ps": phase_s * 1e12}
    return out


def draw_samples(tabs, n_idx, jitter_s, sigma_v, rng):
    """r_n = mu + delta*slope + delta^2/2*curv + w for symbol indices n (tables indexed n mod P)."""
    mu, slope, curv = tabs
    m = np.asarray(n_idx) % mu.size
    r = mu[m].copy()
    if jitter_s > 0:
        d = rng.normal(0.0, jitter_s, m.size)
        r += d * slope[m] + 0.5 * d * d * curv[m]
    if sigma_v > 0:
        r += rng.normal(0.0, sigma_v, m.size)
    return r


class LaneModel:
    """The model's lane for co-simulation: one capture cycle (four symbols, 28 latch bits) a call.

    LaneModel(blk, figures, channel, corner_params, offsets_v, trim_curve, seed, prbs_seed=0x7F,
              s21=None, start_phase_s=None, cmp_noise_v=lanespec.CMP_NOISE_RMS_V, trim_scale=None,
              pair_gains=None, setting=None)
      blk            model.blocks.load_inputs(...)
      figures        the block figures (kept; the ladder is blk['thresholds'])
      channel        one of lanespec.CHANNELS (the channel; the CTLE setting is the `long` control of each cycle)
      setting        the CTLE setting that the run names (long or short): on a channel without a setting of its
                     own (mid6, mid8) it gives start_phase_s's pulse, and is needed; on the long and short
                     channels start_phase_s stays the channel's own setting's, whatever it is
      corner_params  {'noise_rms': V rms at the pad (white over 0..4 GHz), 'jitter_ui': UI rms}
      offsets_v      28 input-referred comparator offsets, V, c = 7 s + i (e.g. model.offsets.draw_offsets():
                     drawn in the model bench, measured in the lane bench), or (4 span codes, 28): the
                     offsets at each span code's references
      trim_scale     28 trim scales a_c (None: all 1)
      pair_gains     4 gains from the slice input to the hold node for the calibration pair (None: the
                     track-and-hold bench's gain at DC for every slice, FrontEnd.th_dc_gain)
      trim_curve     threshold shift (V) against trim code -32..31 (64 values, model.offsets.trim_curve)
      seed           numpy seed of the noise, jitter and comparator noise
      prbs_seed      the TX's PRBS7 seed (7-bit LFSR state)
    start_phase_s
      the sampling instant (after each symbol's launch at the TX) that phase_code 0 stands for: by default
      the peak of the hold node's pulse response in the channel's own CTLE setting (long for the long
      channel, short for the short; on mid6 and mid8, in `setting`); a receiver's Mueller-Muller loop
      starts there and moves by phase_code * UI/64 (positive = later). Where the loop locks depends on the
      pulse: on the long channel's long setting within about 30 ps of it (tt), on the short channel's short
      setting about +20 codes (+40 ps) late, at the eye's late edge, where the detector's first change of sign lies
      (model/link.py's mm_detector_scan).
    cycle(long, span, zero, cal, trims, phase_code, ksel=0) -> numpy int array (28,) of 0/1, therm[7 s + i]
      the next four symbols 4m..4m+3 (slice s = symbol 4m + s), each sampled at
      start_phase_s + phase_code * UI/64 with its jitter and noise, through the 28 comparators at the
      controls given (ksel: the calibration pair's one-hot lines, read while cal = 1). The TX has sent its
      PRBS7 forever (the sample tables are periodic), so the first cycle is already in steady state.
    sent
      level indices 0..3 of the symbols sent (sampled) so far, in order: sent[4m + s] is the symbol of
      slice s in cycle m.
    """

    def __init__(self, blk, figures, channel, corner_params, offsets_v, trim_curve, seed,
                 prbs_seed=lanespec.PRBS_SEED_LANE, s21=None, start_phase_s=None,
                 cmp_noise_v=lanespec.CMP_NOISE_RMS_V, frontend=None, trim_scale=None, pair_gains=None,
                 setting=None):
        if corner_params is None or "noise_rms" not in corner_params or "jitter_ui" not in corner_params:
            raise ValueError("corner_params must give noise_rms and jitter_ui")
        self.noise_rms = float(corner_params["noise_rms"])
        self.jitter_ui = float(corner_params["jitter_ui"])
        if not (self.noise_rms >= 0 and self.jitter_ui >= 0):
            raise ValueError("noise_rms and jitter_ui must be >= 0")
        # phase code 0's pulse: the channel's own setting's, or on a channel without one the setting named
        own = lanespec.OWN_SETTING.get(channel, lanespec.own_setting(channel, setting))
        if not cmp_noise_v >= 0:
            raise ValueError("the comparator noise must be >= 0")
        self.figures = figures
        self.fe = frontend if frontend is not None else FrontEnd(blk, channel, s21)
        self.thresholds = np.asarray(blk["thresholds"], dtype=float)
        self.offsets_v = check_offsets(offsets_v)
        self.trim_scale = check_scale(trim_scale)
        self.trim_curve = offs.check_curve(trim_curve)
        if pair_gains is None:
            self.pair_gains = np.full(lanespec.N_SLICES, self.fe.th_dc_gain)
        else:
            self.pair_gains = positive_values(pair_gains, lanespec.N_SLICES, "pair gains")
        self.cmp_noise = float(cmp_noise_v)
        self.rng = np.random.default_rng(seed)
        self.period = self.fe.pattern(prbs7_symbols(PRBS7_PERIOD, prbs_seed))
        self.start_phase_s = float(self.fe.peak_s[own] if start_phase_s is None else start_phase_s)
        self.sigma = {st: self.fe.hold_noise(self.noise_rms, st) for st in SETTINGS}
        self.m = 0
        self._sent = []
        self._theta = {}

    @property
    def sent(self):
        return np.asarray(self._sent, dtype=np.int64)

    @property
    def cycles(self):
        return self.m

    def tau(self, phase_code):
        return self.start_phase_s + int(phase_code) * lanespec.PHASE_STEP

    def _check(self, long, span, zero, cal, phase_code):
        for name, v in (("long", long), ("zero", zero), ("cal", cal)):
            if v not in (0, 1, True, False):
                raise ValueError(f"{name} must be 0 or 1, got {v!r}")
        if isinstance(phase_code, bool) or int(phase_code) != phase_code or \
                not lanespec.PHASE_MIN <= int(phase_code) <= lanespec.PHASE_MAX:
            raise ValueError(f"phase_code must be an integer {lanespec.PHASE_MIN}..{lanespec.PHASE_MAX}")

    def theta(self, span, zero, trims):
        t = offs.check_trims(trims)
        key = (int(span), bool(zero), t.tobytes())
        if key not in self._theta:
            if len(self._theta) > 256:
                self._theta.clear()
            self._theta[key] = comparator_thresholds(ladder_for(self.thresholds, span, zero),
                                                     offsets_at(self.offsets_v, span), t, self.trim_curve,
                                                     self.trim_scale)
        return self._theta[key]

    def pair(self, span, ksel):
        """The four slices' held calibration pair (V) at span code `span` with the one-hot lines `ksel`."""
        j = pair_index(ksel)
        if j is None:
            return np.zeros(lanespec.N_SLICES)
        return self.pair_gains * (float(self.thresholds[int(span), j]) / lanespec.CAL_G0)

    def cycle(self, long, span, zero, cal, trims, phase_code, ksel=0):
        self._check(long, span, zero, cal, phase_code)
        theta = self.theta(span, zero, trims)
        st = "long" if long else "short"
        n = 4 * self.m + np.arange(4)
        if cal:
            r = self.pair(span, ksel)
        else:
            tabs = self.fe.tables(st, self.tau(phase_code), self.period)
            r = draw_samples(tabs, n, self.jitter_ui * UI, self.sigma[st], self.rng)
        bits = flash_therm(r, np.arange(4), theta, self.cmp_noise, self.rng)
        self._sent.extend(int(x) for x in self.period[n % self.period.size])
        self.m += 1
        return bits.reshape(28)
