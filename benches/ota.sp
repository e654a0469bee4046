ebsampleclock ota: transconductance over input common mode, linearity, output range and resistance, tristate leakage, supply (design bench)
* Schematic netlists of the ota and of the bias cell that feeds it. Three ota instances (x1, x2, x3) at
* input common mode 1.4, 1.75 and 2.1 V (the cspd's held-output range), each biased by its own bias cell
* (xb1..xb3, en high) through ib_ota; the bias cells' other outputs go into a 0.7 V source (stand-in
* for the other consumers' diodes, an estimate). Each ota has its own VCC source (its supply current).
* Inputs: in_p = CM + vid/2, in_n = CM - vid/2, each through 1 kohm (estimate of the cspd's held output
* impedance). Output: each vctrl through a 0 V ammeter (va1..va3) to one source vout (the loop filter
* node held at a fixed voltage); iout = current out of the ota into vctrl (positive raises vctrl).
* en: through 1 kohm from ven (VDD); rpd pulls it low (1 ohm, en about 1 mV) for the tristate
* section, which runs first from the en-low operating point, then rpd is opened (1e12 ohm) for the rest.
* Figures: gm_cm14_us, gm_cm175_us, gm_cm21_us (d iout / d vid at vid = 0, vout = 0.6 V);
* gm30_min_pct (smallest incremental gm at vid = +-30 mV against vid = 0, over the three CM);
* lin30_err_pct (largest |iout(+-30 mV) / (gm0 x 30 mV) - 1|, over the three CM);
* vos_mv (input offset of the CM 1.75 V instance: vid where iout = 0, vout = 0.6 V);
* rout_02_mohm, rout_06_mohm, rout_10_mohm (-d vout / d iout at vout = 0.2, 0.6, 1.0 V, smallest of the
* three CM); vout_5mohm_v (lowest vout from which the output resistance is 5 Mohm or more, largest
* of the three CM); gm_o02_us, gm_o10_us (gm of the CM 1.75 V instance with vout held at 0.2 and 1.0 V);
* ileak_p_02_pa .. ileak_n_10_pa (en low: largest |iout| of the three instances at vout = 0.2, 0.6 and
* 1.0 V, vid = +0.1 V (p) and -0.1 V (n); separate operating points, because a DC sweep of vout in
* tristate does not converge at ss, -40 C);
* icc_ua, icc_off_ua (VCC current of the CM 1.75 V ota, en high and en low; the 50 uA of ib comes from
* the bias cell and is not in it).

.param cm1=1.4 cm2=1.75 cm3=2.1
vccb vccb 0 {vcc}
vddb vddb 0 {vdd}
vcc1 vcc1 0 {vcc}
vcc2 vcc2 0 {vcc}
vcc3 vcc3 0 {vcc}
vddo vddo 0 {vdd}
vld ld 0 0.7
ven ens 0 {vdd}
ren ens en 1k
rpd en 0 1
vid id 0 0
vout vo 0 0.6

* ---- bias cells
xb1 vccb vddb 0 vddb ld ld ib1 ld ld ld ld ld bias
xb2 vccb vddb 0 vddb ld ld ib2 ld ld ld ld ld bias
xb3 vccb vddb 0 vddb ld ld ib3 ld ld ld ld ld bias

* The bias cell's self-biased core has a second, zero-current DC state; these nodesets (initial guesses
* only) start the DC solution near its running state. Without them the operating point fails at ss, -40 C.
.nodeset
+ v(xb1.g)={vcc-1.25} v(xb1.c)=0.9 v(xb1.b)=0.77 v(xb1.e2)=0.07 v(xb1.ns)=0 v(xb1.nd)=0.57
+ v(xb1.pl)={vdd-0.6} v(xb1.enh)={vcc} v(xb1.enb)=0 v(xb1.x1)=0
+ v(xb2.g)={vcc-1.25} v(xb2.c)=0.9 v(xb2.b)=0.77 v(xb2.e2)=0.07 v(xb2.ns)=0 v(xb2.nd)=0.57
+ v(xb2.pl)={vdd-0.6} v(xb2.enh)={vcc} v(xb2.enb)=0 v(xb2.x1)=0
+ v(xb3.g)={vcc-1.25} v(xb3.c)=0.9 v(xb3.b)=0.77 v(xb3.e2)=0.07 v(xb3.ns)=0 v(xb3.nd)=0.57
+ v(xb3.pl)={vdd-0.6} v(xb3.enh)={vcc} v(xb3.enb)=0 v(xb3.x1)=0

* ---- inputs
vc1 c1 0 {cm1}
vc2 c2 0 {cm2}
vc3 c3 0 {cm3}
ep1 p1s c1 id 0 0.5
en1 n1s c1 id 0 -0.5
ep2 p2s c2 id 0 0.5
en2 n2s c2 id 0 -0.5
ep3 p3s c3 id 0 0.5
en3 n3s c3 id 0 -0.5
rp1 p1s p1 1k
rn1 n1s n1 1k
rp2 p2s p2 1k
rn2 n2s n2 1k
rp3 p3s p3 1k
rn3 n3s n3 1k

* ---- otas
x1 vcc1 vddo 0 p1 n1 en ib1 o1 ota
x2 vcc2 vddo 0 p2 n2 en ib2 o2 ota
x3 vcc3 vddo 0 p3 n3 en ib3 o3 ota
va1 o1 vo 0
va2 o2 vo 0
va3 o3 vo 0

.control
* Vectors live in the plot of their analysis, so each section prints its figures before the next analysis.
* ---- tristate: en low
alter vid dc = 0.1
op
let icc_off_ua = -i(vcc2) * 1e6
echo "icc_off_ua = $&icc_off_ua"
alter vid dc = 0.1
alter vout dc = 0.2
op
let lk1 = 1e12 * max(max(abs(i(va1)), abs(i(va2))), abs(i(va3)))
echo "ileak_p_02_pa = $&lk1"
alter vout dc = 0.6
op
let lk2 = 1e12 * max(max(abs(i(va1)), abs(i(va2))), abs(i(va3)))
echo "ileak_p_06_pa = $&lk2"
alter vout dc = 1.0
op
let lk3 = 1e12 * max(max(abs(i(va1)), abs(i(va2))), abs(i(va3)))
echo "ileak_p_10_pa = $&lk3"
alter vid dc = -0.1
alter vout dc = 0.2
op
let lk4 = 1e12 * max(max(abs(i(va1)), abs(i(va2))), abs(i(va3)))
echo "ileak_n_02_pa = $&lk4"
alter vout dc = 0.6
op
let lk5 = 1e12 * max(max(abs(i(va1)), abs(i(va2))), abs(i(va3)))
echo "ileak_n_06_pa = $&lk5"
alter vout dc = 1.0
op
let lk6 = 1e12 * max(max(abs(i(va1)), abs(i(va2))), abs(i(va3)))
echo "ileak_n_10_pa = $&lk6"
alter vout dc = 0.6
alter vid dc = 0
alter rpd = 1e12
op
let icc_ua = -i(vcc2) * 1e6
echo "icc_ua = $&icc_ua"
* ---- gm against vid at vout = 0.6 V
dc vid -0.1 0.1 0.001
let g1 = deriv(i(va1))
let g2 = deriv(i(va2))
let g3 = deriv(i(va3))
meas dc m_g1 find g1 at=0
meas dc m_g2 find g2 at=0
meas dc m_g3 find g3 at=0
meas dc m_g1p find g1 at=0.03
meas dc m_g1n find g1 at=-0.03
meas dc m_g2p find g2 at=0.03
meas dc m_g2n find g2 at=-0.03
meas dc m_g3p find g3 at=0.03
meas dc m_g3n find g3 at=-0.03
meas dc m_i1p find i(va1) at=0.03
meas dc m_i1n find i(va1) at=-0.03
meas dc m_i2p find i(va2) at=0.03
meas dc m_i2n find i(va2) at=-0.03
meas dc m_i3p find i(va3) at=0.03
meas dc m_i3n find i(va3) at=-0.03
meas dc m_vos when i(va2)=0
let gm_cm14_us = m_g1 * 1e6
let gm_cm175_us = m_g2 * 1e6
let gm_cm21_us = m_g3 * 1e6
let gm30_min_pct = 100 * min(min(min(m_g1p / m_g1, m_g1n / m_g1), min(m_g2p / m_g2, m_g2n / m_g2)), min(m_g3p / m_g3, m_g3n / m_g3))
let e1 = max(abs(m_i1p / (m_g1 * 0.03) - 1), abs(m_i1n / (m_g1 * -0.03) - 1))
let e2 = max(abs(m_i2p / (m_g2 * 0.03) - 1), abs(m_i2n / (m_g2 * -0.03) - 1))
let e3 = max(abs(m_i3p / (m_g3 * 0.03) - 1), abs(m_i3n / (m_g3 * -0.03) - 1))
let lin30_err_pct = 100 * max(max(e1, e2), e3)
let vos_mv = m_vos * 1e3
echo "gm_cm14_us = $&gm_cm14_us"
echo "gm_cm175_us = $&gm_cm175_us"
echo "gm_cm21_us = $&gm_cm21_us"
echo "gm30_min_pct = $&gm30_min_pct"
echo "lin30_err_pct = $&lin30_err_pct"
echo "vos_mv = $&vos_mv"
* ---- output resistance against vout at vid = 0
dc vout 0.1 1.1 0.01
let r1 = -1 / deriv(i(va1))
let r2 = -1 / deriv(i(va2))
let r3 = -1 / deriv(i(va3))
meas dc m_r1a find r1 at=0.2
meas dc m_r2a find r2 at=0.2
meas dc m_r3a find r3 at=0.2
meas dc m_r1b find r1 at=0.6
meas dc m_r2b find r2 at=0.6
meas dc m_r3b find r3 at=0.6
meas dc m_r1c find r1 at=1.0
meas dc m_r2c find r2 at=1.0
meas dc m_r3c find r3 at=1.0
let rout_02_mohm = 1e-6 * min(min(m_r1a, m_r2a), m_r3a)
let rout_06_mohm = 1e-6 * min(min(m_r1b, m_r2b), m_r3b)
let rout_10_mohm = 1e-6 * min(min(m_r1c, m_r2c), m_r3c)
echo "rout_02_mohm = $&rout_02_mohm"
echo "rout_06_mohm = $&rout_06_mohm"
echo "rout_10_mohm = $&rout_10_mohm"
meas dc m_v1 when r1=5e6 cross=1
meas dc m_v2 when r2=5e6 cross=1
meas dc m_v3 when r3=5e6 cross=1
let vout_5mohm_v = max(max(m_v1, m_v2), m_v3)
echo "vout_5mohm_v = $&vout_5mohm_v"
* ---- gm at the ends of the output range
alter vout dc = 0.2
dc vid -0.05 0.05 0.001
let g2lo = deriv(i(va2))
meas dc m_g2lo find g2lo at=0
let gm_o02_us = m_g2lo * 1e6
echo "gm_o02_us = $&gm_o02_us"
alter vout dc = 1.0
dc vid -0.05 0.05 0.001
let g2hi = deriv(i(va2))
meas dc m_g2hi find g2hi at=0
let gm_o10_us = m_g2hi * 1e6
echo "gm_o10_us = $&gm_o10_us"
.endc
.end
