v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: glitch-free gated CML output buffer of npn13G2 for the 8.0 / 7.75 GHz clock. VCC 2.5 V; the enable inverters on VDD 1.2 V.
Ports: VCC VDD VSS in_p in_n en ib clk_p clk_n. Figures below: benches/outbuf.sp, schematic.

Input. in_p/in_n come from the tank (common mode VCC, 0.4-0.8 V differential peak) through CC1/CC2 (cap_cmim 100 fF) to the
  bases of QI1/QI2, biased at vbi = VCC - 0.35 V through RBP/RBN 10 kohm (high-pass near 130 MHz). 100 fF in series with the
  ~20 fF base keeps the tank's load near 15 fF per side (limit 60 fF) and passes 80 % of its swing. QI1/QI2 (Nx=1) limit;
  tail QTI 0.5 mA, loads RLI 600 ohm: ckp/ckn swing 0.3 V. RSI 600 ohm holds QTI's VCE near 1.3 V at VCC 2.625 V.
Followers QF1/QF2 (Nx=1, 0.3 mA into RF 5 kohm) shift ckp/ckn down one Vbe to cklp/ckln and drive the clock pairs of both
  latches and of the gate (about 50 fF); their current goes as VCC - Vbe, nearly constant over the corners.
Enable. MN1/MP2 and MN3/MP4 (sg13_lv, 0.5/1.0 um, L 0.13 um) make enb/ent; the npn pair QE1/QE2 with the resistor tail RTE
  4 kohm (0.1 mA), cascodes QK1/QK2 at vcas = VCC - 0.4 V and loads RK 3 kohm give ecp/ecn, 0.3 V CML. During an enable edge
  enb and ent are both low for a while: QE3 (base at vref = 0.9 VDD, collector on VDD) then holds ee up, and RXE 5 kohm keeps
  the off cascode conducting, so QE1/QE2 stay under 1.4 V (without them, 1.6 to 2.0 V).
Retiming. Two CML latches clocked by cklp/ckln. L1 (QD1, QH1, QC1; transparent while the clock is high) takes the
  asynchronous ecp/ecn; L2 (transparent while the clock is low) passes L1's value on, so the retimed enable q2p/q2n moves only
  during the low phase, from a value that L1 had half a period to resolve. L1 0.3 mA (QT1 Nx=3, 667 ohm), loads 1 kohm;
  L2 0.4 mA (QT2 Nx=4, 500 ohm), loads 750 ohm, faster, since it must settle inside the low phase: at the slow corner q2
  crosses at least 25 ps before the next rising clock edge. Swings 0.3 V.
Gate (AND of clock and enable). Bottom pair QGA/QGB (Nx=2) on cklp/ckln, 0.8 mA (QTG Nx=8, 250 ohm), loads RG 375 ohm. QGA feeds
  the enable pair QGE1/QGE2 (Nx=1, on q2p/q2n); QGB feeds the dummy cascode QGD (Nx=1, base at VCC) into yp, so both branches
  have one device on top and equal delay. While the clock is low all the current runs through QGB/QGD into yp (output low),
  so the enable pair switches with no current in it and no output pulse can be cut short. Disabled: yp low, static.
Output. QO1/QO2 (Nx=4) switch 3.0 mA (QTO Nx=10, 57 ohm; RSO 150 ohm keeps QTO's VCE under 1.35 V) into RO1/RO2, 100 ohm to
  VCC (rppd 4 um wide), a back termination of 200 ohm differential beside the 100 ohm load: each side sees 33 ohm, so the
  differential swing is 200 mV peak-to-peak (+-100 mV; 187 to 210 mV over corners and temperature); disabled, clk_p - clk_n = -96 mV, static (clk_p low).
Bias. The 50 uA into ib sinks in the diode QB0 (Nx=1, 1 kohm; ib near 0.82 V at tt). QM1 copies it into the sg13_hv_pmos mirror
  MP0/MP1 (20/1 um, MP1 m=2), which feeds 100 uA into the beta-helped reference QR/QH (2 kohm): vbn near 1.0 V puts 0.2 V across
  every tail's emitter resistor (Nx and resistor scaled with the current), and the tails' base current (up to 20 uA when hot)
  comes from QH, not from ib. RXM 8 k, RXR 4 k, RH 10 k and RBI3 are series resistors that keep VCE under 1.4 V at VCC 2.625 V.
  vbi/vcas: RBI 3.5 k, RBI2 0.5 k, RBI3 9.5 k and QBI (100 uA). CNR 0.5 pF sets the dominant pole of the QR/QH loop; CVBN 0.5 pF,
  CVBI 0.3 pF (to VCC) hold the bias lines.
Current: about 5.9 mA from VCC at tt, ib excluded (bench icc_ma); from VDD 30 uA in RV1/RV2 and the inverters' switching current.
Worst VCE over the bench, every corner at -40, 27 and 105 C: 1.37 V (QE1 during an enable edge, fast corner, VCC 2.625 V, 105 C;
  1.35 V at -40 C); worst VCB 1.68 V (QE1, BVCBO 3.8 V). Latch top devices dip to VCE 0.25 V at the slow corner (soft
  saturation, transient).
Wire loads, estimates from the expected floorplan, as cap_cmim (1.5 fF/um2): bip/bin 3 fF, ckp/ckn 4 fF, cklp/ckln 10 fF (they
  run to three cells), en/ecp/ecn 3 fF, q1/q2 3 fF, yp/yn 5 fF. MOS junction areas are not given: the kit's model computes them
  from w and ng (as = ad = 0). Self-heating of the HBT model is on.} -1400 -2600 0 0 0.3 0.3 {}
C {iopin.sym} -1300 0 0 0 {name=p0 lab=VCC}
C {iopin.sym} -1300 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 120 0 0 {name=p3 lab=in_p}
C {ipin.sym} -1300 160 0 0 {name=p4 lab=in_n}
C {ipin.sym} -1300 200 0 0 {name=p5 lab=en}
C {iopin.sym} -1300 240 0 0 {name=p6 lab=ib}
C {opin.sym} -1300 280 0 0 {name=p7 lab=clk_p}
C {opin.sym} -1300 320 0 0 {name=p8 lab=clk_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QB0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=p10 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=p11 lab=eb0}
C {lab_pin.sym} 20 0 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB0 w=1.0e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=p13 lab=eb0}
C {lab_pin.sym} 200 30 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=p15 lab=xm1}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=p17 lab=em1}
C {lab_pin.sym} 420 0 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RM1 w=1.0e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p19 lab=em1}
C {lab_pin.sym} 600 30 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RXM w=1.0e-6 l=30.87e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p21 lab=pd}
C {lab_pin.sym} 800 30 0 0 {name=p22 lab=xm1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP0 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=p23 lab=pd}
C {lab_pin.sym} 980 0 0 0 {name=p24 lab=pd}
C {lab_pin.sym} 1020 -30 0 0 {name=p25 lab=VCC}
C {lab_pin.sym} 1020 0 0 0 {name=p26 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=p27 lab=nr}
C {lab_pin.sym} 1180 0 0 0 {name=p28 lab=pd}
C {lab_pin.sym} 1220 -30 0 0 {name=p29 lab=VCC}
C {lab_pin.sym} 1220 0 0 0 {name=p30 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=p31 lab=xr}
C {lab_pin.sym} 1380 0 0 0 {name=p32 lab=vbn}
C {lab_pin.sym} 1420 30 0 0 {name=p33 lab=er}
C {lab_pin.sym} 1420 0 0 0 {name=p34 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RR w=1.0e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=p35 lab=er}
C {lab_pin.sym} 1600 30 0 0 {name=p36 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RXR w=1.0e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=p37 lab=nr}
C {lab_pin.sym} 1800 30 0 0 {name=p38 lab=xr}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=p39 lab=xh}
C {lab_pin.sym} 1980 0 0 0 {name=p40 lab=nr}
C {lab_pin.sym} 2020 30 0 0 {name=p41 lab=vbn}
C {lab_pin.sym} 2020 0 0 0 {name=p42 lab=VSS}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RH w=1.0e-6 l=38.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=p43 lab=VCC}
C {lab_pin.sym} 2200 30 0 0 {name=p44 lab=xh}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RPD w=1.0e-6 l=77.59e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=p45 lab=vbn}
C {lab_pin.sym} 0 230 0 0 {name=p46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CNR model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=p47 lab=nr}
C {lab_pin.sym} 200 230 0 0 {name=p48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CVBN model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=p49 lab=vbn}
C {lab_pin.sym} 400 230 0 0 {name=p50 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RBI w=1.0e-6 l=13.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=p51 lab=VCC}
C {lab_pin.sym} 600 230 0 0 {name=p52 lab=vbi}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RBI2 w=1.0e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=p53 lab=vbi}
C {lab_pin.sym} 800 230 0 0 {name=p54 lab=vcas}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RBI3 w=1.0e-6 l=36.71e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=p55 lab=vcas}
C {lab_pin.sym} 1000 230 0 0 {name=p56 lab=xbi}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QBI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=p57 lab=xbi}
C {lab_pin.sym} 1180 200 0 0 {name=p58 lab=vbn}
C {lab_pin.sym} 1220 230 0 0 {name=p59 lab=ebi}
C {lab_pin.sym} 1220 200 0 0 {name=p60 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RBIE w=1.0e-6 l=7.51e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=p61 lab=ebi}
C {lab_pin.sym} 1400 230 0 0 {name=p62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CVBI model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=p63 lab=vbi}
C {lab_pin.sym} 1600 230 0 0 {name=p64 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CC1 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=p65 lab=in_p}
C {lab_pin.sym} 1800 230 0 0 {name=p66 lab=bip}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CC2 model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=p67 lab=in_n}
C {lab_pin.sym} 2000 230 0 0 {name=p68 lab=bin}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RBP w=0.5e-6 l=19.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=p69 lab=vbi}
C {lab_pin.sym} 2200 230 0 0 {name=p70 lab=bip}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RBN w=0.5e-6 l=19.31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=p71 lab=vbi}
C {lab_pin.sym} 0 430 0 0 {name=p72 lab=bin}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=p73 lab=ckn}
C {lab_pin.sym} 180 400 0 0 {name=p74 lab=bip}
C {lab_pin.sym} 220 430 0 0 {name=p75 lab=ei}
C {lab_pin.sym} 220 400 0 0 {name=p76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=p77 lab=ckp}
C {lab_pin.sym} 380 400 0 0 {name=p78 lab=bin}
C {lab_pin.sym} 420 430 0 0 {name=p79 lab=ei}
C {lab_pin.sym} 420 400 0 0 {name=p80 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RLI1 w=1.0e-6 l=2.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=p81 lab=VCC}
C {lab_pin.sym} 600 430 0 0 {name=p82 lab=ckn}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RLI2 w=1.0e-6 l=2.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=p83 lab=VCC}
C {lab_pin.sym} 800 430 0 0 {name=p84 lab=ckp}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RSI w=1.0e-6 l=2.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=p85 lab=ei}
C {lab_pin.sym} 1000 430 0 0 {name=p86 lab=eti}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QTI model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 1220 370 0 0 {name=p87 lab=eti}
C {lab_pin.sym} 1180 400 0 0 {name=p88 lab=vbn}
C {lab_pin.sym} 1220 430 0 0 {name=p89 lab=eei}
C {lab_pin.sym} 1220 400 0 0 {name=p90 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=REI w=1.0e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=p91 lab=eei}
C {lab_pin.sym} 1400 430 0 0 {name=p92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CWBP model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=p93 lab=bip}
C {lab_pin.sym} 1600 430 0 0 {name=p94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CWBN model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=p95 lab=bin}
C {lab_pin.sym} 1800 430 0 0 {name=p96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CWCP model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=p97 lab=ckp}
C {lab_pin.sym} 2000 430 0 0 {name=p98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 400 0 0 {name=CWCN model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=p99 lab=ckn}
C {lab_pin.sym} 2200 430 0 0 {name=p100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=p101 lab=VCC}
C {lab_pin.sym} -20 600 0 0 {name=p102 lab=ckp}
C {lab_pin.sym} 20 630 0 0 {name=p103 lab=cklp}
C {lab_pin.sym} 20 600 0 0 {name=p104 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RF1 w=1.0e-6 l=19.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=p105 lab=cklp}
C {lab_pin.sym} 200 630 0 0 {name=p106 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=p107 lab=VCC}
C {lab_pin.sym} 380 600 0 0 {name=p108 lab=ckn}
C {lab_pin.sym} 420 630 0 0 {name=p109 lab=ckln}
C {lab_pin.sym} 420 600 0 0 {name=p110 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RF2 w=1.0e-6 l=19.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=p111 lab=ckln}
C {lab_pin.sym} 600 630 0 0 {name=p112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CWLP model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=p113 lab=cklp}
C {lab_pin.sym} 800 630 0 0 {name=p114 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CWLN model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=p115 lab=ckln}
C {lab_pin.sym} 1000 630 0 0 {name=p116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p117 lab=enb}
C {lab_pin.sym} 1180 600 0 0 {name=p118 lab=en}
C {lab_pin.sym} 1220 630 0 0 {name=p119 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=p120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=p121 lab=enb}
C {lab_pin.sym} 1380 600 0 0 {name=p122 lab=en}
C {lab_pin.sym} 1420 570 0 0 {name=p123 lab=VDD}
C {lab_pin.sym} 1420 600 0 0 {name=p124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=p125 lab=ent}
C {lab_pin.sym} 1580 600 0 0 {name=p126 lab=enb}
C {lab_pin.sym} 1620 630 0 0 {name=p127 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=p128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=p129 lab=ent}
C {lab_pin.sym} 1780 600 0 0 {name=p130 lab=enb}
C {lab_pin.sym} 1820 570 0 0 {name=p131 lab=VDD}
C {lab_pin.sym} 1820 600 0 0 {name=p132 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CWEN model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=p133 lab=en}
C {lab_pin.sym} 2000 630 0 0 {name=p134 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 600 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 570 0 0 {name=p135 lab=xe1}
C {lab_pin.sym} 2180 600 0 0 {name=p136 lab=ent}
C {lab_pin.sym} 2220 630 0 0 {name=p137 lab=ee}
C {lab_pin.sym} 2220 600 0 0 {name=p138 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 0 {name=p139 lab=xe2}
C {lab_pin.sym} -20 800 0 0 {name=p140 lab=enb}
C {lab_pin.sym} 20 830 0 0 {name=p141 lab=ee}
C {lab_pin.sym} 20 800 0 0 {name=p142 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RTE w=1.0e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=p143 lab=ee}
C {lab_pin.sym} 200 830 0 0 {name=p144 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RXE w=1.0e-6 l=19.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=p145 lab=xe1}
C {lab_pin.sym} 400 830 0 0 {name=p146 lab=xe2}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QE3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 0 {name=p147 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=p148 lab=vref}
C {lab_pin.sym} 620 830 0 0 {name=p149 lab=ee}
C {lab_pin.sym} 620 800 0 0 {name=p150 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RV1 w=1.0e-6 l=15.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=p151 lab=VDD}
C {lab_pin.sym} 800 830 0 0 {name=p152 lab=vref}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RV2 w=1.0e-6 l=139.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=p153 lab=vref}
C {lab_pin.sym} 1000 830 0 0 {name=p154 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 770 0 0 {name=p155 lab=ecn}
C {lab_pin.sym} 1180 800 0 0 {name=p156 lab=vcas}
C {lab_pin.sym} 1220 830 0 0 {name=p157 lab=xe1}
C {lab_pin.sym} 1220 800 0 0 {name=p158 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 770 0 0 {name=p159 lab=ecp}
C {lab_pin.sym} 1380 800 0 0 {name=p160 lab=vcas}
C {lab_pin.sym} 1420 830 0 0 {name=p161 lab=xe2}
C {lab_pin.sym} 1420 800 0 0 {name=p162 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RK1 w=1.0e-6 l=11.41e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=p163 lab=VCC}
C {lab_pin.sym} 1600 830 0 0 {name=p164 lab=ecn}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RK2 w=1.0e-6 l=11.41e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=p165 lab=VCC}
C {lab_pin.sym} 1800 830 0 0 {name=p166 lab=ecp}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CWEP model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=p167 lab=ecp}
C {lab_pin.sym} 2000 830 0 0 {name=p168 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 800 0 0 {name=CWEN2 model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=p169 lab=ecn}
C {lab_pin.sym} 2200 830 0 0 {name=p170 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RL1A w=1.0e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=p171 lab=VCC}
C {lab_pin.sym} 0 1030 0 0 {name=p172 lab=q1p}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RL1B w=1.0e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=p173 lab=VCC}
C {lab_pin.sym} 200 1030 0 0 {name=p174 lab=q1n}
C {sg13g2_pr/npn13G2.sym} 400 1000 0 0 {name=QD1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 970 0 0 {name=p175 lab=q1n}
C {lab_pin.sym} 380 1000 0 0 {name=p176 lab=ecp}
C {lab_pin.sym} 420 1030 0 0 {name=p177 lab=et1}
C {lab_pin.sym} 420 1000 0 0 {name=p178 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=QD1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 970 0 0 {name=p179 lab=q1p}
C {lab_pin.sym} 580 1000 0 0 {name=p180 lab=ecn}
C {lab_pin.sym} 620 1030 0 0 {name=p181 lab=et1}
C {lab_pin.sym} 620 1000 0 0 {name=p182 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QH1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 970 0 0 {name=p183 lab=q1n}
C {lab_pin.sym} 780 1000 0 0 {name=p184 lab=q1p}
C {lab_pin.sym} 820 1030 0 0 {name=p185 lab=eh1}
C {lab_pin.sym} 820 1000 0 0 {name=p186 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1000 0 0 {name=QH1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 970 0 0 {name=p187 lab=q1p}
C {lab_pin.sym} 980 1000 0 0 {name=p188 lab=q1n}
C {lab_pin.sym} 1020 1030 0 0 {name=p189 lab=eh1}
C {lab_pin.sym} 1020 1000 0 0 {name=p190 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=QC1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 970 0 0 {name=p191 lab=et1}
C {lab_pin.sym} 1180 1000 0 0 {name=p192 lab=cklp}
C {lab_pin.sym} 1220 1030 0 0 {name=p193 lab=ec1}
C {lab_pin.sym} 1220 1000 0 0 {name=p194 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1000 0 0 {name=QC1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 970 0 0 {name=p195 lab=eh1}
C {lab_pin.sym} 1380 1000 0 0 {name=p196 lab=ckln}
C {lab_pin.sym} 1420 1030 0 0 {name=p197 lab=ec1}
C {lab_pin.sym} 1420 1000 0 0 {name=p198 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1000 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1620 970 0 0 {name=p199 lab=ec1}
C {lab_pin.sym} 1580 1000 0 0 {name=p200 lab=vbn}
C {lab_pin.sym} 1620 1030 0 0 {name=p201 lab=ee1}
C {lab_pin.sym} 1620 1000 0 0 {name=p202 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RE1 w=1.0e-6 l=2.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=p203 lab=ee1}
C {lab_pin.sym} 1800 1030 0 0 {name=p204 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1000 0 0 {name=CW1P model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=p205 lab=q1p}
C {lab_pin.sym} 2000 1030 0 0 {name=p206 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 1000 0 0 {name=CW1N model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 970 0 0 {name=p207 lab=q1n}
C {lab_pin.sym} 2200 1030 0 0 {name=p208 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RL2A w=1.0e-6 l=2.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=p209 lab=VCC}
C {lab_pin.sym} 0 1230 0 0 {name=p210 lab=q2p}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RL2B w=1.0e-6 l=2.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=p211 lab=VCC}
C {lab_pin.sym} 200 1230 0 0 {name=p212 lab=q2n}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QD2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 0 {name=p213 lab=q2n}
C {lab_pin.sym} 380 1200 0 0 {name=p214 lab=q1p}
C {lab_pin.sym} 420 1230 0 0 {name=p215 lab=et2}
C {lab_pin.sym} 420 1200 0 0 {name=p216 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QD2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 0 {name=p217 lab=q2p}
C {lab_pin.sym} 580 1200 0 0 {name=p218 lab=q1n}
C {lab_pin.sym} 620 1230 0 0 {name=p219 lab=et2}
C {lab_pin.sym} 620 1200 0 0 {name=p220 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QH2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 0 {name=p221 lab=q2n}
C {lab_pin.sym} 780 1200 0 0 {name=p222 lab=q2p}
C {lab_pin.sym} 820 1230 0 0 {name=p223 lab=eh2}
C {lab_pin.sym} 820 1200 0 0 {name=p224 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QH2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1170 0 0 {name=p225 lab=q2p}
C {lab_pin.sym} 980 1200 0 0 {name=p226 lab=q2n}
C {lab_pin.sym} 1020 1230 0 0 {name=p227 lab=eh2}
C {lab_pin.sym} 1020 1200 0 0 {name=p228 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QC2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1170 0 0 {name=p229 lab=et2}
C {lab_pin.sym} 1180 1200 0 0 {name=p230 lab=ckln}
C {lab_pin.sym} 1220 1230 0 0 {name=p231 lab=ec2}
C {lab_pin.sym} 1220 1200 0 0 {name=p232 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=QC2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1170 0 0 {name=p233 lab=eh2}
C {lab_pin.sym} 1380 1200 0 0 {name=p234 lab=cklp}
C {lab_pin.sym} 1420 1230 0 0 {name=p235 lab=ec2}
C {lab_pin.sym} 1420 1200 0 0 {name=p236 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1620 1170 0 0 {name=p237 lab=ec2}
C {lab_pin.sym} 1580 1200 0 0 {name=p238 lab=vbn}
C {lab_pin.sym} 1620 1230 0 0 {name=p239 lab=ee2}
C {lab_pin.sym} 1620 1200 0 0 {name=p240 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RE2 w=1.0e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=p241 lab=ee2}
C {lab_pin.sym} 1800 1230 0 0 {name=p242 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CW2P model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=p243 lab=q2p}
C {lab_pin.sym} 2000 1230 0 0 {name=p244 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 1200 0 0 {name=CW2N model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=p245 lab=q2n}
C {lab_pin.sym} 2200 1230 0 0 {name=p246 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RG1 w=1.0e-6 l=1.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=p247 lab=VCC}
C {lab_pin.sym} 0 1430 0 0 {name=p248 lab=yp}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RG2 w=1.0e-6 l=1.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=p249 lab=VCC}
C {lab_pin.sym} 200 1430 0 0 {name=p250 lab=yn}
C {sg13g2_pr/npn13G2.sym} 400 1400 0 0 {name=QGA model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 1370 0 0 {name=p251 lab=egt}
C {lab_pin.sym} 380 1400 0 0 {name=p252 lab=cklp}
C {lab_pin.sym} 420 1430 0 0 {name=p253 lab=egc}
C {lab_pin.sym} 420 1400 0 0 {name=p254 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1400 0 0 {name=QGB model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 1370 0 0 {name=p255 lab=egd}
C {lab_pin.sym} 580 1400 0 0 {name=p256 lab=ckln}
C {lab_pin.sym} 620 1430 0 0 {name=p257 lab=egc}
C {lab_pin.sym} 620 1400 0 0 {name=p258 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1400 0 0 {name=QGD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1370 0 0 {name=p259 lab=yp}
C {lab_pin.sym} 780 1400 0 0 {name=p260 lab=VCC}
C {lab_pin.sym} 820 1430 0 0 {name=p261 lab=egd}
C {lab_pin.sym} 820 1400 0 0 {name=p262 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1400 0 0 {name=QGE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1370 0 0 {name=p263 lab=yn}
C {lab_pin.sym} 980 1400 0 0 {name=p264 lab=q2p}
C {lab_pin.sym} 1020 1430 0 0 {name=p265 lab=egt}
C {lab_pin.sym} 1020 1400 0 0 {name=p266 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1400 0 0 {name=QGE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1370 0 0 {name=p267 lab=yp}
C {lab_pin.sym} 1180 1400 0 0 {name=p268 lab=q2n}
C {lab_pin.sym} 1220 1430 0 0 {name=p269 lab=egt}
C {lab_pin.sym} 1220 1400 0 0 {name=p270 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1400 0 0 {name=QTG model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1420 1370 0 0 {name=p271 lab=egc}
C {lab_pin.sym} 1380 1400 0 0 {name=p272 lab=vbn}
C {lab_pin.sym} 1420 1430 0 0 {name=p273 lab=eeg}
C {lab_pin.sym} 1420 1400 0 0 {name=p274 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=REG w=1.0e-6 l=0.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=p275 lab=eeg}
C {lab_pin.sym} 1600 1430 0 0 {name=p276 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CWYP model=cap_cmim w=1.77e-6 l=1.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=p277 lab=yp}
C {lab_pin.sym} 1800 1430 0 0 {name=p278 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=CWYN model=cap_cmim w=1.77e-6 l=1.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 0 {name=p279 lab=yn}
C {lab_pin.sym} 2000 1430 0 0 {name=p280 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 1400 0 0 {name=QO1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2220 1370 0 0 {name=p281 lab=clk_n}
C {lab_pin.sym} 2180 1400 0 0 {name=p282 lab=yp}
C {lab_pin.sym} 2220 1430 0 0 {name=p283 lab=eo}
C {lab_pin.sym} 2220 1400 0 0 {name=p284 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QO2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 1570 0 0 {name=p285 lab=clk_p}
C {lab_pin.sym} -20 1600 0 0 {name=p286 lab=yn}
C {lab_pin.sym} 20 1630 0 0 {name=p287 lab=eo}
C {lab_pin.sym} 20 1600 0 0 {name=p288 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RO1 w=4e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=p289 lab=VCC}
C {lab_pin.sym} 200 1630 0 0 {name=p290 lab=clk_p}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=RO2 w=4e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 0 {name=p291 lab=VCC}
C {lab_pin.sym} 400 1630 0 0 {name=p292 lab=clk_n}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RSO w=4e-6 l=2.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=p293 lab=eo}
C {lab_pin.sym} 600 1630 0 0 {name=p294 lab=eto}
C {sg13g2_pr/npn13G2.sym} 800 1600 0 0 {name=QTO model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 1570 0 0 {name=p295 lab=eto}
C {lab_pin.sym} 780 1600 0 0 {name=p296 lab=vbn}
C {lab_pin.sym} 820 1630 0 0 {name=p297 lab=eeo}
C {lab_pin.sym} 820 1600 0 0 {name=p298 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=REO w=8e-6 l=1.49e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=p299 lab=eeo}
C {lab_pin.sym} 1000 1630 0 0 {name=p300 lab=VSS}
