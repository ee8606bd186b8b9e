"""Design points read from design/*.toml.

Every size is checked against the range that its kit PCell draws, so a garbled
or impossible point stops here with the file and the key named, before any
netlist or layout is written.
"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from eggstack.errors import EggstackError


@dataclass(frozen=True)
class Coil:
    w_um: float
    s_um: float
    d_um: float
    turns: int


@dataclass(frozen=True)
class Mos:
    w_um: float
    l_um: float
    fingers: int
    count: int


@dataclass(frozen=True)
class Plate:
    w_um: float
    l_um: float
    count: int


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Tank:
    path: Path
    name: str
    ports: tuple
    coil: Coil
    varactor: Mos
    coupling: Plate
    gate_bias: Resistor
    bypass: Plate


# kit PCell minimums and the ranges we allow
COIL_W_MIN_UM = 2.0
COIL_S_MIN_UM = 2.1
COIL_D_MIN_UM = 15.48
MOS_W_MIN_UM = 0.15
MOS_L_MIN_UM = 0.13
VARACTOR_L_MIN_UM = 0.5
CMIM_SIDE_MIN_UM = 1.14
CMIM_SIDE_MAX_UM = 75.0
RPPD_W_MIN_UM = 0.5
RPPD_L_MIN_UM = 0.5


def _table(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise EggstackError(path, f"missing table [{key}]")
    return value


def _number(table, section, key, path, minimum, maximum=None, integer=False):
    if key not in table:
        raise EggstackError(path, f"[{section}] has no '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise EggstackError(path, f"[{section}] {key} = {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise EggstackError(path, f"[{section}] {key} = {value!r} is not a whole number")
    if value < minimum:
        raise EggstackError(path, f"[{section}] {key} = {value} is below the minimum {minimum}")
    if maximum is not None and value > maximum:
        raise EggstackError(path, f"[{section}] {key} = {value} is above the maximum {maximum}")
    return value


def read_toml(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise EggstackError(path, "file not found") from None
    except OSError as error:
        raise EggstackError(path, f"cannot be read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise EggstackError(path, f"not valid TOML ({error})") from None


def _cell_name(cell, path):
    name = cell.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise EggstackError(path, f"[cell] name = {name!r} is not a cell name")
    return name


def load_tank(path="design/tank.toml"):
    path = Path(path)
    data = read_toml(path)
    cell = _table(data, "cell", path)
    name = _cell_name(cell, path)
    ports = cell.get("ports")
    if not isinstance(ports, list) or not all(isinstance(p, str) for p in ports):
        raise EggstackError(path, "[cell] ports is not a list of names")
    expected = ["TP", "TN", "AP", "AN", "VTUNE", "VSS"]
    if ports != expected:
        raise EggstackError(path, f"[cell] ports must be {expected}, not {ports}")

    coil = _table(data, "coil", path)
    varactor = _table(data, "varactor", path)
    coupling = _table(data, "coupling", path)
    gate_bias = _table(data, "gate_bias", path)
    bypass = _table(data, "bypass", path)

    return Tank(
        path=path,
        name=name,
        ports=tuple(ports),
        coil=Coil(
            w_um=_number(coil, "coil", "w_um", path, COIL_W_MIN_UM, 30.0),
            s_um=_number(coil, "coil", "s_um", path, COIL_S_MIN_UM, 20.0),
            d_um=_number(coil, "coil", "d_um", path, COIL_D_MIN_UM, 500.0),
            turns=_number(coil, "coil", "turns", path, 1, 10, integer=True),
        ),
        varactor=Mos(
            w_um=_number(varactor, "varactor", "w_um", path, MOS_W_MIN_UM, 1000.0),
            l_um=_number(varactor, "varactor", "l_um", path, VARACTOR_L_MIN_UM, 10.0),
            fingers=_number(varactor, "varactor", "fingers", path, 1, 200, integer=True),
            count=_number(varactor, "varactor", "count", path, 1, 64, integer=True),
        ),
        coupling=Plate(
            w_um=_number(coupling, "coupling", "w_um", path, CMIM_SIDE_MIN_UM, CMIM_SIDE_MAX_UM),
            l_um=_number(coupling, "coupling", "l_um", path, CMIM_SIDE_MIN_UM, CMIM_SIDE_MAX_UM),
            count=_number(coupling, "coupling", "count", path, 1, 64, integer=True),
        ),
        gate_bias=Resistor(
            w_um=_number(gate_bias, "gate_bias", "w_um", path, RPPD_W_MIN_UM, 10.0),
            l_um=_number(gate_bias, "gate_bias", "l_um", path, RPPD_L_MIN_UM, 500.0),
        ),
        bypass=Plate(
            w_um=_number(bypass, "bypass", "w_um", path, CMIM_SIDE_MIN_UM, CMIM_SIDE_MAX_UM),
            l_um=_number(bypass, "bypass", "l_um", path, CMIM_SIDE_MIN_UM, CMIM_SIDE_MAX_UM),
            count=_number(bypass, "bypass", "count", path, 1, 64, integer=True),
        ),
    )


# whole cell

QLMV_PORTS = ["VDD", "VSS", "RFP", "RFN", "IFIP", "IFIN", "IFQP", "IFQN", "VTUNE", "IREF", "VDDS"]

# device groups of the QLMV design point and the kind each must be
QLMV_GROUPS = {
    "lna": "nmos", "lna_cex": "cmim", "lna_block": "cmim", "lna_gate_bias": "rppd", "lg": "inductor2",
    "ls": "inductor2", "tail": "nmos", "replica": "nmos", "replica_tail": "nmos", "shift": "rppd",
    "switch": "nmos", "core": "nmos", "core_gate_cap": "cmim", "core_gate_bias": "rppd", "source_cap": "cmim",
    "coupling": "pmos", "coupling_gate_cap": "cmim", "coupling_gate_bias": "rppd", "sense": "nmos",
    "sense_gate_cap": "cmim", "sense_lag": "rppd", "sense_gate_bias": "rppd", "startup_inject": "pmos",
    "startup_charge": "pmos", "startup_bias": "pmos", "startup_cap": "cmim", "load": "pmos", "load_r": "rppd", "cmfb_pair": "nmos",
    "cmfb_mirror": "pmos", "cmfb_tail": "nmos", "cmfb_comp": "cmim", "ladder_top": "rppd",
    "ladder_gate": "rppd", "ladder_common": "rppd", "ladder_bottom": "rppd", "decouple": "cmim",
}

FINGER_MIN_UM = 0.3


@dataclass(frozen=True)
class Qlmv:
    path: Path
    name: str
    ports: tuple
    tank: Tank
    devices: dict


def _device(table, group, kind, path):
    section = group
    declared = table.get("kind")
    if declared != kind:
        raise EggstackError(path, f"[{section}] kind = {declared!r}, expected {kind!r}")
    if kind in ("nmos", "pmos"):
        entry = Mos(
            w_um=_number(table, section, "w_um", path, MOS_W_MIN_UM, 5000.0),
            l_um=_number(table, section, "l_um", path, MOS_L_MIN_UM, 50.0),
            fingers=_number(table, section, "fingers", path, 1, 1000, integer=True),
            count=_number(table, section, "count", path, 1, 64, integer=True),
        )
        finger = entry.w_um / entry.fingers
        if finger < FINGER_MIN_UM - 1e-9:
            raise EggstackError(path, f"[{section}] fingers of {finger:.3f} um are narrower than the "
                                      f"{FINGER_MIN_UM} um the PCell contacts")
        return entry
    if kind == "cmim":
        return Plate(
            w_um=_number(table, section, "w_um", path, CMIM_SIDE_MIN_UM, CMIM_SIDE_MAX_UM),
            l_um=_number(table, section, "l_um", path, CMIM_SIDE_MIN_UM, CMIM_SIDE_MAX_UM),
            count=_number(table, section, "count", path, 1, 64, integer=True),
        )
    if kind == "rppd":
        return Resistor(
            w_um=_number(table, section, "w_um", path, RPPD_W_MIN_UM, 10.0),
            l_um=_number(table, section, "l_um", path, RPPD_L_MIN_UM, 2000.0),
        )
    coil = Coil(
        w_um=_number(table, section, "w_um", path, COIL_W_MIN_UM, 30.0),
        s_um=_number(table, section, "s_um", path, COIL_S_MIN_UM, 20.0),
        d_um=_number(table, section, "d_um", path, COIL_D_MIN_UM, 500.0),
        turns=_number(table, section, "turns", path, 1, 10, integer=True),
    )
    from eggstack.inductor import check_geometry
    try:
        check_geometry(coil.w_um, coil.s_um, coil.d_um, coil.turns)
    except EggstackError as error:
        raise EggstackError(path, f"[{section}] cannot be drawn: {error.cause}") from None
    return coil


def load_qlmv(path="design/qlmv.toml", root=None):
    path = Path(path)
    data = read_toml(path)
    cell = _table(data, "cell", path)
    name = _cell_name(cell, path)
    ports = cell.get("ports")
    if ports != QLMV_PORTS:
        raise EggstackError(path, f"[cell] ports must be {QLMV_PORTS}, not {ports}")
    tank_file = cell.get("tank")
    if not isinstance(tank_file, str):
        raise EggstackError(path, "[cell] tank does not name the tank's design file")
    tank_path = Path(tank_file)
    if not tank_path.is_absolute():
        tank_path = (Path(root) if root else Path(__file__).resolve().parent.parent) / tank_path
    try:
        tank = load_tank(tank_path)
    except EggstackError as error:
        raise EggstackError(path, f"[cell] tank = {tank_file!r}: {error}") from None
    unknown = sorted(set(data) - set(QLMV_GROUPS) - {"cell"})
    if unknown:
        raise EggstackError(path, f"unknown table [{unknown[0]}]")
    entries = {}
    for group, kind in QLMV_GROUPS.items():
        entries[group] = _device(_table(data, group, path), group, kind, path)
    return Qlmv(path=path, name=name, ports=tuple(ports), tank=tank, devices=entries)
