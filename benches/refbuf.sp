refbuf bench: squaring, delay, duty cycle and the reference/4 output of the reference buffer
* The refbuf cell driven by a 250 MHz reference through 50 ohm, first as a 0..VDD square with 100 ps
* 0-100 % edges, then (alterparam sel, reset) as a 0..VDD sine. Loads: the real pulsegen cell on ref_ck
* (and the cspd-input estimate of 20 fF on samp), the wire estimates of spice/ebsc_analog.spice
* (ref_ck 6 fF, ref4 20 fF to the pfd and the logic).
* Prints, for each drive (sq_ / sine_): delay_ps (ref_in VDD/2 rising -> ref_ck VDD/2 rising, 3rd edge; for
* the sine the first edge after 8 ns),
* duty_pct (ref_ck high time over the period, 3rd period); for the square drive also ref4_period_ns
* (two ref4 rising edges) and idd_ma (average VDD current of refbuf + pulsegen over 16 ns).

.param sel=1
vdd VDD 0 {vdd}
* square (sel=1) or sine (sel=0), summed by a bench source
bsrc rsrc 0 v = {sel} * v(sq) + (1 - {sel}) * v(sn)
vsq sq 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
vsn sn 0 sin({vdd / 2} {vdd / 2} 250e6 0.5n 0 0)
rref rsrc ref_in 50
xrb VDD 0 ref_in ref_ck ref4 refbuf
xpg VDD 0 ref_ck samp rst pulsegen
xw_refck ref_ck 0 cap_cmim w=1.9u l=1.9u m=1
xw_ref4  ref4   0 cap_cmim w=3.6u l=3.6u m=1
xw_samp  samp   0 cap_cmim w=3.6u l=3.6u m=1

.control
tran 1p 26n 0 10p
let vh = v(VDD)[0] / 2
meas tran ti when v(ref_in)=$&vh rise=3
meas tran tc1 when v(ref_ck)=$&vh rise=3
meas tran tc2 when v(ref_ck)=$&vh fall=3
meas tran tc3 when v(ref_ck)=$&vh rise=4
meas tran t41 when v(ref4)=$&vh rise=1
meas tran t42 when v(ref4)=$&vh rise=2
meas tran tcb when v(ref_ck)=$&vh rise=1 td=1n
meas tran idd avg i(vdd) from=8n to=24n
let sq_delay_ps = (tc1 - ti) * 1e12
let sq_duty_pct = 100 * (tc2 - tc1) / (tc3 - tc1)
let ref4_period_ns = (t42 - t41) * 1e9
let idd_ma = -1000 * idd
echo "sq_delay_ps = $&sq_delay_ps"
echo "sq_duty_pct = $&sq_duty_pct"
echo "ref4_period_ns = $&ref4_period_ns"
echo "idd_ma = $&idd_ma"
alterparam sel = 0
reset
tran 1p 16n 0 10p
let vh = v(VDD)[0] / 2
meas tran si when v(ref_in)=$&vh rise=1 td=8n
meas tran sc1 when v(ref_ck)=$&vh rise=1 td=8n
meas tran sc2 when v(ref_ck)=$&vh fall=1 td=8n
meas tran sc3 when v(ref_ck)=$&vh rise=2 td=8n
let sine_delay_ps = (sc1 - si) * 1e12
let sine_duty_pct = 100 * (sc2 - sc1) / (sc3 - sc1)
echo "sine_delay_ps = $&sine_delay_ps"
echo "sine_duty_pct = $&sine_duty_pct"
.endc
.end
