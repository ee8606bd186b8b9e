import re
import tomllib

import pytest

from eggstack import hand, match, qlmv, spice
from eggstack.design import load_qlmv, load_tank
from eggstack.errors import EggstackError
from eggstack.spec import load_spec

from conftest import ROOT

SPEC = ROOT / "specs" / "l1_lowif.toml"
DESIGN = ROOT / "design" / "qlmv.toml"
TANK = ROOT / "design" / "tank.toml"
BENCH = ROOT / "benches" / "lna_input.sp"

# the architecture's example point
GM = 13e-3
CGS = 0.5e-12
RS = 50.0
RF_HZ = 1575.42e6



def ideal_half(cgs=CGS, swapped=False):
    """Input half of the example point with an ideal device and lossless coils."""
    ls, total, _ = hand.textbook_match(GM, CGS, RS, RF_HZ)
    lg = total - ls
    if swapped:
        lg, ls = ls, lg
    device = match.Device(gm=GM, gmb=0.0, gds=0.0, cgs=cgs, cgb=0.0, cgd=0.0)
    return match.Half(device, cex=0.0, block=1.0, gate_bias_ohm=1e12, drain_ohm=RS, lg=lg, ls=ls)


def resonance(half):
    found = match.resonance(half, 0.5 * RF_HZ, 2.0 * RF_HZ)
    assert found is not None
    return found


# hand calculation

def test_textbook_match_at_the_example_point():
    ls, total, q = hand.textbook_match(GM, CGS, RS, RF_HZ)
    assert ls == pytest.approx(1.92e-9, rel=0.01)
    assert total == pytest.approx(20.4e-9, rel=0.01)
    assert q == pytest.approx(2.02, rel=0.01)


def test_nodal_solver_agrees_with_the_textbook():
    f0, re_zin = resonance(ideal_half())
    assert f0 == pytest.approx(RF_HZ, rel=0.001)
    assert re_zin == pytest.approx(RS, rel=0.005)


def test_swapped_coils_raise_re_zin():
    _, re_zin = resonance(ideal_half(swapped=True))
    assert re_zin > 5 * RS


def test_doubled_cgs_moves_w0():
    f0, _ = resonance(ideal_half(cgs=2 * CGS))
    assert abs(f0 / RF_HZ - 1) > 0.25


@pytest.mark.parametrize("band, edge", [((0.97 * RF_HZ, 0.995 * RF_HZ), 0), ((1.005 * RF_HZ, 1.03 * RF_HZ), 1)])
def test_worst_s11_is_at_the_edge_farthest_from_resonance(band, edge):
    half = ideal_half()
    worst, at = match.worst_s11_db(half, band, RS)
    values = [match.s11_db(match.solve(half, f)[0], RS) for f in band]
    assert values[edge] > values[1 - edge]
    assert at == pytest.approx(band[edge])
    assert worst == pytest.approx(values[edge])


def test_s11_of_an_exact_match_is_very_low():
    assert match.s11_db(complex(RS, 0.0), RS) < -60


def test_s11_of_a_near_match_is_very_low():
    assert match.s11_db(complex(RS + 1e-3, 0.0), RS) < -60


def test_s11_of_twice_the_reference():
    assert match.s11_db(complex(2 * RS, 0.0), RS) == pytest.approx(-9.54, abs=0.005)


# the hand point against an .ac run of the whole cell

@pytest.mark.parametrize("f0_mhz, re_zin, missed", [
    (1049.0, 50.0, []), (1051.0, 50.0, ["w0"]), (951.0, 50.0, []), (949.0, 50.0, ["w0"]),
    (1000.0, 59.9, []), (1000.0, 60.1, ["Re Zin"]), (1000.0, 40.1, []), (1000.0, 39.9, ["Re Zin"]),
    (float("nan"), float("nan"), ["w0", "Re Zin"]),
    (None, None, ["w0", "Re Zin"]),
])
def test_comparison_limits(f0_mhz, re_zin, missed):
    predicted = {"f0_hz": None if f0_mhz is None else f0_mhz * 1e6, "re_zin": re_zin}
    assert list(match.disagreements(predicted, {"f0_mhz": 1000.0, "re_zin_ohm": 50.0})) == missed


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def cell():
    return load_qlmv(DESIGN)


@pytest.fixture(scope="module")
def solved(spec, tmp_path_factory):
    """Unit devices at every corner and the start point, as eggstack hand finds them."""
    corners = spice.corners(spec.limits_path)
    chars, point, _ = hand.characterise_and_solve(spec, corners, load_tank(TANK),
                                                  build=tmp_path_factory.mktemp("devices"))
    return chars, point


@pytest.fixture(scope="module")
def chars(solved):
    return solved[0]


def design_sizes(spec, corner, cell):
    """The sizes match_at reads, rebuilt from the design point."""
    groups = cell.devices

    def plate(name):
        entry = groups[name]
        return entry.w_um * entry.l_um * entry.count * corner.mim_f_per_um2

    def coil(name):
        entry = groups[name]
        return (entry.w_um, entry.s_um, entry.d_um, entry.turns)

    bias = groups["lna_gate_bias"]
    # each side of the pair is an I half and a Q half
    return {
        "lna_current": 2 * groups["lna"].fingers * spec.iref_a,
        "lna_w_um": 2 * groups["lna"].w_um,
        "cex": plate("lna_cex"),
        "block": plate("lna_block"),
        "gate_bias": corner.rppd_ohm_per_square * bias.l_um / bias.w_um,
        "rppd_typical": corner.rppd_ohm_per_square,
        "switch_w_um": groups["switch"].w_um,
        "lg": coil("lg"),
        "ls": coil("ls"),
    }


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    result = qlmv.run_bench(BENCH, spice.corner("tt"), tmp_path_factory.mktemp("lna_input"),
                            expect=["f0_mhz", "re_zin_ohm"])
    return result.figures


def test_hand_point_agrees_with_the_ac_run(spec, cell, solved, simulated):
    chars, point = solved
    predictions = {"design point": hand.match_at(spec, chars["tt"], design_sizes(spec, chars["tt"], cell), 1.0),
                   "solver": point.predicted["match"]["tt"]["nominal"]}
    for name, predicted in predictions.items():
        print(f"{name}: w0 {predicted['f0_hz'] / 1e6:.1f} MHz, Re Zin {predicted['re_zin']:.2f} ohm")
    print(f"ac run: w0 {simulated['f0_mhz']:.1f} MHz, Re Zin {simulated['re_zin_ohm']:.2f} ohm")
    assert {name: match.disagreements(predicted, simulated) for name, predicted in predictions.items()} == \
        {name: {} for name in predictions}


@pytest.mark.parametrize("fault, figure", [("cex_doubled", "w0"), ("coils_swapped", "Re Zin")])
def test_comparison_catches_a_faulty_prediction(spec, cell, chars, simulated, fault, figure):
    sizes = design_sizes(spec, chars["tt"], cell)
    if fault == "cex_doubled":
        sizes["cex"] *= 2
    else:
        sizes["lg"], sizes["ls"] = sizes["ls"], sizes["lg"]
    missed = match.disagreements(hand.match_at(spec, chars["tt"], sizes, 1.0, resonant=False), simulated)
    print(list(missed.values()))
    assert figure in missed


def test_match_without_a_resonance_fails(spec, cell, chars):
    sizes = design_sizes(spec, chars["tt"], cell)
    sizes["lg"], sizes["ls"] = sizes["ls"], sizes["lg"]
    with pytest.raises(EggstackError, match="resonance"):
        hand.match_at(spec, chars["tt"], sizes, 1.0)


def test_solver_reproduces_the_design_point(spec, solved):
    chars, point = solved
    tt = chars["tt"]
    entries = hand.design_devices(spec, point, tt.mim_f_per_um2, tt.rppd_ohm_per_square)
    text = hand.design_text(spec, point, entries, "design/tank.toml", "specs/l1_lowif.toml")
    assert tomllib.loads(text) == tomllib.loads(DESIGN.read_text())


# spec-driven constants

@pytest.mark.parametrize("module", ["hand.py", "match.py"])
def test_module_has_no_band_constant(module):
    text = (ROOT / "eggstack" / module).read_text()
    for figure in ("1575", "1572", "1565", "1585", "1525", "1619", "3e6"):
        assert figure not in text, figure
    assert not re.search(r"\b1\.5\d*e9\b", text)


# the predicted LO against the tuning bench

LO_TOLERANCE = 0.02


@pytest.mark.xfail(strict=True, reason="the hand's LO lies above the tuning bench by more than 2 %: 1891 against "
                                       "1834 MHz at VTUNE 0 at tt, lscale 1 (3.1 %), and by up to 5 % at fast, "
                                       "because its tank load leaves out the large-signal capacitance of the "
                                       "cross-coupled core under the LO")
def test_predicted_lo_agrees_with_the_tuning_bench(solved, tmp_path):
    _, point = solved
    row = next(row for row in point.predicted["span"] if row["corner"] == "tt" and row["lscale"] == 1.0)
    bench = qlmv.run_bench(ROOT / "benches" / "tuning.sp", spice.corner("tt"), tmp_path,
                           expect=["f_mhz_0", "f_mhz_2"], params={"lscale": 1.0}).figures
    assert bench["f_mhz_0"] == pytest.approx(row["f_high_hz"] / 1e6, rel=LO_TOLERANCE)
    assert bench["f_mhz_2"] == pytest.approx(row["f_low_hz"] / 1e6, rel=LO_TOLERANCE)


# the rotation senses against the modes bench

MODES = ROOT / "benches" / "modes.sp"
SENSE_FREQUENCY_TOLERANCE = 0.08
SENSE_SPLIT_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def modes(tmp_path_factory):
    """benches/modes.sp at tt on the committed cell, at VTUNE 0 and 1.2 V."""
    return {vtune: qlmv.run_bench(MODES, spice.corner("tt"), tmp_path_factory.mktemp(f"modes_{vtune:g}"),
                                  expect=["f_right_mhz", "g_right_ms", "f_wrong_mhz", "g_wrong_ms"],
                                  params={"vtune": vtune}).figures
            for vtune in (0.0, 1.2)}


def predicted_senses(point, vtune):
    return next(row for row in point.predicted["senses"] if row["corner"] == "tt" and row["vtune"] == vtune)


@pytest.mark.parametrize("vtune", [0.0, 1.2])
def test_sense_frequencies_agree_with_the_modes_bench(solved, modes, vtune):
    row = predicted_senses(solved[1], vtune)
    for sense in ("right", "wrong"):
        print(f"VTUNE {vtune:g}, {sense}: {row[f'f_small_{sense}'] / 1e6:.0f} MHz predicted, "
              f"{modes[vtune][f'f_{sense}_mhz']:.0f} MHz simulated")
        assert row[f"f_small_{sense}"] / 1e6 == pytest.approx(modes[vtune][f"f_{sense}_mhz"],
                                                             rel=SENSE_FREQUENCY_TOLERANCE)


@pytest.mark.parametrize("vtune", [0.0, 1.2])
def test_sense_split_agrees_with_the_modes_bench(solved, modes, vtune):
    """The other sense's conductance less the port table's: what the sense pair adds, twice."""
    row = predicted_senses(solved[1], vtune)
    predicted = (row["g_small_wrong"] - row["g_small_right"]) * 1e3
    simulated = modes[vtune]["g_wrong_ms"] - modes[vtune]["g_right_ms"]
    print(f"VTUNE {vtune:g}: split {predicted:.2f} mS predicted, {simulated:.2f} mS simulated")
    assert simulated > 0
    assert predicted == pytest.approx(simulated, rel=SENSE_SPLIT_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="the solver's net conductance of the port table's sense lies about 0.8 mS "
                                       "per side below the modes bench at tt (-3.23 against -2.45 mS at VTUNE 0, "
                                       "-2.55 against -1.75 mS at VTUNE 1.2 V), so its loop gain at slow reads "
                                       "high; its frequencies read 3 to 5 % high as well, and the cause of "
                                       "both is open")
@pytest.mark.parametrize("vtune", [0.0, 1.2])
def test_sense_conductance_agrees_with_the_modes_bench(solved, modes, vtune):
    row = predicted_senses(solved[1], vtune)
    assert row["g_small_right"] * 1e3 == pytest.approx(modes[vtune]["g_right_ms"], rel=0.2)
