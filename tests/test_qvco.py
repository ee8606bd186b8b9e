import math

import pytest

from eggstack import qvco

LO_HZ = 1572.42e6
OMEGA = 2 * math.pi * LO_HZ
LAG_OHM = 2e3
SENSE_GATE_F = 1 / (OMEGA * LAG_OHM)


def side(**changes):
    """A side whose core gate follows the opposite node exactly and whose sense gate lags by 45 degrees.

    The core's coupler is a short, its bias and the sense pair's bias are open, and the sense pair's
    lag resistor equals its gate's reactance at the LO.
    """
    values = dict(
        coil=(10.0, 2.1, 220.0, 4), lscale=1.0, temperature=27.0, sheet="typ", a_node_f=22e-12, fixed_f=0.5e-12,
        varactor_coupler_f=5e-12, varactor_f=0.8e-12, varactor_bias_ohm=4e3,
        core_gm=7e-3, core_gds=0.5e-3, core_gate_f=50e-15, core_coupler_f=1.0, core_bias_ohm=1e15,
        coupling_ron=0.0, core_a=0.45e-3,
        sense_gm=2e-3, sense_gds=0.1e-3, sense_gate_f=SENSE_GATE_F, sense_coupler_f=1.0, sense_lag_ohm=LAG_OHM,
        sense_bias_ohm=1e15, sense_a=0.15e-3)
    values.update(changes)
    return qvco.Side(**values)


def test_sense_gate_lags_by_45_degrees():
    transfer, _ = qvco.sense_gate(side(), OMEGA)
    assert abs(transfer) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(-math.atan2(transfer.imag, transfer.real)) == pytest.approx(45, abs=1e-4)


def test_core_gate_follows_the_opposite_node():
    transfer, _ = qvco.core_gate(side(), OMEGA)
    assert transfer == pytest.approx(1, abs=1e-9)


def test_senses_differ_by_twice_the_in_phase_part_of_the_sense_pair():
    """At one frequency the two senses differ by 2 gm |h| sin(lag) = gm at a 45 degree lag."""
    cell = side()
    right, wrong = (qvco.net(cell, OMEGA, sense) for sense in qvco.SENSES)
    assert right.real - wrong.real == pytest.approx(-cell.sense_gm, rel=1e-6)

    # the port table's sense sits above the other, by the quadrature part of the same current
    assert right.imag - wrong.imag == pytest.approx(-cell.sense_gm, rel=1e-6)


@pytest.mark.parametrize("sense_gm", [2e-3, 0.5e-3])
def test_port_table_sense_grows_faster_and_runs_higher(sense_gm):
    cell = side(sense_gm=sense_gm)
    right = qvco.small_signal(cell, "right", 0.6 * LO_HZ, 1.6 * LO_HZ)
    wrong = qvco.small_signal(cell, "wrong", 0.6 * LO_HZ, 1.6 * LO_HZ)
    assert right[1] < wrong[1]
    assert right[0] > wrong[0]


def test_without_a_sense_pair_both_senses_are_alike():
    cell = side(sense_gm=0.0, sense_a=0.0)
    right = qvco.small_signal(cell, "right", 0.6 * LO_HZ, 1.6 * LO_HZ)
    wrong = qvco.small_signal(cell, "wrong", 0.6 * LO_HZ, 1.6 * LO_HZ)
    assert right[0] == pytest.approx(wrong[0], rel=1e-9)
    assert right[1] == pytest.approx(wrong[1], rel=1e-9)


def test_switching_currents_by_hand():
    """(4/pi)(Ic + Is e^(j45)) against (4/pi)(Ic - Is e^(j45)), with Ic = 3 Is."""
    cell = side(core_a=0.45e-3, sense_a=0.15e-3)
    right, wrong = (qvco.injected(cell, OMEGA, sense) for sense in qvco.SENSES)
    turn = complex(math.cos(math.pi / 4), math.sin(math.pi / 4))
    assert right == pytest.approx(4 / math.pi * (0.45e-3 + 0.15e-3 * turn), rel=1e-6)
    assert wrong == pytest.approx(4 / math.pi * (0.45e-3 - 0.15e-3 * turn), rel=1e-6)
    assert abs(right) / abs(wrong) == pytest.approx(abs(3 + turn) / abs(3 - turn), rel=1e-6)


def test_loop_gain_of_the_core_alone_by_hand():
    """With no sense pair, the loop gain is the core's gm over the tank's conductance."""
    cell = side(sense_gm=0.0, sense_a=0.0)
    frequency, _ = qvco.small_signal(cell, "right", 0.6 * LO_HZ, 1.6 * LO_HZ)
    tank = qvco.tank(cell, 2 * math.pi * frequency).real
    assert qvco.loop_gain(cell, frequency) == pytest.approx(cell.core_gm / tank, rel=1e-6)


def test_amplitude_of_the_port_table_sense_is_the_larger():
    cell = side()
    right = qvco.large_signal(cell, "right", 0.6 * LO_HZ, 1.6 * LO_HZ)
    wrong = qvco.large_signal(cell, "wrong", 0.6 * LO_HZ, 1.6 * LO_HZ)
    assert right[1] > wrong[1] > 0
    assert right[0] > wrong[0]


def test_no_resonance_in_the_window_gives_none():
    cell = side()
    assert qvco.small_signal(cell, "right", 3.0 * LO_HZ, 4.0 * LO_HZ) == (None, None)
    assert qvco.large_signal(cell, "right", 3.0 * LO_HZ, 4.0 * LO_HZ) == (None, None)
