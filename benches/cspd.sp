cspd bench: detector gain, offset and hold share of the charge-sampling phase detector against the VCO edge time
* The real bias cell feeds the detector (ib_cspd) and the pulse generator's window current (ib_pg); the
* real refbuf and pulsegen cells make samp and rst from a 250 MHz reference; the cspd cell samples a
* VCO-like 8.0 GHz differential sine.
*
* Reference: 0..VDD, 100 ps 0-100 % edges, through 50 ohm, period 4 ns; the deck starts from the
*   operating point with the reference low (the loop's static state) and the reference rises at 0.2 ns:
*   the reset phase at that edge clears the sampling capacitors, the sample follows about 1 ns later
*   (1.5 ns at slow), and the held output is read 0.8 ns after the middle of the sample.
* VCO: 8.0 GHz sine, common mode VCC (the tank's), vamp = 0.3 V peak each side (0.6 V differential
*   peak), each side through 175 ohm (350 ohm differential, the tank's source impedance, estimate); the
*   cspd couples it to its bases through its own capacitors (AC coupled). Its phase ph (degrees) is swept
*   in two stages, each point a new transient from the operating point (alterparam, reset), so every
*   point is one clean sample of one phase: 3 coarse points 120 degrees (41.7 ps) apart over the whole
*   period, to which a sine a + b cos + c sin of the edge time is fitted (as the model bench's detector
*   deck does, benches/model_fit.py sine_zero), put the zero crossing of positive slope (the coarse zero);
*   7 fine points are then placed at that coarse zero plus -10, -6, -3, 0, 3, 6 and 10 ps (the lock
*   point's neighbourhood: 3 ps apart over the +-3 ps of the gain's window, to +-10 ps for kpd_min), and
*   the lock point is read from the fine points alone. The coarse zero only places the fine points: on
*   the sign-off run's 15-point curves of 2026-12-20 (tt, slow, fast and eight samples at tt) a 3-point sine
*   misses the lock point by -3.3 to +4.0 ps over all placements of the coarse points (4 points: -3.1
*   to +3.9), and a cubic spline through those curves reads the gain within 0.65 % and the offset within
*   0.04 ps wherever the fine points fall by up to 3 ps (docs/notes/cspd.md, last section). The former
*   8 coarse points 45 degrees apart (linear interpolation) cost 5 transients more; 12 coarse and 11
*   fine points, 1.5 ps apart, read the same gain within 1.1 % and the same offset within 0.01 ps at tt,
*   slow and fast in the runs of 2026-12-20 (docs/notes/cspd.md), at 1.5x the cost of 8 and 7.
* Run lengths: only as long as the readings need. The first coarse point runs 2.8 ns (the read time is
*   about 1.8 ns at fast, 2.2 ns at tt, 2.7 ns at slow); its sample sets the end of every other point, its read
*   time + 25 ps (the sample instant moves by under 1 ps with the phase; a point read after its run's end
*   voids the reading), and of the last fine point, which runs on to that sample + 4.5 ns + 25 ps (the
*   current window and the next sample) and gives the timing, hold-share, residual and current figures
*   after the sweep, in place of a run of its own. The worst HBT voltages of every point are read over
*   the same window, from the start to the first point's read time + 25 ps.
* Loads: the OTA's input capacitance as a cap_cmim estimate on each output (150 fF: the present ota
*   cell measured 146-157 fF at 100 MHz over tt/slow/fast in a hand run, in-phase input; the OTA is
*   being repaired, so this stays an estimate and is not the OTA's final load), plus the estimated
*   wire loads of spice/ebsc_analog.spice (ref_ck, samp, rst 6 fF; ref4 20 fF; pd_p/pd_n 4 fF).
*
* Per point: tmid = middle of the samp pulse at the cspd input (midpoint of its VDD/2 crossings);
*   tz = the first rising zero crossing of v(vco_p) - v(vco_n) at the cspd pins after tmid - 62.5 ps;
*   dt = tz - tmid (VCO edge time against the sampling instant, positive = VCO late, in [-T/2, T/2));
*   vh = v(out_p) - v(out_n) at tmid + 0.8 ns (hold phase).
* Prints, from the fine points (the lock point): offset_ps (dt at the zero crossing of positive slope
*   between two neighbouring fine points, linear interpolation: the lock point), kpd_mv_per_ps (the
*   least-squares slope of vh against dt over +-3 ps around that zero, of the fine points' linear
*   interpolation read at 13 instants 0.5 ps apart: the window holds the same span wherever the zero
*   falls between the points), kpd_min_mv_per_ps (the smallest slope between two neighbouring fine
*   points: how far the gain holds within +-10 ps of the lock point). The former reading, the chord of the
*   one 7.8 ps sweep segment that held the zero, read one side of the zero (at tt the zero lay 0.001 ps
*   from a sweep point): tests/test_cspd_search.py runs it and this deck's reading on known two-sided
*   curves (docs/notes/cspd.md, last section). The model bench reads its detector deck the same way and
*   gets more at the same corner (tt, 2026-12-20: 2.75 against 2.38 mV/ps): that deck drives the tank's
*   measured amplitude through 100 ohm into the real ota and reads the second sample 1.5 ns after it
*   (benches/model.py, its docstring; docs/notes/model.md, section 18). From every point: samp_width_ps,
*   vcm_hold_v (output common mode at the read time, mean over the points), vdmax_mv (largest |vh|),
*   vce_max_v / vcb_max_v / vbc_fwd_max_v (worst HBT collector-emitter, collector-base and forward
*   base-collector voltage over every point), with the device of each named on the line "worst devices";
*   from the run of the last fine point, 10 ps past the coarse zero (a held sample of about 10 ps x
*   kpd, which reset_residual divides by), run on past the next sample (see Run lengths): hold_share
*   (D = (fall of the cspd's internal reset gate rstn through VDD/2 at the next reference edge - samp
*   falling VDD/2 crossing) / 4 ns), ref_to_samp_ps, rst_gap_ps (end of reset at the switches, rstn
*   rising through VDD/2, to samp rising), reset_residual (|vh| just before the next sample over |vh| at
*   the read time: the share of a held sample the reset leaves), icc_cspd_ma (VCC current of the cspd),
*   idd_cspd_ua (its VDD current), idd_refpulse_ma (refbuf + pulsegen VDD current);
*   the loop model's charge figures: c_eff_ff (capacitance of each output node for a differential
*   charge, from .ac in the hold state: 2 / (w |v(out_p) - v(out_n)|) for +1 A into out_p and -1 A into
*   out_n at 50 MHz, OTA estimate and wiring included), kq_fc_per_ps (differential charge per ps of VCO
*   edge offset, kpd_mv_per_ps * c_eff_ff / 1000), i_eff_ma (the current that gives the gain,
*   kpd * c_eff / 2), i_tail_ma (9 x the measured ib_cspd current: the tail mirror ratio of
*   cells/cspd.sch), i_eff_ratio (i_eff / i_tail), qcm_fc (charge drawn from each output by one sample
*   at that phase: (output common mode 20 ps before samp - output common mode at the read time) * c_eff);
*   cin_ff / rin_kohm (input capacitance and parallel resistance of vco_p at 8 GHz, from .ac, hold state).
* Run time: 10 transients at 2 ps maximum step (62 steps per VCO period): the first of 2.8 ns, eight to
*   the read time + 25 ps (2.19 ns at tt, 2.70 at slow), the last to the sample + 4.5 ns (5.9 ns at tt,
*   6.4 at slow), about 26 ns in all at tt against 48.6 ns before (8 + 7 points of 2.8 ns and a hold run of
*   6.6 ns). `signoff sim signoff/ebsampleclock.toml cspd --corner tt -j 1` (the nominal and 8 mismatch
*   samples, 9 runs, extraction included) under /usr/bin/time, 2026-12-20, on a machine at load 3-11 on 8
*   cores: 25.2 processor-minutes (1504 s user), against 44.6 (2663 s user) for the former sweep in the
*   same conditions just before (build/sim-cspd-tt-before, build/sim-cspd-tt-after): 2.8 minutes a run.

* The bias cell and the refbuf from their schematics (make netlists); where a configuration lists them as
* cells (signoff/ebsampleclock.toml), signoff drops these copies and simulates its own.
.include build/netlists/bias.sub.spice
.include build/netlists/refbuf.sub.spice

.param ph=0 vamp=0.3
vcc VCC 0 {vcc}
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
ven en 0 {vdd}

* bias: the real cell; ammeter on ib_cspd
xb VCC VDD 0 en ib_vco ib_cspdb ib_ota ib_div1 ib_div2 ib_outbuf ib_tspc ib_cp ib_pg bias
vib ib_cspdb ib 0

* reference through 50 ohm
vref rsrc 0 pulse(0 {vdd} 0.2n 100p 100p 1.9n 4n)
rref rsrc ref_in 50
xrb VDD 0 ref_in VDD ref_ck ref4 refbuf
xpg VDD 0 ref_ck ib_pg samp rst pulsegen
xw_refck ref_ck 0 cap_cmim w=1.9u l=1.9u m=1
xw_ref4  ref4   0 cap_cmim w=3.6u l=3.6u m=1
xw_samp  samp   0 cap_cmim w=1.9u l=1.9u m=1
xw_rst   rst    0 cap_cmim w=1.9u l=1.9u m=1

* VCO-like source through 175 ohm per side (ac term: input capacitance only)
vvp vps 0 dc {vcc} ac 1 sin({vcc} {vamp} 8e9 0 0 {ph})
vvn vns 0 dc {vcc} sin({vcc} {-vamp} 8e9 0 0 {ph})
rvp vps vco_p 175
rvn vns vco_n 175

xd VCC VDDC 0 vco_p vco_n samp rst ib out_p out_n cspd
xw_pdp out_p 0 cap_cmim w=1.6u l=1.6u m=1
xw_pdn out_n 0 cap_cmim w=1.6u l=1.6u m=1
* next stage: the OTA's input capacitance (cap_cmim estimate, see the header)
xota_p out_p 0 cap_cmim w=10u l=10u m=1
xota_n out_n 0 cap_cmim w=10u l=10u m=1
* test currents for c_eff (ac only)
itp 0 out_p dc 0 ac 0
itn 0 out_n dc 0 ac 0

.control
* ---- sweep: begin
* NC coarse points over the whole VCO period (360 / NC degrees apart), then NF fine points placed at
* the coarse zero plus FOFS; each point is a new transient from the operating point.
let tvco = 125p
let nc = 3
let nf = 7
let npts = nc + nf
compose fofs values (-10e-12) (-6e-12) (-3e-12) 0 3e-12 6e-12 10e-12
let phs = 0 * vector(npts)
let dts = 0 * vector(npts)
let vhs = 0 * vector(npts)
let wds = 0 * vector(npts)
let vcms = 0 * vector(npts)
* worst HBT voltages so far, one entry per device (names in the lists below; Qdpn: the dump cascodes Qdp
* and Qdn, which share their base sd and collector vdump)
set vce_devs = ( Qcp Qcn Qdp Qdn Qp Qn Qd2 Qd1 )
set vcb_devs = ( Qcp Qcn Qdpn Qp Qn )
set vbf_devs = ( Qp Qn Qcp Qcn Qdpn )
let vce_w = 0 * vector(8) - 10
let vcb_w = 0 * vector(5) - 10
let vbf_w = 0 * vector(5) - 10
let k = 0
while k < nc
  let phs[k] = 360 - 360 / nc * k
  let k = k + 1
end
* run lengths (see the header): the first point runs 2.8 ns, past the read time at every corner; its
* sampling instant sets the others' end tend (its read time + 25 ps: the sample instant moves by under
* 1 ps with the phase) and the last fine point's, thold (that instant + 4.5 ns + 25 ps: the current window
* and the next sample, for the hold-share figures read from that run after the sweep); until then 2.8 ns
* and 6.6 ns. The worst HBT voltages of every point are read over 0..tend. (benches/wire2x.py lengthens
* tfirst for its doubled wiring, whose sample comes later.)
let tfirst = 2.8n
let tlen = tfirst
let tend = tfirst
let thold = 6.6n
let nlate = 0
let nz = 0
let zc = 0
let fa = 0
let fr = 0
let nrun = 0
let k = 0
while k < npts
  if k = nc
* ---- coarse zero: begin
* the coarse points' sine v = a + b cos(w dt) + c sin(w dt) (w = 2 pi / T): for nc points equally spaced
* over the period the discrete Fourier sums below are its least-squares fit (for nc = 3, the sine through
* all three; the points' dt lie within 0.2 ps of equal spacing), written a + r sin(w dt + p) with
* r = sqrt(b^2 + c^2), p = atan2(b, c); its rising zero w zc = asin(-a / r) - p (the branch where
* r cos(w dt + p) > 0), wrapped into [-T/2, T/2). No zero (nz = 0) where r <= |a| or the coarse points
* hold one sign only.
    let wv = 2 * pi / tvco
    let fa = 0
    let fb = 0
    let fc = 0
    let nneg = 0
    let j = 0
    while j < nc
      let fa = fa + vhs[j] / nc
      let fb = fb + 2 * vhs[j] * cos(wv * dts[j]) / nc
      let fc = fc + 2 * vhs[j] * sin(wv * dts[j]) / nc
      if vhs[j] < 0
        let nneg = nneg + 1
      end
      let j = j + 1
    end
    let fr = sqrt(fb * fb + fc * fc)
    let nz = 0
    if fr > abs(fa)
      if nneg > 0
        if nneg < nc
          let nz = 1
        end
      end
    end
    if nz = 1
* p = atan2(b, c) from atan, by quadrant
      if fc > 0
        let fp = atan(fb / fc)
      else
        if fc < 0
          let fp = atan(fb / fc) + pi
        else
          let fp = pi / 2
          if fb < 0
            let fp = -pi / 2
          end
        end
      end
* asin(x) = atan(x / sqrt(1 - x^2)), |x| < 1
      let fx = -fa / fr
      let zc = (atan(fx / sqrt(1 - fx * fx)) - fp) / wv
      let zc = zc - tvco * floor(zc / tvco + 0.5)
    end
    let fam = fa * 1e3
    let frm = fr * 1e3
    let zcp = zc * 1e12
    echo "coarse sine: offset $&fam mV, amplitude $&frm mV, zero $&zcp ps, nz $&nz"
* the fine points' phases: dt = C - ph / 360 T, C from the first coarse point
    let j = 0
    while j < nf
      let phs[nc + j] = phs[0] + (dts[0] - zc - fofs[j]) * 360 / tvco
      let j = j + 1
    end
* ---- coarse zero: end
    if nz <> 1
      break
    end
  end
  let tlen = tend
  if k = npts - 1
    let tlen = thold
    if tend > thold
      let tlen = tend
    end
  end
  let phv = phs[k]
* ---- one point: begin
  alterparam ph = $&phv
  reset
  tran 2p $&tlen
  let vhalf = v(VDD)[0] / 2
  meas tran ts1 when v(samp)=$&vhalf rise=1
  meas tran ts2 when v(samp)=$&vhalf fall=1
  let tmid = (ts1 + ts2) / 2
  if k = 0
    let tend = tmid + 0.8n + 25p
    let thold = tmid + 4.5n + 25p
  end
  let tlo = tmid - 62.5p
  let vdf = v(vco_p) - v(vco_n)
  meas tran tz when vdf=0 rise=1 td=$&tlo
  let tread = tmid + 0.8n
  if tread > tend
    let nlate = nlate + 1
  end
  let vdo = v(out_p) - v(out_n)
  let vco = (v(out_p) + v(out_n)) / 2
  meas tran vh find vdo at=$&tread
  meas tran vc find vco at=$&tread
  let dts[k] = tz - tmid
  let vhs[k] = vh
  let wds[k] = ts2 - ts1
  let vcms[k] = vc
* this point's largest HBT voltages (nets of cells/cspd.sch) over 0..tend, in the order of the device
* lists: inw is 1 inside that window, 0 after it (the last fine point runs longer)
  let inw = time le tend
  let outw = 10 * (1 - inw)
  let vce_pt = 0 * vector(8)
  let vce_pt[0] = vecmax((v(out_p) - v(xd.xp)) * inw - outw)
  let vce_pt[1] = vecmax((v(out_n) - v(xd.xn)) * inw - outw)
  let vce_pt[2] = vecmax((v(xd.vdump) - v(xd.xp)) * inw - outw)
  let vce_pt[3] = vecmax((v(xd.vdump) - v(xd.xn)) * inw - outw)
  let vce_pt[4] = vecmax((v(xd.xp) - v(xd.em)) * inw - outw)
  let vce_pt[5] = vecmax((v(xd.xn) - v(xd.em)) * inw - outw)
  let vce_pt[6] = vecmax((v(xd.na) - v(xd.vb1)) * inw - outw)
  let vce_pt[7] = vecmax((v(xd.vb1) - v(xd.vr)) * inw - outw)
  let vcb_pt = 0 * vector(5)
  let vcb_pt[0] = vecmax((v(out_p) - v(xd.so)) * inw - outw)
  let vcb_pt[1] = vecmax((v(out_n) - v(xd.so)) * inw - outw)
  let vcb_pt[2] = vecmax((v(xd.vdump) - v(xd.sd)) * inw - outw)
  let vcb_pt[3] = vecmax((v(xd.xp) - v(xd.bp)) * inw - outw)
  let vcb_pt[4] = vecmax((v(xd.xn) - v(xd.bn)) * inw - outw)
  let vbf_pt = 0 * vector(5)
  let vbf_pt[0] = vecmax((v(xd.bp) - v(xd.xp)) * inw - outw)
  let vbf_pt[1] = vecmax((v(xd.bn) - v(xd.xn)) * inw - outw)
  let vbf_pt[2] = vecmax((v(xd.so) - v(out_p)) * inw - outw)
  let vbf_pt[3] = vecmax((v(xd.so) - v(out_n)) * inw - outw)
  let vbf_pt[4] = vecmax((v(xd.sd) - v(xd.vdump)) * inw - outw)
* ---- one point: end
* ---- worst HBT voltages: begin
* per device, the larger of the worst so far and this point's: max(a, b) = (a + b + |a - b|) / 2
  let vce_w = (vce_w + vce_pt + abs(vce_w - vce_pt)) / 2
  let vcb_w = (vcb_w + vcb_pt + abs(vcb_w - vcb_pt)) / 2
  let vbf_w = (vbf_w + vbf_pt + abs(vbf_w - vbf_pt)) / 2
* ---- worst HBT voltages: end
  let dtk = dts[k]
  let vhk = vhs[k]
  echo "point $&k ph $&phv dt $&dtk vh $&vhk"
  let k = k + 1
  let nrun = k
end
* ---- lock-point reading: begin
* Over the fine points (dt unwrapped around the coarse zero zc, in the order placed): offset, the rising
* zero crossing between two neighbouring fine points (linear interpolation: the lock point); kpd, the
* least-squares slope over +-3 ps around it of the held output as the fine points give it (their linear
* interpolation, read at 13 instants 0.5 ps apart, so that no point drops in or out of the window as the
* zero moves); kpd_min, the smallest slope between neighbouring fine points (placed within +-10 ps).
let kpd = 0
let kpd_min = 1e30
let off = 0
let nzf = 0
let nbad = 0
let n = 0
if nz = 1
  let fd = 0 * vector(nf)
  let fv = 0 * vector(nf)
  let j = 0
  while j < nf
    let x = dts[nc + j]
    let fd[j] = x - tvco * floor((x - zc) / tvco + 0.5)
    let fv[j] = vhs[nc + j]
    let j = j + 1
  end
  let j = 0
  while j < nf - 1
    let j1 = j + 1
    if fd[j1] <= fd[j]
      let nbad = nbad + 1
    else
      let s = (fv[j1] - fv[j]) / (fd[j1] - fd[j])
      if s < kpd_min
        let kpd_min = s
      end
      if fv[j] < 0
        if fv[j1] >= 0
          let nzf = nzf + 1
          let off = fd[j] - fv[j] * (fd[j1] - fd[j]) / (fv[j1] - fv[j])
        end
      end
    end
    let j = j + 1
  end
  if nbad = 0
    let sxy = 0
    let sxx = 0
    let m = 0
    while m < 13
      let x = off - 3e-12 + 0.5e-12 * m
      if x >= fd[0]
        if x <= fd[nf - 1]
          let j = 0
          while fd[j + 1] < x
            let j = j + 1
          end
          let y = fv[j] + (fv[j + 1] - fv[j]) * (x - fd[j]) / (fd[j + 1] - fd[j])
          let sxy = sxy + (x - off) * y
          let sxx = sxx + (x - off) * (x - off)
          let n = n + 1
        end
      end
      let m = m + 1
    end
    if n = 13
      let kpd = sxy / sxx
    end
  end
* the lock point wrapped into [-T/2, T/2) (zc, and so the fine points' dt, may lie past T/2)
  let off = off - tvco * floor(off / tvco + 0.5)
end
* ---- lock-point reading: end
* ---- sweep: end
let kpd_mv_per_ps = kpd * 1e-9
let kpd_min_mv_per_ps = kpd_min * 1e-9
let offset_ps = off * 1e12
let samp_width_ps = mean(wds) * 1e12
let vcm_hold_v = mean(vcms)
let vdmax_mv = 1000 * vecmax(abs(vhs))
* ---- worst device: begin
* the largest entry of each list of worst voltages, and its device (the first where two are equal)
let vce_max_v = vecmax(vce_w)
let vcb_max_v = vecmax(vcb_w)
let vbc_fwd_max_v = vecmax(vbf_w)
let iw = 0
while vce_w[iw] < vce_max_v
  let iw = iw + 1
end
let iw = iw + 1
set vce_dev = $vce_devs[$&iw]
let iw = 0
while vcb_w[iw] < vcb_max_v
  let iw = iw + 1
end
let iw = iw + 1
set vcb_dev = $vcb_devs[$&iw]
let iw = 0
while vbf_w[iw] < vbc_fwd_max_v
  let iw = iw + 1
end
let iw = iw + 1
set vbf_dev = $vbf_devs[$&iw]
* ---- worst device: end
let gain_ok = 0
if nz = 1
  if nrun = npts
    if nzf = 1
      if nbad = 0
        if n = 13
          if kpd > 0
            if nlate = 0
              let gain_ok = 1
            end
          end
        end
      end
    end
  end
end
if gain_ok = 1
  echo "kpd_mv_per_ps = $&kpd_mv_per_ps"
  echo "kpd_min_mv_per_ps = $&kpd_min_mv_per_ps"
  echo "offset_ps = $&offset_ps"
else
  if nz <> 1
    echo "no single zero crossing of positive slope found: nz = $&nz"
  else
    echo "no lock-point reading: $&nzf rising zero crossings among the fine points, $&nbad out of order, $&n of 13 instants within the fine points, slope $&kpd_mv_per_ps mV/ps, $&nlate points read after their run's end"
  end
end
echo "samp_width_ps = $&samp_width_ps"
echo "vcm_hold_v = $&vcm_hold_v"
echo "vdmax_mv = $&vdmax_mv"
echo "vce_max_v = $&vce_max_v"
echo "vcb_max_v = $&vcb_max_v"
echo "vbc_fwd_max_v = $&vbc_fwd_max_v"
echo "worst devices: VCE $vce_dev, VCB $vcb_dev, forward VBC $vbf_dev"
set kpdv = "$&kpd_mv_per_ps"
set vcmv = "$&vcm_hold_v"
set okv = "$&gain_ok"
* timing, hold share, reset residual and currents: the fine point 10 ps past the coarse zero (a held
* sample of about 10 ps x kpd, which the reset residual divides by), over thold (past the next sample
* and the current window): the sweep's last run, the current plot, where the sweep ran every point;
* else that phase is run here
let trun = thold
if tend > thold
  let trun = tend
end
if nrun < npts
  let phz = phs[npts - 1]
  alterparam ph = $&phz
  reset
  tran 2p $&trun
end
let vhalf = v(VDD)[0] / 2
meas tran tq1 when v(samp)=$&vhalf rise=1
meas tran tq2 when v(samp)=$&vhalf fall=1
meas tran tref when v(ref_in)=$&vhalf rise=1
meas tran tn1 when v(xd.rstn)=$&vhalf rise=1
meas tran tn2 when v(xd.rstn)=$&vhalf fall=2
meas tran tq3 when v(samp)=$&vhalf rise=2
let tm = (tq1 + tq2) / 2
let hold_share = (tn2 - tq2) / 4n
let ref_to_samp_ps = (tm - tref) * 1e12
let rst_gap_ps = (tq1 - tn1) * 1e12
let vdo = v(out_p) - v(out_n)
let trd = tm + 0.8n
let tpre = tq3 - 20p
let tpre1 = tq1 - 20p
meas tran vr1 find vdo at=$&trd
meas tran vr2 find vdo at=$&tpre
let reset_residual = abs(vr2) / abs(vr1)
let tc0 = tm + 0.5n
let tc1 = tm + 4.5n
* a meas avg window past the run's end is cut short without an error (the specification's known traps)
let cur_ok = 1
if tc1 > trun
  let cur_ok = 0
  let tc1 = trun
  echo "the current window ends after the run: no currents printed"
end
meas tran icc avg i(vcc) from=$&tc0 to=$&tc1
meas tran iddc avg i(vddc) from=$&tc0 to=$&tc1
meas tran idd avg i(vdd) from=$&tc0 to=$&tc1
meas tran ibc avg i(vib) from=$&tc0 to=$&tc1
let icc_cspd_ma = -1000 * icc - 1000 * ibc
let idd_cspd_ua = -1e6 * iddc
let idd_refpulse_ma = -1000 * idd
let i_tail_ma = 9000 * ibc
let vcmo = (v(out_p) + v(out_n)) / 2
meas tran vcpre find vcmo at=$&tpre1
meas tran vcrd find vcmo at=$&trd
let dvcm = vcpre - vcrd
echo "hold_share = $&hold_share"
echo "ref_to_samp_ps = $&ref_to_samp_ps"
echo "rst_gap_ps = $&rst_gap_ps"
echo "reset_residual = $&reset_residual"
if cur_ok = 1
  echo "icc_cspd_ma = $&icc_cspd_ma"
  echo "idd_cspd_ua = $&idd_cspd_ua"
  echo "idd_refpulse_ma = $&idd_refpulse_ma"
  echo "i_tail_ma = $&i_tail_ma"
end
set itv = "$&i_tail_ma"
set curv = "$&cur_ok"
set dvcmv = "$&dvcm"
* capacitance of the outputs for a differential charge (hold state: the operating point)
alter itp acmag = 1
alter itn acmag = -1
alter vvp acmag = 0
ac lin 1 50e6 50e6
let vdac = v(out_p) - v(out_n)
let c_eff_ff = 2 / (2 * pi * 50e6 * abs(vdac)) * 1e15
let c_eff_ff = real(c_eff_ff)
let kpdm = $kpdv
let itm = $itv
let dvcmm = $dvcmv
let kq_fc_per_ps = kpdm * c_eff_ff / 1000
let i_eff_ma = kpdm * c_eff_ff / 2000
let i_eff_ratio = i_eff_ma / itm
let qcm_fc = dvcmm * c_eff_ff
echo "c_eff_ff = $&c_eff_ff"
if $okv = 1
  echo "kq_fc_per_ps = $&kq_fc_per_ps"
  echo "i_eff_ma = $&i_eff_ma"
  if $curv = 1
    echo "i_eff_ratio = $&i_eff_ratio"
  end
end
echo "qcm_fc = $&qcm_fc"
* input admittance of vco_p at 8 GHz (operating point: hold state, dump cascodes on)
alter itp acmag = 0
alter itn acmag = 0
alter vvp acmag = 1
ac lin 1 8e9 8e9
let yin = (1 - v(vco_p)) / 175 / v(vco_p)
let cin_ff = imag(yin) / (2 * pi * 8e9) * 1e15
let rin_kohm = 1 / real(yin) / 1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc
.end
