Ideal LC tank at the tuning bench's step
* Two ideal 1572 MHz resonators, kicked and measured as the tuning bench does.
* The figure f_exact_mhz is 1/(2 pi sqrt(LC)) of the same elements.

.param lside=5.5n cside=1.8627p
.param tfirst=40n tstep=40n tmeas=16n nsteps=1 amp_min=0.05
.csparam tfirst={tfirst}
.csparam tstep={tstep}
.csparam tmeas={tmeas}
.csparam nsteps={nsteps}
.csparam amp_min={amp_min}
.csparam tstop={tfirst + (nsteps - 1)*tstep}
.csparam fexact={1/(2*3.14159265358979*sqrt(lside*cside))}

LP TP 0 {lside}
LN TN 0 {lside}
CP TP KICK {cside}
CN TN 0 {cside}
VKICK KICK 0 pwl(0 0.2 10p 0)
VTUNE VTUNE 0 dc 0

.control
tran 1p $&tstop 0 5p
let vd = v(tp) - v(tn)
let fexactmhz = fexact/1e6
echo "f_exact_mhz = $&fexactmhz"
.endc
.include lo_frequency.inc
.end
