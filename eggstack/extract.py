"""Own extracted netlist of a cell with coils, which Magic cannot extract.

We cut each spiral of a copy of the layout once at its midpoint along the winding
and label each half on TopMetal2 with its terminal's net, so that Magic keeps the
spiral's capacitance on the coil's two nets instead of shorting them. Magic
extracts that copy, and a second copy holding only the cut spirals gives each
half's own capacitance. The netlist holds Magic's devices and wiring, an inductor2
with oxide=0 between each pair of coil terminals, and each half's own capacitance
returned to VSS through the model's substrate network.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from eggstack import spice
from eggstack.errors import EggstackError
from eggstack.fileio import write_atomic

ROOT = Path(__file__).resolve().parent.parent
CUT_SCRIPT = ROOT / "extract" / "cut.py"
MAGIC_SCRIPT = ROOT / "extract" / "extract.tcl"
INDUCTOR_MODEL = ROOT / "models" / "inductor2.lib"

LO_HZ = 1.572e9

# Agreement of the extracted coil's Q with the model's at oxide=1. A 20 %
# difference between Magic's half capacitance and the model's oxide capacitance
# moves Q by 1.5 %, and leaving out the substrate network raises it by 5 %.
Q_TOLERANCE = 0.03

# guards against a hung tool, not bounds on the work
MAGIC_TIMEOUT_S = 900
KLAYOUT_TIMEOUT_S = 300

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
NODE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Terminal:
    net: str
    x_um: float
    y_um: float


@dataclass(frozen=True)
class Coil:
    name: str
    p: Terminal
    m: Terminal
    w_um: float
    s_um: float
    d_um: float
    turns: int

    def parameters(self):
        return f"w={self.w_um:g}u s={self.s_um:g}u d={self.d_um:g}u nr_r={self.turns}"


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = 0.0
    params: list = field(default_factory=list)


@dataclass
class MagicNetlist:
    path: Path
    name: str
    ports: list
    devices: list
    capacitors: list
    resistors: list


def shown(path):
    """A path as the project names it: relative to its root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# sidecar and schematic

def _length_um(value, where, path):
    try:
        if isinstance(value, bool):
            raise ValueError
        number = float(value) * 1e-6 if isinstance(value, (int, float)) else spice_number(str(value))
    except ValueError:
        number = float("nan")
    if not math.isfinite(number) or number <= 0:
        raise EggstackError(path, f"{where} is {value!r}, not a length")
    return round(number * 1e6, 6)


def read_sidecar(path, cell):
    """The coils of a layout, as the layout script placed them."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise EggstackError(path, "file not found (the layout script writes it beside the GDS)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EggstackError(path, f"cannot be read ({error})") from None
    except json.JSONDecodeError as error:
        raise EggstackError(path, f"not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise EggstackError(path, "not a JSON object")
    if data.get("cell") != cell:
        raise EggstackError(path, f"describes cell {data.get('cell')!r}, not {cell!r}")
    entries = data.get("coils")
    if not isinstance(entries, list) or not entries:
        raise EggstackError(path, "has no list 'coils'")
    coils = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("instance"), str) or not entry["instance"]:
            raise EggstackError(path, f"coils[{index}] has no 'instance'")
        where = f"coil {entry['instance']}"
        params = entry.get("params")
        if not isinstance(params, dict):
            raise EggstackError(path, f"{where} has no 'params'")
        sizes = [_length_um(params.get(key), f"{where} {key}", path) for key in ("w", "s", "d")]
        turns = params.get("nr_r")
        if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
            raise EggstackError(path, f"{where} nr_r is {turns!r}, not a whole number of turns")
        terminals = entry.get("terminals")
        if not isinstance(terminals, list) or len(terminals) != 2:
            raise EggstackError(path, f"{where} needs two 'terminals'")
        found = []
        for terminal in terminals:
            centre = terminal.get("centre_um") if isinstance(terminal, dict) else None
            net = terminal.get("net") if isinstance(terminal, dict) else None
            if not isinstance(net, str) or not net or not isinstance(centre, list) or len(centre) != 2 or not all(
                    isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in centre):
                raise EggstackError(path, f"{where} has a terminal without a net and a centre_um [x, y]")
            found.append(Terminal(net, float(centre[0]), float(centre[1])))
        if found[0].net == found[1].net:
            raise EggstackError(path, f"{where} has both terminals on {found[0].net}")
        coils.append(Coil(entry["instance"], found[0], found[1], *sizes, turns))
    names = [coil.name for coil in coils]
    if len(set(names)) != len(names):
        raise EggstackError(path, "names a coil twice")
    return coils


def _logical_lines(path, text):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise EggstackError(path, f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped.split(" $")[0].split(";")[0].strip()))
    return lines


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise EggstackError(path, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EggstackError(path, f"cannot be read ({error})") from None


def read_schematic(path, cell):
    """Ports and inductor2 instances of the cell's schematic subcircuit."""
    path = Path(path)
    text = read_text(path)
    ports, inductors, inside = None, {}, False
    for number, line in _logical_lines(path, text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1].lower() == "inductor2":
                values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                inductors[words[0]] = (positional[:-1], values)
    if ports is None:
        raise EggstackError(path, f"has no .subckt {cell}")
    return ports, inductors


def check_coils(coils, inductors, sidecar, schematic):
    """The sidecar's coils must be the schematic's inductor2 instances, with the same sizes.

    Returns the coils with p on the schematic's first node.
    """
    if set(inductors) != {coil.name for coil in coils}:
        raise EggstackError(sidecar, f"names the coils {sorted(coil.name for coil in coils)}, "
                                     f"but {schematic} has the inductor2 instances {sorted(inductors)}")
    ordered = []
    for coil in coils:
        nodes, values = inductors[coil.name]
        if len(nodes) < 3 or sorted(nodes[:2]) != sorted([coil.p.net, coil.m.net]):
            raise EggstackError(sidecar, f"{coil.name} joins {coil.p.net} and {coil.m.net}, "
                                         f"but {schematic} joins {' and '.join(nodes[:2])}")
        for key, mine in (("w", coil.w_um * 1e-6), ("s", coil.s_um * 1e-6), ("d", coil.d_um * 1e-6), ("nr_r", coil.turns)):
            try:
                theirs = spice_number(values[key])
            except (KeyError, ValueError):
                raise EggstackError(schematic, f"{coil.name} has no readable {key}") from None
            if not math.isclose(mine, theirs, rel_tol=1e-6):
                raise EggstackError(sidecar, f"{coil.name} has {key} = {mine:g}, but {schematic} has {theirs:g}")
        if coil.p.net != nodes[0]:
            coil = Coil(coil.name, coil.m, coil.p, coil.w_um, coil.s_um, coil.d_um, coil.turns)
        ordered.append(coil)
    return ordered


# tools

def _tool(command, folder, log, timeout, what):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["KLAYOUT_PATH"] = str(Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=stream, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise EggstackError(command[0], f"not found on PATH (needed for {what})") from None
    seconds, returncode = spice._wait(process, timeout)
    if returncode is None:
        raise EggstackError(log, f"{what} did not finish in {timeout} s")
    return seconds, returncode, Path(log).read_text(errors="replace")


def cut_layout(gds, cell, coils, folder):
    """Write the cut copy and the spirals-alone copy; returns the cut record and CPU seconds."""
    folder = Path(folder).resolve()
    job = {
        "gds": str(Path(gds).resolve()),
        "cell": cell,
        "coils": [{"name": coil.name, "gap_um": coil.s_um,
                   "p": {"net": coil.p.net, "x_um": coil.p.x_um, "y_um": coil.p.y_um},
                   "m": {"net": coil.m.net, "x_um": coil.m.x_um, "y_um": coil.m.y_um}} for coil in coils],
        "cut_gds": str(folder / "cut.gds"),
        "alone_gds": str(folder / "alone.gds"),
        "result": str(folder / "cut.json"),
    }
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("cut.gds", "alone.gds", "cut.json"):
        (folder / name).unlink(missing_ok=True)
    (folder / "cut_job.json").write_text(json.dumps(job, indent=1))
    seconds, returncode, log = _tool(["klayout", "-zz", "-r", str(CUT_SCRIPT), "-rd", f"job={folder / 'cut_job.json'}"],
                                     folder, folder / "cut.log", KLAYOUT_TIMEOUT_S, "the spiral cut")
    complaint = re.search(r"^CUT ERROR: (.*)$", log, re.M)
    if complaint:
        raise EggstackError(gds, complaint.group(1))
    if returncode != 0 or not (folder / "cut.json").exists():
        last = [line for line in log.splitlines() if line.strip()][-1:] or [f"exit code {returncode}"]
        raise EggstackError(gds, f"the spiral cut failed: {last[0].strip()} (log {folder / 'cut.log'})")
    return json.loads((folder / "cut.json").read_text()), seconds


def run_magic(gds, cell, mode, folder, ignore=()):
    """One Magic extraction in folder; returns the ext2spice netlist's path, the .ext text and CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (f"{cell}.spice", f"{cell}.ext", f"{cell}.res.ext"):
        (folder / stale).unlink(missing_ok=True)
    words = " ".join("{" + net + "}" for net in ignore)
    script = (f"set gds {{{Path(gds).resolve()}}}\nset cell {{{cell}}}\nset mode {mode}\nset ignore [list {words}]\n"
              f"set out {{{cell}.spice}}\n"
              f"if {{[catch {{source {{{MAGIC_SCRIPT}}}}} problem]}} {{ puts \"Error: $problem\" }}\nquit -noprompt\n")
    (folder / "run.tcl").write_text(script)
    rcfile = spice.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    seconds, returncode, log = _tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"],
                                     folder, folder / "magic.log", MAGIC_TIMEOUT_S, f"Magic ({mode})")
    netlist = folder / f"{cell}.spice"
    problem = re.search(r"^Error: (.*)$", log, re.M)
    if returncode != 0:
        raise EggstackError(folder / "magic.log", f"Magic ({mode}) ended with exit code {returncode}"
                            + (" (it crashed)" if returncode < 0 or returncode > 128 else ""))
    if problem:
        raise EggstackError(folder / "magic.log", f"Magic ({mode}) stopped: {problem.group(1)}")
    if "EXTRACTION FINISHED" not in log or not netlist.exists():
        raise EggstackError(folder / "magic.log", f"Magic ({mode}) wrote no netlist")
    shorted = re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', log)
    shorted = [pair for pair in shorted if "!" not in "".join(pair)]
    if shorted:
        raise EggstackError(gds, f"Magic finds the labelled nets {shorted[0][0]} and {shorted[0][1]} shorted in the cut copy")
    ext = folder / f"{cell}.ext"
    if not ext.exists():
        raise EggstackError(folder / "magic.log", f"Magic ({mode}) wrote no {ext.name}")
    return netlist, ext.read_text(errors="replace"), seconds


def check_devices(netlist, ext_text):
    """Magic leaves a device with a missing terminal out of its netlist without an error."""
    found = len(re.findall(r"^device \S+ (?!Ignore|None)", ext_text, re.M))
    if len(netlist.devices) != found:
        raise EggstackError(netlist.path, f"holds {len(netlist.devices)} devices, but Magic found {found}")


# Magic's netlist

def read_magic_netlist(path, cell):
    """Devices, capacitors and resistors of an ext2spice netlist; anything unreadable fails."""
    path = Path(path)
    text = read_text(path)
    name, ports, ended = None, [], False
    devices, capacitors, resistors = [], [], []
    for number, line in _logical_lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise EggstackError(path, f"line {number}: a second or empty .subckt")
            name, ports = words[1], words[2:]
            continue
        if keyword == ".ends":
            ended = True
            continue
        if keyword in (".end", ".option", ".options"):
            continue
        if name is None or ended:
            raise EggstackError(path, f"line {number}: '{line[:60]}' lies outside the subcircuit")
        letter = words[0][0].upper()
        if letter in "CR":
            if len(words) < 4:
                raise EggstackError(path, f"line {number}: '{line[:60]}' has no value")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise EggstackError(path, f"line {number}: cannot read the value '{words[3]}'") from None
            element = Element(words[0], words[1:3], value=value)
            (capacitors if letter == "C" else resistors).append(element)
        elif letter == "X":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2 or any("=" in word for word in words[1:len(positional) + 1]):
                raise EggstackError(path, f"line {number}: cannot read the device '{line[:60]}'")
            devices.append(Element(words[0], positional[:-1], model=positional[-1],
                                   params=[word for word in words[1:] if "=" in word]))
        else:
            raise EggstackError(path, f"line {number}: '{line[:60]}' is no element that Magic writes")
    if name is None:
        raise EggstackError(path, "has no .subckt")
    if not ended:
        raise EggstackError(path, f"the subcircuit {name} has no .ends")
    if name.lower() != cell.lower():
        raise EggstackError(path, f"holds the subcircuit {name}, not {cell}")
    return MagicNetlist(path, name, ports, devices, capacitors, resistors)


def aliases(ext_text, path):
    """The substrate's name and {node name: its group of names}, from the equiv lines of Magic's .ext."""
    match = re.search(r'^substrate "([^"]+)"', ext_text, re.M)
    if not match:
        raise EggstackError(path, "Magic's .ext names no substrate node")
    substrate = match.group(1)
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    pairs = re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M)
    names = {substrate} | {name for pair in pairs for name in pair}
    pairs += [(name, name.rstrip("!")) for name in names]
    for a, b in pairs:
        if find(a) != find(b):
            parent[find(a)] = find(b)
    groups = {}
    for name in {name for pair in pairs for name in pair}:
        groups.setdefault(find(name), set()).add(name)
    return substrate, {name: frozenset(group) for group in groups.values() for name in group}


def own_capacitance(alone, ext_text, coils):
    """{(coil name, side): farads to the substrate} and {coil name: farads between its halves}."""
    substrate, groups = aliases(ext_text, alone.path)
    names = groups.get(substrate, {substrate}) | {substrate.rstrip("!")}
    halves, between = {}, {}
    for coil in coils:
        for side, net in (("p", coil.p.net), ("m", coil.m.net)):
            farads = sum(c.value for c in alone.capacitors
                         if (c.nodes[0] == net and c.nodes[1] in names) or (c.nodes[1] == net and c.nodes[0] in names))
            if farads <= 0:
                raise EggstackError(alone.path, f"the half of {coil.name} on {net} has no capacitance to the substrate")
            halves[coil.name, side] = farads
        between[coil.name] = sum(c.value for c in alone.capacitors if set(c.nodes) == {coil.p.net, coil.m.net})
    return halves, between


# the netlist

PIECE = re.compile(r"^(.*)\.([tn]\d+)$")

# nodes over which one net's capacitance is spread in a resistance netlist
SPREAD = 8


class Naming:
    """Output names of Magic's nodes: each net by its port or coil net name where it has one."""

    def __init__(self, substrate, groups, known, keep, path):
        self.known = known
        self.taken = {name.lower() for name in keep}
        self.names = {}
        self.lumped = {}
        for name, group in groups.items():
            named = sorted({alias.rstrip("!") for alias in group} & set(keep))
            if len(named) > 1:
                raise EggstackError(path, f"Magic joins the nets {' and '.join(named)} into one")
            if named:
                self.lumped[name] = named[0]
                self.lumped[name.rstrip("!")] = named[0]
        for name in keep:
            self.lumped.setdefault(name, name)
        ground = self.lumped.get(substrate)
        if ground != "VSS":
            raise EggstackError(path, f"Magic's substrate node {substrate} is not the port VSS"
                                      + (f" but {ground}" if ground else "; tie the substrate to VSS in the layout"))

    def net(self, raw):
        """The net of a node, lumped."""
        match = PIECE.match(raw)
        base = match.group(1) if match else raw
        for candidate in (raw, base, base + "#"):
            if candidate in self.lumped:
                return self.lumped[candidate]
        key = base + "#" if base + "#" in self.known else base
        if key not in self.names:
            word = re.sub(r"\W", "_", key)
            if not NODE.match(word):
                word = "n" + word
            while word.lower() in self.taken:
                word += "_"
            self.taken.add(word.lower())
            self.names[key] = word
        return self.names[key]

    def node(self, raw):
        """The node itself, a piece of a net named NET__piece."""
        match = PIECE.match(raw)
        if match and raw not in self.lumped:
            return f"{self.net(match.group(1))}__{match.group(2)}"
        return self.net(raw)


def _spread(weights):
    """SPREAD nodes of one net, drawn by each node's share of its capacitance."""
    total, so_far, nodes = sum(weights.values()), 0.0, []
    for node, weight in sorted(weights.items()):
        so_far += weight
        nodes += [node] * (round(SPREAD * so_far / total) - len(nodes))
    return nodes


def assemble(cell, ports, coils, capacitance, resistance, groups, halves, networks, sources):
    """The netlist text and its wiring farads. capacitance is Magic's C netlist, resistance its RC one or None."""
    substrate, groups = groups
    ground = "VSS"
    coil_nets = {coil.p.net for coil in coils} | {coil.m.net for coil in coils}
    known = {n for element in capacitance.devices + capacitance.capacitors for n in element.nodes}
    naming = Naming(substrate, groups, known, set(ports) | coil_nets, capacitance.path)
    net = naming.net

    # Magic's lumped capacitance between nets
    wiring = {}
    for capacitor in capacitance.capacitors:
        a, b = sorted(map(net, capacitor.nodes))
        if a != b and capacitor.value > 0:
            wiring[a, b] = wiring.get((a, b), 0.0) + capacitor.value

    # each half's own capacitance leaves its net's capacitor to VSS
    for coil in coils:
        for side, name in (("p", coil.p.net), ("m", coil.m.net)):
            key = tuple(sorted((name, ground)))
            own = halves[coil.name, side]
            there = wiring.get(key, 0.0)
            if there < own * 0.98:
                raise EggstackError(capacitance.path, f"{name} holds {there * 1e15:.4g} fF to {ground}, less than the "
                                                      f"{own * 1e15:.4g} fF of the half of {coil.name} alone")
            wiring[key] = max(there - own, 0.0)

    if resistance is None:
        node = net
        devices, resistors = capacitance.devices, []
        capacitors = {pair: farads for pair, farads in wiring.items() if farads > 0}
    else:
        node = naming.node
        devices, resistors = resistance.devices, resistance.resistors
        if sorted(d.model for d in devices) != sorted(d.model for d in capacitance.devices):
            raise EggstackError(resistance.path, "holds other devices than Magic's capacitance netlist")
        weights = {}
        for element in devices + resistors:
            for raw in element.nodes:
                weights.setdefault(net(raw), {})[node(raw)] = 1e-21
        for capacitor in resistance.capacitors:
            a, b = capacitor.nodes
            if net(b) == ground and node(a) in weights.get(net(a), {}):
                weights[net(a)][node(a)] += abs(capacitor.value)
            elif net(a) == ground and node(b) in weights.get(net(b), {}):
                weights[net(b)][node(b)] += abs(capacitor.value)
        spread = {name: _spread(pieces) for name, pieces in weights.items() if name != ground and name not in coil_nets}
        capacitors = {}
        for (a, b), farads in wiring.items():
            for pair in zip(spread.get(a, [a] * SPREAD), spread.get(b, [b] * SPREAD)):
                if farads > 0 and pair[0] != pair[1]:
                    key = tuple(sorted(pair))
                    capacitors[key] = capacitors.get(key, 0.0) + farads / SPREAD

    used = {node(n) for element in devices + resistors for n in element.nodes} | {n for pair in capacitors for n in pair}
    missing = [port for port in ports if port not in used | coil_nets | {ground}]
    if missing:
        raise EggstackError((resistance or capacitance).path,
                            f"Magic's netlist has no node for the port(s) {', '.join(missing)}; label them on their metal")

    lines = [
        f"* {cell}: own extracted netlist with inductor2 coils",
        f"* Generated by eggstack.extract from {sources['gds']} and {sources['sidecar']}; do not edit.",
        f"* Magic {'RC' if resistance is not None else 'C'} extraction of the copy with each spiral cut at its midpoint.",
        "",
        f".subckt {cell} {' '.join(ports)}",
    ]
    if devices:
        lines.append("* devices")
        for device in devices:
            lines.append(" ".join([device.name, *map(node, device.nodes), device.model, *device.params]))
    if resistors:
        lines.append("* wiring resistance")
        for n, resistor in enumerate(resistors):
            a, b = map(node, resistor.nodes)
            if a != b:
                lines.append(f"Rw{n} {a} {b} {max(resistor.value, 1e-3):.6g}")
    lines.append("* wiring capacitance")
    for n, ((a, b), farads) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cw{n} {a} {b} {farads * 1e15:.6g}f")

    lines.append("* coils")
    for coil in coils:
        lines.append(f"{coil.name} {coil.p.net} {coil.m.net} {ground} inductor2 {coil.parameters()} oxide=0")
    lines.append("* spiral halves to VSS through the substrate network")
    for coil in coils:
        ohms, farads = networks[coil.name]
        for side, name in (("p", coil.p.net), ("m", coil.m.net)):
            inner = net(f"{coil.name}_sub_{side}")
            lines.append(f"Chalf_{coil.name}_{side} {name} {inner} {halves[coil.name, side] * 1e15:.6g}f")
            lines.append(f"Rsub_{coil.name}_{side} {inner} {ground} {ohms:.6g}")
            lines.append(f"Csub_{coil.name}_{side} {inner} {ground} {farads * 1e15:.6g}f")

    # ngspice needs a DC path from metal that touches only capacitors
    held = {node(n) for element in devices + resistors for n in element.nodes} | set(ports) | coil_nets
    loose = sorted({n for pair in capacitors for n in pair} - held)
    if loose:
        lines.append("* DC path for floating metal")
        lines += [f"Rfloat{n} {name} {ground} 1e15" for n, name in enumerate(loose)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines), sum(capacitors.values())


def substrate_networks(coils):
    from eggstack.inductor import substrate_network

    networks = {}
    for coil in coils:
        ohms, farads = substrate_network(coil.w_um, coil.s_um, coil.d_um, coil.turns)
        if not (ohms > 0 and farads > 0):
            raise EggstackError("eggstack.inductor", f"substrate_network gives R {ohms} and C {farads} for {coil.name}")
        networks[coil.name] = (ohms, farads)
    return networks


# coil Q

def coil_branch(text, coil, path="netlist"):
    """The inductor2 parameters of one coil and the elements that hang on its p terminal as its spiral.

    These are the half's capacitance with whatever returns it to VSS, and the
    capacitance between the coil's two nets.
    """
    lines = [line.split() for line in text.splitlines() if line.strip() and line.lstrip()[0] not in "*.+"]
    inductor = [words for words in lines if words[0] == coil.name]
    if len(inductor) != 1 or "inductor2" not in inductor[0]:
        raise EggstackError(path, f"has no inductor2 line {coil.name}")
    params = [word for word in inductor[0] if "=" in word]
    two = [words for words in lines if words[0][0] in "RCrc" and len(words) == 4]
    half = [words for words in two if words[0] == f"Chalf_{coil.name}_p"]
    if len(half) != 1 or half[0][1] != coil.p.net:
        raise EggstackError(path, f"has no spiral capacitance Chalf_{coil.name}_p on {coil.p.net}")
    inner = half[0][2]
    branch = list(half)
    if inner not in ("VSS", coil.m.net):
        branch += [words for words in two if inner in words[1:3] and words is not half[0]]
    branch += [words for words in two if words[0][0] in "Cc" and {words[1], words[2]} == {coil.p.net, coil.m.net}]
    return params, branch, inner


def q_deck(coil, branch=None, frequency=LO_HZ):
    """An .ac deck for the single-ended Q from the coil's p terminal with m and sub grounded.

    branch is None for the schematic model at oxide=1, or coil_branch's answer for
    the extracted netlist's coil.
    """
    lines = [f"* coil Q of {coil.name} at {frequency / 1e6:g} MHz, generated by eggstack.extract",
             spice.header(spice.corner("tt"), include=(INDUCTOR_MODEL,)).rstrip("\n")]
    if branch is None:
        lines.append(f"XL tp 0 0 inductor2 {coil.parameters()}")
    else:
        params, elements, inner = branch
        nodes = {coil.p.net: "tp", coil.m.net: "0", "VSS": "0", inner: "sp"}
        lines.append(f"XL tp 0 0 inductor2 {' '.join(params)}")
        for name, a, b, value in elements:
            if a not in nodes or b not in nodes:
                raise EggstackError(name, f"joins {a} and {b}, which the coil's branch does not reach")
            lines.append(f"{name} {nodes[a]} {nodes[b]} {value}")
    lines += ["Idrive 0 tp dc 0 ac 1",
              ".control",
              f"ac lin 1 {frequency:g} {frequency:g}",
              "let q = imag(v(tp))/real(v(tp))",
              'echo "q = $&q"',
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def coil_q(coil, text, folder, frequency=LO_HZ, path="netlist"):
    """Q of the extracted netlist's coil and of the schematic model at oxide=1, each from an ngspice .ac run."""
    folder = Path(folder)
    own = spice.run(q_deck(coil, coil_branch(text, coil, path), frequency), folder / f"{coil.name}_extracted", "q",
                    expect=["q"])
    model = spice.run(q_deck(coil, None, frequency), folder / f"{coil.name}_model", "q", expect=["q"])
    return own.figures["q"], model.figures["q"], own.seconds + model.seconds


def q_agree(extracted_q, model_q, tolerance=Q_TOLERANCE):
    return abs(extracted_q - model_q) <= tolerance * abs(model_q)


def judge_q(coils_report, path):
    """Raise when any extracted coil's Q is off the model's by more than the tolerance."""
    off = [coil for coil in coils_report if not coil["q_agree"]]
    if off:
        where = ", ".join(f"{coil['name']} {coil['q_extracted']:.4g} against {coil['q_model']:.4g}" for coil in off)
        raise EggstackError(path, f"coil Q at {LO_HZ / 1e6:g} MHz is off the model's by more than "
                                  f"{Q_TOLERANCE:.0%}: {where}; the netlist was not written")


# the whole run

def extract(cell, gds, sidecar, schematic, out, folder):
    gds, sidecar, schematic, out, folder = map(Path, (gds, sidecar, schematic, out, folder))
    if not gds.is_file():
        raise EggstackError(gds, "file not found (run the layout first)")
    coils = read_sidecar(sidecar, cell)
    ports, inductors = read_schematic(schematic, cell)
    coils = check_coils(coils, inductors, sidecar, schematic)
    networks = substrate_networks(coils)
    seconds = {}

    record, seconds["cut"] = cut_layout(gds, cell, coils, folder / "cut")

    spice_c, ext_c, seconds["magic_c"] = run_magic(folder / "cut" / "cut.gds", cell, "c", folder / "magic_c")
    capacitance = read_magic_netlist(spice_c, cell)
    check_devices(capacitance, ext_c)
    substrate, groups = aliases(ext_c, spice_c)

    alone_spice, alone_ext, seconds["magic_alone"] = run_magic(folder / "cut" / "alone.gds", cell, "c", folder / "magic_alone")
    halves, between = own_capacitance(read_magic_netlist(alone_spice, cell), alone_ext, coils)

    # The substrate and VSS get no resistance network: Magic meshes the
    # substrate ties with hundreds of ohms to kilohms, which would lift the
    # bypass capacitors' bottom plates off the bench's ground.
    left_out = {net for coil in coils for net in (coil.p.net, coil.m.net)} | set(groups.get(substrate, {substrate}))
    left_out |= {name for name, group in groups.items() if "VSS" in group}
    resistance, why = None, ""
    try:
        spice_rc, _, seconds["magic_rc"] = run_magic(folder / "cut" / "cut.gds", cell, "rc", folder / "magic_rc",
                                                     sorted(left_out))
        resistance = read_magic_netlist(spice_rc, cell)
        if not resistance.resistors:
            resistance, why = None, "Magic's resistance extraction wrote no resistor"
    except EggstackError as error:
        why = f"Magic's resistance extraction failed: {error}"

    sources = {"gds": shown(gds), "sidecar": shown(sidecar), "schematic": shown(schematic)}
    try:
        text, wiring = assemble(cell, ports, coils, capacitance, resistance, (substrate, groups), halves, networks, sources)
    except EggstackError as error:
        if resistance is None:
            raise
        why = f"the resistance netlist could not be used: {error}"
        resistance = None
        text, wiring = assemble(cell, ports, coils, capacitance, None, (substrate, groups), halves, networks, sources)

    magic_total = sum(c.value for c in capacitance.capacitors if c.nodes[0] != c.nodes[1])
    coils_report = []
    for coil in coils:
        extracted_q, model_q, seconds[f"q_{coil.name}"] = coil_q(coil, text, folder / "q", path=out)
        cut = next(entry for entry in record["coils"] if entry["name"] == coil.name)
        coils_report.append({
            "name": coil.name,
            "nets": [coil.p.net, coil.m.net],
            "cut_um": cut["cut_um"],
            "balance": cut["balance"],
            "half_fF": {coil.p.net: halves[coil.name, "p"] * 1e15, coil.m.net: halves[coil.name, "m"] * 1e15},
            "between_fF": between[coil.name] * 1e15,
            "substrate": {"ohm": networks[coil.name][0], "fF": networks[coil.name][1] * 1e15},
            "q_extracted": extracted_q,
            "q_model": model_q,
            "q_agree": q_agree(extracted_q, model_q),
        })

    judge_q(coils_report, out)
    write_atomic(out, text)
    report = {
        "cell": cell,
        "netlist": shown(out),
        "resistance": resistance is not None,
        "resistance_note": why,
        "magic_cut_copy_fF": magic_total * 1e15,
        "netlist_wiring_fF": wiring * 1e15,
        "netlist_spiral_fF": sum(halves.values()) * 1e15,
        "netlist_substrate_fF": 2 * sum(farads for _, farads in networks.values()) * 1e15,
        "coils": coils_report,
        "cpu_s": seconds,
    }
    write_atomic(out.with_suffix(".report.json"), json.dumps(report, indent=1) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eggstack.extract", description="Own extracted netlist of a cell with coils")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--sidecar")
    parser.add_argument("--schematic")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    cell = args.cell
    gds = Path(args.gds or ROOT / "build" / "gds" / f"{cell}.gds")
    sidecar = Path(args.sidecar or gds.with_suffix(".json"))
    schematic = Path(args.schematic or ROOT / "cells" / f"{cell}.spice")
    out = Path(args.out or ROOT / "build" / "extract" / f"{cell}.spice")
    folder = out.parent / cell
    try:
        report = extract(cell, gds, sidecar, schematic, out, folder)
    except EggstackError as error:
        print(f"eggstack.extract: {error}", file=sys.stderr)
        return 1
    if not report["resistance"]:
        print(f"note: capacitance only, {report['resistance_note']}")
    print(f"Magic finds {report['magic_cut_copy_fF']:.4g} fF in the cut copy; the netlist holds "
          f"{report['netlist_wiring_fF']:.4g} fF of wiring and {report['netlist_spiral_fF']:.4g} fF of spiral halves")
    for coil in report["coils"]:
        print(f"{coil['name']}: Q at {LO_HZ / 1e6:g} MHz {coil['q_extracted']:.4g} extracted, "
              f"{coil['q_model']:.4g} model (within {Q_TOLERANCE:.0%})")
    print(f"wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
