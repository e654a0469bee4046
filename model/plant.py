"""The analog loop in time, as the logic sees it: the interface that the logic bench (tb/) drives.

Plant(params, band, vctrl, phase_s, seed).step(dt, ctl) advances the analog state by dt seconds,
reference edge by reference edge:
- at each reference edge (when the reference is there and the VCO runs) the detector samples the VCO
  edge offset dt = -wrap(e) / f (e: VCO phase against ratio x reference phase, in VCO cycles) and holds
  v = held_output(dt) for the hold share D of the period; the OTA (when enabled) drives
  clip(Gm v, +-Imax) through its pole into the loop filter for that share, and nothing for the rest;
- at every fourth edge (ref4) the helper compares div with ref4: outside the dead zone, and with the
  pump enabled, it puts its fixed charge on vctrl at the edge; dz tells whether that cycle was inside the
  dead zone. The record's helper_delay_s (benches/model.py measures it: the charge's centre in time after
  the ref4 edge, 5.4 ns below and 6.7 ns above the dead zone at tt, ratio 32, 2026-12-20) is not applied:
  the pump acts only outside the dead zone, during acquisition, where its charge arriving 6 ns later
  shifts a pull-in of microseconds by 6 ns; in lock the pump gives no charge;
- between edges the filter, OTA pole and varactor feed run exactly (filter.discretise) and the VCO
  integrates its frequency (oscillator.phase_cycles);
- vctrl stays inside the control range vctrl_min..vctrl_max (the OTA's output range);
- standby (vco_en = bias_en = 0): no VCO, no OTA, no pump; vctrl and C1 discharge by leak_a (which flows
  always, positive out of vctrl); the VCO restarts with a phase drawn from the seeded generator, and so
  does the divider against ref4.
Every parameter comes from the record (model/params.py); nothing here is tuned.
"""

import math

import numpy as np

from . import detector, filter as lpf, helper, oscillator
from .params import Params

DEFAULT_CTL = {"band": 16, "vco_en": 1, "bias_en": 1, "ota_en": 1, "cp_en": 1, "pre_en": 0, "sel31": 0,
               "ref_hz": 250e6}


class Plant:
    def __init__(self, params, band=16, vctrl=0.6, phase_s=0.0, seed=1):
        self.p = params.validate() if isinstance(params, Params) else Params(**params).validate()
        self.rng = np.random.default_rng(seed)
        self.t = 0.0
        # x = [i_ota, vctrl, v_c1, v_var]: settled at vctrl
        self.x = np.array([0.0, vctrl, vctrl, vctrl])
        self.band = band
        self.ratio = self.p.ratio
        f0 = self.p.band_frequency(band, vctrl)
        self.e = -phase_s * f0                      # VCO cycles against ratio x reference cycles
        self.h = -phase_s * f0 / (4 * self.ratio)   # div cycles against ref4 cycles
        self.running = True
        self.next_edge = 0.0                        # time of the next reference edge
        self.edge_count = 0                         # edges since the start; ref4 edges are count % 4 == 0
        self.hold_end = -1.0
        self.v_held = 0.0
        self.dz = 0
        self.last_dt = phase_s
        self.ref_hz = None                          # None: not started, the first edge comes at t = 0
        self._cache = {}

    # ---- the logic's view

    def step(self, dt, ctl):
        c = dict(DEFAULT_CTL)
        c.update(ctl)
        self.band = int(c["band"])
        if not 0 <= self.band <= 31:
            raise ValueError(f"band {self.band} outside 0..31")
        ratio_before = self.ratio
        self.ratio = 31 if c["sel31"] else 32
        on = bool(c["bias_en"]) and bool(c["vco_en"])
        if on and not self.running:                 # restart: an arbitrary phase of the VCO and divider
            self.e = self.rng.uniform(-0.5, 0.5)
            self.h = (self.e + self.rng.integers(0, 4 * self.ratio)) / (4 * self.ratio)
        if self.ratio != ratio_before:
            self._snap_divider()
        self.running = on
        ref_hz = float(c["ref_hz"])
        if ref_hz <= 0:
            self.next_edge = math.inf
            self.dz = 0
        elif self.ref_hz is None:
            self.next_edge = self.t
        elif self.ref_hz <= 0 or not math.isfinite(self.next_edge):
            self.next_edge = self.t + 1.0 / ref_hz
        self.ref_hz = max(ref_hz, 0.0)
        ota = bool(c["ota_en"]) and bool(c["bias_en"])
        pump = bool(c["cp_en"]) and bool(c["bias_en"])
        g_pre = 1.0 / self.p.r_preset_ohm if c["pre_en"] else 0.0
        t_end = self.t + dt
        idle = not self.running
        while self.t < t_end - 1e-18:
            if self.next_edge <= self.t + 1e-18:
                self._edge(ota, pump)
                continue
            stop = min(t_end, self.next_edge)
            if idle:                                # no VCO, nothing to sample: one segment to the end (standby)
                n = 0
                if math.isfinite(self.next_edge) and t_end >= self.next_edge:
                    n = int((t_end - self.next_edge) * self.ref_hz) + 1
                self._run(t_end - self.t, 0.0, g_pre)
                self.edge_count += n
                self.next_edge += n / self.ref_hz if n else 0.0
                self.dz = 0 if n else self.dz
                continue
            if self.hold_end > self.t:
                stop = min(stop, self.hold_end)
            u = detector.ota_command(self.v_held, self.p.gm_s, self.p.ota_imax_a) \
                if (ota and self.hold_end > self.t) else 0.0
            self._run(stop - self.t, u, g_pre)
        f = self.frequency() if self.running else 0.0
        target = self.ratio * self.ref_hz
        locked = bool(self.running and self.ref_hz > 0 and abs(self.last_dt - self.p.offset_s) < 1e-12
                      and abs(f / target - 1) < 10e-6)
        return {"f_vco": float(f), "f_div": float(f / (4 * self.ratio)), "dz": int(self.dz and self.ref_hz > 0),
                "vctrl": float(self.x[lpf.VCTRL]), "phase_s": float(self.phase_s()), "locked": locked}

    def kick(self, phase_s):
        """A phase step: the VCO edge later by phase_s (for the loss-of-lock case)."""
        f = self.frequency() if self.running else self.p.f_target
        self.e -= phase_s * f
        self.h = helper.pfd_phase(self.h - phase_s * f / (4 * self.ratio))

    # ---- state read-outs

    def frequency(self):
        return oscillator.frequency(self.p, self.band, self.x[lpf.VVAR])

    def phase_s(self):
        """VCO edge against the reference sampling instant, seconds, in [-T/2, T/2)."""
        if not self.running:
            return 0.0
        f = self.frequency()
        return detector.wrap_offset(-self.e / f, 1.0 / f)

    # ---- internals

    def _edge(self, ota, pump):
        """One reference edge: the sample, its hold, and (every fourth edge) the helper."""
        self.t = self.next_edge
        period = 1.0 / self.ref_hz
        if self.running:
            f = self.frequency()
            dt = detector.wrap_offset(-self.e / f, 1.0 / f)
            self.last_dt = dt
            self.v_held = detector.held_output(dt, 1.0 / f, self.p.kpd_v_per_s, self.p.offset_s)
            if self.edge_count % 4 == 0:
                delta = helper.helper_error(self.h, f / (4 * self.ratio))
                self.dz = int(helper.in_dead_zone(delta, self.p.dz_half_s))
                if pump:
                    self.x[lpf.VCTRL] += helper.helper_charge(delta, self.p.dz_half_s, self.p.q_helper_c) / self.p.c2_f
        else:
            self.v_held = 0.0
            if self.edge_count % 4 == 0:
                self.dz = 0
        self.hold_end = self.t + self.p.hold_share * period
        self.edge_count += 1
        self.next_edge = self.t + period

    def _snap_divider(self):
        """Keep each div edge on a VCO edge: h 4N - e is a whole number of VCO cycles (the divider counts
        VCO cycles), taken to the nearest after the ratio changes."""
        n4 = 4 * self.ratio
        self.h = helper.pfd_phase((self.e + round(self.h * n4 - self.e)) / n4)

    def _steps(self, tau, g_pre):
        key = (round(tau * 1e16), g_pre)
        if key not in self._cache:
            a, b = lpf.state_matrices(self.p, g_pre)
            if len(self._cache) > 256:
                self._cache.clear()
            self._cache[key] = lpf.discretise(a, b, tau)
        return self._cache[key]

    def _run(self, tau, u, g_pre):
        """Advance the filter and the VCO phase by tau with the OTA command u held."""
        if tau <= 0:
            return
        phi, gamma, q, r = self._steps(tau, g_pre)
        w = np.array([u, g_pre * self.p.v_preset - self.p.leak_a])
        integral = q @ self.x + r @ w
        self.x = phi @ self.x + gamma @ w
        lo, hi = self.p.vctrl_min, self.p.vctrl_max
        if not lo <= self.x[lpf.VCTRL] <= hi:
            self.x[lpf.VCTRL] = min(hi, max(lo, self.x[lpf.VCTRL]))
        if self.running:
            cycles = oscillator.phase_cycles(self.p, self.band, tau, integral[lpf.VVAR])
            self.e = (self.e + cycles - self.ratio * self.ref_hz * tau + 0.5) % 1.0 - 0.5
            self.h = helper.pfd_phase(self.h + cycles / (4 * self.ratio) - self.ref_hz / 4 * tau)
        self.t += tau
