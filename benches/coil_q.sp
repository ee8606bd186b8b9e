Coil impedance at 1572 MHz
* One tank coil with its far end and substrate grounded, driven by a 1 A AC current.
* The geometry comes in as coil_w, coil_s, coil_d and coil_turns.

XCOIL P 0 0 inductor2 w={coil_w} s={coil_s} d={coil_d} nr_r={coil_turns}
IDRIVE 0 P dc 0 ac 1

.control
ac lin 1 1.572e9 1.572e9
let zr = real(v(p))
let zi = imag(v(p))
let q = zi/zr
let lnh = zi/(2*pi*frequency)*1e9
echo "coil_q = $&q"
echo "coil_l_nh = $&lnh"
echo "coil_r_ohm = $&zr"
.endc
.end
