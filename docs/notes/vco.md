# vco and coil: design failures

All runs below are schematic, ngspice; hand runs in build/work areas unless a signoff command is named.

## Oscillation at 10-15 GHz (first cut)
- What failed: the first cut (coil 0.6 nH differential, 5-bit bank with a 16 fF unit, 300 fF varactor
  coupling, no fixed capacitance) oscillated at 10.2 to 15.4 GHz at tt instead of about 7.3 to 8.5 GHz.
- Cause: the capacitance on each side without a fixed capacitor was only about 0.38 pF (loads, HBTs,
  switches off, varactor through its coupling capacitor), against about 1.2 pF that the coil needs at 8 GHz.
- Fix: a fixed cap_cmim between lp and ln sets the band centre (Cfa/Cfb), and the coil was re-chosen
  (next note).

## Amplitude too low with 0.6 nH
- What failed: with 0.6 nH and the fixed capacitance added, the differential amplitude was 0.31 to 0.55 V
  peak at tt (lowest band, vctrl 0.2 V, the worst), under the 0.4 V of the contract.
- Cause: the MOS varactor with rfmode=1 has a Q of only 12 to 25 at 8 GHz (gate and substrate network of
  the RF model), and the on switches of the bank add loss in the low bands; with 3 mA of tail current the
  coil's 300 ohm parallel resistance was not enough.
- Fix: coil 0.7 nH differential (0.8 nH gave up to 0.81 V in the top band), bank switches twice as wide.
  Amplitude now 0.46-0.70 V at tt over all bands.

## Start-up kick forced 83 mA through the coil
- What failed: at fast, -40 C, no oscillation was measured: "The temperature limiting function received NaN"
  and then no crossings.
- Cause: .ic v(lp) = VCC + 0.15 V (and ln - 0.15 V) holds the operating point with 0.15 V across each coil
  half's 1.8 ohm, so the coil starts with 83 mA, five times the steady tank current; with uic it was worse
  (every other node starts at 0 V).
- Fix: .ic of 30 mV either side (about 19 mA per coil half, near the steady-state tank current), no uic.

## Tail current 2.1 mA slow, 3.6 mA fast
- What failed: the core current ranged from 2.1 mA (slow, 105 C) to 3.6 mA (fast, -40 C).
- Cause: the first enable pass device (lv PMOS 2 um) dropped 24 mV at slow with the tail's base current,
  and the tail (2 x Nx=10) ran at three times the reference's current density, so a temperature-dependent
  VBE difference (22 to 36 mV) subtracted from the 0.1 V across the degeneration.
- Fix: Mpass 20 um (drop under 3 mV), tail 4 x Nx=10 (density ratio 1.5). Now 2.55 to 3.17 mA over all
  nine corner and temperature points (benches/vco.sp, icore_ma).

## Varactor gate over the lv limit
- What failed: worst_lv_v = 1.33 V at tt (limit VDD + 10 % = 1.32 V) with the varactor gates AC-coupled to
  the tank and biased at 1.0 V, source and drain on vctrl.
- Cause: the gate swung about 0.28 V peak around its 1.0 V bias, against the grounded body.
- Fix: swapped the varactor's terminals: source and drain take the swing (coupled through Ccp/Ccn, held at
  vctrl through 10 kohm) and the gates sit on decoupled DC levels; Cc/(Cc + Cvar) about 0.6 to reduce the
  swing. worst_lv_v is 1.25 to 1.29 V over all points.

## Kvco peaked at 290 MHz/V in mid range
- What failed: with one gate level, the band holding 8.0 GHz tuned 114 MHz between vctrl 0.4 and 0.8 V
  (286 MHz/V) but only 9 MHz between 0.2 and 0.4 V.
- Cause: with the smaller swing on the varactor, its C-V step is sharp and centred near one vctrl.
- Fix: half of the varactor on vgh (about 1.17 V), half on vgl (about 0.75 V): about 190 MHz/V at mid range
  at tt, with the tuning spread over the whole control range.

## Bands moved up 8 % with the real loads
- What failed: with the real cspd, cmldiv2 and outbuf inputs in place of 60 fF per side each, the tuning
  range moved from 7.19-8.47 GHz to 7.61-9.16 GHz (signoff sim ... vco --corner tt --at temp=27).
- Cause: the three inputs present about 35 fF per side together, not 180 fF (their coupling capacitors are
  50-100 fF in series with small bases).
- Fix: Cfa/Cfb from 148 fF to 184 fF each. The range is now set for these loads: each further 10 fF per
  side of load moves the bands down by about 0.5 % (40 MHz).

## Bench: comparisons read as redirections
- What failed: the first bench runs ended with "ambiguous output redirect" and no figures.
- Cause: in an ngspice .control block, < and > are output redirections, not comparisons.
- Fix: lt, gt, le, ge, eq in every if and while.

## Bench: no operating point with the outbuf cell as a load
- What failed: with the outbuf cell (cells/outbuf.sch as it stands) on lp/ln, every point at fast (-40, 27
  and 105 C) and many at slow 105 C ended with "Transient op failed, timestep too small" (gmin and source
  stepping both failed); tt converged.
- Cause: not the vco: the outbuf alone, on an ideal 50 uA with lp/ln tied to VCC, has no DC solution at
  fast -40 C either (hand run, same models); without the outbuf the deck converges at every point.
- Fix (in the bench, for now): the outbuf input is an estimate, 16 fF of cap_cmim per side (its header gives
  about 15 fF), flagged in benches/vco.sp. The real cell went back in on 2026-12-20 (last section).

## Core saturated at fast with the bases on the collectors (repair of 2026-12-19)
- What failed: with each base DC-coupled to the opposite collector, the core saturated at fast, -40 C
  (forward base-collector 0.86 V, VCE down to 0.15 V, reruns of benches/vco.sp with waveforms saved), and
  +20 % of tail current moved the top band 147 MHz at fast 105 C: tail noise became phase noise.
- Cause: with direct coupling VCB = -(lp - ln), so the base-collector junction is forward by the whole
  differential amplitude (0.86 V at fast), seen in v(lp) - v(ln) against v(ce).
- Fix: Cc1/Cc2 (cmim 9x9 um) couple the bases, biased at vbb = 0.885 VCC through 3 kohm. Over the nine
  corner and temperature points (signoff sim ... vco --corner tt/slow/fast, 2026-12-19): forward VBC at most
  0.44 V, VCE of Q1/Q2 at least 0.43 V, largest VCE of any HBT 1.33 V; +20 % of ib moves the top band
  6.2 MHz at fast 105 C (hand run, benches/vco.sp reduced to that point, ib raised by a bench source).

## Amplitude 0.14-0.28 V in the low bands at slow after AC coupling
- What failed: with the AC-coupled core on the old tail (2.3 mA at slow 105 C), the lowest band at slow 105 C
  settled at 0.28 V after 3 ns (0.14 V at 1.6 ns; hand runs in build/work, envelope read in 0.5 ns windows).
- Cause: the tail current, not the coupling: the amplitude per mA of tail in that band is 0.15 V/mA above a
  0.5 mA threshold (two tail currents at each point), and the tail was ib x 51 at slow 105 C against ib x 69 at
  fast -40 C, with ib itself 44 against 56 uA (the bias cell's rppd). The ratio drifted because the tail's base
  current came out of the reference: er/Rr showed Qr's emitter current 8.9 uA below ib at slow 105 C (beta
  about 300) and 1.3 uA below at fast -40 C (beta about 2500).
- Fix: Qf beta helper; Qr's emitter resistor rhigh + rsil against rppd in the tail, sized from a resistor
  op run at the nine points so that ib x (rhigh + rsil)/rppd stays flat; tail units at the reference's
  density. Core current 3.34-3.59 mA over the nine points (op sweep and icore_ma); amplitude 0.424 to 0.783 V
  over all bands, corners and -40/27/105 C (amp_min_v/amp_max_v).

## Qr and Qf over BVCEO with the beta helper
- What failed: worst_vce_v = 1.55 V at tt and 1.68 V at fast -40 C (benches/vco.sp, hand and signoff runs).
- Cause: Qf's collector on VCC (VCE = VCC - VBE - 0.25 V) and Qr's collector on the ib pin (VCE = two VBE).
- Fix: Rx 10 kohm in Qr's collector; in Qf's collector first Rcf 8 kohm (Qf at 55 uA): still 1.49 V at
  fast 105 C, where Qf's current and so the drop were smallest (hand run printing each device's VCE). Then
  Rf 9.4 kohm (Qf at about 0.1 mA, set by nf/Rf so the drop follows nf) and Rcf 5.2 kohm: Qf's VCE 1.33 V at
  fast 105 C and 0.78 V (forward VBC 0.28 V) at slow -40 C; worst_vce_v 1.33 V over the nine points.

## Bench: trap bias, start-up and cost
- What failed: the oscillator bench ran trap at 2.5 ps (50 steps per cycle): frequencies about 1300 ppm
  (10 MHz) low; its .ic of +-30 mV across the tank forced 18.7 mA into each coil half at t = 0; 64 points
  of 2.4 ns took about 23 minutes per corner and temperature.
- Cause: trap's phase error on an LC tank falls as h^2 (period extrapolated to 125.018 ps); the .ic is a
  voltage across 1.6 ohm.
- Fix: each run measures the step error on the band holding 8.0 GHz at 2.5, 1.25 and 0.625 ps and corrects
  every frequency by it (step_corr_ppm 1318-1358 ppm, residual_ppm under 8 ppm); a 2 mA, 40 ps current
  pulse into lp starts the tank (amp_settle_pct under 4 %); codes other than 0, the five single bits
  and the checks 7, 15, 31 come from the bank's superposition in 1/f^2 (superpos_err_mhz under 2.6 MHz).
  A run now takes 4-6 minutes on one core.

## Varactor feed pole at 43.7 MHz
- What failed: Rsp/Rsn of 10 kohm against the varactor nodes made a pole at 43.7 MHz inside the loop
  (-7.5 deg at 5.8 MHz).
- Fix: 1.65 kohm (rppd 1/6.1 um): feed pole 245-313 MHz, control input 690-730 fF (feed_pole_mhz, cin_vctrl_ff).

## Kvco flat at the top of the control range (pending)
- What failed: in the band holding 8.0 GHz, the slope over 0.8-1.0 V is 29-136 MHz/V (kvco_8g0_min_mhz_per_v),
  under the 150 MHz/V of the contract; over 0.4-0.8 V it is 168-205 MHz/V.
- Cause (from the C-V placement, not yet from a waveform): the vgh pair's channel is nearly depleted once
  vctrl passes about vgh - Vth (with body effect) = 0.6-0.7 V, and vgh is already at 0.975 VDD; the lv gate
  limit keeps vgh from going higher.
- Fix: none yet. A third, thick-oxide (hv NMOS) varactor pair on a gate level from VCC would place a step
  near 0.9 V (guess, not simulated).

## Bench DC point fails at fast -40 C for some codes (pending)
- What failed: signoff sim ... vco --corner fast --at temp=-40 (2026-12-19): "Transient op failed,
  timestep too small, trouble with xbias.xq2" at 3 of 25 points (codes 1 and 8 at 1.0 V), then with
  .nodeset on ib and nf at 2 (codes 7 and 31 at 0.2 V), and with the bias core (b, c, g) added at 1
  (code 31 at 0.2 V); every other corner and temperature converged.
- Cause (guess, from the failing instance only): the bias cell's self-biased core loses its DC solution
  during gmin and source stepping now that its ib_vco output sits at 1.9 V (beta helper), outside the
  0.4-1.0 V pin range its header states. The vco cell alone converges at tt, slow and fast with en = 0
  and 1 (benches/vco_op.sp, op_fail = 0).
- Fix: none then (the nodesets were a bench aid, not a fix). The bench has since dropped the nodeset (last
  section): without it the 21 distinct points at fast -40 C converge (op sweep, 2026-12-19).

## The real outbuf on the tank (an earlier version of the output buffer)
- What failed: with that version of the outbuf cell in place of the 16 fF stand-in, every point at fast -40 C had no DC
  point (trouble with xbias.xq2), also with the nodesets; bias + coil + outbuf without the vco fails the
  same way (hand op runs in build/work). The stand-in stayed in benches/vco.sp until the last section below.

## Bench: no operating point for four transients at tt, 105 C
- What failed: in the whole sign-off run of 2026-12-19 (CI, schematic), the oscillator bench at tt,
  105 C found no operating point for four of its transients ("Transient op failed, timestep too small" after
  gmin and source stepping, "trouble with xbias.xq2"), so it printed no tuning figure there; the other eight
  corner and temperature points ran and met the tuning rows. Rerun by hand the same way
  (`signoff sim ... vco --corner tt --at temp=105`): codes 2 (0.2 and 1.0 V), 15 (1.0 V) and 31 (1.0 V).
- What the saved nodes showed (op-only copies of that run's deck, ngspice 45, sparse solver, 2026-12-19):
  - At a failing point every node of the deck is NaN in "Last Node Voltages", the bench's 1 kohm-fed
    inputs too; "The temperature limiting function received NaN" (a self-heating npn13G2) is printed before
    the first gmin stepping. xbias.xq2 is only the first HBT of the device list: it does not locate the fault.
  - The deck carried a fixed `.nodeset v(ib)=1.8 v(xvco.nf)=1.02 v(xbias.b)=0.80 v(xbias.c)=0.87
    v(xbias.g)=1.42`, the fast -40 C solution. The solution at tt 105 C (op of the same deck, code 4,
    0.2 V) is ib 1.650, nf 0.938, b 0.615, c 0.886, g 1.277 V: b 0.19 V and g 0.14 V off.
  - The state from which ngspice releases a nodeset (the same deck with those five nodes held by sources,
    code 2, 0.2 V, test copy): the bias core's Q1, whose base b is held 0.19 V above its point, sinks 0.85 mA
    out of the held node c (10 uA at its point), and the vco cell draws 4.6 mA from VCC against 3.49 mA. With
    the five nodes held at the tt 105 C values instead, the holders carry under 2 uA.
  - The 21 distinct operating points of the bench (codes 0, 1, 2, 4, 8, 16, 7, 15, 31 at 0.2 and 1.0 V, the
    8.0 GHz band at 0.4, 0.6, 0.8 V), op sweep of the deck at tt 105 C: 17 of 21 with the fixed nodeset (the
    four failures of the bench), 18 of 21 with the nodeset moved to the tt 105 C values, 21 of 21 without a
    nodeset. Without a nodeset, all 21 at all nine corner and temperature points converge (189 of 189,
    dynamic gmin stepping after the direct Newton; the NaN message still appears once per run).
  - Self-heating at the tt 105 C point (thermal nodes of the saved op): Q1/Q2 11.2 K, tail Qt1..Qt6 0.63 K,
    Qr 0.50 K, Qf 1.21 K, the detector's HBTs up to 3.2 K. With selft = 0 on Qt1..Qt6, Qr and Qf (test copy)
    the fixed nodeset also converges at 189 of 189: the search is sensitive to any change of the matrix (the
    detector's HBTs at selft = 0 alone also clear the four points), so self-heating is not the cause and the
    cell keeps it.
- Cause: the bench's fixed nodeset. A nodeset on five nodes with every other node starting from zero is not
  a consistent start, and at 105 C its values (the fast -40 C solution) are far from the solution; the solver's
  path from it failed at four points. The circuit's own operating point is found without it everywhere.
- Fix (bench): benches/vco.sp carries no nodeset; each point starts from the plain operating point of the
  circuit as drawn. Over the nine corner and temperature points (signoff sim ... vco --corner tt, slow, fast,
  2026-12-19, schematic) npoint_fail = 0 and every point meets the tuning rows (fmin at most 7.7 GHz, fmax
  at least 8.05 GHz, overlap at least 1 MHz):

  | corner | temp C | fmin_ghz | fmax_ghz | overlap_min_mhz | residual_ppm |
  |--------|--------|----------|----------|-----------------|--------------|
  | tt     | -40    | 7.2030   | 8.5689   | 57.7            | 0.25         |
  | tt     | 27     | 7.1978   | 8.5620   | 59.1            | 1.58         |
  | tt     | 105    | 7.1910   | 8.5502   | 59.0            | 2.25         |
  | slow   | -40    | 6.8875   | 8.2160   | 37.4            | 0.25         |
  | slow   | 27     | 6.8796   | 8.2090   | 41.0            | 0.92         |
  | slow   | 105    | 6.8702   | 8.1986   | 45.4            | 2.92         |
  | fast   | -40    | 7.5761   | 8.9699   | 71.3            | 10.2         |
  | fast   | 27     | 7.5717   | 8.9603   | 68.4            | 6.40         |
  | fast   | 105    | 7.5661   | 8.9451   | 63.5            | 2.90         |

  Each corner and temperature took 99-140 s (two runs side by side on a loaded machine). Every point still
  reaches its operating point only through dynamic gmin stepping after a failed direct Newton (the bias cell,
  docs/notes/bias.md), so the search stays sensitive to changes of the deck: a point that fails again shows
  as npoint_fail and no tuning figure.

## The output buffer back on the tank (2026-12-20)
- What failed: the tuning rows (tuning_low, tuning_high, band_overlap) were read with 16 fF of lossless cap_cmim per
  side standing in for the output buffer's input, while the specification defines them on the real next stages
  (cspd input, first cmldiv2, outbuf). The buffer had been left out for "no DC operating point at fast" (sections
  above, with earlier versions of the buffer).
- What was seen (op sweeps of this bench's circuit with the buffer in place of the stand-in, the 21 distinct
  operating points of the bench at each corner and temperature, hand decks in build/work with the bench's cells and
  corner models, ngspice 45, sparse solver, 2026-12-20; details in docs/notes/outbuf.md section 14):
  - the bench's commented-out line for the buffer left its enable (obe) undriven (it rests at 0.40 V at tt 27 C and
    0.48 V at fast -40 C, on junction leakage) and would have kept the 16 kohm stand-in diode on ib_outbuf beside the cell's own diode; with the enable
    floating (that diode removed) the current buffer converged at fast -40 C (21 of 21) and at the failing point below;
  - with the enable at VDD through 1 kohm from t = 0, as benches/loop.sp drives out_en, and clk_p/clk_n into 100 ohm:
    21 of 21 points converge at fast -40, 27, 105 C and tt -40 C, but 20 of 21 at tt 27 C: code 1 at 0.2 V ends
    "Transient op failed, timestep too small ... trouble with xbias.xq2" after "The temperature limiting function
    received NaN", dynamic and true gmin stepping and source stepping, every node NaN in its last node voltages;
  - the same point converges with the enable low (5 s), floating (4.7 s), with the stand-in (2.2 s), and with the
    enable high and selft = 0 on Q1/Q2 (a test copy, 4.2 s);
  - nodes of the converged op at tt 27 C, code 0, 0.2 V: enabled, the buffer's gate and output pair sit at their balance
    point (yp - yn = 11 uV, clk_p - clk_n = -11 uV); disabled, the output pair is fully switched (yp - yn = -0.284 V,
    clk_p - clk_n = -84 mV);
  - with the enable low at the operating point, 189 of 189 points converge (21 points at each of the nine corner and
    temperature points).
- Cause: seen, the enabled buffer's DC state with the clock balanced at DC holds its gate and output pair at their
  balance point, and only that state loses the deck's operating point (at one point of 21 here). Why it derails the
  search is a guess (the balance point of two cascaded pairs is found only once the stages before them are already
  near their solution). Not a missing DC path in the buffer: the cell alone converges at every corner.
- Fix (the bench's enable drive; the buffer cell is unchanged): the buffer sits on lp/ln as Xob, fed by the bias
  cell's ib_outbuf (the stand-in diode on that output removed), its enable from a VDD-level source through 1 kohm
  that is low at the operating point and rises from 50 to 130 ps, so the buffer is enabled 0.9 ns before the first
  measurement window; clk_p/clk_n drive 100 ohm differential and 150 fF per side as in benches/loop.sp.
- Figures, real buffer against the stand-in (schematic; `signoff sim signoff/ebsampleclock.toml vco --corner C -j 1
  --out build/sim-vco-C`, 2026-12-20, run folders build/sim-vco-tt, -slow, -fast; the stand-in runs are the bench of
  the commit before, build/sim-vco-before-C). Limits: fmin at most 7.70 GHz, fmax at least 8.05 GHz, overlap at least
  1 MHz; all met at every corner and temperature, npoint_fail = 0 everywhere:

  | corner | temp C | fmin_ghz stand-in / real | fmax_ghz stand-in / real | overlap_min_mhz stand-in / real | amp_min_v stand-in / real |
  |--------|--------|--------------------------|--------------------------|---------------------------------|---------------------------|
  | tt     | -40    | 7.1881 / 7.2022          | 8.5428 / 8.5698          | 57.38 / 57.89                   | 0.503 / 0.494             |
  | tt     | 27     | 7.1829 / 7.1970          | 8.5363 / 8.5629          | 58.51 / 59.08                   | 0.503 / 0.494             |
  | tt     | 105    | 7.1763 / 7.1899          | 8.5246 / 8.5509          | 58.53 / 59.08                   | 0.493 / 0.483             |
  | slow   | -40    | 6.8742 / 6.8881          | 8.1930 / 8.2191          | 37.29 / 37.54                   | 0.442 / 0.435             |
  | slow   | 27     | 6.8664 / 6.8798          | 8.1863 / 8.2118          | 40.94 / 41.25                   | 0.436 / 0.428             |
  | slow   | 105    | 6.8571 / 6.8702          | 8.1759 / 8.2013          | 45.27 / 45.64                   | 0.417 / 0.410             |
  | fast   | -40    | 7.5587 / 7.5735          | 8.9402 / 8.9679          | 70.52 / 71.35                   | 0.559 / 0.547             |
  | fast   | 27     | 7.5548 / 7.5694          | 8.9312 / 8.9586          | 67.80 / 68.18                   | 0.569 / 0.557             |
  | fast   | 105    | 7.5491 / 7.5635          | 8.9159 / 8.9425          | 62.66 / 63.30                   | 0.569 / 0.557             |

  The real buffer moves the bands up 13-28 MHz (its input, 14-14.5 fF per side, is less than the 16 fF stand-in) and
  takes 1.6-2.2 % of the smallest amplitude (its input conductance, absent from the lossless stand-in). band_8g0 moves
  by one code at tt -40 C (10 to 11), slow 27 and 105 C (2 to 3) and fast -40 and 27 C (19 to 20). The nearest limit stays fmin at fast -40 C, 126 MHz under 7.70 GHz.
- Cost: 4.5-5.5 minutes per corner and temperature against 3-5 minutes with the stand-in (two runs side by side on a
  machine running 8 ngspice runs); the bench's header gives it.

## Bench: the figures computed in nutmeg had no tests (2026-12-20)
- What failed: the band superposition, the step correction, the overlap, the band picks and the worst-device
  maxima of this bench were nutmeg control code, with no test.
- Fix: the deck writes its 25 points (ngspice `print col`, 10 digits: code, vctrl, step, crossing times, amplitude
  windows, core current, each HBT's worst VCE and reverse VCB, the core pair's forward VBC and least VCE, each
  low-voltage node's largest voltage) to vco_points.txt and its AC run to vco_ac.txt; benches/vco_post.py (the
  bench's post script) computes and prints every figure and names the device and point of each worst value;
  tests/test_vco_post.py checks it on a made-up tank with known answers (superposition, step correction, overlap sign,
  band picks, Kvco, feed pole, input capacitance; both orders wherever it picks a worst) and fails it on a missing,
  garbled or short file, a failed point, or a band_8g0 other than the one the deck simulated. The deck still picks
  band_8g0 itself to choose its next points; the post computes it again and fails unless it agrees. Check against the
  old nutmeg figures: the post's band table from the old deck's printed raw frequencies (6 digits) of the stand-in
  runs at tt gives fmin, fmax and overlap within 0.01 MHz of what the deck printed, and the same band_8g0.
  docs/plot_tuning.py draws from the same post.

## Bench: the step runs stop after their frequency window (2026-12-20)
- What: the bench's processor time (about 44 minutes over the sign-off's three corners, three temperatures
  each) was measured against the windows that its figures read.
- Seen: every point's frequency window (four periods from the first rising crossing after 1.2 ns) ends at
  1.68-1.91 ns over the 25 points of the nine corner and temperature points of the sign-off run of
  2026-12-20; the amplitude windows (1.0-1.5, 1.5-2.0 ns), the core current (1.5-2.0 ns) and the device
  voltages (the whole run) need the full 2.0 ns. The two step runs (band_8g0 at 0.6 V at h/2 and h/4, 2x and
  4x the cost of a point) repeat point 20's circuit; on that run's points no amplitude, settling or
  worst-voltage figure came from them anywhere. An earlier frequency window for the step runs does not
  serve: on band 11 at 0.6 V, tt -40 C (build/exp-vco, the three steps run to 2.0 ns and read from several
  window starts), step_corr_ppm is 1347.6 / 1336.7 / 1321.2 from 0.8 / 1.0 / 1.2 ns, against residual_ppm
  4.2-5.0: the step error moves with the swing while the swing still grows, by more than the figure's own
  resolution.
- Fix: the step runs end half a period after point 20's frequency window (about 1.78-1.83 ns); they write
  their frequency window's swing (the post's check that they oscillate) and -1 for every column they no
  longer read, and benches/vco_post.py takes the amplitude, current and worst-voltage figures over the 23
  points at the bench's step (tests/test_vco_post.py: values written in the step runs' rows move none of
  those figures, their frequencies still move step_corr_ppm).
- Figures: `signoff sim signoff/ebsampleclock.toml vco --corner tt -j 1` (three temperatures) and `--corner
  slow|fast --at temp=27`, build/sim-vco-{tt,slow27,fast27}-after, against this tree's former deck at tt
  (build/sim-vco-tt-before) and the sign-off run at slow and fast: the post's whole output, every figure and
  the band table, the same to the last printed digit at tt -40, 27 and 105 C and at slow and fast 27 C (the
  step runs' crossing times at tt -40 C are the same to the 7 digits written: the shorter runs take the
  same steps).
- Cost: 18.25 processor-minutes before and 18.05 after at tt (1095 and 1083 s, load 3-9 and 7-14): the 2 %
  that the step runs' tails held (0.65 of about 29 transients' worth of steps) lies within the load's
  scatter. Seen since, in copies of the deck (build/exp-op, tt 27 C, `rusage cputime`, machine at load 14):
  each point's operating point takes about 5 s, against about 14 s for a whole point (`reset` itself 0.7 s),
  with dynamic gmin stepping at every point (why the direct attempt fails was not traced; the log's only
  message is the HBT model's temperature limiting function receiving NaN, once a run); `alter` of the sources
  without `reset` reaches the same operating point to 12 digits, as does `option noopiter`, neither faster.
  That third of the bench is the next lever (the detector bench's points step gmin too; their share there
  was not measured); not done.
