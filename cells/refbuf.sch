v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: squares the 250 MHz reference and divides it by 4. Ports: VDD VSS ref_in rst_n ref_ck ref4. CMOS on VDD (1.2 V). 31 MOS (the 29-MOS version clocked the /4 from ref_ck itself, the static master-slave version had 50, the kit-cell version 80).
Squarer: ref_in (0..VDD through 50 ohm, or a 0..VDD sine; DC-coupled, see docs/notes/refbuf.md) -> inverter Mi1 (n 0.8u p 1.6u) -> node b, which drives two inverters side by side: Mi2 (n 3u p 6u) -> ref_ck, and Mi3 (n 1u p 2u) -> ckd, the /4's own clock.
Two stages only: less delay and fewer noisy stages than a four-stage taper; Mi2 drives the pulsegen input (inv_2) and 6 fF of wire, nothing else.
Why ckd: the four clock gates of the first flip-flop (M1b, M1d, M1f, M1h) load their clock by an amount that depends on FF1's state, which changes at every reference edge. When they sat on ref_ck, the ref_ck edges alternated by +-0.24 ps and the middles of the sampling pulses by +-0.77 ps at half the reference rate (125 MHz; tt, benches/refbuf.sp with benches/refbuf_post.py); node b itself moved +-0.002 ps. On ckd they alternate ckd by +-1.0 ps, and ref_ck only by +-0.02 ps: the sampling middles by +-0.047 / 0.012 / 0.036 ps (tt / slow / fast; docs/notes/refbuf.md).
Mi3 (n 1u p 2u, the p/n ratio of Mi1 and Mi2) drives FF1's four clock gates (4 um, about 6 fF) and 2 fF of wire (Cw_ckd) with ckd 20-80 % edges of 45 / 48 ps (rise / fall, tt) against ref_ck's 34 / 32 ps. It is kept small because its gate adds to b's load (3 um: ref_ck 8 ps slower at tt, 107 -> 115 ps), and ckd only times the /4, whose edges reach the pfd (a dead zone of 125 ps and more) and the logic, not the sampling instant.
ckd = not b = ref_in, in phase with ref_ck (its rising VDD/2 crossing 12-14 ps after ref_ck's at tt), so the /4 toggles on the rising reference edge as before and ref4 comes about 31 / 43 / 23 ps later than with the /4 on ref_ck (tt / slow / fast, ref4_delay_ps of benches/refbuf.sp).
Divide by 4: two ripple TSPC toggle flip-flops (q = not d at the rising clock, d = q). FF1 (M1a-M1i) is clocked by ckd, FF2 (M2a-M2i) by q1; ref4 is FF2's output node itself (no buffer).
Each: stage 1 M?a/M?b (p, d and clock) and M?c (n, d) -> a = not d while the clock is low; stage 2 M?d (p, clock, precharge), M?e/M?f (n, a and clock) -> b falls at the rising clock if a is high;
stage 3 M?g (p, b), M?h/M?i (n, clock and b) -> q = not b while the clock is high, held while it is low.
In FF1 the a-gated NMOS sits above the clocked one (b1 - M1e - y1 - M1f - VSS) so that b1 shares no charge with y1 when a1 is low; in FF2 it sits below (b2 - M2f - y2 - M2e - VSS) so that the fall of y2 does not pull a2 down through the gate of M2e (docs/notes/refbuf.md).
Sizes: FF1 n 1u / p 1u, output p M1g 2u for the q1 rise into FF2's clock gates (about 14 fF on q1 with the keepers); FF2 stage 1 p 1u, stage 2 n 1.5u, stage 3 p 3u n 1.5u for the 20 fF wire plus the pfd and logic inputs on ref4.
M1c and M2c are n 0.15u: a only needs to fall within a clock half period, and a slow fall lets b1 and b2 discharge fully before a drops.
Reset, asynchronous, from rst_n (VDD level, low = reset), four PMOS and no inverter: M1r (p 2u) pulls q1 high and M1s (p 0.5u, against the 0.15u M1c) pulls a1 high, so that at each rising ckd in reset b1 is discharged at once and q1 stays high without a fight;
with q1 high FF2's clock is high, and M2r (p 1.5u) holds b2 high, so ref4 = not b2 is driven low. rst_n to ref4 low at most 242 / 126 ps (slow / fast) from any phase of the divider (hand run of the bench circuit, release 5.3 ns, reset at 16.45 to 24.45 ns in 0.5 ns steps; the same within 0.5 ps with the /4 on ref_ck); 163 / 228 / 120 ps (tt / slow / fast) for the bench's reset at 30.3 ns.
After the release q1 falls at the first rising reference edge and rises at the second, where FF2 toggles: ref4 rises at the second rising edge of ckd (of the reference) after rst_n rises.
A release up to about 0.05-0.08 ns after a rising ckd edge still counts that edge, a later one counts the next, and one near that point may take either (hand run, rst_n released from 4.30 to 5.10 ns in 50 ps steps, ckd rising at 4.72 ns at slow and 4.65 ns at fast: the edge counts up to 4.80 ns at slow and 4.70 ns at fast, 50 ps later than with the /4 on ref_ck).
Holding at DC (every node driven with ref_in at 0 or VDD, rst_n low or high): M1k (n 0.15u/3u, b1 to VSS, gate q1) holds b1 low while ckd and q1 are high; M2n (n 0.15u/2u, a2 to VSS, gate b2) holds a2 low while ref4 is low;
M1p and M2k are always-on PMOS leakers (0.15u/10u, gate at VSS) on q1 and b2: they hold q1 high while ckd is low and b2 high while q1 is high, and they remove the other states (q1 low with ckd low, b2 low at DC),
which otherwise float at DC: at ss -40 C an operating point sat at q1 = 0.53 V and another at b2 = 0.52 V (docs/notes/refbuf.md). Their drift within a half period: q1 at most 0.09 V at the end of its low phase, b2 at most 0.29 V at the end of ref4 high (fast; other corners less; 29-MOS cell).
So the operating point is unique: q1 = VDD, ref4 = 0, in reset and out of it, with ref_in low and high; found from nine different nodesets on q1, b1, a1, b2, a2, ref4 at tt, slow, fast, ss 1.14 V -40 C and ff 1.26 V 105 C (hand run of the bench circuit, 36 ops per corner, 2026-12-19).
The nodes that are dynamic for a half period (ref4 while q1 is low, 4 ns; a2, b1, q1 within 2 ns): no leak path holds them against a coupled glitch, so ref4's wire should not run beside fast aggressors.
Figures (benches/refbuf.sp, 2026-12-19, schematic; tt / slow / fast): ref_in to ref_ck 115/156/90 ps, ref_ck 20-80 % rise 34/48/26 ps, fall 32/44/24 ps, duty 50.0/49.9/50.0 %;
ref_in to ref4 rising 418/583/312 ps, ref4 rise 61/88/42 ps, fall 84/126/60 ps with 25 fF; first ref4 edge 12.97/13.13/12.86 ns for a release at 5.3 ns (ref_ck low) and the same for 7.3 ns (ref_ck high); period 16.0 ns;
VDD current of refbuf + pulsegen 202/188/218 uA (the 29-MOS cell: 199/185/214 uA); sampling middles +-0.047/0.012/0.036 ps at half the reference rate (samp_alt_ps; the 29-MOS cell +-0.77/1.01/0.61 ps).
Hand runs of the bench deck at ss 1.14 V -40 C and ff 1.26 V 105 C (R, C and HBT wcs / bcs): ref_ck 138/100 ps, ref4 511/347 ps, ref4 rise 73/50 ps, rst_n to ref4 low 194/136 ps, period 16.0 ns, sampling middles +-0.051/0.050 ps (the 29-MOS cell: 127/92, 471/323 ps, +-0.83/0.67 ps).
Cost (ngspice rusage, tt, this cell alone with its capacitive loads, tran 1p 40n 0 10p with a release at 5.3 ns and a reset at 30.3 ns): 4143 time points, 9544 iterations, transient time 1.25-1.48 s; the 29-MOS cell 4143 time points, 9514 iterations, 1.13-1.17 s (three runs each, 2026-12-19).
All L = 0.13u unless given; junction areas from the kit model (as, ad, ps, pd not set, so the kit's subcircuit computes them from w and ng), as for every device here.
Wire loads (estimates): cap_cmim Cw_b, Cw_q1, Cw_ckd, Cw_rst (on rst_n), 2 fF each (1.15u x 1.15u). Ch_b1 (1.6u x 1.6u, about 4 fF) is a hold capacitor, not wire: it keeps b1 above 0.86 V after q1 falls (gate-drain coupling of M1g and the current of M1k), without it b1 sagged to 0.64-0.75 V and q1 sat at 0.23-0.30 V in its low phase at fast and at ff 1.26 V 105 C (29-MOS cell).} -400 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref_in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=ref_ck}
C {opin.sym} -400 200 0 0 {name=p6 lab=ref4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mi1p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=ref_in}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mi1n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ref_in}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mi2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=ref_ck}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mi2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=ref_ck}
C {lab_pin.sym} 620 30 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=x1}
C {lab_pin.sym} 820 -30 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=q1}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=a1}
C {lab_pin.sym} 1020 -30 0 0 {name=l28 lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=ckd}
C {lab_pin.sym} 1020 0 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=a1}
C {lab_pin.sym} 1220 30 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=q1}
C {lab_pin.sym} 1220 0 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 1420 -30 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l37 lab=ckd}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 20 330 0 0 {name=l40 lab=y1}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=a1}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M1f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l43 lab=y1}
C {lab_pin.sym} 220 330 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l45 lab=ckd}
C {lab_pin.sym} 220 300 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M1g l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 420 270 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l49 lab=b1}
C {lab_pin.sym} 420 300 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M1h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l51 lab=q1}
C {lab_pin.sym} 620 330 0 0 {name=l52 lab=z1}
C {lab_pin.sym} 580 300 0 0 {name=l53 lab=ckd}
C {lab_pin.sym} 620 300 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M1i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l55 lab=z1}
C {lab_pin.sym} 820 330 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 820 300 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M1r l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l59 lab=q1}
C {lab_pin.sym} 1020 270 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l61 lab=rst_n}
C {lab_pin.sym} 1020 300 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M1s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l63 lab=a1}
C {lab_pin.sym} 1220 270 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l65 lab=rst_n}
C {lab_pin.sym} 1220 300 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M1k l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l67 lab=b1}
C {lab_pin.sym} 1420 330 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 1420 300 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M1p l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=q1}
C {lab_pin.sym} 20 570 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=x2}
C {lab_pin.sym} 220 570 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l77 lab=ref4}
C {lab_pin.sym} 220 600 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 420 570 0 0 {name=l80 lab=x2}
C {lab_pin.sym} 380 600 0 0 {name=l81 lab=q1}
C {lab_pin.sym} 420 600 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M2c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l83 lab=a2}
C {lab_pin.sym} 620 630 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l85 lab=ref4}
C {lab_pin.sym} 620 600 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 820 570 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l89 lab=q1}
C {lab_pin.sym} 820 600 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M2e l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l91 lab=y2}
C {lab_pin.sym} 1020 630 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l93 lab=a2}
C {lab_pin.sym} 1020 600 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M2f l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l95 lab=b2}
C {lab_pin.sym} 1220 630 0 0 {name=l96 lab=y2}
C {lab_pin.sym} 1180 600 0 0 {name=l97 lab=q1}
C {lab_pin.sym} 1220 600 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M2g l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l99 lab=ref4}
C {lab_pin.sym} 1420 570 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l101 lab=b2}
C {lab_pin.sym} 1420 600 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M2h l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l103 lab=ref4}
C {lab_pin.sym} 20 930 0 0 {name=l104 lab=z2}
C {lab_pin.sym} -20 900 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 20 900 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M2i l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l107 lab=z2}
C {lab_pin.sym} 220 930 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 180 900 0 0 {name=l109 lab=b2}
C {lab_pin.sym} 220 900 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M2r l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l111 lab=b2}
C {lab_pin.sym} 420 870 0 0 {name=l112 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l113 lab=rst_n}
C {lab_pin.sym} 420 900 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M2k l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l115 lab=b2}
C {lab_pin.sym} 620 870 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M2n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l119 lab=a2}
C {lab_pin.sym} 820 930 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l121 lab=b2}
C {lab_pin.sym} 820 900 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=Cw_b model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l123 lab=b}
C {lab_pin.sym} 0 1330 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=Cw_q1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l125 lab=q1}
C {lab_pin.sym} 200 1330 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=Cw_rst model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l127 lab=rst_n}
C {lab_pin.sym} 400 1330 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=Ch_b1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l129 lab=b1}
C {lab_pin.sym} 600 1330 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=Mi3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l131 lab=ckd}
C {lab_pin.sym} 1020 870 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 980 900 0 0 {name=l133 lab=b}
C {lab_pin.sym} 1020 900 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mi3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l135 lab=ckd}
C {lab_pin.sym} 1220 930 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l137 lab=b}
C {lab_pin.sym} 1220 900 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1300 0 0 {name=Cw_ckd model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l139 lab=ckd}
C {lab_pin.sym} 800 1330 0 0 {name=l140 lab=VSS}
