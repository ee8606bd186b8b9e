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
    assert benchmark.sim_missed_a_row(["signoff", "sim", "x.toml", "conversion"], done)


@pytest.mark.parametrize("command, stdout", [
    (["signoff", "sim", "x.toml", "conversion"], "conversion tt: the run failed\n"),
    (["signoff", "run", "x.toml"], "row gain_i, missed on the schematic\nNot a sign-off.\n"),
])
def test_other_failures_of_a_benchmark_step_are_errors(command, stdout):
    assert not benchmark.sim_missed_a_row(command, subprocess.CompletedProcess(command, 1, stdout=stdout))
