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


def test_every_lo_bench_row_has_a_figure_at_every_corner(values):
    missing = [f"{row} at {corner}" for row in LO_BENCH_ROWS for corner in CORNERS if (row, corner) not in values]
    assert not missing, f"no figure in {VALUES}: {', '.join(missing)}"


def test_phase_error_has_a_figure_in_every_mismatch_sample(values):
    samples = [where for row, where in values if row == "phase_error_mismatch"]
    assert len(samples) == 10, f"phase_error_mismatch has {len(samples)} figures: {samples}"
    figures = [values[("phase_error_mismatch", where)] for where in samples]
    assert len(set(figures)) == len(figures), f"mismatch samples read alike, so no seed reached them: {figures}"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="at the bench's 20 ps step the two-tone IM3 products are mostly numerical: at tt they fall "
                          "from -32.7 dBc at 20 ps to -48.3 dBc at 2.5 ps (LO benches on the schematic, section "
                          "Time step), so the bench's IIP3 lies far below P1dB + 9.64 dB")
@pytest.mark.parametrize("corner", CORNERS)
def test_iip3_lies_near_p1db_plus_9_64_db(values, corner):
    try:
        lobench.iip3_proof(values[("iip3_i", corner)], values[("p1db", corner)], source=VALUES)
    except EggstackError as error:
        raise AssertionError(str(error)) from None


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the conversion bench reads 2.6 to 16 dB below the start point's prediction (17.45 against "
                          "26.7 dB at tt), because the LNA's transconductance and the commutation of its RF current "
                          "into IF current fall short of the hand model (eggstack design notes, section Conversion "
                          "gain against the start point)")
@pytest.mark.parametrize("corner", CORNERS)
def test_conversion_gain_agrees_with_the_start_point(values, corner):
    predicted = predicted_gains()[corner]
    for row in ("gain_i", "gain_q"):
        assert values[(row, corner)] == pytest.approx(predicted, abs=GAIN_TOLERANCE_DB), \
            f"{row} at {corner}: bench {values[(row, corner)]:.2f} dB, start point {predicted:.1f} dB"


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
