import csv
import subprocess

import pytest

from eggstack import benchmark, cli
from eggstack.errors import EggstackError


@pytest.mark.parametrize("command", ["size", "verify", "views"])
def test_commands_not_built_exit_2_and_name_their_row(command, capsys):
    assert cli.main([command]) == 2
    assert f"plan:step:{command}" in capsys.readouterr().err


def test_pending_list_names_every_command_not_built():
    pending = (cli.ROOT / "signoff" / "pending").read_text()
    for row in cli.NOT_BUILT.values():
        assert row in pending


def test_layout_of_unknown_cell_fails(capsys):
    assert cli.main(["layout", "nosuchcell"]) == 1
    assert "design/nosuchcell.toml" in capsys.readouterr().err


def test_missing_tool_is_an_error(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(EggstackError, match="klayout: not found on PATH"):
        cli.run_tool(["klayout", "-v"], "layout of tank")


def test_failed_benchmark_step_is_an_error():
    with pytest.raises(EggstackError, match="benchmark step 'false' failed"):
        benchmark.measure("false", ["false"])


def test_benchmark_counts_child_cpu_time():
    core, wall = benchmark.measure("spin", ["python3", "-c", "sum(i * i for i in range(3_000_000))"])
    assert core > 0.05
    assert wall > 0


def test_hand_with_a_missing_specification_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "qlmv.toml"
    assert cli.main(["hand", str(tmp_path / "nothere.toml"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "nothere.toml: file not found" in error
    assert not out.exists()


def test_signoff_sim_that_misses_a_row_still_measures_the_bench():
    done = subprocess.CompletedProcess(["signoff", "sim"], 1, stdout="row gain_i, missed on the schematic: 12 dB\n"
                                                                   "Not a sign-off. Schematic of qlmv\n")
    assert benchmark.sim_ran_the_bench(["signoff", "sim", "x.toml", "conversion"], done)


def test_signoff_sim_whose_post_step_refuses_the_record_still_measures_the_bench():
    stdout = ("row iip3_i, not measured: 1 of 1 runs gave no value: at slow, the post of bench twotone exited "
              "with 1: eggstack.lobench twotone: twotone.txt: the LO drifts by 245.531 kHz\n"
              "Not a sign-off. Schematic of qlmv\n")
    done = subprocess.CompletedProcess(["signoff", "sim"], 1, stdout=stdout)
    assert benchmark.sim_ran_the_bench(["signoff", "sim", "x.toml", "twotone"], done)


@pytest.mark.parametrize("command, stdout", [
    (["signoff", "sim", "x.toml", "conversion"], "conversion tt: the run failed\n"),
    (["signoff", "sim", "x.toml", "conversion"], "row gain_i, not measured: ngspice failed\nNot a sign-off.\n"),
    (["signoff", "run", "x.toml"], "row gain_i, missed on the schematic\nNot a sign-off.\n"),
])
def test_other_failures_of_a_benchmark_step_are_errors(command, stdout):
    assert not benchmark.sim_ran_the_bench(command, subprocess.CompletedProcess(command, 1, stdout=stdout))


def test_benchmark_rows_are_appended_one_at_a_time(tmp_path):
    record = tmp_path / "benchmark.csv"
    first = {"date": "2026-12-20 23:00", "commit": "abc1234", "cores": 8, "step": "op bench, tt",
             "core_seconds": "1.0", "wall_seconds": "1.1"}
    benchmark.append(first, record)
    benchmark.append(dict(first, step="op bench, slow"), record)
    with open(record, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["step"] for row in rows] == ["op bench, tt", "op bench, slow"]
    assert record.read_text().splitlines()[0] == ",".join(benchmark.FIELDS)
