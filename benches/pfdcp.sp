ebsampleclock pfd and cp: dead zone, fixed charge per surviving pulse, dz, preset, leakage (design bench)
* The frequency helper: phase detector (pfd) and charge pump (cp), schematic netlists, at one corner.
* Run: signoff sim signoff/ebsampleclock.toml pfdcp --corner tt --out build/sim-pfdcp-tt (also slow, fast).
* Run time: under a minute per corner in the runs of 2026-12-19 with the lpf cell load (tt 43 s, slow 46 s; an earlier
* run at tt took 3.7 min on a busier machine; the landed bench took 60).
* A cycle pumps when |q| > 100 fC; each pumping cycle gave 831 to 990 fC, the others at most 15.8 fC
* (tt, slow, fast, 2026-12-19).
*
* Stimulus. ref4 and div are 0..VDD sources with 100 ps (0-100 %) edges, each through 1 kohm into two
* inverters of kit MOS (2/1 um then 4/2 um: the size of the output stage that refbuf and tspcdiv drive
* their nets with, a bench stand-in) with 10 fF of wire and logic load. Both paths are equal, so the
* offset of the two sources is the offset at the pfd pins (printed as a check: offset_check_ps, +1 ns set).
* The offsets come from a table, one per ref4 cycle of 16 ns (div edge minus ref4 edge, positive: div late,
* up expected): two aligned cycles; +-80 to +-320 ps in 10 ps steps, alternately + and - so that vctrl
* stays near 0.6 V; +-0.5, +-1 and +-3 ns; then four neighbouring-harmonic slips of 0.5 ns per cycle
* (-1 .. +1 ns, -0.75 .. +0.75 ns, and the same downwards). The tristate pfd starts each cycle from reset.
* Load: the pump's output goes through a 0 V ammeter into vctrl, which carries the loop filter cell (lpf:
* R 5.5 kohm in series with C1 36 pF, C2 0.1 pF) and the vco's control input (0.69 pF behind 0.83 kohm and
* 20 fF direct, kit devices, from benches/vco.sp's figures). The pump's ib is a 50 uA source from VDD
* (stand-in for the bias block's ib_cp). dz carries 5 fF (the logic's input and wire, estimate).
* vctrl starts at the preset: pre = 1 during the operating point and for 5 ns, then 0.
* Figures (every figure from this run):
*   vpreset_v, rpreset_kohm: vctrl with pre = 1 (op), and the preset's resistance (dc, through rtest)
*   ileak_off_na (en = 0, pre = 0) and ileak_idle_na (en = 1, pump idle, pre = 0): the largest current
*     into vctrl held at 0.2, 0.6 and 1.0 V
*   t_ref4_up_ps, t_div_dn_ps: from the pin's rising edge to up (dn) rising, at +1 ns (-1 ns)
*   per cycle: the charge q into vctrl from 3 ns before to 13 ns after the ref4 edge, dz as the logic
*     samples it (1 ns before the next div rising edge); a cycle pumps when |q| > 100 fC
*   tdz_pos_ps, tdz_neg_ps: half-widths of the dead zone, midway between the largest table offset without
*     charge and the next (+-5 ps); pump_gaps: offsets beyond an edge that did not pump (expected 0)
*   q_up_fc, q_dn_fc (mean) with _min_ and _max_: the charge of every pumping cycle of each sign
*   q_inside_max_fc: the largest |q| of the cycles that did not pump
*   i_up_ua, i_dn_ua: pump current between 3 and 7 ns after the edge (+-1 ns cycles); t_up_ns, t_dn_ns =
*     q / i, the one-shot's length
*   dz_mismatch: cycles whose dz disagrees with their charge (expected 0); dz_edge_changes: cycles whose
*     dz differs 1 ns before and 1 ns after the div rising edge (expected 0); dz_run_slip: the longest run of
*     dz = 1 in the slips (1 = a neighbouring-harmonic loop leaves the dead zone within one ref4 cycle)
*   idd_pfd_ua, idd_cp_ua: supply currents over one cycle inside the dead zone, _pump_ in one pumping
*     cycle (the cp figure includes the 50 uA of its ib source)
* The deck quits with an error when the transient stops early, when a window of the charge, dz or supply
* readings lies outside the run, or when no dead-zone edge is found.

* ---- supplies: 1 ohm of source resistance each (ideal sources alone stalled the trap integration at a
* clock breakpoint, docs/notes/pfdcp.md)
vddp vddps 0 {vdd}
rddp vddps vddp 1
vddc vddcs 0 {vdd}
rddc vddcs vddc 1
vdds vddss 0 {vdd}
rdds vddss vdds 1

* ---- clocks: 0..VDD sources with 100 ps edges, 1 kohm, and two inverters of kit MOS (the output
* stage that refbuf and tspcdiv drive their ref4 and div nets with), 10 fF of wire and logic load
.param t0=20n tper=16n
vref refs 0 PULSE(0 {vdd} {t0} 100p 100p {tper/2-100p} {tper})
rref refs refi 1k
xdr vdds 0 refi ref4 pfdcp_drv
cref ref4 0 10f
* div: a PWL written by the .control part from the table of offsets (one per ref4 cycle)
vdiv divs 0 PWL(0 0 1n 0)
rdiv divs divi 1k
xdd vdds 0 divi div pfdcp_drv
cdiv div 0 10f

.subckt pfdcp_drv VDD VSS in out
XMP1 o1 in VDD VDD sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 m=1
XMN1 o1 in VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1
XMP2 out o1 VDD VDD sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1 m=1
XMN2 out o1 VSS VSS sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1
.ends

* ---- devices under test
xpfd vddp 0 ref4 div up dn dz pfd
cdz dz 0 5f
ven ens 0 {vdd}
ren ens en 1k
vpre pres 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
rpre pres pre 1k
iib vddc ib 50u
xcp vddc 0 up dn en pre ib cpo cp
vam cpo vctrl 0
* loop filter: the lpf cell (R 5.5 kohm in series with C1 36 pF, C2 0.1 pF at vctrl)
xlpf vctrl 0 lpf
* the vco's control input (benches/vco.sp: 690-730 fF behind two 1.65 kohm feeds, about 20 fF direct):
* rppd 0.83 kohm (w 2 um, l 6.13 um) and cap_cmim 0.69 pF (21.4 um square), 20 fF (3.6 um square), a bench stand-in
XRv vctrl vvco 0 rppd w=2e-6 l=6.13e-6 m=1 b=0
XCv vvco 0 cap_cmim w=21.4e-6 l=21.4e-6 m=1
XCvd vctrl 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
* test port for the static figures: 1 Tohm (open) in the transient, 1 ohm in the dc sweeps
rtest vctrl vset 1e12
vset vset 0 0.6

.control
save i(vam) i(vddp) i(vddc) i(vset) v(dz) v(up) v(dn) v(ref4) v(div) v(vctrl)
let vdd_v = @vddp[dc]
let vh_v = 0.5*vdd_v
set vhalf = "$&vh_v"
set vddv = "$&vdd_v"

* ---- static figures (plain op and dc, default options)
op
let vpr = v(vctrl)
echo "vpreset_v = $&vpr"
alter rtest 1
dc vset 0.5 0.7 0.1
let rpr = 0.2/abs(i(vset)[2] - i(vset)[0])/1e3
echo "rpreset_kohm = $&rpr"
alter @vpre[pwl] = [ 0 0 1n 0 ]
alter ven dc = 0
dc vset 0.2 1.0 0.4
let lk = 1e9*abs(i(vset))
let lkm = vecmax(lk)
echo "ileak_off_na = $&lkm"
alter ven dc = $vddv
dc vset 0.2 1.0 0.4
let lk = 1e9*abs(i(vset))
let lkm = vecmax(lk)
echo "ileak_idle_na = $&lkm"
alter rtest 1e12
alter @vpre[pwl] = [ 0 $vddv 5n $vddv 5.1n 0 ]

* the table and the figures' scalars live in the const plot, which every later plot can read
setplot const
* ---- the table of offsets, one per ref4 cycle (div rising edge minus ref4 rising edge; positive: div
* late, up expected): 2 aligned; 80 to 320 ps in 10 ps steps, alternately + and - (so that vctrl stays
* near 0.6 V); +-0.5, +-1, +-3 ns; then two neighbouring-harmonic slips of +0.5 ns per cycle (-1 .. +1 ns,
* and the same shifted by 0.25 ns) and two of -0.5 ns per cycle
let nk = 76
let offv = vector(nk)*0
let i = 0
while i lt 25
  let offv[2+2*i] = 80p + i*10p
  let offv[3+2*i] = -80p - i*10p
  let i = i + 1
end
let offv[52] = 0.5n
let offv[53] = -0.5n
let offv[54] = 1n
let offv[55] = -1n
let offv[56] = 3n
let offv[57] = -3n
let i = 0
while i lt 5
  let offv[58+i] = -1n + i*0.5n
  let offv[67+i] = 1n - i*0.5n
  let i = i + 1
end
let i = 0
while i lt 4
  let offv[63+i] = -0.75n + i*0.5n
  let offv[72+i] = 0.75n - i*0.5n
  let i = i + 1
end
* div: 50 % at t0 + k*tper + off + 50 ps, as ref4
let t0v = 20n
let tpv = 16n
let pw = vector(2 + 8*nk)*0
let k = 0
while k lt nk
  let ts = t0v + k*tpv + offv[k]
  let pw[2+8*k] = ts
  let pw[3+8*k] = 0
  let pw[4+8*k] = ts + 100p
  let pw[5+8*k] = vdd_v
  let pw[6+8*k] = ts + tpv/2
  let pw[7+8*k] = vdd_v
  let pw[8+8*k] = ts + tpv/2 + 100p
  let pw[9+8*k] = 0
  let k = k + 1
end
alter @vdiv[pwl] = pw

* ---- the transient
let tstop = t0v + nk*tpv + 12n
set tstopv = "$&tstop"
tran 10p $tstopv 0 50p
let tend = time[length(time) - 1]
if tend lt tstop - 1p
  echo "ERROR: the transient stopped at $&tend s"
  quit 1
end
* delays from the pin edges to the pfd outputs (cycles +1 ns and -1 ns)
let tda = t0v + 54*tpv - 2n
let tdb = t0v + 55*tpv - 2n
meas tran tru trig v(ref4) val=$vhalf rise=1 td=$&tda targ v(up) val=$vhalf rise=1 td=$&tda
meas tran tdd trig v(div) val=$vhalf rise=1 td=$&tdb targ v(dn) val=$vhalf rise=1 td=$&tdb
meas tran tofs trig v(ref4) val=$vhalf rise=1 td=$&tda targ v(div) val=$vhalf rise=1 td=$&tda
let tru_ps = tru*1e12
let tdd_ps = tdd*1e12
let tofs_ps = tofs*1e12
echo "t_ref4_up_ps = $&tru_ps"
echo "t_div_dn_ps = $&tdd_ps"
echo "offset_check_ps = $&tofs_ps"
* uniform 10 ps grid, running charge
linearize i(vam) i(vddp) i(vddc) v(dz)
let qc = integ(i(vam))
let qp = integ(i(vddp))
let qcc = integ(i(vddc))
* Every window below is read by its index on that grid (time = index x 10 ps). ngspice takes an index past
* a vector's end as its last point, with only a warning, and a charge read there would be 0 with no error:
* the grid is checked, and each window's first and last index are checked to lie inside the run.
let nlast = length(qc) - 1
let tg0 = time[0]
let tgs = time[1] - time[0]
if abs(tg0) gt 1f or abs(tgs - 10p) gt 1f
  echo "ERROR: the linearized grid starts at $&tg0 s with a step of $&tgs s, not 0 and 10 ps"
  quit 1
end
let vdz = v(dz)
let qv = vector(nk)
let dzv = vector(nk)
let dzw = vector(nk)
let k = 0
let nchg = 0
while k lt nk
* cycle k: from 3 ns before to 13 ns after the ref4 edge (the one-shot lasts about 10 ns and its current starts
* up to about 2.5 ns after the edge at slow)
  let na = floor((t0v + k*tpv - 3n)/10p + 0.5)
  let nb = na + 1600
  if na lt 0 or nb gt nlast
    echo "ERROR: the charge window of cycle $&k (points $&na to $&nb) lies outside the run (0 to $&nlast)"
    quit 1
  end
  let qv[k] = qc[nb] - qc[na]
* dz as the logic samples it: 1 ns before the next div rising edge (and 1 ns after it, to check)
  if k lt nk - 1
    let tdn = t0v + (k + 1)*tpv + offv[k + 1] + 50p
  else
    let tdn = t0v + (k + 1)*tpv + 50p
  end
  let nsa = floor((tdn - 1n)/10p + 0.5)
  let nsb = floor((tdn + 1n)/10p + 0.5)
  if nsa lt 0 or nsb gt nlast
    echo "ERROR: the dz samples of cycle $&k (points $&nsa, $&nsb) lie outside the run (0 to $&nlast)"
    quit 1
  end
  let dzv[k] = vdz[nsa]
  let dzw[k] = vdz[nsb]
  if abs(dzv[k] - dzw[k]) gt $vhalf
    let nchg = nchg + 1
  end
  let qfc = 1e15*qv[k]
  let offps = 1e12*offv[k]
  let dzk = dzv[k]
  echo "cycle: k $&k off_ps $&offps q_fc $&qfc dz_v $&dzk"
  let k = k + 1
end
* a cycle has pumped when its charge exceeds 100 fC in magnitude
let qth = 100f
* dead-zone edges: midway between the largest fine offset without charge and the next one
let tp = -1
let i = 0
while i lt 25
  if qv[2+2*i] gt qth
    let tp = 1e12*offv[2+2*i] - 5
    break
  end
  let i = i + 1
end
let tn = -1
let i = 0
while i lt 25
  if qv[3+2*i] lt -qth
    let tn = -1e12*offv[3+2*i] - 5
    break
  end
  let i = i + 1
end
if tp lt 0
  echo "ERROR: no positive dead-zone edge within 320 ps"
  quit 1
end
if tn lt 0
  echo "ERROR: no negative dead-zone edge within 320 ps"
  quit 1
end
if tp lt 80
  echo "ERROR: charge already at +80 ps"
  quit 1
end
if tn lt 80
  echo "ERROR: charge already at -80 ps"
  quit 1
end
echo "tdz_pos_ps = $&tp"
* the edges of the dz flag itself (the largest fine offset with dz = 1, plus 5 ps)
let fp = -1
let i = 0
while i lt 25
  if dzv[2+2*i] lt $vhalf
    let fp = 1e12*offv[2+2*i] - 5
    break
  end
  let i = i + 1
end
let fn = -1
let i = 0
while i lt 25
  if dzv[3+2*i] lt $vhalf
    let fn = -1e12*offv[3+2*i] - 5
    break
  end
  let i = i + 1
end
echo "tdz_flag_pos_ps = $&fp"
echo "tdz_flag_neg_ps = $&fn"
echo "tdz_neg_ps = $&tn"
* every fine offset beyond an edge pumps (no gap)
let ngap = 0
let i = 0
while i lt 25
  if offv[2+2*i]*1e12 gt tp
    if qv[2+2*i] lt qth
      let ngap = ngap + 1
    end
  end
  if -offv[3+2*i]*1e12 gt tn
    if qv[3+2*i] gt -qth
      let ngap = ngap + 1
    end
  end
  let i = i + 1
end
echo "pump_gaps = $&ngap"
* charge per surviving pulse: every pumping cycle of each sign
let qus = 0
let nus = 0
let qumin = 1
let qumax = 0
let qds = 0
let nds = 0
let qdmin = 1
let qdmax = 0
let qin = 0
let nmis = 0
let nearly = 0
let k = 2
while k lt nk
  if qv[k] gt qth
    let qus = qus + qv[k]
    let nus = nus + 1
    if qv[k] lt qumin
      let qumin = qv[k]
    end
    if qv[k] gt qumax
      let qumax = qv[k]
    end
  end
  if qv[k] lt -qth
    let qds = qds - qv[k]
    let nds = nds + 1
    if -qv[k] lt qdmin
      let qdmin = -qv[k]
    end
    if -qv[k] gt qdmax
      let qdmax = -qv[k]
    end
  end
  if abs(qv[k]) lt qth
    if abs(qv[k]) gt qin
      let qin = abs(qv[k])
    end
  end
* dz against the charge: a pumping cycle with dz = 1 (the logic would count a false dead zone), and a cycle
* without charge with dz = 0 (the flag is more sensitive than the pump: harmless)
  if abs(qv[k]) gt qth
    if dzv[k] gt $vhalf
      let nmis = nmis + 1
    end
  else
    if dzv[k] lt $vhalf
      let nearly = nearly + 1
    end
  end
  let k = k + 1
end
let qu_fc = 1e15*qus/nus
let qd_fc = 1e15*qds/nds
let qumin = 1e15*qumin
let qumax = 1e15*qumax
let qdmin = 1e15*qdmin
let qdmax = 1e15*qdmax
let qin = 1e15*qin
echo "q_up_fc = $&qu_fc"
echo "q_up_min_fc = $&qumin"
echo "q_up_max_fc = $&qumax"
echo "q_dn_fc = $&qd_fc"
echo "q_dn_min_fc = $&qdmin"
echo "q_dn_max_fc = $&qdmax"
echo "q_inside_max_fc = $&qin"
echo "dz_pump_flagged_inside = $&nmis"
echo "dz_flag_without_pump = $&nearly"
echo "dz_edge_changes = $&nchg"
* pump current in the middle of the one-shot (cycles +1 ns, -1 ns), and the one-shot's length
let na = floor((t0v + 54*tpv + 3n)/10p + 0.5)
let nb = floor((t0v + 55*tpv + 3n)/10p + 0.5)
if nb + 400 gt nlast
  echo "ERROR: the pump current windows (points $&na, $&nb, 400 long) lie outside the run (0 to $&nlast)"
  quit 1
end
let iu = (qc[na + 400] - qc[na])/4n
let id = -(qc[nb + 400] - qc[nb])/4n
let iu_ua = iu*1e6
let id_ua = id*1e6
let tu_ns = qus/nus/iu*1e9
let td_ns = qds/nds/id*1e9
echo "i_up_ua = $&iu_ua"
echo "i_dn_ua = $&id_ua"
echo "t_up_ns = $&tu_ns"
echo "t_dn_ns = $&td_ns"
* the longest run of cycles with dz = 1 in the neighbouring-harmonic slips (cycles 58..75)
let run = 0
let runmax = 0
let k = 58
while k lt nk
  if dzv[k] gt $vhalf
    let run = run + 1
    if run gt runmax
      let runmax = run
    end
  else
    let run = 0
  end
  if k eq 62
    let run = 0
  end
  if k eq 66
    let run = 0
  end
  if k eq 71
    let run = 0
  end
  let k = k + 1
end
echo "dz_run_slip = $&runmax"
* supply currents, averaged over one cycle inside the dead zone (cycle 1) and one pumping cycle (+1 ns)
let na = floor((t0v + 1*tpv - 5n)/10p + 0.5)
let nb = floor((t0v + 54*tpv - 5n)/10p + 0.5)
if na lt 0 or nb + 1600 gt nlast
  echo "ERROR: the supply windows (points $&na, $&nb, 1600 long) lie outside the run (0 to $&nlast)"
  quit 1
end
let ipin = -(qp[na + 1600] - qp[na])/16n*1e6
let icin = -(qcc[na + 1600] - qcc[na])/16n*1e6
let ipout = -(qp[nb + 1600] - qp[nb])/16n*1e6
let icout = -(qcc[nb + 1600] - qcc[nb])/16n*1e6
echo "idd_pfd_ua = $&ipin"
echo "idd_cp_ua = $&icin"
echo "idd_pfd_pump_ua = $&ipout"
echo "idd_cp_pump_ua = $&icout"
.endc
.end
