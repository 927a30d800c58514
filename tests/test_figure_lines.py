# SPDX-License-Identifier: Apache-2.0
"""benchlib/figure_lines.py: the `name = number` lines of a log, known answers; lines that are not figures are
not taken; a name printed again keeps its last value."""
import io
import math

import pytest

from benchlib import figure_lines

LOG = """Circuit: * a bench
No. of Data Rows : 1201
eye_mv = 12.5
  lead_blank = -3
tight=4e-3
neg_exp = -1.25E-12
plus = +7.
dot = .5
peak_long_db        =  5.198699e+00 at=  5.808462e+09
temp = 27 C
the span = 3 codes
v(out) = 0.25
ratio = 1/2
nan_fig = nan
x = 1 2
empty =
eye_mv = 13.0
"""


def test_known_figures():
    got = figure_lines.read(LOG)
    assert got == {"eye_mv": 13.0, "lead_blank": -3.0, "tight": 4e-3, "neg_exp": -1.25e-12, "plus": 7.0,
                   "dot": 0.5}
    # line numbers (from 1) and values, in order: the repeated name twice
    rows = list(figure_lines.figures(LOG))
    assert rows[0] == (3, "eye_mv", 12.5) and rows[-1] == (17, "eye_mv", 13.0)
    assert [r[1] for r in rows] == ["eye_mv", "lead_blank", "tight", "neg_exp", "plus", "dot", "eye_mv"]


def test_lines_that_are_not_figures_are_not_taken():
    got = figure_lines.read(LOG)
    for name in ("peak_long_db", "temp", "the", "span", "v", "ratio", "nan_fig", "x", "empty", "No"):
        assert name not in got


def test_a_repeated_name_keeps_its_last_value():
    assert figure_lines.read("a = 1\nb = 2\na = 3\n") == {"a": 3.0, "b": 2.0}
    assert figure_lines.read("a = 3\na = 1\n") == {"a": 1.0}


def test_assignments_give_every_value_as_text():
    rows = list(figure_lines.assignments(LOG))
    texts = {name: text for _, name, text in rows}
    assert texts["temp"] == "27 C" and texts["nan_fig"] == "nan" and texts["empty"] == ""
    assert texts["peak_long_db"] == "5.198699e+00 at=  5.808462e+09"
    assert texts["lead_blank"] == "-3"
    assert "the" not in texts and "v" not in texts                        # not a name before the `=`
    assert (10, "temp", "27 C") in rows


def test_names_keep_only_the_names_asked():
    assert figure_lines.read(LOG, names={"tight", "dot", "nothing"}) == {"tight": 4e-3, "dot": 0.5}
    assert figure_lines.read(LOG, names=lambda n: n.startswith("ne")) == {"neg_exp": -1.25e-12}
    assert [n for _, n, _ in figure_lines.assignments(LOG, names=("temp",))] == ["temp"]


def test_a_file_reads_as_its_text():
    assert figure_lines.read(io.StringIO(LOG)) == figure_lines.read(LOG)
    assert figure_lines.read(io.StringIO("a = 1\r\nb = 2\n")) == {"a": 1.0, "b": 2.0}


@pytest.mark.parametrize("text,want", [("1", 1.0), ("-2.5", -2.5), ("+1e-12", 1e-12), ("4.2E+03", 4200.0),
                                       (".5", 0.5), ("3.", 3.0), ("1e999", math.inf)])
def test_number_known_answers(text, want):
    assert figure_lines.number(text) == want


@pytest.mark.parametrize("text", ["", "nan", "inf", "1_0", "0x10", "1 2", "e3", "1e", "--1", "1.2.3", " 1"])
def test_number_refuses_what_is_not_one_number(text):
    assert figure_lines.number(text) is None
