QLMV conversion: gain, I/Q phase and supply current with the LO trimmed to 1572.42 MHz
* One transient at a step held at h (benches/lo_bench.inc). From the DC
* point SUCAP is set to 0 V, so the start-up device kicks the QVCO. Every
* twait the run stops and reads the LO from the rising zero crossings of the
* I tank over the last tmeas. Once two readings at one VTUNE agree within fsettle, or within a
* tenth of their distance from flo while that is large, VTUNE takes a secant
* step towards flo, until a settled reading lies within ftrim of flo. The
* first step, and any whose secant slope lies outside a quarter to four times
* kvco (a drifting LO can read alike at two VTUNE values), takes kvco instead.
* Only then is the RF switched on, so the trim reads the free-running LO.
* The record starts tif later, once the IF pole has settled, covers
* trec (two IF periods) and goes to conversion.txt with the settings that
* eggstack.lobench needs in conversion.par. A trim that has not ended by tcap
* writes neither.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv
.include $ROOT/benches/lo_bench.inc

* one tone of p_in available from the 100 ohm differential source; AMP holds
* its differential EMF, 0 V until the trim ends
.param p_in=-60 frf=1575.42e6
VAMP AMP 0 0
BRP SP 0 V = v(AMP)/2*sin(2*pi*{frf}*time)
BRN SN 0 V = -v(AMP)/2*sin(2*pi*{frf}*time)
RSP SP RFP 50
RSN SN RFN 50

.param tif=100n trec={2/3e6}
.csparam frf={frf}
.csparam emf={sqrt(8*100*1e-3*10**(p_in/10))}
.csparam tif={tif}
.csparam trec={trec}
.csparam tstop={tcap + tif + trec + 10n}

.control
set wr_vecnames
save v(x1.tpi) v(x1.tni) v(x1.tpq) v(x1.tnq) v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd)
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
  meas tran idd avg i(vdd) from=$&record_start to=$&record_stop
  let idd_ma = -idd*1e3
  echo "idd_ma = $&idd_ma"
  wrdata conversion.txt lo loq ifi ifq rf ifip ifin ifqp ifqn
  echo "rf_on = $&rf_on" > conversion.par
  echo "trim_window = $&tmeas" >> conversion.par
  echo "record_start = $&record_start" >> conversion.par
  echo "record_stop = $&record_stop" >> conversion.par
  echo "lo_target_hz = $&flo" >> conversion.par
  echo "inject_stop = $&tinj" >> conversion.par
  echo "rf_hz = $&frf" >> conversion.par
end
.endc
.end
