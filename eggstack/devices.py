"""Operating points of single kit devices, as the hand solver needs them.

One ngspice run per corner sweeps the gate of one unit device for each role in
the cell (LNA, tail, core, switch, IF load, coupling PMOS) at the terminal
voltages of its place in the DC column, and reads the current, transconductance,
capacitances and saturation voltage at every point. The same run measures the
large-signal capacitance of a varactor unit and a switch gate under an LO
swing, the MIM capacitance per area and the rppd sheet resistance. Figures scale
with width from the unit device.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from eggstack import spice
from eggstack.errors import EggstackError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "hand"

UNIT_W_UM = 10.0
UNIT_FINGERS = 10
QUANTITIES = ("ids", "gm", "gmb", "gds", "cgs", "cgb", "cgd", "cdd", "vdss")
RAW = ("ids", "gm", "gmb", "gds", "cgs", "cgsol", "cgb", "cgd", "cgdol", "cdd", "vdss")
VGS_STEP = 0.005
PERIODS = 40


@dataclass(frozen=True)
class Role:
    name: str
    model: str
    l_um: float
    fingers: int
    drain: float
    source: float
    bulk: str
    gate_from: float
    gate_to: float
    finger_um: float = 5.0

    @property
    def width_um(self):
        return self.finger_um * self.fingers


@dataclass
class Sweep:
    """One unit device swept in gate voltage; currents and capacitances are per um of width."""
    role: Role
    gate: numpy.ndarray
    values: dict

    def at_current(self, current_a, width_um):
        """Figures of a device of width_um carrying current_a, interpolated in current density."""
        density = abs(current_a) / width_um
        ids = numpy.abs(self.values["ids"])
        if not ids[0] < density < ids[-1]:
            raise EggstackError(f"{self.role.name} sweep",
                                f"{density * 1e6:.3g} uA/um lies outside the swept {ids[0] * 1e6:.3g} to "
                                f"{ids[-1] * 1e6:.3g} uA/um")
        point = {"vg": float(numpy.interp(density, ids, self.gate))}
        for name, values in self.values.items():
            scale = 1.0 if name == "vdss" else width_um
            point[name] = float(numpy.interp(density, ids, values)) * scale
        point["vgs"] = point["vg"] - self.role.source
        point["vsg"] = -point["vgs"]
        return point

    def at_gate(self, gate_v, width_um):
        order = numpy.argsort(self.gate)
        gate = self.gate[order]
        if not gate[0] <= gate_v <= gate[-1]:
            raise EggstackError(f"{self.role.name} sweep", f"gate {gate_v:.3f} V lies outside the sweep")
        point = {name: float(numpy.interp(gate_v, gate, values[order])) * (1.0 if name == "vdss" else width_um)
                 for name, values in self.values.items()}
        point["vg"] = gate_v
        return point


@dataclass
class Corner:
    name: str
    temperature: float
    res: str
    sweeps: dict
    mim_f_per_um2: float
    rppd_ohm_per_square: float
    varactor_ff: dict
    switch_gate_ff: float


def roles(load_l_um=0.5, tank_v=0.96, gate_v=1.06, core_source_v=0.5, lna_drain_v=0.43, tail_v=0.2, vdd=1.2,
          replica_v=0.47, lna_finger_um=UNIT_W_UM / 2, lna_fingers=UNIT_FINGERS):
    """Unit devices at their place in the DC column.

    The kit's device adds a fixed overlap capacitance of its own to that of its
    fingers, so each unit has many fingers; the LNA unit has the LNA's own count
    and finger width, and its replica exactly one finger.
    """
    many = UNIT_FINGERS
    return [
        Role("lna", "sg13_lv_nmos", 0.13, lna_fingers, lna_drain_v, tail_v, "0", 0.3, 1.0, lna_finger_um),
        Role("tail", "sg13_lv_nmos", 0.13, many, tail_v, 0.0, "0", 0.2, 0.9, lna_finger_um),
        Role("replica", "sg13_lv_nmos", 0.13, 1, replica_v + 0.3, replica_v, "0", replica_v + 0.2, replica_v + 0.9,
             lna_finger_um),
        Role("cmfb_tail", "sg13_lv_nmos", 0.13, many, tank_v - 0.5, 0.0, "0", 0.2, 0.9, lna_finger_um),
        Role("core", "sg13_lv_nmos", 0.13, many, tank_v, core_source_v, "0", 0.8, 1.3),
        Role("switch", "sg13_lv_nmos", 0.13, many, core_source_v, lna_drain_v, "0", 0.6, 1.4),
        Role("load", "sg13_lv_pmos", load_l_um, many, tank_v, vdd, "s", 0.0, 0.9),
        Role("coupling", "sg13_lv_pmos", 0.13, 4, tank_v - 0.01, tank_v, "s", -0.2, 0.7),
    ]


def device_lines(role, index):
    name = f"XD{index}"
    bulk = f"s{index}" if role.bulk == "s" else "0"
    return [
        f"{name} d{index} g{index} s{index} {bulk} {role.model} w={role.width_um:g}u l={role.l_um:g}u "
        f"ng={role.fingers}",
        f"VD{index} d{index} 0 {role.drain:g}",
        f"VS{index} s{index} 0 {role.source:g}",
        f"VG{index} g{index} 0 {role.gate_from:g}",
    ]


def sweep_lines(role, index):
    device = f"@n.xd{index}.n{role.model}"
    width = f"{role.width_um:g}"
    lines = [f"dc VG{index} {role.gate_from:g} {role.gate_to:g} {VGS_STEP:g}"]
    lines.append(f"let gate_{index} = v(g{index})")
    lines.append(f"let ids_{index} = abs({device}[ids])/{width}")
    for name in ("gm", "gmb", "gds"):
        lines.append(f"let {name}_{index} = abs({device}[{name}])/{width}")
    lines.append(f"let cgs_{index} = ({device}[cgs] + {device}[cgsol])/{width}")
    lines.append(f"let cgb_{index} = {device}[cgb]/{width}")
    lines.append(f"let cgd_{index} = ({device}[cgd] + {device}[cgdol])/{width}")
    lines.append(f"let cdd_{index} = {device}[cdd]/{width}")
    lines.append(f"let vdss_{index} = abs({device}[vdss])")
    lines.append(f"let k = 0")
    lines.append(f"while k < length(gate_{index})")
    for name in ("gate",) + QUANTITIES:
        lines.append(f"  let value = {name}_{index}[k]")
        lines.append(f'  echo "{role.name}.{name}.$&k = $&value"')
    lines.append("  let k = k + 1")
    lines.append("end")
    return lines


def deck(corner, role_list, lo_hz, lo_peak_v, tank_v, lna_drain_v, core_source_v, varactor):
    """Deck text for one corner."""
    period = 1.0 / lo_hz
    omega = 2 * math.pi * lo_hz
    lines = [f"Device characterisation at {corner.name}", spice.header(corner, include=()).rstrip()]
    for index, role in enumerate(role_list):
        lines += device_lines(role, index)
    lines += [
        "* MIM and rppd references",
        "XCM m 0 cap_cmim w=20u l=20u",
        "VCM m 0 dc 0 ac 1",
        "XRP r 0 0 rppd w=1u l=20u",
        "VRP r 0 dc 1",
        "* varactor unit and switch gate driven at the LO",
        f"XV tv vt tv tv sg13_lv_pmos w={varactor['w_um']:g}u l={varactor['l_um']:g}u ng={varactor['fingers']}",
        f"VVDRIVE vt 0 dc 0 sin(0 {lo_peak_v:g} {lo_hz:g})",
        "VTUNE tv 0 dc 0",
        f"XS sd sg ss 0 sg13_lv_nmos w={5.0 * UNIT_FINGERS:g}u l=0.13u ng={UNIT_FINGERS}",
        f"VSD sd 0 {core_source_v:g}",
        f"VSS ss 0 {lna_drain_v:g}",
        f"VSDRIVE sg 0 dc {tank_v:g} sin({tank_v:g} {lo_peak_v:g} {lo_hz:g})",
        ".control",
        "save all",
    ]
    for index, role in enumerate(role_list):
        device = f"@n.xd{index}.n{role.model}"
        lines.append("save " + " ".join(f"{device}[{name}]" for name in RAW))
    for index, role in enumerate(role_list):
        lines += sweep_lines(role, index)
    lines += [
        "op",
        "let rppd = 1/abs(i(vrp))",
        'echo "rppd_ohm_20_squares = $&rppd"',
        "ac lin 1 1e6 1e6",
        "let cmim = abs(imag(i(vcm)))/(2*pi*1e6)",
        'echo "cmim_f_400um2 = $&cmim"',
        "foreach vt 0 1.2",
        "  alter vtune dc = $vt",
        f"  tran 1p {(20 + PERIODS) * period!r} 0 {period / 200:.4g}",
        f"  let iv = -i(vvdrive)*cos({omega!r}*time)",
        f"  meas tran qv integ iv from={20 * period!r} to={(20 + PERIODS) * period!r}",
        f"  let cv = 2*qv/{PERIODS * period!r}/{omega * lo_peak_v!r}",
        '  echo "varactor_f_at_$vt = $&cv"',
        f"  let isw = -i(vsdrive)*cos({omega!r}*time)",
        f"  meas tran qs integ isw from={20 * period!r} to={(20 + PERIODS) * period!r}",
        f"  let cs = 2*qs/{PERIODS * period!r}/{omega * lo_peak_v!r}/{5.0 * UNIT_FINGERS:g}",
        '  echo "switch_gate_f_per_um = $&cs"',
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(corner, role_list, figures, source):
    sweeps = {}
    for role in role_list:
        points = sorted({int(key.rsplit(".", 1)[1]) for key in figures if key.startswith(f"{role.name}.gate.")})
        if len(points) < 10:
            raise EggstackError(source, f"the {role.name} sweep printed {len(points)} points")
        values = {}
        for name in QUANTITIES:
            try:
                values[name] = numpy.array([figures[f"{role.name}.{name}.{k}"] for k in points])
            except KeyError as error:
                raise EggstackError(source, f"the {role.name} sweep printed no {error.args[0]}") from None
        gate = numpy.array([figures[f"{role.name}.gate.{k}"] for k in points])
        # a PMOS sweep runs toward less current; keep current rising along the arrays
        if values["ids"][0] > values["ids"][-1]:
            gate = gate[::-1]
            values = {name: value[::-1] for name, value in values.items()}
        sweeps[role.name] = Sweep(role, gate, values)
    try:
        mim = figures["cmim_f_400um2"] / 400.0
        rppd = figures["rppd_ohm_20_squares"] / 20.0
        varactor = {0.0: figures["varactor_f_at_0"], 1.2: figures["varactor_f_at_1.2"]}
        switch = figures["switch_gate_f_per_um"]
    except KeyError as error:
        raise EggstackError(source, f"printed no {error.args[0]}") from None
    return Corner(corner.name, corner.temp, corner.res, sweeps, mim, rppd, varactor, switch)


def characterise(corner, lo_hz, lo_peak_v, varactor, folder, **voltages):
    role_list = roles(**voltages)
    text = deck(corner, role_list, lo_hz, lo_peak_v,
                voltages.get("tank_v", 0.96), voltages.get("lna_drain_v", 0.43),
                voltages.get("core_source_v", 0.5), varactor)
    result = spice.run(text, folder, "devices")
    return parse(corner, role_list, result.figures, folder / "devices.log"), result.seconds


def characterise_all(corners, lo_hz, lo_peak_v, varactor, build=BUILD, **voltages):
    """Characterisation at every corner, one worker and one run folder per corner."""
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {corner.name: pool.submit(characterise, corner, lo_hz, lo_peak_v, varactor,
                                            Path(build) / corner.name, **voltages)
                   for corner in corners}
        results = {name: future.result() for name, future in futures.items()}
    seconds = sum(result[1] for result in results.values())
    return {name: result[0] for name, result in results.items()}, seconds
