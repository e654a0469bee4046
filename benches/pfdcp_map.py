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
The half-cycle reason (docs/notes/model.md, section 7): once the sampling detector holds the phase, div can
only sit at whole VCO periods from its lock point, so a pulse has to move the VCO by at least half a cycle,
Kvco*R*Q >= 0.5, to carry div to the next lock point inside the dead zone; printed as kick_cycles.
Filter: the lpf cell (R 5.5 kohm, C1 36 pF) with C2 = 0.1 pF plus the vco's control input (0.69 pF behind
0.83 kohm, about 20 fF direct) lumped at vctrl (0.81 pF); Tp the one-shot's length at tt.
Usage: python3 benches/pfdcp_map.py [Q_fC] [tdz_ps] [C1_pF] [Kvco_MHz_per_V]
"""
import sys
import numpy as np
from scipy.linalg import expm

T4 = 16e-9
F_T = 8.0e9
N = 128
KVCO = 200e6
R, C1, C2 = 5.5e3, 36e-12, 0.81e-12
TP = 10.5e-9
DT = 0.1e-9


def filt_step(dt, c1=C1):
    # state [v, vz]; input current i into v
    a = np.array([[-1 / (R * C2), 1 / (R * C2)], [1 / (R * c1), -1 / (R * c1)]])
    b = np.array([[1 / C2], [0.0]])
    m = np.zeros((3, 3))
    m[:2, :2] = a
    m[:2, 2:] = b
    e = expm(m * dt)
    return e[:2, :2], e[:2, 2]


NSTEP = int(round(T4 / DT))
NON = int(round(TP / DT))


def run(df0, x0, q, tdz, ncyc=1500, c1=C1, kvco=KVCO):
    """Return the pulse sign, the div edge x and the frequency error set by C1, per cycle."""
    ad, bd = filt_step(DT, c1)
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
        dfs.append(df0 + kvco * st[1])
        ph = 0.0
        for n in range(NSTEP):
            i = s * i_p if n < NON else 0.0
            st = ad @ st + bd * i
            ph += (df0 + kvco * st[0]) * DT
        x = x - ph / F_T
        # the tristate pfd compares edges within one period
        x = (x + T4 / 2) % T4 - T4 / 2
    return np.array(signs), np.array(xs), np.array(dfs)


def summary(df0, x0, q, tdz, hold=32, c1=C1, kvco=KVCO):
    """Cycles until the first stay of `hold` cycles inside the dead zone, the sign reversals of the
    pulses before it, the frequency error on entering it (set by C1, without the decaying proportional kick), and the largest phase error on the way."""
    signs, xs, dfs = run(df0, x0, q, tdz, c1=c1, kvco=kvco)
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


def zeta_lin(q, d, a, c1=C1, kvco=KVCO):
    icp = 4 * q / (np.pi * a) * np.sqrt(max(0.0, 1 - (d / a) ** 2))
    wn = np.sqrt(icp * kvco / (N * (c1 + C2)))
    return wn * R * c1 / 2


def kick(q, c1=C1, kvco=KVCO):
    """Phase step of the VCO per pulse, in VCO cycles: the proportional part Kvco*R*Q*(C1/Ctot)^2."""
    return kvco * R * q * (c1 / (c1 + C2)) ** 2


def parse(argv):
    """Q [fC], Tdz [ps], C1 [pF], Kvco [MHz/V] from the command line; any of them may be left off (defaults)."""
    if len(argv) > 4:
        raise SystemExit("usage: pfdcp_map.py [Q_fC] [tdz_ps] [C1_pF] [Kvco_MHz_per_V]")
    vals = [280.0, 180.0, C1 * 1e12, KVCO / 1e6]
    for k, a in enumerate(argv):
        try:
            vals[k] = float(a)
        except ValueError:
            raise SystemExit(f"pfdcp_map.py: not a number: {a!r}")
        if not np.isfinite(vals[k]) or vals[k] <= 0:
            raise SystemExit(f"pfdcp_map.py: not a positive number: {a!r}")
    return vals[0] * 1e-15, vals[1] * 1e-12, vals[2] * 1e-12, vals[3] * 1e6


def main():
    q, tdz, c1, kvco = parse(sys.argv[1:])
    p = kick(q, c1, kvco) / F_T
    istep = kvco * q / (c1 + C2) * T4 / F_T
    print(f"Q = {q*1e15:.0f} fC, Tdz = {tdz*1e12:.0f} ps, Tp = {TP*1e9:.1f} ns, R = {R/1e3:.1f} kohm, "
          f"C1 = {c1*1e12:.0f} pF, C2 = {C2*1e12:.2f} pF, Kvco = {kvco/1e6:.0f} MHz/V")
    print(f"proportional kick P = {p*1e12:.1f} ps = {kick(q, c1, kvco):.2f} VCO cycles (half-cycle rule: >= 0.5), "
          f"integral step per pulse = {istep*1e12:.2f} ps/cycle ({kvco*q/(c1+C2)/1e6:.2f} MHz at the VCO)")
    print("linearised damping: " + ", ".join(f"A={a*1e12:.0f} ps: {zeta_lin(q, tdz, a, c1, kvco):.2f}"
                                              for a in (250e-12, 300e-12, 400e-12, 1e-9, 4e-9)))
    print("linearised damping of the previous linear pump (50 uA): "
          f"{np.sqrt(50e-6*kvco/(N*(c1+C2)))*R*c1/2:.3f}")
    for df0 in (-60e6, -30e6, 0.0, 30e6, 60e6):
        for x0 in (-7e-9, -2e-9, -0.3e-9, 0.0, 0.3e-9, 2e-9, 7e-9):
            r = summary(df0, x0, q, tdz, c1=c1, kvco=kvco)
            print("df0 {df0:+4.0f} MHz x0 {x0:+5.1f} ns: enters at cycle {entry:4d} after {pulses:3d} pulses, "
                  "{reversals:2d} reversals, peak |x| {peak_ns:5.2f} ns; df on entry {df_entry:+6.2f} MHz, "
                  "stays {stay:4d} cycles".format(**r))


if __name__ == "__main__":
    main()
