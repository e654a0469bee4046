# ebsampleclock

ebsampleclock is an 8.0 GHz (and 7.75 GHz) sampling-clock PLL for the 8 GS/s interleaved ADC of an
IHP SG13G2 receiver. It is a sub-sampling loop built on a charge-sampling phase detector: a transconductor
on the oscillator's differential output integrates charge onto sampling capacitors during a short pulse
cut from each 250 MHz reference edge, and an OTA turns the held sample into the control current of an RC
loop filter. The oscillator is a cross-coupled npn13G2 LC core with a 5-bit switched MIM bank and a MOS
varactor, its coil a pi model (Q = 10) outside the cell. A divider chain (CML /2, CML /2, TSPC /32 or /31)
and a tristate PFD with a small charge pump form a frequency helper whose dead zone hands the loop over to
the sampling detector. A gated CML buffer, its enable retimed at 8 GHz, drives the converter through
100 ohm differential. HBT blocks run from VCC = 2.5 V, CMOS from VDD = 1.2 V.

The datasheet for integrating it is [docs/datasheet.md](docs/datasheet.md): pins, modes, the start-up and
register sequence, power by block, how to connect supplies, reference and output, the limits of the design,
and every signed-off figure. Its top figures, worst over the tt, slow and fast corners (the drawn pulse
generator and detector extracted, every other block its schematic), from the clean-clone CI run of commit
9181707 (2026-12-22 00:41-01:12 UTC): locked frequency error in the closed transistor loop 1.29 ppm at tt, 0.97 ppm at
ratio 31, 0.83 ppm at slow and 3.00 ppm at fast (limit 10), each from a start 22.4-24.3 ps off the detector's
zero; power 33.5 mW at tt (limit 45 mW); reference spur -71.7 dBc at slow, read by the timing of the output's
crossings at 50 steps a cycle (its convergence in step was shown on an earlier tree: spur_convergence); the 32
bands reach 7.574 GHz or lower and 8.201 GHz or higher at every corner and temperature (7.70-8.05 GHz needed),
37.5 MHz smallest band overlap; the sampling window 52.1-86.0 ps at the detector (31-94 ps), 50.8-86.0 ps over
VDD 1.14-1.26 V and -40 to 105 C; detector gain at the lock point 1.62-3.23 mV/ps, 1.62 mV/ps or more at both
supply ends, and 1.29 mV/ps at slow with the drawn blocks' wiring doubled (at least 1.0). From the model on
the blocks' measured figures, with Kvco the tank's local slope at the lock voltage: bandwidth 4.56-7.66 MHz
over the six points (4-8 MHz), phase margin 71.0 degrees or more, integrated jitter 0.113-0.164 ps rms, 10
kHz-100 MHz (an estimate from .noise and simulated sensitivities; limit 1.5 ps); the model agrees with the
transistor loop's phase-step response to 10.6 / 6.5 / 10.5 % at tt / slow / fast (limit 20). Cold start
25.4-27.4 us and relock after standby 2.5-3.0 us at five of the six points, from the logic itself in Icarus
around the model; at fast the cold start takes 64.6 us (ratio 32) and the relock 43.5 us (ratio 31) for some
restart phases (limits 30 and 4 us: pending). `signoff/pending` lists every row not met, with its attempts.

![tuning curves](docs/tuning_curves.png)

![phase noise by source (estimate)](docs/phase_noise.png)

The lock transient of the transistor loop is further below (`docs/lock_transient.png`); the drawn pulse
generator and detector are `docs/layout_pulsegen.png` and `docs/layout_cspd.png`.

```
 ref_in 250 MHz
   |
 [refbuf]--ref_ck--[pulsegen]--samp,rst-->[cspd]--pd_p/n-->[ota]--+--vctrl--[lpf]
   |                                 ^ lp/ln              ^ota_en|
   +--ref4 (62.5 MHz)--+             |                           v
   |                   |        [coil]==[vco]<--band b0..b4-- (logic)
   |                   |             |  |
   |                   |             |  +--->[outbuf]--> clk_p/clk_n  (100 ohm diff)
   |                   |             v        ^out_en (retimed at 8 GHz)
   |                   |        [cmldiv2]->[cmldiv2]->[tspcdiv /31 or /32]--div 62.5 MHz--+
   |                   v                                                                  |
   |                 [pfd]<---------------------------------------------------------------+
   |                   | up, dn (dead zone), dz                                           |
   |                 [cp]--(small current into vctrl; off inside the dead zone)           |
   +--------------------------------------> [logic, clocked by div] <-------------------+
 [bias] feeds every analog block.
```

## Results

Every figure below is copied from the sign-off's `spec/values.csv` by `docs/make_results.py`; each line
names its run and whether it comes from the schematic, the model or an extracted layout. The table is that
of the whole sign-off run named in its first line; `make readme` writes it anew from the next one. Figures of
single blocks, each with its bench, are in `docs/design.md` ("Loop parameters") and in the notes.

The run named in the table's first line is the sign-off inside the clean-clone CI run of commit 9181707
(`.ci/run`, this machine's 8 cores; docs/notes/ci_time.md). It ended SIGNOFF OPEN, its four faults caught, and
signoff/ebsc_sampler.toml SIGNOFF PASS: what failed stands in `signoff/pending` (cold start at fast ratio 32 and
relock at fast ratio 31, the standby bench not built).

<!-- results:begin -->
Generated by docs/make_results.py. Run: signoff run ebsampleclock, verdict SIGNOFF OPEN, commit 9181707, 2026-12-22 01:10 UTC; values from build/signoff/ebsampleclock/spec/values.csv; each row's status from the run's report.json. Margin: distance inside the limit, in the row's unit (negative: outside). Rows with no value were not measured in that run.

| row | figure | corner/conditions | limit | value | unit | margin | status | source |
|---|---|---|---|---|---|---|---|---|
| tuning_low | vco.fmin_ghz | tt temp=-40 | max 7.7 | 7.20217 | GHz | 0.498 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | tt temp=27 | max 7.7 | 7.19699 | GHz | 0.503 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | tt temp=105 | max 7.7 | 7.18993 | GHz | 0.51 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | slow temp=-40 | max 7.7 | 6.88806 | GHz | 0.812 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | slow temp=27 | max 7.7 | 6.87979 | GHz | 0.82 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | slow temp=105 | max 7.7 | 6.8702 | GHz | 0.83 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | fast temp=-40 | max 7.7 | 7.5735 | GHz | 0.127 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | fast temp=27 | max 7.7 | 7.5694 | GHz | 0.131 | met | schematic, pulsegen and cspd extracted |
| tuning_low | vco.fmin_ghz | fast temp=105 | max 7.7 | 7.56352 | GHz | 0.136 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | tt temp=-40 | min 8.05 | 8.56979 | GHz | 0.52 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | tt temp=27 | min 8.05 | 8.56293 | GHz | 0.513 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | tt temp=105 | min 8.05 | 8.55093 | GHz | 0.501 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | slow temp=-40 | min 8.05 | 8.21906 | GHz | 0.169 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | slow temp=27 | min 8.05 | 8.21182 | GHz | 0.162 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | slow temp=105 | min 8.05 | 8.20132 | GHz | 0.151 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | fast temp=-40 | min 8.05 | 8.9679 | GHz | 0.918 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | fast temp=27 | min 8.05 | 8.95856 | GHz | 0.909 | met | schematic, pulsegen and cspd extracted |
| tuning_high | vco.fmax_ghz | fast temp=105 | min 8.05 | 8.94252 | GHz | 0.893 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | tt temp=-40 | min 1 | 57.8925 | MHz | 56.9 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | tt temp=27 | min 1 | 59.0807 | MHz | 58.1 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | tt temp=105 | min 1 | 59.0843 | MHz | 58.1 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | slow temp=-40 | min 1 | 37.5433 | MHz | 36.5 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | slow temp=27 | min 1 | 41.2522 | MHz | 40.3 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | slow temp=105 | min 1 | 45.6409 | MHz | 44.6 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | fast temp=-40 | min 1 | 71.3483 | MHz | 70.3 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | fast temp=27 | min 1 | 68.1792 | MHz | 67.2 | met | schematic, pulsegen and cspd extracted |
| band_overlap | vco.overlap_min_mhz | fast temp=105 | min 1 | 63.3023 | MHz | 62.3 | met | schematic, pulsegen and cspd extracted |
| lock_typical | loop.freq_error_ppm | tt | max 10 | 1.28827 | ppm | 8.71 | met | schematic, pulsegen and cspd extracted |
| lock_corners | loop.freq_error_ppm | tt | max 10 | 1.28827 | ppm | 8.71 | met | schematic, pulsegen and cspd extracted |
| lock_corners | loop.freq_error_ppm | slow | max 10 | 0.829154 | ppm | 9.17 | met | schematic, pulsegen and cspd extracted |
| lock_corners | loop.freq_error_ppm | fast | max 10 | 3.00002 | ppm | 7 | met | schematic, pulsegen and cspd extracted |
| lock_start_error | loop.start_error_ps | tt | min 20 | 24.3228 | ps | 4.32 | met | schematic, pulsegen and cspd extracted |
| lock_start_error | loop.start_error_ps | slow | min 20 | 23.6689 | ps | 3.67 | met | schematic, pulsegen and cspd extracted |
| lock_start_error | loop.start_error_ps | fast | min 20 | 22.4446 | ps | 2.44 | met | schematic, pulsegen and cspd extracted |
| lock_ratio31 | loop.freq_error_ppm | tt ratio=31 | max 10 | 0.966178 | ppm | 9.03 | met | schematic, pulsegen and cspd extracted |
| power | loop.power_mw | tt | max 45 | 33.5139 | mW | 11.5 | met | schematic, pulsegen and cspd extracted |
| ref_spur | loop.ref_spur_dbc | slow | max -42 | -71.6818 | dBc | 29.7 | met | schematic, pulsegen and cspd extracted |
| ref_spur_stretch | loop.ref_spur_dbc | slow | max -45 | -71.6818 | dBc | 26.7 | stretch | schematic, pulsegen and cspd extracted |
| glitch | outbuf.min_pulse_pct | tt | min 45 | 49.5965 | % | 4.6 | met | schematic |
| glitch | outbuf.min_pulse_pct | slow | min 45 | 49.1702 | % | 4.17 | met | schematic |
| glitch | outbuf.min_pulse_pct | fast | min 45 | 49.6695 | % | 4.67 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 1 | min 45 | 48.2973 | % | 3.3 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 2 | min 45 | 49.0539 | % | 4.05 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 3 | min 45 | 48.3055 | % | 3.31 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 4 | min 45 | 49.7331 | % | 4.73 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 5 | min 45 | 48.9399 | % | 3.94 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 6 | min 45 | 48.3037 | % | 3.3 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 7 | min 45 | 49.367 | % | 4.37 | met | schematic |
| glitch_mismatch | outbuf.min_pulse_pct | tt sample 8 | min 45 | 49.6473 | % | 4.65 | met | schematic |
| detector_gain | cspd.kpd_mv_per_ps | tt | quoted | 2.51277 | mV/ps |  | stretch | schematic, pulsegen and cspd extracted |
| detector_gain | cspd.kpd_mv_per_ps | slow | quoted | 1.61618 | mV/ps |  | stretch | schematic, pulsegen and cspd extracted |
| detector_gain | cspd.kpd_mv_per_ps | fast | quoted | 3.22642 | mV/ps |  | stretch | schematic, pulsegen and cspd extracted |
| detector_offset | cspd.offset_ps | tt | quoted | 13.6496 | ps |  | stretch | schematic, pulsegen and cspd extracted |
| detector_offset | cspd.offset_ps | slow | quoted | 12.021 | ps |  | stretch | schematic, pulsegen and cspd extracted |
| detector_offset | cspd.offset_ps | fast | quoted | 13.1952 | ps |  | stretch | schematic, pulsegen and cspd extracted |
| detector_offset_sigma | cspd.offset_ps | tt, sigma of 8 samples | quoted | 0.894074 | ps |  | stretch | schematic, pulsegen and cspd extracted |
| detector_gain_wire2x | wire2x.kpd_mv_per_ps | slow | quoted | 1.29428 | mV/ps |  | stretch | schematic, pulsegen and cspd extracted, wire capacitance doubled |
| detector_gain_wire2x_floor | wire2x.kpd_mv_per_ps | slow | min 1 | 1.29428 | mV/ps | 0.294 | met | schematic, pulsegen and cspd extracted, wire capacitance doubled |
| jitter | model.jitter_rms_ps | tt ratio=31 | max 1.5 | 0.128681 | ps | 1.37 | met | model |
| jitter | model.jitter_rms_ps | tt ratio=32 | max 1.5 | 0.127254 | ps | 1.37 | met | model |
| jitter | model.jitter_rms_ps | slow ratio=31 | max 1.5 | 0.163549 | ps | 1.34 | met | model |
| jitter | model.jitter_rms_ps | slow ratio=32 | max 1.5 | 0.15656 | ps | 1.34 | met | model |
| jitter | model.jitter_rms_ps | fast ratio=31 | max 1.5 | 0.119149 | ps | 1.38 | met | model |
| jitter | model.jitter_rms_ps | fast ratio=32 | max 1.5 | 0.112705 | ps | 1.39 | met | model |
| jitter_stretch | model.jitter_rms_ps | tt ratio=31 | max 1.1 | 0.128681 | ps | 0.971 | stretch | model |
| jitter_stretch | model.jitter_rms_ps | tt ratio=32 | max 1.1 | 0.127254 | ps | 0.973 | stretch | model |
| jitter_stretch | model.jitter_rms_ps | slow ratio=31 | max 1.1 | 0.163549 | ps | 0.936 | stretch | model |
| jitter_stretch | model.jitter_rms_ps | slow ratio=32 | max 1.1 | 0.15656 | ps | 0.943 | stretch | model |
| jitter_stretch | model.jitter_rms_ps | fast ratio=31 | max 1.1 | 0.119149 | ps | 0.981 | stretch | model |
| jitter_stretch | model.jitter_rms_ps | fast ratio=32 | max 1.1 | 0.112705 | ps | 0.987 | stretch | model |
| bandwidth | model.bandwidth_mhz | tt ratio=31 | 4 to 8 | 7.12128 | MHz | 0.879 | met | model |
| bandwidth | model.bandwidth_mhz | tt ratio=32 | 4 to 8 | 6.01537 | MHz | 1.98 | met | model |
| bandwidth | model.bandwidth_mhz | slow ratio=31 | 4 to 8 | 4.55725 | MHz | 0.557 | met | model |
| bandwidth | model.bandwidth_mhz | slow ratio=32 | 4 to 8 | 4.55654 | MHz | 0.557 | met | model |
| bandwidth | model.bandwidth_mhz | fast ratio=31 | 4 to 8 | 7.04706 | MHz | 0.953 | met | model |
| bandwidth | model.bandwidth_mhz | fast ratio=32 | 4 to 8 | 7.65534 | MHz | 0.345 | met | model |
| phase_margin | model.phase_margin_deg | tt ratio=31 | min 50 | 71.3934 | deg | 21.4 | met | model |
| phase_margin | model.phase_margin_deg | tt ratio=32 | min 50 | 72.5946 | deg | 22.6 | met | model |
| phase_margin | model.phase_margin_deg | slow ratio=31 | min 50 | 74.2119 | deg | 24.2 | met | model |
| phase_margin | model.phase_margin_deg | slow ratio=32 | min 50 | 74.2127 | deg | 24.2 | met | model |
| phase_margin | model.phase_margin_deg | fast ratio=31 | min 50 | 71.6042 | deg | 21.6 | met | model |
| phase_margin | model.phase_margin_deg | fast ratio=32 | min 50 | 71.0384 | deg | 21 | met | model |
| cold_start | model.cold_start_us | tt ratio=31 | max 30 | 27.141 | us | 2.86 | pending | model |
| cold_start | model.cold_start_us | tt ratio=32 | max 30 | 27.402 | us | 2.6 | pending | model |
| cold_start | model.cold_start_us | slow ratio=31 | max 30 | 25.3901 | us | 4.61 | pending | model |
| cold_start | model.cold_start_us | slow ratio=32 | max 30 | 26.938 | us | 3.06 | pending | model |
| cold_start | model.cold_start_us | fast ratio=31 | max 30 | 26.4476 | us | 3.55 | pending | model |
| cold_start | model.cold_start_us | fast ratio=32 | max 30 | 64.554 | us | -34.6 | pending | model |
| relock | model.relock_us | tt ratio=31 | max 4 | 2.602 | us | 1.4 | pending | model |
| relock | model.relock_us | tt ratio=32 | max 4 | 3.034 | us | 0.966 | pending | model |
| relock | model.relock_us | slow ratio=31 | max 4 | 2.858 | us | 1.14 | pending | model |
| relock | model.relock_us | slow ratio=32 | max 4 | 2.538 | us | 1.46 | pending | model |
| relock | model.relock_us | fast ratio=31 | max 4 | 43.546 | us | -39.5 | pending | model |
| relock | model.relock_us | fast ratio=32 | max 4 | 2.778 | us | 1.22 | pending | model |
| agreement | agreement.step_error_pct | tt | max 20 | 10.633 | % | 9.37 | met | model and schematic, pulsegen and cspd extracted |
| agreement | agreement.step_error_pct | slow | max 20 | 6.48469 | % | 13.5 | met | model and schematic, pulsegen and cspd extracted |
| agreement | agreement.step_error_pct | fast | max 20 | 10.4875 | % | 9.51 | met | model and schematic, pulsegen and cspd extracted |
| logic_bench | logic.unlisted_failures | tt | max 0 | 0 |  | 0 | met | RTL with model |
| logic_cases | logic.cases | tt | min 10 | 75 |  | 65 | met | RTL with model |
| logic_listed_misses | logic.listed_misses | tt | quoted | 6 |  |  | stretch | RTL with model |
| reset_unknown | reset.unknown_bits | tt | max 0 | 0 |  | 0 | met | RTL |
| reset_checked | reset.checked_bits | tt | min 16 | 24 |  | 8 | met | RTL |
| flow_route | flow.route_violations | tt | max 0 | 0 |  | 0 | met | digital layout |
| flow_antenna | flow.antenna_violations | tt | max 0 | 0 |  | 0 | met | digital layout |
| flow_setup | flow.setup_slack_ns | tt | min 0 | 0.1536 | ns | 0.154 | met | digital layout |
| flow_hold | flow.hold_slack_ns | tt | min 0 | 0.1116 | ns | 0.112 | met | digital layout |
| flow_derate | flow.derate_pct | tt | min 5 | 5 | % | 0 | met | digital layout |
| ref_spur_wire2x | wire2x.ref_spur_dbc | | quoted | not measured | dBc | | stretch | schematic, pulsegen and cspd extracted, wire capacitance doubled |
| ref4_spur | loop.ref4_spur_dbc | | max -60 | not measured | dBc | | stretch | schematic, pulsegen and cspd extracted |
| standby_power | standby_op.power_uw | | max 200 | not measured | uW | | pending | schematic, pulsegen and cspd extracted |
<!-- results:end -->

## What stands and what does not

Every analog block of the diagram is a transistor schematic under `cells/`, drawn for reading (signal left
to right, supplies at top and bottom, devices joined by wires; tests/test_schematic_devices.py holds each
netlist to its device list), whose header gives the topology and the reason for each size;
`spice/ebsc_analog.spice` wires them. The blocks were repaired after the first closed loop did not lock (each
failure, its cause and fix in `docs/notes/`): an OTA whose mirrors stay biased while it is disabled; a pulse
generator whose window is biased from the bias cell, with a flat top and the reset timed from the rising
reference edge; a detector whose pair always conducts; a helper whose every surviving pulse is a fixed
charge; a refbuf whose /4 is reset from rst_n; an oscillator with AC-coupled core bases and a
process-compensated tail; an output buffer of HBTs; and a loop
filter (R 5.7 kohm, C1 80 pF). The CMOS cells (tspcdiv, pfd, cp, refbuf) are the project's own TSPC and
static flip-flops.

The pulse generator and the detector are drawn in Magic (`layout/pulsegen.tcl`, `layout/cspd.tcl`, built by
`make layout`; pictures docs/layout_pulsegen.png and docs/layout_cspd.png). They are signed off on their
extracted layouts by `signoff/ebsc_sampler.toml` (DRC clean, LVS matched, window and detector gain met, a
layout fault caught by LVS), and the main configuration simulates them extracted in every bench that holds
them: the closed loop, the model, agreement and `wire2x`, which doubles their extracted wire capacitance.
Their schematics carry no estimated wire loads (the extraction gives the wiring); alone they give a window
within 5 % and a detector gain within 10 % of the extracted cells (docs/design.md, "Wire loads").

The closed loop is simulated whole, as transistors, by `benches/loop.py`, 250 ns at one constant step of 50
per VCO cycle. Its preset is stepped to the tank deck's own zero by tank runs, then corrected on the loop deck's
own holdover runs (the first step by the tank runs' local slope at the preset, every later one by the secant of
the holdover runs), the start is placed 12 ps
early, and the bench prints the signed error of its last four 16-cycle windows, unwraps the phase and fails
on a cycle slip, and fails before the closed-loop run where the preset lies more than 50 ppm off. Where
ngspice finds no DC operating point for the loop deck, the bench starts it from a power-up run at the run's
own settings, with the preset and the detector's reset level held, whose last state is forced as the initial
solution (docs/notes/loop_operating_point.md). The closed-loop and model benches simulate the cells with
the extracted blocks' parallel MOS fingers merged into one instance each (benches/netmerge.py: exact, the
figures agree within 0.023 %, 12 % less processor time for the closed loop and 31 % for the model bench;
docs/notes/extracted.md). The reference spur is read from the timing of the output's crossings and is shown
converged at 50 steps per cycle (-72.2 dBc at slow against -72.44 at 100 steps; docs/notes/loop_lock.md).
The sampled loop model is in `model/` with its bench `benches/model.py`, and `agreement` compares it with the
first 150 ns of the loop bench's own closed-loop run. After a standby the logic steps the divider onto ref4
before the helper pulls in; the `standby` bench shows standby and wake on transistors (docs/notes/standby.md),
and `make loop-relock` runs the closed loop from standby's state (docs/notes/loop_lock.md).

The control logic `rtl/ebsc_ctrl.sv` has a cocotb bench around the model (`tb/run_logic.py`, whose figures
are cocotb's own results) on the model bench's measured parameters at slow, tt and fast
(tests/cases/logic_params.txt, from its generator tb/make_logic_params.py), and an Icarus reset test
(`tb/run_reset.py`). Once locked the helper's pump is off and dz no longer counts, loss of lock being a
frequency slip of div against ref4; two failed handovers in a row end in FAIL with cal_fail; a watchdog
clocked by ref4 raises cal_fail when div is missing (docs/notes/logic.md). The model's cold start and relock
are the logic itself in Icarus closed around the model (tb/run_sequence.py). The logic goes through the kit's
stock OpenROAD flow (`flow/run.sh`, bench `flow`, `make flow`), with the ALIGN sample of ref4 bounded in the
SDC against div's clock-tree latency (docs/notes/flow.md). Five faults are planted and listed
(`tests/faults/`): the logic's band-search sign, the outbuf's second latch on the wrong clock phase, the loop
filter's C1 drawn with one unit (phase margin), the loop filter's zero resistor at half its length
(bandwidth), and the drawn detector's tail one unit short (LVS).

The model reads the oscillator's gain where the loop works: Kvco is the tank's local slope at the lock
voltage (not the chord over 0.45-0.75 V, which is 0.71x to 1.38x of it on the rippled curve), and the
agreement's plant takes the transistor loop's own local slope at its preset, which locks 38-50 mV higher
than the circuit at the closed-loop bench's 50 steps a cycle (docs/notes/model.md section 19).

Known limits (details in the notes and in `signoff/pending`):
- the cold start takes 64.6 us at fast, ratio 32, for one restart phase of eight (limit 30): its first band
  search ends in a band whose lock voltage lies 52 mV above the control range's bottom, where the helper's
  clipped pulses do not hand over, and the second search locks (ebsampleclock:spec:cold_start,
  docs/notes/model.md section 19);
- at VDD 1.14 V the drawn detector steers its tail fully only with the window's length: with fast transistors
  at -40 C its gain is 1.95 mV/ps (sampler sign-off, extracted, 2026-12-21), and 1.37 mV/ps with the pulse
  generator's bias current 10 % high (hand run of the cspd bench's circuit, extracted, 2026-12-21;
  cspd_low_vdd_steering, docs/notes/pulsegen.md);
- the relock from the logic itself takes 43.5 us at fast, ratio 31, at some restart phases (limit 4): after
  ALIGN each helper pulse swings vctrl rail to rail and no run of 32 dz samples comes (ebsampleclock:spec:relock,
  helper_edge_stall); the ref/4 sideband is not shown converged in step (spur_convergence);
- the VCO's Kvco ripples 1.7-2.4x in the target band (kvco_ripple) and falls under 150 MHz/V above 0.8 V of
  vctrl; the OTA's output resistance falls below 10 Mohm under 0.31-0.42 V of vctrl, by corner (ota_rout_low);

## Set-up and use

On a fresh machine with the kit (`$PDK_ROOT`), ngspice, xschem, Icarus, Yosys and `signoff`:

    make signoff     # the main job: builds the netlists from the schematics and runs the sign-off
    make test        # the tests: unit tests, then `signoff run` on every configuration in signoff/

Both install the Python packages that the project imports into `build/venv` first (`make setup`).
`.ci/run` does the same from a clean tree, with the apt packages it needs, and prints `signoff/pending`.
The two configurations run at once, each into build/signoff-NAME.log, printed when both have ended. Every
bench simulates what it reads, every time: no bench takes a run or a figure that another bench made (agreement
simulates its own block runs and closed loop, and each planted fault reruns its benches whole).
Other targets: `make bench-NAME` (one bench at tt), `make logic`, `make reset`, `make synth-logic`, `make flow`,
`make loop-long` (the closed loop 400 ns at tt), `make loop-spur-check` (the closed loop at slow at 100 steps per
VCO cycle, to show the spur converged in step), `make wire2x-loop` (the wire2x bench with its closed loop on the
doubled wiring),
`make layout` (the drawn blocks: build/gds/CELL.gds from each Magic script layout/CELL.tcl, which Magic,
KLayout and the kit's PCells build; `make signoff` runs it too). The drawn blocks are signed off on their
extracted layouts by `signoff/ebsc_sampler.toml`; a picture of each is in docs/ (docs/plot_layout.py).

`signoff` is a tool that the project needs: it judges every row of the specification. Only its last line
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of what is not met yet.

How long CI takes (measured: `.ci/run` on clean clones under `/usr/bin/time`, this machine's 8 cores):
commit 3d3a11c (2026-12-20 18:45 to 20:14 UTC) 88.5 minutes and 463 processor-minutes; commit 1beb849
(2026-12-21 00:45 to 01:50 UTC) 65.0 minutes and 353 processor-minutes: set-up and unit tests 1.5 minutes,
the main configuration's spec stage 53.7 (its four closed-loop benches 37.4-45.9 processor-minutes each, the
critical path, started at once with the other jobs and run at a raised scheduling priority) and its fault
stage 9.7. That run ended SIGNOFF FAIL on its fault stage alone (the half-resistor fault's model run at fast
ratio 31 exited non-zero on a seed with no lock flag; fixed in the model bench since, docs/notes/ci_time.md).
The CI run of commit b689319 (2026-12-21 01:57 to 03:05 UTC) took 67.2 minutes and 406 processor-minutes.
The CI run of commit 9181707 (2026-12-22 00:40:50 to 01:11:36 UTC, alone on the machine) took 30.8 minutes and
193 processor-minutes and ended SIGNOFF OPEN (signoff/ebsc_sampler.toml SIGNOFF PASS): its four closed-loop
benches took 19.3-28.5 minutes each (tt ratio 31 with its closed loop run again without settling stops,
docs/notes/loop_lock.md). With the run cache removed (commit 57cc118: every bench simulates what it reads), the
CI run of commit ff6bedf (2026-12-22 01:19:16 to 02:09:37 UTC, alone on the machine) took 50.4 minutes and 289
processor-minutes, ended SIGNOFF OPEN on the same three pending rows and gave every value of the run of commit
9181707 to the last digit (the figures above); its spec stage took 41.4 minutes, its fault stage 8.0. At that
processor time a 2-core machine would need about 2.4 hours, over CI's 120 minutes (an estimate, not a run).

The lock transient at tt, ratio 32 (`docs/lock_transient.png`, drawn by `docs/plot_lock.py` from the loop
bench's run at tt in the clean-clone CI run of commit 9181707, 2026-12-22; schematic, pulsegen and cspd
extracted): the phase of the VCO edge against each sampling instant, from 11.8 ps early to the detector's
lock point 12.6 ps late with no slip, and vctrl with the helper's dead-zone flag. That run read 1.29 ppm over
its last 16 cycles (the windows before it -5.2, -11.2 and -20.8 ppm: still settling), a 24.3 ps start and
33.5 mW.

![lock transient](docs/lock_transient.png)

## Power budget (typical corner, locked, 100 ohm differential load)

The budget that the blocks were sized to, and each block's supply current in the closed transistor loop at
tt, ratio 32 (bench power, `benches/power.py`: a 0 V source in every block's supply pins; schematic,
2026-12-20, run on the tree before the drawn blocks entered the main configuration; its total, 32.97 mW,
matches the loop bench's loop.power_mw). docs/datasheet.md has the same table.

| block | supply | budget | measured |
|---|---|---|---|
| vco core (through the coil's centre tap) and its bank and bias | VCC, VDD | 3.0 mA, 7.5 mW | 3.28 + 0.22 mA VCC, 0.05 mA VDD |
| cmldiv2, 8 -> 4 GHz | VCC | 2.2 mA, 5.5 mW | 1.43 mA |
| cmldiv2, 4 -> 2 GHz | VCC | 2.2 mA, 5.5 mW | 1.42 mA |
| outbuf (retiming, gate, output into 100 ohm) | VCC | 6.0 mA, 15.0 mW | 5.04 mA |
| cspd | VCC, VDD | 1.0 mA, 2.5 mW | 0.72 mA VCC, 0.03 mA VDD |
| ota | VCC | 0.3 mA, 0.8 mW | 0.12 mA |
| bias (core and its outputs) | VCC, VDD | 0.6 mA, 1.4 mW | 0.35 mA VCC, 0.16 mA VDD |
| tspcdiv | VDD | 1.0 mA, 1.2 mW | 0.56 mA |
| refbuf, pulsegen, pfd, cp | VDD | 1.0 mA, 1.2 mW | 0.47 mA (0.04, 0.18, 0.01, 0.24) |
| **total** | | **40.6 mW** (limit 45 mW) | **32.97 mW** (12.58 mA VCC, 1.28 mA VDD) |

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | xschem leaf schematics and symbols, one block a file (header: topology and sizes) |
| `spice/` | hand-written SPICE above the leaves: `ebsc_analog.spice` wires every analog block |
| `benches/` | ngspice decks and their scripts; `measure.py` holds the project's measurements; `loop.py` the closed loop; `model.py` the model's bench; `behavioural/` holds stand-ins used only as a bench aid |
| `model/` | the sampled z-domain loop model (Python), one file per part of the loop |
| `rtl/`, `tb/` | the control logic and its cocotb and Icarus benches |
| `signoff/` | the sign-off configuration, the locked limits copy, `pending` |
| `tests/` | unit tests, `tests/cases/` (inputs the project writes), `tests/fixtures/`, `tests/faults/` (planted faults) |
| `docs/` | `design.md` (contract between blocks), notes on design failures in `docs/notes/` |
