# SPDX-License-Identifier: Apache-2.0
"""The lane's shared definitions: one home for the values that the model, the benches and the tests agree on.

Symbol rate 8 GBd (UI 125 ps), quarter-rate clocks (2 GHz, four phases), 16-symbol words at 500 MHz.
Bench transmitter (the specification's far end): 0.8 Vppd into a matched 100 ohm load, i.e. a source EMF
of 1.6 Vppd, 50 ohm and 150 fF a leg, 15 ps linear edges, AC-coupled by 10 nF a leg (bench parts, not IP).
PAM4 levels -3, -1, +1, +3 (level indices 0..3; the Gray map is model.prbs's).
Seeds: every random draw of the project is named here (PRBS7 seeds are 7-bit LFSR states; RNG seeds are
numpy.random.default_rng seeds).
The ranges of the codes that the register block holds (trim, span, phase code) are its fields' widths in
model/regmap.py, read from there.
"""
from model import regmap

UI = 125e-12                       # s, 8 GBd
SYMBOL_RATE = 1 / UI
N_SLICES = 4                       # interleaved track-and-holds (quarter rate)
CLOCK_PERIOD = N_SLICES * UI       # 500 ps, the 2 GHz bench phases and the capture clock
WORD_SYMBOLS = 16                  # symbols a 500 MHz logic word
N_COMPARATORS = 7                  # a slice's flash
BITS_PER_SYMBOL = 2

PAM4_LEVELS = (-3, -1, 1, 3)
TX_SWING_PPD = 0.8                 # V, differential peak to peak into a matched 100 ohm load
TX_EMF_VPPD = 2 * TX_SWING_PPD     # V, the source EMF
TX_R = 50.0                        # ohm a leg
TX_C = 150e-15                     # F a leg
TX_EDGE = 15e-12                   # s, 0-100 % linear edges
TX_C_AC = 10e-9                    # F a leg, AC coupling (bench part)

# PRBS7 seeds (LFSR states)
PRBS_SEED_LANE = 0x7F              # the transistor lane's sequence
PRBS_SEED_EYE = 0x7F               # the model's noise-free eye records
PRBS_SEED_TRAIN = 0x15             # the model's own training sequence (never the bits checked in the lane)
PRBS_SEED_CHECK = 0x2A             # the model's bit-by-bit check
# numpy RNG seeds
RNG_TRAIN = 1                      # noise and jitter while training in the model
RNG_CHECK = 2                      # noise and jitter of the model's bit-by-bit check
RNG_CMP_OFFSETS = 3                # the model bench's 28 comparator offsets (drawn; the lane bench measures)
RNG_MM = 4                         # noise and jitter of the model's Mueller-Muller lock run
RNG_COUNT = 5                      # noise and jitter of the model's 10^6-symbol count beside the SER estimate
RNG_COSIM = 6                      # default noise and jitter seed of the co-simulation's LaneModel
PRBS_SEED_COUNT = 0x55             # the model's 10^6-symbol count

# The front end's noise and the flash's comparators (model/README.md says where each comes from)
NOISE_BAND_HZ = 4e9                # the specification's input noise is taken as white at the pad over 0..4 GHz
CMP_OFFSET_SIGMA_V = 0.033         # input-referred comparator offset sigma of the model's draw: the first
                                   # cut's estimate from 15 mV a device, not measured (model/offsets.py)
CMP_NOISE_RMS_V = 1.8e-3           # input-referred comparator noise, an estimate (model/offsets.py)
N_CMP = N_SLICES * N_COMPARATORS   # 28 comparators, c = 7*s + i
TRIM_MIN, TRIM_MAX = regmap.field("TRIM0", "trim").range   # -32..31: the trim code, the TRIM registers' 6-bit
                                                             # two's-complement field
CAL_G0 = 0.955                     # the track-and-hold's design gain: the calibration pair's unit is the
                                   # ladder's over it (circuits/cal_ref.sp), so comparator k's target at the
                                   # slice input is its ladder threshold T_k / CAL_G0
SPAN_RESET = regmap.field("CTRL", "span").reset   # the register block's span code after reset (CTRL.span)
N_SPANS = regmap.field("CTRL", "span").range[1] + 1   # 4 span codes 0..3: CTRL.span's 2 bits (the ladder's
                                                      # span1, span0)
# The phase code (the Mueller-Muller loop's output, rtl/idryx_mm.sv's phase_code, read in the PHASE register):
# signed, saturating at its ends; each code samples PHASE_STEP later.
UI_PHASE_CODES = 64                # phase codes a UI
PHASE_STEP = UI / UI_PHASE_CODES   # s a code, 1.953125 ps
PHASE_MIN, PHASE_MAX = regmap.field("PHASE", "phase_code").range   # -128..127: the 8-bit two's-complement field
# numpy seeds of the model's lane in the RTL's closed loops of the model and lane benches (model/cosim.py)
RNG_COSIM_LONG = 0x2B1             # long channel, drawn comparator offsets (the model bench's training row)
RNG_COSIM_SHORT = 0x2B2            # short channel, short CTLE setting, drawn offsets
RNG_COSIM_LANE = 0x2B3             # long channel, the transistor lane's comparators (their measured offsets)
# The bench channels (channels/make_channels.py's CHANNELS, each channels/chan_<name>.{sp,json}) and the CTLE's two
# settings (rx_lane's `long` port, the register field CTRL.ctle_long). The sign-off's two channels each have a
# setting of their own (the specification's pairing: long with long, short with short); the two between them,
# mid6 and mid8 (6 and 8 dB at 4 GHz), have none: a run on them names its setting (own_setting).
CHANNELS = ("short", "mid6", "mid8", "long")
CTLE_SETTINGS = ("long", "short")
OWN_SETTING = {"long": "long", "short": "short"}


def check_channel(channel):
    """The channel's name if it is one of CHANNELS; anything else raises ValueError."""
    if not isinstance(channel, str) or channel not in CHANNELS:
        raise ValueError(f"channel must be one of {', '.join(CHANNELS)}, not {channel!r}")
    return channel


def own_setting(channel, setting=None):
    """The CTLE setting of a run on `channel`: `setting` if given (long or short), else the channel's own
    (OWN_SETTING); a channel without one (mid6, mid8) needs it given. An unknown channel or setting raises
    ValueError."""
    check_channel(channel)
    if setting is None:
        if channel not in OWN_SETTING:
            raise ValueError(f"the {channel} channel has no CTLE setting of its own: long or short must be named")
        return OWN_SETTING[channel]
    if not isinstance(setting, str) or setting not in CTLE_SETTINGS:
        raise ValueError(f"setting must be long or short, not {setting!r}")
    return setting


# Device mismatch in the transistor benches (benchlib/mismatch.py): every device's threshold offset
# delvtrand ~ N(0, vtsigma) is drawn from this named seed and the device's hierarchical name.
MISMATCH_SEED = 7001
# The mismatch seeds of the seeds study (`make seeds`, docs/seeds.md): a fixed list, the sign-off run's seed and
# the eight after it; the Makefile's seeds target reads it from here.
SEEDS_STUDIED = tuple(range(MISMATCH_SEED, MISMATCH_SEED + 9))
