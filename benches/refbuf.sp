refbuf bench: squaring, delay, edges, the reference/4 output and its reset
* Drive: a 250 MHz reference through 50 ohm, 0..VDD square with 100 ps 0-100 % edges (first edge rising at
* 0.5 ns), then (alterparam sel = 0) a 0..VDD sine of the same frequency. rst_n: a VDD-level logic output
* through 1 kohm with 100 ps edges: low until 5.3 ns (reset; ref_ck high), high until 30.3 ns, low again from
* 30.3 ns (the asynchronous reset seen from the running state); a second run releases it at 7.3 ns (ref_ck low).
* Loads: the real pulsegen cell on ref_ck (its samp loaded by the cspd-input estimate of 20 fF; its window
* current ib from the real bias cell's ib_pg) and the
* ref_ck wire of spice/ebsc_analog.spice (6 fF); on ref4 the 20 fF wire estimate of spice/ebsc_analog.spice
* plus 5 fF for the pfd and logic inputs (an estimate: 25 fF cap_cmim in all).
* Operating points first (op, default options): ref_in at 0 and at VDD, each with rst_n low and high; each
* prints the levels of ref_ck and ref4 (a missing figure means that op failed).
*   op_<in>_<rst>_refck_v, op_<in>_<rst>_ref4_v   in = lo/hi (ref_in), rst = rst/run (rst_n low/high)
* Square drive (tran 40 ns, step at most 10 ps: about 10 steps per 100 ps edge):
*   delay_ps        ref_in VDD/2 rising -> ref_ck VDD/2 rising (edge at 16.5 ns)
*   rise_ps/fall_ps ref_ck 20-80 % rise and 80-20 % fall times (same edges)
*   duty_pct        ref_ck high time over the period (period from 16.5 ns)
*   ref4_rst_v      ref4 at 5.0 ns, in reset (rst_n low)
*   ref4_first_ns   first ref4 rising edge after the release of rst_n at 5.3 ns: by design the 2nd ref_ck rise
*                   after the release (ref_in rising at 12.5 ns), so about 12.5 ns plus ref4_delay_ps
*   ref4_period_ns  first to second ref4 rising edge (must be 16)
*   ref4_delay_ps   ref_in VDD/2 rising at 28.5 ns -> ref4 VDD/2 rising (helper's ref4 timing)
*   ref4_rise_ps/ref4_fall_ps   ref4 20-80 % edges (rising at 28.5 ns, falling on the reset)
*   rst_delay_ps    rst_n VDD/2 falling at 30.3 ns -> ref4 VDD/2 falling (asynchronous reset)
*   idd_ua          average VDD current of refbuf + pulsegen, 12.5-28.5 ns
*   ref4_first2_ns  the same with the release at 7.3 ns (ref_ck low; tran 16 ns): must equal ref4_first_ns
* Running /4 (square drive, release at 5.3 ns, no second reset; tran 76 ns, step at most 5 ps): writes
*   refbuf_samp.txt (wrdata: v(samp), v(ref_ck), v(VDD)) into the run folder; benches/refbuf_post.py reads
*   the 16 sampling pulses that rise after 12 ns (reference edges 12.5 to 72.5 ns) and prints
*   samp_alt_ps     the amplitude of the part of the pulse middles (mean of the VDD/2 rise and fall) that
*                   alternates at half the reference rate: the middles sit at +-samp_alt_ps about a uniform grid
*   samp_alt4_ps    the same at a quarter of the reference rate (the /4's full pattern)
*   samp_dev_ps     the largest deviation of a middle from the uniform grid (a line fitted to the 16 middles)
*   refck_alt_ps    as samp_alt_ps, for the VDD/2 rising crossings of ref_ck
*   samp_pulses     the number of pulses read (16)
*   The step: with the fixed cell at tt, samp_alt_ps read 0.047 at 10 and 5 ps and 0.048 at 5 ps with
*   reltol 1e-5 and vntol 1e-7; at 2 and 1 ps 0.035 and 0.042, with a quarter-rate part of 0.02-0.03 ps that
*   the other steps do not show (scratch runs of this circuit, 2026-12-19): about 0.01-0.03 ps of numerical scatter.
* Sine drive (tran 16 ns): sine_delay_ps (ref_in VDD/2 rising after 8 ns -> ref_ck VDD/2 rising),
*   sine_duty_pct.
* Run time: about 35 s per corner (one thread, with the 31-MOS cell; 20 s of it the running /4).

.param sel=1 vin0=0 rst0=0 trel=5.3n tres=30.3n
vdd VDD 0 {vdd}
vcc VCC 0 {vcc}
ven en 0 {vdd}
* the bias cell on its own VDD (vddb), so that idd_ua counts refbuf + pulsegen only
vddb VDDB 0 {vdd}
xb VCC VDDB 0 en ib_vco ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pg bias
* the reference: square (sel = 1) in series with a sine (sel = 0); vin0 sets ref_in at DC
vsq sq 0 pulse({vin0*vdd} {sel*vdd} 0.5n 100p 100p 1.9n 4n)
vsn rsrc sq sin({(1-sel)*vdd/2} {(1-sel)*vdd/2} 250e6 0.5n 0 -90)
rref rsrc ref_in 50
vrst rsrc_n 0 pwl(0 {rst0*vdd} {trel-0.05n} {rst0*vdd} {trel+0.05n} {vdd} {tres-0.05n} {vdd} {tres+0.05n} 0)
rrst rsrc_n rst_n 1k
xrb VDD 0 ref_in rst_n ref_ck ref4 refbuf
xpg VDD 0 ref_ck ib_pg samp rst pulsegen
xw_refck ref_ck 0 cap_cmim w=1.9u l=1.9u m=1
xw_ref4  ref4   0 cap_cmim w=4.1u l=4.1u m=1
xw_samp  samp   0 cap_cmim w=3.6u l=3.6u m=1

.control
* ---- operating points of the static states
op
let op_lo_rst_refck_v = v(ref_ck)
let op_lo_rst_ref4_v = v(ref4)
echo "op_lo_rst_refck_v = $&op_lo_rst_refck_v"
echo "op_lo_rst_ref4_v = $&op_lo_rst_ref4_v"
destroy all
alterparam rst0=1
reset
op
let op_lo_run_refck_v = v(ref_ck)
let op_lo_run_ref4_v = v(ref4)
echo "op_lo_run_refck_v = $&op_lo_run_refck_v"
echo "op_lo_run_ref4_v = $&op_lo_run_ref4_v"
destroy all
alterparam vin0=1
alterparam rst0=0
reset
op
let op_hi_rst_refck_v = v(ref_ck)
let op_hi_rst_ref4_v = v(ref4)
echo "op_hi_rst_refck_v = $&op_hi_rst_refck_v"
echo "op_hi_rst_ref4_v = $&op_hi_rst_ref4_v"
destroy all
alterparam rst0=1
reset
op
let op_hi_run_refck_v = v(ref_ck)
let op_hi_run_ref4_v = v(ref4)
echo "op_hi_run_refck_v = $&op_hi_run_refck_v"
echo "op_hi_run_ref4_v = $&op_hi_run_ref4_v"
destroy all
* ---- square drive, reset and release
alterparam vin0=0
alterparam rst0=0
reset
tran 1p 40n 0 10p
let vh = v(VDD)[0] / 2
let v20 = 0.2 * v(VDD)[0]
let v80 = 0.8 * v(VDD)[0]
meas tran ti when v(ref_in)=$&vh rise=1 td=16n
meas tran tc1 when v(ref_ck)=$&vh rise=1 td=16n
meas tran tr20 when v(ref_ck)=$&v20 rise=1 td=16n
meas tran tr80 when v(ref_ck)=$&v80 rise=1 td=16n
meas tran tc2 when v(ref_ck)=$&vh fall=1 td=16n
meas tran tf80 when v(ref_ck)=$&v80 fall=1 td=16n
meas tran tf20 when v(ref_ck)=$&v20 fall=1 td=16n
meas tran tc3 when v(ref_ck)=$&vh rise=2 td=16n
meas tran vr4 find v(ref4) at=5n
meas tran t41 when v(ref4)=$&vh rise=1
meas tran t42 when v(ref4)=$&vh rise=2
meas tran ti4 when v(ref_in)=$&vh rise=1 td=28n
meas tran t4r20 when v(ref4)=$&v20 rise=1 td=28n
meas tran t4r80 when v(ref4)=$&v80 rise=1 td=28n
meas tran trst when v(rst_n)=$&vh fall=1 td=29n
meas tran t4f when v(ref4)=$&vh fall=1 td=29n
meas tran t4f80 when v(ref4)=$&v80 fall=1 td=29n
meas tran t4f20 when v(ref4)=$&v20 fall=1 td=29n
meas tran idd avg i(vdd) from=12.5n to=28.5n
let delay_ps = (tc1 - ti) * 1e12
let rise_ps = (tr80 - tr20) * 1e12
let fall_ps = (tf20 - tf80) * 1e12
let duty_pct = 100 * (tc2 - tc1) / (tc3 - tc1)
let ref4_rst_v = vr4
let ref4_first_ns = t41 * 1e9
let ref4_period_ns = (t42 - t41) * 1e9
let ref4_delay_ps = (t42 - ti4) * 1e12
let ref4_rise_ps = (t4r80 - t4r20) * 1e12
let ref4_fall_ps = (t4f20 - t4f80) * 1e12
let rst_delay_ps = (t4f - trst) * 1e12
let idd_ua = -1e6 * idd
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "ref4_rst_v = $&ref4_rst_v"
echo "ref4_first_ns = $&ref4_first_ns"
echo "ref4_period_ns = $&ref4_period_ns"
echo "ref4_delay_ps = $&ref4_delay_ps"
echo "ref4_rise_ps = $&ref4_rise_ps"
echo "ref4_fall_ps = $&ref4_fall_ps"
echo "rst_delay_ps = $&rst_delay_ps"
echo "idd_ua = $&idd_ua"
destroy all
* ---- the running /4: sampling pulses for benches/refbuf_post.py
alterparam tres=200n
reset
set wr_vecnames
tran 1p 76n 0 5p
wrdata refbuf_samp.txt v(samp) v(ref_ck) v(VDD)
destroy all
* ---- release while ref_ck is low
alterparam trel=7.3n
reset
tran 1p 16n 0 10p
let vh = v(VDD)[0] / 2
meas tran t51 when v(ref4)=$&vh rise=1
let ref4_first2_ns = t51 * 1e9
echo "ref4_first2_ns = $&ref4_first2_ns"
destroy all
* ---- sine drive
alterparam sel=0
alterparam rst0=1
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
