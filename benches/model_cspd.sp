ebsampleclock model bench: detector gain, offset and hold share (refbuf, pulsegen, cspd, ota load)
* Run by benches/model.py with signoff's header and cells. The real refbuf and pulsegen make samp and rst from
* a 250 MHz reference (0..VDD, 100 ps edges, through 50 ohm; it starts low and rises at 0.2 ns and 4.2 ns: the
* first sample's reset phase, from either edge, clears the sampling capacitors before the second sample,
* whose held output is the figure; the first sample gives the timing of samp and rst). The cspd samples a
* VCO-like differential sine at fvco (the target, ratio x 250 MHz), common mode VCC, amp = the differential
* peak of the loaded tank (benches/model.py measures it first), through 100 ohm per side (the tank's source
* impedance, estimate). Its phase ph (degrees) is swept by the script (alterparam, reset: each point is
* one clean sample). The outputs drive the real ota (en high, vctrl held at 0.6 V), with the wire loads of
* spice/ebsc_analog.spice. Bias: the bias cell (en high), its unused outputs into rppd loads (about 0.8 V).
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param ph=0 amp=0.5 fvco=8e9
vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
vref rsrc 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
rref rsrc ref_in 50
ven ens 0 {vdd}
ren ens en 1k
*@ xbias bias VCC=VCC VDD=VDD VSS=0 en=en ib_vco=ib_x1 ib_cspd=ib_cspd ib_ota=ib_ota ib_div1=ib_x2 ib_div2=ib_x3 ib_outbuf=ib_x4 ib_tspc=ib_x5 ib_cp=ib_x6 ib_pg=ib_pg
*@ xrb refbuf VDD=VDD VSS=0 ref_in=ref_in rst_n=en ref_ck=ref_ck ref4=ref4
*@ xpg pulsegen VDD=VDD VSS=0 ref_ck=ref_ck ib=ib_pg samp=samp rst=rst
xw_refck ref_ck 0 cap_cmim w=1.9u l=1.9u m=1
xw_ref4  ref4   0 cap_cmim w=3.6u l=3.6u m=1
xw_samp  samp   0 cap_cmim w=1.9u l=1.9u m=1
xw_rst   rst    0 cap_cmim w=1.9u l=1.9u m=1
vvp vps 0 dc {vcc} sin({vcc} {amp/2} {fvco} 0 0 {ph})
vvn vns 0 dc {vcc} sin({vcc} {-amp/2} {fvco} 0 0 {ph})
rvp vps vco_p 100
rvn vns vco_n 100
*@ xd cspd VCC=VCC VDD=VDD VSS=0 vco_p=vco_p vco_n=vco_n samp=samp rst=rst ib=ib_cspd out_p=out_p out_n=out_n
xw_pdp out_p 0 cap_cmim w=1.6u l=1.6u m=1
xw_pdn out_n 0 cap_cmim w=1.6u l=1.6u m=1
*@ xota ota VCC=VCC VDD=VDD VSS=0 in_p=out_p in_n=out_n en=en ib=ib_ota vctrl=vctrl
vctl vctrl 0 0.6
xr1 ib_x1 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr2 ib_x2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr3 ib_x3 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr4 ib_x4 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr5 ib_x5 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr6 ib_x6 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
*@if-no pulsegen.ib xr7 ib_pg 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
