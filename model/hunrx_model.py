# ----------------------------------------------------------------------------------------------
# hunrx_model.py -- the receiver's equations of gain, noise and IIP3
# ----------------------------------------------------------------------------------------------
# Equations 1-3 are those of Wang Xiao et al., "Analysis and design of a 1.8-2.7 GHz tunable
# 8-band TDD LTE receiver front-end", Journal of Semiconductors 32(5), 2011, section 3.1.
# Every quantity is per side of the differential circuit unless its name says _diff.
from __future__ import annotations

import math

import numpy as np
import skrf

K_BOLTZMANN = 1.380649e-23
T0_KELVIN   = 290.0
RS_OHM      = 50.0        # source resistance a side (100 ohm differential)
CK_F        = 20e-12      # board coupling a side
CPAD_F      = 150e-15     # pad a side
GAMMA       = 1.0         # channel-noise factor of M1 and MP (short channel)


class ModelError(Exception):
    pass


# ---- equations 1-3 ----------------------------------------------------------------------------
def feedback_g(gm_mp, zl):
    """g = gmMP ZL, the positive feedback's loop gain."""
    return gm_mp * zl


def zin_eq1(gm1x2, gm_mp, zl):
    """Equation 1: Zin = 1 / (2 gm1 (1 - gmMP ZL)).  gm1x2 is 2 gm1."""
    return 1.0 / (gm1x2 * (1.0 - feedback_g(gm_mp, zl)))


def av_eq2(gm1x2, zl):
    """Equation 2: Av = 2 gm1 ZL, input node to tank node."""
    return gm1x2 * zl


def noise_factor_eq3(gm_mp, zl, rs=RS_OHM, gamma=GAMMA):
    """Equation 3: F = 1 + gamma (1 - g)/2 + gmMP Rs gamma + Rs (2 - g)^2 / ZL.
    Off the tank peak g and ZL are complex: the real parts of g and gmMP are taken, and
    (2 - g)^2 / ZL becomes |2 - g|^2 Re(1/ZL), the tank's loss conductance; at the peak these
    are the equation as written."""
    g = feedback_g(gm_mp, zl)
    return (1.0 + gamma * (1.0 - np.real(g)) / 2.0 + np.real(gm_mp) * rs * gamma
            + rs * np.abs(2.0 - g) ** 2 * np.real(1.0 / zl))


# ---- source network and the LNA's gain from the available input --------------------------------
def source_abcd(freq, rs=RS_OHM, ck=CK_F, cpad=CPAD_F):
    """ABCD matrices a side of the board: rs and ck in series, then the pad to ground
    (scikit-rf lumped elements, chained)."""
    f = skrf.Frequency.from_f(np.atleast_1d(np.asarray(freq, dtype=float)), unit="hz")
    media = skrf.media.DefinedGammaZ0(frequency=f, z0=rs)
    return (media.resistor(rs) ** media.capacitor(ck) ** media.shunt_capacitor(cpad)).a


def pin_transfer(freq, zin, **board):
    """v_pin / EMF a side, the chip's input impedance zin loading the board."""
    a = source_abcd(freq, **board)
    return 1.0 / (a[:, 0, 0] + a[:, 0, 1] / np.asarray(zin, dtype=complex))


def zin_chip(gm1x2, y_p, gm_mp, zl):
    """The chip's input impedance: equation 1 beside y_p, the input node's own admittance
    (Cgs, MP's drain, the ID1 sink, the CCC plates)."""
    return 1.0 / (1.0 / zin_eq1(gm1x2, gm_mp, zl) + y_p)


def lna_gain_avail(freq, gm1x2, y_p, gm_mp, zl):
    """Differential tank amplitude over the available differential amplitude Va (= the EMF a
    side): 2 Av v_pin / EMF."""
    return 2.0 * av_eq2(gm1x2, zl) * pin_transfer(freq, zin_chip(gm1x2, y_p, gm_mp, zl))


def s11_db(freq, gm1x2, y_p, gm_mp, zl, rs=RS_OHM, ck=CK_F, cpad=CPAD_F):
    """S11 at the board against rs a side: coupling, pad and the chip as a scikit-rf one-port."""
    return s11_of_chip(freq, zin_chip(gm1x2, y_p, gm_mp, zl), rs, ck, cpad)


def s11_of_chip(freq, zchip, rs=RS_OHM, ck=CK_F, cpad=CPAD_F):
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    media = skrf.media.DefinedGammaZ0(frequency=skrf.Frequency.from_f(freq, unit="hz"), z0=rs)
    load = media.load((zchip - rs) / (zchip + rs))
    port = media.capacitor(ck) ** media.shunt_capacitor(cpad) ** load
    return 20 * np.log10(np.abs(port.s[:, 0, 0]))


# ---- nonlinearity from single tones -----------------------------------------------------------
def cubic_fit(amps, gains):
    """Fit G(A) = a1 + (3/4) a3 A^2 (the fundamental of y = a1 x + a3 x^3 over the tone's
    amplitude) to complex gains at two or more amplitudes, least squares.  Returns (a1, a3)."""
    amps = np.asarray(amps, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if amps.size < 2 or amps.size != gains.size:
        raise ModelError("cubic_fit needs two or more amplitudes, each with its gain")
    if np.any(amps <= 0) or len(set(np.round(amps, 15))) != amps.size:
        raise ModelError("cubic_fit: amplitudes must be positive and distinct")
    if not np.all(np.isfinite(gains)):
        raise ModelError("cubic_fit: a gain is not finite")
    m = np.column_stack([np.ones(amps.size), 0.75 * amps ** 2]).astype(complex)
    (a1, a3), *_ = np.linalg.lstsq(m, gains, rcond=None)
    return complex(a1), complex(a3)


def iip3_amplitude(a1, a3):
    """Input amplitude (a tone of the two) at the third-order intercept: sqrt(4/3 |a1/a3|).
    a3 = 0 gives infinity."""
    if a1 == 0:
        raise ModelError("iip3_amplitude: a1 is zero")
    if a3 == 0:
        return math.inf
    return math.sqrt(4.0 / 3.0 * abs(a1 / a3))


def dbm_from_va(va, r_diff=2 * RS_OHM):
    """Available power in dBm of a differential amplitude va from r_diff: va^2 / (2 r_diff)."""
    return 10 * math.log10(va * va / (2 * r_diff) / 1e-3)


def va_from_dbm(dbm, r_diff=2 * RS_OHM):
    return math.sqrt(2 * r_diff * 1e-3 * 10 ** (dbm / 10))


def cascade_iip3(amplitudes):
    """Cascade intercept from intercepts referred to the same input: 1/A^2 = sum 1/A_k^2."""
    amps = list(amplitudes)
    if not amps or any(a <= 0 for a in amps):
        raise ModelError("cascade_iip3: intercepts must be positive")
    total = sum(0.0 if math.isinf(a) else 1.0 / (a * a) for a in amps)
    return math.inf if total == 0 else 1.0 / math.sqrt(total)


# ---- noise -------------------------------------------------------------------------------------
def friis(factors, gains):
    """Friis: F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ...; gains are available power gains."""
    if len(factors) != len(gains) + 1 and len(factors) != len(gains):
        raise ModelError("friis: one gain for each stage but the last")
    total, g = 0.0, 1.0
    for k, f in enumerate(factors):
        if f < 1:
            raise ModelError("friis: a noise factor below 1")
        total += f if k == 0 else (f - 1.0) / g
        if k < len(gains):
            if gains[k] <= 0:
                raise ModelError("friis: a gain that is not positive")
            g *= gains[k]
    return total


def mixer_factor_dsb(s_out_v2, conv_gain, r_diff=2 * RS_OHM, t=T0_KELVIN):
    """A stage's noise factor less one for a zero-IF (DSB) output: its own output density over
    that of a source of r_diff at its input, which both sidebands bring, 2 G^2 k T0 R (G: the
    baseband amplitude over the input amplitude, Va's units)."""
    if s_out_v2 < 0 or conv_gain <= 0:
        raise ModelError("mixer_factor_dsb: negative noise or a gain that is not positive")
    return s_out_v2 / (2.0 * conv_gain ** 2 * K_BOLTZMANN * t * r_diff)


def nf_db(factor):
    if factor < 1:
        raise ModelError(f"noise factor {factor:.4f} below 1")
    return 10 * math.log10(factor)


# ---- the worst band ----------------------------------------------------------------------------
def worst_band(values):
    """(band, value) with the least value of a dict band -> value."""
    if not values:
        raise ModelError("worst_band: no bands")
    for b, v in values.items():
        if not math.isfinite(v) and not (math.isinf(v) and v > 0):
            raise ModelError(f"worst_band: band {b} has no value")
    band = min(values, key=lambda b: values[b])
    return band, values[band]
