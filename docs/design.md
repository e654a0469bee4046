# ebsampleclock: design plan, interfaces and power budget

This page fixes what every leaf block may assume of its neighbours. A block's own header comment gives its
topology and the reason for each size; this page gives the contract between blocks.

## Supplies and domains
- VCC = 2.5 V (2.375 to 2.625 V): HBT blocks (vco, cspd, ota, cmldiv2, outbuf, bias core).
- VDD = 1.2 V (1.14 to 1.26 V): CMOS blocks (refbuf, pulsegen, tspcdiv, pfd, cp) and the logic.
- VSS = 0: one ground for both. Temperature -40 to 105 C.
- Every logic control (band b0..b4, vco_en, bias_en, cp_en, ota_en, pre_en, sel31, out_en) is a VDD-level
  CMOS signal, static or slow. A block that needs it at another level converts it inside itself.
- Ports added to blocks.md's lists: refbuf's rst_n (low resets its /4 asynchronously; the chip's rst_n),
  cp's pre with the logic's output pre_en (1 holds vctrl at the pump's preset voltage, for band search).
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
to VSS through its own diode-connected npn13G2 or NMOS (pin voltage 0.4 to 1.0 V) and mirrors it up.
ib_vco, ib_cspd, ib_ota, ib_div1, ib_div2, ib_outbuf come from VCC; ib_tspc and ib_cp from VDD. en low
(standby) turns every output off.

## Port order of the leaf cells
| cell | ports, in order |
|---|---|
| bias | VCC VDD VSS en ib_vco ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp |
| refbuf | VDD VSS ref_in rst_n ref_ck ref4 |
| pulsegen | VDD VSS ref_ck samp rst |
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

## Wire loads
Each schematic carries its estimated wire loads as kit capacitors (cap_cmim sized to the estimate) on
its internal nets; spice/ebsc_analog.spice carries the estimated loads of the wires between blocks.
Junction areas of the MOS devices come from the kit model's pre-layout calculation (as = ad = 0 in the
schematic makes the kit's subcircuit compute them from w and ng). The kit's parasitic capacitor
(cparasitic) is not used, because signoff's netlist reader does not know it as a kit device.

## Power budget at typical (VCC 2.5 V, VDD 1.2 V, locked, 100 ohm differential load)
| block | supply | current | power |
|---|---|---|---|
| vco core | VCC | 3.0 mA | 7.5 mW |
| cmldiv2, 8 -> 4 GHz | VCC | 2.2 mA | 5.5 mW |
| cmldiv2, 4 -> 2 GHz | VCC | 2.2 mA | 5.5 mW |
| outbuf (retiming, gate, output stage into 100 ohm) | VCC | 6.0 mA | 15.0 mW |
| cspd | VCC | 1.0 mA | 2.5 mW |
| ota | VCC | 0.3 mA | 0.8 mW |
| bias (core and eight 50 uA outputs) | VCC, VDD | 0.6 mA | 1.4 mW |
| tspcdiv | VDD | 1.0 mA | 1.2 mW |
| refbuf, pulsegen, pfd, cp | VDD | 1.0 mA | 1.2 mW |
| **total** | | | **40.6 mW** (limit 45 mW) |

## Loop parameters (first cut, typical corner; schematic benches run with `signoff sim signoff/ebsampleclock.toml BENCH --corner tt`, 2026-12-19)
| parameter | value | from |
|---|---|---|
| detector gain Kpd | 2.71 mV/ps = 53.9 mV/rad of VCO phase | benches/cspd.sp, tt |
| share of the reference period with the held sample at the OTA | about 0.64 (rst starts 2.55 ns after the sampling instant) | benches/cspd.sp, tt |
| OTA transconductance | 100 uS (81 to 121 uS over corners) | benches/ota.sp |
| Kvco, band of 8.0 GHz | 2 pi x 195 MHz/V | benches/vco.sp, tt |
| vco control-input capacitance | 0.73 pF (varactor nodes behind 10 kohm) | benches/vco.sp, tt |
| loop filter | R = 9 kohm, C1 = 8 pF, C2 = 0.1 pF (+ the vco's 0.73 pF) | cells/lpf.sch |
| crossover, phase margin | 5.8 MHz, about 56 deg (continuous-time estimate) | cells/lpf.sch header |

## Simulation choices that hold for every bench
- cmldiv2's npn13G2 devices run with selft = 0: the kit model's self-heating network gave NaN under
  ngspice's gmin and source stepping, and the chain then had no operating point at the slow corner
  (docs/notes/cmldiv2.md). The self-heating left out is at most about 4 K per device there.
- The closed-loop bench finds its DC state by a power-up run (docs/notes/loop_operating_point.md).
- The oscillator bench loads the tank with the real cspd and first cmldiv2 and with an estimate of the
  outbuf input (16 fF per side against its measured 15 fF): with the outbuf cell in that deck the
  operating point failed at the fast corner (docs/notes/vco.md).
