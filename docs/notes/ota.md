# ota: design failures

## Transconductance too low with the first input pair
- What failed: the first cut (hv NMOS pair 20/1 um, 3.1 kohm source degeneration, 1:2 output
  mirrors) gave Gm = 44 to 59 uS at tt instead of 100 uS (hand DC run).
- Cause: at 20 uA a side the 20/1 um hv NMOS sits in moderate inversion with a large body effect
  (source at 0.9 V): gm was only about 125 uS per device, so 1/gm dominated the degeneration.
- Fix: 160/0.5 um input devices (weak inversion, gm about 0.9 mS at 40 uA) with about 1 kohm of
  rppd degeneration and an 80 uA tail; output mirrors at 2:8.

## Output resistance too low
- What failed: with uncascoded 4/4 um hv NMOS on the pull side, the output resistance at vctrl =
  0.6 V was 2.5 to 4.4 Mohm, below the 5 Mohm target (hand DC run; the PMOS side measured 2.6 Gohm
  through its cascode, so the NMOS side set it). lv NMOS in place of hv NMOS was worse (1.5 to 1.7 Mohm).
- Cause: the pull-side NMOS carried 10 to 20 uA at VDS near its knee.
- Fix: a wide-swing cascoded NMOS mirror (Mnd/Mndc -> Mno/Mnoc, 32/4 um, bottom devices at VDS =
  0.1 V set by Mcn and Rn) and output branches scaled to 10 uA (2:8 of the 40 uA a side). Rout is now
  10 to 19 Mohm at 0.6 to 1.0 V over the corners.
- Open: at vctrl = 0.2 V the NMOS cascode leaves saturation and Rout falls to 0.16 to 0.45 Mohm; Gm
  there is still within 2 % of its mid-range value (benches/ota.sp, gm_o02_us).

## Tristate DC solution failed at ss, -40 C
- What failed: benches/ota.sp's operating point with en low at the slow corner and -40 C reported
  "gmin stepping failed / source stepping failed" and then a meaningless solution (about 10 uA of
  VCC current and 22 nA of output "leakage"); the transient of the same circuit, en falling, settles at
  1.8 nA of VCC current.
- Cause: two things. In the ota, the tail node and the nodes between stacked off devices floated
  once the tail was cut by a series switch: at -40 C the only currents on them are ~1e-20 A leakages.
  In the bench, the bias cells' self-biased core has a second (zero-current) DC state, which the
  operating point could not resolve at that corner.
- Fix: the ota now cuts the tail at its gate (nt to VSS), pulls the tail node to VCC (Stl) and ties
  po, pt, nos and nds to their rails in tristate (Spo, Spt, Snos, Snds), so no node floats; the bench
  gives .nodeset initial guesses for the bias cores' running state. With ideal 50 uA ib sources the
  fixed ota's tristate operating point converges at ss, -40 C without help (hand run).

## Enable moved vctrl by 0.13 V (landed cut)
- What failed: in the closed-loop rerun at tt with waveforms saved (landed cut, before this repair),
  the pull-down mirror gate nd sat at VSS while the ota was disabled; after enable it climbed at
  18 mV/ns and was still at 0.49 V 59 ns later. Until it settled the ota sourced about 14 uA into
  vctrl whatever its input; vctrl rose 0.13 V and the VCO ran 3750 ppm fast. Every enable (relock
  after loss of reference or standby) does the same. That rerun is not repeated here.
- Cause (the nd waveform of that run): the tristate switches Snd and Scn clamped nd and the cascode
  bias vcn to VSS, and the 32/4 um x 4 x 2 mirror gates came back on microamps.
- Fix: nothing in the signal path is switched; tail, loads, mirrors and cascode biases stay biased
  while disabled, and only the output node o is steered, by Son to vctrl or by Soff to the dummy node
  dm (held at vctrl's voltage by a unity-gain buffer, see the enable spike below). benches/ota.sp
  (signoff sim ... ota, 2026-12-19, schematic): step_on_mv 0.24 / 0.24 / 0.25 and step_off_mv
  -0.19 / -0.16 / -0.24 at tt / slow / fast (peaks 0.37 / 0.31 / 0.74 and 1.6 / 1.1 / 2.2 mV), limit
  5 mV; disabled leakage leak_na at most 7.3e-5 nA (slow), limit 1 nA. In the tt deck rerun by hand with the internal nodes saved (first version, divider for dm), nd stays
  within 1 uV across the enable edge, every internal node has settled within 10 ns, and the charge the
  ota delivers in the first 50 ns after enable is 5.5 fC (0.17 mV on C1); after that vctrl drifts at
  the systematic offset current (iout0_na, about 10 nA).

## Internal pole at 10-18 MHz (landed cut)
- What failed: tt AC run of the ota cell with the bias cell: -25 deg at 6 MHz; the loop had 24-28 deg
  of phase margin instead of the about 56 deg estimated (runs before this repair, not repeated here).
- Cause: the same node nd: the 32/4 um x 4 x 2 pull-down mirror at 10 uA.
- Fix, attempt 1 (prototype netlist in benches/ota.sp, hand run, 2026-12-19): 8/2 um mirror with a
  resistor-biased cascode gate (31 kohm between the cascode gate and nd): phase_4mhz_deg 4.7 at tt,
  5.5 at slow (fp_mhz 47 and 42), next to the 6 deg limit. AC of the internal nodes at 4 MHz (tt): x2
  lagged 0.7 deg, nd 6.7 deg behind x2: the 31 kohm with the cascode gates sits inside the diode loop.
- Fix, attempt 2: cascode gates on the fixed bias vcn (Rcn and the diode Mcn), 6/1 um mirror devices:
  phase_4mhz_deg 2.0 / 2.3 / 1.8 and fp_mhz 115 / 101 / 130 at tt / slow / fast (benches/ota.sp,
  schematic, 2026-12-19), limit 6 deg and 40 MHz.

## Level shifter with two DC states (landed cut)
- What failed: the closed loop found no operating point at slow and fast; the cross-coupled VDD-to-VCC
  level shifter LN1/LN2/LP1/LP2 was one of the cells' DC ambiguities (closed-loop runs before this
  repair, not repeated here).
- Cause: a cross-coupled pair is a latch: both of its states solve the DC equations whatever en is.
- Fix: a shifter without feedback: Ls pulls enbh down against the weak load Lp, and an hv inverter
  makes enh. The cell alone (ideal 50 uA into ib, inputs at 1.75 V, vctrl at 0.6 V) finds its operating
  point with the default op at tt, slow and fast, with en = 0 and with en = 1 (hand runs, 2026-12-19;
  ngspice passes through its dynamic gmin stepping). enh and enbh end within 8 mV of their rails.

## Gm spread with the real bias cell (during this repair)
- What failed: with a plain 5:7 tail mirror and rppd degeneration, benches/ota.sp (prototype netlist,
  hand run, 2026-12-19) gave Gm 77.5 / 98.9 / 123.5 uS at slow / tt / fast: -22 / +25 %, limit +-20 %.
- Cause: the current limit (about 13 uA) and Gm (100 uS) fix the input full scale at about 130 mV, so
  the degeneration can only be about half of 1/Gm1; the other half is the pair's 1/gm = n Ut / I. The
  bias cell's ib is flat with temperature (50.4 / 49.7 / 48.1 uA at -40 / 27 / 105 C, tt) and moves
  -11 / +12 % at slow / fast (44.1 / 55.8 uA into 0.7 V, hand run); rppd moves +10 / -10 %: every term
  is low at slow and high at fast.
- Fix: a Widlar tail in weak inversion (Mb 4/1 um x 40 to Mt x 320 with Rt), whose current rises with
  temperature, and rhigh (+3 / -11 % over the bench corners) for Rs and Rt: gm_us 89.2 / 100.9 / 119.6
  (-11.6 / +18.5 %), gm_cm21_us at fast 120.5 (+19.4 %, the worst, close to the limit), current limit
  13.8 / 13.0 / 13.0 uA (benches/ota.sp, schematic, 2026-12-19).

## Output resistance at the bottom of the control range (open)
- What fails: with 6/1 um NMOS cascodes, rout_mohm was 14.6 / 12.1 / 13.3 at 0.6 V but 10 Mohm or more
  only from 0.48 / 0.55 / 0.47 V up (vout_10mohm_v), 0.12-0.28 Mohm at 0.2 V, and the offset current at
  vid = 0 and vctrl = 0.2 V (iout0_02_na) was 301 / 559 / 192 nA at tt / slow / fast (benches/ota.sp,
  schematic, 2026-12-19). The contract asks 10 Mohm over the control range 0.2-1.0 V.
- Cause: the hv NMOS cascode leaves saturation below about 0.4 V (with the bottom devices at 0.17 V):
  the NMOS side alone measured 0.19 Mohm at 0.2 V, 1.4 Mohm at 0.3 V and 15 Mohm at 0.6 V (prototype,
  the NMOS cascode's drain on its own source, tt, hand run).
- Attempts (prototype, tt, NMOS side alone, hand runs 2026-12-19): (1) hv mirrors 8/2, 16/2, 32/2 and
  16/4 um with the bottom devices at 0.07-0.12 V: 0.08-0.6 Mohm at 0.2 V, 0.4-2.9 Mohm at 0.3 V;
  (2) the four mirror devices as lv NMOS: 0.14-0.6 Mohm at 0.2 V and 2.0-5.3 Mohm at 0.6 V; (3) lv
  cascodes on hv bottom devices: 0.22-0.36 Mohm at 0.2 V, 4.4-11.5 Mohm at 0.6 V; (4) wide hv cascodes
  (12, 24, 48, 96 um at L = 1 um) on the 6/1 um bottom devices: 48/1 um kept: 0.44 Mohm at 0.2 V,
  6.2 Mohm at 0.3 V, 19 Mohm at 0.6 V, for 0.2 deg more phase at 4 MHz (96 um: 0.9 deg more).
- Now (48/1 um cascodes; benches/ota.sp, schematic, 2026-12-19): rout_mohm 18.5 / 15.9 / 20.3 at 0.6 V,
  vout_10mohm_v 0.35 / 0.42 / 0.31 V, rout_02_mohm 0.45 / 0.22 / 0.79, iout0_02_na 101 / 212 / 62 nA
  (1-2.4 mV of input offset), gm_o015_us 96 / 82 / 116 uS (3-8 % below mid range). Still short of
  10 Mohm below 0.31-0.42 V; a gain-boosted cascode would reach it (more devices, not tried).
- Effect on the loop (estimate from these figures, not simulated): 0.22 Mohm with C1 = 30 pF is a leak
  pole at 24 kHz, 0.4 deg of phase at the 3.8 MHz crossover, and a static offset of the held sample of
  up to 2.4 mV (about 1 ps at 2.5 mV/ps).

## Enable spike at the ends of the control range (during this repair)
- What fails: with Son closing within 2 ns (Ip 0.3/0.45 um), the bench's transient rerun by hand with
  vctrl at 0.2 V (slow) gave a spike of 8.5 mV on vctrl after enable (5.5 mV at 1.0 V), above the 5 mV
  target, though the settled step was 0.6 mV plus the drift of the offset current.
- Cause (waveforms of o, enh, enbh and vctrl saved in that run): o sits at dm (0.62 V) while disabled and
  moves to vctrl when Son closes; its charge (about 45 fF x 0.42 V = 19 fC, mostly the drain of the
  48 um cascode and the 10 fF wire-load estimate) lands on C2 (2 pF) before R moves it into C1.
- Attempt 1: a slow rise of enh (Ip 0.3/25 um) spreads the transfer a little: 5.0 mV at 0.2 V and
  2.2 mV at 1.0 V at slow, 6.6 and 3.5 mV at fast (hand runs, 2026-12-19). Kept; still above 5 mV at
  0.2 V. The settled steps stay small: 3.0 / 1.6 mV at 0.2 V after 300 ns (slow / fast), of which
  about 2.0 / 0.6 mV is the drift of the offset current there (iout0_02_na), and 0.6 mV is the charge.
- Attempt 2 (not kept): steering under the cascodes (Po and Mno each feed a cascode to vctrl and one to
  dm through a switch pair, dummy switches in the reference branches; 31 MOS). The spike went away
  (peaks 3.5 / 1.6 mV at 0.2 V and 2.9 / 0.7 mV at 1.0 V, slow / fast, hand runs; slow gm_us 88.0,
  step_on 0.29 mV, step_off -0.37 mV at 0.6 V), but the source of each cascode behind an open switch
  (two nodes in either state) is then held only by subthreshold currents, which the contract forbids
  and which stopped the landed cut's DC solution at -40 C. Holding those nodes at a fixed voltage moves
  them by 0.6-0.9 V on each edge, which brings the charge back (estimate, not simulated).
- Attempt 3 (not kept): 8 um switches in attempt 2 injected more channel charge through the cascodes:
  8.4 mV of spike on disable at 0.6 V (slow, hand run).
- Fix (attempt 4, kept): dm driven by a unity-gain buffer from vctrl (PMOS-input 5-transistor amplifier,
  20 uA, in place of the divider; 28 MOS), so o stays at vctrl's voltage while disabled. Bench transient
  rerun by hand at 0.2 V and 1.0 V (2026-12-19, schematic): peaks 2.7 / 1.1 mV and 0.35 / 0.63 mV on
  enable, 1.4 / 2.9 and 0.74 / 1.6 mV on disable (slow / fast); settled steps 2.67 / 1.09 mV at 0.2 V
  after 300 ns, of which about 2.0 / 0.6 mV is the drift of the offset current there (iout0_02_na,
  see the output resistance note), -0.08 / -0.03 mV at 1.0 V. At 0.6 V see benches/ota.sp's step_*.

## The output switch closed about 27 ns after the enable
What failed: in the closed-loop run at tt (`LOOP_TSTOP_NS=260 signoff sim signoff/ebsampleclock.toml loop
--corner tt`, 2026-12-19, schematic) the loop's phase at the detector stayed at -9.3 to -9.9 ps and vctrl
at 0.5944-0.5947 V from ota_en's rise (18.7 ns) until about 45 ns; then vctrl stepped down 28 mV in 8 ns
(the OTA's current through the filter resistor) and the phase began to move.
Cause: enh, the gate of the output switch Son, rose through Ip, a 0.3/25 um PMOS of under 1 uA,
chosen to spread the switch's charge; with about 15 fF on enh it took some 27 ns to reach Son's
threshold. The ota bench printed no enable delay, so it was not seen there (enh itself was not saved in
the loop run: the delay is inferred from vctrl and the phase, and then measured on the ota bench).
Fix: Ip 0.3/3 um; the ota bench now prints t_on_ns and t_off_ns (en to enh crossing 1.2 V): 4.2 / 7.1 /
2.5 ns on and 12.1 / 19.4 / 7.5 ns off at tt / slow / fast, with vctrl's steps still under 0.25 mV.
