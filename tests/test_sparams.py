import math
import re

import numpy
import pytest

from eggstack import qlmv, spice, sparams
from eggstack.errors import EggstackError
from eggstack.spec import load_spec

from conftest import ROOT

SPEC = ROOT / "specs" / "l1_lowif.toml"
MATCH_BENCH = ROOT / "benches" / "match.sp"

# synthetic networks: 50 ohm ports, differential reference 100 ohm
PORT_OHM = 50.0
REFERENCE_OHM = 100.0

# how far the worst Sdd11 may be from the one benches/match.sp prints with six digits
MATCH_BENCH_TOLERANCE_DB = 0.05


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def band(spec):
    return spec.match_band_hz


@pytest.fixture(scope="module")
def reference(spec):
    return spec.source_ohm


@pytest.fixture(scope="module")
def port(spec):
    return spec.source_ohm / 2


# synthetic networks

def write_wrdata(path, frequency, columns):
    """A file in the form the deck's wrdata writes: a header, then one line per frequency."""
    names = list(columns)
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for k, value in enumerate(frequency):
        numbers = [value] + [part for name in names for part in (columns[name][k].real, columns[name][k].imag)]
        lines.append(" " + " ".join(f"{number: .12e}" for number in numbers) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def symmetric_pair(frequency, shunt, across):
    """S matrix (50 ohm ports) and differential impedance of a symmetric two-port.

    shunt is the admittance from each port to ground, across the admittance between
    the ports, both functions of the angular frequency.
    """
    omega = 2 * math.pi * numpy.asarray(frequency)
    ya = numpy.broadcast_to(shunt(omega), omega.shape).astype(complex)
    yb = numpy.broadcast_to(across(omega), omega.shape).astype(complex)
    y = numpy.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = ya + yb
    y[:, 0, 1] = y[:, 1, 0] = -yb
    unit = numpy.eye(2)
    s = numpy.linalg.solve(unit + PORT_OHM * y, unit - PORT_OHM * y)
    return s, 1 / (ya / 2 + yb)


def write_pair(folder, frequency, s, impedance):
    sp_file = write_wrdata(folder / "sparams.txt", frequency,
                           {"s_1_1": s[:, 0, 0], "s_1_2": s[:, 0, 1], "s_2_1": s[:, 1, 0], "s_2_2": s[:, 1, 1]})
    ac_file = write_wrdata(folder / "zdiff.txt", frequency, {"zdiff": impedance})
    return sp_file, ac_file


def grid(band, points=81):
    return numpy.linspace(band[0], band[1], points)


def constant(value):
    return lambda omega: value


# (shunt to ground per port, across the ports, S11, S21, Sdd11). Note that 50 ohm from
# each port to ground is a 100 ohm differential load and so a match; Sdd11 = -1/3
# belongs to 50 ohm across the ports.
KNOWN = {
    "100 ohm across": (constant(0.0), constant(1 / 100), 0.5, 0.5, 0.0),
    "50 ohm to ground each": (constant(1 / 50), constant(0.0), 0.0, 0.0, 0.0),
    "50 ohm across": (constant(0.0), constant(1 / 50), 1 / 3, 2 / 3, -1 / 3),
    "200 ohm to ground each": (constant(1 / 200), constant(0.0), 0.6, 0.0, 0.6),
}


@pytest.mark.parametrize("name", KNOWN)
def test_known_networks_give_their_sdd11_both_ways(tmp_path, band, name):
    shunt, across, s11, s21, expected = KNOWN[name]
    frequency = grid(band)
    s, impedance = symmetric_pair(frequency, shunt, across)
    assert s[:, 0, 0] == pytest.approx(numpy.full(len(frequency), s11), abs=1e-12)
    assert s[:, 1, 0] == pytest.approx(numpy.full(len(frequency), s21), abs=1e-12)

    _, sp, ac = sparams.traces(*write_pair(tmp_path, frequency, s, impedance), band, REFERENCE_OHM)
    assert sp == pytest.approx(numpy.full(len(frequency), expected), abs=1e-12)
    assert ac == pytest.approx(numpy.full(len(frequency), expected), abs=1e-12)


@pytest.mark.parametrize("name", [name for name, entry in KNOWN.items() if entry[-1] != 0])
def test_known_networks_agree_through_compare(tmp_path, band, name):
    shunt, across, *_ = KNOWN[name]
    frequency = grid(band)
    files = write_pair(tmp_path, frequency, *symmetric_pair(frequency, shunt, across))
    assert sparams.compare(*files, band, REFERENCE_OHM) == []


# 0.2 pF from each port to ground makes the match worse with frequency, 100 nH across
# the ports makes it better
RISING = (lambda omega: 1j * omega * 0.2e-12, constant(1 / 100))
FALLING = (constant(0.0), lambda omega: 1 / 100 + 1 / (1j * omega * 100e-9))


@pytest.mark.parametrize("network, edge", [(RISING, 1), (FALLING, 0)])
def test_worst_point_at_either_edge(tmp_path, band, network, edge):
    frequency = grid(band)
    sp_file, ac_file = write_pair(tmp_path, frequency, *symmetric_pair(frequency, *network))
    frequency, sp, ac = sparams.traces(sp_file, ac_file, band, REFERENCE_OHM)
    for gamma in (sp, ac):
        assert abs(gamma[0]) != pytest.approx(abs(gamma[-1]), rel=1e-3)
        assert sparams.worst_index(frequency, gamma, band) == (len(frequency) - 1 if edge else 0)
    chosen = sparams.points(frequency, sp, ac, band)
    worst = next(point for point in chosen if "worst by .sp" in point.label)
    assert worst.frequency_hz == band[edge]
    assert sparams.compare(sp_file, ac_file, band, REFERENCE_OHM) == []


@pytest.mark.parametrize("rising", [True, False])
def test_worst_point_in_both_orders(band, rising):
    frequency = grid(band, 5)
    gamma = numpy.array([0.01, 0.02, 0.03, 0.04, 0.05])
    if not rising:
        gamma = gamma[::-1]
    assert sparams.worst_index(frequency, gamma, band) == (4 if rising else 0)


def test_worse_point_just_past_the_band_is_not_picked(tmp_path, band):
    step = (band[1] - band[0]) / 80
    frequency = numpy.linspace(band[0] - step, band[1] + step, 83)
    files = write_pair(tmp_path, frequency, *symmetric_pair(frequency, *RISING))
    frequency, sp, ac = sparams.traces(*files, band, REFERENCE_OHM)
    assert abs(sp[-1]) > abs(sp[-2])
    assert sparams.worst_index(frequency, sp, band) == len(frequency) - 2
    assert [point.frequency_hz for point in sparams.points(frequency, sp, ac, band)] == \
        pytest.approx([band[0], band[1]], rel=1e-12)


def test_data_short_of_a_band_edge_fails(tmp_path, band):
    frequency = grid(band)[:-1]
    sp_file, ac_file = write_pair(tmp_path, frequency, *symmetric_pair(frequency, *RISING))
    with pytest.raises(EggstackError, match=rf"^{re.escape(str(sp_file))}: has no point at the band's high edge"):
        sparams.compare(sp_file, ac_file, band, REFERENCE_OHM)


def test_files_on_different_grids_fail(tmp_path, band):
    frequency = grid(band)
    s, impedance = symmetric_pair(frequency, *RISING)
    sp_file, ac_file = write_pair(tmp_path, frequency, s, impedance)
    shifted = frequency.copy()
    shifted[10] += 1e3
    write_wrdata(ac_file, shifted, {"zdiff": impedance})
    with pytest.raises(EggstackError, match=rf"^{re.escape(str(ac_file))}: line 12: the frequency"):
        sparams.compare(sp_file, ac_file, band, REFERENCE_OHM)


# tolerance

def offset(magnitude_db=0.0, phase_deg=0.0):
    ac = 0.05 * numpy.exp(1j * math.radians(30))
    sp = ac * 10 ** (magnitude_db / 20) * numpy.exp(1j * math.radians(phase_deg))
    return [sparams.Point("worst by .sp", 1e9, complex(sp), complex(ac))]


@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_limits(sign):
    magnitude = sparams.MAGNITUDE_TOLERANCE_DB
    phase = sparams.PHASE_TOLERANCE_DEG
    assert sparams.disagreements(offset(magnitude_db=sign * magnitude * 0.95)) == []
    assert sparams.disagreements(offset(phase_deg=sign * phase * 0.95)) == []
    [missed] = sparams.disagreements(offset(magnitude_db=sign * magnitude * 1.05))
    assert "|S11|" in missed
    [missed] = sparams.disagreements(offset(phase_deg=sign * phase * 1.05))
    assert "phase" in missed


def test_phase_apart_wraps_across_180_degrees():
    point = sparams.Point("low edge", 1e9, complex(numpy.exp(1j * math.radians(179.95))),
                          complex(numpy.exp(1j * math.radians(-179.95))))
    assert point.phase_apart_deg == pytest.approx(-0.1)
    assert sparams.disagreements([point]) == []


def test_zero_reflection_cannot_be_compared():
    [missed] = sparams.disagreements([sparams.Point("low edge", 1e9, 0.05 + 0j, 0j)])
    assert "no reflection to compare" in missed


# bad data files

def good_file(tmp_path, band):
    frequency = grid(band)
    s, _ = symmetric_pair(frequency, *RISING)
    return write_wrdata(tmp_path / "sparams.txt", frequency,
                        {"s_1_1": s[:, 0, 0], "s_1_2": s[:, 0, 1], "s_2_1": s[:, 1, 0], "s_2_2": s[:, 1, 1]})


def refused(path, *words):
    with pytest.raises(EggstackError) as caught:
        sparams.read_sparams(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    for word in words:
        assert word in message, message


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "sparams.txt", "cannot be read")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "sparams.txt"
    path.write_text("")
    refused(path, "line 1", "empty")


def test_file_truncated_inside_a_line_fails(tmp_path, band):
    path = good_file(tmp_path, band)
    text = path.read_text()
    path.write_text(text[:text.index("\n", len(text) // 2) + 40])
    refused(path, f"line {path.read_text().count(chr(10)) + 1}", "truncated")


def test_file_truncated_at_a_line_end_fails(tmp_path, band):
    path = good_file(tmp_path, band)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:41]))
    frequency, _ = sparams.read_sparams(path)
    with pytest.raises(EggstackError, match=rf"^{re.escape(str(path))}: has no point at the band's high edge"):
        sparams.band_indices(frequency, band, path)


def test_line_with_a_missing_column_fails(tmp_path, band):
    path = good_file(tmp_path, band)
    lines = path.read_text().splitlines()
    lines[6] = " ".join(lines[6].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    refused(path, "line 7", "8 columns, expected 9")


def test_garbled_number_fails(tmp_path, band):
    path = good_file(tmp_path, band)
    lines = path.read_text().splitlines()
    words = lines[4].split()
    words[3] = "3.40e-0l"
    lines[4] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    refused(path, "line 5", "'3.40e-0l' is not a number")


def test_value_that_is_not_finite_fails(tmp_path, band):
    path = good_file(tmp_path, band)
    lines = path.read_text().splitlines()
    words = lines[8].split()
    words[2] = "nan"
    lines[8] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    refused(path, "line 9", "not finite")


def test_frequency_that_does_not_rise_fails(tmp_path, band):
    path = good_file(tmp_path, band)
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    refused(path, "line 5", "does not rise")


def test_columns_in_another_order_fail(tmp_path, band):
    path = good_file(tmp_path, band)
    text = path.read_text()
    header, rest = text.split("\n", 1)
    path.write_text(header.replace("s_1_2", "s_x").replace("s_2_1", "s_1_2").replace("s_x", "s_2_1") + "\n" + rest)
    refused(path, "line 1", "expected 'frequency s_1_1 s_1_1 s_1_2 s_1_2")


def test_missing_impedance_file_fails_the_comparison(tmp_path, band):
    sp_file = good_file(tmp_path, band)
    ac_file = tmp_path / "zdiff.txt"
    with pytest.raises(EggstackError, match=rf"^{re.escape(str(ac_file))}: cannot be read"):
        sparams.compare(sp_file, ac_file, band, REFERENCE_OHM)


def test_impedance_file_with_the_sparams_header_fails(tmp_path, band):
    path = good_file(tmp_path, band)
    with pytest.raises(EggstackError, match=rf"^{re.escape(str(path))}: line 1: the header"):
        sparams.read_impedance(path)


# the cell at tt

@pytest.fixture(scope="module")
def proof(tmp_path_factory):
    return sparams.run(spice.corner("tt"), tmp_path_factory.mktemp("s11_proof"))


@pytest.fixture(scope="module")
def measured(proof):
    frequency, s = sparams.read_sparams(proof.sp_file)
    _, impedance = sparams.read_impedance(proof.ac_file)
    return frequency, s, impedance


def test_both_derivations_agree_at_tt(proof):
    for point in proof.points:
        print(f"{point.label}, {point.frequency_hz / 1e6:.3f} MHz: .sp {point.sp_db:.4f} dB {point.sp_deg:.3f} deg, "
              f".ac {point.ac_db:.4f} dB {point.ac_deg:.3f} deg, apart {point.sp_db - point.ac_db:+.1e} dB "
              f"{point.phase_apart_deg:+.1e} deg")
    assert proof.disagreements == []
    labels = " ".join(point.label for point in proof.points)
    for label in ("low edge", "high edge", "worst by .sp", "worst by .ac"):
        assert label in labels


def test_worst_agrees_with_the_match_bench(proof, tmp_path_factory):
    result = qlmv.run_bench(MATCH_BENCH, spice.corner("tt"), tmp_path_factory.mktemp("match"),
                            expect=["s11_worst_db", "s11_worst_mhz"])
    bench = result.figures
    print(f"worst Sdd11 {proof.worst_db:.4f} dB by scikit-rf, {bench['s11_worst_db']:.4f} dB at "
          f"{bench['s11_worst_mhz']:.3f} MHz by benches/match.sp")
    assert abs(proof.worst_db - bench["s11_worst_db"]) <= MATCH_BENCH_TOLERANCE_DB


# Mistakes, applied to the data of the tt run. Swapping the ports P and N, or taking
# S22 for S11, is no mistake for this cell: Sdd11 keeps its value when both legs are
# relabelled, and the cell is symmetric, so S22 equals S11. The meaningful swap crosses
# reflection and transmission: S21 taken for the figure, or read where S11 belongs,
# which reverses the sign of Sdd11 and is seen only in the phase.
MISTAKES = {
    "S21 taken for the figure": lambda f, s, z, port, ref: (s[:, 1, 0], sparams.reflection(z, ref)),
    "S21 read where S11 belongs": lambda f, s, z, port, ref: (sparams.sdd11(f, s[:, :, ::-1], port, ref),
                                                              sparams.reflection(z, ref)),
    "single-ended S11 of one port": lambda f, s, z, port, ref: (s[:, 0, 0], sparams.reflection(z, ref)),
    "gamma against half the reference": lambda f, s, z, port, ref: (sparams.sdd11(f, s, port, ref),
                                                                    sparams.reflection(z, ref / 2)),
    "gamma against twice the reference": lambda f, s, z, port, ref: (sparams.sdd11(f, s, port, ref),
                                                                     sparams.reflection(z, ref * 2)),
}

# the figures each mistake must fail
CAUGHT_BY = {"S21 read where S11 belongs": {"phase"}}


def right(frequency, s, impedance, port, reference):
    return sparams.sdd11(frequency, s, port, reference), sparams.reflection(impedance, reference)


def test_the_real_data_agree_through_the_same_steps(measured, band, port, reference):
    frequency, s, impedance = measured
    assert sparams.disagreements(sparams.points(frequency, *right(frequency, s, impedance, port, reference),
                                                band)) == []


def test_relabelled_ports_are_no_mistake(measured, band, port, reference):
    frequency, s, impedance = measured
    sp = sparams.sdd11(frequency, s[:, ::-1, ::-1], port, reference)
    ac = sparams.reflection(impedance, reference)
    assert sparams.disagreements(sparams.points(frequency, sp, ac, band)) == []


def db(value):
    return 20 * numpy.log10(numpy.abs(value))


@pytest.mark.parametrize("mistake", MISTAKES)
def test_mistake_fails_the_comparison(measured, band, port, reference, mistake):
    frequency, s, impedance = measured
    sp, ac = right(frequency, s, impedance, port, reference)
    wrong_sp, wrong_ac = MISTAKES[mistake](frequency, s, impedance, port, reference)
    print(mistake)
    for point in sparams.points(frequency, sp, ac, band):
        k = int(numpy.flatnonzero(frequency == point.frequency_hz)[0])
        print(f"  {point.label:>34} {point.frequency_hz / 1e6:8.3f} MHz moved: "
              f".sp {db(wrong_sp[k]) - db(sp[k]):+7.2f} dB {numpy.degrees(numpy.angle(wrong_sp[k] / sp[k])):+7.1f} deg, "
              f".ac {db(wrong_ac[k]) - db(ac[k]):+7.2f} dB {numpy.degrees(numpy.angle(wrong_ac[k] / ac[k])):+7.1f} deg")
    missed = sparams.disagreements(sparams.points(frequency, wrong_sp, wrong_ac, band))
    for line in missed:
        print("  " + line)
    figures = {"|S11|" if "|S11|" in line else "phase" for line in missed}
    assert figures == CAUGHT_BY.get(mistake, {"|S11|", "phase"})


def test_module_has_no_band_constant():
    text = (ROOT / "eggstack" / "sparams.py").read_text()
    for figure in ("1575", "1565", "1585"):
        assert figure not in text, figure
    assert not re.search(r"\b1\.5\d*e9\b", text)
    assert not re.search(r"\b(50|100)(\.0*)?\b", text)
