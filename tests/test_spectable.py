import pytest

from eggstack import spectable
from eggstack.errors import EggstackError

ROWS = [{"name": "gain_i", "min": 25, "unit": "dB"}, {"name": "phase_error", "max": 3, "unit": "deg"}]
CORNERS = ["tt", "slow", "fast"]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_of_a_min_row_and_the_greatest_of_a_max_row(order):
    figures = [("tt", 17.0), ("tt sample 1", 15.0)][::order]
    assert spectable.worst(ROWS[0], figures) == ("tt sample 1", 15.0)
    errors = [("tt", 0.4), ("tt sample 2", 3.9)][::order]
    assert spectable.worst(ROWS[1], errors) == ("tt sample 2", 3.9)


def test_table_gives_each_corner_its_worst_and_names_a_missing_figure(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "gain_i,tt,17.3,dB,schematic", "gain_i,slow,16.1,dB,schematic",
        "phase_error,tt,0.41,deg,schematic", "phase_error,tt_sample_2,3.89,deg,schematic",
    ])
    text = spectable.table(spectable.read_values(path), CORNERS, ROWS, "run X")
    rows = text.split("   * - ")
    gain = next(row for row in rows if row.startswith("gain_i"))
    assert gain.split("\n     - ")[1:] == ["at least 25", "17.3", "16.1", "no figure\n"]
    phase = next(row for row in rows if row.startswith("phase_error"))
    assert "3.89, worst of 2" in phase
    assert "run X" in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(EggstackError, match="cannot be read"):
        spectable.read_values(tmp_path / "values.csv")


def test_garbled_values_fail(tmp_path):
    path = write_values(tmp_path / "values.csv", ["gain_i,tt,nan,dB,schematic"])
    with pytest.raises(EggstackError, match="line 2"):
        spectable.read_values(path)


def test_limits_row_without_a_limit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "gain_i"\nfigure = "conversion.gain_i_db"\n')
    with pytest.raises(EggstackError, match="exactly one of min and max"):
        spectable.read_rows(limits)


def test_sampled_row_elsewhere_than_the_typical_corner_says_so(tmp_path):
    rows = [{"name": "phase_error_mismatch", "max": 3, "unit": "deg", "samples": 10}]
    path = write_values(tmp_path / "values.csv", ["phase_error_mismatch,tt sample 1,0.12,deg,schematic"])
    text = spectable.table(spectable.read_values(path), CORNERS, rows, "run X")
    assert text.count("not run (samples at tt only)") == 2


def test_command_line_reads_another_runs_values_and_names_it(tmp_path):
    values = write_values(tmp_path / "values.csv", ["gain_i,tt,17.3,dB,schematic"])
    out = tmp_path / "spec_table.rst"
    assert spectable.main([str(out), "--values", str(values), "--run", "run Y"]) == 0
    assert "from the values of the run Y" in out.read_text()


def test_command_line_option_without_a_value_fails(tmp_path):
    assert spectable.main([str(tmp_path / "spec_table.rst"), "--run"]) == 2
