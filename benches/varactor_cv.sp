Varactor bank large-signal C-V
* C is the fundamental current in quadrature with the drive, over omega times
* the drive amplitude, taken over whole periods once the gate bias has settled.

.param fdrive=1.572e9 vdrive=0.3
.csparam fdrive={fdrive}
.csparam vdrive={vdrive}

XBRANCH T VTUNE 0 varactor_branch
VDRIVE T 0 dc 0.96 sin(0.96 {vdrive} {fdrive})
VTUNE VTUNE 0 dc 0

.control
let omega = 2*pi*fdrive
let period = 1/fdrive
let tb = 40*period
let te = 80*period
let k = 0
while k < 25
  let vt = k*0.05
  alter vtune dc = $&vt
  tran 1p $&te 0 5p

  * quadrature part of the fundamental
  let iq = -i(vdrive)*cos(omega*time)
  meas tran qint integ iq from=$&tb to=$&te
  let cff = 2*qint/(te-tb)/(omega*vdrive)*1e15
  echo "vtune_$&k = $&vt"
  echo "c_ff_$&k = $&cff"
  destroy all
  let k = k + 1
end
.endc
.end
