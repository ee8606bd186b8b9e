QLMV compression: input 1 dB compression point of the I output with the LO trimmed to 1572.42 MHz
* The LO is trimmed as in the conversion bench (benches/lo_trim.inc), and then
* one tone is switched on and stepped up in available power, powers steps of
* pstep dB from p0. Each step lasts tpower, 1.3 IF periods plus tpower_settle
* for the IF pole. The record starts tif after the RF, holds every step and
* goes to compression.txt with the settings that eggstack.lobench needs in
* compression.par. A trim that has not ended by tcap writes neither.

X1 VDD 0 RFP RFN IFIP IFIN IFQP IFQN VTUNE IREF VDDS qlmv
.include $ROOT/benches/lo_bench.inc

* one tone from the 100 ohm differential source; AMP holds its differential
* EMF, 0 V until the trim ends
.param frf=1575.42e6 p0=-62 pstep=8 powers=7
VAMP AMP 0 0
BRP SP 0 V = v(AMP)/2*sin(2*pi*{frf}*time)
BRN SN 0 V = -v(AMP)/2*sin(2*pi*{frf}*time)
RSP SP RFP 50
RSN SN RFN 50

.param tif=100n tpower_settle=40n tpower={1.3/3e6 + tpower_settle} trec={powers*tpower}
.csparam frf={frf}
.csparam p0={p0}
.csparam pstep={pstep}
.csparam powers={powers}
.csparam tpower={tpower}
.csparam tpower_settle={tpower_settle}
.csparam tif={tif}
.csparam trec={trec}
.csparam tstop={tcap + tif + trec + 10n}

.control
set wr_vecnames
save v(x1.tpi) v(x1.tni) v(x1.tpq) v(x1.tnq) v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
.include $ROOT/benches/lo_trim.inc

* record, one power step at a time
if trimmed = 1
  echo "vtune = $&vnow"
  let rf_on = tend
  let record_start = rf_on + tif
  let record_stop = record_start + trec + 2*h
  let power = 0
  while power < powers
    let emf = sqrt(8*100*1e-3*10^((p0 + power*pstep)/10))
    alter vamp dc = $&emf
    let power = power + 1
    let tedge = record_start + power*tpower
    if power = powers
      let tedge = record_stop
    end
    delete all
    stop when time > $&tedge
    resume
  end
  let lo = v(x1.tpi) - v(x1.tni)
  let loq = v(x1.tpq) - v(x1.tnq)
  let ifi = v(ifip) - v(ifin)
  let ifq = v(ifqp) - v(ifqn)
  let rf = v(rfp) - v(rfn)
  wrdata compression.txt lo loq ifi ifq rf ifip ifin ifqp ifqn
  echo "rf_on = $&rf_on" > compression.par
  echo "trim_window = $&tmeas" >> compression.par
  echo "record_start = $&record_start" >> compression.par
  echo "record_stop = $&record_stop" >> compression.par
  echo "lo_target_hz = $&flo" >> compression.par
  echo "inject_stop = $&tinj" >> compression.par
  echo "rf_hz = $&frf" >> compression.par
  echo "steps = $&powers" >> compression.par
  echo "step_time = $&tpower" >> compression.par
  echo "settle_time = $&tpower_settle" >> compression.par
  echo "p_first_dbm = $&p0" >> compression.par
  echo "p_step_db = $&pstep" >> compression.par
end
.endc
.end
