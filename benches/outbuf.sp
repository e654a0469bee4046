outbuf bench: glitch-free gating of the 8 GHz output while the enable toggles at 20 phases
* The outbuf cell (cells/outbuf.sch) between a VCO-like source and its off-chip load.
*
* Input: an 8.0 GHz differential sine, common mode VCC, 0.5 V differential peak (0.25 V each side),
*   each side through 100 ohm (the tank's source impedance, estimate).
* Enable: a VDD-level CMOS request from the logic (a source through 1 kohm, a gate's output resistance,
*   as in benches/loop.sp), 80 ps 0-100 % edges (64 ps 10-90 %). One PULSE: first rise at t0 = 1 ns,
*   then an edge every dd = 6.05 input periods (756.25 ps), 20 edges. Each edge lands 1/20 of a period
*   (6.25 ps) later in the input phase than the one before, so the 10 rises and the 10 falls each take
*   10 phases spread over one period (20 phases in all), with 6 periods of steady state between them.
* Load: 100 ohm differential (the converter's termination, off chip) and 150 fF per side of pad and
*   package (estimate, as in benches/loop.sp).
* Bias: 50 uA sourced into ib from VCC, standing in for the bias cell's ib_outbuf output (estimate).
*
* Writes outbuf_tran.txt (wrdata: time, v(clk_p)-v(clk_n), time, v(in_p)-v(in_n)) into the run folder;
* benches/outbuf_post.py reads it and prints min_pulse_pct, the pulse and burst counts and the swing.
* Prints here: icc_ma (VCC current of the cell, ib excluded, averaged over the run), icc_on_ma / icc_off_ma
* (the same inside the first enabled burst, 1.3-1.7 ns, and before the first enable edge, 0.7-1.0 ns),
* vdis_mv (disabled differential output),
* vce_max_v / vcb_max_v (worst collector-emitter and collector-base voltage of every HBT over the run),
* cin_ff (input capacitance per side at 8 GHz, differential drive, disabled state, from .ac).
* The VCE/VCB block lists every npn13G2 of cells/outbuf.sch by its nets (29 devices); it must follow the cell.
* Windows: 0-0.7 ns the start from the operating point (the input's sine and the bias settle), 0.7-1.0 ns
*   the disabled state (icc_off_ma, vdis_mv), 1.3-1.7 ns inside the first burst (icc_on_ma), 1 ns to the
*   last output crossing (15.46-15.60 ns) the 20 edges' pulses (min_pulse_pct); the run ends 0.2 ns after it.
* Run time: 15.8 ns of trap at 1.25 ps maximum step (12.6k steps; tstep 0.5 ps): `signoff sim
*   signoff/ebsampleclock.toml outbuf --corner tt -j 1` (the nominal and 8 mismatch samples) under
*   /usr/bin/time, 2026-12-20, machine at load 7-8 on 8 cores: 2.3 processor-minutes (135 s user; 130 s
*   with the former 16 ns, within the load's scatter), about 15 s a run; one run at slow or fast 14-16 s.

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* VCO-like differential input (the ac terms serve the input-capacitance figure only)
vinp sinp 0 dc {vcc} ac 1 0 sin({vcc} 0.25 8e9 0 0 0)
vinn sinn 0 dc {vcc} ac 1 180 sin({vcc} -0.25 8e9 0 0 0)
rinp sinp in_p 100
rinn sinn in_n 100

* Enable request: rises at 1 ns, an edge every 756.25 ps; the run stops 0.43 ns after the 20th edge
* (15.37 ns): its output falls silent within 0.24 ns of that edge at tt, slow and fast and in the
* mismatch samples (last crossing 15.46-15.60 ns, sign-off run of 2026-12-20), and the run ends 0.2 ns later
ven ens 0 pulse(0 {vdd} 1n 80p 80p 676.25p 1.5125n)
ren ens en 1k

* Bias current (estimate of the bias cell's output)
iib vcc ib 50u

xdut vcc vdd 0 in_p in_n en ib clk_p clk_n outbuf

* Off-chip load and pad estimate
rload clk_p clk_n 100
cpadp clk_p 0 150f
cpadn clk_n 0 150f

.control
set wr_vecnames
tran 0.5p 15.8n 0 1.25p
let vod = v(clk_p) - v(clk_n)
let vid = v(in_p) - v(in_n)
wrdata outbuf_tran.txt vod vid
* VCC current drawn by the cell: the supply's current less the 50 uA of ib
meas tran ivcc avg i(vcc) from=1n to=15.8n
let icc_ma = -1000 * ivcc - 0.05
echo "icc_ma = $&icc_ma"
* the same in each state: enabled (inside the first burst) and disabled (before the first enable edge)
meas tran ivon avg i(vcc) from=1.3n to=1.7n
let icc_on_ma = -1000 * ivon - 0.05
echo "icc_on_ma = $&icc_on_ma"
meas tran ivoff avg i(vcc) from=0.7n to=1n
let icc_off_ma = -1000 * ivoff - 0.05
echo "icc_off_ma = $&icc_off_ma"
* disabled output: the last 300 ps before the first enable edge
meas tran vdis avg vod from=0.7n to=1n
let vdis_mv = 1000 * vdis
echo "vdis_mv = $&vdis_mv"
* worst VCE and VCB of every HBT of the cell (nets as in cells/outbuf.sch)
* BEGIN VCE
let vce_w = -10
let vcb_w = -10
* QB0
let x = vecmax(v(ib) - v(xdut.eb0))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(ib) - v(ib))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QI1
let x = vecmax(v(xdut.ckn) - v(xdut.ei))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.ckn) - v(xdut.bip))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QI2
let x = vecmax(v(xdut.ckp) - v(xdut.ei))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.ckp) - v(xdut.bin))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QF1
let x = vecmax(v(vcc) - v(xdut.cklp))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(vcc) - v(xdut.ckp))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QF2
let x = vecmax(v(vcc) - v(xdut.ckln))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(vcc) - v(xdut.ckn))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QE1
let x = vecmax(v(xdut.xe) - v(xdut.ee))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.xe) - v(en))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QK2
let x = vecmax(v(xdut.ecn) - v(xdut.xk))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.ecn) - v(xdut.vcas2))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QK1
let x = vecmax(v(xdut.xk) - v(xdut.xe))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.xk) - v(xdut.vcas1))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QD1A
let x = vecmax(v(xdut.q1p) - v(xdut.et1))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q1p) - v(xdut.ecn))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QD1B
let x = vecmax(v(xdut.q1n) - v(xdut.et1))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q1n) - v(xdut.vref))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QH1A
let x = vecmax(v(xdut.q1n) - v(xdut.eh1))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q1n) - v(xdut.q1p))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QH1B
let x = vecmax(v(xdut.q1p) - v(xdut.eh1))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q1p) - v(xdut.q1n))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QC1A
let x = vecmax(v(xdut.et1) - v(xdut.ec1))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.et1) - v(xdut.cklp))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QC1B
let x = vecmax(v(xdut.eh1) - v(xdut.ec1))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.eh1) - v(xdut.ckln))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QT1
let x = vecmax(v(xdut.ec1) - v(xdut.ee1))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.ec1) - v(ib))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QD2A
let x = vecmax(v(xdut.q2n) - v(xdut.et2))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q2n) - v(xdut.q1p))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QD2B
let x = vecmax(v(xdut.q2p) - v(xdut.et2))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q2p) - v(xdut.q1n))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QH2A
let x = vecmax(v(xdut.q2n) - v(xdut.eh2))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q2n) - v(xdut.q2p))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QH2B
let x = vecmax(v(xdut.q2p) - v(xdut.eh2))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.q2p) - v(xdut.q2n))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QC2A
let x = vecmax(v(xdut.et2) - v(xdut.ec2))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.et2) - v(xdut.ckln))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QC2B
let x = vecmax(v(xdut.eh2) - v(xdut.ec2))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.eh2) - v(xdut.cklp))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QT2
let x = vecmax(v(xdut.ec2) - v(xdut.ee2))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.ec2) - v(ib))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QGA
let x = vecmax(v(xdut.egt) - v(xdut.egc))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.egt) - v(xdut.cklp))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QGB
let x = vecmax(v(xdut.egd) - v(xdut.egc))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.egd) - v(xdut.ckln))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QGD
let x = vecmax(v(xdut.yp) - v(xdut.egd))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.yp) - v(vcc))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QGE1
let x = vecmax(v(xdut.yn) - v(xdut.egt))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.yn) - v(xdut.q2p))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QGE2
let x = vecmax(v(xdut.yp) - v(xdut.egt))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.yp) - v(xdut.q2n))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QTG
let x = vecmax(v(xdut.egc) - v(xdut.eeg))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(xdut.egc) - v(ib))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QO1
let x = vecmax(v(clk_n) - v(xdut.eo))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(clk_n) - v(xdut.yp))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* QO2
let x = vecmax(v(clk_p) - v(xdut.eo))
let vce_w = (vce_w + x + abs(vce_w - x)) / 2
let x = vecmax(v(clk_p) - v(xdut.yn))
let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* END VCE
echo "vce_max_v = $&vce_w"
echo "vcb_max_v = $&vcb_w"
ac lin 1 8e9 8e9
let yin = -i(vinp) / v(in_p)
let cin = 1e15 * imag(yin) / (2 * pi * 8e9)
let cin_ff = real(cin)
echo "cin_ff = $&cin_ff"
.endc

.end
