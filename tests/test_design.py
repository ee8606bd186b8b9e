import shutil

import pytest

from eggstack.design import load_tank
from eggstack.errors import EggstackError
from eggstack.netlist import main as netlist_main, tank_netlist, write_tank

from conftest import ROOT, with_values

DESIGN = ROOT / "design" / "tank.toml"
CASES = ROOT / "tests" / "cases"


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "tank.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def with_value(tmp_path, section, key, value):
    return with_values(tmp_path, {(section, key): value})


def test_design_point_loads():
    tank = load_tank(DESIGN)
    assert tank.ports == ("TP", "TN", "AP", "AN", "VTUNE", "VSS")
    assert tank.varactor.l_um >= 0.5


def test_missing_file_names_the_file(tmp_path):
    with pytest.raises(EggstackError, match="nothere.toml: file not found"):
        load_tank(tmp_path / "nothere.toml")


def test_garbled_toml_fails():
    with pytest.raises(EggstackError, match="tank_garbled.toml: not valid TOML"):
        load_tank(CASES / "tank_garbled.toml")


def test_missing_table_fails(tmp_path):
    path = edited(tmp_path, "[bypass]", "[bypass_renamed]")
    with pytest.raises(EggstackError, match=r"missing table \[bypass\]"):
        load_tank(path)


def test_text_value_fails(tmp_path):
    path = with_value(tmp_path, "gate_bias", "w_um", "'wide'")
    with pytest.raises(EggstackError, match="is not a number"):
        load_tank(path)


def test_varactor_length_just_below_minimum_fails(tmp_path):
    path = with_value(tmp_path, "varactor", "l_um", "0.49")
    with pytest.raises(EggstackError, match=r"\[varactor\] l_um = 0.49 is below the minimum 0.5"):
        load_tank(path)


def test_varactor_length_at_minimum_passes(tmp_path):
    path = with_value(tmp_path, "varactor", "l_um", "0.5")
    assert load_tank(path).varactor.l_um == 0.5


def test_cmim_side_just_above_maximum_fails(tmp_path):
    path = with_value(tmp_path, "coupling", "w_um", "75.01")
    with pytest.raises(EggstackError, match="above the maximum 75"):
        load_tank(path)


def test_fractional_turns_fail(tmp_path):
    path = with_value(tmp_path, "coil", "turns", "3.5")
    with pytest.raises(EggstackError, match="not a whole number"):
        load_tank(path)


def test_committed_netlist_matches_design_point():
    committed = (ROOT / "cells" / "tank.spice").read_text()
    assert committed == tank_netlist(load_tank(DESIGN), source="design/tank.toml")


def test_netlist_has_only_kit_devices():
    text = tank_netlist(load_tank(DESIGN))
    elements = [line.split() for line in text.splitlines() if line and line[0] not in "*."]
    assert elements
    assert all(words[0].startswith("X") for words in elements)
    models = {[word for word in words if "=" not in word][-1] for words in elements}
    assert models == {"inductor2", "cap_cmim", "sg13_lv_pmos", "rppd"}


def test_failed_write_leaves_no_output(tmp_path):
    out = tmp_path / "tank.spice"
    assert netlist_main([str(CASES / "tank_garbled.toml"), str(out)]) == 1
    assert not out.exists()
    assert not list(tmp_path.iterdir())


def test_write_replaces_whole_file(tmp_path):
    out = tmp_path / "cells" / "tank.spice"
    out.parent.mkdir()
    out.write_text("old\n")
    shutil.copy(DESIGN, tmp_path / "tank.toml")
    write_tank(tmp_path / "tank.toml", out)
    assert out.read_text().startswith("* tank:")

