import json
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, with_values
from eggstack.design import load_tank

DESIGN = ROOT / "design" / "tank.toml"
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "tank.py"


def draw(design, out):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    return subprocess.run([klayout, "-zz", "-r", str(SCRIPT), "-rd", f"design={design}", "-rd", f"out={out}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)


def built(tmp_path, design):
    out = tmp_path / "gds" / "tank.gds"
    run = draw(design, out)
    assert run.returncode == 0, run.stderr
    assert out.stat().st_size > 0
    return json.loads(out.with_suffix(".json").read_text())


def test_design_point_interface(tmp_path):
    tank = load_tank(DESIGN)
    interface = built(tmp_path, DESIGN)
    assert interface["cell"] == "tank"
    assert interface["coil_clearance_um"] >= 30
    left, bottom, right, top = interface["bbox_um"]
    assert interface["size_um"] == [pytest.approx(right - left), pytest.approx(top - bottom)]
    assert left == -right
    params = {"w": f"{tank.coil.w_um:g}u", "s": f"{tank.coil.s_um:g}u", "d": f"{tank.coil.d_um:g}u", "nr_r": tank.coil.turns}
    coils = {coil["instance"]: coil for coil in interface["coils"]}
    assert set(coils) == {"XLP", "XLN"}
    for name, tank_net, supply_net in (("XLP", "TP", "AP"), ("XLN", "TN", "AN")):
        assert coils[name]["params"] == params
        assert [(terminal["pin"], terminal["net"]) for terminal in coils[name]["terminals"]] == [("left", tank_net), ("right", supply_net)]
    assert coils["XLP"]["origin_um"][0] == -coils["XLN"]["origin_um"][0]
    assert interface["pcells"]["pmos"] == 2 * tank.varactor.count
    assert interface["pcells"]["cmim"] == 2 * (tank.coupling.count + tank.bypass.count)
    assert interface["pcells"]["rppd"] == 2 and interface["pcells"]["inductor2"] == 2


def test_size_change_needs_no_edit(tmp_path):
    design = with_values(tmp_path, {("varactor", "count"): 3, ("coupling", "count"): 2, ("bypass", "count"): 5,
                                    ("bypass", "w_um"): 40.0, ("coil", "turns"): 3})
    interface = built(tmp_path, design)
    assert interface["pcells"]["pmos"] == 6
    assert interface["pcells"]["cmim"] == 14
    assert all(coil["params"]["nr_r"] == 3 for coil in interface["coils"])


def test_missing_design_fails_without_output(tmp_path):
    out = tmp_path / "tank.gds"
    run = draw(tmp_path / "nothere.toml", out)
    assert run.returncode != 0
    assert "nothere.toml: file not found" in run.stderr
    assert not out.exists() and not out.with_suffix(".json").exists()


def test_garbled_design_fails_and_removes_old_output(tmp_path):
    out = tmp_path / "tank.gds"
    out.write_text("old layout")
    out.with_suffix(".json").write_text("{}")
    run = draw(CASES / "tank_garbled.toml", out)
    assert run.returncode != 0
    assert "tank_garbled.toml: not valid TOML" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_finger_just_under_0p3_um_off_the_10_nm_grid_fails(tmp_path):
    design = with_values(tmp_path, {("varactor", "w_um"): 2.95, ("varactor", "fingers"): 10})
    out = tmp_path / "tank.gds"
    run = draw(design, out)
    assert run.returncode != 0
    assert "finger width 0.295 um" in run.stderr
    assert not out.exists()


def test_finger_just_over_0p3_um_draws(tmp_path):
    design = with_values(tmp_path, {("varactor", "w_um"): 3.05, ("varactor", "fingers"): 10})
    assert built(tmp_path, design)["pcells"]["pmos"] > 0


def test_finger_too_wide_for_the_tie_fails(tmp_path):
    design = with_values(tmp_path, {("varactor", "w_um"): 19.1, ("varactor", "fingers"): 1})
    run = draw(design, tmp_path / "tank.gds")
    assert run.returncode != 0
    assert "LU.a" in run.stderr


def test_finger_just_narrow_enough_for_the_tie_draws(tmp_path):
    design = with_values(tmp_path, {("varactor", "w_um"): 18.9, ("varactor", "fingers"): 1})
    assert built(tmp_path, design)["pcells"]["pmos"] > 0
