# SPDX-License-Identifier: Apache-2.0
"""The project's one reader of figure lines: the `name = number` lines that ngspice's print and echo commands
and the command benches print, read by benchlib/spice.py from a run's log and by the docs generators from the
benches' logs. It imports nothing of the project (no ngspice), so that docs/*.py can import it alone.

An assignment line: optional blanks, a name (a letter or `_`, then letters, digits and `_`), `=` with optional
blanks on either side, a value (the rest of the line, blanks at its ends dropped; maybe empty).
A figure line: an assignment line whose value is one number: an optional sign, digits with an optional
point or a point and digits, an optional exponent (1, -2.5, .5, 3., +1e-12, 4.2E+03). Its value is
float(number); an exponent out of range gives inf, which a caller that needs finite figures checks.
Not figures: a value that is not one number (ngspice's `name = value unit` or its measure lines
`name = value at= time`, `x = nan`, `x = 1 2`), a name of other characters (`v(out) = 1`), prose with an `=`
in it (`the span = 3 codes`).

  read(lines)                  {name: value} of the figure lines; a name printed again keeps its LAST value
                               (ngspice prints a vector again after a later analysis; the benches print each
                               figure once)
  figures(lines, names)        (line number from 1, name, value) of each figure line, in order
  assignments(lines, names)    (line number from 1, name, value text) of each assignment line, in order: for a
                               reader that judges the values itself (to it a value that is not a number is an
                               error, not a line to pass over)
  number(text)                 float(text) if the text is one number, else None

`lines`: a text (split into lines) or an iterable of lines (an open file). `names`: only the names that it
holds (a collection) or accepts (a function); None takes every name.
"""
import re

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_ASSIGNMENT = re.compile(rf"^\s*({NAME})\s*=\s*(.*?)\s*$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def number(text):
    """float(text) if `text` is one number (module docstring), else None."""
    return float(text) if _NUMBER.fullmatch(text) else None


def _lines(lines):
    return lines.splitlines() if isinstance(lines, str) else lines


def _wanted(names):
    if names is None:
        return lambda name: True
    if callable(names):
        return names
    names = frozenset(names)
    return names.__contains__


def assignments(lines, names=None):
    """Yields (line number from 1, name, value text) of each assignment line (module docstring)."""
    wanted = _wanted(names)
    for n, line in enumerate(_lines(lines), 1):
        m = _ASSIGNMENT.match(line.rstrip("\r\n"))
        if m and wanted(m.group(1)):
            yield n, m.group(1), m.group(2)


def figures(lines, names=None):
    """Yields (line number from 1, name, value) of each figure line (module docstring)."""
    for n, name, text in assignments(lines, names):
        value = number(text)
        if value is not None:
            yield n, name, value


def read(lines, names=None):
    """{name: value} of the figure lines; a name printed again keeps its last value."""
    return {name: value for _, name, value in figures(lines, names)}
