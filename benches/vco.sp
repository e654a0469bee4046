ebsampleclock vco bench: tuning range, band overlap, Kvco, amplitude and HBT voltages of vco + coil (schematic)
* What it runs: the vco cell with the coil pi model on lp/ln, at the corner's {vcc}/{vdd} and temperature
* (signoff supplies models, .temp, vcc, vdd). Every band code 0..31 at vctrl = 0.2 V and 1.0 V (the
* control range at every corner: the OTA's output range stated in docs/design.md), then the bands that hold
* 8.0 GHz and 7.75 GHz nearest to mid control again at vctrl = 0.4, 0.6, 0.8 V for Kvco and the lock voltage.
* Each point is a 2.4 ns transient (trap, tmax 2.5 ps = 50 steps per 8 GHz cycle), started by .ic on lp/ln
* (30 mV either side of VCC, so about 19 mA in each coil half: near the steady-state tank current);
* frequency from 8 periods of rising zero crossings of v(lp)-v(ln) after 1.0 ns, amplitude (differential
* peak) from 1.4 to 2.4 ns (the frequency measured from 1.2 ns and from 2.4 ns of a 4 ns run agree within
* 0.5 MHz at tt).
* Sources: vctrl through 1 kohm (the OTA's output), b0..b4 and en at 0/VDD through 1 kohm (logic drivers).
* Bias current: the bias cell (cells/bias.sch), en at VDD through 1 kohm; its ib_vco output feeds the vco.
*   Its other outputs (and ib_outbuf, see the outbuf estimate below) sink into rppd of 16 kohm to VSS (about 0.8 V, inside the consumers' 0.4-1.0 V pin
*   range): ESTIMATE of those consumers' diodes, flagged.
* Loads: the real next stages on lp/ln, each fed by its own bias output:
*   cspd (cells/cspd.sch) with samp low and rst high (static reset: its input always sees the dump pair),
*     out_p/out_n on 10 fF cap_cmim (ESTIMATE of the OTA input, flagged);
*   cmldiv2 (cells/cmldiv2.sch, the first divider) dividing the tank, out_p/out_n on 20 fF cap_cmim (ESTIMATE
*     of the second divider's input, flagged);
*   outbuf input: ESTIMATE, flagged: cap_cmim of 16 fF per side (3.2 x 3.2 um; the outbuf header gives about
*     15 fF per side: 100 fF in series with its input base). The outbuf cell itself is left out because with it
*     the operating point failed at fast (-40, 27, 105 C) and at slow 105 C (gmin and source stepping both fail,
*     also with the outbuf alone on an ideal 50 uA and lp/ln at VCC); see docs/notes/vco.md.
* Figures: fmin_ghz (lowest f over all codes at vctrl 0.2), fmax_ghz (highest f at vctrl 1.0),
*   overlap_min_mhz = min over k of f(k+1, 1.0) - f(k, 0.2) (code 0 is the highest band), band_8g0,
*   band_7g75 (code whose linear lock estimate is nearest vctrl 0.6), kvco_mhz_per_v_b<code> and
*   kvco_8g0_mhz_per_v / kvco_7g75_mhz_per_v ((f(0.8)-f(0.4))/0.4 V), vlock_8g0_v / vlock_7g75_v (piecewise
*   linear over the five control points), amp_min_v / amp_max_v (over all 64 points), amp_8g0_v,
*   icore_ma (vco + coil from VCC, band_8g0 at 0.6 V), worst_vce_v / worst_vcb_v (largest collector-emitter
*   and collector-base voltage of any npn13G2 over every transient), worst_lv_v (largest voltage of a
*   varactor node or a bank switch node to VSS, and of a varactor gate to its source/drain), cin_vctrl_ff
*   (small-signal capacitance into vctrl at 1 MHz, code 0, 0.6 V), npoint_fail (points whose measurement failed; any failure
*   also forces fmin_ghz = 99, fmax_ghz = 0, overlap_min_mhz = -999).

.param code=0 vc=0.6
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* ammeter: core current (vco VCC pin and the coil centre tap)
Vmcc vcc vccv 0
* bias cell and the estimated diodes of its unused outputs
Vbe bes 0 {vdd}
Rbe bes ben 1k
Xbias vcc vdd 0 ben ib ib_cspd ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp bias
XRu1 ib_ota 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
XRu2 ib_div2 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
XRu3 ib_tspc 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
XRu4 ib_cp 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0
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
XCobp lp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
XCobn ln 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
XRu5 ib_outbuf 0 0 rppd w=1e-6 l=61.3e-6 m=1 b=0

.ic v(lp)={vcc+0.03} v(ln)={vcc-0.03}

.control
setplot const
let flo = vector(32)*0
let fhi = vector(32)*0
let amin = 99
let amax = 0
let wvce = 0
let wvcb = 0
let wlv = 0
let nfail = 0
let fpt = 0
let apt = 0
let ipt = 0
let cin = 0

* --- one point: code and vctrl given; leaves const.fpt (GHz, -1 if failed), const.apt, const.ipt

foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach v 0.2 1.0
    alterparam code=$cd
    alterparam vc=$v
    reset
    tran 2.5p 2.4n
    let ta = -1
    let tb = -1
    let vmx = -1
    let vmn = 1
    let icc = 0
    meas tran ta when v(lp)=v(ln) rise=1 from=1.0n
    meas tran tb when v(lp)=v(ln) rise=9 from=1.0n
    let vd = v(lp) - v(ln)
    meas tran vmx max vd from=1.4n to=2.4n
    meas tran vmn min vd from=1.4n to=2.4n
    meas tran icc avg i(vmcc) from=1.4n to=2.4n
    let ok = (ta gt 0) & (tb gt ta) & (vmx gt 0.05)
    let vce = vecmax(v(lp) - v(xvco.ce))
    let vce = max(vce, vecmax(v(ln) - v(xvco.ce)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et1)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et2)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et3)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et4)))
    let vce = max(vce, vecmax(v(ib) - v(xvco.er)))
    let vcb = vecmax(v(lp) - v(ln))
    let vcb = max(vcb, vecmax(v(ln) - v(lp)))
    let vcb = max(vcb, vecmax(v(xvco.tx) - v(xvco.nb)))
    let vlv = max(vecmax(v(xvco.vp)), vecmax(v(xvco.vn)))
    let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vp)))
    let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vn)))
    let vlv = max(vlv, vecmax(v(xvco.s0p)))
    let vlv = max(vlv, vecmax(v(xvco.s0n)))
    let vlv = max(vlv, vecmax(v(xvco.s4p)))
    let vlv = max(vlv, vecmax(v(xvco.s4n)))
    if ok
      let const.fpt = 8/(tb - ta)/1e9
    else
      let const.fpt = -1
      let const.nfail = const.nfail + 1
    end
    let const.apt = (vmx - vmn)/2
    let const.ipt = icc*1000
    let const.amin = min(const.amin, const.apt)
    let const.amax = max(const.amax, const.apt)
    let const.wvce = max(const.wvce, vce)
    let const.wvcb = max(const.wvcb, vcb)
    let const.wlv = max(const.wlv, vlv)
    if $v lt 0.5
      let const.flo[$cd] = const.fpt
    else
      let const.fhi[$cd] = const.fpt
    end
  end
end

* --- small-signal input capacitance of vctrl at 1 MHz (code 0, vctrl 0.6, at the DC operating point)
alterparam code=0
alterparam vc=0.6
reset
ac lin 1 1e6 1e6
let yin = -i(vct)/v(vctrl)
let const.cin = imag(yin)/(2*pi*1e6)*1e15
setplot const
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
* --- bands for 8.0 and 7.75 GHz: linear lock estimate nearest mid control
let tgt = vector(2)
let tgt[0] = 8.0
let tgt[1] = 7.75
let bsel = vector(2)*0 - 1
let j = 0
while j lt 2
  let best = 99
  let k = 0
  while k lt 32
    if flo[k] le tgt[j]
      if fhi[k] ge tgt[j]
        let vl = 0.2 + 0.8*(tgt[j] - flo[k])/(fhi[k] - flo[k])
        if abs(vl - 0.6) lt best
          let best = abs(vl - 0.6)
          let bsel[j] = k
        end
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
let b8 = bsel[0]
let b775 = bsel[1]
set b8v = "$&b8"
set b775v = "$&b775"
let fb8 = vector(5)*0
let fb775 = vector(5)*0
let ab8 = 0
let ib8 = 0

if b8 ge 0
  let fb8[0] = flo[b8]
  let fb8[4] = fhi[b8]
  let m = 1
  foreach v 0.4 0.6 0.8
    alterparam code=$b8v
    alterparam vc=$v
    reset
    tran 2.5p 2.4n
    let ta = -1
    let tb = -1
    let vmx = -1
    let vmn = 1
    let icc = 0
    meas tran ta when v(lp)=v(ln) rise=1 from=1.0n
    meas tran tb when v(lp)=v(ln) rise=9 from=1.0n
    let vd = v(lp) - v(ln)
    meas tran vmx max vd from=1.4n to=2.4n
    meas tran vmn min vd from=1.4n to=2.4n
    meas tran icc avg i(vmcc) from=1.4n to=2.4n
    let ok = (ta gt 0) & (tb gt ta) & (vmx gt 0.05)
    let vce = vecmax(v(lp) - v(xvco.ce))
    let vce = max(vce, vecmax(v(ln) - v(xvco.ce)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et1)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et2)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et3)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et4)))
    let vce = max(vce, vecmax(v(ib) - v(xvco.er)))
    let vcb = vecmax(v(lp) - v(ln))
    let vcb = max(vcb, vecmax(v(ln) - v(lp)))
    let vcb = max(vcb, vecmax(v(xvco.tx) - v(xvco.nb)))
    let vlv = max(vecmax(v(xvco.vp)), vecmax(v(xvco.vn)))
    let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vp)))
    let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vn)))
    let vlv = max(vlv, vecmax(v(xvco.s0p)))
    let vlv = max(vlv, vecmax(v(xvco.s0n)))
    let vlv = max(vlv, vecmax(v(xvco.s4p)))
    let vlv = max(vlv, vecmax(v(xvco.s4n)))
    if ok
      let const.fpt = 8/(tb - ta)/1e9
    else
      let const.fpt = -1
      let const.nfail = const.nfail + 1
    end
    let const.apt = (vmx - vmn)/2
    let const.ipt = icc*1000
    let const.amin = min(const.amin, const.apt)
    let const.amax = max(const.amax, const.apt)
    let const.wvce = max(const.wvce, vce)
    let const.wvcb = max(const.wvcb, vcb)
    let const.wlv = max(const.wlv, vlv)
    setplot const
    let fb8[m] = fpt
    if m eq 2
      let ab8 = apt
      let ib8 = ipt
    end
    let m = m + 1
  end
end
if b775 ge 0
  let fb775[0] = flo[b775]
  let fb775[4] = fhi[b775]
  let m = 1
  foreach v 0.4 0.6 0.8
    alterparam code=$b775v
    alterparam vc=$v
    reset
    tran 2.5p 2.4n
    let ta = -1
    let tb = -1
    let vmx = -1
    let vmn = 1
    let icc = 0
    meas tran ta when v(lp)=v(ln) rise=1 from=1.0n
    meas tran tb when v(lp)=v(ln) rise=9 from=1.0n
    let vd = v(lp) - v(ln)
    meas tran vmx max vd from=1.4n to=2.4n
    meas tran vmn min vd from=1.4n to=2.4n
    meas tran icc avg i(vmcc) from=1.4n to=2.4n
    let ok = (ta gt 0) & (tb gt ta) & (vmx gt 0.05)
    let vce = vecmax(v(lp) - v(xvco.ce))
    let vce = max(vce, vecmax(v(ln) - v(xvco.ce)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et1)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et2)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et3)))
    let vce = max(vce, vecmax(v(xvco.tx) - v(xvco.et4)))
    let vce = max(vce, vecmax(v(ib) - v(xvco.er)))
    let vcb = vecmax(v(lp) - v(ln))
    let vcb = max(vcb, vecmax(v(ln) - v(lp)))
    let vcb = max(vcb, vecmax(v(xvco.tx) - v(xvco.nb)))
    let vlv = max(vecmax(v(xvco.vp)), vecmax(v(xvco.vn)))
    let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vp)))
    let vlv = max(vlv, vecmax(v(xvco.vgh) - v(xvco.vn)))
    let vlv = max(vlv, vecmax(v(xvco.s0p)))
    let vlv = max(vlv, vecmax(v(xvco.s0n)))
    let vlv = max(vlv, vecmax(v(xvco.s4p)))
    let vlv = max(vlv, vecmax(v(xvco.s4n)))
    if ok
      let const.fpt = 8/(tb - ta)/1e9
    else
      let const.fpt = -1
      let const.nfail = const.nfail + 1
    end
    let const.apt = (vmx - vmn)/2
    let const.ipt = icc*1000
    let const.amin = min(const.amin, const.apt)
    let const.amax = max(const.amax, const.apt)
    let const.wvce = max(const.wvce, vce)
    let const.wvcb = max(const.wvcb, vcb)
    let const.wlv = max(const.wlv, vlv)
    setplot const
    let fb775[m] = fpt
    let m = m + 1
  end
end

setplot const
* --- lock voltage: piecewise linear over vctrl = 0.2 .. 1.0 in 0.2 V steps
let vgrid = vector(5)*0.2 + 0.2
let vl8 = -1
let vl775 = -1
let k = 0
while k lt 4
  if fb8[k] le 8.0
    if fb8[k+1] ge 8.0
      let vl8 = vgrid[k] + 0.2*(8.0 - fb8[k])/(fb8[k+1] - fb8[k])
    end
  end
  if fb775[k] le 7.75
    if fb775[k+1] ge 7.75
      let vl775 = vgrid[k] + 0.2*(7.75 - fb775[k])/(fb775[k+1] - fb775[k])
    end
  end
  let k = k + 1
end
let kv8 = (fb8[3] - fb8[1])/0.4*1000
let kv775 = (fb775[3] - fb775[1])/0.4*1000
if b8 lt 0
  let nfail = nfail + 1
end
if b775 lt 0
  let nfail = nfail + 1
end
if nfail gt 0
  let fmin = 99
  let fmax = 0
  let ovl = -999
end
echo "vctrl_low_v = 0.2"
echo "vctrl_high_v = 1.0"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_mhz = $&ovl"
echo "band_8g0 = $&b8"
echo "band_7g75 = $&b775"
echo "kvco_mhz_per_v_b$b8v = $&kv8"
echo "kvco_mhz_per_v_b$b775v = $&kv775"
echo "kvco_8g0_mhz_per_v = $&kv8"
echo "kvco_7g75_mhz_per_v = $&kv775"
echo "vlock_8g0_v = $&vl8"
echo "vlock_7g75_v = $&vl775"
echo "amp_min_v = $&amin"
echo "amp_max_v = $&amax"
echo "amp_8g0_v = $&ab8"
echo "icore_ma = $&ib8"
echo "worst_vce_v = $&wvce"
echo "worst_vcb_v = $&wvcb"
echo "worst_lv_v = $&wlv"
echo "cin_vctrl_ff = $&cin"
echo "npoint_fail = $&nfail"
print flo fhi
print fb8 fb775
.endc
.end
