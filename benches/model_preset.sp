ebsampleclock model bench: the charge pump's preset (cp with pre high), for the band search's control voltage
* Run by benches/model.py when the cp cell has the pre port (the agreed change). cp with pre at VDD, en low,
* up and dn low, ib from the bias cell (en high); vctrl held at vh through a 0 V ammeter: two operating
* points (vh = 0.3 and 0.9 V) give the preset's Thevenin voltage and resistance.
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param vh=0.6
vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
vhi his 0 {vdd}
rhi his high 1k
vlo los 0 0
rlo los low 1k
vhold vhs 0 {vh}
vam vhs vctrl 0
*@ xbias bias VCC=VCC VDD=VDD VSS=0 en=high ib_vco=ib_x1 ib_cspd=ib_x2 ib_ota=ib_x3 ib_div1=ib_x4 ib_div2=ib_x5 ib_outbuf=ib_x6 ib_tspc=ib_x7 ib_cp=ib_cp ib_pg=ib_x8
*@ xcp cp VDD=VDD VSS=0 up=low dn=low en=low pre=high ib=ib_cp vctrl=vctrl
xr1 ib_x1 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr2 ib_x2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr3 ib_x3 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr4 ib_x4 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr5 ib_x5 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr6 ib_x6 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr7 ib_x7 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr8 ib_x8 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
