# ----------------------------------------------------------------------------
# laws.py : fitted transistor laws of the relay's devices
# ----------------------------------------------------------------------------

import numpy as np

# paper's reference temperature for K' and Vt0, in C
REFERENCE_C = 0.0

BOLTZMANN_OVER_Q = 8.617333e-5

# Fitted coefficients of one device and length, in the order the fitter packs them
PARAMETERS = ("k", "vt0", "n", "m", "a", "lam", "theta", "k_mu", "k_mumu", "k_vt", "k_vtvt", "k_n", "gamma", "phi", "gamma2", "n_body", "a_body")


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + 273.15)


def threshold(law, temp_c, vsb=0.0):
    """Threshold magnitude with the second-order temperature law and the body effect."""
    t = np.asarray(temp_c, dtype=float) - REFERENCE_C
    vsb = np.maximum(np.asarray(vsb, dtype=float), -0.5 * law["phi"])
    body = law["gamma"] * (np.sqrt(law["phi"] + vsb) - np.sqrt(law["phi"])) + law["gamma2"] * vsb
    return law["vt0"] * (1 + law["k_vt"] * t + law["k_vtvt"] * t * t) + body


def transconductance(law, temp_c):
    """K' in A/V2: the paper's mobility law on the saturation current factor."""
    t = np.asarray(temp_c, dtype=float) - REFERENCE_C
    return law["k"] * (1 + law["k_mu"] * t + law["k_mumu"] * t * t)


def slope(law, temp_c, vsb=0.0):
    t = np.asarray(temp_c, dtype=float) - REFERENCE_C
    return law["n"] * (1 + law["k_n"] * t) * (1 + law.get("n_body", 0.0) * np.asarray(vsb, dtype=float))


def saturation_factor(law, vsb=0.0):
    return law["a"] * (1 + law.get("a_body", 0.0) * np.asarray(vsb, dtype=float))


def _softplus(x):
    return np.logaddexp(0.0, x)


def _effective(overdrive, n, m, ut):
    """Effective overdrive: the overdrive in strong inversion, exponential below it."""
    x = np.minimum(np.maximum(overdrive / (n * ut), -60.0), 60.0)
    return n * ut * _softplus(x) / (1 + m * np.exp(-x))


# smoothing of the saturation edge, in V
DELTA = 0.01


def current(law, w, l, vgs, vds, vsb, temp_c):
    """Drain current magnitude in A, source referenced, for 0 <= vds.

    Strong inversion gives the paper's square law, I = K'/2 W/L (Vgs - Vt)^2 in
    saturation, which begins at Vds = (Vgs - Vt)/a. n and m shape the knee into
    weak inversion. The saturation edge is a smooth minimum, so that a solver
    crosses M4's edge without a seam."""
    ut = thermal_voltage(temp_c)
    overdrive = np.asarray(vgs, dtype=float) - threshold(law, temp_c, vsb)
    effective = _effective(overdrive, slope(law, temp_c, vsb), law["m"], ut)
    vds = np.asarray(vds, dtype=float)
    factor = saturation_factor(law, vsb)
    edge = (effective + 2 * ut) / factor
    gap = edge - vds - DELTA
    drain = edge - 0.5 * (gap + np.sqrt(gap * gap + 4 * DELTA * edge))
    beta = transconductance(law, temp_c) * factor * w / l
    body = beta * effective * drain * (1 - factor * drain / (2 * (effective + 2 * ut)))
    return body * (1 + law["lam"] * vds) / (1 + law["theta"] * effective)


def terms(law, w, l, vsb, temp_c):
    """The terms of current() that follow from vsb and temperature alone, for evaluate().

    Solvers call a law many times at one body bias and temperature, and these
    terms cost as much as the rest. Each arrays where vsb or temperature does,
    and a solver takes the part of each that it still needs."""
    factor = saturation_factor(law, vsb)
    return (thermal_voltage(temp_c), threshold(law, temp_c, vsb), slope(law, temp_c, vsb), law["m"], factor,
            transconductance(law, temp_c) * factor * w / l, law["lam"], law["theta"])


# number of terms that terms() gives
TERMS = 8


def evaluate(vgs, vds, ut, vt, n, m, factor, beta, lam, theta):
    """current() from its terms. Each expression is that of current(), in the same order, so the two agree
    to the last bit."""
    effective = _effective(np.asarray(vgs, dtype=float) - vt, n, m, ut)
    vds = np.asarray(vds, dtype=float)
    edge = (effective + 2 * ut) / factor
    gap = edge - vds - DELTA
    drain = edge - 0.5 * (gap + np.sqrt(gap * gap + 4 * DELTA * edge))
    body = beta * effective * drain * (1 - factor * drain / (2 * (effective + 2 * ut)))
    return body * (1 + lam * vds) / (1 + theta * effective)


def conductances(law, w, l, vgs, vds, vsb, temp_c, step=1e-4):
    """gm and gds, by central differences of the law."""
    gm = (current(law, w, l, vgs + step, vds, vsb, temp_c) - current(law, w, l, vgs - step, vds, vsb, temp_c)) / (2 * step)
    low = np.maximum(np.asarray(vds, dtype=float) - step, 0.0)
    gds = (current(law, w, l, vgs, vds + step, vsb, temp_c) - current(law, w, l, vgs, low, vsb, temp_c)) / (vds + step - low)
    return gm, gds


def saturation_edge(law, vgs, vsb, temp_c):
    """Vds at which the strong-inversion square law saturates."""
    ut = thermal_voltage(temp_c)
    overdrive = np.asarray(vgs, dtype=float) - threshold(law, temp_c, vsb)
    return (_effective(overdrive, slope(law, temp_c, vsb), law["m"], ut) + 2 * ut) / saturation_factor(law, vsb)
