divider chain bench: vco-like source -> cmldiv2 -> cmldiv2 -> tspcdiv -> div
* Design bench of the divider chain (transistors, schematic netlists with estimated wire loads).
* Source: a VCO-like differential sine, common mode VCC, through 100 ohm per side (a model of the
* tank's source impedance at resonance, plain R as part of the stimulus). Bias: one bench 50 uA
* source per ib pin (stand-in for the bias cell), cmldiv2 from VCC, tspcdiv from VDD. tspcdiv is
* driven by the real second cmldiv2 (its 400 ohm loads, about 0.3-0.5 V differential swing).
* Loads (estimates, flagged as such): 10 fF of wire on each d4/d2 net; on div 20 fF of wire plus
* 5 fF for the pfd and logic inputs (25 fF cap_cmim).
* Meant for every corner and for `--at temp=-40` / `--at temp=105` (ss 1.14 V -40 C, ff 1.26 V 105 C).
* Runs, all starting from the DC operating point (tran step 2.2 ps: 57 steps per 8 GHz cycle):
*  OP  vib_div_v, vib_tspc_v: ib pin voltages (contract: 0.4 to 1.0 V)
*  AC  cin_ff: differential input capacitance per side of the first cmldiv2 at 8 GHz
*  A   sel31=0, 8.00 GHz, 0.5 V diff peak, 32 ns: ratio_8g0 = fin x (period of div) (must be 128 =
*      4 x 32), fdiv32_mhz; supply currents over that period (icc_div1_ma, icc_div2_ma, idd_tspc_ma);
*      the delay from the VCO input's rising crossing to div's rising edge, traced stage by stage
*      through ckc, the counter's clock (valid while each stage's delay is shorter than its search
*      window of 0.95, 1.9, 3.8, 3.8 and 11.5 input periods, and ckc's period of 12 or 16 input
*      periods is longer than the last): delay_ns (vp-vn to div), d_cml1_ps, d_cml2_ps, d_inbuf_ps
*      (d2p-d2n rising crossing to ck rising), d_tspc_ps (ck rising to div rising), d_tspcdiv_ps
*      (d2p-d2n crossing to div, the tspcdiv cell's own delay)
*  B   sel31=1, 7.75 GHz, 32 ns: ratio_7g75 (must be 124 = 4 x 31), fdiv31_mhz, delay31_ns,
*      d31_tspcdiv_ps
*  C   ends of the tspcdiv input range, 32 ns each: 8.8 GHz with sel31=0 (2.2 GHz into tspcdiv,
*      ratio_8g8_s0, must be 128), 7.0 GHz with sel31=1 (1.75 GHz, ratio_7g0_s1, must be 124)
*  D   0.4 V diff peak (sensitivity) at 7.5 and 8.6 GHz: cmldiv2 chain ratio (must be 4)
*  E   0.8 V diff peak at 7.5 GHz: worst VCE/VCB of every HBT (at VCC of the corner)
* A missing figure means that its edge was not found (no division).
* Run time: about 2 minutes per corner (one thread; signoff sim runs of 2026-12-19 with the 64-MOS tspcdiv).

.param fin=8g amp=0.25 sel=0
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
Vhalf vhalf 0 {vdd/2}
* supply ammeters, one per cell
Vcc1 VCC vcc1 0
Vcc2 VCC vcc2 0
Vdd3 VDD vdd3 0
* bias stand-ins: 50 uA sourced into each ib pin
Iib1 VCC ib1 50u
Iib2 VCC ib2 50u
Iib3 VDD ib3 50u
* VCO-like source through 100 ohm per side
Vsp sp 0 dc {vcc} sin({vcc} {amp} {fin} 0 0 0) ac 1
Vsn sn 0 dc {vcc} sin({vcc} {-amp} {fin} 0 0 0) ac 1 180
Rsp sp vp 100
Rsn sn vn 100
* sel31: static VDD-level logic through 1 kohm
Vsel seld 0 {sel*vdd}
Rsel seld sel31 1k

X1 vcc1 0 vp vn ib1 d4p d4n cmldiv2
X2 vcc2 0 d4p d4n ib2 d2p d2n cmldiv2
X3 vdd3 0 d2p d2n sel31 ib3 div tspcdiv
* wire estimates between the cells (10 fF per net) and the pfd and logic inputs plus wire on div (25 fF)
XCw1 d4p 0 cap_cmim w=2.6u l=2.6u m=1
XCw2 d4n 0 cap_cmim w=2.6u l=2.6u m=1
XCw3 d2p 0 cap_cmim w=2.6u l=2.6u m=1
XCw4 d2n 0 cap_cmim w=2.6u l=2.6u m=1
XCl div 0 cap_cmim w=4.1u l=4.1u m=1

.control
set wr_singlescale
* ---- operating point: ib pin voltages (contract: 0.4 to 1.0 V)
op
let vib_div_v = v(ib1)
let vib_tspc_v = v(ib3)
echo "vib_div_v = $&vib_div_v"
echo "vib_tspc_v = $&vib_tspc_v"
destroy all
* ---- AC: input capacitance per side at 8 GHz, differential drive
ac lin 1 8g 8g
let yin = ((v(sp) - v(vp))/100)/v(vp)
let cin_ff = imag(yin)/(2*3.14159265*8e9)*1e15
echo "cin_ff = $&cin_ff"
destroy all

* ---- A: sel31 = 0, 8.0 GHz
tran 2.2p 32n 0 2.2p
meas tran a_r1 when v(div)=v(vhalf) rise=1 td=5n
meas tran a_r2 when v(div)=v(vhalf) rise=2 td=5n
let fdiv32_mhz = 1/(a_r2 - a_r1)/1e6
let ratio_8g0 = 8e9*(a_r2 - a_r1)
echo "fdiv32_mhz = $&fdiv32_mhz"
echo "ratio_8g0 = $&ratio_8g0"
meas tran a_icc1 avg i(Vcc1) from=$&a_r1 to=$&a_r2
meas tran a_icc2 avg i(Vcc2) from=$&a_r1 to=$&a_r2
meas tran a_idd3 avg i(Vdd3) from=$&a_r1 to=$&a_r2
let icc_div1_ma = a_icc1*1e3
let icc_div2_ma = a_icc2*1e3
let idd_tspc_ma = a_idd3*1e3
echo "icc_div1_ma = $&icc_div1_ma"
echo "icc_div2_ma = $&icc_div2_ma"
echo "idd_tspc_ma = $&idd_tspc_ma"
* trace the div rising edge back to the input edge that made it; each window is shorter than
* the period of the signal searched, and longer than the stage delay. The counter's clock ckc
* (not q2) is traced: q2, a TSPC output, carries a short glitch at the slow corner (docs/notes/tspcdiv.md)
let fi = 8e9
let w1 = a_r2 - 11.5/fi
meas tran a_cc when v(x3.ckc)=v(vhalf) rise=1 td=$&w1
let w2 = a_cc - 3.8/fi
meas tran a_ck when v(x3.ck)=v(vhalf) rise=1 td=$&w2
let w3 = a_ck - 3.8/fi
meas tran a_d2 when v(d2p)=v(d2n) rise=1 td=$&w3
let w4 = a_d2 - 1.9/fi
meas tran a_d4 when v(d4p)=v(d4n) rise=1 td=$&w4
let w5 = a_d4 - 0.95/fi
meas tran a_in when v(vp)=v(vn) rise=1 td=$&w5
let delay_ns = (a_r2 - a_in)*1e9
let d_cml1_ps = (a_d4 - a_in)*1e12
let d_cml2_ps = (a_d2 - a_d4)*1e12
let d_inbuf_ps = (a_ck - a_d2)*1e12
let d_tspc_ps = (a_r2 - a_ck)*1e12
let d_tspcdiv_ps = (a_r2 - a_d2)*1e12
echo "delay_ns = $&delay_ns"
echo "d_cml1_ps = $&d_cml1_ps"
echo "d_cml2_ps = $&d_cml2_ps"
echo "d_inbuf_ps = $&d_inbuf_ps"
echo "d_tspc_ps = $&d_tspc_ps"
echo "d_tspcdiv_ps = $&d_tspcdiv_ps"
destroy all

* ---- B: sel31 = 1, 7.75 GHz
alterparam fin=7.75g
alterparam sel=1
reset
tran 2.2p 32n 0 2.2p
meas tran b_r1 when v(div)=v(vhalf) rise=1 td=5n
meas tran b_r2 when v(div)=v(vhalf) rise=2 td=5n
let fdiv31_mhz = 1/(b_r2 - b_r1)/1e6
let ratio_7g75 = 7.75e9*(b_r2 - b_r1)
echo "fdiv31_mhz = $&fdiv31_mhz"
echo "ratio_7g75 = $&ratio_7g75"
let fi = 7.75e9
let w1 = b_r2 - 11.5/fi
meas tran b_cc when v(x3.ckc)=v(vhalf) rise=1 td=$&w1
let w2 = b_cc - 3.8/fi
meas tran b_ck when v(x3.ck)=v(vhalf) rise=1 td=$&w2
let w3 = b_ck - 3.8/fi
meas tran b_d2 when v(d2p)=v(d2n) rise=1 td=$&w3
let w4 = b_d2 - 1.9/fi
meas tran b_d4 when v(d4p)=v(d4n) rise=1 td=$&w4
let w5 = b_d4 - 0.95/fi
meas tran b_in when v(vp)=v(vn) rise=1 td=$&w5
let delay31_ns = (b_r2 - b_in)*1e9
let d31_tspcdiv_ps = (b_r2 - b_d2)*1e12
echo "delay31_ns = $&delay31_ns"
echo "d31_tspcdiv_ps = $&d31_tspcdiv_ps"
destroy all

* ---- C: ends of the tspcdiv input range (2.2 GHz at /32, 1.75 GHz at /31)
alterparam fin=8.8g
alterparam sel=0
reset
tran 2.2p 32n 0 2.2p
meas tran c2_r1 when v(div)=v(vhalf) rise=1 td=5n
meas tran c2_r2 when v(div)=v(vhalf) rise=2 td=5n
let ratio_8g8_s0 = 8.8e9*(c2_r2 - c2_r1)
echo "ratio_8g8_s0 = $&ratio_8g8_s0"
destroy all
alterparam fin=7.0g
alterparam sel=1
reset
tran 2.2p 32n 0 2.2p
meas tran c3_r1 when v(div)=v(vhalf) rise=1 td=5n
meas tran c3_r2 when v(div)=v(vhalf) rise=2 td=5n
let ratio_7g0_s1 = 7.0e9*(c3_r2 - c3_r1)
echo "ratio_7g0_s1 = $&ratio_7g0_s1"
destroy all

* ---- D: cmldiv2 sensitivity, 0.4 V diff peak, 7.5 and 8.6 GHz: fin / f(d2) must be 4
alterparam fin=7.5g
alterparam amp=0.2
alterparam sel=0
reset
tran 2.2p 8n 0 2.2p
meas tran d1_t1 when v(d2p)=v(d2n) rise=2 td=2n
meas tran d1_t2 when v(d2p)=v(d2n) rise=10 td=2n
let sens_ratio_7g5 = 7.5e9*(d1_t2 - d1_t1)/8
echo "sens_ratio_7g5 = $&sens_ratio_7g5"
destroy all
alterparam fin=8.6g
alterparam amp=0.2
reset
tran 2.2p 8n 0 2.2p
meas tran d2_t1 when v(d2p)=v(d2n) rise=2 td=2n
meas tran d2_t2 when v(d2p)=v(d2n) rise=10 td=2n
let sens_ratio_8g6 = 8.6e9*(d2_t2 - d2_t1)/8
echo "sens_ratio_8g6 = $&sens_ratio_8g6"
destroy all

* ---- E: 0.8 V diff peak at 7.5 GHz: worst VCE and VCB of every npn13G2 in both cmldiv2
alterparam fin=7.5g
alterparam amp=0.4
reset
tran 2.2p 6n 0 2.2p
let vcemax = 0
let vcbmax = 0
let t = vecmax(v(ib1)-v(x1.e_ref))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.tm)-v(x1.e_t1))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.tm)-v(ib1))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.ts)-v(x1.e_t2))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.ts)-v(ib1))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.mdp)-v(x1.tm))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.mdp)-v(x1.ck_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.mxp)-v(x1.tm))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.mxp)-v(x1.ck_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.m_n)-v(x1.mdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.m_n)-v(d4n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.m_p)-v(x1.mdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.m_p)-v(d4p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.m_n)-v(x1.mxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.m_n)-v(x1.m_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.m_p)-v(x1.mxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.m_p)-v(x1.m_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.sdp)-v(x1.ts))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.sdp)-v(x1.ck_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x1.sxp)-v(x1.ts))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x1.sxp)-v(x1.ck_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d4n)-v(x1.sdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d4n)-v(x1.m_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d4p)-v(x1.sdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d4p)-v(x1.m_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d4n)-v(x1.sxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d4n)-v(d4p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d4p)-v(x1.sxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d4p)-v(d4n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(ib2)-v(x2.e_ref))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.tm)-v(x2.e_t1))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.tm)-v(ib2))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.ts)-v(x2.e_t2))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.ts)-v(ib2))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.mdp)-v(x2.tm))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.mdp)-v(x2.ck_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.mxp)-v(x2.tm))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.mxp)-v(x2.ck_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.m_n)-v(x2.mdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.m_n)-v(d2n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.m_p)-v(x2.mdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.m_p)-v(d2p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.m_n)-v(x2.mxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.m_n)-v(x2.m_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.m_p)-v(x2.mxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.m_p)-v(x2.m_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.sdp)-v(x2.ts))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.sdp)-v(x2.ck_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(x2.sxp)-v(x2.ts))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(x2.sxp)-v(x2.ck_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d2n)-v(x2.sdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d2n)-v(x2.m_p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d2p)-v(x2.sdp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d2p)-v(x2.m_n))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d2n)-v(x2.sxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d2n)-v(d2p))
if t > vcbmax
 let vcbmax = t
end
let t = vecmax(v(d2p)-v(x2.sxp))
if t > vcemax
 let vcemax = t
end
let t = vecmax(v(d2p)-v(d2n))
if t > vcbmax
 let vcbmax = t
end
echo "vce_max_v = $&vcemax"
echo "vcb_max_v = $&vcbmax"
.endc
.end
