cspd bench: detector gain and offset of the charge-sampling phase detector against the VCO edge time
* The real refbuf and pulsegen cells make samp and rst from a 250 MHz reference; the cspd cell samples a
* VCO-like 8.0 GHz differential sine; its outputs drive the real ota cell (cells/ota.sch).
*
* Reference: 0..VDD, 100 ps 0-100 % edges, through 50 ohm. It starts high and falls at 0.2 ns, so the
*   first reset phase (about 1 ns after that fall) clears the sampling capacitors before the first
*   sample, taken after the rising edge at 2.2 ns; the held output is read 1.5 ns after that sample.
* VCO: 8.0 GHz sine, common mode VCC, 0.25 V peak each side (0.5 V differential peak), each side
*   through 100 ohm (the tank's source impedance, estimate). Its phase ph (degrees) is swept in 16
*   steps of 22.5 degrees (7.8 ps); each step is a new transient from the operating point (alterparam,
*   reset), so every point is one clean sample of one phase.
* Loads: the ota cell on out_p/out_n (en high, ib 50 uA from a bench source, vctrl held at 0.6 V by a
*   bench source standing in for the loop filter node), plus the estimated wire loads of
*   spice/ebsc_analog.spice (samp, rst, ref_ck 6 fF; ref4 20 fF; pd_p/pd_n 4 fF).
* Bias: 50 uA sourced from VCC into each ib (bench sources standing in for the bias cell's outputs).
*
* Per point: tmid = middle of the samp pulse at the cspd input (midpoint of its VDD/2 crossings);
*   tz = the first rising zero crossing of v(vco_p) - v(vco_n) at the cspd pins after tmid - 62.5 ps;
*   dt = tz - tmid (VCO edge time against the sampling instant, positive = VCO late, in [-T/2, T/2));
*   vh = v(out_p) - v(out_n) at tmid + 1.5 ns (hold phase).
* Prints kpd_mv_per_ps (slope of vh against dt between the two points that bracket the zero crossing of
*   positive slope), offset_ps (dt at that zero crossing, linear interpolation), samp_width_ps,
*   ref_to_samp_ps (ref_in VDD/2 rising crossing to tmid), rst_start_ns / rst_end_ns (rst VDD/2
*   crossings after tmid), vcm_hold_v (output common mode at the read time), vdmax_mv (largest |vh|),
*   icc_cspd_ma (VCC current of the cspd, ib excluded), idd_cspd_ua (its VDD current),
*   idd_refpulse_ma (refbuf + pulsegen VDD current), vce_max_v / vcb_max_v / vbc_fwd_max_v (worst HBT
*   collector-emitter, collector-base and forward base-collector voltage over every point), and
*   cin_ff / rin_kohm (input capacitance and parallel resistance of vco_p at 8 GHz, from .ac, hold state).

.param ph=0
vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}

* reference through 50 ohm
vref rsrc 0 pulse({vdd} 0 0.2n 100p 100p 1.9n 4n)
rref rsrc ref_in 50
xrb VDD 0 ref_in ref_ck ref4 refbuf
xpg VDD 0 ref_ck samp rst pulsegen
xw_refck ref_ck 0 cap_cmim w=1.9u l=1.9u m=1
xw_ref4  ref4   0 cap_cmim w=3.6u l=3.6u m=1
xw_samp  samp   0 cap_cmim w=1.9u l=1.9u m=1
xw_rst   rst    0 cap_cmim w=1.9u l=1.9u m=1

* VCO-like source through 100 ohm per side (ac term: input capacitance only)
vvp vps 0 dc {vcc} ac 1 sin({vcc} 0.25 8e9 0 0 {ph})
vvn vns 0 dc {vcc} sin({vcc} -0.25 8e9 0 0 {ph})
rvp vps vco_p 100
rvn vns vco_n 100

iib VCC ib 50u
xd VCC VDDC 0 vco_p vco_n samp rst ib out_p out_n cspd
xw_pdp out_p 0 cap_cmim w=1.6u l=1.6u m=1
xw_pdn out_n 0 cap_cmim w=1.6u l=1.6u m=1

* next stage: the real OTA
vcco VCCO 0 {vcc}
iibo VCCO ibo 50u
xota VCCO VDD 0 out_p out_n VDD ibo vctrl ota
vctl vctrl 0 0.6

.control
let npts = 16
let dts = vector(npts)
let vhs = vector(npts)
let wds = vector(npts)
let vcms = vector(npts)
let vce_w = -10
let vcb_w = -10
let vbf_w = -10
let k = 0
while k < npts
  let phv = 360 - 22.5 * k
  alterparam ph = $&phv
  reset
  tran 0.5p 4.3n 0 2.5p
  let vhalf = v(VDD)[0] / 2
  meas tran ts1 when v(samp)=$&vhalf rise=1
  meas tran ts2 when v(samp)=$&vhalf fall=1
  let tmid = (ts1 + ts2) / 2
  let tlo = tmid - 62.5p
  let vdf = v(vco_p) - v(vco_n)
  meas tran tz when vdf=0 rise=1 td=$&tlo
  let tread = tmid + 1.5n
  let vdo = v(out_p) - v(out_n)
  let vco = (v(out_p) + v(out_n)) / 2
  meas tran vh find vdo at=$&tread
  meas tran vc find vco at=$&tread
  let dts[k] = tz - tmid
  let vhs[k] = vh
  let wds[k] = ts2 - ts1
  let vcms[k] = vc
* worst HBT voltages over the run (nets of cells/cspd.sch); max(a, b) = (a + b + |a - b|) / 2
* VCE: cascodes, sampling pair, dump pair and its cascode, bias diodes
  let x = vecmax(v(out_p) - v(xd.xp))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
  let x = vecmax(v(out_n) - v(xd.xn))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
  let x = vecmax(v(xd.xp) - v(xd.em))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
  let x = vecmax(v(xd.xn) - v(xd.em))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
  let x = vecmax(v(xd.xd) - v(xd.ed))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
  let x = vecmax(v(xd.vdump) - v(xd.xd))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
  let x = vecmax(v(xd.na) - v(xd.vb1))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
  let x = vecmax(v(xd.vb1) - v(xd.vr))
  let vce_w = (vce_w + x + abs(vce_w - x)) / 2
* VCB (reverse)
  let x = vecmax(v(out_p) - v(xd.na))
  let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
  let x = vecmax(v(out_n) - v(xd.na))
  let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
  let x = vecmax(v(xd.vdump) - v(xd.na))
  let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
  let x = vecmax(v(xd.xp) - v(xd.bp))
  let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
  let x = vecmax(v(xd.xn) - v(xd.bn))
  let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
  let x = vecmax(v(xd.xd) - v(xd.bp))
  let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
  let x = vecmax(v(xd.xd) - v(xd.bn))
  let vcb_w = (vcb_w + x + abs(vcb_w - x)) / 2
* forward base-collector voltage (saturation)
  let x = vecmax(v(xd.bp) - v(xd.xp))
  let vbf_w = (vbf_w + x + abs(vbf_w - x)) / 2
  let x = vecmax(v(xd.bn) - v(xd.xn))
  let vbf_w = (vbf_w + x + abs(vbf_w - x)) / 2
  let x = vecmax(v(xd.bp) - v(xd.xd))
  let vbf_w = (vbf_w + x + abs(vbf_w - x)) / 2
  let x = vecmax(v(xd.bn) - v(xd.xd))
  let vbf_w = (vbf_w + x + abs(vbf_w - x)) / 2
  let x = vecmax(v(xd.na) - v(out_p))
  let vbf_w = (vbf_w + x + abs(vbf_w - x)) / 2
  let x = vecmax(v(xd.na) - v(out_n))
  let vbf_w = (vbf_w + x + abs(vbf_w - x)) / 2
  let x = vecmax(v(xd.na) - v(xd.vdump))
  let vbf_w = (vbf_w + x + abs(vbf_w - x)) / 2
  let dtk = dts[k]
  let vhk = vhs[k]
  echo "point $&k ph $&phv dt $&dtk vh $&vhk"
  let k = k + 1
end
* timing and currents, from the last point's run
meas tran tref when v(ref_in)=$&vhalf rise=1
meas tran tr1 when v(rst)=$&vhalf rise=1
meas tran tr2 when v(rst)=$&vhalf fall=1
let ref_to_samp_ps = (tmid - tref) * 1e12
let rst_start_ns = (tr1 + 4n - tmid) * 1e9
let rst_end_ns = (tr2 + 4n - tmid) * 1e9
let tc0 = tmid - 2n
meas tran icc avg i(vcc) from=$&tc0 to=$&tmid
meas tran iddc avg i(vddc) from=$&tc0 to=$&tmid
meas tran idd avg i(vdd) from=$&tc0 to=$&tmid
let icc_cspd_ma = -1000 * icc - 0.05
let idd_cspd_ua = -1e6 * iddc
let idd_refpulse_ma = -1000 * idd
* zero crossing of positive slope (dt rises with k except at one wrap)
let kpd = 0
let off = 0
let nz = 0
let k = 0
while k < npts - 1
  let k1 = k + 1
  if dts[k1] > dts[k]
    if vhs[k] < 0
      if vhs[k1] >= 0
        let kpd = (vhs[k1] - vhs[k]) / (dts[k1] - dts[k])
        let off = dts[k] - vhs[k] / kpd
        let nz = nz + 1
      end
    end
  end
  let k = k + 1
end
let kpd_mv_per_ps = kpd * 1e-9
let offset_ps = off * 1e12
let samp_width_ps = mean(wds) * 1e12
let vcm_hold_v = mean(vcms)
let vdmax_mv = 1000 * vecmax(abs(vhs))
let vce_max_v = vce_w
let vcb_max_v = vcb_w
let vbc_fwd_max_v = vbf_w
if nz = 1
  echo "kpd_mv_per_ps = $&kpd_mv_per_ps"
  echo "offset_ps = $&offset_ps"
else
  echo "no single zero crossing of positive slope found: nz = $&nz"
end
echo "samp_width_ps = $&samp_width_ps"
echo "ref_to_samp_ps = $&ref_to_samp_ps"
echo "rst_start_ns = $&rst_start_ns"
echo "rst_end_ns = $&rst_end_ns"
echo "vcm_hold_v = $&vcm_hold_v"
echo "vdmax_mv = $&vdmax_mv"
echo "icc_cspd_ma = $&icc_cspd_ma"
echo "idd_cspd_ua = $&idd_cspd_ua"
echo "idd_refpulse_ma = $&idd_refpulse_ma"
echo "vce_max_v = $&vce_max_v"
echo "vcb_max_v = $&vcb_max_v"
echo "vbc_fwd_max_v = $&vbc_fwd_max_v"
* input admittance of vco_p at 8 GHz (operating point: hold state, dump pair on)
ac lin 1 8e9 8e9
let yin = (1 - v(vco_p)) / 100 / v(vco_p)
let cin_ff = imag(yin) / (2 * pi * 8e9) * 1e15
let rin_kohm = 1 / real(yin) / 1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc
.end
