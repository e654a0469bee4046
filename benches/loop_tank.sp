ebsampleclock closed-loop bench, tank runs: the band and the control voltage of the preset
* Run by benches/loop.py before the closed loop, with the same models and cells: the vco and its coil
* loaded by the blocks that take the tank in spice/ebsc_analog.spice (cspd, the first cmldiv2 with the
* second as its load, outbuf into 100 ohm), fed by the bias block, with vctrl held at vtune through
* 1 kohm (the OTA's role). The detector is held in its reset phase here. It gives the frequency of one band at one control voltage, from which the
* script picks the band and the control voltage that the logic's band search and the helper would leave.
* Parameters: band (0..31, code 0 the highest band), vtune, vcoon (vco_en), pu and kick (pu = 1, kick = 0
* only in the power-up run: supplies from zero, no kick of the tank).

.param band=16 vtune=0.6 vcoon=1 pu=0 kick=1
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}

* pu = 1 only in the power-up run: the supplies ramp up from zero in 2 ns (no operating point).
vcc vcc 0 PWL(0 {vcc*(1-pu)} 2n {vcc})
vdd vdd 0 PWL(0 {vdd*(1-pu)} 2n {vdd})
vb0 b0s 0 {bit0*vdd}
rb0 b0s b0 1k
vb1 b1s 0 {bit1*vdd}
rb1 b1s b1 1k
vb2 b2s 0 {bit2*vdd}
rb2 b2s b2 1k
vb3 b3s 0 {bit3*vdd}
rb3 b3s b3 1k
vb4 b4s 0 {bit4*vdd}
rb4 b4s b4 1k
ven ens 0 {vdd}
ren ens en 1k
vvcoen vcoens 0 {vcoon*vdd}
rvcoen vcoens vco_en 1k
vtune tunes 0 {vtune}
rtune tunes vctrl 1k
vlow lows 0 0
rlow lows low 1k
vhigh highs 0 {vdd}
rhigh highs high 1k

xbias vcc vdd 0 en ib_vco ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pg bias
xcoil vcc 0 lp ln coil
xvco  vcc vdd 0 vctrl b0 b1 b2 b3 b4 vco_en ib_vco lp ln vco
xcspd vcc vdd 0 lp ln low high ib_cspd pd_p pd_n cspd
xdiv1 vcc 0 lp ln ib_div1 d4_p d4_n cmldiv2
xdiv2 vcc 0 d4_p d4_n ib_div2 d2_p d2_n cmldiv2
xout  vcc vdd 0 lp ln en ib_outbuf clk_p clk_n outbuf
rload clk_p clk_n 100
cpadp clk_p 0 150f
cpadn clk_n 0 150f
* The detector sits in its reset phase (rst high, samp low); its outputs carry the OTA's input
* capacitance (estimate); the unused bias outputs run into rppd loads (their consumers' pin voltage);
* the second divider's output carries the tspcdiv input (estimate).
xcpd1 pd_p 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xcpd2 pd_n 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xrtspc ib_tspc 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xrcp ib_cp 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xrota ib_ota 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xrpg ib_pg 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xcd2p d2_p 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xcd2n d2_n 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
* The tank is balanced at the operating point; a 40 ps, 300 uA current pulse from ln to lp (12 fC,
* about 10 mV across the tank) starts it (as in benches/loop.sp).
ikick ln lp PULSE(0 {300u*vcoon*kick} 50p 10p 10p 30p 1)
