ebsampleclock closed loop: every analog block as transistors (spice/ebsc_analog.spice)
* The closed-loop bench deck. benches/loop.py runs it (with signoff's models and cell netlists) in
* three ways: short holdover runs to find the band and the control voltage, one holdover run to read the
* divider, reference and VCO timing, and the closed-loop run that the figures come from.
*
* Parameters (the script sets them; the values here are only defaults for running it by hand):
*   ratio     sampling ratio, 32 (8.0 GHz) or 31 (7.75 GHz, sel31 = 1)
*   band      the preset band code, 0..31 (code 0 is the highest band)
*   vinit     the preset control voltage (an initial condition on vctrl)
*   tref      delay of the reference's first edge, which sets the start phase error
*   otaon     1: ota_en rises at tota (the logic's loss-of-reference detector releases the OTA once the
*             reference is there); 0: ota_en stays low, vctrl is held (holdover)
*   vcoon     vco_en
*   pu, kick  pu = 1 and kick = 0 only in the power-up run that finds the DC state where ngspice
*             finds none (supplies from zero, no kick of the tank; benches/loop.py power_up)
*   cpon      1: cp_en rises at tcp (the sequencer enables the helper after the first ref4 edge has
*             cleared the pfd); 0: the helper stays off
*   tref      also releases rst_n (the logic's reset, which resets refbuf's /4) 0.5 ns before the
*             reference's first edge, so that ref4's phase follows the reference's start
* The reference is a 250 MHz square wave 0..VDD with 100 ps (10-90 %) edges through 50 ohm. The logic's
* outputs are VDD-level sources through 1 kohm (a gate's output resistance). The output drives 100 ohm
* differential (the converter's termination) with 150 fF of pad and package per side. ref4, div and dz
* carry the logic's input load as estimated wire capacitance inside ebsc_analog.

.include ../spice/ebsc_analog.spice

.param ratio=32 band=16 vinit=0.6 tref=10n otaon=1 cpon=1 tota=11n tcp=30n vcoon=1 pu=0 kick=1
.param sel={ratio < 31.5 ? 1 : 0}
.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit3={floor(band/8) - 2*floor(band/16)}
.param bit4={floor(band/16) - 2*floor(band/32)}

* pu = 1 only in the power-up run: the supplies ramp up from zero in 2 ns (no operating point).
vcc vcc 0 PWL(0 {vcc*(1-pu)} 2n {vcc})
vdd vdd 0 PWL(0 {vdd*(1-pu)} 2n {vdd})

vref refs 0 PULSE(0 {vdd} {tref} 125p 125p 1.875n 4n)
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
vvcoen vcoens 0 {vcoon*vdd}
rvcoen vcoens vco_en 1k
vbiasen biasens 0 {vdd}
rbiasen biasens bias_en 1k
vcpen cpens 0 PWL(0 0 {tcp} 0 {tcp+100p} {cpon*vdd})
rcpen cpens cp_en 1k
votaen otaens 0 PWL(0 0 {tota} 0 {tota+100p} {otaon*vdd})
rotaen otaens ota_en 1k
vsel sels 0 {sel*vdd}
rsel sels sel31 1k
voen oens 0 {vdd}
roen oens out_en 1k
vpre pres 0 0
rpre pres pre_en 1k
vrstn rstns 0 PWL(0 0 {tref-0.5n} 0 {tref-0.4n} {vdd})
rrstn rstns rst_n 1k

xana vcc vdd 0 ref_in clk_p clk_n rst_n b0 b1 b2 b3 b4 vco_en bias_en cp_en ota_en pre_en sel31 out_en
+ ref4 div dz
+ ebsc_analog

rload clk_p clk_n 100
cpadp clk_p 0 150f
cpadn clk_n 0 150f

* The preset control voltage (the operating point puts the loop filter's inner plate at the same
* voltage). The tank is balanced at the operating point; a 40 ps, 300 uA current pulse from ln to lp
* (12 fC, about 10 mV across the tank) starts it, instead of a voltage across the coil, whose 1.6 ohm
* halves would carry tens of mA at the operating point.
.ic v(xana.vctrl)={(1-pu)*vinit}
ikick xana.ln xana.lp PULSE(0 {300u*vcoon*kick} 50p 10p 10p 30p 1)
