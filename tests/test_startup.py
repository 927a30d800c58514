# SPDX-License-Identifier: Apache-2.0
"""records/startup.py: the settling time of known exponentials (from above and below, a re-entry into the band,
one that never settles), the value at an instant, the deck's table read and its garbled forms, the point's
measurement on a synthetic transient, the page from synthetic points (and its failures), the configuration
against the sign-off one's and the deck's stimulus against the record's (no ngspice)."""
import json
import math
import os
import re
import tomllib

import numpy as np
import pytest

from benchlib import netlist, provenance
from records import startup as st

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TAU = 100e-6


def expo(a, tau=TAU, ref=0.3, n=4001, t_end=2e-3):
    t = np.linspace(0.0, t_end, n)
    return t, ref + a * np.exp(-t / tau)


@pytest.mark.parametrize("a", [10e-3, -10e-3, 3e-3])
def test_an_exponential_settles_at_tau_times_the_log_of_its_step_over_the_band(a):
    t, x = expo(a)
    for tol in (1e-3, 1e-4):
        want = TAU * math.log(abs(a) / tol)
        assert st.settle_time(t, x, 0.3, tol) == pytest.approx(want, rel=2e-3)
    # twice the time constant doubles the time: a factor of 2 in tau is seen
    t2, x2 = expo(a, tau=2 * TAU)
    assert st.settle_time(t2, x2, 0.3, 1e-4) == pytest.approx(2 * TAU * math.log(abs(a) / 1e-4), rel=2e-3)


def test_the_last_exit_from_the_band_counts_not_the_first_entry():
    # within the band at 0.2 ms, out again (overshoot) from 0.5 to 0.7 ms, back for good from 0.7 ms
    t = np.linspace(0, 1e-3, 1001)
    x = np.where(t < 0.2e-3, 0.3 + 5e-3, 0.3)
    x = np.where((t >= 0.5e-3) & (t < 0.7e-3), 0.3 - 2e-3, x)
    assert st.settle_time(t, x, 0.3, 1e-3) == pytest.approx(0.7e-3, abs=1.5e-6)
    # the same with the sign of the overshoot swapped
    assert st.settle_time(t, 0.6 - x, 0.3, 1e-3) == pytest.approx(0.7e-3, abs=1.5e-6)


def test_a_series_within_the_band_throughout_settles_at_its_start_and_one_outside_at_its_end_never():
    t = np.linspace(1e-6, 1e-3, 11)
    assert st.settle_time(t, np.full(11, 0.3 + 5e-5), 0.3, 1e-4) == pytest.approx(1e-6)
    t, x = expo(10e-3, t_end=0.3e-3)           # still 0.5 mV out at its end
    assert st.settle_time(t, x, 0.3, 1e-4) is None


@pytest.mark.parametrize("t,x,ref,tol", [
    ([0, 1e-6, 1e-6], [0.3, 0.3, 0.3], 0.3, 1e-4),          # time not increasing
    ([0, 2e-6, 1e-6], [0.3, 0.3, 0.3], 0.3, 1e-4),          # time going back
    ([0, 1e-6, 2e-6], [0.3, float("nan"), 0.3], 0.3, 1e-4),  # a value not finite
    ([0, 1e-6, 2e-6], [0.3, 0.3], 0.3, 1e-4),               # lengths differ
    ([0], [0.3], 0.3, 1e-4),                                 # one sample
    ([0, 1e-6, 2e-6], [0.3, 0.3, 0.3], 0.3, 0.0),           # no band
    ([0, 1e-6, 2e-6], [0.3, 0.3, 0.3], float("nan"), 1e-4),  # no reference
])
def test_a_garbled_series_fails(t, x, ref, tol):
    with pytest.raises(st.RecordError):
        st.settle_time(t, x, ref, tol)


def test_the_value_at_an_instant_is_interpolated_and_must_lie_within_the_series():
    t = np.array([0.0, 1e-3, 2e-3])
    x = np.array([0.0, 1.0, 3.0])
    assert st.value_at(t, x, 1.5e-3) == pytest.approx(2.0)
    with pytest.raises(st.RecordError):
        st.value_at(t, x, 2.5e-3)


def write_table(path, t, cols=None, header=None):
    names = st.columns()
    cols = cols or {}
    with open(path, "w") as fh:
        fh.write(" ".join(header or names) + "\n")
        for k in range(len(t)):
            row = [t[k]] + [cols.get(n, np.full(len(t), 0.5))[k] for n in names[1:]]
            fh.write(" ".join(f"{v:.10e}" for v in row) + "\n")


OP = {"vcm": 0.34, "scm": 0.15, "dcm": 0.51, "ocm": 0.50, "vb": 0.50, "supply": 2.4e-3}


def synthetic_columns(t, tau=TAU):
    """Every voltage 5 mV below its op decaying with tau, the current 2 % low with the same tau."""
    cols = {}
    for key, col, _, kind in st.QUANTITIES:
        step = -5e-3 if kind == "v" else -0.02 * OP[key]
        cols[col] = OP[key] + step * np.exp(-t / tau)
    return cols


def test_the_table_reads_back_and_its_garbled_forms_fail(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    p = tmp_path / "ok.txt"
    write_table(p, t, synthetic_columns(t))
    table = st.read_table(str(p))
    assert set(table) == set(st.columns()) and table["x_vcm"][0] == pytest.approx(0.335)
    bad = tmp_path / "bad.txt"
    write_table(bad, t, header=st.columns()[:-1] + ["x_other"])        # a column misnamed
    with pytest.raises(st.RecordError, match="header"):
        st.read_table(str(bad))
    text = p.read_text().splitlines()
    bad.write_text("\n".join(text[:5] + [text[5].replace("e-", "x-", 1)] + text[6:]) + "\n")    # a garbled number
    with pytest.raises(st.RecordError, match="unparsed"):
        st.read_table(str(bad))
    bad.write_text("\n".join(text[:5] + [" ".join(text[5].split()[:-1])] + text[6:]) + "\n")   # a value missing
    with pytest.raises(st.RecordError, match="unparsed"):
        st.read_table(str(bad))
    bad.write_text("\n".join(text[:5] + [text[7], text[6]] + text[7:]) + "\n")                  # time going back
    with pytest.raises(st.RecordError, match="time"):
        st.read_table(str(bad))
    with pytest.raises(st.RecordError):
        st.read_table(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("tau", [TAU, 3 * TAU])
def test_the_measurement_of_a_synthetic_start(tau):
    t = np.linspace(0, 2e-3, 4001)
    table = {"time": t, **synthetic_columns(t, tau)}
    got = st.measure(table, OP, release_s=0.5e-3)
    for key, _, _, kind in st.QUANTITIES:
        step = 5e-3 if kind == "v" else 0.02
        for name, tol_v, tol_i in st.TOLERANCES:
            tol = tol_v if kind == "v" else tol_i
            assert got[key]["settle"][name] == pytest.approx(tau * math.log(step / tol), rel=2e-3)
        # below the op at the release: a negative deviation, in mV or in %
        want = -step * math.exp(-0.5e-3 / tau) * (1e3 if kind == "v" else 100)
        assert got[key]["at_release"] == pytest.approx(want, rel=1e-3)
    with pytest.raises(st.RecordError):
        st.measure(table, {**OP, "supply": 0.0})


def test_the_precharge_s_own_time_is_measured_against_its_end_value():
    # vcm charging towards 0.34 V with tau = 5 us during a 100 us precharge, then drifting away (released)
    t = np.linspace(0, 2e-3, 20001)
    vcm = np.where(t <= 1e-4, 0.34 * (1 - np.exp(-t / 5e-6)), 0.34 + 1e-3 * (1 - np.exp(-(t - 1e-4) / 1e-4)))
    table = {"time": t, **synthetic_columns(t)}
    table["x_vcm"] = vcm
    got = st.precharged(table, t_pchg=1e-4, keys=("vcm",))
    end = 0.34 * (1 - math.exp(-20))
    assert got["vcm"] == pytest.approx(5e-6 * math.log(0.34 / 1e-4), rel=5e-3)
    assert end == pytest.approx(0.34)
    with pytest.raises(st.RecordError):
        st.precharged({k: v[t < 5e-5] for k, v in table.items()}, t_pchg=1e-4)


def test_the_op_figures_the_stimulus_and_the_deck_s_switch_are_checked():
    figs = {"op_vcm_v": 0.34, "op_scm_v": 0.15, "op_dcm_v": 0.51, "op_ocm_v": 0.5, "op_vb_v": 0.5,
            "op_supply_ua": 2400.0}
    assert st.op_values(figs)["supply"] == pytest.approx(2.4e-3)
    with pytest.raises(st.RecordError):
        st.op_values({k: v for k, v in figs.items() if k != "op_dcm_v"})
    stim = {"t_pchg_s": st.T_PCHG_S, "t_ramp_s": st.T_RAMP_S, "t_stop_s": st.T_STOP_S, "t_max_s": st.T_MAX_S}
    st.check_stimulus(stim)
    with pytest.raises(st.RecordError):
        st.check_stimulus({**stim, "t_pchg_s": 2 * st.T_PCHG_S})
    with pytest.raises(st.RecordError):
        st.check_stimulus({k: v for k, v in stim.items() if k != "t_stop_s"})
    body = "Vdd vdd 0 {vdd}\n.param pchg_on = 1\n.param t_pchg = 100u\n"
    assert ".param pchg_on = 0" in st.run_deck(body, 0) and ".param pchg_on = 1" not in st.run_deck(body, 0)
    with pytest.raises(st.RecordError):
        st.run_deck(body.replace(".param pchg_on = 1", ".param pchg_on = 0"), 0)
    with pytest.raises(st.RecordError):
        st.run_deck(body + ".param pchg_on = 1\n", 0)


def test_the_deck_s_stimulus_is_the_record_s():
    text = open(os.path.join(ROOT, st.DECK)).read()
    params = {}
    for ln in netlist.logical_lines(text):
        m = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", ln)
        if m:
            params[m.group(1)] = m.group(2)
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}

    def value(s):
        return float(s[:-1]) * scale[s[-1]] if s[-1] in scale else float(s)
    assert value(params["t_pchg"]) == pytest.approx(st.T_PCHG_S)
    assert value(params["t_ramp"]) == pytest.approx(st.T_RAMP_S)
    assert value(params["t_stop"]) == pytest.approx(st.T_STOP_S)
    assert value(params["t_max"]) == pytest.approx(st.T_MAX_S)
    assert params["pchg_on"] == "1" and st.PCHG_PARAM in text.splitlines()
    assert "wrdata " + st.TABLE + " " + " ".join(st.columns()[1:]) in text
    # the CTLE's pchg is the source that pchg_on switches
    (xctle,) = [ln.split() for ln in netlist.logical_lines(text) if ln.lower().startswith("xctle")]
    assert xctle[-2] == "pchg"
    (vp,) = [ln for ln in netlist.logical_lines(text) if ln.lower().startswith("vpchg ")]
    assert vp.split()[1:3] == ["pchg", "0"] and vp.count("{pchg_on * vdd}") == 2


def fake_point(folder, where, commit="abc1234", dirty=False, **over):
    here = st.point_folder(str(folder), where)
    t = np.linspace(0, 2e-3, 801)
    runs = {}
    for run, _, _ in st.RUNS:
        os.makedirs(os.path.join(here, f"deck_{run}"), exist_ok=True)
        write_table(os.path.join(here, f"deck_{run}", st.TABLE), t,
                    synthetic_columns(t, TAU if run == "pchg" else 3 * TAU))
        runs[run] = st.measure(st.read_table(os.path.join(here, f"deck_{run}", st.TABLE)), OP)
    rec = {"corner": where, "op": OP, "stimulus": {"t_pchg_s": st.T_PCHG_S, "t_ramp_s": st.T_RAMP_S,
                                                   "t_stop_s": st.T_STOP_S, "t_max_s": st.T_MAX_S},
           "release_s": st.RELEASE_S, "runs": runs, "precharge": {"vcm": 40e-6, "ocm": 12e-6}, "cpu_s": 600.0}
    rec.update(over)
    with open(os.path.join(here, st.RECORD), "w") as fh:
        json.dump(rec, fh)
    prov = {"commit": commit, "dirty": dirty, "ngspice": "ngspice-45", "kit": {}, "python": {}}
    with open(os.path.join(here, provenance.FILE), "w") as fh:
        json.dump(prov, fh)
    return here


def test_the_page_from_three_corners(tmp_path):
    for c in st.CORNERS:
        fake_point(tmp_path / "run", c)
    doc, png = tmp_path / "startup.md", tmp_path / "startup.png"
    text = st.page(str(tmp_path / "run"), str(doc), str(png), command="records/startup.py page run")
    assert text.splitlines()[0] == f"# {st.TITLE}"
    assert "Generated by `records/startup.py page run`" in text and "commit abc1234" in text
    fine = 3 * TAU * math.log(5e-3 / 1e-4)
    assert f"{fine * 1e3:.3f} ms" in text
    assert png.stat().st_size > 1000 and doc.read_text() == text


def test_the_page_fails_on_a_missing_corner_two_trees_or_a_garbled_record(tmp_path):
    fake_point(tmp_path / "a", "tt")
    fake_point(tmp_path / "a", "ss")
    with pytest.raises(st.RecordError, match="no point at ff"):
        st.page(str(tmp_path / "a"), str(tmp_path / "p.md"), None)
    fake_point(tmp_path / "a", "ff", commit="def5678")
    with pytest.raises(st.RecordError, match="different trees"):
        st.page(str(tmp_path / "a"), str(tmp_path / "p.md"), None)
    fake_point(tmp_path / "a", "ff", corner="tt")
    with pytest.raises(st.RecordError, match="corner"):
        st.page(str(tmp_path / "a"), str(tmp_path / "p.md"), None)
    fake_point(tmp_path / "a", "ff", release_s=2 * st.RELEASE_S)
    with pytest.raises(st.RecordError, match="released"):
        st.page(str(tmp_path / "a"), str(tmp_path / "p.md"), None)
    fake_point(tmp_path / "a", "ff", cpu_s=float("nan"))
    with pytest.raises(st.RecordError, match="cpu_s"):
        st.page(str(tmp_path / "a"), str(tmp_path / "p.md"), None)
    assert not (tmp_path / "p.md").exists()


def test_the_configuration_gives_the_point_the_ctle_bench_s_cells_and_the_library():
    with open(os.path.join(ROOT, "signoff", "idryx.toml"), "rb") as fh:
        signoff = tomllib.load(fh)
    with open(os.path.join(ROOT, st.CONFIG), "rb") as fh:
        ours = tomllib.load(fh)
    assert ours["include"] == signoff["include"] == "signoff/idryx.limits.toml"
    assert ours["library"] == signoff["library"]
    (bench,) = ours["bench"]
    assert bench["name"] == st.BENCH and bench["command"] == ".venv/bin/python records/startup.py point"
    deck = open(os.path.join(ROOT, st.DECK)).read()
    used = {ln.split()[-1] for ln in netlist.logical_lines(deck) if ln.lower().startswith("x")}
    assert set(bench["cell"]) == used and used <= set(signoff["library"]["cells"])
