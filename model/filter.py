"""The OTA's current into the loop filter impedance, and the varactor feed, as a linear state space.

States x = [i_ota, vctrl, v_c1, v_var]:
  i_ota' = w_ota (u - i_ota)                                   OTA output pole
  C2 vctrl' = i_ota + i_x - (vctrl - v_c1) / R - g_pre vctrl    node vctrl (C2 includes the vco input)
  C1 v_c1' = (vctrl - v_c1) / R                                 the zero's branch
  v_var' = w_var (vctrl - v_var)                                varactor feed pole
Inputs w = [u, i_x]: u the OTA's commanded current, i_x every current straight into vctrl (helper,
leakage, the preset's g_pre v_preset).
"""

import math

import numpy as np
from scipy.linalg import expm

IOTA, VCTRL, VC1, VVAR = range(4)


def impedance(s, r_ohm, c1_f, c2_f):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))): R in series with C1, C2 across.

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1.1, equation 3.3 (F_LPF).
    """
    s = np.asarray(s, dtype=complex)
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * c1_f * c2_f / (c1_f + c2_f)))


def state_matrices(p, g_pre=0.0):
    """A (4 x 4) and B (4 x 2) of the equations in this file's docstring.

    Source: same thesis, section 3.1.1, equation 3.3: K_VI F_LPF(s) with the OTA and feed poles added
    as first-order lags (every pole counted).
    """
    w_ota = 2 * np.pi * p.ota_pole_hz
    w_var = 2 * np.pi * p.varactor_pole_hz
    g = 1.0 / p.r_ohm
    a = np.zeros((4, 4))
    b = np.zeros((4, 2))
    a[IOTA, IOTA] = -w_ota
    b[IOTA, 0] = w_ota
    a[VCTRL, IOTA] = 1 / p.c2_f
    a[VCTRL, VCTRL] = -(g + g_pre) / p.c2_f
    a[VCTRL, VC1] = g / p.c2_f
    b[VCTRL, 1] = 1 / p.c2_f
    a[VC1, VCTRL] = g / p.c1_f
    a[VC1, VC1] = -g / p.c1_f
    a[VVAR, VCTRL] = w_var
    a[VVAR, VVAR] = -w_var
    return a, b


def discretise(a, b, tau, base_s=0.5e-9):
    """x(t + tau) = Phi x(t) + Gamma w, q = Q x(t) + R w with q = the integral of x over tau, for w
    constant over tau: the exact step of x' = A x + B w. The matrix exponential of the augmented system
    [[A, B, 0], [0, 0, 0], [I, 0, 0]] is taken over tau / 2^k <= base_s and doubled k times
    (Phi2 = Phi^2, Gamma2 = Phi Gamma + Gamma, Q2 = Q + Q Phi, R2 = 2 R + Q Gamma): one exponential
    over a long standby loses the charge on the filter (its eigenvalues span ten decades).

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1 (the loop's phase-domain
    model), sampled exactly over each hold.
    """
    n, m = b.shape
    k = max(0, math.ceil(math.log2(tau / base_s))) if tau > base_s else 0
    big = np.zeros((2 * n + m, 2 * n + m))
    big[:n, :n] = a
    big[:n, n:n + m] = b
    big[n + m:, :n] = np.eye(n)
    e = expm(big * (tau / 2 ** k))
    phi, gamma = e[:n, :n], e[:n, n:n + m]
    q, r = e[n + m:, :n], e[n + m:, n:n + m]
    for _ in range(k):
        phi, gamma, q, r = phi @ phi, phi @ gamma + gamma, q + q @ phi, 2 * r + q @ gamma
    return phi, gamma, q, r
