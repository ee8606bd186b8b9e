* LO frequency and amplitude at the end of each VTUNE step
* The including deck defines vd and the .csparam values tfirst, tstep, tmeas,
* nsteps and amp_min. Only whole periods between rising zero crossings count.
.control
let k = 0
while k < nsteps
  let te = tfirst + k*tstep
  let tb = te - tmeas
  meas tran vpp pp vd from=$&tb to=$&te
  meas tran vtk avg v(vtune) from=$&tb to=$&te
  let amp = vpp/2
  if amp < amp_min
    echo "no oscillation at step $&k: differential peak $&amp V"
  else
    meas tran tfirstrise when vd=0 rise=1 from=$&tb to=$&te
    meas tran tnextrise when vd=0 rise=2 from=$&tb to=$&te
    meas tran tlastrise when vd=0 rise=last from=$&tb to=$&te
    let periods = floor((tlastrise - tfirstrise)/(tnextrise - tfirstrise) + 0.5)
    let fmhz = periods/(tlastrise - tfirstrise)/1e6
    echo "vtune_$&k = $&vtk"
    echo "amp_$&k = $&amp"
    echo "periods_$&k = $&periods"
    echo "f_mhz_$&k = $&fmhz"
  end
  let k = k + 1
end
.endc
