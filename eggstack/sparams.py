"""Proof of the input match: the differential S11 of the cell by two independent derivations.

benches/s11_proof.sp runs .sp with a port on each of RFP and RFN, and an .ac with a
differential current into the two pins, and writes both with wrdata. The .sp data
become the mixed-mode Sdd11 through scikit-rf, and the .ac impedance becomes a
reflection coefficient in the specification's differential source impedance. The two
must agree in magnitude and phase at both band edges and at the worst point of the band.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy
import skrf

from eggstack import qlmv
from eggstack.errors import EggstackError
from eggstack.spec import SPEC, load_spec

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "s11_proof.sp"
SP_FILE = "sparams.txt"
AC_FILE = "zdiff.txt"

SP_NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
AC_NAMES = ("zdiff",)

# The two derivations differ only in numerics (some 1e-9 dB and 1e-8 degrees at tt),
# while each mistake this check guards against moves the figures by more than 10 dB or
# by 180 degrees, so a few hundredths of a dB and a fraction of a degree split the two.
MAGNITUDE_TOLERANCE_DB = 0.02
PHASE_TOLERANCE_DEG = 0.2

# how close a frequency must be to a band edge or to the other file's point
FREQUENCY_REL_TOLERANCE = 1e-9


# wrdata files

def read_wrdata(path, names):
    """Frequencies and one complex column per name of a file written by wrdata.

    The deck sets wr_singlescale and wr_vecnames, so the first line names the
    frequency and then each vector twice (real and imaginary part).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EggstackError(path, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise EggstackError(path, "is not a text file") from None

    lines = text.splitlines()
    if not lines:
        raise EggstackError(path, "line 1: the file is empty, expected a header line")
    header = ["frequency"] + [name for name in names for _ in range(2)]
    if lines[0].split() != header:
        raise EggstackError(path, f"line 1: the header is {' '.join(lines[0].split())!r}, "
                                  f"expected {' '.join(header)!r}")
    if not text.endswith("\n"):
        raise EggstackError(path, f"line {len(lines)}: ends without a line end, so the file is truncated")

    columns = len(header)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise EggstackError(path, f"line {number}: {len(words)} columns, expected {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            word = next(word for word in words if not _is_float(word))
            raise EggstackError(path, f"line {number}: {word!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise EggstackError(path, f"line {number}: holds a value that is not finite")
        if rows and not values[0] > rows[-1][0]:
            raise EggstackError(path, f"line {number}: the frequency {values[0]:.6g} Hz does not rise "
                                      f"from the line before")
        rows.append(values)
    if not rows:
        raise EggstackError(path, f"line {len(lines) + 1}: no data after the header")

    table = numpy.array(rows)
    vectors = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}
    return table[:, 0], vectors


def _is_float(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_sparams(path):
    """Frequencies and the single-ended S matrix (points x 2 x 2) of the .sp run."""
    frequency, vectors = read_wrdata(path, SP_NAMES)
    s = numpy.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = vectors["s_1_1"]
    s[:, 0, 1] = vectors["s_1_2"]
    s[:, 1, 0] = vectors["s_2_1"]
    s[:, 1, 1] = vectors["s_2_2"]
    return frequency, s


def read_impedance(path):
    """Frequencies and the differential input impedance (ohm) of the .ac run."""
    frequency, vectors = read_wrdata(path, AC_NAMES)
    return frequency, vectors["zdiff"]


# the two derivations

def sdd11(frequency, s, port_ohm, reference_ohm):
    """Mixed-mode Sdd11 in a differential reference of reference_ohm.

    se2gmm(p=1) takes port 0 as the positive leg (RFP, portnum 1) and port 1 as the
    negative leg (RFN, portnum 2) of one pair, and returns the differential mode at
    port 0 and the common mode at port 1. The common mode is referred to a quarter
    of the differential reference, as a pair of ports of half the reference each gives.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=port_ohm)
    network.se2gmm(p=1, z0_mm=numpy.array([reference_ohm, reference_ohm / 4]))
    return network.s[:, 0, 0]


def reflection(impedance, reference_ohm):
    return (impedance - reference_ohm) / (impedance + reference_ohm)


def traces(sp_file, ac_file, band_hz, reference_ohm, port_ohm=None):
    """Frequencies, Sdd11 from the .sp file and gamma from the .ac file, on one grid that spans the band."""
    port_ohm = reference_ohm / 2 if port_ohm is None else port_ohm
    sp_frequency, s = read_sparams(sp_file)
    ac_frequency, impedance = read_impedance(ac_file)
    band_indices(sp_frequency, band_hz, sp_file)
    band_indices(ac_frequency, band_hz, ac_file)
    if len(ac_frequency) != len(sp_frequency):
        raise EggstackError(ac_file, f"has {len(ac_frequency)} frequencies, {sp_file} has {len(sp_frequency)}")
    for k, (first, second) in enumerate(zip(sp_frequency, ac_frequency)):
        if not math.isclose(first, second, rel_tol=FREQUENCY_REL_TOLERANCE):
            raise EggstackError(ac_file, f"line {k + 2}: the frequency {second:.10g} Hz differs from "
                                         f"{first:.10g} Hz on the same line of {sp_file}")
    return sp_frequency, sdd11(sp_frequency, s, port_ohm, reference_ohm), reflection(impedance, reference_ohm)


# comparison

@dataclass(frozen=True)
class Point:
    label: str
    frequency_hz: float
    sp: complex
    ac: complex

    @property
    def sp_db(self):
        return _db(self.sp)

    @property
    def ac_db(self):
        return _db(self.ac)

    @property
    def sp_deg(self):
        return math.degrees(numpy.angle(self.sp))

    @property
    def ac_deg(self):
        return math.degrees(numpy.angle(self.ac))

    @property
    def phase_apart_deg(self):
        """The phase of sp less that of ac, wrapped into -180 to 180 degrees."""
        return math.degrees(numpy.angle(self.sp * numpy.conj(self.ac)))


def _db(value):
    magnitude = abs(value)
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def band_indices(frequency, band_hz, path):
    """Indices of the points inside the band; the data must hold a point at each edge."""
    low, high = band_hz
    for edge, name in ((low, "low"), (high, "high")):
        if not numpy.isclose(frequency, edge, rtol=FREQUENCY_REL_TOLERANCE, atol=0).any():
            raise EggstackError(path, f"has no point at the band's {name} edge {edge / 1e6:.6g} MHz "
                                      f"(it runs from {frequency[0] / 1e6:.6g} to {frequency[-1] / 1e6:.6g} MHz)")
    inside = (frequency >= low * (1 - FREQUENCY_REL_TOLERANCE)) & (frequency <= high * (1 + FREQUENCY_REL_TOLERANCE))
    return numpy.flatnonzero(inside)


def worst_index(frequency, gamma, band_hz, path="data"):
    """Index of the greatest reflection inside the band."""
    indices = band_indices(frequency, band_hz, path)
    return indices[numpy.argmax(numpy.abs(gamma[indices]))]


def points(frequency, sp, ac, band_hz, path="data"):
    """Both band edges and the worst point of each derivation, each once."""
    indices = band_indices(frequency, band_hz, path)
    chosen = {"low edge": indices[0], "high edge": indices[-1],
              "worst by .sp": worst_index(frequency, sp, band_hz, path),
              "worst by .ac": worst_index(frequency, ac, band_hz, path)}
    labels = {}
    for label, index in chosen.items():
        labels.setdefault(index, []).append(label)
    return [Point(" and ".join(names), float(frequency[index]), complex(sp[index]), complex(ac[index]))
            for index, names in sorted(labels.items())]


def disagreements(chosen):
    """Points where the two derivations differ by more than the tolerance, one line per figure."""
    missed = []
    for point in chosen:
        where = f"{point.label} {point.frequency_hz / 1e6:.3f} MHz"
        if not (math.isfinite(point.sp_db) and math.isfinite(point.ac_db)):
            missed.append(f"{where}: no reflection to compare ({point.sp_db:.3f} dB by .sp, "
                          f"{point.ac_db:.3f} dB by .ac)")
            continue
        apart = point.sp_db - point.ac_db
        if not abs(apart) <= MAGNITUDE_TOLERANCE_DB:
            missed.append(f"{where}: |S11| {point.sp_db:.3f} dB by .sp and {point.ac_db:.3f} dB by .ac, "
                          f"{apart:+.3f} dB apart, more than {MAGNITUDE_TOLERANCE_DB} dB")
        apart = point.phase_apart_deg
        if not abs(apart) <= PHASE_TOLERANCE_DEG:
            missed.append(f"{where}: phase {point.sp_deg:.2f} deg by .sp and {point.ac_deg:.2f} deg by .ac, "
                          f"{apart:+.2f} deg apart, more than {PHASE_TOLERANCE_DEG} deg")
    return missed


def compare(sp_file, ac_file, band_hz, reference_ohm, port_ohm=None):
    """Disagreements of the two derivations over the band; empty when they agree."""
    frequency, sp, ac = traces(sp_file, ac_file, band_hz, reference_ohm, port_ohm)
    return disagreements(points(frequency, sp, ac, band_hz, sp_file))


# run at one corner

@dataclass
class Proof:
    corner: str
    points: list
    disagreements: list
    sp_file: Path
    ac_file: Path

    @property
    def worst_db(self):
        """Worst Sdd11 by .sp over the band, the specification's figure."""
        return max(point.sp_db for point in self.points)


def run(corner, folder, spec_path=SPEC):
    """Run benches/s11_proof.sp at one corner and compare its two derivations."""
    spec = load_spec(spec_path)
    low, high = spec.match_band_hz
    port_ohm = spec.source_ohm / 2
    params = {"band_low": f"{low:.12g}", "band_high": f"{high:.12g}", "port_ohm": f"{port_ohm:.12g}"}

    # Files of an earlier run in the same folder are removed first, so a run that
    # writes nothing cannot pass on old data.
    sp_file, ac_file = Path(folder) / SP_FILE, Path(folder) / AC_FILE
    sp_file.unlink(missing_ok=True)
    ac_file.unlink(missing_ok=True)
    qlmv.run_bench(BENCH, corner, folder, params=params)

    frequency, sp, ac = traces(sp_file, ac_file, spec.match_band_hz, spec.source_ohm, port_ohm)
    chosen = points(frequency, sp, ac, spec.match_band_hz, sp_file)
    return Proof(corner.name, chosen, disagreements(chosen), sp_file, ac_file)
