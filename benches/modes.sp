QLMV rotation senses at the DC point: frequency and net conductance of each sense
* The cell at its DC point with VTUNE at vtune, which the caller sets as a
* .param ahead of this deck. An AC current drives each tank
* pair differentially, the Q pair 90 degrees ahead of the I pair (the port
* table's sense) and then 90 degrees behind it (the other sense), so the cell
* answers in that sense alone. Each run reads the frequency where the I pair's
* admittance has no imaginary part, and the real part there, per tank side. A
* negative conductance means that the sense grows from the DC point.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv

VDD VDD 0 {vdd}
VSU VDD VDDS 0
IREF VDD IREF 20u
VTUNE VTUNE 0 {vtune}
RSP RFP 0 50
RSN RFN 0 50

* specified IF load: 1 pF per side, 20 kohm across
CIP IFIP 0 1p
CIN IFIN 0 1p
CQP IFQP 0 1p
CQN IFQN 0 1p
RIL IFIP IFIN 20k
RQL IFQP IFQN 20k

* drive of the tank pairs
IDI x1.tni x1.tpi dc 0 ac 1m 0
IDQ x1.tnq x1.tpq dc 0 ac 1m 90

.param fmin=0.9g fmax=2.6g points=3401
.csparam fmin={fmin}
.csparam fmax={fmax}
.csparam points={points}

.control
op

* port table's sense
ac lin $&points $&fmin $&fmax
let y = 2e-3/(v(x1.tpi) - v(x1.tni))
let b = imag(y)
let g = real(y)
meas ac fzero when b=0 cross=1
meas ac gzero find g when b=0 cross=1
let f_mhz = fzero/1e6
let g_ms = gzero*1e3
echo "f_right_mhz = $&f_mhz"
echo "g_right_ms = $&g_ms"

* other sense
alter idq acphase = -90
ac lin $&points $&fmin $&fmax
let y = 2e-3/(v(x1.tpi) - v(x1.tni))
let b = imag(y)
let g = real(y)
meas ac fzero when b=0 cross=1
meas ac gzero find g when b=0 cross=1
let f_mhz = fzero/1e6
let g_ms = gzero*1e3
echo "f_wrong_mhz = $&f_mhz"
echo "g_wrong_ms = $&g_ms"
.endc
.end
