ebsampleclock model bench: the loaded tank (vco + coil with every block that takes lp/ln), vctrl held
* Run by benches/model.py with signoff's header and cells. The vco and its coil, fed by the bias cell, loaded
* as the oscillator bench (benches/vco.sp) loads it: the cspd (held in its reset phase: rst high, samp low;
* out_p/out_n on the OTA's input estimate, 10 fF), the first cmldiv2 (its outputs on 20 fF, estimate of the
* second divider's input) and the outbuf input as an estimate (16 fF per side: with the outbuf cell the
* operating point fails, docs/notes/vco.md; here too at tt, with the second divider). vctrl is held at vtune through 1 kohm
* (the OTA's role) with an ac term; b0..b4 and en at 0/VDD through 1 kohm (logic drivers). The unused bias
* outputs run into rppd loads (about 0.8 V, the consumers' pin voltage).
* iin: a differential ac current (aci) between lp and ln (no DC), for the tank's admittance at f_target and its
*   noise current (input-referred .noise).
* Parameters: band (0..31, code 0 the highest band), vtune, aci, acv (ac terms of iin and vtune: one at a
* time). The script appends the analysis.
* Instances are written with named ports (*@ lines); the script puts them in each cell's port order.

.param band=0 vtune=0.6 aci=1 acv=0
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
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
vtune tunes 0 dc {vtune} ac {acv}
rtune tunes vctrl 1k
vlow lows 0 0
rlow lows low 1k
vhigh highs 0 {vdd}
rhigh highs high 1k
iin lp ln dc 0 ac {aci}

*@ xbias bias VCC=vcc VDD=vdd VSS=0 en=en ib_vco=ib_vco ib_cspd=ib_cspd ib_ota=ib_ota ib_div1=ib_div1 ib_div2=ib_div2 ib_outbuf=ib_outbuf ib_tspc=ib_tspc ib_cp=ib_cp ib_pg=ib_pg
*@ xcoil coil VCC=vcc VSS=0 lp=lp ln=ln
*@ xvco vco VCC=vcc VDD=vdd VSS=0 vctrl=vctrl b0=b0 b1=b1 b2=b2 b3=b3 b4=b4 en=en ib=ib_vco lp=lp ln=ln
*@ xcspd cspd VCC=vcc VDD=vdd VSS=0 vco_p=lp vco_n=ln samp=low rst=high ib=ib_cspd out_p=pd_p out_n=pd_n
*@ xdiv1 cmldiv2 VCC=vcc VSS=0 in_p=lp in_n=ln ib=ib_div1 out_p=d4_p out_n=d4_n
xcd1 d4_p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcd2 d4_n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcobp lp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcobn ln 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xrdiv2 ib_div2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xrob ib_outbuf 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xcpd1 pd_p 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xcpd2 pd_n 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xrtspc ib_tspc 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xrcp ib_cp 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xrota ib_ota 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
xrpg ib_pg 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
.ic v(lp)={vcc+0.03} v(ln)={vcc-0.03}
