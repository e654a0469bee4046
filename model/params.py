"""The loop model's parameters: one record of measured figures, in SI units.

benches/model.py measures every field from block simulations at its corner (and writes the record into its
own run folder with to_json); the model itself tunes nothing. Params.typical() gives first-cut typical
figures (docs/design.md, typical corner) for the tests and for the logic bench, which runs with no corner.
"""

import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path


class ParamsError(ValueError):
    """A parameter record that is missing, garbled or out of its physical range."""


@dataclass
class Params:
    # reference and ratio
    f_ref: float = 250e6             # Hz
    ratio: int = 32                  # 32 (8.0 GHz) or 31 (7.75 GHz)
    # detector (cspd with the real refbuf and pulsegen)
    kpd_v_per_s: float = 2.5e9       # held differential output per second of VCO edge offset, at the lock point
    offset_s: float = 18e-12         # VCO edge offset where the held output crosses zero (untrimmed)
    hold_share: float = 0.64         # D: share of the reference period the OTA sees the held sample
    # OTA
    gm_s: float = 100e-6             # transconductance
    ota_pole_hz: float = 60e6        # first internal pole
    ota_imax_a: float = 12e-6        # output current limit (saturation)
    # loop filter on vctrl: R in series with C1, C2 in parallel (C2 includes the vco's control input)
    r_ohm: float = 5e3
    c1_f: float = 30e-12
    c2_f: float = 2e-12
    # oscillator
    varactor_pole_hz: float = 300e6  # vctrl to the varactor nodes (feed resistors and varactor capacitance)
    band_freq_hz: list = field(default_factory=list)  # 32 frequencies at v_ref_band, code 0 the highest
    v_ref_band: float = 0.6
    kvco_hz_per_v: object = 200e6    # one figure, or a list of 32 (per band)
    vctrl_min: float = 0.2
    vctrl_max: float = 1.0
    # helper (pfd + cp)
    dz_half_s: float = 180e-12       # dead-zone half-width
    q_helper_c: float = 300e-15      # charge of each helper pulse that survives the dead zone
    helper_delay_s: float = 2e-9     # from the ref4 edge to the centre of the pump's charge (the plant puts it at the edge)
    # preset (cp pre input)
    v_preset: float = 0.6
    r_preset_ohm: float = 5e3
    # vctrl leakage with the OTA and the pump off; positive discharges vctrl
    leak_a: float = 0.5e-9
    # where each figure came from (bench, corner), for the record
    source: str = "typical first cut (docs/design.md)"

    # ---- derived figures

    @property
    def f_target(self):
        return self.ratio * self.f_ref

    def kvco(self, band):
        """Kvco (Hz/V) of one band."""
        k = self.kvco_hz_per_v
        return float(k[band]) if isinstance(k, (list, tuple)) else float(k)

    def band_frequency(self, band, vctrl):
        """f = f_band + Kvco_band (vctrl - v_ref_band): the band table read at one control voltage."""
        return self.band_freq_hz[band] + self.kvco(band) * (vctrl - self.v_ref_band)

    # ---- the record

    @classmethod
    def typical(cls, ratio=32):
        """First-cut typical figures: 32 bands 40 MHz apart (code 0 the highest), 8.0 GHz in band 15 at
        0.5 V; detector, OTA, filter and helper at the loop's first-cut targets (Kpd 2.5 mV/ps, D 0.64, Gm
        100 uS, R 5 kohm, C1 30 pF, C2 2 pF, Kvco 200 MHz/V, dead zone 180 ps, 300 fC per helper pulse)."""
        bands = [8.62e9 - 40e6 * code for code in range(32)]
        return cls(ratio=ratio, band_freq_hz=bands)

    def validate(self):
        """Raise ParamsError unless every field is a finite number in its physical range."""
        numbers = {f.name: getattr(self, f.name) for f in dataclasses.fields(self)
                   if f.name not in ("band_freq_hz", "kvco_hz_per_v", "source", "ratio")}
        for name, value in numbers.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ParamsError(f"{name} = {value!r} is not a finite number")
        if self.ratio not in (31, 32):
            raise ParamsError(f"ratio = {self.ratio!r}: neither 31 nor 32")
        positive = ["f_ref", "kpd_v_per_s", "gm_s", "ota_pole_hz", "ota_imax_a", "r_ohm", "c1_f", "c2_f",
                    "varactor_pole_hz", "dz_half_s", "q_helper_c", "r_preset_ohm"]
        for name in positive:
            if numbers[name] <= 0:
                raise ParamsError(f"{name} = {numbers[name]!r} must be positive")
        if not 0 < self.hold_share <= 1:
            raise ParamsError(f"hold_share = {self.hold_share!r} must lie in (0, 1]")
        if not self.vctrl_min < self.vctrl_max:
            raise ParamsError("vctrl_min must lie below vctrl_max")
        if len(self.band_freq_hz) != 32 or not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0
                                                   for f in self.band_freq_hz):
            raise ParamsError(f"band_freq_hz needs 32 positive frequencies, has {len(self.band_freq_hz)}")
        k = self.kvco_hz_per_v
        ks = list(k) if isinstance(k, (list, tuple)) else [k]
        if len(ks) not in (1, 32) or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in ks):
            raise ParamsError(f"kvco_hz_per_v must be one positive figure or 32 ({k!r})")
        return self

    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ParamsError(f"{path}: not a parameter record ({error})") from None
        if not isinstance(data, dict):
            raise ParamsError(f"{path}: not a parameter record")
        names = {f.name for f in dataclasses.fields(cls)}
        unknown = set(data) - names
        missing = names - set(data) - {"source"}
        if unknown or missing:
            raise ParamsError(f"{path}: unknown fields {sorted(unknown)}, missing fields {sorted(missing)}")
        return cls(**data).validate()
