ebsampleclock model bench: OTA transconductance, pole, current limit, output noise and leakage (ota + bias)
* Run by benches/model.py. The ota fed by the bias cell (bias_en = biason x VDD through 1 kohm); its inputs at
* the detector's held common mode vcm (the script sets it from the detector run), in_p through vip and in_n
* through vin, each through 1 kohm (estimate of the cspd's held output impedance). vip and vin carry the ac
* terms +-0.5 (1 V differential: the input of .ac and .noise); the dc sweep moves vip alone.
* The output vctrl runs through rload into vout (0.6 V: the loop filter node held); i(vout) is the ota's
* output current (positive: into vctrl). rload = 1 mohm for .op, .dc and .ac; 100 kohm with noisy=0 for
* .noise, which turns the output noise current into a voltage (the ota's rout, 10 Mohm or more, takes
* about 1 % of it).
* en = otaon x VDD through 1 kohm. Parameters: vcm, otaon, biason, rload.
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param vcm=1.75 otaon=1 biason=1 rload=1m
vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
vbe bens 0 {biason*vdd}
rbe bens ben 1k
*@ xbias bias VCC=VCC VDD=VDD VSS=0 en=ben ib_vco=ib_x1 ib_cspd=ib_x2 ib_ota=ib_ota ib_div1=ib_x3 ib_div2=ib_x4 ib_outbuf=ib_x5 ib_tspc=ib_x6 ib_cp=ib_x7 ib_pg=ib_x8
vc cm 0 {vcm}
vip ps cm dc 0 ac 0.5
vin ns cm dc 0 ac -0.5
rp ps in_p 1k
rn ns in_n 1k
ven ens 0 {otaon*vdd}
ren ens en 1k
*@ xota ota VCC=VCC VDD=VDD VSS=0 in_p=in_p in_n=in_n en=en ib=ib_ota vctrl=vctrl
rout vctrl vo r={rload} noisy=0
vout vo 0 0.6
xr1 ib_x1 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr2 ib_x2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr3 ib_x3 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr4 ib_x4 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr5 ib_x5 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr6 ib_x6 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr7 ib_x7 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr8 ib_x8 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
