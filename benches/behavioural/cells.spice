* Behavioural stand-ins of ebsampleclock's leaf blocks: a bench aid for closing the loop before (and
* while) the transistor cells are swapped in, one at a time. Never part of a signed-off netlist: the
* sign-off simulates the xschem cells (build/netlists/), and these use ideal sources, switches and
* XSPICE digital models, which the product never does. Same names and ports as the leaf cells
* (docs/design.md), so that benches/behavioural/run.sh can mix them with transistor cells.

.subckt bias VCC VDD VSS en ib_vco ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pg
i1 VCC ib_vco 50u
i2 VCC ib_cspd 50u
i3 VCC ib_ota 50u
i4 VCC ib_div1 50u
i5 VCC ib_div2 50u
i6 VCC ib_outbuf 50u
i7 VDD ib_tspc 50u
i8 VDD ib_cp 50u
i9 VDD ib_pg 50u
* The behavioural consumers have no diode on their ib pins: 10 kohm stands in for it.
r1 ib_vco VSS 10k
r2 ib_cspd VSS 10k
r3 ib_ota VSS 10k
r4 ib_div1 VSS 10k
r5 ib_div2 VSS 10k
r6 ib_outbuf VSS 10k
r7 ib_tspc VSS 10k
r8 ib_cp VSS 10k
r9 ib_pg VSS 10k
.ends bias

.model beh_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model beh_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model beh_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt refbuf VDD VSS ref_in rst_n ref_ck ref4
* rst_n low resets the /4 as the cell does: q1 set, q2 cleared, ref4 low; ref4 then rises at the
* second rising ref_ck edge after rst_n rises.
bck ref_ck VSS v = {0.6 + 0.6*tanh((v(ref_in) - 0.6)/0.05)}
aadc [ref_ck rst_n] [dck drn] beh_adc
ainv drn drst beh_inv
a1 q1b dck drst null q1 q1b beh_dff
a2 q2b q1 null drst q2 q2b beh_dff
adac [q2] [ref4] beh_dac
.ends refbuf

.subckt pulsegen VDD VSS ref_ck ib samp rst
* ib (the window's bias current) is not used by this stand-in.
* samp: ref_ck and not ref_ck delayed by about 60 ps (an RC delay); rst: a 1 ns window 1.5 ns later.
rd1 ref_ck d1 1k
cd1 d1 VSS 60f
rd2 ref_ck d2 1k
cd2 d2 VSS 2.2p
rd3 ref_ck d3 1k
cd3 d3 VSS 3.6p
bs samp VSS v = {1.2*(v(ref_ck) > 0.6 ? 1 : 0)*(v(d1) < 0.6 ? 1 : 0)}
br rst VSS v = {1.2*(v(d2) > 0.6 ? 1 : 0)*(v(d3) < 0.6 ? 1 : 0)}
.ends pulsegen

.subckt cspd VCC VDD VSS vco_p vco_n samp rst ib out_p out_n
* Charge sampling: while samp is high, a transconductance of 5 mS integrates the tank's differential
* voltage onto 200 fF; rst discharges it. out_p - out_n = -(integral), positive when the VCO is late.
bint h VSS i = {(v(samp) > 0.6 ? 1 : 0)*5m*(v(vco_p) - v(vco_n))}
ch h VSS 200f
srst h VSS rst VSS beh_sw
rh h VSS 1g
bop out_p VSS v = {1.8 + v(h)/2}
bon out_n VSS v = {1.8 - v(h)/2}
.model beh_sw sw(vt=0.6 vh=0 ron=100 roff=1e12)
.ends cspd

.subckt ota VCC VDD VSS in_p in_n en ib vctrl
* 100 uS, current out of vctrl when in_p > in_n, limited to +-10 uA; en low turns it off.
bota VSS vctrl i = {(v(en) > 0.6 ? 1 : 0)*10u*tanh(100u*(v(in_p) - v(in_n))/10u)}
.ends ota

.subckt coil VCC VSS lp ln
rdummy lp ln 1meg
.ends coil

.subckt vco VCC VDD VSS vctrl b0 b1 b2 b3 b4 en ib lp ln
* Phase integrator: f = 8.30 GHz - 25 MHz x code + 150 MHz/V x (vctrl - 0.6).
bf VSS ph i = {6.283185307*(8.30e9 - 25e6*((v(b0) > 0.6 ? 1 : 0) + 2*(v(b1) > 0.6 ? 1 : 0) + 4*(v(b2) > 0.6 ? 1 : 0)
+ + 8*(v(b3) > 0.6 ? 1 : 0) + 16*(v(b4) > 0.6 ? 1 : 0)) + 150e6*(v(vctrl) - 0.6))*1e-12*(time > 0 ? 1 : 0)}
cph ph VSS 1p
rph ph VSS 1e12
bp lps VSS v = {2.5 + 0.25*sin(v(ph))}
bn lns VSS v = {2.5 - 0.25*sin(v(ph))}
rp lps lp 10
rn lns ln 10
.ends vco

.subckt cmldiv2 VCC VSS in_p in_n ib out_p out_n
bd d VSS v = {0.6 + 0.6*tanh((v(in_p) - v(in_n))/0.05)}
aadc [d] [dd] beh_adc
a1 qb dd null null q qb beh_dff
adac [q] [qa] beh_dac
bp out_p VSS v = {2.2 + 0.25*(v(qa) - 0.6)/0.6}
bn out_n VSS v = {2.2 - 0.25*(v(qa) - 0.6)/0.6}
.ends cmldiv2

.subckt tspcdiv VDD VSS in_p in_n sel31 ib div
bd d VSS v = {0.6 + 0.6*tanh((v(in_p) - v(in_n))/0.05)}
aadc [d] [dd] beh_adc
a32 dd d32 beh_div32
a31 dd d31 beh_div31
adac [d32 d31] [a32 a31] beh_dac
bdiv div VSS v = {v(sel31) > 0.6 ? v(a31) : v(a32)}
.model beh_div32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1p fall_delay=1p)
.model beh_div31 d_fdiv(div_factor=31 high_cycles=16 i_count=0 rise_delay=1p fall_delay=1p)
.ends tspcdiv

.subckt pfd VDD VSS ref4 div up dn dz
* The helper is not modelled: no pump, and dz reports the dead zone.
vup up VSS 0
vdn dn VSS 0
vdz dz VSS 1.2
rr ref4 VSS 1meg
rd div VSS 1meg
.ends pfd

.subckt cp VDD VSS up dn en pre ib vctrl
rc vctrl VSS 1e12
.ends cp

.subckt lpf vctrl VSS
r1 vctrl n1 8k
c1 n1 VSS 12p
c2 vctrl VSS 0.8p
.ends lpf

.subckt outbuf VCC VDD VSS in_p in_n en ib clk_p clk_n
bp clk_p VSS v = {2.3 + 0.2*tanh((v(in_p) - v(in_n))/0.1)}
bn clk_n VSS v = {2.3 - 0.2*tanh((v(in_p) - v(in_n))/0.1)}
.ends outbuf
