divider step bench: sel31 inverted for one div period, as the logic's ALIGN does it
* Design bench (transistors, schematic netlists; no row uses it): the divider chain of benches/divider.sp
* (VCO-like differential sine through 100 ohm per side -> cmldiv2 -> cmldiv2 -> tspcdiv -> div, 50 uA bench
* sources on the ib pins, the same wire estimates) with sel31 driven as the logic drives it in ALIGN
* (rtl/ebsc_ctrl.sv): a VDD-level step through 1 kohm, 100 ps edges, inverted from 0.5 ns after a rising
* edge of div (the logic's flop, clocked by div) for one div period (16 ns), then back.
* Runs (tran 2.2 ps, 90 ns each, from the DC operating point): first without the step, for the time r2 of
* div's second rising edge after 5 ns; then with the step from r2 + 0.5 ns. Printed, per ratio (32: 8.0 GHz
* with sel31 = 0, stepped to 1; 31: 7.75 GHz with sel31 = 1, stepped to 0), each div period after r2 against
* 128 (124) input periods, in input (VCO) cycles:
*   d32_p1 (r2 to r3: the period in which sel31 is inverted), d32_p2 (r3 to r4), d32_p3 (r4 to r5), and
*   step32_cycles = their sum (must be -4: one /124 period); d31_p1, d31_p2, d31_p3, step31_cycles (+4).
* The tspcdiv takes its mode while div is low (the second half of a period) and counts it in the next one,
* so the step is expected in p2: a step set at div edge k moves edge k + 2.
* Run time: about 4-5 minutes per corner (one thread; signoff sim runs of 2026-12-19 on a shared machine).

.param fin=8g amp=0.25 sb=0 ta=1 tw=16n
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
Vhalf vhalf 0 {vdd/2}
Iib1 VCC ib1 50u
Iib2 VCC ib2 50u
Iib3 VDD ib3 50u
Vsp sp 0 dc {vcc} sin({vcc} {amp} {fin} 0 0 0)
Vsn sn 0 dc {vcc} sin({vcc} {-amp} {fin} 0 0 0)
Rsp sp vp 100
Rsn sn vn 100
* sel31: the logic's flop output (0..VDD, 100 ps edges) through 1 kohm, inverted from ta for tw
Vsel seld 0 pwl(0 {sb*vdd} {ta} {sb*vdd} {ta+100p} {(1-sb)*vdd} {ta+tw} {(1-sb)*vdd} {ta+tw+100p} {sb*vdd})
Rsel seld sel31 1k

X1 VCC 0 vp vn ib1 d4p d4n cmldiv2
X2 VCC 0 d4p d4n ib2 d2p d2n cmldiv2
X3 VDD 0 d2p d2n sel31 ib3 div tspcdiv
XCw1 d4p 0 cap_cmim w=2.6u l=2.6u m=1
XCw2 d4n 0 cap_cmim w=2.6u l=2.6u m=1
XCw3 d2p 0 cap_cmim w=2.6u l=2.6u m=1
XCw4 d2n 0 cap_cmim w=2.6u l=2.6u m=1
XCl div 0 cap_cmim w=4.1u l=4.1u m=1

.control
set num_threads=1
* ---- ratio 32: 8.0 GHz, sel31 = 0, one period at 1
tran 2.2p 90n 0 2.2p
meas tran q_r2 when v(div)=v(vhalf) rise=2 td=5n
let tsel = q_r2 + 0.5n
alterparam ta = $&tsel
reset
tran 2.2p 90n 0 2.2p
meas tran s_r2 when v(div)=v(vhalf) rise=2 td=5n
meas tran s_r3 when v(div)=v(vhalf) rise=3 td=5n
meas tran s_r4 when v(div)=v(vhalf) rise=4 td=5n
meas tran s_r5 when v(div)=v(vhalf) rise=5 td=5n
let d32_p1 = (s_r3 - s_r2)*8e9 - 128
let d32_p2 = (s_r4 - s_r3)*8e9 - 128
let d32_p3 = (s_r5 - s_r4)*8e9 - 128
let step32_cycles = d32_p1 + d32_p2 + d32_p3
echo "d32_p1 = $&d32_p1"
echo "d32_p2 = $&d32_p2"
echo "d32_p3 = $&d32_p3"
echo "step32_cycles = $&step32_cycles"
destroy all

* ---- ratio 31: 7.75 GHz, sel31 = 1, one period at 0
alterparam fin=7.75g
alterparam sb=1
alterparam ta=1
reset
tran 2.2p 90n 0 2.2p
meas tran u_r2 when v(div)=v(vhalf) rise=2 td=5n
let tsel = u_r2 + 0.5n
alterparam ta = $&tsel
reset
tran 2.2p 90n 0 2.2p
meas tran v_r2 when v(div)=v(vhalf) rise=2 td=5n
meas tran v_r3 when v(div)=v(vhalf) rise=3 td=5n
meas tran v_r4 when v(div)=v(vhalf) rise=4 td=5n
meas tran v_r5 when v(div)=v(vhalf) rise=5 td=5n
let d31_p1 = (v_r3 - v_r2)*7.75e9 - 124
let d31_p2 = (v_r4 - v_r3)*7.75e9 - 124
let d31_p3 = (v_r5 - v_r4)*7.75e9 - 124
let step31_cycles = d31_p1 + d31_p2 + d31_p3
echo "d31_p1 = $&d31_p1"
echo "d31_p2 = $&d31_p2"
echo "d31_p3 = $&d31_p3"
echo "step31_cycles = $&step31_cycles"
.endc
.end
