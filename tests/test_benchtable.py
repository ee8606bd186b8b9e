import pytest

from eggstack import benchtable

from conftest import fails

CORNERS = ["tt", "slow", "fast"]
COLUMNS = [("gain_i_db", "gain I (dB)", "{:.2f}"), ("phase_error_deg", "phase error (deg)", "{:.2f}")]


def run(spec, bench, place, deck="", post=None):
    folder = spec / bench / place
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(deck)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def rows(lines):
    """(place, cells) of each row of a list-table."""
    found, current = [], None
    for line in lines:
        if line.startswith("   * - "):
            current = (line[7:], [])
            found.append(current)
        elif line.startswith("     - ") and current is not None:
            current[1].append(line[7:])
    return found[1:]


def test_places_in_corner_then_sample_order(tmp_path):
    for place in ("fast", "tt_sample_10", "tt", "tt_sample_2", "slow"):
        run(tmp_path, "conversion", place, post=f"gain_i_db = {len(place)}\nphase_error_deg = 0.5\n")
    table = benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS)
    assert [place for place, _ in rows(table)] == ["tt", "tt sample 2", "tt sample 10", "slow", "fast"]
    assert rows(table)[2][1] == ["12.00", "0.50"]


def test_figures_of_deck_and_post_step_are_read(tmp_path):
    run(tmp_path, "conversion", "tt", deck="noise\ngain_i_db = 21.5\n", post="phase_error_deg = 0.25\n")
    assert rows(benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS)) == \
        [("tt", ["21.50", "0.25"])]


def test_a_figure_not_printed_says_so(tmp_path):
    run(tmp_path, "conversion", "tt", deck="trim failed\n")
    assert rows(benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS)) == \
        [("tt", ["not printed", "not printed"])]


def test_missing_bench_fails(tmp_path):
    fails(lambda: benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS),
          tmp_path / "conversion", "not a folder of bench runs")


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "conversion").mkdir()
    fails(lambda: benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS),
          tmp_path / "conversion", "holds no run")


@pytest.mark.parametrize("name", ["typical", "tt_sample_x", "tt_mismatch_3"])
def test_unknown_run_folder_fails(tmp_path, name):
    run(tmp_path, "conversion", "tt", post="gain_i_db = 1\n")
    folder = run(tmp_path, "conversion", name)
    fails(lambda: benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS), folder,
          "is not the run folder")


def test_run_without_its_deck_log_fails(tmp_path):
    folder = run(tmp_path, "conversion", "tt", post="gain_i_db = 1\n")
    (folder / "run.log").unlink()
    fails(lambda: benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS),
          folder / "run.log", "cannot be read")


def test_garbled_log_fails(tmp_path):
    folder = run(tmp_path, "conversion", "tt")
    (folder / "post.log").write_bytes(b"gain_i_db = \xff\xfe\n")
    fails(lambda: benchtable.table("Conversion", "conversion", COLUMNS, tmp_path, CORNERS),
          folder / "post.log", "cannot be read")
