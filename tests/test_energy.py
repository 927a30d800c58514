# SPDX-License-Identifier: Apache-2.0
"""model/energy.py: average supply power over whole clock periods and energy per bit.

Known answers: resistors on DC and pulsed supplies through ngspice (P = V^2 / R, and V^2 / R times the duty
cycle), and analytic current waveforms; windows that are not whole periods or lie outside the waveform,
and missing or garbled waveform files, must raise."""
import os

import numpy as np
import pytest

from benchlib import spice
from model import energy

T = energy.PERIOD                  # 500 ps
VDD = 0.7


def write_currents(path, t, cols, names):
    with open(path, "w") as fh:
        fh.write(" time " + " ".join(f"i({n})" for n in names) + "\n")
        for k, tk in enumerate(t):
            fh.write(f" {tk:.10e} " + " ".join(f"{c[k]:.10e}" for c in cols) + "\n")


def test_line_rate_and_period():
    assert energy.BIT_RATE == pytest.approx(16e9)
    assert energy.PERIOD == pytest.approx(500e-12)
    assert energy.energy_per_bit_pj(16e-3) == pytest.approx(1.0)          # 16 mW at 16 Gb/s: 1 pJ/b
    assert energy.energy_per_bit_pj(12e-3) == pytest.approx(0.75)


def test_resistors_through_ngspice(tmp_path):
    """Three supplies: 0.7 V on 1 kohm (0.49 mW), 0.7 V on 2 kohm (0.245 mW), and a 0.7 V pulse of 25 %
    duty (125 ps high in each 500 ps period, 1 ps edges) on 1 kohm (0.1225 mW plus the edges' share). A
    factor of 2, a lost sign or a swapped source fails."""
    deck = f"""* energy known answer
.param vdd={VDD}
Va a 0 {{vdd}}
Ra a 0 1k
Vb b 0 {{vdd}}
Rb b 0 2k
Vc c 0 PULSE(0 {{vdd}} 100p 1p 1p 124p 500p)
Rc c 0 1k
.save i(va) i(vb) i(vc)
.tran 1p 3n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata cur.txt i(va) i(vb) i(vc)
echo "done = 1"
.endc
"""
    spice.run(str(tmp_path), deck, ["done"], kit=False)
    path = os.path.join(tmp_path, "cur.txt")
    t0, t1 = energy.window(0.6e-9, 4)
    p = energy.supply_powers(path, ["va", "vb"], VDD, t0, t1)
    assert p["va"] == pytest.approx(VDD ** 2 / 1e3, rel=1e-4)
    assert p["vb"] == pytest.approx(VDD ** 2 / 2e3, rel=1e-4)
    # the pulsed supply: its voltage is the waveform's own; each period holds 124 ps at vdd and two 1 ps
    # edges, on which v^2 averages vdd^2 / 3
    t, cur = energy.read_currents(path, ["vc"])
    v = -cur["vc"] * 1e3                                   # the source's voltage across 1 kohm
    pc = energy.average_power(t, cur["vc"], v, t0, t1)
    want = VDD ** 2 / 1e3 * (124e-12 + 2e-12 / 3) / T
    assert pc == pytest.approx(want, rel=2e-3)
    # the same current taken at a constant vdd gives vdd times the mean current, 125 ps of 500 ps at
    # vdd / 1 kohm (another figure: the voltage array is used, not dropped)
    assert energy.average_power(t, cur["vc"], VDD, t0, t1) == pytest.approx(VDD * VDD / 1e3 * 125e-12 / T,
                                                                            rel=2e-3)
    assert energy.energy_per_bit_pj(p["va"]) == pytest.approx(0.49e-3 / 16e9 * 1e12, rel=1e-4)


def test_sign_delivering_and_absorbing():
    t = np.linspace(0, 4 * T, 401)
    # delivering: current out of the positive terminal is negative in ngspice's convention
    assert energy.average_power(t, np.full_like(t, -1e-3), VDD, 0, 2 * T) == pytest.approx(0.7e-3)
    # absorbing (current into the positive terminal): negative power, not its absolute value
    assert energy.average_power(t, np.full_like(t, +1e-3), VDD, 0, 2 * T) == pytest.approx(-0.7e-3)


def test_window_position_on_a_ramp():
    """i = -a * t: the average over [t0, t0 + 2T] is V * a * (t0 + T); a window taken from the wrong end or
    shifted by a period gives another figure."""
    a = 1e6                                                # A/s
    t = np.linspace(0, 10 * T, 1001)
    i = -a * t
    for t0 in (0.5 * T, 3.0 * T, 7.25 * T):
        got = energy.average_power(t, i, VDD, *energy.window(t0, 2))
        assert got == pytest.approx(VDD * a * (t0 + T), rel=1e-9)


def test_window_ends_between_time_points():
    """The ends are interpolated: a current that steps from 0 to -1 mA at 1.5 periods gives, over
    [T, 3T], half the window at 0.7 mW."""
    t = np.array([0.0, 1.5 * T - 1e-15, 1.5 * T, 5 * T])
    i = np.array([0.0, 0.0, -1e-3, -1e-3])
    got = energy.average_power(t, i, VDD, T, 3 * T)
    assert got == pytest.approx(0.7e-3 * 0.75, rel=1e-6)


def test_sine_over_whole_periods_is_its_mean():
    t = np.linspace(0, 8 * T, 8001)
    i = -1e-3 * (1 + np.sin(2 * np.pi * t / T))
    assert energy.average_power(t, i, VDD, *energy.window(1.3 * T, 5)) == pytest.approx(0.7e-3, rel=1e-5)


@pytest.mark.parametrize("t0,t1", [(0.0, 1.5 * T), (0.0, 0.999 * T), (T, T), (2 * T, T)])
def test_window_not_whole_periods_raises(t0, t1):
    t = np.linspace(0, 4 * T, 401)
    with pytest.raises(ValueError):
        energy.average_power(t, np.full_like(t, -1e-3), VDD, t0, t1)


@pytest.mark.parametrize("n", [0, -1, 1.5, True])
def test_window_count_must_be_whole_and_positive(n):
    with pytest.raises(ValueError):
        energy.window(0.0, n)


@pytest.mark.parametrize("t0,t1", [(-T, T), (3 * T, 5 * T), (-0.1 * T, 3.9 * T)])
def test_window_outside_the_waveform_raises(t0, t1):
    t = np.linspace(0, 4 * T, 401)
    with pytest.raises(ValueError):
        energy.average_power(t, np.full_like(t, -1e-3), VDD, t0, t1)


def test_bad_waveforms_raise():
    t = np.linspace(0, 4 * T, 401)
    i = np.full_like(t, -1e-3)
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        energy.average_power(t, bad, VDD, 0, 2 * T)
    with pytest.raises(ValueError):
        energy.average_power(t[::-1], i, VDD, 0, 2 * T)      # time does not increase
    with pytest.raises(ValueError):
        energy.average_power(t, i[:-1], VDD, 0, 2 * T)       # lengths differ
    with pytest.raises(ValueError):
        energy.average_power(t, i, float("nan"), 0, 2 * T)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        energy.read_currents(os.path.join(tmp_path, "none.txt"), ["va"])


def test_garbled_files_raise(tmp_path):
    t = np.linspace(0, 4 * T, 41)
    good = os.path.join(tmp_path, "good.txt")
    write_currents(good, t, [np.full_like(t, -1e-3)], ["va"])
    tt, cur = energy.read_currents(good, ["va"])
    assert energy.average_power(tt, cur["va"], VDD, 0, 4 * T) == pytest.approx(0.7e-3)
    text = open(good).read().splitlines()
    cases = {
        "garbled_number": text[:5] + [text[5].replace("e-03", "e-0x")] + text[6:],
        "short_line": text[:5] + [" ".join(text[5].split()[:1])] + text[6:],
        "nan": text[:5] + [f" {t[4]:.10e} nan"] + text[6:],
        "empty": [],
        "header_only": text[:1],
        "wrong_name": [text[0].replace("i(va)", "i(vb)")] + text[1:],
    }
    for name, lines in cases.items():
        path = os.path.join(tmp_path, name + ".txt")
        with open(path, "w") as fh:
            fh.write("\n".join(lines) + ("\n" if lines else ""))
        with pytest.raises(ValueError):
            energy.read_currents(path, ["va"])
    with pytest.raises(ValueError):
        energy.read_currents(good, ["va", "vb"])              # a current asked for that is not there
