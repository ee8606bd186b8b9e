"""Start point of the QLMV cell from the report's equations (eggstack hand).

The solver characterises one unit of each device role at every corner with
ngspice, then sizes the LNA for the input match, the tank against the loads of
the devices it chooses, the DC column, the cores, the coupling devices, the IF
loads and the bias, each by a stated rule. It predicts the match, the LO span,
the node voltages and margins, the current and the conversion gain at every
corner, prints them, and writes the design point.
"""

import argparse
import cmath
import math
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from eggstack import devices, inductor, match, qvco, spice, study
from eggstack.design import load_tank
from eggstack.errors import EggstackError
from eggstack.fileio import write_atomic
from eggstack.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "qlmv.toml"
TANK = ROOT / "design" / "tank.toml"

FINGER_UM = 5.0
LG_OUTER_MAX_UM = 400.0
LS_OUTER_MAX_UM = 200.0


@dataclass
class Point:
    """Sizes of the start point and what it predicts."""
    sizes: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def square_side_um(capacitance, per_um2, most=75.0):
    """Side and count of square cap_cmim units holding capacitance."""
    count = 1
    while True:
        side = math.sqrt(capacitance / count / per_um2)
        if side <= most:
            return max(side, 1.14), count
        count += 1


def rppd_length_um(resistance, sheet, width_um):
    return max(resistance / sheet * width_um, 0.5)


def bisect(function, low, high, target, rising=True, steps=60):
    """x in [low, high] where a monotonic function reaches target."""
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) > target
        if above == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# LNA and input match

def textbook_match(gm, cgs, rs, frequency, coil_ohm=0.0):
    """Ls, Lg + Ls and input Q from Re Zin = gm Ls / Cgs + coil_ohm = Rs and w0 = 1/sqrt((Lg + Ls) Cgs)."""
    omega = 2 * math.pi * frequency
    ls = (rs - coil_ohm) * cgs / gm
    return ls, 1 / (omega ** 2 * cgs), 1 / (2 * rs * omega * cgs)


def lna_device(corner, width_um, current):
    point = corner.sweeps["lna"].at_current(current, width_um)
    return point, match.Device(point["gm"], point["gmb"], point["gds"], point["cgs"], point["cgb"], point["cgd"])


def drain_ohm(corner, switch_w_um, switch_current):
    """Resistance at the drains of one side of the LNA at DC.

    Each half's drain carries the two switch sources of its own quad, and the two halves of a side
    are equal, so in the model of the side, one device of both halves, their drains count as one
    node with four switch sources.
    """
    point = corner.sweeps["switch"].at_current(switch_current, switch_w_um)
    return 1 / (4 * (point["gm"] + point["gmb"] + point["gds"]))


def size_match(spec, corner, lna_w_um, current, switch_w_um):
    """Cex, DC block, gate bias, Lg and Ls for Re Zin = Rs and Im Zin = 0 at the RF, at the typical corner."""
    hand = spec.hand
    rs = spec.source_ohm / 2
    omega = 2 * math.pi * spec.rf_hz
    point, device = lna_device(corner, lna_w_um, current)
    total = 1 / (omega * hand["input_q"] * 2 * rs)
    cex = total - device.cgs
    if cex < 0:
        raise EggstackError(spec.path, f"[hand] input_q {hand['input_q']}: the LNA device alone holds "
                                       f"{device.cgs * 1e15:.0f} fF, above the {total * 1e15:.0f} fF wanted")
    block = 1 / (omega * rs * hand["block_x_over_rs"])
    gate_bias = hand["lna_gate_bias_kohm"] * 1e3
    drain = drain_ohm(corner, switch_w_um, current / 4)

    ls = rs * total / device.gm
    lg = 1 / (omega ** 2 * total) - ls + 1 / (omega ** 2 * block)
    families = {"lg": None, "ls": None}
    limits = {"lg": LG_OUTER_MAX_UM, "ls": LS_OUTER_MAX_UM}

    def geometry(which, inductance):
        """Keep a coil's width and turns while its d stays drawable, else choose again."""
        family = families[which]
        if family is not None:
            w, s, turns = family
            span = inductor.diameter_range(w, s, turns, limits[which])
            if span is not None:
                d = bisect(lambda d: inductor.wheeler_inductance(w, s, d, turns), span[0], span[1], inductance)
                if span[0] < d < span[1]:
                    return (w, s, snap(d), turns)
        chosen = inductor.geometry_for(inductance, frequency=spec.rf_hz, outer_max_um=limits[which])
        families[which] = (chosen[0], chosen[1], chosen[3])
        return chosen

    def half(lg_h, ls_h):
        return match.Half(device, cex, block, gate_bias, drain, geometry("lg", lg_h), geometry("ls", ls_h))

    # Newton on the two inductances for Zin = Rs at the RF
    for _ in range(40):
        current_half = half(lg, ls)
        zin = match.solve(current_half, spec.rf_hz)[0]
        error = (zin.real - rs, zin.imag)
        if abs(error[0]) < 0.05 and abs(error[1]) < 0.05:
            break
        step_lg, step_ls = lg * 1e-3, ls * 1e-3
        zin_lg = match.solve(half(lg + step_lg, ls), spec.rf_hz)[0]
        zin_ls = match.solve(half(lg, ls + step_ls), spec.rf_hz)[0]
        jacobian = [[(zin_lg.real - zin.real) / step_lg, (zin_ls.real - zin.real) / step_ls],
                    [(zin_lg.imag - zin.imag) / step_lg, (zin_ls.imag - zin.imag) / step_ls]]
        determinant = jacobian[0][0] * jacobian[1][1] - jacobian[0][1] * jacobian[1][0]
        if determinant == 0:
            break
        delta_lg = (jacobian[1][1] * error[0] - jacobian[0][1] * error[1]) / determinant
        delta_ls = (-jacobian[1][0] * error[0] + jacobian[0][0] * error[1]) / determinant
        lg = min(max(lg - delta_lg, lg * 0.7), lg * 1.3)
        ls = min(max(ls - delta_ls, ls * 0.5), ls * 2.0)
    else:
        raise EggstackError(spec.path, f"the input match did not converge (Zin {zin.real:.1f}{zin.imag:+.1f}j ohm)")
    lg_geometry, ls_geometry = current_half.lg, current_half.ls
    for geometry, name in ((lg_geometry, "Lg"), (ls_geometry, "Ls")):
        try:
            inductor.check_geometry(*geometry)
        except EggstackError as error:
            raise EggstackError(spec.path, f"the matched {name} cannot be drawn ({error.cause})") from None
    return {"cex": cex, "block": block, "gate_bias": gate_bias, "total": total,
            "lg": lg_geometry, "ls": ls_geometry, "device": point}


def match_at(spec, corner, sizes, mim_ratio, ls_scale=1.0, temperature=27.0, resonant=True):
    """Input half at one corner: resonance, Re Zin, worst S11 and Gm at the RF.

    With resonant set, an input whose reactance does not cross zero between half and twice the RF
    fails; without it (the Ls-halved fault) w0 and Re Zin are left out.
    """
    current = sizes["lna_current"]
    _, device = lna_device(corner, sizes["lna_w_um"], current)
    half = match.Half(device, sizes["cex"] * mim_ratio, sizes["block"] * mim_ratio,
                      sizes["gate_bias"] * corner.rppd_ohm_per_square / sizes["rppd_typical"],
                      drain_ohm(corner, sizes["switch_w_um"], current / 4),
                      sizes["lg"], sizes["ls"], ls_scale=ls_scale, temperature=temperature,
                      sheet=corner.res)
    rs = spec.source_ohm / 2
    found = match.resonance(half, 0.5 * spec.rf_hz, 2.0 * spec.rf_hz)
    if found is None and resonant:
        raise EggstackError(spec.path, f"the LNA input has no series resonance between {0.5 * spec.rf_hz / 1e6:g} "
                                       f"and {2 * spec.rf_hz / 1e6:g} MHz at {corner.name}")
    worst = match.worst_s11_db(half, spec.match_band_hz, rs)
    zin, gm_pin = match.solve(half, spec.rf_hz)
    return {"f0_hz": found[0] if found else None, "re_zin": found[1] if found else None,
            "s11_worst_db": worst[0], "s11_at_hz": worst[1], "gm_pin": abs(gm_pin), "zin": zin}


# tank

def tank_capacitances(spec, corner, sizes, tank, mim):
    """Fixed load per tank side, varactor branch at VTUNE 0 and 1.2 V and A-node capacitance."""
    core = corner.sweeps["core"].at_current(sizes["core_current"], sizes["core_w_um"])
    coupling_gate = corner.sweeps["coupling"].at_gate(sizes["coupling_bias_v"], sizes["coupling_w_um"])
    core_gate = core["cgs"] + core["cgb"] + core["cgd"]
    pmos_gate = coupling_gate["cgs"] + coupling_gate["cgb"] + coupling_gate["cgd"]
    parts = {
        "switch gates": 2 * sizes["switch_w_um"] * corner.switch_gate_ff,
        "core drain": core["cdd"] + core["cgd"],
        "opposite core gate": series(sizes["core_gate_cap"], core_gate),
        "coupling gate of the other core": series(sizes["coupling_gate_cap"], pmos_gate),
        "coupling channel": sizes["coupling_w_um"] * corner.sweeps["coupling"].values["cdd"].max(),
    }
    if sizes.get("sense_w_um"):
        sense = corner.sweeps["core"].at_current(sizes["sense_current"], sizes["sense_w_um"])
        parts["sense drain"] = sense["cdd"] + sense["cgd"]
        parts["sense gate of the other core"] = series(sizes["sense_gate_cap"], sense["cgs"] + sense["cgb"]
                                                       + sense["cgd"])
    coupler = tank.coupling.w_um * tank.coupling.l_um * tank.coupling.count * mim
    varactor = {vtune: series(coupler, value * tank.varactor.count * tank.varactor.w_um / sizes["varactor_unit_w_um"])
                for vtune, value in corner.varactor_ff.items()}
    a_node = (tank.bypass.w_um * tank.bypass.l_um * tank.bypass.count * mim + spec.if_load_c_f
              + sizes["load_cdd"])
    return parts, varactor, a_node


def series(first, second):
    return first * second / (first + second)


def lo_frequency(coil, lscale, capacitance, a_node):
    """LO of one side: the coil model with the A node's reactance in series, solved for its own frequency."""
    w, s, d, turns = coil
    frequency = 1 / (2 * math.pi * math.sqrt(inductor.wheeler_inductance(w, s, d, turns) * lscale * capacitance))
    for _ in range(30):
        omega = 2 * math.pi * frequency
        model = inductor.pi_model(w, s, d, turns, frequency=frequency, lscale=lscale)
        effective = model["l"] - 1 / (omega ** 2 * a_node)
        total = capacitance + model["cox"]
        if effective <= 0:
            return float("nan")
        new = 1 / (2 * math.pi * math.sqrt(effective * total))
        if abs(new - frequency) < 1e3:
            return new
        frequency = new
    return frequency


def tank_span(spec, chars, sizes, tank):
    """Predicted LO at VTUNE 0 and 1.2 V for every corner and lscale, and the least margins."""
    rows = []
    low_max = spec.limit("lo_low").max * 1e6
    high_min = spec.limit("lo_high").min * 1e6
    coil = (tank.coil.w_um, tank.coil.s_um, tank.coil.d_um, tank.coil.turns)
    for name, corner in chars.items():
        mim = corner.mim_f_per_um2
        parts, varactor, a_node = tank_capacitances(spec, corner, sizes, tank, mim)
        fixed = sum(parts.values())
        for lscale in spec.lscales:
            high = lo_frequency(coil, lscale, fixed + varactor[0.0], a_node)
            low = lo_frequency(coil, lscale, fixed + varactor[1.2], a_node)
            rows.append({"corner": name, "lscale": lscale, "f_low_hz": low, "f_high_hz": high,
                         "low_margin_hz": low_max - low, "high_margin_hz": high - high_min,
                         "fixed_f": fixed, "a_node_f": a_node})
    return rows


def least_margin(rows):
    return min(min(row["low_margin_hz"], row["high_margin_hz"]) for row in rows)


def qvco_side(spec, corner, sizes, tank, lscale, vtune):
    """One tank side of the QVCO model at a corner, lscale and VTUNE (0 or 1.2 V)."""
    mim = corner.mim_f_per_um2
    mim_ratio = mim / sizes["mim_typical"]
    rppd_ratio = corner.rppd_ohm_per_square / sizes["rppd_typical"]
    parts, varactor, a_node = tank_capacitances(spec, corner, sizes, tank, mim)
    explicit = ("opposite core gate", "sense gate of the other core")
    fixed = sum(value for name, value in parts.items() if name not in explicit)
    coupler = tank.coupling.w_um * tank.coupling.l_um * tank.coupling.count * mim
    core = corner.sweeps["core"].at_current(sizes["core_current"], sizes["core_w_um"])
    sense = corner.sweeps["core"].at_current(sizes["sense_current"], sizes["sense_w_um"])
    coupling = corner.sweeps["coupling"]
    ron = (coupling.role.source - coupling.role.drain) / coupling.at_gate(sizes["coupling_bias_v"],
                                                                          sizes["coupling_w_um"])["ids"]
    return qvco.Side(
        coil=(tank.coil.w_um, tank.coil.s_um, tank.coil.d_um, tank.coil.turns), lscale=lscale,
        temperature=corner.temperature, sheet=corner.res, a_node_f=a_node, fixed_f=fixed,
        varactor_coupler_f=coupler, varactor_f=varactor[vtune] * coupler / (coupler - varactor[vtune]),
        varactor_bias_ohm=corner.rppd_ohm_per_square * tank.gate_bias.l_um / tank.gate_bias.w_um,
        core_gm=core["gm"], core_gds=core["gds"], core_gate_f=core["cgs"] + core["cgb"] + core["cgd"],
        core_coupler_f=sizes["core_gate_cap"] * mim_ratio, core_bias_ohm=sizes["core_gate_bias_ohm"] * rppd_ratio,
        coupling_ron=ron, core_a=sizes["core_current"],
        sense_gm=sense["gm"], sense_gds=sense["gds"], sense_gate_f=sense["cgs"] + sense["cgb"] + sense["cgd"],
        sense_coupler_f=sizes["sense_gate_cap"] * mim_ratio, sense_lag_ohm=sizes["sense_lag_ohm"] * rppd_ratio,
        sense_bias_ohm=sizes["sense_gate_bias_ohm"] * rppd_ratio, sense_a=sizes["sense_current"])


def lo_window(spec):
    return 0.6 * spec.lo_hz, 1.6 * spec.lo_hz


def senses(spec, chars, sizes, tank, lscale=1.0, vtunes=(0.0, 1.2)):
    """Both rotation senses at every corner and VTUNE: small-signal and large-signal frequency and amplitude."""
    low, high = lo_window(spec)
    rows = []
    for name, corner in chars.items():
        for vtune in vtunes:
            side = qvco_side(spec, corner, sizes, tank, lscale, vtune)
            row = {"corner": name, "lscale": lscale, "vtune": vtune}
            for sense in qvco.SENSES:
                row[f"f_small_{sense}"], row[f"g_small_{sense}"] = qvco.small_signal(side, sense, low, high)
                row[f"f_{sense}"], row[f"amplitude_{sense}"] = qvco.large_signal(side, sense, low, high)
            if row["amplitude_right"] is None or row["amplitude_wrong"] is None:
                row["ratio"] = None
            else:
                row["ratio"] = row["amplitude_right"] / row["amplitude_wrong"]
            rows.append(row)
    return rows


def slow_loop_gain(spec, corner, sizes, tank):
    """Least small-signal loop gain in the port table's sense at one corner over lscale and VTUNE, with its place."""
    low, high = lo_window(spec)
    least = None
    for lscale in spec.lscales:
        for vtune in (0.0, 1.2):
            side = qvco_side(spec, corner, sizes, tank, lscale, vtune)
            frequency, _ = qvco.small_signal(side, "right", low, high)
            if frequency is None:
                continue
            gain = qvco.loop_gain(side, frequency)
            if least is None or gain < least[0]:
                least = (gain, lscale, vtune, frequency, side)
    return least


# DC column

def replica_column(spec, corner, sizes):
    """VBT, the LNA gate bias, the tail node and M_b's operating point at one corner."""
    rppd_ratio = corner.rppd_ohm_per_square / sizes["rppd_typical"]
    unit = sizes["finger_um"]
    iref = spec.iref_a
    tail_unit = corner.sweeps["tail"].at_current(iref, unit * sizes["tail_unit_fingers"])
    replica_unit = corner.sweeps["replica"].at_current(iref, unit)
    vbt = tail_unit["vgs"]
    lna_gate = vbt + replica_unit["vgs"] - iref * sizes["shift_ohm"] * rppd_ratio

    # the replica's source sits at VBT and the pair's at the tail node, so their body effects differ
    tail_current = iref * sizes["mirror_ratio"]
    tail_node = lna_gate - corner.sweeps["lna"].at_current(tail_current / 2, sizes["lna_w_um"])["vgs"]
    tail = corner.sweeps["tail"].at_current(tail_current, sizes["tail_w_um"])
    return vbt, lna_gate, tail_node, tail


def column(spec, corner, sizes):
    """Node voltages and vds - vdsat margins at one corner."""
    hand = spec.hand
    vdd = spec.vdd
    vcm = vdd - hand["load_vsd_v"]
    vbg = vcm + hand["gate_bias_offset_v"]
    rppd_ratio = corner.rppd_ohm_per_square / sizes["rppd_typical"]

    iref = spec.iref_a
    vbt, lna_gate, tail_node, tail = replica_column(spec, corner, sizes)
    tail_current = iref * sizes["mirror_ratio"]
    core = corner.sweeps["core"].at_current(tail_current / 4, sizes["core_w_um"] + sizes["sense_w_um"])
    core_source = vbg - core["vgs"]

    switch_current = tail_current / 8
    sweep = corner.sweeps["switch"]
    reference_vds = sweep.role.drain - sweep.role.source

    def switch_current_at(drop):
        gate = min(max(vcm - core_source + drop + sweep.role.source, sweep.gate.min()), sweep.gate.max())
        return sweep.at_gate(gate, sizes["switch_w_um"])["ids"] * drop / reference_vds
    drop = bisect(switch_current_at, 0.0, core_source, switch_current)
    lna_drain = core_source - drop
    switch = sweep.at_gate(min(max(vcm - lna_drain + sweep.role.source, sweep.gate.min()), sweep.gate.max()),
                           sizes["switch_w_um"])

    lna = corner.sweeps["lna"].at_current(tail_current / 2, sizes["lna_w_um"])
    load = corner.sweeps["load"].at_current(tail_current / 4, sizes["load_w_um"])

    nodes = {"VDD": vdd, "A nodes and tank nodes": vcm, "VBG": vbg, "mixer outputs": core_source,
             "LNA drains": lna_drain, "tail node": tail_node, "LNA gate bias": lna_gate, "VBT": vbt}
    margins = {
        "M_b": tail_node - tail["vdss"],
        "LNA pair": lna_drain - tail_node - lna["vdss"],
        "switches": drop - switch["vdss"],
        "cores": vcm - core_source - core["vdss"],
        "IF loads": vdd - vcm - load["vdss"],
    }
    return nodes, margins, {"core": core, "lna": lna, "tail": tail, "load": load, "switch_drop": drop}


# gain

def gain(spec, corner, sizes, gm_pin, lo_peak_v):
    """Predicted conversion gain per channel, dB, with its losses."""
    hand = spec.hand
    tail_current = spec.iref_a * sizes["mirror_ratio"]
    load = corner.sweeps["load"].at_current(tail_current / 4, sizes["load_w_um"])
    rppd_ratio = corner.rppd_ohm_per_square / sizes["rppd_typical"]
    side = 1 / (1 / (sizes["load_r_ohm"] * rppd_ratio) + load["gds"] + 2 / spec.if_load_r_across_ohm)
    ideal = gm_pin * side / math.pi

    # IF transfer: core and sense device in common gate against the switches' time-averaged shunt
    stage = corner.sweeps["core"].at_current(tail_current / 4, sizes["core_w_um"] + sizes["sense_w_um"])
    core_input = (1 + side * stage["gds"]) / (stage["gm"] + stage["gmb"] + stage["gds"])
    core = corner.sweeps["core"].at_current(sizes["core_current"], sizes["core_w_um"])
    vcm = spec.vdd - hand["load_vsd_v"]
    sweep = corner.sweeps["switch"]
    reference_vds = sweep.role.drain - sweep.role.source
    samples = 64
    shunt = 0.0
    for k in range(samples):
        phase = 2 * math.pi * k / samples
        lo = lo_peak_v / 2 * math.sin(phase)
        conductances = []
        for sign in (1, -1):
            gate = vcm + sign * lo - sizes["lna_drain_v"] + sweep.role.source
            gate = min(max(gate, sweep.gate.min()), sweep.gate.max())
            conductances.append(sweep.at_gate(gate, sizes["switch_w_um"])["ids"] / reference_vds)
        shunt += 2 * conductances[0] * conductances[1] / (conductances[0] + conductances[1] + 1e-30)
    shunt /= samples
    shunt_ohm = 1 / shunt if shunt > 0 else float("inf")
    transfer = shunt_ohm / (shunt_ohm + 2 * core_input)

    # IF pole: A-node capacitance less the core's negative capacitance through the gate couplers
    gate_tau = sizes["core_gate_bias_ohm"] * rppd_ratio * sizes["core_gate_cap"]
    negative = core["gm"] * gate_tau
    a_node = if_capacitance(spec, corner, sizes) - negative
    pole_hz = 1 / (2 * math.pi * side * a_node)
    pole = 1 / math.sqrt(1 + (spec.if_hz / pole_hz) ** 2)
    commutation = 10 ** (-hand["commutation_loss_db"] / 20)
    total = ideal * transfer * pole * commutation
    return {"ideal_db": 20 * math.log10(ideal), "transfer_db": 20 * math.log10(transfer),
            "pole_db": 20 * math.log10(pole), "pole_mhz": pole_hz / 1e6, "negative_pf": negative * 1e12,
            "commutation_db": -hand["commutation_loss_db"], "gain_db": 20 * math.log10(total),
            "load_side_ohm": side}


def if_capacitance(spec, corner, sizes):
    """Capacitance of one IF output at the IF: the A node and, through the coil, the tank node."""
    parts, varactor, a_node = tank_capacitances(spec, corner, sizes, sizes["tank"], corner.mim_f_per_um2)
    return a_node + sum(parts.values()) + sum(varactor.values()) / len(varactor)


# IF impedance

def if_impedance(spec, corner, sizes, frequencies, side):
    """Least real part of the differential impedance into an IF pair, per side, over frequencies.

    side is the IF load of one output at this corner, the specified load included.
    """
    core = corner.sweeps["core"].at_current(sizes["core_current"], sizes["core_w_um"])
    rppd_ratio = corner.rppd_ohm_per_square / sizes["rppd_typical"]
    bias = sizes["core_gate_bias_ohm"] * rppd_ratio
    gate = core["cgs"] + core["cgb"] + core["cgd"]
    capacitance = if_capacitance(spec, corner, sizes)
    least = None
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        # the opposite side's voltage reaches the gate through the coupler and the bias resistor
        coupling = s * bias * sizes["core_gate_cap"] / (1 + s * bias * (sizes["core_gate_cap"] + gate))
        admittance = 1 / side + s * capacitance - core["gm"] * coupling
        real = (1 / admittance).real
        if least is None or real < least[0]:
            least = (real, frequency)
    return least


# the whole start point

def lna_half_fingers_for(spec):
    """Fingers of one LNA half, one per reference current; each side of the pair has an I and a Q half."""
    return max(1, math.floor(spec.tail_a / 4 / spec.iref_a + 0.5))


def characterise_and_solve(spec, corners, tank, build=devices.BUILD):
    """Two passes: the second characterises the LNA, its replica and M_b at the finger width the first chose.

    The LNA unit is one half, so that its overlap capacitance is counted once per half.
    """
    voltages = initial_voltages(spec)
    varactor = {"w_um": tank.varactor.w_um, "l_um": tank.varactor.l_um, "fingers": tank.varactor.fingers}
    seconds = 0.0
    finger = 5.0
    fingers = lna_half_fingers_for(spec)
    for _ in range(2):
        chars, spent = devices.characterise_all(corners, spec.lo_hz, spec.hand["lo_peak_v"] / 2, varactor,
                                                build=build, lna_finger_um=finger, lna_fingers=fingers, **voltages)
        seconds += spent
        point = solve(spec, chars, tank)
        finger = point.sizes["finger_um"]
    return chars, point, seconds


def initial_voltages(spec):
    hand = spec.hand
    vcm = spec.vdd - hand["load_vsd_v"]
    vbg = vcm + hand["gate_bias_offset_v"]
    core_source = vbg - 0.55
    return {"tank_v": vcm, "gate_v": vbg, "core_source_v": core_source,
            "lna_drain_v": core_source - hand["switch_drop_v"], "tail_v": hand["tail_v"],
            "vdd": spec.vdd, "load_l_um": hand["load_l_um"]}


def width_for(function, target, bounds, rising=True):
    low, high = bounds
    if (function(high) < target) == rising and (function(low) < target) == rising:
        return None
    return bisect(function, low, high, target, rising)


def width_at_gm_over_id(spec, sweep, current, key, bound):
    """Width at which a device carrying current reaches the gm/Id of [hand] key, within [bounds] bound."""
    def gm_over_id(width):
        return sweep.at_current(current, width)["gm"] / current
    width = width_for(gm_over_id, spec.hand[key], spec.bounds[bound])
    if width is None:
        raise EggstackError(spec.path, f"[hand] {key} {spec.hand[key]} is out of reach within [bounds] {bound} "
                                       f"{spec.bounds[bound]}")
    return width


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 6)


def solve(spec, chars, tank, widths=None):
    """Sizes and predictions of the start point.

    widths, a (core, sense pair) width in um, takes the place of the solver's own choice of both, for
    studies of the sense pair around the start point.
    """
    hand = spec.hand
    point = Point()
    sizes = point.sizes
    tt = chars["tt"]
    slow = chars["slow"]
    voltages = initial_voltages(spec)
    vcm, vbg = voltages["tank_v"], voltages["gate_v"]
    omega_lo = 2 * math.pi * spec.lo_hz

    # bias: one LNA finger per reference current, each side two equal halves, the tail twice the pair's fingers
    lna_fingers = 2 * lna_half_fingers_for(spec)
    sizes["lna_half_fingers"] = lna_fingers // 2
    sizes["mirror_ratio"] = 2 * lna_fingers
    sizes["lna_current"] = lna_fingers * spec.iref_a
    tail_current = 2 * sizes["lna_current"]
    sizes["rppd_typical"] = tt.rppd_ohm_per_square

    # LNA width for its gm/Id at the typical corner
    width = width_at_gm_over_id(spec, tt.sweeps["lna"], sizes["lna_current"], "lna_gm_over_id", "lna_w_um")
    finger = max(snap(width / lna_fingers), 0.3)
    sizes["finger_um"] = finger
    sizes["lna_fingers"] = lna_fingers
    sizes["lna_w_um"] = snap(finger * lna_fingers)

    # switches: the DC drop at half the pair current, gate on the tank DC
    sweep = tt.sweeps["switch"]
    reference_vds = sweep.role.drain - sweep.role.source
    gate = vcm - voltages["lna_drain_v"] + sweep.role.source
    per_um = sweep.at_gate(gate, 1.0)["ids"] / reference_vds
    switch_w = tail_current / 8 / hand["switch_drop_v"] / per_um
    sizes["switch_w_um"] = FINGER_UM * max(1, round(switch_w / FINGER_UM))
    sizes["lna_drain_v"] = voltages["lna_drain_v"]

    # input match
    matched = size_match(spec, tt, sizes["lna_w_um"], sizes["lna_current"], sizes["switch_w_um"])
    sizes.update(cex=matched["cex"], block=matched["block"], gate_bias=matched["gate_bias"],
                 lg=matched["lg"], ls=matched["ls"])

    # tail: k fingers of the replica per reference current, the least k that keeps M_b's margin at slow,
    # and the replica's level shift that puts the tail node at its planned voltage at the typical corner
    lna_vgs = {name: corner.sweeps["lna"].at_current(sizes["lna_current"], sizes["lna_w_um"])["vgs"]
               for name, corner in chars.items()}
    replica_vgs = {name: corner.sweeps["replica"].at_current(spec.iref_a, finger)["vgs"]
                   for name, corner in chars.items()}
    for k in range(1, 5):
        vbt = tt.sweeps["tail"].at_current(spec.iref_a, k * finger)["vgs"]
        shift = (vbt + replica_vgs["tt"] - lna_vgs["tt"] - hand["tail_v"]) / spec.iref_a
        if shift <= 0:
            raise EggstackError(spec.path, f"[hand] tail_v {hand['tail_v']} V is above what the replica gives "
                                           f"at VBT {vbt:.3f} V")
        sizes.update(tail_unit_fingers=k, shift_ohm=shift, tail_w_um=snap(2 * lna_fingers * k * finger))
        _, _, tail_node, tail = replica_column(spec, slow, sizes)
        if tail_node - tail["vdss"] >= hand["margin_tail_v"]:
            break
    else:
        point.notes.append(f"M_b keeps only {(tail_node - tail['vdss']) * 1e3:.0f} mV at the slow corner with "
                           f"{k} replica fingers")

    # IF loads
    sizes["load_l_um"] = hand["load_l_um"]

    def load_vdsat(width):
        return slow.sweeps["load"].at_current(tail_current / 4, width)["vdss"]
    load_w = width_for(load_vdsat, hand["load_vsd_v"] - hand["margin_load_v"], (20.0, 2000.0), rising=False)
    if load_w is None:
        raise EggstackError(spec.path, "no IF load width keeps its margin at the slow corner")
    sizes["load_w_um"] = 10.0 * math.ceil(load_w / 10.0)
    load = tt.sweeps["load"].at_current(tail_current / 4, sizes["load_w_um"])
    sizes["load_cdd"] = load["cdd"]
    conductance = 1 / hand["if_load_ohm"] - load["gds"] - 2 / spec.if_load_r_across_ohm
    if conductance <= 0:
        raise EggstackError(spec.path, f"[hand] if_load_ohm {hand['if_load_ohm']} is out of reach: the PMOS "
                                       f"and the specified load alone give less")
    sizes["load_r_ohm"] = 1 / conductance
    sizes["load_side_ohm"] = hand["if_load_ohm"]

    # cores, coupling devices and sense pairs, sized against the tank loss at the slow corner
    sizes["side_current"] = tail_current / 4
    sizes["coupling_bias_v"] = hand["coupling_bias_v"]
    sizes["gate_bias_offset_v"] = hand["gate_bias_offset_v"]
    sizes["varactor_unit_w_um"] = tank.varactor.w_um
    sizes["mim_typical"] = tt.mim_f_per_um2
    # the coupling device's on-resistance is greatest at the slow corner, where the LO is weakest
    unit = slow.sweeps["coupling"].at_gate(hand["coupling_bias_v"], 1.0)
    ron_per_um = (slow.sweeps["coupling"].role.source - slow.sweeps["coupling"].role.drain) / unit["ids"]

    def share(core_w, sense_w):
        """The side's current splits between core and sense device by width: same gate, source and drain."""
        sizes["core_current"] = sizes["side_current"] * core_w / (core_w + sense_w)
        sizes["sense_current"] = sizes["side_current"] - sizes["core_current"]

    def size_core(width):
        """Gate coupling and coupling device for a core width."""
        sizes["core_w_um"] = width
        core = tt.sweeps["core"].at_current(sizes["core_current"], width)
        gate_c = core["cgs"] + core["cgb"] + core["cgd"]
        sizes["core_gate_cap"] = hand["core_coupler_ratio"] * gate_c
        sizes["core_gate_bias_ohm"] = 1 / (2 * math.pi * hand["gate_corner_mhz"] * 1e6
                                           * (sizes["core_gate_cap"] + gate_c))
        ron_wanted = hand["coupling_ratio"] / (omega_lo * gate_c)
        sizes["coupling_w_um"] = max(snap(ron_per_um / ron_wanted, 0.5), 1.0)
        sizes["coupling_ron"] = ron_per_um / sizes["coupling_w_um"]
        pmos = tt.sweeps["coupling"].at_gate(hand["coupling_bias_v"], sizes["coupling_w_um"])
        sizes["coupling_gate_cap"] = hand["coupling_coupler_ratio"] * (pmos["cgs"] + pmos["cgb"] + pmos["cgd"])
        sizes["coupling_gate_bias_ohm"] = hand["coupling_gate_bias_kohm"] * 1e3

    def size_sense(width):
        """Coupler, gate bias and the lag resistor that puts the sense gate sense_lag_deg behind at the LO."""
        sizes["sense_w_um"] = width
        share(sizes["core_w_um"], width)
        sense = tt.sweeps["core"].at_current(sizes["sense_current"], width)
        gate_c = sense["cgs"] + sense["cgb"] + sense["cgd"]
        sizes["sense_gate_cap"] = hand["sense_coupler_ratio"] * gate_c
        sizes["sense_gate_bias_ohm"] = hand["sense_gate_bias_kohm"] * 1e3

        def lag(resistance):
            gate = 1 / (1 / sizes["sense_gate_bias_ohm"] + 1j * omega_lo * gate_c)
            path = 1 / (1j * omega_lo * sizes["sense_gate_cap"]) + resistance + gate
            return -math.degrees(cmath.phase(gate / path))
        sizes["sense_lag_ohm"] = bisect(lag, 1.0, 1e5, hand["sense_lag_deg"])

    def size_qvco(core_w):
        """Core, coupling device and the least sense pair whose wanted sense beats the other by
        sense_amplitude_ratio at every corner; returns the sense width and the loop gain at slow."""
        low, high = spec.bounds["sense_w_um"]
        sense_w = FINGER_UM * max(1, math.ceil(low / FINGER_UM))
        while sense_w <= high:
            share(core_w, sense_w)
            size_core(core_w)
            size_sense(sense_w)
            ratios = [row["ratio"] for row in senses(spec, chars, sizes, tank)]
            if all(ratio is not None and ratio >= hand["sense_amplitude_ratio"] for ratio in ratios):
                return sense_w, slow_loop_gain(spec, slow, sizes, tank)
            sense_w += FINGER_UM
        raise EggstackError(spec.path, f"no sense pair within [bounds] sense_w_um {spec.bounds['sense_w_um']} "
                                       f"reaches [hand] sense_amplitude_ratio {hand['sense_amplitude_ratio']} "
                                       f"beside {core_w:g} um cores")

    # core width from its gm/Id at the typical corner, widened until the loop gain at slow holds with the
    # sense pair in place
    sizes["sense_w_um"] = 0.0
    share(1.0, 0.0)
    if widths is not None:
        share(*widths)
        size_core(widths[0])
        size_sense(widths[1])
        loop_gain = slow_loop_gain(spec, slow, sizes, tank)
    else:
        width = width_at_gm_over_id(spec, tt.sweeps["core"], sizes["side_current"], "core_gm_over_id",
                                    "core_w_um")
        core_w = FINGER_UM * max(1, round(width / FINGER_UM))
        while True:
            sense_w, loop_gain = size_qvco(core_w)
            if loop_gain[0] >= hand["core_loop_gain"] or core_w + FINGER_UM > spec.bounds["core_w_um"][1]:
                break
            core_w += FINGER_UM
    if loop_gain[0] < hand["core_loop_gain"]:
        point.notes.append(f"the small-signal loop gain at slow is {loop_gain[0]:.2f} with "
                           f"{sizes['core_w_um']:g} um cores, below {hand['core_loop_gain']}")
    sizes["loop_gain_slow"] = loop_gain
    stage = tt.sweeps["core"].at_current(sizes["side_current"], sizes["core_w_um"] + sizes["sense_w_um"])
    sizes["source_cap"] = 5 * stage["gm"] / omega_lo

    # tank: keep it where it covers the band with margin, else move the varactor bank
    tank, moved = place_tank(spec, chars, sizes, tank)
    if moved:
        point.notes.append(f"the tank's varactor bank moved to {tank.varactor.count} units and a "
                           f"{tank.coupling.w_um:g} um coupler")
    sizes["tank"] = tank
    sizes["tank_moved"] = moved
    sizes["a_node_f"] = tank_capacitances(spec, tt, sizes, tank, tt.mim_f_per_um2)[2]

    # CMFB tail: fingers of the LNA's width on VBT, counted at the tail's drain voltage in the amplifier
    vbt = replica_column(spec, tt, sizes)[0]
    per_finger = tt.sweeps["cmfb_tail"].at_gate(vbt, finger)["ids"]
    cmfb_fingers = max(1, math.floor(spec.cmfb_a / 2 / per_finger + 0.5))
    sizes["cmfb_fingers"] = cmfb_fingers
    sizes["cmfb_current"] = per_finger * cmfb_fingers

    # ladder and start-up
    ladder = spec.bias_a - spec.iref_a
    sizes["ladder_ohm"] = {
        "top": (spec.vdd - vbg) / ladder,
        "gate": (vbg - vcm) / ladder,
        "common": (vcm - hand["coupling_bias_v"]) / ladder,
        "bottom": hand["coupling_bias_v"] / ladder,
    }

    predict(spec, chars, point)
    for name, value in bounded(sizes, tt).items():
        least, greatest = spec.bounds[name]
        if not least <= value <= greatest:
            point.notes.append(f"{name} = {value:.4g} lies outside the search bounds [{least:g}, {greatest:g}]")
    return point


def bounded(sizes, corner):
    """The start point's values of the search variables, in the units of [bounds]."""
    tank = sizes["tank"]
    return {
        "lna_w_um": sizes["lna_w_um"],
        "cex_pf": sizes["cex"] * 1e12,
        "lg_turns": sizes["lg"][3],
        "ls_turns": sizes["ls"][3],
        "switch_w_um": sizes["switch_w_um"],
        "core_w_um": sizes["core_w_um"],
        "coupling_w_um": sizes["coupling_w_um"],
        "sense_w_um": sizes["sense_w_um"],
        "varactor_units": tank.varactor.count,
        "a_bypass_pf": tank.bypass.w_um * tank.bypass.l_um * tank.bypass.count * corner.mim_f_per_um2 * 1e12,
        "load_r_kohm": sizes["load_r_ohm"] / 1e3,
        "load_l_um": sizes["load_l_um"],
        "gate_bias_offset_v": sizes["gate_bias_offset_v"],
        "coupling_bias_v": sizes["coupling_bias_v"],
        "mirror_ratio": sizes["mirror_ratio"],
    }


def place_tank(spec, chars, sizes, tank):
    required = spec.hand["tank_margin"] * spec.lo_hz
    rows = tank_span(spec, chars, sizes, tank)
    if least_margin(rows) >= required:
        return tank, False
    best = None
    for count in range(spec.bounds["varactor_units"][0], spec.bounds["varactor_units"][1] + 1):
        for side in (40.0, 50.0, 60.0, 70.0):
            candidate = replace_tank(tank, count, side)
            margin = least_margin(tank_span(spec, chars, sizes, candidate))
            if best is None or margin > best[0]:
                best = (margin, candidate)
    return best[1], True


def replace_tank(tank, count, side):
    return replace(tank, varactor=replace(tank.varactor, count=count),
                   coupling=replace(tank.coupling, w_um=side, l_um=side))


def predict(spec, chars, point):
    sizes = point.sizes
    predicted = point.predicted
    tt = chars["tt"]
    predicted["span"] = tank_span(spec, chars, sizes, sizes["tank"])
    predicted["senses"] = senses(spec, chars, sizes, sizes["tank"])
    predicted["column"] = {}
    predicted["match"] = {}
    predicted["gain"] = {}
    predicted["if_impedance"] = {}
    frequencies = [1e3 * 10 ** (k / 10) for k in range(0, 45)] + [30e6]
    for name, corner in chars.items():
        temperature = corner.temperature
        mim_ratio = corner.mim_f_per_um2 / tt.mim_f_per_um2
        predicted["column"][name] = column(spec, corner, sizes)
        nominal = match_at(spec, corner, sizes, mim_ratio, 1.0, temperature)
        halved = match_at(spec, corner, sizes, mim_ratio, 0.5, temperature, resonant=False)
        predicted["match"][name] = {"nominal": nominal, "ls_halved": halved}
        predicted["gain"][name] = gain(spec, corner, sizes, nominal["gm_pin"], spec.hand["lo_peak_v"])
        predicted["if_impedance"][name] = if_impedance(spec, corner, sizes, frequencies,
                                                       predicted["gain"][name]["load_side_ohm"])
    tail_current = spec.iref_a * sizes["mirror_ratio"]
    ladder = spec.vdd / sum(sizes["ladder_ohm"].values())
    predicted["current"] = {"tail": tail_current, "reference and replica": spec.iref_a, "ladder": ladder,
                            "CMFB": 2 * sizes["cmfb_current"]}
    predicted["current"]["total"] = sum(predicted["current"].values())


# design point

def mos(w_um, l_um, fingers, count=1):
    return {"kind": None, "w_um": snap(w_um), "l_um": snap(l_um), "fingers": int(fingers), "count": int(count)}


def nmos(w_um, l_um, fingers, count=1):
    return dict(mos(w_um, l_um, fingers, count), kind="nmos")


def pmos(w_um, l_um, fingers, count=1):
    return dict(mos(w_um, l_um, fingers, count), kind="pmos")


def cmim(capacitance, per_um2):
    side, count = square_side_um(capacitance, per_um2)
    return {"kind": "cmim", "w_um": snap(side), "l_um": snap(side), "count": count}


def rppd(resistance, sheet, w_um=0.5):
    return {"kind": "rppd", "w_um": w_um, "l_um": snap(rppd_length_um(resistance, sheet, w_um))}


def coil_entry(geometry):
    w, s, d, turns = geometry
    return {"kind": "inductor2", "w_um": w, "s_um": s, "d_um": d, "turns": int(turns)}


def design_devices(spec, point, mim, sheet):
    """Device table of the design point, one entry per device group."""
    sizes = point.sizes
    finger = sizes["finger_um"]
    cmfb_fingers = sizes["cmfb_fingers"]
    entries = {
        "lna": nmos(sizes["lna_w_um"] / 2, 0.13, sizes["lna_half_fingers"]),
        "lna_cex": cmim(sizes["cex"], mim),
        "lna_block": cmim(sizes["block"], mim),
        "lna_gate_bias": rppd(sizes["gate_bias"], sheet),
        "lg": coil_entry(sizes["lg"]),
        "ls": coil_entry(sizes["ls"]),
        "tail": nmos(sizes["tail_w_um"], 0.13, 2 * sizes["lna_fingers"] * sizes["tail_unit_fingers"]),
        "replica": nmos(finger, 0.13, 1),
        "replica_tail": nmos(finger * sizes["tail_unit_fingers"], 0.13, sizes["tail_unit_fingers"]),
        "shift": rppd(sizes["shift_ohm"], sheet),
        "switch": nmos(sizes["switch_w_um"], 0.13, sizes["switch_w_um"] / FINGER_UM),
        "core": nmos(sizes["core_w_um"], 0.13, sizes["core_w_um"] / FINGER_UM),
        "core_gate_cap": cmim(sizes["core_gate_cap"], mim),
        "core_gate_bias": rppd(sizes["core_gate_bias_ohm"], sheet),
        "source_cap": cmim(sizes["source_cap"], mim),
        "coupling": pmos(sizes["coupling_w_um"], 0.13, max(1, round(sizes["coupling_w_um"] / FINGER_UM))),
        "coupling_gate_cap": cmim(max(sizes["coupling_gate_cap"], 0.1e-12), mim),
        "coupling_gate_bias": rppd(sizes["coupling_gate_bias_ohm"], sheet),
        "sense": nmos(sizes["sense_w_um"], 0.13, sizes["sense_w_um"] / FINGER_UM),
        "sense_gate_cap": cmim(sizes["sense_gate_cap"], mim),
        "sense_lag": rppd(sizes["sense_lag_ohm"], sheet),
        "sense_gate_bias": rppd(sizes["sense_gate_bias_ohm"], sheet),
        "startup_inject": pmos(2.0, 0.13, 1),
        "startup_charge": pmos(0.5, 4.0, 1),
        "startup_bias": pmos(0.5, 0.13, 1),
        "startup_cap": cmim(1e-12, mim),
        "load": pmos(sizes["load_w_um"], sizes["load_l_um"], sizes["load_w_um"] / (2 * FINGER_UM)),
        "load_r": rppd(sizes["load_r_ohm"], sheet, 1.0),
        "cmfb_pair": nmos(10.0, 0.5, 2),
        "cmfb_mirror": pmos(10.0, 0.5, 2),
        "cmfb_tail": nmos(finger * cmfb_fingers, 0.13, cmfb_fingers),
        "cmfb_comp": cmim(2e-12, mim),
        "ladder_top": rppd(sizes["ladder_ohm"]["top"], sheet),
        "ladder_gate": rppd(sizes["ladder_ohm"]["gate"], sheet),
        "ladder_common": rppd(sizes["ladder_ohm"]["common"], sheet),
        "ladder_bottom": rppd(sizes["ladder_ohm"]["bottom"], sheet),
        "decouple": cmim(2e-12, mim),
    }
    return entries


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(value)


COMMENTS = {
    "lna": "LNA half, four in all: each side of the pair has an I half and a Q half; one finger per replica unit",
    "lna_cex": "gate-source capacitor Cex, each half",
    "lna_block": "DC block at each RF input",
    "lna_gate_bias": "rppd from the LNA gate bias to each gate",
    "lg": "gate coil Lg, each half",
    "ls": "degeneration coil Ls, each half",
    "tail": "tail device M_b",
    "replica": "replica unit of the LNA device, one finger",
    "replica_tail": "replica unit of M_b",
    "shift": "level shift of the replica, two resistors carrying IREF",
    "switch": "mixer switch, four per quad",
    "core": "QVCO core device, two per core",
    "core_gate_cap": "coupler from the coupling device to each core gate",
    "core_gate_bias": "rppd from VBG to each core gate",
    "source_cap": "capacitor between the two sources of a core",
    "coupling": "coupling PMOS in series with each core gate, well on its source",
    "coupling_gate_cap": "coupler from the other core's tank node to each coupling gate",
    "coupling_gate_bias": "rppd from VCP to each coupling gate",
    "sense": "sense pair device, two per core",
    "sense_gate_cap": "coupler from the other core's tank node to each sense gate",
    "sense_lag": "rppd in series from the coupler to each sense gate",
    "sense_gate_bias": "rppd from VBG to each sense gate",
    "startup_inject": "start-up device and its held-off dummy",
    "startup_charge": "device that charges the start-up capacitor",
    "startup_bias": "bias kick from VDDS into the LNA gate bias",
    "startup_cap": "start-up capacitor on SUCAP, and on the bias kick's node",
    "load": "PMOS IF load, one per IF output",
    "load_r": "rppd from each IF output to the CMFB sense node",
    "cmfb_pair": "CMFB input pair, each channel",
    "cmfb_mirror": "CMFB mirror load, each channel",
    "cmfb_tail": "CMFB tail, biased from VBT",
    "cmfb_comp": "CMFB output capacitor to VDD",
    "ladder_top": "bias ladder, VDD to VBG",
    "ladder_gate": "bias ladder, VBG to VCM",
    "ladder_common": "bias ladder, VCM to VCP",
    "ladder_bottom": "bias ladder, VCP to VSS",
    "decouple": "decoupling of each bias node",
}


def design_text(spec, point, entries, tank_file, source):
    lines = [
        "# Design point of the QLMV cell.",
        f"# Written by eggstack hand from {source}; eggstack size replaces it with the chosen point.",
        "",
        "[cell]",
        'name = "qlmv"',
        'ports = ["VDD", "VSS", "RFP", "RFN", "IFIP", "IFIN", "IFQP", "IFQN", "VTUNE", "IREF", "VDDS"]',
        f'tank = "{tank_file}"',
        "",
    ]
    for name, entry in entries.items():
        lines.append(f"# {COMMENTS[name]}")
        lines.append(f"[{name}]")
        for key, value in entry.items():
            lines.append(f"{key} = {toml_value(value)}")
        lines.append("")
    return "\n".join(lines)


def tank_text(tank, source):
    lines = [
        "# Design point of the QVCO tank, one core's resonator.",
        f"# The varactor bank was placed by eggstack hand from {source}.",
        "# The netlist writer (eggstack.netlist) and the layout script (layout/tank.py) both read this file.",
        "",
        "[cell]", f'name = "{tank.name}"', "ports = " + toml_value(list(tank.ports)), "",
        "# SG13_dev inductor2, one per tank side, from TP (TN) to AP (AN)",
        "[coil]", f"w_um = {tank.coil.w_um!r}", f"s_um = {tank.coil.s_um!r}", f"d_um = {tank.coil.d_um!r}",
        f"turns = {tank.coil.turns}", "",
        "# PMOS varactor bank per side: drain, source and well on VTUNE",
        "[varactor]", f"w_um = {tank.varactor.w_um!r}", f"l_um = {tank.varactor.l_um!r}",
        f"fingers = {tank.varactor.fingers}", f"count = {tank.varactor.count}", "",
        "# cap_cmim from each tank node to its varactor gates",
        "[coupling]", f"w_um = {tank.coupling.w_um!r}", f"l_um = {tank.coupling.l_um!r}",
        f"count = {tank.coupling.count}", "",
        "# rppd from each varactor gate node to VSS",
        "[gate_bias]", f"w_um = {tank.gate_bias.w_um!r}", f"l_um = {tank.gate_bias.l_um!r}", "",
        "# cap_cmim from AP and from AN to VSS",
        "[bypass]", f"w_um = {tank.bypass.w_um!r}", f"l_um = {tank.bypass.l_um!r}",
        f"count = {tank.bypass.count}", "",
    ]
    return "\n".join(lines)


# report

def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)), rule]
    out += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    out.append(rule)
    return "\n".join(out)


def report(spec, chars, point):
    sizes = point.sizes
    predicted = point.predicted
    out = []
    out.append("Device figures at the planned bias (ngspice operating points)")
    rows = []
    for name, corner in chars.items():
        point_lna = corner.sweeps["lna"].at_current(sizes["lna_current"], sizes["lna_w_um"])
        rows.append([name, f"{point_lna['cgs'] / sizes['lna_w_um'] * 1e15:.3f}",
                     f"{point_lna['gm'] / sizes['lna_current']:.1f}", f"{point_lna['gm'] * 1e3:.2f}",
                     f"{point_lna['vgs']:.3f}", f"{corner.mim_f_per_um2 * 1e15:.3f}",
                     f"{corner.rppd_ohm_per_square:.0f}"])
    out.append(table(["corner", "Cgsw (fF/um)", "gm/Id (1/V)", "gm (mS)", "Vgs (V)", "MIM (fF/um2)",
                      "rppd (ohm/sq)"], rows))

    out.append("\nInput match, each half (Rs = %.0f ohm)" % (spec.source_ohm / 2))
    rows = []
    for name, pair in predicted["match"].items():
        nominal, halved = pair["nominal"], pair["ls_halved"]
        rows.append([name, f"{nominal['f0_hz'] / 1e6:.0f}", f"{nominal['re_zin']:.1f}",
                     f"{nominal['s11_worst_db']:.1f}", f"{halved['s11_worst_db']:.1f}",
                     "caught" if halved["s11_worst_db"] > spec.limit("s11").max else "missed",
                     f"{nominal['gm_pin'] * 1e3:.1f}"])
    out.append(table(["corner", "w0 (MHz)", "Re Zin (ohm)", "S11 worst (dB)", "Ls halved (dB)", "fault",
                      "Gm (mS)"], rows))

    out.append("\nLO span (predicted, MHz)")
    rows = [[row["corner"], f"{row['lscale']:g}", f"{row['f_low_hz'] / 1e6:.0f}", f"{row['f_high_hz'] / 1e6:.0f}",
             f"{row['low_margin_hz'] / 1e6:.0f}", f"{row['high_margin_hz'] / 1e6:.0f}",
             f"{row['fixed_f'] * 1e15:.0f}"] for row in predicted["span"]]
    out.append(table(["corner", "lscale", "VTUNE 1.2", "VTUNE 0", "low margin", "high margin",
                      "fixed load (fF)"], rows))

    out.append("\nDC column (V) and vds - vdsat margins (mV)")
    names = list(next(iter(predicted["column"].values()))[0])
    rows = [[node] + [f"{predicted['column'][corner][0][node]:.3f}" for corner in chars] for node in names]
    margins = list(next(iter(predicted["column"].values()))[1])
    rows += [[f"margin {device}"] + [f"{predicted['column'][corner][1][device] * 1e3:.0f}" for corner in chars]
             for device in margins]
    out.append(table(["node"] + list(chars), rows))

    out.append("\nConversion gain per channel (dB)")
    rows = [[name, f"{g['ideal_db']:.1f}", f"{g['transfer_db']:.1f}", f"{g['pole_db']:.1f}",
             f"{g['pole_mhz']:.1f}", f"{g['commutation_db']:.1f}", f"{g['gain_db']:.1f}"]
            for name, g in predicted["gain"].items()]
    out.append(table(["corner", "Gm R/pi", "IF transfer", "IF pole", "pole (MHz)", "commutation", "gain"], rows))

    out.append("\nIF impedance: least real part per side from 1 kHz to 30 MHz")
    rows = [[name, f"{value[0]:.0f}", f"{value[1] / 1e6:.3g}"] for name, value in predicted["if_impedance"].items()]
    out.append(table(["corner", "least Re (ohm)", "at (MHz)"], rows))

    out.append("\nCurrent budget (mA)")
    rows = [[name, f"{value * 1e3:.3f}"] for name, value in predicted["current"].items()]
    out.append(table(["branch", "current"], rows))

    out.append("\nRotation senses at lscale 1: small-signal at the DC point, and fully switching")
    rows = []
    columns = (("f_small_right", 1e-6, "{:.0f}"), ("g_small_right", 1e3, "{:.2f}"), ("f_small_wrong", 1e-6, "{:.0f}"),
               ("g_small_wrong", 1e3, "{:.2f}"), ("f_right", 1e-6, "{:.0f}"), ("amplitude_right", 1, "{:.2f}"),
               ("f_wrong", 1e-6, "{:.0f}"), ("amplitude_wrong", 1, "{:.2f}"), ("ratio", 1, "{:.2f}"))
    for row in predicted["senses"]:
        rows.append([row["corner"], f"{row['vtune']:g}"] +
                    ["none" if row[key] is None else form.format(row[key] * scale) for key, scale, form in columns])
    out.append(table(["corner", "VTUNE", "f right", "G right (mS)", "f wrong", "G wrong (mS)", "f right, LO",
                      "peak right (V)", "f wrong, LO", "peak wrong (V)", "ratio"], rows))

    gain_slow, lscale, vtune, frequency, side = sizes["loop_gain_slow"]
    losses = {name: value.real for name, value in qvco.parts(side, 2 * math.pi * frequency).items()}
    total = sum(losses.values())
    out.append(f"\nTank loss per side at the slow corner's least loop gain, {gain_slow:.2f} at lscale {lscale:g}, "
               f"VTUNE {vtune:g} V, {frequency / 1e6:.0f} MHz")
    rows = [[name, f"{value * 1e3:.3f}", f"{100 * value / total:.0f}"]
            for name, value in sorted(losses.items(), key=lambda item: -item[1])]
    rows.append(["tank", f"{total * 1e3:.3f}", "100"])
    out.append(table(["part", "conductance (mS)", "share (%)"], rows))
    lever = max(losses, key=losses.get)
    out.append(f"\nTank parallel resistance there: {1 / total:.0f} ohm per side; the largest share of the loss, "
               f"and the lever, is the {lever}")
    for note in point.notes:
        out.append(f"note: {note}")
    return "\n".join(out)


def fragment(text_report, source, out):
    """The report as an RST fragment: each heading line becomes a rubric, tables stay as they are."""
    lines = [f".. Generated by eggstack hand {source} --doc; rerun the command instead of editing.", "",
             "Start point", "-----------", "",
             f"The tables were printed by ``eggstack hand {source}`` ({study.run_name()}), which wrote "
             f"``{out}``. Every figure is the solver's prediction.", ""]
    for block in text_report.split("\n\n"):
        block_lines = block.strip("\n").splitlines()
        if block_lines and not block_lines[0].startswith("="):
            heading = block_lines.pop(0)
            lines += [f".. rubric:: {heading}", ""]
        rest = [line for line in block_lines if not line.startswith(("note:", "Tank parallel resistance"))]
        lines += rest + [""]
        lines += [line + "\n" for line in block_lines if line.startswith(("note:", "Tank parallel resistance"))]
    return "\n".join(lines).rstrip("\n") + "\n"


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eggstack hand", description="start point of the QLMV cell")
    parser.add_argument("spec", help="specification file, for example specs/l1_lowif.toml")
    parser.add_argument("--out", default=str(DESIGN), help="design point to write (default design/qlmv.toml)")
    parser.add_argument("--tank", default=str(TANK), help="tank design point (default design/tank.toml)")
    parser.add_argument("--doc", help="also write the report as a document fragment, for example doc/start_point.rst")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        spec = load_spec(args.spec)
        tank = load_tank(args.tank)
        corners = spice.corners(spec.limits_path)
        chars, point, seconds = characterise_and_solve(spec, corners, tank)
        tt = chars["tt"]
        entries = design_devices(spec, point, tt.mim_f_per_um2, tt.rppd_ohm_per_square)
        source = relative(args.spec)
        text = design_text(spec, point, entries, relative(args.tank), source)
        text_report = report(spec, chars, point)
        print(text_report)
        if args.doc:
            write_atomic(args.doc, fragment(text_report, source, relative(args.out)))
            print(f"wrote {relative(args.doc)}")
        if point.sizes["tank_moved"]:
            write_atomic(args.tank, tank_text(point.sizes["tank"], source))
            print(f"wrote {relative(args.tank)}")
        write_atomic(args.out, text)
        print(f"wrote {relative(args.out)}")
    except EggstackError as error:
        print(f"eggstack: {error}", file=sys.stderr)
        return 1
    print(f"ngspice {seconds:.1f} core-s, solver {time.process_time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
