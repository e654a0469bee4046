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
  about 15 fF), flagged in benches/vco.sp. The real cell goes back in once its operating point converges.
