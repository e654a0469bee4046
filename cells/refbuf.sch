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
Wire loads (estimates): cap_cmim Cw_b, Cw_q1, Cw_ckd, Cw_rst (on rst_n), 2 fF each (1.15u x 1.15u). Ch_b1 (1.6u x 1.6u, about 4 fF) is a hold capacitor, not wire: it keeps b1 above 0.86 V after q1 falls (gate-drain coupling of M1g and the current of M1k), without it b1 sagged to 0.64-0.75 V and q1 sat at 0.23-0.30 V in its low phase at fast and at ff 1.26 V 105 C (29-MOS cell).} -100 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -100 -680 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 -20 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -360 0 0 {name=p3 lab=ref_in}
C {ipin.sym} -100 80 0 0 {name=p4 lab=rst_n}
C {opin.sym} 260 -300 0 0 {name=p5 lab=ref_ck}
C {opin.sym} 2640 -360 0 0 {name=p6 lab=ref4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mi1p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -600 2 1 {name=p10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=Mi1n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -120 2 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=Mi2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -600 2 1 {name=p18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=Mi2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -120 2 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -600 2 1 {name=p26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=M1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -460 2 1 {name=p30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=M1c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -120 2 1 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -600 2 1 {name=p38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -260 0 0 {name=M1e l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -260 2 1 {name=p42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=M1f l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 2 1 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -600 0 0 {name=M1g l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -600 2 1 {name=p50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -260 0 0 {name=M1h l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -260 2 1 {name=p54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -120 0 0 {name=M1i l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -120 2 1 {name=p58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -600 0 0 {name=M1r l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -600 0 0 {name=p60 lab=rst_n}
C {lab_pin.sym} 1460 -600 2 1 {name=p62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -600 0 0 {name=M1s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -600 0 0 {name=p64 lab=rst_n}
C {lab_pin.sym} 840 -600 2 1 {name=p66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -120 0 0 {name=M1k l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -120 2 1 {name=p70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -600 0 0 {name=M1p l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -600 0 0 {name=p72 lab=VSS}
C {lab_pin.sym} 1580 -600 2 1 {name=p74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=M2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -600 2 1 {name=p78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -460 0 0 {name=M2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -460 2 1 {name=p82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -120 0 0 {name=M2c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -120 2 1 {name=p86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=M2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -600 2 1 {name=p90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -120 0 0 {name=M2e l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -120 2 1 {name=p94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -260 0 0 {name=M2f l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -260 2 1 {name=p98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -600 0 0 {name=M2g l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -600 2 1 {name=p102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -260 0 0 {name=M2h l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -260 2 1 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -120 0 0 {name=M2i l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -120 2 1 {name=p110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -600 0 0 {name=M2r l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 -600 0 0 {name=p112 lab=rst_n}
C {lab_pin.sym} 2240 -600 2 1 {name=p114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -600 0 0 {name=M2k l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -600 0 0 {name=p116 lab=VSS}
C {lab_pin.sym} 2360 -600 2 1 {name=p118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -260 0 1 {name=M2n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -260 0 0 {name=p122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 -330 0 0 {name=Cw_b model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 -330 0 0 {name=Cw_q1 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 40 110 0 0 {name=Cw_rst model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 40 140 3 0 {name=p126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -330 0 0 {name=Ch_b1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -300 3 0 {name=p128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 0 {name=Mi3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -600 2 1 {name=p132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -120 0 0 {name=Mi3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -120 2 1 {name=p136 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 -170 0 0 {name=Cw_ckd model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_wire.sym} 50 -360 0 0 {name=l1 lab=b}
C {lab_wire.sym} 600 -460 0 0 {name=l2 lab=ckd}
C {lab_wire.sym} 720 -530 0 0 {name=l3 lab=x1}
C {lab_wire.sym} 780 -360 0 0 {name=l4 lab=a1}
C {lab_wire.sym} 1080 -360 0 0 {name=l5 lab=b1}
C {lab_wire.sym} 1020 -190 0 0 {name=l6 lab=y1}
C {lab_wire.sym} 1400 -360 0 0 {name=l7 lab=q1}
C {lab_wire.sym} 1340 -190 0 0 {name=l8 lab=z1}
C {lab_wire.sym} 1820 -530 0 0 {name=l9 lab=x2}
C {lab_wire.sym} 1860 -320 0 0 {name=l10 lab=a2}
C {lab_wire.sym} 2180 -360 0 0 {name=l11 lab=b2}
C {lab_wire.sym} 2120 -190 0 0 {name=l12 lab=y2}
C {lab_wire.sym} 2520 -190 0 0 {name=l13 lab=z2}
N -100 -680 20 -680 {lab=VDD}
N 20 -680 220 -680 {lab=VDD}
N 220 -680 480 -680 {lab=VDD}
N 480 -680 720 -680 {lab=VDD}
N 720 -680 840 -680 {lab=VDD}
N 840 -680 1020 -680 {lab=VDD}
N 1020 -680 1340 -680 {lab=VDD}
N 1340 -680 1460 -680 {lab=VDD}
N 1460 -680 1580 -680 {lab=VDD}
N 1580 -680 1820 -680 {lab=VDD}
N 1820 -680 2120 -680 {lab=VDD}
N 2120 -680 2240 -680 {lab=VDD}
N 2240 -680 2360 -680 {lab=VDD}
N 2360 -680 2520 -680 {lab=VDD}
N 20 -680 20 -630 {lab=VDD}
N 220 -680 220 -630 {lab=VDD}
N 480 -680 480 -630 {lab=VDD}
N 720 -680 720 -630 {lab=VDD}
N 840 -680 840 -630 {lab=VDD}
N 1020 -680 1020 -630 {lab=VDD}
N 1340 -680 1340 -630 {lab=VDD}
N 1460 -680 1460 -630 {lab=VDD}
N 1580 -680 1580 -630 {lab=VDD}
N 1820 -680 1820 -630 {lab=VDD}
N 2120 -680 2120 -630 {lab=VDD}
N 2240 -680 2240 -630 {lab=VDD}
N 2360 -680 2360 -630 {lab=VDD}
N 2520 -680 2520 -630 {lab=VDD}
N -100 -20 20 -20 {lab=VSS}
N 20 -20 80 -20 {lab=VSS}
N 80 -20 220 -20 {lab=VSS}
N 220 -20 480 -20 {lab=VSS}
N 480 -20 560 -20 {lab=VSS}
N 560 -20 720 -20 {lab=VSS}
N 720 -20 1020 -20 {lab=VSS}
N 1020 -20 1140 -20 {lab=VSS}
N 1140 -20 1340 -20 {lab=VSS}
N 1340 -20 1640 -20 {lab=VSS}
N 1640 -20 1820 -20 {lab=VSS}
N 1820 -20 1900 -20 {lab=VSS}
N 1900 -20 2120 -20 {lab=VSS}
N 2120 -20 2520 -20 {lab=VSS}
N 20 -90 20 -20 {lab=VSS}
N 80 -300 80 -20 {lab=VSS}
N 220 -90 220 -20 {lab=VSS}
N 480 -90 480 -20 {lab=VSS}
N 560 -140 560 -20 {lab=VSS}
N 720 -90 720 -20 {lab=VSS}
N 1020 -90 1020 -20 {lab=VSS}
N 1140 -90 1140 -20 {lab=VSS}
N 1340 -90 1340 -20 {lab=VSS}
N 1640 -300 1640 -20 {lab=VSS}
N 1820 -90 1820 -20 {lab=VSS}
N 1900 -230 1900 -20 {lab=VSS}
N 2120 -90 2120 -20 {lab=VSS}
N 2520 -90 2520 -20 {lab=VSS}
N -100 80 40 80 {lab=rst_n}
N -100 -360 -20 -360 {lab=ref_in}
N -20 -600 -20 -360 {lab=ref_in}
N -20 -360 -20 -120 {lab=ref_in}
N 20 -570 20 -360 {lab=b}
N 20 -360 20 -150 {lab=b}
N 20 -360 80 -360 {lab=b}
N 80 -360 180 -360 {lab=b}
N 180 -600 180 -400 {lab=b}
N 180 -400 180 -360 {lab=b}
N 180 -360 180 -120 {lab=b}
N 180 -400 440 -400 {lab=b}
N 440 -600 440 -400 {lab=b}
N 440 -400 440 -120 {lab=b}
N 220 -570 220 -300 {lab=ref_ck}
N 220 -300 220 -150 {lab=ref_ck}
N 220 -300 260 -300 {lab=ref_ck}
N 480 -570 480 -460 {lab=ckd}
N 480 -460 480 -200 {lab=ckd}
N 480 -200 480 -150 {lab=ckd}
N 480 -460 680 -460 {lab=ckd}
N 480 -200 560 -200 {lab=ckd}
N 560 -200 960 -200 {lab=ckd}
N 960 -600 960 -200 {lab=ckd}
N 960 -200 960 -120 {lab=ckd}
N 960 -600 980 -600 {lab=ckd}
N 960 -120 980 -120 {lab=ckd}
N 960 -200 1240 -200 {lab=ckd}
N 1240 -200 1240 -260 {lab=ckd}
N 1240 -260 1300 -260 {lab=ckd}
N 720 -570 720 -490 {lab=x1}
N 720 -430 720 -360 {lab=a1}
N 720 -360 720 -150 {lab=a1}
N 720 -360 840 -360 {lab=a1}
N 840 -570 840 -360 {lab=a1}
N 840 -360 940 -360 {lab=a1}
N 940 -360 940 -260 {lab=a1}
N 940 -260 980 -260 {lab=a1}
N 1020 -570 1020 -360 {lab=b1}
N 1020 -360 1020 -290 {lab=b1}
N 1020 -360 1140 -360 {lab=b1}
N 1140 -360 1140 -150 {lab=b1}
N 1140 -360 1200 -360 {lab=b1}
N 1200 -360 1280 -360 {lab=b1}
N 1280 -600 1280 -360 {lab=b1}
N 1280 -360 1280 -120 {lab=b1}
N 1280 -600 1300 -600 {lab=b1}
N 1280 -120 1300 -120 {lab=b1}
N 1020 -230 1020 -150 {lab=y1}
N 1340 -570 1340 -400 {lab=q1}
N 1340 -400 1340 -360 {lab=q1}
N 1340 -360 1340 -290 {lab=q1}
N 1340 -400 1100 -400 {lab=q1}
N 1100 -400 660 -400 {lab=q1}
N 1100 -400 1100 -120 {lab=q1}
N 660 -600 660 -400 {lab=q1}
N 660 -400 660 -120 {lab=q1}
N 660 -600 680 -600 {lab=q1}
N 660 -120 680 -120 {lab=q1}
N 1340 -360 1460 -360 {lab=q1}
N 1460 -570 1460 -360 {lab=q1}
N 1460 -360 1580 -360 {lab=q1}
N 1580 -570 1580 -360 {lab=q1}
N 1580 -360 1640 -360 {lab=q1}
N 1640 -360 1700 -360 {lab=q1}
N 1700 -360 1700 -460 {lab=q1}
N 1700 -460 1780 -460 {lab=q1}
N 1700 -360 1700 -200 {lab=q1}
N 1700 -200 2060 -200 {lab=q1}
N 2060 -600 2060 -260 {lab=q1}
N 2060 -260 2060 -200 {lab=q1}
N 2060 -600 2080 -600 {lab=q1}
N 2060 -260 2080 -260 {lab=q1}
N 2060 -200 2440 -200 {lab=q1}
N 2440 -200 2440 -260 {lab=q1}
N 2440 -260 2480 -260 {lab=q1}
N 1340 -230 1340 -150 {lab=z1}
N 1820 -570 1820 -490 {lab=x2}
N 1820 -430 1820 -320 {lab=a2}
N 1820 -320 1820 -180 {lab=a2}
N 1820 -180 1820 -150 {lab=a2}
N 1820 -320 1900 -320 {lab=a2}
N 1900 -320 1900 -290 {lab=a2}
N 1820 -180 2040 -180 {lab=a2}
N 2040 -180 2040 -120 {lab=a2}
N 2040 -120 2080 -120 {lab=a2}
N 2120 -570 2120 -360 {lab=b2}
N 2120 -360 2120 -330 {lab=b2}
N 2120 -330 2120 -290 {lab=b2}
N 2120 -330 1960 -330 {lab=b2}
N 1960 -330 1960 -260 {lab=b2}
N 1960 -260 1940 -260 {lab=b2}
N 2120 -360 2240 -360 {lab=b2}
N 2240 -570 2240 -360 {lab=b2}
N 2240 -360 2360 -360 {lab=b2}
N 2360 -570 2360 -360 {lab=b2}
N 2360 -360 2460 -360 {lab=b2}
N 2460 -600 2460 -360 {lab=b2}
N 2460 -360 2460 -120 {lab=b2}
N 2460 -600 2480 -600 {lab=b2}
N 2460 -120 2480 -120 {lab=b2}
N 2120 -230 2120 -150 {lab=y2}
N 2520 -570 2520 -400 {lab=ref4}
N 2520 -400 2520 -360 {lab=ref4}
N 2520 -360 2520 -290 {lab=ref4}
N 2520 -360 2640 -360 {lab=ref4}
N 2520 -400 1760 -400 {lab=ref4}
N 1760 -600 1760 -400 {lab=ref4}
N 1760 -400 1760 -120 {lab=ref4}
N 1760 -600 1780 -600 {lab=ref4}
N 1760 -120 1780 -120 {lab=ref4}
N 2520 -230 2520 -150 {lab=z2}
