QLMV two-tone: IIP3 of the I and Q outputs with the LO trimmed to 1572.42 MHz
* The LO is trimmed as in the conversion bench (benches/lo_trim.inc), and then
* two tones of p_in each are switched on. The record starts tif later, covers
* trec (one period of the 1 MHz tone spacing) and goes to twotone.txt with the
* settings that eggstack.lobench needs in twotone.par. A trim that has not
* ended by tcap writes neither.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv
.include $ROOT/benches/lo_bench.inc

* two tones of p_in each available from the 100 ohm differential source; AMP
* holds the differential EMF of each, 0 V until the trim ends
.param p_in=-50 frf1=1575.42e6 frf2=1576.42e6
VAMP AMP 0 0
BRP SP 0 V = v(AMP)/2*(sin(2*pi*{frf1}*time) + sin(2*pi*{frf2}*time))
BRN SN 0 V = -v(AMP)/2*(sin(2*pi*{frf1}*time) + sin(2*pi*{frf2}*time))
RSP SP RFP 50
RSN SN RFN 50

.param tif=100n trec=1u
.csparam frf1={frf1}
.csparam frf2={frf2}
.csparam p_in={p_in}
.csparam emf={sqrt(8*100*1e-3*10**(p_in/10))}
.csparam tif={tif}
.csparam trec={trec}
.csparam tstop={tcap + tif + trec + 10n}

.control
set wr_vecnames
save v(x1.tpi) v(x1.tni) v(x1.tpq) v(x1.tnq) v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
.include $ROOT/benches/lo_trim.inc

* record
if trimmed = 1
  echo "vtune = $&vnow"
  let rf_on = tend
  let record_start = rf_on + tif
  let record_stop = record_start + trec + 2*h
  alter vamp dc = $&emf
  delete all
  stop when time > $&record_stop
  resume
  let lo = v(x1.tpi) - v(x1.tni)
  let loq = v(x1.tpq) - v(x1.tnq)
  let ifi = v(ifip) - v(ifin)
  let ifq = v(ifqp) - v(ifqn)
  let rf = v(rfp) - v(rfn)
  wrdata twotone.txt lo loq ifi ifq rf ifip ifin ifqp ifqn
  echo "rf_on = $&rf_on" > twotone.par
  echo "trim_window = $&tmeas" >> twotone.par
  echo "record_start = $&record_start" >> twotone.par
  echo "record_stop = $&record_stop" >> twotone.par
  echo "lo_target_hz = $&flo" >> twotone.par
  echo "inject_stop = $&tinj" >> twotone.par
  echo "rf1_hz = $&frf1" >> twotone.par
  echo "rf2_hz = $&frf2" >> twotone.par
  echo "p_in_dbm = $&p_in" >> twotone.par
end
.endc
.end
