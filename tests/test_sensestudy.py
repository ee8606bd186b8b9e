import pytest

from eggstack import sensestudy

from conftest import fails

CORNERS = ["tt", "slow", "fast"]


def row(width, corner, sense, date="2026-12-20 21:00", commit="abc1234", ratio=1.3):
    return {"date": date, "commit": commit, "corner": corner, "core_w_um": "95", "sense_w_um": f"{width:g}",
            "least_ratio": f"{ratio}", "start_q_phase_deg": "-85.0", "end_q_phase_deg": "90.0", "sense": sense,
            "core_seconds": "100.0"}


def record(tmp_path, rows):
    path = tmp_path / "sense_study.csv"
    sensestudy.append(rows, path)
    return path


def cells(text):
    return [line[7:] for line in text.splitlines() if line.startswith(("   * - ", "     - "))]


def test_widths_around_the_design_point_on_the_finger_grid():
    assert sensestudy.widths_around(30.0) == [10.0, 15.0, 20.0, 25.0, 30.0]
    assert sensestudy.widths_around(5.0) == [5.0]


def test_table_of_the_last_run(tmp_path):
    old = [row(10, corner, "0", date="2026-12-20 20:00") for corner in CORNERS]
    new = [row(width, corner, "1" if width > 10 else sense, ratio=1.2)
           for width in (10, 20) for corner, sense in zip(CORNERS, ("0", "1", "unsettled"))]
    rows = sensestudy.last_run(record(tmp_path, old + new))
    assert len(rows) == 6
    table = sensestudy.table(rows, CORNERS)
    assert cells(table)[4:] == ["10", "wrong (kept) (1.20)", "port table's (1.20)", "neither (1.20)",
                                "20", "port table's (1.20)", "port table's (1.20)", "port table's (1.20)"]
    assert "commit abc1234" in table and "2026-12-20 21:00" in table


def test_a_corner_not_run_says_so(tmp_path):
    table = sensestudy.table(sensestudy.last_run(record(tmp_path, [row(10, "tt", "1")])), CORNERS)
    assert cells(table)[4:] == ["10", "port table's (1.30)", "not run", "not run"]


def test_unknown_sense_fails(tmp_path):
    rows = sensestudy.last_run(record(tmp_path, [row(10, "tt", "2")]))
    with pytest.raises(sensestudy.EggstackError, match="the sense '2' at tt, 10 um"):
        sensestudy.table(rows, CORNERS)


def test_missing_record_fails(tmp_path):
    fails(lambda: sensestudy.last_run(tmp_path / "none.csv"), tmp_path / "none.csv", "cannot be read")


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path, [row(10, "tt", "1")])
    path.write_text(path.read_text().replace(",100.0", ""))
    fails(lambda: sensestudy.last_run(path), path, "line 2 does not hold the fields")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "sense_study.csv"
    path.write_text(",".join(sensestudy.FIELDS) + "\n")
    fails(lambda: sensestudy.last_run(path), path, "holds no run")


def test_rows_of_finished_runs_go_to_the_record(tmp_path):
    settled = {"start_q_phase_deg": -84.56, "end_q_phase_deg": 90.04, "sense": 1}
    unsettled = {"start_q_phase_deg": float("nan"), "end_q_phase_deg": float("nan"), "sense": "unsettled"}
    rows = sensestudy.record_rows([(20.0, "fast", 1.2214, settled, 101.25), (10.0, "tt", 1.1, unsettled, 99.0)],
                                  95.0, "2026-12-20 21:00", "abc1234")
    assert rows[0] == row(20, "fast", "1", ratio="1.221") | {"start_q_phase_deg": "-84.6",
                                                               "end_q_phase_deg": "90.0", "core_seconds": "101.2"}
    assert rows[1]["sense"] == "unsettled" and rows[1]["end_q_phase_deg"] == "nan"
    path = record(tmp_path, rows)
    assert sensestudy.last_run(path) == rows
