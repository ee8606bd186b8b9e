import math

import numpy as np
import pytest

from eggstack import lofit, spice
from eggstack.errors import EggstackError
from eggstack.spec import load_spec

from conftest import ROOT, fails

CASES = ROOT / "tests" / "cases"
RF = 1575.42e6
LO = 1572.42e6
STEP = 20e-12
START = 2e-6
RECORD = 1e-6
WINDOW = 50e-9


def record_time(span=RECORD, step=STEP):
    return START + np.arange(round(span / step) + 1) * step


def tone(time, frequency, amplitude=1.0, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase_deg))


def chirped_tank(time, mean_hz, drift_hz, peak=0.4):
    """A tank voltage whose frequency rises linearly by drift_hz over the record."""
    tau = time - time[0]
    span = tau[-1]
    phase = 2 * np.pi * (mean_hz * tau + drift_hz * (tau**2 / (2 * span) - tau / 2))
    return peak * np.sin(phase + 0.3)


def fft_bin(time, signal, frequency):
    """The bin of a DFT over the record, less its last point, at frequency."""
    samples = signal[:-1] - signal[:-1].mean()
    value = 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * time[:-1]))
    return lofit.Tone(frequency, abs(value), math.degrees(np.angle(value)))


def write_record(path, time, *vectors):
    rows = [" ".join(f"{x: .8e}" for v in vectors for x in (t, v[k])) for k, t in enumerate(time)]
    path.write_text("\n".join(f" {row} " for row in rows) + "\n")
    return path


# records

def test_wrdata_of_ngspice_reads_back(tmp_path):
    deck = (CASES / "lofit_wrdata.sp").read_text()
    spice.run(deck, tmp_path, name="lofit_wrdata")
    for name in ("lofit_plain.txt", "lofit_named.txt"):
        time, a, b = lofit.read_record(tmp_path / name, ["v(a)", "v(b)"], span=200e-9)
        assert time[0] == 0 and time[-1] == pytest.approx(200e-9)
        assert a == pytest.approx(np.sin(2 * np.pi * 10e6 * time), abs=1e-6)
        assert b == pytest.approx(0.5 + 0.25 * np.cos(2 * np.pi * 20e6 * time), abs=1e-6)


def test_header_naming_other_vectors_fails(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time v(a) time v(c) \n 0 1 0 2 \n 1e-9 1 1e-9 2 \n")
    fails(lambda: lofit.read_record(path, ["v(a)", "v(b)"]), path, "line 1", "v(c)")


def test_missing_record_fails(tmp_path):
    path = tmp_path / "absent.txt"
    fails(lambda: lofit.read_record(path, ["ifi"]), path, "cannot be read")


def test_truncated_record_fails(tmp_path):
    time = record_time(span=10e-9)
    path = write_record(tmp_path / "cut.txt", time, np.sin(time), np.cos(time))
    text = path.read_text()
    path.write_text(text[: text.rstrip().rfind(" ")])
    fails(lambda: lofit.read_record(path, ["ifi", "ifq"]), path, f"line {time.size}", "3 numbers, not 4")


def test_garbled_record_fails(tmp_path):
    time = record_time(span=10e-9)
    path = write_record(tmp_path / "garbled.txt", time, np.sin(time))
    lines = path.read_text().splitlines()
    lines[6] = lines[6].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: lofit.read_record(path, ["ifi"]), path, "line 7", "not a row of finite numbers")


def test_record_with_nan_fails(tmp_path):
    time = record_time(span=10e-9)
    values = np.sin(time)
    values[3] = np.nan
    path = write_record(tmp_path / "nan.txt", time, values)
    fails(lambda: lofit.read_record(path, ["ifi"]), path, "line 4", "finite")


def test_time_that_does_not_rise_fails(tmp_path):
    time = record_time(span=10e-9)
    time[9] = time[8]
    path = write_record(tmp_path / "stalled.txt", time, np.sin(time))
    fails(lambda: lofit.read_record(path, ["ifi"]), path, "line 10", "does not rise", "line 9")


def test_vectors_on_other_times_fail(tmp_path):
    time = record_time(span=10e-9)
    path = write_record(tmp_path / "two.txt", time, np.sin(time), np.cos(time))
    lines = path.read_text().splitlines()
    fields = lines[4].split()
    fields[2] = "9.99999999e-01"
    lines[4] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: lofit.read_record(path, ["ifi", "ifq"]), path, "line 5", "the time of ifq")


def test_record_shorter_than_asked_fails(tmp_path):
    time = record_time(span=0.99e-6, step=1e-9)
    path = write_record(tmp_path / "short.txt", time, np.sin(time))
    fails(lambda: lofit.read_record(path, ["ifi"], span=RECORD), path, "990 ns", "shorter than the 1000 ns")
    whole = write_record(tmp_path / "whole.txt", record_time(step=1e-9), np.sin(record_time(step=1e-9)))
    assert lofit.read_record(whole, ["ifi"], span=RECORD)[0].size == 1001


# LO frequency and drift

def test_lo_off_by_100_khz_is_measured_and_the_fit_at_the_actual_if_takes_it_out():
    time = record_time()
    lo = LO - 100e3
    tank = chirped_tank(time, lo, 0.0)
    windows = lofit.lo_frequency(time, tank, WINDOW, source="tank")
    assert len(windows) == 20 and windows[0][0] == START
    measured = lofit.lo_drift(windows, LO, 150e3, source="tank")
    assert measured.mean_hz == pytest.approx(lo, abs=50)
    assert measured.drift_hz < 200

    rng = np.random.default_rng(7)
    actual_if = RF - measured.mean_hz
    i_out = tone(time, RF - lo, 0.05, 45) + 0.02 + 1e-4 * rng.standard_normal(time.size)
    q_out = tone(time, RF - lo, 0.05, 45 - 87) - 0.01 + 1e-4 * rng.standard_normal(time.size)

    expected = lofit.quadrature_phase(RF, LO)
    i_fit = lofit.fit_tones(time, i_out, [actual_if], source="record").tones[0]
    q_fit = lofit.fit_tones(time, q_out, [actual_if], source="record").tones[0]
    assert lofit.signed_phase(i_fit, q_fit) == pytest.approx(-87, abs=0.1)
    assert lofit.phase_error(i_fit.phase_deg, q_fit.phase_deg, expected) == pytest.approx(3, abs=0.1)
    assert i_fit.amplitude == pytest.approx(0.05, rel=1e-3)

    # the 3 MHz bin of a 1 us FFT, as a bench would read it with the LO at its target
    i_bin, q_bin = (fft_bin(time, signal, RF - LO) for signal in (i_out, q_out))
    assert abs(lofit.signed_phase(i_bin, q_bin) + 87) > 0.5


def test_drift_just_inside_passes_and_just_past_fails():
    tolerance = lofit.DRIFT_TOLERANCE_HZ
    starts = [START + k * WINDOW for k in range(20)]

    def windows(drift):
        return [(start, LO + drift * k / 19) for k, start in enumerate(starts)]

    assert lofit.lo_drift(windows(tolerance - 1), LO, 1e6, source="tank").drift_hz == pytest.approx(tolerance - 1)
    fails(lambda: lofit.lo_drift(windows(tolerance + 1), LO, 1e6, source="tank"), "tank",
          "drifts by 2.001 kHz", "more than 2 kHz")
    falling = windows(tolerance + 1)[::-1]
    fails(lambda: lofit.lo_drift(falling, LO, 1e6, source="tank"), "tank", "drifts by 2.001 kHz")


def test_chirped_tank_just_inside_passes_and_just_past_fails():
    time = record_time()
    tolerance = lofit.DRIFT_TOLERANCE_HZ

    # 50 ns windows see 19/20 of a linear drift across the record
    inside = lofit.lo_frequency(time, chirped_tank(time, LO, 0.9 * tolerance / 0.95), WINDOW, source="tank")
    assert lofit.lo_drift(inside, LO, 10e3, source="tank").drift_hz == pytest.approx(0.9 * tolerance, abs=100)
    past = lofit.lo_frequency(time, chirped_tank(time, LO, 1.1 * tolerance / 0.95), WINDOW, source="tank")
    fails(lambda: lofit.lo_drift(past, LO, 10e3, source="tank"), "tank", "drifts by")


def test_trim_error_just_inside_passes_and_just_past_fails():
    tolerance = 100e3
    for sign in (1, -1):
        inside = [(START + k * WINDOW, LO + sign * (tolerance - 1)) for k in range(20)]
        trimmed = lofit.lo_drift(inside, LO, tolerance, source="tank")
        assert trimmed.mean_hz == pytest.approx(LO + sign * (tolerance - 1))
        past = [(START + k * WINDOW, LO + sign * (tolerance + 1)) for k in range(20)]
        fails(lambda: lofit.lo_drift(past, LO, tolerance, source="tank"), "tank",
              f"{sign * (tolerance + 1) / 1e3:+.3f} kHz from 1572.420000 MHz", "more than 100 kHz")


def test_no_lo_fails():
    time = record_time()
    quiet = 3e-14 * np.sin(2 * np.pi * LO * time)
    fails(lambda: lofit.lo_frequency(time, quiet, WINDOW, source="tank"), "tank", "no LO", "2000 ns")


def test_window_of_too_few_periods_fails():
    time = record_time()
    tank = chirped_tank(time, LO, 0.0)
    fails(lambda: lofit.lo_frequency(time, tank, 4e-9, source="tank"), "tank", "LO periods, fewer than 8")


def test_lo_judged_on_one_window_fails():
    windows = [(START, LO)]
    fails(lambda: lofit.lo_drift(windows, LO, 100e3, source="tank"), "tank", "1 LO windows")


# fits

def test_im3_40_db_down_reads_within_half_a_db():
    time = record_time()
    rng = np.random.default_rng(11)
    phases = rng.uniform(-180, 180, 4)
    level = 10 ** (-40 / 20)
    signal = (0.3 + tone(time, 3e6, 0.02, phases[0]) + tone(time, 4e6, 0.02, phases[1])
              + tone(time, 2e6, 0.02 * level, phases[2]) + tone(time, 5e6, 0.02 * level, phases[3])
              + 0.2 * np.sin(2 * np.pi * LO * time) + 1e-5 * rng.standard_normal(time.size))
    fit = lofit.fit_tones(time, signal, [3e6, 4e6, 2e6, 5e6], source="record")
    low, high, lower_im3, upper_im3 = fit.tones
    assert fit.dc == pytest.approx(0.3, abs=1e-4)
    assert 20 * math.log10(lower_im3.amplitude / low.amplitude) == pytest.approx(-40, abs=0.5)
    assert 20 * math.log10(upper_im3.amplitude / high.amplitude) == pytest.approx(-40, abs=0.5)
    assert lofit.iip3_dbm(-50, low.amplitude, lower_im3.amplitude) == pytest.approx(-30, abs=0.25)


def test_fit_on_a_variable_step():
    rng = np.random.default_rng(5)
    steps = rng.uniform(5e-12, 60e-12, 40000)
    time = START + np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= START + RECORD]
    fit = lofit.fit_tones(time, tone(time, 3e6, 0.1, -30) + 0.05, [3e6], source="record")
    assert fit.tones[0].amplitude == pytest.approx(0.1, rel=1e-4)
    assert fit.tones[0].phase_deg == pytest.approx(-30, abs=0.01)
    assert fit.residual < 1e-6


def test_record_too_short_to_separate_the_tones_fails():
    time = record_time(span=0.95e-6)
    signal = tone(time, 3e6) + tone(time, 4e6)
    fails(lambda: lofit.fit_tones(time, signal, [3e6, 4e6], source="record"), "record",
          "950 ns", "1000 ns", "cannot be separated")
    fails(lambda: lofit.fit_tones(time, signal, [3e6, 3e6], source="record"), "record", "no period")
    whole = record_time()
    assert len(lofit.fit_tones(whole, tone(whole, 3e6) + tone(whole, 4e6), [3e6, 4e6], source="record").tones) == 2


# sequence

def test_the_cell_expects_q_to_lag_i_for_rf_above_lo():
    spec = load_spec()
    assert lofit.quadrature_phase(spec.rf_hz, spec.lo_hz) == -90
    assert lofit.quadrature_phase(spec.lo_hz - spec.if_hz, spec.lo_hz) == 90


def test_reversed_sequence_reads_180_and_fails_3_degrees():
    time = record_time()
    expected = lofit.quadrature_phase(RF, LO)
    i_fit = lofit.fit_tones(time, tone(time, 3e6, 0.05, 10), [3e6], source="record").tones[0]
    q_fit = lofit.fit_tones(time, tone(time, 3e6, 0.05, 100), [3e6], source="record").tones[0]
    assert lofit.signed_phase(i_fit, q_fit) == pytest.approx(90, abs=1e-6)
    error = lofit.phase_error(i_fit.phase_deg, q_fit.phase_deg, expected)
    assert error == pytest.approx(180, abs=1e-6)
    assert error > 3


def test_sequence_exactly_right_reads_zero():
    assert lofit.phase_error(10, -80, -90) == 0
    assert lofit.phase_error(170, 80, -90) == 0
    assert lofit.phase_error(-135, 135, -90) == 0


def test_signed_phase_wraps_into_half_open_range():
    i_fit = lofit.Tone(3e6, 1, 170)
    assert lofit.signed_phase(i_fit, lofit.Tone(3e6, 1, -100)) == 90
    assert lofit.signed_phase(i_fit, lofit.Tone(3e6, 1, -10)) == 180
    assert lofit.signed_phase(lofit.Tone(3e6, 1, -10), i_fit) == 180
    assert lofit.phase_error(170, -100, -90) == 180


# figures

def test_worst_picks_the_worse_in_both_orders():
    cases = (("phase_error_deg", 2.5, 1.0), ("gain_db", 24.0, 27.0), ("iip3_dbm", -33.0, -30.0))
    for figure, worse, better in cases:
        assert lofit.worst({"i": worse, "q": better}, figure) == ("i", worse)
        assert lofit.worst({"i": better, "q": worse}, figure) == ("q", worse)


def test_worst_of_an_unknown_figure_or_nan_fails():
    with pytest.raises(ValueError, match="nf_db"):
        lofit.worst({"i": 1.0, "q": 2.0}, "nf_db")
    with pytest.raises(ValueError, match="nan"):
        lofit.worst({"i": 1.0, "q": math.nan}, "gain_db")


def test_gain_and_iip3_arithmetic():
    assert lofit.gain_db(0.5, 0.05) == pytest.approx(20)
    assert lofit.iip3_dbm(-50, 1.0, 0.01) == pytest.approx(-30)
    with pytest.raises(ValueError, match="in_amplitude"):
        lofit.gain_db(0.5, 0.0)
    with pytest.raises(ValueError, match="not below the fundamental"):
        lofit.iip3_dbm(-50, 0.01, 0.02)


def test_p1db_of_a_known_compression_curve():
    saturation_dbm = -40.0
    powers = np.arange(-70.0, -30.0, 1.0)
    ratio = 10 ** ((powers - saturation_dbm) / 10)
    gains = 26.0 + 20 * np.log10(1 / (1 + ratio**2))
    exact = saturation_dbm + 10 * math.log10(math.sqrt(10**0.05 - 1))
    assert lofit.p1db_dbm(powers, gains, source="compression") == pytest.approx(exact, abs=0.1)


def test_p1db_that_never_compresses_fails():
    powers = np.arange(-70.0, -30.0, 1.0)
    gains = 26.0 - 0.02 * (powers + 70)
    fails(lambda: lofit.p1db_dbm(powers, gains, source="compression"), "compression", "never falls 1 dB")


def test_p1db_of_a_sweep_that_starts_compressed_fails():
    spread = 1.05 * lofit.SMALL_SIGNAL_SPREAD_DB
    fails(lambda: lofit.p1db_dbm([-50, -49, -48, -47], [26.0, 26.0 - spread, 25.2, 24.5], source="compression"),
          "compression", "does not start at small signal")


@pytest.mark.parametrize("sign", [1, -1])
def test_p1db_with_small_signal_steps_just_inside_their_spread(sign):
    spread = 0.95 * lofit.SMALL_SIGNAL_SPREAD_DB
    gains = [26.0, 26.0 - sign * spread, 25.4, 24.4]
    reference = 26.0 - sign * spread / 2
    exact = -48 + (gains[2] - (reference - 1)) / (gains[2] - gains[3])
    assert lofit.p1db_dbm([-50, -49, -48, -47], gains, source="compression") == pytest.approx(exact, abs=1e-9)
