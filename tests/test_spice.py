import pytest

from eggstack import spice
from eggstack.errors import EggstackError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_corners_follow_the_limits_file():
    names = {corner.name: corner for corner in spice.corners()}
    assert set(names) == {"tt", "slow", "fast"}
    assert names["slow"].process == "ss" and names["slow"].temp == 85 and names["slow"].res == "wcs"
    assert names["fast"].process == "ff" and names["fast"].temp == -40 and names["fast"].cap == "bcs"
    assert names["tt"].res == "typ" and names["tt"].vdd == 1.2


def test_header_names_the_corner_sections():
    text = spice.header(spice.corner("slow"), params={"lscale": 0.9})
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp 85" in text and ".param lscale=0.9" in text and ".param vdd=1.2" in text


def test_incomplete_corner_fails():
    with pytest.raises(EggstackError, match="limits_garbled_corner.toml: corner tt is incomplete"):
        spice.corners(CASES / "limits_garbled_corner.toml")


def test_unknown_process_fails():
    with pytest.raises(EggstackError, match="unknown process 'xx'"):
        spice.corners(CASES / "limits_nokit_process.toml")


def test_unknown_corner_fails():
    with pytest.raises(EggstackError, match="no corner named 'hot'"):
        spice.corner("hot")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(EggstackError, match="ihp-sg13g2 kit is not installed"):
        spice.header(spice.corner("tt"))


def test_parse_figures_reads_only_whole_lines():
    text = "gain = 1.5e+01\nnoise = -3\nnote: x = 4 V\nf_low_mhz = 1520.25\nbad = 1.2.3\n"
    assert spice.parse_figures(text) == {"gain": 15.0, "noise": -3.0, "f_low_mhz": 1520.25}


DIVIDER = """divider
V1 in 0 {vdd}
R1 in out 1k
R2 out 0 3k
.control
op
let half = v(out)
echo "vout = $&half"
.endc
.end
"""


def test_run_reads_figures(tmp_path):
    deck = DIVIDER.replace("divider\n", "divider\n" + spice.header(spice.corner("tt"), include=()))
    result = spice.run(deck, tmp_path / "divider", expect=["vout"])
    assert result.figures["vout"] == pytest.approx(0.9, rel=1e-6)
    assert result.seconds >= 0


def test_run_missing_figure_fails(tmp_path):
    deck = DIVIDER.replace("divider\n", "divider\n" + spice.header(spice.corner("tt"), include=()))
    with pytest.raises(EggstackError, match="no figure printed for gain"):
        spice.run(deck, tmp_path / "divider", expect=["vout", "gain"])


def test_run_undefined_parameter_fails(tmp_path):
    with pytest.raises(EggstackError, match="ngspice failed"):
        spice.run(DIVIDER, tmp_path / "divider", expect=["vout"])


def test_run_failed_simulation_names_deck(tmp_path):
    broken = DIVIDER.replace("R2 out 0 3k", "X2 out 0 nosuchcell")
    with pytest.raises(EggstackError, match=r"broken\.sp: ngspice failed"):
        spice.run(broken, tmp_path / "broken", name="broken", expect=["vout"])


def test_compose_names_the_project_root(tmp_path):
    bench = tmp_path / "lo.sp"
    bench.write_text("LO bench\n.include $ROOT/benches/lo_bench.inc\n.end\n")
    deck = spice.compose(bench, spice.corner("tt"))
    assert (ROOT / "benches" / "lo_bench.inc").read_text().rstrip("\n") in deck
    assert "$ROOT" not in deck
