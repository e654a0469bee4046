ebsampleclock vco_op bench: DC operating point of the vco cell alone (schematic), en = 0 and en = 1
* What it runs: the vco cell with only its static environment: the coil pi model on lp/ln (the DC path of
* the collectors), VCC/VDD at the corner's {vcc}/{vdd} (signoff supplies models, .temp, vcc, vdd), vctrl at
* 0.6 V through 1 kohm, b0..b4 at 0/VDD through 1 kohm, ib from a 50 uA bench current source out of VCC
* (the bias cell's output, ideal here: this bench checks the cell alone). For each of en = 0 and 1 and
* codes 10 (01010) and 21 (10101), so every bank switch is seen on and off, a plain `op` with default
* options; no .nodeset, no .ic.
* Figures: op_fail (number of the four operating points that did not converge or left a node undefined),
*   per point (echo lines) the core current and the nodes that would float if a bias path were missing:
*   the bases bq1/bq2 and vbb, nf, nb, ce, tx, the varactor nodes vp/vn and gates vgh/vgl, and every bank
*   switch node s<k>p/s<k>n with its bias m<k>. icore_on_ma / icore_off_ma: VCC current with en = 1 / 0.
* Run time: four DC operating points, a few seconds.

.param code=10 ven=1
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vmcc vcc vccv 0
Iib vcc ib 50u
Vct vcts 0 0.6
Rct vcts vctrl 1k
Ven ens 0 {vdd*ven}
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

.control
setplot const
let nfail = 0
let ion = 0
let ioff = 0
foreach e 1 0
  foreach cd 10 21
    setplot const
    let okp = 0
    alterparam ven=$e
    alterparam code=$cd
    destroy all
    reset
    op
    let const.okp = length(v(xvco.bq1)) gt 0
    let ic = -i(vcc)*1000
    echo "point en=$e code=$cd icc_ma=$&ic bq1=$&v(xvco.bq1) bq2=$&v(xvco.bq2) vbb=$&v(xvco.vbb) nf=$&v(xvco.nf) nb=$&v(xvco.nb) ce=$&v(xvco.ce) tx=$&v(xvco.tx) ib=$&v(ib)"
    echo "point en=$e code=$cd vp=$&v(xvco.vp) vn=$&v(xvco.vn) vgh=$&v(xvco.vgh) vgl=$&v(xvco.vgl)"
    echo "point en=$e code=$cd s0p=$&v(xvco.s0p) s0n=$&v(xvco.s0n) m0=$&v(xvco.m0) s1p=$&v(xvco.s1p) s1n=$&v(xvco.s1n) m1=$&v(xvco.m1) s2p=$&v(xvco.s2p) s2n=$&v(xvco.s2n) m2=$&v(xvco.m2)"
    echo "point en=$e code=$cd s3p=$&v(xvco.s3p) s3n=$&v(xvco.s3n) m3=$&v(xvco.m3) s4p=$&v(xvco.s4p) s4n=$&v(xvco.s4n) m4=$&v(xvco.m4)"
    if $e eq 1
      let const.ion = ic
    else
      let const.ioff = ic
    end
    setplot const
    if okp eq 0
      let nfail = nfail + 1
    end
  end
end
echo "op_fail = $&nfail"
echo "icore_on_ma = $&ion"
echo "icore_off_ma = $&ioff"
.endc
.end
