"""The VCO: a band table with its tuning curve (or one Kvco per band); its phase is the integral of its frequency."""


def frequency(p, band, v_var):
    """f = f_band(code) + s_code (F(v_var) - F(v_ref_band)) with F the measured tuning curve (or f_band +
    Kvco(code) (v_var - v_ref_band) without one): frequency rises with vctrl, code 0 the highest band.

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1.1 (the VCO as 2 pi
    K_VCO / s on the control voltage); "All-digital phase-locked loop for radio frequency synthesis",
    doctoral dissertation, Aalto University, 2014, section 5.2.1 (equation 5.11, K_vco a function of the
    control voltage).
    """
    return p.band_frequency(band, v_var)


def phase_cycles(p, band, tau, v_var_integral, v_var_start):
    """phi = integral of f dt = f(v0) tau + Kvco(v0) (integral(v_var dt) - v0 tau), in VCO cycles: over one
    step the frequency is linear in v_var with the tuning curve's slope at the step's start v0 (exact for a
    linear VCO and within one segment of the curve).

    Source: same thesis, section 3.1.1 (2 pi K_VCO / s: the VCO integrates Kvco x vctrl); same
    dissertation, section 5.2.1 (equation 5.11).
    """
    k = p.kvco(band, v_var_start)
    return frequency(p, band, v_var_start) * tau + k * (v_var_integral - v_var_start * tau)
