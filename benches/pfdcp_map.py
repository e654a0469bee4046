#!/usr/bin/env python3
"""Helper loop alone (pfd + cp with the fixed-charge one-shot), as a discrete map per ref4 cycle.

Model (per ref4 cycle of T4 = 16 ns; no sampling detector):
  x     div rising edge minus ref4 rising edge at the pfd pins [s]; x > 0: div late, up.
  pulse s = +1 if x > tdz_pos, -1 if x < -tdz_neg, else 0 (the dead zone).
  pump  a current s*I for Tp (Q = I*Tp) into the loop filter: C2 at vctrl, R in series with C1.
  VCO   f = f_t + df0 + Kvco*(vctrl - v0); the div edge moves by -(1/f_t)*integral(f - f_t) dt per cycle.
The filter is integrated exactly (matrix exponential) on a 0.1 ns grid within each cycle.
Also printed: the linearised damping of the same loop, with the fixed charge replaced by the
describing function of a relay with a dead zone at an error amplitude A:
  Icp_eq(A) = 4*Q/(pi*A)*sqrt(1 - (D/A)^2),  wn^2 = Icp_eq*Kvco*2*pi/(2*pi*N*Ctot),
  zeta = wn*R*C1/2  (C2 << C1).
Usage: python3 benches/pfdcp_map.py [Q_fC] [tdz_ps]
"""
import sys
import numpy as np
from scipy.linalg import expm

T4 = 16e-9
F_T = 8.0e9
N = 128
KVCO = 200e6
R, C1, C2 = 5e3, 30e-12, 2e-12
TP = 9.5e-9
DT = 0.1e-9


def filt_step(dt):
    # state [v, vz]; input current i into v
    a = np.array([[-1 / (R * C2), 1 / (R * C2)], [1 / (R * C1), -1 / (R * C1)]])
    b = np.array([[1 / C2], [0.0]])
    m = np.zeros((3, 3))
    m[:2, :2] = a
    m[:2, 2:] = b
    e = expm(m * dt)
    return e[:2, :2], e[:2, 2]


AD, BD = filt_step(DT)
NSTEP = int(round(T4 / DT))
NON = int(round(TP / DT))


def run(df0, x0, q, tdz, ncyc=1500):
    """Return the pulse signs per cycle and the state at the end."""
    i_p = q / TP
    st = np.zeros(2)
    x = x0
    signs = []
    xs = []
    dfs = []
    for _ in range(ncyc):
        s = 1 if x > tdz else (-1 if x < -tdz else 0)
        signs.append(s)
        xs.append(x)
        dfs.append(df0 + KVCO * st[1])
        ph = 0.0
        for n in range(NSTEP):
            i = s * i_p if n < NON else 0.0
            st = AD @ st + BD * i
            ph += (df0 + KVCO * st[0]) * DT
        x = x - ph / F_T
        # the tristate pfd compares edges within one period
        x = (x + T4 / 2) % T4 - T4 / 2
    return np.array(signs), np.array(xs), np.array(dfs)


def summary(df0, x0, q, tdz, hold=32):
    """Cycles until the first stay of `hold` cycles inside the dead zone, the sign reversals of the
    pulses before it, the frequency error on entering it (set by C1, without the decaying proportional kick), and the largest phase error on the way."""
    signs, xs, dfs = run(df0, x0, q, tdz)
    inside = signs == 0
    entry = -1
    for k in range(len(signs) - hold):
        if inside[k:k + hold].all():
            entry = k
            break
    sg = signs[:max(entry, 0)]
    sg = sg[sg != 0]
    rev = int(np.sum(sg[1:] != sg[:-1])) if len(sg) > 1 else 0
    stay = 0
    if entry >= 0:
        while entry + stay < len(signs) and inside[entry + stay]:
            stay += 1
    return dict(df0=df0 / 1e6, x0=x0 * 1e9, entry=entry, pulses=len(sg), reversals=rev,
                df_entry=dfs[entry] / 1e6 if entry >= 0 else float("nan"), stay=stay,
                peak_ns=float(np.max(np.abs(xs[:max(entry, 1)]))) * 1e9)


def zeta_lin(q, d, a):
    icp = 4 * q / (np.pi * a) * np.sqrt(max(0.0, 1 - (d / a) ** 2))
    wn = np.sqrt(icp * KVCO / (N * (C1 + C2)))
    return wn * R * C1 / 2


def main():
    q = float(sys.argv[1]) * 1e-15 if len(sys.argv) > 1 else 280e-15
    tdz = float(sys.argv[2]) * 1e-12 if len(sys.argv) > 2 else 180e-12
    p = KVCO * R * q * (C1 / (C1 + C2)) ** 2 / F_T
    istep = KVCO * q / (C1 + C2) * T4 / F_T
    print(f"Q = {q*1e15:.0f} fC, Tdz = {tdz*1e12:.0f} ps, Tp = {TP*1e9:.1f} ns")
    print(f"proportional kick P = {p*1e12:.1f} ps, integral step per pulse = {istep*1e12:.2f} ps/cycle "
          f"({KVCO*q/(C1+C2)/1e6:.2f} MHz at the VCO)")
    print("linearised damping: " + ", ".join(f"A={a*1e12:.0f} ps: {zeta_lin(q, tdz, a):.2f}"
                                              for a in (250e-12, 300e-12, 400e-12, 1e-9, 4e-9)))
    print("linearised damping of the previous linear pump (50 uA): "
          f"{np.sqrt(50e-6*KVCO/(N*(C1+C2)))*R*C1/2:.3f}")
    for df0 in (-60e6, -30e6, 0.0, 30e6, 60e6):
        for x0 in (-7e-9, -2e-9, -0.3e-9, 0.0, 0.3e-9, 2e-9, 7e-9):
            r = summary(df0, x0, q, tdz)
            print("df0 {df0:+4.0f} MHz x0 {x0:+5.1f} ns: enters at cycle {entry:4d} after {pulses:3d} pulses, "
                  "{reversals:2d} reversals, peak |x| {peak_ns:5.2f} ns; df on entry {df_entry:+6.2f} MHz, "
                  "stays {stay:4d} cycles".format(**r))


if __name__ == "__main__":
    main()
