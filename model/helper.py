"""The frequency helper: a tristate PFD comparing div with ref4 (62.5 MHz) and a charge pump whose
each surviving pulse is a fixed charge; a dead zone hands the loop over to the sampling detector."""

import math


def pfd_phase(h_cycles):
    """h folded into (-1, 1) div cycles by whole cycles toward zero: a tristate PFD's range is two cycles,
    and a slip past one whole cycle keeps the sign of its error (its state remembers which input led),
    which makes it a phase-frequency detector.

    Source: "All-digital phase-locked loop for radio frequency synthesis", doctoral dissertation, Aalto
    University, 2014, section 2.4.3 (the PFD of a conventional PLL: up or down from the time between the
    closest rising edges) and section 4.1.2 (acquisition aid, with a range beyond the tracking
    detector's one cycle).
    """
    return math.fmod(h_cycles, 1.0)


def helper_error(h_cycles, f_div):
    """delta = -h / f_div: the div edge against the ref4 edge in seconds (positive: div late, up), from
    the divider's phase h against ref4 in div cycles as the PFD holds it (pfd_phase).

    Source: same dissertation, section 2.4.3 (PFD: the time between the closest rising edges).
    """
    return -pfd_phase(h_cycles) / f_div


def in_dead_zone(delta_s, dz_half_s):
    """dz = |delta| < dz_half: inside the dead zone the PFD gives no pulse and the logic sees dz = 1.

    Source: same dissertation, section 4.1.2 (the hand-over from frequency to phase acquisition).
    """
    return abs(delta_s) < dz_half_s


def helper_charge(delta_s, dz_half_s, q_helper_c):
    """Q = 0 inside the dead zone, else +Q_helper when div is late (up: the VCO is slow), -Q_helper when early.

    Source: same dissertation, section 2.4.3 (the charge pump turns up or down into the tuning voltage;
    here each pulse is a fixed charge) and section 4.1.2 (acquisition aid).
    """
    if in_dead_zone(delta_s, dz_half_s):
        return 0.0
    return q_helper_c if delta_s > 0 else -q_helper_c
