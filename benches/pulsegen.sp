pulsegen bench: sampling window and reset timing of the pulse generator at the detector's input
* The real bias cell feeds ib_pg (the window current) and ib_cspd; the real refbuf squares a 250 MHz
* reference; the pulse generator drives the real cspd cell (its samp and rst inputs are the load).
*
* Reference: 0..VDD, 100 ps 0-100 % edges, through 50 ohm, period 4 ns, first rising edge at 0.2 ns
*   (the deck starts from the operating point with the reference low, the loop's static state).
*   Three runs: duty cycle 50 % (the figures), 30 % and 70 % (duty-cycle independence).
* Load: the cspd cell with its VCO inputs at VCC through 175 ohm each (no VCO swing: the samp and rst
*   input loads do not depend on it), plus the estimated wire loads of spice/ebsc_analog.spice
*   (ref_ck, samp, rst 6 fF each).
* Figures (second reference period unless named, edges at the cspd pins, VDD/2 crossings):
*   width_ps        samp width (rising to falling VDD/2 crossing): the row sampling_window
*   samp_peak_v     largest v(samp) inside the pulse; samp_top_ps: time v(samp) stays above 0.95 VDD
*                   (0 for a pulse that peaks below 0.95 VDD)
*   samp_rise_ps, samp_fall_ps   10-90 % edge times of samp (0 for a pulse that peaks below 0.9 VDD)
*   ref_to_samp_ps  ref_in rising VDD/2 crossing to the middle of samp (tmid)
*   rst_start_ns, rst_end_ns     rst rising and falling VDD/2 crossings of the same period, from tmid
*                   (negative: the reset precedes the sample)
*   rst_gap_ps      end of the reset at the switches (cspd rstn rising VDD/2 crossing) to samp rising
*   hold_share      D = (next fall of the cspd's rstn through VDD/2 - samp falling crossing) / 4 ns,
*                   first period (the sample after power-up to the next reset):
*                   the share of the period during which the held sample stands at the OTA
*   hold_share_d30, hold_share_d70, width_ps_d30, width_ps_d70: the same at 30 % and 70 % duty
*   hold_share_dev  largest |D(30 %) - D(50 %)|, |D(70 %) - D(50 %)|
*   idd_pg_ua       VDD current of the pulse generator, average over the second period
*   ib_pg_ua        current into the ib pin (from the bias cell)
* Run time: about 35 s a run on one core (three transients of 6.6 ns, 2 ps maximum step): the sign-off's 21
*   runs (3 corners, and 18 crossings of VDD 1.14 / 1.26 V and -40 / 27 / 105 C for row sampling_window_supply)
*   take about 12 processor-minutes; `signoff sim ... pulsegen --corner tt -j 1` (the corner and its 6
*   crossings) took 242 s on an idle machine (2026-12-21).

* The bias cell and the refbuf from their schematics (make netlists); where a configuration lists them as
* cells (signoff/ebsampleclock.toml), signoff drops these copies and simulates its own.
.include build/netlists/bias.sub.spice
.include build/netlists/refbuf.sub.spice

vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
ven en 0 {vdd}
.param duty=0.5
xb VCC VDD 0 en ib_vco ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pgb bias
vib ib_pgb ib_pg 0
vref rsrc 0 pulse(0 {vdd} 0.2n 100p 100p {4n*duty-100p} 4n)
rref rsrc ref_in 50
xrb VDD 0 ref_in VDD ref_ck ref4 refbuf
xpg VDDP 0 ref_ck ib_pg samp rst pulsegen
xw_refck ref_ck 0 cap_cmim w=1.9u l=1.9u m=1
xw_ref4  ref4   0 cap_cmim w=3.6u l=3.6u m=1
xw_samp  samp   0 cap_cmim w=1.9u l=1.9u m=1
xw_rst   rst    0 cap_cmim w=1.9u l=1.9u m=1
rvp VCC vco_p 175
rvn VCC vco_n 175
xd VCC VDD 0 vco_p vco_n samp rst ib_cspd out_p out_n cspd
xop out_p 0 cap_cmim w=10u l=10u m=1
xon out_n 0 cap_cmim w=10u l=10u m=1

.control
* 50 % duty: every figure
alterparam duty = 0.5
reset
tran 2p 6.6n
let vh = v(VDD)[0] / 2
meas tran s1 when v(samp)=$&vh rise=2
meas tran s2 when v(samp)=$&vh fall=2
meas tran s0 when v(samp)=$&vh fall=1
meas tran n3 when v(xd.rstn)=$&vh fall=2
let tmid = (s1 + s2) / 2
let width_ps = (s2 - s1) * 1e12
let d50 = (n3 - s0) / 4n
meas tran tr0 when v(ref_in)=$&vh rise=2
meas tran r1 when v(rst)=$&vh rise=2
meas tran r2 when v(rst)=$&vh fall=2
meas tran n2 when v(xd.rstn)=$&vh rise=2
meas tran spk max v(samp) from=$&s1 to=$&s2
* the time above 0.95 VDD and the 10-90 % edges only where the pulse reaches those levels: a pulse that
* peaks below 0.95 VDD has samp_top_ps = 0, one below 0.9 VDD prints samp_rise_ps = samp_fall_ps = 0
* (no measure is run that cannot find its level, and none is reused)
let vtop = 0.95 * v(VDD)[0]
let v10 = 0.1 * v(VDD)[0]
let v90 = 0.9 * v(VDD)[0]
let samp_top_ps = 0
if spk > vtop
  meas tran u1 when v(samp)=$&vtop rise=2
  meas tran u2 when v(samp)=$&vtop fall=2
  let samp_top_ps = (u2 - u1) * 1e12
end
let samp_rise_ps = 0
let samp_fall_ps = 0
if spk > v90
  meas tran e1 when v(samp)=$&v10 rise=2
  meas tran e2 when v(samp)=$&v90 rise=2
  meas tran f1 when v(samp)=$&v90 fall=2
  meas tran f2 when v(samp)=$&v10 fall=2
  let samp_rise_ps = (e2 - e1) * 1e12
  let samp_fall_ps = (f2 - f1) * 1e12
end
meas tran idp avg i(vddp) from=4.2n to=6.6n
meas tran ibm avg i(vib) from=4.2n to=6.6n
let samp_peak_v = spk
let ref_to_samp_ps = (tmid - tr0) * 1e12
let rst_start_ns = (r1 - tmid) * 1e9
let rst_end_ns = (r2 - tmid) * 1e9
let rst_gap_ps = (s1 - n2) * 1e12
let idd_pg_ua = -1e6 * idp
let ib_pg_ua = 1e6 * ibm
echo "width_ps = $&width_ps"
echo "samp_peak_v = $&samp_peak_v"
echo "samp_top_ps = $&samp_top_ps"
echo "samp_rise_ps = $&samp_rise_ps"
echo "samp_fall_ps = $&samp_fall_ps"
echo "ref_to_samp_ps = $&ref_to_samp_ps"
echo "rst_start_ns = $&rst_start_ns"
echo "rst_end_ns = $&rst_end_ns"
echo "rst_gap_ps = $&rst_gap_ps"
echo "idd_pg_ua = $&idd_pg_ua"
echo "ib_pg_ua = $&ib_pg_ua"
echo "hold_share = $&d50"
set d50v = "$&d50"
* 30 % duty (own measure names: a failed measure must not reuse an old value)
alterparam duty = 0.3
reset
tran 2p 6.6n
let vh = v(VDD)[0] / 2
meas tran s1b when v(samp)=$&vh rise=2
meas tran s2b when v(samp)=$&vh fall=2
meas tran s0b when v(samp)=$&vh fall=1
meas tran n3b when v(xd.rstn)=$&vh fall=2
let d30 = (n3b - s0b) / 4n
let width_ps_d30 = (s2b - s1b) * 1e12
echo "hold_share_d30 = $&d30"
echo "width_ps_d30 = $&width_ps_d30"
set d30v = "$&d30"
* 70 % duty
alterparam duty = 0.7
reset
tran 2p 6.6n
let vh = v(VDD)[0] / 2
meas tran s1c when v(samp)=$&vh rise=2
meas tran s2c when v(samp)=$&vh fall=2
meas tran s0c when v(samp)=$&vh fall=1
meas tran n3c when v(xd.rstn)=$&vh fall=2
let d70 = (n3c - s0c) / 4n
let width_ps_d70 = (s2c - s1c) * 1e12
echo "hold_share_d70 = $&d70"
echo "width_ps_d70 = $&width_ps_d70"
let d30 = $d30v
let d50 = $d50v
let a = abs(d30 - d50)
let b = abs(d70 - d50)
let hold_share_dev = (a + b + abs(a - b)) / 2
echo "hold_share_dev = $&hold_share_dev"
.endc
.end
