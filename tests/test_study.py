import math

import pytest

from eggstack import spice, study
from eggstack.errors import EggstackError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
LOG = CASES / "study_tuning_tt.txt"


def log_text():
    return LOG.read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def figure_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} ="))


# tuning log

def test_case_log_reads_25_steps():
    tuning = study.tuning_result(log_text(), LOG)
    assert len(tuning.steps) == 25
    assert tuning.steps[0].vtune == 0 and tuning.steps[24].vtune == pytest.approx(1.2)
    assert tuning.f_low_mhz == min(step.f_mhz for step in tuning.steps)
    assert tuning.f_high_mhz == max(step.f_mhz for step in tuning.steps)
    assert tuning.f_low_mhz < tuning.f_high_mhz


def test_span_picks_least_and_greatest_in_both_orders():
    falling = [1702.5, 1690.0, 1500.25, 1431.0]
    assert study.span(falling) == (1431.0, 1702.5)
    assert study.span(list(reversed(falling))) == (1431.0, 1702.5)


def test_tuning_result_in_both_orders():
    text = log_text()
    tuning = study.tuning_result(text, LOG)
    frequencies = [step.f_mhz for step in tuning.steps]
    flipped = text
    for k in range(25):
        flipped = flipped.replace(f"f_mhz_{k} = ", f"f_mhz_@{24 - k} = ", 1)
    flipped = flipped.replace("f_mhz_@", "f_mhz_")
    reversed_tuning = study.tuning_result(flipped, LOG)
    assert [step.f_mhz for step in reversed_tuning.steps] == frequencies[::-1]
    assert (reversed_tuning.f_low_mhz, reversed_tuning.f_high_mhz) == (tuning.f_low_mhz, tuning.f_high_mhz)


def test_no_oscillation_line_fails():
    text = log_text() + "no oscillation at step 17: differential peak 0.0480026 V\n"
    with pytest.raises(EggstackError, match="no oscillation at step 17"):
        study.tuning_result(text, LOG)


def test_missing_step_fails():
    text = log_text()
    text = replaced(text, figure_line(text, "f_mhz_12") + "\n", "")
    with pytest.raises(EggstackError, match="step 12 printed no f_mhz"):
        study.tuning_result(text, LOG)


def test_empty_log_fails():
    with pytest.raises(EggstackError, match="step 0 printed no"):
        study.tuning_result("", LOG)


def test_amplitude_just_below_the_limit_fails():
    text = log_text()
    low = replaced(text, figure_line(text, "amp_24"), f"amp_24 = {study.AMPLITUDE_MIN_V * 0.999:g}")
    with pytest.raises(EggstackError, match="no oscillation at step 24"):
        study.tuning_result(low, LOG)
    high = replaced(text, figure_line(text, "amp_24"), f"amp_24 = {study.AMPLITUDE_MIN_V * 1.001:g}")
    assert study.tuning_result(high, LOG).steps[24].amplitude > study.AMPLITUDE_MIN_V


def test_too_few_periods_fail():
    text = log_text()
    few = replaced(text, figure_line(text, "periods_3"), f"periods_3 = {study.PERIODS_MIN - 1}")
    with pytest.raises(EggstackError, match="step 3 holds 7 whole periods"):
        study.tuning_result(few, LOG)
    enough = replaced(text, figure_line(text, "periods_3"), f"periods_3 = {study.PERIODS_MIN}")
    assert study.tuning_result(enough, LOG).steps[3].periods == study.PERIODS_MIN


@pytest.mark.parametrize("garbled", ["f_mhz_7 = 15x2.1", "f_mhz_7 =", "f_mhz_7 = nan", "amp_7 = 0.3 V"])
def test_garbled_log_line_fails(garbled):
    text = log_text()
    text = replaced(text, figure_line(text, garbled.split()[0]), garbled)
    with pytest.raises(EggstackError, match="line [0-9]+ is (garbled|not a finite number)"):
        study.tuning_result(text, LOG)


def test_step_beyond_the_bench_fails():
    with pytest.raises(EggstackError, match="step 25 is beyond"):
        study.tuning_result(log_text() + "f_mhz_25 = 1400.0\n", LOG)


def test_reversal_measures_the_rise_against_the_tuning_direction():
    assert study.reversal([1800.0, 1700.0, 1600.0]) == 0
    assert study.reversal([1800.0, 1801.5, 1700.0, 1600.0, 1600.5]) == pytest.approx(1.5)
    assert study.reversal([1600.0, 1700.0]) == pytest.approx(100.0)


# C-V curve

def test_falls_just_past_the_resolution():
    resolution = study.CV_RESOLUTION
    assert study.falls([880.0, 1500.0, 2000.0, 2000.0 * (1 - resolution * 0.9)]) == []
    assert study.falls([880.0, 1500.0, 2000.0, 2000.0 * (1 - resolution * 1.1)]) == [3]
    assert study.falls([2000.0, 1500.0, 880.0]) == [1, 2]


def test_falls_compares_with_the_greatest_value_so_far():
    step = 2000.0 * study.CV_RESOLUTION * 0.6
    assert study.falls([2000.0, 2000.0 - step, 2000.0 - 2 * step]) == [2]


def test_fold_back_is_a_fraction_of_the_swing():
    assert study.fold_back([500.0, 1000.0, 1500.0]) == 0
    assert study.fold_back([500.0, 1500.0, 1490.0]) == pytest.approx(0.01)
    assert study.fold_back([1500.0, 1000.0, 500.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        study.fold_back([700.0, 700.0])


def test_cv_curve_missing_point_fails():
    text = "".join(f"vtune_{k} = {k * 0.05:g}\nc_ff_{k} = {900 + k}\n" for k in range(24))
    with pytest.raises(EggstackError, match="point 24 printed no capacitance"):
        study.cv_curve(text, "cv.log")


# deck composition

def test_varactor_branch_is_the_cell_branch():
    cell = study.tank_cell()
    branch = study.varactor_branch(cell)
    lines = branch.splitlines()
    assert lines[0] == ".subckt varactor_branch TP VTUNE VSS" and lines[-1] == ".ends varactor_branch"
    for line in lines[1:-1]:
        assert line in cell
    assert [line.split()[0] for line in lines[1:-1]] == ["XCCP", "XMVP", "XRBP"]


def test_varactor_branch_without_bias_fails():
    cell = study.tank_cell()
    broken = "\n".join(line for line in cell.splitlines() if not line.startswith("XRBP"))
    with pytest.raises(EggstackError, match="GP branch is not one cap_cmim"):
        study.varactor_branch(broken, "broken.spice")


def test_stale_cell_fails():
    with pytest.raises(EggstackError, match="study_tank_stale.spice: does not match design/tank.toml"):
        study.tank_cell(cell=CASES / "study_tank_stale.spice")


def test_missing_cell_fails():
    with pytest.raises(EggstackError, match="nocell.spice: cannot be read"):
        study.tank_cell(cell=CASES / "nocell.spice")


def test_compose_inlines_the_shared_measurement():
    deck = spice.compose(study.BENCHES / "tank_tuning.sp", study.spice.corner("slow"), params={"lscale": 0.9},
                         cells=["* cell"])
    lines = deck.splitlines()
    assert lines[0].startswith("Tank tuning")
    assert ".param lscale=0.9" in lines and "* cell" in lines
    assert "while k < nsteps" in deck and ".include lo_frequency.inc" not in deck


def test_compose_refuses_a_deck_without_title(tmp_path):
    bench = tmp_path / "untitled.sp"
    bench.write_text(".param a=1\n.end\n")
    with pytest.raises(EggstackError, match="untitled.sp: the first line must be the deck's title"):
        spice.compose(bench, study.spice.corner("tt"))


def test_tuning_rows_follow_the_limits_file():
    low, high, lscales = study.tuning_rows()
    assert low == pytest.approx(1525.2474) and high == pytest.approx(1619.5926)
    assert lscales == [0.9, 1.0, 1.1]


def test_tuning_rows_missing_fails():
    with pytest.raises(EggstackError, match="lo_low and lo_high rows are incomplete"):
        study.tuning_rows(CASES / "study_limits_no_tuning.toml")


# the command

def fake_tuning(low, high):
    steps = tuple(study.Step(0.05 * k, 0.3, 20, high - (high - low) * k / 24) for k in range(25))
    return study.Tuning(steps, low, high, 50.0, (30.0, 36.0))


COIL = {"coil_q": 7.0, "coil_l_nh": 7.4, "coil_r_ohm": 9.0}


def test_failed_run_names_deck_and_log_and_writes_nothing(monkeypatch, tmp_path, capsys):
    fragment = tmp_path / "study.rst"
    monkeypatch.setattr(study, "FRAGMENT", fragment)
    monkeypatch.setattr(study, "BUILD", tmp_path)

    def run_tuning(corner, lscale, folder, cell=None):
        if corner.name == "slow" and lscale == 0.9:
            raise EggstackError(folder / "tuning.sp", f"no oscillation at step 17 (log {folder / 'tuning.log'})")
        return fake_tuning(1400.0, 1700.0)

    monkeypatch.setattr(study, "run_tuning", run_tuning)
    monkeypatch.setattr(study, "run_coil", lambda folder: COIL)
    assert study.main([]) == 1
    error = capsys.readouterr().err
    assert "slow_lscale0.9/tuning.sp" in error and "slow_lscale0.9/tuning.log" in error
    assert "no oscillation at step 17" in error
    assert not fragment.exists()


def test_complete_study_writes_the_table(monkeypatch, tmp_path, capsys):
    fragment = tmp_path / "study.rst"
    monkeypatch.setattr(study, "FRAGMENT", fragment)
    monkeypatch.setattr(study, "BUILD", tmp_path)
    monkeypatch.setattr(study, "run_tuning", lambda corner, lscale, folder, cell=None: fake_tuning(1500.0, 1700.0))
    monkeypatch.setattr(study, "run_coil", lambda folder: COIL)
    assert study.main([]) == 0
    text = fragment.read_text()
    assert "python3 -m eggstack.study" in text and text.count("met") >= 18
    assert "f_low_mhz = 1500.00" in capsys.readouterr().out


def test_study_that_misses_the_band_exits_non_zero(monkeypatch, tmp_path, capsys):
    fragment = tmp_path / "study.rst"
    monkeypatch.setattr(study, "FRAGMENT", fragment)
    monkeypatch.setattr(study, "BUILD", tmp_path)

    def run_tuning(corner, lscale, folder, cell=None):
        return fake_tuning(1526.0 if corner.name == "fast" and lscale == 0.9 else 1500.0, 1700.0)

    monkeypatch.setattr(study, "run_tuning", run_tuning)
    monkeypatch.setattr(study, "run_coil", lambda folder: COIL)
    assert study.main([]) == 1
    assert "misses the band at fast lscale 0.9" in capsys.readouterr().err
    assert "missed" in fragment.read_text()


def test_extracted_cell_missing_fails(tmp_path):
    with pytest.raises(EggstackError, match="run make extract first"):
        study.extracted_cell(tmp_path / "tank.spice")


def test_extracted_cell_without_tank_subcircuit_fails(tmp_path):
    path = tmp_path / "tank.spice"
    path.write_text(".subckt tank TP TN AP AN VSS\n.ends tank\n")
    with pytest.raises(EggstackError, match="holds no subcircuit"):
        study.extracted_cell(path)


def test_fragment_names_the_extracted_netlist(monkeypatch):
    steps = (study.Step(0.0, 0.4, 20, 1700.0), study.Step(1.2, 0.3, 18, 1500.0))
    tuning = study.Tuning(steps, 1500.0, 1700.0, 60.0, (30.0, 40.0))
    coil = {"coil_l_nh": 7.5, "coil_r_ohm": 9.0, "coil_q": 8.3}
    text = study.fragment({("tt", 1.0): tuning}, coil, 1525.25, 1619.59, extracted=True)
    assert "Tank tuning span after extraction" in text
    assert "--extracted" in text and "build/extract/tank.spice" in text


# peak impedance after extraction

def impedance(ratio, corner="tt", vtune=0.6):
    return study.Impedance(corner, vtune, 1000.0, 1000.0 * ratio, 1500.0, 1480.0)


def test_impedance_bench_reads_the_resistance_of_an_ideal_tank(tmp_path):
    cell = (ROOT / "tests" / "cases" / "study_ideal_tank.spice").read_text()
    ohms, mhz = study.run_impedance(spice.corner("tt"), 0.0, cell, tmp_path / "ideal")
    # 10 nH across TP and TN with 1 pF, plus the bench's 0.45 pF per side in series
    expected_mhz = 1 / (2 * math.pi * math.sqrt(10e-9 * (1e-12 + 0.225e-12))) / 1e6
    assert ohms == pytest.approx(1000.0, rel=0.01)
    assert mhz == pytest.approx(expected_mhz, abs=3.0)


def test_impedance_without_resonance_in_the_sweep_fails(tmp_path):
    cell = (ROOT / "tests" / "cases" / "study_ideal_tank.spice").read_text().replace("10n", "0.5n")
    with pytest.raises(EggstackError, match="no resonance inside"):
        study.run_impedance(spice.corner("tt"), 0.0, cell, tmp_path / "high")


def test_impedance_just_below_the_limit_fails():
    with pytest.raises(EggstackError, match=r"slow VTUNE 1.2 V \(0.799\)"):
        study.judge_impedance([impedance(0.9), impedance(0.799, "slow", 1.2)], keep=0.8)


def test_impedance_just_above_the_limit_passes():
    study.judge_impedance([impedance(0.801), impedance(0.95)], keep=0.8)


def test_least_ratio_in_both_orders():
    low, high = impedance(0.82, "fast"), impedance(0.9, "slow")
    assert study.least_ratio([low, high]) is low
    assert study.least_ratio([high, low]) is low


def test_least_ratio_of_nothing_fails():
    with pytest.raises(ValueError):
        study.least_ratio([])
