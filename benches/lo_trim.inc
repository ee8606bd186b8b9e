* LO trim shared by the conversion, twotone and compression benches. It starts
* the transient to tstop, writes the tank pairs up to tfirst to lo_start.txt
* and stops every twait. It ends with trimmed = 1, the run stopped at tend and
* VTUNE at vnow, or with trimmed = -1 once tend passes tcap.

let tend = tfirst
stop when time > $&tend
tran $&h $&tstop 0 $&h

* the tank pairs while the wrong-sense injection ran, for the post step
let lo = v(x1.tpi) - v(x1.tni)
let loq = v(x1.tpq) - v(x1.tnq)
wrdata lo_start.txt lo loq
let reading = 0
let vnow = vstart
let fprev = 0
let vsettled = 0
let fsettled = 0
let steps = 0
let trimmed = 0
while trimmed = 0
  let lo = v(x1.tpi) - v(x1.tni)
  let tb = tend - tmeas
  meas tran tr1 when lo=0 rise=1 from=$&tb to=$&tend
  meas tran tr2 when lo=0 rise=2 from=$&tb to=$&tend
  meas tran trl when lo=0 rise=last from=$&tb to=$&tend
  let fnow = floor((trl - tr1)/(tr2 - tr1) + 0.5)/(trl - tr1)
  let fmhz = fnow/1e6
  echo "trim_vtune_$&reading = $&vnow"
  echo "trim_mhz_$&reading = $&fmhz"
  let agree = abs(fnow - fprev)
  if agree < fsettle | agree < abs(fnow - flo)/10
    if abs(fnow - flo) < ftrim & agree < fsettle
      let trimmed = 1
    else
      let slope = kvco
      if steps > 0
        let slope = (fnow - fsettled)/(vnow - vsettled)
        if slope > kvco/4 | slope < 4*kvco
          let slope = kvco
        end
      end
      let vnext = vnow + (flo - fnow)/slope
      if vnext > vnow + vjump
        let vnext = vnow + vjump
      end
      if vnext < vnow - vjump
        let vnext = vnow - vjump
      end
      if vnext > vmax
        let vnext = vmax
      end
      if vnext < vmin
        let vnext = vmin
      end
      let vsettled = vnow
      let fsettled = fnow
      let vnow = vnext
      let steps = steps + 1
      alter vtune dc = $&vnow
      let fnow = 0
    end
  end
  let fprev = fnow
  let reading = reading + 1
  if trimmed = 0
    let tend = tend + twait
    if tend > tcap
      echo "trim failed: the LO has not settled within ftrim of flo by tcap"
      let trimmed = -1
    else
      delete all
      stop when time > $&tend
      resume
    end
  end
end
