ebsampleclock model bench: detector noise at its reset and hold bias (cspd, ota load)
* Run by benches/model.py. The cspd with samp and rst static (VDD-level sources through 1 kohm: the pulse
* generator's drive), its tank inputs at VCC through 100 ohm per side (ac term on vvp: the input of .noise),
* outputs into the real ota (en high, vctrl held at 0.6 V), bias from the bias cell. Parameters: sampon, rston.
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param sampon=0 rston=1
vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vsamp samps 0 {sampon*vdd}
rsamp samps samp 1k
vrst rsts 0 {rston*vdd}
rrst rsts rst 1k
*@ xbias bias VCC=VCC VDD=VDD VSS=0 en=en ib_vco=ib_x1 ib_cspd=ib_cspd ib_ota=ib_ota ib_div1=ib_x2 ib_div2=ib_x3 ib_outbuf=ib_x4 ib_tspc=ib_x5 ib_cp=ib_x6 ib_pg=ib_x7
vvp vps 0 dc {vcc} ac 1
vvn vns 0 dc {vcc}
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
xr7 ib_x7 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
