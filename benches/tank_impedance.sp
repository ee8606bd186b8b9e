Tank differential impedance: peak magnitude and its frequency
* The tank with the tuning bench's loads, driven by a differential AC current
* between TP and TN at one VTUNE, lscale and corner (vtune and lscale come
* from the caller as .param lines).

XTANK TP TN AP AN VTUNE 0 tank

* fixed tank loads and IF load stand-ins, as on the tuning bench
CLP TP 0 0.45p
CLN TN 0 0.45p
VCM CM 0 0.96
RAP AP CM 1.6k
RAN AN CM 1.6k
CAP AP 0 1p
CAN AN 0 1p

VTUNE VTUNE 0 {vtune}
IDRIVE TN TP dc 0 ac 1

.control
ac lin 1201 0.8g 3.2g
let zd = mag(v(tp) - v(tn))
meas ac zmax_ohm max zd
meas ac fres_hz max_at zd
let fres_mhz = fres_hz/1e6
echo "zmax_ohm = $&zmax_ohm"
echo "fres_mhz = $&fres_mhz"
.endc
.end
