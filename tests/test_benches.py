"""Measurements of benches/tuning.sp, startup.sp, match.sp and conversion.sp on small ideal cells."""

import math
import re

import pytest

from eggstack import lobench, lofit, qlmv, spec, spice
from eggstack.errors import EggstackError

from conftest import ROOT, fails

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def tt():
    return spice.corner("tt")


def cell(name):
    return (CASES / f"bench_{name}.spice").read_text()


def short_deck(tmp_path, bench, **values):
    """Copy of a bench deck with some values on its .param line replaced."""
    text = (BENCHES / bench).read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^(\.param\b.*?\s){key}=\S+", rf"\g<1>{key}={value}", text, flags=re.MULTILINE)
        assert count == 1, f"{key} is not on a .param line of {bench}"
    path = tmp_path / bench
    path.write_text(text)
    return path


def failures(log):
    return [line.strip() for line in log.splitlines() if line.startswith("failure:")]


# tuning.sp

TUNING_STEP_S = 10e-12
TANK_NH = 2
TANK_PF = 5.125


def lc_mhz(capacitance_pf):
    return 1 / (2 * math.pi * math.sqrt(TANK_NH * 1e-9 * capacitance_pf * 1e-12)) / 1e6


def trapezoidal_mhz(frequency_mhz, step=TUNING_STEP_S):
    """Frequency at which the trapezoidal rule at a fixed step rings a lossless LC of this frequency."""
    return math.atan(math.pi * frequency_mhz * 1e6 * step) / (math.pi * step) / 1e6


def run_tuning(tmp_path, tt, name, expect=(), **params):
    deck = short_deck(tmp_path, "tuning.sp", h="10p", tfirst="20n", tpoint="20n", tmeas="16n")
    return qlmv.run_bench(deck, tt, tmp_path / "run", expect=expect, params=params, cells=[cell(name)])


def test_tuning_takes_out_the_trapezoidal_warp(tmp_path, tt):
    frequency = lc_mhz(TANK_PF)
    read = trapezoidal_mhz(frequency)
    assert frequency == pytest.approx(1572.02, abs=0.01)
    assert frequency - read == pytest.approx(1.276, abs=0.002)

    figures = run_tuning(tmp_path, tt, "tuning_tank", expect=["f_low_mhz", "f_high_mhz"], kick=1).figures
    for k in range(3):
        # The kick is 1 V through 0.5 pF into 5.125 pF, and only the 0.1 ohm at SUCAP takes energy out.
        assert 0.09 < figures[f"amp_{k}"] < 0.0976
        assert figures[f"f_read_mhz_{k}"] == pytest.approx(read, abs=0.05)
    assert abs(figures["f_low_mhz"] - frequency) < 1
    assert abs(figures["f_high_mhz"] - frequency) < 1


def test_tuning_without_a_kick_prints_no_range(tmp_path, tt):
    with pytest.raises(EggstackError, match="no figure printed for f_low_mhz, f_high_mhz"):
        run_tuning(tmp_path, tt, "tuning_quiet", expect=["f_low_mhz", "f_high_mhz"])
    log = (tmp_path / "run" / "tuning.log").read_text()
    for k in range(3):
        assert f"no oscillation at point {k}" in log


@pytest.mark.parametrize("kick, rings", [(0.5, False), (0.53, True)])
def test_tuning_amplitude_limit(tmp_path, tt, kick, rings):
    figures = run_tuning(tmp_path, tt, "tuning_tank", kick=kick).figures
    amplitudes = [figures[f"amp_{k}"] for k in range(3)]
    if rings:
        assert 0.05 < min(amplitudes) and max(amplitudes) < 0.052
        assert figures["f_low_mhz"] == pytest.approx(lc_mhz(TANK_PF), abs=1)
    else:
        assert 0.047 < min(amplitudes) and max(amplitudes) < 0.05
        assert "f_low_mhz" not in figures and "f_high_mhz" not in figures


@pytest.mark.parametrize("name, capacitances_pf", [
    ("tuning_falling", (TANK_PF, TANK_PF + 0.3, TANK_PF + 0.5)),
    ("tuning_rising", (TANK_PF + 0.5, TANK_PF + 0.2, TANK_PF)),
])
def test_tuning_range_is_the_least_and_greatest_point(tmp_path, tt, name, capacitances_pf):
    figures = run_tuning(tmp_path, tt, name).figures
    expected = [lc_mhz(capacitance) for capacitance in capacitances_pf]
    assert [figures[f"f_mhz_{k}"] for k in range(3)] == pytest.approx(expected, abs=0.1)
    assert figures["f_low_mhz"] == pytest.approx(min(expected), abs=0.1)
    assert figures["f_high_mhz"] == pytest.approx(max(expected), abs=0.1)




def test_tuning_point_without_oscillation_withholds_the_range(tmp_path, tt):
    result = run_tuning(tmp_path, tt, "tuning_damped")
    assert result.figures["amp_0"] > 0.09
    assert "no oscillation at point 1" in result.log and "no oscillation at point 2" in result.log
    assert "f_low_mhz" not in result.figures and "f_high_mhz" not in result.figures


# startup.sp

STARTUP_TIMING = {"tramp": "20n", "tstop": "100n", "h": "10p", "twin": "4n", "tfinal": "40n"}
TRAMP_NS = 20
TWIN_NS = 4
LO_START_NS = 30
QUADRATURE = {"lo_amplitude": 0.2, "lo_start": f"{LO_START_NS}n", "lo_rise": "0.01n", "lo_hz": 1572e6, "q_lead_deg": 90,
              "if_offset_i": 0, "if_offset_q": 0, "if_slow_i": 0, "if_slow_q": 0}

# The 50 MHz swing is read as the mean over each twin window ending at 68 to 100 ns. The greatest of
# them, centred 6 ns into a period, is the amplitude times sin(108 deg) times the window's sinc.
SLOW_WINDOW_GAIN = math.sin(0.6 * math.pi) * math.sin(0.2 * math.pi) / (0.2 * math.pi)


def run_startup(tmp_path, tt, expect=(), **changes):
    deck = short_deck(tmp_path, "startup.sp", **STARTUP_TIMING)
    return qlmv.run_bench(deck, tt, tmp_path / "run", expect=expect, params={**QUADRATURE, **changes},
                          cells=[cell("startup_quadrature")])


def test_startup_of_a_quadrature_lo(tmp_path, tt):
    figures = run_startup(tmp_path, tt, expect=["settle_ns", "residual_ua", "q_lead_deg"]).figures
    assert abs(figures["settle_ns"] - (LO_START_NS - TRAMP_NS)) <= TWIN_NS
    assert figures["residual_ua"] == pytest.approx(5.0, abs=0.01)
    assert figures["q_lead_deg"] == pytest.approx(90, abs=1)
    assert figures["lo_mhz"] == pytest.approx(1572, abs=0.5)
    assert figures["lo_peak_v"] == pytest.approx(0.2, abs=0.002)
    assert abs(figures["if_offset_i_mv"]) < 0.01 and abs(figures["if_offset_q_mv"]) < 0.01


def test_startup_settle_time_of_a_linear_rise(tmp_path, tt):
    """The envelope rises for 40 ns from 30 ns and holds, so it enters the 10 % band at 66 ns."""
    figures = run_startup(tmp_path, tt, expect=["settle_ns"], lo_rise="40n").figures
    assert abs(figures["settle_ns"] - (LO_START_NS + 0.9 * 40 - TRAMP_NS)) <= TWIN_NS


@pytest.mark.parametrize("changes", [
    {"if_offset_i": 0.009},
    {"if_offset_q": -0.009},
    {"q_lead_deg": 134},
    {"q_lead_deg": 46},
    {"lo_amplitude": 0.055},
    {"if_slow_i": 0.009 / SLOW_WINDOW_GAIN},
], ids=["offset_i_9mv", "offset_q_minus_9mv", "lead_134", "lead_46", "lo_55mv", "slow_i_9mv"])
def test_startup_just_inside_a_limit_passes(tmp_path, tt, changes):
    result = run_startup(tmp_path, tt, expect=["settle_ns", "residual_ua"], **changes)
    assert failures(result.log) == []


@pytest.mark.parametrize("changes, failure", [
    ({"q_lead_deg": -90}, "failure: the Q core's LO leads"),
    ({"if_offset_i": 0.02}, "failure: IF offset of the I pair"),
    ({"if_slow_i": 0.05}, "failure: an oscillation below the LO"),
    ({"if_offset_i": 0.011}, "failure: IF offset of the I pair"),
    ({"if_offset_i": -0.011}, "failure: IF offset of the I pair"),
    ({"if_offset_q": 0.011}, "failure: IF offset of the Q pair"),
    ({"q_lead_deg": 136}, "failure: the Q core's LO leads"),
    ({"q_lead_deg": 44}, "failure: the Q core's LO leads"),
    ({"lo_amplitude": 0.045}, "failure: no LO"),
], ids=["q_lags", "offset_i_20mv", "slow_i_50mv", "offset_i_11mv", "offset_i_minus_11mv", "offset_q_11mv",
        "lead_136", "lead_44", "lo_45mv"])
def test_startup_failure_prints_no_settle_time(tmp_path, tt, changes, failure):
    with pytest.raises(EggstackError, match="no figure printed for settle_ns, residual_ua"):
        run_startup(tmp_path, tt, expect=["settle_ns", "residual_ua"], **changes)
    log = (tmp_path / "run" / "startup.log").read_text()
    lines = failures(log)
    assert len(lines) == 1 and lines[0].startswith(failure)
    lead = changes.get("q_lead_deg", 90) % 360
    assert spice.parse_figures(log)["q_lead_deg"] == pytest.approx(lead, abs=1)


def test_startup_without_lo_fails(tmp_path, tt):
    with pytest.raises(EggstackError, match="ngspice failed|no figure printed for settle_ns"):
        run_startup(tmp_path, tt, expect=["settle_ns"], lo_amplitude=0)
    log = (tmp_path / "run" / "startup.log").read_text()
    assert "settle_ns" not in spice.parse_figures(log)


@pytest.mark.parametrize("slow_i, slow_q", [(0.011, 0.005), (0.005, 0.011)])
def test_startup_slow_swing_is_the_greater_pair(tmp_path, tt, slow_i, slow_q):
    with pytest.raises(EggstackError, match="no figure printed for settle_ns"):
        run_startup(tmp_path, tt, expect=["settle_ns"], if_slow_i=slow_i / SLOW_WINDOW_GAIN,
                    if_slow_q=slow_q / SLOW_WINDOW_GAIN)
    log = (tmp_path / "run" / "startup.log").read_text()
    assert spice.parse_figures(log)["if_slow_swing_mv"] == pytest.approx(11, abs=0.05)
    lines = failures(log)
    assert len(lines) == 1 and lines[0].startswith("failure: an oscillation below the LO")


# match.sp

MATCH_FIGURES = ["s11_worst_db", "s11_worst_mhz", "nf_db"]


def run_match(tmp_path, tt, name, expect=MATCH_FIGURES):
    return qlmv.run_bench(BENCHES / "match.sp", tt, tmp_path / "run", expect=expect, cells=[cell(name)])


def test_match_of_a_resistive_input(tmp_path, tt):
    """Each side is 25 ohm (R1) to its drain net and 50 ohm (R2) from there to VSS.

    The input is 75 ohm a side, 150 ohm across, so Sdd11 = (150 - 100)/(150 + 100) = 0.2,
    -13.98 dB over the whole band. The sides are alike and independent, so the noise factor is
    that of one side with its 50 ohm share Rs of the source. At the drain net, R1 (in series
    with Rs) is seen through R2/(Rs + R1 + R2) and R2 through (Rs + R1)/(Rs + R1 + R2), so

        F = 1 + R1/Rs + (Rs + R1)^2/(Rs R2) = 1 + 0.5 + 2.25 = 3.75, NF = 5.74 dB.
    """
    figures = run_match(tmp_path, tt, "match_divider").figures
    assert figures["s11_worst_db"] == pytest.approx(20 * math.log10(0.2), abs=0.05)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(3.75), abs=0.1)


def shunt_reflection_db(frequency_hz, inductance=None, capacitance=None):
    omega = 2 * math.pi * frequency_hz
    admittance = 1 / 50 + (1 / (1j * omega * inductance) if inductance else 1j * omega * capacitance)
    side = 1 / admittance
    return 20 * math.log10(abs((side - 50) / (side + 50)))


@pytest.mark.parametrize("name, element, edge_mhz", [
    ("match_inductor", {"inductance": 25e-9}, 1565),
    ("match_capacitor", {"capacitance": 0.4e-12}, 1585),
])
def test_match_worst_is_the_band_edge_with_more_reflection(tmp_path, tt, name, element, edge_mhz):
    """Each side is 50 ohm beside a reactance, so the reflection grows towards one edge of the band.

    The buffers add no noise, and the noise factor is 1 + Rs/R = 2 whatever the reactance.
    """
    reflections = {edge: shunt_reflection_db(edge * 1e6, **element) for edge in (1565, 1585)}
    assert reflections[edge_mhz] - min(reflections.values()) > 0.1

    figures = run_match(tmp_path, tt, name).figures
    assert figures["s11_worst_mhz"] == pytest.approx(edge_mhz, abs=0.01)
    assert figures["s11_worst_db"] == pytest.approx(reflections[edge_mhz], abs=0.05)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=0.1)


def test_match_without_a_path_to_the_drains_fails(tmp_path, tt):
    with pytest.raises(EggstackError, match="ngspice failed|no figure printed for nf_db"):
        run_match(tmp_path, tt, "match_open")
    log = (tmp_path / "run" / "match.log").read_text()
    assert "nf_db" not in spice.parse_figures(log)




def test_match_missing_noise_figure_is_named(tmp_path, tt):
    with pytest.raises(EggstackError, match="no figure printed for nf_db"):
        run_match(tmp_path, tt, "match_open")


def test_port_sources_hold_z0_without_noise(tmp_path):
    """100 ohm between two 50 ohm ports: the drive of port 1 reaches it halved, and so does the
    resistor's own noise voltage, so the output density is sqrt(4 k T 100)/2. Noisy ports would
    double the noise power, and ports without z0 would short the output."""
    deck = (CASES / "bench_port_noise.sp").read_text()
    figures = spice.run(deck, tmp_path, "port_noise", expect=["port_gain", "output_nv"]).figures
    assert figures["port_gain"] == pytest.approx(0.5, rel=1e-4)
    expected_nv = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * 100) / 2 * 1e9
    assert figures["output_nv"] == pytest.approx(expected_nv, rel=1e-3)


# conversion.sp: wrong-sense start and I/Q sequence

LO_TARGET_HZ = 1572.42e6
INJECT_STOP_S = 100e-9
FIRST_READING_S = 160e-9
STEP_S = 20e-12
START_SETTINGS = {"inject_stop": INJECT_STOP_S, "lo_target_hz": LO_TARGET_HZ}


def short_lo_deck(tmp_path, bench, **values):
    """Copy of an LO bench deck that includes a copy of lo_bench.inc with some .param values replaced.

    spice.compose copies an include beside the bench into the deck, so the copy takes the place of
    the bench's own.
    """
    include = short_deck(tmp_path, "lo_bench.inc", **values)
    text, count = re.subn(r"^\.include \$ROOT/benches/lo_bench\.inc$", f".include {include.name}",
                          (BENCHES / bench).read_text(), flags=re.MULTILINE)
    assert count == 1, f"{bench} does not include lo_bench.inc"
    path = tmp_path / bench
    path.write_text(text)
    return path


def test_injection_drives_the_tanks_in_the_wrong_sense(tmp_path, tt):
    deck = short_lo_deck(tmp_path, "conversion.sp", tcap="200n")
    folder = tmp_path / "run"
    result = qlmv.run_bench(deck, tt, folder, cells=[cell("lo_passive_tanks")])
    assert "trim failed" in result.log
    assert not (folder / "conversion.par").exists()

    phase = lobench._start(folder, folder / "conversion.par", START_SETTINGS)
    assert phase == pytest.approx(-90, abs=2)

    # 1 mA into 500 ohm, a little less for the trapezoidal rule's detuning
    record = folder / lobench.START_RECORD
    time, *tanks = lofit.read_record(record, lobench.START_VECTORS)
    assert time[-1] == pytest.approx(FIRST_READING_S, abs=STEP_S)
    inside = (time >= INJECT_STOP_S - lobench.START_WINDOW_S) & (time <= INJECT_STOP_S)
    for tank in tanks:
        (tone,) = lofit.fit_tones(time[inside], tank[inside], [LO_TARGET_HZ], source=record).tones
        assert tone.amplitude > 5 * lofit.PEAK_MIN_V
        assert tone.amplitude == pytest.approx(0.5, rel=0.05)


def run_quadrature_source(tmp_path, tt, lead_before, lead_after):
    """A full conversion run of the ideal LO and mixers, with Q at each lead from I before and after tinj."""
    folder = tmp_path / "run"
    qlmv.run_bench(BENCHES / "conversion.sp", tt, folder, expect=["vtune"],
                   params={"lead_before": lead_before, "lead_after": lead_after},
                   cells=[cell("lo_quadrature_source")])
    return folder


def ideal_mixer_gain_db(if_hz):
    """10/V times the 0.4 V tank, halved for the difference tone, through 1 kohm into 5 pF beside
    the bench's load of 1 pF a side and 20 kohm across."""
    series, side = 1e3, 10e3
    shunt = series * side / (series + side)
    response = side / (series + side) / abs(1 + 2j * math.pi * if_hz * shunt * 6e-12)
    return 20 * math.log10(10 * 0.4 / 2 * response)


def test_conversion_of_an_ideal_quadrature_source_in_the_right_sense(tmp_path, tt):
    figures = lobench.conversion(run_quadrature_source(tmp_path, tt, -90, 90))
    assert figures["start_q_phase_deg"] == pytest.approx(-90, abs=1)
    assert figures["lo_q_phase_deg"] == pytest.approx(90, abs=1)
    assert figures["phase_error_deg"] < 1
    assert figures["iq_phase_deg"] == pytest.approx(-90, abs=1)
    for channel in ("i", "q"):
        assert figures[f"gain_{channel}_db"] == pytest.approx(ideal_mixer_gain_db(figures["if_mhz"] * 1e6), abs=0.05)


def test_conversion_keeping_the_wrong_sense_fails_the_phase_error_row(tmp_path, tt):
    figures = lobench.conversion(run_quadrature_source(tmp_path, tt, -90, -90))
    assert figures["start_q_phase_deg"] == pytest.approx(-90, abs=1)
    assert figures["lo_q_phase_deg"] == pytest.approx(-90, abs=1)
    assert figures["phase_error_deg"] == pytest.approx(180, abs=1)
    assert figures["phase_error_deg"] > spec.load_spec().limit("phase_error").max


def test_conversion_of_a_cell_in_the_right_sense_from_the_start_fails(tmp_path, tt):
    folder = run_quadrature_source(tmp_path, tt, 90, 90)
    fails(lambda: lobench.conversion(folder), folder / lobench.START_RECORD,
          "the wrong-sense start did not take", "90.0 degrees")
