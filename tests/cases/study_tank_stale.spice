* tank: QVCO tank, one core's resonator
* Stale copy of the tank netlist (eight varactor units) for the study tests.

.subckt tank TP TN AP AN VTUNE VSS
* coils, tank node to supply-side end
XLP TP AP VSS inductor2 w=10u s=2.1u d=220u nr_r=4
XLN TN AN VSS inductor2 w=10u s=2.1u d=220u nr_r=4

* varactor coupling
XCCP TP GP cap_cmim w=60u l=60u m=1
XCCN TN GN cap_cmim w=60u l=60u m=1

* varactor banks
XMVP VTUNE GP VTUNE VTUNE sg13_lv_pmos w=100u l=0.5u ng=20 m=8
XMVN VTUNE GN VTUNE VTUNE sg13_lv_pmos w=100u l=0.5u ng=20 m=8

* varactor gate bias
XRBP GP VSS VSS rppd w=0.5u l=7.5u
XRBN GN VSS VSS rppd w=0.5u l=7.5u

* A-node bypass
XCBP AP VSS cap_cmim w=60u l=60u m=4
XCBN AN VSS cap_cmim w=60u l=60u m=4
.ends tank
