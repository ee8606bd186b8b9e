"""Figures of the conversion, twotone, compression and sense benches from their records.

The first three decks trim the free-running LO to its target, record the
tank and IF voltages with wrdata and write their settings, one 'name = value'
a line, beside the record; the sense bench records the tanks of a free run. This module reads both from the run's folder,
judges the LO over the record and prints the bench's figures in the same form.
signoff runs it as the bench's post step; a missing, short or garbled record
makes it exit non-zero with the file and the cause.
"""

import math
import os
import sys
from pathlib import Path

from eggstack import lofit
from eggstack.errors import EggstackError
from eggstack.spice import FIGURE

# LO trim, judged on the free-running LO over the deck's last trim window
# before the RF comes on. Within 200 kHz of its target the IF lies within 7 %
# of 3 MHz.
TRIM_TOLERANCE_HZ = 200e3

# LO drift within a record
# The drift is the difference between the LO of the record's two halves. A
# drift is common to I and Q, so it moves neither the phase error nor a gain
# ratio, and 300 kHz over a conversion record shifts the IF tone's phase by at
# most 4 degrees, which takes under 0.03 dB off its fitted amplitude. The RF
# pulls the LO a little further at each power step of the compression bench,
# so there each step is judged and fitted on its own; an LO that steps by
# 600 kHz halfway through a step moves P1dB by under 0.05 dB. An IM3 product
# 40 dB below its tone is far more sensitive: an LO that steps by 2 kHz halfway
# through the record moves it by 0.45 dB, and by 10 kHz by 2.1 dB. The 20 ps
# two-tone record reads 63 kHz at tt, so its limit of 100 kHz only catches a
# trim that has not settled, and the bench prints the drift beside the IIP3
# figures, which carry that uncertainty.
CONVERSION_DRIFT_HZ = 300e3
TWOTONE_DRIFT_HZ = 100e3
COMPRESSION_DRIFT_HZ = 600e3

RECORD_VECTORS = ("lo", "loq", "ifi", "ifq", "rf", "ifip", "ifin", "ifqp", "ifqn")

# Wrong-sense start
# Every deck drives the tank pairs at the LO target with the Q pair lagging
# the I pair until inject_stop, and writes the tank pairs up to its first trim
# reading to lo_start.txt. Over the last START_WINDOW_S of the injection the Q
# tank must lag the I tank by 90 degrees within START_TOLERANCE_DEG, or the
# figures would not show that the cell leaves that sense by itself.
START_RECORD = "lo_start.txt"
START_VECTORS = ("lo", "loq")
START_WINDOW_S = 40e-9
WRONG_SENSE_DEG = -90.0
START_TOLERANCE_DEG = 45.0


def read_settings(path, required):
    """The deck's settings file: 'name = value' lines; every name in required must be there."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EggstackError(path, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise EggstackError(path, "is not a text file") from None

    settings = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise EggstackError(path, f"line {number} is not 'name = number': {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in settings:
            raise EggstackError(path, f"line {number} sets {name} a second time")
        settings[name] = value
    missing = [name for name in required if name not in settings]
    if missing:
        raise EggstackError(path, f"does not set {', '.join(missing)}")
    return settings


def _record(folder, bench, settings):
    """The record and the free-running LO window before it, each a dict of arrays by name."""
    rf_on, start, stop = settings["rf_on"], settings["record_start"], settings["record_stop"]
    window = settings["trim_window"]
    if not (0 < window <= rf_on <= start < stop):
        raise EggstackError(Path(folder) / f"{bench}.par",
                            f"trim_window {window:g} s, rf_on {rf_on:g} s, record_start {start:g} s and "
                            f"record_stop {stop:g} s "
                            f"do not make a trim window and a record")
    path = Path(folder) / f"{bench}.txt"
    columns = lofit.read_record(path, RECORD_VECTORS)
    time = columns[0]
    if time[0] > (rf_on - window) * (1 + 1e-9) or time[-1] < stop * (1 - 1e-6):
        raise EggstackError(path, f"covers {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns, not the trim window "
                                  f"from {(rf_on - window) * 1e9:.6g} ns and the record to {stop * 1e9:.6g} ns")
    names = ("time",) + RECORD_VECTORS

    def part(inside):
        return dict(zip(names, (column[inside] for column in columns)))

    trim = part((time >= rf_on - window) & (time <= rf_on))
    return path, trim, part(time >= start * (1 - 1e-9))


def _trimmed(path, trim, target_hz):
    """The free-running LO over the trim window, which must lie within TRIM_TOLERANCE_HZ of target_hz."""
    span = trim["time"][-1] - trim["time"][0]
    (_, free_hz), = lofit.lo_frequency(trim["time"], trim["lo"], span, source=path)
    error = free_hz - target_hz
    if abs(error) > TRIM_TOLERANCE_HZ:
        raise EggstackError(path, f"the LO is trimmed to {free_hz / 1e6:.6f} MHz before the RF comes on, "
                                  f"{error / 1e3:+.3f} kHz from {target_hz / 1e6:.6f} MHz, "
                                  f"more than {TRIM_TOLERANCE_HZ / 1e3:g} kHz")
    return free_hz


def _halves(path, part, drift_hz):
    """The LO over a part of the record: its mean, and the drift between its halves, at most drift_hz."""
    half = (part["time"][-1] - part["time"][0]) / 2
    windows = lofit.lo_frequency(part["time"], part["lo"], half, source=path)
    return lofit.lo_drift(windows, windows[0][1], None, source=path, drift_tolerance_hz=drift_hz)


def _start(folder, par, settings):
    """The Q tank's phase against the I tank's over the end of the wrong-sense injection."""
    path = Path(folder) / START_RECORD
    stop = settings["inject_stop"]
    begin = stop - START_WINDOW_S
    if not begin > 0:
        raise EggstackError(par, f"inject_stop {stop:g} s leaves no {START_WINDOW_S * 1e9:g} ns window")
    time, lo, loq = lofit.read_record(path, START_VECTORS)
    if time[0] > begin * (1 + 1e-9) or time[-1] < stop * (1 - 1e-6):
        raise EggstackError(path, f"covers {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns, not the end of the "
                                  f"injection from {begin * 1e9:.6g} to {stop * 1e9:.6g} ns")
    inside = (time >= begin) & (time <= stop)
    target = settings["lo_target_hz"]
    tanks = [lofit.fit_tones(time[inside], tank[inside], [target], source=path).tones[0] for tank in (lo, loq)]
    for name, tone in zip(("I", "Q"), tanks):
        if tone.amplitude < lofit.PEAK_MIN_V:
            raise EggstackError(path, f"the injection drives the {name} tank to {tone.amplitude:.3g} V, "
                                      f"below {lofit.PEAK_MIN_V:g} V")
    phase = lofit.signed_phase(*tanks)
    if abs(phase - WRONG_SENSE_DEG) > START_TOLERANCE_DEG:
        raise EggstackError(path, f"the wrong-sense start did not take: the Q tank leads the I tank by "
                                  f"{phase:.1f} degrees at the end of the injection, not {WRONG_SENSE_DEG:g} "
                                  f"within {START_TOLERANCE_DEG:g}")
    return phase


def _lo(path, trim, record, target_hz, drift_hz):
    """The LO of a record: its mean and the drift between its halves, with the trim judged before the RF."""
    return _trimmed(path, trim, target_hz), _halves(path, record, drift_hz)


def _lo_figures(path, record, free_hz, lo):
    """The free-running and recorded LO, and the phase of the Q tank against the I tank."""
    i_tank = _fit(path, record, "lo", [lo.mean_hz]).tones[0]
    q_tank = _fit(path, record, "loq", [lo.mean_hz]).tones[0]
    return {
        "lo_trim_mhz": free_hz / 1e6,
        "lo_mhz": lo.mean_hz / 1e6,
        "lo_pull_khz": (lo.mean_hz - free_hz) / 1e3,
        "lo_drift_khz": lo.drift_hz / 1e3,
        "lo_q_phase_deg": lofit.signed_phase(i_tank, q_tank),
    }


def _fit(path, record, name, frequencies):
    return lofit.fit_tones(record["time"], record[name], frequencies, source=path)


def _rf_amplitude(path, record, rf_tones, lo_hz):
    """Differential amplitude of each RF tone at the input pins, fitted beside the LO's leak."""
    fit = _fit(path, record, "rf", list(rf_tones) + [lo_hz])
    return [tone.amplitude for tone in fit.tones[:len(rf_tones)]]


def _a_node_lo_mv(path, record, lo_hz, if_hz):
    amplitudes = [_fit(path, record, name, [if_hz, lo_hz]).tones[1].amplitude
                  for name in ("ifip", "ifin", "ifqp", "ifqn")]
    return 1e3 * max(amplitudes)


def conversion(folder):
    """gain_i_db, gain_q_db, phase_error_deg and the LO figures of one conversion run."""
    folder = Path(folder)
    par = folder / "conversion.par"
    settings = read_settings(par, ["trim_window", "rf_on", "record_start", "record_stop", "lo_target_hz",
                                   "inject_stop", "rf_hz"])
    path, trim, record = _record(folder, "conversion", settings)
    start_phase = _start(folder, par, settings)
    free_hz, lo = _lo(path, trim, record, settings["lo_target_hz"], CONVERSION_DRIFT_HZ)
    rf_hz = settings["rf_hz"]
    if_hz = abs(rf_hz - lo.mean_hz)
    frequencies = [if_hz, lo.mean_hz]

    (rf_amplitude,) = _rf_amplitude(path, record, [rf_hz], lo.mean_hz)
    i_tone = _fit(path, record, "ifi", frequencies).tones[0]
    q_tone = _fit(path, record, "ifq", frequencies).tones[0]
    signed = lofit.signed_phase(i_tone, q_tone)
    expected = lofit.quadrature_phase(rf_hz, lo.mean_hz)
    try:
        gain_i = lofit.gain_db(i_tone.amplitude, rf_amplitude)
        gain_q = lofit.gain_db(q_tone.amplitude, rf_amplitude)
    except ValueError as error:
        raise EggstackError(path, str(error)) from None
    return {
        "start_q_phase_deg": start_phase,
        **_lo_figures(path, record, free_hz, lo),
        "if_mhz": if_hz / 1e6,
        "rf_in_mv": rf_amplitude * 1e3,
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "iq_phase_deg": signed,
        "phase_error_deg": lofit.phase_error(i_tone.phase_deg, q_tone.phase_deg, expected),
        "a_lo_mv": _a_node_lo_mv(path, record, lo.mean_hz, if_hz),
    }


def twotone(folder):
    """iip3_i_dbm and iip3_q_dbm of one two-tone run, each the worse of its two IM3 products."""
    folder = Path(folder)
    par = folder / "twotone.par"
    settings = read_settings(par, ["trim_window", "rf_on", "record_start", "record_stop", "lo_target_hz",
                                   "inject_stop", "rf1_hz", "rf2_hz", "p_in_dbm"])
    path, trim, record = _record(folder, "twotone", settings)
    start_phase = _start(folder, par, settings)
    free_hz, lo = _lo(path, trim, record, settings["lo_target_hz"], TWOTONE_DRIFT_HZ)
    f1 = abs(settings["rf1_hz"] - lo.mean_hz)
    f2 = abs(settings["rf2_hz"] - lo.mean_hz)
    frequencies = [f1, f2, abs(2 * f1 - f2), 2 * f2 - f1, lo.mean_hz]

    figures = {"start_q_phase_deg": start_phase, **_lo_figures(path, record, free_hz, lo)}
    for channel in ("i", "q"):
        fund1, fund2, low, high, _ = _fit(path, record, f"if{channel}", frequencies).tones
        try:
            sides = {"low": lofit.iip3_dbm(settings["p_in_dbm"], fund1.amplitude, low.amplitude),
                     "high": lofit.iip3_dbm(settings["p_in_dbm"], fund2.amplitude, high.amplitude)}
        except ValueError as error:
            raise EggstackError(path, f"{channel.upper()} output: {error}") from None
        figures[f"iip3_{channel}_low_dbm"] = sides["low"]
        figures[f"iip3_{channel}_high_dbm"] = sides["high"]
        figures[f"iip3_{channel}_dbm"] = lofit.worst(sides, "iip3_dbm")[1]
        figures[f"im3_{channel}_dbc"] = 20 * math.log10(max(low.amplitude / fund1.amplitude,
                                                            high.amplitude / fund2.amplitude))
    return figures


def compression(folder):
    """p1db_dbm of the I output from one run whose tone steps up in power.

    The RF pulls the LO further at every step, so each step is fitted at the LO
    of its own window, and the drift is judged between the halves of each window.
    The sweep ends below the first step whose LO drifts, and P1dB must lie below it.
    """
    folder = Path(folder)
    par = folder / "compression.par"
    settings = read_settings(par, ["trim_window", "rf_on", "record_start", "record_stop", "lo_target_hz",
                                   "inject_stop", "rf_hz", "steps", "step_time", "settle_time", "p_first_dbm",
                                   "p_step_db"])
    path, trim, record = _record(folder, "compression", settings)
    start_phase = _start(folder, par, settings)
    steps = settings["steps"]
    if steps != int(steps) or steps < lofit.SMALL_SIGNAL_STEPS + 1:
        raise EggstackError(par, f"steps = {steps:g} is not a whole count of at least {lofit.SMALL_SIGNAL_STEPS + 1}")
    steps = int(steps)
    powers = [settings["p_first_dbm"] + k * settings["p_step_db"] for k in range(steps)]
    start, step_time, settle = settings["record_start"], settings["step_time"], settings["settle_time"]
    if not (0 <= settle < step_time):
        raise EggstackError(par, f"settle_time {settle:g} s does not leave a window in step_time {step_time:g} s")
    if start + steps * step_time > settings["record_stop"] * (1 + 1e-9):
        raise EggstackError(par, f"{steps} steps of {step_time:g} s do not fit in the record")

    free_hz = _trimmed(path, trim, settings["lo_target_hz"])
    rf_hz = settings["rf_hz"]
    gains, step_lo, stopped = [], [], None
    for k in range(steps):
        begin = start + k * step_time + settle
        end = start + (k + 1) * step_time
        inside = (record["time"] >= begin) & (record["time"] <= end)
        window = {name: values[inside] for name, values in record.items()}
        try:
            step_lo_hz = _halves(path, window, COMPRESSION_DRIFT_HZ).mean_hz
        except EggstackError as error:
            # a strong tone can pull the LO off; the sweep ends below that step
            stopped = f"step {k} ({powers[k]:g} dBm): {error.cause}"
            break
        step_lo.append(step_lo_hz)
        (rf_amplitude,) = _rf_amplitude(path, window, [rf_hz], step_lo_hz)
        i_tone = _fit(path, window, "ifi", [abs(rf_hz - step_lo_hz), step_lo_hz]).tones[0]
        try:
            gains.append(lofit.gain_db(i_tone.amplitude, rf_amplitude))
        except ValueError as error:
            raise EggstackError(path, f"step {k}: {error}") from None

    figures = {"start_q_phase_deg": start_phase, "lo_trim_mhz": free_hz / 1e6}
    for power, gain, lo_hz in zip(powers, gains, step_lo):
        figures[f"lo_at_{_power_name(power)}_mhz"] = lo_hz / 1e6
        figures[f"gain_at_{_power_name(power)}_db"] = gain
    figures["steps_fitted"] = len(gains)
    try:
        figures["p1db_dbm"] = lofit.p1db_dbm(powers[:len(gains)], gains, source=path)
    except EggstackError as error:
        if stopped is None:
            raise
        raise EggstackError(path, f"{error.cause}; the sweep ends at {stopped}") from None
    return figures


def _power_name(power):
    return f"m{-power:g}".replace(".", "p") if power < 0 else f"{power:g}".replace(".", "p")


# IIP3 against a single-tone compression estimate
# A memoryless third-order nonlinearity puts the two-tone IIP3 9.64 dB above
# P1dB. Fifth-order terms and the clipping of the IF loads move real circuits
# by a few dB either way, so we allow 4 dB; a 10 dB slip, or a fundamental and
# an IM3 product taken for each other, lies well outside.
IIP3_ABOVE_P1DB_DB = 9.64
IIP3_PROOF_TOLERANCE_DB = 4.0


def iip3_proof(iip3_dbm, p1db_dbm, *, source):
    """IIP3 less P1dB, which must lie within IIP3_PROOF_TOLERANCE_DB of IIP3_ABOVE_P1DB_DB."""
    for name, value in (("IIP3", iip3_dbm), ("P1dB", p1db_dbm)):
        if not math.isfinite(value):
            raise EggstackError(source, f"the {name} {value!r} dBm is not a finite number")
    difference = iip3_dbm - p1db_dbm
    if abs(difference - IIP3_ABOVE_P1DB_DB) > IIP3_PROOF_TOLERANCE_DB:
        raise EggstackError(source, f"IIP3 {iip3_dbm:.2f} dBm lies {difference:.2f} dB above P1dB {p1db_dbm:.2f} dBm, "
                                    f"not {IIP3_ABOVE_P1DB_DB} dB within {IIP3_PROOF_TOLERANCE_DB:g} dB")
    return difference


def sense(folder):
    """The rotation sense that one run of benches/sense.sp settles in, after its wrong-sense start.

    Over the run's last stretch the Q tank must lead the I tank by 90 degrees within
    START_TOLERANCE_DEG (sense 1, the port table's) or lag it by as much (sense 0, the start's);
    any other phase, or no LO, has not settled and fails.
    """
    folder = Path(folder)
    par = folder / "sense.par"
    settings = read_settings(par, ["lo_target_hz", "inject_stop", "last_start", "last_stop"])
    start_phase = _start(folder, par, settings)
    path = folder / START_RECORD
    time, lo, loq = lofit.read_record(path, START_VECTORS)
    begin, stop = settings["last_start"], settings["last_stop"]
    if not (settings["inject_stop"] <= begin < stop):
        raise EggstackError(par, f"last_start {begin:g} s and last_stop {stop:g} s do not make a stretch after "
                                 f"the injection")
    if time[-1] < stop * (1 - 1e-6):
        raise EggstackError(path, f"ends at {time[-1] * 1e9:.6g} ns, before last_stop at {stop * 1e9:.6g} ns")
    inside = (time >= begin) & (time <= stop)
    span = time[inside][-1] - time[inside][0]
    (_, lo_hz), = lofit.lo_frequency(time[inside], lo[inside], span, source=path)
    tanks = [lofit.fit_tones(time[inside], tank[inside], [lo_hz], source=path).tones[0] for tank in (lo, loq)]
    phase = lofit.signed_phase(*tanks)
    if abs(phase + WRONG_SENSE_DEG) <= START_TOLERANCE_DEG:
        settled = 1
    elif abs(phase - WRONG_SENSE_DEG) <= START_TOLERANCE_DEG:
        settled = 0
    else:
        raise EggstackError(path, f"the QVCO has not settled in either sense: the Q tank leads the I tank by "
                                  f"{phase:.1f} degrees at the end of the run")
    return {"start_q_phase_deg": start_phase, "end_q_phase_deg": phase, "lo_mhz": lo_hz / 1e6,
            "lo_peak_v": tanks[0].amplitude, "sense": settled}


# A run in the port table's sense reads a small phase error and one in the other sense
# reads near 180 degrees, so half of 90 degrees tells them apart with room for mismatch.
SENSE_TOLERANCE_DEG = 45.0


def wrong_sense(phase_errors, *, source):
    """The places of {place: phase_error_deg} whose phase error shows the other rotation sense."""
    for place, value in phase_errors.items():
        if not math.isfinite(value):
            raise EggstackError(source, f"the phase error {value!r} at {place} is not a finite number")
    return [place for place, value in phase_errors.items() if abs(value) >= SENSE_TOLERANCE_DEG]


BENCHES = {"conversion": conversion, "twotone": twotone, "compression": compression, "sense": sense}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python -m eggstack.lobench {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("eggstack.lobench: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except EggstackError as error:
        print(f"eggstack.lobench {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
