"""The charge-sampling phase detector: the VCO phase sampled at each reference edge, and its hold.

Sign (docs/design.md, phase sign): dt is the VCO edge time against the reference sampling instant,
positive when the VCO is late; the held output is positive for a late VCO.
"""

import math


def kpd_per_rad(kpd_v_per_s, f_vco):
    """Kpd_rad = Kpd[V/s] / (2 pi f_vco): the detector gain per radian of VCO phase.

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 4.2.1 (Kpd in V/rad).
    """
    return kpd_v_per_s / (2 * math.pi * f_vco)


def wrap_offset(dt, period):
    """dt folded into [-T/2, T/2): a sampler sees the VCO edge only modulo the VCO period T."""
    return (dt + period / 2) % period - period / 2


def held_output(dt, period, kpd_v_per_s, offset_s):
    """v = Kpd T / (2 pi) sin(2 pi (dt - offset) / T): the held differential output.

    A periodic characteristic of the VCO period T with slope Kpd (V/s) at its zero, which sits at the
    measured offset; a sampled sine, whose gain goes as sin(phi) of the phase error.
    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 4.2.1 (Kpd with sin(phi)).
    """
    return kpd_v_per_s * period / (2 * math.pi) * math.sin(2 * math.pi * (dt - offset_s) / period)


def ota_command(v_held, gm_s, imax_a):
    """i = Gm v, limited to +-Imax: the OTA's output current for the held sample (before its pole).

    Source: same thesis, section 3.1 (K_VI, the OTA's transconductance, between the detector and the
    loop filter).
    """
    return max(-imax_a, min(imax_a, gm_s * v_held))
