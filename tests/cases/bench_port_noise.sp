Port sources in the AC and noise analyses: 100 ohm between two 50 ohm ports
VP1 A 0 dc 0 ac 1 portnum 1 z0 50
VP2 B 0 dc 0 ac 0 portnum 2 z0 50
R1 A B 100
.temp 27

.control
ac lin 1 1e9 1e9
let gain = mag(v(a) - v(b))
echo "port_gain = $&gain"
noise v(a, b) vp1 lin 1 1e9 1e9
let density = onoise_spectrum*1e9
echo "output_nv = $&density"
.endc
.end
