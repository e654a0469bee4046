ebsampleclock model bench: helper dead zone and charge (pfd + cp), short transients
* Run by benches/model.py. ref4 and div: 62.5 MHz square waves 0..VDD with 100 ps edges, each through 1 kohm
* into two CMOS inverters (lv MOS, W 1/0.5 um then 4/2 um, L 0.13 um: the output stage of refbuf and tspcdiv), 10 fF of
* wire and logic load.
* div is a PWL source that the script adds: in cycle k its rising edge comes off_k after ref4's (positive: div
* late, up expected); the tristate pfd is back in its reset state before each ref4 edge, so each cycle is
* one point (the cycles' offsets are the script's list). The pfd drives
* the cp (en high, pre low, ib 50 uA from the bias cell); the pump output runs through a 0 V ammeter into
* vctrl, held near 0.6 V by the loop filter cell and 10 kohm to a 0.6 V source. The charge of cycle k is the
* integral of i(vam) over the ref4 period from 2.5 ns before its ref4 edge (t0 + k tper) to 13.5 ns after it. The first cycle (k = 0,
* offset 0) clears the start-up state and is not used.
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param t0=8n tper=16n
vdd VDD 0 {vdd}
vcc VCC 0 {vcc}
vref refs 0 PULSE(0 {vdd} {t0} 100p 100p {tper/2-100p} {tper})
rref refs refb 1k
xr1n refm refb 0 0 sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1
xr1p refm refb VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1
xr2n ref4 refm 0 0 sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1
xr2p ref4 refm VDD VDD sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1 m=1
cref ref4 0 10f
rdiv divs divb 1k
xd1n divm divb 0 0 sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1
xd1p divm divb VDD VDD sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1
xd2n div divm 0 0 sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1
xd2p div divm VDD VDD sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1 m=1
cdiv div 0 10f
ven ens 0 {vdd}
ren ens en 1k
vlo los 0 0
rlo los low 1k
*@ xbias bias VCC=VCC VDD=VDD VSS=0 en=en ib_vco=ib_x1 ib_cspd=ib_x2 ib_ota=ib_x3 ib_div1=ib_x4 ib_div2=ib_x5 ib_outbuf=ib_x6 ib_tspc=ib_x7 ib_cp=ib_cp ib_pg=ib_x8
*@ xpfd pfd VDD=VDD VSS=0 ref4=ref4 div=div up=up dn=dn dz=dz
cdz dz 0 5f
*@ xcp cp VDD=VDD VSS=0 up=up dn=dn en=en pre=low ib=ib_cp vctrl=cpo
vam cpo vctrl 0
*@ xlpf lpf vctrl=vctrl VSS=0
vhold vhs 0 0.6
rhold vhs vctrl 10k
xr1 ib_x1 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr2 ib_x2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr3 ib_x3 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr4 ib_x4 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr5 ib_x5 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr6 ib_x6 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr7 ib_x7 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xr8 ib_x8 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
* The filter starts settled: vctrl and the node between R and C1 (the lpf cell's vz) at 0.6 V. With vctrl alone
* set, the initial solution at slow (2026-12-19, R 5.7 kohm, C1 70 pF, and also with R 5.5 kohm, C1 36 pF) passed
* through a singular matrix at the rppd's internal node before gmin stepping; the charges agree within 0.1 fC.
.ic v(vctrl)=0.6 v(xlpf.vz)=0.6
