QLMV tuning sweep: VTUNE stepped through 25 values in one transient
* The make target's sweep at a 5 ps maximum step (no warp correction). From the
* DC point SUCAP is set to 0 V, so the start-up device kicks the QVCO; VTUNE
* holds 0 V for tfirst and then rises by vstep every tstep. Each step is read over
* its last tmeas from the whole periods between rising zero crossings of the I
* core's differential tank voltage.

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

.param tfirst=200n tstep=80n tmeas=16n trise=1n nsteps=25 vstep=0.05 amp_min=0.05
.csparam tfirst={tfirst}
.csparam lscale_run={lscale}
.csparam tstep={tstep}
.csparam tmeas={tmeas}
.csparam nsteps={nsteps}
.csparam amp_min={amp_min}
.csparam tstop={tfirst + (nsteps - 1)*tstep}

VTUNE VTUNE 0 pwl(0 0 {tfirst} 0
+ {tfirst + trise} {1*vstep} {tfirst + 1*tstep} {1*vstep}
+ {tfirst + 1*tstep + trise} {2*vstep} {tfirst + 2*tstep} {2*vstep}
+ {tfirst + 2*tstep + trise} {3*vstep} {tfirst + 3*tstep} {3*vstep}
+ {tfirst + 3*tstep + trise} {4*vstep} {tfirst + 4*tstep} {4*vstep}
+ {tfirst + 4*tstep + trise} {5*vstep} {tfirst + 5*tstep} {5*vstep}
+ {tfirst + 5*tstep + trise} {6*vstep} {tfirst + 6*tstep} {6*vstep}
+ {tfirst + 6*tstep + trise} {7*vstep} {tfirst + 7*tstep} {7*vstep}
+ {tfirst + 7*tstep + trise} {8*vstep} {tfirst + 8*tstep} {8*vstep}
+ {tfirst + 8*tstep + trise} {9*vstep} {tfirst + 9*tstep} {9*vstep}
+ {tfirst + 9*tstep + trise} {10*vstep} {tfirst + 10*tstep} {10*vstep}
+ {tfirst + 10*tstep + trise} {11*vstep} {tfirst + 11*tstep} {11*vstep}
+ {tfirst + 11*tstep + trise} {12*vstep} {tfirst + 12*tstep} {12*vstep}
+ {tfirst + 12*tstep + trise} {13*vstep} {tfirst + 13*tstep} {13*vstep}
+ {tfirst + 13*tstep + trise} {14*vstep} {tfirst + 14*tstep} {14*vstep}
+ {tfirst + 14*tstep + trise} {15*vstep} {tfirst + 15*tstep} {15*vstep}
+ {tfirst + 15*tstep + trise} {16*vstep} {tfirst + 16*tstep} {16*vstep}
+ {tfirst + 16*tstep + trise} {17*vstep} {tfirst + 17*tstep} {17*vstep}
+ {tfirst + 17*tstep + trise} {18*vstep} {tfirst + 18*tstep} {18*vstep}
+ {tfirst + 18*tstep + trise} {19*vstep} {tfirst + 19*tstep} {19*vstep}
+ {tfirst + 19*tstep + trise} {20*vstep} {tfirst + 20*tstep} {20*vstep}
+ {tfirst + 20*tstep + trise} {21*vstep} {tfirst + 21*tstep} {21*vstep}
+ {tfirst + 21*tstep + trise} {22*vstep} {tfirst + 22*tstep} {22*vstep}
+ {tfirst + 22*tstep + trise} {23*vstep} {tfirst + 23*tstep} {23*vstep}
+ {tfirst + 23*tstep + trise} {24*vstep})

.ic v(x1.sucap)=0

.control
save v(x1.tpi) v(x1.tni) v(vtune)
tran 1p $&tstop 0 5p
let vd = v(x1.tpi) - v(x1.tni)
echo "lscale = $&lscale_run"
.endc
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
.end
