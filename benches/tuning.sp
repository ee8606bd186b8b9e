QLMV tuning: LO frequency at three VTUNE points after the start-up kick
* From the DC point SUCAP is set to 0 V, so the start-up device kicks the QVCO.
* VTUNE holds 0 V while the LO settles, then steps to the point of greatest
* capacitance and to 1.2 V. Each point is read over its last tmeas from the
* rising zero crossings of the I core's differential tank voltage, and the
* trapezoidal rule's warp at the fixed step h is taken out:
* f = tan(pi f_read h) / (pi h).

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv

VDD VDD 0 {vdd}
VSU VDD VDDS 0
IREF VDD IREF 20u
RSP RFP 0 50
RSN RFN 0 50
CIP IFIP 0 1p
CIN IFIN 0 1p
CQP IFQP 0 1p
CQN IFQN 0 1p
RIL IFIP IFIN 20k
RQL IFQP IFQN 20k

.param h=10p tfirst=200n tpoint=80n tmeas=16n vmid=1.1 amp_min=0.05
.csparam h={h}
.csparam tfirst={tfirst}
.csparam lscale_run={lscale}
.csparam tpoint={tpoint}
.csparam tmeas={tmeas}
.csparam amp_min={amp_min}
.csparam tstop={tfirst + 2*tpoint}
VTUNE VTUNE 0 pwl(0 0 {tfirst} 0 {tfirst + 1n} {vmid} {tfirst + tpoint} {vmid} {tfirst + tpoint + 1n} 1.2)

.ic v(x1.sucap)=0

.control
save v(x1.tpi) v(x1.tni) v(vtune)
tran $&h $&tstop 0 $&h
let vd = v(x1.tpi) - v(x1.tni)
echo "lscale = $&lscale_run"
let k = 0
let flow = 1e12
let fhigh = 0
let measured = 0
while k < 3
  let te = tfirst + k*tpoint
  let tb = te - tmeas
  meas tran vpp pp vd from=$&tb to=$&te
  meas tran vt avg v(vtune) from=$&tb to=$&te
  let amp = vpp/2
  echo "vtune_$&k = $&vt"
  echo "amp_$&k = $&amp"
  if amp < amp_min
    echo "no oscillation at point $&k: differential peak $&amp V"
  else
    meas tran tr1 when vd=0 rise=1 from=$&tb to=$&te
    meas tran tr2 when vd=0 rise=2 from=$&tb to=$&te
    meas tran trl when vd=0 rise=last from=$&tb to=$&te
    let periods = floor((trl - tr1)/(tr2 - tr1) + 0.5)
    let fread = periods/(trl - tr1)
    let f = tan(pi*fread*h)/(pi*h)/1e6
    let fr = fread/1e6
    echo "f_read_mhz_$&k = $&fr"
    echo "f_mhz_$&k = $&f"
    let measured = measured + 1
    if f < flow
      let flow = f
    end
    if f > fhigh
      let fhigh = f
    end
  end
  let k = k + 1
end
if measured = 3
  echo "f_low_mhz = $&flow"
  echo "f_high_mhz = $&fhigh"
end
.endc
.end
