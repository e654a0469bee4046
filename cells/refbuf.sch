v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: squares the 250 MHz reference and divides it by 4. Port order: VDD VSS ref_in ref_ck ref4. CMOS on VDD.
ref_in (0..VDD through 50 ohm; a 0..VDD sine also works, the inv_1 input switching at about VDD/2) -> inv_1 -> inv_2 -> inv_4 -> inv_4 -> ref_ck (a taper of about 3 per stage; ref_ck drives the pulsegen input and the wire).
ref4: two kit flip-flops sg13g2_dfrbp_1 as toggles (D = Q_N), the second clocked by the first's Q, reset tied off; sg13g2_buf_2 drives the estimated 20 fF to the pfd and the logic. The divider starts in an arbitrary state, which only sets the phase of ref4 against the reference.
The input is DC-coupled: an AC-coupled self-biased input was tried and dropped (see docs/notes/refbuf.md).
Wire loads: Cw_* cmim estimates of 2-3 fF on the internal nets.} -800 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -800 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -800 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -800 80 0 0 {name=p2 lab=ref_in}
C {opin.sym} -800 120 0 0 {name=p3 lab=ref_ck}
C {opin.sym} -800 160 0 0 {name=p4 lab=ref4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l5 lab=ref_in}
C {lab_pin.sym} 40 0 0 0 {name=l6 lab=b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 400 0 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l7 lab=b}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=c}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 800 0 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 0 0 0 {name=l9 lab=c}
C {lab_pin.sym} 840 0 0 0 {name=l10 lab=d}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l11 lab=d}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=ref_ck}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 0 0 0 {name=xf1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1510 -20 0 0 {name=l13 lab=ref_ck}
C {lab_pin.sym} 1510 0 0 0 {name=l14 lab=q1n}
C {lab_pin.sym} 1690 -20 0 0 {name=l15 lab=q1}
C {lab_pin.sym} 1690 0 0 0 {name=l16 lab=q1n}
C {lab_pin.sym} 1510 20 0 0 {name=l17 lab=VDD}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2000 0 0 0 {name=xf2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1910 -20 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 1910 0 0 0 {name=l19 lab=q2n}
C {lab_pin.sym} 2090 -20 0 0 {name=l20 lab=q2}
C {lab_pin.sym} 2090 0 0 0 {name=l21 lab=q2n}
C {lab_pin.sym} 1910 20 0 0 {name=l22 lab=VDD}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2400 0 0 0 {name=xb4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2360 0 0 0 {name=l23 lab=q2}
C {lab_pin.sym} 2440 0 0 0 {name=l24 lab=ref4}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=Cw_b model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l25 lab=b}
C {lab_pin.sym} 2800 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cw_c model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l27 lab=c}
C {lab_pin.sym} 0 330 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=Cw_d model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=d}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=Cw_q1 model=cap_cmim w=1.41u l=1.41u m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l31 lab=q1}
C {lab_pin.sym} 800 330 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=Cw_q2 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l33 lab=q2}
C {lab_pin.sym} 1200 330 0 0 {name=l34 lab=VSS}
