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
* 2.5 ps (50 steps per 8 GHz cycle).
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
* Bias current: the bias cell (cells/bias.sch), en at VDD through 1 kohm; its ib_vco output feeds the vco.
*   Its other outputs sink into rppd of 16 kohm to VSS (about 0.8 V, inside the consumers' pin range):
*   ESTIMATE of those consumers' diodes, flagged.
* Loads: the real next stages on lp/ln, each fed by its own bias output:
*   cspd (cells/cspd.sch) with samp low and rst high (static reset: its input always sees the dump pair),
*     out_p/out_n on 10 fF cap_cmim (ESTIMATE of the OTA input, flagged);
*   cmldiv2 (cells/cmldiv2.sch, the first divider) dividing the tank, out_p/out_n on 20 fF cap_cmim
*     (ESTIMATE of the second divider's input, flagged);
*   outbuf input: ESTIMATE, flagged: cap_cmim of 16 fF per side (3.2 x 3.2 um; the outbuf header gives
*     about 15 fF per side). The outbuf cell is left out while it has no DC operating point at fast
*     (docs/notes/vco.md); it goes back on lp/ln as Xob (line below, commented) once it converges.
* Figures: fmin_ghz (lowest f over all codes at vctrl 0.2), fmax_ghz (highest f at vctrl 1.0),
*   overlap_min_mhz = min over k of f(k+1, 1.0) - f(k, 0.2) (code 0 is the highest band), band_8g0,
*   band_7g75 (code whose linear lock estimate is nearest vctrl 0.6), kvco_8g0_mhz_per_v
*   ((f(0.8)-f(0.4))/0.4 V), kvco_8g0_min/max_mhz_per_v (smallest/largest slope of the four 0.2 V
*   segments over 0.2-1.0 V), kvco_7g75_mhz_per_v (from that band's 0.2 and 1.0 V points, predicted unless simulated), vlock_8g0_v
*   (piecewise linear over the five control points), amp_min_v / amp_max_v (over all 25 transients; codes 0 and 31 hold the extremes),
*   amp_8g0_v, icore_ma (vco + coil from VCC, band_8g0 at 0.6 V), worst_vce_v / worst_vcb_v (largest
*   collector-emitter and reverse collector-base voltage of any npn13G2 of the vco cell over every transient),
*   worst_vbc_fwd_v (largest forward base-collector voltage of the core pair Q1/Q2), min_vce_core_v
*   (smallest VCE of Q1/Q2), worst_lv_v (largest voltage of a varactor node or a bank switch node to VSS,
*   and of a varactor gate to its source/drain), cin_vctrl_ff (capacitance into vctrl at 1 MHz, band_8g0,
*   0.6 V), feed_pole_mhz (-3 dB frequency of v(vp)/v(vctrl), band_8g0 at 0.6 V), npoint_fail (points whose
*   measurement failed; after any failure fmin_ghz, fmax_ghz and overlap_min_mhz are not printed, so their
*   rows fail as not measured).
* Run time: 25 transients of 800 steps (two of them 1600 and 3200) and one AC run: about 29 transients'
*   worth, 1.6 to 2.4 minutes per corner and temperature on one core, two runs side by side on a loaded
*   machine (signoff sim ... vco --corner tt, slow, fast, 2026-12-19: 99-140 s), up to 8 minutes by load.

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
* outbuf input ESTIMATE (see header); the real cell, once it converges:
* Xob vcc vdd 0 lp ln obe ib_outbuf ck_p ck_n outbuf
XCobp lp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
XCobn ln 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
XRu5 ib_outbuf 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0

.control
setplot const
let flo = vector(32)*0
let fhi = vector(32)*0
let fb8 = vector(5)*0
let fst = vector(3)*0
let fpt = 0
let apt = 0
let apt1 = 0
let ipt = 0
let vce = 0
let vcb = 0
let vfw = 0
let vcm = 0
let vlv = 0
let cin = 0
let fpl = -1
let amin = 99
let amax = 0
let aset = 0
let wvce = 0
let wvcb = 0
let wfwd = 0
let mvce = 99
let wlv = 0
let nfail = 0
let b8 = -1
let ab8 = 0
let ib8 = 0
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
let sperr = 0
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
* --- the other codes from the bank's superposition in 1/f^2 (see header), then band_8g0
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
* prediction error at the check codes 7, 15, 31 (simulated, not in the basis)
      let k = 6
      while k lt 9
        let c = dcode[k]
        let ulo = 1/(flo[0]*flo[0])
        let uhi = 1/(fhi[0]*fhi[0])
        let bit = 0
        let wgt = 1
        while bit lt 5
          if floor(c/wgt) - 2*floor(c/(2*wgt)) eq 1
            let ulo = ulo + 1/(flo[wgt]*flo[wgt]) - 1/(flo[0]*flo[0])
            let uhi = uhi + 1/(fhi[wgt]*fhi[wgt]) - 1/(fhi[0]*fhi[0])
          end
          let bit = bit + 1
          let wgt = wgt*2
        end
        let sperr = max(sperr, abs(1/sqrt(ulo) - flo[c])*1000)
        let sperr = max(sperr, abs(1/sqrt(uhi) - fhi[c])*1000)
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
  reset
  tran $hsv 2.0n 0 $hsv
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
  meas tran vmx max vd from=1.5n to=2.0n
  meas tran vmn min vd from=1.5n to=2.0n
  meas tran vmx1 max vd from=1.0n to=1.5n
  meas tran vmn1 min vd from=1.0n to=1.5n
  meas tran icc avg i(vmcc) from=1.5n to=2.0n
  let ok = (ta gt 0) & (tb gt ta) & (vmx gt 0.05)
  let vce = vecmax(v(lp) - v(xvco.ce))
  let vce = max(vce, vecmax(v(ln) - v(xvco.ce)))
  let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et1)))
  let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et2)))
  let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et3)))
  let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et4)))
  let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et5)))
  let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et6)))
  let vce = max(vce, vecmax(v(xvco.cr) - v(xvco.er)))
  let vce = max(vce, vecmax(v(xvco.cf) - v(xvco.nf)))
  let vcb = vecmax(v(lp) - v(xvco.bq1))
  let vcb = max(vcb, vecmax(v(ln) - v(xvco.bq2)))
  let vcb = max(vcb, vecmax(v(xvco.tx) - v(xvco.nb)))
  let vcb = max(vcb, vecmax(v(xvco.cr) - v(xvco.nf)))
  let vcb = max(vcb, vecmax(v(xvco.cf) - v(ib)))
  let vfw = max(vecmax(v(xvco.bq1) - v(lp)), vecmax(v(xvco.bq2) - v(ln)))
  let vcm = min(vecmin(v(lp) - v(xvco.ce)), vecmin(v(ln) - v(xvco.ce)))
  let vlv = max(vecmax(v(xvco.vp)), vecmax(v(xvco.vn)))
  let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vp)))
  let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vn)))
  let vlv = max(vlv, vecmax(v(xvco.s0p)))
  let vlv = max(vlv, vecmax(v(xvco.s0n)))
  let vlv = max(vlv, vecmax(v(xvco.s4p)))
  let vlv = max(vlv, vecmax(v(xvco.s4n)))
  let const.fpt = -1
  if ok
    let const.fpt = 4/(tb - ta)/1e9
  else
    let const.nfail = const.nfail + 1
  end
  let const.apt = (vmx - vmn)/2
  let const.apt1 = (vmx1 - vmn1)/2
  let const.ipt = icc*1000
  let const.vce = vce
  let const.vcb = vcb
  let const.vfw = vfw
  let const.vcm = vcm
  let const.vlv = vlv
  setplot const
  let amin = min(amin, apt)
  let amax = max(amax, apt)
  let aset = max(aset, abs(apt - apt1)/apt*100)
  let wvce = max(wvce, vce)
  let wvcb = max(wvcb, vcb)
  let wfwd = max(wfwd, vfw)
  let mvce = min(mvce, vcm)
  let wlv = max(wlv, vlv)
  if j lt 18
    if vv lt 0.5
      let flo[cd] = fpt
    else
      let fhi[cd] = fpt
    end
  else
    if j lt 23
      let fb8[j - 18] = fpt
      if j eq 20
        let fst[0] = fpt
        let ab8 = apt
        let ib8 = ipt
      end
    else
      let fst[j - 22] = fpt
    end
  end
  echo "point j=$&j code=$&cd vctrl=$&vv step=$&hs f_raw_ghz=$&fpt amp_v=$&apt icc_ma=$&ipt"
  let j = j + 1
end

setplot const
* --- numerical error of the step (see header)
let f0 = fst[2] + (fst[2] - fst[1])/3
let f0b = fst[1] + (fst[1] - fst[0])/3
let cst = (f0/fst[0] - 1)/(fst[0]*fst[0])
let stepc = (f0/fst[0] - 1)*1e6
let resid = abs(f0 - f0b)/f0*1e6
if (fst[0] le 0) | (fst[1] le 0) | (fst[2] le 0)
  let nfail = nfail + 1
  let cst = 0
  let resid = 1e6
end
let flo = flo*(1 + cst*flo*flo)
let fhi = fhi*(1 + cst*fhi*fhi)
let fb8 = fb8*(1 + cst*fb8*fb8)
let flo[b8] = fb8[0]
let fhi[b8] = fb8[4]

* --- control input: capacitance at 1 MHz and the varactor feed pole, band_8g0 at 0.6 V
set cdv = "$&b8"
alterparam code=$cdv
alterparam vc=0.6
reset
ac dec 40 1e6 1e10
let yin = -i(vct)/v(vctrl)
let cinv = imag(yin)/(2*pi*frequency)*1e15
let hfe = mag(v(xvco.vp)/v(vctrl))
let hf0 = hfe[0]
let fpole = -1
let k = 1
while k lt length(hfe)
  if fpole lt 0
    if hfe[k] lt 0.7071*hf0
      let fpole = (real(frequency[k-1]) + (real(frequency[k]) - real(frequency[k-1]))*(hfe[k-1] - 0.7071*hf0)/(hfe[k-1] - hfe[k]))/1e6
    end
  end
  let k = k + 1
end
let const.cin = real(cinv[0])
let const.fpl = fpole
setplot const
if fpl lt 0
  let nfail = nfail + 1
end

* --- figures over the band table
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let ovl = 1e9
let k = 0
while k lt 31
  let o = (fhi[k+1] - flo[k])*1000
  if o lt ovl
    let ovl = o
  end
  let k = k + 1
end
* band for 7.75 GHz: linear lock estimate nearest mid control
let b775 = -1
let best = 99
let k = 0
while k lt 32
  if flo[k] le 7.75
    if fhi[k] ge 7.75
      let vl = 0.2 + 0.8*(7.75 - flo[k])/(fhi[k] - flo[k])
      if abs(vl - 0.6) lt best
        let best = abs(vl - 0.6)
        let b775 = k
      end
    end
  end
  let k = k + 1
end
let kv775 = 0
if b775 ge 0
  let kv775 = (fhi[b775] - flo[b775])/0.8*1000
else
  let nfail = nfail + 1
end
* lock voltage and Kvco of band_8g0 over vctrl = 0.2 .. 1.0 in 0.2 V steps
let vgrid = vector(5)*0.2 + 0.2
let vl8 = -1
let kvmin = 1e9
let kvmax = -1e9
let k = 0
while k lt 4
  let sl = (fb8[k+1] - fb8[k])/0.2*1000
  let kvmin = min(kvmin, sl)
  let kvmax = max(kvmax, sl)
  if fb8[k] le 8.0
    if fb8[k+1] ge 8.0
      let vl8 = vgrid[k] + 0.2*(8.0 - fb8[k])/(fb8[k+1] - fb8[k])
    end
  end
  let k = k + 1
end
let kv8 = (fb8[3] - fb8[1])/0.4*1000
echo "vctrl_low_v = 0.2"
echo "vctrl_high_v = 1.0"
if nfail eq 0
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_min_mhz = $&ovl"
end
echo "band_8g0 = $&b8"
echo "band_7g75 = $&b775"
echo "kvco_8g0_mhz_per_v = $&kv8"
echo "kvco_8g0_min_mhz_per_v = $&kvmin"
echo "kvco_8g0_max_mhz_per_v = $&kvmax"
echo "kvco_7g75_mhz_per_v = $&kv775"
echo "vlock_8g0_v = $&vl8"
echo "amp_min_v = $&amin"
echo "amp_max_v = $&amax"
echo "amp_8g0_v = $&ab8"
echo "amp_settle_pct = $&aset"
echo "icore_ma = $&ib8"
echo "worst_vce_v = $&wvce"
echo "worst_vcb_v = $&wvcb"
echo "worst_vbc_fwd_v = $&wfwd"
echo "min_vce_core_v = $&mvce"
echo "worst_lv_v = $&wlv"
echo "cin_vctrl_ff = $&cin"
echo "feed_pole_mhz = $&fpl"
echo "step_corr_ppm = $&stepc"
echo "residual_ppm = $&resid"
echo "superpos_err_mhz = $&sperr"
echo "npoint_fail = $&nfail"
print flo fhi
print fb8 fst
.endc
.end
