* The detector bench former gain reading (benches/cspd.sp before the lock-point reading): the chord between the two sweep points that bracket the zero crossing of positive slope, kept as a test input; tests/test_cspd_search.py shows that it reads one side of a two-sided curve.
* zero crossing of positive slope (dt rises with k except at one wrap); the sweep closes on itself, so
* the last point and the first are neighbours too (pair npts-1, 0)
let kpd = 0
let off = 0
let nz = 0
let kz = 0
let k = 0
while k < npts
  let k1 = k + 1
  if k1 = npts
    let k1 = 0
  end
  if dts[k1] > dts[k]
    if vhs[k] < 0
      if vhs[k1] >= 0
        let kpd = (vhs[k1] - vhs[k]) / (dts[k1] - dts[k])
        let off = dts[k] - vhs[k] / kpd
        let nz = nz + 1
        let kz = k1
      end
    end
  end
  let k = k + 1
end
