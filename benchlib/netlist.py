# SPDX-License-Identifier: Apache-2.0
"""The project's one reader of SPICE netlists: cards, subcircuits, instances and devices, for every bench that
reads the product netlists or its own decks (the mismatch walk, the merged copy, the power bench's split
copies, the bench transmitter's PWL read-back, the lane bench's ctle-bench instances).

Cards (`cards`, `logical_lines`): the text is netlist text without a title line, or a whole deck with
title=True (a deck's first line is its title, whatever it holds).
  - a physical line whose first non-blank character is `*` is a comment line; a blank line is dropped;
  - an inline comment runs from `;`, or from a `$` after a blank or a tab, to the end of its physical line,
    and is dropped; a line left blank by that is a comment line. Inside a .control block (from its .control
    card to its .endc) a `$` is ngspice's variable sign and is kept; `;` is cut there too;
  - a physical line whose first non-blank character is `+` continues the card before it: its text after the
    `+` is appended after one blank. A continuation with no card before it, or right after a comment or blank
    line, raises NetlistError (ngspice would skip the comment; no netlist of the project writes one, and a card
    is then one unbroken run of physical lines, which records/merged.py copies as written).
Cards keep their case; the readers below say where they lower-case.

Words and parameters (`words_and_params`): a card is its positional words, then its parameters `name=value`
(blanks around `=` allowed), each value a `{...}` expression, a quoted string or one word, blanks inside it
taken out, the name in lower case. A parameter with no value, an unclosed brace or quote, a positional word
among the parameters or a name given twice raises NetlistError.

Subcircuits (`subcircuits`): {name (lower case): Subckt(ports as written, body cards)}; the parameters of the
.subckt line (read as a card's parameters) are not ports. A .subckt inside another, one with no name, one
defined twice, a .ends with none open or naming another subcircuit, or a subcircuit still open at the end of
its text raises NetlistError.

Instances (`instance`): an X card -> Instance(name as written, nodes as written, cell in lower case,
parameters); at least one node and the cell. Devices (`device`): an N card (ASAP7's BSIM-CMG devices) ->
Device(name, [d, g, s, b], model, parameters), as written; exactly four nets and the model before the
parameters. `element_nodes`: the nodes of an R, C, L, V, I or D element (two) or an N or M device (four).
`params`: the {name: value} of a text's .param cards (a corner header's). `deck_body`: a bench deck's text without
its title line and its final .end. `reraise_as`: a decorator that
gives a bench's function its own error class for the reader's failures.
"""
import functools
import re
from collections import namedtuple

from benchlib import figure_lines


class NetlistError(ValueError):
    """A netlist could not be read: a garbled card, subcircuit or continuation."""


Card = namedtuple("Card", "first last text")            # physical line indices (from 0, both included), text
Subckt = namedtuple("Subckt", "ports body")
Instance = namedtuple("Instance", "name nodes cell params")
Device = namedtuple("Device", "name nodes model params")

_WORD = re.compile(r"\s*([^\s={}'\"]+)")
_PARAM = re.compile(r"""\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|'[^']*'|"[^"]*"|[^\s={}'"]+)""")
_DOLLAR = re.compile(r"[ \t]\$")


def reraise_as(error):
    """Decorator: a NetlistError raised inside the function is raised as `error` (the caller's own class, same
    message), so that a bench's reading fails as the bench's other checks do."""
    def wrap(func):
        @functools.wraps(func)
        def inner(*args, **kwargs):
            try:
                return func(*args, **kwargs)
            except NetlistError as exc:
                raise error(str(exc)) from exc
        return inner
    return wrap


def _cut_comment(line, in_control):
    """A physical line without its inline comment (module docstring)."""
    k = line.find(";")
    if k >= 0:
        line = line[:k]
    if not in_control:
        m = _DOLLAR.search(line)
        if m:
            line = line[:m.start()]
    return line


def cards(text, title=False):
    """[Card(first, last, text)] of the text's cards (module docstring), in order. `title`: the text is a
    whole deck, whose first line is its title (skipped; the line indices still count it)."""
    out, prev_code, in_control = [], False, False
    for k, raw in enumerate(text.splitlines()):
        if title and k == 0:
            continue
        s = raw.strip()
        if s.startswith("*"):
            prev_code = False
            continue
        s = _cut_comment(raw, in_control).strip()
        if not s:
            prev_code = False
            continue
        if s.startswith("+"):
            if not prev_code:
                where = "after a comment or blank line" if out else "with nothing before it"
                raise NetlistError(f"a continuation line {where} (line {k + 1}): {s[:40]!r}")
            first, _, joined = out[-1]
            out[-1] = Card(first, k, joined + " " + s[1:].strip())
            continue
        out.append(Card(k, k, s))
        prev_code = True
        head = s.split()[0].lower()
        if head == ".control":
            in_control = True
        elif head == ".endc":
            in_control = False
    return out


def logical_lines(text, title=False):
    """The text's cards (module docstring) as strings."""
    return [c.text for c in cards(text, title)]


def words_and_params(card):
    """A card -> ([positional words], [(parameter name in lower case, value)]) (module docstring)."""
    pos, words = 0, []
    while True:
        m = _WORD.match(card, pos)
        if not m or card[m.end():].lstrip().startswith("="):
            break
        words.append(m.group(1))
        pos = m.end()
    params, seen = [], set()
    while card[pos:].strip():
        m = _PARAM.match(card, pos)
        if not m:
            raise NetlistError(f"parameters not read at {card[pos:pos + 30].strip()!r}: {card[:70]!r}")
        key, val = m.group(1).lower(), re.sub(r"\s+", "", m.group(2))
        if key in seen:
            raise NetlistError(f"parameter {key} given twice: {card[:70]!r}")
        seen.add(key)
        params.append((key, val))
        pos = m.end()
    return words, params


def instance(card):
    """An X card -> Instance(name, nodes, cell (lower case), params)."""
    words, params = words_and_params(card)
    if not words or words[0][0].lower() != "x":
        raise NetlistError(f"not an instance card: {card[:70]!r}")
    if len(words) < 3:
        raise NetlistError(f"instance card with no nodes or no cell: {card[:70]!r}")
    return Instance(words[0], words[1:-1], words[-1].lower(), params)


def device(card):
    """An N card -> Device(name, [d, g, s, b], model, params), as written."""
    words, params = words_and_params(card)
    if not words or words[0][0].lower() != "n":
        raise NetlistError(f"not a device card: {card[:70]!r}")
    if len(words) != 6:
        raise NetlistError(f"device card not read (name, four nets and a model expected before the parameters): "
                           f"{card[:70]!r}")
    return Device(words[0], words[1:5], words[5], params)


def element_nodes(card):
    """The nodes of an element card: R, C, L, V, I, D two; N, M four. Any other element raises."""
    toks = card.split()
    kind = toks[0][0].lower()
    count = 2 if kind in "rclvid" else 4 if kind in "nm" else 0
    if not count:
        raise NetlistError(f"an element whose nodes are not known: {card[:60]!r}")
    if len(toks) < 1 + count:
        raise NetlistError(f"an element card with fewer than {count} nodes: {card[:60]!r}")
    return toks[1:1 + count]


def subcircuits(*texts):
    """{name (lower case): Subckt(ports, body cards)} of every .subckt in the texts (module docstring)."""
    found = {}
    for text in texts:
        cur = None
        for card in logical_lines(text):
            toks = card.split()
            head = toks[0].lower()
            if head == ".subckt":
                words, _ = words_and_params(card)
                if len(words) < 2:
                    raise NetlistError(".subckt with no name")
                name = words[1].lower()
                if cur is not None:
                    raise NetlistError(f"subcircuit {name} opens inside {cur}")
                if name in found:
                    raise NetlistError(f"subcircuit {name} is defined twice")
                cur = name
                found[cur] = Subckt(words[2:], [])
            elif head == ".ends":
                if cur is None:
                    raise NetlistError(".ends with no subcircuit open")
                if len(toks) > 1 and toks[1].lower() != cur:
                    raise NetlistError(f".ends {toks[1]} closes subcircuit {cur}")
                cur = None
            elif cur is not None:
                found[cur].body.append(card)
        if cur is not None:
            raise NetlistError(f"subcircuit {cur} has no .ends")
    return found


def params(text, title=False):
    """{name (lower case): value as written} of every .param card of the text (one card may set several); a
    name set twice raises NetlistError, as does a .param card with no parameter or with a positional word."""
    out = {}
    for card in logical_lines(text, title=title):
        if card.split()[0].lower() != ".param":
            continue
        words, got = words_and_params(card)
        if len(words) != 1 or not got:
            raise NetlistError(f"a .param card not read: {card[:70]!r}")
        for key, val in got:
            if key in out:
                raise NetlistError(f".param {key} set twice")
            out[key] = val
    return out


def param_numbers(text, names, title=False):
    """{name: float} of the .param cards of the text (params) for `names`, each of which must be there and be one
    number (benchlib/figure_lines.py's number); a missing name, a value that is not a number, or a card that
    params refuses raises NetlistError."""
    found = params(text, title=title)
    missing = [n for n in names if n not in found]
    if missing:
        raise NetlistError(f"no .param {', '.join(missing)}")
    got = {n: figure_lines.number(found[n]) for n in names}
    bad = [f"{n}={found[n]}" for n in names if got[n] is None]
    if bad:
        raise NetlistError(f".param {', '.join(bad)} is not a number")
    return got


def deck_body(text):
    """A bench deck's text without its title line and its final .end (and blank lines before it)."""
    body = text.splitlines()[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join(body)
