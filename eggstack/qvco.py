"""Small-signal and describing-function model of the two QVCO cores and their sense pairs.

Each tank side is modelled on its own, with the other side and the other core
reached through the symmetry of the two rotation senses: in the port table's
sense the Q tank leads the I tank by 90 degrees, in the other it lags. The
sense pair of a core takes the other core's tank through a coupler and a lag
resistor, so in one sense its current adds to the core's negative conductance
and in the other it subtracts. The model gives, for each sense, the
small-signal frequency and net conductance at the DC point, and the frequency
and amplitude that a fully switching core and sense pair settle at.
"""

import cmath
import math
from dataclasses import dataclass

from eggstack import inductor

SENSES = ("right", "wrong")


@dataclass(frozen=True)
class Side:
    """One tank side with its core and sense devices, at one corner, lscale and VTUNE."""
    coil: tuple
    lscale: float
    temperature: float
    sheet: str
    a_node_f: float
    fixed_f: float
    varactor_coupler_f: float
    varactor_f: float
    varactor_bias_ohm: float
    core_gm: float
    core_gds: float
    core_gate_f: float
    core_coupler_f: float
    core_bias_ohm: float
    coupling_ron: float
    core_a: float
    sense_gm: float
    sense_gds: float
    sense_gate_f: float
    sense_coupler_f: float
    sense_lag_ohm: float
    sense_bias_ohm: float
    sense_a: float


def coil_path(side, omega):
    """The coil with the A node's capacitance in series, and its oxide and substrate at the tank end."""
    model = inductor.pi_model(*side.coil, frequency=omega / (2 * math.pi), lscale=side.lscale,
                              temperature=side.temperature, corner=side.sheet)
    series = 1 / (model["r"] + 1j * omega * model["l"] + 1 / (1j * omega * side.a_node_f))
    substrate = 1 / model["rsub"] + 1j * omega * model["csub"]
    return series + 1 / (1 / (1j * omega * model["cox"]) + 1 / substrate)


def varactor_path(side, omega):
    gate = 1 / side.varactor_bias_ohm + 1j * omega * side.varactor_f
    return 1 / (1 / (1j * omega * side.varactor_coupler_f) + 1 / gate)


def core_gate(side, omega):
    """Transfer from the opposite tank node to a core gate, and the load that path puts on that node."""
    gate = 1 / (1 / side.core_bias_ohm + 1j * omega * side.core_gate_f)
    path = side.coupling_ron + 1 / (1j * omega * side.core_coupler_f) + gate
    return gate / path, 1 / path


def sense_gate(side, omega):
    """Transfer from the other core's tank node to a sense gate, and the load of that path."""
    gate = 1 / (1 / side.sense_bias_ohm + 1j * omega * side.sense_gate_f)
    path = 1 / (1j * omega * side.sense_coupler_f) + side.sense_lag_ohm + gate
    return gate / path, 1 / path


def parts(side, omega):
    """Admittance of one tank side to AC ground by part, the active devices' transconductance left out."""
    _, core_load = core_gate(side, omega)
    _, sense_load = sense_gate(side, omega)
    return {
        "coil": coil_path(side, omega),
        "varactor path": varactor_path(side, omega),
        "fixed capacitance": 1j * omega * side.fixed_f,
        "core output": side.core_gds,
        "sense output": side.sense_gds,
        "core gate path": core_load,
        "sense gate path": sense_load,
    }


def tank(side, omega):
    return sum(parts(side, omega).values())


def net(side, omega, sense):
    """Admittance of one side with the core and sense pair active, in one rotation sense.

    In the port table's sense the other core's P node is j times this one's, and the sense pair's
    gate sees the other core's N node through its lag, so its current into this node is
    j gm h times this node's voltage; in the other sense it is -j gm h.
    """
    core, _ = core_gate(side, omega)
    sense_transfer, _ = sense_gate(side, omega)
    sign = 1 if sense == "right" else -1
    return tank(side, omega) - side.core_gm * core - sign * 1j * side.sense_gm * sense_transfer


def _zero(function, low, high, points=300):
    """The first frequency in [low, high] where function crosses zero from below, or None."""
    step = (high - low) / points
    previous = function(low)
    for k in range(1, points + 1):
        frequency = low + k * step
        value = function(frequency)
        if previous < 0 <= value:
            a, b = frequency - step, frequency
            for _ in range(50):
                middle = (a + b) / 2
                if function(middle) < 0:
                    a = middle
                else:
                    b = middle
            return (a + b) / 2
        previous = value
    return None


def small_signal(side, sense, low_hz, high_hz):
    """Frequency where the net susceptance of one side crosses zero, and its conductance there (S, per side).

    A negative conductance means that the sense grows from the DC point.
    """
    frequency = _zero(lambda f: net(side, 2 * math.pi * f, sense).imag, low_hz, high_hz)
    if frequency is None:
        return None, None
    return frequency, net(side, 2 * math.pi * frequency, sense).real


def loop_gain(side, frequency_hz):
    """Negative conductance of the core and sense pair in the port table's sense over the tank's conductance."""
    omega = 2 * math.pi * frequency_hz
    active = tank(side, omega).real - net(side, omega, "right").real
    return active / tank(side, omega).real


def injected(side, omega, sense):
    """Fundamental current of the fully switching core and sense pair into one side, per volt of direction.

    A pair whose sources share a tail of twice I puts a square wave of 0 to 2 I on each drain, whose
    fundamental is 4 I / pi, in the phase of the gate that drives it.
    """
    core, _ = core_gate(side, omega)
    sense_transfer, _ = sense_gate(side, omega)
    sign = 1 if sense == "right" else -1
    core_current = 4 / math.pi * side.core_a * core / abs(core)
    sense_current = 4 / math.pi * side.sense_a * sign * 1j * sense_transfer / abs(sense_transfer)
    return core_current + sense_current


def large_signal(side, sense, low_hz, high_hz):
    """Frequency and differential peak amplitude at which one sense settles with the devices fully switching.

    The tank's admittance must take the phase of the injected current; the amplitude is the injected
    current over the tank's admittance there.
    """
    def phase_error(frequency):
        omega = 2 * math.pi * frequency
        return cmath.phase(tank(side, omega) / injected(side, omega, sense))

    frequency = _zero(phase_error, low_hz, high_hz)
    if frequency is None:
        return None, None
    omega = 2 * math.pi * frequency
    return frequency, 2 * abs(injected(side, omega, sense)) / abs(tank(side, omega))
