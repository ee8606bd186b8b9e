"""Checks on the figures that the last signoff run left in build/signoff/qlmv/spec/values.csv.

make test runs these after signoff run; make pytest leaves them out.
"""

import pytest

from eggstack import lobench, spectable
from eggstack.errors import EggstackError

from conftest import ROOT

pytestmark = pytest.mark.after_signoff

VALUES = spectable.VALUES
START_POINT = ROOT / "doc" / "start_point.rst"
CORNERS = ("tt", "slow", "fast")

# rows that the conversion, twotone and compression benches print
LO_BENCH_ROWS = ("supply_current", "gain_i", "gain_q", "iip3_i", "iip3_q", "phase_error", "p1db")

# hand prediction against the conversion bench
GAIN_TOLERANCE_DB = 1.0


def predicted_gains(path=START_POINT):
    """The start point's predicted conversion gain per corner, from its generated table."""
    text = path.read_text()
    start = text.index("Conversion gain per channel (dB)")
    gains = {}
    for line in text[start:].splitlines()[1:]:
        fields = line.split()
        if fields and fields[0] in CORNERS:
            gains[fields[0]] = float(fields[-1])
        if len(gains) == len(CORNERS):
            break
    if set(gains) != set(CORNERS):
        raise EggstackError(path, f"the gain table holds corners {sorted(gains)}, not {list(CORNERS)}")
    return gains


@pytest.fixture(scope="module")
def values():
    """{(row, place): value} from signoff's values table."""
    return {(row, place): value for row, figures in spectable.read_values(VALUES).items() for place, value in figures}


def figure(values, row, corner):
    """One figure of the signoff run; a missing one fails as a miss of the check that needs it."""
    if (row, corner) not in values:
        raise AssertionError(f"no figure of {row} at {corner} in {VALUES}")
    return values[(row, corner)]


UNMEASURED_IIP3 = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="the two-tone bench's drift limit of 100 kHz refuses the record where the RF pushes the LO further "
           "(128 kHz at tt in the signoff run of the split-drain cell), so signoff gets no IIP3 figure; "
           "measuring the push as part of the figure is plan:check:im3_floor")


@pytest.mark.parametrize("row", [pytest.param(row, marks=UNMEASURED_IIP3) if row.startswith("iip3") else row
                                 for row in LO_BENCH_ROWS])
def test_every_lo_bench_row_has_a_figure_at_every_corner(values, row):
    missing = [corner for corner in CORNERS if (row, corner) not in values]
    assert not missing, f"no figure of {row} in {VALUES} at {', '.join(missing)}"


def test_phase_error_has_a_figure_in_every_mismatch_sample(values):
    samples = [where for row, where in values if row == "phase_error_mismatch"]
    assert len(samples) == 10, f"phase_error_mismatch has {len(samples)} figures: {samples}"
    figures = [values[("phase_error_mismatch", where)] for where in samples]
    assert len(set(figures)) == len(figures), f"mismatch samples read alike, so no seed reached them: {figures}"


def test_every_phase_figure_is_in_the_port_table_sense(values):
    """From its wrong-sense start, every corner and mismatch sample settles in the port table's sense."""
    errors = {f"{row} at {where}": value for (row, where), value in values.items()
              if row in ("phase_error", "phase_error_mismatch")}
    assert len(errors) == len(CORNERS) + 10, f"phase figures: {sorted(errors)}"
    assert not lobench.wrong_sense(errors, source=VALUES)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="signoff gets no IIP3 figure from the split-drain cell, because the two-tone bench's "
                          "drift limit refuses its records at tt and slow; in the signoff run of CI at commit "
                          "254f8d6 the fast run's post step read -35.5 dBm, below its P1dB of -35.0 dBm rather "
                          "than 9.64 dB above it")
@pytest.mark.parametrize("corner", CORNERS)
def test_iip3_lies_near_p1db_plus_9_64_db(values, corner):
    try:
        lobench.iip3_proof(figure(values, "iip3_i", corner), figure(values, "p1db", corner), source=VALUES)
    except EggstackError as error:
        raise AssertionError(str(error)) from None


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the conversion bench reads 2.8 to 5.7 dB below the start point's prediction on the "
                          "split-drain cell (22.9 against 26.7 dB at tt, 21.7 against 24.5 at slow, 23.0 against "
                          "28.7 at fast); the hand's gain model has no commutation over the LO cycle yet "
                          "(plan:proof:gain_hand)")
@pytest.mark.parametrize("corner", CORNERS)
def test_conversion_gain_agrees_with_the_start_point(values, corner):
    predicted = predicted_gains()[corner]
    for row in ("gain_i", "gain_q"):
        bench = figure(values, row, corner)
        assert bench == pytest.approx(predicted, abs=GAIN_TOLERANCE_DB), \
            f"{row} at {corner}: bench {bench:.2f} dB, start point {predicted:.1f} dB"


# the reader of the start point
def test_start_point_without_a_corner_fails(tmp_path):
    path = tmp_path / "start_point.rst"
    path.write_text(".. rubric:: Conversion gain per channel (dB)\n\ntt  30.5  -1.9  -1.6  4.5  -0.3  26.7\n")
    with pytest.raises(EggstackError, match="not \\['tt', 'slow', 'fast'\\]"):
        predicted_gains(path)


def test_start_point_reads_each_corner():
    gains = predicted_gains()
    assert set(gains) == set(CORNERS)
    assert all(10 < gain < 40 for gain in gains.values())
