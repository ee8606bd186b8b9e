"""Specification files read from specs/*.toml.

A specification file holds the targets of the cell: the RF, LO and IF
frequencies, the match band, the source impedance, the supply, the specified IF
load, the headroom bound, the current budget, the rules of the start point
([hand]) and the search bounds ([bounds]). Its key `limits` names the limits
file, relative to the project root, that the cell is held to.

Every key is declared once in KEYS with its unit and allowed range, so adding a
key to [hand] or [bounds] is one line. A value of the wrong type or out of its
range, an unknown key, and targets that contradict each other or the limits
file stop here with the file and the key named. The module reads no frequency of
its own: the band and the tuning range come from the two files. It writes
nothing.
"""

import difflib
import math
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType

from eggstack import spice
from eggstack.design import MOS_L_MIN_UM, read_toml
from eggstack.errors import EggstackError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "l1_lowif.toml"
KIT = "ihp-sg13g2"

# how far the IF may be from RF - LO
IF_TOLERANCE_HZ = 1e3

# unit: (factor to SI, SI unit)
UNITS = {
    "Hz": (1.0, "Hz"), "kHz": (1e3, "Hz"), "MHz": (1e6, "Hz"), "GHz": (1e9, "Hz"),
    "A": (1.0, "A"), "mA": (1e-3, "A"), "uA": (1e-6, "A"),
    "V": (1.0, "V"),
    "ohm": (1.0, "ohm"), "kohm": (1e3, "ohm"),
    "pF": (1e-12, "F"),
    "um": (1e-6, "m"),
    "S/A": (1.0, "S/A"),
    "1": (1.0, "1"),
    "dB": (1.0, "dB"),
    "deg": (1.0, "deg"),
}


@dataclass(frozen=True)
class Key:
    """One key of a specification file and the values it allows.

    The range is least to greatest, both included, except that least is
    excluded when `above` is true. A key of [bounds] is a pair [least, greatest]
    whose two numbers must each lie in the range.
    """

    table: str
    key: str
    unit: str
    least: float
    greatest: float
    whole: bool = False
    above: bool = False


# greatest of a range that has no natural one
BIG = 1e6

KEYS = (
    # table, key, unit, least, greatest
    Key("band", "rf_mhz", "MHz", 0, BIG, above=True),
    Key("band", "lo_mhz", "MHz", 0, BIG, above=True),
    Key("band", "if_mhz", "MHz", 0, BIG, above=True),
    Key("band", "match_low_mhz", "MHz", 0, BIG, above=True),
    Key("band", "match_high_mhz", "MHz", 0, BIG, above=True),
    Key("source", "differential_ohm", "ohm", 0, BIG, above=True),
    Key("supply", "vdd", "V", 0, 1.5, above=True),
    Key("if_load", "c_per_side_pf", "pF", 0, BIG),
    Key("if_load", "r_across_kohm", "kohm", 0, BIG, above=True),
    Key("headroom", "lna_mixer_max_v", "V", 0, 1.5, above=True),
    Key("budget", "tail_ma", "mA", 0, 100, above=True),
    Key("budget", "bias_ma", "mA", 0, 100),
    Key("budget", "cmfb_ma", "mA", 0, 100),
    Key("budget", "iref_ua", "uA", 0, 10000, above=True),
    # rules of the start point
    Key("hand", "input_q", "1", 0, 100, above=True),
    Key("hand", "lna_gm_over_id", "S/A", 0, 40, above=True),
    Key("hand", "a_node_pf", "pF", 0, 1000, above=True),
    Key("hand", "gate_bias_offset_v", "V", -1.5, 1.5),
    Key("hand", "switch_drop_v", "V", 0, 1.5),
    Key("hand", "load_vsd_v", "V", 0, 1.5),
    Key("hand", "if_load_ohm", "ohm", 0, BIG, above=True),
    Key("hand", "core_loop_gain", "1", 0, 100, above=True),
    Key("hand", "core_gm_over_id", "S/A", 0, 40, above=True),
    Key("hand", "gate_corner_mhz", "MHz", 0, BIG, above=True),
    Key("hand", "coupling_ratio", "1", 0, 10, above=True),
    Key("hand", "margin_tail_v", "V", 0, 1.5),
    Key("hand", "margin_lna_v", "V", 0, 1.5),
    Key("hand", "margin_load_v", "V", 0, 1.5),
    Key("hand", "tail_v", "V", 0, 1.5, above=True),
    Key("hand", "load_l_um", "um", MOS_L_MIN_UM, 100),
    Key("hand", "coupling_bias_v", "V", 0, 1.5),
    Key("hand", "lo_peak_v", "V", 0, 1.5, above=True),
    Key("hand", "tank_margin", "1", 0, 0.5),
    Key("hand", "commutation_loss_db", "dB", 0, 20),
    Key("hand", "core_coupler_ratio", "1", 0, 100, above=True),
    Key("hand", "coupling_coupler_ratio", "1", 0, 100, above=True),
    Key("hand", "coupling_gate_bias_kohm", "kohm", 0, BIG, above=True),
    Key("hand", "lna_gate_bias_kohm", "kohm", 0, BIG, above=True),
    Key("hand", "block_x_over_rs", "1", 0, 100, above=True),
    Key("hand", "sense_coupler_ratio", "1", 0, 100, above=True),
    Key("hand", "sense_gate_bias_kohm", "kohm", 0, BIG, above=True),
    Key("hand", "sense_lag_deg", "deg", 0, 90, above=True),
    Key("hand", "sense_amplitude_ratio", "1", 1, 100, above=True),
    # search bounds: [least, greatest]
    Key("bounds", "lna_w_um", "um", 0, 10000, above=True),
    Key("bounds", "cex_pf", "pF", 0, 100),
    Key("bounds", "lg_turns", "1", 1, 10, whole=True),
    Key("bounds", "ls_turns", "1", 1, 10, whole=True),
    Key("bounds", "switch_w_um", "um", 0, 10000, above=True),
    Key("bounds", "core_w_um", "um", 0, 10000, above=True),
    Key("bounds", "coupling_w_um", "um", 0, 10000, above=True),
    Key("bounds", "sense_w_um", "um", 0, 10000, above=True),
    Key("bounds", "varactor_units", "1", 1, 64, whole=True),
    Key("bounds", "a_bypass_pf", "pF", 0, 1000, above=True),
    Key("bounds", "load_r_kohm", "kohm", 0, BIG, above=True),
    Key("bounds", "load_l_um", "um", MOS_L_MIN_UM, 100),
    Key("bounds", "gate_bias_offset_v", "V", -1.5, 1.5),
    Key("bounds", "coupling_bias_v", "V", 0, 1.5),
    Key("bounds", "mirror_ratio", "1", 0, 10000, above=True),
)

PAIRS = ("bounds",)
TABLES = tuple(dict.fromkeys(key.table for key in KEYS))
TOP_KEYS = ("limits",)


@dataclass(frozen=True)
class Row:
    """One [[spec]] row of the limits file."""

    name: str
    figure: str
    unit: str
    min: float
    max: float
    at: object
    about: str


@dataclass(frozen=True)
class Spec:
    """The targets of a specification file, in SI units, with its [hand] and [bounds] in file units."""

    path: Path
    limits_path: Path
    limits: dict = field(repr=False)
    rf_hz: float
    lo_hz: float
    if_hz: float
    match_band_hz: tuple
    source_ohm: float
    vdd: float
    if_load_c_f: float
    if_load_r_across_ohm: float
    headroom_v: float
    tail_a: float
    bias_a: float
    cmfb_a: float
    iref_a: float
    hand: object
    bounds: object

    @property
    def supply_a(self):
        """The current budget drawn from the supply: tail, bias, CMFB and reference."""
        return self.tail_a + self.bias_a + self.cmfb_a

    @property
    def lscales(self):
        return lscales(self)

    def limit(self, name):
        return limit(self, name)


def _show(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(_show(item) for item in value) + "]"
    if isinstance(value, dict):
        return "a table"
    return repr(value)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _amount(value, unit):
    return f"{value:g}" if unit == "1" else f"{value:g} {unit}"


def _check_number(value, key, where):
    """The fault of one number against its declaration, or None."""
    if not _is_number(value):
        return f"{where} is not a number"
    if isinstance(value, float) and not math.isfinite(value):
        return f"{where} is not a finite number"
    if key.whole and not isinstance(value, int):
        return f"{where} is not a whole number"
    if key.above and value <= key.least:
        return f"{where} is not above the minimum {_amount(key.least, key.unit)}"
    if value < key.least:
        return f"{where} is below the minimum {_amount(key.least, key.unit)}"
    if value > key.greatest:
        return f"{where} is above the maximum {_amount(key.greatest, key.unit)}"
    return None


def _typed(value, key):
    return value if key.whole else float(value)


def _read_value(table, key, path):
    if key.key not in table:
        raise EggstackError(path, f"[{key.table}] has no '{key.key}'")
    value = table[key.key]
    where = f"[{key.table}] {key.key} = {_show(value)}"
    if key.table not in PAIRS:
        fault = _check_number(value, key, where)
        if fault:
            raise EggstackError(path, fault)
        return _typed(value, key)
    if not isinstance(value, list) or len(value) != 2 or not all(_is_number(item) for item in value):
        raise EggstackError(path, f"{where} is not two numbers [least, greatest]")
    for item in value:
        fault = _check_number(item, key, f"{where}: {_show(item)}")
        if fault:
            raise EggstackError(path, fault)
    least, greatest = value
    if not least < greatest:
        raise EggstackError(path, f"{where}: the least {least} is not below the greatest {greatest}")
    return (_typed(least, key), _typed(greatest, key))


def _check_names(data, path):
    """Refuse unknown tables and keys, so that a typo does not pass silently."""
    for name, value in data.items():
        if name in TOP_KEYS:
            continue
        if name not in TABLES:
            kind = f"table [{name}]" if isinstance(value, dict) else f"key '{name}'"
            raise EggstackError(path, f"unknown {kind}{_guess(name, TABLES + TOP_KEYS)}")
    for table in TABLES:
        value = data.get(table)
        if value is None:
            raise EggstackError(path, f"missing table [{table}]")
        if not isinstance(value, dict):
            raise EggstackError(path, f"{table} = {_show(value)} is not a table [{table}]")
        known = tuple(key.key for key in KEYS if key.table == table)
        for name in value:
            if name not in known:
                raise EggstackError(path, f"[{table}] {name} is not a known key{_guess(name, known)}")


def _guess(name, known):
    close = difflib.get_close_matches(name, known, n=1)
    return f" (did you mean '{close[0]}'?)" if close else ""


def _si(value, unit):
    return value * UNITS[unit][0]


def _rows(limits):
    """The [[spec]] rows of the limits file by name; the first of a name counts."""
    entries = limits.get("spec")
    rows = {}
    for entry in entries if isinstance(entries, list) else []:
        if isinstance(entry, dict) and isinstance(entry.get("name"), str):
            rows.setdefault(entry["name"], entry)
    return rows


def _row(limits, limits_path, name):
    """The row named name, or the reason it cannot be had."""
    entry = _rows(limits).get(name)
    if entry is None:
        raise ValueError(f"the limits file {limits_path} has no [[spec]] row named {name!r}")
    for bound in ("min", "max"):
        if bound in entry and not _is_number(entry[bound]):
            raise ValueError(f"row {name!r} of {limits_path} has {bound} = {_show(entry[bound])}, not a number")
    if "min" not in entry and "max" not in entry:
        raise ValueError(f"row {name!r} of {limits_path} has neither min nor max")
    unit = entry.get("unit")
    if not isinstance(unit, str):
        raise ValueError(f"row {name!r} of {limits_path} has no unit")
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise ValueError(f"row {name!r} of {limits_path} has at = {_show(at)}, not a table")
    return Row(
        name=name,
        figure=entry.get("figure"),
        unit=unit,
        min=float(entry["min"]) if "min" in entry else None,
        max=float(entry["max"]) if "max" in entry else None,
        at=MappingProxyType(dict(at)),
        about=entry.get("about"),
    )


def limit(spec, name):
    """The [[spec]] row of the limits file named name."""
    try:
        return _row(spec.limits, spec.limits_path, name)
    except ValueError as error:
        raise EggstackError(spec.path, str(error)) from None


def lscales(spec):
    """The inductance scales of the lo_low row's at table."""
    row = limit(spec, "lo_low")
    values = row.at.get("lscale")
    if (not isinstance(values, list) or not values
            or not all(_is_number(value) and value > 0 for value in values)):
        raise EggstackError(spec.path, f"row 'lo_low' of {spec.limits_path} has at.lscale = "
                                       f"{_show(values) if values is not None else 'nothing'}, "
                                       f"not a list of positive numbers")
    return tuple(float(value) for value in values)


def _bound_si(limits, limits_path, name, bound, dimension):
    """A row's min or max in SI units, checked to be of the given dimension."""
    row = _row(limits, limits_path, name)
    value = getattr(row, bound)
    if value is None:
        raise ValueError(f"row {name!r} of {limits_path} has no {bound}")
    if UNITS.get(row.unit, (None, None))[1] != dimension:
        raise ValueError(f"row {name!r} of {limits_path} has unit {row.unit!r}, not one of "
                         f"{', '.join(unit for unit, (_, si) in UNITS.items() if si == dimension)}")
    return _si(value, row.unit), row


def _read_limits(data, path):
    raw = data.get("limits")
    if raw is None:
        raise EggstackError(path, "has no 'limits' (the limits file, relative to the project root)")
    if not isinstance(raw, str) or not raw.strip():
        raise EggstackError(path, f"limits = {_show(raw)} is not a path")
    limits_path = (ROOT / raw).resolve()
    try:
        limits = read_toml(limits_path)
    except EggstackError as error:
        raise EggstackError(path, f"limits = {raw!r}: {limits_path}: {error.cause}") from None
    return limits_path, limits


def load_spec(path=SPEC):
    """Read and check a specification file and the limits file it names."""
    path = Path(path)
    data = read_toml(path)
    _check_names(data, path)
    values = {}
    for key in KEYS:
        values[key.table, key.key] = _read_value(data[key.table], key, path)
    limits_path, limits = _read_limits(data, path)

    def number(table, name):
        key = next(key for key in KEYS if key.table == table and key.key == name)
        return _si(values[table, name], key.unit)

    spec = Spec(
        path=path,
        limits_path=limits_path,
        limits=limits,
        rf_hz=number("band", "rf_mhz"),
        lo_hz=number("band", "lo_mhz"),
        if_hz=number("band", "if_mhz"),
        match_band_hz=(number("band", "match_low_mhz"), number("band", "match_high_mhz")),
        source_ohm=number("source", "differential_ohm"),
        vdd=number("supply", "vdd"),
        if_load_c_f=number("if_load", "c_per_side_pf"),
        if_load_r_across_ohm=number("if_load", "r_across_kohm"),
        headroom_v=number("headroom", "lna_mixer_max_v"),
        tail_a=number("budget", "tail_ma"),
        bias_a=number("budget", "bias_ma"),
        cmfb_a=number("budget", "cmfb_ma"),
        iref_a=number("budget", "iref_ua"),
        hand=MappingProxyType({key.key: values[key.table, key.key] for key in KEYS if key.table == "hand"}),
        bounds=MappingProxyType({key.key: values[key.table, key.key] for key in KEYS if key.table == "bounds"}),
    )
    try:
        _check_targets(spec, values)
    except ValueError as error:
        raise EggstackError(path, str(error)) from None
    return spec


def _check_targets(spec, values):
    """Targets that contradict each other or the limits file; raises ValueError with the cause."""
    limits, limits_path = spec.limits, spec.limits_path

    kit = limits.get("kit")
    if kit != KIT:
        raise ValueError(f"the limits file {limits_path} has kit = {_show(kit)}; eggstack sizes for {KIT!r}")

    try:
        corners = spice.corners(limits_path)
    except EggstackError as error:
        raise ValueError(f"the limits file {limits_path}: {error.cause}") from None
    differ = [corner for corner in corners if not math.isclose(corner.vdd, spec.vdd, rel_tol=0, abs_tol=1e-9)]
    if differ:
        named = ", ".join(f"{corner.name} ({corner.vdd:g} V)" for corner in differ)
        raise ValueError(f"[supply] vdd = {values['supply', 'vdd']} differs from the vdd of corner {named} "
                         f"in {limits_path}")

    lowest, low_row = _bound_si(limits, limits_path, "lo_low", "max", "Hz")
    highest, high_row = _bound_si(limits, limits_path, "lo_high", "min", "Hz")
    if not lowest <= spec.lo_hz <= highest:
        raise ValueError(f"[band] lo_mhz = {values['band', 'lo_mhz']} is outside the tuning range that the rows "
                         f"lo_low (max {low_row.max:.10g} {low_row.unit}) and lo_high (min {high_row.min:.10g} "
                         f"{high_row.unit}) of {limits_path} demand")

    off = spec.if_hz - (spec.rf_hz - spec.lo_hz)
    if abs(off) > IF_TOLERANCE_HZ:
        raise ValueError(f"[band] if_mhz = {values['band', 'if_mhz']} is not rf_mhz - lo_mhz = "
                         f"{(spec.rf_hz - spec.lo_hz) / 1e6:.6f} MHz: off by {off / 1e3:+.3f} kHz, more than "
                         f"{IF_TOLERANCE_HZ / 1e3:g} kHz")

    low, high = spec.match_band_hz
    if not low < high or not low <= spec.rf_hz <= high:
        raise ValueError(f"[band] match_low_mhz = {values['band', 'match_low_mhz']} to match_high_mhz = "
                         f"{values['band', 'match_high_mhz']} is not a band that contains rf_mhz = "
                         f"{values['band', 'rf_mhz']}")

    if not spec.headroom_v < spec.vdd:
        raise ValueError(f"[headroom] lna_mixer_max_v = {values['headroom', 'lna_mixer_max_v']} is not below "
                         f"[supply] vdd = {values['supply', 'vdd']}")

    if not spec.iref_a <= spec.bias_a:
        raise ValueError(f"[budget] iref_ua = {values['budget', 'iref_ua']} does not fit in bias_ma = "
                         f"{values['budget', 'bias_ma']}, which holds the reference branch")

    supply_max, supply_row = _bound_si(limits, limits_path, "supply_current", "max", "A")
    if not spec.supply_a < supply_max:
        used = spec.supply_a / UNITS[supply_row.unit][0]
        raise ValueError(f"[budget] tail_ma + bias_ma + cmfb_ma = {used:.6g} {supply_row.unit} is not "
                         f"below the max {supply_row.max:.10g} {supply_row.unit} of row 'supply_current' "
                         f"of {limits_path}")
