# SPDX-License-Identifier: Apache-2.0
"""The register map of the receive slice's register block (rtl/idryx_regs.sv): the one source.

Every register's address, name, access, fields (bit ranges, reset values, signedness) and the block's port
signal behind each field are written here and nowhere else:
  - model/cosim.py and the cocotb tests under benches/logic/ take their addresses, field positions and reset
    values from this module (addr, field, word, decode, Register.reset), never from constants of their own;
  - so do benches/backend.py (CTRL's address and its short-setting word), model/calibration.py (TO_CAL's and
    CAL_WINDOW's reset values) and model/lanespec.py (CTRL.span's reset value, and the ranges of the span,
    phase and trim codes from their fields' widths, Field.range); this module imports no other module of the
    project, so that they can import it;
  - docs/logic.md's register table is generated from it by docs/make_regmap.py (`make regmap`), between
    its lines `<!-- generated register map: begin -->` and `<!-- generated register map: end -->`;
  - the RTL stays hand-written SystemVerilog; tests/test_regmap.py checks its write decode, read multiplexer
    and reset values, the page's table and the Python users against this table.

The port (rtl/idryx_regs.sv): 8-bit addresses, 16-bit words. Unused addresses and unused bits read 0;
writes to them and to read-only registers are ignored. A field maps register bits [msb:lsb] to the block's
port signal `signal`, bits [at + msb - lsb : at] (a field with `repeat` reads signal bit `at` in every one
of its bits). A register with `sext` reads its top field's sign in every bit above that field. Access: "rw"
(written and read back), "r" (read-only: the value is the block's input), "w" (write-only: one-word pulses,
reads 0). A register with `strobe` (the trims) is written through a one-hot strobe decoded from the port
outside the block's write case (strobe[index], the code on `wdata`); it reads `signal`, registers outside the
block (the calibration's code registers, which reset to 0).
"""
from dataclasses import dataclass

ADDR_BITS = 8
WORD_BITS = 16
ACCESS = ("rw", "r", "w")


@dataclass(frozen=True)
class Field:
    name: str              # the field's name on the page and in decode()/word()
    msb: int
    lsb: int
    signal: str            # idryx_regs' port signal behind the field
    at: int = 0            # the signal's bit that the field's lsb maps to
    reset: int = None      # the field's value after reset (signed fields signed); None: read-only or strobed
    signed: bool = False   # two's complement: decode() gives a signed value
    repeat: bool = False   # every bit of the field reads signal bit `at` (a sign extension to a second word)
    note: str = ""         # the page's words about the field (in parentheses after its name)

    @property
    def width(self):
        return self.msb - self.lsb + 1

    @property
    def mask(self):
        """The field's bits in the register word."""
        return ((1 << self.width) - 1) << self.lsb

    def bits(self):
        """The page's bit range: [msb:lsb], or [b] for one bit."""
        return f"[{self.msb}]" if self.msb == self.lsb else f"[{self.msb}:{self.lsb}]"

    @property
    def range(self):
        """(lowest, highest) value of the field: two's complement of its width if signed, else unsigned."""
        if self.signed:
            return -(1 << (self.width - 1)), (1 << (self.width - 1)) - 1
        return 0, (1 << self.width) - 1

    def check(self, value):
        """value (an int) in the field's range (signed fields signed, else unsigned), or ValueError."""
        lo, hi = self.range
        if not isinstance(value, int) or isinstance(value, bool) or not lo <= value <= hi:
            raise ValueError(f"field {self.name} {self.bits()}: {value!r} is outside {lo}..{hi}")
        return value


@dataclass(frozen=True)
class Register:
    addr: int
    name: str
    access: str            # "rw", "r" or "w"
    fields: tuple
    note: str = ""         # the page's description of the register (its row's last column)
    sext: bool = False     # the bits above the top field read its sign (a signed value read as 16 bits)
    group: str = ""        # the page's row that holds the register with its neighbours ("" : a row of its own)
    index: int = None      # the register's index in its array (TAP0..TAP4: 0..4), None: not an array
    strobe: str = ""       # written through this one-hot strobe (strobe[index]) and wdata, outside the case
    wdata: str = ""        # the strobe's code signal

    @property
    def reset(self):
        """The word read after reset: rw registers their fields' reset values, w registers 0, read-only and
        strobed registers None (their values are the block's inputs)."""
        if self.access == "w":
            return 0
        if self.access == "r" or self.strobe:
            return None
        return self.word(**{f.name: f.reset for f in self.fields})

    def field(self, name):
        for f in self.fields:
            if f.name == name:
                return f
        raise KeyError(f"register {self.name} has no field {name!r}")

    def word(self, **values):
        """The 16-bit word that reads these field values (every field named; signed fields signed; with sext,
        the top field's sign in the bits above it)."""
        names = {f.name for f in self.fields}
        if set(values) != names:
            raise ValueError(f"register {self.name}: fields {sorted(values)} given, {sorted(names)} needed")
        w = 0
        for f in self.fields:
            w |= (f.check(values[f.name]) << f.lsb) & f.mask
        if self.sext and self.fields:
            top = max(self.fields, key=lambda f: f.msb)
            if (w >> top.msb) & 1:
                w |= ((1 << WORD_BITS) - 1) & ~((1 << (top.msb + 1)) - 1)
        return w

    def decode(self, word):
        """A 16-bit word read from the register -> {field name: value} (signed fields signed)."""
        word = int(word)
        if not 0 <= word < (1 << WORD_BITS):
            raise ValueError(f"register {self.name}: {word!r} is not a 16-bit word")
        out = {}
        for f in self.fields:
            v = (word & f.mask) >> f.lsb
            if f.signed and v >> (f.width - 1):
                v -= 1 << f.width
            out[f.name] = v
        return out

    def read_word(self, signals):
        """The word that the register reads when the block's port signals hold these values ({name: int},
        each the signal's bits as an unsigned int): the fields' signal bits, a repeated field's one bit in
        each of its bits, the top field's sign above it with sext, 0 elsewhere."""
        w = 0
        for f in self.fields:
            v = int(signals[f.signal])
            if f.repeat:
                w |= (((1 << f.width) - 1) if (v >> f.at) & 1 else 0) << f.lsb
            else:
                w |= ((v >> f.at) & ((1 << f.width) - 1)) << f.lsb
        if self.sext:
            top = max(self.fields, key=lambda f: f.msb)
            if (w >> top.msb) & 1:
                w |= ((1 << WORD_BITS) - 1) & ~((1 << (top.msb + 1)) - 1)
        return w

    @property
    def write_mask(self):
        """The bits that a write stores (0 for read-only registers)."""
        if self.access == "r":
            return 0
        m = 0
        for f in self.fields:
            m |= f.mask
        return m


def _f(name, msb, lsb, signal=None, **kw):
    return Field(name, msb, lsb, signal or name, **kw)


def _word16(name, signal, reset, note):
    """A 16-bit setting: one field [15:0], the register's name in lower case."""
    return _f(name, 15, 0, signal, reset=reset, note=note)


def _pair(addr, base, signal, note):
    """A 32-bit count read as two words: BASE_LO (signal[15:0]) at addr, BASE_HI (signal[31:16]) at addr + 1."""
    return (Register(addr, f"{base}_LO", "r", (_f("lo", 15, 0, signal),), note, group=base),
            Register(addr + 1, f"{base}_HI", "r", (_f("hi", 15, 0, signal, at=16),), note, group=base))


def _array(addr, base, n, access, width, signal, stride, note, resets=None, **kw):
    """n registers BASE0..BASE(n-1) from addr on, register i's field [width-1:0] on signal bits
    [stride*i +: width], read sign-extended."""
    out = []
    for i in range(n):
        fld = _f(base.lower(), width - 1, 0, signal, at=stride * i, signed=True,
                 reset=None if resets is None else resets[i])
        out.append(Register(addr + i, f"{base}{i}", access, (fld,), note, sext=True, group=f"{base}0..{n - 1}",
                            index=i, **kw))
    return tuple(out)


REGISTERS = (
    Register(0x00, "CTRL", "rw", (
        _f("ctle_long", 0, 0, reset=1, note="1: the CTLE's long setting"),
        _f("span", 2, 1, "span_host", reset=3, note="the host's span code"),
        _f("span_force", 3, 3, reset=0, note="the host's span is in use: no span search"),
        _f("cal", 4, 4, "cal_force", reset=0, note="th_cal forced to 1"),
        _f("zero", 5, 5, "zero_force", reset=0, note="ladder_zero forced to 1"),
        _f("trim_override", 6, 6, "trim_ovr", reset=0,
           note="the calibration is skipped: the codes written to TRIM0..27 stay in use"),
        _f("tap_freeze", 7, 7, reset=0, note="no adaptation"),
        _f("leak", 8, 8, "leak_en", reset=1, note="the LMS leak toward the reset taps"),
    ), "the lane's and the sequencer's settings"),
    Register(0x01, "CMD", "w", (
        _f("restart", 0, 0, reset=0, note="the sequencer starts again from its first step"),
        _f("tap_load", 1, 1, reset=0, note="the equaliser loads TAPW0..4 and D1W"),
    ), "one-word pulses; reads 0"),
    Register(0x02, "MM_K", "rw", (_f("mm_k", 3, 0, reset=8, note="0 acts as 1"),),
             "K of the Mueller-Muller loop"),
    Register(0x03, "CAL_WINDOW", "rw", (_f("cal_window", 9, 0, reset=64, note="0 acts as 1"),),
             "W, counted capture cycles of a calibration window"),
    Register(0x04, "TO_CAL", "rw", (_word16("to_cal", "to_cal", 1024, "words"),),
             "time-out of the calibration step (each step's time-out is at least the longest duration that its "
             "own settings give it)"),
    Register(0x05, "TO_PHASE", "rw", (_word16("to_phase", "to_phase", 2048, "words"),),
             "time-out of the phase lock"),
    Register(0x06, "TO_SPAN", "rw", (_word16("to_span", "to_span", 512, "words"),), "time-out of the span step"),
    Register(0x07, "ADAPT_WORDS", "rw", (_word16("adapt_words", "adapt_words", 1024, "words"),),
             "duration of adaptation (its time-out)"),
    Register(0x08, "TO_LOCK", "rw", (_word16("to_lock", "to_lock", 256, "words"),), "time-out of the PRBS lock"),
    Register(0x09, "TO_CHECK", "rw", (_word16("to_check", "to_check", 3072, "words"),),
             "time-out of the error-free check"),
    Register(0x0A, "PHASE_WIN", "rw", (_word16("phase_win", "phase_win", 64, "words"),),
             "window of the phase lock test"),
    Register(0x0B, "SPAN_WORDS", "rw", (_word16("span_words", "span_words", 32, "words"),),
             "words counted at each span code"),
    Register(0x0C, "CHECK_WORDS", "rw", (_word16("check_words", "check_words", 1024, "words of 32 bits"),),
             "the error-free check's window"),
    Register(0x0D, "SCAN_WIN", "rw", (
        _f("lo", 7, 0, "scan_lo", reset=-56, signed=True),
        _f("hi", 15, 8, "scan_hi", reset=56, signed=True),
    ), "the phase scan's window: signed offsets from the lock, UI/64"),
    Register(0x0E, "SCAN_CFG", "rw", (
        _f("words", 11, 0, "scan_words", reset=16, note="words counted a scan position, 0 acts as 1"),
        _f("step", 15, 12, "scan_step", reset=2, note="codes between positions, 0 acts as 1"),
    ), "the phase scan's positions"),
    Register(0x0F, "TO_SCAN", "rw", (_word16("to_scan", "to_scan", 2048, "words"),),
             "time-out of the phase scan, the wait for the checker's lock included"),
    Register(0x10, "STATUS", "r", (
        _f("step", 3, 0, note="the sequencer's step"),
        _f("done", 4, 4),
        _f("fail", 5, 5),
        _f("cal_done", 6, 6, note="calibration done"),
        _f("cal_failed", 7, 7, note="calibration failed"),
        _f("prbs_lock", 8, 8),
        _f("span_used", 10, 9, note="the span in use"),
        _f("cal_busy", 11, 11, note="calibration running"),
        _f("restored", 12, 12, note="the check restored the reset taps"),
    ), "the sequencer's state; the calibration flags are the calibration block's live flags"),
    Register(0x11, "CAUSE", "r", (
        _f("cause", 3, 0, note="the failure cause"),
        _f("fail_index", 8, 4, note="the unreachable comparator's index, cause 1"),
    ), "why training failed"),
    Register(0x12, "UNREACH_LO", "r", (_f("unreach", 15, 0, note="comparators 0..15"),),
             "unreachable mask", group="UNREACH"),
    Register(0x13, "UNREACH_HI", "r", (_f("unreach", 11, 0, at=16, note="comparators 16..27"),),
             "unreachable mask", group="UNREACH"),
) + _pair(0x14, "ERR", "err_count", "the PRBS7 checker's bit errors, 32 bits") \
  + _pair(0x16, "BITS", "bit_count", "the checker's bits compared, 32 bits") + (
    Register(0x18, "PHASE", "r", (_f("phase_code", 7, 0, signed=True),),
             "the phase code in use: the loop's code + SCAN_OFF", sext=True),
) + _pair(0x19, "WORDS", "words", "words from reset (or restart) to done or failure") + (
    Register(0x1B, "MM_ACC", "r", (_f("mm_acc", 4, 0, signed=True),), "the Mueller-Muller loop's accumulator",
             sext=True),
    Register(0x1C, "MM_M_LO", "r", (_f("m", 7, 0, "mm_m", signed=True),),
             "the last word's detector sum M (8-bit signed, |M| <= 96), sign-extended to 32 bits", sext=True,
             group="MM_M"),
    Register(0x1D, "MM_M_HI", "r", (_f("m_sign", 15, 0, "mm_m", at=7, repeat=True, note="every bit: the sign of M"),),
             "the last word's detector sum M (8-bit signed, |M| <= 96), sign-extended to 32 bits", group="MM_M"),
    Register(0x1E, "SCAN_OFF", "r", (_f("ph_off", 7, 0, signed=True),),
             "the scan's phase offset in use: PHASE = the loop's code + it", sext=True),
    Register(0x1F, "SCAN_RUN", "r", (_f("scan_run", 8, 0),), "the last scan's longest run of clean positions"),
) + _array(0x20, "TAP", 5, "r", 8, "taps", 8, "the FFE taps in use (TAP1 the main tap, 64 = 1.0)") + (
    Register(0x25, "D1", "r", (_f("d1", 7, 0, signed=True),), "the DFE tap in use", sext=True),
) + _pair(0x26, "LOST", "lost_count",
          "the checker's lost-lock words, 32 bits, saturating: words seen unlocked after its first lock since "
          "reset or the last clear, whose errors are in neither ERR nor BITS") \
  + _array(0x30, "TAPW", 5, "rw", 8, "tapw", 8, "FFE tap values for tap_load", resets=(0, 64, 0, 0, 0)) + (
    Register(0x35, "D1W", "rw", (_f("d1w", 7, 0, reset=0, signed=True),), "the DFE tap value for tap_load",
             sext=True),
) + _array(0x40, "TRIM", 28, "rw", 6, "trim_used", 6,
           "read: comparator c's trim code in use; write: the code, into the calibration's code register of "
           "that comparator (the one trim register, reset 0), in use from that edge; ignored while the "
           "calibration runs", strobe="trim_we", wdata="trim_wdata")

BY_NAME = {r.name: r for r in REGISTERS}
BY_ADDR = {r.addr: r for r in REGISTERS}
UNUSED = tuple(a for a in range(1 << ADDR_BITS) if a not in BY_ADDR)   # addresses that read 0, ignore writes


def register(name, index=None):
    """The register NAME, or NAME<index> of an array (register("TRIM", 5) is TRIM5)."""
    key = name if index is None else f"{name}{int(index)}"
    if key not in BY_NAME:
        raise KeyError(f"no register {key!r} in the map")
    return BY_NAME[key]


def addr(name, index=None):
    """The address of register NAME (or NAME<index> of an array)."""
    return register(name, index).addr


def group(name):
    """The registers of the page's row `name` (an array such as TAP0..4, or a pair such as ERR), in address
    order."""
    out = [r for r in REGISTERS if r.group == name]
    if not out:
        raise KeyError(f"no register group {name!r} in the map")
    return out


def field(name, fname):
    """Field fname of register NAME."""
    return register(name).field(fname)


def word(name, **values):
    """Register NAME's word with the given field values and every other field at its reset value (a
    read-only register's unnamed fields at 0)."""
    reg = register(name)
    full = {f.name: (f.reset if f.reset is not None else 0) for f in reg.fields}
    for k in values:
        reg.field(k)
    full.update(values)
    return reg.word(**full)


def decode(name, value):
    """Register NAME's word -> {field: value}."""
    return register(name).decode(value)


def _check_map():
    """The table's own consistency: unique names and addresses in range, fields inside the word and apart,
    resets in range, access known, arrays in order. Raises ValueError."""
    names, addrs = set(), set()
    for r in REGISTERS:
        if r.name in names or r.addr in addrs:
            raise ValueError(f"register {r.name} at 0x{r.addr:02X}: name or address given twice")
        names.add(r.name)
        addrs.add(r.addr)
        if not 0 <= r.addr < (1 << ADDR_BITS) or r.access not in ACCESS or not r.fields:
            raise ValueError(f"register {r.name}: address, access or fields wrong")
        used = 0
        for f in r.fields:
            if not 0 <= f.lsb <= f.msb < WORD_BITS or used & f.mask:
                raise ValueError(f"register {r.name}: field {f.name} {f.bits()} outside the word or overlapping")
            used |= f.mask
            writable = r.access != "r" and not r.strobe
            if writable != (f.reset is not None):
                raise ValueError(f"register {r.name}: field {f.name} needs a reset value exactly when written")
            if f.reset is not None:
                f.check(f.reset)
        if bool(r.strobe) != bool(r.wdata):
            raise ValueError(f"register {r.name}: a strobe needs its code signal")


_check_map()
