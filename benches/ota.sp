ebsampleclock ota: Gm, linearity, phase into the loop filter, output resistance, enable steps, disabled leakage, supply (design bench)
* Cells: the ota and the bias cell that feeds it (schematic netlists), the cp, vco and coil cells as the
* real load on vctrl. Corner from the signoff header (vdd, vcc, temp, models).
* Drive: in_p / in_n = CM +- vid/2 from a bench source through 100 kohm into a 300 fF capacitor to VSS on
* each input (stand-in for the cspd's held output: a charge on 250-400 fF, high impedance), then a 0 V
* ammeter (vip, vin) into the ota pin. CM = 1.75 V unless a figure says otherwise (cspd output range
* 1.4-2.1 V). ib_ota comes from the bias cell (en high); its other outputs go into a 0.7 V source (stand-in
* for the other consumers' diodes, an estimate), except ib_vco and ib_cp which feed the vco and the cp.
* en: VDD-level, from a source with 100 ps edges through 1 kohm (a logic gate's output).
* Load on vctrl (behind the 0 V ammeter va; i(va) > 0 is current out of the ota into vctrl): the loop
* filter of the contract (kit rppd R about 5 kohm in series with cap_cmim C1 about 30 pF, and C2 about
* 2 pF, all to VSS), the cp cell (en = 0, up = dn = 0) and the vco's control input (vco cell, en = 0,
* band 00000, coil cell on lp/ln). vctrl is held at vhold through a 1 kH bench inductor lh: a short at DC
* (so the DC figures are taken with vctrl at vhold), open above 10 kHz (2.5e10 ohm at 4 MHz, so the AC and
* transient currents go into the filter), and in the transient it keeps carrying its initial (en = 0)
* current, the disabled leakage, of picoamperes.
* Figures:
*   gm_us: d i(va) / d vid at vid = 0, vctrl = 0.6 V, CM 1.75 V; gm_cm14_us, gm_cm21_us: the same at CM
*     1.4 and 2.1 V; gm_o015_us, gm_o11_us: the same with vctrl at 0.15 V and 1.1 V (output range).
*   lin60_err_pct: largest |i(va)(+-60 mV) / (gm x (+-60 mV)) - 1| over the three CM;
*   gm60_pct: smallest incremental gm at vid = +-60 mV relative to gm at 0, over the three CM.
*   ilim_p_ua, ilim_n_ua: i(va) at vid = +0.4 V and -0.4 V (CM 1.75 V, vctrl 0.6 V): the current limit.
*   iout0_na: i(va) at vid = 0 (CM 1.75 V, vctrl 0.6 V): the systematic offset current; iout0_02_na,
*     iout0_10_na: the same with vctrl at 0.2 V and 1.0 V (where the output resistance has fallen, it
*     grows: the NMOS side loses current).
*   phase_4mhz_deg: phase lag of i(va) / (v(in_p) - v(in_n)) at 4 MHz (0 for an ideal transconductor;
*     the pin voltages, so the source network's own pole is not counted), en = 1, vctrl 0.6 V, CM 1.75 V.
*   fp_mhz: equivalent single non-dominant pole, 4 MHz / tan(phase lag at 4 MHz);
*   fp45_mhz: frequency where the lag reaches 45 deg (AC sweep 100 kHz to 10 GHz, 20 points a decade).
*   cin_ff: input capacitance seen on in_p under the differential drive, Im(i(vip)) / (2 pi f v(in_p)) at 1 MHz.
*   rout_mohm: -d vhold / d i(va) at vctrl = 0.6 V (vid = 0, CM 1.75 V); rout_02_mohm, rout_10_mohm at
*     0.2 V and 1.0 V; rout_015_mohm, rout_11_mohm at 0.15 V and 1.1 V (ends of the output range);
*     vout_10mohm_v: the lowest vctrl from which the output resistance is 10 Mohm or more (first rise
*     through 10 Mohm of the sweep 0.1-1.15 V).
*   step_on_mv: v(vctrl) 300 ns after en rises minus v(vctrl) 1 ns before it (vid = 0, vctrl from 0.6 V,
*     real filter load); step_off_mv: the same for en falling. t_on_ns, t_off_ns: en's edge to the output
*     switch's gate (enh) crossing 1.2 V (about VCC/2), rising and falling. step_on_pk_mv, step_off_pk_mv: largest
*     |v(vctrl) - v(vctrl) before the edge| within 300 ns after the edge (the spike on C2). The systematic
*     offset current (iout0_na) adds iout0 x 300 ns / 32 pF to step_on (0.01 mV per nA).
*   leak_na: en = 0, largest |i(va)| over vctrl = 0.15, 0.6, 1.1 V and vid = +-0.1 V (separate operating
*     points), CM 1.75 V; leak_na_each lists the six values (nA) in the order 0.6, 0.15, 1.1 V at +0.1 V,
*     then 1.1, 0.6, 0.15 V at -0.1 V.
*   icc_ua, icc_off_ua: current from the ota's own VCC source with en = 1 and en = 0 (the 50 uA of ib
*     comes from the bias cell and is not in it).
*   The ota has no HBT and no lv MOS (every device is hv MOS, rated 3.3 V, on VCC up to 2.625 V), so no
*     VCE/VCB or lv-voltage figure applies; the bench prints none.
* Run time: about 50 s per corner (one thread; tt 51 s, 2026-12-19). Transient: 1.5 us at a 0.2 ns maximum
* step (en rises at 100 ns and falls at 1.1 us, 100 ps edges).

vccb vccb 0 {vcc}
vddb vddb 0 {vdd}
vcco vcco 0 {vcc}
vddo vddo 0 {vdd}
vld ld 0 0.7
vzero z 0 0

* ---- bias cell (en high)
xb vccb vddb 0 vddb ibv ld ibo ld ld ld ld ibc ld bias

* ---- inputs: CM +- vid/2 through 100 kohm onto 300 fF, then the pin ammeters
vcm cm 0 1.75
vid id 0 dc 0 ac 1
ep ps cm id 0 0.5
en1 ns cm id 0 -0.5
rsp ps hp 100k
rsn ns hn 100k
chp hp 0 300f
chn hn 0 300f
vip hp inp 0
vin hn inn 0

* ---- enable: vend (DC level) plus vpul (the transient's edges), through 1 kohm
vend end 0 0
vpul ens end pulse(0 {vdd} 100n 100p 100p 1u 10u)
ren ens en 1k

* ---- the ota
x1 vcco vddo 0 inp inn en ibo o ota
va o vc 0

* ---- load on vctrl: contract loop filter, cp (off), vco control input (vco off), coil
xr vc vz 0 rppd w=2e-6 l=38e-6 m=1 b=0
xc1 vz 0 cap_cmim w=70.7e-6 l=70.7e-6 m=4
xc2 vc 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcp vddo 0 z z z z ibc vc cp
xvco vccb vddo 0 vc z z z z z z ibv lp ln vco
xcoil vccb 0 lp ln coil
vhold hold 0 0.6
.csparam vdd_c={vdd}
lh hold vc 1k

.control
* Vectors live in the plot of their analysis: each section prints its figures before the next one.
* ---- disabled (en = 0): supply and leakage at separate operating points
alter vid dc = 0.1
alter vhold dc = 0.6
op
let icc_off_ua = -i(vcco) * 1e6
echo "icc_off_ua = $&icc_off_ua"
let lk = 1e9 * abs(i(va))
set lk1 = $&lk
alter vhold dc = 0.15
op
let lk = 1e9 * abs(i(va))
set lk2 = $&lk
alter vhold dc = 1.1
op
let lk = 1e9 * abs(i(va))
set lk3 = $&lk
alter vid dc = -0.1
op
let lk = 1e9 * abs(i(va))
set lk4 = $&lk
alter vhold dc = 0.6
op
let lk = 1e9 * abs(i(va))
set lk5 = $&lk
alter vhold dc = 0.15
op
let lk = 1e9 * abs(i(va))
set lk6 = $&lk
echo "leak_na_each = $lk1 $lk2 $lk3 $lk4 $lk5 $lk6"
let leak_na = max(max(max($lk1, $lk2), max($lk3, $lk4)), max($lk5, $lk6))
echo "leak_na = $&leak_na"
* ---- enabled (en = 1)
alter vend dc = $&vdd_c
alter vhold dc = 0.6
alter vid dc = 0
op
let icc_ua = -i(vcco) * 1e6
let iout0_na = i(va) * 1e9
echo "icc_ua = $&icc_ua"
echo "iout0_na = $&iout0_na"
* ---- gm against vid at the three CM (vctrl 0.6 V)
alter vcm dc = 1.4
dc vid -0.1 0.1 0.002
let g = deriv(i(va))
meas dc ga find g at=0
meas dc gap find g at=0.06
meas dc gan find g at=-0.06
meas dc iap find i(va) at=0.06
meas dc ian find i(va) at=-0.06
let gm_cm14_us = ga * 1e6
let ea = max(abs(iap / (ga * 0.06) - 1), abs(ian / (ga * -0.06) - 1))
let ra = min(gap / ga, gan / ga)
set ea_s = $&ea
set ra_s = $&ra
echo "gm_cm14_us = $&gm_cm14_us"
alter vcm dc = 2.1
dc vid -0.1 0.1 0.002
let g = deriv(i(va))
meas dc gc find g at=0
meas dc gcp find g at=0.06
meas dc gcn find g at=-0.06
meas dc icp find i(va) at=0.06
meas dc icn find i(va) at=-0.06
let gm_cm21_us = gc * 1e6
let ec = max(abs(icp / (gc * 0.06) - 1), abs(icn / (gc * -0.06) - 1))
let rc = min(gcp / gc, gcn / gc)
set ec_s = $&ec
set rc_s = $&rc
echo "gm_cm21_us = $&gm_cm21_us"
alter vcm dc = 1.75
dc vid -0.4 0.4 0.002
let g = deriv(i(va))
meas dc gb find g at=0
meas dc gbp find g at=0.06
meas dc gbn find g at=-0.06
meas dc ibp find i(va) at=0.06
meas dc ibn find i(va) at=-0.06
meas dc ilp find i(va) at=0.398
meas dc iln find i(va) at=-0.398
let gm_us = gb * 1e6
let eb = max(abs(ibp / (gb * 0.06) - 1), abs(ibn / (gb * -0.06) - 1))
let rb = min(gbp / gb, gbn / gb)
let lin60_err_pct = 100 * max(max($ea_s, eb), $ec_s)
let gm60_pct = 100 * min(min($ra_s, rb), $rc_s)
let ilim_p_ua = ilp * 1e6
let ilim_n_ua = iln * 1e6
echo "gm_us = $&gm_us"
echo "lin60_err_pct = $&lin60_err_pct"
echo "gm60_pct = $&gm60_pct"
echo "ilim_p_ua = $&ilim_p_ua"
echo "ilim_n_ua = $&ilim_n_ua"
* ---- gm at the ends of the output range
alter vhold dc = 0.15
dc vid -0.02 0.02 0.002
let g = deriv(i(va))
meas dc glo find g at=0
let gm_o015_us = glo * 1e6
echo "gm_o015_us = $&gm_o015_us"
alter vhold dc = 1.1
dc vid -0.02 0.02 0.002
let g = deriv(i(va))
meas dc ghi find g at=0
let gm_o11_us = ghi * 1e6
echo "gm_o11_us = $&gm_o11_us"
* ---- output resistance against vctrl (vid = 0)
alter vid dc = 0
dc vhold 0.1 1.15 0.01
let r = -1 / deriv(i(va))
meas dc r015 find r at=0.15
meas dc r02 find r at=0.2
meas dc r06 find r at=0.6
meas dc r10 find r at=1.0
meas dc r11 find r at=1.1
let rout_015_mohm = r015 * 1e-6
let rout_02_mohm = r02 * 1e-6
let rout_mohm = r06 * 1e-6
let rout_10_mohm = r10 * 1e-6
let rout_11_mohm = r11 * 1e-6
echo "rout_015_mohm = $&rout_015_mohm"
echo "rout_02_mohm = $&rout_02_mohm"
echo "rout_mohm = $&rout_mohm"
echo "rout_10_mohm = $&rout_10_mohm"
echo "rout_11_mohm = $&rout_11_mohm"
meas dc i02 find i(va) at=0.2
meas dc i10 find i(va) at=1.0
let iout0_02_na = i02 * 1e9
let iout0_10_na = i10 * 1e9
echo "iout0_02_na = $&iout0_02_na"
echo "iout0_10_na = $&iout0_10_na"
meas dc v10m when r=1e7 rise=1
let vout_10mohm_v = v10m
echo "vout_10mohm_v = $&vout_10mohm_v"
* ---- AC: phase of the current into the filter against the pin voltages
alter vhold dc = 0.6
ac dec 20 1e5 1e10
let h = i(va) / (v(inp) - v(inn))
let lag = -180 / pi * cph(h)
meas ac lag4 find lag at=4e6
meas ac f45 when lag=45 cross=1
let iim = imag(i(vip))
let vre = real(v(inp))
meas ac iin find iim at=1e6
meas ac vinp find vre at=1e6
let phase_4mhz_deg = lag4
let fp_mhz = 4 / tan(lag4 * pi / 180)
let fp45_mhz = f45 * 1e-6
let cin_ff = 1e15 * abs(iin / (2 * pi * 1e6 * vinp))
echo "phase_4mhz_deg = $&phase_4mhz_deg"
echo "fp_mhz = $&fp_mhz"
echo "fp45_mhz = $&fp45_mhz"
echo "cin_ff = $&cin_ff"
* ---- enable and disable with the real filter load (vid = 0, vctrl from 0.6 V)
alter vend dc = 0
tran 0.2n 1.5u 0 0.2n
meas tran von0 find v(vc) at=99n
meas tran von1 find v(vc) at=400n
meas tran vonmax max v(vc) from=100n to=400n
meas tran vonmin min v(vc) from=100n to=400n
meas tran voff0 find v(vc) at=1099n
meas tran voff1 find v(vc) at=1400n
meas tran voffmax max v(vc) from=1100n to=1400n
meas tran voffmin min v(vc) from=1100n to=1400n
meas tran ton when v(x1.enh)=1.2 rise=1 from=100n
meas tran toff when v(x1.enh)=1.2 fall=1 from=1100n
let t_on_ns = 1e9 * ton - 100
let t_off_ns = 1e9 * toff - 1100
echo "t_on_ns = $&t_on_ns"
echo "t_off_ns = $&t_off_ns"
let step_on_mv = 1e3 * (von1 - von0)
let step_on_pk_mv = 1e3 * max(abs(vonmax - von0), abs(vonmin - von0))
let step_off_mv = 1e3 * (voff1 - voff0)
let step_off_pk_mv = 1e3 * max(abs(voffmax - voff0), abs(voffmin - voff0))
echo "step_on_mv = $&step_on_mv"
echo "step_on_pk_mv = $&step_on_pk_mv"
echo "step_off_mv = $&step_off_mv"
echo "step_off_pk_mv = $&step_off_pk_mv"
.endc
.end
