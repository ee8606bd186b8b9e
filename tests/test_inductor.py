import json
import math
import re

import numpy
import pytest

from eggstack import inductor, spice
from eggstack.errors import EggstackError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
DRAWN = ROOT / "tests" / "fixtures" / "inductor2_w10_s2.1_d170_n4.json"
RUNS = ROOT / "build" / "inductor"
TANK = (10.0, 2.1, 170.0, 4)
LO = 1.572e9
CORNERS = ("typ", "wcs", "bcs")


# modified Wheeler formula

def test_wheeler_gives_the_review_case_of_six_turns():
    # six turns, 10 um wide, 260 um outside; d from the PCell's outer-diameter rule
    inner = 260 - 2 * 6 * 10 - 2 * 5 * (2.1 + inductor.GRID_UM)
    assert inductor.modified_wheeler(6, inner, 260) == pytest.approx(8.3e-9, rel=0.02)


def test_tank_coil_is_about_five_and_a_half_nanohenry():
    assert inductor.outer_diameter(*TANK) == pytest.approx(262.66)
    assert inductor.wheeler_inductance(*TANK) == pytest.approx(5.5e-9, rel=0.03)


def test_outer_diameter_matches_the_flow_notes_coil():
    assert inductor.outer_diameter(10, 2.1, 176, 4) == pytest.approx(268.66)


def test_more_turns_give_more_inductance_and_resistance():
    small = (10, 2.1, 170, 3)
    assert inductor.wheeler_inductance(*small) < inductor.wheeler_inductance(*TANK)
    assert inductor.series_resistance(*small) < inductor.series_resistance(*TANK)


# resistance, capacitance, substrate

def test_skin_effect_raises_resistance_with_frequency():
    dc = inductor.series_resistance(*TANK, 0)
    assert inductor.series_resistance(*TANK, 1e3) == pytest.approx(dc, rel=1e-3)
    assert dc < inductor.series_resistance(*TANK, 1e9) < inductor.series_resistance(*TANK, LO)
    assert inductor.skin_factor(inductor.TM2_SHEET, inductor.TM2_THICK_UM, LO) == pytest.approx(1.79, abs=0.02)


def test_dc_resistance_is_sheet_resistance_times_squares():
    top2, top1, arrays = inductor.drawn_length(*TANK)
    expected = (0.011 * top2 + 0.018 * top1) / 10 + arrays * 1.1 / 25
    assert inductor.series_resistance(*TANK, 0) == pytest.approx(expected)


def test_oxide_capacitance_follows_the_area():
    top2, top1 = inductor.metal_area(*TANK)
    per_um2_tm2 = inductor.EPS0 * 4.1 / 11.23e-6 * 1e-12
    assert per_um2_tm2 * 1e18 == pytest.approx(3.233, rel=0.01)
    assert inductor.oxide_capacitance(*TANK) > per_um2_tm2 * top2


def test_substrate_network_time_constant_is_the_bulk_one():
    resistance, capacitance = inductor.substrate_network(*TANK)
    assert resistance * capacitance == pytest.approx(0.5 * 11.9 * inductor.EPS0)
    small_r, small_c = inductor.substrate_network(10, 2.1, 170, 3)
    assert small_r > resistance and small_c < capacitance


def test_oxide_capacitance_lowers_q():
    with_oxide = inductor.quality_factor(*TANK)
    without = inductor.quality_factor(*TANK, oxide=0)
    series = 2 * math.pi * LO * inductor.wheeler_inductance(*TANK) / inductor.series_resistance(*TANK)
    assert without == pytest.approx(series)
    assert with_oxide < without


# sheet corners

def test_sheet_corners_are_the_process_range():
    assert inductor.SHEET_CORNERS == {"typ": 0.011, "wcs": 0.0145, "bcs": 0.0075}
    assert inductor.TM2_SHEET == inductor.SHEET_CORNERS["typ"]


@pytest.mark.parametrize("frequency", [0, LO])
def test_corners_give_resistance_in_the_ratio_of_the_sheet(frequency):
    # one turn has neither TopMetal1 nor TopVia2
    single = (10.0, 2.1, 170.0, 1)
    r = {corner: inductor.series_resistance(*single, frequency, corner=corner) for corner in CORNERS}
    assert r["bcs"] / r["typ"] == pytest.approx(7.5 / 11, rel=0.005)
    assert r["wcs"] / r["typ"] == pytest.approx(14.5 / 11, rel=0.005)

    # four turns, less their TopVia2 arrays
    _, _, arrays = inductor.drawn_length(*TANK)
    vias = arrays * inductor.TOPVIA2_OHM / inductor.vias_per_array(TANK[0])
    metal = {corner: inductor.series_resistance(*TANK, frequency, corner=corner) - vias for corner in CORNERS}
    assert metal["bcs"] / metal["typ"] == pytest.approx(7.5 / 11, rel=0.005)
    assert metal["wcs"] / metal["typ"] == pytest.approx(14.5 / 11, rel=0.005)


def test_corner_defaults_to_typical_and_passes_through():
    assert inductor.series_resistance(*TANK) == inductor.series_resistance(*TANK, corner="typ")
    assert inductor.pi_model(*TANK, corner="wcs")["r"] == inductor.series_resistance(*TANK, corner="wcs")
    hot = inductor.pi_model(*TANK, temperature=85, corner="wcs")["r"]
    assert hot == inductor.series_resistance(*TANK, temperature=85, corner="wcs")
    q = {corner: inductor.quality_factor(*TANK, corner=corner) for corner in CORNERS}
    assert q["wcs"] < q["typ"] < q["bcs"]
    assert inductor.quality_factor(*TANK, temperature=85) < q["typ"]


@pytest.mark.parametrize("corner", ["wsc", "WCS", "res_wcs", "", None, 1.3])
def test_garbled_sheet_corner_fails(corner):
    message = f"sheet corner must be one of typ, wcs, bcs, got {corner!r}"
    with pytest.raises(EggstackError, match=re.escape(message)):
        inductor.series_resistance(*TANK, corner=corner)
    with pytest.raises(EggstackError, match=re.escape(message)):
        inductor.quality_factor(*TANK, corner=corner)


def test_command_refuses_a_garbled_corner(capsys):
    with pytest.raises(SystemExit):
        inductor.main(["--corner", "wsc"])
    assert "invalid choice: 'wsc'" in capsys.readouterr().err


# geometry limits

@pytest.mark.parametrize("geometry, message", [
    ((10, 2.1, 170, 0), "turns must be a whole number"),
    ((10, 2.1, 170, 0.99), "turns must be a whole number"),
    ((10, 2.1, 170, 4.5), "turns must be a whole number"),
    ((1.99, 2.1, 100, 1), "w 1.99 um is below the PCell minimum of 2.0 um"),
    ((10, 2.09, 170, 4), "s 2.09 um is below the PCell minimum of 2.1 um"),
    ((2, 2.1, 15.47, 1), "d 15.47 um is below the PCell minimum of 15.48 um"),
    ((10, 2.1, 150.11, 4), "below 150.115 um, the least inner diameter the PCell draws"),
    (("10u", 2.1, 170, 4), "w must be a finite number"),
    ((10, None, 170, 4), "s must be a finite number"),
    ((10, 2.1, float("nan"), 4), "d must be a finite number"),
    ((10, 2.1, 170, True), "turns must be a finite number"),
])
def test_geometry_past_each_limit_fails(geometry, message):
    with pytest.raises(EggstackError, match=message):
        inductor.check_geometry(*geometry)


@pytest.mark.parametrize("geometry", [
    (10, 2.1, 170, 1), (10, 2.1, 170, 4.0), (2.0, 2.1, 100, 1), (10, 2.1, 170, 4),
    (2, 2.1, 15.48, 1), (10, 2.1, 150.12, 4),
])
def test_geometry_just_inside_each_limit_passes(geometry):
    inductor.check_geometry(*geometry)


def test_model_functions_check_the_geometry():
    with pytest.raises(EggstackError, match="w 1.5 um"):
        inductor.substrate_network(1.5, 2.1, 170, 4)


# drawn geometry from the PCell

@pytest.fixture(scope="module")
def drawn():
    return inductor.read_drawn(DRAWN)


def test_fixture_names_its_generator(drawn):
    first = DRAWN.read_text().splitlines()[0]
    assert "dump_inductor2.py" in first and "SG13_dev inductor2 PCell" in first
    assert drawn["geometry"] == TANK


def test_closed_forms_match_the_drawn_metal(drawn):
    top2, top1 = inductor.metal_area(*TANK)
    assert top2 == pytest.approx(drawn["TopMetal2"]["area_um2"], rel=0.01)
    assert top1 == pytest.approx(drawn["TopMetal1"]["area_um2"], rel=0.01)
    left, bottom, right, top = drawn["TopMetal2"]["bbox"]
    assert right - left == pytest.approx(inductor.outer_diameter(*TANK), abs=0.02)
    _, _, arrays = inductor.drawn_length(*TANK)
    assert drawn["TopVia2"]["count"] == arrays * inductor.vias_per_array(10)


def test_segments_reproduce_the_drawn_extent_and_area(drawn):
    segments, layers = inductor.centre_segments(*TANK)
    half = TANK[0] / 2
    left, bottom, right, top = drawn["TopMetal2"]["bbox"]
    metal = [index for index, layer in enumerate(layers) if layer != "TopVia2"]
    x = segments[metal][:, :, 0]
    y = segments[metal][:, :, 1]
    assert x.min() - half == pytest.approx(left, rel=0.01)
    assert x.max() + half == pytest.approx(right, rel=0.01)
    assert y.max() + half == pytest.approx(top, rel=0.01)
    lengths = numpy.linalg.norm(segments[:, 1] - segments[:, 0], axis=1)
    path = {layer: sum(length for length, name in zip(lengths, layers) if name == layer)
            for layer in ("TopMetal2", "TopMetal1")}
    # each layer runs on w/2 past every via centre, and the pins start 1 um below their centre
    w = TANK[0]
    _, _, arrays = inductor.drawn_length(*TANK)
    stubs = arrays * w * w / 2
    assert path["TopMetal2"] * w + stubs == pytest.approx(drawn["TopMetal2"]["area_um2"], rel=0.01)
    assert path["TopMetal1"] * w + stubs + 2 * w == pytest.approx(drawn["TopMetal1"]["area_um2"], rel=0.01)
    top2, top1, _ = inductor.drawn_length(*TANK)
    assert path["TopMetal2"] == pytest.approx(top2, rel=0.01)
    assert path["TopMetal1"] == pytest.approx(top1, rel=0.01)


def test_segments_form_one_path_between_the_pins(drawn):
    segments, _ = inductor.centre_segments(*TANK)
    joins = numpy.linalg.norm(segments[1:, 0] - segments[:-1, 1], axis=1)
    assert joins.max() < 1e-9
    pins = sorted(sum(x for x, _ in polygon) / len(polygon) for polygon in drawn["TopMetal1.pin"]["polygons"])
    assert segments[0, 0, 0] == pytest.approx(pins[0], abs=0.02)
    assert segments[-1, 1, 0] == pytest.approx(pins[1], abs=0.02)


@pytest.mark.parametrize("name, message", [
    ("missing.json", "cannot read the inductor dump"),
    ("inductor2_no_generator.json", "first line does not name its generator"),
    ("inductor2_garbled.json", "garbled inductor dump"),
    ("inductor2_no_via_layer.json", "garbled inductor dump"),
])
def test_missing_or_garbled_dump_fails(name, message):
    with pytest.raises(EggstackError, match=message):
        inductor.read_drawn(CASES / name)


# second calculation: partial inductances

def test_partial_inductance_agrees_with_wheeler():
    wheeler = inductor.wheeler_inductance(*TANK)
    partial = inductor.partial_inductance(*TANK)
    assert partial == pytest.approx(wheeler, rel=0.15)


def test_partial_inductance_of_a_straight_bar_is_the_bar_formula():
    segments = numpy.array([[[0.0, 0.0, 0.0], [100.0, 0.0, 0.0]]])
    single = inductor.partial_inductance(10, 2.1, 170, 4, segments, ["TopMetal2"])
    # Grover's long-bar form, ln(2l/(w+t)) + 1/2
    grover = inductor.MU0 / (2 * math.pi) * 100e-6 * (math.log(200 / 13) + 0.5)
    assert single == pytest.approx(grover, rel=0.03)


def test_two_antiparallel_wires_have_less_inductance_than_parallel():
    out_and_back = numpy.array([[[0.0, 0.0, 0.0], [100.0, 0.0, 0.0]], [[100.0, 20.0, 0.0], [0.0, 20.0, 0.0]]])
    same_way = numpy.array([[[0.0, 0.0, 0.0], [100.0, 0.0, 0.0]], [[0.0, 20.0, 0.0], [100.0, 20.0, 0.0]]])
    layers = ["TopMetal2", "TopMetal2"]
    assert (inductor.partial_inductance(10, 2.1, 170, 4, out_and_back, layers)
            < inductor.partial_inductance(10, 2.1, 170, 4, same_way, layers))


# mutual inductance and coupling

@pytest.fixture(scope="module")
def coil():
    segments, _ = inductor.centre_segments(*TANK, closed=True)
    return segments


def test_mutual_inductance_is_symmetric(coil):
    shifted = inductor.placed(coil, (320.0, 40.0))
    assert inductor.mutual_inductance(coil, shifted) == pytest.approx(inductor.mutual_inductance(shifted, coil))


def test_coupling_is_the_same_on_either_side():
    outer = inductor.outer_diameter(*TANK)
    right = inductor.coupling_coefficient(*TANK, (0, 0), (outer + 30, 0))
    left = inductor.coupling_coefficient(*TANK, (0, 0), (-outer - 30, 0))
    assert right == pytest.approx(left, rel=1e-6)
    further = inductor.coupling_coefficient(*TANK, (0, 0), (outer + 60, 0))
    assert abs(further) < abs(right)


def test_far_coils_follow_the_dipole_formula(coil):
    distance = 3000.0
    lead_x, lead_top = inductor._lead(10, 2.1, 4)
    # centre-line octagons plus the loop the two leads close
    area = sum(2 * (math.sqrt(2) - 1) * (170 + 10 + 2 * i * (10 + 2.1 + inductor.GRID_UM)) ** 2 for i in range(4))
    area += 2 * lead_x * (lead_top - 5)
    dipole = -inductor.MU0 * (area * 1e-12) ** 2 / (4 * math.pi * (distance * 1e-6) ** 3)
    assert inductor.mutual_inductance(coil, inductor.placed(coil, (distance, 0))) == pytest.approx(dipole, rel=0.01)
    assert abs(inductor.enclosed_area(coil)) == pytest.approx(area, rel=1e-6)


# the model file in ngspice

DECK = """inductor2 model against eggstack.inductor
.lib {res} res_{corner}
.include {lib}
XA pa ma 0 inductor2 w=10u s=2.1u d=170u nr_r=4
XB pb mb 0 inductor2 w=10u s=2.1u d=170u nr_r=4 fskin=1e6
XC pc mc 0 inductor2 w=10u s=2.1u d=170u nr_r=4 oxide=0
VPA pa 0 dc 0 ac 1
VMA ma 0 dc 0
VPB pb 0 dc 0 ac 1
VMB mb 0 dc 0
VPC pc 0 dc 0 ac 1
VMC mc 0 dc 0
.control
ac lin 1 1e6 1e6
let zb = 1/i(vmb)
let r_low = real(zb)
let l_low = imag(zb)/(2*pi*1e6)
print r_low l_low
{lo_block}
alterparam lscale=0.9
reset
{lo_block_09}
alterparam lscale=1.1
reset
{lo_block_11}
.endc
.end
"""

LO_BLOCK = """ac lin 1 1.572e9 1.572e9
let za = 1/i(vma)
let r_lo{tag} = real(za)
let l_lo{tag} = imag(za)/(2*pi*1.572e9)
let ya_re{tag} = real(-i(vpa))
let ya_im{tag} = imag(-i(vpa))
let yc_re{tag} = real(-i(vpc))
let yc_im{tag} = imag(-i(vpc))
print r_lo{tag} l_lo{tag} ya_re{tag} ya_im{tag} yc_re{tag} yc_im{tag}"""


def resistor_corners():
    return spice.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"


def failure_log(deck, name):
    """Log of a deck that must fail in ngspice."""
    with pytest.raises(EggstackError, match="ngspice failed"):
        spice.run(deck, RUNS / name, name)
    return (RUNS / name / f"{name}.log").read_text()


@pytest.fixture(scope="module")
def model_runs():
    runs = {}

    def figures(corner):
        if corner not in runs:
            deck = DECK.format(res=resistor_corners(), corner=corner, lib=spice.INDUCTOR_MODEL,
                               lo_block=LO_BLOCK.format(tag=""), lo_block_09=LO_BLOCK.format(tag="_09"),
                               lo_block_11=LO_BLOCK.format(tag="_11"))
            expect = ["r_low", "l_low", "r_lo", "l_lo", "l_lo_09", "l_lo_11", "ya_re", "yc_re"]
            runs[corner] = spice.run(deck, RUNS / "model" / corner, "model", expect=expect).figures
        return runs[corner]

    return figures


@pytest.fixture(scope="module")
def ngspice(model_runs):
    return model_runs("typ")


@pytest.mark.parametrize("corner", CORNERS)
def test_model_file_matches_python_at_low_frequency(model_runs, corner):
    figures = model_runs(corner)
    assert figures["l_low"] == pytest.approx(inductor.wheeler_inductance(*TANK), rel=0.01)
    assert figures["r_low"] == pytest.approx(inductor.series_resistance(*TANK, 1e6, corner=corner), rel=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_model_file_matches_python_at_the_lo(model_runs, corner):
    figures = model_runs(corner)
    model = inductor.pi_model(*TANK, LO, corner=corner)
    assert figures["l_lo"] == pytest.approx(model["l"], rel=0.01)
    assert figures["r_lo"] == pytest.approx(model["r"], rel=0.01)
    y11, _ = inductor.admittance(model, LO)
    assert figures["ya_re"] == pytest.approx(y11.real, rel=0.01)
    assert figures["ya_im"] == pytest.approx(y11.imag, rel=0.01)


def test_lscale_scales_only_the_inductance(ngspice):
    assert ngspice["l_lo_09"] == pytest.approx(0.9 * ngspice["l_lo"], rel=1e-4)
    assert ngspice["l_lo_11"] == pytest.approx(1.1 * ngspice["l_lo"], rel=1e-4)
    assert ngspice["r_lo_09"] == pytest.approx(ngspice["r_lo"], rel=1e-6)


def test_oxide_zero_leaves_the_series_branch(ngspice):
    series = inductor.admittance(inductor.pi_model(*TANK, LO, oxide=0), LO)[0]
    assert ngspice["yc_re"] == pytest.approx(series.real, rel=0.01)
    assert ngspice["yc_im"] == pytest.approx(series.imag, rel=0.01)
    # the oxide path adds loss at the LO
    assert ngspice["ya_re"] > ngspice["yc_re"] * 1.05


def test_model_file_resistance_follows_temperature():
    deck = f"""inductor2 model at 85 C
.lib {resistor_corners()} res_typ
.include {spice.INDUCTOR_MODEL}
.temp 85
XA pa ma 0 inductor2 w=10u s=2.1u d=170u nr_r=4
VPA pa 0 dc 0 ac 1
VMA ma 0 dc 0
.control
ac lin 1 1e6 1e6
let za = 1/i(vma)
let r_hot = real(za)
print r_hot
.endc
.end
"""
    hot = spice.run(deck, RUNS / "hot", "hot", expect=["r_hot"]).figures["r_hot"]
    assert hot == pytest.approx(inductor.series_resistance(*TANK, LO, temperature=85), rel=0.01)
    assert hot > 1.2 * inductor.series_resistance(*TANK, LO)


def test_model_file_with_a_garbled_parameter_fails():
    deck = f"""garbled inductor parameter
.lib {resistor_corners()} res_typ
.include {spice.INDUCTOR_MODEL}
XA pa 0 0 inductor2 w=10u s=2.1u d=170u nr_r=four
VPA pa 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
print v(pa)
.endc
.end
"""
    log = failure_log(deck, "garbled")
    assert "Undefined parameter [four]" in log and "Undefined parameter [rsh_rhigh]" not in log


def test_model_file_without_the_resistor_corners_fails():
    deck = f"""inductor2 model without cornerRES.lib
.include {spice.INDUCTOR_MODEL}
XA pa 0 0 inductor2 w=10u s=2.1u d=170u nr_r=4
VPA pa 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
print v(pa)
.endc
.end
"""
    assert "Undefined parameter [rsh_rhigh]" in failure_log(deck, "no_corner")


COIL_DECK = """inductor2 model in the {section} section
.lib {res} {section}
.include {lib}
XA pa ma 0 inductor2 w=10u s=2.1u d=170u nr_r=4 fskin=1e6
XB pb mb 0 inductor2 w=10u s=2.1u d=220u nr_r=4 fskin=1e6
RRH rh 0 {{rsh_rhigh}}
VPA pa 0 dc 0 ac 1
VMA ma 0 dc 0
VPB pb 0 dc 0 ac 1
VMB mb 0 dc 0
VRH rh 0 dc 1 ac 1
.control
let sample = 0
dowhile sample < {samples}
ac lin 1 1e6 1e6
let ra = real(1/i(vma))
let rb = real(1/i(vmb))
let rhigh = real(-1/i(vrh))
echo "ra$&sample = $&ra"
echo "rb$&sample = $&rb"
echo "rhigh$&sample = $&rhigh"
reset
let sample = sample + 1
end
.endc
.end
"""


def resistance_at_rhigh(geometry, rhigh):
    """Model resistance at 1 MHz for a given rsh_rhigh, by the model file's linear map."""
    _, _, arrays = inductor.drawn_length(*geometry)
    vias = arrays * inductor.TOPVIA2_OHM / inductor.vias_per_array(geometry[0])
    scale = 1 + (3.5 / 11) * (rhigh - 1360) / 340
    return (inductor.series_resistance(*geometry, 1e6) - vias) * scale + vias


def coil_samples(section, samples):
    deck = COIL_DECK.format(res=resistor_corners(), lib=spice.INDUCTOR_MODEL, section=section, samples=samples)
    figures = spice.run(deck, RUNS / section, "coil", expect=[f"ra{samples - 1}"]).figures
    return [(figures[f"rhigh{k}"], figures[f"ra{k}"], figures[f"rb{k}"]) for k in range(samples)]


@pytest.mark.parametrize("section, corner", [
    ("res_typ_mismatch", "typ"), ("res_wcs_mismatch", "wcs"), ("res_bcs_mismatch", "bcs"),
])
def test_mismatch_sections_keep_the_corner_sheet(section, corner):
    for _, first, second in coil_samples(section, 2):
        assert first == pytest.approx(inductor.series_resistance(*TANK, 1e6, corner=corner), rel=1e-4)
        assert second == pytest.approx(inductor.series_resistance(10.0, 2.1, 220.0, 4, 1e6, corner=corner), rel=1e-4)


def test_statistical_section_draws_one_sheet_per_sample_for_every_coil():
    samples = coil_samples("res_typ_stat", 3)
    for rhigh, first, second in samples:
        assert first == pytest.approx(resistance_at_rhigh(TANK, rhigh), rel=1e-4)
        assert second == pytest.approx(resistance_at_rhigh((10.0, 2.1, 220.0, 4), rhigh), rel=1e-4)
    assert len({first for _, first, _ in samples}) == 3


# Q at the corners, as the design document lists it

L1_HZ = 1575.42e6
CORNER_TEMPERATURES = {"typ": 27.0, "wcs": 85.0, "bcs": -40.0}
# the tank coil, and [lg] and [ls] of design/qlmv.toml
Q_COILS = {"tank": (10.0, 2.1, 220.0, 4), "lg": (6.0, 2.1, 164.93, 8), "ls": (12.0, 2.1, 108.29, 2)}

Q_DECK = """inductor2 Q at the {corner} sheet and {temperature:g} C
.lib {res} res_{corner}
.include {lib}
.temp {temperature:g}
{coils}
.control
ac lin 1 {frequency:g} {frequency:g}
{figures}
.endc
.end
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_model_file_gives_the_python_q_at_each_corner_and_its_temperature(corner):
    temperature = CORNER_TEMPERATURES[corner]
    coils, figures = [], []
    for name, (w, s, d, turns) in Q_COILS.items():
        coils.append(f"X{name} p{name} 0 0 inductor2 w={w:g}u s={s:g}u d={d:g}u nr_r={turns} fskin={L1_HZ:g}")
        coils.append(f"I{name} 0 p{name} dc 0 ac 1")
        figures.append(f"let q{name} = imag(v(p{name}))/real(v(p{name}))")
        figures.append(f'echo "q_{name} = $&q{name}"')
    deck = Q_DECK.format(corner=corner, temperature=temperature, res=resistor_corners(), lib=spice.INDUCTOR_MODEL,
                         coils="\n".join(coils), frequency=L1_HZ, figures="\n".join(figures))
    result = spice.run(deck, RUNS / f"q_{corner}", "q", expect=[f"q_{name}" for name in Q_COILS]).figures
    for name, geometry in Q_COILS.items():
        expected = inductor.quality_factor(*geometry, L1_HZ, temperature=temperature, corner=corner)
        assert result[f"q_{name}"] == pytest.approx(expected, rel=0.01)


# coupling of coils as a layout places them

def sidecar(tmp_path, coils):
    path = tmp_path / "cell.json"
    entries = [{"instance": name, "origin_um": list(origin), "rotation_deg": rotation, "mirror": mirror,
                "params": {"w": "10u", "s": "2.1u", "d": "170u", "nr_r": 4}}
               for name, origin, rotation, mirror in coils]
    path.write_text(json.dumps({"cell": "pair", "coils": entries}))
    return path


def test_layout_coupling_matches_side_by_side_coils(tmp_path):
    outer = inductor.outer_diameter(10, 2.1, 170, 4)
    origin = (outer + 30.0, 0.0)
    path = sidecar(tmp_path, [("XA", (0.0, 0.0), 0, False), ("XB", origin, 0, False)])
    k = inductor.layout_couplings(path)[("XA", "XB")]
    assert k == pytest.approx(inductor.coupling_coefficient(10, 2.1, 170, 4, (0.0, 0.0), origin), rel=1e-9)


def test_layout_coupling_does_not_change_when_the_pair_turns(tmp_path):
    outer = inductor.outer_diameter(10, 2.1, 170, 4)
    straight = sidecar(tmp_path, [("XA", (0.0, 0.0), 0, False), ("XB", (outer + 30.0, 0.0), 0, False)])
    k_straight = inductor.layout_couplings(straight)[("XA", "XB")]
    turned = sidecar(tmp_path, [("XA", (0.0, 0.0), 90, False), ("XB", (0.0, outer + 30.0), 90, False)])
    assert inductor.layout_couplings(turned)[("XA", "XB")] == pytest.approx(k_straight, rel=1e-6)


def test_placed_path_starts_on_the_left_pin_as_the_layout_draws_it():
    segments, _ = inductor.centre_segments(10, 2.1, 170, 4)
    turned = inductor.oriented(segments, (-166.6, 0.0), 90, False)
    mirrored = inductor.oriented(segments, (166.6, 0.0), 90, True)
    assert turned[0, 0, :2] == pytest.approx([-166.6, -26.11], abs=0.01)
    assert mirrored[0, 0, :2] == pytest.approx([166.6, -26.11], abs=0.01)
    assert mirrored[-1, 1, :2] == pytest.approx([166.6, 26.11], abs=0.01)


def test_layout_coupling_missing_sidecar_fails(tmp_path):
    with pytest.raises(EggstackError, match="nothere.json: file not found"):
        inductor.layout_couplings(tmp_path / "nothere.json")


def test_layout_coupling_garbled_sidecar_fails():
    with pytest.raises(EggstackError, match="sidecar_garbled.json: not a layout sidecar with coils"):
        inductor.layout_couplings(CASES / "sidecar_garbled.json")


# drawable geometry for an inductance

def on_grid(d_um):
    return abs(d_um * 100 - round(d_um * 100)) < 1e-6


@pytest.mark.parametrize("geometry", [(10.0, 2.1, 170.0, 4), (4.0, 2.1, 100.99, 3), (15.0, 2.1, 223.57, 2)])
def test_geometry_comes_back_from_its_inductance(geometry):
    w, s, d, turns = geometry
    found = inductor.geometry_for(inductor.wheeler_inductance(*geometry), w_um=w, s_um=s, turns=turns)
    assert found[0] == w and found[1] == s and found[3] == turns
    assert found[2] == pytest.approx(d, abs=0.02)


@pytest.mark.parametrize("objective", ["q", "area"])
@pytest.mark.parametrize("target", [0.5e-9, 2.0e-9, 7.5e-9, 18e-9, 25e-9])
def test_inductance_alone_gives_a_drawable_geometry(target, objective):
    found = inductor.geometry_for(target, objective=objective)
    inductor.check_geometry(*found)
    assert on_grid(found[2])
    assert inductor.wheeler_inductance(*found) == pytest.approx(target, rel=inductor.L_TOLERANCE)
    assert inductor.outer_diameter(*found) <= inductor.OUTER_MAX_UM


@pytest.mark.parametrize("target", [2.0e-9, 18e-9])
def test_objectives_pick_the_best_of_every_candidate(target):
    by_q = inductor.geometry_for(target, frequency=1575e6, objective="q")
    by_area = inductor.geometry_for(target, frequency=1575e6, objective="area")
    assert inductor.outer_diameter(*by_area) < inductor.outer_diameter(*by_q)
    assert inductor.quality_factor(*by_q, 1575e6) > inductor.quality_factor(*by_area, 1575e6)

    # every width and turn count on its own
    candidates = []
    for w in inductor.WIDTHS_UM:
        for turns in range(1, inductor.TURNS_MAX + 1):
            try:
                candidates.append(inductor.geometry_for(target, w_um=w, turns=turns, frequency=1575e6))
            except EggstackError:
                pass
    assert len(candidates) >= 5
    assert by_q == max(candidates, key=lambda geometry: inductor.quality_factor(*geometry, 1575e6))
    assert by_area == min(candidates, key=lambda geometry: inductor.outer_diameter(*geometry))


def test_picks_do_not_depend_on_the_search_order(monkeypatch):
    by_q = inductor.geometry_for(18e-9, objective="q")
    by_area = inductor.geometry_for(18e-9, objective="area")
    monkeypatch.setattr(inductor, "WIDTHS_UM", tuple(reversed(inductor.WIDTHS_UM)))
    assert inductor.geometry_for(18e-9, objective="q") == by_q
    assert inductor.geometry_for(18e-9, objective="area") == by_area


def test_outer_ceiling_just_past_the_chosen_coil_moves_the_pick():
    found = inductor.geometry_for(18e-9)
    outer = inductor.outer_diameter(*found)
    assert inductor.geometry_for(18e-9, outer_max_um=outer) == found
    smaller = inductor.geometry_for(18e-9, outer_max_um=outer - 0.01)
    assert smaller != found and inductor.outer_diameter(*smaller) <= outer - 0.01


def test_least_drawable_inductance_is_one_turn_at_the_pcell_floor():
    least = inductor.wheeler_inductance(4.0, 2.1, inductor.pcell_min_diameter(4.0, 2.1, 1), 1)
    assert inductor.geometry_for(least) == (4.0, 2.1, 24.42, 1)
    with pytest.raises(EggstackError, match=r"0\.05305 nH is too small: the least drawable is 0\.05358 nH, "
                                            r"1 turn of w 4 um at the PCell's smallest d of 24\.42 um"):
        inductor.geometry_for(least * 0.99)


def test_pcell_floor_for_three_turns_holds_in_the_inverse():
    floor = inductor.pcell_min_diameter(10.0, 2.1, 3)
    assert floor == pytest.approx(150.115)
    with pytest.raises(EggstackError, match="below 150.115 um, the least inner diameter the PCell draws"):
        inductor.check_geometry(10.0, 2.1, 150.11, 3)
    target = inductor.wheeler_inductance(10.0, 2.1, floor, 3)
    assert inductor.geometry_for(target, w_um=10.0, turns=3) == (10.0, 2.1, 150.12, 3)


def test_greatest_inductance_within_the_ceiling_passes_and_just_above_fails():
    # 4 turns of w 10 um within 313 um outside end at d 220.34 um
    most = inductor.wheeler_inductance(10.0, 2.1, 220.34, 4)
    assert inductor.geometry_for(most, w_um=10.0, turns=4, outer_max_um=313.0) == (10.0, 2.1, 220.34, 4)
    with pytest.raises(EggstackError, match="is too large: the most within 313 um outside is"):
        inductor.geometry_for(most * 1.01, w_um=10.0, turns=4, outer_max_um=313.0)


@pytest.mark.parametrize("arguments, message", [
    ({"inductance_h": 200e-9}, "200 nH is too large: the most within 400 um outside is 59.73 nH, 10 turns of w 4 um"),
    ({"inductance_h": 18e-9, "outer_max_um": 150.0}, "18 nH is too large: the most within 150 um outside"),
    ({"inductance_h": 1e-9, "w_um": 10.0, "turns": 3}, "1 nH is too small: the least drawable is 2.828 nH, 3 turns"),
    ({"inductance_h": 5e-9, "outer_max_um": 20.0},
     "5 nH is out of reach: no inductor2 of w 4 to 15 um, 1 to 10 turns and s 2.1 um fits within 20 um outside"),
    ({"inductance_h": 0.7e-9, "w_um": 15.0, "outer_max_um": 200.0},
     "0.7 nH is out of reach: it falls between the ranges that inductor2 of w 15 um, 1 to 10 turns cover"),
    ({"inductance_h": 22e-9, "frequency": 20e9}, "22 nH is out of reach: every inductor2 .* past its self-resonance"),
])
def test_unreachable_inductance_fails_with_its_reason(arguments, message):
    with pytest.raises(EggstackError, match=message):
        inductor.geometry_for(**arguments)


@pytest.mark.parametrize("arguments, message", [
    ({"inductance_h": "18n"}, "inductance in H must be a positive number, got '18n'"),
    ({"inductance_h": -18e-9}, "inductance in H must be a positive number"),
    ({"inductance_h": float("nan")}, "inductance in H must be a positive number"),
    ({"inductance_h": True}, "inductance in H must be a positive number"),
    ({"inductance_h": 18e-9, "frequency": 0}, "frequency in Hz must be a positive number"),
    ({"inductance_h": 18e-9, "outer_max_um": "400u"}, "outer_max_um must be a positive number"),
    ({"inductance_h": 18e-9, "objective": "noise"}, "objective must be 'q' or 'area', got 'noise'"),
    ({"inductance_h": 18e-9, "w_um": 1.99}, "w 1.99 um is below the PCell minimum"),
    ({"inductance_h": 18e-9, "s_um": 2.09}, "s 2.09 um is below the PCell minimum"),
    ({"inductance_h": 18e-9, "turns": 2.5}, "turns must be a whole number"),
    ({"inductance_h": 18e-9, "w_um": None, "s_um": None}, "s must be a finite number"),
])
def test_garbled_request_fails(arguments, message):
    with pytest.raises(EggstackError, match=message):
        inductor.geometry_for(**arguments)
