* Test input for benches/wire2x.py (written by hand): a bench's cells as signoff writes them, a drawn cell
* extracted (devices as kit instances, wiring as plain C elements) and one schematic cell.
* The cells of bench test
* pulsegen, extracted by Magic
.subckt pulsegen VDD VSS ref_ck ib samp rst
X0 pn VSS cap_cmim l=1.15u w=1.15u
X1 xdd xd1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 rst r1 VSS 0 rppd w=0.5u l=2u b=0
Cw0 VSS samp 1.5f
Cw1 pn rst 2.5e-16
Cw2 VDD xdd 3p
Rfloat0 x9 0 1e15
.ends pulsegen
* bias
.subckt bias VCC VSS ib
C1 ib VSS 7f
XC2 ib VSS cap_cmim w=2u l=2u m=1
.ends
