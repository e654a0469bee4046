tspcdiv alone: DC operating point in its static states
* The tspcdiv cell alone, as the loop holds it with no divider clock: in_p and in_n at the static
* output level of cmldiv2 (VCC - 0.14 V) through its 400 ohm loads, ib 50 uA sourced from VDD (stand-in
* for the bias cell), sel31 a VDD-level logic output through 1 kohm, div loaded by 25 fF (20 fF of wire
* plus the pfd and logic inputs, an estimate). Each op runs with the default options.
* Prints, for sel31 = 0 (s0_) and 1 (s1_): *_pa_v (preamplifier output, rests high by design), *_ck_v
* (must be near 0: TSPC precharge), *_div_v, *_idd_ua (VDD current), and vib_tspc_v (ib pin).
* A missing figure means that op failed. Run time: a few seconds.

.param sel=0
VDD VDD 0 {vdd}
Vdd3 VDD vdd3 0
Iib3 VDD ib3 50u
Vcm cm 0 {vcc-0.14}
Rp cm d2p 400
Rn cm d2n 400
Vsel seld 0 {sel*vdd}
Rsel seld sel31 1k
X3 vdd3 0 d2p d2n sel31 ib3 div tspcdiv
XCl div 0 cap_cmim w=4.1u l=4.1u m=1

.control
op
let vib_tspc_v = v(ib3)
let s0_pa_v = v(x3.pa)
let s0_ck_v = v(x3.ck)
let s0_div_v = v(div)
let s0_idd_ua = 1e6*i(Vdd3)
echo "vib_tspc_v = $&vib_tspc_v"
echo "s0_pa_v = $&s0_pa_v"
echo "s0_ck_v = $&s0_ck_v"
echo "s0_div_v = $&s0_div_v"
echo "s0_idd_ua = $&s0_idd_ua"
destroy all
alterparam sel=1
reset
op
let s1_pa_v = v(x3.pa)
let s1_ck_v = v(x3.ck)
let s1_div_v = v(div)
let s1_idd_ua = 1e6*i(Vdd3)
echo "s1_pa_v = $&s1_pa_v"
echo "s1_ck_v = $&s1_ck_v"
echo "s1_div_v = $&s1_div_v"
echo "s1_idd_ua = $&s1_idd_ua"
.endc
.end
