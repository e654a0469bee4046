# ebsampleclock: design plan, interfaces and power budget

This page fixes what every leaf block may assume of its neighbours. A block's own header comment gives its
topology and the reason for each size; this page gives the contract between blocks.

## Supplies and domains
- VCC = 2.5 V (2.375 to 2.625 V): HBT blocks (vco, cspd, ota, cmldiv2, outbuf, bias core).
- VDD = 1.2 V (1.14 to 1.26 V): CMOS blocks (refbuf, pulsegen, tspcdiv, pfd, cp) and the logic.
- VSS = 0: one ground for both. Temperature -40 to 105 C.
- Every logic control (band b0..b4, vco_en, bias_en, cp_en, ota_en, pre_en, sel31, out_en) is a VDD-level
  CMOS signal, static or slow. A block that needs it at another level converts it inside itself.
- Ports added to the lists of the specification's blocks and ports: refbuf's rst_n (low resets its /4 asynchronously; the chip's rst_n),
  cp's pre with the logic's output pre_en (1 holds vctrl at the pump's preset voltage, for band search),
  pulsegen's ib with bias's ib_pg (the window's bias current, so that the window tracks the process).
- The logic's registers (rtl/ebsc_ctrl.sv header): 0 CTRL (standby, sel31, out_en, force search, manual
  band), 1 MBAND, 2 STATUS (lock, lol, lor, cal_fail, state; writing bit 1 clears lol), 3 BAND, 4 COUNT.
- npn13G2 limits (kit process specification): BVCEO 1.4-1.6 V, BVCBO 3.8-4.8 V. Every HBT block keeps
  each device's VCE and VCB inside them over the whole swing at VCC = 2.625 V and prints the worst value
  from its bench. sg13_lv_* devices see at most VDD (+10 %) across any two terminals.

## Signal contracts
| net | from -> to | level |
|---|---|---|
| ref_in | pad -> refbuf | 250 MHz; benches drive it 0..VDD with 100 ps edges through 50 ohm |
| ref_ck | refbuf -> pulsegen | CMOS, 0..VDD, squared reference |
| ref4 | refbuf -> pfd, logic | CMOS, ref/4 = 62.5 MHz |
| samp, rst | pulsegen -> cspd | CMOS 0..VDD; samp is the sampling pulse on each rising reference edge, rst the reset phase of the sampling capacitors |
| vco_p, vco_n (= lp, ln) | vco, coil -> cspd, cmldiv2 (first), outbuf | tank: common mode VCC (the coil's centre tap), differential amplitude 0.4 to 0.8 V peak. Each consumer takes it AC-coupled through cap_cmim and biases its own input |
| out_p, out_n | cspd -> ota | held differential sample; common mode 1.4 to 2.1 V |
| vctrl | ota, cp, lpf -> vco | control voltage; the control range is 0.2 to 1.0 V at every corner. The VCO's frequency rises with vctrl |
| d4_p, d4_n | cmldiv2 (first) -> cmldiv2 (second) | CML, 4 GHz |
| d2_p, d2_n | cmldiv2 (second) -> tspcdiv | CML, 2 GHz |
| div | tspcdiv -> pfd, logic (ctrl_clk) | CMOS, 62.5 MHz |
| up, dn, dz | pfd -> cp (up, dn), logic (dz) | CMOS |
| clk_p, clk_n | outbuf -> pads | CML into 100 ohm differential |

Phase sign: the VCO edge is the rising zero crossing of v(vco_p) - v(vco_n); the reference sampling
instant is the middle of the samp pulse at the cspd (midpoint of its two VDD/2 crossings). The held
output out_p - out_n is positive when the VCO edge comes after the sampling instant (VCO late); the OTA
raises vctrl when out_p > out_n; the VCO's frequency rises with vctrl. So a late VCO is sped up.

Band code: b0..b4 binary weighted (b4 heaviest); a bit at 1 switches its bank capacitor in, so code 0 is
the highest band and code 31 the lowest.

## Bias
The bias block sources a 50 uA reference current out of each ib_* pin into its consumer, which sinks it
to VSS through its own diode-connected npn13G2 or NMOS (pin voltage 0.4 to 1.0 V, except the vco's,
whose beta helper holds its pin at 1.7 to 1.9 V, and the outbuf's, 0.86 to 1.06 V) and mirrors it up.
ib_vco, ib_cspd, ib_ota, ib_div1, ib_div2, ib_outbuf come from VCC; ib_tspc, ib_cp and ib_pg (the pulse
generator's window current) from VDD. en low (standby) turns every output off.

## Port order of the leaf cells
| cell | ports, in order |
|---|---|
| bias | VCC VDD VSS en ib_vco ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pg |
| refbuf | VDD VSS ref_in rst_n ref_ck ref4 |
| pulsegen | VDD VSS ref_ck ib samp rst |
| cspd | VCC VDD VSS vco_p vco_n samp rst ib out_p out_n |
| ota | VCC VDD VSS in_p in_n en ib vctrl |
| lpf | vctrl VSS |
| coil | VCC VSS lp ln |
| vco | VCC VDD VSS vctrl b0 b1 b2 b3 b4 en ib lp ln |
| cmldiv2 | VCC VSS in_p in_n ib out_p out_n |
| tspcdiv | VDD VSS in_p in_n sel31 ib div |
| pfd | VDD VSS ref4 div up dn dz |
| cp | VDD VSS up dn en pre ib vctrl |
| outbuf | VCC VDD VSS in_p in_n en ib clk_p clk_n |
| ebsc_ctrl (logic) | clk rst_n ref4 dz wake reg_addr[2:0] reg_wdata[7:0] reg_we reg_rdata[7:0] band[4:0] vco_en bias_en cp_en ota_en pre_en sel31 out_en lock lol lor cal_fail |

## Wire loads
Each schematic of a block that is not drawn (all but the coil, a pi model) carries its estimated wire
loads as kit capacitors (cap_cmim sized to the estimate) on its internal nets. The two drawn blocks,
pulsegen and cspd, carry none: their estimated loads (Cw_*) were removed when they were drawn
(layout/pulsegen.tcl, layout/cspd.tcl), and their extracted layouts give the wiring; the sign-off simulates
those. Their schematics alone give a window of 69.1 / 90.0 / 54.0 ps and a detector gain of
2.74 / 1.61 / 3.55 mV/ps at tt / slow / fast against 67.0 / 86.0 / 52.1 ps and 2.51 / 1.62 / 3.23 mV/ps
extracted (`signoff sim ... --schematic`, 2026-12-21). spice/ebsc_analog.spice carries the estimated loads of
the wires between blocks.
Junction areas of the MOS devices come from the kit model's pre-layout calculation (as = ad = 0 in the
schematic makes the kit's subcircuit compute them from w and ng). The kit's parasitic capacitor
(cparasitic) is not used, because signoff's netlist reader does not know it as a kit device.

## Power budget at typical (VCC 2.5 V, VDD 1.2 V, locked, 100 ohm differential load)
The first budget and, beside it, what each block's bench measured at tt after the repairs (schematic,
2026-12-19); the total that counts is loop.power_mw of the closed-loop bench.
| block | supply | budget | measured at tt |
|---|---|---|---|
| vco core | VCC | 3.0 mA, 7.5 mW | 3.47 mA (benches/vco.sp) |
| cmldiv2, 8 -> 4 GHz | VCC | 2.2 mA, 5.5 mW | not rerun |
| cmldiv2, 4 -> 2 GHz | VCC | 2.2 mA, 5.5 mW | not rerun |
| outbuf (retiming, gate, output stage into 100 ohm) | VCC | 6.0 mA, 15.0 mW | 5.05 mA (benches/outbuf.sp) |
| cspd | VCC | 1.0 mA, 2.5 mW | 0.76 mA (benches/cspd.sp) |
| ota | VCC | 0.3 mA, 0.8 mW | 0.11 mA (benches/ota.sp) |
| bias (core and nine 50 uA outputs) | VCC, VDD | 0.6 mA, 1.4 mW | not rerun |
| tspcdiv | VDD | 1.0 mA, 1.2 mW | 0.57 mA (benches/divider.sp) |
| refbuf, pulsegen, pfd, cp | VDD | 1.0 mA, 1.2 mW | 0.78 mA refbuf + pulsegen (0.62 mA of it the pulse generator, whose ramp current runs all the time; benches/cspd.sp and benches/pulsegen.sp, extracted, 2026-12-21), 0.02 mA pfd, 0.29 mA cp incl. its 50 uA ib (benches/pfdcp.sp) |
| **total** | | **40.6 mW** (limit 45 mW) | loop.power_mw |

## Loop parameters (repaired blocks, typical corner; schematic benches run with `signoff sim signoff/ebsampleclock.toml BENCH --corner tt|slow|fast`, 2026-12-19)
| parameter | tt / slow / fast | from |
|---|---|---|
| detector gain Kpd | the drawn detector and pulse generator extracted, read at the lock point (least squares over +-3 ps; signoff/ebsc_sampler.toml, 2026-12-21): 2.51 / 1.62 / 3.23 mV/ps, its smallest local slope within +-10 ps 1.77 / 1.29 / 2.28; 2.25 / 1.62 / 1.95 mV/ps at VDD 1.14 V and 2.70 / 1.63 / 3.23 at 1.26 V (docs/notes/pulsegen.md) | benches/cspd.sp |
| detector offset (untrimmed lock point, VCO edge late) | 13.6 / 12.0 / 13.2 ps drawn, extracted (2026-12-21) | benches/cspd.sp |
| hold share D (reference period with the held sample at the OTA) | 0.80 / 0.71 / 0.86 (extracted, 2026-12-21) | benches/pulsegen.sp |
| reference to sampling instant | 1.11 / 1.62 / 0.77 ns (extracted, 2026-12-21) | benches/pulsegen.sp |
| sampling window (samp at VDD/2) | 67.0 / 86.0 / 52.1 ps; 50.8-86.0 ps over VDD 1.14-1.26 V and -40 to 105 C at each corner (extracted, 2026-12-21) | benches/pulsegen.sp |
| OTA transconductance, current limit | 101 / 89 / 120 uS; 13.0 / 13.8 / 13.0 uA | benches/ota.sp |
| OTA equivalent internal pole | 97 / 84 / 111 MHz | benches/ota.sp |
| Kvco at mid range (0.4-0.8 V) | 197 / 203 / 170 MHz/V (27 C) | benches/vco.sp |
| vco control input | 0.69-0.73 pF behind 1.65 kohm (pole 245-313 MHz) | benches/vco.sp |
| loop filter | R = 5.7 kohm, C1 = 80 pF, C2 = 0.1 pF (+ 0.7 pF of the vco, 0.05 pF of ota and cp) | cells/lpf.sch |
| crossover, phase margin, closed-loop bandwidth | 4.97 MHz, 71.1 deg, 7.35 MHz at tt, ratio 32; 71.1-74.2 deg and 4.53-7.35 MHz over the corners and ratios (schematics); on the drawn blocks extracted with Kpd at the lock point (model bench in the clean-clone CI run of commit 9181707): 71.0-74.2 deg, 4.56-7.66 MHz | benches/model.py (docs/notes/model.md, sections 8 and 18b) |
| helper dead zone (charge / dz flag) | +165/-175 / +225/-235 / +-125 ps at the three sign-off corners (tt; slow: ss, 105 C; fast: ff, -40 C); the dz flag at the same edges. With fast transistors at 105 C the zone is narrower than one VCO period: the contract's detector lock point inside it is not assured there, and the handover at that crossing has not been shown | benches/pfdcp.sp |
| helper charge per surviving pulse | 893-976 / 831-990 / 852-945 fC (92-100 uA for about 10 ns); 0.51-0.72 pC up from vctrl 0.9 V, 0.57-0.63 pC down from 0.3 V | benches/pfdcp.sp; cells/cp.sch (scratch copy) |
| pump preset (pre = 1) | 0.605 / 0.560 / 0.648 V through 2.13 / 2.22 / 2.63 kohm | benches/pfdcp.sp |
| refbuf delay to ref_ck / ref4 | 115 / 156 / 90 ps; 418 / 583 / 312 ps (the /4 on its own clock inverter off the squarer's first stage, so that its state does not load ref_ck) | benches/refbuf.sp |
| sampling instant: alternation at half the reference rate | +-0.047 / 0.012 / 0.036 ps (+-0.77 / 1.01 / 0.61 ps with the /4 on ref_ck) | benches/refbuf.sp, refbuf_post.py (samp_alt_ps; docs/notes/refbuf.md) |
| divider chain, VCO to div | 0.80 / 1.14 / 0.58 ns | benches/divider.sp |

## Simulation choices that hold for every bench
- cmldiv2's npn13G2 devices run with selft = 0: the kit model's self-heating network gave NaN under
  ngspice's gmin and source stepping, and the chain then had no operating point at the slow corner
  (docs/notes/cmldiv2.md). The self-heating left out is at most about 4 K per device there.
- The bias cell's core HBTs run with selft = 0 (their heating is 0.01 to 0.5 K; cells/bias.sch).
- The closed-loop bench finds each operating point in stages, a guided guess where the plain op fails
  (docs/notes/loop_operating_point.md).
- The oscillator bench loads the tank with the real cspd and first cmldiv2 and with an estimate of the
  outbuf input (16 fF per side against its measured 14-15 fF): with the outbuf cell in that deck the
  operating point failed at the fast corner, in the bias cell (docs/notes/vco.md).
