# SPDX-License-Identifier: Apache-2.0
"""benchlib/netlist.py: cards, subcircuits, instances and devices read from a known netlist; garbled netlists
raise."""
import pytest

from benchlib import netlist

KNOWN = """* a known netlist: two subcircuits, continuations, comments and parameters
.subckt pair inp inn out vdd vss w=2
N1 out inp tail vss nmos_lvt nfin=2 l=20n   $ the input device
N2 out inn tail vss nmos_lvt
+ nfin={2*w}
* a comment line inside
.ends pair

.subckt top a b y vdd vss
Xp a b
+ y vdd
+ vss pair   w = 3
R1 y vss {100*rscale} ; a load
C1 y 0 1f
.ends
.control
echo "$value = 1"
.endc
"""


def test_cards_join_continuations_and_drop_comments():
    cards = netlist.cards(KNOWN)
    texts = [c.text for c in cards]
    assert texts[:5] == [".subckt pair inp inn out vdd vss w=2",
                         "N1 out inp tail vss nmos_lvt nfin=2 l=20n",
                         "N2 out inn tail vss nmos_lvt nfin={2*w}",
                         ".ends pair",
                         ".subckt top a b y vdd vss"]
    assert texts[5] == "Xp a b y vdd vss pair   w = 3"
    assert texts[6] == "R1 y vss {100*rscale}"
    assert texts[-2:] == ['echo "$value = 1"', ".endc"]         # `$` is kept inside .control
    # physical lines (from 0): N2 and its continuation, Xp and its two
    assert (cards[2].first, cards[2].last) == (3, 4)
    assert (cards[5].first, cards[5].last) == (9, 11)
    assert netlist.logical_lines(KNOWN) == texts
    # a whole deck: its first line is the title, whatever it holds
    assert netlist.logical_lines("N1 title line\nR1 a b 1k\n", title=True) == ["R1 a b 1k"]


def test_subcircuits_ports_and_bodies():
    subs = netlist.subcircuits(KNOWN)
    assert list(subs) == ["pair", "top"]
    assert subs["pair"].ports == ["inp", "inn", "out", "vdd", "vss"]           # w=2 is a parameter
    assert subs["pair"].body == ["N1 out inp tail vss nmos_lvt nfin=2 l=20n", "N2 out inn tail vss nmos_lvt nfin={2*w}"]
    assert subs["top"].ports == ["a", "b", "y", "vdd", "vss"]
    assert len(subs["top"].body) == 3
    # several texts: one dictionary
    two = netlist.subcircuits(".SUBCKT One a\nR1 a 0 1\n.ends one", ".subckt two b\n.ends")
    assert list(two) == ["one", "two"] and two["one"].body == ["R1 a 0 1"]


def test_instances_and_devices():
    top = netlist.subcircuits(KNOWN)["top"].body
    x = netlist.instance(top[0])
    assert x == ("Xp", ["a", "b", "y", "vdd", "vss"], "pair", [("w", "3")])
    assert netlist.instance("XU1 A B MyCell").cell == "mycell"
    d = netlist.device("NP2 d g s b pmos_slvt NFIN=4 l=20n adej={2*(27n + 54n)}")
    assert d == ("NP2", ["d", "g", "s", "b"], "pmos_slvt", [("nfin", "4"), ("l", "20n"), ("adej", "{2*(27n+54n)}")])
    assert netlist.element_nodes(top[1]) == ["y", "vss"]
    assert netlist.element_nodes("N1 d g s b nmos_lvt") == ["d", "g", "s", "b"]
    assert netlist.words_and_params("V1 a 0 dc 0.5 ac=1") == (["V1", "a", "0", "dc", "0.5"], [("ac", "1")])


@pytest.mark.parametrize("text", [
    "+ nfin=2\n.subckt s a\n.ends\n",                        # a continuation with nothing before it
    "R1 a b 1k\n* a comment\n+ tc=0\n",                       # a continuation after a comment line
    "R1 a b 1k\n\n+ tc=0\n",                                  # ... or after a blank line
    ".subckt a x\n.subckt b y\n.ends\n.ends\n",               # a nested subcircuit
    ".subckt a x\nR1 x 0 1k\n",                               # no .ends
    ".ends\n",                                                # .ends with nothing open
    ".subckt a x\n.ends b\n",                                 # .ends naming another subcircuit
    ".subckt a x\n.ends\n.subckt A y\n.ends\n",               # defined twice
    ".subckt\n.ends\n",                                       # no name
])
def test_garbled_netlists_raise(text):
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(text)


def test_an_open_subcircuit_does_not_run_into_the_next_text():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt a x\nR1 x 0 1k\n", ".ends\n")


@pytest.mark.parametrize("card", [
    "Xa b",                       # too few words: a node and no cell, or a cell and no node
    "Xa",
    "Xa b c w=",                  # a parameter with no value
    "Xa b c w={1+",               # an unclosed brace
    "Xa b c w=1 extra",           # a positional word among the parameters
    "Xa b c w=1 W=2",             # a parameter given twice
    "R1 a b 1k",                  # not an instance
])
def test_garbled_instances_raise(card):
    with pytest.raises(netlist.NetlistError):
        netlist.instance(card)


@pytest.mark.parametrize("card", [
    "N1 a b c nmos_lvt nfin=2",   # three nets
    "N1 a b c d e nmos_lvt",      # five nets
    "N1 a b c d nmos_lvt nfin='2",  # an unclosed quote
    "X1 a b c d nmos_lvt",        # not a device
])
def test_garbled_devices_raise(card):
    with pytest.raises(netlist.NetlistError):
        netlist.device(card)


@pytest.mark.parametrize("card", ["R1 a", "N1 a b c", "Q1 c b e npn", "E1 a b c d 2"])
def test_elements_with_nodes_unknown_or_missing_raise(card):
    with pytest.raises(netlist.NetlistError):
        netlist.element_nodes(card)


def test_reraise_as_gives_the_caller_s_class():
    class MyError(RuntimeError):
        pass

    read = netlist.reraise_as(MyError)(netlist.subcircuits)
    with pytest.raises(MyError, match="has no .ends"):
        read(".subckt a x\n")
    assert list(read(".subckt a x\n.ends\n")) == ["a"]


def test_deck_body_drops_the_title_and_the_end():
    assert netlist.deck_body("* title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n\n") == "R1 a 0 1k\n.control\nop\n.endc"
    assert netlist.deck_body("* title\n") == ""


def test_params_reads_a_corner_header_s_param_cards():
    text = ("* tt\n.include models.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n.param rscale = 1.15 cscale=0.85\n"
            ".param expr={2*vdd}\n")
    assert netlist.params(text) == {"vdd": "0.7", "rscale": "1.15", "cscale": "0.85", "expr": "{2*vdd}"}
    assert netlist.params("title line .param x=1\n.param y=2\n", title=True) == {"y": "2"}
    for bad in (".param vdd=0.7\n.param vdd=0.735\n", ".param\n", ".param vdd\n", ".param vdd=\n"):
        with pytest.raises(netlist.NetlistError):
            netlist.params(bad)


def test_param_numbers_gives_the_named_cards_as_numbers_and_fails_on_a_gap():
    text = "* tt\n.temp 25\n.param vdd=0.7 vtsigma=0.015\n.param rscale=1.15\n.param expr={2*vdd}\n"
    assert netlist.param_numbers(text, ("vdd", "vtsigma")) == {"vdd": 0.7, "vtsigma": 0.015}
    assert netlist.param_numbers(text, ("rscale",)) == {"rscale": 1.15}
    for names in (("vdd", "cwire"), ("expr",)):               # a card missing; a value that is not a number
        with pytest.raises(netlist.NetlistError):
            netlist.param_numbers(text, names)
    with pytest.raises(netlist.NetlistError):                 # a card that params refuses
        netlist.param_numbers(".param vdd=0.7\n.param vdd=0.735\n", ("vdd",))
