ebsampleclock standby and wake: every analog block as transistors (spice/ebsc_analog.spice)
* The standby bench's deck. benches/standby.py runs it (with signoff's models and cell netlists) in two
* ways:
*   leak    the standby operating point with vctrl held at vhold by a bench source through a 0 V ammeter
*           (vam, written in by the script): the current that the blocks on vctrl draw from it, the supply
*           currents at DC, and an .ac at 1 kHz of the capacitance on vctrl (the loop filter's C1 + C2 and
*           everything else on that net);
*   wake    a transient from the standby operating point (vctrl at vinit by .ic): standby until twake
*           with the reference running, then the wake: vco_en and bias_en rise as the logic's en_q sets
*           them (asynchronously, wake), and the bias, the oscillator, the dividers and the logic's clock
*           div come back.
*
* Standby as the logic leaves it (rtl/ebsc_ctrl.sv, STBY): vco_en = bias_en = 0, ota_en = cp_en = pre_en =
* out_en = 0, the band code and sel31 held, rst_n high. The logic's outputs are VDD-level sources through
* 1 kohm (a gate's output resistance) with 100 ps edges, as in benches/loop.sp. ota_en, cp_en and out_en stay
* low through the wake run too (the logic's WAKE keeps the OTA and the pump off for its first 8 clk cycles;
* the output request is left off).
* The reference is a 250 MHz square wave 0..VDD with 125 ps edges through 50 ohm (it runs through the
* standby: the host's clock). The output drives 100 ohm differential with 150 fF of pad and package per
* side (as benches/loop.sp).
*
* Parameters (the script sets them; defaults only for a run by hand):
*   ratio, band   the held sampling ratio (sel31 = 1 at 31) and band code (0..31, code 0 the highest band)
*   vinit         vctrl at the start of the wake run (.ic)
*   twake         the wake instant (vco_en, bias_en rise)
*   kick          1: the tank gets a small current kick every 1 ns from the wake on (below); 0: none
*
* The tank's start: ngspice devices are silent in transient, and a tank balanced at its operating point
* would not start at all. A 2 uA current pulse from ln to lp, 40 ps long (80 aC, about the rms charge of
* the tank's own kT/C noise on its 1 pF: sqrt(kT C) = 64 aC at 300 K), every 1 ns from the wake on, stands in
* for that noise. The start from noise takes the number of growth time constants from that level to full
* swing, so the wake time here is an estimate of the start from noise, not a start from a large kick.

.include ../spice/ebsc_analog.spice

.param ratio=32 band=16 vinit=0.6 twake=20n kick=1
.param sel={ratio < 31.5 ? 1 : 0}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

vref refs 0 PULSE(0 {vdd} 1n 125p 125p 1.875n 4n)
rref refs ref_in 50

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
vvcoen vcoens 0 PWL(0 0 {twake} 0 {twake+100p} {vdd})
rvcoen vcoens vco_en 1k
vbiasen biasens 0 PWL(0 0 {twake} 0 {twake+100p} {vdd})
rbiasen biasens bias_en 1k
vcpen cpens 0 0
rcpen cpens cp_en 1k
votaen otaens 0 0
rotaen otaens ota_en 1k
vsel sels 0 {sel*vdd}
rsel sels sel31 1k
voen oens 0 0
roen oens out_en 1k
vpre pres 0 0
rpre pres pre_en 1k
vrstn rstns 0 {vdd}
rrstn rstns rst_n 1k

xana vcc vdd 0 ref_in clk_p clk_n rst_n b0 b1 b2 b3 b4 vco_en bias_en cp_en ota_en pre_en sel31 out_en
+ ref4 div dz
+ ebsc_analog

rload clk_p clk_n 100
cpadp clk_p 0 150f
cpadn clk_n 0 150f

* vctrl floats in standby (its DC level is set by leakage alone): the wake run starts it at vinit
.ic v(xana.vctrl)={vinit}
ikick xana.ln xana.lp PULSE(0 {2u*kick} {twake} 5p 5p 35p 1n)
