import math
import re

import numpy as np
import pytest

from eggstack import lobench, lofit, spice
from eggstack.errors import EggstackError

from conftest import fails

LO = 1572.42e6
RF = 1575.42e6
RF1, RF2 = 1575.42e6, 1576.42e6
STEP = 50e-12
RF_ON = 2.48e-6
TRIM_WINDOW = 60e-9
INJECT_STOP = 100e-9
FIRST_READING = 160e-9
IF_SETTLE = 100e-9
CONVERSION_RECORD = 2 / 3e6
TWOTONE_RECORD = 1e-6

# compression sweep as the deck sets it
STEPS = 7
P_FIRST_DBM = -60.0
P_STEP_DB = 4.0
STEP_SETTLE = 40e-9
DECK_STEP_TIME = 1.3 / 3e6 + STEP_SETTLE

# IF lag behind each RF power step, within the settle time
IF_LAG = 30e-9

# memoryless cubic y = a1 x - a3 x^3 whose P1dB is P1DB_DBM
P1DB_DBM = -40.0
A1 = 10.0


def pin_volts(p_dbm):
    """Differential amplitude at the pins of a tone of p_dbm available from 100 ohm."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (p_dbm / 10)) / 2


A3 = 4 / 3 * A1 * (1 - 10 ** (-1 / 20)) / pin_volts(P1DB_DBM) ** 2


def grid(first, last):
    return np.arange(math.floor(first / STEP + 1e-6), math.ceil(last / STEP - 1e-6) + 1) * STEP


def lo_phase(time, changes):
    """Phase of an LO that runs at each (from, frequency) of changes in turn."""
    frequency = np.full(time.size, changes[0][1])
    for start, hz in changes[1:]:
        frequency[time >= start] = hz
    return 2 * np.pi * np.concatenate([[0.0], np.cumsum(np.diff(time) * frequency[:-1])])


def tanks_and_a_nodes(lo, ifi, ifq, a_lo_mv=(30, 24, 27, 21)):
    volts = [1e-3 * level for level in a_lo_mv]
    return {
        "lo": 0.4 * np.cos(lo),
        "loq": 0.4 * np.cos(lo + math.pi / 2),
        "ifi": ifi,
        "ifq": ifq,
        "ifip": 0.6 + ifi / 2 + volts[0] * np.cos(lo + 0.3),
        "ifin": 0.6 - ifi / 2 + volts[1] * np.cos(lo + 0.5),
        "ifqp": 0.6 + ifq / 2 + volts[2] * np.cos(lo + 1.9),
        "ifqn": 0.6 - ifq / 2 + volts[3] * np.cos(lo + 2.1),
    }


def deck_settings(rf_on, record_start, record_stop, trim_window=TRIM_WINDOW, **rest):
    """Settings in the order the decks write them."""
    return {"rf_on": rf_on, "trim_window": trim_window, "record_start": record_start, "record_stop": record_stop,
            "lo_target_hz": LO, "inject_stop": INJECT_STOP, **rest}


def write_record(path, time, vectors, names):
    header = " ".join(f"time {name}" for name in names)

    # each time is formatted once and written beside every vector
    columns = [[f"{value: .8e}" for value in column.tolist()] for column in [time] + [vectors[name] for name in names]]
    rows = (" ".join(f"{moment} {value}" for value in values) for moment, *values in zip(*columns))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_start(folder, q_phase_deg=-90.0, amplitude=0.5, last=FIRST_READING):
    """The tank pairs from 0 to last, driven at the LO with Q at q_phase_deg from I until INJECT_STOP."""
    time = grid(0.0, last)
    angle = 2 * np.pi * LO * time
    driven = time <= INJECT_STOP
    vectors = {"lo": amplitude * np.cos(angle) + ~driven * 0.2 * np.cos(angle * 1.02),
               "loq": amplitude * np.cos(angle + math.radians(q_phase_deg)) + ~driven * 0.2 * np.sin(angle * 1.02)}
    write_record(folder / lobench.START_RECORD, time, vectors, lobench.START_VECTORS)
    return folder


def write_bench(folder, bench, time, vectors, settings, start_phase_deg=-90.0):
    """The record, start record and settings file of one run, in the form the deck writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    write_record(folder / f"{bench}.txt", time, vectors, lobench.RECORD_VECTORS)
    write_start(folder, start_phase_deg)
    (folder / f"{bench}.par").write_text("".join(f"{name} = {value:.10g}\n" for name, value in settings.items()))
    return folder


def conversion_run(folder, changes=((0.0, LO),), q_phase_deg=-88.0, a_lo_mv=(30, 24, 27, 21), stop_early=0.0,
                   rf_on=RF_ON, lead=TRIM_WINDOW):
    """I at 8 mV and Q at 6 mV from 0.447 mV at the pins, the LO running at each (from, frequency) of changes.

    The record begins lead before rf_on.
    """
    record_start = rf_on + IF_SETTLE
    record_stop = record_start + CONVERSION_RECORD + 2 * STEP
    time = grid(rf_on - lead, record_stop - stop_early)
    lo = lo_phase(time, changes)
    rf = 2 * np.pi * RF * time
    on = time >= rf_on

    # IF of RF above LO at the phase of RF less LO
    angle = rf - lo + math.radians(25)
    ifi = 2e-3 + on * 8e-3 * np.cos(angle)
    ifq = -1e-3 + on * 6e-3 * np.cos(angle + math.radians(q_phase_deg))
    vectors = tanks_and_a_nodes(lo, ifi, ifq, a_lo_mv)
    vectors["rf"] = on * 0.447e-3 * np.cos(rf) + 20e-6 * np.cos(lo + 1.0)
    settings = deck_settings(rf_on, record_start, record_stop, rf_hz=RF)
    return write_bench(folder, "conversion", time, vectors, settings)


def record_middle(record_start, record_stop):
    """The time that splits the record the way lobench halves it."""
    time = grid(RF_ON - TRIM_WINDOW, record_stop)
    inside = time[time >= record_start * (1 - 1e-9)]
    return (inside[0] + inside[-1]) / 2


def twotone_run(folder, i_amplitudes, q_amplitudes, p_in_dbm=-50.0, changes=((0.0, LO),)):
    """Each channel's amplitudes are (f1, f2, 2 f1 - f2, 2 f2 - f1) at the IF, in volts."""
    record_start = RF_ON + IF_SETTLE
    record_stop = record_start + TWOTONE_RECORD + 2 * STEP
    time = grid(RF_ON - TRIM_WINDOW, record_stop)
    lo = lo_phase(time, changes)
    first_rf, second_rf = 2 * np.pi * RF1 * time, 2 * np.pi * RF2 * time
    on = time >= RF_ON

    # products at the IF
    first_if, second_if = first_rf - lo + 0.4, second_rf - lo - 1.1
    angles = (first_if, second_if, 2 * first_if - second_if, 2 * second_if - first_if)

    def channel(amplitudes, shift_deg):
        return on * sum(a * np.cos(angle + math.radians(shift_deg)) for a, angle in zip(amplitudes, angles))

    vectors = tanks_and_a_nodes(lo, channel(i_amplitudes, 0), channel(q_amplitudes, -90))
    vectors["rf"] = on * pin_volts(p_in_dbm) * (np.cos(first_rf) + np.cos(second_rf)) + 20e-6 * np.cos(lo)
    settings = deck_settings(RF_ON, record_start, record_stop, rf1_hz=RF1, rf2_hz=RF2, p_in_dbm=p_in_dbm)
    return write_bench(folder, "twotone", time, vectors, settings)


def dbc_amplitudes(tone_v, low_dbc, high_dbc):
    return (tone_v, tone_v, tone_v * 10 ** (low_dbc / 20), tone_v * 10 ** (high_dbc / 20))


def cubic_one_tone(amplitude):
    return A1 * amplitude - 3 / 4 * A3 * amplitude**3


def cubic_two_tones(amplitude):
    fundamental = A1 * amplitude - 9 / 4 * A3 * amplitude**3
    im3 = -3 / 4 * A3 * amplitude**3
    return (fundamental, fundamental, im3, im3)


def compression_run(folder, step_time, changes=((0.0, LO),)):
    """A sweep of STEPS tones through the cubic, the IF lagging each RF step by IF_LAG."""
    record_start = RF_ON + IF_SETTLE
    record_stop = record_start + STEPS * step_time + 2 * STEP
    time = grid(RF_ON - TRIM_WINDOW, record_stop)
    lo = lo_phase(time, changes)
    rf = 2 * np.pi * RF * time
    on = time >= RF_ON

    def levels(delay):
        index = np.clip(np.floor((time - delay - record_start) / step_time), 0, STEPS - 1).astype(int)
        return np.array([pin_volts(P_FIRST_DBM + P_STEP_DB * k) for k in range(STEPS)])[index]

    at_pins, at_if = levels(0.0), levels(IF_LAG)
    angle = rf - lo + 0.7
    ifi = on * cubic_one_tone(at_if) * np.cos(angle)
    ifq = on * cubic_one_tone(at_if) * np.cos(angle - math.pi / 2)
    vectors = tanks_and_a_nodes(lo, ifi, ifq)
    vectors["rf"] = on * at_pins * np.cos(rf) + 20e-6 * np.cos(lo)
    settings = deck_settings(RF_ON, record_start, record_stop, rf_hz=RF, steps=STEPS, step_time=step_time,
                             settle_time=STEP_SETTLE, p_first_dbm=P_FIRST_DBM, p_step_db=P_STEP_DB)
    return write_bench(folder, "compression", time, vectors, settings)


def gain(out_mv, in_mv=0.447):
    return 20 * math.log10(out_mv / in_mv)


@pytest.fixture(scope="module")
def conversion_folder(tmp_path_factory):
    return conversion_run(tmp_path_factory.mktemp("conversion"))


@pytest.fixture(scope="module")
def conversion_figures(conversion_folder):
    return lobench.conversion(conversion_folder)


# conversion

def test_conversion_reads_gain_phase_and_lo(conversion_figures):
    figures = conversion_figures
    assert figures["gain_i_db"] == pytest.approx(gain(8), abs=0.05)
    assert figures["gain_q_db"] == pytest.approx(gain(6), abs=0.05)
    assert figures["iq_phase_deg"] == pytest.approx(-88, abs=0.1)
    assert figures["phase_error_deg"] == pytest.approx(2, abs=0.1)
    assert figures["rf_in_mv"] == pytest.approx(0.447, rel=1e-3)
    assert figures["if_mhz"] == pytest.approx(3, abs=1e-3)
    assert figures["lo_mhz"] == pytest.approx(LO / 1e6, abs=1e-3)
    assert figures["lo_trim_mhz"] == pytest.approx(LO / 1e6, abs=1e-3)
    assert abs(figures["lo_pull_khz"]) < 1 and abs(figures["lo_drift_khz"]) < 1
    assert figures["lo_q_phase_deg"] == pytest.approx(90, abs=0.1)
    assert figures["a_lo_mv"] == pytest.approx(30, abs=0.1)


def test_lo_60_khz_low_reads_true_at_the_measured_if(tmp_path):
    # A-node LO levels in the reverse order of the normal case
    figures = lobench.conversion(conversion_run(tmp_path, changes=[(0.0, LO - 60e3)], a_lo_mv=(21, 27, 24, 30)))
    assert figures["a_lo_mv"] == pytest.approx(30, abs=0.1)
    assert figures["lo_mhz"] == pytest.approx((LO - 60e3) / 1e6, abs=1e-3)
    assert figures["if_mhz"] == pytest.approx(3.06, abs=1e-3)
    assert figures["gain_i_db"] == pytest.approx(gain(8), abs=0.05)
    assert figures["gain_q_db"] == pytest.approx(gain(6), abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(2, abs=0.1)
    assert figures["lo_q_phase_deg"] == pytest.approx(90, abs=0.1)


TRIM = lobench.TRIM_TOLERANCE_HZ


@pytest.mark.parametrize("error", [0.9 * TRIM, -0.9 * TRIM])
def test_trim_just_inside_passes(tmp_path, error):
    figures = lobench.conversion(conversion_run(tmp_path, changes=[(0.0, LO + error)]))
    assert figures["lo_trim_mhz"] == pytest.approx((LO + error) / 1e6, abs=1e-3)
    assert figures["gain_i_db"] == pytest.approx(gain(8), abs=0.05)


# The third case fails on the free-running LO although the RF pulls the recorded LO back to its target.
@pytest.mark.parametrize("changes", [
    [(0.0, LO + 1.1 * TRIM)],
    [(0.0, LO - 1.1 * TRIM)],
    [(0.0, LO - 1.1 * TRIM), (RF_ON, LO)],
])
def test_trim_just_past_fails(tmp_path, changes):
    folder = conversion_run(tmp_path, changes=changes)
    fails(lambda: lobench.conversion(folder), folder / "conversion.txt",
          "before the RF comes on", f"more than {TRIM / 1e3:g} kHz")


def test_lo_before_the_trim_window_is_not_judged(tmp_path):
    changes = [(0.0, LO + 5 * TRIM), (RF_ON - TRIM_WINDOW, LO)]
    figures = lobench.conversion(conversion_run(tmp_path, changes=changes, lead=2 * TRIM_WINDOW))
    assert figures["lo_trim_mhz"] == pytest.approx(LO / 1e6, abs=1e-3)


def test_lo_leaving_its_trim_inside_the_window_fails(tmp_path):
    changes = [(0.0, LO), (RF_ON - TRIM_WINDOW / 2, LO + 5 * TRIM)]
    folder = conversion_run(tmp_path, changes=changes, lead=2 * TRIM_WINDOW)
    fails(lambda: lobench.conversion(folder), folder / "conversion.txt", "before the RF comes on")


def test_trim_window_as_long_as_rf_on_passes(tmp_path):
    folder = conversion_run(tmp_path, rf_on=TRIM_WINDOW)
    settings = lobench.read_settings(folder / "conversion.par", ["rf_on", "trim_window"])
    assert settings["trim_window"] == settings["rf_on"]
    assert lobench.conversion(folder)["gain_i_db"] == pytest.approx(gain(8), abs=0.05)


def test_pull_by_the_rf_is_reported_and_not_judged(tmp_path):
    pull = -5 * TRIM
    assert abs(pull) > max(TRIM, lobench.CONVERSION_DRIFT_HZ)
    figures = lobench.conversion(conversion_run(tmp_path, changes=[(0.0, LO), (RF_ON, LO + pull)]))
    assert figures["lo_trim_mhz"] == pytest.approx(LO / 1e6, abs=1e-3)
    assert figures["lo_pull_khz"] == pytest.approx(pull / 1e3, abs=1)
    assert figures["if_mhz"] == pytest.approx((RF - LO - pull) / 1e6, abs=1e-3)
    assert figures["gain_i_db"] == pytest.approx(gain(8), abs=0.05)


def drift_changes(drift, record=CONVERSION_RECORD):
    record_start = RF_ON + IF_SETTLE
    middle = record_middle(record_start, record_start + record + 2 * STEP)
    return [(0.0, LO), (middle, LO + drift)]


def drift_fails(folder, bench, limit):
    return fails(lambda: lobench.BENCHES[bench](folder), folder / f"{bench}.txt",
                 "drifts by", f"more than {limit / 1e3:g} kHz")


CONVERSION_DRIFT = lobench.CONVERSION_DRIFT_HZ


def test_drift_just_inside_passes(tmp_path):
    figures = lobench.conversion(conversion_run(tmp_path, changes=drift_changes(0.9 * CONVERSION_DRIFT)))
    assert figures["lo_drift_khz"] == pytest.approx(0.9 * CONVERSION_DRIFT / 1e3, abs=2)


@pytest.mark.parametrize("drift", [1.1 * CONVERSION_DRIFT, -1.1 * CONVERSION_DRIFT])
def test_drift_just_past_fails_rising_or_falling(tmp_path, drift):
    drift_fails(conversion_run(tmp_path, changes=drift_changes(drift)), "conversion", CONVERSION_DRIFT)


def test_reversed_sequence_reads_180(tmp_path):
    figures = lobench.conversion(conversion_run(tmp_path, q_phase_deg=90.0))
    assert figures["iq_phase_deg"] == pytest.approx(90, abs=0.1)
    assert figures["phase_error_deg"] == pytest.approx(180, abs=0.1)
    assert figures["phase_error_deg"] > 3


# wrong-sense start

def test_conversion_reads_the_wrong_sense_start(conversion_figures):
    assert conversion_figures["start_q_phase_deg"] == pytest.approx(-90, abs=0.1)


def start_case(folder, phase_deg, **settings):
    folder = conversion_run(folder)
    write_start(folder, phase_deg)
    if settings:
        path = folder / "conversion.par"
        text = path.read_text()
        for name, value in settings.items():
            text = re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
        path.write_text(text)
    return folder


TOLERANCE = lobench.START_TOLERANCE_DEG


@pytest.mark.parametrize("offset", [0.9 * TOLERANCE, -0.9 * TOLERANCE])
def test_start_just_inside_passes(tmp_path, offset):
    figures = lobench.conversion(start_case(tmp_path, -90 + offset))
    assert figures["start_q_phase_deg"] == pytest.approx(-90 + offset, abs=0.1)


@pytest.mark.parametrize("offset", [1.1 * TOLERANCE, -1.1 * TOLERANCE])
def test_start_just_past_fails(tmp_path, offset):
    folder = start_case(tmp_path, -90 + offset)
    fails(lambda: lobench.conversion(folder), folder / lobench.START_RECORD, "the wrong-sense start did not take",
          f"{-90 + offset:.1f} degrees")


@pytest.mark.parametrize("bench, run", [
    ("conversion", lambda folder: conversion_run(folder)),
    ("twotone", lambda folder: twotone_run(folder, QUIET_TONES, QUIET_TONES)),
    ("compression", lambda folder: compression_run(folder, DECK_STEP_TIME)),
])
def test_start_in_the_right_sense_fails_every_bench(tmp_path, bench, run):
    folder = run(tmp_path)
    write_start(folder, 90.0)
    fails(lambda: lobench.BENCHES[bench](folder), folder / lobench.START_RECORD,
          "the wrong-sense start did not take", "90.0 degrees")


def test_start_with_a_weak_injection_fails(tmp_path):
    folder = conversion_run(tmp_path)
    write_start(folder, -90.0, amplitude=0.9 * lofit.PEAK_MIN_V)
    fails(lambda: lobench.conversion(folder), folder / lobench.START_RECORD, "drives the I tank to")


def test_start_record_ending_before_the_injection_stops_fails(tmp_path):
    folder = conversion_run(tmp_path)
    write_start(folder, -90.0, last=INJECT_STOP - 2 * STEP)
    fails(lambda: lobench.conversion(folder), folder / lobench.START_RECORD, "not the end of the injection")


def test_injection_shorter_than_the_window_fails(tmp_path):
    folder = start_case(tmp_path, -90.0, inject_stop=lobench.START_WINDOW_S)
    fails(lambda: lobench.conversion(folder), folder / "conversion.par", "leaves no 40 ns window")


def test_missing_start_record_fails(tmp_path):
    folder = conversion_run(tmp_path)
    (folder / lobench.START_RECORD).unlink()
    fails(lambda: lobench.conversion(folder), folder / lobench.START_RECORD, "cannot be read")


def test_garbled_start_record_fails(tmp_path):
    folder = conversion_run(tmp_path)
    path = folder / lobench.START_RECORD
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: lobench.conversion(folder), path, "line 101 is not a row of finite numbers")


@pytest.mark.parametrize("first, second, flagged", [(0.9, 1.1, ["tt_sample_1", "fast"]),
                                                    (1.1, 0.9, ["tt", "fast"])])
def test_wrong_sense_just_past_the_tolerance(first, second, flagged):
    limit = lobench.SENSE_TOLERANCE_DEG
    errors = {"tt": first * limit, "tt_sample_1": second * limit, "fast": 180.0 - 0.2}
    assert lobench.wrong_sense(errors, source="values.csv") == flagged


def test_wrong_sense_of_a_missing_figure_fails():
    with pytest.raises(EggstackError, match="^values.csv: the phase error nan at slow"):
        lobench.wrong_sense({"tt": 0.2, "slow": float("nan")}, source="values.csv")


# the sense bench

SENSE_STOP = 400e-9
SENSE_LAST = 100e-9


def sense_run(folder, end_phase_deg, amplitude=0.4, offset=0.0, **settings):
    """A sense run: wrong-sense drive until INJECT_STOP, then the LO 1 MHz off its target at end_phase_deg.

    offset moves every sample but the last off the step grid, as ngspice's step rarely lands on last_start.
    """
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(0.0, SENSE_STOP)
    time[1:-1] += offset
    driven = time <= INJECT_STOP
    angle = np.where(driven, 2 * np.pi * LO * time, 2 * np.pi * (LO + 1e6) * time)
    lead = np.radians(np.where(driven, -90.0, end_phase_deg))
    level = np.where(driven, 0.5, amplitude)
    vectors = {"lo": level * np.cos(angle), "loq": level * np.cos(angle + lead)}
    write_record(folder / lobench.START_RECORD, time, vectors, lobench.START_VECTORS)
    values = {"lo_target_hz": LO, "inject_stop": INJECT_STOP, "last_start": SENSE_STOP - SENSE_LAST,
              "last_stop": SENSE_STOP, **settings}
    (folder / "sense.par").write_text("".join(f"{name} = {value:.10g}\n" for name, value in values.items()))
    return folder


@pytest.mark.parametrize("end_phase, settled", [(90.0, 1), (-90.0, 0)])
def test_sense_reads_the_settled_sense(tmp_path, end_phase, settled):
    figures = lobench.sense(sense_run(tmp_path, end_phase))
    assert figures["sense"] == settled
    assert figures["end_q_phase_deg"] == pytest.approx(end_phase, abs=0.1)
    assert figures["start_q_phase_deg"] == pytest.approx(-90, abs=0.1)
    assert figures["lo_mhz"] == pytest.approx((LO + 1e6) / 1e6, abs=1e-3)
    assert figures["lo_peak_v"] == pytest.approx(0.4, rel=1e-3)


def test_sense_stretch_off_the_step_grid(tmp_path):
    assert lobench.sense(sense_run(tmp_path, 90.0, offset=0.3 * STEP))["sense"] == 1


@pytest.mark.parametrize("end_phase, settled", [(90 + 0.9 * TOLERANCE, 1), (90 - 0.9 * TOLERANCE, 1),
                                                (-90 + 0.9 * TOLERANCE, 0), (-90 - 0.9 * TOLERANCE, 0)])
def test_sense_just_inside_its_tolerance(tmp_path, end_phase, settled):
    assert lobench.sense(sense_run(tmp_path, end_phase))["sense"] == settled


@pytest.mark.parametrize("end_phase", [90 - 1.1 * TOLERANCE, -90 + 1.1 * TOLERANCE, 180.0])
def test_sense_just_past_its_tolerance_fails(tmp_path, end_phase):
    folder = sense_run(tmp_path, end_phase)
    fails(lambda: lobench.sense(folder), folder / lobench.START_RECORD, "has not settled in either sense")


def test_sense_without_an_lo_fails(tmp_path):
    folder = sense_run(tmp_path, 90.0, amplitude=0.9 * lofit.PEAK_MIN_V)
    fails(lambda: lobench.sense(folder), folder / lobench.START_RECORD, "no LO in the window")


def test_sense_stretch_inside_the_injection_fails(tmp_path):
    folder = sense_run(tmp_path, 90.0, last_start=INJECT_STOP / 2)
    fails(lambda: lobench.sense(folder), folder / "sense.par", "do not make a stretch after the injection")


def test_sense_record_ending_early_fails(tmp_path):
    folder = sense_run(tmp_path, 90.0, last_stop=SENSE_STOP + 1e-9)
    fails(lambda: lobench.sense(folder), folder / lobench.START_RECORD, "before last_stop")


def test_sense_settings_missing_fail(tmp_path):
    folder = sense_run(tmp_path, 90.0)
    (folder / "sense.par").write_text("lo_target_hz = 1.57242e9\n")
    fails(lambda: lobench.sense(folder), folder / "sense.par", "does not set inject_stop, last_start, last_stop")


# two-tone

# IM3 of each channel in dBc at 2 and 5 MHz, and the intercepts they give at -50 dBm per tone
@pytest.mark.parametrize("i_dbc, q_dbc, expected", [
    ((-40, -34), (-30, -36), {"iip3_i_low_dbm": -30, "iip3_i_high_dbm": -33, "iip3_i_dbm": -33,
                              "iip3_q_low_dbm": -35, "iip3_q_high_dbm": -32, "iip3_q_dbm": -35}),
    ((-34, -40), (-44, -42), {"iip3_i_low_dbm": -33, "iip3_i_high_dbm": -30, "iip3_i_dbm": -33,
                              "iip3_q_low_dbm": -28, "iip3_q_high_dbm": -29, "iip3_q_dbm": -29}),
])
def test_twotone_takes_the_worse_side_of_each_channel(tmp_path, i_dbc, q_dbc, expected):
    folder = twotone_run(tmp_path, dbc_amplitudes(10e-3, *i_dbc), dbc_amplitudes(10e-3, *q_dbc))
    figures = lobench.twotone(folder)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.5), name
    assert figures["im3_i_dbc"] == pytest.approx(-34, abs=0.5)
    assert figures["im3_q_dbc"] == pytest.approx(max(q_dbc), abs=0.5)
    assert figures["lo_mhz"] == pytest.approx(LO / 1e6, abs=1e-3)


TWOTONE_DRIFT = lobench.TWOTONE_DRIFT_HZ
QUIET_TONES = dbc_amplitudes(10e-3, -40, -40)


def test_twotone_drift_just_inside_passes(tmp_path):
    changes = drift_changes(0.9 * TWOTONE_DRIFT, TWOTONE_RECORD)
    folder = twotone_run(tmp_path, QUIET_TONES, QUIET_TONES, changes=changes)
    assert lobench.twotone(folder)["lo_drift_khz"] == pytest.approx(0.9 * TWOTONE_DRIFT / 1e3, abs=2)


@pytest.mark.parametrize("drift, error_db", [(2e3, 0.5), (10e3, 2.5)])
def test_twotone_im3_error_from_a_drift(tmp_path, drift, error_db):
    """How far an LO that steps by drift halfway through the record moves an IM3 product 40 dB down."""
    folder = twotone_run(tmp_path, QUIET_TONES, QUIET_TONES, changes=drift_changes(drift, TWOTONE_RECORD))
    im3 = lobench.twotone(folder)["im3_i_dbc"]
    assert -40 < im3 < -40 + error_db


@pytest.mark.parametrize("drift", [1.1 * TWOTONE_DRIFT, -1.1 * TWOTONE_DRIFT])
def test_twotone_drift_just_past_fails(tmp_path, drift):
    folder = twotone_run(tmp_path, QUIET_TONES, QUIET_TONES, changes=drift_changes(drift, TWOTONE_RECORD))
    drift_fails(folder, "twotone", TWOTONE_DRIFT)


def test_twotone_with_im3_above_the_tone_fails(tmp_path):
    folder = twotone_run(tmp_path, QUIET_TONES, (10e-3, 10e-3, 10e-3, 12e-3))
    fails(lambda: lobench.twotone(folder), folder / "twotone.txt", "Q output", "not below the fundamental")


# compression

@pytest.fixture(scope="module")
def compression_folder(tmp_path_factory):
    return compression_run(tmp_path_factory.mktemp("compression"), DECK_STEP_TIME)


@pytest.fixture(scope="module")
def compression_figures(compression_folder):
    return lobench.compression(compression_folder)


def test_compression_of_a_known_cubic(compression_figures):
    for k in range(STEPS):
        power = P_FIRST_DBM + P_STEP_DB * k
        exact = 20 * math.log10(cubic_one_tone(pin_volts(power)) / pin_volts(power))
        name = f"gain_at_m{-power:g}_db"
        assert compression_figures[name] == pytest.approx(exact, abs=0.05), name


def test_compression_on_the_deck_step_time(compression_figures):
    assert compression_figures["p1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.2)


# A step that leaves exactly one IF period after its settle is refused by the fit.
def test_compression_steps_of_one_if_period_fail(tmp_path):
    folder = compression_run(tmp_path, 1 / 3e6 + STEP_SETTLE)
    fails(lambda: lobench.compression(folder), folder / "compression.txt", "cannot be separated")


COMPRESSION_DRIFT = lobench.COMPRESSION_DRIFT_HZ


def step_window_middle(step, step_time=DECK_STEP_TIME):
    """The time that splits a step's fit window the way lobench halves it."""
    record_start = RF_ON + IF_SETTLE
    begin = record_start + step * step_time + STEP_SETTLE
    end = record_start + (step + 1) * step_time
    time = grid(RF_ON - TRIM_WINDOW, record_start + STEPS * step_time + 2 * STEP)
    inside = time[(time >= begin) & (time <= end)]
    return (inside[0] + inside[-1]) / 2


def test_compression_drift_within_a_step_just_inside_passes(tmp_path):
    changes = [(0.0, LO), (step_window_middle(3), LO + 0.9 * COMPRESSION_DRIFT)]
    figures = lobench.compression(compression_run(tmp_path, DECK_STEP_TIME, changes=changes))
    assert figures["p1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.3)


@pytest.mark.parametrize("drift", [1.1 * COMPRESSION_DRIFT, -1.1 * COMPRESSION_DRIFT])
def test_compression_drift_within_a_step_just_past_fails(tmp_path, drift):
    changes = [(0.0, LO), (step_window_middle(3), LO + drift)]
    folder = compression_run(tmp_path, DECK_STEP_TIME, changes=changes)
    fails(lambda: lobench.compression(folder), folder / "compression.txt", "step 3", "drifts by",
          f"more than {COMPRESSION_DRIFT / 1e3:g} kHz")


def test_compression_pull_between_steps_is_followed(tmp_path):
    """The RF pulls the LO further at each step; each step is fitted at its own LO."""
    record_start = RF_ON + IF_SETTLE
    changes = [(0.0, LO)] + [(record_start + step * DECK_STEP_TIME, LO - 3 * step * COMPRESSION_DRIFT)
                             for step in range(1, STEPS)]
    figures = lobench.compression(compression_run(tmp_path, DECK_STEP_TIME, changes=changes))
    assert figures["p1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.3)
    last = P_FIRST_DBM + (STEPS - 1) * P_STEP_DB
    name = f"lo_at_m{-last:g}_mhz"
    assert figures[name] == pytest.approx((LO - 3 * (STEPS - 1) * COMPRESSION_DRIFT) / 1e6, abs=0.01)


def test_iip3_lies_9_64_db_above_p1db_for_a_cubic(tmp_path, compression_figures):
    amplitudes = cubic_two_tones(pin_volts(-50))
    figures = lobench.twotone(twotone_run(tmp_path, amplitudes, amplitudes, p_in_dbm=-50))
    assert figures["iip3_i_dbm"] == pytest.approx(figures["iip3_q_dbm"], abs=0.05)
    difference = figures["iip3_i_dbm"] - compression_figures["p1db_dbm"]
    assert difference == pytest.approx(9.64, abs=0.3)


def short_compression(folder, **changes):
    """A compression run too short to measure, for the checks on its settings."""
    time = grid(0.0, 120e-9)
    lo = lo_phase(time, [(0.0, LO)])
    vectors = tanks_and_a_nodes(lo, 0 * time, 0 * time)
    vectors["rf"] = 0 * time
    settings = deck_settings(50e-9, 60e-9, 120e-9, trim_window=40e-9, rf_hz=RF, steps=3, step_time=20e-9,
                             settle_time=5e-9, p_first_dbm=-60, p_step_db=4)
    settings.update(changes)
    return write_bench(folder, "compression", time, vectors, settings)


@pytest.mark.parametrize("changes, words", [
    ({"steps": 2.5}, "steps = 2.5 is not a whole count"),
    ({"steps": lofit.SMALL_SIGNAL_STEPS},
     f"steps = {lofit.SMALL_SIGNAL_STEPS} is not a whole count of at least {lofit.SMALL_SIGNAL_STEPS + 1}"),
    ({"settle_time": 20e-9}, "does not leave a window"),
    ({"step_time": 20.01e-9}, "3 steps of 2.001e-08 s do not fit"),
])
def test_compression_settings_just_past_their_limits_fail(tmp_path, changes, words):
    folder = short_compression(tmp_path, **changes)
    fails(lambda: lobench.compression(folder), folder / "compression.par", words)


# bad input

def copy_run(source, target, record_lines=None):
    """The good conversion run in another folder, with its record's lines replaced if given."""
    (target / "conversion.par").write_text((source / "conversion.par").read_text())
    (target / lobench.START_RECORD).symlink_to(source / lobench.START_RECORD)
    if record_lines is None:
        (target / "conversion.txt").symlink_to(source / "conversion.txt")
    else:
        (target / "conversion.txt").write_text("\n".join(record_lines) + "\n")
    return target


def break_par(folder, bench, edit):
    path = folder / f"{bench}.par"
    path.write_text(edit(path.read_text()))
    return path


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("rf_hz = ", "rf_hz = MHz"), ["line 7 is not 'name = number'", "rf_hz"]),
    (lambda text: text.replace("record_start = 2.58e-06", "record_start = 2.58e-06 s"), ["line 3"]),
    (lambda text: text.replace("trim_window = 6e-08", "trim_window = 60 ns"), ["line 2", "trim_window"]),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("record_start")),
     ["does not set record_start"]),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("trim_window")),
     ["does not set trim_window"]),
    (lambda text: text + "rf_on = 2.5e-06\n", ["line 8 sets rf_on a second time"]),
    (lambda text: text.replace("rf_on = 2.48e-06", "rf_on = 2.6e-06"),
     ["rf_on 2.6e-06 s", "do not make a trim window and a record"]),
    (lambda text: text.replace("trim_window = 6e-08", "trim_window = 2.481e-06"),
     ["trim_window 2.481e-06 s", "rf_on 2.48e-06 s", "do not make a trim window and a record"]),
    (lambda text: text.replace("trim_window = 6e-08", "trim_window = 0"),
     ["trim_window 0 s", "do not make a trim window and a record"]),
    (lambda text: text.replace("trim_window = 6e-08", "trim_window = -6e-08"),
     ["trim_window -6e-08 s", "do not make a trim window and a record"]),
    (lambda text: "", ["does not set trim_window, rf_on, record_start, record_stop, lo_target_hz, inject_stop, "
                       "rf_hz"]),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("inject_stop")),
     ["does not set inject_stop"]),
])
def test_garbled_settings_fail(tmp_path, conversion_folder, edit, words):
    copy_run(conversion_folder, tmp_path)
    path = break_par(tmp_path, "conversion", edit)
    fails(lambda: lobench.conversion(tmp_path), path, *words)


def test_missing_settings_fail(tmp_path):
    fails(lambda: lobench.conversion(tmp_path), tmp_path / "conversion.par", "cannot be read")


def test_missing_record_fails(tmp_path, conversion_folder):
    (tmp_path / "conversion.par").write_text((conversion_folder / "conversion.par").read_text())
    fails(lambda: lobench.conversion(tmp_path), tmp_path / "conversion.txt", "cannot be read")


def test_record_cut_short_fails(tmp_path):
    folder = conversion_run(tmp_path, stop_early=STEP)
    fails(lambda: lobench.conversion(folder), folder / "conversion.txt", "not the trim window", "to 3246.77 ns")


def test_record_starting_inside_the_trim_window_fails(tmp_path, conversion_folder):
    lines = (conversion_folder / "conversion.txt").read_text().splitlines()
    copy_run(conversion_folder, tmp_path, lines[:1] + lines[2:])
    fails(lambda: lobench.conversion(tmp_path), tmp_path / "conversion.txt", "covers 2420.05 to",
          "not the trim window from 2420 ns")


def test_garbled_row_fails(tmp_path, conversion_folder):
    lines = (conversion_folder / "conversion.txt").read_text().splitlines()
    lines[4000] = lines[4000].replace("e-", "x-", 1)
    copy_run(conversion_folder, tmp_path, lines)
    fails(lambda: lobench.conversion(tmp_path), tmp_path / "conversion.txt",
          "line 4001 is not a row of finite numbers")


def test_record_naming_other_vectors_fails(tmp_path, conversion_folder):
    lines = (conversion_folder / "conversion.txt").read_text().splitlines()
    lines[0] = lines[0].replace("time ifq", "time ifx")
    copy_run(conversion_folder, tmp_path, lines)
    fails(lambda: lobench.conversion(tmp_path), tmp_path / "conversion.txt", "line 1", "ifx")


# command

def test_main_prints_the_figures(conversion_folder, conversion_figures, capsys):
    assert lobench.main(["conversion", str(conversion_folder)]) == 0
    output = capsys.readouterr()
    assert output.err == ""
    printed = {}
    for line in output.out.splitlines():
        match = spice.FIGURE.match(line)
        assert match, line
        printed[match.group(1)] = float(match.group(2))
    assert list(printed) == list(conversion_figures)
    for name, value in conversion_figures.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_main_reads_the_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lobench.main(["compression"]) == 1
    assert f"{tmp_path / 'compression.par'}: cannot be read" in capsys.readouterr().err


def test_main_with_a_bad_folder_returns_1_and_names_the_file(tmp_path, capsys):
    assert lobench.main(["twotone", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"eggstack.lobench twotone: {tmp_path / 'twotone.par'}: cannot be read")


@pytest.mark.parametrize("argv", [[], ["noise"], ["conversion", "a", "b"], ["conversion"]])
def test_main_with_bad_usage_returns_2(argv, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lobench.main(argv) == 2
    output = capsys.readouterr()
    assert output.out == "" and "eggstack.lobench" in output.err


# IIP3 against P1dB
@pytest.mark.parametrize("offset", [0.9, -0.9])
def test_iip3_proof_just_inside_passes(offset):
    p1db = -40.0
    iip3 = p1db + lobench.IIP3_ABOVE_P1DB_DB + offset * lobench.IIP3_PROOF_TOLERANCE_DB
    assert lobench.iip3_proof(iip3, p1db, source="values.csv") == pytest.approx(iip3 - p1db)


@pytest.mark.parametrize("offset", [1.1, -1.1])
def test_iip3_proof_just_past_fails(offset):
    p1db = -40.0
    iip3 = p1db + lobench.IIP3_ABOVE_P1DB_DB + offset * lobench.IIP3_PROOF_TOLERANCE_DB
    with pytest.raises(EggstackError, match="^values.csv: IIP3"):
        lobench.iip3_proof(iip3, p1db, source="values.csv")


def test_iip3_proof_catches_a_10_db_slip_and_swapped_figures():
    for iip3, p1db in ((-30.4 - 10, -40.0), (-30.4 + 10, -40.0), (-40.0, -30.4)):
        with pytest.raises(EggstackError):
            lobench.iip3_proof(iip3, p1db, source="values.csv")


def test_iip3_proof_of_a_missing_figure_fails():
    with pytest.raises(EggstackError, match="not a finite number"):
        lobench.iip3_proof(float("nan"), -40.0, source="values.csv")


def test_compression_sweep_ends_below_a_step_whose_lo_drifts(tmp_path):
    """A strong tone that pulls the LO off in the last step ends the sweep below it, and says so."""
    changes = [(0.0, LO), (step_window_middle(STEPS - 1), LO + 1.1 * COMPRESSION_DRIFT)]
    folder = compression_run(tmp_path, DECK_STEP_TIME, changes=changes)
    # the cubic reaches 1 dB of compression at the last step but one, exactly at the limit of the sweep
    fails(lambda: lobench.compression(folder), folder / "compression.txt", "never falls 1 dB",
          f"the sweep ends at step {STEPS - 1}", "drifts by")
