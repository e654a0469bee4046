"""The jitter estimate: each device-noise source, from .noise and simulated sensitivities, shaped by its
transfer function to the output phase and integrated. An estimate, not a simulation of random jitter
(ngspice devices are silent in transient).

Densities are one-sided: S_phi in rad^2/Hz of the VCO output phase, S_t in s^2/Hz of timing at the
detector's input, L(f) = S_phi / 2 the single-sideband phase noise.
"""

import math

import numpy as np
from scipy.integrate import trapezoid

from . import filter as lpf
from . import loop

K_BOLTZMANN = 1.380649e-23


def rms_jitter(f_hz, l_ssb, f0_hz):
    """sigma_t = sqrt(2 integral L(f) df) / (2 pi f0): rms jitter of the phase noise L over the band of f.

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1.2, equation 3.13.
    """
    f = np.asarray(f_hz, dtype=float)
    l = np.asarray(l_ssb, dtype=float)
    if f.ndim != 1 or f.shape != l.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("rms_jitter needs rising frequencies and one density per frequency")
    if not np.all(np.isfinite(l)) or np.any(l < 0):
        raise ValueError("rms_jitter: a phase-noise density is negative or not finite")
    return math.sqrt(2 * trapezoid(l, f)) / (2 * math.pi * f0_hz)


def sampled_white_timing(sigma_s, f_ref):
    """S_t = 2 sigma^2 / f_ref: one-sided density of a white sequence of variance sigma^2 per reference
    edge (a held sample's noise, or an edge's timing jitter), flat up to f_ref / 2.

    Source: same thesis, section 3.1.2 (the detector's sampled noise v_pd,n referred by 1 / K_PD).
    """
    return 2 * sigma_s ** 2 / f_ref


def input_timing_share(p, f_hz, s_t):
    """L(f) = (2 pi f0)^2 S_t |H|^2 / 2: a timing noise at the detector's input (reference path, detector,
    OTA referred to the detector input) to the output through H = L / (1 + L).

    Source: same thesis, section 3.1.2, equation 3.10 (terms in |H_cl|^2).
    """
    h, _ = loop.closed_loop(p, f_hz)
    return (2 * math.pi * p.f_target) ** 2 * np.asarray(s_t) * np.abs(h) ** 2 / 2


def ota_timing_density(p, i_n2):
    """S_t = i_n^2 / (D Gm Kpd)^2: the OTA's output noise current referred to the detector's input
    timing (the held sample reaches the filter as D Gm Kpd dt).

    Source: same thesis, section 3.1.2, equation 3.10 (i_vi,n / (K_PD K_VI)).
    """
    return np.asarray(i_n2) / (p.hold_share * p.gm_s * p.kpd_v_per_s) ** 2


def resistor_share(p, f_hz, temp_c):
    """L(f) = 4kTR |Z_C2 / (R + Z_C1 + Z_C2)|^2 |2 pi Kvco / (j 2 pi f)|^2 |feed pole|^2 |1 / (1 + L)|^2 / 2:
    the zero resistor's noise voltage, in series in the R-C1 branch, reaches vctrl across C2 and the VCO
    integrates it; the loop suppresses it by 1 / (1 + L).

    Source: same thesis, section 3.1.2, equations 3.10 and 3.11 (v_lpf,n = 4kTR).
    """
    f = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f
    zc1, zc2 = 1 / (s * p.c1_f), 1 / (s * p.c2_f)
    to_vctrl = zc2 / (p.r_ohm + zc1 + zc2)
    feed = 1 / (1 + s / (2 * np.pi * p.varactor_pole_hz))
    kvco = loop._kvco_at_target(p)
    _, e = loop.closed_loop(p, f)
    s_phi = 4 * K_BOLTZMANN * (temp_c + 273.15) * p.r_ohm * np.abs(to_vctrl * feed * 2 * np.pi * kvco / s * e) ** 2
    return s_phi / 2


def vco_free_running(f_hz, i_n2, gamma_rms, q_max):
    """L(f) = Gamma_rms^2 i_n^2 / (2 q_max^2 (2 pi f)^2): the free-running oscillator's phase noise from a
    white noise current i_n^2 across the tank, by the impulse sensitivity function's rms.

    Source: "A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State
    Circuits, 1998, the section on white noise sources and the impulse sensitivity function (Gamma_rms).
    """
    f = np.asarray(f_hz, dtype=float)
    return gamma_rms ** 2 * i_n2 / (2 * q_max ** 2 * (2 * np.pi * f) ** 2)


def vco_share(p, f_hz, l_free):
    """L(f) = L_vco(f) |1 / (1 + L)|^2: the VCO's own noise, high-passed by the loop.

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1.2, equation 3.10.
    """
    _, e = loop.closed_loop(p, f_hz)
    return np.asarray(l_free) * np.abs(e) ** 2


def band(f_lo=10e3, f_hi=100e6, points=600):
    return np.logspace(math.log10(f_lo), math.log10(f_hi), points)
