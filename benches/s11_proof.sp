QLMV input match twice: S-parameters by .sp and the differential input impedance by .ac
* The parameters band_low, band_high and port_ohm come from the specification.
* Both runs are written with wrdata into the working folder: sparams.txt holds the
* four single-ended S-parameters, zdiff.txt the differential input impedance.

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

* ports for .sp
VP1 RFP 0 dc 0 portnum 1 z0 {port_ohm}
VP2 RFN 0 dc 0 portnum 2 z0 {port_ohm}

* differential current drive for .ac; RFP and RFN are DC blocked on chip
IDRIVE RFN RFP dc 0 ac 1
RFP RFP 0 1g
RFN RFN 0 1g

.csparam band_low={band_low}
.csparam band_high={band_high}

.control
set wr_singlescale
set wr_vecnames
* Sdd11 is the difference of two near values, so wrdata writes twelve digits
* instead of its default nine.
set numdgt=12

op
sp lin 81 $&band_low $&band_high
wrdata sparams.txt s_1_1 s_1_2 s_2_1 s_2_2

* The ports stay in the circuit as loads after .sp. A port impedance of 1 Tohm
* opens them, so the .ac sees the cell alone.
alter vp1 z0=1e12
alter vp2 z0=1e12
ac lin 81 $&band_low $&band_high
let zdiff = v(rfp) - v(rfn)
wrdata zdiff.txt zdiff
.endc
.end
