QLMV input match by .sp and LNA noise figure by .noise
* Two 50 ohm ports on RFP and RFN give the differential S11 in a 100 ohm system.
* ngspice holds a port source's 50 ohm without noise, so the output noise at the
* I channel's LNA drains is the circuit's own; the noise figure adds the 100 ohm
* source's part, taken from an isolated 100 ohm resistor at the corner's
* temperature and the differential transfer to those drains. Each channel has its
* own LNA halves, so the figure is the one each channel sees.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv

VDD VDD 0 {vdd}
VSU VDD VDDS 0
IREF VDD IREF 20u
VTUNE VTUNE 0 0.6
CIP IFIP 0 1p
CIN IFIN 0 1p
CQP IFQP 0 1p
CQN IFQN 0 1p
RIL IFIP IFIN 20k
RQL IFQP IFQN 20k

* ports, driven differentially for the noise transfer
VP1 RFP 0 dc 0 ac 0.5 portnum 1 z0 50
VP2 RFN 0 dc 0 ac 0.5 180 portnum 2 z0 50

* source noise density at this temperature
VCAL CAL 0 dc 0 ac 1
RCAL CAL CALO 100
RCALL CALO 0 1e12 noisy=0

.control
op
sp lin 81 1565e6 1585e6
let sdd = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd_db = db(mag(sdd) + 1e-15)
meas sp s11_worst_db max sdd_db
meas sp s11_worst_at max_at sdd_db
let s11w = s11_worst_db
let s11f = s11_worst_at/1e6
echo "s11_worst_db = $&s11w"
echo "s11_worst_mhz = $&s11f"

ac lin 1 1575.42e6 1575.42e6
let h = v(x1.dpi) - v(x1.dni)
let h2 = mag(h)*mag(h)
set transfer = "$&h2"
noise v(x1.dpi, x1.dni) vp1 lin 1 1575.42e6 1575.42e6
let out2 = onoise_spectrum*onoise_spectrum
set output = "$&out2"
noise v(calo) vcal lin 1 1575.42e6 1575.42e6
if $transfer > 0
  let nf = 10*log10(1 + $output/(onoise_spectrum*onoise_spectrum*$transfer))
  echo "nf_db = $&nf"
else
  echo "failure: no signal reaches the LNA drains, so there is no noise figure"
end
.endc
.end
