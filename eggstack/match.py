"""Small-signal model of one half of the LNA input, for the hand solver.

The half is the DC block, the gate coil Lg, the LNA device with its Cex, gate
bias resistor and the Miller path to a resistive drain, and the degeneration
coil Ls to the tail node, which is a virtual ground for the differential input.
Both coils are our lumped inductor2 model. A small nodal solve gives the input
impedance, so w0, Re Zin, S11 over the band and the transconductance from the
pin follow without the textbook's approximations.
"""

import math
from dataclasses import dataclass

import numpy

from eggstack import inductor


@dataclass(frozen=True)
class Device:
    gm: float
    gmb: float
    gds: float
    cgs: float
    cgb: float
    cgd: float


@dataclass(frozen=True)
class Half:
    device: Device
    cex: float
    block: float
    gate_bias_ohm: float
    drain_ohm: float
    lg: tuple
    ls: tuple
    lg_scale: float = 1.0
    ls_scale: float = 1.0
    temperature: float = 27.0
    sheet: str = "typ"


class Network:
    """Nodal admittance matrix with ground as node 0."""

    def __init__(self, nodes):
        self.index = {name: k for k, name in enumerate(nodes)}
        self.matrix = numpy.zeros((len(nodes), len(nodes)), dtype=complex)

    def _at(self, node):
        return None if node == "0" else self.index[node]

    def admittance(self, a, b, value):
        i, j = self._at(a), self._at(b)
        if i is not None:
            self.matrix[i, i] += value
        if j is not None:
            self.matrix[j, j] += value
        if i is not None and j is not None:
            self.matrix[i, j] -= value
            self.matrix[j, i] -= value

    def transconductance(self, out_from, out_to, control_plus, control_minus, gm):
        """Current gm * (v(control_plus) - v(control_minus)) flowing from out_from to out_to through the source."""
        for out, sign in ((out_from, 1), (out_to, -1)):
            row = self._at(out)
            if row is None:
                continue
            for control, polarity in ((control_plus, 1), (control_minus, -1)):
                column = self._at(control)
                if column is not None:
                    self.matrix[row, column] += sign * polarity * gm

    def solve(self, injected):
        current = numpy.zeros(len(self.index), dtype=complex)
        for node, value in injected.items():
            current[self.index[node]] += value
        return dict(zip(self.index, numpy.linalg.solve(self.matrix, current)))


def coil(network, a, b, geometry, omega, scale, temperature, prefix, sheet="typ"):
    """Our inductor2 pi model between a and b, substrate to ground; a bare number is a lossless inductance."""
    if isinstance(geometry, (int, float)):
        network.admittance(a, b, 1 / (1j * omega * geometry * scale))
        return
    w, s, d, turns = geometry
    model = inductor.pi_model(w, s, d, turns, frequency=omega / (2 * math.pi), lscale=scale, temperature=temperature,
                              corner=sheet)
    network.admittance(a, b, 1 / (model["r"] + 1j * omega * model["l"]))
    substrate = 1 / model["rsub"] + 1j * omega * model["csub"]
    for end in (a, b):
        node = f"{prefix}_{end}"
        network.admittance(end, node, 1j * omega * model["cox"])
        network.admittance(node, "0", substrate)


def solve(half, frequency):
    """Node voltages for 1 A into the pin: returns (Zin, drain current per volt at the pin)."""
    omega = 2 * math.pi * frequency
    device = half.device
    nodes = ["in", "a", "g", "s", "d"]
    nodes += [name for name, geometry in (("lg_a", half.lg), ("lg_g", half.lg), ("ls_s", half.ls), ("ls_0", half.ls))
              if not isinstance(geometry, (int, float))]
    network = Network(nodes)
    network.admittance("in", "a", 1j * omega * half.block)
    coil(network, "a", "g", half.lg, omega, half.lg_scale, half.temperature, "lg", half.sheet)
    network.admittance("g", "0", 1 / half.gate_bias_ohm + 1j * omega * device.cgb)
    network.admittance("g", "s", 1j * omega * (device.cgs + half.cex))
    network.admittance("g", "d", 1j * omega * device.cgd)
    network.admittance("d", "0", 1 / half.drain_ohm)
    network.admittance("d", "s", device.gds)
    network.transconductance("d", "s", "g", "s", device.gm)
    network.transconductance("d", "s", "0", "s", device.gmb)
    coil(network, "s", "0", half.ls, omega, half.ls_scale, half.temperature, "ls", half.sheet)
    voltages = network.solve({"in": 1.0})
    zin = voltages["in"]
    drain_current = voltages["d"] / half.drain_ohm
    return zin, drain_current / zin


def resonance(half, low_hz, high_hz, points=400):
    """Frequency where Im Zin crosses zero from below, and Re Zin there; None where it does not."""
    frequencies = numpy.linspace(low_hz, high_hz, points)
    imaginary = [solve(half, f)[0].imag for f in frequencies]
    for k in range(points - 1):
        if imaginary[k] < 0 <= imaginary[k + 1]:
            low, high = frequencies[k], frequencies[k + 1]
            for _ in range(50):
                middle = (low + high) / 2
                if solve(half, middle)[0].imag < 0:
                    low = middle
                else:
                    high = middle
            f0 = (low + high) / 2
            return f0, solve(half, f0)[0].real
    return None


GAMMA_FLOOR = 1e-15


def s11_db(zin, reference_ohm):
    """Reflection in dB; an exact match reads as the floor of -300 dB."""
    gamma = (zin - reference_ohm) / (zin + reference_ohm)
    return 20 * math.log10(max(abs(gamma), GAMMA_FLOOR))


# The unit device's capacitance per width differs a little from that of the many-finger LNA, and the
# solver works at the planned bias rather than the one the cell settles at, so w0 may be 5 % off and
# Re Zin 20 %. A factor of 2 in Cgs moves w0 by a factor of 1.41 and swapped coils leave no resonance
# near the RF at all, so these faults stay well outside the bounds.
W0_TOLERANCE = 0.05
RE_ZIN_TOLERANCE = 0.20


def disagreements(predicted, simulated):
    """Figures of a predicted input half that miss an .ac run by more than their tolerance.

    predicted holds f0_hz and re_zin, simulated the bench's f0_mhz and re_zin_ohm; a figure that is
    missing or not a number disagrees.
    """
    f0 = predicted["f0_hz"]
    pairs = {"w0": (None if f0 is None else f0 / 1e6, simulated["f0_mhz"], "MHz", W0_TOLERANCE),
             "Re Zin": (predicted["re_zin"], simulated["re_zin_ohm"], "ohm", RE_ZIN_TOLERANCE)}
    missed = {}
    for figure, (value, measured, unit, tolerance) in pairs.items():
        if value is None:
            missed[figure] = f"{figure} not predicted (no resonance), {measured:.1f} {unit} simulated"
        elif not abs(value / measured - 1) <= tolerance:
            missed[figure] = f"{figure} {value:.1f} {unit} predicted, {measured:.1f} {unit} simulated"
    return missed


def worst_s11_db(half, band_hz, reference_ohm, points=41):
    """Worst S11 over the band and the frequency where it falls."""
    worst = None
    for f in numpy.linspace(band_hz[0], band_hz[1], points):
        value = s11_db(solve(half, f)[0], reference_ohm)
        if worst is None or value > worst[0]:
            worst = (value, f)
    return worst
