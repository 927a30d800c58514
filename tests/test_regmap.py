# SPDX-License-Identifier: Apache-2.0
"""The register map's one source (model/regmap.py) against everything else that states the map.

  - the source itself: consistent (unique addresses and names, fields apart and inside the word, a reset value
    exactly where a field is written) and its word/decode/read_word at known answers;
  - docs/logic.md: its generated section is what docs/make_regmap.py writes now, and its table, read back
    cell by cell, holds every register's address, name, access, fields, bit ranges and reset values;
  - rtl/idryx_regs.sv: its write case (addresses and the wdata bits of each setting), its read multiplexer
    (each address's 16 bits, bit by bit: a signal's bit, a sign extension or 0), its reset values, its
    command pulses and its trim strobe and trim read, parsed from the source text; a missing file, or one
    whose block, case or statement the parser does not recognise, fails (never passes);
  - the RTL header comment's address and name pairs;
  - the Python users (model/cosim.py, benches/logic/*.py): no register address, field position or register
    constant of their own (an AST scan); the other modules that name a register's address or value
    (benches/backend.py, model/calibration.py, model/lanespec.py): the same scan, and each of those names
    read from the map (a call into model/regmap.py), which itself imports no module of the project.
Each check also runs on a copy with one address or one reset value changed, and must fail there.
"""
import ast
import glob
import importlib.util
import os
import re
import shutil
import subprocess

import pytest

from model import regmap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "idryx_regs.sv")
DOC = os.path.join(ROOT, "docs", "logic.md")
_spec = importlib.util.spec_from_file_location("make_regmap", os.path.join(ROOT, "docs", "make_regmap.py"))
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)


# ------------------------------------------------------------------ the RTL's parser

class RtlParseError(ValueError):
    """rtl/idryx_regs.sv holds a construct where the parser expects the register block's decode."""


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def _block(text, start):
    """The text from start (just after a `begin`) to its matching `end`, and the index after that end."""
    depth = 1
    for m in re.compile(r"\b(begin|end)\b").finditer(text, start):
        depth += 1 if m.group(1) == "begin" else -1
        if depth == 0:
            return text[start:m.start()], m.end()
    raise RtlParseError("a begin without its end")


def _literal(expr):
    """A sized or plain integer literal (8'h3A, -8'sd56, 2'd3, 1'b1, 64) -> (value, width or None)."""
    m = re.fullmatch(r"(-)?\s*(\d+)'s?([bdh])([0-9a-fA-F_]+)", expr.strip())
    if m:
        v = int(m.group(4).replace("_", ""), {"b": 2, "d": 10, "h": 16}[m.group(3)])
        w = int(m.group(2))
        return ((-v) & ((1 << w) - 1)) if m.group(1) else v, w
    if re.fullmatch(r"\d+", expr.strip()):
        return int(expr), None
    raise RtlParseError(f"not a literal: {expr!r}")


def _split_top(text, sep=","):
    """text split at the separators outside brackets, braces and parentheses."""
    out, depth, cur = [], 0, ""
    for ch in text:
        if ch in "([{":
            depth += 1
        elif ch in ")]}":
            depth -= 1
        if ch == sep and depth == 0:
            out.append(cur)
            cur = ""
        else:
            cur += ch
    if depth != 0:
        raise RtlParseError(f"unbalanced brackets in {text!r}")
    return out + [cur]


def _eval_index(expr, addr):
    """An index expression of the case (8*(reg_addr[2:0])) at one address -> an int."""
    e = re.sub(r"reg_addr\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]",
               lambda m: str((addr >> int(m.group(2))) & ((1 << (int(m.group(1)) - int(m.group(2)) + 1)) - 1)), expr)
    if not re.fullmatch(r"[\d\s*+()-]+", e):
        raise RtlParseError(f"index {expr!r} is not a constant of the address")
    return int(eval(e))          # digits and + - * ( ) only


def _slice(sel, width_of, addr):
    """A part select's text (7:0, 3, i +: 8) -> (lsb, width); width_of: the whole signal's width."""
    if sel is None:
        return 0, width_of
    m = re.fullmatch(r"(.+?)\s*\+:\s*(\d+)", sel.strip())
    if m:
        return _eval_index(m.group(1), addr), int(m.group(2))
    m = re.fullmatch(r"\s*(\d+)\s*:\s*(\d+)\s*", sel)
    if m:
        return int(m.group(2)), int(m.group(1)) - int(m.group(2)) + 1
    m = re.fullmatch(r"\s*(\d+)\s*", sel)
    if m:
        return int(m.group(1)), 1
    raise RtlParseError(f"part select [{sel}] not recognised")


class Rtl:
    """What rtl/idryx_regs.sv decodes, parsed from its text.

    ports {name: width}; resets {signal: (value, width)}; pulses: signals cleared each word outside the write
    case; writes {addr: {(signal, lsb, width, wdata lsb)}}; reads {addr: [16 bit sources, lsb first]} (a bit
    source is (signal, bit), or None for 0); strobe (signal, base address, count, wdata signal, wdata lsb,
    width) and trim_reads {addr: [16 bit sources]} of the trim loop; default_read: the read case's default is 0.
    """

    def __init__(self, path):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} is missing")
        with open(path) as fh:
            self.text = _strip_comments(fh.read())
        t = self.text
        if not re.search(r"\bmodule\s+idryx_regs\b", t) or not re.search(r"\bendmodule\b", t):
            raise RtlParseError("no module idryx_regs ... endmodule")
        self.ports = {m.group(5): (int(m.group(3)) - int(m.group(4)) + 1 if m.group(3) else 1)
                      for m in re.finditer(r"\b(input|output)\s+logic\s+(signed\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)", t)}
        for need in ("reg_addr", "reg_wdata", "reg_rdata"):
            if need not in self.ports:
                raise RtlParseError(f"no port {need}")
        self.funcs = self._functions()
        self._settings()
        self._read_case()
        self._trims()

    def _functions(self):
        out = {}
        for m in re.finditer(r"function\s+automatic\s+logic\s*\[(\d+):0\]\s*(\w+)\s*\(\s*input\s+logic\s*"
                             r"\[(\d+):0\]\s*(\w+)\s*\)\s*;\s*return\s+(.+?)\s*;\s*endfunction", self.text, re.S):
            out[m.group(2)] = (int(m.group(1)) + 1, m.group(4), int(m.group(3)) + 1, m.group(5))
        return out

    def _settings(self):
        t = self.text
        m = re.search(r"always_ff\s*@\s*\(\s*posedge\s+clk\s+or\s+negedge\s+rst_n\s*\)\s*begin\s*"
                      r"if\s*\(\s*!\s*rst_n\s*\)\s*begin", t)
        if not m:
            raise RtlParseError("no settings block (always_ff ... if (!rst_n) begin)")
        reset, pos = _block(t, m.end())
        m2 = re.compile(r"\s*else\s+begin").match(t, pos)
        if not m2:
            raise RtlParseError("the settings block has no else branch")
        body, _ = _block(t, m2.end())
        self.resets = {}
        for st in (s.strip() for s in reset.split(";")):
            if not st:
                continue
            a = re.fullmatch(r"(\w+)\s*<=\s*(.+)", st, re.S)
            if not a or a.group(1) not in self.ports:
                raise RtlParseError(f"reset statement not recognised: {st!r}")
            self.resets[a.group(1)] = self._const(a.group(2), self.ports[a.group(1)])
        w = re.search(r"\bif\s*\(\s*wr\s*\)\s*begin", body)
        if not w:
            raise RtlParseError("no `if (wr) begin` in the settings block")
        self.pulses = set()
        for st in (s.strip() for s in body[:w.start()].split(";")):
            if not st:
                continue
            a = re.fullmatch(r"(\w+)\s*<=\s*(\d+'[bdh]0+)", st)
            if not a:
                raise RtlParseError(f"statement before the write case not recognised: {st!r}")
            self.pulses.add(a.group(1))
        wbody, _ = _block(body, w.end())
        self.writes = {}
        for labels, stmts in self._case(wbody):
            for st in stmts:
                a = re.fullmatch(r"(\w+)\s*(?:\[(.+?)\])?\s*<=\s*reg_wdata\s*(?:\[(.+?)\])?", st, re.S)
                if not a or a.group(1) not in self.ports:
                    raise RtlParseError(f"write statement not recognised: {st!r}")
                for addr in labels:
                    lsb, width = _slice(a.group(2), self.ports[a.group(1)], addr)
                    wl, ww = _slice(a.group(3), self.ports["reg_wdata"], addr)
                    if ww != width:
                        raise RtlParseError(f"{st!r}: {ww} wdata bits into {width}")
                    self.writes.setdefault(addr, set()).add((a.group(1), lsb, width, wl))

    def _const(self, expr, width):
        """A reset value (a literal or a concatenation of sized literals) -> (value, width)."""
        expr = expr.strip()
        if expr.startswith("{"):
            if not expr.endswith("}"):
                raise RtlParseError(f"concatenation {expr!r} not closed")
            v, n = 0, 0
            for part in reversed(_split_top(expr[1:-1])):
                pv, pw = _literal(part)
                if pw is None:
                    raise RtlParseError(f"unsized part {part!r} in a concatenation")
                v |= pv << n
                n += pw
            return v, n
        v, w = _literal(expr)
        return v & ((1 << width) - 1), width

    def _case(self, text):
        """The items of the one `case (reg_addr) ... endcase` in text: [(addresses, [statements])]; a default
        item must be empty or assign 0 (its addresses: [])."""
        m = re.search(r"\bcase\s*\(\s*reg_addr\s*\)(.*?)\bendcase\b", text, re.S)
        if not m:
            raise RtlParseError("no case (reg_addr) ... endcase")
        body, pos, out = m.group(1), 0, []
        while True:
            while pos < len(body) and body[pos].isspace():
                pos += 1
            if pos >= len(body):
                return out
            colon = body.find(":", pos)
            if colon < 0:
                raise RtlParseError(f"case item without a label: {body[pos:pos + 40]!r}")
            labels = body[pos:colon].strip()
            rest = colon + 1
            b = re.compile(r"\s*begin\b").match(body, rest)
            if b:
                inner, pos = _block(body, b.end())
                stmts = [s.strip() for s in inner.split(";") if s.strip()]
            else:
                semi = body.find(";", rest)
                if semi < 0:
                    raise RtlParseError("case item without its ;")
                stmts = [body[rest:semi].strip()] if body[rest:semi].strip() else []
                pos = semi + 1
            if labels == "default":
                if any(not re.fullmatch(r"\w+\s*=\s*\d+'d0", s) for s in stmts):
                    raise RtlParseError(f"the default item does more than clear: {stmts}")
                self.default_zero = True
                continue
            addrs = []
            for lab in _split_top(labels):
                v, w = _literal(lab)
                if w != 8:
                    raise RtlParseError(f"case label {lab!r} is not an 8-bit address")
                addrs.append(v)
            out.append((addrs, stmts))

    def _bits(self, expr, addr, env=None):
        """An expression of the read multiplexer -> its bit sources, lsb first."""
        env = env or {}
        e = expr.strip()
        m = re.fullmatch(r"(\w+)\s*\((.*)\)", e, re.S)
        if m and m.group(1) in self.funcs:
            width, arg, arg_width, body = self.funcs[m.group(1)]
            a = self._bits(m.group(2), addr, env)
            if len(a) != arg_width:
                raise RtlParseError(f"{e!r}: {len(a)} bits into {m.group(1)}'s {arg_width}")
            out = self._bits(body, addr, {arg: a})
            if len(out) != width:
                raise RtlParseError(f"function {m.group(1)} returns {len(out)} bits, not {width}")
            return out
        if e.startswith("{") and e.endswith("}"):
            inner = e[1:-1].strip()
            r = re.fullmatch(r"(\d+)\s*\{(.*)\}", inner, re.S)
            if r:
                return self._bits(r.group(2), addr, env) * int(r.group(1))
            out = []
            for part in reversed(_split_top(inner)):
                out += self._bits(part, addr, env)
            return out
        if re.fullmatch(r"\d+'[bdh][0-9a-fA-F_]+", e):
            v, w = _literal(e)
            if v:
                raise RtlParseError(f"a nonzero constant {e!r} in the read multiplexer")
            return [None] * w
        m = re.fullmatch(r"(\w+)\s*(?:\[(.+)\])?", e, re.S)
        if not m:
            raise RtlParseError(f"read expression not recognised: {e!r}")
        name = m.group(1)
        if name in env:
            whole = env[name]
        elif name in self.ports:
            whole = [(name, i) for i in range(self.ports[name])]
        else:
            raise RtlParseError(f"{name!r} is neither a port nor a function argument")
        lsb, width = _slice(m.group(2), len(whole), addr)
        if lsb + width > len(whole):
            raise RtlParseError(f"{e!r} selects past {name}'s {len(whole)} bits")
        return whole[lsb:lsb + width]

    def _read_case(self):
        m = re.search(r"always_comb\s+begin\s*rmux\s*=\s*16'd0\s*;", self.text)
        if not m:
            raise RtlParseError("no read multiplexer (always_comb begin rmux = 16'd0; ...)")
        body, _ = _block(self.text, m.end())
        self.default_zero = False
        self.reads = {}
        for labels, stmts in self._case(body):
            if len(stmts) != 1:
                raise RtlParseError(f"read item {labels} holds {len(stmts)} statements")
            a = re.fullmatch(r"rmux\s*=\s*(.+)", stmts[0], re.S)
            if not a:
                raise RtlParseError(f"read statement not recognised: {stmts[0]!r}")
            for addr in labels:
                bits = self._bits(a.group(1), addr)
                if len(bits) > 16:
                    raise RtlParseError(f"read of 0x{addr:02X}: {len(bits)} bits")
                self.reads[addr] = bits + [None] * (16 - len(bits))
        if not self.default_zero:
            raise RtlParseError("the read case has no default that reads 0")

    def _trims(self):
        t = self.text
        loop = r"for\s*\(\s*int\s+(\w+)\s*=\s*0\s*;\s*\1\s*<\s*(\d+)\s*;\s*\1\s*\+\+\s*\)\s*(?:begin\s*)?"
        hit = (r"(\w+)\s*\[\s*\1\s*\]\s*=\s*{rw}\s*&&\s*"
               r"\(\s*reg_addr\s*==\s*8'\(\s*8'h([0-9a-fA-F]+)\s*\+\s*\1\s*\)\s*\)")
        s = re.search(loop + hit.format(rw="wr"), t)
        d = re.search(r"assign\s+(\w+)\s*=\s*reg_wdata\s*\[(\d+):(\d+)\]\s*;", t)
        if not s or not d:
            raise RtlParseError("no trim strobe loop (x[c] = wr && (reg_addr == 8'(8'hNN + c))) or its code")
        self.strobe = (s.group(3), int(s.group(4), 16), int(s.group(2)), d.group(1), int(d.group(3)),
                       int(d.group(2)) - int(d.group(3)) + 1)
        r = re.search(loop + hit.format(rw="rd"), t)
        sel = re.search(r"(\w+)\s*=\s*\1\s*\|\s*\(\s*(\w+)\s*\[\s*(\d+)\s*\*\s*(\w+)\s*\+:\s*(\d+)\s*\]\s*&\s*"
                        r"\{\s*\d+\s*\{\s*(\w+)\s*\[\s*\4\s*\]\s*\}\s*\}\s*\)", t)
        out = re.search(r"reg_rdata\s*<=\s*\(\s*rd\s*\?\s*rmux\s*:\s*reg_rdata\s*\)\s*\|\s*(\w+)\s*\(\s*(\w+)\s*\)", t)
        if not r or not sel or not out or sel.group(6) != r.group(3) or out.group(2) != sel.group(1):
            raise RtlParseError("no trim read (the hit loop, the selection ORed into reg_rdata) recognised")
        base, n = int(r.group(4), 16), int(r.group(2))
        data, stride, width = sel.group(2), int(sel.group(3)), int(sel.group(5))
        if data not in self.ports:
            raise RtlParseError(f"the trim read's data {data!r} is not a port")
        self.trim_reads = {}
        for c in range(n):
            bits = self._bits(f"{out.group(1)}(x)", base + c, {"x": [(data, stride * c + i) for i in range(width)]})
            self.trim_reads[base + c] = bits + [None] * (16 - len(bits))


def expected_read_bits(reg):
    """The source's 16 bit sources of a register's read, lsb first (None: reads 0)."""
    bits = [None] * regmap.WORD_BITS
    for f in reg.fields:
        for i in range(f.width):
            bits[f.lsb + i] = (f.signal, f.at if f.repeat else f.at + i)
    if reg.sext:
        top = max(reg.fields, key=lambda f: f.msb)
        for b in range(top.msb + 1, regmap.WORD_BITS):
            bits[b] = bits[top.msb]
    return bits


def rtl_mismatches(rtl, registers=regmap.REGISTERS):
    """Every difference between the parsed RTL and the source, as lines (empty: they agree)."""
    out = []
    plain = [r for r in registers if not r.strobe]
    writable = {r.addr: r for r in plain if r.access != "r"}
    readable = {r.addr: r for r in plain if r.access != "w"}
    if set(rtl.writes) != set(writable):
        out.append(f"write case addresses {sorted(map(hex, rtl.writes))} != map {sorted(map(hex, writable))}")
    if set(rtl.reads) != set(readable):
        out.append(f"read case addresses {sorted(map(hex, rtl.reads))} != map {sorted(map(hex, readable))}")
    fields_by_signal = {}
    for a, r in writable.items():
        want = {(f.signal, f.at, f.width, f.lsb) for f in r.fields}
        if rtl.writes.get(a, set()) != want:
            out.append(f"{r.name} (0x{a:02X}) writes {sorted(rtl.writes.get(a, set()))}, map {sorted(want)}")
        for f in r.fields:
            fields_by_signal.setdefault(f.signal, []).append((r, f))
    for a, r in readable.items():
        if a in rtl.reads and rtl.reads[a] != expected_read_bits(r):
            out.append(f"{r.name} (0x{a:02X}) reads {rtl.reads[a]}, map {expected_read_bits(r)}")
    for sig, fs in fields_by_signal.items():
        if sig not in rtl.resets:
            out.append(f"{sig} has no reset value in the RTL")
            continue
        v, _ = rtl.resets[sig]
        for r, f in fs:
            got = (v >> f.at) & ((1 << f.width) - 1)
            if got != f.reset & ((1 << f.width) - 1):
                out.append(f"{r.name}.{f.name}: reset {got} in the RTL ({sig}), map {f.reset}")
    if set(rtl.resets) != set(fields_by_signal):
        out.append(f"signals reset in the settings block {sorted(rtl.resets)} != the map's {sorted(fields_by_signal)}")
    pulses = {f.signal for r in plain if r.access == "w" for f in r.fields}
    if rtl.pulses != pulses:
        out.append(f"pulses cleared each word {sorted(rtl.pulses)} != the map's w fields {sorted(pulses)}")
    strobed = [r for r in registers if r.strobe]
    if strobed:
        f0 = strobed[0].fields[0]
        want = (strobed[0].strobe, strobed[0].addr, len(strobed), strobed[0].wdata, f0.lsb, f0.width)
        if rtl.strobe != want:
            out.append(f"trim strobe {rtl.strobe} != map {want}")
        for r in strobed:
            if [x.index for x in strobed] != list(range(len(strobed))) or len(r.fields) != 1:
                out.append(f"{r.name}: a strobed register needs one field and its array index")
            if rtl.trim_reads.get(r.addr) != expected_read_bits(r):
                out.append(f"{r.name} (0x{r.addr:02X}) reads {rtl.trim_reads.get(r.addr)}, "
                           f"map {expected_read_bits(r)}")
        if set(rtl.trim_reads) != {r.addr for r in strobed}:
            out.append(f"trim read addresses {sorted(map(hex, rtl.trim_reads))} != the map's strobed registers")
    overlap = (set(rtl.writes) | set(rtl.reads)) & set(rtl.trim_reads)
    if overlap:
        out.append(f"addresses both in the case and in the trim loop: {sorted(map(hex, overlap))}")
    return out


def test_rtl_agrees_with_the_map():
    rtl = Rtl(RTL)
    assert rtl_mismatches(rtl) == []
    # the parse itself at known answers: CTRL's span field, STATUS bit 12, TAPW1's reset, the trim strobe
    assert ("span_host", 0, 2, 1) in rtl.writes[0x00]
    assert rtl.reads[0x10][12] == ("restored", 0) and rtl.reads[0x10][13] is None
    assert rtl.resets["tapw"] == (64 << 8, 40)
    assert rtl.strobe == ("trim_we", 0x40, 28, "trim_wdata", 0, 6)
    assert rtl.trim_reads[0x41][:6] == [("trim_used", 6 + i) for i in range(6)]
    assert rtl.trim_reads[0x41][15] == ("trim_used", 11)
    assert rtl.reads[0x1D] == [("mm_m", 7)] * 16 and rtl.reads[0x18][8:] == [("phase_code", 7)] * 8


def _patched(tmp_path, old, new, count=1):
    with open(RTL) as fh:
        text = fh.read()
    assert text.count(old) == count, (old, text.count(old))
    path = tmp_path / "idryx_regs.sv"
    path.write_text(text.replace(old, new))
    return str(path)


@pytest.mark.parametrize("old, new, what", [
    ("8'h05: to_phase    <= reg_wdata;", "8'h15: to_phase    <= reg_wdata;", "TO_PHASE written at 0x15"),
    ("      8'h05: rmux = to_phase;", "      8'h06: rmux = to_phase;", "TO_PHASE read at 0x06"),
    ("to_phase    <= 16'd2048;", "to_phase    <= 16'd4096;", "TO_PHASE's reset value"),
    ("scan_lo     <= -8'sd56;", "scan_lo     <= -8'sd54;", "SCAN_WIN.lo's reset value"),
    ("tapw        <= {8'd0, 8'd0, 8'd0, 8'd64, 8'd0};", "tapw        <= {8'd0, 8'd0, 8'd64, 8'd0, 8'd0};",
     "TAPW1's reset value moved to TAPW2"),
    ("span_host  <= reg_wdata[2:1];", "span_host  <= reg_wdata[3:2];", "CTRL.span's bits"),
    ("fail, done, step}", "done, fail, step}", "STATUS done and fail swapped"),
    ("8'h1D: rmux = {16{mm_m[7]}};", "8'h1D: rmux = {8'd0, {8{mm_m[7]}}};", "MM_M_HI's upper byte"),
    ("reg_addr == 8'(8'h40 + c));\n  assign", "reg_addr == 8'(8'h41 + c));\n  assign", "the trim strobe's base"),
    ("trim_used[6*c +: 6]", "trim_used[6*c +: 5]", "the trim read's width"),
    ("      restart  <= 1'b0;\n      tap_load <= 1'b0;\n", "      restart  <= 1'b0;\n", "tap_load no pulse"),
])
def test_rtl_check_fails_on_one_change(tmp_path, old, new, what):
    """A mismatch found, or (where the change breaks a width) the parse refused: never a pass."""
    try:
        found = rtl_mismatches(Rtl(_patched(tmp_path, old, new)))
    except RtlParseError as exc:
        found = [str(exc)]
    assert found != [], what


@pytest.mark.parametrize("old, new", [
    ("8'h02: mm_k        <= reg_wdata[3:0];", "8'h02: mm_k        <= reg_wdata[3:0] + 1;"),   # an expression
    ("8'h18: rmux = {{8{phase_code[7]}}, phase_code};", "8'h18: rmux = phase_code + 1;"),
    ("      default: rmux = 16'd0;", "      default: rmux = 16'hFFFF;"),
    ("endmodule", ""),
    ("  always_comb begin\n    rmux = 16'd0;", "  always_comb begin\n    rmux = 16'd1;"),
    ("assign trim_wdata = reg_wdata[5:0];", "assign trim_wdata = reg_wdata[5:0] ^ 6'd1;"),
])
def test_rtl_parser_fails_on_a_garbled_file(tmp_path, old, new):
    with pytest.raises(RtlParseError):
        Rtl(_patched(tmp_path, old, new))


def test_rtl_parser_fails_on_a_missing_truncated_or_empty_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        Rtl(str(tmp_path / "no_such.sv"))
    with open(RTL) as fh:
        text = fh.read()
    for cut in (text[:len(text) // 2], text[:text.index("always_comb begin\n    rmux")], "", "garbage\n"):
        (tmp_path / "cut.sv").write_text(cut)
        with pytest.raises((RtlParseError, FileNotFoundError)):
            Rtl(str(tmp_path / "cut.sv"))


def test_rtl_header_comment_names_the_map():
    """The block's header comment (its map for a reader of the RTL) names every register at its address."""
    with open(RTL) as fh:
        head = fh.read().split("module idryx_regs")[0]
    pairs = {}
    for m in re.finditer(r"0x([0-9A-F]{2})(?:\.\.0x([0-9A-F]{2}))?\s+([A-Z][A-Z0-9]*?(?:_[A-Z0-9]+)*?)(\d+)?"
                         r"(?:\.\.([A-Z]+)(\d+))?\b", head):
        a0 = int(m.group(1), 16)
        a1 = int(m.group(2), 16) if m.group(2) else a0
        if m.group(4) is not None and m.group(6) is not None:
            names = [f"{m.group(3)}{int(m.group(4)) + i}" for i in range(a1 - a0 + 1)]
        else:
            names = [m.group(3) + (m.group(4) or "")]
        if len(names) != a1 - a0 + 1:
            raise AssertionError(f"header comment: {m.group(0)!r} names {len(names)} registers")
        for i, n in enumerate(names):
            pairs[a0 + i] = n
    assert pairs == {r.addr: r.name for r in regmap.REGISTERS}


# ------------------------------------------------------------------ the page

def _doc_text(path=DOC):
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    with open(path) as fh:
        return fh.read()


def _expand(addr_cell, name_cell):
    """A row's address and name cells -> [(address, name)]."""
    a, n = addr_cell.strip(), name_cell.strip()
    m = re.fullmatch(r"0x([0-9A-F]{2})\.\.0x([0-9A-F]{2})", a)
    if m:
        addrs = list(range(int(m.group(1), 16), int(m.group(2), 16) + 1))
        nm = re.fullmatch(r"([A-Z_]+?)(\d+)\.\.\1(\d+)", n)
        if not nm:
            raise ValueError(f"names {n!r} are not an array")
        names = [f"{nm.group(1)}{i}" for i in range(int(nm.group(2)), int(nm.group(3)) + 1)]
    elif re.fullmatch(r"0x[0-9A-F]{2}, 0x[0-9A-F]{2}", a):
        addrs = [int(x, 16) for x in a.split(", ")]
        nm = re.fullmatch(r"([A-Z0-9_]+)_([A-Z]+), _([A-Z]+)", n)
        if not nm:
            raise ValueError(f"names {n!r} are not a pair")
        names = [f"{nm.group(1)}_{nm.group(2)}", f"{nm.group(1)}_{nm.group(3)}"]
    elif re.fullmatch(r"0x[0-9A-F]{2}", a):
        addrs, names = [int(a, 16)], [n]
    else:
        raise ValueError(f"address cell {a!r} not recognised")
    if len(addrs) != len(names):
        raise ValueError(f"{a} and {n}: {len(addrs)} addresses, {len(names)} names")
    return list(zip(addrs, names))


ITEM = re.compile(r"(?:(?P<member>[A-Z][A-Z0-9_]*): )?\[(?P<msb>\d+)(?::(?P<lsb>\d+))?\] (?P<name>[a-z0-9_]+)"
                  r"(?: \((?P<notes>[^()]*)\))?(?:: (?P<reset>[-+]?\d+(?:, [-+]?\d+)*))?")


def doc_table(text):
    """The page's register table read back: {address: (name, access, [(msb, lsb, field, signed, reset)])}."""
    sec = gen.current(text, "the page")
    rows = [ln for ln in sec.splitlines() if ln.startswith("| ")][1:]        # the header's first row out
    if not rows:
        raise ValueError("the register table has no rows")
    out = {}
    for ln in rows:
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", ln)[1:-1]]
        if len(cells) != 5:
            raise ValueError(f"row with {len(cells)} cells: {ln!r}")
        regs = _expand(cells[0], cells[1])
        fields = {name: [] for _, name in regs}
        member = None
        for item in cells[2].split("; "):
            m = ITEM.fullmatch(item)
            if not m:
                raise ValueError(f"field item not recognised: {item!r}")
            member = m.group("member") or member
            msb, lsb = int(m.group("msb")), int(m.group("lsb") or m.group("msb"))
            signed = (m.group("notes") or "").split(", ")[0] == "signed"
            resets = [int(v) for v in m.group("reset").split(", ")] if m.group("reset") else None
            targets = [member] if member else [name for _, name in regs]
            if resets is not None and len(resets) not in (1, len(targets)):
                raise ValueError(f"{item!r}: {len(resets)} reset values for {len(targets)} registers")
            for i, t in enumerate(targets):
                if t not in fields:
                    raise ValueError(f"{item!r} names {t}, not a register of its row")
                fields[t].append((msb, lsb, m.group("name"), signed,
                                  None if resets is None else resets[i if len(resets) > 1 else 0]))
        for a, name in regs:
            if a in out:
                raise ValueError(f"address 0x{a:02X} in two rows")
            out[a] = (name, cells[3], fields[name])
    return out


def source_table(registers=regmap.REGISTERS):
    return {r.addr: (r.name, r.access, [(f.msb, f.lsb, f.name, f.signed, f.reset) for f in r.fields])
            for r in registers}


def test_page_table_is_the_generators():
    assert gen.current(_doc_text(), DOC) == gen.section()
    assert gen.section().splitlines()[1] == gen.FIRST


def test_page_table_holds_every_register_field_and_reset():
    got = doc_table(_doc_text())
    want = source_table()
    assert sorted(got) == sorted(want)
    for a in want:
        assert got[a] == want[a], (hex(a), got[a], want[a])
    # known answers read from the page: TAPW1's reset 64, SCAN_WIN.lo -56 signed, STATUS [10:9] span_used
    assert got[0x31][2] == [(7, 0, "tapw", True, 64)]
    assert got[0x0D][2][0] == (7, 0, "lo", True, -56)
    assert (10, 9, "span_used", False, None) in got[0x10][2]


@pytest.mark.parametrize("old, new", [
    ("| 0x05 | TO_PHASE | [15:0] to_phase (words): 2048 |", "| 0x05 | TO_PHASE | [15:0] to_phase (words): 4096 |"),
    ("| 0x05 | TO_PHASE |", "| 0x15 | TO_PHASE |"),
    ("[7:0] tapw (signed): 0, 64, 0, 0, 0", "[7:0] tapw (signed): 0, 0, 64, 0, 0"),
    ("[10:9] span_used", "[11:10] span_used"),
    ("| 0x0F | TO_SCAN |", "| 0x0F | TO_SCANS |"),
])
def test_page_check_fails_on_one_change(old, new):
    text = _doc_text()
    assert text.count(old) == 1, old
    bad = text.replace(old, new)
    assert gen.current(bad, "x") != gen.section()
    try:
        assert doc_table(bad) != source_table()
    except ValueError:                   # a row that can't be read back (an address in two rows) fails too
        pass


def test_page_without_its_section_or_with_a_garbled_row_fails():
    text = _doc_text()
    with pytest.raises(gen.RegmapDocError):
        gen.current(text.replace(gen.BEGIN, ""), "x")
    with pytest.raises(gen.RegmapDocError):
        gen.current(text + "\n" + gen.BEGIN + "\n" + gen.END + "\n", "x")
    with pytest.raises(ValueError):
        doc_table(text.replace("| 0x02 | MM_K | [3:0] mm_k", "| 0x02 | MM_K | 3:0 mm_k"))
    with pytest.raises(ValueError):
        doc_table(text.replace("| 0x20..0x24 | TAP0..TAP4 |", "| 0x20..0x24 | TAP0..TAP3 |"))
    with pytest.raises(FileNotFoundError):
        _doc_text(os.path.join(ROOT, "docs", "no_such_page.md"))


def test_generator_writes_and_checks_a_copy(tmp_path):
    page = tmp_path / "logic.md"
    text = _doc_text()
    stale = text.replace("[3:0] mm_k (0 acts as 1): 8", "[3:0] mm_k (0 acts as 1): 9")
    page.write_text(stale)
    assert gen.main(["--doc", str(page), "--check"]) == 1
    assert page.read_text() == stale
    assert gen.main(["--doc", str(page)]) == 0
    assert page.read_text() == text
    assert gen.main(["--doc", str(page), "--check"]) == 0
    page.write_text(text.replace(gen.END, ""))
    with pytest.raises(gen.RegmapDocError):
        gen.main(["--doc", str(page)])


def test_generator_refuses_a_note_that_breaks_the_table():
    bad = regmap.Register(0x00, "X", "rw", (regmap.Field("a", 0, 0, "a", reset=0, note="one; two"),))
    with pytest.raises(gen.RegmapDocError):
        gen.rows((bad,))


def test_make_target_runs_the_generator():
    with open(os.path.join(ROOT, "Makefile")) as fh:
        mk = fh.read()
    m = re.search(r"^regmap:.*\n((?:\t.*\n)+)", mk, re.M)
    assert m and "docs/make_regmap.py" in m.group(1)
    out = subprocess.run(["make", "-n", "-C", ROOT, "regmap"], capture_output=True, text=True)
    assert out.returncode == 0 and "docs/make_regmap.py" in out.stdout, out.stderr


# ------------------------------------------------------------------ the source and its helpers

def test_source_is_consistent_and_its_helpers_give_known_answers():
    regmap._check_map()
    assert regmap.addr("CTRL") == 0 and regmap.addr("TRIM", 27) == 0x5B and regmap.addr("TAPW", 1) == 0x31
    assert regmap.register("CTRL").reset == 0x107                  # ctle_long 1, span 3, leak 1
    assert regmap.word("CTRL", ctle_long=0) == 0x106
    assert regmap.word("CTRL", trim_override=1) == 0x147
    assert regmap.register("SCAN_WIN").reset == (56 << 8) | 0xC8 and regmap.register("SCAN_CFG").reset == 0x2010
    assert regmap.decode("STATUS", 0x1A5F) == dict(step=15, done=1, fail=0, cal_done=1, cal_failed=0, prbs_lock=0,
                                                   span_used=1, cal_busy=1, restored=1)
    assert regmap.decode("SCAN_WIN", 0x38C8) == {"lo": -56, "hi": 56}
    assert regmap.word("TAPW1", tapw=-4) == 0xFFFC and regmap.word("TRIM3", trim=-32) == 0xFFE0
    assert regmap.register("PHASE").read_word({"phase_code": 0xEB}) == 0xFFEB
    assert regmap.register("MM_M_HI").read_word({"mm_m": 0x80}) == 0xFFFF
    assert regmap.register("MM_M_HI").read_word({"mm_m": 0x7F}) == 0
    assert regmap.register("UNREACH_HI").read_word({"unreach": 1 << 27}) == 1 << 11
    assert regmap.register("TRIM2").read_word({"trim_used": 0b100000 << 12}) == 0xFFE0
    assert [r.name for r in regmap.group("ERR")] == ["ERR_LO", "ERR_HI"]
    assert len(regmap.group("TRIM0..27")) == 28 and 0x5C in regmap.UNUSED and 0x3F in regmap.UNUSED
    for bad in (lambda: regmap.word("CTRL", span=4), lambda: regmap.word("CTRL", nope=1),
                lambda: regmap.addr("TRIM", 28), lambda: regmap.decode("CTRL", 1 << 16),
                lambda: regmap.word("SCAN_WIN", lo=128)):
        with pytest.raises((ValueError, KeyError)):
            bad()


def test_source_consistency_check_bites(monkeypatch):
    regs = regmap.REGISTERS
    twice = regs + (regmap.Register(0x60, "CTRL", "rw", regs[0].fields),)
    overlap = (regmap.Register(0x60, "X", "rw", (regmap.Field("a", 3, 0, "a", reset=0),
                                                 regmap.Field("b", 4, 3, "b", reset=0))),)
    no_reset = (regmap.Register(0x60, "X", "rw", (regmap.Field("a", 3, 0, "a"),)),)
    for bad in (twice, overlap, no_reset):
        monkeypatch.setattr(regmap, "REGISTERS", bad)
        with pytest.raises(ValueError):
            regmap._check_map()


# ------------------------------------------------------------------ the Python users

PORT_CALLS = {"read", "write", "reg_read", "reg_write", "trim_strobe"}
CONST_NAME = re.compile(r"^(?:R|REG|ADDR)_\w+$|^\w+_(?:ADDR|REG)$")
AFFIXES = re.compile(r"^(?:R_|REG_)?(.*?)(?:_RESET|_MASK|_BIT|_BITS|_SHIFT|_LSB|_MSB|_ADDR|_POS)?$")


def _literal_only(node):
    """An int literal, or arithmetic of int literals only."""
    if isinstance(node, ast.Constant):
        return isinstance(node.value, int) and not isinstance(node.value, bool)
    if isinstance(node, ast.UnaryOp):
        return _literal_only(node.operand)
    if isinstance(node, ast.BinOp):
        return _literal_only(node.left) and _literal_only(node.right)
    return False


def _call_name(node):
    f = node.func
    return f.attr if isinstance(f, ast.Attribute) else f.id if isinstance(f, ast.Name) else None


def _addr_arg(call):
    """The address argument of a port access: the first, or the second after the dut."""
    args = list(call.args)
    if args and isinstance(args[0], ast.Name) and args[0].id == "dut":
        args = args[1:]
    return args[0] if args else None


def scan_source(src, where):
    """Register addresses, field positions and register constants of a Python user's own: [finding]."""
    tree = ast.parse(src)
    reg_names = {r.name for r in regmap.REGISTERS}
    names = {r.name for r in regmap.REGISTERS} | {f.name.upper() for r in regmap.REGISTERS for f in r.fields
                                                 if len(f.name) > 3}
    out = []

    def flag(node, what):
        out.append(f"{where}:{node.lineno}: {what}: {ast.get_source_segment(src, node)}")

    for node in ast.walk(tree):
        if isinstance(node, (ast.Assign, ast.AnnAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            for t in targets:
                pairs = [(t, node.value)]
                if isinstance(t, ast.Tuple) and isinstance(node.value, ast.Tuple) and \
                        len(t.elts) == len(node.value.elts):
                    pairs = list(zip(t.elts, node.value.elts))
                for tt, vv in pairs:
                    if isinstance(tt, ast.Name) and _literal_only(vv) and \
                            (CONST_NAME.match(tt.id) or AFFIXES.match(tt.id).group(1) in names
                             or tt.id.endswith("_RESET") or any(tt.id.startswith(r + "_") for r in reg_names)):
                        flag(node, f"register constant {tt.id}")
                    if isinstance(tt, ast.Attribute) and tt.attr == "value" and \
                            isinstance(tt.value, ast.Attribute) and tt.value.attr == "reg_addr" and \
                            _literal_only(vv) and eval(compile(ast.Expression(vv), where, "eval")) != 0:
                        flag(node, "a literal address on reg_addr")
        if isinstance(node, ast.Dict) and len(node.keys) >= 2 and all(
                k is not None and _literal_only(k) and ast.get_source_segment(src, k).lower().startswith("0x")
                for k in node.keys):
            flag(node, "a table keyed by hexadecimal addresses")
        if isinstance(node, ast.Call) and _call_name(node) in PORT_CALLS:
            a = _addr_arg(node)
            if a is not None and _literal_only(a):
                flag(node, "a literal address in a port access")
            elif isinstance(a, ast.BinOp) and (_literal_only(a.left) or _literal_only(a.right)) and \
                    not isinstance(a.left, ast.Call) and not isinstance(a.right, ast.Call):
                flag(node, "an address offset from a literal")
    # field positions: a literal shift or mask applied to a word read from the port
    for fn in (n for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))):
        read_names = set()
        for node in ast.walk(fn):
            if isinstance(node, ast.Assign) and isinstance(node.value, ast.Await) and \
                    isinstance(node.value.value, ast.Call) and _call_name(node.value.value) in PORT_CALLS:
                read_names |= {t.id for t in node.targets if isinstance(t, ast.Name)}
        for node in ast.walk(fn):
            if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.RShift, ast.BitAnd)) and \
                    _literal_only(node.right):
                left = node.left
                if (isinstance(left, ast.Name) and left.id in read_names) or (
                        isinstance(left, ast.Await) and isinstance(left.value, ast.Call)
                        and _call_name(left.value) in PORT_CALLS):
                    flag(node, "a literal field position on a word read from the port")
    return out


def python_users():
    files = [os.path.join(ROOT, "model", "cosim.py")]
    files += sorted(glob.glob(os.path.join(ROOT, "benches", "logic", "*.py")))
    for need in ("test_regs.py", "test_cal_top.py", "test_cal_timeout.py", "test_train.py", "test_datapath.py"):
        if not any(f.endswith(os.sep + need) for f in files):
            raise FileNotFoundError(f"benches/logic/{need} is missing: the scan would pass on nothing")
    return files


def test_python_users_have_no_register_constants_of_their_own():
    findings = []
    for path in python_users():
        with open(path) as fh:
            src = fh.read()
        findings += scan_source(src, os.path.relpath(path, ROOT))
        if re.search(r"\breg_addr\b|\breg_write\(|\bport\.read\(", src) and "cocotb_run" not in path:
            assert re.search(r"^\s*from model import regmap\b|^\s*from model\.regmap import", src, re.M) or \
                re.search(r"^from benches\.logic\.test_cal_top import", src, re.M), \
                f"{path} accesses the register port without the register map"
    assert findings == []


@pytest.mark.parametrize("snippet", [
    "R_STATUS, R_CAUSE = 0x10, 0x11\n",
    "CTRL_RESET = 0x107\n",
    "CTRL_SHORT = 0x106\n",
    "WINDOW_RESET = 64\n",
    "TRIM_OVERRIDE = 1 << 6\n",
    "RESET = {0x00: 7, 0x01: 0}\n",
    "async def f(dut):\n    await write(dut, 0x0D, 5)\n",
    "async def f(port):\n    x = await port.read(0x10)\n",
    "async def f(dut):\n    await reg_write(dut, 0x40 + 3, 1)\n",
    "def f(dut):\n    dut.reg_en.value, dut.reg_addr.value = 1, 0x01\n",
    "async def f(port, a):\n    st = await port.read(a)\n    return (st >> 4) & 1\n",
])
def test_scan_finds_a_constant_of_its_own(snippet):
    assert scan_source(snippet, "snippet") != []


def test_scan_passes_the_maps_own_uses_and_other_numbers():
    ok = ("from model import regmap\nSEED = 0x7A1\nPRBS_SEED = 0x15\nST_CAL = 1\n"
          "async def f(dut, port):\n    dut.reg_addr.value = 0\n"
          "    await write(dut, regmap.addr('TRIM', 3), regmap.word('TRIM3', trim=-1))\n"
          "    st = regmap.decode('STATUS', await port.read(regmap.addr('STATUS')))\n"
          "    await write(dut, regmap.addr('TRIM', 27) + 1, 5)\n")
    assert scan_source(ok, "ok") == []


def test_scan_finds_the_constants_of_the_tree_before_the_map(tmp_path):
    """The scan on the pre-map register code (the co-simulation's R_ constants and its shifts, the cocotb tests'
    addresses), kept here as text: every one of them is found."""
    old_cosim = ("R_STATUS, R_CAUSE, R_UNR_LO, R_UNR_HI = 0x10, 0x11, 0x12, 0x13\n"
                 "async def _status(port):\n    st = await port.read(R_STATUS)\n    r = (st >> 4) & 1\n")
    old_regs = ("RESET = {0x00: 0b100000111, 0x01: 0, 0x02: 8}\n"
                "async def t(dut):\n    await write(dut, 0x0D, 1)\n    assert await read(dut, 0x40 + 3) == 0\n")
    assert len(scan_source(old_cosim, "cosim")) == 5          # four R_ names and the shift
    assert len(scan_source(old_regs, "regs")) == 3


def test_scan_fails_when_a_user_is_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(glob, "glob", lambda pattern: [])
    with pytest.raises(FileNotFoundError):
        python_users()


# ------------------------------------------------------------------ the other modules that name register values

# module: the names it gives to a register's address or value, each read from the map
MAP_USERS = {
    "benches/backend.py": ("CTRL", "CTRL_SHORT"),
    "model/calibration.py": ("TO_CAL_RESET", "WINDOW_RESET"),
    "model/lanespec.py": ("SPAN_RESET",),
}


def _from_map(node):
    """An expression read from the map: an attribute of the module (regmap.X), a call of one of its functions
    with names (and an array index) as positional arguments and field values by keyword
    (regmap.word("CTRL", ctle_long=0)), or an attribute of such a call (regmap.field("CTRL", "span").reset).
    Arithmetic on it, or a literal, is not."""
    if isinstance(node, ast.Attribute):
        return (isinstance(node.value, ast.Name) and node.value.id == "regmap") or _from_map(node.value)
    if isinstance(node, ast.Call):
        return _from_map(node.func) and all(
            isinstance(a, ast.Constant) and isinstance(a.value, (str, int)) and not isinstance(a.value, bool)
            for a in node.args)
    return False


def _imports_map(tree):
    """`from model import regmap` at the module's top, under its own name."""
    return any(isinstance(n, ast.ImportFrom) and n.module == "model" and n.level == 0
               and any(a.name == "regmap" and a.asname is None for a in n.names) for n in tree.body)


def map_user_findings(src, where, names):
    """A module's register constants of its own: the port users' scan (scan_source), and each of `names`
    assigned exactly once at the module's top level, from the map (_from_map), in a module that imports it."""
    out = scan_source(src, where)
    tree = ast.parse(src)
    if not _imports_map(tree):
        out.append(f"{where}: does not import model.regmap")
    for name in names:
        values = [n.value for n in tree.body if isinstance(n, ast.Assign)
                  and any(isinstance(t, ast.Name) and t.id == name for t in n.targets)]
        if len(values) != 1:
            out.append(f"{where}: {name} assigned {len(values)} times at the top level (once needed)")
        elif not _from_map(values[0]):
            out.append(f"{where}:{values[0].lineno}: {name} not read from the map: "
                       f"{ast.get_source_segment(src, values[0])}")
    return out


def test_other_modules_have_no_register_constants_of_their_own():
    findings = []
    for rel, names in MAP_USERS.items():
        with open(os.path.join(ROOT, rel)) as fh:          # a missing module fails (FileNotFoundError)
            findings += map_user_findings(fh.read(), rel, names)
    assert findings == []


def project_imports(src):
    """The modules of the project (model, benches, docs, tests, or relative) that a source imports anywhere in
    it; a source that imports nothing at all raises (the map imports dataclasses: an empty list would be a file
    the check could not read)."""
    tree = ast.parse(src)
    imported = [a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names]
    imported += ["." if n.level else n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)]
    if not imported:
        raise ValueError("the source imports nothing")
    return [m for m in imported if m == "." or m.split(".")[0] in ("model", "benches", "benchlib", "records", "explore", "docs", "tests")]


def test_the_map_imports_no_module_of_the_project():
    """lanespec and calibration import the map at their top, so the map must import neither (nor anything that
    might): its imports are the standard library's only."""
    with open(os.path.join(ROOT, "model", "regmap.py")) as fh:
        src = fh.read()
    assert project_imports(src) == []
    top = "from dataclasses import dataclass\n"
    assert src.count(top) == 1
    for extra in ("from model import lanespec\n", "from . import calibration\n", "import model.lanespec\n",
                  "    from benches import backend\n"):
        bad = src.replace(top, top + extra) if not extra.startswith(" ") else \
            src.replace("def register(name, index=None):\n", "def register(name, index=None):\n" + extra)
        assert project_imports(bad) != [], extra
    with pytest.raises(ValueError):
        project_imports("X = 1\n")


OK_USER = ('from model import regmap\n'
           'CTRL = regmap.addr("CTRL")\n'
           'CTRL_SHORT = regmap.word("CTRL", ctle_long=0)\n'
           'SPAN_RESET = regmap.field("CTRL", "span").reset\n'
           'TRIM3 = regmap.addr("TRIM", 3)\n')


def test_map_user_scan_passes_reads_from_the_map():
    assert map_user_findings(OK_USER, "ok", ("CTRL", "CTRL_SHORT", "SPAN_RESET", "TRIM3")) == []


@pytest.mark.parametrize("old, new", [
    ('CTRL = regmap.addr("CTRL")', "CTRL = 0x00"),                                  # the address of its own
    ('CTRL_SHORT = regmap.word("CTRL", ctle_long=0)', "CTRL_SHORT = 0x106"),          # the word of its own
    ('CTRL_SHORT = regmap.word("CTRL", ctle_long=0)',
     'CTRL_SHORT = regmap.register("CTRL").reset & ~1'),                            # a field position of its own
    ('SPAN_RESET = regmap.field("CTRL", "span").reset', "SPAN_RESET = 3"),
    ('SPAN_RESET = regmap.field("CTRL", "span").reset', "SPAN_RESET = lanespec.SPAN"),  # not the map's
    ('SPAN_RESET = regmap.field("CTRL", "span").reset\n', ""),                        # the name gone
    ('TRIM3 = regmap.addr("TRIM", 3)', 'TRIM3 = regmap.addr("TRIM", 0) + 3'),       # an offset of its own
    ("from model import regmap\n", "import regmap\n"),                              # not the map's module
    ("from model import regmap\n", "from model import regmap as rm\n"),             # `regmap` not the map
])
def test_map_user_scan_finds_a_value_of_its_own(old, new):
    assert OK_USER.count(old) == 1, old
    bad = OK_USER.replace(old, new)
    assert map_user_findings(bad, "bad", ("CTRL", "CTRL_SHORT", "SPAN_RESET", "TRIM3")) != []


def test_map_user_scan_finds_the_constants_of_the_tree_before_these_modules_read_the_map():
    """The three modules' own lines before they read the map, kept here as text: every name is found."""
    old = {"benches/backend.py": ("import json\nfrom model import cosim, lanespec\n"
                                  "CTRL = 0x00\nCTRL_SHORT = 0x106\n"),
           "model/calibration.py": "N_SLICES = 4\nTO_CAL_RESET = 1024\nWINDOW_RESET = 64\nDERIVED_MARGIN = 4\n",
           "model/lanespec.py": "UI = 125e-12\nSPAN_RESET = 3\nMISMATCH_SEED = 7001\n"}
    for rel, names in MAP_USERS.items():
        found = map_user_findings(old[rel], rel, names)
        for name in names:
            assert any(re.search(rf"\b{name}\b", f) for f in found), (rel, name, found)
