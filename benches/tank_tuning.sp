Tank tuning: VTUNE stepped through 25 values in one transient
* The tank alone, loaded by 0.45 pF per side for the core, mixers and couplers,
* with testbench IF loads on AP and AN and a testbench cross-coupled pair.

.param tfirst=200n tstep=80n tmeas=16n trise=1n nsteps=25 vstep=0.05 amp_min=0.05
.csparam tfirst={tfirst}
.csparam tstep={tstep}
.csparam tmeas={tmeas}
.csparam nsteps={nsteps}
.csparam amp_min={amp_min}
.csparam tstop={tfirst + (nsteps - 1)*tstep}

XTANK TP TN AP AN VTUNE 0 tank

* fixed tank loads; the TP load returns through the kick source
CLP TP KICK 0.45p
CLN TN 0 0.45p

* start-up kick: 0.2 V left on the TP load at t = 0
VKICK KICK 0 pwl(0 0.2 10p 0)

* IF loads: current source, load resistor to the common-mode level, 1 pF
VDD VDD 0 {vdd}
VCM CM 0 0.96
IAP VDD AP 0.53m
IAN VDD AN 0.53m
RAP AP CM 1.6k
RAN AN CM 1.6k
CAP AP 0 1p
CAN AN 0 1p

* cross-coupled pair with AC-coupled gates biased from VBG
XM1 TP G1 S 0 sg13_lv_nmos w=60u l=0.13u ng=12
XM2 TN G2 S 0 sg13_lv_nmos w=60u l=0.13u ng=12
CG1 TN G1 1p
CG2 TP G2 1p
RG1 G1 VBG 1.5k
RG2 G2 VBG 1.5k
VBG VBG 0 1.06
ITAIL S 0 1.06m

* VTUNE staircase, one vstep each tstep after tfirst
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

.control
* keep only the nets the measurements read, so an extracted tank fits in memory
save v(tp) v(tn) v(ap) v(an) v(vtune)
tran 1p $&tstop 0 5p
let vd = v(tp) - v(tn)
.endc
.include lo_frequency.inc

* LO left on the A nodes at the first and last step
.control
let va = v(ap) - v(an)
let te = tfirst
let tb = te - tmeas
meas tran vafirst pp va from=$&tb to=$&te
let te = tstop
let tb = te - tmeas
meas tran valast pp va from=$&tb to=$&te
let afirst = vafirst/2*1e3
let alast = valast/2*1e3
echo "a_peak_first_mv = $&afirst"
echo "a_peak_last_mv = $&alast"
.endc
.end
