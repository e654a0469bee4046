ebsampleclock pfd and cp: dead zone, dz flag, pump currents (design bench)
* The frequency helper's phase detector (pfd) and its charge pump (cp), schematic netlists.
*
* Stimulus. ref4 and div are 62.5 MHz square waves 0..VDD with 100 ps (0-100 %) edges, each through
* 1 kohm into a kit buffer (sg13g2_buf_4, standing in for the output stage of refbuf and of tspcdiv),
* whose output carries 10 fF of estimated wire and logic input load. Both paths are equal, so the
* offset between the two sources is the offset at the pfd pins.
* Sweep: div runs 40 ps per cycle slower than ref4, so cycle k sees the offset
* off_k = -1.1 ns + (k - 2) * 40 ps, k = 2..57 (positive: div late, ref4 early, up expected); the
* dead-zone edges are interpolated linearly between the two sweep points around the threshold.
* The tristate pfd starts each cycle from its reset state, so each cycle is one point of the sweep.
* Neighbouring harmonic (derived from the sweep, not simulated as a slip): a loop slipping 0.53 ns per
* ref4 cycle (ratio 31 against ratio 32) spends at most floor(W / 0.53 ns) + 1 consecutive cycles in the
* window W of offsets with dz = 1.
* Load: the pump output goes through a 0 V ammeter into vctrl, held near 0.6 V by 20 pF (stand-in for
* the loop filter, an estimate) and 10 kohm to a 0.6 V source. The charge per cycle is the integral of
* the ammeter current over one ref4 period centred on the ref4 edge (positive: into vctrl).
* The cp's ib is a 50 uA current source from VDD (stand-in for the bias block's ib_cp output).
* dz goes to the logic: 5 fF estimated load.
* Static pump currents: further cp instances with up/dn/en tied, each with its own 50 uA ib, their
* outputs through 0 V ammeters and 100 ohm (at most 5 mV drop) on a swept source vo (0.1 to 1.1 V).
* Figures: tdz_pos_ps (positive offset where the charge first exceeds 2 % of Icp x 1 ns),
* tdz_neg_ps (its magnitude on the negative side), q_p1ns_fc / q_m1ns_fc (charge at +-1.02 ns),
* q_in_max_fc (largest charge magnitude inside +-150 ps), dz_in_v / dz_outp_v / dz_outn_v
* (dz sampled 1 ns before the next div rising edge, offsets -20 ps and +-1.02 ns), dz_edge_changes
* (cycles where dz differs 1 ns before and 1 ns after a div rising edge, expected 0), dz_window_ps and
* dz_run_slip (above), iup_ua / idn_ua at 0.2, 0.6 and 1.0 V, mismatch_pct
* at 0.6 V, ileak_na (en low, up = dn = 1; and en high, up = dn = 0), idd_pfd_ua / idd_cp_ua
* (average supply currents over one cycle inside the dead zone, and at +1.02 ns; the cp figure includes
* the 50 uA of its ib source, which stands for the bias block).

.param t0=4n tper=16n dslip=40p
* supplies: 1 ohm of source resistance each (the ideal sources alone stalled the trap integration at a
* clock breakpoint, docs/notes/pfdcp.md)
vddp vddps 0 {vdd}
rddp vddps vddp 1
vddc vddcs 0 {vdd}
rddc vddcs vddc 1
vdds vddss 0 {vdd}
rdds vddss vdds 1

* ---- clocks (kit buffers as the drivers)
vref refs 0 PULSE(0 {vdd} {t0} 100p 100p {tper/2-100p} {tper})
rref refs refb 1k
xbr ref4 refb vdds 0 sg13g2_buf_4
cref ref4 0 10f
vdiv divs 0 PULSE(0 {vdd} {t0-1.1n-2*dslip} 100p 100p {(tper+dslip)/2-100p} {tper+dslip})
rdiv divs divb 1k
xbd div divb vdds 0 sg13g2_buf_4
cdiv div 0 10f

* ---- devices under test
xpfd vddp 0 ref4 div up dn dz pfd
cdz dz 0 5f
ven ens 0 {vdd}
ren ens en 1k
iib vddc ib 50u
xcp vddc 0 up dn en ib cpo cp
vam cpo vctrl 0
cf vctrl 0 20p
rf vctrl vh 10k
vh vh 0 0.6

* ---- static pump currents
vtie hi 0 {vdd}
vo vo 0 0.6
xcpu vdds 0 hi 0 hi ibu ou cp
iibu vdds ibu 50u
vmu ou our 0
rur our vo 100
xcpd vdds 0 0 hi hi ibd od cp
iibd vdds ibd 50u
vmd od odr 0
rdr odr vo 100
xcpz vdds 0 hi hi 0 ibz oz cp
iibz vdds ibz 50u
vmz oz ozr 0
rzr ozr vo 100
xcpo vdds 0 0 0 hi ibo oo cp
iibo vdds ibo 50u
vmo oo oor 0
ror oor vo 100

.control
save i(vam) i(vddp) i(vddc) i(vmu) i(vmd) i(vmz) i(vmo) v(dz) v(up) v(dn) v(ref4) v(div) v(vctrl)
let vdd_v = @vddp[dc]
let vhalf_v = 0.5*vdd_v
set vhalf = "$&vhalf_v"

* ---- static currents against the output voltage
dc vo 0.1 1.1 0.1
meas dc iu02 find i(vmu) at=0.2
meas dc iu06 find i(vmu) at=0.6
meas dc iu10 find i(vmu) at=1.0
meas dc id02 find i(vmd) at=0.2
meas dc id06 find i(vmd) at=0.6
meas dc id10 find i(vmd) at=1.0
meas dc iz02 find i(vmz) at=0.2
meas dc iz10 find i(vmz) at=1.0
meas dc io02 find i(vmo) at=0.2
meas dc io10 find i(vmo) at=1.0
* i(vmX) is the current from the pump output into vo: up positive, down negative
let iup02 = iu02*1e6
let iup06 = iu06*1e6
let iup10 = iu10*1e6
let idn02 = -id02*1e6
let idn06 = -id06*1e6
let idn10 = -id10*1e6
let mism = 200*(iup06 - idn06)/(iup06 + idn06)
let lz = 1e9*abs(iz02)
if 1e9*abs(iz10) > lz
  let lz = 1e9*abs(iz10)
end
let lo = 1e9*abs(io02)
if 1e9*abs(io10) > lo
  let lo = 1e9*abs(io10)
end
echo "iup_ua_0v2 = $&iup02"
echo "iup_ua_0v6 = $&iup06"
echo "iup_ua_1v0 = $&iup10"
echo "idn_ua_0v2 = $&idn02"
echo "idn_ua_0v6 = $&idn06"
echo "idn_ua_1v0 = $&idn10"
echo "mismatch_pct = $&mism"
echo "ileak_en0_na = $&lz"
echo "ileak_off_na = $&lo"
let icp = (iup06 + idn06)/2
let qth = 0.02*icp*1e-6*1e-9
set qthv = "$&qth"

* ---- run 1: the offset sweep
tran 10p 0.936u 0 10p
let tend = time[length(time) - 1]
if tend < 0.935u
  echo "ERROR: the transient stopped at $&tend s"
  quit 1
end
* a uniform 10 ps grid; running integrals from the running mean (avg) of each current
linearize i(vam) i(vddp) i(vddc) v(dz)
let np = length(time)
let nidx = vector(np) + 1
let qc = avg(i(vam))*nidx*10p
let qpc = -avg(i(vddp))*nidx*10p
let qcc = -avg(i(vddc))*nidx*10p
let vdz = v(dz)
let nk = 56
let offv = vector(nk)
let qv = vector(nk)
let dzv = vector(nk)
let ipv = vector(nk)
let icv = vector(nk)
let nchg = 0
let k = 2
while k < 58
  let i = k - 2
* cycle k: one ref4 period centred on the ref4 rising edge at t0 + k*tper (grid index 100 per ns)
  let na = 400 + k*1600 - 800
  let nb = na + 1600
  let offv[i] = -1.1n + i*40p
  let qv[i] = qc[nb] - qc[na]
  let ipv[i] = (qpc[nb] - qpc[na])/16n
  let icv[i] = (qcc[nb] - qcc[na])/16n
* the next div rising edge, which samples the dz of this cycle, and dz 1 ns either side of it
  let tdn = 4n - 1.1n - 2*40p + (k + 1)*(16n + 40p)
  let nsa = floor((tdn - 1n)/10p + 0.5)
  let nsb = floor((tdn + 1n)/10p + 0.5)
  let dzv[i] = vdz[nsa]
  let qfc = 1e15*qv[i]
  let offps = 1e12*offv[i]
  let dzk = vdz[nsa]
  echo "sweep: off_ps $&offps q_fc $&qfc dz_v $&dzk"
  if abs(vdz[nsa] - vdz[nsb]) > $vhalf
    let nchg = nchg + 1
  end
  let k = k + 1
end

* the dead-zone edges, interpolated, searched outwards from offset 0
let i0 = 27
let tp = -1
let i = i0
while i < nk
  if qv[i] > $qthv
    let tp = offv[i-1] + ($qthv - qv[i-1])*(offv[i] - offv[i-1])/(qv[i] - qv[i-1])
    break
  end
  let i = i + 1
end
let tn = -1
let i = i0
while i > 0
  if qv[i] < -$qthv
    let tn = offv[i+1] + (-$qthv - qv[i+1])*(offv[i] - offv[i+1])/(qv[i] - qv[i+1])
    break
  end
  let i = i - 1
end
if tp < 0
  echo "ERROR: no positive dead-zone edge within +1.1 ns"
  quit 1
end
if tn > 0
  echo "ERROR: no negative dead-zone edge within -1.1 ns"
  quit 1
end
let tdzp = tp*1e12
let tdzn = -tn*1e12
echo "tdz_pos_ps = $&tdzp"
echo "tdz_neg_ps = $&tdzn"
* offsets: -1.1 ns + i*40 ps; +-1.02 ns are i = 53 and i = 2, -20 ps and +20 ps are i = 27, 28
let qp = qv[53]*1e15
let qm = qv[2]*1e15
let qin = 0
let i = 24
while i < 32
  if abs(qv[i]) > qin
    let qin = abs(qv[i])
  end
  let i = i + 1
end
let qin = qin*1e15
echo "q_p1ns_fc = $&qp"
echo "q_m1ns_fc = $&qm"
echo "q_in_max_fc = $&qin"
let dzi = dzv[27]
let dzp = dzv[53]
let dzm = dzv[2]
echo "dz_in_v = $&dzi"
echo "dz_outp_v = $&dzp"
echo "dz_outn_v = $&dzm"
echo "dz_edge_changes = $&nchg"
let ipin = ipv[27]*1e6
let icin = icv[27]*1e6
let ipout = ipv[53]*1e6
let icout = icv[53]*1e6
echo "idd_pfd_ua = $&ipin"
echo "idd_cp_ua = $&icin"
echo "idd_pfd_p1ns_ua = $&ipout"
echo "idd_cp_p1ns_ua = $&icout"
* ---- dz window and the neighbouring-harmonic slip, from the sweep: the width of the offsets with dz = 1,
* and the most consecutive cycles that a loop slipping 0.53 ns per cycle can spend inside it
let ndz = 0
let i = 0
while i < nk
  if dzv[i] > $vhalf
    let ndz = ndz + 1
  end
  let i = i + 1
end
let dzw = ndz*40
let runs = floor(dzw/530) + 1
echo "dz_window_ps = $&dzw"
echo "dz_run_slip = $&runs"
.endc
.end
