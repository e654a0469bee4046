"""The VCO: a band table with Kvco per band; its phase is the integral of its frequency."""


def frequency(p, band, v_var):
    """f = f_band(code) + Kvco(code) (v_var - v_ref_band): frequency rises with vctrl, code 0 the highest band.

    Source: "Charge-sampling DTC based fractional-N phase-locked loop with background DTC gain
    calibration", MSc thesis, Delft University of Technology, 2022, section 3.1.1 (the VCO as 2 pi
    K_VCO / s on the control voltage).
    """
    return p.band_frequency(band, v_var)


def phase_cycles(p, band, tau, v_var_integral):
    """phi = integral of f dt = (f_band - Kvco v_ref_band) tau + Kvco integral(v_var dt), in VCO cycles.

    Source: same thesis, section 3.1.1 (2 pi K_VCO / s: the VCO integrates Kvco x vctrl).
    """
    k = p.kvco(band)
    return (p.band_freq_hz[band] - k * p.v_ref_band) * tau + k * v_var_integral
