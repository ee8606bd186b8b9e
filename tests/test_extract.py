import json
import re

import pytest

from eggstack import extract, inductor
from eggstack.errors import EggstackError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
COIL_CASE = CASES / "extract_coil_n3.gds.txt"

# terminals of the three-turn case (w 4u, s 2.1u, d 72u) at its origin
CASE_COIL = extract.Coil("XL1", extract.Terminal("P", -12.865, 0.0), extract.Terminal("M", 12.865, 0.0),
                         4.0, 2.1, 72.0, 3)
SPIRAL_UM2 = 3367.71845


def case_coil(**changes):
    fields = dict(name=CASE_COIL.name, p=CASE_COIL.p, m=CASE_COIL.m, w_um=4.0, s_um=2.1, d_um=72.0, turns=3)
    fields.update(changes)
    return extract.Coil(**fields)


def with_extra_topmetal2(tmp_path, height_um):
    """The case with a TopMetal2 tab on the left side of the outer turn, which belongs to P's half."""
    top = round((70 + height_um) * 1000)
    tab = (f"BOUNDARY \nLAYER 134 \nDATATYPE 0 \nXY -60000: 70000\n-52000: 70000\n-52000: {top}\n"
           f"-60000: {top}\n-60000: 70000\nENDEL \n\n")
    text = COIL_CASE.read_text().replace("ENDSTR", tab + "ENDSTR", 1)
    path = tmp_path / "tab.gds.txt"
    path.write_text(text)
    return path


# cutting the spiral

@pytest.fixture(scope="module")
def cut_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cut")
    record, _ = extract.cut_layout(COIL_CASE, "coil", [CASE_COIL], folder)
    return record, folder


def test_cut_splits_the_spiral_at_its_midpoint(cut_case):
    record, folder = cut_case
    coil = record["coils"][0]
    xs = [x for x, _ in coil["cut_um"]]
    ys = [y for _, y in coil["cut_um"]]
    assert min(xs) == pytest.approx(-1.05) and max(xs) == pytest.approx(1.05)
    assert min(ys) == pytest.approx(130.44) and max(ys) == pytest.approx(134.44)
    areas = [coil["halves"][side]["area_um2"] for side in ("p", "m")]
    assert sum(areas) == pytest.approx(SPIRAL_UM2 - 2.1 * 4.0, abs=0.01)
    assert coil["balance"] < 1e-3
    assert coil["halves"]["p"]["label_um"][0] < 0 < coil["halves"]["m"]["label_um"][0]
    assert (folder / "cut.gds").is_file() and (folder / "alone.gds").is_file()


def test_cut_follows_the_terminals_in_either_order(cut_case, tmp_path):
    swapped = case_coil(p=CASE_COIL.m, m=CASE_COIL.p)
    first, _ = cut_case
    second, _ = extract.cut_layout(COIL_CASE, "coil", [swapped], tmp_path)
    one, two = first["coils"][0], second["coils"][0]
    assert one["cut_um"] == two["cut_um"]
    assert one["halves"]["p"]["label_um"] == two["halves"]["m"]["label_um"]
    assert one["halves"]["p"]["area_um2"] == pytest.approx(two["halves"]["m"]["area_um2"])


def test_cut_picks_the_same_crossing_upside_down(cut_case, tmp_path):
    flipped = re.sub(r"(-?\d+): (-?\d+)$", lambda m: f"{m.group(1)}: {-int(m.group(2))}",
                     COIL_CASE.read_text(), flags=re.M)
    path = tmp_path / "flipped.gds.txt"
    path.write_text(flipped)
    upright, _ = cut_case
    record, _ = extract.cut_layout(path, "coil", [CASE_COIL], tmp_path / "cut")
    ys = sorted(y for _, y in record["coils"][0]["cut_um"])
    assert ys[0] == pytest.approx(-134.44) and ys[-1] == pytest.approx(-130.44)
    assert record["coils"][0]["balance"] == pytest.approx(upright["coils"][0]["balance"], abs=1e-6)


def test_cut_takes_halves_just_inside_the_balance_limit(tmp_path):
    # 158 um2 more on one half is an imbalance of 4.5 %
    record, _ = extract.cut_layout(with_extra_topmetal2(tmp_path, 19.8), "coil", [CASE_COIL], tmp_path / "cut")
    assert 0.04 < record["coils"][0]["balance"] < 0.05


def test_cut_refuses_halves_just_past_the_balance_limit(tmp_path):
    # 196 um2 more on one half is an imbalance of 5.5 %
    with pytest.raises(EggstackError, match="tab.gds.txt: XL1: the most even cut leaves"):
        extract.cut_layout(with_extra_topmetal2(tmp_path, 24.5), "coil", [CASE_COIL], tmp_path / "cut")


def test_cut_needs_a_marker_at_the_terminals(tmp_path):
    away = case_coil(p=extract.Terminal("P", 400.0, 0.0), m=extract.Terminal("M", 420.0, 0.0))
    with pytest.raises(EggstackError, match="0 IND markers"):
        extract.cut_layout(COIL_CASE, "coil", [away], tmp_path)


def test_cut_needs_the_cell(tmp_path):
    with pytest.raises(EggstackError, match="has no top cell tank"):
        extract.cut_layout(COIL_CASE, "tank", [CASE_COIL], tmp_path)


def test_magic_keeps_the_halves_apart(cut_case, tmp_path):
    _, folder = cut_case
    path, ext, _ = extract.run_magic(folder / "cut.gds", "coil", "c", tmp_path / "magic")
    netlist = extract.read_magic_netlist(path, "coil")
    substrate, groups = extract.aliases(ext, path)
    ground = groups.get(substrate, {substrate}) | {substrate.rstrip("!")}
    to_ground = {c.nodes[0] for c in netlist.capacitors if c.nodes[1] in ground}
    assert {"P", "M"} <= to_ground
    assert any(set(c.nodes) == {"P", "M"} for c in netlist.capacitors)
    assert netlist.devices == []


# the netlist writer

def case_inputs(resistance=False):
    coils = extract.read_sidecar(CASES / "extract_sidecar.json", "coil")
    ports, inductors = extract.read_schematic(CASES / "extract_schematic.spice", "coil")
    coils = extract.check_coils(coils, inductors, CASES / "extract_sidecar.json", CASES / "extract_schematic.spice")
    capacitance = extract.read_magic_netlist(CASES / "extract_magic_c.spice", "coil")
    groups = extract.aliases((CASES / "extract_magic_c.ext.txt").read_text(), CASES / "extract_magic_c.ext.txt")
    alone = extract.read_magic_netlist(CASES / "extract_alone.spice", "coil")
    halves, _ = extract.own_capacitance(alone, (CASES / "extract_alone.ext.txt").read_text(), coils)
    rc = extract.read_magic_netlist(CASES / "extract_magic_rc.spice", "coil") if resistance else None
    networks = extract.substrate_networks(coils)
    sources = {"gds": "case.gds", "sidecar": "case.json", "schematic": "case.spice"}
    return ["coil", ports, coils, capacitance, rc, groups, halves, networks, sources]


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] not in "*."}


def test_writer_keeps_the_schematic_ports_and_the_coil():
    text, _ = extract.assemble(*case_inputs())
    assert ".subckt coil P M VSS" in text.splitlines()
    assert "XL1 P M VSS inductor2 w=10u s=2.1u d=176u nr_r=4 oxide=0" in text.splitlines()
    found = elements(text)
    assert found["X0"][1:4] == ["P", "a_n4330_514_", "cap_cmim"]
    assert found["X1"][1:5] == ["VSS", "a_n4330_514_", "VSS", "rppd"]


def test_writer_returns_each_half_through_the_substrate_network():
    text, wiring = extract.assemble(*case_inputs())
    found = elements(text)
    ohms, farads = inductor.substrate_network(10.0, 2.1, 176.0, 4)
    assert found["Chalf_XL1_p"][1:] == ["P", "XL1_sub_p", "50.5687f"]
    assert found["Chalf_XL1_m"][1:] == ["M", "XL1_sub_m", "52.1822f"]
    assert float(found["Rsub_XL1_p"][3]) == pytest.approx(ohms, rel=1e-5)
    assert extract.spice_number(found["Csub_XL1_m"][3]) == pytest.approx(farads, rel=1e-5)
    assert found["Rsub_XL1_p"][1:3] == ["XL1_sub_p", "VSS"]

    # what is left of each coil net's capacitor to VSS
    left = {tuple(words[1:3]): extract.spice_number(words[3]) for name, words in found.items() if name.startswith("Cw")}
    assert left["P", "VSS"] == pytest.approx((50.7 - 50.5687) * 1e-15, rel=1e-6)
    assert left["M", "VSS"] == pytest.approx((52.3134 - 52.1822) * 1e-15, rel=1e-6)
    assert left["M", "P"] == pytest.approx(13.1699e-15)
    assert wiring == pytest.approx((13.1699 + 0.1313 + 0.1312 + 28.1437 + 3.69648) * 1e-15, rel=1e-4)


def test_writer_spreads_capacitance_over_resistance_pieces():
    text, wiring = extract.assemble(*case_inputs(resistance=True))
    found = elements(text)
    assert "Magic RC extraction" in text
    assert found["Rw0"][1:] == ["a_n4330_514___t0", "a_n4330_514___n0", "7.33116"]
    pieces = {name: words for name, words in found.items()
              if name.startswith("Cw") and "VSS" in words and any(w.startswith("a_n4330_514") for w in words)}
    assert sum(extract.spice_number(words[3]) for words in pieces.values()) == pytest.approx(28.1437e-15, rel=1e-6)
    assert len(pieces) == 3
    assert wiring == pytest.approx((13.1699 + 0.1313 + 0.1312 + 28.1437 + 3.69648) * 1e-15, rel=1e-4)


def test_writer_refuses_joined_ports():
    inputs = case_inputs()
    substrate, groups = extract.aliases('substrate "sub!" 0 0\nequiv "sub!" "VSS"\nequiv "P" "sub!"\n', "joined.ext")
    inputs[5] = (substrate, groups)
    with pytest.raises(EggstackError, match="Magic joins the nets P and VSS into one"):
        extract.assemble(*inputs)


def test_writer_refuses_a_half_larger_than_its_net():
    inputs = case_inputs()
    inputs[6] = dict(inputs[6])
    inputs[6]["XL1", "p"] = 52e-15
    with pytest.raises(EggstackError, match="P holds 50.7 fF to VSS, less than the 52 fF"):
        extract.assemble(*inputs)


def test_garbled_magic_output_fails():
    with pytest.raises(EggstackError, match=r"extract_magic_garbled.spice: line 8: 'C2 M sub' has no value"):
        extract.read_magic_netlist(CASES / "extract_magic_garbled.spice", "coil")


def test_magic_output_of_another_cell_fails():
    with pytest.raises(EggstackError, match="holds the subcircuit coil, not tank"):
        extract.read_magic_netlist(CASES / "extract_magic_c.spice", "tank")


# inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(EggstackError, match=r"nothere.gds: file not found"):
        extract.extract("coil", tmp_path / "nothere.gds", CASES / "extract_sidecar.json",
                        CASES / "extract_schematic.spice", tmp_path / "out.spice", tmp_path / "run")
    assert not (tmp_path / "out.spice").exists()


def test_missing_sidecar_fails(tmp_path):
    with pytest.raises(EggstackError, match=r"nothere.json: file not found"):
        extract.extract("coil", COIL_CASE, tmp_path / "nothere.json",
                        CASES / "extract_schematic.spice", tmp_path / "out.spice", tmp_path / "run")
    assert not (tmp_path / "out.spice").exists()


def test_garbled_sidecar_fails():
    with pytest.raises(EggstackError, match="extract_sidecar_garbled.json: coil XL1 has a terminal without a net"):
        extract.read_sidecar(CASES / "extract_sidecar_garbled.json", "coil")


def test_sidecar_of_another_size_fails(tmp_path):
    data = json.loads((CASES / "extract_sidecar.json").read_text())
    data["coils"][0]["params"]["d"] = "170u"
    path = tmp_path / "sidecar.json"
    path.write_text(json.dumps(data))
    coils = extract.read_sidecar(path, "coil")
    ports, inductors = extract.read_schematic(CASES / "extract_schematic.spice", "coil")
    with pytest.raises(EggstackError, match="XL1 has d = 0.00017, but .* has 0.000176"):
        extract.check_coils(coils, inductors, path, CASES / "extract_schematic.spice")


# coil Q against the model

def test_extracted_q_agrees_with_the_model(tmp_path):
    text, _ = extract.assemble(*case_inputs())
    coil = case_inputs()[2][0]
    extracted_q, model_q, _ = extract.coil_q(coil, text, tmp_path)
    assert extract.q_agree(extracted_q, model_q)
    assert model_q == pytest.approx(inductor.quality_factor(10.0, 2.1, 176.0, 4), rel=0.01)


def test_extracted_q_without_substrate_network_disagrees(tmp_path):
    text, _ = extract.assemble(*case_inputs())
    coil = case_inputs()[2][0]
    lines = [line for line in text.splitlines() if not line.startswith(("Rsub_", "Csub_"))]
    grounded = "\n".join(line.replace("XL1_sub_p", "VSS").replace("XL1_sub_m", "VSS") for line in lines)
    extracted_q, model_q, _ = extract.coil_q(coil, grounded, tmp_path)
    assert not extract.q_agree(extracted_q, model_q)
    assert extracted_q > model_q


@pytest.mark.parametrize("extracted, model, agree", [
    (1.0299, 1.0, True), (1.0301, 1.0, False), (0.9701, 1.0, True), (0.9699, 1.0, False)])
def test_q_tolerance_on_both_sides(extracted, model, agree):
    assert extract.q_agree(extracted, model, tolerance=0.03) is agree


def test_coil_branch_needs_the_spiral_capacitance():
    text, _ = extract.assemble(*case_inputs())
    coil = case_inputs()[2][0]
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("Chalf_XL1_p"))
    with pytest.raises(EggstackError, match="no spiral capacitance Chalf_XL1_p on P"):
        extract.coil_branch(stripped, coil)


def q_row(name, extracted_q, model_q):
    return {"name": name, "q_extracted": extracted_q, "q_model": model_q,
            "q_agree": extract.q_agree(extracted_q, model_q)}


def test_judge_q_fails_on_the_coil_just_past_the_tolerance_in_either_place():
    good, off = q_row("XLP", 8.27, 8.27), q_row("XLN", 8.27 * 1.031, 8.27)
    for rows in ([good, off], [off, good]):
        with pytest.raises(EggstackError, match="XLN 8.526 against 8.27; the netlist was not written"):
            extract.judge_q(rows, "tank.spice")


def test_judge_q_passes_just_inside_the_tolerance():
    extract.judge_q([q_row("XLP", 8.27 * 1.029, 8.27), q_row("XLN", 8.27 * 0.971, 8.27)], "tank.spice")
