QLMV DC operating point, margins and IF impedance
* The cell at its DC point with the specified IF load, IREF from VDD and VDDS on
* VDD through an ammeter; VTUNE at mid-range. An AC current drives each IF pair
* differentially in turn, and the real part of the impedance must stay positive
* from 1 kHz to 30 MHz.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv

VDD VDD 0 {vdd}
VSU VDD VDDS 0
IREF VDD IREF 20u
VTUNE VTUNE 0 0.6

* 100 ohm differential source, at rest
RSP RFP 0 50
RSN RFN 0 50

* specified IF load: 1 pF per side, 20 kohm across
CIP IFIP 0 1p
CIN IFIN 0 1p
CQP IFQP 0 1p
CQN IFQN 0 1p
RIL IFIP IFIN 20k
RQL IFQP IFQN 20k

* differential AC drive of each IF pair
IDI IFIN IFIP dc 0 ac 1
IDQ IFQN IFQP dc 0 ac 0

.control
op

* supply current, IREF and VDDS included
let idd = -i(vdd)*1e3
let iddsu = abs(i(vsu))*1e6
echo "idd_ma = $&idd"
echo "vdds_ua = $&iddsu"

* DC column
let vtail = v(x1.xlna.t)
let vlnad = v(x1.dpi)
let vmix = v(x1.oip)
let vtank = v(x1.tpi)
let vifi = v(ifip)
let vifq = v(ifqp)
let vbg = v(x1.vbg)
let vbl = v(x1.vbl)
let vbt = v(x1.vbt)
let vcm = v(x1.vcm)
let viref = v(iref)
echo "v_tail = $&vtail"
echo "v_lna_drain = $&vlnad"
echo "v_mixer_out = $&vmix"
echo "v_tank = $&vtank"
echo "v_ifi = $&vifi"
echo "v_ifq = $&vifq"
echo "v_vbg = $&vbg"
echo "v_vbl = $&vbl"
echo "v_vbt = $&vbt"
echo "v_vcm = $&vcm"
echo "v_iref = $&viref"
.endc
* vds - vdsat of every device of the DC column, mV; the least of each group is its margin
* (the switches are meant to sit in triode, so their margin is negative)
.control
let mb = vector(1)
let mb[0] = (abs(@n.x1.xlna.xmb.nsg13_lv_nmos[vds]) - abs(@n.x1.xlna.xmb.nsg13_lv_nmos[vdss]))*1e3
let mb_least = vecmin(mb)
echo "margin_mb_mv = $&mb_least"
let lna = vector(4)
let lna[0] = (abs(@n.x1.xlna.xm1i.nsg13_lv_nmos[vds]) - abs(@n.x1.xlna.xm1i.nsg13_lv_nmos[vdss]))*1e3
let lna[1] = (abs(@n.x1.xlna.xm1q.nsg13_lv_nmos[vds]) - abs(@n.x1.xlna.xm1q.nsg13_lv_nmos[vdss]))*1e3
let lna[2] = (abs(@n.x1.xlna.xm2i.nsg13_lv_nmos[vds]) - abs(@n.x1.xlna.xm2i.nsg13_lv_nmos[vdss]))*1e3
let lna[3] = (abs(@n.x1.xlna.xm2q.nsg13_lv_nmos[vds]) - abs(@n.x1.xlna.xm2q.nsg13_lv_nmos[vdss]))*1e3
let lna_least = vecmin(lna)
echo "margin_lna_mv = $&lna_least"
let switch = vector(8)
let switch[0] = (abs(@n.x1.xquadi.xm1.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadi.xm1.nsg13_lv_nmos[vdss]))*1e3
let switch[1] = (abs(@n.x1.xquadi.xm2.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadi.xm2.nsg13_lv_nmos[vdss]))*1e3
let switch[2] = (abs(@n.x1.xquadi.xm3.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadi.xm3.nsg13_lv_nmos[vdss]))*1e3
let switch[3] = (abs(@n.x1.xquadi.xm4.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadi.xm4.nsg13_lv_nmos[vdss]))*1e3
let switch[4] = (abs(@n.x1.xquadq.xm1.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadq.xm1.nsg13_lv_nmos[vdss]))*1e3
let switch[5] = (abs(@n.x1.xquadq.xm2.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadq.xm2.nsg13_lv_nmos[vdss]))*1e3
let switch[6] = (abs(@n.x1.xquadq.xm3.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadq.xm3.nsg13_lv_nmos[vdss]))*1e3
let switch[7] = (abs(@n.x1.xquadq.xm4.nsg13_lv_nmos[vds]) - abs(@n.x1.xquadq.xm4.nsg13_lv_nmos[vdss]))*1e3
let switch_least = vecmin(switch)
echo "margin_switch_mv = $&switch_least"
let core = vector(4)
let core[0] = (abs(@n.x1.xcorei.xm1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcorei.xm1.nsg13_lv_nmos[vdss]))*1e3
let core[1] = (abs(@n.x1.xcorei.xm2.nsg13_lv_nmos[vds]) - abs(@n.x1.xcorei.xm2.nsg13_lv_nmos[vdss]))*1e3
let core[2] = (abs(@n.x1.xcoreq.xm1.nsg13_lv_nmos[vds]) - abs(@n.x1.xcoreq.xm1.nsg13_lv_nmos[vdss]))*1e3
let core[3] = (abs(@n.x1.xcoreq.xm2.nsg13_lv_nmos[vds]) - abs(@n.x1.xcoreq.xm2.nsg13_lv_nmos[vdss]))*1e3
let core_least = vecmin(core)
echo "margin_core_mv = $&core_least"
let load = vector(4)
let load[0] = (abs(@n.x1.xloadi.xmp1.nsg13_lv_pmos[vds]) - abs(@n.x1.xloadi.xmp1.nsg13_lv_pmos[vdss]))*1e3
let load[1] = (abs(@n.x1.xloadi.xmp2.nsg13_lv_pmos[vds]) - abs(@n.x1.xloadi.xmp2.nsg13_lv_pmos[vdss]))*1e3
let load[2] = (abs(@n.x1.xloadq.xmp1.nsg13_lv_pmos[vds]) - abs(@n.x1.xloadq.xmp1.nsg13_lv_pmos[vdss]))*1e3
let load[3] = (abs(@n.x1.xloadq.xmp2.nsg13_lv_pmos[vds]) - abs(@n.x1.xloadq.xmp2.nsg13_lv_pmos[vdss]))*1e3
let load_least = vecmin(load)
echo "margin_load_mv = $&load_least"
.endc
.control
ac dec 10 1e3 30e6
let zi = real(v(ifip) - v(ifin))
meas ac zi_min min zi
let zimin = zi_min/2
echo "if_re_i_min_ohm = $&zimin"
alter idi acmag = 0
alter idq acmag = 1
ac dec 10 1e3 30e6
let zq = real(v(ifqp) - v(ifqn))
meas ac zq_min min zq
let zqmin = zq_min/2
echo "if_re_q_min_ohm = $&zqmin"
.endc
.end
