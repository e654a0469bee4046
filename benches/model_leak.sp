ebsampleclock model bench: vctrl leakage in standby (ota and pump off, bias off), with everything on vctrl
* Run by benches/model.py. vctrl is held at vhold by vhold through a 0 V ammeter; on it: the ota (en low,
* bias_en low), the cp (en low, pre low, up and dn low), the vco's control input (vco and coil, en low), the
* loop filter. i(vhold) > 0 (current into the source's + terminal... the script reads the sign: leak_a > 0
* discharges vctrl). The bias cell is off in standby, as the logic leaves it (see below).
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param vh=0.6
vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
vlo los 0 0
rlo los low 1k
vhold vh 0 {vh}
vam vh vctrl 0
* The bias cell is off in standby: its outputs carry under 4 nA (benches/bias.sp, ioff). Its core's
* operating point with en low is where ngspice's op fails at slow and fast (trouble with xbias.xq2,
* 2026-12-19), so the cell is left out here and each consumer's ib pin goes to VSS through 10 Mohm (bench
* resistors), the off outputs' stand-in.
rib_vco ib_vco 0 10meg
rib_ota ib_ota 0 10meg
rib_cp ib_cp 0 10meg
*@ xota ota VCC=VCC VDD=VDD VSS=0 in_p=cmp in_n=cmn en=low ib=ib_ota vctrl=vctrl
*@ xcp cp VDD=VDD VSS=0 up=low dn=low en=low pre=low ib=ib_cp vctrl=vctrl
*@ xcoil coil VCC=VCC VSS=0 lp=lp ln=ln
*@ xvco vco VCC=VCC VDD=VDD VSS=0 vctrl=vctrl b0=low b1=low b2=low b3=low b4=low en=low ib=ib_vco lp=lp ln=ln
*@ xlpf lpf vctrl=vctrl VSS=0
* the ota's inputs sit at the detector's common mode, held by the cspd's outputs (here 1.75 V through 1 kohm)
vcm cms 0 1.75
rcmp cms cmp 1k
rcmn cms cmn 1k
