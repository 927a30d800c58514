# SPDX-License-Identifier: Apache-2.0
"""Idryx bench channels: a physical stripline description, its S21, and a fitted RLGC ladder.

Each channel is a 100 ohm differential stripline pair. It is modelled in the odd mode: two identical,
uncoupled single-ended 50 ohm legs whose per-unit-length values are the pair's odd-mode values (the
coupling is folded into them). With identical legs and no coupling, the differential S21 at 100 ohm equals
one leg's S21 at 50 ohm; the code still forms it as Sdd21 of the 4-port with scikit-rf so that a port or
sign slip shows.

Physical description (per unit length, one leg, odd mode):
- series impedance  Z(w) = Rdc * sqrt(1 + j f/f_d) + j w L_ext
  Rdc = 1/(sigma w t) is the trace's DC resistance (the wide planes' DC resistance is neglected).
  The high-frequency skin resistance is R_ac(f) = k_s sqrt(f), with k_s from the stripline conductor
  attenuation of Pozar, Microwave Engineering, 4th ed., section 3.8 (Wheeler's incremental-inductance
  result for the strip and both planes): alpha_c = 2.7e-3 Rs er Z0 A / (30 pi (b - t)) Np/m,
  A = 1 + 2W/(b-t) + (1/pi) (b+t)/(b-t) ln((2b-t)/t), R_ac = 2 Z0 alpha_c.
  Rdc sqrt(1 + j f/f_d) with f_d = Rdc^2/(2 k_s^2) is Rdc at DC and tends to
  Rdc sqrt(j f/f_d) = (1+j) k_s sqrt(f) = (1+j) R_ac(f) at high frequency: the internal reactance equals
  the skin resistance there, and the function is analytic in the lower half plane (its branch point is
  at w = +j 2 pi f_d), so it is causal.
  Copper roughness is not modelled (smooth, very-low-profile foil is assumed); rough foil would add loss,
  which here would only shorten the line needed for the same loss at 4 GHz.
- shunt admittance  Y(w) = j w C(w), C(w) = C_ref eps(w)/Dk, with the wideband Debye (Djordjevic-Sarkar)
  permittivity eps(w) = eps_inf + d_eps/(m2-m1) log10((w2 + j w)/(w1 + j w)), w1 = 2 pi 10^m1,
  w2 = 2 pi 10^m2. d_eps and eps_inf are solved so that eps(f_ref) = Dk (1 - j Df). This makes the
  dielectric loss and the phase (the permittivity's dispersion) consistent, so S21 is causal.
  C_ref = sqrt(Dk)/(c0 Z0) and L_ext = Z0 sqrt(Dk)/c0 give Z0 = 50 ohm (odd mode) at f_ref.
- strip width W and plane spacing b: W is the board's; b is Pozar's stripline synthesis (section 3.7) for
  Z0 at Dk, used only inside the conductor-loss formula above.

Fitted ladder (one leg): N identical sections, each
  series:  R0 + L0 + sum_k (R_k || L_k)        (R rises as about sqrt(f): skin effect)
  shunt:   C0 + sum_k (R_k + C_k) to ground    (G rises with f: dielectric loss)
followed by a lossless transmission line (ngspice T element, 50 ohm, rel=10) that carries the bulk
(frequency-independent) delay: the ladder keeps only the fraction KAPPA of the line's external
inductance and of its capacitance at the reference frequency, so its sections stay electrically short.
The fit is a least-squares fit of the ladder element values (not skrf.vectorFitting), in two stages:
1. impedance fit: the line's total series impedance and shunt admittance, less the T line's share, are
   fitted from 1 MHz to 40 GHz. The branch corner frequencies are log-spaced poles moved by
   scipy.optimize.least_squares; for each pole set the element values come from a non-negative
   least-squares solve (so every R, L, C is positive). Real parts are weighted by the whole line's loss,
   imaginary parts by the whole line's reactance.
2. S-parameter refinement: taking the bulk delay out leaves the ladder's own impedance off 50 ohm where
   its loss is large next to its share of the reactance (about 0.15 dB of S21 ripple near 1 GHz after
   stage 1), so every element value but R0 (kept at the DC resistance) is then refined on a log scale
   against the description's S21 (relative error, floor 0.05) and S11 (absolute, weight 0.3) from
   10 MHz to 16 GHz, for a fixed number of iterations (deterministic).
N is set after stage 1 from the ladder's phase at 16 GHz (each section at most lambda/20 there); the
json records the phase per section of the final fit.
"""
import json
import math
import os

import numpy as np
import scipy.optimize
import skrf

C0_LIGHT = 299792458.0
MU0 = 4e-7 * math.pi
Z_LEG = 50.0            # single-ended reference and T-line impedance, a leg
KAPPA = 0.15            # fraction of L_ext and C_ref kept in the ladder (the rest is the T line)
SECTION_F = 16e9        # each section is electrically short up to this frequency ...
SECTION_PHASE = 2 * math.pi / 20   # ... a section's phase there is at most lambda/20
N_SKIN = 5              # R || L branches a section
N_DIEL = 4              # R + C branches a section
FIT_FMIN, FIT_FMAX, FIT_NF = 1e6, 40e9, 241

CHANNEL_DIR = os.path.dirname(os.path.abspath(__file__))


# ---------------------------------------------------------------------------------------------------
# Physical description


def stripline_plane_spacing(z0, er, w):
    """Ground-plane spacing b of a zero-thickness stripline of impedance z0 (Pozar, section 3.7)."""
    x = 30 * math.pi / (math.sqrt(er) * z0) - 0.441
    if math.sqrt(er) * z0 >= 120:
        raise ValueError("wide-strip synthesis only (sqrt(er) Z0 < 120)")
    return w / x


def skin_coefficient(desc):
    """k_s (ohm/m/sqrt(Hz)): R_ac(f) = k_s sqrt(f) from Pozar's stripline conductor attenuation."""
    z0, er = desc["z0_odd_ohm"], desc["dk"]
    w, t = desc["width_m"], desc["thickness_m"]
    b = stripline_plane_spacing(z0, er, w)
    rs_coef = math.sqrt(math.pi * MU0 / desc["sigma_s_per_m"])   # Rs = rs_coef sqrt(f)
    a = 1 + 2 * w / (b - t) + (1 / math.pi) * (b + t) / (b - t) * math.log((2 * b - t) / t)
    alpha_coef = 2.7e-3 * rs_coef * er * z0 * a / (30 * math.pi * (b - t))
    return 2 * z0 * alpha_coef


def debye_sarkar(desc):
    """(eps_inf, d_eps, w1, w2) of the Djordjevic-Sarkar model with eps(f_ref) = Dk (1 - j Df)."""
    m1, m2 = desc["ds_m1"], desc["ds_m2"]
    w1, w2 = 2 * math.pi * 10.0 ** m1, 2 * math.pi * 10.0 ** m2
    wr = 2 * math.pi * desc["f_ref_hz"]
    shape = np.log10((w2 + 1j * wr) / (w1 + 1j * wr)) / (m2 - m1)
    d_eps = desc["dk"] * desc["df"] / (-shape.imag)
    eps_inf = desc["dk"] - d_eps * shape.real
    return eps_inf, d_eps, w1, w2


def line_zy(desc, f):
    """Per-unit-length series impedance Z and shunt admittance Y (one leg, odd mode) at f (Hz)."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    z0, dk = desc["z0_odd_ohm"], desc["dk"]
    rdc = 1.0 / (desc["sigma_s_per_m"] * desc["width_m"] * desc["thickness_m"])
    ks = skin_coefficient(desc)
    fd = rdc ** 2 / (2 * ks ** 2)
    l_ext = z0 * math.sqrt(dk) / C0_LIGHT
    c_ref = math.sqrt(dk) / (C0_LIGHT * z0)
    eps_inf, d_eps, w1, w2 = debye_sarkar(desc)
    m1, m2 = desc["ds_m1"], desc["ds_m2"]
    eps = eps_inf + d_eps / (m2 - m1) * np.log10((w2 + 1j * w) / (w1 + 1j * w))
    z = rdc * np.sqrt(1 + 1j * f / fd) + 1j * w * l_ext
    y = 1j * w * c_ref * eps / dk
    return z, y


def line_constants(desc):
    """Derived constants of the description (for the json and the fit)."""
    eps_inf, d_eps, _, _ = debye_sarkar(desc)
    dk, z0 = desc["dk"], desc["z0_odd_ohm"]
    return {
        "rdc_ohm_per_m": 1.0 / (desc["sigma_s_per_m"] * desc["width_m"] * desc["thickness_m"]),
        "skin_k_ohm_per_m_sqrt_hz": skin_coefficient(desc),
        "plane_spacing_m": stripline_plane_spacing(z0, dk, desc["width_m"]),
        "l_ext_h_per_m": z0 * math.sqrt(dk) / C0_LIGHT,
        "c_ref_f_per_m": math.sqrt(dk) / (C0_LIGHT * z0),
        "eps_inf": eps_inf,
        "d_eps": d_eps,
    }


def _abcd_line(z, y, length):
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    gl = gamma * length
    a = np.empty(z.shape + (2, 2), dtype=complex)
    a[..., 0, 0] = np.cosh(gl)
    a[..., 0, 1] = zc * np.sinh(gl)
    a[..., 1, 0] = np.sinh(gl) / zc
    a[..., 1, 1] = np.cosh(gl)
    return a


def _diff_s21_from_leg_abcd(abcd, f):
    """Differential S21 at 100 ohm of two identical uncoupled legs, via scikit-rf's mixed-mode transform."""
    freq = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="hz")
    s_leg = skrf.network.a2s(abcd, z0=Z_LEG)
    s4 = np.zeros((len(freq), 4, 4), dtype=complex)
    # single-ended ports: 0 = inp, 1 = inn, 2 = outp, 3 = outn (skrf's se2gmm pairs 0-2 and 1-3)
    for (i, o) in ((0, 2), (1, 3)):
        s4[:, i, i] = s_leg[:, 0, 0]
        s4[:, i, o] = s_leg[:, 0, 1]
        s4[:, o, i] = s_leg[:, 1, 0]
        s4[:, o, o] = s_leg[:, 1, 1]
    net = skrf.Network(frequency=freq, s=s4, z0=Z_LEG)
    net.se2gmm(p=2)
    return net.s[:, 1, 0]


def description_s21(desc, f):
    """Differential S21 (100 ohm) of the physical line of the description at frequencies f (Hz)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    fe = np.where(f <= 0, 1.0, f)          # the line at DC: evaluate at 1 Hz (indistinguishable)
    z, y = line_zy(desc, fe)
    return _diff_s21_from_leg_abcd(_abcd_line(z, y, desc["length_m"]), f)


def insertion_loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# ---------------------------------------------------------------------------------------------------
# Ladder fit


def _series_basis(w, poles):
    jw = 1j * w[:, None]
    return np.concatenate([jw, (jw / poles[None, :]) / (1 + jw / poles[None, :])], axis=1)


def _shunt_basis(w, poles):
    jw = 1j * w[:, None]
    return np.concatenate([jw, jw / (1 + jw / poles[None, :])], axis=1)


def _weighted_nnls(basis, target, wre, wim):
    a = np.concatenate([basis.real * wre[:, None], basis.imag * wim[:, None]])
    b = np.concatenate([target.real * wre, target.imag * wim])
    x, _ = scipy.optimize.nnls(a, b, maxiter=50 * a.shape[1])
    return x, a @ x - b


def _fit_branches(w, target, wre, wim, basis_fn, npoles, lo, hi):
    """Refine log-spaced poles (least squares on log10 pole) with an NNLS solve for the values inside."""
    p0 = np.linspace(math.log10(lo), math.log10(hi), npoles)

    def resid(logp):
        _, r = _weighted_nnls(basis_fn(w, 2 * np.pi * 10.0 ** np.sort(logp)), target, wre, wim)
        return r

    sol = scipy.optimize.least_squares(resid, p0, method="trf", diff_step=1e-4, xtol=1e-10,
                                       ftol=1e-12, max_nfev=400,
                                       bounds=(math.log10(lo) - 1, math.log10(hi) + 1))
    poles = 2 * np.pi * 10.0 ** np.sort(sol.x)
    x, r = _weighted_nnls(basis_fn(w, poles), target, wre, wim)
    return poles, x, float(np.sqrt(np.mean(r ** 2)))


def fit_ladder(desc, kappa=KAPPA, n_skin=N_SKIN, n_diel=N_DIEL):
    """Fit the ladder + T line to the description. Returns a dict (the json's 'fit' part)."""
    f = np.logspace(math.log10(FIT_FMIN), math.log10(FIT_FMAX), FIT_NF)
    w = 2 * np.pi * f
    ln = desc["length_m"]
    k = line_constants(desc)
    z, y = line_zy(desc, f)
    z_tot, y_tot = z * ln, y * ln
    l_t = (1 - kappa) * k["l_ext_h_per_m"] * ln          # T line's share of the inductance
    c_t = l_t / Z_LEG ** 2                                 # ... and of the capacitance (50 ohm)
    td = math.sqrt(l_t * c_t)
    r0 = k["rdc_ohm_per_m"] * ln
    zt = z_tot - 1j * w * l_t - r0
    yt = y_tot - 1j * w * c_t
    # weights: a real part by the whole line's loss (alpha = R/2Z0 + G Z0/2, so an error in R or G counts
    # relative to R + G Z0^2), an imaginary part by the whole line's (its phase)
    loss = z_tot.real + y_tot.real * Z_LEG ** 2
    zs_poles, zs_x, zs_rms = _fit_branches(w, zt, 1 / loss, 1 / np.abs(z_tot.imag),
                                           _series_basis, n_skin, 1e7, 3e10)
    yp_poles, yp_x, yp_rms = _fit_branches(w, yt, Z_LEG ** 2 / loss, 1 / np.abs(y_tot.imag),
                                           _shunt_basis, n_diel, 1e8, 1e11)
    l0_tot = zs_x[0]
    c0_tot = yp_x[0]
    # totals of the branch elements: R_k || L_k with corner w_k: L_k = R_k / w_k
    skin_r = zs_x[1:]
    skin_l = skin_r / zs_poles
    # R_k + C_k with corner w_k = 1/(R_k C_k): C_k total = coefficient, R_k = 1/(w_k C_k)
    diel_c = yp_x[1:]
    keep_s = skin_r > 0
    keep_d = diel_c > 0
    skin_r, skin_l = skin_r[keep_s], skin_l[keep_s]
    diel_p, diel_c = yp_poles[keep_d], diel_c[keep_d]
    # N: the ladder's delay at SECTION_F, split so that each section's phase there is <= SECTION_PHASE
    tot = {"r0": r0, "l0": l0_tot, "skin_r": skin_r, "skin_l": skin_l, "c0": c0_tot,
           "diel_r": 1 / (diel_p * diel_c), "diel_c": diel_c}
    zl, yl = _section_zy(tot, np.array([2 * math.pi * SECTION_F]))
    n = int(math.ceil(abs(np.sqrt(zl * yl)[0].imag) / SECTION_PHASE))
    # Refine: the split leaves the ladder's own impedance off 50 ohm where its loss is large next to its
    # share of the reactance, so the cascade's S21 is fitted to the description's directly (all element
    # values but R0, on a log scale so they stay positive), with S11 in the residual at a lower weight.
    tot, refine_rms, refine_nfev = _refine_s21(desc, tot, n, td)
    sec = _per_section(tot, n)
    zl, yl = _section_zy(sec, np.array([2 * math.pi * SECTION_F]))
    sec_phase = float(abs(np.sqrt(zl * yl)[0].imag))
    return {
        "n_sections": n,
        "kappa": kappa,
        "t_delay_s": td,
        "t_z0_ohm": Z_LEG,
        "section": {key: (float(v) if not isinstance(v, list) else v) for key, v in sec.items()},
        "fit_rms_series": zs_rms,
        "fit_rms_shunt": yp_rms,
        "refine_rms": refine_rms,
        "refine_nfev": refine_nfev,
        "section_phase_rad_at_16ghz": sec_phase,
        "fit_band_hz": [FIT_FMIN, FIT_FMAX],
        "refine_band_hz": [REFINE_FMIN, REFINE_FMAX],
        "method": "least-squares fit of ladder element values: Z and Y (log poles by scipy least_squares, "
                  "values by NNLS), then all values but R0 refined against the description's S21 and S11",
    }


def _per_section(tot, n):
    """Element values of one of n identical sections from the whole ladder's totals."""
    return {
        "r0": float(tot["r0"]) / n,
        "l0": float(tot["l0"]) / n,
        "skin_r": [float(v) / n for v in tot["skin_r"]],
        "skin_l": [float(v) / n for v in tot["skin_l"]],
        "c0": float(tot["c0"]) / n,
        "diel_r": [float(v) * n for v in tot["diel_r"]],
        "diel_c": [float(v) / n for v in tot["diel_c"]],
    }


REFINE_FMIN, REFINE_FMAX, REFINE_NF = 1e7, 16e9, 161
REFINE_S11_WEIGHT = 0.3
REFINE_MAX_NFEV = 60         # iterations of the refinement: the fit has settled well before this


def _abcd_s11_s21(a):
    """S11 and S21 of a reciprocal 2-port from its ABCD, at Z_LEG (used inside the fit loop, where it
    is much faster than a general conversion; the results are checked against skrf in the tests)."""
    den = a[..., 0, 0] + a[..., 0, 1] / Z_LEG + a[..., 1, 0] * Z_LEG + a[..., 1, 1]
    s11 = (a[..., 0, 0] + a[..., 0, 1] / Z_LEG - a[..., 1, 0] * Z_LEG - a[..., 1, 1]) / den
    return s11, 2 / den


def _refine_s21(desc, tot, n, td):
    f = np.logspace(math.log10(REFINE_FMIN), math.log10(REFINE_FMAX), REFINE_NF)
    z, y = line_zy(desc, f)
    sd11, sd21 = _abcd_s11_s21(_abcd_line(z, y, desc["length_m"]))
    wgt = 1 / np.maximum(np.abs(sd21), 0.05)
    keys = [("l0", None), ("c0", None)] + [("skin_r", i) for i in range(len(tot["skin_r"]))] \
        + [("skin_l", i) for i in range(len(tot["skin_l"]))] + [("diel_r", i) for i in range(len(tot["diel_r"]))] \
        + [("diel_c", i) for i in range(len(tot["diel_c"]))]

    def unpack(x):
        t = {"r0": tot["r0"], "skin_r": np.array(tot["skin_r"], float), "skin_l": np.array(tot["skin_l"], float),
             "diel_r": np.array(tot["diel_r"], float), "diel_c": np.array(tot["diel_c"], float)}
        for (key, i), v in zip(keys, 10.0 ** x):
            if i is None:
                t[key] = v
            else:
                t[key][i] = v
        return t

    def resid(x):
        fit = {"section": _per_section(unpack(x), n), "n_sections": n, "t_delay_s": td, "t_z0_ohm": Z_LEG}
        s11, s21 = _abcd_s11_s21(ladder_leg_abcd(fit, f))
        e21 = (s21 - sd21) * wgt
        e11 = (s11 - sd11) * REFINE_S11_WEIGHT
        return np.concatenate([e21.real, e21.imag, e11.real, e11.imag])

    x0 = np.log10([tot[k] if i is None else tot[k][i] for k, i in keys])
    sol = scipy.optimize.least_squares(resid, x0, method="trf", diff_step=1e-5, xtol=1e-10, ftol=1e-12,
                                       max_nfev=REFINE_MAX_NFEV, bounds=(x0 - 2, x0 + 2))
    return unpack(sol.x), float(np.sqrt(np.mean(sol.fun ** 2))), int(sol.nfev)


def _section_zy(sec, w):
    jw = 1j * w
    z = sec["r0"] + jw * sec["l0"]
    for r, l in zip(sec["skin_r"], sec["skin_l"]):
        z = z + r * jw * l / (r + jw * l)
    y = jw * sec["c0"]
    for r, c in zip(sec["diel_r"], sec["diel_c"]):
        y = y + jw * c / (1 + jw * r * c)
    return z, y


def _mul2(a, b):
    """Product of stacks of 2x2 matrices, elementwise (no BLAS: fast for 2x2 and bitwise repeatable)."""
    out = np.empty_like(a)
    out[..., 0, 0] = a[..., 0, 0] * b[..., 0, 0] + a[..., 0, 1] * b[..., 1, 0]
    out[..., 0, 1] = a[..., 0, 0] * b[..., 0, 1] + a[..., 0, 1] * b[..., 1, 1]
    out[..., 1, 0] = a[..., 1, 0] * b[..., 0, 0] + a[..., 1, 1] * b[..., 1, 0]
    out[..., 1, 1] = a[..., 1, 0] * b[..., 0, 1] + a[..., 1, 1] * b[..., 1, 1]
    return out


def _pow2(a, n):
    result = None
    base = a
    while n:
        if n & 1:
            result = base if result is None else _mul2(result, base)
        n >>= 1
        if n:
            base = _mul2(base, base)
    return result


def ladder_leg_abcd(fit, f):
    """ABCD of one leg: N sections (series Z then shunt Y) followed by the lossless T line."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    z, y = _section_zy(fit["section"], w)
    sec = np.empty(f.shape + (2, 2), dtype=complex)
    sec[..., 0, 0] = 1 + z * y
    sec[..., 0, 1] = z
    sec[..., 1, 0] = y
    sec[..., 1, 1] = 1
    n = int(fit["n_sections"])
    if n < 1:
        raise ValueError("n_sections must be at least 1")
    lad = _pow2(sec, n)
    th = w * fit["t_delay_s"]
    zt = fit["t_z0_ohm"]
    tl = np.empty_like(sec)
    tl[..., 0, 0] = np.cos(th)
    tl[..., 0, 1] = 1j * zt * np.sin(th)
    tl[..., 1, 0] = 1j * np.sin(th) / zt
    tl[..., 1, 1] = np.cos(th)
    return _mul2(lad, tl)


def ladder_s21(fit, f):
    """Differential S21 (100 ohm) of the fitted ladder plus T line, by ABCD cascade."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return _diff_s21_from_leg_abcd(ladder_leg_abcd(fit, f), f)


def load_fit(name, directory=None):
    """Read channels/chan_NAME.json (NAME short, mid6, mid8 or long: channels/make_channels.py's CHANNELS);
    returns the whole record (desc, fit, ...).

    A missing or garbled file raises (FileNotFoundError, json.JSONDecodeError or KeyError)."""
    directory = directory or CHANNEL_DIR
    path = os.path.join(directory, "chan_%s.json" % name)
    with open(path) as fh:
        rec = json.load(fh)
    for key in ("description", "fit", "n_sections", "t_delay_s", "target_loss_db", "achieved_loss_db"):
        if key not in rec:
            raise KeyError("%s: missing '%s'" % (path, key))
    sec = rec["fit"]["section"]
    for key in ("r0", "l0", "skin_r", "skin_l", "c0", "diel_r", "diel_c"):
        if key not in sec:
            raise KeyError("%s: section lacks '%s'" % (path, key))
    return rec


# ---------------------------------------------------------------------------------------------------
# Pulse response (the reference for the ngspice transient check)


def trapezoid_spectrum(f, amplitude, width, edge, delay):
    """Spectrum of a trapezoid pulse: linear edges of `edge` (0-100 %), 50 % width `width`, first edge
    starting at `delay` (the ngspice PULSE(0 A delay edge edge width-edge ...))."""
    f = np.asarray(f, dtype=float)
    centre = delay + (width + edge) / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def fft_pulse_response(s21_fn, dt, n, amplitude=1.0, width=125e-12, edge=10e-12, delay=100e-12, fmax=100e9):
    """Far-end differential voltage for a trapezoid EMF pulse from a matched source into a matched load:
    v_out = S21 * V_emf / 2. s21_fn(f) gives S21 at f (Hz); it is evaluated up to fmax and taken as zero
    above (at 100 GHz the fitted ladders' |S21| is -57 dB for the short channel to -134 dB for the long one,
    and the pulse's spectrum near there is about 50 dB under its value at DC; the ladder's ABCD overflows far
    above its sections' cut-off). Returns (t, v), n samples at dt."""
    if dt <= 0 or n < 16:
        raise ValueError("need dt > 0 and at least 16 samples")
    f = np.fft.rfftfreq(n, dt)
    vin = trapezoid_spectrum(f, amplitude, width, edge, delay)
    s21 = np.zeros(f.shape, dtype=complex)
    band = f <= fmax
    s21[band] = s21_fn(f[band])
    vout = s21 * vin / 2
    v = np.fft.irfft(vout, n) / dt
    return np.arange(n) * dt, v


def compare_pulse(t, v_ref, v_test, peak_tol=0.03, time_tol=5e-12, sample_tol=0.03):
    """Compare two pulse responses on the same time grid. Tolerances: peak height within peak_tol of the
    reference's peak (relative), peak time within time_tol (s), every sample within sample_tol of the
    reference's peak. Returns (ok, figures). Raises on mismatched or empty input or a non-positive peak."""
    t = np.asarray(t, dtype=float)
    v_ref = np.asarray(v_ref, dtype=float)
    v_test = np.asarray(v_test, dtype=float)
    if t.size < 3 or v_ref.shape != t.shape or v_test.shape != t.shape:
        raise ValueError("pulse responses must be non-empty and on the same grid")
    if not (np.all(np.isfinite(v_ref)) and np.all(np.isfinite(v_test))):
        raise ValueError("pulse response has a non-finite sample")
    iref, itest = int(np.argmax(v_ref)), int(np.argmax(v_test))
    pref = v_ref[iref]
    if pref <= 0:
        raise ValueError("reference pulse response has no positive peak")
    figs = {
        "peak_ref": float(pref),
        "peak_test": float(v_test[itest]),
        "peak_err_rel": float((v_test[itest] - pref) / pref),
        "t_peak_ref": float(t[iref]),
        "t_peak_test": float(t[itest]),
        "t_peak_err": float(t[itest] - t[iref]),
        "max_sample_err_rel": float(np.max(np.abs(v_test - v_ref)) / pref),
    }
    ok = (abs(figs["peak_err_rel"]) <= peak_tol and abs(figs["t_peak_err"]) <= time_tol
          and figs["max_sample_err_rel"] <= sample_tol)
    return ok, figs
