"""Schematic netlist of the whole QLMV cell, written from design/qlmv.toml.

The tank is the cell `tank` of cells/tank.spice, used once per core; every other
subcircuit is written here. Every element is a kit device or our inductor2.
"""

import sys
from pathlib import Path

from eggstack import spice
from eggstack.design import load_qlmv
from eggstack.errors import EggstackError
from eggstack.fileio import write_atomic
from eggstack.netlist import source_name, tank_netlist, writer_main

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def um(value):
    return f"{value:g}u"


def mos(name, drain, gate, source, bulk, entry, kind):
    return (f"{name} {drain} {gate} {source} {bulk} {MODELS[kind]} w={um(entry.w_um)} l={um(entry.l_um)} "
            f"ng={entry.fingers} m={entry.count}")


def nmos(name, drain, gate, source, entry):
    return mos(name, drain, gate, source, "VSS", entry, "nmos")


def pmos(name, drain, gate, source, bulk, entry):
    return mos(name, drain, gate, source, bulk, entry, "pmos")


def cmim(name, top, bottom, entry):
    return f"{name} {top} {bottom} cap_cmim w={um(entry.w_um)} l={um(entry.l_um)} m={entry.count}"


def rppd(name, first, second, entry):
    return f"{name} {first} {second} VSS rppd w={um(entry.w_um)} l={um(entry.l_um)}"


def coil(name, first, second, entry):
    return (f"{name} {first} {second} VSS inductor2 w={um(entry.w_um)} s={um(entry.s_um)} d={um(entry.d_um)} "
            f"nr_r={entry.turns}")


def subcircuits(cell):
    d = cell.devices
    return {
        "qlmv_bias": ("VDD IREF VBL VBT VBG VCM VCP VSS", [
            "* replica of one LNA finger on M_b's unit, fed by IREF, level-shifted by two resistors",
            rppd("XRS1", "IREF", "VBL", d["shift"]),
            nmos("XMRL", "VBL", "IREF", "VBT", d["replica"]),
            rppd("XRS2", "VBT", "TR", d["shift"]),
            nmos("XMRB", "TR", "VBT", "VSS", d["replica_tail"]),
            "",
            "* ladder for VBG, VCM and VCP",
            rppd("XRL1", "VDD", "VBG", d["ladder_top"]),
            rppd("XRL2", "VBG", "VCM", d["ladder_gate"]),
            rppd("XRL3", "VCM", "VCP", d["ladder_common"]),
            rppd("XRL4", "VCP", "VSS", d["ladder_bottom"]),
            "",
            "* decoupling",
            cmim("XCD1", "VBG", "VSS", d["decouple"]),
            cmim("XCD2", "VCM", "VSS", d["decouple"]),
            cmim("XCD3", "VCP", "VSS", d["decouple"]),
            cmim("XCD4", "VBL", "VSS", d["decouple"]),
            cmim("XCD5", "VBT", "VSS", d["decouple"]),
        ]),
        "qlmv_lna": ("RFP RFN DPI DNI DPQ DNQ VBL VBT VSS", [
            "* DC blocks and gate coils",
            cmim("XCBP", "RFP", "IP", d["lna_block"]),
            cmim("XCBN", "RFN", "IN", d["lna_block"]),
            coil("XLGP", "IP", "GP", d["lg"]),
            coil("XLGN", "IN", "GN", d["lg"]),
            rppd("XRGP", "GP", "VBL", d["lna_gate_bias"]),
            rppd("XRGN", "GN", "VBL", d["lna_gate_bias"]),
            "",
            "* input pair, each side split into an I half and a Q half with their own drains,",
            "* with Cex and degeneration coils to the tail node",
            nmos("XM1I", "DPI", "GP", "SP", d["lna"]),
            nmos("XM1Q", "DPQ", "GP", "SP", d["lna"]),
            nmos("XM2I", "DNI", "GN", "SN", d["lna"]),
            nmos("XM2Q", "DNQ", "GN", "SN", d["lna"]),
            cmim("XCEP", "GP", "SP", d["lna_cex"]),
            cmim("XCEN", "GN", "SN", d["lna_cex"]),
            coil("XLSP", "SP", "T", d["ls"]),
            coil("XLSN", "SN", "T", d["ls"]),
            "",
            "* tail M_b",
            nmos("XMB", "T", "VBT", "VSS", d["tail"]),
        ]),
        "qlmv_quad": ("DP DN LOP LON OP ON VSS", [
            nmos("XM1", "OP", "LOP", "DP", d["switch"]),
            nmos("XM2", "ON", "LON", "DP", d["switch"]),
            nmos("XM3", "OP", "LON", "DN", d["switch"]),
            nmos("XM4", "ON", "LOP", "DN", d["switch"]),
        ]),
        "qlmv_core": ("TP TN SP SN VBG VCP CP CN VSS", [
            "* cross-coupled pair; sources on the mixer outputs, shorted at the LO by XCS",
            nmos("XM1", "TP", "G1", "SP", d["core"]),
            nmos("XM2", "TN", "G2", "SN", d["core"]),
            cmim("XCS", "SP", "SN", d["source_cap"]),
            "",
            "* each gate reached from the opposite tank node through a coupling PMOS and a coupler",
            pmos("XMC1", "X1", "Y1", "TN", "TN", d["coupling"]),
            pmos("XMC2", "X2", "Y2", "TP", "TP", d["coupling"]),
            cmim("XCC1", "X1", "G1", d["core_gate_cap"]),
            cmim("XCC2", "X2", "G2", d["core_gate_cap"]),
            rppd("XRB1", "G1", "VBG", d["core_gate_bias"]),
            rppd("XRB2", "G2", "VBG", d["core_gate_bias"]),
            "",
            "* coupling gates driven by the other core",
            cmim("XCY1", "CP", "Y1", d["coupling_gate_cap"]),
            cmim("XCY2", "CN", "Y2", d["coupling_gate_cap"]),
            rppd("XRY1", "Y1", "VCP", d["coupling_gate_bias"]),
            rppd("XRY2", "Y2", "VCP", d["coupling_gate_bias"]),
            "",
            "* sense pair: the other core's tank at the LO through a coupler and a lag resistor",
            nmos("XMZ1", "TP", "Z1", "SP", d["sense"]),
            nmos("XMZ2", "TN", "Z2", "SN", d["sense"]),
            cmim("XCZ1", "CN", "W1", d["sense_gate_cap"]),
            cmim("XCZ2", "CP", "W2", d["sense_gate_cap"]),
            rppd("XRZ1", "W1", "Z1", d["sense_lag"]),
            rppd("XRZ2", "W2", "Z2", d["sense_lag"]),
            rppd("XRZB1", "Z1", "VBG", d["sense_gate_bias"]),
            rppd("XRZB2", "Z2", "VBG", d["sense_gate_bias"]),
        ]),
        "qlmv_startup": ("VDDS INJECT DUMMY SUCAP BIAS VSS", [
            pmos("XMS2", "INJECT", "SUCAP", "VDDS", "VDDS", d["startup_inject"]),
            pmos("XMS1", "SUCAP", "VSS", "VDDS", "VDDS", d["startup_charge"]),
            cmim("XCS", "SUCAP", "VSS", d["startup_cap"]),
            "* held-off dummy on the other core",
            pmos("XMSD", "DUMMY", "VDDS", "VDDS", "VDDS", d["startup_inject"]),
            "",
            "* bias kick: charges the LNA gate bias while SUB charges, on a node of its own so that",
            "* the LO benches' kick of SUCAP leaves the bias alone",
            pmos("XMSB", "BIAS", "SUB", "VDDS", "VDDS", d["startup_bias"]),
            pmos("XMS3", "SUB", "VSS", "VDDS", "VDDS", d["startup_charge"]),
            cmim("XCSB", "SUB", "VSS", d["startup_cap"]),
        ]),
        "qlmv_ifload": ("VDD AP AN VCM VBT VSS", [
            "* PMOS loads and load resistors to the common-mode sense node",
            pmos("XMP1", "AP", "VC", "VDD", "VDD", d["load"]),
            pmos("XMP2", "AN", "VC", "VDD", "VDD", d["load"]),
            rppd("XRL1", "AP", "CMS", d["load_r"]),
            rppd("XRL2", "AN", "CMS", d["load_r"]),
            "",
            "* CMFB amplifier: VC rises when the sense node rises above VCM",
            nmos("XM3", "NX", "CMS", "NT", d["cmfb_pair"]),
            nmos("XM4", "VC", "VCM", "NT", d["cmfb_pair"]),
            pmos("XM5", "NX", "NX", "VDD", "VDD", d["cmfb_mirror"]),
            pmos("XM6", "VC", "NX", "VDD", "VDD", d["cmfb_mirror"]),
            nmos("XMT", "NT", "VBT", "VSS", d["cmfb_tail"]),
            cmim("XCC", "VC", "VDD", d["cmfb_comp"]),
        ]),
    }


TOP = [
    "XBIAS VDD IREF VBL VBT VBG VCM VCP VSS qlmv_bias",
    "XLNA RFP RFN DPI DNI DPQ DNQ VBL VBT VSS qlmv_lna",
    "XQUADI DPI DNI TPI TNI OIP OIN VSS qlmv_quad",
    "XQUADQ DPQ DNQ TPQ TNQ OQP OQN VSS qlmv_quad",
    "XCOREI TPI TNI OIP OIN VBG VCP TPQ TNQ VSS qlmv_core",
    "XCOREQ TPQ TNQ OQP OQN VBG VCP TNI TPI VSS qlmv_core",
    "XTANKI TPI TNI IFIP IFIN VTUNE VSS tank",
    "XTANKQ TPQ TNQ IFQP IFQN VTUNE VSS tank",
    "XSTART VDDS TPI TPQ SUCAP VBL VSS qlmv_startup",
    "XLOADI VDD IFIP IFIN VCM VBT VSS qlmv_ifload",
    "XLOADQ VDD IFQP IFQN VCM VBT VSS qlmv_ifload",
]


def qlmv_netlist(cell, source="design/qlmv.toml"):
    lines = [
        "* qlmv: stacked LNA, I and Q Gilbert mixers and GM-QVCO on one tail current",
        f"* Generated by eggstack.qlmv from {source}; edit the design file, not this netlist.",
        "* The tank subcircuit is the cell of cells/tank.spice.",
        "",
    ]
    for name, (ports, body) in subcircuits(cell).items():
        lines.append(f".subckt {name} {ports}")
        lines += body
        lines.append(f".ends {name}")
        lines.append("")
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    lines += TOP
    lines.append(f".ends {cell.name}")
    lines.append("")
    return "\n".join(lines)


def write_qlmv(design="design/qlmv.toml", out="cells/qlmv.spice"):
    write_atomic(out, qlmv_netlist(load_qlmv(design), source=source_name(design)))
    return Path(out)


def circuit(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def cell_texts(design=ROOT / "design" / "qlmv.toml", cell=ROOT / "cells" / "qlmv.spice",
               tank_cell=ROOT / "cells" / "tank.spice"):
    """The netlists of the tank and the whole cell, refused when either no longer matches its design file."""
    qlmv = load_qlmv(design)
    texts = []
    for path, expected, writer in ((Path(tank_cell), tank_netlist(qlmv.tank), "eggstack.netlist"),
                                   (Path(cell), qlmv_netlist(qlmv), "eggstack.qlmv")):
        try:
            text = path.read_text()
        except OSError as error:
            raise EggstackError(path, f"cannot be read ({error.strerror})") from None
        if circuit(text) != circuit(expected):
            raise EggstackError(path, f"does not match its design file; run python3 -m {writer}")
        texts.append(text)
    return texts


def run_bench(bench, corner, folder, expect=(), params=None, cells=None):
    """One run of a bench deck on the schematic of the whole cell."""
    cells = cell_texts() if cells is None else cells
    deck = spice.compose(bench, corner, params=params, cells=cells)
    return spice.run(deck, folder, Path(bench).stem, expect=expect)


def main(argv=None):
    return writer_main(write_qlmv, sys.argv[1:] if argv is None else argv, "design/qlmv.toml", "cells/qlmv.spice")


if __name__ == "__main__":
    sys.exit(main())
