"""The sampled loop: open-loop gain on the unit circle, closed-loop transfer functions, bandwidth and
phase margin, from the state space of the OTA, filter, varactor feed and VCO, sampled at each reference
edge with the detector's hold.

With x = [i_ota, vctrl, v_c1, v_var, p] (p: the VCO edge's advance in seconds, p' = Kvco v_var / f0):
the held sample u_k = Gm Kpd dt_k drives for D T and nothing for (1 - D) T, so over one reference period
  x[k+1] = Phi x[k] + Gamma u[k],  Phi = e^(A T),  Gamma = e^(A (1 - D) T) int_0^(D T) e^(A s) ds B
and dt[k] = dt_ref[k] - p[k]: the open-loop gain L(z) = Kpd Gm C (z I - Phi)^-1 Gamma, C picks p.
"""

import math

import numpy as np
from scipy.optimize import brentq

from . import filter as lpf
from .detector import kpd_per_rad

N_STATE = 5
P = 4


def continuous_matrices(p, band=None):
    """A, B (one input: the OTA's commanded current) and C (the VCO edge's advance p, seconds) of the loop
    opened at the detector: p' = Kvco v_var / f0, which with Kpd_rad = Kpd / (2 pi f0) is the open loop
    L(s) = Kpd_rad D Gm Z(s) 2 pi Kvco / s of the continuous-time limit (with the OTA and feed poles).

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1.1, equation 3.2.
    """
    a4, b4 = lpf.state_matrices(p)
    kvco = p.kvco(band) if band is not None else _kvco_at_target(p)
    a = np.zeros((N_STATE, N_STATE))
    a[:4, :4] = a4
    a[P, lpf.VVAR] = kvco / p.f_target
    b = np.zeros((N_STATE, 1))
    b[:4, 0] = b4[:, 0]
    c = np.zeros((1, N_STATE))
    c[0, P] = 1.0
    return a, b, c


def _kvco_at_target(p):
    """Kvco of the band whose frequency at v_ref_band lies nearest the target (the band the search leaves)."""
    band = int(np.argmin([abs(f - p.f_target) for f in p.band_freq_hz]))
    return p.kvco(band)


def sampled_matrices(p, band=None):
    """Phi = e^(A T), Gamma = e^(A (1 - D) T) int_0^(D T) e^(A s) ds B: one reference period with the
    held sample driving for the hold share D.

    Source: same thesis, section 3.1.1 (the loop's phase-domain model), here sampled at each reference
    edge with the detector's hold as the sample-and-hold of a sampled-data loop.
    """
    a, b, c = continuous_matrices(p, band)
    period = 1.0 / p.f_ref
    hold = p.hold_share * period
    phi_h, gamma_h, _, _ = lpf.discretise(a, b, hold)
    phi_r, _, _, _ = lpf.discretise(a, b, period - hold)
    return phi_r @ phi_h, phi_r @ gamma_h, c


def open_loop(p, f_hz, band=None):
    """L(e^(j 2 pi f T)) = Kpd Gm C (z I - Phi)^-1 Gamma: the open-loop gain on the unit circle.

    Source: same thesis, section 3.1.1, equation 3.2, sampled (see sampled_matrices).
    """
    phi, gamma, c = sampled_matrices(p, band)
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    z = np.exp(2j * np.pi * f / p.f_ref)
    eye = np.eye(N_STATE)
    out = np.array([(c @ np.linalg.solve(zk * eye - phi, gamma))[0, 0] for zk in z])
    return p.kpd_v_per_s * p.gm_s * out


def continuous_open_loop(p, f_hz, band=None):
    """L(s) = Kpd_rad D Gm Z(s) 2 pi Kvco / s, times the OTA and feed poles: the continuous-time limit.

    Source: same thesis, section 3.1.1, equations 3.2 and 3.3.
    """
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    kvco = p.kvco(band) if band is not None else _kvco_at_target(p)
    poles = 1.0 / ((1 + s / (2 * np.pi * p.ota_pole_hz)) * (1 + s / (2 * np.pi * p.varactor_pole_hz)))
    return (kpd_per_rad(p.kpd_v_per_s, p.f_target) * p.hold_share * p.gm_s
            * lpf.impedance(s, p.r_ohm, p.c1_f, p.c2_f) * 2 * np.pi * kvco / s * poles)


def closed_loop(p, f_hz, band=None):
    """H(z) = L / (1 + L) (reference and detector noise to output phase) and E(z) = 1 / (1 + L) (VCO
    phase noise to output phase), on the unit circle.

    Source: same thesis, section 3.1.1, equation 3.1, and section 3.1.2, equation 3.10.
    """
    l = open_loop(p, f_hz, band)
    return l / (1 + l), 1 / (1 + l)


def closed_loop_poles(p, band=None):
    """The eigenvalues of Phi - Gamma Kpd Gm C: the sampled closed loop's poles (stable inside |z| = 1).

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1.1 (the closed loop,
    equation 3.1), sampled.
    """
    phi, gamma, c = sampled_matrices(p, band)
    return np.linalg.eigvals(phi - p.kpd_v_per_s * p.gm_s * gamma @ c)


def _grid(p):
    return np.logspace(3, math.log10(0.499 * p.f_ref), 1500)


def crossover_and_margin(p, band=None):
    """f_c where |L| = 1 (the first from below), and the phase margin 180 deg + arg L(f_c), with the phase
    followed continuously from the lowest frequency (where a type-II loop sits at -180 deg).

    Source: same thesis, section 3.1.1, equation 3.9 (phase margin at |H_ol| = 1).
    """
    f = _grid(p)
    l = open_loop(p, f, band)
    mag = np.abs(l)
    idx = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if not len(idx):
        raise ValueError("the open-loop gain never falls through 1 below half the reference frequency")
    i = idx[0]
    fc = brentq(lambda x: abs(open_loop(p, x, band)[0]) - 1, f[i], f[i + 1], xtol=1e-6 * f[i])
    phase = np.unwrap(np.angle(l))
    phase -= 2 * math.pi * math.floor((phase[0] + 1.5 * math.pi) / (2 * math.pi))   # phase[0] in [-270, 90) deg
    at_fc = np.angle(open_loop(p, fc, band)[0])
    at_fc += 2 * math.pi * round((phase[i] - at_fc) / (2 * math.pi))                # on the branch of f[i]
    return fc, 180.0 + math.degrees(at_fc)


def bandwidth(p, band=None):
    """The closed-loop -3 dB frequency of the reference-to-output phase |H| (first fall through
    1/sqrt(2) from below).

    Source: same thesis, section 3.1.1, equation 3.8 (f_-3dB of H_cl).
    """
    poles = closed_loop_poles(p, band)
    if np.max(np.abs(poles)) >= 1:
        raise ValueError(f"the sampled closed loop is unstable (a pole at |z| = {np.max(np.abs(poles)):.4f})")
    f = _grid(p)
    h, _ = closed_loop(p, f, band)
    g = np.abs(h) - 1 / math.sqrt(2)
    idx = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
    if not len(idx):
        raise ValueError("the closed loop never falls 3 dB below half the reference frequency")
    i = idx[0]
    return brentq(lambda x: abs(closed_loop(p, x, band)[0][0]) - 1 / math.sqrt(2), f[i], f[i + 1],
                  xtol=1e-6 * f[i])
