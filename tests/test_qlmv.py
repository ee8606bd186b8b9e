import re

import pytest

from eggstack import inductor, qlmv, spice
from eggstack.design import load_qlmv
from eggstack.errors import EggstackError

from conftest import ROOT, with_values

DESIGN = ROOT / "design" / "qlmv.toml"
NETLIST = ROOT / "cells" / "qlmv.spice"
OP_BENCH = ROOT / "benches" / "op.sp"
CASES = ROOT / "tests" / "cases"

PORTS = ["VDD", "VSS", "RFP", "RFN", "IFIP", "IFIN", "IFQP", "IFQN", "VTUNE", "IREF", "VDDS"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "inductor2", "tank"}


def with_value(tmp_path, changes):
    return with_values(tmp_path, changes, design=DESIGN)


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "qlmv.toml"
    path.write_text(text.replace(old, new))
    return path


def without_table(tmp_path, name):
    """Copy of the design point with one table and its entries removed."""
    blocks = DESIGN.read_text().split("\n\n")
    kept = [block for block in blocks if f"[{name}]" not in block.splitlines()]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / "qlmv.toml"
    path.write_text("\n\n".join(kept))
    return path


def refused(path, *words):
    """Loading path fails with a message that names the file and each of words."""
    with pytest.raises(EggstackError) as caught:
        load_qlmv(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    for word in words:
        assert word in message, message
    return message


# design point refused

def test_design_point_loads():
    cell = load_qlmv(DESIGN)
    assert list(cell.ports) == PORTS
    assert cell.tank.name == "tank"


# the PCell's own floor on d for w 6 um, s 2.1 um and more than two turns
FLOOR_UM = 97.82


def coil_of(tmp_path, d_um):
    return with_value(tmp_path, {("lg", "w_um"): "6.0", ("lg", "s_um"): "2.1", ("lg", "turns"): "8",
                                 ("lg", "d_um"): repr(d_um)})


@pytest.mark.xfail(reason="d 100 um is not below the floor: the PCell draws d down to 97.82 um for w 6 um, "
                          "s 2.1 um and more than two turns, so load_qlmv rightly accepts it", strict=True)
def test_coil_below_the_pcell_floor_fails(tmp_path):
    refused(coil_of(tmp_path, 100.0), "[lg]", "cannot be drawn")


def test_coil_just_below_the_pcell_floor_fails(tmp_path):
    assert inductor.pcell_min_diameter(6.0, 2.1, 8) == pytest.approx(FLOOR_UM)
    refused(coil_of(tmp_path, round(FLOOR_UM - 0.01, 2)), "[lg] cannot be drawn", "least inner diameter")


def test_coil_at_the_pcell_floor_passes(tmp_path):
    assert load_qlmv(coil_of(tmp_path, FLOOR_UM)).devices["lg"].d_um == FLOOR_UM


@pytest.mark.parametrize("w_um, passes", [("15.89", False), ("15.9", True)])
def test_finger_width_limit(tmp_path, w_um, passes):
    path = with_value(tmp_path, {("lna", "w_um"): w_um, ("lna", "fingers"): "53"})
    if passes:
        assert load_qlmv(path).devices["lna"].w_um == float(w_um)
    else:
        refused(path, "[lna] fingers of", "narrower than the 0.3 um")


@pytest.mark.parametrize("side, passes", [("75.01", False), ("75.0", True)])
def test_cmim_side_limit(tmp_path, side, passes):
    path = with_value(tmp_path, {("lna_block", "w_um"): side})
    if passes:
        assert load_qlmv(path).devices["lna_block"].w_um == 75.0
    else:
        refused(path, "[lna_block] w_um = 75.01 is above the maximum 75")


def test_wrong_kind_fails(tmp_path):
    refused(with_value(tmp_path, {("lna", "kind"): '"pmos"'}), "[lna] kind = 'pmos', expected 'nmos'")


def test_missing_table_fails(tmp_path):
    refused(without_table(tmp_path, "ls"), "missing table [ls]")


def test_unknown_table_fails(tmp_path):
    path = edited(tmp_path, "[decouple]", "[lna_spare]\nkind = \"nmos\"\n\n[decouple]")
    refused(path, "unknown table [lna_spare]")


def test_garbled_file_fails():
    path = CASES / "qlmv_garbled.toml"
    refused(path, "not valid TOML", "line 9")


def test_garbled_value_fails(tmp_path):
    refused(with_value(tmp_path, {("ls", "turns"): "2.5"}), "[ls] turns = 2.5 is not a whole number")


def test_missing_tank_file_fails(tmp_path):
    path = with_value(tmp_path, {("cell", "tank"): '"design/nothere.toml"'})
    with pytest.raises(EggstackError, match="nothere.toml: file not found"):
        load_qlmv(path)


def test_missing_tank_file_names_the_design_file(tmp_path):
    path = with_value(tmp_path, {("cell", "tank"): '"design/nothere.toml"'})
    refused(path, "[cell] tank", "nothere.toml", "file not found")


# the writer

def elements(text):
    return [line.split() for line in qlmv.circuit(text) if not line.startswith(".")]


def model(words):
    return [word for word in words if "=" not in word][-1]


def test_netlist_matches_the_design_point():
    written = qlmv.qlmv_netlist(load_qlmv(DESIGN))
    assert qlmv.circuit(NETLIST.read_text()) == qlmv.circuit(written)


def test_cell_texts_accept_the_committed_netlists():
    tank, cell = qlmv.cell_texts()
    assert cell == NETLIST.read_text()


def test_stale_netlist_is_refused(tmp_path):
    text = NETLIST.read_text()
    stale, count = re.subn(r"^(XM1I DPI GP SP .*? l=)0\.13u", r"\g<1>0.14u", text, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "qlmv.spice"
    path.write_text(stale)
    with pytest.raises(EggstackError, match=f"{path}: does not match its design file"):
        qlmv.cell_texts(cell=path)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(EggstackError, match="nothere.spice: cannot be read"):
        qlmv.cell_texts(cell=tmp_path / "nothere.spice")


def test_netlist_has_only_kit_devices_and_own_subcircuits():
    text = NETLIST.read_text()
    own = set(re.findall(r"^\.subckt (\S+)", text, flags=re.MULTILINE))
    lines = elements(text)
    assert lines
    assert not [words for words in lines if words[0][0].upper() in "RCLVIEGFHB"]
    assert all(words[0].startswith("X") for words in lines)
    assert {model(words) for words in lines} <= KIT_DEVICES | own


def test_top_ports_and_nets():
    text = NETLIST.read_text()
    top = re.search(r"^\.subckt qlmv ([^\n]*)$(.*?)^\.ends qlmv$", text, flags=re.MULTILINE | re.DOTALL)
    assert top.group(1).split() == PORTS
    nets = {word for words in elements(top.group(2)) for word in words[1:-1]}
    assert "SUCAP" in nets


# the DC bench

def margins(bench):
    return re.findall(r'^echo "(margin_\w+) = ', bench.read_text(), flags=re.MULTILINE)


def test_op_bench_prints_every_figure_at_tt(tmp_path):
    figures = ["idd_ma", "if_re_i_min_ohm", "if_re_q_min_ohm"] + margins(OP_BENCH)
    assert len(figures) == 8
    result = qlmv.run_bench(OP_BENCH, spice.corner("tt"), tmp_path, expect=figures + ["v_vbl", "v_iref"])
    print({name: result.figures[name] for name in figures + ["v_vbl", "v_iref"]})
    assert 2.0 <= result.figures["idd_ma"] <= 2.5
    assert result.figures["if_re_i_min_ohm"] > 0
    assert result.figures["if_re_q_min_ohm"] > 0

    # IREF flows from the pin through the shift rppd XRS1 into VBL; by hand that rppd is the kit's
    # typical 260 ohm per square over its length plus 35 ohm um at each head
    width, length = (float(value) for value in re.search(r"^XRS1 IREF VBL VSS rppd w=([\d.]+)u l=([\d.]+)u",
                                                          NETLIST.read_text(), flags=re.MULTILINE).groups())
    shift_ohm = 260.0 * length / (width + 0.006) + 2 * 35.0 / width
    drop = result.figures["v_iref"] - result.figures["v_vbl"]
    assert drop == pytest.approx(20e-6 * shift_ohm, rel=0.05)
    assert result.figures["v_iref"] < 1.2


def test_op_bench_without_a_margin_fails(tmp_path):
    lines = OP_BENCH.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith('echo "margin_lna_mv')]
    assert len(kept) == len(lines) - 1
    bench = tmp_path / "op.sp"
    bench.write_text("".join(kept))
    with pytest.raises(EggstackError, match="no figure printed for margin_lna_mv"):
        qlmv.run_bench(bench, spice.corner("tt"), tmp_path / "run", expect=["idd_ma"] + margins(OP_BENCH))
