LNA input impedance of the QLMV cell by .ac
* A differential AC current into RFP and RFN at the cell's DC point; each half's
* input impedance is half the differential one. w0 is where its imaginary part
* crosses zero from below.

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

* AC drive; RFP and RFN are DC blocked on chip, so they float at DC through 1 Gohm
IDRIVE RFN RFP dc 0 ac 1
RFP RFP 0 1g
RFN RFN 0 1g

.control
ac lin 1201 0.8g 2.4g
let zre = real(v(rfp) - v(rfn))/2
let zim = imag(v(rfp) - v(rfn))/2
meas ac f0_hz when zim=0 rise=1
meas ac re_zin_ohm find zre at=f0_hz
let f0_mhz = f0_hz/1e6
echo "f0_mhz = $&f0_mhz"
echo "re_zin_ohm = $&re_zin_ohm"
.endc
.end
