ebsampleclock vco bench: tuning range, band overlap, Kvco, amplitude, feed pole and HBT voltages of vco + coil (schematic)
* What it runs: the vco cell with the coil pi model on lp/ln, at the corner's {vcc}/{vdd} and temperature
* (signoff supplies models, .temp, vcc, vdd). Transients at vctrl = 0.2 V and 1.0 V (the control range at
* every corner: the OTA's output range, docs/design.md) of the codes 0, 1, 2, 4, 8, 16 (each bit alone)
* and 7, 15, 31 (checks); the other codes from the bank's superposition: 1/f^2 is proportional to the tank
* capacitance, and each bit adds its own (separate caps and switches), so
*   1/f(code)^2 = 1/f(0)^2 + sum over the set bits k of (1/f(2^k)^2 - 1/f(0)^2)   (at each control end);
* superpos_err_mhz is its largest error at the three check codes. Then the band holding 8.0 GHz at
* vctrl = 0.2, 0.4, 0.6, 0.8, 1.0 V (Kvco, lock voltage; these replace its predicted ends), then that band
* at 0.6 V again at half and a quarter of the step (numerical error), then an AC run (control input).
* Each point is a new transient from its DC operating point (alterparam, reset): trap, 2.0 ns, maximum step
* 2.5 ps (50 steps per 8 GHz cycle); the two step runs (j = 23, 24) stop half a period after their
* frequency window (see Windows, below).
* Windows, and which figures need them: the start-up kick at 10 ps and the growth to a steady swing take
*   the first 1.0-1.2 ns; frequency: 4 periods from the first rising crossing after 1.2 ns (every point;
*   it ends at 1.68-1.91 ns over the 25 points at tt, slow and fast, -40/27/105 C, sign-off run of
*   2026-12-20); amplitude: 1.5-2.0 ns, and 1.0-1.5 ns for amp_settle_pct; core current 1.5-2.0 ns;
*   device voltages over the whole run. The step runs need the frequency window only: the step error
*   is the difference of the three runs' frequencies in the same window, and their amplitude and
*   voltages repeat point 20's (the post reads those figures over j = 0..22; on the sign-off run's
*   points no amplitude, settling or worst-voltage figure came from j = 23 or 24 at any of the nine
*   corner and temperature points). An earlier window does not serve the step runs: on band 11 at
*   0.6 V, tt -40 C (build/exp-vco, 2026-12-20), the same three runs read step_corr_ppm 1347.6, 1336.7
*   and 1321.2 with the window from 0.8, 1.0 and 1.2 ns, against residual_ppm (the extrapolation's
*   own error) 4.2-5.0: the step error moves with the swing while it still grows.
* Start-up kick: the tank's DC point is balanced, so the bench starts it with Ikick, a current pulse of
*   2 mA for 40 ps (10 ps edges, from 10 ps) into lp: 100 fC, about 90 mV on one side. No .ic, no uic:
*   the coil starts at its DC current. Other benches that hold this vco (loop, loop_tank) should kick it
*   the same way (a PULSE current source into lp; at 0 A after 60 ps it does not load the tank) in
*   place of an .ic across the coil.
* Frequency: 4 periods of interpolated rising zero crossings of v(lp)-v(ln), from the first after 1.2 ns.
*   Trap at 2.5 ps runs this tank slow by about (2 pi f h)^2/12 (about 1300 ppm at 8 GHz). The bench
*   measures it: the 8.0 GHz band at 0.6 V is run at h = 2.5, 1.25 and 0.625 ps; f0 = f(h/4) +
*   (f(h/4) - f(h/2))/3 (Richardson, error as h^2) gives the coefficient c = (f0/f(h) - 1)/f(h)^2, and every
*   frequency printed is f(h) (1 + c f(h)^2). step_corr_ppm = (f0/f(h) - 1) 1e6 at that point;
*   residual_ppm = |f0 - f0'| / f0 1e6, f0' = f(h/2) + (f(h/2) - f(h))/3: the extrapolation's own error.
* Amplitude (differential peak, (max - min)/2 of v(lp)-v(ln)) from 1.5 to 2.0 ns; amp_settle_pct is the
*   largest change over all points between that and the window 1.0-1.5 ns (start-up not finished if large).
* Sources: vctrl from Vct through 1 kohm (the OTA's output); b0..b4 and en at 0/VDD through 1 kohm (logic).
* Bias current: the bias cell (cells/bias.sch), en at VDD through 1 kohm; its ib_vco output feeds the vco and
*   ib_cspd, ib_div1, ib_outbuf the three loads. Its other outputs sink into rppd of 16 kohm to VSS (about
*   0.8 V, inside the consumers' pin range): ESTIMATE of those consumers' diodes, flagged.
* Loads: the real next stages on lp/ln, each fed by its own bias output:
*   cspd (cells/cspd.sch) with samp low and rst high (static reset: its input always sees the dump pair),
*     out_p/out_n on 10 fF cap_cmim (ESTIMATE of the OTA input, flagged);
*   cmldiv2 (cells/cmldiv2.sch, the first divider) dividing the tank, out_p/out_n on 20 fF cap_cmim
*     (ESTIMATE of the second divider's input, flagged);
*   outbuf (cells/outbuf.sch): en from a VDD-level source through 1 kohm (the logic's out_en, as in
*     benches/loop.sp), low at the operating point and raised from 50 to 130 ps, so that the buffer is
*     enabled 0.9 ns before the first measurement window; clk_p/clk_n into 100 ohm differential and 150 fF
*     per side (the converter's termination and the pads, off chip, estimate as in benches/loop.sp).
*     Why the enable starts low: with it high at the operating point the buffer's gate and output pair sit
*     at their balance point (yp - yn 11 uV at tt), and the deck's operating point failed at one of the
*     21 points at tt 27 C ("trouble with xbias.xq2", every node NaN); with it low (the output pair fully
*     switched, yp - yn -0.28 V) all 21 points converge at all nine corner and temperature points (op
*     sweeps of this deck, 2026-12-20; docs/notes/vco.md).
* Control range: 0.2 to 1.0 V at every corner (the OTA's output range, docs/design.md): the low and high
*   ends of every band below.
* Output: the deck computes no figure. It writes vco_points.txt (ngspice `print col`, 10 digits: per point
*   its code, vctrl, step, the crossing times, amplitudes, core current and each HBT's worst VCE and VCB and
*   each low-voltage node's largest voltage; the step runs write their frequency window's swing and -1,
*   not read, for the rest) and vco_ac.txt (`wrdata`: the control input's admittance and
*   the varactor feed). benches/vco_post.py (the bench's post script, tests/test_vco_post.py) reads them and
*   prints every figure; it exits non-zero, with no figure, on a missing or garbled file, a failed point,
*   or a band_8g0 other than the one this deck simulated (the deck picks it in the loop below to choose its
*   next points; the post computes it again).
* Figures (benches/vco_post.py): vctrl_low_v / vctrl_high_v (the control range's ends), fmin_ghz (lowest f
*   over all codes at the low end), fmax_ghz (highest f at the high end),
*   overlap_min_mhz = min over k of f(k+1, high) - f(k, low) (code 0 is the highest band), band_8g0,
*   band_7g75 (code whose linear lock estimate is nearest mid range, 0.6 V), kvco_8g0_mhz_per_v
*   ((f(0.8)-f(0.4))/0.4 V), kvco_8g0_min/max_mhz_per_v (smallest/largest slope of the four 0.2 V
*   segments over 0.2-1.0 V), kvco_7g75_mhz_per_v (from that band's ends, predicted unless simulated), vlock_8g0_v
*   (piecewise linear over the five control points), amp_min_v / amp_max_v (over the 23 transients at the
*   step h, j = 0..22; codes 0 and 31 hold the extremes),
*   amp_8g0_v, icore_ma (vco + coil from VCC, band_8g0 at 0.6 V), worst_vce_v / worst_vcb_v (largest
*   collector-emitter and reverse collector-base voltage of any npn13G2 of the vco cell over every transient
*   at the step h),
*   worst_vbc_fwd_v (largest forward base-collector voltage of the core pair Q1/Q2), min_vce_core_v
*   (smallest VCE of Q1/Q2), worst_lv_v (largest voltage of a varactor node or a bank switch node to VSS,
*   and of a varactor gate to its source/drain), each worst value with its device and point on a line of its
*   own, cin_vctrl_ff (capacitance into vctrl at 1 MHz, band_8g0,
*   0.6 V), feed_pole_mhz (-3 dB frequency of v(vp)/v(vctrl), band_8g0 at 0.6 V), step_corr_ppm,
*   residual_ppm, superpos_err_mhz, npoint_fail (0: with any failed point the post prints no figure, so the
*   rows fail as not measured).
* Run time: 23 transients of 800 steps, the step runs of about 1430 and 2860 (to about 1.79 ns) and one AC
*   run: about 28.4 transients' worth; `signoff sim signoff/ebsampleclock.toml vco --corner tt -j 1` (three
*   temperatures) under /usr/bin/time, 2026-12-20, on 8 cores shared at load 7-14: 18.05 processor-minutes
*   (1077 s user), against 18.25 with 2.0 ns step runs at load 3-9 (the 2 % is inside the load's scatter);
*   slow and fast at 27 C 6.0 and 6.6 minutes (load 14). Of each point's 14 s about 5 s is its operating
*   point (dynamic gmin stepping at every point; docs/notes/vco.md, last section).

.param code=0 vc=0.6
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* ammeter: core current (vco VCC pin and the coil centre tap)
Vmcc vcc vccv 0
* bias cell and the estimated diodes of its unused outputs
Vbe bes 0 {vdd}
Rbe bes ben 1k
Xbias vcc vdd 0 ben ib ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pg bias
XRu1 ib_ota 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
XRu2 ib_div2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
XRu3 ib_tspc 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
XRu4 ib_cp 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
XRpg ib_pg 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
* control and logic drivers
Vct vcts 0 dc {vc} ac 1
Rct vcts vctrl 1k
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rb4 b4s b4 1k

Xcoil vccv 0 lp ln coil
Xvco vccv vdd 0 vctrl b0 b1 b2 b3 b4 en ib lp ln vco
* No .nodeset: each point's operating point is the plain one of the circuit as drawn. The fixed nodeset
* this deck used to carry (ib 1.8, nf 1.02, bias core b 0.80, c 0.87, g 1.42 V: the fast -40 C solution)
* lies 0.08-0.19 V off the solution at 105 C, and with it four points at tt 105 C found no operating point;
* without it the operating points of all 21 distinct points converge at all nine corner and temperature
* points (op sweep of this deck, 2026-12-19; docs/notes/vco.md).
* start-up kick (see header)
Ikick 0 lp PULSE(0 2m 10p 10p 10p 40p)
* loads: the real next stages (see header)
Vsa sas 0 0
Rsa sas samp 1k
Vrs rss 0 {vdd}
Rrs rss rst 1k
Xcspd vcc vdd 0 lp ln samp rst ib_cspd pd_p pd_n cspd
XCpd1 pd_p 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
XCpd2 pd_n 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
Xdiv1 vcc 0 lp ln ib_div1 d4_p d4_n cmldiv2
XCd1 d4_p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
XCd2 d4_n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
* the output buffer on the bias cell's ib_outbuf, driving the converter's 100 ohm and the pads; its enable
* low at the operating point and raised at 50 ps (80 ps edge), so every figure is read with it enabled
* (see header)
Vobe obes 0 PWL(0 0 50p 0 130p {vdd})
Robe obes obe 1k
Xob vcc vdd 0 lp ln obe ib_outbuf ck_p ck_n outbuf
Rld ck_p ck_n 100
Cpdp ck_p 0 150f
Cpdn ck_n 0 150f

.control
* Measurements only: every figure is computed from vco_points.txt and vco_ac.txt by benches/vco_post.py.
set numdgt=10
set width=4000
set height=100000
set nobreak
setplot const
let flo = vector(32)*0
let fhi = vector(32)*0
let fpt = 0
let b8 = -1
let nfail = 0
* the point vectors written to vco_points.txt (columns named as benches/vco_post.py reads them; -1 until run)
let pj = vector(25)*0 - 1
let pcode = vector(25)*0 - 1
let pvctrl = vector(25)*0 - 1
let pstep = vector(25)*0 - 1
let pta = vector(25)*0 - 1
let ptb = vector(25)*0 - 1
let pvmx = vector(25)*0 - 1
let pvmn = vector(25)*0 - 1
let pvmx1 = vector(25)*0 - 1
let pvmn1 = vector(25)*0 - 1
let picc = vector(25)*0 - 1
let vce_q1 = vector(25)*0 - 1
let vce_q2 = vector(25)*0 - 1
let vce_qt1 = vector(25)*0 - 1
let vce_qt2 = vector(25)*0 - 1
let vce_qt3 = vector(25)*0 - 1
let vce_qt4 = vector(25)*0 - 1
let vce_qt5 = vector(25)*0 - 1
let vce_qt6 = vector(25)*0 - 1
let vce_qr = vector(25)*0 - 1
let vce_qf = vector(25)*0 - 1
let vcb_q1 = vector(25)*0 - 1
let vcb_q2 = vector(25)*0 - 1
let vcb_qt = vector(25)*0 - 1
let vcb_qr = vector(25)*0 - 1
let vcb_qf = vector(25)*0 - 1
let fwd_q1 = vector(25)*0 - 1
let fwd_q2 = vector(25)*0 - 1
let vcm_q1 = vector(25)*0 - 1
let vcm_q2 = vector(25)*0 - 1
let lv_vp = vector(25)*0 - 1
let lv_vn = vector(25)*0 - 1
let lv_vghvp = vector(25)*0 - 1
let lv_vghvn = vector(25)*0 - 1
let lv_s0p = vector(25)*0 - 1
let lv_s0n = vector(25)*0 - 1
let lv_s4p = vector(25)*0 - 1
let lv_s4n = vector(25)*0 - 1
* per-point scalars, set from each transient's plot (let const.NAME needs NAME to exist in const)
let s_ta = 0
let s_tb = 0
let s_vmx = 0
let s_vmn = 0
let s_vmx1 = 0
let s_vmn1 = 0
let s_icc = 0
let s_vce_q1 = 0
let s_vce_q2 = 0
let s_vce_qt1 = 0
let s_vce_qt2 = 0
let s_vce_qt3 = 0
let s_vce_qt4 = 0
let s_vce_qt5 = 0
let s_vce_qt6 = 0
let s_vce_qr = 0
let s_vce_qf = 0
let s_vcb_q1 = 0
let s_vcb_q2 = 0
let s_vcb_qt = 0
let s_vcb_qr = 0
let s_vcb_qf = 0
let s_fwd_q1 = 0
let s_fwd_q2 = 0
let s_vcm_q1 = 0
let s_vcm_q2 = 0
let s_lv_vp = 0
let s_lv_vn = 0
let s_lv_vghvp = 0
let s_lv_vghvn = 0
let s_lv_s0p = 0
let s_lv_s0n = 0
let s_lv_s4p = 0
let s_lv_s4n = 0
let hstep = vector(3)
let hstep[0] = 2.5e-12
let hstep[1] = 1.25e-12
let hstep[2] = 0.625e-12
* point table: j = 0..17 the directly simulated codes dcode (one-hot basis 1, 2, 4, 8, 16, code 0, and
* the checks 7, 15, 31) at vctrl 0.2 / 1.0; 18..22 band_8g0 at 0.2, 0.4, 0.6, 0.8, 1.0 V; 23..24 band_8g0
* at 0.6 V with the step halved and quartered
let dcode = vector(9)
let dcode[0] = 0
let dcode[1] = 1
let dcode[2] = 2
let dcode[3] = 4
let dcode[4] = 8
let dcode[5] = 16
let dcode[6] = 7
let dcode[7] = 15
let dcode[8] = 31
let isdir = vector(32)*0
let j = 0
while j lt 25
  setplot const
  let hs = 2.5e-12
  if j lt 18
    let cd = dcode[floor(j/2)]
    let vv = 0.2 + 0.8*(j - 2*floor(j/2))
    let isdir[cd] = 1
  else
    if j eq 18
* --- which band to simulate next: band_8g0 from the bank's superposition in 1/f^2 of the raw frequencies
* (see header); benches/vco_post.py computes it again from the points and fails unless it is this band
      let k = 0
      while k lt 32
        if isdir[k] eq 0
          let ulo = 1/(flo[0]*flo[0])
          let uhi = 1/(fhi[0]*fhi[0])
          let bit = 0
          let wgt = 1
          while bit lt 5
            if floor(k/wgt) - 2*floor(k/(2*wgt)) eq 1
              let ulo = ulo + 1/(flo[wgt]*flo[wgt]) - 1/(flo[0]*flo[0])
              let uhi = uhi + 1/(fhi[wgt]*fhi[wgt]) - 1/(fhi[0]*fhi[0])
            end
            let bit = bit + 1
            let wgt = wgt*2
          end
          let flo[k] = 1/sqrt(ulo)
          let fhi[k] = 1/sqrt(uhi)
        end
        let k = k + 1
      end
      let best = 99
      let k = 0
      while k lt 32
        if flo[k] le 8.0
          if fhi[k] ge 8.0
            let vl = 0.2 + 0.8*(8.0 - flo[k])/(fhi[k] - flo[k])
            if abs(vl - 0.6) lt best
              let best = abs(vl - 0.6)
              let b8 = k
            end
          end
        end
        let k = k + 1
      end
      if b8 lt 0
        let nfail = nfail + 1
        break
      end
    end
    let cd = b8
    let vv = 0.2 + 0.2*(j - 18)
    if j gt 22
      let vv = 0.6
      let hs = hstep[j - 22]
    end
  end
  set cdv = "$&cd"
  set vvv = "$&vv"
  set hsv = "$&hs"
  alterparam code=$cdv
  alterparam vc=$vvv
* run length: 2.0 ns (the amplitude windows); the step runs (j 23, 24) read the frequency only, so they
* stop half a period after point 20's frequency window (its 5th crossing after 1.2 ns, tb), about 1.83 ns
  setplot const
  let tsf = 2.0n
  if j gt 22
    if (pta[20] gt 0) & (ptb[20] gt pta[20])
      let tsf = ptb[20] + 0.5*(ptb[20] - pta[20])/4
    end
  end
  set tsv = "$&tsf"
  destroy all
  reset
  tran $hsv $tsv 0 $hsv
  let ta = -1
  let tb = -1
  let vmx = -1
  let vmn = 1
  let vmx1 = -1
  let vmn1 = 1
  let icc = 0
  let vd = v(lp) - v(ln)
  meas tran ta when vd=0 rise=1 from=1.2n
  meas tran tb when vd=0 rise=5 from=1.2n
  if j gt 22
* the step runs: the swing over the frequency window (the post's check that the point oscillates); the
* amplitude windows, the current and the device voltages are not read (-1): the post takes those from
* the points at the bench's step (j 0..22), of which point 20 is this one's code and control
    meas tran vmx max vd from=1.2n to=$&tsf
    meas tran vmn min vd from=1.2n to=$&tsf
    let const.s_ta = ta
    let const.s_tb = tb
    let const.s_vmx = vmx
    let const.s_vmn = vmn
    let const.s_vmx1 = -1
    let const.s_vmn1 = -1
    let const.s_icc = -1
    let const.s_vce_q1 = -1
    let const.s_vce_q2 = -1
    let const.s_vce_qt1 = -1
    let const.s_vce_qt2 = -1
    let const.s_vce_qt3 = -1
    let const.s_vce_qt4 = -1
    let const.s_vce_qt5 = -1
    let const.s_vce_qt6 = -1
    let const.s_vce_qr = -1
    let const.s_vce_qf = -1
    let const.s_vcb_q1 = -1
    let const.s_vcb_q2 = -1
    let const.s_vcb_qt = -1
    let const.s_vcb_qr = -1
    let const.s_vcb_qf = -1
    let const.s_fwd_q1 = -1
    let const.s_fwd_q2 = -1
    let const.s_vcm_q1 = -1
    let const.s_vcm_q2 = -1
    let const.s_lv_vp = -1
    let const.s_lv_vn = -1
    let const.s_lv_vghvp = -1
    let const.s_lv_vghvn = -1
    let const.s_lv_s0p = -1
    let const.s_lv_s0n = -1
    let const.s_lv_s4p = -1
    let const.s_lv_s4n = -1
  else
    meas tran vmx max vd from=1.5n to=2.0n
    meas tran vmn min vd from=1.5n to=2.0n
    meas tran vmx1 max vd from=1.0n to=1.5n
    meas tran vmn1 min vd from=1.0n to=1.5n
    meas tran icc avg i(vmcc) from=1.5n to=2.0n
    let const.s_ta = ta
    let const.s_tb = tb
    let const.s_vmx = vmx
    let const.s_vmn = vmn
    let const.s_vmx1 = vmx1
    let const.s_vmn1 = vmn1
    let const.s_icc = icc
    let const.s_vce_q1 = vecmax(v(lp) - v(xvco.ce))
    let const.s_vce_q2 = vecmax(v(ln) - v(xvco.ce))
    let const.s_vce_qt1 = vecmax(v(xvco.tx) - v(xvco.et1))
    let const.s_vce_qt2 = vecmax(v(xvco.tx) - v(xvco.et2))
    let const.s_vce_qt3 = vecmax(v(xvco.tx) - v(xvco.et3))
    let const.s_vce_qt4 = vecmax(v(xvco.tx) - v(xvco.et4))
    let const.s_vce_qt5 = vecmax(v(xvco.tx) - v(xvco.et5))
    let const.s_vce_qt6 = vecmax(v(xvco.tx) - v(xvco.et6))
    let const.s_vce_qr = vecmax(v(xvco.cr) - v(xvco.er))
    let const.s_vce_qf = vecmax(v(xvco.cf) - v(xvco.nf))
    let const.s_vcb_q1 = vecmax(v(lp) - v(xvco.bq1))
    let const.s_vcb_q2 = vecmax(v(ln) - v(xvco.bq2))
    let const.s_vcb_qt = vecmax(v(xvco.tx) - v(xvco.nb))
    let const.s_vcb_qr = vecmax(v(xvco.cr) - v(xvco.nf))
    let const.s_vcb_qf = vecmax(v(xvco.cf) - v(ib))
    let const.s_fwd_q1 = vecmax(v(xvco.bq1) - v(lp))
    let const.s_fwd_q2 = vecmax(v(xvco.bq2) - v(ln))
    let const.s_vcm_q1 = vecmin(v(lp) - v(xvco.ce))
    let const.s_vcm_q2 = vecmin(v(ln) - v(xvco.ce))
    let const.s_lv_vp = vecmax(v(xvco.vp))
    let const.s_lv_vn = vecmax(v(xvco.vn))
    let const.s_lv_vghvp = vecmax(v(xvco.vgh) - v(xvco.vp))
    let const.s_lv_vghvn = vecmax(v(xvco.vgh) - v(xvco.vn))
    let const.s_lv_s0p = vecmax(v(xvco.s0p))
    let const.s_lv_s0n = vecmax(v(xvco.s0n))
    let const.s_lv_s4p = vecmax(v(xvco.s4p))
    let const.s_lv_s4n = vecmax(v(xvco.s4n))
  end
  setplot const
  let pj[j] = j
  let pcode[j] = cd
  let pvctrl[j] = vv
  let pstep[j] = hs
  let pta[j] = s_ta
  let ptb[j] = s_tb
  let pvmx[j] = s_vmx
  let pvmn[j] = s_vmn
  let pvmx1[j] = s_vmx1
  let pvmn1[j] = s_vmn1
  let picc[j] = s_icc
  let vce_q1[j] = s_vce_q1
  let vce_q2[j] = s_vce_q2
  let vce_qt1[j] = s_vce_qt1
  let vce_qt2[j] = s_vce_qt2
  let vce_qt3[j] = s_vce_qt3
  let vce_qt4[j] = s_vce_qt4
  let vce_qt5[j] = s_vce_qt5
  let vce_qt6[j] = s_vce_qt6
  let vce_qr[j] = s_vce_qr
  let vce_qf[j] = s_vce_qf
  let vcb_q1[j] = s_vcb_q1
  let vcb_q2[j] = s_vcb_q2
  let vcb_qt[j] = s_vcb_qt
  let vcb_qr[j] = s_vcb_qr
  let vcb_qf[j] = s_vcb_qf
  let fwd_q1[j] = s_fwd_q1
  let fwd_q2[j] = s_fwd_q2
  let vcm_q1[j] = s_vcm_q1
  let vcm_q2[j] = s_vcm_q2
  let lv_vp[j] = s_lv_vp
  let lv_vn[j] = s_lv_vn
  let lv_vghvp[j] = s_lv_vghvp
  let lv_vghvn[j] = s_lv_vghvn
  let lv_s0p[j] = s_lv_s0p
  let lv_s0n[j] = s_lv_s0n
  let lv_s4p[j] = s_lv_s4p
  let lv_s4n[j] = s_lv_s4n
  let fpt = -1
  if (s_ta gt 0) & (s_tb gt s_ta) & (s_vmx gt 0.05)
    let fpt = 4/(s_tb - s_ta)/1e9
  end
  if j lt 18
    if vv lt 0.5
      let flo[cd] = fpt
    else
      let fhi[cd] = fpt
    end
  end
  echo "point j=$&j code=$&cd vctrl=$&vv step=$&hs f_raw_ghz=$&fpt"
  let j = j + 1
end
setplot const
print col pj pcode pvctrl pstep pta ptb pvmx pvmn pvmx1 pvmn1 picc vce_q1 vce_q2 vce_qt1 vce_qt2 vce_qt3 vce_qt4 vce_qt5 vce_qt6 vce_qr vce_qf vcb_q1 vcb_q2 vcb_qt vcb_qr vcb_qf fwd_q1 fwd_q2 vcm_q1 vcm_q2 lv_vp lv_vn lv_vghvp lv_vghvn lv_s0p lv_s0n lv_s4p lv_s4n > vco_points.txt

* --- control input, band_8g0 at 0.6 V: admittance into vctrl and the varactor feed v(vp)/v(vctrl)
set cdv = "$&b8"
alterparam code=$cdv
alterparam vc=0.6
destroy all
reset
ac dec 40 1e6 1e10
let yim = imag(-i(vct)/v(vctrl))
let hfe = mag(v(xvco.vp)/v(vctrl))
wrdata vco_ac.txt yim hfe
.endc
.end
