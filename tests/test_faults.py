"""The planted-fault patches apply to a copy of the project as their first lines say."""

import shutil
import subprocess

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"


def apply(patch, tmp_path, files):
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


def test_mixer_pair_cuts_one_i_switching_pair_only(tmp_path):
    copy = apply(FAULTS / "mixer_pair.patch", tmp_path, ["cells/qlmv.spice"])
    lines = (copy / "cells" / "qlmv.spice").read_text().splitlines()
    cut = lines[lines.index(".subckt qlmv_quad_cut DP DN LOP LON OP ON VSS") + 1:
                lines.index(".ends qlmv_quad_cut")]
    widths = {line.split()[0]: next(word for word in line.split() if word.startswith("w=")) for line in cut}
    original = next(word for word in next(line for line in lines if line.startswith("XM3 OP LON DN VSS")).split()
                    if word.startswith("w="))
    assert widths == {"XM1": "w=0.15u", "XM2": "w=0.15u", "XM3": original, "XM4": original}
    assert "XQUADI DPI DNI TPI TNI OIP OIN VSS qlmv_quad_cut" in lines
    assert "XQUADQ DPQ DNQ TPQ TNQ OQP OQN VSS qlmv_quad" in lines
