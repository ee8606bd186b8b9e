QLMV sense: the rotation sense that the QVCO settles in after a start in the wrong sense
* The cell starts from its DC point with SUCAP at 0 V and the wrong-sense drive
* of the trimmed LO benches (benches/lo_bench.inc) until tinj, and then runs
* free at VTUNE vstart until tend, with the step held at h. The deck writes the
* tank pairs of the whole run to lo_start.txt and its settings to sense.par,
* and eggstack.lobench reads the sense over the last tlast.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv
.include $ROOT/benches/lo_bench.inc
RSP RFP 0 50
RSN RFN 0 50

.param tend=700n tlast=100n
.csparam tend={tend}
.csparam tlast={tlast}

.control
set wr_vecnames
save v(x1.tpi) v(x1.tni) v(x1.tpq) v(x1.tnq)
tran $&h $&tend 0 $&h
let lo = v(x1.tpi) - v(x1.tni)
let loq = v(x1.tpq) - v(x1.tnq)
wrdata lo_start.txt lo loq
let last = tend - tlast
echo "lo_target_hz = $&flo" > sense.par
echo "inject_stop = $&tinj" >> sense.par
echo "last_start = $&last" >> sense.par
echo "last_stop = $&tend" >> sense.par
.endc
.end
