ebsampleclock model bench: reference path noise at the switching instant (refbuf)
* Run by benches/model.py. The refbuf driven through 50 ohm: for .op and .noise ref_in sits at vin (dc term;
* the script finds the input where ref_ck crosses VDD/2 by a dc sweep), for the transient it is the 250 MHz
* reference (0..VDD, 100 ps edges) from which the slope of ref_ck at VDD/2 comes. ref_ck carries the
* pulsegen (its real next stage) and the wire load of spice/ebsc_analog.spice.
* The refbuf's /4 is held in reset (rst_n low through 1 kohm, a logic output). With rst_n high, the op at
* the switching point failed at fast (gmin and source stepping), while it is found at ref_in 0.64 and 0.66 V
* (either side of the 0.655 V found) and in reset (cells/refbuf.sch with the /4 on its own clock ckd,
* 2026-12-19). A guess at the cause: there ckd too sits near mid level, so the three inverting stages of the
* /4's first toggle are all partly on. The /4's state reaches ref_ck only through its clock inverter's input
* (node b); with the earlier cell, whose /4 was clocked by ref_ck itself, running and reset gave 0.2020 and
* 0.2037 ps at fast (ref_ck noise over slope, 125 MHz to 100 GHz; docs/notes/refbuf.md).
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param vin=0.6
vdd VDD 0 {vdd}
vcc VCC 0 {vcc}
vref rsrc 0 dc {vin} ac 1 pulse(0 {vdd} 1n 125p 125p 1.875n 4n)
rref rsrc ref_in 50
ven ens 0 {vdd}
ren ens en 1k
rrst rst_n 0 1k
*@ xbias bias VCC=VCC VDD=VDD VSS=0 en=en ib_vco=ib_x1 ib_cspd=ib_x2 ib_ota=ib_x3 ib_div1=ib_x4 ib_div2=ib_x5 ib_outbuf=ib_x6 ib_tspc=ib_x7 ib_cp=ib_x9 ib_pg=ib_pg
*@ xrb refbuf VDD=VDD VSS=0 ref_in=ref_in rst_n=rst_n ref_ck=ref_ck ref4=ref4
*@ xpg pulsegen VDD=VDD VSS=0 ref_ck=ref_ck ib=ib_pg samp=samp rst=rst
xw_refck ref_ck 0 cap_cmim w=1.9u l=1.9u m=1
xw_ref4  ref4   0 cap_cmim w=3.6u l=3.6u m=1
xw_samp  samp   0 cap_cmim w=1.9u l=1.9u m=1
xw_rst   rst    0 cap_cmim w=1.9u l=1.9u m=1
xr1 ib_x1 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr2 ib_x2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr3 ib_x3 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr4 ib_x4 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr5 ib_x5 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr6 ib_x6 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr7 ib_x7 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr9 ib_x9 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
*@if-no pulsegen.ib xr8 ib_pg 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
