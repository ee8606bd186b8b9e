import re
import tempfile
from pathlib import Path

import pytest

from eggstack import spice, study
from eggstack.errors import EggstackError

from conftest import ROOT

RUNS = ROOT / "build" / "study" / "pytest"


def run_folder(name):
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}-", dir=RUNS))


def short_bench(tmp_name, replacements):
    """Copy of the tuning bench with its timing or testbench lines replaced, beside its include."""
    folder = run_folder(tmp_name)
    text = (study.BENCHES / "tank_tuning.sp").read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    (folder / "tank_tuning.sp").write_text(text)
    (folder / "lo_frequency.inc").write_text((study.BENCHES / "lo_frequency.inc").read_text())
    return folder


TIMING = ".param tfirst=200n tstep=80n tmeas=16n trise=1n nsteps=25"


@pytest.fixture(scope="module")
def cv_curves():
    """Large-signal C-V of the varactor branch at each corner, run once for the tests below."""
    return {corner: study.run_cv(spice.corner(corner), run_folder(f"cv_{corner}"))
            for corner in ("tt", "slow", "fast")}


FOLD_REASON = ("in strong inversion the kit's PMOS capacitance peaks near VTUNE 1.0 V (fast) to 1.15 V (tt) "
               "and falls by 0.22 % (fast) and 0.02 % (tt) by 1.2 V, so the large-signal curve is not "
               "strictly rising")


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(reason=FOLD_REASON, strict=True)),
    "slow",
    pytest.param("fast", marks=pytest.mark.xfail(reason=FOLD_REASON, strict=True)),
])
def test_varactor_capacitance_rises_with_vtune(cv_curves, corner):
    curve = cv_curves[corner]
    vtune = [point[0] for point in curve]
    capacitance = [point[1] for point in curve]
    assert vtune[0] == 0 and vtune[-1] == pytest.approx(1.2)
    print(f"{corner}: C from {capacitance[0]:.1f} to {max(capacitance):.1f} fF, "
          f"ratio {max(capacitance) / capacitance[0]:.3f}")
    assert study.falls(capacitance) == []


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_varactor_fold_back_is_small_against_the_swing(cv_curves, corner):
    capacitance = [point[1] for point in cv_curves[corner]]
    assert study.fold_back(capacitance) < study.CV_FOLD_LIMIT
    assert max(capacitance) / capacitance[0] > 2.0


def test_lc_deck_reads_the_analytic_frequency():
    measured, exact = study.run_lc(run_folder("lc"))
    assert exact == pytest.approx(1572.42, abs=0.05)
    assert abs(measured - exact) < 1.0


def test_lc_deck_shares_the_tuning_bench_step_and_measurement():
    def tran(text):
        return re.findall(r"^\s*tran\s+(.*)$", text, re.MULTILINE)

    lc = (study.BENCHES / "lc_step.sp").read_text()
    tuning = (study.BENCHES / "tank_tuning.sp").read_text()
    assert tran(lc) == tran(tuning) == ["1p $&tstop 0 5p"]
    assert ".include lo_frequency.inc" in lc and ".include lo_frequency.inc" in tuning
    assert "tmeas=16n" in lc and "tmeas=16n" in tuning


def test_amplitude_limit_of_the_deck_matches_the_study():
    for name in ("tank_tuning.sp", "lc_step.sp"):
        text = (study.BENCHES / name).read_text()
        assert f"amp_min={study.AMPLITUDE_MIN_V:g}" in text


def test_short_tuning_bench_oscillates_at_tt():
    folder = short_bench("tuning_short", [(TIMING, ".param tfirst=60n tstep=40n tmeas=16n trise=1n nsteps=3")])
    deck = spice.compose(folder / "tank_tuning.sp", spice.corner("tt"), params={"lscale": 1.0},
                         cells=[study.tank_cell()])
    result = spice.run(deck, folder / "run", "tuning")
    tuning = study.tuning_result(result.log, folder, steps=3)
    assert [step.vtune for step in tuning.steps] == pytest.approx([0, 0.05, 0.1])
    assert 1400 < tuning.f_low_mhz <= tuning.f_high_mhz < 2000
    assert all(step.amplitude > 0.3 for step in tuning.steps)


def test_tuning_bench_without_tail_current_fails():
    folder = short_bench("tuning_dead", [(TIMING, ".param tfirst=40n tstep=40n tmeas=16n trise=1n nsteps=1"),
                                         ("ITAIL S 0 1.06m", "ITAIL S 0 0")])
    deck = spice.compose(folder / "tank_tuning.sp", spice.corner("tt"), params={"lscale": 1.0},
                         cells=[study.tank_cell()])
    result = spice.run(deck, folder / "run", "tuning")
    assert "f_mhz_0" not in result.figures
    with pytest.raises(EggstackError, match="no oscillation at step 0"):
        study.tuning_result(result.log, folder, steps=1)
