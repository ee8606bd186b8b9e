QLMV start-up from a supply ramp
* VDD, VDDS and IREF ramp from zero in 100 ns, with no initial condition, and the
* LO must start by itself. settle_ns runs from the end of the ramp to the end of
* the last window of twin, counted back from tstop, in which the I core's
* differential LO amplitude (half its peak-to-peak) lies more than 10 % from its
* final value, half the peak-to-peak over the last tfinal. The bench fails,
* printing no figure, when the IF outputs keep an offset
* of 10 mV or more, when the Q core's LO does not lead the I core's by 90 degrees
* within 45, or when an oscillation below the LO settles at the IF outputs.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv

.param tramp=100n tstop=1200n h=10p twin=4n tfinal=100n vtune=0.6
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam h={h}
.csparam twin={twin}
.csparam tfinal={tfinal}
VDD VDD 0 pwl(0 0 {tramp} {vdd})
VSU VDD VDDS 0
IREF VDD IREF pwl(0 0 {tramp} 20u)
VTUNE VTUNE 0 {vtune}
RSP RFP 0 50
RSN RFN 0 50
CIP IFIP 0 1p
CIN IFIN 0 1p
CQP IFQP 0 1p
CQN IFQN 0 1p
RIL IFIP IFIN 20k
RQL IFQP IFQN 20k

.control
save v(x1.tpi) v(x1.tni) v(x1.tpq) v(x1.tnq) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vsu)
tran $&h $&tstop 0 $&h
let vi = v(x1.tpi) - v(x1.tni)
let vq = v(x1.tpq) - v(x1.tnq)
let difi = v(ifip) - v(ifin)
let difq = v(ifqp) - v(ifqn)
let tb = tstop - tfinal
meas tran ampfinal pp vi from=$&tb to=$&tstop
let final = ampfinal/2
echo "lo_peak_v = $&final"

* envelope, window by window, backward from the end
let settle = tramp
let te = tstop
while te > tramp + twin
  let tw = te - twin
  meas tran ppw pp vi from=$&tw to=$&te
  let amp = ppw/2
  if abs(amp - final) > 0.1*final
    let settle = te
    break
  end
  let te = tw
end
let settle_ns = (settle - tramp)*1e9

* current into VDDS after settling
meas tran isu avg i(vsu) from=$&tb to=$&tstop
let residual = abs(isu)*1e6

* IF offset and a slow oscillation at the IF outputs: the mean over each LO-free window
meas tran offi avg difi from=$&tb to=$&tstop
meas tran offq avg difq from=$&tb to=$&tstop
let swing = 0
let te = tstop
while te > tb + twin
  let tw = te - twin
  meas tran wi avg difi from=$&tw to=$&te
  meas tran wq avg difq from=$&tw to=$&te
  if abs(wi - offi) > swing
    let swing = abs(wi - offi)
  end
  if abs(wq - offq) > swing
    let swing = abs(wq - offq)
  end
  let te = tw
end

* LO sequence: phase of the Q core's LO against the I core's, from rising zero crossings
meas tran ti1 when vi=0 rise=1 from=$&tb to=$&tstop
meas tran ti2 when vi=0 rise=2 from=$&tb to=$&tstop
meas tran tq1 when vq=0 rise=1 from=$&ti1 to=$&tstop
let period = ti2 - ti1
let lead = 360*(1 - (tq1 - ti1)/period)
let flo = 1/period/1e6
echo "lo_mhz = $&flo"
echo "q_lead_deg = $&lead"
let offi_mv = offi*1e3
let offq_mv = offq*1e3
let swing_mv = swing*1e3
echo "if_offset_i_mv = $&offi_mv"
echo "if_offset_q_mv = $&offq_mv"
echo "if_slow_swing_mv = $&swing_mv"

let failed = 0
if abs(offi) >= 0.01
  echo "failure: IF offset of the I pair is $&offi V"
  let failed = 1
end
if abs(offq) >= 0.01
  echo "failure: IF offset of the Q pair is $&offq V"
  let failed = 1
end
if abs(lead - 90) > 45
  echo "failure: the Q core's LO leads the I core's by $&lead degrees, not 90"
  let failed = 1
end
if swing >= 0.01
  echo "failure: an oscillation below the LO swings the IF outputs by $&swing V"
  let failed = 1
end
if final < 0.05
  echo "failure: no LO, differential peak $&final V"
  let failed = 1
end
if failed = 0
  echo "settle_ns = $&settle_ns"
  echo "residual_ua = $&residual"
end
.endc
.end
