* Circuit and trim settings shared by the conversion, twotone and compression
* benches; each bench adds its RF source, its record and tstop.

VDD VDD 0 {vdd}
VSU VDD VDDS 0
IREF VDD IREF 20u
VTUNE VTUNE 0 {vstart}

* specified IF load: 1 pF per side, 20 kohm across
CIP IFIP 0 1p
CIN IFIN 0 1p
CQP IFQP 0 1p
CQN IFQN 0 1p
RIL IFIP IFIN 20k
RQL IFQP IFQN 20k

.ic v(x1.sucap)=0

* wrong-sense start: until tinj two current sources drive the tank pairs at
* flo with the Q pair lagging the I pair, the sequence opposite to the port
* table's, so every figure shows that the cell leaves that sense by itself.
* The drive rises over tinjrise so that the DC point sees none of it.
BINI x1.tpi x1.tni I = time < {tinj} ? {iinj}*min(time/{tinjrise}, 1)*sin(2*pi*{flo}*time) : 0
BINQ x1.tpq x1.tnq I = time < {tinj} ? -{iinj}*min(time/{tinjrise}, 1)*cos(2*pi*{flo}*time) : 0

* Hold the step at h. Left to the truncation-error control, ngspice rejected
* and shortened about a third of the 20 ps steps as the IF envelope changed,
* and since the trapezoidal rule's frequency warp (about 5 MHz at 20 ps)
* follows the step, the LO was frequency-modulated by up to 2 MHz. A fixed
* warp is taken out by the trim.
.option trtol=50

.param flo=1572.42e6 h=20p vstart=0.365 kvco=-1100e6 vmin=0 vmax=1.2 vjump=0.2
.param tfirst=160n twait=60n tmeas=60n fsettle=100e3 ftrim=100e3 tcap=2.5u tinj=100n tinjrise=2n iinj=1m
.csparam flo={flo}
.csparam h={h}
.csparam vstart={vstart}
.csparam kvco={kvco}
.csparam vmin={vmin}
.csparam vmax={vmax}
.csparam vjump={vjump}
.csparam tfirst={tfirst}
.csparam twait={twait}
.csparam tmeas={tmeas}
.csparam fsettle={fsettle}
.csparam ftrim={ftrim}
.csparam tcap={tcap}
.csparam tinj={tinj}
