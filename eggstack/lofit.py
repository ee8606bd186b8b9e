"""Measurements on the records of the LO benches (conversion, twotone, compression).

The cell's LO runs free, so a bench trims VTUNE and then records the IF outputs
and a tank voltage with ngspice's wrdata. We read the LO frequency from the
tank's rising zero crossings in consecutive windows, and fit DC and the IF
tones by least squares at the frequencies that follow from the measured LO,
which takes out a trim error that would leak into the bins of an FFT.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eggstack.errors import EggstackError

# LO drift allowed within a record
# A constant LO error is taken out by fitting at the measured frequency, but a
# drift of 2 kHz within a 1 us record moves an IM3 product 36 dB down by up to
# 0.4 dB (0.2 dB of IIP3), while the phase and gain fits tolerate 100 kHz.
DRIFT_TOLERANCE_HZ = 2e3

# least LO in a window
PEAK_MIN_V = 0.05
PERIODS_MIN = 8

# small-signal steps of a compression sweep
# The cell's gain falls gradually from the lowest steps on (0.26 dB from -62
# to -54 dBm at slow), so the first two steps may differ by 0.3 dB; their mean
# then sets the reference within 0.15 dB.
SMALL_SIGNAL_STEPS = 2
SMALL_SIGNAL_SPREAD_DB = 0.3

# whether the greater or the lesser value of a figure is the worse
WORSE = {
    "phase_error_deg": "greater",
    "gain_db": "lesser",
    "iip3_dbm": "lesser",
}


@dataclass(frozen=True)
class Tone:
    """One fitted tone, A cos(2 pi f t + phase) with t the simulation time."""

    frequency_hz: float
    amplitude: float
    phase_deg: float


@dataclass(frozen=True)
class Fit:
    dc: float
    tones: tuple
    residual: float


@dataclass(frozen=True)
class Lo:
    mean_hz: float
    drift_hz: float


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_record(path, names, span=None):
    """Read a wrdata record of the vectors in names; returns (time, one array per name).

    wrdata writes each vector's time beside its value on every row, and a
    header line of the vector names when wr_vecnames is set. A record covering
    less than span seconds fails.
    """
    names = list(names)
    columns = 2 * len(names)
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EggstackError(path, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise EggstackError(path, "is not a text record") from None

    # optional header
    first = next((k for k, line in enumerate(lines) if line.strip()), None)
    if first is not None and lines[first].split()[0].lower() == "time":
        header = lines[first].split()
        wanted = [word for name in names for word in ("time", name.lower())]
        if [word.lower() for word in header] != wanted:
            raise EggstackError(path, f"line {first + 1} names {' '.join(header)}, "
                                      f"not {' '.join(wanted)}")
        lines[first] = ""

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise EggstackError(path, f"line {number} holds {len(fields)} numbers, not {columns} "
                                      f"(time and value of {', '.join(names)}): {line.strip()!r}")
        try:
            row = [_number(field) for field in fields]
        except ValueError:
            raise EggstackError(path, f"line {number} is not a row of finite numbers: {line.strip()!r}") from None
        for k, name in enumerate(names[1:], start=1):
            if row[2 * k] != row[0]:
                raise EggstackError(path, f"line {number}: the time of {name} ({row[2 * k]:g} s) is not "
                                          f"the time of {names[0]} ({row[0]:g} s)")
        if rows and not row[0] > rows[-1][1][0]:
            raise EggstackError(path, f"line {number}: time {row[0]:g} s does not rise from "
                                      f"{rows[-1][1][0]:g} s on line {rows[-1][0]}")
        rows.append((number, row))

    if len(rows) < 2:
        raise EggstackError(path, f"holds {len(rows)} rows of data, too few for a record")
    data = np.array([row for _, row in rows])
    time = data[:, 0]
    covered = time[-1] - time[0]
    # wrdata prints nine digits, so allow a part in a million
    if span is not None and covered < span * (1 - 1e-6):
        raise EggstackError(path, f"the record covers {covered * 1e9:.6g} ns ({time[0] * 1e9:.6g} to "
                                  f"{time[-1] * 1e9:.6g} ns), shorter than the {span * 1e9:.6g} ns asked")
    return (time, *(data[:, 2 * k + 1] for k in range(len(names))))


def _check_arrays(time, signal, source):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise EggstackError(source, f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if time.size < 2:
        raise EggstackError(source, f"the record holds {time.size} points, too few to measure")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise EggstackError(source, "the record holds a value that is not a finite number")
    if not np.all(np.diff(time) > 0):
        raise EggstackError(source, "the time of the record does not rise")
    return time, signal


def rising_crossings(time, signal):
    """Times at which signal rises through zero."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    crossings = t0 - v0 * (t1 - t0) / (v1 - v0)

    # Where four samples rise through the crossing, interpolate time as a cubic
    # in the voltage. Straight lines alone scatter the window frequencies by
    # about 0.5 kHz at a 20 ps step, a quarter of the drift tolerance.
    inner = (index >= 1) & (index + 2 < time.size)
    k = index[inner]
    times = np.stack([time[k - 1], time[k], time[k + 1], time[k + 2]])
    volts = np.stack([signal[k - 1], signal[k], signal[k + 1], signal[k + 2]])
    rising = np.all(np.diff(volts, axis=0) > 0, axis=0)
    cubic = np.zeros(k.size)
    for a in range(4):
        weight = np.ones(k.size)
        for b in range(4):
            if b != a:
                with np.errstate(divide="ignore", invalid="ignore"):
                    weight *= -volts[b] / (volts[a] - volts[b])
        cubic += weight * times[a]
    refined = crossings[inner]
    refined[rising] = cubic[rising]
    crossings[inner] = refined
    return crossings


def lo_frequency(time, tank, window, *, source, peak_min=PEAK_MIN_V):
    """The LO frequency in consecutive windows of the record; returns [(window start, Hz)].

    Each window's frequency is the slope of its rising zero crossings of the
    differential tank voltage against their count. A window whose tank peak is
    below peak_min or that holds fewer than PERIODS_MIN periods fails.
    """
    time, tank = _check_arrays(time, tank, source)
    if not (math.isfinite(window) and window > 0):
        raise EggstackError(source, f"the window {window!r} s is not a positive time")
    covered = time[-1] - time[0]
    count = math.floor(covered / window * (1 + 1e-9))
    if count < 1:
        raise EggstackError(source, f"the record covers {covered * 1e9:.6g} ns, less than one "
                                    f"{window * 1e9:.6g} ns window")
    crossings = rising_crossings(time, tank)

    windows = []
    for k in range(count):
        start = time[0] + k * window
        inside = (time >= start) & (time <= start + window)
        peak = (tank[inside].max() - tank[inside].min()) / 2
        if peak < peak_min:
            raise EggstackError(source, f"no LO in the window at {start * 1e9:.6g} ns: differential peak "
                                        f"{peak:.3g} V, below {peak_min:g} V")
        times = crossings[(crossings >= start) & (crossings < start + window)]
        if times.size < PERIODS_MIN + 1:
            raise EggstackError(source, f"the window at {start * 1e9:.6g} ns holds {max(times.size - 1, 0)} "
                                        f"LO periods, fewer than {PERIODS_MIN}")
        slope = np.polyfit(np.arange(times.size), times, 1)[0]
        windows.append((float(start), float(1 / slope)))
    return windows


def lo_drift(windows, target_hz, trim_tolerance_hz, *, source, drift_tolerance_hz=DRIFT_TOLERANCE_HZ):
    """Judge the LO of a record from its windows; returns its mean and drift.

    The LO fails when its window frequencies spread by more than
    drift_tolerance_hz, or when their mean lies more than trim_tolerance_hz
    from target_hz. A trim tolerance of None leaves the mean unjudged.
    """
    tolerances = [("drift tolerance", drift_tolerance_hz)]
    if trim_tolerance_hz is not None:
        tolerances.append(("trim tolerance", trim_tolerance_hz))
    for name, value in tolerances:
        if not (math.isfinite(value) and value > 0):
            raise EggstackError(source, f"the {name} {value!r} Hz is not a positive frequency")
    if len(windows) < 2:
        raise EggstackError(source, f"the record holds {len(windows)} LO windows, too few to judge the drift")
    starts = [start for start, _ in windows]
    frequencies = np.array([frequency for _, frequency in windows])
    if not np.all(np.isfinite(frequencies)):
        raise EggstackError(source, "an LO window holds a frequency that is not a finite number")

    low, high = int(np.argmin(frequencies)), int(np.argmax(frequencies))
    drift = float(frequencies[high] - frequencies[low])
    if drift > drift_tolerance_hz:
        raise EggstackError(source, f"the LO drifts by {drift / 1e3:.3f} kHz within the record "
                                    f"({frequencies[low] / 1e6:.6f} MHz at {starts[low] * 1e9:.6g} ns, "
                                    f"{frequencies[high] / 1e6:.6f} MHz at {starts[high] * 1e9:.6g} ns), "
                                    f"more than {drift_tolerance_hz / 1e3:g} kHz")

    mean = float(np.mean(frequencies))
    error = mean - target_hz
    if trim_tolerance_hz is not None and abs(error) > trim_tolerance_hz:
        raise EggstackError(source, f"the LO is trimmed to {mean / 1e6:.6f} MHz, {error / 1e3:+.3f} kHz from "
                                    f"{target_hz / 1e6:.6f} MHz, more than {trim_tolerance_hz / 1e3:g} kHz")
    return Lo(mean_hz=mean, drift_hz=drift)


def fit_tones(time, signal, frequencies, *, source):
    """Least-squares fit of DC and a tone at each frequency over the whole record.

    Returns a Fit with the DC, one Tone per frequency in the order given and the
    rms of what is left under the fit's weights. The record must hold at least
    one period of the least difference between the frequencies and zero.
    """
    time, signal = _check_arrays(time, signal, source)
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies:
        raise EggstackError(source, "no frequency to fit")
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0):
            raise EggstackError(source, f"the frequency {frequency!r} Hz is not a positive frequency")
    ordered = sorted([0.0] + frequencies)
    closest = min(b - a for a, b in zip(ordered, ordered[1:]))
    covered = time[-1] - time[0]
    if closest == 0 or covered * closest < 1:
        period = "no period" if closest == 0 else f"{1 / closest * 1e9:.6g} ns"
        raise EggstackError(source, f"the record covers {covered * 1e9:.6g} ns, less than one period of the "
                                    f"least frequency difference ({period}), so the tones cannot be separated")
    step = np.diff(time).max()
    if step * max(frequencies) >= 0.5:
        raise EggstackError(source, f"a time step of {step * 1e9:.6g} ns is too coarse for "
                                    f"{max(frequencies) / 1e6:.6g} MHz")

    # Weight each sample by the time it stands for, so that a variable step
    # does not favour the stretches that ngspice resolved finely. A Hann window
    # on top keeps what the fit does not model, such as LO feedthrough over a
    # fraction of its last period, out of the IF tones, and it leaves the
    # modelled tones exact.
    weight = np.empty_like(time)
    weight[1:-1] = (time[2:] - time[:-2]) / 2
    weight[0] = (time[1] - time[0]) / 2
    weight[-1] = (time[-1] - time[-2]) / 2
    weight *= np.sin(np.pi * (time - time[0]) / covered) ** 2
    root = np.sqrt(weight / weight.mean())

    columns = [np.ones_like(time)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.stack(columns, axis=1)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    if rank < basis.shape[1]:
        raise EggstackError(source, "the tones cannot be separated on this record")

    tones = []
    for k, frequency in enumerate(frequencies):
        cosine, sine = solution[1 + 2 * k], solution[2 + 2 * k]
        tones.append(Tone(frequency_hz=frequency, amplitude=float(math.hypot(cosine, sine)),
                          phase_deg=float(math.degrees(math.atan2(-sine, cosine)))))
    left = signal - basis @ solution
    residual = float(math.sqrt(np.sum(weight * left**2) / np.sum(weight)))
    return Fit(dc=float(solution[0]), tones=tuple(tones), residual=residual)


def _wrap(degrees):
    """An angle in (-180, 180]."""
    return -((180 - degrees) % 360 - 180)


def _finite(*values):
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")


def quadrature_phase(rf_hz, lo_hz):
    """The phase of Q against I that the cell gives: Q lags I by 90 degrees for RF above LO."""
    _finite(rf_hz, lo_hz)
    if rf_hz == lo_hz:
        raise ValueError(f"RF and LO are both {rf_hz:g} Hz, so there is no IF sequence")
    return -90.0 if rf_hz > lo_hz else 90.0


def signed_phase(i_fit, q_fit):
    """The phase of the Q tone against the I tone in degrees, in (-180, 180]."""
    _finite(i_fit.phase_deg, q_fit.phase_deg)
    return _wrap(q_fit.phase_deg - i_fit.phase_deg)


def phase_error(i_phase, q_phase, expected):
    """How far the phase of Q against I lies from expected, in degrees from 0 to 180."""
    _finite(i_phase, q_phase, expected)
    return abs(_wrap(q_phase - i_phase - expected))


def gain_db(out_amplitude, in_amplitude):
    _positive(out_amplitude=out_amplitude, in_amplitude=in_amplitude)
    return 20 * math.log10(out_amplitude / in_amplitude)


def iip3_dbm(p_in_dbm, fundamental, im3):
    """Input intercept from the available power of each tone and the fitted amplitudes.

    Pass the fundamental beside its IM3 product (f1 with 2 f1 - f2).
    """
    _finite(p_in_dbm)
    _positive(fundamental=fundamental, im3=im3)
    if not im3 < fundamental:
        raise ValueError(f"the IM3 amplitude {im3:g} is not below the fundamental {fundamental:g}")
    return p_in_dbm + 10 * math.log10(fundamental / im3)


def _positive(**values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} is not a positive amplitude")


def worst(values, figure):
    """The worse of values, a mapping such as {"i": ..., "q": ...}; returns (name, value)."""
    if figure not in WORSE:
        raise ValueError(f"no worse direction is known for {figure!r} (known: {', '.join(WORSE)})")
    if not values:
        raise ValueError(f"no values of {figure}")
    _finite(*values.values())
    pick = max if WORSE[figure] == "greater" else min
    name = pick(values, key=values.get)
    return name, values[name]


def p1db_dbm(p_in_dbm_list, gain_db_list, *, source):
    """Input power at which the gain falls 1 dB below its small-signal value, interpolated.

    The small-signal gain is the mean of the first SMALL_SIGNAL_STEPS steps,
    which must agree within SMALL_SIGNAL_SPREAD_DB.
    """
    powers = np.asarray(p_in_dbm_list, dtype=float)
    gains = np.asarray(gain_db_list, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape:
        raise EggstackError(source, f"{powers.size} input powers against {gains.size} gains")
    if powers.size < SMALL_SIGNAL_STEPS + 1:
        raise EggstackError(source, f"{powers.size} power steps, too few for a compression point")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise EggstackError(source, "a power or gain is not a finite number")
    if not np.all(np.diff(powers) > 0):
        raise EggstackError(source, "the input powers do not rise")

    small = gains[:SMALL_SIGNAL_STEPS]
    if np.ptp(small) > SMALL_SIGNAL_SPREAD_DB:
        raise EggstackError(source, f"the first {SMALL_SIGNAL_STEPS} steps differ by {np.ptp(small):.3f} dB "
                                    f"in gain, so the sweep does not start at small signal")
    target = small.mean() - 1
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        raise EggstackError(source, f"the gain never falls 1 dB below its small-signal {small.mean():.3f} dB "
                                    f"(least {gains.min():.3f} dB at {powers[np.argmin(gains)]:.6g} dBm)")
    k = below[0]
    fraction = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
    return float(powers[k - 1] + fraction * (powers[k] - powers[k - 1]))
